# Design failures

Each failure met while designing, a few lines each: what was seen, its cause, the fix. Figures name the
bench (or scratch deck) and corner that showed them. Newest block work last.

## Channel and transmitter

- **S-parameter run took 412 s.** ngspice stored every node of four 7800-element copies at 20000 points with
  the SPARSE solver. Fix: save only the port nodes, KLU, a 5 MHz grid (about 40 s).
- **PRBS superposition check off by 248 mV.** The comparison ran past the last bit, where the TX holds its
  level. Fix: compare until the last bit plus the channel delay (agrees within 1 mV).
- **The 150-section ladder dominated the lane transient** (35.7 s for 80 ns of TX and link alone). Fix: 60
  sections of 5 mm, four skin and three dielectric branches on fixed corners (7.4 s); -SDD21 at 1 GHz 14.265 dB;
  the lumped ladder's slow-wave effect moves 3.8 mV from the main cursor to the -1 cursor (2.4 % of the peak).
- **Skin fit with free corners did not converge under Rs tuning** (14.09 to 14.31 dB). Fix: corners fixed a
  decade apart, only the resistances fitted by non-negative least squares.
- **Three skin branches over 10 MHz to 10 GHz left 8 % ripple** (13.1 dB at 1 GHz). Fix: four branches fitted
  from 3 MHz.

## Front end (rx_term, rx_bias, ctle)

- **CMFB amplifier tail in triode.** The lvt pair at w=4 l=0.3 needed 0.77 V of Vgs at 100 uA and left the tail
  at 0.08 V: CTLE CM 150 mV low. Fix: a wider pair.
- **A single CMFB loop left -19 mV at slow.** The amplifier's diode current set the whole PMOS load through an
  8:1 mirror, so the CM error followed the tail ratio at unequal drain voltages. Fix: half of the load
  self-biased from the centre tap, half driven by a separate five-transistor amplifier.
- **That amplifier's gain was 13** (L 0.15/0.35): -11 mV at tt, -20 mV at slow. Fix: L 0.5 pair, L 1 mirror
  (0.7 / 5.0 / 2.4 mV at tt / slow / fast, bench frontend).
- **pfet_01v8 at L 0.35 carried 0.37 uA/um at 0.95 V Vgs.** Fix: pfet_01v8_lvt loads (about 33 uA/um).
- **First degeneration peaked only 11.9 dB at code 7**; a w=2 switch measured 520 ohm, not the 280 ohm
  estimated. Fix: RL 331 ohm, base RS 1.29 kohm, caps 20 % larger, cap switches twice as wide (13.9 dB, tt).
- **First vcm_t replica gave 1.13 V.** Fix: tails retargeted to 0.30 V (vcm_t 1.076 V at tt).
- **Bench printed `g10m = ...` from `meas`**, which signoff reads as figures. Fix: single-point AC runs and `let`,
  other output as `info:` lines.

## VGA

- **Trip point depends on finger width.** A w=1 replica driving w=16 inverters left the TIA input at 0.80 V and
  pushed 230 uA through Rf. Fix: every inverter from one w=2/w=4 unit, the rx_bias replica the same unit.
- **First offset loop limited by its own sense inverter** (gain about 11): 3 to 9 mV closed-loop offsets over
  six seeds. Fix: a four-high stacked sense inverter, four wide (at most 5.2 mV over 30 samples, bench vga).
- **`m=N` without `mult=N` overstated mismatch** (15.6 mV closed offset on one seed): the kit then treats N
  fingers as one device. Fix: always `m=N mult=N`.
- **First gain legs off** (-1.75 to 13.8 dB). Fix: leg lengths retuned (0.2 to 14.3 dB, tt).
- **DCOC corner 104 kHz at fast, code 7** (1 Mohm, 2.45 pF). Fix: 1.33 Mohm, 2.9 pF (67 kHz fast, 35 kHz tt).
- **Bench vectors made inside an analysis plot vanished at the next analysis.** Fix: keep them in the const plot.
- **Junction areas moved the VGA stage bandwidth from 6.2 to 5.3 GHz at tt** (bench vga; issue 7 adds ad/as/pd/ps
  to every transistor). Cause: drain junctions on the internal and output nodes. No repair needed: the stages
  stay at 3.8 GHz or more at slow; CTLE peaking and boost did not move.
- **Gain floor by fewer Gm units (6 to 4)** gave -6.4 to 7.7 dB but the code-0 compression fell from 445 to
  317 mVppd at tt: with the pair below 0 dB, the Gm inverters' 440 mVppd input range sits at the pins. Fix: a
  resistor attenuator ahead of stage 1.
- **Attenuator alone (-6 dB)** left the compression at 444 mVppd and dLev = 150 mV at VGA code 2.1 at fast:
  the stages still ran near 0 dB at code 0 and the attenuator's load cost the CTLE 2.2 dB. Fix: feedback
  resistors x1.15 (about +2 dB a stage) and the attenuator at -10.6 dB (737 / 841 / 884 mVppd at code 0).
- **The higher stage gain raised the DCOC corner to 93.5 kHz at fast, code 7.** Fix: integrator resistor 1.33 to
  1.86 Mohm (66.8 kHz nominal, at most 73 kHz over 30 samples).
- **The code-step settling figure moved with the time step** (48 to 110 words, one sample): ngspice's default
  reltol is too coarse for a 2.38 mV band. Fix: reltol 1e-5 for the step transients.
- **The compression sweep ended before 1 dB** in 3 of 30 slow samples. Fix: sweep to +-1.0 V at the source.
- **Bench traps (ngspice 45)**: a vector made with `let const.x` after an analysis is not found by bare name
  later (make accumulators before the first analysis); there is no `sgn`; `alter` takes a vector, not an
  expression; `save` also limits what `op` keeps.
- **Drawing the VGA (layout/vga.tcl), first DRC on the written GDS: 1261 Magic errors.** Causes: an xhigh-po
  resistor within 0.48 um of a p-tap (poly.9), tap li overlaps (li.5), via pads 0.11 um from the sense stacks'
  connectors (met1.2), qp's met3 0.5 um from the MIM where 1.34 um is needed (capm.11, met3.3d), lone gate pads and
  via stacks under minimum area (met1.6, met3.6), n-tap rows past their well (diff/tap.10). Fix: the tap column
  moved, li widened, connectors and the qp drop moved, fills added, taps inset (0 errors, signoff run of
  signoff/vga.toml).
- **First LVS of the drawing: o1 and outp split** by a met2 gap between each TIA's output bar and its feedback
  bus. Fix: the bus starts at the TIA (match, `signoff extract signoff/vga.toml vga`).
- **The bent xhigh-po resistor failed LVS's 1 %**: 12 segments of 21 um extracted as l 254.63 (+1.04 %). Fix: 12 x
  20.78 um, extracted l 251.99 against the schematic's 252.
- **The attenuator's inner units (l 0.25) cannot be drawn** (the generator's least l is 0.5). Fix: the two units,
  joined at an unloaded midpoint, are one l 1.71 unit across the axis (671.7 against 670.9 ohm at tt).
- **The 38 x 38 um integrator capacitors exceed the generator's 30 um unit.** Fix: two 25 x 28.8 um units
  (m = 2), 1440 against 1444 um2.
- **A layout proc named `port` hid Magic's own command** ("wrong # args"). Fix: renamed.

- **The drawn VGA's stage bandwidth at slow was 2.98 GHz** against the architecture's 3 GHz a stage (bench vga on
  the extraction, sign-off run on a61e503): the inverters' own drain metal ran beside their source metal over the
  whole finger, three drain straps crossed the gate plates, and the feedback bus sat close to the x-side resistor
  contacts, so x1 and o1 carried 23 fF a side, a third of it as coupling across the TIA and Gm2 (each fF of which
  costs three to four times one to a rail: a scratch deck at slow, code 7, with each node's wiring removed in turn).
  Fix (one attempt, kept): drain metal only around each via, the output as a metal-2 bar over the drain vias with
  a riser beside the gate plates, the correction inverter's output likewise, the bus 0.67 um clear of the
  contacts, and poly bridges across the n/p gap in place of the outer gate bars. x1 17.7 fF, o1 17.0 fF a side;
  stage bandwidth 3.97 / 3.17 / 5.13 GHz at tt / slow / fast (bench vga, signoff sim); every other figure of bench
  vga unchanged, boost at slow 14.25 dB, signoff/vga.toml SIGNOFF PASS. With wire resistance extracted too (a
  scratch RC configuration) the slow figure is 2.88 GHz (2.77 before): the bridges and short drain metal add
  resistance that sign-off's capacitance-only extraction does not see; it stays on the pending list.

## Slicer and threshold DAC

- **Trim stuck at one decision.** One side's trim plates were driven through a minimum inverter, the other
  straight from the code, so the sides differed by 2 fF. Fix: equal internal drivers on both sides.
- **NAND SR latch on x/y gave hysteresis** (its input load depended on its state). Fix: equal buffers first.
- **NOR SR latch added 110 to 160 ps.** Fix: a latch with direct set/reset drivers and a weak keeper (resolve
  322 to 226 ps at tt).
- **Full code/complement trim array** put about 30 fF of dead capacitance on dp/dq: resolve 450 ps and a 30 mV
  residue between cycles. Fix: offset-binary decoded to sign-magnitude inside (half the array), precharge W 2.
- **Dropping the dp/dq precharge** left wrong decisions. Reverted.
- **Centre trim step 4.1 to 4.3 mV** (over 4 mV). Fix: six always-on ballast units a side (3.1 mV).
- **Threshold pair's gain ratio 1.2 to 1.6**: the aux pair saw ideal gates, the main pair a series switch.
  Fix: always-on copies of the series switch in the aux gate path.
- **Threshold span 237 mV at slow** (row fails): the DAC's CM (vdd x 63/128) sat below the input CM and the
  ratio fell to 0.90. Fix: the shunt resistor's centre held by a replica inverter (277 mV at slow, bench thr).
- **Bench traps**: `>` in a `let` is an output redirection; `vector(1)` drops the assignment; `meas` prints
  figure-like lines. Fixes: `if`, length >= 2, meas output to /dev/null.
- **Resolve time lost to junction capacitance and a real clock edge** (issue 7): areas and a clkbuf-like ck edge
  took the 5 mV resolve at slow from 325 to 426 ps. Slow steps: the x to xb buffer (80 ps), the q-rising path
  (one stage longer than q-falling), the core-Vt tail and cross NMOS, the ballast units. Fix, over 19 recorded
  tries (bench slicer scratch runs at slow): lvt cross-coupled NMOS and tail (W 16), ballast units removed, an
  own xb inverter and lvt x/y buffer, larger q driver PMOS, cross PMOS W 1.2, W 4 series and threshold
  switches: 273.9 ps at slow (bench slicer). Rejected: a W 3 lvt cross pair (both sides fall), q driven
  straight from x (its swing couples back), W 0.6 precharge (incomplete), a W 24 tail (40 fF ck pin).
- **Trim search found a different threshold from the one in use**: with `cal` high the pair's gates were tied
  through W 0.42 switches to a bare `incm` node, so kickback set another threshold (sample 1 left 16.8 mV off
  after trim). Fix: 45 fF MOS capacitor on `incm`, W 8 gate shorts, W 4 series switches (worst 6.0 mV after
  trim over 30 samples, bench slicer).
- **Threshold gain fell when the series switches grew**: the threshold pair's copy switches stayed W 2 behind
  W 4 series switches (gain 0.85, thr_low 249.8 mV, scratch run of bench thr). Fix: copy switches W 4.
- **MOS capacitor written with the wrong pin order** (`incm vss vss vss`: drain on incm, 2 fF). Fix:
  `vss incm vss vss`, 45 fF; found in a scratch AC check.
- **Threshold span short at tt** (bench thr): with the slicer bench's real sources and the revised slicer, the
  slicer referred the DAC's span x0.85 (250 mV against the architecture's 265). Fix: thr_dac attenuator from
  1/6 to 1/5 (392 / 492 / 329 mV at tt / slow / fast, bench thr).

