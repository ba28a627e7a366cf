# phalanx-rx

phalanx-rx is a 2 GBd NRZ receiver slice in SKY130 (1.8 V core devices, low-threshold devices where speed or
slow silicon needs them) for accelerator-to-accelerator links across a board: from the pad, through a 30 cm
stripline with two connectors (14.25 dB at 1 GHz), to a 16-bit word at 125 MHz. It has termination, a
source-degenerated CTLE, two pseudo-differential inverter Cherry-Hooper VGA stages on low-threshold units with a
DC-offset-cancellation loop, fed from a rail that rx_bias regulates so that a replica unit's gm times a resistor
holds (the stages' gain then holds over process, supply and temperature), four slicers (a PMOS-input dynamic
preamplifier into a StrongARM latch, for the VGA's low output common mode) with current trim and threshold DACs,
a 64-code current-mode phase interpolator, a clock buffer (a low-threshold CML limiter and self-biased
low-threshold inverters into CMOS, so its delay does not follow the interpolator's amplitude, a glitch-free idle gate
and balanced drivers for ck and ckb), static dividers and a 1:8 demultiplexer. Logic in SystemVerilog
(Mueller-Muller CDR, training, registers, PRBS7) and a NumPy statistical-eye model complete it. The lane
trains itself: at each corner the RTL, simulated in Icarus, trains on the model built from that corner's block
simulations, and the transistor lane runs with the codes read from the RTL's registers. The VGA pair is drawn
(layout/vga.tcl, Magic) and every bench simulates its extraction. The logic goes through the kit's stock OpenROAD
flow on sky130hd in CI (flow/, bench `flow`: routed, timed at the slow and fast Liberty corners, DRC-checked). Not in
CI yet: the PI arrival-time bench (see `signoff/pending`).

```
 bench TX ──board AC caps── 30 cm stripline + 2 connectors ── pad (200 fF) ─┐
 PRBS7 800 mVppd, 50 ohm/side, 40 ps                                          │
                                                                             rx_term (2 x 50 ohm to vcm_t)
                                                                               │
                                                                             ctle ── vga (2 Cherry-Hooper stages + DCOC)
                                                                               ─────────────┬──────────────┐
  bench I/Q 1 GHz ── pi (64 codes) ── clkbuf (CML->CMOS, idle gate) ── ck/ckb ─┤              │
                                                      │                  4 x slicer (de, do, ee, eo)
                                                    clkdiv  ÷2 ÷4 ÷8         │   2 x thr_dac (ee, eo)
                                                      │                  2 x demux 1:4 (data, error)
                                                      └─ clk250, clk125 ──── d8[7:0], e8[7:0] @ 250 MHz
 bench 20 uA ── rx_bias ── tails, vcm_t                                      │
                                                                  rtl: 8:16 deser, CDR, training, regs
                                                                          └─ word[15:0] @ 125 MHz
```

## Results

Every figure in the two tables below and in the paragraphs up to "Outside CI" comes from one run: `.ci/run` (`make
test`) on a clean clone of commit 0368fc3 with an empty HOME (2026-12-21, 20:25 to 20:41 UTC, 8 cores, nothing
else running; 15.1 minutes and 97.4 CPU minutes by `time -v` around `.ci/run`). It ran pytest (185 passed, 2 listed
misses as strict xfails), `signoff run signoff/vga.toml`, verdict `SIGNOFF PASS` (the drawn VGA: the kit's KLayout
DRC and Magic's full rules with zero errors, LVS match, its own row and its planted layout fault caught), beside
`signoff run signoff/rx.toml`, verdict `SIGNOFF PASS` (every row that gates met, the flow rows and the clock path's
crossing rows among them; the termination stretch row, which gates nothing, missed at slow and fast and stands on
the pending list; the three planted faults of the configuration were caught; the lock compared equal). The table is
that run's `spec/table.md`, copied unchanged; "Where" names the corner (and mismatch sample) of the worst figure.
Both configurations are signed off at their locked corners and at the crossings their rows name (ss, 1.71 V, -20
and 27 C; ff, 1.71 V, 100 C); the other items of `signoff/pending` are not.

Where each figure comes from: the VGA is simulated from its extraction (layout/vga.tcl through `make layout`,
capacitance only) in every bench that uses it (lane, model, logic, frontend, vga); every other block from its SPICE
netlist. signoff labels a row "met on the schematic" when any block of its bench is not drawn, so the lane's rows
read so though their VGA is the extraction; the rows of bench vga alone read "met". Model rows (`model_eye_height`,
`model_eye_height_tt`, `wake_model`, `timing_margin`, `jtol_10mhz`, `agc_spare`, `dr3_pi_pp`) come from the NumPy
model built in that run from block simulations at the corner; `dr3_pi_pp` is the worst over 8 training seeds, the
others are seed 1's. Logic rows come from rtl/ in Icarus around the model at tt. The flow rows come from bench `flow`:
rx_logic through the stock OpenROAD flow on sky130hd (flow/run.sh), routed and timed at the slow (ss, 1.60 V,
100 C) and fast (ff, 1.95 V, -40 C) Liberty with a 5 % derate, then the platform's KLayout DRC: setup
0.1949 ns at slow, hold 0.0881 ns at fast, 0 DRC and routing violations, 5336 cells and 46351 um2 after routing,
6.5 minutes and 9.1 CPU minutes at two threads. The clock rows come from bench clkbuf (a 1 GHz pair at the
interpolator's levels behind its output impedance, read at half the supply from 20 ns) and bench pi (the real
interpolator and clkbuf over the 64 codes, ck and ckb read at half the supply from 30 ns, each code on the last
edges it launched before the next code reached the cells). In bench `lane` the codes are the RTL's: at each corner
the bench builds the model, runs `rx_logic`'s training on it (tb/train_lane.py) and reads the codes from its
registers, then runs the transistor lane with them:

| Corner | CTLE | VGA | PI (mean of the last 256 locked words) | dLev code (model's mV) | Trims de/do/ee/eo | Words to done | Eye (mV) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|
| tt | 5 | 4 | 52 | 47 (163.16 mV) | 31/31/31/31 | 20458 | 263.63 | 9.730 |
| slow | 4 | 2 | 16 | 45 (123.99 mV) | 31/31/31/31 | 18129 | 207.13 | 8.749 |
| fast | 6 | 5 | 56 | 46 (152.12 mV) | 30/30/30/30 | 16064 | 259.07 | 11.060 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 errors at 2 GBd through the channel over one 127-bit period after a 16-bit preamble (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 errors at 2 GBd through the channel at the typical corner (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 bits counted after the 16-bit preamble (transistors) | at least 127 | 127 | bits | tt | 127 | 127 | met on the schematic |
| Differential eye height at the slicer input, slow corner, extracted (transistors) | at least 80 | 207.13 | mV | slow | 207.13 | 207.13 | met on the schematic |
| Model eye height against the transistor eye at the same corner | at most 20 | 7.23 | % | tt | 1.48 | 7.23 | met on the schematic |
| Model eye height at the slicer input over the counted PRBS7 bits, trained codes, no noise (model) | at least 80 | 218.62 | mV | slow | 218.62 | 282.7 | met on the schematic |
| Model eye height at the slicer input at the typical corner (model) | at least 80 | 282.7 | mV | tt | 282.7 | 282.7 | met on the schematic |
| Receiver energy at 2 GBd with clock buffers included (transistors) | at most 25 | 9.73 | pJ/bit | tt | 9.73 | 9.73 | met on the schematic |
| Residual slicer offset after trim, fixed-seed mismatch (transistors, block bench) | at most 12 | 4.297 | mV | tt sample 24 | 0.8594 | 4.297 | met on the schematic |
| VGA output offset with the offset loop settled, mismatch (transistors, extracted block bench) | at most 15 | 6.2668 | mV | tt sample 6 | 0.32669 | 6.2668 | met on the schematic |
| Low-frequency corner of the VGA pair with its DC-offset-cancellation loop closed | at most 1000000 | 40586 | Hz | fast | 23681 | 40586 | met on the schematic |
| Combined CTLE and VGA boost at 1 GHz over DC, slow corner, extracted (transistors) | at least 8 | 14.767 | dB | slow | 14.767 | 14.767 | met on the schematic |
| Smallest phase step of the interpolator over its 64 codes (monotonic) | at least 0 | 2.5524 | deg | fast | 2.5524 | 3.024 | met on the schematic |
| Interpolator INL over 64 codes per 1 GHz period (transistors) | at most 15 | 7.7515 | deg | fast | 5.2563 | 7.7515 | met on the schematic |
| Error-slicer threshold at the top code | at least 250 | 283.74 | mV | slow | 283.74 | 327.1 | met on the schematic |
| Error-slicer threshold at the bottom code, as a magnitude below zero | at least 250 | 283.74 | mV | slow | 283.74 | 327.1 | met on the schematic |
| Smallest step of the 6-bit threshold DAC | at least 0 | 6.3769 | mV | slow | 6.3769 | 7.7954 | met on the schematic |
| Channel loss at 1 GHz, connectors included, pads excluded, through scikit-rf | at least 14, at most 14.5 | 14.264 | dB | tt | 14.264 | 14.264 | met on the schematic |
| Words from wake to error-free, no retraining (model) | at most 256 | 0 | words | tt | 0 | 0 | met on the schematic |
| Words from wake to error-free, no retraining (logic) | at most 256 | 0 | words | tt | 0 | 0 | met on the schematic |
| Training states entered after wake (logic) | at most 0 | 0 | entries | tt | 0 | 0 | met on the schematic |
| Failed checks of the logic's bench | at most 0 | 0 | checks | tt | 0 | 0 | met on the schematic |
| Outputs of the logic that are not 0 or 1 after reset with the clocks running (Icarus) | at most 0 | 0 | outputs | tt | 0 | 0 | met on the schematic |
| Worst setup slack of the routed logic over the slow and fast corners with a 5% derate | at least 0 | 0.1949 | ns | tt | 0.1949 | 0.1949 | met |
| Worst hold slack of the routed logic over the slow and fast corners with a 5% derate | at least 0 | 0.0881 | ns | tt | 0.0881 | 0.0881 | met |
| DRC and routing violations of the routed logic | at most 0 | 0 | errors | tt | 0 | 0 | met |
| Timing margin at 1e-12 with 0.02 UI rms RJ and 2 mV rms noise (model) | at least 0.3 | 0.672 | UI | tt | 0.672 | 0.702 | met on the schematic (stretch) |
| Sinusoidal jitter tolerance at 10 MHz (model) | at least 0.2 | 0.44 | UIpp | fast | 0.44 | 0.55 | met on the schematic (stretch) |
| Differential eye height at the slicer input, every corner | at least 80 | 207.13 | mV | slow | 207.13 | 263.63 | met on the schematic (stretch) |
| Receiver energy at 2 GBd, every corner | at most 25 | 11.06 | pJ/bit | fast | 8.749 | 11.06 | met on the schematic (stretch) |
| Slicer offset before trim, fixed-seed mismatch | no limit | 22.89 | mV | tt sample 1 | 2.891 | 23.36 | measured on the schematic (stretch) |
| VGA output offset with the offset loop open, mismatch | no limit | 16.261 | mV | tt sample 1 | 2.8986 | 133.24 | measured on the schematic (stretch) |
| Termination resistance, each side | at least 45, at most 55 | 58.425 | ohm | slow | 42.435 | 58.425 | missed on the schematic (stretch) |
| Design review DR5: missing or extra clk125 edges while the PI code steps over the quadrant boundaries and the wrap on a running clock | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| Design review DR5: ck high or low times under 350 ps in the same run | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| Second review R2-3: missing or extra clk125 edges through five idle entries (en = ck_run \| !idle falling after a clk125 rise) and five asynchronous wakes swept over one ck period, pi (en high), clkbuf and clkdiv in transistors | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| Second review R2-3: ck high or low times under 350 ps in the same run (the run also prints wake_ck_delay_ps, en rise to the first ck rise, worst) | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| Design review LR1: VGA codes to spare both ways (the smaller side) at the AGC's final code of the model's own training, 30 cm channel; the VGA code itself is printed as agc_vga_code | at least 2 | 2 | codes | slow | 2 | 3 | met on the schematic |
| Design review DR3 and SR5: the locked PI code's wrapped peak-to-peak over the last 1000 of the 1024 mission words after the model's own training at the corner, the worst over 8 training seeds (1 to 8) (the logic bench's 1000-word case gives the RTL's at tt) | at most 2 | 2 | codes | slow | 1 | 2 | met on the schematic |
| Design review DR1: CTLE output common mode against vtrip, worst of the 8 codes (the VGA output CM is printed as vga_cm_mv) | at most 15 | 6.2545 | mV | slow | 0.53019 | 6.2545 | met on the schematic |
| Words of 8 ns after a single VGA code step over codes 0 to 5 until the output offset stays within 2.38 mV (a quarter of the threshold DAC step) of its final value, mismatch; sets the training's W_VGA (design review LR4) | no limit | 1 | words | tt sample 1 | 1 | 243 | measured on the schematic (stretch) |
| Clock duty-cycle error, the worse of ck and ckb, at vdd/2 after ck has settled (architecture timing budget) | at most 15 | 6.94 | ps | fast | 2.8675 | 6.94 | met on the schematic |
| Runt ck pulses while the gate enable toggles asynchronously (glitch-free gate) | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| Divider edges not where a /2 /4 /8 counter puts them, clk125 rising with clk250 | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| The dividers continue from their state after the clock stops for 20 ns (static) | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| Demultiplexed bits wrong after word alignment; the run also prints q_setup_ps and q_hold_ps to clk250's rising edge (design review DR11) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Slicer trim step, average | at most 4 | 3.2924 | mV | tt | 3.2924 | 3.2924 | met on the schematic |
| Slicer trim range, the smaller end as a magnitude | at least 50 | 101.76 | mV | tt | 101.76 | 101.76 | met on the schematic |
| Slicer: ck rise to q at vdd/2 for a 5 mV input | at most 300 | 227.34 | ps | slow | 227.34 | 227.34 | met on the schematic |
| VGA pair gain at code 0 (the least) within +-1.5 dB of its tt value (architecture, Devices and corners) | at least -7.59, at most -4.59 | -4.9112 | dB | slow | -7.0573 | -4.9112 | met on the schematic |
| VGA pair gain at code 7 (the most) within +-1.5 dB of its tt value | at least 6.2, at most 9.2 | 7.1733 | dB | fast | 7.1733 | 7.7789 | met on the schematic |
| VGA pair gain at code 0 at ss, 1.71 V, -20 and 27 C, within +-1.5 dB of its tt value | at least -7.59, at most -4.59 | -4.9094 | dB | slow temp=27 | -4.9173 | -4.9094 | met on the schematic |
| VGA pair gain at code 7 at ss, 1.71 V, -20 and 27 C, within +-1.5 dB of its tt value | at least 6.2, at most 9.2 | 7.9917 | dB | slow temp=-20 | 7.9576 | 7.9917 | met on the schematic |
| VGA pair gain at code 0 at ff, 1.71 V, 100 C, within +-1.5 dB of its tt value | at least -7.59, at most -4.59 | -6.8816 | dB | fast temp=100 vdd=1.71 | -6.8816 | -6.8816 | met on the schematic |
| VGA pair gain at code 7 at ff, 1.71 V, 100 C, within +-1.5 dB of its tt value | at least 6.2, at most 9.2 | 6.2861 | dB | fast temp=100 vdd=1.71 | 6.2861 | 6.2861 | met on the schematic |
| DCOC corner (the specification's dcoc_corner row) at ss, 1.71 V, -20 and 27 C | at most 1000000 | 24054 | Hz | slow temp=27 | 24015 | 24054 | met on the schematic |
| VGA output 1 dB compression at codes 0 and 7, the smaller, both polarities (architecture budget: >= 400 mVppd at every corner and crossing, dLev's 150 mV plus the residual ISI; 500 the aim) | at least 400 | 451.99 | mVppd | fast | 451.99 | 908.87 | met on the schematic |
| VGA output 1 dB compression at ff, 1.71 V, 100 C | at least 400 | 529.06 | mVppd | fast temp=100 vdd=1.71 | 529.06 | 529.06 | met on the schematic |
| Combined CTLE and VGA boost at 1 GHz over DC (the specification's boost row) at ss, 1.71 V, -20 C | at least 8 | 16.066 | dB | slow temp=-20 | 16.066 | 16.066 | met on the schematic |
| Slicer: ck rise to q at vdd/2 for a 5 mV input, at ss, 1.71 V, -20 and 27 C | at most 300 | 286.09 | ps | slow temp=-20 | 263.31 | 286.09 | met on the schematic |
| Slicer trim range, the smaller end as a magnitude, at ss, 1.71 V, -20 and 27 C | at least 50 | 80.859 | mV | slow temp=27 | 80.859 | 87.305 | met on the schematic |
| Divider edges not where a /2 /4 /8 counter puts them, clk125 rising with clk250, at ss, 1.71 V, -20 and 27 C | at most 0 | 0 | edges | slow temp=-20 | 0 | 0 | met on the schematic |
| The dividers continue from their state after the clock stops for 20 ns (static), at ss, 1.71 V, -20 and 27 C | at least 1 | 1 | flag | slow temp=-20 | 1 | 1 | met on the schematic |
| Demultiplexed bits wrong after word alignment at ss, 1.71 V, -20 and 27 C (the run also prints q_setup_ps and q_hold_ps) | at most 0 | 0 | bits | slow temp=-20 | 0 | 0 | met on the schematic |
| ckb's edges against ck's opposite edges at vdd/2, settled, at the largest and the smallest code's amplitude (architecture, clkbuf) | at most 15 | 6.99 | ps | slow | 5.49 | 6.99 | met on the schematic |
| Change of clkbuf's delay with the pi's amplitude over 408 to 535 mVpp a side, as a magnitude; 0.27 keeps ck monotonic over the pi's codes (design review FR6) | at most 0.27 | 0.045047 | ps/mV | slow | 0.030049 | 0.045047 | met on the schematic |
| After a code-like step of the input (amplitude -6 %, phase one code), the time until every ck edge stays within 1 ps of its final phase (design review FR7, PR5) | at most 3 | 1.2358 | ns | fast | 0.85931 | 1.2358 | met on the schematic |
| Clock duty-cycle error of ck and ckb at vdd/2, settled, at ss, 1.71 V, -20 and 27 C | at most 15 | 3.1725 | ps | slow temp=-20 | 1.055 | 3.1725 | met on the schematic |
| ck-to-ckb skew at vdd/2, settled, at ss, 1.71 V, -20 and 27 C | at most 15 | 5.97 | ps | slow temp=-20 | 4.45 | 5.97 | met on the schematic |
| Change of clkbuf's delay with the pi's amplitude at ss, 1.71 V, -20 and 27 C | at most 0.27 | 0.041447 | ps/mV | slow temp=-20 | 0.040741 | 0.041447 | met on the schematic |
| Settling of ck to 1 ps after a code-like step at ss, 1.71 V, -20 and 27 C | at most 3 | 2.516 | ns | slow temp=-20 | 2.0227 | 2.516 | met on the schematic |
| Clock duty-cycle error of ck and ckb at vdd/2, settled, at ff, 1.71 V, 100 C | at most 15 | 6.4675 | ps | fast temp=100 vdd=1.71 | 6.4675 | 6.4675 | met on the schematic |
| ck-to-ckb skew at vdd/2, settled, at ff, 1.71 V, 100 C | at most 15 | 6.45 | ps | fast temp=100 vdd=1.71 | 6.45 | 6.45 | met on the schematic |
| Change of clkbuf's delay with the pi's amplitude at ff, 1.71 V, 100 C | at most 0.27 | 0.04222 | ps/mV | fast temp=100 vdd=1.71 | 0.04222 | 0.04222 | met on the schematic |
| Settling of ck to 1 ps after a code-like step at ff, 1.71 V, 100 C | at most 3 | 1.3439 | ns | fast temp=100 vdd=1.71 | 1.3439 | 1.3439 | met on the schematic |
| ck's high time against 500 ps from the real PI, the worst of the 64 codes, at half the supply with the clock settled (architecture: clkbuf, duty error <= 15 ps at every PI code, corner and crossing) | at most 15 | 7.4 | ps | fast | 2.9 | 7.4 | met on the schematic |
| ckb's high time against 500 ps (the odd slicers sample on its rise), the worst of the 64 codes, at half the supply with the clock settled | at most 15 | 8.6 | ps | fast | 3.45 | 8.6 | met on the schematic |
| ck-to-ckb skew: ckb's rise against ck's fall and ckb's fall against ck's rise, the worst of the 64 codes, at half the supply with the clock settled (architecture: clkbuf, <= 15 ps) | at most 15 | 8.6 | ps | fast | 5.85 | 8.6 | met on the schematic |
| PI phase at ck (the specification's pi_monotonic row) at ss, 1.71 V, -20 and 27 C, the smallest step | at least 0 | 2.52 | deg | slow temp=-20 | 2.52 | 2.952 | met on the schematic |
| PI phase INL at ck (the specification's pi_inl row) at ss, 1.71 V, -20 and 27 C | at most 15 | 6.2343 | deg | slow temp=-20 | 5.9797 | 6.2343 | met on the schematic |
| ck's duty error from the real PI, the worst of the 64 codes, at ss, 1.71 V, -20 and 27 C | at most 15 | 9 | ps | slow temp=-20 | 6.8 | 9 | met on the schematic |
| ckb's duty error from the real PI, the worst of the 64 codes, at ss, 1.71 V, -20 and 27 C | at most 15 | 6.1 | ps | slow temp=27 | 4.5 | 6.1 | met on the schematic |
| ck-to-ckb skew from the real PI, the worst of the 64 codes, at ss, 1.71 V, -20 and 27 C | at most 15 | 6.8 | ps | slow temp=-20 | 5.11 | 6.8 | met on the schematic |

The drawn VGA (`signoff/vga.toml` in the same run): 102.1 x 91.4 um, `vga.area_um2` 9331.9, extracted wiring
capacitance `vga.wiring_fF` 1108 fF in all: low-threshold units, 8 in each Gm and 16 in each TIA inverter, on the
rail vreg that rx_bias regulates against gm x Ra of two gm cells (doc/vga_rail.md), and the 20 fF route a side to
the four slicers (cw_sp / cw_sn). Its own row, the DCOC corner on the extraction, is 40.6 kHz at fast (limit
1 MHz). Its stage bandwidth in this run's bench vga is 3.30 / 2.84 / 3.77 GHz at tt / slow / fast against the
architecture's 3 GHz (pending vga_stage_bw). The crossing rows of bench vga, frontend and slicer (signoff/rx.toml,
`at` on the slow corner at -20 and 27 C and on the fast corner at 100 C and 1.71 V) are in the table above: the
pair's gain at codes 0 and 7 within +-1.5 dB of tt everywhere (worst ff, 1.71 V, 100 C at code 7, 6.29 dB against
7.69), code-0 compression 452 mVppd at fast and 529 at ff hot, boost 16.07 dB at ss, 1.71 V, -20 C, the slicer's
5 mV resolved in 286.1 / 263.3 ps at ss, 1.71 V, -20 / 27 C, its clock now through clkbuf's own gate and drivers.

![The drawn VGA](doc/vga_layout.png)

`doc/vga_layout.png` was drawn by layout/plot_layout.py from the GDS that `make layout` writes. The eye at the
slicer input over the counted bits at the RTL's codes is in `doc/eye_slow.png` and `doc/eye_tt.png` (drawn by bench
lane in this run), the training of the logic bench's first case in `doc/training_trace.png` (tb/plot_training.py on
this run's logic-bench trace), the channel's loss in `doc/channel_loss.png`, and the datasheet, generated from this
run's `spec/values.csv` by `doc/make_datasheet.py`, in `doc/datasheet.md`. The jitter tolerance curve over 1 to
100 MHz at tt in `doc/jtol.png` with its table `doc/jtol.md` is older (`make jtol`, from a bench-model run on 3fe0a97
with the jitter code uncommitted): it is not from this run and is to be redrawn (design review BR12). In this run the
model's own training at seed 1 chose CTLE 5 / 4 / 5 and VGA 4 / 2 / 5 at tt / slow / fast, and its 10 MHz jitter
tolerance is 0.55 / 0.46 / 0.44 UIpp (the stretch row asks 0.2).

The clock path in this run (bench clkbuf and bench pi at tt, slow, fast and ss, 1.71 V, -20 and 27 C; clkbuf also at
ff, 1.71 V, 100 C): clkbuf's delay moves 0.030 to 0.045 ps per mV of the interpolator's amplitude (FR6: 0.60 to 0.79
on the former clkbuf at ss, 1.71 V, -20 C), a code-like step of its input settles at ck within 1 ps in 0.86 to
2.52 ns (worst ss, 1.71 V, -20 C), its duty error is at most 6.94 ps and its ck-to-ckb skew at most 6.99 ps, and it
draws 1.17 mA at tt (budget 1.2). From the real interpolator over the 64 codes, the smallest step is 2.52 deg and the
INL 7.75 deg at worst (ss, 1.71 V, -20 C and fast), ck's duty error at most 9.0 ps, ckb's 8.6 ps and the skew 8.6 ps.
Bench pi reads each code on the 2 ns retime grid; at ss, 1.71 V, -20 C a code's step is not yet within 1 ps of
settled at its earliest reads, and the run prints how far it can be there from its own step 63 -> 0: at most 1.43 ps
(pending clock_step_settle).

The run took 15.1 minutes of wall time and 97.4 CPU minutes (within the 30 minutes that CI aims at and the 200 CPU
minutes of the work's rules, on this machine). By bench, in CPU minutes from the run folders' CPU lines (or, for the
plain decks vga and frontend, their run folders' times; `doc/bench_cpu.py` on the run folder): lanes and their model builds 31.5 (lane and model at tt /
slow / fast 10.0 / 10.3 / 11.2), pi 12.6, slicer 12.4, flow 9.1, vga 8.0, dr5 5.8, idle_wake 4.8, demux 2.1, thr 1.8,
frontend 1.1, clkdiv 0.8, logic 0.6, clkbuf 0.4, and the faults' reruns 7.6. This machine is faster than the one of
the earlier CI runs: `.ci/run` on a clean clone of a056358 (the last session's tree) took 17.1 minutes and 101.0 CPU
minutes here, where it took 33.3 and 188.8 there. Against that run on this machine, the benches' cuts of this issue
(design review FR17; doc/failures.md) took 9.4 CPU minutes off before the new crossing rows (91.6 against 101.0;
those rows' runs took 5.8): short of the 25 that the issue asked (pending ci_cpu_cut). By bench, a056358 against
0368fc3: vga 13.6 / 8.0, frontend 3.7 / 1.1, idle_wake 6.5 / 4.8, dr5 6.0 / 5.8, lanes and models 31.8 / 31.5,
slicer 9.4 / 12.4 (its slicers now clocked through the real gate and drivers), pi 8.0 / 12.6 (two crossing runs and
a longer deck).

## Outside CI: the lane at the crossings

`make crossings` on 7ec2e2c's tree (the same circuits, benches, model and logic as 0368fc3; signoff sim of bench lane
at the slow corner's silicon, supply and R and C at 27 and -20 C, 2026-12-21, 20:14 to 20:25 UTC): each lane builds
its model at the crossing, trains through the RTL and runs the transistor lane with the RTL's codes.

| Crossing | CTLE | VGA | PI | dLev code (model's mV) | Trims | Words to done | PRBS7 errors / bits | Eye (mV) | Energy (pJ/bit) | Model eye error | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.71 V, 27 C | 4 | 3 | 11 | 47 (173.41 mV) | 31/31/31/31 | 18209 | 0 / 127 | 272.10 | 8.199 | 4.81 % | 525 |
| ss, 1.71 V, -20 C | 4 | 3 | 8 | 45 (168.61 mV) | 31/31/31/31 | 15904 | 0 / 127 | 278.52 | 7.823 | 6.74 % | 546 |

Also outside CI on the same clkbuf (394f00d, as in 0368fc3; signoff sim, 2026-12-21): bench dr5 and bench idle_wake at
ss, 1.71 V, -20 C gave 0 clk125 edge errors and 0 ck runts (design review DR5 and R2-3; idle_wake's wake_ck_delay
2052.4 ps); bench thr at ff, 1.71 V, 100 C, a crossing that no row of it names, gives a threshold span of 242.1 mV
each way against 250 (pending crossed_ff_hot_thr). These are not in the table above.

Not run in this session: the clock path over mismatch samples (bench clkbuf and bench pi run at nominal devices only;
pending clock_mismatch); bench frontend, dr5 and idle_wake at ss, 1.71 V, 27 C on the final clkbuf; the whole of CI
on the commits after 0368fc3, which change text, the datasheet's generator, one comment in spice/clkbuf.spice and the
slicer and thr benches' shared clk_in include (bench slicer and bench thr at tt gave the same figures as the CI run).

## The two commands

On a fresh clone (the machine's ngspice 45, Icarus 13, Yosys, Magic, KLayout, Python 3.11 and `signoff` on PATH):

    make lane     # the main job: the typical-corner lane -- model, the RTL's training on it, the transistor lane
    make test     # the tests: pytest and both sign-off runs side by side (what CI runs: .ci/run)

Both create the virtual environment `.venv` from `requirements.txt` first (cocotb among them) and draw the VGA
(`make layout`: layout/vga.tcl in Magic writes build/layout/vga.gds, which the benches extract). `make lane`
leaves the eye plot in `doc/eye_tt.png` and the runs under `build/signoff/rx.sim.lane/`. While designing, one
bench at one corner: `make bench B=vga` (or `signoff sim signoff/rx.toml vga --corner tt`); `make logic` runs
the logic bench alone.

## Sign-off

The project needs the tool `signoff`. Its configurations are `signoff/rx.toml` (the lane, every block and the
model; it includes the locked limits `signoff/rx.limits.toml`) and `signoff/vga.toml` (the drawn VGA alone, kind
analog: DRC, LVS and one row of its own); `make test` runs both. Each run's last line is its verdict, and only
`SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means every failure stands on the pending list `signoff/pending`,
which `make test` prints, each row with its reason and best figure.

## Where things are

| Path | What |
|---|---|
| `spice/` | the ten leaf blocks, one subcircuit a file, and the lane top `rx_lane.spice`; `thr_dac_bandgap.spice`, the threshold DAC with a bandgap rail, in no configuration yet |
| `layout/` | `vga.tcl`, the VGA drawn in Magic from the kit's device generators; `plot_layout.py`, its picture |
| `benches/` | one ngspice deck a block bench (`slicer.py` drives its offset search); `lane.py`, the command of benches `lane` and `model` |
| `rtl/` | the logic: rx_deser, rx_prbs7, rx_cdr, rx_offset_cal, rx_train, rx_regs, rx_logic |
| `flow/` | the logic's physical design: `run.sh` with `config.mk` and `constraint.sdc` for the stock OpenROAD flow on sky130hd; `bench.py`, the command of bench `flow` |
| `tb/` | the logic bench (cocotb on Icarus, around the model), the reset test, `train_lane.py` for bench lane |
| `channel/` | the bench's link (RLGC ladder, connectors, pads, AC caps), PRBS7 transmitter, clock source |
| `model/` | channel through scikit-rf, block responses per code, pulse responses and eyes, the lane object, the training algorithms in Python |
| `tests/` | pytest tests; `cases/` the behavioural reference lane and its codes; `faults/` planted bugs |
| `doc/` | block interfaces, training contract, register map, review table, design failures, the datasheet and its generator, plots |

## Limits and open items

What `signoff/pending` lists, in words (each row there has its reason and best figure):

- **Not in CI yet:** the PI arrival-time sweep of the second review (R2-1) is written (benches/pi_arrival.sp: 0 runts
  and 0 clk125 edge errors at tt, slow and fast outside CI, last sessions) but costs 6 to 8 CPU minutes a corner, and
  its arrival steps reached 54 to 84 ps against 50; its per-corner calibration is in the deck and not yet run.
- **Crossed corners:** the data path and the clock path now hold in slow silicon below 100 C and at ff, 1.71 V,
  100 C: their crossing rows are met in CI (above), and the lane at ss, 1.71 V, 27 and -20 C carries its 127 bits with
  no error (`make crossings`, "Outside CI"). Still open there: the threshold DAC's span misses 250 mV at ff, 1.71 V,
  100 C (242.1 mV, bench thr outside CI; pending crossed_ff_hot_thr, until the bandgap-referenced DAC); the real
  interpolator's code step at ss, 1.71 V, -20 C settles at ck within 1 ps in up to 3.18 ns, and a step of several
  cells leaves a tail of about 5 ns at slow through clkbuf's self-biased inverters, which the model's PI table holds
  6 ns a code for (pending clock_step_settle). The figures of this README hold at the three locked corners and at the
  crossings named with them, and no wider.
- **Unmet aims:** the issue's cut of 25 CPU minutes from CI before its new rows reached 9.4 on this machine (pending
  ci_cpu_cut); bench lane with its model's build takes 10.0 to 11.2 CPU minutes a corner here against the aim of 12,
  but 16.4 to 19.2 on the earlier machine (pending lane_cpu); the logic is 43,244 um2 after synthesis against the architecture's aim of 25,000 (no attempt at area
  yet). Two cases of tests/test_jtol.py, written for the CDR's earlier, faster loop, stand as listed misses (strict
  xfails).
- **Budgets and margins of the new data path:** the drawn VGA's stage bandwidth at slow is 2.84 GHz with the route
  (3 GHz a stage); its rail spreads over mismatch (code-0 gain -13.2 to +2.0 dB over 30 samples); the VGA with its
  regulator takes about 5.1 mA at ff, 1.71 V, 100 C (5.0); a slicer draws 407 uA at tt (four over the 1.5 mA of
  slicers and DACs); the VGA has a second DC state with both DCOC integrators at 0 V, which the benches start away
  from; bench thr takes its input CM from an estimate; the model's slicer takes the trim as linear from trim codes
  16 and 48 (5.55 mV a code at tt) where bench slicer measures 3.29 mV a code over 0 to 63, and clocks its slicer through a hand copy of the
  former clkbuf's driver where the slicer benches now use clkbuf_drive. LR1's `agc_spare` is
  met at the least it allows at slow and fast (2 codes).
- **Open design items:** the threshold DAC's full scale still follows vdd in the lane (a bandgap-referenced DAC,
  spice/thr_dac_bandgap.spice, meets bench thr at every corner at block level and waits for the training's dLev
  target to move with it); the termination stretch row misses at slow and fast (58.4 and 42.4 ohm) until
  the leg trim of design review DR8. With the CTLE's planted fault (a pair 10 times too narrow) the model's
  training ends done on an 11.5 mV eye: the training does not yet refuse a lane whose eye is nearly closed.
