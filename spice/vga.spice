* vga: -10.6 dB input attenuator, two pseudo-differential inverter Cherry-Hooper stages (feedback R set by vga2..0, 0 least gain), per-side DCOC integrators.
* In: inp/inn at vtrip (0.853 V tt), 100..400 mVppd, 2.27 kohm differential; codes CMOS. Out: outp/outn at the sense trip (0.839 V tt) into 4 slicers; 1 dB compression at code 0: 737 / 841 / 884 mVppd tt / slow / fast.
* Budget: 5.0 mA, uses 2.74 mA; pair gain -6.5..6.9 dB by code (-7.8..4.8 slow, -3.0..9.9 fast); stage bandwidth from the CTLE's impedance into four 20 fF slicer inputs 3.97 / 3.17 / 5.13 GHz at tt / slow / fast as drawn (layout/vga.tcl, extracted C only, bench vga on the drawing of 2026-12-20; 2.88 GHz at slow with wire resistance too, a scratch RC extraction; 4.51 GHz tt on this schematic with wire estimates), DCOC corner <= 34 kHz at tt (bench vga).
.subckt vga inp inn outp outn vga2 vga1 vga0 vdd vss
* Every inverter is built from one unit: nfet_01v8 w=2 + pfet_01v8 w=4, l=0.15 (52 uA, gm 0.88 mS at trip, tt op).
* All share the unit's finger width, so every node idles at the trip of rx_bias's replica, which must be the
* same unit (the trip moves with finger width: 0.872 V at w=1, 0.853 V at w=2, 0.838 V at w=16, tt op).
* m=N is always written with mult=N, so the kit's mismatch sees N parallel fingers.

* ---- code complements: leg switch on when its code bit is 0 (code 0 = all legs on = least gain) ----
XNb2 vga2_b vga2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ static, minimum size
XPb2 vga2_b vga2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNb1 vga1_b vga1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPb1 vga1_b vga1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNb0 vga0_b vga0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPb0 vga0_b vga0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ================= input attenuator =================
* Sets the gain floor (design review LR1): -10.6 dB differential, a poly string across the pair (inp-gp-gn-inn):
* outer units w 1.41 l 2.26 (798 ohm: 230 ohm/um + 278 ohm heads), inner units w 1.41 l 0.25 (336 ohm); ratio
* 672 / 2268, centred so that dLev = 150 mV lands near VGA code 2.7 / 3.8 / 4.4 at fast / tt / slow (CTLE 5,
* linear pulse peak, scratch run through the link). No CM current: gp/gn idle at the input CM (vtrip). The Gm
* inverters' 1 dB point (about 440 mVppd at gp/gn) sits 3.4x further out at the pins. 2.27 kohm differential
* on the CTLE (about -2.0 dB of its gain); gate node 236 ohm x ~70 fF: pole near 10 GHz.
* Layout: the two inner units (l 0.25 each, joined at an unloaded midpoint) are one unit across the axis, l 1.71,
* as the kit's generator draws no l under 0.5: 671.7 ohm against 670.9 for the pair (+0.1 %, tt op).
XRi1p inp gp vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRi2p gp gn vss sky130_fd_pr__res_high_po w=1.41 l=1.71
XRi1n gn inn vss sky130_fd_pr__res_high_po w=1.41 l=2.26

