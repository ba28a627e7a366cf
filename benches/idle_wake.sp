idle_wake: ck runt pulses and missing or extra clk125 edges through idle entries and wakes of the clkbuf gate (second review, case R2-3)
* pi (fixed code 8, en tied high as in rx_lane) + clkbuf + clkdiv on the bench's 1 GHz I/Q (50 ohm a phase); nbias
* from a diode unit fed 20 uA; ck/ckb and divider loads as in dr5.sp. Code 8 (Gray 001100) sits at 45 deg, where the
* interpolated sum is smallest, so clkbuf gets its slowest input edges; it is held from t = 0 (at the cells by 4.2 ns).
* clkbuf's en is made as the logic makes it, en = ck_run | !idle (rtl/rx_logic.sv):
* - ck_run: a flop on clk125 (the topology and sizes of a sky130hd dfxtp_1, node capacitances of about 1 fF for its
*   layout, clk-to-q 0.3 ns at tt like the cell's liberty), its D = !(idle_q & freeze_q) from a PWL that moves mid-word;
* - !idle: the host's idle from a PWL through a logic cell's output stage (two inverters, as dr5.sp drives the Gray bits);
* - the OR: a sky130hd or2_1's topology and sizes (its output stage W 0.65 / 1.0) into 20 fF of wire to clkbuf.
* Entry: idle rises mid-word, D falls mid-word, so ck_run, and en with it, fall at a clk125 rise plus clk-to-q and the
* OR. The logic's three words of synchronisation and freeze are shortened to one: en is the same.
* Wake: idle falls at a time of the bench's choosing (asynchronous): en rises through the OR at once; D rises during
* the gap, so ck_run is high again at the first clk125 rise after the wake, before idle next rises.
* Timings (runs of this deck at tt, slow, fast): ck rises at n + 0.705 ns at tt and clkbuf's retime edge (clk_n's rise)
* is at n + 0.97 ns; clk125 rises 0.37 ns after a ck rise, at the 2nd ck rise after rstb's release (with clk250), then
* at every 8th; ck_run falls 0.29 ns (slow 0.40, fast 0.22) and en 0.65 ns (0.90, 0.47) after a clk125 rise.
* - rstb low to 6.4 ns, released inside a ck low time (6.21 to 6.70 ns at tt); clk125 rises at 8.08 and 16.08 ns.
* - entry 0 at the second clk125 rise (16.08 ns), after one clk125 period checked from the reset.
* - five wakes, the idle PWL edges at 20.85, 40.05, 59.25, 78.45 and 97.65 ns (19.2 ns apart: 0.2 ns apart over one
*   ck period); the buffer and the OR add 0.29 ns, so en rises 0.85, 0.65, 0.43, 0.23 and 0.03 ns before a retime edge
*   at tt (slow within 7 ps of these; fast 0.81 to 0.19 ns, the last 7 ps after the edge). Each gap is as short as its
*   case allows: the wake comes 2.97 to 4.77 ns after the entry's clk125 rise, after D has risen again and with the
*   gate shut, so ck is stopped 3.5 to 5.5 ns a gap (the first cut of this bench stopped it 10.5 to 12.5 ns; its entry
*   and wake times against the retime edge were the same within 6 ps at tt, slow and fast).
* - after each wake clk125 rises (A) at the 7th ck rise and (B) 8 ns later; idle rises 2.4 to 3.4 ns and D falls 3.4
*   to 4.4 ns after A (still mid-word if the first ck rise after the wake slips a period), so the next entry is at B;
*   D rises again 2.42 ns after B (clk125 is stopped until the wake). Wakes 1 to 4 each enter again at B; after wake 5
*   the run ends at 115.5 ns, 1.4 ns after B at tt, slow and fast (wake 5 is at the retime edge, and its first ck rise
*   comes a period later), so each running stretch after a wake holds two clk125 periods.
* Figures:
* - ck_runt_pulses: ck high or low times under 350 ps, from the first ck rise after rstb's release (an idle stop holds
*   ck low for 3 ns or more: a long low time is not a runt).
* - clk125_edge_errors: for each pair of successive clk125 rises, a count of ck rises between them other than 8
*   (across each idle gap too), and, where en stayed high between them, an interval not 8 ns +- 0.25 ns; plus a first
*   clk125 rise more than 8.25 ns after rstb's release, or a last one more than 8.25 ns before the end.
* - wake_ck_delay_ps: the worst time from en's rise to the first ck rise after it (information).
* Info lines: each entry's clk125-to-ck_run and clk125-to-en delays, ck rises after en falls and how long ck stays
* low; each wake's en rise against the next retime edge; the ck rises from reset to the first clk125 rise; ck's highest
* level while stopped; CPU seconds.
.include channel/clock_source.spice
.options klu
.param vcm=1.2
Vdd vdd 0 {vdd}
Iref vdd nbias 20u
XMref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsrc ckip ckin ckqp ckqn clock_source vcm={vcm} va=0.15
* PI code 8 = Gray 001100 (g5 .. g0), held
Vg5 g5 0 0
Vg4 g4 0 0
Vg3 g3 0 {vdd}
Vg2 g2 0 {vdd}
Vg1 g1 0 0
Vg0 g0 0 0
Xpi ckip ckin ckqp ckqn g5 g4 g3 g2 g1 g0 vdd nbias pio pin vdd 0 pi
Xcb pio pin en ck ckb vdd 0 clkbuf
Xdiv ck rstb clk500 clk250 clk125 vdd 0 clkdiv
* pin loads: ck 2 slicers (43 fF each, charge over swing at tt), 2 demuxes (15 fF) and clkdiv (5 fF); ckb 2 slicers
Cpin_ck ck 0 121f
Cpin_ckb ckb 0 86f
Cl_clk250 clk250 0 30f
Cl_clk125 clk125 0 20f
Vrstb rstb 0 PWL(0 0 6.40n 0 6.42n {vdd})

