* clkbuf: CML to CMOS (AC-coupled self-biased inverters), glitch-free gate (en retimed on ck's fall), ck/ckb drivers.
* In: inp/inn CML from pi (any CM; 0.4 Vpp a side at 1 GHz in the bench); en CMOS (1 = run, asynchronous). Out: ck, ckb CMOS, ckb = !ck (gated: ck 0, ckb 1).
* Loads: ck 2 slicers + 2 demuxes + clkdiv (55 fF) + cw 50 fF; ckb 2 slicers (20 fF) + cw 50 fF. Budget 2.0 mA (0.66 mA at tt); duty error <= 15 ps (bench clkbuf with junction areas: 1.3 tt, 6.0 slow, 5.3 fast).
.subckt clkbuf inp inn en ck ckb vdd vss

* ---- AC coupling and self-biased first inverters: each side settles at its own trip point, so the
* ---- crossing of each side sits at its mean whatever the pi's CM (duty set by the waveform's symmetry)
XCp inp ap sky130_fd_pr__cap_mim_m3_1 w=8 l=8             $ 130 fF: HP corner ~150 MHz with Rf/(1+A)
XCn inn an sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRfp ap bp vss sky130_fd_pr__res_high_po w=0.35 l=50           $ 50 kohm feedback: bias only, loads little
XRfn an bn vss sky130_fd_pr__res_high_po w=0.35 l=50
XP1p bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ Wp 3.2 / Wn 1: equal rise and fall (duty), ~150 uA at trip
XN1p bp ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1n bn an vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XN1n bn an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_bp bp vss 3f
Cw_bn bn vss 3f

* ---- second inverters to full swing, cross-coupled keepers hold clk_p / clk_n complementary
XP2p clkp bp vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ clk_p: in phase with inp; Wp 3.2 puts clk_p/clk_n at 50% duty
XN2p clkp bp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2n clkn bn vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ clk_n: in phase with inn
XN2n clkn bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPxa clkp clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ keepers at ~1/3 strength: align, do not fight
XNxa clkp clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPxb clkn clkp vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNxb clkn clkp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_clkp clkp vss 5f
Cw_clkn clkn vss 5f

* ---- enable retimed on ck's falling edge (clkn rising): en_l changes only while ck is low
Xff en clkn clkp enl enlb vdd vss cb_dff

* ---- gate and drivers (the stage that drives the slicers' clock pins)
Xdrv clkp clkn enl enlb ck ckb vdd vss clkbuf_drive
.ends clkbuf

* gate and drivers: ck = clk_p & en_l (NOR of clk_n and en_lb), ckb its complement (NAND), each through a
* pre-driver and driver; the slicer benches drive their clock pins through this stage
.subckt clkbuf_drive clkp clkn enl enlb ck ckb vdd vss
* ---- gate
XPa1 ga  clkn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR(clk_n, en_lb): series P 4 gives equal rise and fall
XPa2 gck enlb ga  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNa1 gck clkn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNa2 gck enlb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb1 gckb clkp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ NAND(clk_p, en_l): sized down to the NOR's delay (skew)
XPb2 gckb enl  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNb1 gckb clkp gb  vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNb2 gb   enl  vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XPxc gck gckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ keepers: the two paths cross in step
XNxc gck gckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPxd gckb gck vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNxd gckb gck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- drivers: P/N 3 for equal edges, fan-out ~3 a stage into 105 fF (ck) and 70 fF (ckb)
XP3a ckd  gck vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ fan-out ~3
XN3a ckd  gck vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ N 1.25 (P/N 2.7): tpHL = tpLH into the driver; 1.1 left ck 6.9 ps short (clkbuf bench tt)
XP4a ck   ckd vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 105 fF: ~80 ps stage delay
XN4a ck   ckd vss vss sky130_fd_pr__nfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98
XP3b ckbd gckb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ smaller pre-driver: same fan-out as ck's
XN3b ckbd gckb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ N 0.75: ckb the complement of ck at mid-rail (skew)
XP4b ckb  ckbd vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 70 fF: 2/3 of ck's driver, same edge
XN4b ckb  ckbd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Cw_ckd ckd vss 3f
Cw_ckbd ckbd vss 3f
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
