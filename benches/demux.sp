demux: bit errors of one demux over 20 words of PRBS7 after word alignment, and q setup / hold to clk250's rising edge
* de / do: PRBS7 (x^7 + x^6 + 1, seed 1111111, new bit = r6 xor r5, 192 bits) as PWL sources, bit 2k on de from k ns + 150 ps,
* bit 2k+1 on do from k ns + 650 ps, each through a copy of the slicer's output stage (W 1 inverter, then the q driver
* W 3 / 1.5 with the slicer's 3 fF of wire), so the demux sees the edges and source resistance of a slicer.
* ck: a 1 GHz pulse with 40 ps edges through a copy of clkbuf's ck driver (pre-driver W 3.4 / 1.25, driver W 11 / 3.7) into
* the rest of clkbuf's ck load (2 slicers 46 fF, the other demux 4 fF, wire 50 fF); the pulse crosses mid-rail 80 ps
* before k ns, so ck does at the demux about 40 ps after k ns (the info line prints where, with de's lag behind it).
* clk250 from a clkdiv instance on the same ck (reset low for 2.5 ns), loaded by the logic (20 fF) and the other demux (5 fF);
* q loads 5 fF.

Vdmx vdmx 0 {vdd}
Vdiv vdiv 0 {vdd}
Vhalf half 0 {vdd/2}
Vbench vb 0 {vdd}
Vck cki 0 pulse(0 {vdd} -100p 40p 40p 460p 1n)
* clkbuf's ck driver, as in spice/clkbuf.spice (two inverters keep the polarity)
XMckp1 ckd cki vb vb sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMckn1 ckd cki 0 0 sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMckp2 ck ckd vb vb sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMckn2 ck ckd 0 0 sky130_fd_pr__nfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98
Cck ck 0 100f
Vrstb rstb 0 pwl(0 0 2.5n 0 2.52n {vdd})
Vde dei 0 pwl(0 0 3.14n 0 3.16n {vdd} 4.14n {vdd} 4.16n 0 6.14n 0 6.16n {vdd} 7.14n {vdd} 7.16n 0 9.14n 0 9.16n {vdd}
+ 11.14n {vdd} 11.16n 0 12.14n 0 12.16n {vdd} 14.14n {vdd} 14.16n 0 15.14n 0 15.16n {vdd} 16.14n {vdd}
+ 16.16n 0 17.14n 0 17.16n {vdd} 19.14n {vdd} 19.16n 0 20.14n 0 20.16n {vdd} 24.14n {vdd} 24.16n 0 25.14n 0
+ 25.16n {vdd} 27.14n {vdd} 27.16n 0 30.14n 0 30.16n {vdd} 32.14n {vdd} 32.16n 0 33.14n 0 33.16n {vdd}
+ 34.14n {vdd} 34.16n 0 36.14n 0 36.16n {vdd} 37.14n {vdd} 37.16n 0 38.14n 0 38.16n {vdd} 41.14n {vdd}
+ 41.16n 0 42.14n 0 42.16n {vdd} 45.14n {vdd} 45.16n 0 47.14n 0 47.16n {vdd} 49.14n {vdd} 49.16n 0 51.14n 0
+ 51.16n {vdd} 52.14n {vdd} 52.16n 0 53.14n 0 53.16n {vdd} 54.14n {vdd} 54.16n 0 55.14n 0 55.16n {vdd}
+ 56.14n {vdd} 56.16n 0 57.14n 0 57.16n {vdd} 64.14n {vdd} 64.16n 0 70.14n 0 70.16n {vdd} 71.14n {vdd}
+ 71.16n 0 76.14n 0 76.16n {vdd} 78.14n {vdd} 78.16n 0 82.14n 0 82.16n {vdd} 83.14n {vdd} 83.16n 0 84.14n 0
+ 84.16n {vdd} 85.14n {vdd} 85.16n 0 88.14n 0 88.16n {vdd} 92.14n {vdd} 92.16n 0 94.14n 0 94.16n {vdd}
+ 95.14n {vdd} 95.16n 0
+ )
Vdo doi 0 pwl(0 0 6.64n 0 6.66n {vdd} 7.64n {vdd} 7.66n 0 12.64n 0 12.66n {vdd} 14.64n {vdd} 14.66n 0 18.64n 0
+ 18.66n {vdd} 19.64n {vdd} 19.66n 0 20.64n 0 20.66n {vdd} 21.64n {vdd} 21.66n 0 24.64n 0 24.66n {vdd}
+ 28.64n {vdd} 28.66n 0 30.64n 0 30.66n {vdd} 31.64n {vdd} 31.66n 0 34.64n 0 34.66n {vdd} 35.64n {vdd}
+ 35.66n 0 36.64n 0 36.66n {vdd} 38.64n {vdd} 38.66n 0 40.64n 0 40.66n {vdd} 43.64n {vdd} 43.66n 0 44.64n 0
+ 44.66n {vdd} 45.64n {vdd} 45.66n 0 46.64n 0 46.66n {vdd} 47.64n {vdd} 47.66n 0 49.64n 0 49.66n {vdd}
+ 54.64n {vdd} 54.66n 0 55.64n 0 55.66n {vdd} 56.64n {vdd} 56.66n 0 60.64n 0 60.66n {vdd} 63.64n {vdd}
+ 63.66n 0 66.64n 0 66.66n {vdd} 67.64n {vdd} 67.66n 0 69.64n 0 69.66n {vdd} 70.64n {vdd} 70.66n 0 72.64n 0
+ 72.66n {vdd} 74.64n {vdd} 74.66n 0 75.64n 0 75.66n {vdd} 77.64n {vdd} 77.66n 0 78.64n 0 78.66n {vdd}
+ 79.64n {vdd} 79.66n 0 80.64n 0 80.66n {vdd} 82.64n {vdd} 82.66n 0 83.64n 0 83.66n {vdd} 87.64n {vdd}
+ 87.66n 0 88.64n 0 88.66n {vdd} 90.64n {vdd} 90.66n 0 93.64n 0 93.66n {vdd} 95.64n {vdd} 95.66n 0
+ )

* slicer output stages: the ideal bit through an inverter, then the slicer's q driver (the bit comes out inverted
* twice, so the PWL levels are the bits)
Xqde dei de vb 0 slicer_q
Xqdo doi do vb 0 slicer_q

