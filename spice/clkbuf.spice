* clkbuf: CML to CMOS (lvt CML limiter, AC-coupled self-biased lvt inverters), glitch-free gate (en retimed on ck's fall), ck/ckb drivers.
* In: inp/inn CML from pi (any CM; 0.40 to 0.54 Vpp a side at 1 GHz behind 250 ohm); en CMOS (1 = run, asynchronous). Out: ck, ckb CMOS, ckb = !ck (gated: ck 0, ckb 1).
* Loads: ck 2 slicers + 2 demuxes + clkdiv + cw 50 fF; ckb 2 slicers + cw 50 fF. Budget 1.2 mA at tt; duty error and ck-to-ckb skew <= 15 ps at vdd/2.
* The limiter fixes the swing that the self-biased inverters see, so a change of the pi's amplitude moves no bias; lvt
* devices give the limiter and the inverters overdrive in slow silicon, so the delay does not follow the amplitude.
* Gate and drivers are four stages a path (gate + three inverters): the rise/fall imbalance of one stage cancels the next's.
.subckt clkbuf inp inn en ck ckb vdd vss

* ---- lvt CML limiter, DC-coupled to the pi (its CM 1.35 to 1.5 V): the pair switches fully at the smallest code,
* ---- so its output swing, and the edges behind it, do not follow the pi's amplitude; mirror tail, R loads
XMa oq inp ts vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: overdrive at ss cold at the pi CM
XMb op inn ts vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ op in phase with inp
XMt ts nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail: a fixed current, so the outputs' mean does not follow the amplitude
XMtr nt nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:5 mirror
XRr vdd nt vss sky130_fd_pr__res_high_po w=0.35 l=48         $ reference (vdd - Vgs) / R, of the loads' kind: the swing I RL holds over R
XRLa vdd oq vss sky130_fd_pr__res_high_po w=0.69 l=12        $ load: I RL sets the swing, about 0.6 Vpp a side at tt
XRLb vdd op vss sky130_fd_pr__res_high_po w=0.69 l=12
Cw_op op vss 3f
Cw_oq oq vss 3f

* ---- AC coupling: each side's inverter input settles at its own trip, so it crosses at the limiter's mean
XCp op ap sky130_fd_pr__cap_mim_m3_1 w=8 l=8             $ coupling, large against the inverter's gate
XCn oq an sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRfp bp ap vss sky130_fd_pr__res_high_po w=0.35 l=40           $ self-bias: Rf C / (1 + A) ~1 ns about the trip; a switching inverter recovers a large move nearer Rf C
XRfn bn an vss sky130_fd_pr__res_high_po w=0.35 l=40

* ---- first inverters (lvt): Vtn + |Vtp| ~1.2 V leaves overdrive at ss, 1.71 V, -20 C
XN1p bp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt: gain that does not collapse in slow silicon
XP1p bp ap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt P min L 0.35; P/N 2
XN1n bn an vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1n bn an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_bp bp vss 3f
Cw_bn bn vss 3f

* ---- second inverters (lvt, same ratio: same trip) to full swing; cross-coupled keepers hold clk_p / clk_n complementary
XN2p clkp bp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clk_p in phase with inp; three first-stage units
XP2p clkp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2n clkn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clk_n in phase with inn
XP2n clkn bn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPxa clkp clkn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt keepers at half the stage: an error both sides share (both high long) turns into delay
XNxa clkp clkn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPxb clkn clkp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNxb clkn clkp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_clkp clkp vss 5f
Cw_clkn clkn vss 5f

* ---- enable retimed on ck's falling edge (clkn rising): en_l changes only while ck is low
Xff en clkn clkp enl enlb vdd vss cb_dff

* ---- gate and drivers (the stage that drives the slicers' clock pins)
Xdrv clkp clkn enl enlb ck ckb vdd vss clkbuf_drive
.ends clkbuf

* gate and drivers: ck = clk_p & en_l (NAND of clk_p and en_l, then three inverters), ckb its complement (NOR of clk_n
* and en_lb, then three inverters); four stages a path, so the rise/fall imbalance of one inverting stage is taken back
* by the next at every corner. The slicer benches drive their clock pins through this stage.
.subckt clkbuf_drive clkp clkn enl enlb ck ckb vdd vss
* ---- gates: the clock's device next to the output, the enable's (static while the clock runs) next to the rail
XPa1 ga clkp vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ NAND(clk_p, en_l) = !ck
XPa2 ga enl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable: only holds ga high while stopped
XNa1 ga clkp na vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ clock device next to the output
XNa2 na enl vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ enable 3x wide: a small series R, so the gate switches as an inverter
XPb2 pb enlb vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ NOR(clk_n, en_lb) = ck; enable 3x wide, as in the NAND
XPb1 gb clkn pb vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XNb1 gb clkn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XNb2 gb enlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable: only holds gb low while stopped
XPxc ga gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ keepers: the two paths cross in step
XNxc ga gb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPxd gb ga vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNxd gb ga vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- three inverters a path, fan-out ~3 a stage into ck's 171 fF and ckb's 136 fF
XP2a a2 ga vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ P/N ~2.8 through the chain
XN2a a2 ga vss vss sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
XP3a a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.45 l=0.15 ad=1.0005 as=1.0005 pd=7.48 ps=7.48 $ pre-driver
XN3a a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XP4a ck a3 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ driver, 171 fF
XN4a ck a3 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
XP2b b2 gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
XN2b b2 gb vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XP3b b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ pre-driver: P below, N above 0.8 of ck's, so ckb stretches as ck does (FR8)
XN3b b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.15 ad=0.2958 as=0.2958 pd=2.62 ps=2.62
XP4b ckb b3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ driver, 136 fF
XN4b ckb b3 vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Cw_a3 a3 vss 3f
Cw_b3 b3 vss 3f
Cw_ck ck vss 50f                                              $ wire to 2 slicers, 2 demuxes, clkdiv
Cw_ckb ckb vss 50f                                            $ wire to 2 slicers
.ends clkbuf_drive

* rising-edge master-slave flop with transmission gates: q = d at the rise of c (cb = !c)
.subckt cb_dff d c cb q qb vdd vss
XPt1 m1 c  d   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master samples while c = 0
XNt1 m1 cb d   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPi1 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNi1 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPi2 m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNi2 m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPt2 m1 cb m3  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master holds while c = 1
XNt2 m1 c  m3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPt3 s1 cb m2  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave follows while c = 1
XNt3 s1 c  m2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPi3 q  s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNi3 q  s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPi4 qb q  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNi4 qb q  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPt4 s1 c  qb  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave holds while c = 0
XNt4 s1 cb qb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cb_dff
