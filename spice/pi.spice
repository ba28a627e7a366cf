* pi: current-mode phase interpolator, 64 codes per 1 GHz period (5.625 deg = 15.6 ps a code), 16 rotating cells, code retimed inside.
* In: ckip ckin ckqp ckqn 1 GHz sine, CM 1.2 V, 0.3 Vpp a pin, Q lags I by 90 deg; pi5..pi0 GRAY code of k, CMOS, asynchronous; en 1 = run; nbias 20 uA unit. Out: outp/outn CML, CM 1.5 V, 0.40 to 0.48 Vpp a side.
* Budget 3.0 mA (2.69 mA, bench pi, tt, junction areas): 16 x 160 uA tails, 0.12 mA comparator, retime logic; one cell moves a code step, on one retime edge, make before break (dr5 bench: 0 clk125 errors, 0 ck runts, tt).
*
* Cell j sits on phase p_j = q + (r > j), q = k div 16, r = k mod 16 (phases 0..3 = I, Q, -I, -Q), so k -> k+1
* (63 -> 0 too) moves one cell by 90 deg. Each cell has two legs: EVEN (I or -I) and ODD (Q or -Q); its own
* flop holds s_j = parity(p_j) = b4 ^ (r > j) and picks the leg (level 1). Which pair each leg feeds (level 2)
* is shared: -I when g4 = 1, -Q when g5 = 1. The shared lines flip only at k = 15|16, 31|32, 47|48, 63|0,
* where all cells but the moving one already sit on the other leg.
* Retiming: a comparator copies outp/outn to CMOS (rck), a toggle flop halves it (ck2, 2 ns); rank 1 samples
* the Gray code on ck2 (one bit moves per step, so a sample is the old or the new code, never a mix), the decode
* has a whole 2 ns to settle, and rank 2 (a flop in each cell, plus the two leg flops) loads on the next ck2 edge.
.subckt pi ckip ckin ckqp ckqn pi5 pi4 pi3 pi2 pi1 pi0 en nbias outp outn vdd vss

* ---- input slew control: R into the pair gates (~110 fF of gates + mim) filters the source's harmonics and
* ---- slows any edge to >= 300 ps, so adjacent phases overlap; a 1 GHz sine passes at -1.5 dB, one common lag
XRip ckip gip vss sky130_fd_pr__res_high_po w=0.69 l=1.0     $ 1.0 kohm with heads: tau 1k x 150 fF = 150 ps
XRin ckin gin vss sky130_fd_pr__res_high_po w=0.69 l=1.0
XRqp ckqp gqp vss sky130_fd_pr__res_high_po w=0.69 l=1.0
XRqn ckqn gqn vss sky130_fd_pr__res_high_po w=0.69 l=1.0
XCip gip vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5          $ 40 fF: with 16x2 pair gates ~150 fF a phase
XCin gin vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCqp gqp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCqn gqn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* ---- 16 unit cells, 160 uA tail each; sd_j is the decoded leg select, loaded by the cell's own flop on ck2
Xc0  gip gin gqp gqn sd0  c2p c2n l0 l1 l2 l3 nbias outp outn vdd vss pi_cell
Xc1  gip gin gqp gqn sd1  c2p c2n l0 l1 l2 l3 nbias outp outn vdd vss pi_cell
Xc2  gip gin gqp gqn sd2  c2p c2n l0 l1 l2 l3 nbias outp outn vdd vss pi_cell
Xc3  gip gin gqp gqn sd3  c2p c2n l0 l1 l2 l3 nbias outp outn vdd vss pi_cell
Xc4  gip gin gqp gqn sd4  c2p c2n l0 l1 l2 l3 nbias outp outn vdd vss pi_cell
Xc5  gip gin gqp gqn sd5  c2p c2n l0 l1 l2 l3 nbias outp outn vdd vss pi_cell
Xc6  gip gin gqp gqn sd6  c2p c2n l0 l1 l2 l3 nbias outp outn vdd vss pi_cell
Xc7  gip gin gqp gqn sd7  c2p c2n l0 l1 l2 l3 nbias outp outn vdd vss pi_cell
Xc8  gip gin gqp gqn sd8  c2p c2n l0 l1 l2 l3 nbias outp outn vdd vss pi_cell
Xc9  gip gin gqp gqn sd9  c2p c2n l0 l1 l2 l3 nbias outp outn vdd vss pi_cell
Xc10 gip gin gqp gqn sd10 c2p c2n l0 l1 l2 l3 nbias outp outn vdd vss pi_cell
Xc11 gip gin gqp gqn sd11 c2p c2n l0 l1 l2 l3 nbias outp outn vdd vss pi_cell
Xc12 gip gin gqp gqn sd12 c2p c2n l0 l1 l2 l3 nbias outp outn vdd vss pi_cell
Xc13 gip gin gqp gqn sd13 c2p c2n l0 l1 l2 l3 nbias outp outn vdd vss pi_cell
Xc14 gip gin gqp gqn sd14 c2p c2n l0 l1 l2 l3 nbias outp outn vdd vss pi_cell
Xc15 gip gin gqp gqn b4   c2p c2n l0 l1 l2 l3 nbias outp outn vdd vss pi_cell   $ cell 15: r > 15 never, s = b4

