vga: pair gain by code, stage bandwidth, DCOC corner, output offset settled and open, CM, compression, offset settling after a code step
* Supply: rx_bias makes the VGA's rail vreg and vtrip (the unit's trip on that rail) from the bench's 20 uA.
* Inputs: an ideal differential source about vtrip behind the CTLE's output impedance: 288 ohm a side (res_high_po w 2.85 l 1.32, the
* CTLE load's poly, so it follows the resistor corner: the CTLE measured 288 / 331 / 240 ohm a side at
* tt / slow / fast, scratch run of the frontend setup) and 58 fF a side (the CTLE's own output capacitance).
* Gains are the block's, from its input pins; stage 1's bandwidth is taken from the source, so it holds the
* source pole. Load: 4 slicer inputs, 20 fF a side each (18.2 to 22.4 fF, slicer header), and the route to them,
* cw_sp/cw_sn as in rx_lane. idd_ma is the VGA's current: its rail (through Vmr) and its own vdd pin.
* The loop is held open by tying the integrator outputs xvga.qp/xvga.qn through 1 ohm to a source (Rqp/Rqn
* altered from 1e15 to 1 ohm): at vtrip for offset_open_mv (no correction), at the settled values for the
* compression sweep (offset kept nulled, the loop cannot follow a DC sweep).
* Code step settling: each code bit is a(t) + (b - a) x step(t); the transient starts from the settled
* operating point at code a and steps to code b at 1 us. vga_step_settle_words is the largest, over the
* single-code steps 0-1-2-3-4-5-4-3-2-1-0 (the codes the AGC visits), of the 8 ns words from the step until
* the differential output offset stays within 2.38 mV (a quarter of the threshold DAC's 9.52 mV step,
* 600 mV / 63) of its value 200 us after the step. The offset steps only through mismatch, and the row
* vga_step_settle reads the sampled runs alone: the step transients run in the mismatch samples only (a corner's
* own run printed 0 or 1 word from them).
Vdd vdd 0 {vdd}
* the block has its own supply source and its rail a meter, so idd_ma is the block's current alone
Vddv vddv 0 {vdd}
Iref 0 iref 20u
Rref iref 0 10meg
Cref iref 0 5p
Xbias iref vcm_t vtrip nbias_ctle nbias_pi vreg vdd 0 rx_bias
Vmr vreg vregv 0
Evt vcm 0 vtrip 0 1
* differential drive about vtrip: srcn mirrors srcp; dc 0 = inputs at vtrip
Vip srcp vcm dc 0 ac 0.5
Ein srcn vcm srcp vcm -1
* the CTLE's output impedance
XRsp srcp inp 0 sky130_fd_pr__res_high_po w=2.85 l=1.32
XRsn srcn inn 0 sky130_fd_pr__res_high_po w=2.85 l=1.32
Cctp inp 0 58f
Cctn inn 0 58f
* code bits: a + (b - a) x step; a alone in op, ac and dc
Va2 a2 0 0
Va1 a1 0 0
Va0 a0 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vstp stp 0 pwl(0 0 1u 0 1.0011u 1)
Bc2 vga2 0 v = v(a2) + (v(b2)-v(a2))*v(stp)
Bc1 vga1 0 v = v(a1) + (v(b1)-v(a1))*v(stp)
Bc0 vga0 0 v = v(a0) + (v(b0)-v(a0))*v(stp)
Xvga inp inn outp outn vga2 vga1 vga0 vregv vddv 0 vga
Cslp outp 0 80f
Csln outn 0 80f
* route to the four slicers (rx_lane's estimate)
cw_sp outp 0 20f
cw_sn outn 0 20f
Rqp xvga.qp qhp 1e15
Vqp qhp 0 0.85
Rqn xvga.qn qhn 1e15
Vqn qhn 0 0.85

* 500 iterations a sweep point (the sweep stopped short at slow with the default 50); no rshunt (1 Tohm from every
* node): with it every operating point failed ngspice's Newton and fell back on gmin stepping
.option itl2=500
* the DCOC integrators' outputs start near where they settle (0.77 V at tt and at ff, 1.71 V, 100 C): the block has a
* second DC solution with both at 0 V (outputs near 0.46 V), which the operating point reached at ff, 1.71 V, 100 C
* from another regulator's rail (the same circuit otherwise)
.nodeset v(xvga.qp)=0.77 v(xvga.qn)=0.77
* a mismatch sample (the header sets MC_MM_SWITCH = 1): the sampled rows need the offsets and the step settling
* only, so the sample runs leave out the transfer and compression that the corner's own run measures, and the
* corner's own run leaves out the step settling
Vmm mmflag 0 {MC_MM_SWITCH}
Rmm mmflag 0 1k
.control
* accumulators live in the const plot
let gmax = -1e3
let gmin = 1e3
let bwmin = 1e15
let fcmax = 0
let offc = 0
let offo = 0
* p1db starts above any swing (1e3 mVppd capped the printed figure: ss, 1.71 V, -20 C printed 1000 for 1300.86)
let p1db = 1e9
let code = 0
let vd = 0
let vt = 0
let oc = 0
let oo = 0
let osg = 0
let qps = 0
let qns = 0
let opos = 0
let ofs0 = 0
let slp = 0
let crp = 0
let crn = 0
let odp = 0
let odn = 0
let ncmp = 0
let tol = 2.38
let wmax = 0
let w = 0
let ca = 0
let cb = 0
let cend = 1
let cneg = -1
let ua = 0
let ub = 0
let mm = 0
op
let const.mm = v(mmflag)
let const.vd = v(vdd)
let const.vt = v(vcm)
let idd = (i(vmr)-i(vddv))*1e3
let cmo = (v(outp)+v(outn))/2
let vrg = v(vreg)
let vtp = v(vtrip)
echo "info: rail vreg $&vrg V, vtrip $&vtp V"
echo "idd_ma = $&idd"
echo "cm_out_v = $&cmo"
while code < 8
  let b2 = floor(code/4)
  let b1 = floor(code/2) - 2*b2
  let b0 = code - 2*floor(code/2)
  let u2 = b2*vd
  let u1 = b1*vd
  let u0 = b0*vd
  alter va2 dc = u2
  alter va1 dc = u1
  alter va0 dc = u0
* loop closed: offset, then the transfer
  alter rqp = 1e15
  alter rqn = 1e15
  op
  let const.oc = abs(v(outp)-v(outn))*1e3
  let const.osg = v(outp)-v(outn)
  let const.qps = v(xvga.qp)
  let const.qns = v(xvga.qn)
  if mm < 0.5
    ac dec 20 100 3e10
    let gd = db((v(outp)-v(outn))/(v(inp)-v(inn)))
    let gs = db((v(outp)-v(outn))/(v(srcp)-v(srcn)))
    let g1 = db((v(xvga.o1p)-v(xvga.o1n))/(v(inp)-v(inn)))
    let g1s = db((v(xvga.o1p)-v(xvga.o1n))/(v(srcp)-v(srcn)))
    let g2 = db((v(outp)-v(outn))/(v(xvga.o1p)-v(xvga.o1n)))
    meas ac g0 find gd at=1e8 > /dev/null
    meas ac gs0 find gs at=1e8 > /dev/null
    meas ac g10 find g1 at=1e8 > /dev/null
    meas ac g1s0 find g1s at=1e8 > /dev/null
    meas ac g20 find g2 at=1e8 > /dev/null
    meas ac g1g find gd at=1e9 > /dev/null
    let tg = g0-3
    let t1 = g1s0-3
    let t2 = g20-3
    meas ac fc when gd=tg rise=1 > /dev/null
    meas ac bw1 when g1s=t1 fall=1 from=1e8 > /dev/null
    meas ac bw2 when g2=t2 fall=1 from=1e8 > /dev/null
    let droop = g0 - g1g
    let bw1g = bw1/1e9
    let bw2g = bw2/1e9
    let fck = fc/1e3
    echo "code $&code: gain $&g0 dB (stages $&g10, $&g20; from the source $&gs0), bw $&bw1g (from the source), $&bw2g GHz, droop at 1 GHz $&droop dB, corner $&fck kHz, offset $&oc mV"
    if g0 > gmax
      let const.gmax = g0
    end
    if g0 < gmin
      let const.gmin = g0
    end
    if bw1 < bwmin
      let const.bwmin = bw1
    end
    if bw2 < bwmin
      let const.bwmin = bw2
    end
    if fc > fcmax
      let const.fcmax = fc
    end
  end
  if oc > offc
    let const.offc = oc
  end
* loop held open at vtrip: no correction
  alter rqp = 1
  alter rqn = 1
  alter vqp dc = vt
  alter vqn dc = vt
  op
  let const.oo = abs(v(outp)-v(outn))*1e3
  if oo > offo
    let const.offo = oo
  end
* compression at codes 0 and 7: loop held at its settled state, differential DC sweep each way. reltol 1e-5 for
* the sweeps: at the default 1e-3 each output is solved to about 0.7 mV, as much as the first points' signal at code
* 0, so a slope and offset taken there swung the printed point from 261 to 867 mVppd on one DC circuit (slow); at
* 1e-6 nearly every point at ss, 1.71 V, -20 C fell back on gmin stepping (the CI run on 06a391c: 626 s for that
* run); 1e-5 gives the same 1 dB points (1300.86 and 1554.98 mVppd at codes 0 and 7), but there too about 400 sweep
* points fell back on gmin stepping (sweeps to 1 V), and the sweeps were most of that run's time.
* Slope and offset from a sweep through zero (+-10 mV a side, central difference); the ratio to the linear
* output every 50 mV, up to where the sweep stops, is printed as info. Each sweep stops past its 1 dB point: the
* ratio first fell below 0.891 at 0.40 to 0.85 V a side of source at code 0 (fast to ss, 1.71 V, -20 C) and at 0.20
* to 0.25 V at code 7, at every corner and crossing, so code 0 sweeps to 0.9 V and code 7 to 0.4 V. Where the
* ratio has not fallen past 0.891 by then, the whole sweep to 1 V runs; its first points are the same, so the 1 dB
* figure is too. At ss, 1.71 V, -20 C the code-0 points past 0.6 V fall back on gmin stepping and cost most
* (0.6 to 1.0 V: about 39 of the sweep's 44 CPU s, a scratch run in pieces).
  if ((code = 0) | (code = 7)) & (mm < 0.5)
    alter vqp dc = qps
    alter vqn dc = qns
    option reltol=1e-5
    dc vip -0.01 0.01 0.0025
    let od = v(outp)-v(outn)
    let vind = v(inp)-v(inn)
    let const.ofs0 = od[4]
    let const.slp = (od[8]-od[0])/(vind[8]-vind[0])
    let const.cend = 0.9
    if code = 7
      let const.cend = 0.4
    end
    let const.cneg = -cend
    dc vip 0.005 $&cend 0.005
    let od = v(outp)-v(outn)
    let vind = v(inp)-v(inn)
    let const.crp = (od-ofs0)/(slp*vind)
    let const.odp = od
    if vecmin(crp) >= 0.891
      dc vip 0.005 1.0 0.005
      let od = v(outp)-v(outn)
      let vind = v(inp)-v(inn)
      let const.crp = (od-ofs0)/(slp*vind)
      let const.odp = od
    end
    dc vip -0.005 $&cneg -0.005
    let od = v(outp)-v(outn)
    let vind = v(inp)-v(inn)
    let const.crn = (od-ofs0)/(slp*vind)
    let const.odn = od
    if vecmin(crn) >= 0.891
      dc vip -0.005 -1.0 -0.005
      let od = v(outp)-v(outn)
      let vind = v(inp)-v(inn)
      let const.crn = (od-ofs0)/(slp*vind)
      let const.odn = od
    end
    option reltol=1e-3
    let gl = slp
    echo "info: code $&code: held loop, slope $&gl, offset $&ofs0 V; ratio to linear with the source at 50 mV to 1 V a side, every 50 mV:"
    let k = 9
    let nk = min(length(crp), length(crn))
    while k < nk
      let rp = crp[k]
      let rn = crn[k]
      let vo = odp[k]-ofs0
      let vs = (k+1)*5
      echo "info:   source $&vs mV a side: $&rp and $&rn, output $&vo V"
      let k = k + 10
    end
    if (vecmin(crp) < 0.891) & (vecmin(crn) < 0.891)
      let cr = crp
      let od = odp
      meas dc op1 find od when cr=0.891 fall=1 > /dev/null
      let const.opos = op1
      let cr = crn
      let od = odn
      meas dc oneg find od when cr=0.891 fall=1 > /dev/null
      let swing = 2*min(abs(opos-ofs0), abs(oneg-ofs0))*1e3
      echo "code $&code: 1 dB compression at $&swing mVppd out"
      if swing < p1db
        let const.p1db = swing
      end
      let const.ncmp = ncmp + 1
    else
      echo "code $&code: no 1 dB compression within one of the sweeps"
    end
  end
  let const.code = code + 1
* each code's plots, once read (the accumulators are in const)
  destroy all
end
* ---- offset settling after single-code steps, loop closed, mismatch samples only; a tighter reltol resolves
*      the differential offset well below the tolerance (the default 1e-3 of 0.85 V moved it by 0.1 mV)
alter rqp = 1e15
alter rqn = 1e15
option reltol=1e-5
if mm > 0.5
* the outputs alone are kept, and each step's plot is destroyed once read
save v(outp) v(outn)
foreach cbs 1 2 3 4 5 4 3 2 1 0
  let const.cb = $cbs
  let const.ua = floor(ca/4)*vd
  alter va2 dc = ua
  let const.ua = (floor(ca/2)-2*floor(ca/4))*vd
  alter va1 dc = ua
  let const.ua = (ca-2*floor(ca/2))*vd
  alter va0 dc = ua
  let const.ub = floor(cb/4)*vd
  alter vb2 dc = ub
  let const.ub = (floor(cb/2)-2*floor(cb/4))*vd
  alter vb1 dc = ub
  let const.ub = (cb-2*floor(cb/2))*vd
  alter vb0 dc = ub
  tran 20n 201u 0 1u
  let od = (v(outp)-v(outn))*1e3
  let n = length(od)
  let ofin = od[n-1]
  meas tran o150 find od at=151u > /dev/null
  let drift = abs(o150 - ofin)
  if drift > 0.1*tol
    echo "error: step $&ca -> $&cb: offset still moving $&drift mV over the last 50 us; the window is too short"
    quit 1
  end
* late = 1 where the step has happened and the offset is outside the band (1e-30 guards 0/0)
  let x = abs(od - ofin) - tol
  let y = time - 1.0e-6
  let late = (abs(x) + x)*(abs(y) + y)/((2*abs(x) + 1e-30)*(2*abs(y) + 1e-30))
  let tl = vecmax(time*late)
  let const.w = 0
  if tl > 1e-6
    let const.w = ceil((tl - 1e-6)/8e-9)
  end
  let od0 = od[0]
  let dmax = vecmax(abs(od - ofin))
  echo "step $&ca -> $&cb: offset $&od0 -> $&ofin mV, largest deviation $&dmax mV, settled in $&w words"
  if w > wmax
    let const.wmax = w
  end
  let const.ca = cb
  destroy all
end
end
let bwg = bwmin/1e9
if mm < 0.5
  echo "gain_max_db = $&gmax"
  echo "gain_min_db = $&gmin"
  echo "bw_stage_ghz = $&bwg"
  echo "dcoc_corner_hz = $&fcmax"
else
  echo "info: mismatch sample: offsets and step settling only (the transfer and compression are the corner's own run)"
end
echo "offset_mv = $&offc"
echo "offset_open_mv = $&offo"
if ncmp = 2
  echo "out_1db_mvppd = $&p1db"
end
if mm > 0.5
  echo "vga_step_settle_words = $&wmax"
end
.endc
.end