- **The threshold DAC's full scale followed vdd** (bit drivers from vdd into R-2R ladders: span -5.0 / +5.0 % at
  1.71 / 1.89 V, scratch deck at tt), where the architecture asks for a ratio that follows neither vdd nor the
  resistor corner. Three attempts at a rail `vh` for the bit drivers from a small bandgap inside thr_dac (no new
  port), each run on a scratch copy (bench thr at tt, slow, fast; a scratch deck of thr_dac alone at tt, 64 codes,
  vdd and resistor corners), 2026-12-20:
  1. Kuijk bandgap (0.68 um PNPs, 1:8) with a five-transistor amplifier driving a PMOS pass device; 3R pull-ups to
     vdd on each output to restore the output CM (an ideal 1.3 V rail without them dropped the CM by 86 mV and the
     slicer's ratio from 1.17 to 0.78). Span within 0.35 % over vdd, but about 20 dB of loop gain: the rail sagged
     34 mV over the codes (end steps 1.40 LSB) and one code step took 197 ns to settle. Not kept.
  2. Cascoded amplifier, a larger pass device, Miller and 1.6 pF on the rail: vdd -0.09 / +0.09 %, settling 37 ns,
     but the resistor corner still moved the span +0.48 / -0.28 mV (today's -0.49 / +0.34 mV): the small PNPs'
     delta-VBE moves with their current, and the drivers' on-resistance is a share of the ladder. Not kept.
  3. 3.4 um PNPs, low-Vt drivers from vh, a 1.8 kohm triode PMOS at the top of each bandgap leg: vdd -0.06 /
     +0.06 %, resistor corner +0.03 / +0.04 mV (6 and 12 % of today's), steps 0.92 to 1.06 LSB, 48 / 39 / 64 uA at
     tt / slow / fast (1.06 to 1.14 x today), loop gain about 40 dB with 78 deg or more of phase margin; rows
     thr_high, thr_low and thr_monotonic met at every corner (input-referred +-299 / +-281 / +-289 mV). Met at block
     level (spice/thr_dac_bandgap.spice, in no configuration), not yet in the lane: the training's dLev target code (43, "150 mV" on today's +-410 mV span) would give
     about 109 mV on it and must move to 47 in rtl/ and model/ together, and the model, logic and lane benches
     rerun. The input-referred span still moves about -3 / +5 % with vdd through the slicer's own ratio.

## Phase interpolator and clock buffer

- **4 ns of the pi took 75 s.** A 2 ps maximum step and per-cell multiplexers (about 1100 devices). Fix: 10 ps
  step, a two-level tail switch with no per-cell logic, KLU (about 12 s per 6 ns).
- **MIM cap given three pins** ("Too many parameters"). Fix: cap_mim_m3_1 has two.
- **First phase table: min step -66 deg, INL 60 deg.** Pairs hard-switched at 0.6 Vpp a pin; a five-deep XOR
  ripple decoding in 1.2 ns; quadrant drivers too weak (all tails off for 0.5 ns). Fix: 0.3 Vpp a pin, an XOR
  tree at most three deep, stronger drivers (bench pi: min step 1.5 deg, INL 7.0 deg at tt).
- **Tail headroom**: input CM 1.0 to 1.1 V left the tails at 0.22 to 0.28 V. Fix: input CM 1.2 V.
- **PI code not retimed (first cut)**: the decode's carries moved extra cells for about 250 ps, so the phase
  table was clean only 1.9 ns after a step and a running-clock code step would glitch (DR5). Registering the
  decoded lines would not have helped: at each quadrant boundary 15 cells changed both switch levels. Fix: each
  cell holds an even/odd leg select, the pair behind each leg is shared, so one cell moves a step; two ranks of
  flops on a 2 ns clock from the pi's own output (rank 1 samples the Gray code: old or new, never a mix).
- **Retiming without delay** switched the cells 40 deg after an output edge at tt. Fix: four inverters of
  delay (70 to 100 deg after the falling crossing).
- **DR5 failed at slow and fast at power-up** (a 279 ps ck pulse at slow; at fast two short pulses and a 7.52 ns
  clk125 interval), all at 3.4 to 4.1 ns, before the pi's first code reached its cells; none at a code step.
  Fix: the lane and the bench hold the dividers' reset for 6 ns (0 errors at all three corners, bench dr5).
- **clkbuf skew 31 ps, then duty error 28 ps**: PMOS at Wp/Wn 2 too weak. Fix: Wp/Wn about 3 through the
  chain, a slower NAND, a smaller ckb pre-driver (6.9 ps duty error, 10.9 ps skew, bench clkbuf tt).
- **clkbuf duty error 17.4 ps at slow** (budget 15): the ck pre-driver's pull-down too weak for its fan-out
  left ck 7 to 10 ps short, and the bench's 0.9 V threshold above the slow corner's 0.855 V mid-rail added 8 ps
  on 100 ps edges. A first retune (N 1.5 / 1.1) overshot (+11 ps at tt): the stage moves duty by 45 ps per um.
  Fix: N 1.25 in the ck pre-driver, 0.75 in ckb's (1.4 / 5.4 / 6.1 ps at tt / slow / fast, bench clkbuf).
- **PI phase table read before the code settled (bench pi; `pi_monotonic` -0.91 deg at slow once junction
  areas were added).** A fixed 3.5 ns code grid against the pi's 2 ns retime clock, read 4.5 ns after each
  change, read three codes in four 0.3 to 0.5 ns after their cell switched, and at slow some before it; clkbuf's
  AC coupling also leaves a tenth of each step with a 2.2 ns time constant. Fix (the bench, not the circuit):
  the code steps with the retime clock, each phase is read 1 ns after the moving cell switches, code 0 is held
  15 ns and re-read after 63 to 0, late reads are counted (smallest step 1.26 deg, INL 8.55 deg at slow).

- **Idle bench (R2-3), first timing plan wrong**: it assumed clk125 first rises at the 4th ck rise after the
  divider reset; a probe run showed the 2nd (clk125 toggles where clk250 rises). Fix: the entries and wakes placed
  from measured times (bench idle_wake header). Its first tt run woke nowhere between 124 ps before and 63 ps
  after clkbuf's retime edge; fix: the wakes 0.1 ns later, one within 30 ps of the edge at every corner. Its
  stopped-level window took in the last ck pulse (1832 mV); fix: the window starts at the last ck fall.
- **The idle bench's counters, tried on faults in scratch copies** (runs outside the project): a 0.3 ns rstb
  pulse gave clk125_edge_errors = 2 (6 ck rises and 6 ns between two clk125 rises); clkbuf without its retime
  flop let a 280 ps ck pulse through at one wake, which the divider counted and stayed in step with, so only the
  runt counter saw it (ck_runt_pulses = 1). Both counters stay.

- **PI arrival bench (R2-1), first design**: 21 ideal transmission lines and a multiplexer for the swept delays
  gave 31,088 time points in 18 ns (865 s) and then "timestep too small". Fix: a ramp-and-threshold delay (B
  sources and capacitors) on the flops' clock. ck2's phase against clk125 differs by corner at start-up, so a
  delay counted from clk125 swept the wrong half of ck2's period at slow; fix: the flops' clock is taken from ck2.
  The copied flop's Q rises 58 to 83 ps slower than it falls at tt (gaps up to 131 ps); fix: rising steps launch
  earlier by the tt excess, which leaves 54 / 84 / 78 ps at tt / slow / fast (open: the bench is not in CI).

## Dividers and demultiplexer

- **clk125 led clk250 by 48 ps; ck to clk250 took 400 ps**: outputs taken from loaded complement nodes. Fix:
  a three-inverter driver from each flop's storage node (4 ps skew, 316 ps, bench clkdiv tt).
- **Counter on ck's falling edge** left the demux word register 227 ps of hold at tt. Fix: counter on the same
  rising edge as the shift registers, and a delay pair in the demux's clk250 path (355 / 610 ps at tt).
- **clkdiv bench: 47 false errors at slow**: it sampled 0.5 ns after the ideal edge. Fix: sample 0.95 ns after.

## Lane bench

- **Reference lane slow** (17 minutes): the behavioural flip-flops' ideal switches cut the time step. Fix:
  XSPICE flip-flops behind bridges (about 2.5 minutes, with the lighter channel ladder).
- **PI phase table: code 0 off by 9 deg**: it was measured while the PI and clkbuf were still starting from the
  operating point. Fix: the first code is held longer (power-up).
- **A 64-code phase table per corner cost 10 minutes** before the pi's retiming and more after (230 ns of pi at
  3.5 ns a code). Fix: the lane reads code 0, predicts the code from the nominal 5.625 deg a step, and measures
  that code and its three neighbours on each side (the pi bench still measures all 64 for its rows).
- **Phase readings one code ahead on the reference lane**: the reading waits for the transistor pi's retiming
  latency, which the ideal pi lacked. Fix: the reference pi delays its code by 3 ns.
- **Lane ran in 2.5 GB**: ngspice kept every node. Fix: `.save` only the vectors the bench reads.
- **`make lane` failed on a clean clone** though the lane met its rows: `signoff sim` exits non-zero while a
  row of the bench is not built (model_eye_error). Fix: the job keeps the log and checks for the eye plot,
  which the bench writes only after every figure (removed before the run, so a stale plot cannot pass).
- **channel_loss errored in the sign-off run**: bench `model` lists every block in `cell` but only ran the
  channel, so signoff refused its figures ("never read $SIGNOFF_NETLIST"). Fix: the model bench measures the
  front end's AC transfer at the corner through the netlist (model/blocks.py), the model's first block figure.
- **The lane at tt stopped at its last time point in one CI run** ("timestep too small" at 92 ns, a step of
  1.25e-23 s, trouble at vrstb#branch): ngspice's last step before the final time was one rounding unit long,
  so its capacitor companions went singular. The same deck with other file paths passed; its operating point
  differed (7.786 against 7.809 mA), since the latches' power-up state is not unique. Fix: each transient runs
  1 ns past what the bench needs and is paused at that time (`stop when`); the bench checks that the run
  reached it.
- **Front end at 64 code pairs in one AC deck** took 4.3 GB (about 10,000 kit devices) and was killed. Fix: 15
  pairs (the CTLE row at VGA 3, the VGA row at CTLE 4) combined into all 64; four corner pairs measured in the
  same deck agree within 0.001 dB (model/blocks.py).
- **PI table from four pi+clkbuf copies with multi-bit jumps** was killed unfinished after 287 s of CPU. Fix:
  one copy stepped along a chain of 16 codes, one Gray bit a step, 4.2 ns each, 20 ps step limit.
- **PI phase read at the first ck rise after a code arrives** was 5 to 14 ps short of the settled phase (ck
  settles over several periods). Fix: the settled phase is extrapolated from the last rises before the next
  code; a partial rise is detected; an extrapolation over 3 ps fails the run.
- **A Gray step reached the cells 4.9 ns after the change at tt**, outside the 2.1 to 4.2 ns window that the
  model assumed. Fix: arrivals are accepted 2.0 to 5.2 ns after the change.
- **The first slicer decision from the operating point** gave a sampling delay of 62 ps against 49 ps after a
  full reset phase. Fix: ck starts high, resets for 500 ps, then rises once.
- **Bench `lane` printed the model's eye under the lane's name**, so row `eye_height` got two values. Fix: bench
  lane prints no figure of the model's own training.
- **The lane bench's pre-runs** (front-end run and PI readings at default codes, DR13) went once the codes came
  from the RTL's training on the model; the reference lane (no kit, no model) runs at fixed codes from
  tests/cases/reference_codes.json.
- **Slicer-pin loads left at the old slicer's values** in benches vga, frontend, pi, dr5, clkbuf and the model's
  block runs (inputs 15 fF, ck 10 fF each) after the slicer's redesign raised them to 18 to 22 fF and 21 to
  28 fF; found reading the change before stopping. Fix: 20 fF inputs, 25 fF ck pins; every row stayed met
  (signoff sim of those benches, model, lane and logic at their corners), VGA stage bandwidth 4.8 to 4.5 GHz
  at tt.
- **Device bypass (ngspice BYPASS) to cut CI's CPU broke operating points**: tried on every run through
  `[spice] options`. The model's PI-table deck at tt fell from 133 to 93 s of CPU with its settled phases within
  0.4 ps, and the whole lane at tt at fixed codes moved its eye by -0.42 % (203.36 to 202.50 mV) for 13 % less
  CPU; but at fast the model's front end came out the same at every VGA code (not traced further; bypass acts in the
  operating-point iterations too), so the AGC climbed to VGA 7, training chose CTLE 0 and the lane at fast counted 31 errors in 64 bits;
  at slow the PI table's first code was still 4.1 ps from settled at its end. Fix: bypass is not used. The PI
  table's power-up hold is 8.5 ns (the first code settles over about 8 ns at slow).
- **The threshold DAC's table took 25 to 40 s of CPU a model build**, almost all in the kit's parameter expansion
  of 64 DAC copies. Fix: one copy, its code bits altered between 64 operating points (1 s, the same outputs to
  1e-9 mV, model's DAC run at tt).
- **A model build waited on its runs one after another** (the PI table about 130 s of the build's 200 s), on the
  lane bench's critical path. Fix: the PI table runs in a second thread beside the other block runs (each run
  still one ngspice process with one thread); each run's CPU is read from its own resource usage.
- **The PI table in two halves side by side (three ngspice a build) ran the machine out of memory** in the CI
  run on 88ab79a: each ngspice holds the kit's models (0.8 to 1.4 GB), six builds start together at CI's start,
  and with another run on the machine the kernel killed four of them (bench lane at fast, bench model at slow
  and fast failed). Fix: back to two ngspice a build (the PI table whole, beside the other runs).
- **The front end's 19 code pairs as 19 copies in one AC deck cost about 25 s**, 14 s of it parameter
  expansion. Fix: one front end whose code pins are sources, altered between 19 AC runs (3 s; transfer and
  input impedance within 1.5e-7 dB and 1.2e-9 of the 19-copy deck at tt).
- **A faster operating point through ngspice's transient op (optran) was not a DC solution**: the lane at fast
  found its op in 21 s against 84 s by gmin stepping, but vtrip sat at 0.717 V against 0.879 V and the CTLE
  outputs at 1.59 V against 0.88 V (the big capacitors had not settled). Not used; the lane's op stays at gmin
  stepping (30 s at slow, 84 s at fast).
- **The whole lane's operating point at fast by other convergence settings** (aim lane_cpu): an op-only copy of
  the CI lane deck at fast (run folder of the sign-off run on a61e503), alone on the machine, took 212 s with the
  defaults (Newton fails, dynamic gmin stepping fails, true gmin stepping succeeds); noopiter, itl1=400 and
  rshunt=1e12 each took 210 to 228 s by the same path, and the spice3 gmin ladder (gminsteps 4 or 10) failed over
  to source stepping in 191 to 194 s and found another state of the latches (d0 at 1.89 V against 0 V). Not used.

## Logic and training

- **A lane with no signal "locked"**: with noise alone the PI code's random walk stayed within 4 codes over 256
  words and dLev sat near 0 V, so training went on to the AGC instead of timing out (LR7). Fix: ACQUIRE also
  needs dLev at least 4 codes above the 0 V code.
- **The AGC stepped on dLev's dither**: one code under the target added a VGA step (VGA 3 to 4 in MISSION).
  Fix: a dead band of +-1 code (a training from 33,550 to 19,424 words on the synthetic lane).
- **Eye-scan scores moved with the loops' dither**, so the CTLE choice ranged from 3 to 5. Fix: the scan starts
  from the locked window's mean PI code and mean dLev. Tried and dropped: a one-code margin before a higher code
  wins, and 2 or 8 samples allowed below the edge (both spread the choice wider).
- **rx_train simulated at 1,650 words a second in Icarus**: always_comb blocks re-ran bit-count loops on every
  input change. Fix: adder trees and each module's registers in one packed struct (about 5,000 words a
  second). rx_prbs7 with loops in functions cost 90 us a word; fix: generate wires and `$countones`.
- **The logic bench counted the loop latency twice** (the model's latency_words already includes the demux and
  word register). Fix: the bench's lane runs with 2 words less (LR6).
- **Lock at PI code 32 could not be reached from reset**: codes k and k + 32 are both lock points at half rate
  and the CDR starts at 0. Fix: that case starts from the no-signal FAIL state with the PI code written to 32,
  the far end placed from the measured PI table.
- **The bench's expected trims ignored the threshold DAC's half step at code 32**, which the error slicers see
  during cal. Fix in the bench.
- **A write on the word before the freeze reached rx_train in the freeze word** and was refused instead of
  held. Fix: hold from the synchroniser's idle or freeze.
- **Icarus 13 limits met**: `unique case` is ignored with a "sorry"; a variable index into a packed array inside
  a struct member crashes elaboration; unpacked structs are not supported.

- **rx_logic missed setup by 2.30 ns at slow in the OpenROAD flow** (the flow's own final report, first complete
  run outside CI): clk125's 8 ns held, in one word, the phase detector's popcounts (written as 16-bit SWAR adds, which
  synthesise as full carry chains) into the vote, the phase accumulator and the Gray code; the lock window's sum and
  mean; the training's counters and scan score. Fix in progress on branch wip/flow-timing: the same registers cycle for
  cycle with carry-select loops, quarter-sum comparisons in place of the popcounts and the scan score's products
  formed a word early, which brought the slack to -0.19 ns (a run of 19 minutes at two threads) but made Icarus about
  13 times slower on the lane's training (165 s of CPU against 13 s on the same model, the same codes): not on main.

## Crossed corners (outside CI)

Each block's short bench was run once at the crossings the specification's ranges allow, on a scratch
configuration outside the project (ss 1.71 V -20 C res/cap high; ff 1.71 V 100 C res/cap low; ss res/cap low
and ff res/cap high at 1.8 V 27 C). Fast and hot at low supply and both passive crossings met every row but
the termination stretch row; slow and cold did not. All four stand open on the pending list.

- **VGA gain collapses at ss and cold** (-49 to -22 dB over the codes at 1.71 V, -23 to -5 dB at 1.8 V).
  Cause: Vtn + |Vtp| of the unit inverter is about 1.68 V there, so every inverter runs near subthreshold and
  the offset loop holds x1 150 mV off trip. Fix: open (the inverter VGA needs supply headroom or a bias that
  follows the threshold; not attempted).
- **PI not monotonic at ss, 1.71 V, -20 C** (-1.72 deg, INL 20.4 deg): the steps stall over the last codes of
  each quadrant. Cause not verified (tail headroom suspected). Fix: open.
- **clkbuf duty error 21.9 ps and a 377 ps start-up pulse at ss, 1.71 V, -20 C**: the AC-coupled inputs settle
  slowly and the settled duty is still 16 ps off. Fix: open.
- **Slicer resolve 392 ps and trim range 44.5 mV at ss, 1.71 V, -20 C.** Fix: open.

## Bench model over 8 training seeds

- **DR3's locked PI peak-to-peak is 3 codes (at most 2) at tt and slow over 8 training seeds** (bench model,
  `signoff sim` at each corner on branch modelbench, 2026-12-20): 1 1 3 2 3 2 2 1 codes at tt and 2 2 2 3 2 1 2 3
  at slow for seeds 1 to 8, 2 at every seed at fast. Seed 1, which alone the bench ran before, gave 1 and 2, so
  the row passed. Cause: the CDR's dither in mission (design review SR5). Fix: open in the CDR (SR5's repair);
  the bench now prints the worst over the 8 seeds, so row dr3_pi_pp fails until it is made.

