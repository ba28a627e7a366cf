thr: error-slicer threshold at thr codes 63 and 0 (binary search), DAC monotonicity over 64 codes (DC), DAC current
* One thr_dac drives one slicer (trim 32, input CM at the VGA's output CM, below). Each threshold is a binary search (12 steps over
* +-600 mV, 0.3 mV) on a DC input, two clock cycles a step, the decision read at the end of the second cycle (0.44 ns
* after ck rises at the slicer, tt). The DAC's differential output is then swept over the 64 codes by operating points; its
* smallest step is referred to the slicer input by the measured ratio (threshold span / DAC span, codes 63 and 0).
* Sources as in the lane: the inputs through 200 ohm (about 1/gm of the VGA's 6-unit output inverter, 5.3 mS), the clock
* through clkbuf's own gate and drivers (clkbuf_drive, gate open) loaded as the lane's ck and ckb nets, fed from clk_in (below).
.param vga_cm = 0
* input CM = the VGA's output CM at the corner: the parameter vga_cm (V) set on this line (signoff puts a corner's
* or --at's vga_cm before it, and ngspice keeps the last); left at 0, the architecture's estimate ("Devices and corners"): the trip of the
* VGA's lvt unit (nfet_01v8_lvt W 2 L 0.15, pfet_01v8_lvt W 4 L 0.35) shorted and held at 28 uA on its rail
XRn vrep vrep 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRp vrep vrep vrail vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Irail 0 vrail 28u
Vcmset cmset 0 {vga_cm}
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vss vss 0 0
Vddc vddc 0 {vdd}
* 1 GHz clock, complementary 20 ps edges into clk_in; ck rises at the slicer's pin at 0.56 ns + k ns (tt), as with the
* former driver copy fed at 0.42 ns: clk_in and clkbuf_drive take 378 ps at tt (479 at slow and ss 1.71 V -20 and 27 C,
* 304 at fast), so ck comes 66 ps later at slow and 56 ps earlier at fast than before, and the read 0.34 ns after it at slow
Vckp ckpi 0 PULSE(0 {vdd} 0.18n 20p 20p 480p 1n)
Vckn ckni 0 PULSE({vdd} 0 0.18n 20p 20p 480p 1n)
.include benches/clk_in.spice
Xip ckpi clkp vddc 0 clk_in
Xin ckni clkn vddc 0 clk_in
* clkp/clkn: clkbuf's 5 fF wire and the retiming flop's and keepers' clock gates (4.2 um, about 8 fF)
Cclkp clkp 0 13f
Cclkn clkn 0 13f
* clkbuf's gate (open: enl high, enlb low), pre-drivers, drivers and the ck/ckb wires, on their own supply
* clkbuf_drive is a subcircuit of clkbuf's file, not a cell that signoff supplies by name: included here
.include spice/clkbuf.spice
Xdrv clkp clkn vddc 0 ck ckb vddc 0 clkbuf_drive
* pins: ck the data slicer beside this error slicer (43 fF at tt, charge over swing), 2 demuxes (15 fF) and clkdiv
* (5 fF); ckb the 2 odd slicers
Cck ck 0 78f
Cckb ckb 0 86f
Vip ip 0 {vga_cm}
Vin in 0 {vga_cm}
Rsp ip inp 200
Rsn in inn 200
Vcal cal 0 0
Vt5 trim5 0 {vdd}
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
Vc5 thr5 0 {vdd}
Vc4 thr4 0 {vdd}
Vc3 thr3 0 {vdd}
Vc2 thr2 0 {vdd}
Vc1 thr1 0 {vdd}
Vc0 thr0 0 {vdd}
XD thr5 thr4 thr3 thr2 thr1 thr0 thp thn vdda vss thr_dac
XS inp inn thp thn ck q qb cal trim5 trim4 trim3 trim2 trim1 trim0 vdd vss slicer
Cq q 0 5f
Cqb qb 0 5f


.control
set num_threads=1
* every vector that outlives one analysis lives in the const plot
setplot const
let vsup = 0
let vcmv = 0
let nstep = 12
let code = 0
let b = 0
let rem = 0
let w = 0
let bit = 0
let bv = 0
let lo = 0
let hi = 0
let mid = 0
let vp = 0
let vn = 0
let k = 0
let qend = 0
let qbend = 0
let codes = vector(2)
let codes[0] = 63
let codes[1] = 0
let thr = vector(2)
let dacv = vector(64)
let ok = 1
let ic = 0
let idac = 0
op
let vsup = v(vdd)
let vcmv = v(vrep)
if v(cmset) > 0
  let vcmv = v(cmset)
end
echo "info: input CM $&vcmv V"
let idac = -i(vdda)
* thresholds at codes 63 and 0
while ic < 2
  let code = codes[ic]
  let bv = 0
  if code > 31.5
    let bv = vsup
  end
  alter vc5 dc = $&bv
  alter vc4 dc = $&bv
  alter vc3 dc = $&bv
  alter vc2 dc = $&bv
  alter vc1 dc = $&bv
  alter vc0 dc = $&bv
  let lo = -0.6
  let hi = 0.6
  let k = 0
  while k < nstep
    let mid = (lo + hi)/2
    let vp = vcmv + mid/2
    let vn = vcmv - mid/2
    alter vip dc = $&vp
    alter vin dc = $&vn
    tran 5p 2n
    let qend = v(q)[length(v(q))-1]
    let qbend = v(qb)[length(v(qb))-1]
    if qend > qbend
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let thr[ic] = (lo + hi)/2
  if abs(thr[ic]) > 0.59
    let ok = 0
  end
  let ic = ic + 1
end
* DAC transfer over the 64 codes, by operating points
let ic = 0
while ic < 64
  let rem = ic
  let b = 5
  while b >= 0
    let w = 2^b
    let bit = 0
    if rem >= w
      let bit = 1
      let rem = rem - w
    end
    let bv = bit*vsup
    if b = 5
      alter vc5 dc = $&bv
    end
    if b = 4
      alter vc4 dc = $&bv
    end
    if b = 3
      alter vc3 dc = $&bv
    end
    if b = 2
      alter vc2 dc = $&bv
    end
    if b = 1
      alter vc1 dc = $&bv
    end
    if b = 0
      alter vc0 dc = $&bv
    end
    let b = b - 1
  end
  op
  let dacv[ic] = v(thp) - v(thn)
  let ic = ic + 1
end
let minstep = 1
let ic = 1
while ic < 64
  let st = dacv[ic] - dacv[ic - 1]
  if st < minstep
    let minstep = st
  end
  let ic = ic + 1
end
if ok = 1
  let ratio = (thr[0] - thr[1])/(dacv[63] - dacv[0])
  let high = thr[0]*1e3
  let low = -thr[1]*1e3
  let mstep = minstep*ratio*1e3
  let dspan = dacv[63]*1e3
  let idacu = idac*1e6
  echo "high_mv = $&high"
  echo "low_mv = $&low"
  echo "min_step_mv = $&mstep"
  echo "thr_ratio = $&ratio"
  echo "dac_out63_mv = $&dspan"
  echo "dac_idd_ua = $&idacu"
else
  echo "thr bench: a threshold search reached the +-590 mV window edge"
end
* the run's own CPU time: ngspice's /proc entry, read by a one-line Python (the parent of the shell, or its parent)
shell python3 -c "import os;p=os.getppid();p=p if open('/proc/%d/comm'%p).read().startswith('ngspice') else int(open('/proc/%d/stat'%p).read().split()[3]);s=open('/proc/%d/stat'%p).read().split();print('info: cpu %.0f s (ngspice)'%((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
