clkbuf: ck duty-cycle error, ck/ckb skew and runt pulses while en toggles asynchronously
* Input: a 1 GHz sine pair at the pi's output level (CM 1.48 V, 0.2 V peak a side, a mid-code level) behind the
* pi's 250 ohm loads. Loads: ck 2 slicers (25 fF each: 21 to 28 fF, slicer header) + 2 demuxes + clkdiv = 85 fF, ckb 2 slicers = 50 fF (wires are in clkbuf).
* en toggles 8 times at phases spread over the period, through a logic cell's output stage (two inverters, the
* last W 0.65 / 1.0 as a sky130hd flop's), as the logic drives it. Figures: duty_error_ps, ck_skew_ps, runt_pulses, i_clkbuf_ma.
.options klu
Vdd vdd 0 {vdd}
Vddcb vddcb 0 {vdd}
Vsp sp 0 SIN(1.48 0.2 1G 0 0 0)
Vsn sn 0 SIN(1.48 0.2 1G 0 0 180)
Rsp sp inp 250
Rsn sn inn 250
Ven eni 0 PWL(0 {vdd} 8.37n {vdd} 8.41n 0 11.81n 0 11.85n {vdd} 15.13n {vdd} 15.17n 0 18.55n 0 18.59n {vdd}
+ 22.02n {vdd} 22.06n 0 25.69n 0 25.73n {vdd} 29.93n {vdd} 29.97n 0 33.26n 0 33.30n {vdd})
XMe1p enx eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMe1n enx eni 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe2p en enx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe2n en enx 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xcb inp inn en ck ckb vddcb 0 clkbuf
* pin loads: ck 2 slicers (43 fF each, charge over swing at tt), 2 demuxes (15 fF) and clkdiv (5 fF); ckb 2 slicers
Cpin_ck ck 0 121f
Cpin_ckb ckb 0 86f
.control
tran 2p 40n
* duty and skew over four steady cycles (3 to 7 ns, en high)
let hsum = 0
let skew = 0
let n = 4
while n < 8
  meas tran tr when v(ck)=0.9 rise=$&n > /dev/null
  meas tran tf when v(ck)=0.9 fall=1 td=$&tr > /dev/null
  let tb1 = tr - 200e-12
  let tb2 = tf - 200e-12
  meas tran bf when v(ckb)=0.9 fall=1 td=$&tb1 > /dev/null
  meas tran br when v(ckb)=0.9 rise=1 td=$&tb2 > /dev/null
  let hsum = hsum + (tf - tr)
  let s1 = abs(bf - tr)
  let s2 = abs(br - tf)
  if s1 > skew
    let skew = s1
  end
  if s2 > skew
    let skew = s2
  end
  let n = n + 1
end
meas tran icb avg i(vddcb) from=3n to=7n > /dev/null
* runt count: every ck high pulse and every ckb low pulse that starts before 39 ns
linearize v(ck) v(ckb)
let hi = v(ck) gt 0.9
let lo = v(ckb) lt 0.9
let npt = length(hi)
let nrise = mean((hi[1,npt-1] - hi[0,npt-2]) gt 0.5)*(npt-1)
let nlow = mean((lo[1,npt-1] - lo[0,npt-2]) gt 0.5)*(npt-1)
set nrise = "$&nrise"
set nlow = "$&nlow"
setplot tran1
let nrise = $nrise
let nlow = $nlow
let runts = 0
let n = 1
while n <= nrise
  meas tran tr when v(ck)=0.9 rise=$&n > /dev/null
  if tr < 39e-9
    meas tran tf when v(ck)=0.9 fall=1 td=$&tr > /dev/null
    if (tf - tr) < 400e-12
      let runts = runts + 1
    end
  end
  let n = n + 1
end
let n = 1
while n <= nlow
  meas tran bf when v(ckb)=0.9 fall=$&n > /dev/null
  if bf < 39e-9
    meas tran br when v(ckb)=0.9 rise=1 td=$&bf > /dev/null
    if (br - bf) < 400e-12
      let runts = runts + 1
    end
  end
  let n = n + 1
end
let duty_error_ps = abs(hsum/4 - 500e-12)*1e12
let ck_skew_ps = skew*1e12
let runt_pulses = runts
let i_clkbuf_ma = -icb*1e3
let ck_pulses = nrise
echo "duty_error_ps = $&duty_error_ps"
echo "ck_skew_ps = $&ck_skew_ps"
echo "runt_pulses = $&runt_pulses"
echo "i_clkbuf_ma = $&i_clkbuf_ma"
echo "ck_pulses = $&ck_pulses"
* the run's own CPU time: ngspice's /proc entry, read by a one-line Python (the parent of the shell, or its parent)
shell python3 -c "import os;p=os.getppid();p=p if open('/proc/%d/comm'%p).read().startswith('ngspice') else int(open('/proc/%d/stat'%p).read().split()[3]);s=open('/proc/%d/stat'%p).read().split();print('info: cpu %.0f s (ngspice)'%((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
