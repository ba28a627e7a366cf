dr5: missing or extra clk125 edges and ck runt pulses while the pi code steps on a running clock (design review DR5)
* pi + clkbuf + clkdiv on the bench's 1 GHz I/Q (50 ohm a phase); nbias from a diode unit fed 20 uA; ck/ckb loads as in
* pi.sp; the Gray bits come through a logic cell's output stage.
* The Gray code steps one code every 2.3 ns (asynchronous to the 1 GHz clock and to the pi's 2 ns retime clock),
* from 15 up through 15|16, 31|32, 47|48 and the wrap 63|0, then back down through the wrap to 63 (50 steps, the
* fewest that cross every boundary and the wrap both ways; each step between boundaries moves one cell, as at them).
* clkdiv's rstb is low for the first 6 ns, as in the lane (the pi's two-rank retiming brings its first code to the
* cells within 4.2 ns; a runt before that is held off the dividers by the reset). Edges are counted from its release.
* The first step (7 ns) reaches the cells 2 to 4.2 ns later, after the first clk125 rise (8.2 ns at tt); the run ends
* 12.5 ns after the last step (119.7 ns), so the clk125 interval in which that step lands is closed and checked.
* Figures: clk125_edge_errors (intervals between successive clk125 rises after 6 ns that are not 8 ns +- 0.25 ns,
* plus a gap over 8.25 ns at either end), ck_runt_pulses (ck high or low times under 350 ps, from the first ck rise
* after 6 ns).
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
* pin loads: ck 2 slicers (43 fF each, charge over swing at tt), 2 demuxes (15 fF) and clkdiv (5 fF); ckb 2 slicers
Cpin_ck ck 0 121f
Cpin_ckb ckb 0 86f
Cl_clk250 clk250 0 30f
Cl_clk125 clk125 0 20f
Vrstb rstb 0 PWL(0 0 6n 0 6.02n {vdd})
* Gray code of 15, 16 ... 63, 0, 63: step n (n = 0 ... 49) at 7 ns + n x 2.3 ns, each bit a PWL
Vg5 s5 0 PWL(0.00n 0 43.80n 0 43.82n {vdd} 117.40n {vdd} 117.42n 0 119.70n 0 119.72n {vdd})
Vg4 s4 0 PWL(0.00n 0 7.00n 0 7.02n {vdd} 80.60n {vdd} 80.62n 0)
Vg3 s3 0 PWL(0.00n {vdd} 25.40n {vdd} 25.42n 0 62.20n 0 62.22n {vdd} 99.00n {vdd} 99.02n 0)
Vg2 s2 0 PWL(0.00n 0 16.20n 0 16.22n {vdd} 34.60n {vdd} 34.62n 0 53.00n 0 53.02n {vdd} 71.40n {vdd} 71.42n 0
+ 89.80n 0 89.82n {vdd} 108.20n {vdd} 108.22n 0)
Vg1 s1 0 PWL(0.00n 0 11.60n 0 11.62n {vdd} 20.80n {vdd} 20.82n 0 30.00n 0 30.02n {vdd} 39.20n {vdd} 39.22n 0
+ 48.40n 0 48.42n {vdd} 57.60n {vdd} 57.62n 0 66.80n 0 66.82n {vdd} 76.00n {vdd} 76.02n 0 85.20n 0 85.22n {vdd}
+ 94.40n {vdd} 94.42n 0 103.60n 0 103.62n {vdd} 112.80n {vdd} 112.82n 0)
Vg0 s0 0 PWL(0.00n 0 9.30n 0 9.32n {vdd} 13.90n {vdd} 13.92n 0 18.50n 0 18.52n {vdd} 23.10n {vdd} 23.12n 0 27.70n
+ 0 27.72n {vdd} 32.30n {vdd} 32.32n 0 36.90n 0 36.92n {vdd} 41.50n {vdd} 41.52n 0 46.10n 0 46.12n {vdd} 50.70n
+ {vdd} 50.72n 0 55.30n 0 55.32n {vdd} 59.90n {vdd} 59.92n 0 64.50n 0 64.52n {vdd} 69.10n {vdd} 69.12n 0 73.70n 0
+ 73.72n {vdd} 78.30n {vdd} 78.32n 0 82.90n 0 82.92n {vdd} 87.50n {vdd} 87.52n 0 92.10n 0 92.12n {vdd} 96.70n
+ {vdd} 96.72n 0 101.30n 0 101.32n {vdd} 105.90n {vdd} 105.92n 0 110.50n 0 110.52n {vdd} 115.10n {vdd} 115.12n 0)
* the Gray bits through a logic cell's output stage (two inverters, the last W 0.65 / 1.0 as a sky130hd flop's)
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
save v(ck) v(clk125)
* a 40 ps step limit: the same figures and the same counts of ck and clk125 rises at tt, slow and fast as at 20 ps
* (0 and 0; 20 ps had given the figures of 10 ps for 38 % less CPU), for 25 to 40 % less CPU again; 50 and 60 ps (this
* stepping, tt and slow) moved the first clk125 rise 9 to 20 ps and the worst clk125 interval up to 10 ps: not used
tran 10p 132.2n 0 40p
let tend = 132.2e-9
let nt = length(time)
let nm = nt - 1
let nm2 = nt - 2
* clk125: count its rises, then check each interval
let win = time[1,$&nm] gt 6e-9
let h = v(clk125) gt 0.9
let dh = h[1,$&nm] - h[0,$&nm2]
let nr = length(dh)*mean((dh gt 0)*win)
let clk125_edge_errors = 0
let dmax = 0
let n = 1
meas tran tp when v(clk125)=0.9 rise=1 td=6n > /dev/null
let tfirst_ns = tp*1e9
* a clock that stops early or starts late counts too: no gap over 8.25 ns at either end of the window
if tp - 6e-9 > 8.25e-9
  let clk125_edge_errors = clk125_edge_errors + 1
