* slicer: PMOS-input StrongARM latch (lvt pair + matched threshold pair), capacitive offset trim, set/reset output latch.
.subckt slicer inp inn thp thn ck q qb cal trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* ---- clock: the PMOS StrongARM evaluates while its tail gate is low, so ck (rise = decide) is inverted here;
* lvt Wn 2 pulls ckn down (the evaluating edge), Wp 3 restores it within the low half of ck
XMckn ckn ck vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMckp ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ckn ckn vss 1f

* ---- input switches: cal = 0 passes inp/inn to the pair gates; cal = 1 opens them and ties the gates to the input CM
XIcal calb cal vdd vss slicer_inv
* series switches, lvt W 4 L 0.15: at the VGA's low CM an NMOS switch has overdrive to spare (under 1 kohm up to
* 0.78 V at ss, 1.71 V, -20 C); W 4 keeps the pair's kickback off the gates
XMsp inp calb gp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsn inn calb gn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* CM sense in cal only: L 4 legs; cal loads the VGA output by a few hundred kohm differential and sets the gates to the input CM
XMcp inp cal incm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcn inn cal incm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate shorts in cal: lvt W 8 in 2 fingers onto incm, held by a MOS capacitor: the pair's gates see a source in
* cal as stiff as in use, so the trim search finds the threshold in use
XMgp gp cal incm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMgn gn cal incm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* incm reservoir: lvt PMOS W 3 L 2 gate capacitor to vdd, inverted over the whole input CM range (an NMOS one is
* depleted below its threshold, about 0.7 V at ss cold)
XCcm vdd incm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_gp gp vss 1f
cw_gn gn vss 1f

* ---- preamplifier, PMOS input (dynamic, a double tail): the VGA's low CM leaves an NMOS pair without overdrive
* in slow silicon, so the inputs meet lvt PMOS. Reset (ck low): ap, aq held at vss. Evaluation: ap and aq rise,
* ap first when (inn + thp) < (inp + thn), i.e. inp - inn > thp - thn
* tail: core pfet W 8 in 2 fingers, its gate at vss in evaluation (full vdd of overdrive at every corner)
XMt  tail ckn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* main pair: pfet_01v8_lvt (L 0.35, its least): the core PMOS has no overdrive at ss cold; 2 fingers share the drain
XM1p aq gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM2p ap gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* threshold pair matched to the main pair; its gates sit behind always-on copies of the series switches (W 4),
* so both pairs see the same kickback dip
XMtp thp vdd tgp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtn thn vdd tgn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1a aq tgn tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM2a ap tgp tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cw_tgp tgp vss 1f
cw_tgn tgn vss 1f
* reset of ap/aq: W 1, within the low half of ck
XMra ap ckn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrb aq ckn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ap ap vss 1f
cw_aq aq vss 1f

* ---- latch: NMOS StrongARM with no tail, its pair driven by ap/aq (at vss in reset, so the pair is off then).
* dp falls first when ap leads; then x falls and q = 1
XM1  dp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM2  dq aq vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
cw_dp dp vss 1f
cw_dq dq vss 1f
* cross-coupled NMOS, lvt W 2: regenerates once dp/dq have fallen a Vt
XM3  x y dp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4  y x dq vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled PMOS: W 1.2 pulls the loser back to vdd
XM5  x y vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM6  y x vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* precharge on ck: W 1 on x/y, W 1 on dp/dq, complete within the low half of ck
XMrx x ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMry y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMrp dp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMrq dq ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_x x vss 1.5f
cw_y y vss 1.5f