## Training repairs, time-outs and the reset synchroniser (logic)

- **rx_offset_cal and rx_prbs7 took 2.3 ms a word in Icarus** (plain Icarus on tb_rx_logic, random words,
  20000 words: 46 s), seven times rx_train's own cost: rx_offset_cal's thermometer functions were called
  inside the struct's `always_comb`, and rx_prbs7's error tree and history were parts of shared vectors, so
  every node's change re-ran every reader. Fix: continuous assignments, one net for each node (0.34 ms a word;
  the logic bench's cases from 450 to 115 CPU s).
- **A stuck PRBS7 word's test sat in series with the error tree**: the first cut ORed "all zeros or all ones"
  into each error bit, and the count path at slow went from -2.06 to -4.70 ns (scratch synthesis of rx_logic,
  Yosys and ABC on the slow Liberty, OpenSTA against the flow's constraints, flattened, outside the flow).
  Fix: the stuck word's count + 16 from the register, selected at the end beside the tree's sum.
- **The waits' and time-outs' compares fed rx_cdr's window restart and the trims**: ACQUIRE's restart
  waited on its lock test and time-out, and each wait ended on a 12-bit compare with 0; in the same scratch
  synthesis paths from the wait counter were 1.8 ns over. Fix: down-counters loaded with the count less two,
  ending on their sign bit (a flop); CAL's stop and the restart decoded from flops.
- **The AGC and SCAN time-out had no natural case**: a signal lost at CTLE code 0, 1 or 2 ended in FAIL with
  nopair or at MISSION's time-out, and noise of up to 40 mV rms at the slicer left the training done at tt
  (the model's runs, seed 1). A VGA whose gain a code is 0.45 dB, against the 1.85 dB that the AGC's step
  table assumes, takes 8 steps and reaches it at every seed tried (seeds 1 to 3): the case the logic bench runs.
- **The MISSION time-out case read the FAIL word as MISSION's first** (the bench's probe taken after the run),
  and counted no word in MISSION. Fix in the bench.
- **The reset synchroniser's output clears about 1,400 flops** of the clk125 domain: unbuffered, its recovery
  check is 13.2 ns over at slow in the scratch synthesis. Open for the flow: the reset net wants a buffer tree
  (the flow's repair), and recovery and removal are now timed from `rst125_sync_q[1]` and `rst250_sync_q[1]`.

## CDR (rx_cdr): timing closure, Icarus speed and the lock rule

Areas below: the flow's synthesis step (`make synth` with flow/config.mk), slow Liberty. Slacks of the tries:
rx_cdr alone through the same Yosys and ABC steps, OpenSTA at slow with clk125's constraints from
flow/constraint.sdc and its inputs at the arrivals that the flow's rx_logic netlist shows (d_i 1.8 ns,
pi_load_i 4.4 ns), before placement. The model's figures: model/train.py on the lane models bench model built on
2026-12-20. All outside CI.

- **The pipeline word with the old gains broke DR3**: with the vote registered for a word and KP kept at 1/8
  code (KI 1/512 code), the locked PI code's peak-to-peak over 1000 mission words was 3 codes at slow in 3 of 8
  seeds. Cause: the loop's latency grew from 3 to 4 words, and the limit cycle with it. Fix: KP 3/32 code, KI =
  KP / 64 (11 fractional bits): at most 2 codes over 8 seeds at every corner.
- **FREQ_MAX above KP ran the code round the circle**: FREQ_MAX 5/32 code with KP 3/32 code (to keep the slew of
  1/4 code a word) left the model's training on the lighter channel at slow without a lock in ACQUIRE, the PI code
  turning with `freq` at its clamp, which the proportional step could not stop. Fix: FREQ_MAX = KP.
- **The whole word's vote in the pipeline word's first half was 1.7 ns late**: one sum of 32 terms into the
  vote's sign mapped to four levels of xor3 and maj3 cells (0.8 to 0.9 ns each at slow) and a compare; half-word
  sums to flops left +0.06 ns. Fix: four quarter sums to flops, summed in the next word.
- **A late trainer control went deep into the code's arithmetic**: `pi_load_i` (4.4 ns, rx_train's state logic
  on the dLev code) held the phase in its word; ABC, which does not know input arrival times, folded it into the
  Gray code and the window's offset (8 levels, -0.64 ns). Fix: the load's word moves the phase as any other (the
  ramp starts next word, its direction from the registers each word), and the step and its candidates are kept
  signals.
- **The window's first-code subtraction fed its 14-bit sum and mean in the same word** (-0.07 ns on the mean).
  Fix: the wrapped offset of the PI code from the window's first code is a register that steps with the code.
- **Area not met**: rx_cdr 15,257 um2 after synthesis (196 flops), against 13,619 um2 (142 flops, -3.15 ns) for
  62564b4's rx_cdr and 17,347 um2 for the snapshot's, with the same flow settings; rx_logic about 41,500 um2
  (two runs: 41,431 and 41,620) against the aim of 25,000, the other modules alone about 26,200. Open: the flow's
  ABC speed script maps every cone to the module's worst delay.
- **Functions in always blocks were slow in Icarus**: the first pipelined rx_cdr (popcount functions, one block
  for the window) took 24 s for 200,000 random words against 19 s for 62564b4's rx_cdr; the snapshot's took 1095 s.
  Fix: adder trees in continuous assignments, small blocks: 9.9 s.
- **tests/test_jtol.py's 300 kHz case fails**: with KP 3/32 code and KI 3/2048 code the running loop follows
  300 kHz jitter on the test's centred lane up to 0.79 UIpp, against the 0.92 UIpp (frozen tolerance + 0.25) the
  case asks (1.03 UIpp before). The cost DR3's bound takes (SR5); the case belongs to the jitter-tolerance model.
  Open.

## CDR (rx_cdr): DR3 over seeds after the merged training (SR5)

The model's figures: model/train.py on the lane models bench model built on 2026-12-20, seeds 1 to 8 unless
named; slacks: the flow's `make synth` (flow/config.mk), OpenSTA at slow on its netlist with flow/constraint.sdc,
before placement. All outside CI, 2026-12-21.

- **KP 3/32 code with KI = KP / 64 broke DR3 on the merged training**: bench model gave a locked peak-to-peak of
  3 codes at slow and fast (seed 7). Cause: the detector's noise through the loop, two thirds of it through the
  integral path, whose share grows with KI / KP over the square of the detector's gain (about 0.1 a code at
  slow and 0.02 at fast there). Fix: KP 3/64 code, KI = KP / 384 (13 fractional bits): 1 code at every seed.
- **Smaller steps with KI = KP / 64 to KP / 256 left little margin**: KP 3/32 code with KI = KP / 192 gave 2 codes
  in 7 of 8 seeds at fast; KP 1/16 code with KI = KP / 128 gave 2 codes at fast (seeds 2 and 4) and slow (seed
  4); KP 1/16 code with KI = KP / 512 reached a phase span of 1.48 codes on the weak front end at fast; KP 3/64
  code with KI = KP / 192 gave 2 codes in 6 of 8 weak-front-end seeds at tt. Fix: KI = KP / 384.
- **The wider fraction moved rx_cdr's worst setup to +0.88 ns**: ABC, blind to arrival times, put rx_train's
  late `dlev_load_i` early in the dLev register's cone; with that kept apart, `lock_o` fell to +0.42 ns (restart
  and freeze folded into the lock rule's terms). Fix: the dLev loop's next value and the lock rule's value are
  kept signals from flops, the load, restart and freeze select last: +1.58 ns (main's rx_cdr: +1.02 ns).
- **Noise alone now locks windows, and MISSION takes it for data**: the logic bench's MISSION time-out case
  (signal cut as MISSION starts) ended done instead of FAIL: with the quieter loop noise-only windows keep the
  4-code spread (58 of 60 at tt, against 20 of 60 before), and MISSION's done asks a mean dLev above the zero
  code (33 is enough), not ACQUIRE's floor (zero code + 4). Fix (rx_train and model/train.py): MISSION's done and
  the AGC's valid pair ask a mean dLev at the floor; the logic bench then passed its 171 checks (tb/run.py on the
  saved tt model, 2026-12-21) and the CI run on 80782d0 met every logic row.
- **The 300 kHz tracking case misses by more**: the loop slews 3/32 code a word and follows 0.55 UIpp at 300 kHz
  on tests/test_jtol.py's centred lane (0.78 at 3/16 code a word), against 0.92 asked. The cost of DR3's bound;
  it stays a listed miss.

## Flow: rx_logic through the stock OpenROAD flow

flow/run.sh at two threads (NUM_CORES 2) on this machine, outside CI, 2026-12-20 and 21. Runs on this branch's RTL
(rx_cdr before its pipeline word, no reset synchroniser) unless named otherwise.

- **Setup at slow missed on the RTL before rx_cdr's pipeline word**: -0.026 ns with the previous settings (19
  minutes) and -0.145 ns with a denser floorplan. The paths run from rx_deser's word flops (u_deser/data_o, dfrtp,
  0.9 to 1.0 ns clock to output at slow) through the phase detector's and the dLev count's tallies and the
  candidates' selects into rx_cdr's dlev and pi flops: 16 to 18 cells in one word. With the global router's layer
  settings below one run ended at -0.0008 ns, and with its pin access left to the detailed router as well at
  +0.063 ns (signoff sim of bench flow on this branch's 483095b, 13.9 minutes): met, but settings that change the
  routing move these paths by about 0.1 ns either way. Fix: rx_cdr's pipeline word (main's 41263cd) moves them
  to the next word: +0.151 ns with the flow as it stood one commit earlier (12.1 minutes, a
  scratch tree of this branch's flow/ and main's rtl/ at 3050872).
