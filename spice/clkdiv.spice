* clkdiv: static synchronous /2 /4 /8 counter on the rising edge of ck (1 GHz); rstb low clears it asynchronously.
* In: ck CMOS 1 GHz, rstb CMOS (0 = clear). Out: clk500 clk250 clk125 CMOS, all three switch about 0.3 ns after the same ck rise; clk125 toggles only where clk250 rises.
* Budget: clkdiv + 2 demuxes <= 1.2 mA; this block 149 uA with its loads (bench clkdiv, tt, junction areas); 104 transistors; ck load 3.2 fF.

* Static master-slave D flip-flop with asynchronous clear, capturing d on the rising edge of ckp (ckn = its complement).
* Transmission-gate latches with clocked-inverter feedback: no ratioed fight, so it holds its state with the clock stopped high or low.
.subckt clkdiv_dffr d ckp ckn rstb rst q qb vdd vss
* master, transparent while ckp = 0: minimum TG, it only charges the NAND gate and the feedback drain
XMmtn d ckn m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmtp d ckp m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND(m, rstb): the forward inverter of the master; rstb = 0 forces mb = 1, which the slave passes as q = 0
XMmnp1 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmnp2 mb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmnn1 mb m mx vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMmnn2 mx rstb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* master keeper, a clocked inverter on while ckp = 1: minimum, it never fights the TG
XMmfp1 mfp mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmfp2 m ckn mfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmfn2 m ckp mfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmfn1 mfn mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, transparent while ckp = 1
XMstn mb ckp qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMstp mb ckn qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR(s, rst): forward gate of the slave; rst = 1 forces q = 0 while the slave holds; series pfets 0.84 for a balanced edge
XMsnp1 snp qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsnp2 q rst snp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsnn1 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsnn2 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave keeper, a clocked inverter on while ckp = 0
XMsfp1 sfp q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsfp2 qb ckp sfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsfn2 qb ckn sfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsfn1 sfn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clkdiv_dffr

.subckt clkdiv ck rstb clk500 clk250 clk125 vdd vss
* clock buffer: ck -> ckf (= not ck) -> ckr; the flops take ckp = ckr and capture on the rising edge of ck, the edge on
* which the demux shifts, so clk250's fall trails each shift by the same kind of gate delays at every corner
* W 0.84/1.68: ck sees about 3 fF; drives 3 flops (about 3 fF a phase each) + the second stage + cw
XMb1p ckf ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMb1n ckf ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb2p ckr ckf vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMb2n ckr ckf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* reset polarity for the slave NORs: minimum, not timing critical
XMrp rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrn rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0 (clk500): toggles every edge, d0 = c0b
X0 c0b ckr ckf rstb rst c0 c0s vdd vss clkdiv_dffr
* bit 1 (clk250): d1 = c1 xor c0, a TG mux selected by c0 / c0b (both polarities exist, so 4 devices)
XMx1a c1b c0 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMx1b c1b c0b d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMx1c c1 c0b d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMx1d c1 c0 d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X1 d1 ckr ckf rstb rst c1 c1s vdd vss clkdiv_dffr
* bit 2 (clk125): toggles only on the edge where clk250 rises, t2 = c0 and not c1 = NOR(c0b, c1); d2 = c2 xor t2
XMt2p1 t2p c0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt2p2 t2 c1 t2p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt2n1 t2 c0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt2n2 t2 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt2ip t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt2in t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMx2a c2b t2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMx2b c2b t2b d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMx2c c2 t2b d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMx2d c2 t2 d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2 d2 ckr ckf rstb rst c2 c2s vdd vss clkdiv_dffr

* complements for the logic: minimum inverters (each drives 2 to 3 gates)
XMi0p c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi0n c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1p c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi1n c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2p c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi2n c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output drivers: three inverters from the slave node (c0s = not c0), away from the counter's own logic load,
* so the three outputs have the same path and clk125 rises with clk250 (first cut, driven from c1b/c2b: 48 ps apart, bench clkdiv at tt)
* stage 1, W 0.42/0.84: adds about 1.5 fF to the slave node
XMo0ap c0o1 c0s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo0an c0o1 c0s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo1ap c1o1 c1s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo1an c1o1 c1s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo2ap c2o1 c2s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo2an c2o1 c2s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 2, W 0.84/1.68: fan-out about 2.5 into the driver
XMo0bp c0o2 c0o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMo0bn c0o2 c0o1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo1bp c1o2 c1o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMo1bn c1o2 c1o1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMo2bp c2o2 c2o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMo2bn c2o2 c2o1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clk500: cw 10 fF only (the demuxes take ck and clk250), W 0.84/1.68
XMo0cp clk500 c0o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMo0cn clk500 c0o2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clk250: 2 demux inputs (5 fF each) + logic 20 fF + cw 20 fF = 50 fF, W 2/4 for about 70 ps edges
XMo1cp clk250 c1o2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo1cn clk250 c1o2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clk125: logic 20 fF + cw 20 fF = 40 fF, W 1.6/3.2 keeps C/W equal to clk250's, so the edges coincide
XMo2cp clk125 c2o2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMo2cn clk125 c2o2 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* estimated wire loads (before layout)
cw_ckf ckf vss 4f
cw_ckr ckr vss 4f
cw_clk500 clk500 vss 10f
cw_clk250 clk250 vss 20f
cw_clk125 clk125 vss 20f
.ends clkdiv
