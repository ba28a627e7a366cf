pi phase table: ck and ckb at the slicer clock pins against ckip, 64 codes (Gray at the port), the clock settled
* pi + clkbuf with the slicer/demux/clkdiv ck pin loads; nbias from a diode unit fed by 20 uA (rx_bias later).
* The pi retimes its code on its own 2 ns clock ck2 (rank 1 samples the Gray code on a ck2 rise, rank 2 loads the cells
* on the next), so the bench steps its code in step with ck2: a first short run finds a ck2 rise, and code k then
* changes at t0 + k x tc, 1 ns before a ck2 rise (tc = nh x 2 ns + 15.625 ps follows ck2 as the phase grows one code
* a step; nh = 1, the 2 ns retime grid), k = 1 .. 64 (code 0 again at k = 64, after the step 63 -> 0). Each code
* reaches the cells about 3 ns after it changes (the moving cell's leg-select node, go, leaving its rail: 10 % of the
* supply from it, read in the same run) and holds them one tc. Code 0 is held from the operating point until code 1
* changes at 30 ns or later, so that the first read comes after ck has settled from the operating point (checked in
* the run, below): ck creeps from it for about 17 ns at ss, 1.71 V, -20 C (design review FR7), and with the clkbuf
* candidate a39543b at slow it came within 1 ps only about 25 ns after it (a scratch run of this deck).
* Reads, as late as each code's hold allows: the last rising and the last falling crossing of the pi's output
* (outp - outn) before the next code reaches the cells, and the ck and ckb edges that those two crossings launch
* (ck rise and ckb fall from the rising one, ck fall and ckb rise from the falling one), all at half the supply. An
* edge launched before the next code reached the cells carries none of it, however late it reaches ck. A read whose
* crossings lie outside its own code's hold is counted, and any such read leaves the run without figures.
* Settling, in the same run: after the step 63 -> 0 code 0 is held 8 ns more, and each of the four edges is followed
* there cycle by cycle against its place at the end of that hold (within 1 ps, the architecture's settling target,
* beyond the spread that the 20 ps time step leaves in the hold's last cycles).
* 63 -> 0 is a quadrant boundary, where a step changes the pi's amplitude most (from 15 cells on one pair and 1 on the
* next to 16 on one: 6 % against under 1 % mid-quadrant), and clkbuf's AC coupling settles from an amplitude change
* (FR7). A read is settled when each of its edges lies at least as many cycles after its own code reached the cells
* as that edge's first settled cycle after 63 -> 0. On the 2 ns retime grid a code's last edges come 1.7 to 2.7 ns
* after it reaches the cells, and at ss, 1.71 V, -20 and 27 C clkbuf settles to 1 ps in 2.0 to 2.5 ns (bench
* clkbuf's settle row, at most 3 ns): holding each code two retime periods doubles the run. So the reads stay on the
* grid, and the run prints how many came before that 1 ps settle and, from the 63 -> 0 trace, how far from settled
* each edge kind can be at its earliest read; also code 0's ck rise before code 1 arrives against its place at the
* end (ck still moving from the operating point).
* Per code: ck phase at its rise, ckb phase at its rise, high times (from the edges read; each read's edges lie within
* one period of a settled code, so a high time is taken modulo the 1 ns period), ck fall to ckb rise and ck rise to
* ckb fall.
* Gray bits come from PULSE trains through a logic cell's output stage (two inverters, the last W 0.65 / 1.0 as a
* sky130hd flop's). Saves only the nodes that it reads; tran max step 20 ps.
* Writes pi_table.txt (code, ck_phase_deg, ckb_phase_deg, ck_high_ps, ckb_high_ps; codes 0 to 63) to the run folder.
* Figures: min_step_deg, max_step_deg, inl_deg, ck_duty_error_ps, ckb_duty_error_ps, ck_ckb_skew_ps, i_pi_ma.
.include channel/clock_source.spice
.options klu
.param tc=2.015625n t0=5n vcm=1.2
Vdd vdd 0 {vdd}
Vddpi vddpi 0 {vdd}
Iref vdd nbias 20u
XMref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsrc ckip ckin ckqp ckqn clock_source vcm={vcm} va=0.15
Xpi ckip ckin ckqp ckqn g5 g4 g3 g2 g1 g0 vdd nbias pio pin vddpi 0 pi
Xcb pio pin vdd ck ckb vdd 0 clkbuf
* pin loads: ck 2 slicers (43 fF each, charge over swing at tt), 2 demuxes (15 fF) and clkdiv (5 fF); ckb 2 slicers
Cpin_ck ck 0 121f
Cpin_ckb ckb 0 86f
* Gray bit i (i < 5) of a counting code is high for k in [2^i, 3 x 2^i) mod 2^(i+2), bit 5 for k in [32, 64) mod 64;
* code k mod 64 from t0 + k x tc, k = 1 .. 64, then code 0 held to the end (each train stops after its last pulse)
Vg0 s0 0 PULSE(0 {vdd} {t0+1*tc}  20p 20p {2*tc-20p}  {4*tc} 16)
Vg1 s1 0 PULSE(0 {vdd} {t0+2*tc}  20p 20p {4*tc-20p}  {8*tc} 8)
Vg2 s2 0 PULSE(0 {vdd} {t0+4*tc}  20p 20p {8*tc-20p}  {16*tc} 4)
Vg3 s3 0 PULSE(0 {vdd} {t0+8*tc}  20p 20p {16*tc-20p} {32*tc} 2)
Vg4 s4 0 PULSE(0 {vdd} {t0+16*tc} 20p 20p {32*tc-20p} {64*tc} 1)
Vg5 s5 0 PULSE(0 {vdd} {t0+32*tc} 20p 20p {32*tc-20p} {64*tc} 1)
Xo0 s0 g0 vdd 0 logic_out
Xo1 s1 g1 vdd 0 logic_out
Xo2 s2 g2 vdd 0 logic_out
Xo3 s3 g3 vdd 0 logic_out
Xo4 s4 g4 vdd 0 logic_out
Xo5 s5 g5 vdd 0 logic_out

.subckt logic_out a y vdd vss
XMp1 an a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 an a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2 y an vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 y an vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends logic_out

.control
save v(vdd) v(ckip) v(ck) v(ckb) v(pio) v(pin) v(xpi.c2p) i(vddpi) v(xpi.xc0.go) v(xpi.xc1.go) v(xpi.xc2.go)
+ v(xpi.xc3.go) v(xpi.xc4.go) v(xpi.xc5.go) v(xpi.xc6.go) v(xpi.xc7.go) v(xpi.xc8.go) v(xpi.xc9.go) v(xpi.xc10.go)
+ v(xpi.xc11.go) v(xpi.xc12.go) v(xpi.xc13.go) v(xpi.xc14.go) v(xpi.xc15.go)
* pass 1, code 0 held: half the supply, and a ck2 rise after 3 ns; code 1 then comes 1 ns before a ck2 rise, at 30 ns
* or later
tran 10p 6n
let vhp = 0.5*v(vdd)[0]
meas tran ts2 when v(xpi.c2p)=$&vhp rise=1 td=3n > /dev/null
* what outlives this run lives in the const plot
set ts2s = "$&ts2"
set vhs = "$&vhp"
setplot const
let vh = $vhs
* retime periods a code is held (1: the 2 ns grid); how far a step's settling at ck is at the reads is printed below
let nh = 1
let tcv = nh*2e-9 + 15.625e-12
let t1 = $ts2s - 1e-9
while t1 < 30e-9
  let t1 = t1 + 2e-9
end
let t0v = t1 - tcv
* code 0's last change at t0 + 64 tc, its cells about 3.5 ns later, then held 8 ns for the settling read
let tend = t0v + 64*tcv + 12e-9
alterparam t0 = $&t0v
alterparam tc = $&tcv
reset
* pass 2: the sweep
* a 20 ps step limit: against 10 ps, every code's phase moved by the same 0.5 to 0.6 deg within 0.07 deg at tt
* and slow and 0.46 deg (1.3 ps) at fast; min step 1.94 / 1.34 / 2.56 deg against 1.91 / 1.27 / 2.27, INL within
* 0.11 deg; 35 % less CPU
tran 10p $&tend 0 20p
let vcm = 1.2
let pid = v(pio) - v(pin)
* sw[k]: step k (to code k mod 64) reaches the cells, when the moving cell's go leaves its rail (10 % of the supply
* from it: none of the cell's current has moved before); step k = 16 q + j + 1 moves cell j
let vlo = 0.1*vh/0.5
let vhi = 0.9*vh/0.5
let sw = vector(65)*0
let lat = vector(65)*0
let k = 1
let q = 0
while q < 4
  foreach nd xpi.xc0.go xpi.xc1.go xpi.xc2.go xpi.xc3.go xpi.xc4.go xpi.xc5.go xpi.xc6.go xpi.xc7.go xpi.xc8.go xpi.xc9.go xpi.xc10.go xpi.xc11.go xpi.xc12.go xpi.xc13.go xpi.xc14.go xpi.xc15.go
    if k < 65
      let tch = t0v + k*tcv
      meas tran gv find v($nd) at=$&tch > /dev/null
      if gv < vh
        meas tran tsw when v($nd)=$&vlo rise=1 td=$&tch > /dev/null
      else
        meas tran tsw when v($nd)=$&vhi fall=1 td=$&tch > /dev/null
      end
      let sw[k] = tsw
      let lat[k] = tsw - tch
    end
    let k = k + 1
  end
  let q = q + 1
end
* sw[0]: code 0 reaches the cells at the operating point; its first read ends where code 1 arrives
* reads: code k (k = 1 .. 64, code k mod 64) ends at sw[k+1]; code 0 after 63 -> 0 at sw[64] + (sw[64] - sw[63])
let ph = vector(64)*0
let phb = vector(64)*0
let hi = vector(64)*0
let hib = vector(64)*0
let sk = vector(64)*0
let dcb = vector(64)*0
* each read edge's time after its own code reached the cells: ck rise, ck fall, ckb rise, ckb fall
let ofr = vector(64)*0
let off = vector(64)*0
let ofbr = vector(64)*0
let ofbf = vector(64)*0
let bad = 0
let tfirst = 1
let k = 0
while k < 65
  if k = 0
    let ts = 0
    let tn = sw[1]
  else
    let ts = sw[k]
    if k < 64
      let tn = sw[k + 1]
    else
      let tn = sw[64] + (sw[64] - sw[63])
    end
  end
* the last crossing of each sense before tn: look from 1.1 ns before it (a crossing just after td can fall between
* two time points and be passed over), then take the next one too if it still comes before tn
  let td = tn - 1.1e-9
  meas tran tpr when pid=0 rise=1 td=$&td > /dev/null
  let td = tpr + 0.5e-9
  meas tran tq when pid=0 rise=1 td=$&td > /dev/null
  if tq < tn
    let tpr = tq
  end
  let td = tn - 1.1e-9
  meas tran tpf when pid=0 fall=1 td=$&td > /dev/null
  let td = tpf + 0.5e-9
  meas tran tq when pid=0 fall=1 td=$&td > /dev/null
  if tq < tn
    let tpf = tq
  end
  let b = 0
  if tpr >= tn
    let b = b + 1
  end
  if tpf >= tn
    let b = b + 1
  end
  if tpr <= ts
    let b = b + 1
  end
  if tpf <= ts
    let b = b + 1
  end
  if b > 0
    let bad = bad + b
    let v1 = ts*1e9
    let v2 = tn*1e9
    let v3 = tpr*1e9
    let v4 = tpf*1e9
    echo "info: step $&k: cells at $&v1 ns, next code at $&v2 ns, pi rising crossing read at $&v3 ns, falling at $&v4 ns"
  end
  meas tran tr when v(ck)=$&vh rise=1 td=$&tpr > /dev/null
  meas tran tf when v(ck)=$&vh fall=1 td=$&tpf > /dev/null
  meas tran tbr when v(ckb)=$&vh rise=1 td=$&tpf > /dev/null
  meas tran tbf when v(ckb)=$&vh fall=1 td=$&tpr > /dev/null
  let tdi = tr - 1e-9
  meas tran ti when v(ckip)=$&vcm rise=1 td=$&tdi > /dev/null
  let tdi = tbr - 1e-9
  meas tran tib when v(ckip)=$&vcm rise=1 td=$&tdi > /dev/null
  let d = (tr - ti)*360e9
  let db = (tbr - tib)*360e9
  let h = tf - tr
  let hb = tbf - tbr
  let s1 = abs(tbr - tf)
  let s2 = abs(tbf - tr)
  if k = 0
    let w0 = tr - ti
    let tdi = tpr - 2e-9
    meas tran tx when v(ck)=$&vh rise=1 td=$&tdi > /dev/null
    let tdi = tx - 1e-9
    meas tran ti when v(ckip)=$&vcm rise=1 td=$&tdi > /dev/null
    let dx = tx - ti - w0
    let dy = dx - 1e-9*floor(dx/1e-9 + 0.5)
    let tdi = tpr - 1e-9
    meas tran tx when v(ck)=$&vh rise=1 td=$&tdi > /dev/null
    let tdi = tx - 1e-9
    meas tran ti when v(ckip)=$&vcm rise=1 td=$&tdi > /dev/null
    let dx = tx - ti - w0
    let dy = dy + dx - 1e-9*floor(dx/1e-9 + 0.5)
    let w0 = w0 + dy/3
  else
    let kc = k - 64*floor(k/64)
    let ph[kc] = d - 360*floor(d/360)
    let phb[kc] = db - 360*floor(db/360)
    let hi[kc] = h - 1e-9*floor(h/1e-9)
    let hib[kc] = hb - 1e-9*floor(hb/1e-9)
    let sk[kc] = s1
    if s2 > s1
      let sk[kc] = s2
    end
    let dcb[kc] = tr - tpr
    let ofr[kc] = tr - ts
    let off[kc] = tf - ts
    let ofbr[kc] = tbr - ts
    let ofbf[kc] = tbf - ts
    let te = tr
    if tf < te
      let te = tf
    end
    if tbr < te
      let te = tbr
    end
    if tbf < te
      let te = tbf
    end
    if k = 1
      let tfirst = te
    end
  end
  let k = k + 1
end
* settling after 63 -> 0 (code 0 held from sw[64] to the end): each edge kind, cycle by cycle, against its place at
* the end, the mean of the hold's last three cycles; an edge time carries up to about 1 ps from the 20 ps step, seen as
* the spread of those three cycles about their mean (sp), so a cycle counts as settled within 1 ps + sp of the end;
* st[n]: the time after sw[64] of its first cycle that stays there (ck rise, ck fall, ckb rise, ckb fall)
let st = vector(4)*0
let wf = vector(4)*0
let spr = vector(4)*0
let res = vector(4)*0
let lost = 0
let n = 0
foreach nn ck ckb
  foreach dir rise fall
    let e = vector(16)*0
    let w = vector(16)*0
    let m = 0
    let tx = sw[64]
    let tq = sw[64]
* one edge a period: only look for the next one while a whole period is left; each look starts half a period after
* the last edge found (looking from that edge itself, meas can return it again a few ps early, and the loop never
* ended: fast and ss, 1.71 V, 27 C), and a look that finds no later edge ends the trace and the run's figures
    while tx < tend - 1.1e-9
      let txo = tx
      meas tran tx when v($nn)=$&vh $dir=1 td=$&tq > /dev/null
      if tx <= txo
        echo "info: after 63 -> 0, no $nn $dir found after $&tq s"
        let lost = lost + 1
        let tx = tend
      else
        let tq = tx + 0.5e-9
        let tdi = tx - 1e-9
        meas tran ti when v(ckip)=$&vcm rise=1 td=$&tdi > /dev/null
        if m < 16
          let e[m] = tx
          let w[m] = tx - ti
          let m = m + 1
        end
      end
    end
    let last = m - 1
    let dv = w - w[last]
    let dv = dv - 1e-9*floor(dv/1e-9 + 0.5)
    let wend = w[last] + (dv[last - 1] + dv[last - 2])/3
    let wf[n] = wend
    let dv = w - wend
    let dv = dv - 1e-9*floor(dv/1e-9 + 0.5)
    let sp = abs(dv[last])
    if abs(dv[last - 1]) > sp
      let sp = abs(dv[last - 1])
    end
    if abs(dv[last - 2]) > sp
      let sp = abs(dv[last - 2])
    end
    let spr[n] = sp
    let dvp = dv[0,last]*1e12
    echo "info: after 63 -> 0, $nn $dir a cycle, ps from its place at the end: $&dvp"
    let j = last + 1
    let first = 0
    while j > 0
      let j = j - 1
      if abs(dv[j]) > 1e-12 + sp
        if first = 0
          let first = j + 1
        end
      end
    end
    if first > last
      let st[n] = 1
    else
      let st[n] = e[first] - sw[64]
    end
* residual at this edge's earliest read: the largest distance from the end of any cycle from the one at that read on
    if n = 0
      let omin = vecmin(ofr)
    end
    if n = 1
      let omin = vecmin(off)
    end
    if n = 2
      let omin = vecmin(ofbr)
    end
    if n = 3
      let omin = vecmin(ofbf)
    end
    let j = 0
    let jr = 0
    while j <= last
      if e[j] - sw[64] <= omin + 0.25e-9
        let jr = j
      end
      let j = j + 1
    end
    let rmax = 0
    let j = jr
    while j <= last
      if abs(dv[j]) > rmax
        let rmax = abs(dv[j])
      end
      let j = j + 1
    end
    let res[n] = rmax
    let n = n + 1
  end
end
* a read is settled when each edge lies within a quarter period of, or after, that edge's first settled cycle
let uns = 0
let k = 0
while k < 64
  let u = 0
  if ofr[k] < st[0] - 0.25e-9
    let u = 1
  end
  if off[k] < st[1] - 0.25e-9
    let u = 1
  end
  if ofbr[k] < st[2] - 0.25e-9
    let u = 1
  end
  if ofbf[k] < st[3] - 0.25e-9
    let u = 1
  end
  let uns = uns + u
  let k = k + 1
end
* code 0's ck rise over the three cycles before code 1 reaches the cells against its place at the end (the same mean
* of three), what is left of the operating point's settling: more than 1 ps + sp is counted and printed
let dw0 = w0 - wf[0]
let dw0 = dw0 - 1e-9*floor(dw0/1e-9 + 0.5)
let w0ps = dw0*1e12
let uns0 = 0
if abs(dw0) > 1e-12 + spr[0]
  let uns0 = 1