- **Global routing's timing repair spun for minutes**: where it could not reach its margin on the global routes'
  parasitics (0.25 to 0.3 ns more pessimistic than the final extraction of the same netlist), repair_timing made
  1,100 to 1,900 moves in 2.5 to 4 minutes and gained little after the first 200. On the pipelined rx_cdr it
  took 15 s. Fix: slack in the RTL; no margin or constraint was eased.
- **A denser floorplan routed worse**: core utilisation 45 % and placement density 0.55, against 35 % and 0.50,
  left 2262 violations after the detailed router's first iteration against 1875, and routing took 13.4 minutes
  against 12.9. Fix: kept 35 % and 0.50.
- **Signals routed from met2 up** (MIN_ROUTING_LAYER met2, global and detailed routing of one placement): 11,786
  violations after the first iteration, 5,555 of them met2 shorts. Stopped. Fix: met1 stays a routing layer; the
  global router offers met1 and met2 at 0.7 and 0.4 less of their capacity (flow/fastroute.tcl), which took the
  first iteration from 2087 to 1651 violations and the detailed router from 303 s to 263 s on one placement.
- **Antenna repair ran twice**: after detailed routing 1 to 5 nets broke the antenna rule (met3 side-area ratios
  608 and 731 against 400 on two of them), and the flow's second pass put diodes on them and routed again, pin
  access afresh (1.5 minutes). The global router's repair with jumpers, with diodes only, and with ratio margins of
  20 % and 80 % (439 diodes) each still left a net on some placement. Open: the second pass stays when needed;
  flow/grt_hooks.tcl keeps diodes only with a 20 % margin.
- **The flow stopped at its floorplan in the first CI run** (`.ci/run` on a clean clone of 1a7b58f, 2026-12-21:
  "No rule to make target 2_1_floorplan.sdc" after 0.0 minutes, rows flow_setup, flow_hold and flow_drc not
  measured). Cause: `make -j3 test` handed its job server down through MAKEFLAGS to signoff, flow/bench.py and the
  flow's own make, which then ran steps ahead of their inputs; every run by hand had no parent make. Fix: flow/run.sh
  clears MAKEFLAGS, MFLAGS, MAKEOVERRIDES and MAKELEVEL and runs the flow's make with -j1 (a `make -j3` around
  flow/bench.py then went through synthesis, floorplan and placement as before).
- **Bench model stopped on the CTLE fault's closed eye** (`.ci/run` on a clean clone of b33fc32, 2026-12-21: the
  planted fault ctle_pair_width was not caught, since bench model exited with an error and row
  model_eye_height_tt got no value). Cause: with the ACQUIRE climb the faulted lane's training now ends done (CTLE 0,
  VGA 7, an 11.5 mV eye), and the jitter-tolerance search raised an error on a statistical eye that no delay opens
  at 1e-12. Fix: bench model prints timing_margin_ui (0) and leaves jtol_10mhz_uipp unprinted, with an info line,
  when the eye is closed at 1e-12; bench model on the patched copy at tt then ran to its end with eye_height_mv
  11.46 (row model_eye_height_tt missed, as the fault asks).

## The VGA on low-threshold units and a gm-regulated rail (issue 15)

Scratch runs in /work/runs/vga15 on the schematic, 2026-12-21; the design note on the rail (doc/vga_rail.md) has the
figures of the design that stands.
- **Replica pair into a difference amplifier held gm x R to only +-20 %**: the first regulator offset a unit's input by
  +-I0 R1 about a shorted replica and compared each test output, through Rs, with targets -+I0 R2, in a two-pair
  difference amplifier. Its gm x Rs spread 1.53 (ss, 1.71 V, -20 C) to 2.31 (fast): the PMOS sources and NMOS sinks
  of I0 did not match over the corners (+64.5 against -53.6 mV at tt), the two pairs sat at different input levels,
  and a single-stage amplifier with L 0.5 inputs had a drain-induced offset of 15 mV (16 mV left at ss cold). Fix: a
  gm cell (a unit with Ra from its input to its output and one current into its input, so that y = rt sets
  gm Ra = 1 whatever the current is), one comparison near the trip, L 4 inputs and a second amplifier stage:
  gm x R within -3.4 / +1.5 % of tt over the six conditions, residual under 0.6 mV.
- **Equal Gm and TIA inverters compressed at 214 mVppd (code 0, tt)**: on the regulated rail (1.28 V) the unit's
  overdrive is about half the first cut's, and with Gm = TIA = 10 units the TIA's input x1 swung as much as its
  output, so TIA1 compressed first. Fix: TIA twice the Gm inverter (16 and 8 units), the feedback resistors
  lowered to keep the gains: 621 mVppd at tt, 445 at fast, 506 at ff, 1.71 V, 100 C.
- **Stage bandwidth 2.89 GHz at slow** (code 7, from the source, 20 fF route) with the unit at gm 0.52 mS (tt).
  Fix: stage 1 at 1 dB less gain and stage 2 at 1 dB more, and the unit's gm target raised 13 % (Ra 1.6 instead
  of 1.81 kohm), which uses the headroom left at ss cold (rail 1.48 V, 0.23 V on the pass device): 3.28 GHz.
- **VGA current 5.3 mA at ff, 1.71 V, 100 C** with Gm 9 and TIA 18 units (the unit carries 48 uA there). Fix: 8 and
  16 units: 4.75 mA (with the regulator's own 0.12 mA, 4.9 mA).
- **A floor at 0.72 vdd raised the fast corner's gain by 4 dB**: the floor amplifier (vreg 0.45 against vdd 0.324,
  pulling the pass gate down) held the rail at 1.355 V at fast (ff, 1.89 V), code 0 at -2.9 dB against -6.4 at tt,
  since a floor that follows vdd bites first at the high supply. A first version that summed the floor pair into
  the error amplifier's first stage leaked 3.5 uA into it and latched the rail at its top; with 410 kohm dividers
  an operating point at ss 27 C came out with the rail elsewhere (pair gain 19.7 dB). Fix: a follower floor, an lvt
  NMOS from vdd with its gate at 0.88 vdd: about 1.1 to 1.15 V, off at every corner and crossing (at most 0.3 mV
  on the rail at ff hot), carrying the load only where the loop would take the rail under it.
- **The held compression sweep failed to converge at tt and ss 27 C** (53 and 81 mVppd printed; singular matrix
  on the DCOC sense stacks' inner nodes, which float when the sweep cuts the lvt stacks off). Fix: bench vga sets
  `.option rshunt=1e12` (1 Tohm from every node): 621 mVppd at tt.
- **CTLE output CM 47 mV over vtrip at fast** (bench frontend, schematic): at vtrip 0.67 V the self-biased PMOS
  half (4 x 2.6 um) carried the whole tail at a VSG of 1.17 V, the controlled half off. Fix: 2 fingers: 0.53 mV at
  fast, 6.2 at slow, 2.4 at tt.
- **Open: one of 30 mismatch samples collapsed the rail** (bench vga at tt, schematic, `--samples 30`, run
  /work/runs/vga15/mc_tt): sample 3 ran at vreg 1.117 V (the floor), pair gain -41 dB at code 0, so rows vga_offset,
  vga_offset_open and vga_step_settle got no value there (the other 29: offset_mv at most 6.0). Cause: the gm cell's
  unit and the trip replica rt differ in trip by a few mV of mismatch, against only I0/gm = 18 mV of signal, so
  the loop's target moves with mismatch and past 18 mV has no solution. Tried: two gm cells, I0 pushed into one and
  pulled out of the other, compared with each other (yp = yn: the trip mismatch is divided by 2 I0/gm and the
  sources' mismatch drops out), I0 20 and 30 uA: the spread over the corners grew (ff 1.71 V 100 C code 7 at -1.78 dB
  from tt, 20 uA) and bench vga's closed-loop operating point came out latched at one code of slow (offset 585 and
  545 mV, with and without itl2), so that version is kept aside (/work/runs/vga15/gen/rx_bias_diffcell.spice), not
  committed. Not yet tried: larger gm-cell units, or a trim.
- **Open: stage bandwidth 2.88 GHz at slow with the stages' wire estimates**: bench vga on the schematic at slow
  gives 3.28 GHz with the slicers and the 20 fF route alone and 2.88 GHz once the estimated stage wiring is added
  (cw_* in vga.spice, the first cut's extraction scaled by 1.6 for the longer rows; run /work/runs/vga15/vL).
- **Open: the held compression sweep is still not robust**: out_1db_mvppd printed 261 mVppd at slow in run vL and
  867 in run vH2 on the same DC circuit (only capacitors differ), after rshunt and itl2; figures from the sweep
  need a look at the curve before they are used.

## VGA drawing for the lvt units on vreg (issue 15, item 5)

- **Stage 2's well came 0.135 um from feedback 1's w 8 switch** (DRC diff/tap.9, n-diffusion to n-well 0.34 um,
  81 shapes; `signoff run signoff/vga.toml --only drc,lvs` on the first redraw). Cause: each inverter group's well
  was drawn from its Gm inverter's west gate connector (x - 3.4), which stands west of the pfet. Fix: the wells start
  0.18 um outside the pfet's diffusion and its connector (x - 3.05); DRC clean.
- **The vreg decoupling rows broke the tap distance** (DRC LU.2, n-diffusion farther than 15 um from a p-tap, 10
  shapes): rows of 8 and 9 fingers (nfet w 5 l 5, 43 to 48 um long) had taps only at their east end. Fix: each row
  is two pieces of 4 or 5 fingers with a ptap segment before, between and after them, tied to the row's vss bar.
- **Source metal moved to the rail end opened every source** (LVS: nfet_01v8_lvt 70 in the layout against 30,
  then pfet_01v8_lvt 58 against 18). Cause: the generator's viasrc sign: on these devices a positive share centres
  the strip's metal and a negative one puts it at the gap end, so there is no "far end" setting. Fix: the nfet's
  source metal centred (viasrc 30, via at the strip's centre), the pfet's at its far end (viasrc -20); LVS matches.
- **The drawn VGA's stage bandwidth at slow is 2.82 GHz** (stage 1 from the source; stage 2 2.93 GHz; code 7,
  bench vga on the extraction, `signoff sim signoff/rx.toml vga --corner slow --samples 0` on ed7fba1) against
  >= 3 GHz; the schematic gives 3.29 / 3.28 GHz there. Cause: the new inverters' own drawn wiring. Extracted
  alone (a one-inverter scratch in Magic), a 16-finger TIA carries 11.2 fF on its gate and 12.0 fF on its drain
  (li strips beside the gates, pads, the poly bar and the gap plate, 3.8 fF of it gate to drain), an 8-finger Gm
  about half that, so x1, o1 and x2 carry 23 to 25 fF a side (the first cut 15.5 to 17.7) where the schematic has
  none; the drawn junctions are smaller than the schematic's (x1: 10.8 against 15.7 um2) but do not make up for it.
  Attempts, each extracted: source metal off the gap and the axis rail narrowed (x1 27.6 -> 24.9, o1 27.4 -> 24.6,
  x2 25.6 -> 22.8, out 23.6 -> 21.3 fF; kept); the feedback o buses and the bit-1 legs on met3 and qp moved off the
  Gm1 gate plate (gp 8.6 -> 8.3, the others within 0.2 fF; kept); in the scratch, met1 bars in place of the gap
  plate (-0.14 fF on the gate), the nfet's gate pads on one side only (-0.15 fF) and the drain bars on met3
  (+0.3 fF on the drain): not used. Open: what is left is the 8- and 16-finger rows themselves (about 17 fF of
  x1); 3 GHz at slow needs about 20 fF less on each stage node than this drawing has, a change of the schematic's
  stage (its sizes or its wire budget on x1, o1 and x2), not of the drawing.

## Slicer input for the VGA's low common mode (issue 15, item 3)

Scratch resolve runs (benches/slicer.sp's resolve step on the kit's corner files, outside signoff) unless a
bench is named; input CM at the lvt unit's trip at 28 uA (0.700 V tt, 0.728 V slow, 0.776 V ss 1.71 V -20 C).
- **PMOS-input StrongARM, 375 to 390 ps at tt and no decision within the half period at ss, 1.71 V, -20 C.** The
  lvt PMOS (L 0.35) pair charged dp/dq to near the tail in 100 ps with little integration gain, then x/y rose
  through lvt PMOS cross-coupled devices with poor gm per capacitance and regenerated slowly; the ck inverter
  added 40 ps. Fix: the PMOS pair only as a dynamic preamplifier (double tail) into the first cut's NMOS latch,
  whose pair gates then swing to vdd: 273 ps at tt, 411 at ss cold in its first sizing.
- **Latch stuck on its last decision at slow** (the alternating +-2.5 mV resolve step gave no toggle). ap/aq
  were reset by W 1 on ckn, so the tail-less latch pair stayed on after ck fell and the W 1 precharge of x/y was
  incomplete at the next edge. Fix: W 2 resets on ap/aq and W 1.5 precharge.
- **Capacitor trim on ap/aq: +-250 mV at tt (about 8 mV a step)** and 20 ps of dead capacitance. The preamplifier's
  large overdrive makes a capacitor step a large input step. Current units from the tail (L 3, then L 10) slowed
  the tail by their gate capacitance (up to 0.7 pF) and put the threshold off the search window. Fix: current
  units from vdd, W 0.42 L 12: step 3.26 mV, range +-102 mV at tt (bench slicer, signoff sim).
- **Set/reset NAND latch on x/y** in place of the buffers: the slicer kept one decision (hysteresis above 2.5 mV
  from the state-dependent load). Not used; the first cut's buffers stay.
- **Threshold span 232 mV at tt with a threshold pair equal to the main pair** (bench thr, signoff sim): thr_dac
  holds its CM near 0.87 V, so its pair has less overdrive than the main pair at 0.70 V (ratio 0.66). Fix tried:
  threshold pair W 12 (329 mV at tt; 309 ps at slow), then W 10 (275.5 mV at slow; 303.7 ps at slow).
- **Resolve at slow stays at 300 to 309 ps** (bench slicer at slow, signoff sim; 274 for the first cut at its
  0.84 V CM): open, see the report of this work.

Second round (scratch resolve runs as above, with the waveforms of one run at slow and at ss, 1.71 V, -20 C; the
table of tries is in the design note, "Second round: tries and where they stand"):
- **Sizing tries on 6f7fc67 gave at most 8 ps at slow and 2 at ss cold** (threshold pair W 8, latch pair, tail,
  cross pairs, buffer PMOS lvt, precharge, an NMOS cross pair on ap/aq, PMOS holds on x/y). Cause: the
  preamplifier's gain at the latch's start is about 2 (lvt PMOS pair at gm/Id 3.2 /V) and x/y fall together to
  0.8 V, where the core cross PMOS are off. Not fixed by sizing.
- **Level shift by lvt PMOS source followers before the first cut's StrongARM** (followers W 4, body on source,
  current from a pfet W 1 L 0.5 with its gate at vss, 19 to 50 uA): 268.6 ps at slow and 167.5 at tt, but wrong
  decisions at ss cold. The followers recover from the latch's kickback in about 300 ps (the current source
  alone pulls the output back up), so each decision leans on the last; four followers would cost 150 to 280 uA.
  Not kept.
