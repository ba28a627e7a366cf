* rx_term: 2 x 50 ohm res_high_po pad termination to vcm_t, MOS decoupling on vcm_t; stays on in idle.
* Ports: padp padn (pad pair, CM = vcm_t, up to 800 mVppd), vcm_t (1.0-1.1 V from rx_bias), vdd, vss.
* Budget: no supply current; 50.1 ohm a side (bench term, tt), 58.4 / 42.4 ohm at slow / fast untrimmed (DR8).
.subckt rx_term padp padn vcm_t vdd vss
* each side four w=5.73 l=2.25 segments in parallel: 59 ohm head + 141 ohm body = 200 ohm each, /4 = 50 ohm
XRTP padp vcm_t vss sky130_fd_pr__res_high_po w=5.73 l=2.25 m=4 mult=4
XRTN padn vcm_t vss sky130_fd_pr__res_high_po w=5.73 l=2.25 m=4 mult=4
* decoupling: nfet_01v8 gate on vcm_t (about 1.1 V, inverted channel), 6 x 100 um2, about 5 pF
* shorts the CM return of the termination above a few MHz (rx_bias drives vcm_t with about 9 kohm)
XMDC vss vcm_t vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 mult=6
.ends rx_term