* ---- offset trim: PMOS capacitors on ap and aq (gate on the node, plate = source/drain, well at vdd); a unit is
* on when its plate is high (inverted while ap/aq are below the latch pair's threshold). The offset-binary code c
* is decoded here to d = c - 32 units: c >= 32 puts (c - 32) units on ap (raises the threshold), c < 32 puts
* (32 - c) units on aq. Half the array of a code/complement pair, so half the dead capacitance on ap/aq; monotonic
* by construction. ap plate k = and(trim5, trimk); aq plate k = nor(trim5, trimk); the 1-unit on aq is on when trim5 = 0.
XGp4 t4n trim5 trim4 vdd vss slicer_nand2
XGp3 t3n trim5 trim3 vdd vss slicer_nand2
XGp2 t2n trim5 trim2 vdd vss slicer_nand2
XGp1 t1n trim5 trim1 vdd vss slicer_nand2
XGp0 t0n trim5 trim0 vdd vss slicer_nand2
XIp4 t4p t4n vdd vss slicer_pinv
XIp3 t3p t3n vdd vss slicer_pinv
XIp2 t2p t2n vdd vss slicer_pinv
XIp1 t1p t1n vdd vss slicer_pinv
XIp0 t0p t0n vdd vss slicer_pinv
XGq4 t4q trim5 trim4 vdd vss slicer_nor2
XGq3 t3q trim5 trim3 vdd vss slicer_nor2
XGq2 t2q trim5 trim2 vdd vss slicer_nor2
XGq1 t1q trim5 trim1 vdd vss slicer_nor2
XGq0 t0q trim5 trim0 vdd vss slicer_nor2
XIqs tsq trim5 vdd vss slicer_pinv
XCp4 t4p ap t4p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XCp3 t3p ap t3p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
XCp2 t2p ap t2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XCp1 t1p ap t1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
XCp0 t0p ap t0p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
* dummy unit on ap, always off, against the sign unit on aq: code 32 has every unit off on both sides
XCpd vss ap vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
XCq4 t4q aq t4q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XCq3 t3q aq t3q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
XCq2 t2q aq t2q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XCq1 t1q aq t1q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
XCq0 t0q aq t0q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
XCqs tsq aq tsq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1

* ---- output: x/y buffered by equal inverters (a state-independent load on x/y, no hysteresis), then a
* set/reset latch driven from both sides at once: x low -> xb high pulls qb down and xbb low pulls q up;
* y low does the mirror. Both low during precharge: the weak keeper holds q/qb until the next decision.
XIx  xb x vdd vss slicer_buf
XIy  yb y vdd vss slicer_buf
XIx2 xbb xb vdd vss slicer_xinv
XIy2 ybb yb vdd vss slicer_xinv
cw_xb xb vss 1f
cw_yb yb vss 1f
* drivers: W 6 PMOS (q rising has one stage more than q falling: W 3 left it 25 ps behind at slow) and lvt
* W 1.5 NMOS move 15 fF of q load and overpower the keeper
XMPq  q xbb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNq  q yb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPqb qb ybb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNqb qb xb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* keeper: minimum width, L 0.3, only holds the state between decisions
XMKn1 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKp1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_q q vss 3f
cw_qb qb vss 3f
.ends slicer

* plate drivers: equal pull-up strength (the on state) on both sides, W 1 equivalent, so bounce cancels
.subckt slicer_nand2 out a b vdd vss
XMn1 out a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends slicer_nand2

* nor: series PMOS W 2 each, a W 1 pull-up like slicer_pinv's
.subckt slicer_nor2 out a b vdd vss
XMna out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb out b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb out b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends slicer_nor2

* W 1 inverter: plate driver
.subckt slicer_pinv out in vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends slicer_pinv

* minimum inverter
.subckt slicer_inv out in vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends slicer_inv

* x/y buffer: lvt Wn 0.6, Wp 2.6: 3.2 um of gate on x/y (was 3.5) and a strong rise into xb (the slow step of the
* chain: Wn 1.5 / Wp 2 took 80 ps from x to xb at slow); xb's glitch from the loser's dip stays under 0.1 V
.subckt slicer_buf out in vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
.ends slicer_buf

* xb -> xbb for the q pull-up: lvt W 2 pulls the W 6 driver's gate down; W 0.5 PMOS restores it in the low half of ck
.subckt slicer_xinv out in vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends slicer_xinv