Xdiv ck rstb clk500 clk250 clk125 vdiv 0 clkdiv
Cl250 clk250 0 25f
Cl125 clk125 0 20f
Xdut de do ck clk250 q7 q6 q5 q4 q3 q2 q1 q0 vdmx 0 demux
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
Cq5 q5 0 5f
Cq6 q6 0 5f
Cq7 q7 0 5f

.subckt slicer_q a y vdd vss
XMp1 an a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 an a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2 y an vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn2 y an vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_y y vss 3f
.ends slicer_q

.control
save v(ck) v(de) v(clk250) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(half) i(vdmx)
* a 20 ps step limit: demux_errors, q_setup_ps and q_hold_ps the same at tt, slow and fast as at 10 ps, 29 % less CPU;
* stopped just past 92 ns, the end of the supply window (the last word is read near 89 ns)
tran 2p 92.2n 0 20p
* where the drivers put ck and de at the demux: ck's rise after 20 ns, de's first change after it
meas tran tckr when v(ck)=0.9 rise=1 td=20n > /dev/null
meas tran tdex when v(de)=0.9 cross=1 td=20n > /dev/null
let ck_lag_ps = (tckr - 20e-9)*1e12
let de_lag_ps = (tdex - tckr)*1e12
echo "info: ck crosses mid-rail $&ck_lag_ps ps after 20 ns at the demux; de changes $&de_lag_ps ps after that ck rise"
linearize
let dt = 2e-12
let vh = v(half)[0]
let c250 = v(clk250) gt vh
let qd0 = v(q0) gt vh
let qd1 = v(q1) gt vh
let qd2 = v(q2) gt vh
let qd3 = v(q3) gt vh
let qd4 = v(q4) gt vh
let qd5 = v(q5) gt vh
let qd6 = v(q6) gt vh
let qd7 = v(q7) gt vh