* ---- the gate enable, en = ck_run | !idle, as the logic makes it
* D of the ck_run flop, !(idle_q & freeze_q): falls mid-word before each entry, rises in each gap
Vrund rund 0 PWL(0 {vdd} 14.00n {vdd} 14.02n 0 18.50n 0 18.52n {vdd} 32.50n {vdd} 32.52n 0 39.50n 0 39.52n {vdd}
+ 52.50n {vdd} 52.52n 0 58.50n 0 58.52n {vdd} 71.50n {vdd} 71.52n 0 77.50n 0 77.52n {vdd}
+ 90.50n {vdd} 90.52n 0 96.50n 0 96.52n {vdd})
Xffrun rund clk125 ckrun vdd 0 logic_ff
Cw_ckrun ckrun 0 3f
* !idle from the host: falls mid-word before each entry, rises at each wake (phases .75 .95 .15 .35 .55 ns)
Vidle idlebs 0 PWL(0 {vdd} 13.00n {vdd} 13.02n 0 20.85n 0 20.87n {vdd} 31.50n {vdd} 31.52n 0 40.05n 0 40.07n {vdd}
+ 51.50n {vdd} 51.52n 0 59.25n 0 59.27n {vdd} 70.50n {vdd} 70.52n 0 78.45n 0 78.47n {vdd}
+ 89.50n {vdd} 89.52n 0 97.65n 0 97.67n {vdd})
Xidle idlebs idleb vdd 0 logic_out
Xor ckrun idleb en vdd 0 logic_or2
Cw_en en 0 20f                                                $ wire from the logic to clkbuf (estimate)

* two inverters, the last W 0.65 / 1.0 as a sky130hd cell's output stage (as in dr5.sp)
.subckt logic_out a y vdd vss
XMp1 an a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1 an a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2 y an vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 y an vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends logic_out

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

* y = a | b in a sky130hd or2_1's topology and sizes: NOR (series hvt P 0.42, N 0.42), output stage 0.65 / 1.0
.subckt logic_or2 a b y vdd vss
XMp1 x1 a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2 yn b x1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn1 yn a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 yn b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMop y yn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMon y yn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Cn_yn yn vss 1f
.ends logic_or2

.control
save v(ck) v(clk125) v(en) v(ckrun) v(xcb.clkn)
* a 30 ps step limit (edges and runts are counted, not timed to the picosecond): at slow and fast the same figures as
* at 20 ps, the entries' and wakes' times against the retime edge within 8 ps, the wake sweep on the same side of
* each edge; at 40 ps those times moved up to 16 ps and the last wake at slow crossed its edge
tran 10p 115.5n 0 30p
let tend = 115.5e-9
let t0 = 6.42e-9
let nt = length(time)
let nm = nt - 1
let nm2 = nt - 2
let tw = time[1,$&nm]
let win = tw gt t0
* ck rises as a step vector (1 at the first point above 0.9 V), for counts in a window
let c = v(ck) gt 0.9
let dc = (c[1,$&nm] - c[0,$&nm2]) gt 0
let ncr = length(dc)*mean(dc*win)
let h = v(clk125) gt 0.9
let dh = (h[1,$&nm] - h[0,$&nm2]) gt 0
let nr = length(dh)*mean(dh*win)

* ---- clk125: 8 ck rises between successive rises; 8 ns +- 0.25 ns apart where en stayed high between them
let clk125_edge_errors = 0
meas tran tp when v(clk125)=0.9 rise=1 td=$&t0 > /dev/null
let k = length(dc)*mean(dc*win*(tw le tp))
echo "info: $&k ck rises from rstb's release to the first clk125 rise at $&tp s"
if tp - t0 > 8.25e-9
  let clk125_edge_errors = clk125_edge_errors + 1
