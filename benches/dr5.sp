dr5: missing or extra clk125 edges and ck runt pulses while the pi code steps on a running clock (design review DR5)
* pi + clkbuf + clkdiv on the bench's 1 GHz I/Q (50 ohm a phase); nbias from a diode unit fed 20 uA; ck/ckb loads as in
* pi.sp; the Gray bits come through a logic cell's output stage.
* The Gray code steps one code every 2.3 ns (asynchronous to the 1 GHz clock and to the pi's 2 ns retime clock),
* from 14 up through 15|16, 31|32, 47|48 and the wrap 63|0 to 2, then down through the wrap to 61 (57 steps).
* clkdiv's rstb is low for the first 6 ns, as in the lane (the pi's two-rank retiming brings its first code to the
* cells within 4.2 ns; a runt before that is held off the dividers by the reset). Edges are counted from its release.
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
* Gray code of 14, 15 ... 63, 0, 1, 2, 1, 0, 63, 62, 61: step n (n = 0, 1, ...) at 10 ns + n x 2.3 ns, each bit a PWL
Vg5 s5 0 PWL(0.00n 0 49.10n 0 49.12n {vdd} 122.70n {vdd} 122.72n 0 134.20n 0 134.22n {vdd})
Vg4 s4 0 PWL(0.00n 0 12.30n 0 12.32n {vdd} 85.90n {vdd} 85.92n 0)
Vg3 s3 0 PWL(0.00n {vdd} 30.70n {vdd} 30.72n 0 67.50n 0 67.52n {vdd} 104.30n {vdd} 104.32n 0)
Vg2 s2 0 PWL(0.00n 0 21.50n 0 21.52n {vdd} 39.90n {vdd} 39.92n 0 58.30n 0 58.32n {vdd} 76.70n {vdd} 76.72n 0
+ 95.10n 0 95.12n {vdd} 113.50n {vdd} 113.52n 0)
Vg1 s1 0 PWL(0.00n 0 16.90n 0 16.92n {vdd} 26.10n {vdd} 26.12n 0 35.30n 0 35.32n {vdd} 44.50n {vdd} 44.52n 0
+ 53.70n 0 53.72n {vdd} 62.90n {vdd} 62.92n 0 72.10n 0 72.12n {vdd} 81.30n {vdd} 81.32n 0 90.50n 0 90.52n
+ {vdd} 99.70n {vdd} 99.72n 0 108.90n 0 108.92n {vdd} 118.10n {vdd} 118.12n 0 127.30n 0 127.32n {vdd} 129.60n
+ {vdd} 129.62n 0 138.80n 0 138.82n {vdd})
Vg0 s0 0 PWL(0.00n {vdd} 10.00n {vdd} 10.02n 0 14.60n 0 14.62n {vdd} 19.20n {vdd} 19.22n 0 23.80n 0 23.82n
+ {vdd} 28.40n {vdd} 28.42n 0 33.00n 0 33.02n {vdd} 37.60n {vdd} 37.62n 0 42.20n 0 42.22n {vdd} 46.80n {vdd}
+ 46.82n 0 51.40n 0 51.42n {vdd} 56.00n {vdd} 56.02n 0 60.60n 0 60.62n {vdd} 65.20n {vdd} 65.22n 0 69.80n 0
+ 69.82n {vdd} 74.40n {vdd} 74.42n 0 79.00n 0 79.02n {vdd} 83.60n {vdd} 83.62n 0 88.20n 0 88.22n {vdd} 92.80n
+ {vdd} 92.82n 0 97.40n 0 97.42n {vdd} 102.00n {vdd} 102.02n 0 106.60n 0 106.62n {vdd} 111.20n {vdd} 111.22n
+ 0 115.80n 0 115.82n {vdd} 120.40n {vdd} 120.42n 0 125.00n 0 125.02n {vdd} 131.90n {vdd} 131.92n 0 136.50n 0
+ 136.52n {vdd})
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
* (0 and 0; 20 ps had given the figures of 10 ps for 38 % less CPU), for 25 to 40 % less CPU again
tran 10p 142n 0 40p
let nt = length(time)
let nm = nt - 1
let nm2 = nt - 2
* clk125: count its rises, then check each interval
let win = time[1,$&nm] gt 6e-9
let h = v(clk125) gt 0.9
let dh = h[1,$&nm] - h[0,$&nm2]
* counts rounded: length x mean can come out as 17.000000000000004 and run the loop one rise too far
let nr = floor(length(dh)*mean((dh gt 0)*win) + 0.5)
let clk125_edge_errors = 0
let n = 1
meas tran tp when v(clk125)=0.9 rise=1 td=6n > /dev/null
* a clock that stops early or starts late counts too: no gap over 8.25 ns at either end of the window
if tp - 6e-9 > 8.25e-9
  let clk125_edge_errors = clk125_edge_errors + 1
end
while n < nr
  let n = n + 1
  meas tran tc when v(clk125)=0.9 rise=$&n td=6n > /dev/null
  if abs(tc - tp - 8e-9) > 0.25e-9
    let clk125_edge_errors = clk125_edge_errors + 1
  end
  let tp = tc
end
if 142e-9 - tp > 8.25e-9
  let clk125_edge_errors = clk125_edge_errors + 1
end
* ck: every high and low time from the first rise after 6 ns
let c = v(ck) gt 0.9
let dc = c[1,$&nm] - c[0,$&nm2]
let ncr = floor(length(dc)*mean((dc gt 0)*win) + 0.5)
let ck_runt_pulses = 0
let n = 1
while n < ncr
  meas tran tr when v(ck)=0.9 rise=$&n td=6n > /dev/null
  meas tran tf when v(ck)=0.9 fall=1 td=$&tr > /dev/null
  let m = n + 1
  meas tran tr2 when v(ck)=0.9 rise=$&m td=6n > /dev/null
  if tf - tr < 350e-12
    let ck_runt_pulses = ck_runt_pulses + 1
  end
  if tr2 - tf < 350e-12
    let ck_runt_pulses = ck_runt_pulses + 1
  end
  let n = n + 1
end
echo "counted after 6 ns: $&nr clk125 rises, $&ncr ck rises"
echo "clk125_edge_errors = $&clk125_edge_errors"
echo "ck_runt_pulses = $&ck_runt_pulses"
* the run's own CPU time: ngspice's /proc entry, read by a one-line Python (the parent of the shell, or its parent)
shell python3 -c "import os;p=os.getppid();p=p if open('/proc/%d/comm'%p).read().startswith('ngspice') else int(open('/proc/%d/stat'%p).read().split()[3]);s=open('/proc/%d/stat'%p).read().split();print('info: cpu %.0f s (ngspice)'%((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
