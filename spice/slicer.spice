* slicer: PMOS-input dynamic preamplifier (lvt pair + matched threshold pair) into an NMOS StrongARM latch, current trim, set/reset output latch.
.subckt slicer inp inn thp thn ck q qb cal trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* ---- clock: the PMOS preamplifier evaluates while its tail gate is low, so ck (rise = decide) is inverted here;
* lvt Wn 20 pulls ckn down early in the edge of ck and sinks the latch's current (ckn is the latch pair's source);
* Wn 12 and 16 were 4 and 8 ps slower at ss, 1.71 V, -20 C, for about 4 fF less a step on the ck pin; Wp 4
* restores it and resets ap/aq within the low half of ck
XMckn ckn ck vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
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
* tail: core pfet W 20 in 4 fingers, its gate at vss in evaluation (full vdd of overdrive at every corner);
* W 16 was 4 ps slower at ss, 1.71 V, -20 C
XMt  tail ckn vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* main pair: pfet_01v8_lvt (L 0.35, its least): the core PMOS has no overdrive at ss cold; W 8 for the rise of
* ap/aq (W 6 was 20 ps slower at slow) at about the first cut's input capacitance; 2 fingers share the drain
XM1p aq gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM2p ap gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* threshold pair W 12 against the main W 8: thr_dac holds it near 0.87 V, with less overdrive than the main pair
* (W 8 gave a span of 232 mV at tt with the first latch; W 10 lost span at slow once ap/aq start evaluation partly
* reset there, 242 mV); its gates sit behind always-on copies of the series switches (W 4), so both pairs see the
* same kickback dip
XMtp thp vdd tgp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtn thn vdd tgn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1a aq tgn tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM2a ap tgp tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
cw_tgp tgp vss 1f
cw_tgn tgn vss 1f
* reset of ap/aq: W 0.6. The latch pair is off in reset through its source (ckn high), so the reset need not
* clear ap/aq: ap and aq both end each decision at the tail, and the reset takes them down alike; a small device
* couples less of ckn's fall into ap/aq (W 2 pulled them 70 mV under vss) and loads them less. It leaves them
* partly reset in slow silicon, where the latch then starts earlier; W 0.5 and under let the loser's buffer glitch
* to 0.7 V at slow and W 0.42 L 0.3 lost decisions there
XMra ap ckn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMrb aq ckn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
cw_ap ap vss 1f
cw_aq aq vss 1f

* ---- latch: NMOS StrongARM, its pair driven by ap/aq (the gates swing to vdd whatever the input CM) and its
* sources on ckn: high in reset, so the pair is off then at any ap/aq, and low in evaluation through the ck
* inverter (no tail device of its own: no series drop, no more ck load). dp falls first when ap leads; then x
* falls and q = 1. Pair lvt W 6: turns on as ap/aq pass its low Vt (W 4 with cross-coupled W 2 was 15 ps slower
* at slow; W 4 and W 8 no faster)
XM1  dp ap ckn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2  dq aq ckn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
cw_dp dp vss 1f
cw_dq dq vss 1f
* cross-coupled NMOS, lvt W 3: regenerates once dp/dq have fallen a Vt (W 4 no faster)
XM3  x y dp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4  y x dq vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cross-coupled PMOS W 1.5: pulls the loser back to vdd before its dip reaches the x/y buffers' trip (with W 0.8
* the loser's buffer rose to 0.72 V at ff, 1.71 V, 100 C, and the next inverter's output fell to 0.97 V); W 1.5
* costs about 3 ps at ss, 1.71 V, -20 C
XM5  x y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6  y x vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* precharge on ck: W 1.5 on x/y and dp/dq, complete within the low half of ck while ap/aq are still being reset
XMrx x ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMry y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMrp dp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMrq dq ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_x x vss 1.5f
cw_y y vss 1.5f

* ---- offset trim: binary-weighted current units into ua and uq, pfet W 0.42 L 7 from vdd (about a uA each,
* saturated; a unit's current over the pair's gm is the step; sources on vdd, so their gate capacitance loads no
* evaluating node: units on the tail slowed it); a unit is on when its gate is low. ua/uq reach ap/aq only in
* evaluation, through NMOS switches on ck, and are held at vss in reset by switches on ckn: the weak ap/aq reset
* then sees no trim current, so the trim acts by the charge of evaluation alone and not through the level the
* reset leaves (units straight on ap/aq moved that level and ran the range past +-600 mV). Switched, L 12 units
* gave half the step wanted: L 7 keeps the step under 4 mV at tt and the range over +-50 mV at slow.
* The offset-binary code c is decoded here to d = c - 32 units: c >= 32 puts (c - 32) units into aq (aq leads:
* raises the threshold), c < 32 puts (32 - c) units into ap. Half the array of a
* code/complement pair; monotonic by construction. aq gate k = nand(trim5, trimk); ap gate k = or(trim5, trimk);
* the 1-unit into ap is on when trim5 = 0.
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
XUa4 uq t4p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XUa3 uq t3p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
XUa2 uq t2p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XUa1 uq t1p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
XUa0 uq t0p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
* dummy unit into aq, always off, against the sign unit into ap: code 32 has every unit off on both sides
XUad uq vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
XUb4 ua t4q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XUb3 ua t3q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
XUb2 ua t2q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XUb1 ua t1q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
XUb0 ua t0q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
XUbs ua trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 mult=1
* trim switches on ck, minimum lvt NMOS: ap/aq start evaluation near vss at tt and ss cold but near 0.9 V in slow
* silicon (the partial reset), where a core switch is off and its trim acted by charge sharing alone, the same at
* L 6.5 and 7; the lvt switch passes ua/uq up to about 1.2 V. ckn empties ua/uq in reset (the units stay saturated,
* so their channel charge stays on their sources); a PMOS beside the switch made the step at tt 4.4 mV
XMsa ap ck ua vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsq aq ck uq vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMza ua ckn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMzq uq ckn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* gate drivers of the trim units: equal pull-down strength (the on state) on both sides, W 1 equivalent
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

* W 1 inverter: gate driver of the units into ap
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