end
* counts from length x mean are not exact integers: each loop stops half a count short
while n < nr - 0.5
  let n = n + 1
  meas tran tc when v(clk125)=0.9 rise=$&n td=6n > /dev/null
  if abs(tc - tp - 8e-9) > 0.25e-9
    let clk125_edge_errors = clk125_edge_errors + 1
  end
  if abs(tc - tp - 8e-9) > dmax
    let dmax = abs(tc - tp - 8e-9)
  end
  let tp = tc
end
if tend - tp > 8.25e-9
  let clk125_edge_errors = clk125_edge_errors + 1
end
* ck: every high and low time from the first rise after 6 ns
let c = v(ck) gt 0.9
let dc = c[1,$&nm] - c[0,$&nm2]
let ncr = length(dc)*mean((dc gt 0)*win)
let ck_runt_pulses = 0
let hmin = 1
let lmin = 1
let n = 1
while n < ncr - 0.5
  meas tran tr when v(ck)=0.9 rise=$&n td=6n > /dev/null
  meas tran tf when v(ck)=0.9 fall=1 td=$&tr > /dev/null
  let m = n + 1
  meas tran tr2 when v(ck)=0.9 rise=$&m td=6n > /dev/null
  if tf - tr < 350e-12
    let ck_runt_pulses = ck_runt_pulses + 1
    echo "info: ck high from $&tr to $&tf s"
  end
  if tr2 - tf < 350e-12
    let ck_runt_pulses = ck_runt_pulses + 1
    echo "info: ck low from $&tf to $&tr2 s"
  end
  if tf - tr < hmin
    let hmin = tf - tr
  end
  if tr2 - tf < lmin
    let lmin = tr2 - tf
  end
  let n = n + 1
end
let dmax_ps = dmax*1e12
let hmin_ps = hmin*1e12
let lmin_ps = lmin*1e12
echo "counted after 6 ns: $&nr clk125 rises, $&ncr ck rises"
echo "info: first clk125 rise after 6 ns at $&tfirst_ns ns"
echo "info: clk125 intervals at most $&dmax_ps ps off 8 ns; ck high at least $&hmin_ps ps, low at least $&lmin_ps ps"
echo "clk125_edge_errors = $&clk125_edge_errors"
echo "ck_runt_pulses = $&ck_runt_pulses"
* the run's own CPU time: ngspice's /proc entry, read by a one-line Python (the parent of the shell, or its parent)
shell python3 -c "import os;p=os.getppid();p=p if open('/proc/%d/comm'%p).read().startswith('ngspice') else int(open('/proc/%d/stat'%p).read().split()[3]);s=open('/proc/%d/stat'%p).read().split();print('info: cpu %.0f s (ngspice)'%((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