* ================= stage 1 =================
* Gm inverter (the input inverter rx_bias replicates): 6 units, gm 5.3 mS at 0.31 mA; 1 dB point ~440 mVppd at gp/gn
XN1p x1p gp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
XP1p x1p gp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 mult=6
XN1n x1n gn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
XP1n x1n gn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 mult=6
* TIA inverter: 6 units, gm 5.3 mS; Rf 0.49 k (code 0) to 0.84 k (code 7): 2.1..8.7 dB from gp/gn (stage 2: 2.0..8.75 dB, bench vga, tt).
* Stage gain at code 0 kept near +2 dB so the Gm inverters' ~440 mVppd gate range maps to >= 500 mVppd at the
* output (code 0 1 dB point 737 mVppd tt); the attenuator takes the floor down instead.
XN2p o1p x1p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
XP2p o1p x1p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 mult=6
XN2n o1n x1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
XP2n o1n x1n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 mult=6
* feedback: fixed leg (1.20 mS) + switched legs 0.48/0.24/0.12 mS: gain in dB near-linear in G (about 1 dB a step).
* Poly unit 1.76 k (w 1.41 l 6.45, 230 ohm/um + 278 ohm heads); lvt switch w 8/4/2 (Ron 0.34/0.68/1.37 k at
* Vgs 0.95, tt op) scales with its leg so the legs stay binary; switch on the output side of its leg
XRf1p x1p o1p vss sky130_fd_pr__res_high_po w=1.41 l=2.42   $ 835 ohm: sets code 7 (8.7 dB a stage)
XRa1p x1p a1p vss sky130_fd_pr__res_high_po w=1.41 l=6.45   $ bit 2 leg: 1 unit + w 8 switch
XSa1p a1p vga2_b o1p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRb1p x1p b1p vss sky130_fd_pr__res_high_po w=1.41 l=6.45   $ bit 1 leg: 2 units + w 4 switch
XRc1p b1p bb1p vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XSb1p bb1p vga1_b o1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRd1p x1p d1p vss sky130_fd_pr__res_high_po w=1.41 l=6.45   $ bit 0 leg: 4 units + w 2 switch
XRe1p d1p e1p vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XRf1p2 e1p f1p vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XRg1p f1p g1p vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XSc1p g1p vga0_b o1p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRf1n x1n o1n vss sky130_fd_pr__res_high_po w=1.41 l=2.42
XRa1n x1n a1n vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XSa1n a1n vga2_b o1n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRb1n x1n b1n vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XRc1n b1n bb1n vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XSb1n bb1n vga1_b o1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRd1n x1n d1n vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XRe1n d1n e1n vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XRf1n2 e1n f1n vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XRg1n f1n g1n vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XSc1n g1n vga0_b o1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ================= stage 2 =================
* Gm inverter: 6 units, as stage 1 (same trip, so x2 idles at o1's level)
XN3p x2p o1p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
XP3p x2p o1p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 mult=6
XN3n x2n o1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
XP3n x2n o1n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 mult=6
* TIA inverter: 6 units into 80 fF of slicers and the drawn output wire (15 fF a side extracted); x1/x2 carry 15 to 18 fF of drawn wire
XN4p outp x2p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
XP4p outp x2p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 mult=6
XN4n outn x2n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
XP4n outn x2n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 mult=6
* feedback network as stage 1
XRf2p x2p outp vss sky130_fd_pr__res_high_po w=1.41 l=2.42
XRa2p x2p a2p vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XSa2p a2p vga2_b outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRb2p x2p b2p vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XRc2p b2p bb2p vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XSb2p bb2p vga1_b outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRd2p x2p d2p vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XRe2p d2p e2p vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XRf2p2 e2p f2p vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XRg2p f2p g2p vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XSc2p g2p vga0_b outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRf2n x2n outn vss sky130_fd_pr__res_high_po w=1.41 l=2.42
XRa2n x2n a2n vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XSa2n a2n vga2_b outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRb2n x2n b2n vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XRc2n b2n bb2n vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XSb2n bb2n vga1_b outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRd2n x2n d2n vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XRe2n d2n e2n vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XRf2n2 e2n f2n vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XRg2n f2n g2n vss sky130_fd_pr__res_high_po w=1.41 l=6.45
XSc2n g2n vga0_b outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ================= DCOC: one Miller integrator a side =================
* out -> R -> stacked sense inverter with C from its input to its output -> q; q drives a correction inverter
* into x1 of the same side. Signs: out up, q down, current into x1, o1 down, out down: negative for the
* differential and the common mode alike (a crossed single path would make the CM loop positive), so each
* output is held at the sense trip and the differential offset is the two senses' mismatch.
* Corner = gm_c*Rt1*A2/(2 pi R C): 7.3 kHz (code 0) to 36 kHz (code 7) at tt, 67 kHz at fast code 7 (bench vga).
* Layout: R is the generator's bent form, 12 segments of l 20.78 (extracted l 251.99 with its bends); C is two
* 25 x 28.8 um units (the generator's largest side is 30 um): 1440 um2 against 38 x 38 = 1444, -0.3 % of area.
XRip outp sp vss sky130_fd_pr__res_xhigh_po w=0.35 l=252   $ 1.86 M (2.58 k/sq): 1.4x the first cut's, for the stages' higher gain
XCip sp qp sky130_fd_pr__cap_mim_m3_1 w=25 l=28.8 m=2 mf=2   $ 2.9 pF
* sense: stacks of 4 units, 4 wide: 8 uA, trip 15 mV under the unit's (tt op), 16 units' area for low mismatch
XNsp1 qp sp nsp1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XNsp2 nsp1 sp nsp2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XNsp3 nsp2 sp nsp3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XNsp4 nsp3 sp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XPsp1 qp sp psp1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XPsp2 psp1 sp psp2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XPsp3 psp2 sp psp3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XPsp4 psp3 sp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XNcp x1p qp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1   $ correction: 1 unit, gm 0.88 mS (its range covers mismatch only)
XPcp x1p qp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1
XRin outn sn vss sky130_fd_pr__res_xhigh_po w=0.35 l=252
XCin sn qn sky130_fd_pr__cap_mim_m3_1 w=25 l=28.8 m=2 mf=2
* sense: stacks of 4 units, 4 wide: 8 uA, trip 15 mV under the unit's (tt op), 16 units' area for low mismatch
XNsn1 qn sn nsn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XNsn2 nsn1 sn nsn2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XNsn3 nsn2 sn nsn3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XNsn4 nsn3 sn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XPsn1 qn sn psn1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XPsn2 psn1 sn psn2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XPsn3 psn2 sn psn3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XPsn4 psn3 sn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XNcn x1n qn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
XPcn x1n qn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1
.ends vga