- **ap/aq reset to an lvt diode's level** (to start the latch sooner): the tail-less latch stayed on through
  reset and kept its decision; with the latch's sources on ckn it decided before the preamplifier had a
  difference (glitches to 1.8 V). Not kept.
- **Latch pair's sources on ckn with a W 0.6 ap/aq reset and a Wn 16 ck inverter**: 225.3 ps slow, 302.1 ss
  cold, 389 uA at tt, but bench slicer at tt stopped: its threshold searches left the +-190 mV window (a widened
  search found +-599 mV at codes 0 and 63). Cause: the trim units inject from vdd through the reset, and a weak
  reset turns their current into a level difference on ap/aq. Reverted (a5050b4); lead: a trim that injects in
  evaluation only. Longer trim units (L 24) have no model bin; L 20 still left the window.

Third round (scratch resolve and trim runs: benches/slicer.sp's resolve step and its three trim searches on the
kit's corner files, outside signoff; figures at slow / ss, 1.71 V, -20 C; the table of tries is in the design
note, "Third round: tries"):
- **Trim switched onto ap/aq by a core NMOS on ck (units emptied by ckn in reset): half the step and a range at
  slow fixed by charge sharing.** With L 12 units the step at tt fell from 3.8 to 1.8 mV (range 35 mV at slow);
  with L 7 and L 6.5 the range at slow stayed at 56.05 mV alike. Cause: at slow the partial reset leaves ap/aq
  near 0.9 V, where a core NMOS with its gate at 1.71 V is off, so the units reached ap/aq only while ua/uq
  charged up from vss. Fix: lvt switches (pass up to about 1.2 V): 3.27 mV at tt, 76.4 mV at slow.
- **Transmission gate (PMOS on ckn beside the switch): step 4.39 mV at tt** (the units keep charging ap/aq to
  the rail through the regeneration). Not used.
- **ap/aq reset to a 0.2, 0.3 or 0.4 V source in place of vss** (to start the latch sooner by design rather than by
  the partial reset): the raised source weakened the reset; 261.4 ps at ss cold with 0.2 V, but at slow the
  falling decision took 421 ps with 0.3 V and the loser fell to 0.06 V with 0.4 V (lost decisions). Not used.
- **Threshold span 241.8 mV at slow with the threshold pair at W 10** (bench thr, signoff sim): the partly reset
  ap/aq at slow lower the threshold pair's share. Fix: W 12 (282.9 mV at slow, 319.2 at tt, 325.3 at fast).
- **Loser's dip at ff, 1.71 V, 100 C**: y fell to 0.73 V against the x/y buffer's DC trip of 0.87 V, the loser's
  buffer rose to 0.72 V and the next inverter's output fell to 0.97 V (0.59 V for 6f7fc67). Fix: cross-coupled
  PMOS W 1.5 (0.58 V and 1.49 V; 3 ps at ss cold). The dip still passes the buffer's DC trip at every corner but
  the ss ones (see the note): left open.
- **Open: current and clock load.** 409 uA a slicer at tt (486 for 6f7fc67) is over a quarter of the 1.5 mA
  budget less the two DACs; the ck pin is 42.5 fF at tt (29.7), from the ck inverter's Wn 20.

## The VGA's regulated rail, second round (issue 15)

Scratch runs in /work/runs/vga15b on the schematic, 2026-12-21.
- **The rail followed mismatch, not gm x R** (cause of the collapsed sample): operating points of bench vga's deck
  over the 30 tt seeds put the rail anywhere from 1.117 V (the floor, sample 3) to 1.633 V (the pass device fully
  on, 10 samples), because two shorted units differ in trip by about 7.6 mV (sd of vtrip against rt over the seeds)
  and the single gm cell compared a third unit's trip with only I0/gm = 18 mV. Sample 3 reproduced alone by its
  seed (operating point with signoff's start-up file: rail 1.117 V, y 2.9 mV under rt). Fix: two gm cells of 2
  units each, compared with each other (below).
- **Two cells with equal I0 (20 uA a unit) moved the corners' gains**: rail sd over the seeds 46 mV, but removing
  the single cell's even-order term raised the rail 23 to 31 mV at every corner and the gain at tt by 1.4 dB at
  code 0; relative to tt, ff 1.71 V 100 C fell to -1.65 dB at code 6 (limit 1.5; scratch run q, before this fix).
  Fix: I0 40 uA into one cell and 20 uA out of the other: the sense is (I0p + I0n)/gm, 3 times the single cell's,
  and I0p - I0n per unit is the single cell's I0, so its even-order term stays: rails 1.335 / 1.366 / 1.208 V at
  tt / slow / ff hot (1.330 / 1.356 / 1.200 before), sd 67 mV over the 30 seeds (1.24 to 1.51 V, every sample
  regulating).
- **The DCOC has a second DC solution**: with the new rail the operating point at ff, 1.71 V, 100 C came out with
  both integrator outputs at 0 V, the outputs at 0.46 V and 5.95 mA; the same circuit from another start settles
  at 0.77 V, 0.676 V and 4.87 mA. Bench vga now gives the integrators a nodeset at 0.77 V. Open: whether that state
  is reached at power-up (a start-up transient of the VGA) belongs to the VGA's owner.
- **The held compression sweep printed 261 mVppd at slow on a circuit of 867**: at the default reltol (1e-3) each
  output is solved to about 0.7 mV, as large as the first sweep points' output at code 0, and the slope and offset
  were taken from the first two points, so the 0.891 crossing could fall on noise (the cause as read from the
  sweep's arithmetic; run vL's curve was not kept). Fix: reltol 1e-6 for the sweeps, slope and offset from a sweep
  through zero (+-10 mV), the ratio curve printed every 50 mV as info: the slow corner on run vL's circuit now gives
  837 mVppd, a smooth curve (scratch run q).

## Integration of the slow-silicon data path (issue 15)

- **The model's lane stopped on the new slicer.** model/blocks.py's slicer_search read each decision from a single
  clock edge after the operating point; with the PMOS preamplifier and the trim switched in evaluation, the first
  decision after the operating point is not the steady one, and the trim-16 and trim-48 thresholds landed on the
  search's edges (+-159 mV). Fix: each transient runs one whole clock cycle at its input and reads the second
  decision, as the slicer bench does (trim 16 / 48 at -83.8 / +93.8 mV at tt after the fix; scratch run of the
  search on the integration tree).
- **Bench vga took over 300 CPU s at tt on the new VGA** (22 s for the first cut). `.option rshunt=1e12`, added for
  the held compression sweep, made every operating point fail ngspice's Newton and fall back on gmin stepping
  (1418 iterations an operating point against 54 without it, scratch operating points of the bench's deck). Fix:
  no rshunt, an operating-point guess for the rail's loop in rx_bias (.nodeset on vreg, vtrip, the amplifier and
  the cells' outputs: 23 iterations at tt; with the cells' inputs as well it took 508), and the mismatch samples
  measure the offsets and the step settling only.
- **signoff/vga.toml's own bench took its rail from rx_bias,** which is not drawn, so the row could only be "met on
  the schematic". Fix: the block's bench takes vreg from a source at the corner's regulated level (a parameter of
  each corner in signoff/vga.toml) and vtrip from a replica unit on it.
- **The lane at ss, 1.71 V, 27 and -20 C (make crossings) does not run yet:** the model build's PI table finds code
  21 still settling 21.9 ps from its last read, 4.2 ns after it arrived. The data path's crossing rows are met at
  block level; the clock path at ss below 100 C is the next issue's (slow-silicon clock path). With the table's
  hold at 5.2 ns (ef51a42's tree, signoff sim of bench lane at the two crossings, 2026-12-21) it still stops: code
  26 still settling (-8.5 ps to go) at 27 C, code 13 not arriving at -20 C.
- **The CI run on fc0d378 (the data path merged) stopped** in the model's builds: at fast the PI table's code 29 was
  still settling (5.1 ps to go against 3) with the clock pins' load raised from 85 to 121 fF for the new slicer's
  43 fF pin, and at slow vga_compression's deck of eight VGA copies, each on its own rx_bias, printed an ngspice
  error in its first Newton steps (out of range for ^) before gmin stepping converged, which the model's runner
  takes as a failed run. Benches model and lane gave no value at slow and fast. Not mended that session: the work
  was taken back out of main's tree (it stayed at fc0d378 in main's history). Mended in the next session, on
  fc0d378's product files over the trimmed benches of 419c4a1: the PI table holds each code 5.2 ns instead of 4.2,
  so a code arriving at 4.9 ns keeps 3 ns of rises before the next can arrive, and each VGA copy of vga_compression
  starts from a .nodeset of its DCOC integrators at 0.77 V, as bench vga does. Both model builds then ran at tt,
  slow and fast (bench model, signoff sim on the integration clone, 2026-12-21: PI tables of 16 codes, steps 9.2 to
  22.2 ps a code; vga_compression 58 to 60 CPU s).
- **LR1 missed at slow on the new data path:** in those runs the model's own training left the VGA at code 1 at slow
  (`agc_spare` 1 against 2; tt 3, fast 4). Cause: the training's dLev target, code 43, was set for the NMOS-input
  slicer's input-referred threshold span (+-406 / +-381 / +-408 mV: 148 / 139 / 149 mV); through the PMOS-input
  slicer the DAC spans -345 to +336 / -285 to +288 / -345 to +336 mV (DAC x 0.969 / 0.859 / 0.922 against about
  1.13), so code 43 stood for 120 / 106 / 120 mV, and the AGC brought the eye down to that with the VGA's gain at
  slow also 1.5 dB above tt's at code 0. Fix: DLEV_TARGET_CODE 46 (152 / 133 / 152 mV) in rx_train and the model,
  about 2 dB more eye: the model's training then chose VGA 4 / 2 / 5 at tt / slow / fast (`agc_spare` 3 / 2 / 2;
  bench model on the integration clone, 2026-12-21). At slow and fast the spare is the least the row allows.
- **The logic bench's case "slicer beyond trim range" no longer reached beyond it** on the PMOS-input slicer: its
  error slicer's offset was a fixed 120 mV, beyond +-86 mV at the NMOS-input slicer's 2.7 mV a code, but within
  +-178 mV at the 5.55 mV a code that the model measures on the new slicer; the search trimmed it (code 10) and
  two checks failed. Fix: the offset is 1.4 times the trim's half range at the lane model's own step.
- **CI over its CPU with the data path in (the CI run on 06a391c):** exit 0 and `SIGNOFF PASS` for both
  configurations, but 38.2 minutes and 223.6 CPU minutes against 25.5 and 155.2 for 419c4a1. By bench (CPU s, the
  benches' own lines or run folders' times): lane 3090 against 2310 (the VGA's 8 and 16 units an inverter, the new
  slicers, the rail's regulator), vga 2107 against 597 (nominal runs 110 to 135 s against 41, and the crossing run at
  ss, 1.71 V, -20 C 626 s), frontend 1114 (every one of its 154 operating points at tt fell back on gmin stepping),
  slicer 1268 against 956 (its two crossing runs), pi 999 against 909 (121 fF on the clock pins). Repairs tried
  the same day: frontend's two ac analyses a code or pair as one of three points, with the VGA's DCOC integrators by
  .nodeset and KLU (identical figures at tt and tt at -20 C, about half its CPU; kept), vga's compression sweeps at
  reltol 1e-5 for 1e-6 (identical 1 dB points at tt and at ss, 1.71 V, -20 C, no gain in time there: the run at ss
  cold still took 708 s, so its cost lies elsewhere in the deck, not yet found; kept, the figures being the same), and KLU in bench vga
  (each mismatch sample took about 280 s against 29 to 38: not used). Itl1 500 in frontend left most of the gmin
  fallbacks in place (not used).

## Slicer benches clocked through clkbuf_drive (BR5)

