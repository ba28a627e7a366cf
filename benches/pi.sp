pi phase table: delay of ck at the slicer clock pins against ckip, all 64 codes (Gray at the port)
* pi + clkbuf with the slicer/demux/clkdiv ck pin loads; nbias from a diode unit fed by 20 uA (rx_bias later).
* The pi retimes its code on its own 2 ns clock ck2 (rank 1 samples the Gray code on a ck2 rise, rank 2 loads the cells
* on the next), so the bench steps its code in step with ck2: a first short run finds a ck2 rise, and code k then
* changes at t0 + k x tc, 1 ns before a ck2 rise (tc = 2 ns + 15.625 ps follows ck2 as the phase grows one code a
* step), k = 1 .. 64 (code 0 again at k = 64: every code is read one step after the one below it, code 0 too).
* Code 0 is held for 15 ns first: clkbuf's AC-coupled inputs settle from the operating point with a 2.2 ns time
* constant (a scratch run at slow, this pi + clkbuf with codes 0 to 3 held 10 ns each: code 0 read 12 deg late at
* 5.7 ns, within 0.1 deg after 13 ns).
* Each code reaches the cells about 3 ns after it changes and holds them for one tc; its phase is read at the
* first ck rise at least 1 ns after the cell that the step moves has switched (that cell's leg-select node, read in
* the same run), and the bench checks that the next code has not reached the cells by then. A code step also leaves
* about a tenth of itself to settle through that coupling (same scratch run), so each phase is read at the same
* delay after its own step, with a like part of it still to come (a 0.5 ns delay straddled a ck rise at slow: reads
* 0.53 or 1.46 ns after the switch, steps 1.3 to 8.3 deg at the quadrant boundaries).
* Gray bits come from PULSE trains through a logic cell's output stage (two inverters, the last W 0.65 / 1.0 as a
* sky130hd flop's). Saves only the nodes that it reads; tran max step 20 ps.
* Writes pi_table.txt (code, phase_deg; code 0 last) to the run folder. Figures: min_step_deg, max_step_deg, inl_deg, i_pi_ma.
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
* code k mod 64 from t0 + k x tc
Vg0 s0 0 PULSE(0 {vdd} {t0+1*tc}  20p 20p {2*tc-20p}  {4*tc})
Vg1 s1 0 PULSE(0 {vdd} {t0+2*tc}  20p 20p {4*tc-20p}  {8*tc})
Vg2 s2 0 PULSE(0 {vdd} {t0+4*tc}  20p 20p {8*tc-20p}  {16*tc})
Vg3 s3 0 PULSE(0 {vdd} {t0+8*tc}  20p 20p {16*tc-20p} {32*tc})
Vg4 s4 0 PULSE(0 {vdd} {t0+16*tc} 20p 20p {32*tc-20p} {64*tc})
Vg5 s5 0 PULSE(0 {vdd} {t0+32*tc} 20p 20p {32*tc-20p} {64*tc})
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
save v(ckip) v(ck) v(xpi.c2p) i(vddpi) v(xpi.xc0.go) v(xpi.xc1.go) v(xpi.xc2.go) v(xpi.xc3.go) v(xpi.xc4.go)
+ v(xpi.xc5.go) v(xpi.xc6.go) v(xpi.xc7.go) v(xpi.xc8.go) v(xpi.xc9.go) v(xpi.xc10.go) v(xpi.xc11.go)
+ v(xpi.xc12.go) v(xpi.xc13.go) v(xpi.xc14.go) v(xpi.xc15.go)
* pass 1, code 0 held: a ck2 rise after 3 ns; code 1 then comes 1 ns before a ck2 rise, at 15 ns or later
tran 10p 6n
meas tran ts2 when v(xpi.c2p)=0.9 rise=1 td=3n > /dev/null
* what outlives this run lives in the const plot
set ts2s = "$&ts2"
setplot const
let tcv = 2.015625e-9
let t1 = $ts2s - 1e-9
while t1 < 15e-9
  let t1 = t1 + 2e-9
