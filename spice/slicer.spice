* slicer: StrongARM latch (lvt pair + matched threshold pair), capacitive offset trim, set/reset output latch.
* In: inp/inn and thp/thn CM 0.8-0.95 V, inp/inn 8.5 fF (ck low) to 12.8 fF (ck high); ck CMOS, 23 fF, rise = decide; cal, trim5..0 CMOS. Out: q/qb CMOS, held until the next decision.
* Budget: 172 uA at 1 GHz ck (tt, bench slicer); 5 mV resolves in 232 ps (tt), 325 ps (slow); trim LSB 2.5-3.5 mV, range +-84 mV.
.subckt slicer inp inn thp thn ck q qb cal trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* ---- input switches: cal = 0 passes inp/inn to the pair gates; cal = 1 opens them and ties the gates to the input CM
XIcal calb cal vdd vss slicer_inv
* series switches, lvt: W 2 L 0.15; inp -> gate -3 dB at 16.6 GHz (ck low) and 9.5 GHz (ck high), tt: RC 10-17 ps
XMsp inp calb gp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XMsn inn calb gn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
* CM sense in cal only: L 4 legs; cal loads the VGA output by 255 kohm differential (tt) and sets the gates to the input CM
XMcp inp cal incm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
XMcn inn cal incm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
* gate shorts in cal: minimum size, they only hold a DC level
XMgp gp cal incm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMgn gn cal incm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
cw_gp gp vss 1f
cw_gn gn vss 1f

* ---- StrongARM core. Decision: P falls first when (inp + thn) > (inn + thp), i.e. inp - inn > thp - thn
* tail switch: W 12 holds the common source near 0.1 V while the pair draws about 1 mA peak
XMt  tail ck vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
* main pair, lvt: W 6 L 0.15 for gm at CM 0.8 V (W 4 resolved 5 mV 30 ps slower at tt); sigma(Vt) about 5 mV a device
XM1  dp gp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XM2  dq gn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
* threshold pair matched to the main pair: input-referred threshold = (thp - thn) x 1, tracking corners
* their gates sit behind always-on copies of the series switches, so both pairs see the same kickback dip
XMtp thp vdd tgp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XMtn thn vdd tgn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XM1a dp tgn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XM2a dq tgp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
cw_tgp tgp vss 1f
cw_tgn tgn vss 1f
cw_dp dp vss 1f
cw_dq dq vss 1f
* cross-coupled NMOS: W 2 regenerates once dp/dq have fallen a Vt (W 3 was no faster: self-load)
XM3  x y dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XM4  y x dq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* cross-coupled PMOS: W 2, equal to the NMOS, pulls the loser back to vdd
XM5  x y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM6  y x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
* precharge: W 1 on x/y, W 2 on dp/dq (they carry the trim array): complete within the 480 ps low half of ck,
* so no decision leaves a residue on the next (W 1 on dp/dq left 30 mV and a hysteresis)
XMrx x ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMry y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMrp dp ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMrq dq ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
cw_x x vss 1.5f
cw_y y vss 1.5f

* ---- offset trim: MOS capacitors on dp and dq; a unit is on when its plate (source/drain) is low.
* unit nfet W 0.42 L 0.15: 0.64 fF on, 0.30 fF off (ac, tt). The offset-binary code c is decoded here to
* d = c - 32 units: c >= 32 puts (c - 32) units on dp (raises the threshold), c < 32 puts (32 - c) units on dq.
* Half the array of a code/complement pair, so half the dead capacitance on dp/dq; monotonic by construction.
* dp plate k = nand(trim5, trimk); dq plate k = or(trim5, trimk); the 1-unit on dq is on when trim5 = 0.
XGp4 t4p trim5 trim4 vdd vss slicer_nand2
XGp3 t3p trim5 trim3 vdd vss slicer_nand2
XGp2 t2p trim5 trim2 vdd vss slicer_nand2
XGp1 t1p trim5 trim1 vdd vss slicer_nand2
XGp0 t0p trim5 trim0 vdd vss slicer_nand2
XGq4 t4o trim5 trim4 vdd vss slicer_nor2m
XGq3 t3o trim5 trim3 vdd vss slicer_nor2m
XGq2 t2o trim5 trim2 vdd vss slicer_nor2m
XGq1 t1o trim5 trim1 vdd vss slicer_nor2m
XGq0 t0o trim5 trim0 vdd vss slicer_nor2m
XIq4 t4q t4o vdd vss slicer_pinv
XIq3 t3q t3o vdd vss slicer_pinv
XIq2 t2q t2o vdd vss slicer_pinv
XIq1 t1q t1o vdd vss slicer_pinv
XIq0 t0q t0o vdd vss slicer_pinv
XCp4 t4p dp t4p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16
XCp3 t3p dp t3p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8
XCp2 t2p dp t2p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4
XCp1 t1p dp t1p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XCp0 t0p dp t0p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* dummy unit on dp, always off, against the sign unit on dq: code 32 has every unit off on both sides
XCpd vdd dp vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XCq4 t4q dq t4q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16
XCq3 t3q dq t3q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8
XCq2 t2q dq t2q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4
XCq1 t1q dq t1q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
XCq0 t0q dq t0q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XCqs trim5 dq trim5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* ballast: 6 units always on, each side, dilute the step to <= 4 mV (without it the steps by code 31-33 were 4.1-4.3 mV)
XCpb vss dp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=6
XCqb vss dq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=6

* ---- output: x/y buffered by equal inverters (a state-independent load on x/y, no hysteresis), then a
* set/reset latch driven from both sides at once: x low -> xb high pulls qb down and xbb low pulls q up;
* y low does the mirror. Both low during precharge: the weak keeper holds q/qb until the next decision.
XIx  xb x vdd vss slicer_buf
XIy  yb y vdd vss slicer_buf
XIx2 xbb xb vdd vss slicer_pinv
XIy2 ybb yb vdd vss slicer_pinv
cw_xb xb vss 1f
cw_yb yb vss 1f
* drivers: W 3 PMOS / 1.5 NMOS move 10 fF of q load in about 20 ps and overpower the keeper 10:1
XMPq  q xbb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
XMNq  q yb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XMPqb qb ybb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
XMNqb qb xb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
* keeper: minimum width, L 0.3, only holds the state between decisions
XMKn1 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XMKp1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
XMKn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XMKp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
cw_q q vss 3f
cw_qb qb vss 3f
.ends slicer

* plate drivers: equal pull-down strength (the on state) on both sides, W 1 equivalent, so bounce cancels
.subckt slicer_nand2 out a b vdd vss
XMn1 out a mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends slicer_nand2

.subckt slicer_nor2m out a b vdd vss
XMna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMpb out b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends slicer_nor2m

* W 1 inverter: plate driver on dq, and xb -> xbb for the q pull-up
.subckt slicer_pinv out in vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends slicer_pinv

* minimum inverter
.subckt slicer_inv out in vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends slicer_inv

* x/y buffer: Wn 1.5 Wp 2 (trip near 0.8 V, below the loser's dip); its gate is the only load on x/y besides the core
.subckt slicer_buf out in vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends slicer_buf