end
meas tran ipi avg i(vddpi) from=$&t1 to=$&tend > /dev/null
* steps k -> k+1 and 63 -> 0, wrapped into (-180, 180]
let stp = vector(64)*0
let stb = vector(64)*0
let u = vector(64)*0
let u[0] = ph[0]
let k = 0
while k < 64
  let kn = k + 1 - 64*floor((k + 1)/64)
  let s = ph[kn] - ph[k]
  let stp[k] = s - 360*floor((s + 180)/360)
  let s = phb[kn] - phb[k]
  let stb[k] = s - 360*floor((s + 180)/360)
  if k < 63
    let u[kn] = u[k] + stp[k]
  end
  let k = k + 1
end
let e = u - 5.625*vector(64)
let e = e - mean(e)
let min_step_deg = vecmin(stp)
let max_step_deg = vecmax(stp)
let inl_deg = vecmax(abs(e))
let ckb_min_step = vecmin(stb)
let ckb_max_step = vecmax(stb)
let ck_duty_error_ps = vecmax(abs(hi - 500e-12))*1e12
let ckb_duty_error_ps = vecmax(abs(hib - 500e-12))*1e12
let ck_ckb_skew_ps = vecmax(sk)*1e12
let i_pi_ma = -ipi*1e3
echo "code ck_phase_deg ckb_phase_deg ck_high_ps ckb_high_ps" > pi_table.txt
let k = 0
while k < 64
  let p = ph[k]
  let pb = phb[k]
  let hp = hi[k]*1e12
  let hbp = hib[k]*1e12
  echo "$&k $&p $&pb $&hp $&hbp" >> pi_table.txt
  let k = k + 1
