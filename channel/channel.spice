* channel: the board link of the bench, pure RLGC (no kit devices): 30 cm coupled stripline, two connectors,
* AC caps, pads. Ports: a_p a_n -> b_p b_n single-ended lines to ground (node 0), 100 ohm differential.
* Budget: -SDD21 of `channel` (connectors in, pads out, 50 ohm/line) = 14.25 dB at 1 GHz (window 14.0..14.5);
* measured 14.265 dB (python -m model.channel: ngspice AC 5 MHz..20 GHz, scikit-rf se2gmm; no corners apply).
*
* Stripline per metre (at 1 GHz): Er 4.0 (td 6.67 ns/m), Zodd 50 ohm, Zeven 65 ohm, so
*   Lodd 334 nH/m, Leven 434 nH/m, C0 (line to ground) 103 pF/m, Cm (line to line) 15.4 pF/m;
*   conductor R(f) = sqrt(Rdc^2 + Rs^2 f) with Rdc 20 ohm/m and Rs 0.0157 ohm/m/sqrt(Hz) (496 ohm/m at 1 GHz),
*   dielectric tan(delta) 0.02 on C0 and Cm.
* Rdc is a 50 x 17 um copper trace. Rs is the one value tuned to meet the specified loss: about 5x the skin
* resistance of that trace, smooth, with its planes (~100 ohm/m at 1 GHz), so it stands for the specification's
* loss budget (roughness, a narrower trace), not for a cross-section. The shape is physical: sqrt(f) skin
* loss dominating, a G ~ f dielectric term (pi f sqrt(Er) tan(delta)/c: 1.1 dB at 1 GHz), small loss near DC
* (1.06 dB at 5 MHz, 3.5 dB at 100 MHz, 20.6 dB at 2 GHz, 42.5 dB at 5 GHz; same run as the budget line).
* The ladder is as light as the lane transient allows (160 bits of tx_src through `link`, 80 ns: 7-8 s, one
* thread, against 36 s for the former 150 sections of 2 mm): 60 sections of 5 mm (33.3 ps each, ladder cut-off
* 1/(pi td) = 9.5 GHz). The loss is ~36 dB at 5 GHz, so the 40 ps TX edges need nothing above ~8 GHz. The
* price of the long sections is the ladder's own slow-wave factor 1/sqrt(1 - (pi f td)^2) on group delay and
* loss: +0.5 % at 1 GHz (absorbed by Rs), +2 % at 2 GHz, +17 % at 5 GHz (42.5 dB where 150 sections give
* 36.5 dB); the link pulse's -1 cursor rises by ~4 mV and its main cursor falls by ~4 mV (of 159 mV).
* Skin: Rdc in series with four R||L branches, corners 4, 45, 470 and 4900 MHz (about a decade apart), the R
* fitted by weighted least squares (minimax) on a log grid; the series R is within 4.2 % of
* sqrt(Rdc^2 + Rs^2 f) from 3 MHz to 10 GHz (PRBS7's lowest line is 15.7 MHz; at DC it is Rdc exactly). Their
* reactance is the conductor's internal inductance (61 nH/m at 1 GHz, taken off the external L so Zodd stays
* 50 ohm there).
* Dielectric: C_inf plus three series R-C branches, corners 120 MHz, 1 GHz, 8.6 GHz; their conductance fits
* G = 2 pi f C tan(delta) within 3.2 % from 100 MHz to 10 GHz (0.7x at 20 GHz, where nothing is left);
* C_inf is set so the capacitance at 1 GHz is C (C at DC is 4.6 % above C at 1 GHz, as a real dielectric's Er
* falls with frequency).
* LTRA stalls and TXL/CPL give no valid ac here (docs known-here), hence the lumped ladder.

* one 5 mm section of the coupled pair: series R-L (skin) then shunt G-C (dielectric), self and mutual
.subckt sl_cell a_p a_n b_p b_n
* -- line p: DC resistance, then the skin branches, then the external inductance
Rdc_p   a_p  sp0  0.1       $ Rdc 20 ohm/m x 5 mm
Rs1_p   sp0  sp1  0.165     $ skin branch at 4 MHz: R || L, L = R/(2 pi 4 MHz); 32.9 ohm/m
Ls1_p   sp0  sp1  6.55n
Rs2_p   sp1  sp2  0.545     $ skin branch at 45 MHz; 109 ohm/m
Ls2_p   sp1  sp2  1.93n
Rs3_p   sp2  sp3  1.79      $ skin branch at 470 MHz; 358 ohm/m
Ls3_p   sp2  sp3  0.606n
Rs4_p   sp3  sp4  6.11      $ skin branch at 4.9 GHz; 1221 ohm/m
Ls4_p   sp3  sp4  0.198n
Lx_p    sp4  b_p  1.62n     $ external L: (Lodd + Leven)/2 - Lint(1 GHz) = 323 nH/m x 5 mm
* -- line n: the same
Rdc_n   a_n  sn0  0.1
Rs1_n   sn0  sn1  0.165
Ls1_n   sn0  sn1  6.55n
Rs2_n   sn1  sn2  0.545
Ls2_n   sn1  sn2  1.93n
Rs3_n   sn2  sn3  1.79
Ls3_n   sn2  sn3  0.606n
Rs4_n   sn3  sn4  6.11
Ls4_n   sn3  sn4  0.198n
Lx_n    sn4  b_n  1.62n
Kx      Lx_p Lx_n 0.155     $ mutual L: (Leven - Lodd)/2 = 50 nH/m, k = 0.250n/1.62n
* -- shunt to ground, line p: C_inf and three lossy (R-C) dielectric branches, 0.515 pF at 1 GHz
Cg_p    b_p  0    0.491p    $ C0 = 103 pF/m x 5 mm, less what the branches add at 1 GHz
Rg1_p   b_p  gp1  76.9k     $ dielectric branch at 120 MHz: 1/R = its share of 2 pi f C tan(delta)
Cg1_p   gp1  0    17.2f
Rg2_p   b_p  gp2  12.2k     $ at 1 GHz
Cg2_p   gp2  0    13.0f
Rg3_p   b_p  gp3  1.07k     $ at 8.6 GHz
Cg3_p   gp3  0    17.4f
* -- shunt to ground, line n: the same
Cg_n    b_n  0    0.491p
Rg1_n   b_n  gn1  76.9k
Cg1_n   gn1  0    17.2f
Rg2_n   b_n  gn2  12.2k
Cg2_n   gn2  0    13.0f
Rg3_n   b_n  gn3  1.07k
Cg3_n   gn3  0    17.4f
* -- mutual C between the lines with the same tan(delta): 77.0 fF at 1 GHz
Cm      b_p  b_n  73.4f     $ Cm = 15.4 pF/m x 5 mm, less what the branches add at 1 GHz
Rm1     b_p  gm1  514k      $ at 120 MHz
Cm1     gm1  b_n  2.58f
Rm2     b_p  gm2  81.7k     $ at 1 GHz
Cm2     gm2  b_n  1.95f
Rm3     b_p  gm3  7.13k     $ at 8.6 GHz
Cm3     gm3  b_n  2.60f
.ends sl_cell