* ---- loads: 250 ohm x 2.56 mA = 640 mV full drop; output pole 250 x ~150 fF = 40 ps (4 GHz)
XRLp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=0.95    $ 250 ohm incl. heads; 2.85 wide for 2.6 mA
XRLn vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=0.95
Cw_outp outp vss 20f                                          $ wire to clkbuf
Cw_outn outn vss 20f

* ---- retime clock: mirror OTA copies the output to CMOS (rck follows outp), 40 uA tail, 1:2 mirrors
XMct ct nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units = 40 uA
XMc1 da outp ct vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt: input CM 1.5 V, tail ~1.0 V
XMc2 db outn ct vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpa da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode loads, lvt: drain ~1.2 V keeps the pair out of triode
XMpb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpy ry da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:2: up to 80 uA into ry
XMpx dn db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnd dn dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMny ry dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:2 pull-down
Xir1 ry rckn vdd vss pi_inv
Xir2 rckn rck vdd vss pi_inv
Cw_ry ry vss 2f

* ---- ck2 = rck / 2 (toggle), buffered to 24 flops (~4 fF a phase each); both phases two inverters deep
* four inverters (~140 ps at tt) put the cell switching 250 ps (90 deg) after an output crossing at tt
Xdl1 rck rd1 vdd vss pi_inv
Xdl2 rd1 rd2 vdd vss pi_inv
Xdl3 rd2 rd3 vdd vss pi_inv
Xdl4 rd3 rckd vdd vss pi_inv
Xtg tgn rckd rd3 tg tgn vdd vss pi_dff
Xbp1 tg  c2pb vdd vss pi_inv
Xbp2 c2pb c2p vdd vss pi_invx4                                  $ ~100 fF of flop clock pins
Xbn1 tgn c2nb vdd vss pi_inv
Xbn2 c2nb c2n vdd vss pi_invx4
Cw_c2p c2p vss 15f
Cw_c2n c2n vss 15f

* ---- rank 1: the asynchronous Gray code sampled on ck2 (2 ns to resolve before rank 2 loads)
Xr5 pi5 c2p c2n r5 r5n vdd vss pi_dff
Xr4 pi4 c2p c2n r4 r4n vdd vss pi_dff
Xr3 pi3 c2p c2n r3 r3n vdd vss pi_dff
Xr2 pi2 c2p c2n r2 r2n vdd vss pi_dff
Xr1 pi1 c2p c2n r1 r1n vdd vss pi_dff
Xr0 pi0 c2p c2n r0 r0n vdd vss pi_dff

* ---- Gray to binary, b(i) = g5 ^ ... ^ g(i), as a tree: three XORs deep at most (~0.5 ns; 2 ns allowed)
Xx4 r5 r4 b4  vdd vss pi_xor2
Xx32 r3 r2 p32 vdd vss pi_xor2
Xx10 r1 r0 p10 vdd vss pi_xor2
Xx3 r3 b4  b3  vdd vss pi_xor2
Xx2 p32 b4  b2  vdd vss pi_xor2
Xx1 r1 b2  b1  vdd vss pi_xor2
Xx0 p10 b2  b0  vdd vss pi_xor2
Xi4 b4  b4n vdd vss pi_inv