Bench slicer (signoff sim, samples 0, tt / slow / fast and ss, 1.71 V, -20 and 27 C, ff, 1.71 V, 100 C, 2026-12-21;
runs /work/runs/slicerclk/before_* on 5dd9ed6 and after_* on this change), with scratch copies of its figures deck at
ff, 1.71 V, 100 C, slow and ss, 1.71 V, -20 C (/work/runs/slicerclk/why).
- **Trim step and range fell 13 to 14 % at ff, 1.71 V, 100 C** (2.555 to 2.204 mV a code, 79.3 to 68.8 mV) and 3 to
  8 % at slow and ss, 1.71 V, 27 and -20 C, once ck came through clkbuf_drive; every row stays met. The trim acts by the
  charge its units pass into ap/aq in evaluation, on top of what the partial resets of ap/aq (W 0.6) and ua/uq leave,
  and those resets take most of ck's low half at these corners; so the step follows ck's edge and duty at the pin. Two
  causes, told apart by scratch decks with the new stage at the former load (98 fF beside the slicer): at ff hot, the
  load: the former benches left the two demuxes' 30 fF off ck (98 fF against the lane's 128 fF with the wire); ck's
  rise at the pin slows from 160 to 189 ps (10-90 %), ap/aq stand at 0.30 V in place of 0.19 V at ck's mid-rise, the
  latch fires sooner and the trim passes less (81.6 mV with the new stage at 98 fF; 66.8 with the former driver copy
  at 128 fF). At ss, 1.71 V, -20 C, the duty: ck is high 484 ps at the pin through the NOR and drivers against 506 ps
  from the ideal edge (the duty error of the design review's FR8), the longer low half empties ua further (0.16 V
  against 0.22 V at ck's mid-rise, code 0) and the trim passes less (81.8 mV at 98 fF, 83.2 at 128 fF, 89.1 before).
  At slow both (83.8 before, 80.7 at 98 fF, 79.5 mV). Fix: none needed for the rows (68.8 mV against 50 at ff hot,
  73.0 at ss, 1.71 V, 27 C); the figures now carry the lane's load and clock.
- **The mismatch samples drew other values for the same seeds** (sample 24: raw offset 35.08 mV against 4.45 mV with
  the former deck). Cause: the kit's mismatch draws follow the devices' order in the deck, and the clock stage's 28
  transistors (4 before) now stand before the slicers; with the stage moved after the slicers in scratch copies of
  both decks, the data slicer's raw offset was 17.27 mV in both. The 30 samples are new draws: trimmed offset at most
  4.45 mV (median 1.80) against 5.23 (2.42) in the CI run on ef51a42.
- **The offset deck's clock edge came 0.09 to 0.21 ns later** (clk_in and clkbuf_drive take 0.31 to 0.48 ns from the
  source edge, fast to slow, against 0.22 to 0.27 ns for the driver copy), so reading at 1 ns would have left 0.52 ns
  after ck's rise at slow in place of 0.73. Fix: the read at 1.2 ns (0.72 ns after the rise and 0.21 ns after the fall
  at slow, as before); 20 % more time points a decision.

## Bench thr clocked through clkbuf_drive (BR5)

