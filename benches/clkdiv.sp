clkdiv: divider edge errors over 64 ns after reset, clk125-with-clk250 relation, state kept across 20 ns clock stops (low, then high)
* ck: a 1 GHz pulse with 20 ps edges through two kit NAND2 gates that stop it low (ena = 0, 69.75-89.75 ns) and high
* (enb = 0, 102.25-122.25 ns), then a copy of clkbuf's ck driver (W 3.4 / 1.25, W 11 / 3.7) into the rest of clkbuf's
* ck load (2 slicers 46 fF, 2 demuxes 8 fF, wire 50 fF): the divider sees ck's real edges and source resistance.
* Loads: clk250 two demux inputs + logic (30 fF), clk125 logic (20 fF); the block adds its own cw_ wire loads.

Vbench vb 0 {vdd}
Vdut vdut 0 {vdd}
Vhalf half 0 {vdd/2}

Vp p 0 pulse(0 {vdd} 0 20p 20p 480p 1n)
Vena ena 0 pwl(0 {vdd} 69.74n {vdd} 69.76n 0 89.74n 0 89.76n {vdd})
Venb enb 0 pwl(0 {vdd} 102.24n {vdd} 102.26n 0 122.24n 0 122.26n {vdd})
Vrstb rstb 0 pwl(0 0 2.5n 0 2.52n {vdd})

* gated clock, kit devices: pg = NAND(p, ena); ck = NAND(pg, enb) = p while both enables are high
XMg1p1 pg p vb vb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg1p2 pg ena vb vb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg1n1 pg p g1x 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg1n2 g1x ena 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg2p1 ckg pg vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg2p2 ckg enb vb vb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg2n1 ckg pg g2x 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg2n2 g2x enb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clkbuf's ck driver, as in spice/clkbuf.spice (two inverters keep the polarity)
XMckp1 ckd ckg vb vb sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMckn1 ckd ckg 0 0 sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMckp2 ck ckd vb vb sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMckn2 ck ckd 0 0 sky130_fd_pr__nfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98
Cck ck 0 104f

Xdut ck rstb clk500 clk250 clk125 vdut 0 clkdiv
Cl250 clk250 0 30f
Cl125 clk125 0 20f

.control
save v(ck) v(clk500) v(clk250) v(clk125) v(half) i(vdut)
tran 2p 136n 0 10p
linearize
let dt = 2e-12
let vh = v(half)[0]
let b0 = v(clk500) gt vh
let b1 = v(clk250) gt vh
let b2 = v(clk125) gt vh
let cka = v(ck) gt vh
let c250 = v(clk250) gt vh
let c125 = v(clk125) gt vh

* supply current of the block with the clock running, 10 to 66 ns
let iwin = i(vdut)[floor(10e-9/dt),floor(66e-9/dt)]
let idd = -mean(iwin)

* state held by the reset, sampled just before rstb rises
let i = floor(2.4e-9/dt)
let s0 = b0[i]
let s1 = b1[i]
let s2 = b2[i]
let diverr = s0 + s1 + s2
let keperr = 0
let nact = 0
let skewmax = 0
let dlymax = 0
let nrise = 0

* one sample per nominal ck rise tn = k ns, taken at tn + 0.95 ns (the outputs must settle within the cycle);
* nact counts the rises that happened
let k = 3
while k lt 135
  let tn = k*1e-9
  let stopped = ((tn gt 69.75e-9) & (tn lt 89.75e-9)) | ((tn gt 102.25e-9) & (tn lt 122.25e-9))
  let e0p = nact % 2
  let e1p = floor(nact/2) % 2
  let e2p = floor((nact + 2)/4) % 2
  if stopped eq 0
    let nact = nact + 1
  end
  let e0 = nact % 2
  let e1 = floor(nact/2) % 2
  let e2 = floor((nact + 2)/4) % 2
  let i = floor((tn + 0.95e-9)/dt)
  let p0 = s0
  let p1 = s1
  let p2 = s2
  let s0 = b0[i]
  let s1 = b1[i]
  let s2 = b2[i]
  if nact le 64
*   edges: an observed toggle where the counter has none, or none where it has one
    let diverr = diverr + abs(abs(s0 - p0) - abs(e0 - e0p)) + abs(abs(s1 - p1) - abs(e1 - e1p)) + abs(abs(s2 - p2) - abs(e2 - e2p))
*   every clk125 rise must come with a clk250 rise, within 50 ps
    if (s2 eq 1) & (p2 eq 0)
      if (s1 eq 1) & (p1 eq 0)
        let ia = floor(tn/dt)
        let ib = floor((tn + 0.95e-9)/dt)
        let w = c250[ia,ib]
        let t250 = tn + (length(w) - mean(w)*length(w))*dt
        let w = c125[ia,ib]
        let t125 = tn + (length(w) - mean(w)*length(w))*dt
        let w = cka[floor((tn - 0.25e-9)/dt),floor((tn + 0.25e-9)/dt)]
        let tck = tn - 0.25e-9 + (length(w) - mean(w)*length(w))*dt
        let skew = abs(t125 - t250)
        let dly = t250 - tck
        let nrise = nrise + 1
        if skew gt skewmax
          let skewmax = skew
        end
        if dly gt dlymax
          let dlymax = dly
        end
        if skew gt 50e-12
          let diverr = diverr + 1
        end
      else
        let diverr = diverr + 1
      end
    end
  end
* levels after the first stop begins: the count must go on from where it stopped
  if tn gt 69e-9
    let keperr = keperr + abs(s0 - e0) + abs(s1 - e1) + abs(s2 - e2)
  end
  let k = k + 1
end

let kept = keperr eq 0
let skew_ps = skewmax*1e12
let dly_ps = dlymax*1e12
let idd_ua = idd*1e6
echo "clk125 rises checked: $&nrise, active ck rises: $&nact, level errors after the stops: $&keperr"
echo "div_errors = $&diverr"
echo "state_kept = $&kept"
echo "idd_ua = $&idd_ua"
if nrise gt 0
  echo "skew_125_250_ps = $&skew_ps"
  echo "ck_to_clk250_ps = $&dly_ps"
end
* the run's own CPU time: ngspice's /proc entry, read by a one-line Python (the parent of the shell, or its parent)
shell python3 -c "import os;p=os.getppid();p=p if open('/proc/%d/comm'%p).read().startswith('ngspice') else int(open('/proc/%d/stat'%p).read().split()[3]);s=open('/proc/%d/stat'%p).read().split();print('info: cpu %.0f s (ngspice)'%((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