* ---- thermometer of r = b[3:0]: V (2 bit), U (3 bit), T (4 bit), t_m = (r >= m); each gate gives both polarities
Xv1 b1 b0 v1 v1n vdd vss pi_or2
Xv3 b1 b0 v3 v3n vdd vss pi_and2
Xu1 b2 v1 u1 u1n vdd vss pi_or2
Xu2 b2 b1 u2 u2n vdd vss pi_or2
Xu3 b2 v3 u3 u3n vdd vss pi_or2
Xu5 b2 v1 u5 u5n vdd vss pi_and2
Xu6 b2 b1 u6 u6n vdd vss pi_and2
Xu7 b2 v3 u7 u7n vdd vss pi_and2
Xt1  b3 u1 t1  t1n  vdd vss pi_or2
Xt2  b3 u2 t2  t2n  vdd vss pi_or2
Xt3  b3 u3 t3  t3n  vdd vss pi_or2
Xt4  b3 b2 t4  t4n  vdd vss pi_or2
Xt5  b3 u5 t5  t5n  vdd vss pi_or2
Xt6  b3 u6 t6  t6n  vdd vss pi_or2
Xt7  b3 u7 t7  t7n  vdd vss pi_or2
Xt8  b3 t8n vdd vss pi_inv
Xt8b t8n t8 vdd vss pi_inv
Xt9  b3 u1 t9  t9n  vdd vss pi_and2
Xt10 b3 u2 t10 t10n vdd vss pi_and2
Xt11 b3 u3 t11 t11n vdd vss pi_and2
Xt12 b3 b2 t12 t12n vdd vss pi_and2
Xt13 b3 u5 t13 t13n vdd vss pi_and2
Xt14 b3 u6 t14 t14n vdd vss pi_and2
Xt15 b3 u7 t15 t15n vdd vss pi_and2

* ---- leg selects s_j = b4 ^ t_(j+1): a transmission-gate mux picks t or its complement by b4
Xs0  t1  t1n  b4 b4n sd0  vdd vss pi_mux
Xs1  t2  t2n  b4 b4n sd1  vdd vss pi_mux
Xs2  t3  t3n  b4 b4n sd2  vdd vss pi_mux
Xs3  t4  t4n  b4 b4n sd3  vdd vss pi_mux
Xs4  t5  t5n  b4 b4n sd4  vdd vss pi_mux
Xs5  t6  t6n  b4 b4n sd5  vdd vss pi_mux
Xs6  t7  t7n  b4 b4n sd6  vdd vss pi_mux
Xs7  t8  t8n  b4 b4n sd7  vdd vss pi_mux
Xs8  t9  t9n  b4 b4n sd8  vdd vss pi_mux
Xs9  t10 t10n b4 b4n sd9  vdd vss pi_mux
Xs10 t11 t11n b4 b4n sd10 vdd vss pi_mux
Xs11 t12 t12n b4 b4n sd11 vdd vss pi_mux
Xs12 t13 t13n b4 b4n sd12 vdd vss pi_mux
Xs13 t14 t14n b4 b4n sd13 vdd vss pi_mux
Xs14 t15 t15n b4 b4n sd14 vdd vss pi_mux

* ---- rank 2 of the shared leg lines (same ck2 edge as the cells): even leg on -I when g4, odd leg on -Q when g5
Xfe r4 c2p c2n evs evsn vdd vss pi_dff
Xfo r5 c2p c2n ods odsn vdd vss pi_dff
* level-2 lines, gated by en: l0 = en & !evs (I), l2 = en & evs (-I), l1 = en & !ods (Q), l3 = en & ods (-Q)
Xl0 en evsn l0 vdd vss pi_line
Xl2 en evs  l2 vdd vss pi_line
Xl1 en odsn l1 vdd vss pi_line
Xl3 en ods  l3 vdd vss pi_line
.ends pi