end
let n = 1
while n < nr - 0.5
  let n = n + 1
  meas tran tc when v(clk125)=0.9 rise=$&n td=$&t0 > /dev/null
  let k = length(dc)*mean(dc*(tw gt tp)*(tw le tc))
  meas tran enlow min v(en) from=$&tp to=$&tc > /dev/null
  if abs(k - 8) > 0.5
    let clk125_edge_errors = clk125_edge_errors + 1
    echo "info: clk125 rises at $&tp and $&tc s with $&k ck rises between them"
  end
  if enlow > 0.9
    if abs(tc - tp - 8e-9) > 0.25e-9
      let clk125_edge_errors = clk125_edge_errors + 1
      echo "info: clk125 rises at $&tp and $&tc s, en high between them"
    end
  end
  let tp = tc
end
if tend - tp > 8.25e-9
  let clk125_edge_errors = clk125_edge_errors + 1
end

* ---- ck: every high and low time from the first rise after rstb's release
let ck_runt_pulses = 0
let n = 1
while n < ncr - 0.5
  meas tran tr when v(ck)=0.9 rise=$&n td=$&t0 > /dev/null
  meas tran tf when v(ck)=0.9 fall=1 td=$&tr > /dev/null
  let m = n + 1
  meas tran tr2 when v(ck)=0.9 rise=$&m td=$&t0 > /dev/null
  if tf - tr < 350e-12
    let ck_runt_pulses = ck_runt_pulses + 1
    echo "info: ck high for $&tf - $&tr s"
  end
  if tr2 - tf < 350e-12
    let ck_runt_pulses = ck_runt_pulses + 1
    echo "info: ck low from $&tf to $&tr2 s"
  end
  let n = n + 1
end

* ---- entries (en falls): clk125 rise to ck_run and to en, ck rises let through, ck's highest level while stopped
let df = (c[0,$&nm2] - c[1,$&nm]) gt 0
let ckpeak = 0
let n = 0
while n < 5
  let n = n + 1
  meas tran tef when v(en)=0.9 fall=$&n > /dev/null
  meas tran ter when v(en)=0.9 rise=$&n > /dev/null
  meas tran tck when v(ck)=0.9 rise=1 td=$&ter > /dev/null
  let ta = tef - 1.5e-9
  meas tran t125 when v(clk125)=0.9 rise=1 td=$&ta > /dev/null
  meas tran tq when v(ckrun)=0.9 fall=1 td=$&t125 > /dev/null
  meas tran tret when v(xcb.clkn)=0.9 rise=1 td=$&tef > /dev/null
  let kr = length(dc)*mean(dc*(tw gt tef)*(tw lt tck))
  let kf = length(df)*mean(df*(tw gt tef)*(tw lt tck))
  if kf > 0.5
    meas tran tstop when v(ck)=0.9 fall=$&kf td=$&tef > /dev/null
  else
    let tstop = tef
  end
  let tg1 = tstop + 0.2e-9
  let tg2 = tck - 0.2e-9
  meas tran pk max v(ck) from=$&tg1 to=$&tg2 > /dev/null
  if pk > ckpeak
    let ckpeak = pk
  end
  let dq = (tq - t125)*1e12
  let de = (tef - t125)*1e12
  let dr = (tret - tef)*1e12
  let gap = (tck - tstop)*1e9
  echo "info: entry $&n: en falls at $&tef s, $&dq ps (ck_run) and $&de ps (en) after a clk125 rise, $&dr ps before a retime edge; $&kr ck rises after it; ck low $&gap ns"
end
let ck_stopped_peak_mv = ckpeak*1e3
echo "info: ck's highest level while stopped $&ck_stopped_peak_mv mV"

* ---- wakes (en rises): en rise against the next retime edge (clk_n's rise), then to the first ck rise
let wake_ck_delay_ps = 0
let n = 0
while n < 5
  let n = n + 1
  meas tran ter when v(en)=0.9 rise=$&n > /dev/null
  meas tran tret when v(xcb.clkn)=0.9 rise=1 td=$&ter > /dev/null
  meas tran tck when v(ck)=0.9 rise=1 td=$&ter > /dev/null
  let dr = (tret - ter)*1e12
  let dw = (tck - ter)*1e12
  echo "info: wake $&n: en rises at $&ter s, $&dr ps before a retime edge; first ck rise $&dw ps later"
  if dw > wake_ck_delay_ps
    let wake_ck_delay_ps = dw
  end
end

echo "counted after rstb's release: $&nr clk125 rises, $&ncr ck rises"
echo "clk125_edge_errors = $&clk125_edge_errors"
echo "ck_runt_pulses = $&ck_runt_pulses"
echo "wake_ck_delay_ps = $&wake_ck_delay_ps"
* the run's own CPU time: ngspice's /proc entry, read by a one-line Python (the parent of the shell, or its parent)
shell python3 -c "import os;p=os.getppid();p=p if open('/proc/%d/comm'%p).read().startswith('ngspice') else int(open('/proc/%d/stat'%p).read().split()[3]);s=open('/proc/%d/stat'%p).read().split();print('info: cpu %.0f s (ngspice)'%((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