Bench thr (signoff sim, samples 0, tt / slow / fast, ss 1.71 V -20 and 27 C, ff 1.71 V 100 C, 2026-12-21; runs
/work/runs/thrclk/before_* on ab47339 and after_* on this change), with scratch copies of its deck at ff, 1.71 V, 100 C.
- **clkbuf_drive was an unknown subcircuit in the plain deck** (ngspice error, run void): signoff supplies a deck's
  cells by the names it instantiates, and clkbuf_drive is a subcircuit of clkbuf's file, not a cell; naming clkbuf in
  the bench's `cell` list stops signoff ("the deck of bench thr does not instantiate clkbuf"). Fix: the deck
  includes spice/clkbuf.spice; signoff inlines it, drops the clkbuf subcircuit (a cell's copy) and keeps clkbuf_drive.
- **thr_high and thr_low miss at ff, 1.71 V, 100 C, before and after this change** (247.7 and 242.1 mV each way
  against 250; no row of bench thr runs there). Cause: the DAC's span follows vdd (333.6 mV at 1.71 V against 369.2
  at fast, pending thr_dac_reference) and the slicer's threshold-to-DAC ratio is at its lowest there (0.743, 0.726
  after). The 5.6 mV fall with this change is ck's load: the lane's 128 fF on the pin beside the slicer (the other ck
  slicer, two demuxes, clkdiv and the wire) against the former 100 fF, with ck's rise at the pin 160 to 189 ps
  (10-90 %); the new stage at 100 fF gives 248.9 mV, the former driver copy at 128 fF 240.4. Fix: none here (the
  datasheet's "1.71 to 1.89 V, -20 to 100 C" for these rows does not hold at this crossing); left open with the
  threshold DAC's reference.

## Bench costs of dr5 and idle_wake; dividers and demux at the crossings (2026-12-21)

- **dr5 counted a runt that was not there** (`ck_runt_pulses` 1, a ck low time of -504 ps): on the shortened
  stepping at a 50 ps step limit at tt and slow, and at 40 ps with an intermediate clkbuf (1149f06) at tt.
  Cause: the bench's loops ran while `n < ncr` (and `n < nr` for clk125), counts made as length x mean, which are
  not exact integers; a count a hair over 125 asked meas for a 126th ck rise, which failed and kept its old value
  (meas on the saved ck of that run found all 125 rises). A count a hair under would have left the last pair
  unchecked, silently. Fix: both loops stop half a count short, as idle_wake's do; each runt now prints its times
  (bench dr5 at tt, slow, fast: 0 and 0, the same info lines).
- **An intermediate clkbuf (1149f06) leaves start-up runts after the dividers' reset**: with
  it in a scratch copy, idle_wake at slow counted three ck high times of 101, 288 and 340 ps between 7.2 and 9.4 ns,
  after rstb's release at 6.4 ns, and one 342 ps low time at 7.6 ns at ss, 1.71 V, -20 C; dr5 counted two high times
  after its release at 6 ns, 247 and 315 ps at 7.2 and 8.2 ns at slow, 251 and 323 ps at 6.2 and 7.2 ns at ss,
  1.71 V, -20 C (tt: 0 runts in both benches; 0 clk125 edge errors everywhere).
  Cause: ck has not settled when the reset that the lane holds for 6 ns ends (the candidate's start-up); no runt
  came at a code step, an entry or a wake. Fix, in clkbuf itself (b1cb37f): self-biased input inverters with Rf C / (1 + A) about 1 ns in place of the
  replica bias, so the pi's start-up offset is gone before the reset ends: 0 runts and 0 clk125 edge errors in dr5
  and idle_wake at tt, slow, fast and ss, 1.71 V, -20 C (runs of 2026-12-21 on that clkbuf; see the clock buffer's
  section).

## Bench vga's CPU (FR17)

Runs with `signoff sim signoff/rx.toml vga`, one ngspice thread, 2026-12-21, CPU seconds of each ngspice run
(/proc, on a machine shared with other runs, so within about 20 %).
- **The run at ss, 1.71 V, -20 C cost four to six times a nominal run** (220 to 270 CPU s here against 40 to 54;
  532 to 708 s in CI). Cause, found by time-stamping its log line by line and by a scratch copy that swept in
  pieces: the held compression sweeps, not the transients (10 step transients about 1 s each there). 397 sweep
  points fell back on gmin stepping, nearly all of them at code 0 past 0.6 V a side of source (0.605 to 1.0 V:
  39 of the 44 CPU s of one code-0 sweep) and at code 7 past its 1 dB point; the earlier note that reltol 1e-5 left
  none was wrong. Fix: each sweep stops past its 1 dB point (code 0 at 0.9 V, its crossing at 0.40 to 0.85 V over
  the corners and crossings; code 7 at 0.4 V, crossing at 0.20 to 0.25 V), with the whole sweep to 1 V as the
  fallback where the ratio has not yet fallen past 0.891; the first points are the same, so the 1 dB figures are
  the same to every printed digit at tt, slow, fast and the crossings. 128 fallbacks and about 90 CPU s left there.
  Tried and not used (scratch copy of the code-0 sweep at ss, 1.71 V, -20 C, 42 CPU s, 66 fallbacks): itl2 100
  (67, 44 s), rshunt 1e12 set before the sweep (67, 51 s), 1 Gohm from each sense-stack inner node (67, 40 s).
  Open: which node fails Newton there.
- **The step transients ran in every nominal run** though row vga_step_settle reads the samples alone (with
  `--samples 3` its line says 3 values). Fix: they run in the mismatch samples only; nominal runs no longer print
  vga_step_settle_words.
- **out_1db_mvppd printed 1000 at ss, 1.71 V, -20 and 27 C**: its accumulator started at 1000 mVppd, and the
  1 dB points there (1300.86 and 1554.98 mVppd at codes 0 and 7 at -20 C, 1107.36 and 1445.17 at 27 C) are above
  it, so neither was taken. No row reads the figure at those crossings (vga_compression is at the locked corners,
  vga_compression_ff_hot at ff, 1.71 V, 100 C, all under 1000). Fix: the accumulator starts at 1e9; the crossings
  now print 1300.86 and 1107.36 mVppd, every other figure the same (signoff sim at slow, which runs both).

## CPU of bench lane and the model's build (design review FR17)

Runs: bench lane through `signoff sim ... lane -j 1` at tt, slow and fast on 5dd9ed6's tree and on this branch
(run folders /work/runs/cpulane/old_* and new_*), and scratch decks from those run folders, 2026-12-21.

- **The model's compression as a held-loop DC sweep does not give the transient's fit.** One VGA on its rx_bias, the
  DCOC loop settled at zero input by an operating point, then held (qp/qn tied through 1 ohm to their settled levels,
  as bench vga holds them) and the input swept from -0.6 to +0.6 V in 5 mV steps at reltol 1e-5: at tt the tanh fit
  gave clip levels of 792 / 966 / 1163 / 1294 / 1401 / 1260 / 1118 / 1032 mV at codes 0..7 against the transient's 366
  / 430 / 518 / 591 / 721 / 771 / 802 / 813 (1.27 to 2.25 times), and gains 0.08 to 0.15 dB lower (-6.10 / +7.67 dB at
  codes 0 / 7 against -5.99 / +7.79). Cause: the 100 MHz triangle is not quasi-static for this VGA: its output lags
  the input by 140 to 160 ps (the attenuator's pole and two stages; the best-fitting delay of the static curve to the
  transient's output, codes 0, 4 and 7), which at the triangle's 0.24 mV/ps is 34 to 38 mV of input, so the rising and
  falling halves differ by 34 / 80 / 187 mV of output at 50 mV in (codes 0 / 4 / 7), and the peak output at 0.6 V in
  is 11 % lower than the static curve's. The tanh fit through that loop is what the model clips to. Not used: the
  model's clip levels, and with them its eye and possibly its trained codes, would move. (It also cost 43 CPU s
  against the transient's 22 at tt.) Whether the model should clip to the static curve, to a 2 GBd measurement, or to
  the present fit is the model's question, left open (pending lane_cpu).
- **A .nodeset of the VGA's DCOC integrators (xlane.xvga.qp/qn at 0.77 V) does not change the whole lane's operating
  point:** the lane deck of the tt run, its transient stopped at 2 ps with ngspice's counts, took 1760 operating-point
  iterations with and without it (Newton fails, dynamic gmin stepping fails, true gmin stepping succeeds; 34 to 36 CPU
  s a run, 7 to 10 s of it the kit's parameter expansion). That operating point is not a clean logic state: the odd
  slicers balanced (q = qb = 1.17 V), ckb at 1.07 V (the clock source's I pair at zero at t = 0), the PI's retiming
  flops all at 1 (the code is 54, Gray 101101). Given back as .nodeset, the whole solution (1349 nodes of the lane)
  converged in 9 iterations, 454 of them (the lane's own nets, the PI's and the demuxes' nets and flop nodes, slicers,
  clkbuf) in 49, 274 (without the slicers) in 86; without the PI's decode nets (188), without the PI, either demux or
  the front end, or with only the nodes away from the rails (442), it fell back on gmin stepping again. ngspice's
  nodeset load under KLU costs about 2 ms a nodeset an iteration (24 s of matrix load for 274 nodesets, 53 s for 454),
  so none was cheaper than gmin stepping (about 28 s at tt); their values are also the tt run's, at its codes. Source
  stepping (gminsteps 0) took 1515 iterations. Not used; open (pending lane_cpu).
- **Smaller operating-point guesses found at tt only.** The CTLE's common-mode loop (xctle cmda, cmtail, pcm, cmcx)
  with the DCOC's qp/qn, 6 nodes at the tt run's levels, took the whole lane's operating point at tt to 77 iterations
  without gmin stepping (5 s of analysis against 35), but to another state (ck high and ckb low, 537 nodes more than
  10 mV from gmin stepping's) and with more transient iterations at the start (127 against 19 over the first 2 ps); at
  slow and at fast, with tt's levels or their own (pcm 0.45 / 0.71 / 1.02 V at slow / tt / fast), it fell back on gmin
  stepping. In the model's front-end deck (frontend_pad_ac: 19 operating points, 19 / 16 / 19 of them by gmin
  stepping, 10049 / 8580 / 13020 iterations at tt / slow / fast, 11 to 14 CPU s) the CTLE's four nodes at tt's levels
  gave 3907 / 993 / 13035 iterations (6 / 1 / 19 by gmin stepping), with transfers up to 0.0034 dB and 0.013 deg from
  the deck without them (another point within Newton's tolerance): not used, since the model's figures would not stay
  the same to the digit.

## Clock buffer for slow silicon (clkbuf on lvt, FR6 to FR8)

Runs of bench clkbuf (the reworked deck: vdd/2, after 20 ns, a code-like step, two amplitudes) in /work/runs/clkbuf.

- **AC-coupled lvt inverters straight from the pi, on a replica bias** (run v1, tt): delay slope 0.19 ps/mV and duty
  error 19.4 ps. The replica was half the input inverter's width, and sky130's lvt devices are binned by width, so
  its trip sat off the inverter's (0.86 against 0.64 V at ss cold). Fix: replica and inverters made of one unit
  (N 0.5 / P 1.0, by m), and an lvt CML limiter ahead of the inverters (slope 0.06 ps/mV at tt).
- **Limiter with a resistor tail** (v2, v3, ss 1.71 V -20 C): settle 3.5 to 4.1 ns, duty error 47 to 84 ps. The tail
  current followed the input's amplitude, so a code step moved the outputs' mean, which settled through the AC
  coupling; the first inverter (one unit) was too weak for its load at ss cold and its output sat 0.25 V below the
  next stage's trip. Fix: a mirror tail from a resistor reference; the first inverter two units.
- **Both sides high too long**: the limiter's tail node follows the larger input at twice the clock, so its outputs
  carry a 2 GHz common-mode ripple (each side high 516 ps at ss cold at its own mid-level), which single-ended
  inverters turn into duty error (clk_p 583, clk_n 576 ps high). lvt keepers between bp and bn at half strength
  latched (v5, ck stopped). Fix: lvt keepers between clk_p and clk_n at half the second stage: an error both sides
  share becomes delay (clk_p 518, clk_n 513 ps; duty 14.2 ps, v6).
- **Settling after a code step grew as the bias resistor shrank** (v8, v9, v19): with a fixed (replica) bias the
  coupling's common mode settles through the replica's 1/gm as well, and an amplitude step moves the limiter's mean,
  so ck crept by 1.2 ps for 3 ns (settle 3.1 to 3.6 ns with 1.9 to 6 kohm). 21 kohm (tau about 3 ns) settled in
  1.56 ns, but see the next note.
- **dr5 at slow: ck runts after power-up with the long coupling time constant** (dr5 c2 slow: 2 runts, 304 ps high at
  6.2 ns; idle_wake c2 slow: 3). The pi's outputs carry a large differential offset until its first code reaches
  its cells (about 4 ns); the coupling stored it and gave it back for 3 tau. Bias resistor 10 kohm: 1 runt (dr5 c3
  slow); 6 to 7 kohm: settle 3.1 ns. Fix: the replica dropped; each input inverter self-biased through 40 kohm, its
  loop time constant Rf C / (1 + A) about 1 ns for both offset and common mode, while the limiter keeps the swing it
  sees fixed, so the pi's amplitude moves no bias (the first cut's fault): settle 0.86 to 2.5 ns, dr5's power-up
  highs 411 ps and more at slow (scratch run of dr5's deck to 22 ns).
- **A scratch run without signoff's start-up file disagreed with the bench** (dr5 c3 slow: 1 runt in signoff, 0 in
  a plain ngspice run of the same deck): signoff's .spiceinit sets ngbehavior=hsa, which changes the power-up
  transient. Fix: scratch decks run with that .spiceinit beside them.
- **Gate and drivers spread duty over the corners** (v10, v11): the NAND's and NOR's stacked devices and the
  driver's larger fan-out move ck's high time by -10 to +11 ps from corner to corner. Partial fix: four stages a
  path, the enable device 3x the clock device at the rail side, so each gate switches as an inverter.
- **Open: duty and skew margins at ss, 1.71 V, -20 C** (bench clkbuf c4 sscold: duty 12.8 ps, skew 13.7 ps against
  15): the self-bias leaves the first inverters' mean where their rise and fall balance, not at the next stage's
  trip, so slow cold silicon keeps 5 to 7 ps more than the replica bias did.

## Bench pi reading the clock as it is used (ck and ckb at half the supply, settled)

- **The settling hold after 63 -> 0 saw the code step on.** The first run of the reworked deck found ck's rise
  "settled" only at the end of its 8 ns hold: it moved 15 ps every 2 ns. Cause: the Gray bits' PULSE trains are
  periodic, so after 63 -> 0 the code counted on (0, 1, 2, ...); the old deck stopped 5.6 ns after the step and never
  saw it. Fix: each train stops after its last pulse within the 64 steps (PULSE's pulse count).
- **An end place averaged across the period's wrap.** ck's fall sat about 333 ps from its "end place" in every cycle at
  fast: the mean of the hold's last three cycles mixed edge times just after and just before an I-clock rise (0 and
  1 ns). Fix: the three are averaged as differences from the last, wrapped into half a period.
- **Edge times carry about 1 ps from the 20 ps step.** In the hold at fast, ckb's fall scattered by +-1.1 ps cycle to
  cycle about a fixed place, so a 1 ps settling test on single edges was decided by the step size. The deck now
  counts a cycle settled within 1 ps beyond the spread of the hold's last three cycles (printed with the settling).
  Not mended: at tt with the clkbuf candidate (a39543b) ck's and ckb's rise jumped by 1.1 to 1.9 ps five cycles into
  the hold and then stayed flat within 0.1 ps, so the deck found them settled only 5.2 to 5.7 ns after the step and
  gave no figures; the same deck at a 10 ps step limit (a scratch copy) shows ck's rise 0.9 ps from its end place in
  the first cycle and decaying smoothly, every read settled (242 CPU s against 204 at 20 ps, runs under different
  load). The jump is the 20 ps step's; the deck stays at 20 ps for CPU, so its settling test can fail on it.
- **Reads outside their code's hold at ss, 1.71 V, -20 C** (clkbuf candidate): 8 of the 260 crossing checks. First
  taken for the next code's arrival read at go's mid-swing, after the moving cell's current may have begun to move;
  the arrival is now read when go leaves its rail (10 % of the supply from it), which is the safer side, but that
  alone did not mend it (10 such reads at slow on today's clkbuf). Cause and fix: "a crossing just after a measure's start passed over", below.
- **With today's clkbuf (5dd9ed6) the 2 ns grid does not leave ck settled at slow.** Bench pi at slow: ckb's rise
  settles within 1 ps 2.96 ns after the cells switch and is read at 1.96 to 2.11 ns; code 0 is still 4.9 ps from its
  place at the end when code 1 arrives, about 21 ns after the operating point. The bench gives no figures there
  (printed as info: min step 1.30 deg, INL 8.89 deg, ck duty 13.1 ps, ckb duty 20.5 ps, skew 26.1 ps). The clock
  path's (FR7, FR8), not the bench's.
- **ck still moving from the operating point at the first read.** With code 1 at 16 ns, code 0's ck rise was still
  4.9 ps (today's clkbuf) and -4.0 ps (the candidate) from its place at the end when code 1 arrived at slow, 5.1 ps
  at ss, 1.71 V, 27 C and 6.3 ps at -20 C (candidate). A scratch copy holding code 0 to 40 ns traced it at slow with
  the candidate: -71.7 ps at 6 ns, -12.5 ps at 14 ns, -2.1 ps at 22 ns, -0.6 ps at 26 ns (a time constant of about
  4.7 ns). Fix: code 1 comes at 30 ns or later (about 9 % more simulated time); the check stays in the run.
- **The clkbuf candidate a39543b against the real pi's code step** (bench pi, 2 ns grid, 20 ps step): each edge
  within 1 ps of its end place 0.7 to 1.8 ns after 63 -> 0 at fast and at ff, 1.71 V, 100 C; 1.1 to 3.1 ns at slow
  (ck's fall -1.1 to -1.4 ps in the first two cycles), 1.6 to 4.1 ns at ss, 1.71 V, 27 C (ck's fall -1.8 ps at the
  second cycle) and 5.1 to 5.6 ns at -20 C (about 2 to 3 ps for four cycles). The reads come 1.7 to 2.7 ns after the
  step, so the deck gives figures only at fast and ff hot. Holding each code two retime periods (a scratch copy,
  code 1 at 40 ns) settled every read at slow: min step 3.38 deg, INL 5.12 deg, ck duty 2.14 ps, ckb duty 18.7 ps,
  skew 10.1 ps, at 291 CPU s against 156 for the 2 ns grid. The settling is the clkbuf's (FR7); the grid stays at
  2 ns for CPU (PR1).
- **A crossing just after a measure's start passed over.** With the next code's arrival taken 10 % into go's swing,
  10 of the reads at slow (12 with the candidate) found no rising crossing of the pi's output in the last nanosecond
  before it and took the one after (7 to 19 ps after the next code arrived): at slow the cells switch just before a
  rising crossing, so the one wanted lay a few ps after the measure's start, between two 20 ps time points, where
  ngspice's `meas ... td=` does not look. Fix: each crossing is looked for from 1.1 ns before the next code's
  arrival, and the following one taken instead when it too comes before it.
- **The 20 ps step's jump in the settling hold, traced but not mended.** The jump of about 1 to 2 ps came 4.6 to 5 ns
  after the cells switched for 63 -> 0, where the Gray trains' last periods end (a breakpoint that restarts the
  time-step pattern). A scratch copy with a dummy source stepping every tc to the end (the sweep's breakpoint
  pattern through the hold; clkbuf candidate, tt) removed that jump but left ck's and ckb's rise wandering by
  +-0.7 to 1.9 ps over the hold, so ckb's rise still "settled" 3.25 ns after the step (at a 10 ps step: 1.17 ns).
  Not kept. Open: the settling test at 1 ps needs a 10 ps step limit (about 20 % more CPU in this run pair, 35 % by
  the 419c4a1 comparison), or another way to time the edges.

## The model's PI table on the slow-silicon clock path

- **The table's arrival test could not see a code arrive at ss, 1.71 V, -20 C.** It looked for the first ck rise
  that moved more than half the code step; through the self-biased clkbuf a step of 10 to 13 first moved ck 11.4 ps
  and settled over 5.7 ns, so "code 13 does not arrive". Fix: the codes change 1 ns before a rise of the pi's retime
  clock ck2 (a first 6 ns run finds one), so each reaches the cells one ck2 period later (3.1 to 3.7 ns in the runs
  below); its arrival is read from the leg select (go) of a cell that its step moves, and its phase from the ck
  rises 1 ns or more after that and before the next code's arrival. A code that never reaches the cells, or reaches
  them off the planned ck2 rise, fails the build.
- **No single hold served main's clkbuf at all three locked corners.** With the new reads, a 4 ns hold left code 10
  at slow 3.5 ps from settled 3.7 ns after its arrival (settle 0.57 a ns); a 6 ns hold built at tt and slow but
  failed at fast: after the quadrant steps (codes 18, 34, 50) and at code 61 ck still crept 0.5 ps a ns 4 to 6 ns
  after arrival, and Aitken's extrapolation of steps of 0.53 then 0.51 ps read code 34 as 10.3 ps from settled
  (bench model at fast, run folder /work/runs/modelclock/p3_fast; scratch runs of the table). Not mended on that
  clkbuf: the table's hold is set for clkbuf a39543b (branch clkbuf), where each code's reads lie within 1.3 ps of
  its last from 1.7 ns after its arrival at ss, 1.71 V, -20 C; the 4 ns hold builds there.
- **The first code creeps from the operating point for about 20 ns at ss, 1.71 V, -20 C** on clkbuf a39543b
  (121 ps from settled 7 ns in, 5.1 ps at 20 ns, 0.78 a ns at the end; FR7 saw 17 ns on the earlier clkbuf). The
  table's first code is now held 24 ns; the cause (the bias of clkbuf's coupling, or rx_bias's reference) is not
  traced. At tt two start-ups of the same cells (the old deck and the new one, whose code pins go through a logic
  cell's output stage) settled code 2 2.6 ps apart at 11 ns, and codes 2 to 13 kept 2.5 ps of it: the table's first
  codes carry what is left of that creep.
- **Bench model at tt stopped in the PI table on clkbuf a39543b:** code 26 still settling, 3.8 ps to go 3.8 ns after
  its arrival (reads 5.05, 4.35, 3.76 ps short: 0.84 a ns; code 13 alike, 2.6 ps to go), where main's clkbuf settled
  the same steps at 0.5 a ns (run folder /work/runs/modelclock/c_tt). On clkbuf 1149f06 (same input stage, the driver
  chain resized) the same table builds at tt, its worst code 1.44 ps from settled at its last read, 3.8 ns after
  arrival (settle about 0.7 a ns): a code step at tt does not settle to 1 ps within 3 ns at ck in this run, though
  within the table's 3 ps check (bench model at tt, /work/runs/modelclock/d_tt). The 4 ns hold stands on 1149f06 at tt, slow, fast and ss, 1.71 V, -20 and 27 C.
- **The lane at ss, 1.71 V, 27 and -20 C now builds its model and runs** on the new table over clkbuf 1149f06 (signoff
  sim of bench lane at each crossing, run folders /work/runs/modelclock/lane_27 and lane_m20): 0 errors in 127 bits
  at both, eye 272.12 / 272.59 mV, model_eye_error 4.8 / 9.06 %, lock distance 0.2 / 1.39 codes.

## Bench CPU, second round: frontend, slicer, demux, vga's samples (design review FR17)

Runs: `signoff sim` of each bench on main's tree (0d3ad69, a scratch clone) and on this branch, one thread, and
scratch decks made from those run folders, 2026-12-21 (/work/runs/cpumore). CPU seconds on a shared machine move by
10 to 20 %; ngspice's own counts (rusage) are the steadier measure.
- **Bench frontend ran 82 operating points for 64 distinct states,** and kept every plot: an `op` before each CTLE
  code's ac (which solves the same point again), the VGA-code-0 pairs of the boost loop (the CTLE loop's states
  again), an `op` for vdd and one at the best pair. The 128 plots kept took 16 of a 42 s run at tt (rusage: total
  time against analysis time). Fix: one ac a pair; `keepopinfo` leaves each ac's operating point as a plot beside
  it (the same node voltages to 16 digits as an `op` at the same codes, after any other analysis), read there for
  the CTLE's and the best pair's figures; each pair's plots destroyed once read. 32831 iterations for 42066 at tt;
  every info line and figure the same at tt, tt -20 C, slow, fast and ss, 1.71 V, -20 C.
- **Frontend's operating points fall back on gmin stepping (about 500 to 700 iterations each)** because of the
  CTLE's common-mode loop: a guess for the CTLE's nodes alone (pcm 0.6, cmda 0.85, cmtail 0.12, cmcx 0.7, sources
  and degeneration nodes 0.31, capacitor legs 0.04 V) converged directly at every pair at tt and at 40 / 32 / 32 of
  the 64 at slow / fast / ss, 1.71 V, -20 C (ctle 7 with VGA 7 at fast still fell back, for one); the VGA's
  named nets (tt), rx_bias's nodes (slow and fast, even at their own levels) and the CTLE's four CM nodes alone
  (slow and fast) did not. tt's own levels for the VGA's
  resistor body nodes also converged at tt and slow, but those names come from the extraction. Newton from the guess
  stops within reltol (1e-3): up to 0.65 uV from gmin stepping's point on cp and 2 uV on sp (fast), more than
  ctle_cm_error_mv's printed 10 nV. With reltol 1e-6 it lands within 1e-11 V of gmin stepping's point where gmin stepping ran; but
  at slow the old deck itself converged directly at some pairs (ctle 7 with VGA 0 and 7: 50 and 52 iterations) and stopped
  within 1e-3 there (qp 5.3 uV, sp 78 nV from the converged point), so vga_cm_mv at slow moved from 744.961 to
  744.953 (the same with reltol 1e-6 and no guess), and info-line gains by 1e-5 dB. ngspice's
  elapsed 4.3 / 12.5 / 18.1 / 20.4 s at tt / slow / fast / ss -20 C (scratch decks) against 25.9 s at tt (scratch)
  and 28.2 / 43.8 / 29.5 CPU s for the kept deck's signoff runs at slow / fast / ss -20 C. Not used: a printed figure
  moves (the old one is the loosely converged one).
- **Bench slicer's offset transients are paced by their 5 ps print step:** ngspice's largest step is the smaller of
  tstep and a fiftieth of the span, so `tran 5p 1.2n` takes 263 time points a decision (6838 for 26 transients,
  16.6 CPU s of a 21 s sample at tt), 20 % more since the read moved from 1.0 to 1.2 ns. A 10 ps or 20 ps step
  limit gives 3744 or 2262 points (9.2 or 7.3 s), but the data slicer's raw threshold of sample 1 at tt, searched
  to 0.15 uV, moves from 6317.06 to 6348.95 uV at 10 ps: a fifth of the search's 156 uV grid, so some of the 31 runs'
  printed thresholds would move a grid step. Not used. Each decision's read is the transient's last point, and
  saving only q/qb and destroying each plot gave no measurable gain (26 transients a sample).
- **Bench demux ran 4 ns past its last read** (the supply window ends at 92 ns): stopped at 92.2 ns, 26444
  transient iterations for 27552, every figure the same at tt, slow (and its -20 and 27 C runs) and fast.
- **Bench vga kept every plot:** in the mismatch samples every node of their ten 201 us step transients, in the
  corners' own runs each code's operating points, ac and compression sweeps. With each code's plots and each step's
  plot destroyed once read, and the step transients saving the outputs alone: 11.1 to 11.3 s for 11.9 to 12.9 s a
  sample with the step transients' part alone (scratch copy of sample 1 at tt), 24.6 to 25.0 s for 27.8 to 28.8 s a tt run (scratch copy), the same
  iterations and time points; signoff sim vga at tt with 10 samples (tt, tt -20 C, 27 C, 100 C at 1.71 V and the
  samples) 238.1 CPU s for 252.9 (with 3 samples 113.9 for 162.2, a load swing), at slow 48.1 for 56.6, at fast 48.1
  for 48.2, at ss, 1.71 V, -20 C 178.4 for 195.5; every info, code, step and figure line the same in all of them.

## ckb's duty from the real PI (clkbuf_drive's ckb pre-driver)

Runs of bench pi and bench clkbuf, and scratch runs of pi + clkbuf holding codes 0 and 8, in /work/runs/ckbduty.

- **ckb high 484 to 496 ps from the real pi at every condition, ck 491 to 506** (bench pi, /work/runs/int/pi_*:
  ckb_duty_error 15.7 ps at fast). clk_p and clk_n are both high short at the drive's input (485 ps at fast, 465 at
  ss, 1.71 V, -20 C, scratch s/r_pis_v2_*), and each drive path stretches its high time back through its stages'
  rise/fall imbalance; the ckb path's pre-driver (P 3 / N 0.95 against 0.8 x ck's 2.76 / 1.12) sped ckb's fall and
  slowed its rise, so ckb got 5 to 10 ps less stretch than ck. Fix: P3b 2.9 / N3b 1.02 (0.8 x ck's, P 2.76 / N 1.12,
  overshot: ckb 513 to 519 ps at ss -20 C): ckb 491.4 to 508.4 ps over the six conditions, ckb_duty_error and
  skew at most 8.6 ps (bench pi, /work/runs/ckbduty/pi3_*).
- **Stronger ga/gb keepers do not pull ckb to ck** (scratch s/r_pis_v3_*, keepers 2x): the code-dependent part of
  ckb - ck at ss (4 to 12 ps, from clk_p and clk_n, code 0 against code 8) stayed, and ckb rose 12 ps at slow. Not
  taken.
- **A larger second ckb stage trades duty for skew** (scratch s/r_pis_E_*, P2b 2.2 / N2b 0.75): ckb +1.7 ps at fast and
  -4 ps at slow, as wanted, but the ckb path came 5 ps faster, ckb's fall 9.3 ps ahead of ck's rise at fast. Not taken.
- **Bench pi's settling trace never ended** (fast and ss, 1.71 V, 27 C, on this drive and on main's: ngspice past 8
  CPU minutes, /work/runs/ckbduty/pi2_fast and /work/runs/int/pi_ss27): looking for the next edge from the last one
  found, meas returned that edge again 3 ps early (ckb fall 164.476 ns after 164.479 ns), so the trace never passed
  it. Fix: each look starts half a period after the last edge; no edge found ends the run without figures.
- **Open: ckb's and ck's spread over the conditions** (ckb 491.4 ps at fast to 508.4 at slow; ck 491.0 at ss -20 C to
  509.1 at ff, 1.71 V, 100 C): the drive's stretch follows temperature more than clk_p's shortfall does (3 to 7 ps
  short cold, 2 to 6 ps long hot, scratch s/r_pis_v2_*), and at ss the pi's mid-quadrant codes move clk_p and clk_n
  apart; sizing the drive shifts the spread, it does not shrink it.

## Integration of the slow-silicon clock path (issue 22)

- **Bench pi printed no figures at slow, fast and ss, 1.71 V, -20 C on the final clkbuf** (the reworked deck withheld
  them whenever a read came before its edge's 1 ps settle after 63 -> 0): at ss, 1.71 V, -20 C every code's ck rise
  is read 1.67 to 2.69 ns after the code reached the cells, and the 63 -> 0 step settled there in 2.67 ns (ck rise)
  to 3.18 ns (ck fall); at fast, code 0 before code 1 was 1.44 ps from its end place. Cause: on the 2 ns retime grid
  a code's last edges come at most about 2.7 ns after it arrives, and clkbuf settles in 2.0 to 2.5 ns at the ss
  crossings (bench clkbuf's settle rows). Holding each code two retime periods doubles the run (291 against 156 CPU
  s in a scratch run). Fix: the reads stay on the grid; the run counts the reads before the 1 ps settle and prints,
  from the 63 -> 0 trace, how far from settled each edge kind can be at its earliest read (at most 1.43 ps at ss,
  1.71 V, -20 C, 0.9 ps at fast; bench pi runs of 2026-12-21).
- **Bench model stopped at slow on the final clkbuf (b1cb37f): code 5 still settling, 3.8 ps to go** (4 ns hold; on
  the earlier clkbuf 1149f06 the same table built). Cause, from a scratch copy of that run's table deck with clkbuf's
  inner nodes saved: after each chain step (3 or 5 cells at once) the first inverters' input mean (ap) is back within
  a cycle, but their output mean (bp) recovers over about 5 ns, and ck's phase with it (5.7, 4.6, 3.8 ps from
  settled 1.7, 2.7 and 3.7 ns after the arrival). A switching inverter's gain about its mean is small, so the
  self-bias recovers with about Rf C, not Rf C / (1 + A); bench clkbuf's code-like step of a sine (amplitude and phase
  alone) does not excite it, the cells' switching transient does. Fix: the table holds each chain code three retime
  periods (6 ns): bench model at tt, slow, fast and ss, 1.71 V, -20 and 27 C built, with the same codes and figures
  as the CI run on ef51a42 at the three corners. Open: the clock's tail after a multi-cell step (the lane's CDR steps
  one code, one cell, at a time).

## Crossed corners on the slow-silicon tree (issue "Crossed corners", 2026-12-22)

Each block's shortest bench (term, frontend, vga, slicer, thr, pi, clkbuf, clkdiv, demux, dr5, idle_wake) once at
four crossings, signoff sim with samples 0 on 6b86249's tree: ss, 1.71 V, -20 C (R and C high); ff, 1.71 V, 100 C
(R and C low); and the passives against the transistors at 1.8 V, 27 C, ss with R and C low and ff with R and C
high (a scratch configuration that includes signoff/rx.toml and adds those two corners, since kept as
signoff/crossed.toml for `make crossed`).

- **Threshold span 247.4 mV at ff, 1.71 V, 100 C** (bench thr, thr_high and thr_low against 250; 242.1 in the
  last session's record, before ckb's pre-driver was resized). Cause: the DAC's span follows vdd (333.6 mV there
  against 369.2 at fast) and the slicer refers it at its lowest ratio there (0.742 against 0.913 at tt): the
  VGA's output CM is lowest there (bench thr's estimate 0.603 V, the VGA's own 0.676 V in bench vga), so the main
  PMOS pair has the most overdrive against the threshold pair at the DAC's 0.861 V CM. Tried first: the
  bandgap-referenced DAC of the last sessions (spice/thr_dac_bandgap.spice) on a scratch copy: 191.2 mV there
  (its span 255.9 mV, ratio 0.747): its +-300 mV at tt was set for a ratio of 1.10 at fast that the slicer no
  longer gives, so it is no repair as it stands. Fix: the attenuator from 1/5 to 3/14 (each side to thcm through
  R/3 || 3R/2, all one unit): bench thr 264.7 mV at ff, 1.71 V, 100 C, 343.2 / 308.6 / 349.1 mV at tt / slow /
  fast, 418.2 / 365.5 mV at ss, 1.71 V, -20 / 27 C; the training's dLev target code from 46 to 45 (27 half steps x
  15/14 = 28.9 against 29), so the AGC ends where it did (bench model at tt / slow / fast: VGA 4 / 2 / 5, codes to
  spare 3 / 2 / 2, as in the CI run on 0368fc3). Rows thr_*_ff_hot and thr_*_ss keep the crossings.

