slicer offset: a data slicer and an error slicer under one mismatch sample, one decision a transient
* Circuit only: benches/slicer.py includes the corner's header and cells above it, runs ngspice on it in pipe
* mode and steps the trim searches and threshold searches through `alter` and `tran` in that one process.
* Each transient starts from the operating point at the sources' values: ck rises once (at the slicers 0.38 ns at tt, 0.48 at
* slow) and the decision is read as q - qb at 1.2 ns, q held by the output latch after ck falls: 0.72 ns after ck's rise
* and 0.21 ns after its fall at slow, as at 1 ns with the former copy of the driver (ck then at 0.24 ns at tt, 0.27 at slow).
* Sources as in the lane: the inputs through 200 ohm (about 1/gm of the VGA's 6-unit output inverter, 5.3 mS),
* the clock through clkbuf's own gate and drivers (clkbuf_drive, gate open) loaded as the lane's ck and ckb nets, fed from
* clk_in (below).
* KLU: the same thresholds and trim codes as ngspice's default solver in the 31 runs at tt (NMOS-input slicer), 9 % less CPU
.options klu
.param vga_cm = 0
* input CM = the VGA's output CM at the corner: the parameter vga_cm (V), which benches/slicer.py sets from an
* operating point of rx_bias and the VGA (or --at sets); left at 0, the architecture's estimate ("Devices and corners"): the trip of the
* VGA's lvt unit (nfet_01v8_lvt W 2 L 0.15, pfet_01v8_lvt W 4 L 0.35) shorted and held at 28 uA on its rail
XRn vrep vrep 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRp vrep vrep vrail vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Irail 0 vrail 28u
Vcmset cmset 0 {vga_cm}
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vss vss 0 0
* one rising clock edge a transient, complementary 20 ps edges into clk_in from t = 0 (ck at the slicers 0.31 to 0.48 ns
* later, fast to slow)
Vckp ckpi 0 PULSE(0 {vdd} 0 20p 20p 480p 1n)
Vckn ckni 0 PULSE({vdd} 0 0 20p 20p 480p 1n)
.include benches/clk_in.spice
Xip ckpi clkp vddc 0 clk_in
Xin ckni clkn vddc 0 clk_in
* clkp/clkn: clkbuf's 5 fF wire and the retiming flop's and keepers' clock gates (4.2 um, about 8 fF)
Cclkp clkp 0 13f
Cclkn clkn 0 13f
* clkbuf's gate (open: enl high, enlb low), pre-drivers, drivers and the ck/ckb wires
Xdrv clkp clkn vddc 0 ck ckb vddc 0 clkbuf_drive
* pins besides these two slicers: ck 2 demuxes (15 fF) and clkdiv (5 fF); ckb the 2 odd slicers (43 fF each at tt)
Cck ck 0 35f
Cckb ckb 0 86f
* cal: both slicers at once, as rx_offset_cal searches the four
Vcal cal 0 0

* ---- data slicer: thp = thn = vtrip
Vipd ipd 0 {vga_cm}
Vind ind 0 {vga_cm}
Rspd ipd inpd 200
Rsnd ind innd 200
Vthd thd 0 {vga_cm}
Vd5 d5 0 {vdd}
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
XSd inpd innd thd thd ck qd qbd cal d5 d4 d3 d2 d1 d0 vdd vss slicer
Cqd qd 0 5f
Cqbd qbd 0 5f

* ---- error slicer: threshold from a thr_dac at code 31, the DAC's code nearest 0 V at tt, where rx_offset_cal holds
* it during cal (bench thr, tt: codes 63 and 0 at +410.9 and -409.7 mV, so code 31 near -5.9 mV, code 32 near +7.1 mV)
Vipe ipe 0 {vga_cm}
Vine ine 0 {vga_cm}
Rspe ipe inpe 200
Rsne ine inne 200
Vr5 r5 0 0
Vr4 r4 0 {vdd}
Vr3 r3 0 {vdd}
Vr2 r2 0 {vdd}
Vr1 r1 0 {vdd}
Vr0 r0 0 {vdd}
XDe r5 r4 r3 r2 r1 r0 thpe thne vdd vss thr_dac
Ve5 e5 0 {vdd}
Ve4 e4 0 0
Ve3 e3 0 0
Ve2 e2 0 0
Ve1 e1 0 0
Ve0 e0 0 0
XSe inpe inne thpe thne ck qe qbe cal e5 e4 e3 e2 e1 e0 vdd vss slicer
Cqe qe 0 5f
Cqbe qbe 0 5f

.end