* supply current of the demux alone, 12 to 92 ns
let iwin = i(vdmx)[floor(12e-9/dt),floor(92e-9/dt)]
let idd_ua = -mean(iwin)*1e6

* the expected stream: PRBS7 as in the PWL above
let nb = 192
let bits = vector(nb)
let r = vector(7)*0 + 1
let n = 0
while n lt nb
  let b = (r[6] + r[5]) % 2
  let i = 6
  while i gt 0
    let r[i] = r[i-1]
    let i = i - 1
  end
  let r[0] = b
  let bits[n] = b
  let n = n + 1
end

* words: sampled at each clk250 rise, the first after 12 ns, then one every 4 ns (each found in a 2 ns window)
let nw = 20
let st = vector(8*nw)
let trv = vector(nw)
let tsu = 1
let tho = 1
let clkok = 1
let tnom = 12e-9
let j = 0
while j lt nw
  let ia = floor(tnom/dt)
  let ib = ia + floor(2e-9/dt)
  if j eq 0
    let ib = ia + floor(3.9e-9/dt)
  end
  let w = c250[ia,ib]
  let L = length(w)
  let rise = (w[1,L-1] - w[0,L-2]) gt 0.5
  let ix = vector(L-1)
  let nr = mean(rise)*(L-1)
  if nr ne 1
    let clkok = 0
  end
  let ir = ia + 1 + vecmax(rise*ix)
  let trv[j] = ir*dt
  foreach bb 0 1 2 3 4 5 6 7
    let qq = qd$bb
    let st[8*j + $bb] = qq[ir]
    if j gt 0
*     q changes between the previous rise and this one: the last sets the setup, the first the hold
      let ip = floor(trv[j-1]/dt)
      let w = qq[ip,ir]
      let L = length(w)
      let ch = abs(w[1,L-1] - w[0,L-2])
      if mean(ch) gt 0
        let ix = vector(L-1)
        let ilast = vecmax(ch*ix)
        let ifirst = vecmin(ch*ix + (1 - ch)*L)
        let su = (L - 1 - ilast)*dt
        let ho = (ifirst + 1)*dt
        if su lt tsu
          let tsu = su
        end
        if ho lt tho
          let tho = ho
        end
      end
    end
  end
  let tnom = ir*dt + 3e-9
  let j = j + 1
end

* word alignment: the bit offset with the fewest mismatches, even offsets only, since q0 must be an even (de) sample
let m = 8*nw
let best = m
let bestoff = -1
let o = 0
while o le nb - m
  let e = mean(abs(st - bits[o,o+m-1]))*m
  if e lt best
    let best = e
    let bestoff = o
  end
  let o = o + 2
end

let t0_ns = trv[0]*1e9
let su_ps = tsu*1e12
let ho_ps = tho*1e12
echo "words: $&nw from $&t0_ns ns, bit offset $&bestoff, clk250 found in every window: $&clkok"
if clkok eq 1
  echo "demux_errors = $&best"
  echo "q_setup_ps = $&su_ps"
  echo "q_hold_ps = $&ho_ps"
  echo "idd_ua = $&idd_ua"
else
  echo "clk250 not found once per 4 ns: the demux check could not run"
end
* the run's own CPU time: ngspice's /proc entry, read by a one-line Python (the parent of the shell, or its parent)
shell python3 -c "import os;p=os.getppid();p=p if open('/proc/%d/comm'%p).read().startswith('ngspice') else int(open('/proc/%d/stat'%p).read().split()[3]);s=open('/proc/%d/stat'%p).read().split();print('info: cpu %.0f s (ngspice)'%((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
