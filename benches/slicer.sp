slicer: input-referred threshold at trim 32, 0, 63 (binary search), resolve time for 5 mV, supply current at 1 GHz
* One slicer, thp = thn = input CM (the VGA's output CM, below). Each threshold is a binary search (11 steps over +-200 mV, 0.2 mV) on a
* DC input, two clock cycles a step, the decision read at the end of the second cycle (0.36 ns after ck rises at the slicer, tt).
* The resolve time alternates +-5 mV about the trim-32 threshold, so q toggles every cycle, and is the worse of q rising and q
* falling, from ck at vdd/2 on the slicer's pin. idd_ua is the slicer's own supply (the clock driver has its own).
* Run by benches/slicer.py, which includes the corner's header and cells under the title line.
* Sources as in the lane: the inputs through 200 ohm (about 1/gm of the VGA's 6-unit output inverter, 5.3 mS), the clock
* through clkbuf's own gate and drivers (clkbuf_drive, gate open) loaded as the lane's ck and ckb nets, fed from clk_in (below).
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
* 1 GHz clock, complementary 20 ps edges into clk_in; ck rises at the slicer's pin at 0.64 ns + k ns (tt), as with the
* former driver copy fed at 0.5 ns: clk_in and clkbuf_drive take 380 ps at tt (483 at slow and ss 1.71 V -20 C, 305 at
* fast), so ck comes 72 ps later at slow and 54 ps earlier at fast than before
Vckp ckpi 0 PULSE(0 {vdd} 0.26n 20p 20p 480p 1n)
Vckn ckni 0 PULSE({vdd} 0 0.26n 20p 20p 480p 1n)
.include benches/clk_in.spice
Xip ckpi clkp vddc 0 clk_in
Xin ckni clkn vddc 0 clk_in
* clkp/clkn: clkbuf's 5 fF wire and the retiming flop's and keepers' clock gates (4.2 um, about 8 fF)
Cclkp clkp 0 13f
Cclkn clkn 0 13f
* clkbuf's gate (open: enl high, enlb low), pre-drivers, drivers and the ck/ckb wires, on their own supply (not in idd_ua)
Xdrv clkp clkn vddc 0 ck ckb vddc 0 clkbuf_drive
* pins: ck the other ck slicer (43 fF at tt, charge over swing), 2 demuxes (15 fF) and clkdiv (5 fF); ckb 2 slicers
Cck ck 0 78f
Cckb ckb 0 86f
* input = DC (searched) + an alternating step used only by the resolve run (zero amplitude in the search)
Vip ip ap {vga_cm}
Vin in an {vga_cm}
Vap ap 0 PULSE(0 0 1n 20p 20p 980p 2n)
Van an 0 PULSE(0 0 1n 20p 20p 980p 2n)
Rsp ip inp 200
Rsn in inn 200
Vthp thp 0 {vga_cm}
Vthn thn 0 {vga_cm}
Vcal cal 0 0
Vt5 trim5 0 {vdd}
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
X1 inp inn thp thn ck q qb cal trim5 trim4 trim3 trim2 trim1 trim0 vdd vss slicer
* demux-like load on the outputs
Cq q 0 5f
Cqb qb 0 5f


.control
set num_threads=1
* every vector that outlives one analysis lives in the const plot
setplot const
let vsup = 0
let vh = 0
let vcmv = 0
let nstep = 11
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
* thresholds for codes 32, 0, 63 (bits MSB first)
let codes = vector(3)
let codes[0] = 32
let codes[1] = 0
let codes[2] = 63
let thr = vector(3)
let ok = 1
let ic = 0
let t1 = 0
let t2 = 0
op
let vsup = v(vdd)
let vh = vsup/2
let vcmv = v(vrep)
if v(cmset) > 0
  let vcmv = v(cmset)
end
echo "info: input CM $&vcmv V"
alter vthp dc = $&vcmv
alter vthn dc = $&vcmv
while ic < 3
  let code = codes[ic]
  let b = 5
  let rem = code
  while b >= 0
    let w = 2^b
    let bit = 0
    if rem >= w
      let bit = 1
      let rem = rem - w
    end
    let bv = bit*vsup
    if b = 5
      alter vt5 dc = $&bv
    end
    if b = 4
      alter vt4 dc = $&bv
    end
    if b = 3
      alter vt3 dc = $&bv
    end
    if b = 2
      alter vt2 dc = $&bv
    end
    if b = 1
      alter vt1 dc = $&bv
    end
    if b = 0
      alter vt0 dc = $&bv
    end
    let b = b - 1
  end
  let lo = -0.2
  let hi = 0.2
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
  if abs(thr[ic]) > 0.19
    let ok = 0
  end
  let ic = ic + 1
end
* resolve: +-5 mV about the code-32 threshold, toggling each cycle (q rises at 3.5 ns, falls at 4.5 ns)
alter vt5 dc = $&vsup
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
let vp = vcmv + thr[0]/2
let vn = vcmv - thr[0]/2
alter vip dc = $&vp
alter vin dc = $&vn
alter @vap[pulse] = [ -2.5m 2.5m 1n 20p 20p 980p 2n ]
alter @van[pulse] = [ 2.5m -2.5m 1n 20p 20p 980p 2n ]
tran 2p 6n
meas tran tck1 when v(ck)=$&vh rise=4 > /dev/null
meas tran tq1 when v(q)=$&vh rise=1 td=3.4n > /dev/null
meas tran tck2 when v(ck)=$&vh rise=5 > /dev/null
meas tran tq2 when v(q)=$&vh fall=1 td=4.4n > /dev/null
meas tran iavg avg i(vdd) from=1.5n to=5.5n > /dev/null
if ok = 1
  let lsb = (thr[2] - thr[1])/63*1e3
  let r_lo = abs(thr[1] - thr[0])
  let r_hi = abs(thr[2] - thr[0])
  let rng = r_hi*1e3
  if r_lo < r_hi
    let rng = r_lo*1e3
  end
  let t1 = (tq1 - tck1)*1e12
  let t2 = (tq2 - tck2)*1e12
  let tres = t1
  if t2 > t1
    let tres = t2
  end
  let idd = -iavg*1e6
  let th32 = thr[0]*1e3
  let th0 = thr[1]*1e3
  let th63 = thr[2]*1e3
  echo "thr_code32_mv = $&th32"
  echo "thr_code0_mv = $&th0"
  echo "thr_code63_mv = $&th63"
  echo "trim_lsb_mv = $&lsb"
  echo "trim_range_mv = $&rng"
  echo "resolve_ps = $&tres"
  echo "idd_ua = $&idd"
else
  echo "slicer bench: a threshold search left the +-190 mV window or q/qb did not resolve"
end
.endc
.end
