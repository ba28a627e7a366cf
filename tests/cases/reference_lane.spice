* Reference lane: ideal behavioural stand-ins for the ten leaf blocks of phalanx-rx.
* Same subcircuit names and port orders as spice/*.spice, so spice/rx_lane.spice runs on either set.
* Flip-flops are XSPICE digital models behind bridges; the rest B, E, G elements.
* Use: benches/lane.py --reference tests/cases/reference_lane.spice (proves the bench, the bit counting and
* the eye measurement without transistors). Not a design.

* ---- helpers ----------------------------------------------------------------------------------------
* bdff: ideal D flip-flop on the rising edge of ck (XSPICE, event-driven: the lane's stand-ins stay fast);
* vdd/2 thresholds at 1.8 V, 1 ps delays, 10 ps output edges. The reference lane runs at tt only.
.subckt ref_bdff d ck q vdd vss
Ain [d ck] [dd ckd] ref_adc
Aff dd ckd NULL NULL qd qbd ref_dff
Aout [qd] [q] ref_dac
.model ref_adc adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
.model ref_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model ref_dac dac_bridge(out_low=0 out_high=1.8 t_rise=10p t_fall=10p)
.ends ref_bdff

* bdffr: the same with an active-low reset (rstb) that clears q.
.subckt ref_bdffr d ck rstb q vdd vss
Ain [d ck rstb] [dd ckd rd] ref_adc
Ainv rd rstd ref_inv
Aff dd ckd NULL rstd qd qbd ref_dff
Aout [qd] [q] ref_dac
.model ref_adc adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
.model ref_inv d_inverter(rise_delay=1p fall_delay=1p)
.model ref_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model ref_dac dac_bridge(out_low=0 out_high=1.8 t_rise=10p t_fall=10p)
.ends ref_bdffr

* ---- the ten blocks -----------------------------------------------------------------------------------
.subckt rx_term padp padn vcm_t vdd vss
R1 padp vcm_t 50
R2 padn vcm_t 50
.ends rx_term

.subckt rx_bias iref vcm_t vtrip nbias_ctle nbias_pi vreg vdd vss
Rref iref vss 30k
Evcm vcm_t vss vdd vss 0.6
Evtrip vtrip vss vdd vss 0.5
Enc nbias_ctle vss iref vss 1
Enp nbias_pi vss iref vss 1
Evreg vreg vss vdd vss 0.75
.ends rx_bias

* ctle: H(s) = a0 (1 + s/wz) / (1 + s/wp)^2 around 1 GHz; boost set by the code (a0 falls, HF gain fixed).
* Output CM at vtrip.
.subckt ctle inp inn outp outn ctle2 ctle1 ctle0 vtrip nbias vdd vss
Bcode code vss V = (4*(v(ctle2,vss)>0.9 ? 1 : 0) + 2*(v(ctle1,vss)>0.9 ? 1 : 0) + (v(ctle0,vss)>0.9 ? 1 : 0))
* differential input -> HF path (high-passed at fz) and DC path, mixed by the code
Gin 0 x inp inn 1m
Rx x 0 1k
Chp x hp 0.53p
Rhp hp 0 1k
Bmix mix 0 V = v(x) * pow(10, -1.6 * v(code) / 20) + v(hp) * (1 - pow(10, -1.6 * v(code) / 20))
Gp1 0 p1 mix 0 1m
Rp1 p1 0 1k
Cp1 p1 0 40f
Gp2 0 p2 p1 0 1m
Rp2 p2 0 1k
Cp2 p2 0 40f
Eop outp vtrip p2 0 0.5
Eon outn vtrip p2 0 -0.5
.ends ctle

* vga: gain 0..14 dB by code, two poles at 6 GHz, soft limit at +-0.4 V differential; output CM at vdd/2.
.subckt vga inp inn outp outn vga2 vga1 vga0 vreg vdd vss
Bg g vss V = pow(10, 2 * (4*(v(vga2,vss)>0.9 ? 1 : 0) + 2*(v(vga1,vss)>0.9 ? 1 : 0) + (v(vga0,vss)>0.9 ? 1 : 0)) / 20)
Bin x 0 V = 0.4 * tanh(v(g) * v(inp, inn) / 0.4)
Gp1 0 p1 x 0 1m
Rp1 p1 0 1k
Cp1 p1 0 26f
Gp2 0 p2 p1 0 1m
Rp2 p2 0 1k
Cp2 p2 0 26f
Bop outp vss V = v(vdd, vss) / 2 + v(p2) / 2
Bon outn vss V = v(vdd, vss) / 2 - v(p2) / 2
.ends vga

* slicer: q = 1 when v(inp) - v(inn) > v(thp) - v(thn), decided at the rising edge of ck; trim 32 = none,
* 2 mV a code; cal shorts the input.
.subckt slicer inp inn thp thn ck q qb cal trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
Btrim tr vss V = 2m * ((32*(v(trim5,vss)>0.9 ? 1 : 0) + 16*(v(trim4,vss)>0.9 ? 1 : 0) + 8*(v(trim3,vss)>0.9 ? 1 : 0) + 4*(v(trim2,vss)>0.9 ? 1 : 0) + 2*(v(trim1,vss)>0.9 ? 1 : 0) + (v(trim0,vss)>0.9 ? 1 : 0)) - 32)
Bcmp c vss V = v(vdd, vss) / 2 * (1 + tanh(((v(cal,vss) > 0.9 ? 0 : v(inp, inn)) - v(thp, thn) - v(tr, vss)) / 1m))
Xff c ck q vdd vss ref_bdff
Bqb qb vss V = v(vdd, vss) - v(q, vss)
.ends slicer

* thr_dac: thp - thn = (code - 31.5) / 31.5 x 300 mV around vdd/2.
.subckt thr_dac thr5 thr4 thr3 thr2 thr1 thr0 thp thn vdd vss
Bc c vss V = (32*(v(thr5,vss)>0.9 ? 1 : 0) + 16*(v(thr4,vss)>0.9 ? 1 : 0) + 8*(v(thr3,vss)>0.9 ? 1 : 0) + 4*(v(thr2,vss)>0.9 ? 1 : 0) + 2*(v(thr1,vss)>0.9 ? 1 : 0) + (v(thr0,vss)>0.9 ? 1 : 0))
Bp thp vss V = v(vdd, vss) / 2 + 0.15 * (v(c, vss) - 31.5) / 31.5
Bn thn vss V = v(vdd, vss) / 2 - 0.15 * (v(c, vss) - 31.5) / 31.5
.ends thr_dac

* pi: ideal interpolator out = cos(theta) I + sin(theta) Q, theta = k x 5.625 deg, k from the Gray code,
* which reaches the interpolator 3 ns after it changes (the transistor pi's retiming takes 2.1 to 4.2 ns).
.subckt pi ckip ckin ckqp ckqn pi5 pi4 pi3 pi2 pi1 pi0 en nbias outp outn vdd vss
Ain [pi5 pi4 pi3 pi2 pi1 pi0] [a5 a4 a3 a2 a1 a0] ref_adc
Adly5 a5 l5 ref_dly
Adly4 a4 l4 ref_dly
Adly3 a3 l3 ref_dly
Adly2 a2 l2 ref_dly
Adly1 a1 l1 ref_dly
Adly0 a0 l0 ref_dly
Aout [l5 l4 l3 l2 l1 l0] [g5 g4 g3 g2 g1 g0] ref_dac
.model ref_adc adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
.model ref_dly d_buffer(rise_delay=3n fall_delay=3n)
.model ref_dac dac_bridge(out_low=0 out_high=1.8 t_rise=10p t_fall=10p)
Bb5 b5 vss V = v(g5,vss) > 0.9 ? 1 : 0
Bb4 b4 vss V = abs(v(b5,vss) - (v(g4,vss) > 0.9 ? 1 : 0))
Bb3 b3 vss V = abs(v(b4,vss) - (v(g3,vss) > 0.9 ? 1 : 0))
Bb2 b2 vss V = abs(v(b3,vss) - (v(g2,vss) > 0.9 ? 1 : 0))
Bb1 b1 vss V = abs(v(b2,vss) - (v(g1,vss) > 0.9 ? 1 : 0))
Bb0 b0 vss V = abs(v(b1,vss) - (v(g0,vss) > 0.9 ? 1 : 0))
Bth th vss V = (32*v(b5,vss) + 16*v(b4,vss) + 8*v(b3,vss) + 4*v(b2,vss) + 2*v(b1,vss) + v(b0,vss)) * 2 * pi / 64
Bx x vss V = cos(v(th,vss)) * v(ckip, ckin) + sin(v(th,vss)) * v(ckqp, ckqn)
Bop outp vss V = v(vdd, vss) - 0.3 + v(x, vss) / 2
Bon outn vss V = v(vdd, vss) - 0.3 - v(x, vss) / 2
.ends pi

.subckt clkbuf inp inn en ck ckb vdd vss
Bck ck vss V = (v(en,vss) > 0.9 ? 1 : 0) * v(vdd, vss) / 2 * (1 + tanh(v(inp, inn) / 20m))
Bckb ckb vss V = (v(en,vss) > 0.9 ? 1 : 0) * v(vdd, vss) / 2 * (1 - tanh(v(inp, inn) / 20m))
.ends clkbuf

* clkdiv: ripple /2 /4 /8 of toggle flip-flops (clk125 toggles on clk250's rise, so it rises with it).
.subckt clkdiv ck rstb clk500 clk250 clk125 vdd vss
X1 d1 ck rstb clk500 vdd vss ref_bdffr
B1 d1 vss V = v(vdd, vss) - v(clk500, vss)
X2 d2 clk500 rstb clk250 vdd vss ref_bdffr
B2 d2 vss V = v(vdd, vss) - v(clk250, vss)
X3 d3 clk250 rstb clk125 vdd vss ref_bdffr
B3 d3 vss V = v(vdd, vss) - v(clk125, vss)
.ends clkdiv

* demux: 4-deep shift registers on ck for de and do, loaded into q on clk250's falling edge (delayed 150 ps
* by an RC so that the shift has settled). q0 = oldest even, q1 = the odd sample after it, ... q7 newest odd.
.subckt demux de do ck clk250 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
Xe0 de ck e0 vdd vss ref_bdff
Xe1 e0 ck e1 vdd vss ref_bdff
Xe2 e1 ck e2 vdd vss ref_bdff
Xe3 e2 ck e3 vdd vss ref_bdff
Xo0 do ck o0 vdd vss ref_bdff
Xo1 o0 ck o1 vdd vss ref_bdff
Xo2 o1 ck o2 vdd vss ref_bdff
Xo3 o2 ck o3 vdd vss ref_bdff
Bld ld0 vss V = v(vdd, vss) - v(clk250, vss)
Rld ld0 ld 1k
Cld ld vss 150f
Xq0 e3 ld q0 vdd vss ref_bdff
Xq1 o3 ld q1 vdd vss ref_bdff
Xq2 e2 ld q2 vdd vss ref_bdff
Xq3 o2 ld q3 vdd vss ref_bdff
Xq4 e1 ld q4 vdd vss ref_bdff
Xq5 o1 ld q5 vdd vss ref_bdff
Xq6 e0 ld q6 vdd vss ref_bdff
Xq7 o0 ld q7 vdd vss ref_bdff
.ends demux
