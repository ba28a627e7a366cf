* rx_bias: mirrors the bench's 20 uA into the CTLE and PI bias gates; makes vcm_t (replica of the CTLE input) and vtrip.
* Ports: iref (20 uA pushed in), vcm_t (1.076 V tt, 1.154 slow, 0.986 fast, ~9 kohm), vtrip (VGA trip: 0.853 / 0.842 / 0.879 V),
*        nbias_ctle nbias_pi (gates of the nfet_01v8 w=2 l=0.5 unit at 20 uA), vdd, vss.  Budget: 0.3 mA, uses 0.15 mA (bench frontend, tt).
.subckt rx_bias iref vcm_t vtrip nbias_ctle nbias_pi vdd vss
* reference: the unit itself as the diode, so every mirror downstream is 1:1 to the unit
XMREF iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nref decoupling: 2 x 25 um2 nfet, about 0.4 pF; with 1/gm ~ 5 kohm filters kickback below 100 MHz
XMCREF vss iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
* unit mirror into the PMOS distribution diode: 20 uA
XMN1 pdist iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS distribution: lvt for headroom, L 1 for output resistance, W 4: VSG 0.88 V at 20 uA (tt)
XMPD pdist pdist vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC nbias_ctle pdist vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPP nbias_pi pdist vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ------- nbias_ctle / nbias_pi: one unit diode each at 20 uA, separately decoupled (PI kickback stays off the CTLE tails)
XMBC nbias_ctle nbias_ctle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCC vss nbias_ctle vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XMBP nbias_pi nbias_pi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP vss nbias_pi vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
* ------- vcm_t: replica of the CTLE input device over its tail node, so the CTLE tails keep about 0.3 V at every corner (0.317 V tt)
* 2 mirrored units (40 uA) from the PMOS distribution
XMPV vcm_t pdist vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
* lvt diode at the CTLE pair's density (800 uA / 32 um = 25 uA/um): w 1.6 at 40 uA, VGS about 0.75 V
XMRV vcm_t vcm_t vtail_r vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* tail replica: 40 uA x 7.6 kohm = 0.30 V (above the tails' 0.17 V VDSsat); res_high_po w 0.69 l 15 (body + 0.4 kohm heads)
XRRV vtail_r vss vss sky130_fd_pr__res_high_po w=0.69 l=15
* vcm_t local decoupling (the main decoupling is in rx_term): 1 pF
XMCV vss vcm_t vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5
* ------- vtrip: shorted replica of the VGA input inverter unit, nfet w 2 / pfet w 4, L 0.15, the VGA's own finger (53 uA)
XMVN vtrip vtrip vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVP vtrip vtrip vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vtrip decoupling: 2 pF (slicer threshold kickback and the CTLE CMFB input); 1/(gmn+gmp) ~ 1 kohm
XMCT vss vtrip vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 mult=10
.ends rx_bias