end
let latmin = vecmin(lat[1,64])*1e9
let latmax = vecmax(lat[1,64])*1e9
let o1 = vecmin(ofr)*1e9
let o2 = vecmax(ofr)*1e9
let ob1 = vecmin(ofbr)*1e9
let ob2 = vecmax(ofbr)*1e9
let ob3 = vecmin(ofbf)*1e9
let ob4 = vecmax(ofbf)*1e9
let st0 = st[0]*1e9
let st1 = st[1]*1e9
let st2 = st[2]*1e9
let st3 = st[3]*1e9
let sprps = vecmax(spr)*1e12
let dmin = vecmin(dcb)*1e9
let dmax = vecmax(dcb)*1e9
let tf1 = tfirst*1e9
let t1n = t1*1e9
echo "info: threshold $&vh V; code 1 changes at $&t1n ns, its first read edge at $&tf1 ns"
echo "info: codes reach the cells $&latmin to $&latmax ns after they change"
echo "info: read after the cells switched, ns: ck rise $&o1 to $&o2, ckb rise $&ob1 to $&ob2, ckb fall $&ob3 to $&ob4"
echo "info: pi output to ck rise $&dmin to $&dmax ns"
echo "info: 63 -> 0 settled within 1 ps beyond the end spread (at most $&sprps ps), ns after the cells switched: ck rise $&st0, ck fall $&st1, ckb rise $&st2, ckb fall $&st3"
echo "info: code 0 before code 1 arrives, $&w0ps ps from its place at the end (ck rise, mean of three cycles)"
echo "info: ckb phase steps $&ckb_min_step to $&ckb_max_step deg"
echo "info: $&bad read crossings outside their code's hold; $&uns reads before ck settled"
let ok = 1
if bad > 0
  echo "pi bench: a read's pi crossings lie outside its code's hold; no figures"
  let ok = 0
