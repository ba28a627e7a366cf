pi_arrival: ck runt pulses and missing or extra clk125 edges while the pi's Gray code steps from clk125 flops, its arrival swept over 1 ns (second review, case R2-1)
* pi + clkbuf + clkdiv in a closed loop as the lane has them (clk125 from clkdiv on the pi's ck through clkbuf), on the
* bench's 1 GHz I/Q (50 ohm a phase); nbias from a diode unit fed 20 uA; ck/ckb and divider loads as in dr5.sp.
* The Gray code comes from six flops, one a bit, in a sky130hd dfxtp_1's topology and sizes (idle_wake.sp's ck_run
* flop), each into 10 fF of wire to its pin; their D is the next code (a PWL, moved mid-word). They are clocked once a
* word, by a clk125 rise moved and delayed by the bench, so each step leaves its flop a clk-to-q after that edge, as
* the logic's flops send it, and reaches the pi at an arrival the bench chooses.
* Codes: 45 from t = 0 (the flops' slave nodes by .ic), then one step a word at clk125 rises 1 to 21: up through
* 47|48 (step 3, g4), 55|56 (step 11, g3) and the wrap 63|0 (step 19, g5) to 2.
* Arrivals: the pi samples its code on ck2's rise (rank 1, 2 ns period); an arrival against ck repeats every 1 ns. The
* phase of ck2 against clk125 is set at start-up (in the lane by the pi's power-up state; in this deck it is 0.94 ns
* apart at slow and at tt), so the bench takes each word's clk125 rise onto ck2's phase: the flops' clock is the first
* fall of ck2 (xpi.c2p, read only) in clk125's high time, delayed by 0.139 ns + i x 50 ps, tap i = 0 .. 20 (tap 10's
* bit arrives on the edge at tt; a step whose bit rises launches earlier by the flop's slower Q rise at tt). The 21
* arrivals, 50 ps apart over 1 ns centred on ck2's sampling edge, cover every phase against ck and the half of ck2's
* period around its sampling edge (a change while ck2 is high waits in rank 1's master like one at ck2's fall).
* Step k takes tap i = (4k + 19) mod 21: each tap once, 200 ps later a word modulo 1.05 ns, which puts the two steps
* whose bit reaches every cell's decode and the shared leg lines (g4 at 47|48, tap 10; g5 at the wrap, tap 11) next
* to ck2's sampling edge. One arrival a word, as the logic sends one code a word: 21 words, 177 ns.
* Timings (runs of this deck at tt, slow, fast): rstb low to 6.0 ns, inside a ck low time at every corner (240, 104
* and 359 ps after a ck fall); clk125 first rises at 7.65 ns (slow 7.94), then every 8 ns plus the code step's 15.6
* ps; the 22nd at 176.2 ns at slow, and the run ends at 177 ns. lq rises 0.84 ns after a clk125 rise at tt (slow
* 1.77, fast 0.90); the flops' clock 0.14 to 1.14 ns later, and the bit reaches the pin 0.28 to 0.47 ns after that
* (Q falling, fast to slow): by 3.43 ns after the clk125 rise, before clk125 falls, and 2 ns or more before D moves.
* Figures:
* - arrival_clk125_edge_errors: pairs of successive clk125 rises after rstb's release with other than 8 ck rises
*   between them or not 8 ns +- 0.25 ns apart, plus a first rise more than 8.25 ns after the release or a last one
*   more than 8.25 ns before the end.
* - arrival_ck_runt_pulses: ck high or low times under 350 ps, from the first ck rise after rstb's release.
* - information: arrival_span_ps and arrival_step_ps, the span and largest gap of the 21 arrivals against ck2's
*   sampling edge as the run measured them (the moving bit at the pi's pin crossing 0.9 V against xpi.c2p's nearest
*   rise); arrival_edge_ps, the arrival nearest that edge.
* Info lines: rstb's release against ck; each step's bit and its arrival after clk125, against ck2's sampling edge and
* after a ck rise; CPU seconds.
.include channel/clock_source.spice
.options klu
.param vcm=1.2
Vdd vdd 0 {vdd}
Iref vdd nbias 20u
XMref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsrc ckip ckin ckqp ckqn clock_source vcm={vcm} va=0.15
Xpi ckip ckin ckqp ckqn g5 g4 g3 g2 g1 g0 vdd nbias pio pin vdd 0 pi
Xcb pio pin vdd ck ckb vdd 0 clkbuf
Xdiv ck rstb clk500 clk250 clk125 vdd 0 clkdiv
Cpin_ck ck 0 85f
Cpin_ckb ckb 0 50f
Cl_clk250 clk250 0 30f
Cl_clk125 clk125 0 20f
Vrstb rstb 0 PWL(0 0 6.0n 0 6.02n {vdd})

* ---- the flops' clock: a clk125 rise moved onto ck2's phase and delayed, word by word (bench only: ideal elements)
* latch la sets while clk125 and ck2 (xpi.c2p, read only) are both high, latch lq at ck2's fall after that: so lq
* rises at the first fall of ck2 in each clk125 high time, 1 ns before a sampling edge, and both clear while clk125 is
* low. A ramp runs from lq's rise at 1 V/ns (1 mA into 1 pF), and the flops' clock rises where it crosses a threshold
* set by a PWL (V = ns of delay), moved while clk125 is low.
Bs125 s125 0 V = 0.5*(1 + tanh((v(clk125) - 0.9)/0.05))
Bsc2 sc2 0 V = 0.5*(1 + tanh((v(xpi.c2p) - 0.9)/0.05))
Bla 0 la I = 20m*(v(s125)*v(sc2)*(1 - v(la)) - (1 - v(s125))*v(la))
Cla la 0 1p                                                  $ 50 ps to set or clear
Blq 0 lq I = 20m*(v(s125)*v(la)*(1 - v(sc2))*(1 - v(lq)) - (1 - v(s125))*v(lq))
Clq lq 0 1p
Bramp 0 ramp I = 1m*v(lq) - 20m*v(ramp)*(1 - v(s125))
Cramp ramp 0 1p
Bdck dck 0 V = {vdd}*0.5*(1 + tanh((v(ramp) - v(th))/0.02))  $ about 80 ps edges, as a cell's
* threshold of step k (V = ns after lq's rise): 0.139 + 0.05 x tap, tap (4k + 19) mod 21, less the flop copy's
* clk-to-q excess on the steps where its Q rises, measured at tt (steps 4 5 7 8 12 13 16 20 21: 60 61 82 68 83 73 60 63
* 59 ps; 83 ps when the bit arrives 300 ps before ck2's sampling edge, as rank 1's open master loads the pin, 60 after
* it); moved 6.5 ns after clk125 rise k, while the ramp is cleared
Vth th 0 PWL(0 0.239 14.15n 0.239 14.17n 0.439 22.17n 0.439 22.19n 0.639 30.18n 0.639 30.20n 0.779 38.20n 0.779
+ 38.22n 0.978 46.21n 0.978 46.23n 0.189 54.23n 0.189 54.25n 0.307 62.25n 0.307 62.27n 0.521 70.26n 0.521
+ 70.28n 0.789 78.28n 0.789 78.30n 0.989 86.29n 0.989 86.31n 0.139 94.31n 0.139 94.33n 0.256 102.32n 0.256
+ 102.34n 0.466 110.34n 0.466 110.36n 0.739 118.35n 0.739 118.37n 0.939 126.37n 0.939 126.39n 1.079 134.39n 1.079
+ 134.41n 0.289 142.40n 0.289 142.42n 0.489 150.42n 0.489 150.44n 0.689 158.43n 0.689 158.45n 0.826 166.45n 0.826
+ 166.47n 1.030)
* D: the Gray code of step k's code, 45 + k (mod 64), from 5.5 ns after clk125 rise k - 1
Vd5 d5 0 PWL(0 {vdd} 149.42n {vdd} 149.44n 0)
Vd4 d4 0 PWL(0 {vdd} 21.17n {vdd} 21.19n 0)
Vd3 d3 0 PWL(0 {vdd} 85.29n {vdd} 85.31n 0)
Vd2 d2 0 PWL(0 0 53.23n 0 53.25n {vdd} 117.35n {vdd} 117.37n 0)
Vd1 d1 0 PWL(0 0 37.20n 0 37.22n {vdd} 69.26n {vdd} 69.28n 0 101.32n 0 101.34n {vdd} 133.39n {vdd} 133.41n 0
+ 165.45n 0 165.47n {vdd})
Vd0 d0 0 PWL(0 {vdd} 13.15n {vdd} 13.17n 0 29.18n 0 29.20n {vdd} 45.21n {vdd} 45.23n 0 61.25n 0 61.27n {vdd}
+ 77.28n {vdd} 77.30n 0 93.31n 0 93.33n {vdd} 109.34n {vdd} 109.36n 0 125.37n 0 125.39n {vdd} 141.40n {vdd} 141.42n 0
+ 157.43n 0 157.45n {vdd})
* the flops start at code 45 (Gray 111011): their slave nodes (q = s) by .ic
.ic v(xf5.s)=1.7 v(xf4.s)=1.7 v(xf3.s)=1.7 v(xf2.s)=0 v(xf1.s)=1.7 v(xf0.s)=1.7

* ---- the Gray code from six flops on the delayed clk125 (one a bit), into the pi's pins
Xf5 d5 dck g5 vdd 0 logic_ff
Xf4 d4 dck g4 vdd 0 logic_ff
Xf3 d3 dck g3 vdd 0 logic_ff
Xf2 d2 dck g2 vdd 0 logic_ff
Xf1 d1 dck g1 vdd 0 logic_ff
Xf0 d0 dck g0 vdd 0 logic_ff
Cw_g5 g5 0 10f                                                $ wire from the logic to the pi (estimate)
Cw_g4 g4 0 10f
Cw_g3 g3 0 10f
Cw_g2 g2 0 10f
Cw_g1 g1 0 10f
Cw_g0 g0 0 10f

* rising-edge flop in a sky130hd dfxtp_1's topology and sizes (hvt P; its 0.36 um special nfets as 0.42 um nfets):
* two clock inverters, D inverted into a transmission-gate master and slave with clocked-inverter keepers, Q inverter
.subckt logic_ff d ck q vdd vss
XMc1p ckn ck vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clock inverters 0.42 / 0.64
XMc1n ckn ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc2p ckp ckn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMc2n ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp dn d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ D inverter, minimum
XMdn dn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmtn dn ckn m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master open while ck = 0
XMmtp dn ckp m vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmip mb m vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ master inverter 0.64 / 0.75
XMmin mb m vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMmf1p mf1 mb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper, on while ck = 1
XMmf2p m ckn mf1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmf2n m ckp mf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmf1n mf2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMstn mb ckp s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave open while ck = 1
XMstp mb ckn s vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsip sb s vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave inverter 0.65 / 1.0
XMsin sb s vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMsf1p sf1 sb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper, on while ck = 0
XMsf2p s ckp sf1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsf2n s ckn sf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsf1n sf2 sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMqp q sb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output stage 0.65 / 1.0
XMqn q sb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Cn_ckn ckn vss 1f                                             $ the cell's own wiring, about 1 fF a node
Cn_ckp ckp vss 1f
Cn_m m vss 1f
Cn_mb mb vss 1f
Cn_s s vss 1f
Cn_sb sb vss 1f
.ends logic_ff

.control
save v(ck) v(clk125) v(xpi.c2p) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0)
* a 20 ps step limit, as dr5.sp and idle_wake.sp (edges and runts are counted, not timed to the picosecond)
tran 10p 177.0n 0 20p
let tend = 177.0e-9
let t0 = 6.02e-9
let nt = length(time)
let nm = nt - 1
let nm2 = nt - 2
let tw = time[1,$&nm]
let win = tw gt t0
* ck and clk125 rises as step vectors (1 at the first point above 0.9 V), for counts in a window
let c = v(ck) gt 0.9
let dc = (c[1,$&nm] - c[0,$&nm2]) gt 0
let ncr = length(dc)*mean(dc*win)
let h = v(clk125) gt 0.9
let dh = (h[1,$&nm] - h[0,$&nm2]) gt 0
let nr = length(dh)*mean(dh*win)
let tq = t0 - 1e-9
meas tran trf when v(ck)=0.9 fall=1 td=$&tq > /dev/null
meas tran trr when v(ck)=0.9 rise=1 td=$&trf > /dev/null
let dr1 = (t0 - trf)*1e12
let dr2 = (trr - t0)*1e12
echo "info: rstb released $&dr1 ps after a ck fall and $&dr2 ps before the next ck rise (both positive: inside a ck low time)"

* ---- clk125: 8 ck rises and 8 ns +- 0.25 ns between successive rises; the first within 8.25 ns of the release,
* ---- the last within 8.25 ns of the end
let arrival_clk125_edge_errors = 0
meas tran tp when v(clk125)=0.9 rise=1 td=$&t0 > /dev/null
if tp - t0 > 8.25e-9
  let arrival_clk125_edge_errors = arrival_clk125_edge_errors + 1
end
let n = 1
while n < nr - 0.5
  let n = n + 1
  meas tran tc when v(clk125)=0.9 rise=$&n td=$&t0 > /dev/null
  let k = length(dc)*mean(dc*(tw gt tp)*(tw le tc))
  if abs(k - 8) > 0.5
    let arrival_clk125_edge_errors = arrival_clk125_edge_errors + 1
    echo "info: clk125 rises at $&tp and $&tc s with $&k ck rises between them"
  end
  if abs(tc - tp - 8e-9) > 0.25e-9
    let arrival_clk125_edge_errors = arrival_clk125_edge_errors + 1
    echo "info: clk125 rises at $&tp and $&tc s"
  end
  let tp = tc
end
if tend - tp > 8.25e-9
  let arrival_clk125_edge_errors = arrival_clk125_edge_errors + 1
end

* ---- ck: every high and low time from the first rise after the release
let arrival_ck_runt_pulses = 0
let n = 1
while n < ncr - 0.5
  meas tran tr when v(ck)=0.9 rise=$&n td=$&t0 > /dev/null
  meas tran tf when v(ck)=0.9 fall=1 td=$&tr > /dev/null
  let m = n + 1
  meas tran tr2 when v(ck)=0.9 rise=$&m td=$&t0 > /dev/null
  if tf - tr < 350e-12
    let arrival_ck_runt_pulses = arrival_ck_runt_pulses + 1
    echo "info: ck high for $&tf - $&tr s"
  end
  if tr2 - tf < 350e-12
    let arrival_ck_runt_pulses = arrival_ck_runt_pulses + 1
    echo "info: ck low from $&tf to $&tr2 s"
  end
  let n = n + 1
end

* ---- each step: the bit that moves, its arrival at the pi's pin (0.9 V) after the clk125 rise that launched it,
* ---- against the nearest rise of ck2 at rank 1 (xpi.c2p: negative = before the sampling edge) and after a ck rise
compose bitv values 1 0 4 0 1 0 2 0 1 0 3 0 1 0 2 0 1 0 5 0 1
compose codev values 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 0 1 2
let av = vector(21)
let k = 0
while k < 21
  let b = bitv[$&k]
  let c0 = codev[$&k]
  let k = k + 1
  let c1 = codev[$&k]
  meas tran rk when v(clk125)=0.9 rise=$&k td=$&t0 > /dev/null
  meas tran ta when v(g$&b)=0.9 cross=1 td=$&rk > /dev/null
  let tq = ta - 1e-9
  meas tran te when v(xpi.c2p)=0.9 rise=1 td=$&tq > /dev/null
  meas tran tk when v(ck)=0.9 rise=1 td=$&tq > /dev/null
  let dl = (ta - rk)*1e12
  let da = (ta - te)*1e12
  let dk = (ta - tk)*1e12
  let kk = k - 1
  let av[$&kk] = da
  echo "info: step $&k, code $&c0 to $&c1 (g$&b) at $&ta s: $&dl ps after clk125, $&da ps from ck2's sampling edge, $&dk ps after a ck rise"
end
* the sweep covered: its span and its largest step, against ck2's sampling edge
let amax = vecmax(av)
let amin = vecmin(av)
let arrival_span_ps = amax - amin
let arrival_step_ps = 0
let i = 0
while i < 21
  let ai = av[$&i]
  if ai < amax - 0.5
    let nx = vecmin(av + 1e6*(av le (ai + 0.5)))
    if nx - ai > arrival_step_ps
      let arrival_step_ps = nx - ai
    end
  end
  let i = i + 1
end
let arrival_edge_ps = vecmin(abs(av))
echo "info: arrivals from $&amin to $&amax ps of ck2's sampling edge"

echo "counted after rstb's release: $&nr clk125 rises, $&ncr ck rises"
echo "arrival_clk125_edge_errors = $&arrival_clk125_edge_errors"
echo "arrival_ck_runt_pulses = $&arrival_ck_runt_pulses"
echo "arrival_span_ps = $&arrival_span_ps"
echo "arrival_step_ps = $&arrival_step_ps"
echo "arrival_edge_ps = $&arrival_edge_ps"
* the run's own CPU time: ngspice's /proc entry, read by a one-line Python (the parent of the shell, or its parent)
shell python3 -c "import os;p=os.getppid();p=p if open('/proc/%d/comm'%p).read().startswith('ngspice') else int(open('/proc/%d/stat'%p).read().split()[3]);s=open('/proc/%d/stat'%p).read().split();print('info: cpu %.0f s (ngspice)'%((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
