clkbuf: the clock as the slicers use it: duty and skew at vdd/2 after settling, delay against the pi's amplitude, settling after a code step, runts while en toggles
* Input: a 1 GHz pair at the pi's output (CM vdd - 0.32 V; 535 mVpp a side at inp, the largest code's) behind the
* pi's output impedance: 250 ohm sources, the pi's 20 fF wire (Cw_out) and a like capacitance for the pi's own output
* (Cpo: 64 pair drains of W 2, about 150 fF); the sources are 3.7 % larger than the level wanted at inp, which that
* pole and clkbuf's input take off (the run prints the levels read at inp). The amplitude (V peak a side at the
* source, node ca) and the phase (ns of delay, node cph) step through 100 ps ramps:
* - 0 to 24.7 ns: 535 mVpp, phase 0; ck settles (20 ns), then window H (20 to 24 ns: duty, skew, delay dH)
* - 24.7 ns: a code step as at the end of a quadrant (one cell of 16 leaves I: amplitude -6 %, 503 mVpp), 15.625 ps
*   later (one code); settle_ns is the time from the step to the first ck edge from which every ck rise and fall
*   stays within 1 ps of its final phase (the mean of the last four, 28 to 32 ns)
* - 32.7 ns: amplitude to 408 mVpp, the smallest code's; window L (37 to 41 ns: duty, skew, delay dL)
* - 41 to 58 ns: en toggles 8 times at phases spread over the period, through a logic cell's output stage (two
*   inverters, the last W 0.65 / 1.0 as a sky130hd flop's), as the logic drives it
* The amplitudes are read at inp (peak to peak over the windows); delay is ck's rise against the input's rising zero
* crossing at the source. Loads: ck 121 fF (2 slicers, 2 demuxes, clkdiv), ckb 86 fF (2 slicers); wires are in clkbuf.
* Figures: duty_error_ps (worst of ck's and ckb's mean high time against 500 ps over both windows; duty_ck_ps and
* duty_ckb_ps each alone), ck_skew_ps (ckb's
* edges against ck's opposite edges, worst), delay_slope_ps_per_mv ((dL - dH) over the amplitudes at inp, magnitude),
* settle_ns, runt_pulses (ck high or ckb low times under 400 ps from 20 ns on), i_clkbuf_ma (20 to 41 ns, en high).
.options klu
.param vcm={vdd-0.32}
Vdd vdd 0 {vdd}
Vddcb vddcb 0 {vdd}
Vca ca 0 PWL(0 0.2775 24.7n 0.2775 24.8n 0.2609 32.7n 0.2609 32.8n 0.2116)
Vph cph 0 PWL(0 0 24.7n 0 24.8n 0.015625)
Bsp sp 0 V = {vcm} + v(ca)*sin(6.283185307e9*(time - v(cph)*1e-9))
Bsn sn 0 V = {vcm} - v(ca)*sin(6.283185307e9*(time - v(cph)*1e-9))
Rsp sp inp 250
Rsn sn inn 250
Cw_outp inp 0 20f
Cw_outn inn 0 20f
Cpop inp 0 150f
Cpon inn 0 150f
Ven eni 0 PWL(0 {vdd} 41.37n {vdd} 41.41n 0 43.81n 0 43.85n {vdd} 46.13n {vdd} 46.17n 0 48.55n 0 48.59n {vdd}
+ 51.02n {vdd} 51.06n 0 53.69n 0 53.73n {vdd} 55.93n {vdd} 55.97n 0 58.26n 0 58.30n {vdd})
XMe1p enx eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMe1n enx eni 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe2p en enx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe2n en enx 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xcb inp inn en ck ckb vddcb 0 clkbuf
* pin loads: ck 2 slicers (43 fF each, charge over swing at tt), 2 demuxes (15 fF) and clkdiv (5 fF); ckb 2 slicers
Cpin_ck ck 0 121f
Cpin_ckb ckb 0 86f
.control
save v(ck) v(ckb) v(inp) v(vdd) i(vddcb)
tran 2p 60n 0 5p
let vh = v(vdd)[0]/2
* ---- duty, skew and delay in the two settled windows (4 cycles each; ck rises after 20 ns and after 37 ns)
let dutyw = 0
let dck = 0
let dckb = 0
let skew = 0
let dly = vector(2)
let vpp = vector(2)
let w = 0
while w < 2
  if w = 0
    let tw = 19.9e-9
    let phs = 0
  else
    let tw = 36.9e-9
    let phs = 15.625e-12
  end
  let hck = 0
  let hckb = 0
  let dsum = 0
  let n = 1
  while n <= 4
    meas tran tr when v(ck)=$&vh rise=$&n td=$&tw > /dev/null
    meas tran tf when v(ck)=$&vh fall=1 td=$&tr > /dev/null
    let tb1 = tr - 250e-12
    let tb2 = tf - 250e-12
    meas tran bf when v(ckb)=$&vh fall=1 td=$&tb1 > /dev/null
    meas tran br when v(ckb)=$&vh rise=1 td=$&tb2 > /dev/null
    meas tran bf2 when v(ckb)=$&vh fall=1 td=$&br > /dev/null
    let hck = hck + (tf - tr)
    let hckb = hckb + (bf2 - br)
    let s1 = abs(bf - tr)
    let s2 = abs(br - tf)
    if s1 > skew
      let skew = s1
    end
    if s2 > skew
      let skew = s2
    end
    let x = (tr - phs)*1e9
    let dsum = dsum + (x - floor(x))
    let n = n + 1
  end
  let e1 = abs(hck/4 - 500e-12)
  let e2 = abs(hckb/4 - 500e-12)
  if e1 > dck
    let dck = e1
  end
  if e2 > dckb
    let dckb = e2
  end
  if e1 > dutyw
    let dutyw = e1
  end
  if e2 > dutyw
    let dutyw = e2
  end
  let dly[w] = dsum/4
  let tw2 = tw + 4e-9
  meas tran vmax max v(inp) from=$&tw to=$&tw2 > /dev/null
  meas tran vmin min v(inp) from=$&tw to=$&tw2 > /dev/null
  let vpp[w] = vmax - vmin
  let w = w + 1
end
* ---- settling after the code step at 24.7 ns: ck rises and falls against the mean of their last four (28 to 32 ns)
let nr = 8
let trs = vector(nr)
let tfs = vector(nr)
let n = 0
while n < nr
  let m = n + 1
  meas tran tr when v(ck)=$&vh rise=$&m td=24.7e-9 > /dev/null
  meas tran tf when v(ck)=$&vh fall=$&m td=24.7e-9 > /dev/null
  let x = (tr - 15.625e-12)*1e9
  let trs[n] = x - floor(x)
  let x = (tf - 15.625e-12)*1e9
  let tfs[n] = x - floor(x)
  let n = n + 1
end
let rfin = (trs[4] + trs[5] + trs[6] + trs[7])/4
let ffin = (tfs[4] + tfs[5] + tfs[6] + tfs[7])/4
let tset = 24.7e-9
let n = 0
while n < nr
  let m = n + 1
  meas tran tr when v(ck)=$&vh rise=$&m td=24.7e-9 > /dev/null
  meas tran tf when v(ck)=$&vh fall=$&m td=24.7e-9 > /dev/null
  if abs(trs[n] - rfin) > 1e-3
    let tset = tr
  end
  if abs(tfs[n] - ffin) > 1e-3
    if tf > tset
      let tset = tf
    end
  end
  let n = n + 1
end
* the first edge after the last one out of the band
meas tran tnext when v(ck)=$&vh cross=1 td=$&tset > /dev/null
if tset = 24.7e-9
  meas tran tnext when v(ck)=$&vh cross=1 td=24.7e-9 > /dev/null
end
let settle_ns = (tnext - 24.7e-9)*1e9
meas tran icb avg i(vddcb) from=20n to=41n > /dev/null
* ---- runt count from 20 ns: every ck high pulse and every ckb low pulse that starts before 59 ns
set vhs = "$&vh"
linearize v(ck) v(ckb)
let vh = $vhs
let hi = v(ck) gt vh
let lo = v(ckb) lt vh
let npt = length(hi)
let nrise = mean((hi[1,npt-1] - hi[0,npt-2]) gt 0.5)*(npt-1)
let nlow = mean((lo[1,npt-1] - lo[0,npt-2]) gt 0.5)*(npt-1)
set nrise = "$&nrise"
set nlow = "$&nlow"
setplot tran1
let vh = $vhs
let nrise = $nrise
let nlow = $nlow
let runts = 0
let n = 1
while n <= nrise
  meas tran tr when v(ck)=$&vh rise=$&n > /dev/null
  if tr > 20e-9
    if tr < 59e-9
      meas tran tf when v(ck)=$&vh fall=1 td=$&tr > /dev/null
      if (tf - tr) < 400e-12
        let runts = runts + 1
      end
    end
  end
  let n = n + 1
end
let n = 1
while n <= nlow
  meas tran bf when v(ckb)=$&vh fall=$&n > /dev/null
  if bf > 20e-9
    if bf < 59e-9
      meas tran br when v(ckb)=$&vh rise=1 td=$&bf > /dev/null
      if (br - bf) < 400e-12
        let runts = runts + 1
      end
    end
  end
  let n = n + 1
end
let duty_error_ps = dutyw*1e12
let ck_skew_ps = skew*1e12
let duty_ck_ps = dck*1e12
let duty_ckb_ps = dckb*1e12
let delay_slope_ps_per_mv = abs(dly[1] - dly[0])/abs(vpp[0] - vpp[1])
let runt_pulses = runts
let i_clkbuf_ma = -icb*1e3
let delay_hi_ps = dly[0]*1e3
let delay_lo_ps = dly[1]*1e3
let vpp_hi_mv = vpp[0]*1e3
let vpp_lo_mv = vpp[1]*1e3
let ck_pulses = nrise
echo "duty_error_ps = $&duty_error_ps"
echo "ck_skew_ps = $&ck_skew_ps"
echo "duty_ck_ps = $&duty_ck_ps"
echo "duty_ckb_ps = $&duty_ckb_ps"
echo "delay_slope_ps_per_mv = $&delay_slope_ps_per_mv"
echo "settle_ns = $&settle_ns"
echo "runt_pulses = $&runt_pulses"
echo "i_clkbuf_ma = $&i_clkbuf_ma"
echo "delay_hi_ps = $&delay_hi_ps"
echo "delay_lo_ps = $&delay_lo_ps"
echo "vpp_hi_mv = $&vpp_hi_mv"
echo "vpp_lo_mv = $&vpp_lo_mv"
echo "ck_pulses = $&ck_pulses"
* the run's own CPU time: ngspice's /proc entry, read by a one-line Python (the parent of the shell, or its parent)
shell python3 -c "import os;p=os.getppid();p=p if open('/proc/%d/comm'%p).read().startswith('ngspice') else int(open('/proc/%d/stat'%p).read().split()[3]);s=open('/proc/%d/stat'%p).read().split();print('info: cpu %.0f s (ngspice)'%((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
