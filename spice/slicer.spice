* slicer: StrongARM latch (lvt pair + matched threshold pair), capacitive offset trim, set/reset output latch.
* In: inp/inn and thp/thn CM 0.8-0.95 V, inp/inn 18.2 fF (ck low) to 22.4 fF (ck high); ck CMOS, 21 to 28 fF, rise = decide; cal, trim5..0 CMOS. Out: q/qb CMOS, held until the next decision.
* Budget: 186 uA at 1 GHz ck (tt); 5 mV resolves in 189 / 274 / 132 ps (tt / slow / fast); trim step 2.45 mV average, range +-77 mV (tt); after trim <= 6.0 mV over 30 samples (tt). Bench slicer; pin capacitances from ac scratch runs (tt).
.subckt slicer inp inn thp thn ck q qb cal trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* ---- input switches: cal = 0 passes inp/inn to the pair gates; cal = 1 opens them and ties the gates to the input CM
XIcal calb cal vdd vss slicer_inv
* series switches, lvt W 4 L 0.15: half the resistance of W 2 between the pair's gates and the VGA, so the pair's
* kickback moves the gates less, and the threshold in use differs less from the one that cal measures (with W 2,
* up to 10 mV after trim; bench slicer, tt, 30 samples, sample 22); with the W 8 gate shorts, 13 ps faster at slow
XMsp inp calb gp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsn inn calb gn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* CM sense in cal only: L 4 legs; cal loads the VGA output by 255 kohm differential (tt) and sets the gates to the input CM
XMcp inp cal incm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcn inn cal incm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate shorts in cal: lvt W 8 in 2 fingers (gp/gn the shared middle diffusion) onto incm, held by a 45 fF MOS
* capacitor: the pair's gates see a source in cal as stiff as in use, so the trim search finds the threshold in use.
* W 0.42 onto the bare incm left up to 17 mV after trim (bench slicer, tt, sample 1), W 2 up to 10 mV (sample 22)
XMgp gp cal incm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMgn gn cal incm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* incm reservoir: nfet W 3 L 2 gate capacitor, 45 fF at 0.85 V (ac, tt); the L 4 legs charge it in about 15 ns on cal
XCcm vss incm vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_gp gp vss 1f
cw_gn gn vss 1f

* ---- StrongARM core. Decision: P falls first when (inp + thn) > (inn + thp), i.e. inp - inn > thp - thn
* tail switch, lvt W 16 in 4 fingers: turns on earlier in ck's edge than a core device (core W 16: 8 ps slower at
* slow); W 24 gained 9 ps more but raised the ck pin from 28 to 40 fF (bench slicer scratch runs)
XMt  tail ck vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* main pair, lvt: W 6 L 0.15 for gm at CM 0.8 V (W 4 resolved 5 mV 30 ps slower at tt; W 8 no faster at slow);
* 2 fingers share the drain on dp/dq
XM1  dp gp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2  dq gn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* threshold pair matched to the main pair: input-referred threshold = (thp - thn) x 1.17 (bench thr, tt), tracking corners
* their gates sit behind always-on copies of the series switches (W 4), so both pairs see the same kickback dip;
* left at W 2 behind W 4 series switches, the threshold gain fell to 0.85 and the span to +-250 mV (bench thr deck, tt, scratch)
XMtp thp vdd tgp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtn thn vdd tgn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1a dp tgn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2a dq tgp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
cw_tgp tgp vss 1f
cw_tgn tgn vss 1f
cw_dp dp vss 1f
cw_dq dq vss 1f
* cross-coupled NMOS, lvt W 2: regenerates once dp/dq have fallen a Vt, so the low Vt starts it sooner (33 ps at
* slow); lvt W 3 overpowered the PMOS: both sides fell and 5 mV gave no decision
XM3  x y dp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4  y x dq vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled PMOS: W 1.2 pulls the loser back to vdd (its dip stays above 0.96 V at slow); less load on x/y than
* W 2 (17 ps faster at slow)
XM5  x y vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM6  y x vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* precharge: W 1 on x/y, W 2 on dp/dq (they carry the trim array): complete within the 480 ps low half of ck,
* so no decision leaves a residue on the next (W 1 on dp/dq left 30 mV and a hysteresis; W 0.6 on x/y lost the
* 5 mV decision at slow)
XMrx x ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMry y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp dp ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrq dq ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
XCp4 t4p dp t4p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XCp3 t3p dp t3p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
XCp2 t2p dp t2p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XCp1 t1p dp t1p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
XCp0 t0p dp t0p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
* dummy unit on dp, always off, against the sign unit on dq: code 32 has every unit off on both sides
XCpd vdd dp vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
XCq4 t4q dq t4q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XCq3 t3q dq t3q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
XCq2 t2q dq t2q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XCq1 t1q dq t1q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
XCq0 t0q dq t0q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
XCqs trim5 dq trim5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
* no ballast units: the junction capacitance on dp/dq now dilutes the step (6 ballast units each side cost 10 ps at slow)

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

* plate drivers: equal pull-down strength (the on state) on both sides, W 1 equivalent, so bounce cancels
.subckt slicer_nand2 out a b vdd vss
XMn1 out a mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends slicer_nand2

.subckt slicer_nor2m out a b vdd vss
XMna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpb out b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends slicer_nor2m

* W 1 inverter: plate driver on dq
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