end
let resps = res*1e12
echo "info: 63 -> 0 at each edge's earliest read (ck rise, ck fall, ckb rise, ckb fall), ps from settled at most: $&resps"
if uns + uns0 > 0
  echo "info: $&uns codes read before ck settled within 1 ps from their step (the residual above), $&uns0 from the operating point ($&w0ps ps)"
end
if lost > 0
  echo "pi bench: an edge of the settling trace after 63 -> 0 was not found; no figures"
  let ok = 0
end
if tfirst < 20e-9
  echo "pi bench: the first read comes before 20 ns; no figures"
  let ok = 0
end
if ok > 0
  echo "min_step_deg = $&min_step_deg"
  echo "max_step_deg = $&max_step_deg"
  echo "inl_deg = $&inl_deg"
  echo "ck_duty_error_ps = $&ck_duty_error_ps"
  echo "ckb_duty_error_ps = $&ckb_duty_error_ps"
  echo "ck_ckb_skew_ps = $&ck_ckb_skew_ps"
  echo "i_pi_ma = $&i_pi_ma"
else
  echo "info: not judged: min_step_deg $&min_step_deg, inl_deg $&inl_deg, ck_duty_error_ps $&ck_duty_error_ps, ckb_duty_error_ps $&ckb_duty_error_ps, ck_ckb_skew_ps $&ck_ckb_skew_ps"
end
* the run's own CPU time: ngspice's /proc entry, read by a one-line Python (the parent of the shell, or its parent)
shell python3 -c "import os;p=os.getppid();p=p if open('/proc/%d/comm'%p).read().startswith('ngspice') else int(open('/proc/%d/stat'%p).read().split()[3]);s=open('/proc/%d/stat'%p).read().split();print('info: cpu %.0f s (ngspice)'%((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
