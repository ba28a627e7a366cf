pi_arrival: ck runt pulses and missing or extra clk125 edges while the pi's Gray code steps from clk125 flops, its arrival swept over 1 ns (second review, case R2-1)
* pi + clkbuf + clkdiv in a closed loop as the lane has them (clk125 from clkdiv on the pi's ck through clkbuf), on the
* bench's 1 GHz I/Q (50 ohm a phase); nbias from a diode unit fed 20 uA; ck/ckb and divider loads as in dr5.sp.
* The Gray code comes from six flops, one a bit, in a sky130hd dfxtp_1's topology and sizes (idle_wake.sp's ck_run
* flop), each into 10 fF of wire to its pin; their D is the next code (a PWL, moved mid-word). They are clocked once a
* word, by a clk125 rise moved and delayed by the bench, so each step leaves its flop a clk-to-q after that edge, as
* the logic's flops send it, and reaches the pi at an arrival the bench chooses.
* Codes: 45 from t = 0 (the flops' slave nodes by .ic), then one step a word at clk125 rises 1 to 23: up through
* 47|48 (step 3, g4), 55|56 (step 11, g3) and the wrap 63|0 (step 19, g5) to 4.
* Arrivals: the pi samples its code on ck2's rise (rank 1, 2 ns period); an arrival against ck repeats every 1 ns. The
* phase of ck2 against clk125 is set at start-up (in the lane by the pi's power-up state; in this deck a clk125 rise
* comes 1.84 / 2.80 / 1.90 ns before a sampling edge at tt / slow / fast), so the bench takes each word's clk125 rise
* onto ck2's phase: the flops' clock is the first fall of ck2 (xpi.c2p, read only) in clk125's high time, delayed so
* that the bit reaches the pin at tap i's arrival, -500 + i x 1000/22 ps from the next rise of ck2, tap i = 0 .. 22.
* The 23 arrivals, 45.5 ps apart over 1 ns centred on ck2's sampling edge, cover every phase against ck and the half
* of ck2's period around its sampling edge (a change while ck2 is high waits in rank 1's master like one at ck2's
* fall). (21 arrivals 50 ps apart, the first design, measured gaps up to 54 / 84 / 78 ps at tt / slow / fast: 20 gaps
* of 50 ps leave no margin.)
* Taps of steps 1 to 23: 14 7 11 21 6 2 5 16 9 12 1 18 19 8 15 3 13 0 10 20 22 17 4, each tap once: the two steps
* whose bit reaches every cell's decode and the shared leg lines next to ck2's sampling edge (g4 at 47|48 on it, tap
* 11; g5 at the wrap 45 ps before it, tap 10); the steps whose bit rises (4 5 7 8 12 13 16 20 21 23) 227 ps or more
* from the edge, where their clk-to-q does not move with the arrival, but not before tap 3 (364 ps before it), as their
* clock comes 0.07 ns after lq there at slow. One arrival a word, as the logic sends one code a word: 23 words, 193 ns.
* Delays: the flop's clk-to-q into the pin depends on the corner, on Q rising or falling, and on rank 1's master being
* open (ck2 low: the pin also drives the master's node) or closed, so the run calibrates itself. Pass 1 (cal = 1, 5 ns)
* measures at the run's corner, on the deck's own flops into the pi's pins, one bit falling and one rising 0.45 to
* 0.75 ns after a ck2 fall (g0, g2: master open) and 0.35 to 0.65 ns after the next ck2 rise (g3, g1: closed), the delay
* chain's latency from ck2's fall, and ck2's low time (1 ns + ck2's rise delay - its fall delay after its toggle's
* clock xpi.rckd, as ck2's first cycles are irregular at slow). Pass 2 (cal = 0) delays step k's clock by arrival + low
* time - latency - clk-to-q, the clk-to-q going from the open to the closed value as the arrival crosses the sampling
* edge (from 110 ps before to 250 ps after it, Q falling; 150 before to 260 after, Q rising: the shape scratch runs of
* pass 1 with the clock swept gave at tt, slow and fast). Pass 1 read open / closed clk-to-q 290.0 / 282.9 ps (Q
* falling) and 365.5 / 346.0 ps (rising) at tt, 398.1 / 390.5 and 508.5 / 485.4 at slow, 221.6 / 217.7 and 277.7 /
* 260.8 at fast; the arrivals then came within -1.9 to +1.4 ps of their aim at tt, +3.9 to +6.4 at slow (all late
* alike: pass 1 reads ck2's low time at start-up) and -4.5 to +1.4 at fast (runs of this deck).
* Timings (runs of this deck at tt, slow, fast): rstb low to 6.0 ns, inside a ck low time at every corner (244, 89
* and 359 ps after a ck fall); clk125 first rises at 7.65 ns (slow 7.94, fast 7.45), then every 8 ns plus the code
* step's 15.6 ps; the 24th at 192.2 ns at slow, and the run ends at 193 ns. lq rises 0.89 ns after a clk125 rise at tt
* (slow 1.84, fast 0.95); the flops' clock 0.04 to 1.19 ns later, and the bit reaches the pin 0.22 to 0.51 ns after
* that (fast Q falling to slow Q rising): by 3.31 ns after the clk125 rise, before clk125 falls, and 2 ns or more before
* D moves.
* Figures:
* - arrival_clk125_edge_errors: pairs of successive clk125 rises after rstb's release with other than 8 ck rises
*   between them or not 8 ns +- 0.25 ns apart, plus a first rise more than 8.25 ns after the release or a last one
*   more than 8.25 ns before the end.
* - arrival_ck_runt_pulses: ck high or low times under 350 ps, from the first ck rise after rstb's release.
* - information: arrival_span_ps and arrival_step_ps, the span and largest gap of the 23 arrivals against ck2's
*   sampling edge as the run measured them (the moving bit at the pi's pin crossing 0.9 V against xpi.c2p's nearest
*   rise); arrival_edge_ps, the arrival nearest that edge.
* Info lines: pass 1's clk-to-q, latency and low time; rstb's release against ck; each step's bit and its arrival after
* clk125, against ck2's sampling edge (with the arrival aimed at and the clock's delay after lq) and after a ck rise;
* CPU seconds (both passes).
.include channel/clock_source.spice
* rshunt: 1 Tohm from every node to ground. Without it, variants of this deck stopped with "timestep too small" in the
* pi's logic 1.5 to 8 ns into a run at fast (scratch runs; one of them, run again with it, ran through).
.options klu rshunt=1e12
.param vcm=1.2
* cal = 1: pass 1 (the corner's own clk-to-q, below); dly1 .. dly23: each step's clock delay, set from pass 1
.param cal=1 thb=0.2 tha=0.15
.param dly1=0.5 dly2=0.5 dly3=0.5 dly4=0.5 dly5=0.5 dly6=0.5 dly7=0.5 dly8=0.5 dly9=0.5 dly10=0.5 dly11=0.5 dly12=0.5
.param dly13=0.5 dly14=0.5 dly15=0.5 dly16=0.5 dly17=0.5 dly18=0.5 dly19=0.5 dly20=0.5 dly21=0.5 dly22=0.5 dly23=0.5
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
Vrstb rstb 0 PWL(0 0 6.0n 0 6.02n {vdd})


* ---- the flops' clock: a clk125 rise moved onto ck2's phase and delayed, word by word (bench only: ideal elements)
* latch la sets while clk125 and ck2 (xpi.c2p, read only) are both high, and latch lq at ck2's fall once la is past 0.7
* (sla), driven by fc2, which follows ck2 down from 0.9 to 0.3 V; both clear while clk125 is low. A ramp runs from lq's
* rise at 1 V/ns (1 mA into 1 pF), and the flops' clock rises where it crosses a threshold th (V = ns of delay), moved
* while clk125 is low. In pass 1 a step (w, high from 0.5 ns) stands in for clk125, and th is thb. (Scratch runs of
* this deck at slow: lq set on a 0.05 V step of ck2 at 0.9 V, 50 ps to set, and from la's own rise put the clock 6.4 to
* 11.8 ps + th after ck2's fall, step to step, and a 4 to 14 mV start on the ramp when ck2 rose under a set la; set
* this way, 23.9 to 25.8 ps + th over the 23 steps at fast.)
Bs125 s125 0 V = (1 - {cal})*0.5*(1 + tanh((v(clk125) - 0.9)/0.05)) + {cal}*v(w)
Vw w 0 PWL(0 0 0.5n 0 0.52n 1)
Bsc2 sc2 0 V = 0.5*(1 + tanh((v(xpi.c2p) - 0.9)/0.05))
Bla 0 la I = 20m*(v(s125)*v(sc2)*(1 - v(la)) - (1 - v(s125))*v(la))
Cla la 0 1p                                                  $ 50 ps to set or clear
Bsla sla 0 V = 0.5*(1 + tanh((v(la) - 0.7)/0.05))
Bfc2 fc2 0 V = 0.5*(1 - tanh((v(xpi.c2p) - 0.6)/0.15))
Blq 0 lq I = 100m*(v(s125)*v(sla)*v(fc2)*(1 - v(lq)) - (1 - v(s125))*v(lq))
Clq lq 0 1p                                                  $ 10 ps: the ramp runs straight 40 ps after lq starts
Bramp 0 ramp I = 1m*v(lq) - 20m*v(ramp)*(1 - v(s125))
Cramp ramp 0 1p
Bthx thx 0 V = (1 - {cal})*v(th) + {cal}*{thb}
Bdck dck 0 V = {vdd}*0.5*(1 + tanh((v(ramp) - v(thx))/0.02))  $ about 80 ps edges, as a cell's
* threshold of step k, dly<k> (V = ns after lq's rise), set by the control block from pass 1; moved 6.5 ns after clk125
* rise k - 1, while the ramp is cleared
Vth th 0 PWL(0 {dly1} 14.15n {dly1} 14.17n {dly2} 22.17n {dly2} 22.19n {dly3} 30.18n {dly3} 30.20n {dly4} 38.20n
+ {dly4} 38.22n {dly5} 46.21n {dly5} 46.23n {dly6} 54.23n {dly6} 54.25n {dly7} 62.25n {dly7} 62.27n {dly8} 70.26n
+ {dly8} 70.28n {dly9} 78.28n {dly9} 78.30n {dly10} 86.29n {dly10} 86.31n {dly11} 94.31n {dly11} 94.33n {dly12}
+ 102.32n {dly12} 102.34n {dly13} 110.34n {dly13} 110.36n {dly14} 118.35n {dly14} 118.37n {dly15} 126.37n {dly15}
+ 126.39n {dly16} 134.39n {dly16} 134.41n {dly17} 142.40n {dly17} 142.42n {dly18} 150.42n {dly18} 150.44n {dly19}
+ 158.43n {dly19} 158.45n {dly20} 166.45n {dly20} 166.47n {dly21} 174.46n {dly21} 174.48n {dly22} 182.48n {dly22}
+ 182.50n {dly23})
* pass 1 only (cal = 1): latch lh sets at the first ck2 rise once lq is past 0.7 (not while ck2 falls as lq rises), and
* a second ramp from it clocks flops 1 and 3 tha ns later; before that, a pulse at 0.2 to 0.5 ns takes flop 1 to 0. Both
* clear as la and the ramp do (without it they had no DC path, and the operating point failed). In pass 2 dcka is dck.
Bslq slq 0 V = 0.5*(1 + tanh((v(lq) - 0.7)/0.05))
Blh 0 lh I = 100m*({cal}*v(slq)*v(sc2)*(1 - v(lh)) - (1 - v(s125))*v(lh))
Clh lh 0 1p
Brampa 0 rampa I = {cal}*1m*v(lh) - 20m*v(rampa)*(1 - v(s125))
Crampa rampa 0 1p
Ve1 e1 0 PWL(0 0 0.2n 0 0.28n 1 0.5n 1 0.58n 0)
Bdcka dcka 0 V = (1 - {cal})*v(dck) + {cal}*{vdd}*(v(e1) + 0.5*(1 + tanh((v(rampa) - {tha})/0.02)))
* D: the Gray code of step k's code, 45 + k (mod 64), from 5.5 ns after clk125 rise k - 1; in pass 1 (to 5 ns): D0 = 0
* and D2 = 1 (g0 falls, g2 rises on dck's rise), D1 = 0 then 1 from 1 ns and D3 = 1 then 0 from 1 ns (g1 falls on dcka's
* 0.2 ns pulse, then g1 rises and g3 falls on dcka's second rise), D4 = D5 = 1 (held)
Vd5 d5 0 PWL(0 {vdd} 149.42n {vdd} 149.44n 0)
Vd4 d4 0 PWL(0 {vdd} 21.17n {vdd} 21.19n 0)
Vd3 d3 0 PWL(0 {vdd} 1n {vdd} 1.02n {(1 - cal)*vdd} 85.29n {(1 - cal)*vdd} 85.31n 0)
Vd2 d2 0 PWL(0 {cal*vdd} 53.23n {cal*vdd} 53.25n {vdd} 117.35n {vdd} 117.37n 0 181.48n 0 181.50n {vdd})
Vd1 d1 0 PWL(0 0 1n 0 1.02n {cal*vdd} 37.20n {cal*vdd} 37.22n {vdd} 69.26n {vdd} 69.28n 0 101.32n 0 101.34n {vdd}
+ 133.39n {vdd} 133.41n 0 165.45n 0 165.47n {vdd})
Vd0 d0 0 PWL(0 {(1 - cal)*vdd} 13.15n {(1 - cal)*vdd} 13.17n 0 29.18n 0 29.20n {vdd} 45.21n {vdd} 45.23n 0 61.25n 0
+ 61.27n {vdd} 77.28n {vdd} 77.30n 0 93.31n 0 93.33n {vdd} 109.34n {vdd} 109.36n 0 125.37n 0 125.39n {vdd} 141.40n {vdd}
+ 141.42n 0 157.43n 0 157.45n {vdd} 173.46n {vdd} 173.48n 0)
* the flops start at code 45 (Gray 111011): their slave nodes (q = s) by .ic
.ic v(xf5.s)=1.7 v(xf4.s)=1.7 v(xf3.s)=1.7 v(xf2.s)=0 v(xf1.s)=1.7 v(xf0.s)=1.7

* ---- the Gray code from six flops on the delayed clk125 (one a bit), into the pi's pins
Xf5 d5 dck g5 vdd 0 logic_ff
Xf4 d4 dck g4 vdd 0 logic_ff
Xf3 d3 dcka g3 vdd 0 logic_ff
Xf2 d2 dck g2 vdd 0 logic_ff
Xf1 d1 dcka g1 vdd 0 logic_ff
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
* ---- pass 1 (cal = 1, 5 ns): this corner's clk-to-q of the deck's own flop into the pi's pin, with rank 1's master
* ---- open (g0 falls, g2 rises 0.45 to 0.75 ns after a ck2 fall) and closed (g3 falls, g1 rises 0.35 to 0.65 ns
* ---- after the next ck2 rise); the delay chain's latency from ck2's fall; ck2's low time, 1 ns + (rise - fall)
* ---- delay of ck2 after its toggle's clock xpi.rckd, the rise delay the mean of the rises before and after that fall
* ---- (ck2's first cycles at slow are irregular, so its edges are not used as periods)
* results that pass 2 reads live in the const plot
setplot const
let dlv = vector(23)
let tav = vector(23)
let qv = vector(23)
save v(xpi.c2p) v(xpi.rckd) v(lq) v(dck) v(dcka) v(g3) v(g2) v(g1) v(g0)
tran 10p 5n 0 20p
meas tran tl when v(lq)=0.5 rise=1 > /dev/null
let tq = tl - 0.3e-9
meas tran tf when v(xpi.c2p)=0.9 fall=1 td=$&tq > /dev/null
meas tran tr when v(xpi.c2p)=0.9 rise=1 td=$&tf > /dev/null
let tq = tf - 0.6e-9
meas tran rf when v(xpi.rckd)=0.9 rise=1 td=$&tq > /dev/null
let tq = tr - 0.6e-9
meas tran rr when v(xpi.rckd)=0.9 rise=1 td=$&tq > /dev/null
let tq = tf - 1.3e-9
meas tran tr0 when v(xpi.c2p)=0.9 rise=1 td=$&tq > /dev/null
let tq = tr0 - 0.6e-9
meas tran rr0 when v(xpi.rckd)=0.9 rise=1 td=$&tq > /dev/null
meas tran tb when v(dck)=0.9 rise=1 > /dev/null
meas tran fb when v(g0)=0.9 fall=1 td=$&tb > /dev/null
meas tran rb when v(g2)=0.9 rise=1 td=$&tb > /dev/null
meas tran ta when v(dcka)=0.9 rise=1 td=$&tr > /dev/null
meas tran fa when v(g3)=0.9 fall=1 td=$&ta > /dev/null
meas tran ra when v(g1)=0.9 rise=1 td=$&ta > /dev/null
* (ps) latency: ck2's fall to the flops' clock, less thb (0.2 ns); low: ck2's low time
let lat = (tb - tf)*1e12 - 200
let low = 1000 + (0.5*(tr - rr + tr0 - rr0) - tf + rf)*1e12
let qfo = (fb - tb)*1e12
let qro = (rb - tb)*1e12
let qfc = (fa - ta)*1e12
let qrc = (ra - ta)*1e12
let pfo = (fb - tr)*1e12
let pro = (rb - tr)*1e12
let pfc = (fa - tr)*1e12
let prc = (ra - tr)*1e12
echo "info: pass 1: clk-to-q with rank 1's master open / closed: Q falling $&qfo / $&qfc ps, Q rising $&qro / $&qrc ps (pin crossings at $&pfo, $&pro / $&pfc, $&prc ps from a ck2 rise); flops' clock $&lat ps + delay after ck2's fall; ck2 low $&low ps"

* ---- each step's delay: step k takes tap i = tapv[k - 1] (header), arrival a = -500 + i x 1000/22 ps against ck2's
* ---- sampling edge; delay = a + low - latency - clk-to-q, the clk-to-q the closed value + (open - closed) x a
* ---- fraction that falls from 1 to 0 as a crosses the edge (breakpoints: scratch runs of pass 1 with the clock swept,
* ---- tt, slow and fast: the open value holds to 110 ps (Q falling) or 150 ps (Q rising) before the edge, the closed
* ---- one from 250 or 260 ps after it)
compose tapv values 14 7 11 21 6 2 5 16 9 12 1 18 19 8 15 3 13 0 10 20 22 17 4
compose rises values 0 0 0 1 1 0 1 1 0 0 0 1 1 0 0 1 0 0 0 1 1 0 1
compose fxf values (-110) (-25) 60 170 250
compose fyf values 1 0.47 0.07 0.02 0
compose fxr values (-150) (-60) 30 70 120 170 260
compose fyr values 1 0.79 0.3 0.14 0.05 0.03 0
let k = 1
while k < 24
  let kk = k - 1
  let tap = tapv[$&kk]
  let a = -500 + tap*1000/22
  if rises[$&kk] > 0.5
    let fx = fxr
    let fy = fyr
    let qo = qro
    let qc = qrc
  else
    let fx = fxf
    let fy = fyf
    let qo = qfo
    let qc = qfc
  end
  let fr = fy[0]
  let j = 0
  while j < length(fx) - 1
    let j1 = j + 1
    let x0 = fx[$&j]
    let x1 = fx[$&j1]
    if a > x0
      let u = (a - x0)/(x1 - x0)
      if u > 1
        let u = 1
      end
      let y0 = fy[$&j]
      let y1 = fy[$&j1]
      let fr = y0 + (y1 - y0)*u
    end
    let j = j + 1
  end
  let q = qc + fr*(qo - qc)
  let tav[$&kk] = a
  let qv[$&kk] = q
  let dlv[$&kk] = (a + low - lat - q)/1000
  let v = dlv[$&kk]
  alterparam dly$&k = $&v
  let k = k + 1
end

* ---- pass 2 (cal = 0): the sweep
alterparam cal = 0
reset
save v(ck) v(clk125) v(xpi.c2p) v(g5) v(g4) v(g3) v(g2) v(g1) v(g0)
* a 20 ps step limit, as dr5.sp and idle_wake.sp (edges and runts are counted, not timed to the picosecond)
tran 10p 193.0n 0 20p
let tend = 193.0e-9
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
compose bitv values 1 0 4 0 1 0 2 0 1 0 3 0 1 0 2 0 1 0 5 0 1 0 2
compose codev values 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 0 1 2 3 4
let av = vector(23)
let k = 0
while k < 23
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
  let aim = tav[$&kk]
  let dly = dlv[$&kk]
  echo "info: step $&k, code $&c0 to $&c1 (g$&b) at $&ta s: $&dl ps after clk125, $&da ps from ck2's sampling edge (aimed at $&aim; clock $&dly ns after lq), $&dk ps after a ck rise"
end
* the sweep covered: its span and its largest step, against ck2's sampling edge
let amax = vecmax(av)
let amin = vecmin(av)
let arrival_span_ps = amax - amin
let arrival_step_ps = 0
let i = 0
while i < 23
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
