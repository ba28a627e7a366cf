* vga: two pseudo-differential inverter Cherry-Hooper stages, feedback R set by vga2..0 (0 least gain), per-side DCOC integrators.
* In: inp/inn at vtrip (0.853 V tt), 100..400 mVppd; codes CMOS. Out: outp/outn at the sense trip (0.839 V tt) into 4 slicers, 1 dB compression >= 541 mVppd from code 1 (445 at code 0).
* Budget: 5.0 mA, uses 2.75 mA; pair gain 0.2..14.3 dB by code, >= 6.2 GHz a stage, DCOC corner <= 35 kHz (bench vga, tt).
* status: first cut
.subckt vga inp inn outp outn vga2 vga1 vga0 vdd vss
* Every inverter is built from one unit: nfet_01v8 w=2 + pfet_01v8 w=4, l=0.15 (52 uA, gm 0.88 mS at trip, tt op).
* All share the unit's finger width, so every node idles at the trip of rx_bias's replica, which must be the
* same unit (the trip moves with finger width: 0.872 V at w=1, 0.853 V at w=2, 0.838 V at w=16, tt op).
* m=N is always written with mult=N, so the kit's mismatch sees N parallel fingers.

* ---- code complements: leg switch on when its code bit is 0 (code 0 = all legs on = least gain) ----
XNb2 vga2_b vga2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   $ static, minimum size
XPb2 vga2_b vga2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNb1 vga1_b vga1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPb1 vga1_b vga1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNb0 vga0_b vga0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPb0 vga0_b vga0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* ================= stage 1 =================
* Gm inverter (the input inverter rx_bias replicates): 6 units, gm 5.3 mS at 0.31 mA; input 1 dB point ~440 mVppd
XN1p x1p inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 mult=6
XP1p x1p inp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=6 mult=6
XN1n x1n inn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 mult=6
XP1n x1n inn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=6 mult=6
* TIA inverter: 6 units, gm 5.3 mS; Rf 0.43 k (code 0) to 0.73 k (code 7): stage 0.1..7.1 dB (bench vga, tt)
XN2p o1p x1p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 mult=6
XP2p o1p x1p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=6 mult=6
XN2n o1n x1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 mult=6
XP2n o1n x1n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=6 mult=6
* feedback: fixed leg (1.38 mS) + switched legs 0.53/0.27/0.13 mS: gain in dB near-linear in G (1 dB a step).
* Poly unit 1.53 k (w 1.41 l 5.45, 230 ohm/um + 278 ohm heads); lvt switch w 8/4/2 (Ron 0.34/0.68/1.37 k at
* Vgs 0.95, tt op) scales with its leg so the legs stay binary; switch on the output side of its leg
XRf1p x1p o1p vss sky130_fd_pr__res_high_po w=1.41 l=1.95   $ 730 ohm: sets code 7 (7.1 dB a stage)
XRa1p x1p a1p vss sky130_fd_pr__res_high_po w=1.41 l=5.45   $ bit 2 leg: 1 unit + w 8 switch
XSa1p a1p vga2_b o1p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XRb1p x1p b1p vss sky130_fd_pr__res_high_po w=1.41 l=5.45   $ bit 1 leg: 2 units + w 4 switch
XRc1p b1p bb1p vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XSb1p bb1p vga1_b o1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XRd1p x1p d1p vss sky130_fd_pr__res_high_po w=1.41 l=5.45   $ bit 0 leg: 4 units + w 2 switch
XRe1p d1p e1p vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XRf1p2 e1p f1p vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XRg1p f1p g1p vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XSc1p g1p vga0_b o1p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XRf1n x1n o1n vss sky130_fd_pr__res_high_po w=1.41 l=1.95
XRa1n x1n a1n vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XSa1n a1n vga2_b o1n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XRb1n x1n b1n vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XRc1n b1n bb1n vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XSb1n bb1n vga1_b o1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XRd1n x1n d1n vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XRe1n d1n e1n vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XRf1n2 e1n f1n vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XRg1n f1n g1n vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XSc1n g1n vga0_b o1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
* wire from stage 1 to stage 2 (estimate)
cw_o1p o1p vss 10f
cw_o1n o1n vss 10f

