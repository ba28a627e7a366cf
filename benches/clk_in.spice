* clk_in: clkbuf's input stage as clkp/clkn see it, for the benches that clock slicers through clkbuf_drive
* (slicer.sp, slicer_offset.sp, thr.sp): complementary CMOS edges of 112 to 118 ps (10-90 %) into clkbuf_drive at tt,
* as clkp/clkn show in bench clkbuf (116 / 112 ps rise / fall). Elsewhere 85 to 167 ps against clkbuf's 97 to 157, but
* 127 to 146 ps at ss, 1.71 V, -20 C against 203 to 207 (clkbuf's starved first stage): ck's edge at the pin does not
* follow this edge (the same within 0.1 ps from 207 to 232 ps edges there), only its time (56 ps later)
.subckt clk_in a y vdd vss
XMp1 an a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffers the ideal edge
XMn1 an a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2 y an vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ P 2.1 / N 0.7: clkp's edges at tt
XMn2 y an vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends clk_in