## Logic bench: lock at PI 0 one code late (LR2)

- **`[lock at PI 0] LR2 lock at 0: mean within one code` missed, window mean 2** (logic bench at tt on 6299426:
  far phase +0.285 UI, the code dithering 1 | 2; on 6b86249 +0.280 UI and mean 1, already a code late; the case
  at 32 read 33 on both). The case placed the far end through the PI table from ACQUIRE's last window of the
  first training (PI mean 55.00; 55.13 on 6b86249). Cause, by the model's CDR replaying the cases on the bench's
  saved lane (the same words as the RTL, DR10): that window ends a 9-code pull-in downwards from code 0, and the
  loop's integral still holds its slope (mean -96/8192 code a word over the window, a quarter of KP), so the
  proportional path keeps the dither early against it. Run on at the same codes, the integral decays in about
  2000 words and the lock settles at PI mean 55.67 (55.53 on 6b86249): the reference was 0.67 code early (0.40
  before). The PI table turns that into more at the target: its steps are 21.2 ps a code at 53..57 and 9.95 ps
  at 61..1 (tt), so 14.2 ps early at 55 is 1.43 codes at 0 (0.85 before), and the case's own short ACQUIRE adds
  about +0.3 (its dLev settling from the loaded 45 to 37.6): window code mean 1.74, rounded 2. Not the cause: the
  loop itself (settled at far phases 0 and +0.285 UI, the mean sampling instants lie 0.2848 UI apart; the
  RTL's window mean is the rounded mean of the code, half a code either way); the placement by ck alone (the
  lane samples odd bits at ck + 1 UI, it has no ckb table); the DAC change as such (it moves the pull-in's end
  by 0.13 code and the settled point by 0.14: the margin was already gone). Also, neither placement (old: codes
  1 | 2 and 0 | 1) had the lock cross the 63/0 wrap that LR2's case is for.
  Fix (tb/logic_cases.py, model/train.py `settled_lock_s`): the reference is the settled lock at ACQUIRE's last
  codes (CTLE, VGA, trims, dLev start) with the far end at 0, from the model's CDR (rx_cdr's loops) run 2048
  words to settle and 4096 to average, taken as the mean sampling instant (ck time), not the mean code; the far
  end moves from it to the instant midway between ck's rises at codes target - 1 and target, so that the code
  dithers over both: at 0 over the wrap, 63 | 0. Logic bench at tt: settled 55.64; lock at 0: far +0.248 UI, 78
  words at 63 and 178 at 0, window mean 0, spread 1; lock at 32: far -0.753 UI, 31 | 32 (89 / 167), mean 32;
  171 checks, 0 missed. The bound (one code) and the case are as they were. On the model at tt / slow / fast,
  lock seeds 5 to 10: the code dithers over 63 | 0 at every seed, the window's code mean -0.17 to -0.96 (window
  mean 0 or 63); centred on code 0's rise instead, the means lie at -0.3 to +0.46 but the wrap is crossed at
  only about half the seeds (the dither is a code wide). Tests: the settled lock follows the far end, and the
  case's placement on the model's training (synthetic lane, 63 | 0 at 127 / 129 words).
