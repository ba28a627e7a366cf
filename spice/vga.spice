* vga: -10.6 dB input attenuator, two pseudo-differential inverter Cherry-Hooper stages (feedback R set by vga2..0, 0 least gain), per-side DCOC integrators.
* Ports: inp/inn at vtrip (the unit's trip on vreg), outp/outn at the sense trip into four slicers and their route; codes CMOS;
*        vreg the rail from rx_bias (regulated so that gm x R of the unit holds), vdd for the code inverters, vss.
* Budget: 5.0 mA with the rail; figures in the design note on the rail (doc/vga_rail.md) and the datasheet.
.subckt vga inp inn outp outn vga2 vga1 vga0 vreg vdd vss
* Every inverter is built from one unit on vreg: nfet_01v8_lvt w=2 l=0.15 + pfet_01v8_lvt w=4 l=0.35 (the lvt pfet's
* shortest L). Low threshold, so that slow silicon at -20 C keeps overdrive on a rail under 1.5 V; rx_bias regulates
* vreg so that the unit's gm times a res_high_po resistor holds, and so does each stage's gain (about gm Rf - 1).
* All share the unit's finger width, so every node idles at the trip of rx_bias's replica, the same unit on the same rail.
* m=N is always written with mult=N, so the kit's mismatch sees N parallel fingers.

* ---- code complements (on vdd): leg switch on when its code bit is 0 (code 0 = all legs on = least gain) ----
XNb2 vga2_b vga2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPb2 vga2_b vga2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNb1 vga1_b vga1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPb1 vga1_b vga1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNb0 vga0_b vga0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPb0 vga0_b vga0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ================= input attenuator =================
* Sets the gain floor (design review LR1): -10.6 dB differential, a poly string across the pair (inp-gp-gn-inn):
* outer units w 1.41 l 2.26 (798 ohm), inner unit w 1.41 l 1.71 (672 ohm); no CM current, so gp/gn idle at vtrip.
* 2.27 kohm differential on the CTLE; gate node about 236 ohm into the Gm1 gates.
XRi1p inp gp vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRi2p gp gn vss sky130_fd_pr__res_high_po w=1.41 l=1.71
XRi1n gn inn vss sky130_fd_pr__res_high_po w=1.41 l=2.26

* ================= stage 1 =================
* Gm inverter: 8 units. Twice the first cut's units at about half its current a unit: the lvt pfet's gate
* capacitance per gm is about twice the first cut's, and 8 keeps the input node's pole (236 ohm) near 6 GHz
XN1p x1p gp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
XP1p x1p gp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
XN1n x1n gn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
XP1n x1n gn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
* TIA inverter: 16 units, twice the Gm inverter: its input x1 then swings about half as much as o1, which sets
* the code-0 compression on the rail's low overdrive; the Gm/TIA ratio also sets the stage's "- gm1/gm2" term
XN2p o1p x1p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
XP2p o1p x1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
XN2n o1n x1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
XP2n o1n x1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
* feedback: fixed leg + switched legs binary in conductance (unit leg, 2 units, 4 units, each with its lvt switch
* w 8/4/2, Ron scaled with the leg); stage 1 at about 1 dB less gain than stage 2, as its source (the CTLE and the
* attenuator) already costs bandwidth. Fixed 710 ohm (w 1.41 l 1.88: 230 ohm/um + 278 ohm heads), unit 1.14 k (l 3.75)
XRf1p x1p o1p vss sky130_fd_pr__res_high_po w=1.41 l=1.88
XRa1p x1p a1p vss sky130_fd_pr__res_high_po w=1.41 l=3.75
XSa1p a1p vga2_b o1p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRb1p x1p b1p vss sky130_fd_pr__res_high_po w=1.41 l=3.75
XRc1p b1p bb1p vss sky130_fd_pr__res_high_po w=1.41 l=3.75
XSb1p bb1p vga1_b o1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRd1p x1p d1p vss sky130_fd_pr__res_high_po w=1.41 l=3.75
XRe1p d1p e1p vss sky130_fd_pr__res_high_po w=1.41 l=3.75
XRf1p2 e1p f1p vss sky130_fd_pr__res_high_po w=1.41 l=3.75
XRg1p f1p g1p vss sky130_fd_pr__res_high_po w=1.41 l=3.75
XSc1p g1p vga0_b o1p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRf1n x1n o1n vss sky130_fd_pr__res_high_po w=1.41 l=1.88
XRa1n x1n a1n vss sky130_fd_pr__res_high_po w=1.41 l=3.75
XSa1n a1n vga2_b o1n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRb1n x1n b1n vss sky130_fd_pr__res_high_po w=1.41 l=3.75
XRc1n b1n bb1n vss sky130_fd_pr__res_high_po w=1.41 l=3.75
XSb1n bb1n vga1_b o1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRd1n x1n d1n vss sky130_fd_pr__res_high_po w=1.41 l=3.75
XRe1n d1n e1n vss sky130_fd_pr__res_high_po w=1.41 l=3.75
XRf1n2 e1n f1n vss sky130_fd_pr__res_high_po w=1.41 l=3.75
XRg1n f1n g1n vss sky130_fd_pr__res_high_po w=1.41 l=3.75
XSc1n g1n vga0_b o1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ================= stage 2 =================
* Gm inverter: 8 units, as stage 1 (same trip, so x2 idles at o1's level)
XN3p x2p o1p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
XP3p x2p o1p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
XN3n x2n o1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
XP3n x2n o1n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
* TIA inverter: 16 units into four slicer inputs and their route
XN4p outp x2p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
XP4p outp x2p vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
XN4n outn x2n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
XP4n outn x2n vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
* feedback as stage 1, 1 dB more gain: fixed 855 ohm (l 2.51), unit 1.44 k (l 5.05)
XRf2p x2p outp vss sky130_fd_pr__res_high_po w=1.41 l=2.51
XRa2p x2p a2p vss sky130_fd_pr__res_high_po w=1.41 l=5.05
XSa2p a2p vga2_b outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRb2p x2p b2p vss sky130_fd_pr__res_high_po w=1.41 l=5.05
XRc2p b2p bb2p vss sky130_fd_pr__res_high_po w=1.41 l=5.05
XSb2p bb2p vga1_b outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRd2p x2p d2p vss sky130_fd_pr__res_high_po w=1.41 l=5.05
XRe2p d2p e2p vss sky130_fd_pr__res_high_po w=1.41 l=5.05
XRf2p2 e2p f2p vss sky130_fd_pr__res_high_po w=1.41 l=5.05
XRg2p f2p g2p vss sky130_fd_pr__res_high_po w=1.41 l=5.05
XSc2p g2p vga0_b outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRf2n x2n outn vss sky130_fd_pr__res_high_po w=1.41 l=2.51
XRa2n x2n a2n vss sky130_fd_pr__res_high_po w=1.41 l=5.05
XSa2n a2n vga2_b outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRb2n x2n b2n vss sky130_fd_pr__res_high_po w=1.41 l=5.05
XRc2n b2n bb2n vss sky130_fd_pr__res_high_po w=1.41 l=5.05
XSb2n bb2n vga1_b outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRd2n x2n d2n vss sky130_fd_pr__res_high_po w=1.41 l=5.05
XRe2n d2n e2n vss sky130_fd_pr__res_high_po w=1.41 l=5.05
XRf2n2 e2n f2n vss sky130_fd_pr__res_high_po w=1.41 l=5.05
XRg2n f2n g2n vss sky130_fd_pr__res_high_po w=1.41 l=5.05
XSc2n g2n vga0_b outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ================= DCOC: one Miller integrator a side =================
* out -> R -> stacked sense inverter with C from its input to its output -> q; q drives a correction inverter
* into x1 of the same side. Signs: out up, q down, current into x1, o1 down, out down: negative for the
* differential and the common mode alike, so each output is held at the sense trip and the differential offset
* is the two senses' mismatch. Sense and correction are the unit on vreg, so the sense trip follows vtrip.
* Layout: R is the generator's bent form, 12 segments of l 20.78; C is two 25 x 28.8 um units.
XRip outp sp vss sky130_fd_pr__res_xhigh_po w=0.35 l=252   $ 1.86 M (2.58 k/sq)
XCip sp qp sky130_fd_pr__cap_mim_m3_1 w=25 l=28.8 m=2 mf=2   $ 2.9 pF
* sense: stacks of 4 units, 4 wide: a few uA, 16 units' area for low mismatch
XNsp1 qp sp nsp1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XNsp2 nsp1 sp nsp2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XNsp3 nsp2 sp nsp3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XNsp4 nsp3 sp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XPsp1 qp sp psp1 vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XPsp2 psp1 sp psp2 vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XPsp3 psp2 sp psp3 vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XPsp4 psp3 sp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
* correction: 1 unit (its range covers mismatch only)
XNcp x1p qp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
XPcp x1p qp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1
XRin outn sn vss sky130_fd_pr__res_xhigh_po w=0.35 l=252
XCin sn qn sky130_fd_pr__cap_mim_m3_1 w=25 l=28.8 m=2 mf=2
* sense: stacks of 4 units, 4 wide: a few uA, 16 units' area for low mismatch
XNsn1 qn sn nsn1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XNsn2 nsn1 sn nsn2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XNsn3 nsn2 sn nsn3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XNsn4 nsn3 sn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XPsn1 qn sn psn1 vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XPsn2 psn1 sn psn2 vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XPsn3 psn2 sn psn3 vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XPsn4 psn3 sn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XNcn x1n qn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
XPcn x1n qn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1

* ================= rail decoupling =================
* vreg: 50 x 25 um2 nfet gate capacitance (about 10 pF) beside the stages; with rx_bias's 4 pF it holds the rail
* through the inverters' current steps at 2 GBd and puts the rail's pole under the regulator's loop
XMCV vss vreg vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=50 mult=50
.ends vga