end
let t0v = t1 - tcv
let tend = t0v + 64*tcv + 5.6e-9
alterparam t0 = $&t0v
reset
* pass 2: the sweep
* a 20 ps step limit: against 10 ps, every code's phase moved by the same 0.5 to 0.6 deg within 0.07 deg at tt
* and slow and 0.46 deg (1.3 ps) at fast; min step 1.94 / 1.34 / 2.56 deg against 1.91 / 1.27 / 2.27, INL within
* 0.11 deg; 35 % less CPU
tran 10p $&tend 0 20p
let vcm = 1.2
let ph = vector(64)*0
let lat = vector(64)*0
let rd = vector(64)*0
let late = 0
let tprev = 0
echo "code phase_deg" > pi_table.txt
* (code 0's line comes last: it is read after the step 63 -> 0)
* step k = 16 q + j + 1 (to code k mod 64) moves cell j; read 1 ns after that cell's leg select (go) has switched
let k = 1
let q = 0
while q < 4
  foreach nd xpi.xc0.go xpi.xc1.go xpi.xc2.go xpi.xc3.go xpi.xc4.go xpi.xc5.go xpi.xc6.go xpi.xc7.go xpi.xc8.go xpi.xc9.go xpi.xc10.go xpi.xc11.go xpi.xc12.go xpi.xc13.go xpi.xc14.go xpi.xc15.go
    if k < 65
      let tch = t0v + k*tcv
      meas tran tsw when v($nd)=0.9 cross=1 td=$&tch > /dev/null
      if tsw < tprev
        let late = late + 1
      end
      let tw = tsw + 1e-9
      meas tran ti when v(ckip)=$&vcm rise=1 td=$&tw > /dev/null
      meas tran tk when v(ck)=0.9 rise=1 td=$&tw > /dev/null
      let tprev = tk
      let d = (tk - ti)*360e9
      let kc = k - 64*floor(k/64)
      let ph[kc] = d - 360*floor(d/360)
      let rd[kc] = tk - tsw
      let lat[kc] = tsw - tch
      let p = ph[kc]
      echo "$&kc $&p" >> pi_table.txt
    end
    let k = k + 1
  end
  let q = q + 1
end
meas tran ipi avg i(vddpi) from=$&t1 to=$&tend > /dev/null
* steps k -> k+1 and 63 -> 0, wrapped into (-180, 180]
let st = vector(64)*0
let u = vector(64)*0
let u[0] = ph[0]
let k = 0
while k < 64
  let kn = k + 1 - 64*floor((k + 1)/64)
  let s = ph[kn] - ph[k]
  let st[k] = s - 360*floor((s + 180)/360)
  if k < 63
    let u[kn] = u[k] + st[k]
  end
  let k = k + 1
end
let e = u - 5.625*vector(64)
let e = e - mean(e)
let min_step_deg = vecmin(st)
let max_step_deg = vecmax(st)
let inl_deg = vecmax(abs(e))
let i_pi_ma = -ipi*1e3
let latmin = vecmin(lat)*1e9
let latmax = vecmax(lat)*1e9
let rdmin = vecmin(rd)*1e9
let rdmax = vecmax(rd)*1e9
echo "info: codes reach the cells $&latmin to $&latmax ns after they change, read $&rdmin to $&rdmax ns after; $&late read after the next code arrived"
if late > 0
  echo "pi bench: a phase was read after the next code had reached the cells; no figures"
else
echo "min_step_deg = $&min_step_deg"
echo "max_step_deg = $&max_step_deg"
echo "inl_deg = $&inl_deg"
echo "i_pi_ma = $&i_pi_ma"
end
* the run's own CPU time: ngspice's /proc entry, read by a one-line Python (the parent of the shell, or its parent)
shell python3 -c "import os;p=os.getppid();p=p if open('/proc/%d/comm'%p).read().startswith('ngspice') else int(open('/proc/%d/stat'%p).read().split()[3]);s=open('/proc/%d/stat'%p).read().split();print('info: cpu %.0f s (ngspice)'%((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