* 5 cm of stripline: ten sections
.subckt sl_5cm a_p a_n b_p b_n
X1  a_p a_n n1p n1n sl_cell
X2  n1p n1n n2p n2n sl_cell
X3  n2p n2n n3p n3n sl_cell
X4  n3p n3n n4p n4n sl_cell
X5  n4p n4n n5p n5n sl_cell
X6  n5p n5n n6p n6n sl_cell
X7  n6p n6n n7p n7n sl_cell
X8  n7p n7n n8p n8n sl_cell
X9  n8p n8n n9p n9n sl_cell
X10 n9p n9n b_p b_n sl_cell
.ends sl_5cm

* 30 cm stripline pair: six 5 cm pieces, 60 sections, 2.0 ns
.subckt stripline_30cm a_p a_n b_p b_n
X1  a_p  a_n  c1p  c1n  sl_5cm
X2  c1p  c1n  c2p  c2n  sl_5cm
X3  c2p  c2n  c3p  c3n  sl_5cm
X4  c3p  c3n  c4p  c4n  sl_5cm
X5  c4p  c4n  c5p  c5n  sl_5cm
X6  c5p  c5n  b_p  b_n  sl_5cm
.ends stripline_30cm

* board connector: L-C-L per line (pin, pad pair, pin), 15 ps, about 51 ohm odd mode, small loss
.subckt connector a_p a_n b_p b_n
Rc1_p  a_p   cp1  0.05      $ contact resistance of the mating pin
Lc1_p  cp1   cm_p 0.4n      $ pin inductance; with 0.3 pF gives sqrt(0.8n/0.3p) = 52 ohm
Cc_p   cm_p  0    0.3p      $ footprint pads and via
Lc2_p  cm_p  cp2  0.4n      $ second pin half
Rc2_p  cp2   b_p  0.05
Rc1_n  a_n   cn1  0.05
Lc1_n  cn1   cm_n 0.4n
Cc_n   cm_n  0    0.3p
Lc2_n  cm_n  cn2  0.4n
Rc2_n  cn2   b_n  0.05
Kc1    Lc1_p Lc1_n 0.1      $ pin-to-pin coupling
Kc2    Lc2_p Lc2_n 0.1
Cmc    cm_p  cm_n 0.02p     $ pad-to-pad coupling
.ends connector

* the channel of the specification: connector + 30 cm stripline + connector (pads not included)
.subckt channel a_p a_n b_p b_n
Xc1  a_p  a_n  s_ap s_an connector
Xsl  s_ap s_an s_bp s_bn stripline_30cm
Xc2  s_bp s_bn b_p  b_n  connector
.ends channel

* die pad plus ESD on each line: 200 fF to ground in total a line
.subckt pad_esd p n
Cpad_p  p    0    100f      $ pad metal and bump to substrate
Resd_p  p    ep   5         $ ESD diode series resistance
Cesd_p  ep   0    100f      $ ESD diode pair junction capacitance (reverse biased in operation)
Cpad_n  n    0    100f
Resd_n  n    en   5
Cesd_n  en   0    100f
.ends pad_esd

* board AC-coupling capacitors: 100 nF 0402 on each line (corner with 2 x 50 ohm: 16 kHz)
.subckt board_ac a_p a_n b_p b_n
Cac_p  a_p  ac_p  100n      $ 100 nF: PRBS7 droop negligible (tau 10 us vs 64 ns run)
Lac_p  ac_p ai_p  0.3n      $ mounted ESL of an 0402 part
Rac_p  ai_p b_p   0.02      $ ESR
Cac_n  a_n  ac_n  100n
Lac_n  ac_n ai_n  0.3n
Rac_n  ai_n b_n   0.02
.ends board_ac

* the lane's link: TX pads -> board AC caps -> channel -> RX pads (rx_p/rx_n go to rx_term padp/padn)
.subckt link tx_p tx_n rx_p rx_n
Xpad_tx tx_p tx_n pad_esd
Xac     tx_p tx_n ch_ap ch_an board_ac
Xch     ch_ap ch_an rx_p rx_n channel
Xpad_rx rx_p rx_n pad_esd
.ends link
