pi phase table: delay of ck at the slicer clock pins against ckip, all 64 codes (Gray at the port)
* pi + clkbuf with the slicer/demux/clkdiv ck pin loads; nbias from a diode unit fed by 20 uA (rx_bias later).
* Code k is held for 3.5 ns from t = 2.1 ns + k x 3.5 ns (Gray bits as pulse trains). The pi retimes its code on a 2 ns
* clock (two ranks), so a code reaches the cells 2.1 to 4.2 ns after it changes: the first ck rise after 4.5 ns is
* measured, before the next code (changed at 3.5 ns) can reach the cells (>= 5.6 ns).
* Writes pi_table.txt (code, phase_deg) to the run folder. Figures: min_step_deg, max_step_deg, inl_deg, i_pi_ma.
.include channel/clock_source.spice
.options klu
.param tc=3.5n t0=2.1n vcm=1.2
Vdd vdd 0 {vdd}
Vddpi vddpi 0 {vdd}
Iref vdd nbias 20u
XMref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsrc ckip ckin ckqp ckqn clock_source vcm={vcm} va=0.15
Xpi ckip ckin ckqp ckqn g5 g4 g3 g2 g1 g0 vdd nbias pio pin vddpi 0 pi
Xcb pio pin vdd ck ckb vdd 0 clkbuf
Cpin_ck ck 0 55f
Cpin_ckb ckb 0 20f
* Gray bit i of a counting code is high for k in [2^i, 3 x 2^i) mod 2^(i+2)
Vg0 g0 0 PULSE(0 {vdd} {t0+1*tc}  20p 20p {2*tc-20p}  {4*tc})
Vg1 g1 0 PULSE(0 {vdd} {t0+2*tc}  20p 20p {4*tc-20p}  {8*tc})
Vg2 g2 0 PULSE(0 {vdd} {t0+4*tc}  20p 20p {8*tc-20p}  {16*tc})
Vg3 g3 0 PULSE(0 {vdd} {t0+8*tc}  20p 20p {16*tc-20p} {32*tc})
Vg4 g4 0 PULSE(0 {vdd} {t0+16*tc} 20p 20p {32*tc-20p} {64*tc})
Vg5 g5 0 PULSE(0 {vdd} {t0+32*tc} 20p 20p {64*tc-20p} {128*tc})
.control
tran 10p 230.1n
let vcm = 1.2
let ph = vector(64)*0
echo "code phase_deg" > pi_table.txt
let k = 0
while k < 64
  let tw = 2.1e-9 + k*3.5e-9 + 4.5e-9
  meas tran ti when v(ckip)=$&vcm rise=1 td=$&tw > /dev/null
  meas tran tk when v(ck)=0.9 rise=1 td=$&tw > /dev/null
  let d = (tk - ti)*360e9
  let ph[k] = d - 360*floor(d/360)
  let p = ph[k]
  echo "$&k $&p" >> pi_table.txt
  let k = k + 1
end
meas tran ipi avg i(vddpi) from=6.6n to=230.1n > /dev/null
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
echo "min_step_deg = $&min_step_deg"
echo "max_step_deg = $&max_step_deg"
echo "inl_deg = $&inl_deg"
echo "i_pi_ma = $&i_pi_ma"
.endc
.end
