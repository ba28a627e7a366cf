* rx_bias: mirrors the bench's 20 uA into the CTLE and PI bias gates; makes vcm_t (replica of the CTLE input), the VGA's
* rail vreg (regulated against gm x R of a replica of the VGA's unit) and vtrip (the unit's trip on that rail).
* Ports: iref (20 uA pushed in), vcm_t (~9 kohm), vtrip (~1.7 kohm), nbias_ctle nbias_pi (gates of the nfet_01v8 w=2 l=0.5
*        unit at 20 uA), vreg (the VGA's rail, its pass device here), vdd, vss.  Budget: 0.3 mA for bias and vcm; the
*        regulator's own current counts to the VGA's 5 mA (figures in the design note on the rail, doc/vga_rail.md).
.subckt rx_bias iref vcm_t vtrip nbias_ctle nbias_pi vreg vdd vss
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
* ------- vtrip: shorted replica of the VGA's unit on the VGA's rail vreg (nfet_01v8_lvt w 2 + pfet_01v8_lvt w 4 l 0.35)
XMVN vtrip vtrip vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVP vtrip vtrip vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vtrip decoupling: 2 pF (slicer threshold kickback and the CTLE CMFB input); 1/gm ~ 1.7 kohm
XMCT vss vtrip vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 mult=10
* ======= vreg: the VGA's rail, regulated so that gm x R of a replica unit holds (R res_high_po w 1.41, the kind
* of the VGA's feedback resistors), so each Cherry-Hooper stage's gain (about gm Rf - 1) holds over process,
* supply and temperature. Here and not in the VGA: it takes the 20 uA reference, and vtrip sits on the same rail.
* gm cells: two of the unit, each 2 units in parallel (m 2, so their trip mismatch averages) with Ra from input to
* output (2 in parallel, so gm Ra per unit holds); I0p pushed into xp, I0n pulled out of xn. Each cell's input sits
* I0/gm off its trip and its output I0 (1/gm - Ra) off it, of opposite signs, so yp - yn = (I0p + I0n)(1/gm - Ra)
* + (trip of n - trip of p); the loop holds yp = yn: gm Ra = 1 whatever I0p, I0n and their mismatch are. The trip
* mismatch is set against (I0p + I0n)/gm, about 54 mV (a third unit's trip against I0/gm = 18 mV before, which
* the mismatch of one sample in 30 took past the rail's range). I0p - I0n = 10 uA a unit, as the single cell's I0:
* the cells' even-order term, and with it the rail at each corner, stays the single cell's.
* Ra: res_high_po w 1.41, the feedback resistors' kind
* I0p: 40 uA (2 x 20 uA a unit) from the PMOS distribution
XMSX xp pdist vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMXN yp xp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMXP yp xp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XRAP xp yp vss sky130_fd_pr__res_high_po w=1.41 l=5.75 m=2 mult=2
* I0n: 20 uA (2 x 10 uA a unit), the reference unit mirrored
XMSY xn iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMYN yn xn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMYP yn xn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XRAN xn yn vss sky130_fd_pr__res_high_po w=1.41 l=5.75 m=2 mult=2
* error amplifier, two stages so that its input error stays under a millivolt over the pass gate's range:
* lvt PMOS pair (inputs near 0.7 V, L 4 against drain-induced offset) into an NMOS mirror (L 4), then an NMOS
* common source onto pg. gm too high takes yp under yn: e1 falls, pg rises, vreg falls.
XMT1 et pdist vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XME1 ed yp et vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XME2 e1 yn et vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLD ed ed vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLO e1 ed vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second stage: 20 uA PMOS source against an NMOS w 8 l 4 (the mirror's density, so e1 idles near ed)
XMT2 pg pdist vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG2 pg e1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Miller compensation pg to e1
XCM pg e1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* floor: an lvt NMOS follower from vdd with its gate at 0.88 vdd (res_xhigh_po divider, 9 uA) holds vreg at or
* above about 1.15 V (1.5 V gate less an lvt Vgs): off wherever the loop's rail is higher; where the loop alone
* would take the rail lower (fast silicon, hot) it carries the load, so the output swing holds. W 100 um: 5 mA at
* a Vgs of about 0.45 V
XRFB1 vdd fb vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.4
XRFB2 fb vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.6
XMCF fb vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3 mult=3
XMFL vdd fb vreg vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20 mult=20
* pass device: regular pfet (gate near 1.1 V at fast, within the amplifier's range), 100 um: 0.2 V at 2.5 mA with pg at 0.1 V, ss 1.71 V -20 C
XMPS vreg pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=40 mult=40
* vreg decoupling here: 4 pF (the VGA carries the rest)
XMCR vss vreg vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20 mult=20
* operating-point guess for the rail's loop (its tt levels): without it ngspice's Newton fails on the two-stage
* amplifier and every operating point falls back on gmin stepping, tens of times slower
.nodeset v(vreg)=1.33 v(vtrip)=0.705 v(pg)=0.76 v(e1)=0.82 v(ed)=0.80 v(yp)=0.705 v(yn)=0.705
.ends rx_bias