* one unit cell: its leg-select flop, a 160 uA tail, level 1 (even/odd leg, own flop), level 2 (shared lines), four pairs
.subckt pi_cell gip gin gqp gqn d ckp ckn l0 l1 l2 l3 nbias outp outn vdd vss
* flop: master transparent while ckp = 0, slave while ckp = 1; clocked-inverter keepers, so it is static
XMm1n m ckn d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm1p m ckp d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm2p mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMm2n mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk1p mk1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper, on while ckp = 1
XMk2p m ckn mk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2n m ckp mk2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk1n mk2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1n sn ckp mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1p sn ckn mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drivers of the two level-1 gates: go = !sn (odd), ge = !go (even); strong P, weak N: each gate rises in ~40 ps
* and falls in ~150 ps, and ge moves only after go has crossed mid-rail, so the tail always has a path (make before break)
XMgop go sn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ rise ~40 ps into ~10 fF
XMgon go sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: slow fall
XMgep ge go vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMgen ge go vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk3p sk1 go vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, on while ckp = 0
XMk4p sn ckp sk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk4n sn ckn sk2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk3n sk2 go vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail and level 1
XMt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units of 20 uA = 160 uA
XMe ev ge tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level 1, W 4: ~25 mV at 160 uA
XMo od go tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* level 2: the even leg feeds pair 0 (I) or 2 (-I), the odd leg pair 1 (Q) or 3 (-Q)
XMa0 cs0 l0 ev vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level 2, W 2: ~50 mV at 160 uA
XMa2 cs2 l2 ev vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa1 cs1 l1 od vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa3 cs3 l3 od vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pairs: lvt W 2, Vov ~0.2 V at 80 uA: linear over +-0.28 V, above the +-0.25 V gate swing, so the sum is a sum of
* sines; every active pair carries the same 160 uA, so all have one shape. Tail node ~0.3 V at CM 1.2 V
XM0a outn gip cs0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I: outp follows ckip
XM0b outp gin cs0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1a outn gqp cs1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Q
XM1b outp gqn cs1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2a outn gin cs2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ -I
XM2b outp gip cs2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3a outn gqn cs3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ -Q
XM3b outp gqp cs3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pi_cell

* static rising-edge flop: q = d at the rise of ckp (ckn = !ckp); qn is the slave node; clocked-inverter keepers
.subckt pi_dff d ckp ckn q qn vdd vss
XMm1n m ckn d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm1p m ckp d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm2p mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMm2n mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk1p mk1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2p m ckn mk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2n m ckp mk2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk1n mk2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1n qn ckp mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1p qn ckn mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMqp q qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMqn q qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk3p sk1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk4p qn ckp sk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk4n qn ckn sk2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk3n sk2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pi_dff

* y = s ? bn : b (a transmission-gate XOR with both polarities of b given)
.subckt pi_mux b bn s sn y vdd vss
XN1 y sn b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 y s  b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 y s  bn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 y sn bn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pi_mux

* level-2 line driver y = a & b into 16 switch gates (~60 fF): strong rise, weak fall (make before break)
.subckt pi_line a b y vdd vss
XP1 yn a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 yn b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 yn a x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 x  b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPo y yn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 60 fF in ~60 ps on
XNo y yn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ~200 ps off
.ends pi_line

.subckt pi_inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pi_inv

* clock driver: 4x the unit inverter
.subckt pi_invx4 a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends pi_invx4

* y = a & b, yn = !(a & b)
.subckt pi_and2 a b y yn vdd vss
XP1 yn a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 yn b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 yn a x   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 x  b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi yn y vdd vss pi_inv
.ends pi_and2

* y = a | b, yn = !(a | b)
.subckt pi_or2 a b y yn vdd vss
XP1 x  a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP2 yn b x   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN1 yn a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 yn b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi yn y vdd vss pi_inv
.ends pi_or2

* y = a ^ b: inverters, XNOR as AOI22, output inverter
.subckt pi_xor2 a b y vdd vss
Xia a an vdd vss pi_inv
Xib b bn vdd vss pi_inv
XP1 x1 a  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP2 x1 bn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP3 yn an x1  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP4 yn b  x1  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN1 yn a  z1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 z1 bn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 yn an z2  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4 z2 b  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo yn y vdd vss pi_inv
.ends pi_xor2