* ================= stage 2 =================
* Gm inverter: 6 units, as stage 1 (same trip, so x2 idles at o1's level)
XN3p x2p o1p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 mult=6
XP3p x2p o1p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=6 mult=6
XN3n x2n o1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 mult=6
XP3n x2n o1n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=6 mult=6
* TIA inverter: 6 units into 60 fF of slicers + 30 fF wire a side: 6.2 GHz at code 7 (bench vga, tt)
XN4p outp x2p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 mult=6
XP4p outp x2p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=6 mult=6
XN4n outn x2n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 mult=6
XP4n outn x2n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=6 mult=6
* feedback network as stage 1
XRf2p x2p outp vss sky130_fd_pr__res_high_po w=1.41 l=1.95
XRa2p x2p a2p vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XSa2p a2p vga2_b outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XRb2p x2p b2p vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XRc2p b2p bb2p vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XSb2p bb2p vga1_b outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XRd2p x2p d2p vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XRe2p d2p e2p vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XRf2p2 e2p f2p vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XRg2p f2p g2p vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XSc2p g2p vga0_b outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XRf2n x2n outn vss sky130_fd_pr__res_high_po w=1.41 l=1.95
XRa2n x2n a2n vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XSa2n a2n vga2_b outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XRb2n x2n b2n vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XRc2n b2n bb2n vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XSb2n bb2n vga1_b outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XRd2n x2n d2n vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XRe2n d2n e2n vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XRf2n2 e2n f2n vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XRg2n f2n g2n vss sky130_fd_pr__res_high_po w=1.41 l=5.45
XSc2n g2n vga0_b outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
* wire to the four slicers (estimate)
cw_outp outp vss 30f
cw_outn outn vss 30f

* ================= DCOC: one Miller integrator a side =================
* out -> R -> stacked sense inverter with C from its input to its output -> q; q drives a correction inverter
* into x1 of the same side. Signs: out up, q down, current into x1, o1 down, out down: negative for the
* differential and the common mode alike (a crossed single path would make the CM loop positive), so each
* output is held at the sense trip and the differential offset is the two senses' mismatch.
* Loop gain at DC 9 (code 0) to 54 (code 7); corner = gm_c*Rt1*A2/(2 pi R C): 6 kHz to 35 kHz (bench vga, tt).
XRip outp sp vss sky130_fd_pr__res_xhigh_po w=0.35 l=180   $ 1.33 M (2.58 k/sq)
XCip sp qp sky130_fd_pr__cap_mim_m3_1 w=38 l=38   $ 2.9 pF: corner 35 kHz tt, 67 kHz ff at code 7
* sense: stacks of 4 units, 4 wide: 8 uA, trip 15 mV under the unit's (tt op), 16 units' area for low mismatch
XNsp1 qp sp nsp1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4
XNsp2 nsp1 sp nsp2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4
XNsp3 nsp2 sp nsp3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4
XNsp4 nsp3 sp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4
XPsp1 qp sp psp1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 mult=4
XPsp2 psp1 sp psp2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 mult=4
XPsp3 psp2 sp psp3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 mult=4
XPsp4 psp3 sp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 mult=4
XNcp x1p qp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 mult=1   $ correction: 1 unit, gm 0.88 mS; q at a rail moves out by -0.11/+0.14 V at code 0
XPcp x1p qp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 mult=1
XRin outn sn vss sky130_fd_pr__res_xhigh_po w=0.35 l=180
XCin sn qn sky130_fd_pr__cap_mim_m3_1 w=38 l=38
* sense: stacks of 4 units, 4 wide: 8 uA, trip 15 mV under the unit's (tt op), 16 units' area for low mismatch
XNsn1 qn sn nsn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4
XNsn2 nsn1 sn nsn2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4
XNsn3 nsn2 sn nsn3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4
XNsn4 nsn3 sn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4
XPsn1 qn sn psn1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 mult=4
XPsn2 psn1 sn psn2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 mult=4
XPsn3 psn2 sn psn3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 mult=4
XPsn4 psn3 sn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 mult=4
XNcn x1n qn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 mult=1
XPcn x1n qn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 mult=1
.ends vga
