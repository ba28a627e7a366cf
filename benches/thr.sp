thr: error-slicer threshold at thr codes 63 and 0 (binary search), DAC monotonicity over 64 codes (DC), DAC current
* One thr_dac drives one slicer (trim 32, input CM at the replica trip point below). Each threshold is a binary search (12 steps over
* +-600 mV, 0.3 mV) on a DC input, two clock cycles a step, the decision read 450 ps after the second rising
* edge. The DAC's differential output is then swept over the 64 codes by operating points; its smallest step
* is referred to the slicer input by the measured ratio (threshold span / DAC span, codes 63 and 0).
.param vcm = 0.85
* input CM: a shorted copy of the VGA's input inverter (Wp = 2 Wn, L 0.15), as rx_bias makes vtrip; the
* inputs are set to its voltage after the first operating point
XRn vrep vrep 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XRp vrep vrep vddr vddr sky130_fd_pr__pfet_01v8 w=2 l=0.15
Vddr vddr 0 {vdd}
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vss vss 0 0
Vck ck 0 PULSE(0 {vdd} 0.5n 20p 20p 480p 1n)
Vip inp 0 {vcm}
Vin inn 0 {vcm}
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
.endc
.end
