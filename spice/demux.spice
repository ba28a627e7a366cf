* demux: 1:4 of each half-rate slicer stream into an 8-bit word at 250 MHz (q0 earliest, even), q changing on clk250's fall.
* In: de (even slicer, valid ck rise +250 ps .. next rise +100 ps), do (odd, same from ck fall), ck 1 GHz, clk250 (clkdiv, switches ~0.3 ns after ck rises). Out: q7..q0 CMOS.
* Budget: clkdiv + 2 demuxes <= 1.2 mA; this block 217 uA (bench demux, tt, junction areas); 284 transistors; ck load 3.8 fF, clk250 about 2 fF.

* Static master-slave D flip-flop capturing d on the rising edge of ckp (ckn = its complement); qb is the slave storage node.
* Transmission-gate latches with clocked-inverter keepers: nothing ratioed, and the state holds with the clock stopped.
.subckt demux_dff d ckp ckn q qb vdd vss
* master, transparent while ckp = 0: minimum TG into one inverter gate
XMmtn d ckn m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmtp d ckp m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* forward inverter, Wp = 2 Wn for a centred trip point
XMmip mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMmin mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master keeper, clocked inverter on while ckp = 1: minimum, it never fights the TG
XMmfp1 mfp mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmfp2 m ckn mfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmfn2 m ckp mfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmfn1 mfn mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, transparent while ckp = 1
XMstn mb ckp qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMstp mb ckn qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter: drives the next stage's TG, or the logic input (5 fF) from the word register
XMsip q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsin q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave keeper, clocked inverter on while ckp = 0
XMsfp1 sfp q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsfp2 qb ckp sfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsfn2 qb ckn sfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsfn1 sfn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends demux_dff

.subckt demux de do ck clk250 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
* ck buffer: ckf = not ck, ckr = ck; 9 flops at about 3 fF a phase each
* W 1/2: ck sees about 4 fF (clkbuf drives 4 slicers, 2 demuxes, clkdiv)
XMc1p ckf ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc1n ckf ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 1.5/3: 27 fF of flops + cw 10 fF with 1 GHz edges near 60 ps
XMc2p ckr ckf vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMc2n ckr ckf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* even stream: de is valid around ck's fall, so it is retimed there, then shifts on ck's rise with the odd stream;
* the retiming also pairs each even bit with the odd bit that follows it (q0 even, q1 the odd one after it)
Xre de ckf ckr er erb vdd vss demux_dff
Xe0 er ckr ckf e0 e0b vdd vss demux_dff
Xe1 e0 ckr ckf e1 e1b vdd vss demux_dff
Xe2 e1 ckr ckf e2 e2b vdd vss demux_dff
Xe3 e2 ckr ckf e3 e3b vdd vss demux_dff
* odd stream: do is valid around ck's rise, so it enters the shift register directly
Xo0 do ckr ckf o0 o0b vdd vss demux_dff
Xo1 o0 ckr ckf o1 o1b vdd vss demux_dff
Xo2 o1 ckr ckf o2 o2b vdd vss demux_dff
Xo3 o2 ckr ckf o3 o3b vdd vss demux_dff
* after a ck rise: e0 = even bit of the rise 1 ns back, o0 = odd bit of the fall 0.5 ns back, so in time order
* e3 o3 e2 o2 e1 o1 e0 o0 = q0 .. q7; all eight change just after ck rises and stay 1 ns

* clk250 buffer: word clock for the output register, which captures on clk250's fall. clkdiv switches on the same
* ck rise as the shift registers, so the capture trails each shift by gate delays that scale together over corners.
* The capture sees 377 ps of setup after the shift and 570 ps of hold to the next shift at tt (scratch runs of bench
* demux's deck with junction areas and its drivers: slow 505/432 ps, fast 287/664 ps).
* delay pair, W 0.42/0.84 L 0.3, about 140 ps: moves the capture towards the middle of the 1 ns the shift register
* holds (without it: 220 ps setup, 750 ps hold at tt); clk250 sees about 2 fF
XMd1p c250d1 clk250 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd1n c250d1 clk250 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd2p c250d2 c250d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd2n c250d2 c250d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.84/1.68: fan-out about 4 from the delay pair
XMw1p c250f c250d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMw1n c250f c250d2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* W 1/2: 8 flops at about 3 fF a phase + cw 6 fF, 250 MHz
XMw2p c250r c250f vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMw2n c250r c250f vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output register, capturing on the rising edge of c250f = falling edge of clk250
Xq0 e3 c250f c250r q0 q0b vdd vss demux_dff
Xq1 o3 c250f c250r q1 q1b vdd vss demux_dff
Xq2 e2 c250f c250r q2 q2b vdd vss demux_dff
Xq3 o2 c250f c250r q3 q3b vdd vss demux_dff
Xq4 e1 c250f c250r q4 q4b vdd vss demux_dff
Xq5 o1 c250f c250r q5 q5b vdd vss demux_dff
Xq6 e0 c250f c250r q6 q6b vdd vss demux_dff
Xq7 o0 c250f c250r q7 q7b vdd vss demux_dff

* estimated wire loads (before layout)
cw_ckf ckf vss 10f
cw_ckr ckr vss 10f
cw_c250f c250f vss 6f
cw_c250r c250r vss 6f
.ends demux
