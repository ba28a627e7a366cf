Design review table
===================

Each finding of the design review of the plan (DR1 to DR13), of the second review of the plan (R2-1 to
R2-3: cases found by reading the plan, entered here where they held for it), of the review of the training,
logic and model plan (LR1 to LR8), of the review of the slow-silicon, flow and logic-repair plan (SR1 to SR5) and
of the review of the built lane (BR1 to BR15), of the review of the slow-silicon data path, the flow and the logic repairs (FR1 to FR17) and of the review of the plan for the next work (PR1 to PR5); rows whose repair belongs to a later issue say so: the failing case, its severity, the fix or the reason for none, and the test
or run that shows it. Severity: **high** breaks the lane or a binding row; **medium** breaks a mode, a
corner or a review case; **low** costs margin, time or clarity.

"Status" says what the sign-off run named in the README's results shows (``signoff run signoff/rx.toml`` on a
clean clone, started by ``.ci/run``). A row that is not built or not met stands in ``signoff/pending`` with its
reason and best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 6 26 26 22 14

   * - ID
     - Severity
     - Failing case
     - Fix (or reason for none)
     - Test or run that shows it
     - Status
   * - DR1
     - high
     - CTLE output CM drifts off the VGA's trip point (-170 to +195 mV at slow and fast with fixed tails); the DC-coupled inverter VGA rails.
     - rx_bias makes vtrip from a shorted replica of the VGA's unit inverter; CTLE common-mode feedback to vtrip.
     - Bench frontend at tt, slow, fast: own row dr1_ctle_cm (ctle_cm_error_mv <= 15 mV) and vga_cm_mv printed.
     - Built; met at every corner (the sign-off run named in the README).
   * - DR2
     - high
     - Training railed the data level: an eye score growing with gain drives dLev to code 63, the MM terms cancel and the VGA leaves its linear range.
     - VGA set first as an AGC to dLev = 150 mV; a pair within 2 codes of the DAC's top is invalid; CTLE scored by edge over dLev with the CDR frozen; the model clips each VGA code to its measured compression.
     - Logic bench (tt): final dLev and the lighter-channel case; bench model at every corner: agc_vga_code and own row agc_spare (codes to spare both ways >= 2).
     - Built. Logic bench at tt: dLev ends between 100 and 200 mV, the lighter channel picks a lower VGA code. Bench model: VGA code with 3 to spare at each corner (run i_model2 before the sign-off run).
   * - DR3
     - high
     - CDR limit cycle: one code a word with 6 words of latency hunts +-6 codes, and the lane was handed a snapshot of it.
     - Phase accumulator with 9 fractional bits (proportional 1/8 code a word, integral 1/64 of it); the lane takes the circular mean of a 256-word locked window; the slicer's sampling delay is in the model's PI table.
     - Logic bench: locked PI code peak-to-peak over 1000 words (<= 2 codes); bench lane at slow error-free with the handed code.
     - Built. Logic bench: 2 codes over 1000 words (tt). Bench model prints the same figure for its own training at every corner (pi_pp_codes, own row dr3_pi_pp, at most 2 codes); in the sign-off run on 14bf10b the model's last locked window at slow spanned 3 codes (2 once the slicer-pin loads were corrected, bench model at slow on 10f7ea3).
   * - DR4
     - high
     - Boost short at slow, and a DCOC skirt measured against 1 MHz could fake it.
     - CTLE peaking 0 to 13 dB, VGA stages >= 3 GHz; DCOC corner <= 100 kHz at every code; boost against 10 MHz.
     - Row boost (bench frontend, slow); row dcoc_corner (bench vga, worst of 8 codes, every corner).
     - Built on the schematic; the rows ask for the extracted VGA (pending vga_layout).
   * - DR5
     - high
     - PI code steps glitch the recovered clock: a binary code changes many bits at the quadrant boundaries and the wrap.
     - Gray code port, rotating unit-cell decode retimed inside pi; the CDR moves one code an update, wraps modulo 64; PI writes ramped a code a word (rx_cdr).
     - Bench dr5 at every corner: own rows dr5_clk125_edges and dr5_ck_runts (0).
     - Built; met at every corner.
   * - DR6
     - high
     - Trim code and calibration disagreed: sign-magnitude is not monotonic, so a 50 % search lands on the sign boundary.
     - Offset-binary trim port (32 = none), monotonic successive approximation, cal_fail at codes 0 and 63, raw figure at code 32.
     - Row slicer_offset (bench slicer, 30 samples, the search of model/offset_cal.py); planted fault trim_sign_magnitude fails row logic_failures.
     - Built: row slicer_offset met over 30 samples (6.0 mV worst, bench slicer); the fault is caught by the logic bench.
   * - DR7
     - medium
     - Threshold span planned exactly at the limit: 237 mV at slow if from vdd, 213 mV at fast if from I x R.
     - +-300 mV at tt, >= +-265 mV at slow and fast; auxiliary pair linear to 1.2 x the span.
     - Rows thr_high, thr_low, thr_monotonic at every corner (bench thr).
     - Built; met at every corner (spans about +-400 mV: the DAC's attenuator went to 1/5).
   * - DR8
     - low
     - Termination window (stretch) unreachable untrimmed: about 58 ohm at slow, 42 ohm at fast.
     - None yet: a 3-bit leg trim is later work; the row is printed unmet with its figure.
     - Stretch row termination at every corner (bench term).
     - Not mended (later work): printed unmet at slow and fast (pending termination).
   * - DR9
     - medium
     - Register writes during idle would be lost on the gated clk125.
     - The host sees ck_run and holds its writes; rx_regs holds one write through idle and applies it after wake, refuses a second.
     - Logic bench, idle cases: no code changes in idle, a held write lands after wake, a write after wake lands.
     - Built; the logic bench's idle cases pass.
   * - DR10
     - medium
     - Nothing compared the model's training with the RTL's.
     - model/train.py follows the RTL word by word (Training contract); the logic bench compares the two.
     - Logic bench: RTL and model/train.py on the same words, state and codes compared word by word up to done.
     - Built: no word differs up to done (logic bench, tt).
   * - DR11
     - medium
     - The demux-to-logic handover had no timing.
     - q changes on clk250's falling edge; the demux bench prints setup and hold to the rising edge.
     - Bench demux at every corner: q_setup_ps, q_hold_ps (printed); the flow's constraints (not built) will use them.
     - Built (printed); the flow that uses them is pending (logic_flow).
   * - DR12
     - low
     - Channel loss on the 14.0 dB edge of its window.
     - Channel tuned to 14.25 dB.
     - Row channel_loss (bench model, every corner).
     - Built; met (14.264 dB).
   * - DR13
     - low
     - The first lane could not wait for the model's training.
     - Superseded: the lane's codes now come from the RTL trained on the model in the same run.
     - Bench lane: codes read from the RTL's registers (tb/train_lane.py), printed as an info line.
     - Closed: the pre-run is gone from bench lane; the reference lane (no kit) runs at fixed codes.
   * - R2-1
     - high
     - A binary PI code crossing into the 1 GHz retimer unaligned glitches the clock.
     - Gray-coded code port from flops on clk125 (rx_cdr pi_gray_o), decoded inside pi after two-rank retiming.
     - Bench dr5 (asynchronous steps); bench pi_arrival (benches/pi_arrival.sp: one code a word from clk125
       flops, 21 arrivals over 1 ns across the retime clock's sampling edge, 47|48 and the wrap).
     - Partly built: pi_arrival gave 0 ck runts and 0 clk125 edge errors at tt, slow and fast in runs outside
       CI (signoff sim through a scratch configuration); it is not in CI yet (6 to 8 CPU minutes a corner, arrival
       steps up to 84 ps against 50), so it stays pending (r2_1_arrival_sweep).
   * - R2-2
     - medium
     - Offset calibration left the error slicers' thresholds at +dLev, so their trims cancelled dLev.
     - rx_train drives both thresholds at the 0 V code while cal is high and restores dLev after.
     - Logic bench: thresholds at code 32 while cal is high, in a first and a second training.
     - Built: the logic bench checks both trainings.
   * - R2-3
     - medium
     - The PI's enable in idle was undefined.
     - pi.en tied high in rx_lane; only clkbuf gates the clock (ck_run | !idle).
     - Bench idle_wake: pi (en high), clkbuf and clkdiv through five idle entries (en = ck_run | !idle falling
       after a clk125 rise, through a flop and an OR like the logic's cells) and five asynchronous wakes swept
       over one ck period, at every corner; rows r2_3_idle_clk125_edges and r2_3_idle_ck_runts.
     - Built: 0 clk125 edge errors and 0 ck runts at tt, slow and fast (sign-off run named in the README).
   * - LR1
     - high
     - The AGC had no gain below its target: dLev sat near 167 to 209 mV at VGA code 0.
     - VGA pair moved about 6 dB down (attenuator ahead of stage 1, feedback raised): -6.5 to +6.9 dB at tt.
     - Bench model at every corner: agc_vga_code and row agc_spare; logic bench lighter-channel case.
     - Built: row agc_spare met at every corner; on the slow-silicon data path (VGA on low-threshold units, PMOS-input slicer) the dLev target moved from code 43 to 46 to stay at 150 mV through the new slicer (43 left the VGA at code 1 at slow), and the CI run on ef51a42 met it at 3 / 2 / 2 codes at tt / slow / fast (the least it allows at slow and fast).
   * - LR2
     - high
     - The PI code was averaged and windowed without its wrap.
     - Wrapped differences, wrapped spread and circular mean in the RTL, the model and the lane bench.
     - Logic bench: lock at PI code 0 and at 32, mean within one code, spread <= 2; tests/test_cdr.py (mean of 63, 0, 1 is 0).
     - Built; the logic bench's lock cases pass.
   * - LR3
     - medium
     - The slicer_offset search had no cost bound (3 CPU hours).
     - One decision a step, each a short transient; the decision count a parameter of rx_offset_cal; the search is model/offset_cal.py, shown equal to the RTL.
     - Bench slicer prints its simulated time a sample; logic bench: rx_offset_cal and sar_trim_code agree on a set of slicer transfers at 1 and 256 decisions.
     - Built: about 45 CPU seconds and 30 ns simulated a sample (bench slicer); 44 transfers agree at 1 and 256 decisions.
   * - LR4
     - medium
     - The AGC's wait after a VGA step was sized at the wrong code's DCOC corner.
     - W_VGA from the vga bench's measured settling after a code step (vga_step_settle_words, 30 samples).
     - Bench vga: vga_step_settle_words at every corner; rx_train parameter W_VGA.
     - Built: worst 858 words at slow over 30 samples; W_VGA is 2048 words.
   * - LR5
     - medium
     - 'Within 2 codes of the eye centre' would fail a perfect model: MM locks 12 to 40 ps after the best eye.
     - The lane compares the handed code with the Mueller-Muller lock point of the transistor waveform.
     - Bench lane: pi_lock_distance_codes at every corner.
     - Built: 0.55 to 1.12 codes at the three corners in the runs before the sign-off run (bench lane).
   * - LR6
     - low
     - A model answering a code change in the next word makes the CDR faster than silicon.
     - ModelLane delays every code by its latency_words.
     - Logic bench on the model; model/lane.py latency.
     - Built: latency 2 words in the model; the logic bench accounts for its own beat latch once.
   * - LR7
     - medium
     - No case reached a time-out.
     - No-signal case: ACQUIRE ends at its time-out with fail set and codes kept (dLev must rise 4 codes above 0 V to count as lock).
     - Logic bench no-signal case; tests/test_train.py.
     - Built; the no-signal case passes.
   * - LR8
     - low
     - The eye-scan score steps 6 % a code, so CTLE codes can tie.
     - Exact cross-multiplied comparison; a later code wins only when strictly better (ties to the lower code).
     - tests/test_train.py tie case; logic bench DR10 comparison.
     - Built.
   * - SR1
     - high
     - The regulated VGA rail takes the slicer's input common mode down to 0.61 to 0.79 V, where the NMOS-input slicer loses half its gm and its 300 ps resolve.
     - The slicer's input range stated as 0.55 to 0.90 V (the VGA's output CM is 0.67 to 0.77 V over the corners and crossings, doc/vga_rail.md): a PMOS-input dynamic preamplifier (low-threshold pair) into an NMOS StrongARM latch whose sources ride on the inverted clock, with a current trim switched in during evaluation (doc/slicer_input.md; three rounds, doc/failures.md). Bench slicer takes its input CM from an operating point of rx_bias and the drawn VGA at the corner.
     - Bench slicer: rows slicer_resolve (slow), slicer_trim_lsb and slicer_trim_range (tt), slicer_offset (30 samples), and own rows slicer_resolve_ss and slicer_trim_range_ss at ss, 1.71 V, -20 and 27 C; helper runs slicer15c/b4_cm_* and b3_off_tt (2026-12-21): 226.8 / 285.4 / 262.8 ps at slow / ss -20 C / ss 27 C.
     - Built; met in the CI run on ef51a42 (the README's results). Its current (409 uA a slicer at tt) is over the budget: pending slicer_current.
   * - SR2
     - high
     - A rail that holds the unit's current spreads the VGA pair's gain by 7.6 dB over corners and compresses at 313 mVppd at ff, 1.71 V, 100 C.
     - rx_bias regulates the VGA's rail vreg so that two gm cells of the VGA's unit hold gm x Ra = 1 (Ra of the feedback resistors' kind), with a floor (doc/vga_rail.md): the pair's gain per code stays within +-1.5 dB of tt at every corner and crossing (nominal); the two cells compared with each other keep mismatch from taking the rail to a limit (one sample in 30 did with one cell).
     - Bench vga: own rows vga_gain_code0 / code7 at every corner and at ss, 1.71 V, -20 and 27 C and at ff, 1.71 V, 100 C, vga_compression at every corner and vga_compression_ff_hot; agc_spare at every corner (bench model); helper runs vga15/vH, vH2 and vga15b/pm, mc3, mco.
     - Built; met in the CI run on ef51a42 (the README's results). The rail's spread over mismatch still moves the gain (code 0 -13.2 to +2.0 dB over 30 seeds): pending vga_gain_mismatch.
   * - SR3
     - medium
     - Headroom at ss cold caps the low-threshold unit at about 28 uA, and the low-threshold PMOS halves gm per capacitance.
     - Low-threshold units (nfet_01v8_lvt W 2, pfet_01v8_lvt W 4 L 0.35), 8 in each Gm and 16 in each TIA inverter, about 3 mA at tt; redrawn (layout/vga.tcl) and estimated with the route before drawing (3.28 GHz at slow on the schematic).
     - Bench vga on the extraction: bw_stage_ghz printed (2.84 GHz at slow in the CI run on ef51a42; 2.82 in helper run vgalay15/f1); boost row at slow and own row boost_ss_cold at ss, 1.71 V, -20 C (16.07 dB in the integration run int_ss20).
     - Boost met; stage bandwidth 2.82 GHz at slow against 3: pending vga_stage_bw.
   * - SR4
     - medium
     - The AGC's one-code steps with a long wait leave training almost no time: 7 / 9 / 7 steps at tt / slow / fast and one more step times out.
     - The AGC steps the VGA by as many codes as dLev's distance from its target in dB calls for (a 64-entry table at 1.85 dB a code); every time-out is the model's worst count for its state over tt, slow and fast, 8 seeds, four lane cases, plus 25 % (tb/train_words.py; the table in the training contract, "Time-outs").
     - Bench model at every corner: words per state, agc_steps and train_words, the worst over 8 seeds; logic bench: one case reaching each time-out (CAL, ACQUIRE, AGC and SCAN, MISSION).
     - Built: see the README's results for the run's figures.
   * - SR5
     - high
     - The CDR's dither broke DR3's 2-code bound over training seeds (3 codes at tt and slow over 8 seeds on the first loop; 3 at slow and fast once the AGC stepped several codes).
     - The detector's counts registered a word (phase-loop latency 4 words with the lane's 2), KP 3/64 code, KI = KP / 384, 13 fractional bits; the dither bound and its jitter-tolerance cost (300 kHz tracking 0.55 UIpp) stated in the training contract, "The CDR (rx_cdr)".
     - Bench model at every corner: row dr3_pi_pp as the worst over 8 training seeds; held-out seeds 9 to 16 run once on the chosen loop (not tuned on).
     - Built: see the README's results.
   * - BR1
     - high
     - The VGA's regular-threshold units lose their overdrive in slow silicon below 100 C; a lane at ss, 1.8 V, 27 C fails to train.
     - Low-threshold units on the gm-regulated rail (SR2, SR3); the CTLE's CM feedback follows the new vtrip (its self-biased half at 2 fingers).
     - Bench vga's gain and DCOC rows at ss, 1.71 V, -20 and 27 C (own rows); `make crossings`, the lane at ss, 1.71 V, 27 and -20 C trained through the RTL.
     - Data path built and its crossing rows met in the CI run on ef51a42; the lane at the crossings does not run yet: its model build stops in the PI table (the clock path, BR2): pending crossings_lane.
   * - BR2
     - high
     - The PI stalls at the end of each quadrant and the clock's duty error is 21.9 ps at ss, 1.71 V, -20 C (clkbuf's self-biased first stage at 3 uA).
     - clkbuf rebuilt on lvt input stages behind an lvt limiter (FR6 to FR8); the PI's tail headroom was not the cause (FR6).
     - Bench pi's pi_monotonic_ss and pi_inl_ss and bench clkbuf's duty, skew, slope and settle rows at ss, 1.71 V, -20 and 27 C (own rows); `make crossings`.
     - Built; met in the CI run on 0368fc3 (the README's results) (smallest step 2.52 deg, INL 6.23 deg and duty at most 9.0 ps at ss, 1.71 V, -20 C).
   * - BR3
     - high
     - The slicer resolves 5 mV in 392 ps and trims +-44.5 mV at ss cold (17 mV of overdrive on its NMOS pair).
     - The PMOS-input slicer (SR1).
     - Own rows slicer_resolve_ss and slicer_trim_range_ss at ss, 1.71 V, -20 and 27 C, at the VGA's output CM there (286.3 ps and 89.1 mV at -20 C in the integration run int_ss20).
     - Built; met in the CI run on ef51a42 (the README's results).
   * - BR4
     - medium
     - The VGA-to-slicer net carries no route capacitance.
     - cw_sp / cw_sn, 20 fF a side (a 160 um route from the VGA's output edge to four slicers beside it), in rx_lane.spice and in benches vga, vga_dcoc, frontend and the model's decks.
     - Bench vga on the extraction with the route: 2.84 GHz at slow in the CI run on ef51a42 (2.82 in helper run vgalay15/f1).
     - Built; the bandwidth target is missed: pending vga_stage_bw.
   * - BR5
     - medium
     - The clock-duty row reads inside the AC-coupled bias's settling; no bench measures ck's duty or ckb's phase from the real PI over its codes; slicer benches skip the NOR stage.
     - Bench clkbuf reads at half the supply from 20 ns; bench pi reads ck and ckb at half the supply over the 64 codes from 30 ns, each code on the last edges before the next reaches the cells, and prints the residual of the settling at its reads; the slicer and threshold benches clock their slicers through clkbuf_drive (the gate and drivers).
     - Bench pi's pi_ck_duty, pi_ckb_duty, pi_ck_ckb_skew at every corner and at ss, 1.71 V, -20 and 27 C (own rows); bench slicer and thr rows as before.
     - Built; met in the CI run on 0368fc3 (the README's results).
   * - BR6
     - high
     - rx_logic missed setup at slow by 7.42 ns before placement and 4.05 ns after resizing; the stock adder map made it worse.
     - flow/ for the stock OpenROAD flow on sky130hd (slow and fast Liberty, 5 % derate, hold margin, no adder map, clocks and ports from clkdiv, demux and host budgets); rx_cdr's detector counts registered a word, loop updates by carry select from registers; waits and time-outs as down-counters ending on a sign bit; the scan score's products a word early; the PRBS count saturated by carry select.
     - Bench flow (no corners): rows flow_setup, flow_hold, flow_drc.
     - Built: see the README's results. Unmet aim: 43,244 um2 after synthesis against 25,000 (pending logic_area).
   * - BR7
     - high
     - No reset synchroniser: released one clk125 edge apart, rx_offset_cal lost the calibration's start and training ended in FAIL.
     - A two-flop reset synchroniser in each clock domain (rst125_sync_q, rst250_sync_q in rx_logic); their outputs' recovery and removal timed by the flow.
     - Logic bench: reset released at 0 to 7 ns against clk125 (each reaches CAL and the AGC; the 0 ns release trains to done); bench flow's recovery and removal checks.
     - Built: see the README's results.
   * - BR8
     - high
     - A dead lane (every data and error bit 0 after calibration) trained to done with no flag; PRBS7 counted nothing on all-zero words.
     - rx_cdr's lock also needs 64 words with a vote and 512 data-1 samples a window; a SCAN window with no data-1 bit scores nothing; a word of all zeros or all ones counts 16 PRBS7 errors; MISSION's done and the AGC's valid pair ask dLev at the no-signal floor.
     - Logic bench: data stuck at 0 after calibration (FAIL with its flag, codes kept, PRBS7 count rising); signal lost as MISSION starts (MISSION time-out); tests/test_cdr.py dead-lane window.
     - Built: see the README's results.
   * - BR9
     - high
     - A weak lane could not train: ACQUIRE started at VGA 0 and declared no signal where code 7 would reach the target.
     - ACQUIRE steps the VGA up a code (then W_VGA words) after each window under the no-signal floor, up to code 7; no signal still ends at ACQUIRE's time-out with codes kept.
     - Logic bench: the model's VGA 8 dB lower trains by stepping the VGA up, word by word equal to model/train.py; no-signal case.
     - Built: see the README's results.
   * - BR10
     - medium
     - A CAL time-out left the calibration running in FAIL; the reset test read register address 0 only.
     - A CAL time-out stops the search (cal low) with its codes kept; the reset test reads all 32 register addresses, on the RTL and on a Yosys gate-level netlist.
     - Logic bench: CAL time-out case (a build at 512 decisions a step); reset test (row reset_unknown).
     - Built: see the README's results.
   * - BR11
     - medium
     - The 10 MHz jitter tolerance is a static distance that follows a CTLE choice that flips with the seed; measured at codes the transistor lane does not use; Mueller-Muller locks 0.05 to 0.15 UI late.
     - Repair to come (issue "Model repairs, sampling at the eye centre").
     - Bench model's jtol_10mhz_uipp and timing_margin_ui over 8 seeds (not built).
     - Open.
   * - BR12
     - low
     - The JTOL curve in doc/ came from an uncommitted tree.
     - Repair to come (issue "Model repairs"): make jtol from one named run.
     - doc/jtol.md names its run (not yet regenerated).
     - Open.
   * - BR13
     - medium
     - The model's PI table is measured at 16 codes and interpolated (up to 15.7 ps off at slow); the odd slicers sample half a period after ck.
     - Repair to come (issue "Model repairs").
     - The model's PI phase at 64 codes within 3 ps of bench pi (not built).
     - Open.
   * - BR14
     - medium
     - The statistical eye is a PRBS7 pattern eye, not a random-data eye.
     - Repair to come (issue "Model repairs").
     - Tests with known answers; timing_margin from the random-data eye (not built).
     - Open.
   * - BR15
     - low
     - The channel is a loss-equivalent stand-in (conductor loss about 5x physical), not said in the datasheet.
     - Repair to come (issue "Model repairs"): the datasheet names it; a dielectric-heavy channel as a stretch row.
     - Datasheet and bench model's stretch row (not built).
     - Open.
   * - FR1
     - high
     - The regulated rail turns its replica's mismatch into the whole VGA's gain: at slow over 30 samples the code-0 gain spans -11.3 to +2.6 dB (nominal -4.91); 14 of 30 samples need a VGA code outside 2..5.
     - Repair to come (issue "The data path under mismatch and with its real loads"): the replica and sense sized from the trip's sd, or a trained rail code.
     - Rows of the pair's gain over the 30 samples at slow and ff, 1.71 V, 100 C (not built).
     - Open: pending vga_gain_mismatch.
   * - FR2
     - high
     - The VGA's current follows the same rail: 2.94 to 9.78 mA at ff, 1.71 V, 100 C over 30 samples, 7 on rx_bias's floor.
     - Repair to come (issue "The data path under mismatch and with its real loads"); ceiling 6.0 mA anywhere.
     - The VGA's current as a row over the samples (not built).
     - Open: pending vga_current.
   * - FR3
     - medium
     - No bench has the slicers' kickback on the shared VGA output (11 mV differential, 50 mV CM, 17.6 mVpp on vtrip at tt); benches load the VGA with ideal capacitors and drive the slicer from an ideal 200 ohm.
     - Repair to come (issue "The data path under mismatch and with its real loads"): a kickback bench and real loads.
     - Kickback bench (not built).
     - Open: pending thr_bench_cm and the issue's items.
   * - FR4
     - low
     - A slicer draws 409 uA at tt: four and two DACs take 1.72 mA against the 1.5 mA budget.
     - Repair to come (issue "The data path under mismatch and with its real loads").
     - Bench slicer's idd_ua (information).
     - Open: pending slicer_current.
   * - FR5
     - low
     - Not a fault: the VGA does not power up into its second DC state; open around it: slow recovery from a saturated integrator, vreg's start-up overshoot to 1.59 V, the regulator's phase margin on the schematic at four conditions only.
     - Repair to come (issue "The data path under mismatch and with its real loads"): the start-up run in the project.
     - A supply-ramp start-up run (not built).
     - Open: pending vga_second_dc_state.
   * - FR6
     - high
     - At ss, 1.71 V, -20 C the PI is monotonic at its own output but not after clkbuf (-1.59 deg, INL 19.9 deg): clkbuf's self-biased regular-threshold input inverters have about zero overdrive, so its delay follows the PI's amplitude (0.60 to 0.79 ps/mV against at most 0.27).
     - clkbuf rebuilt: an lvt CML limiter DC-coupled to the PI (it switches fully at the smallest code, so what follows no longer sees the amplitude), then AC-coupled self-biased lvt inverters and lvt keepers.
     - Bench clkbuf's delay_slope_ps_per_mv at every corner and at ss, 1.71 V, -20 and 27 C and ff, 1.71 V, 100 C (own rows, at most 0.27); bench pi's pi_monotonic and pi_inl at the locked corners (specification) and at ss, 1.71 V, -20 and 27 C (own rows pi_monotonic_ss, pi_inl_ss).
     - Built; met in the CI run on 0368fc3 (the README's results): slope at most 0.045 ps/mV at every corner and crossing; smallest step 2.52 deg and INL at most 7.75 deg over the locked corners and ss, 1.71 V, -20 and 27 C.
   * - FR7
     - high
     - A code step's change of amplitude settles through clkbuf's AC-coupling bias in 5.73 ns at ss cold, longer than the model's 5.2 ns hold, and ck first moves 11.4 ps for a 51.7 ps step, so the model's arrival test fails ("code 13 does not arrive").
     - The limiter takes the amplitude change out of the coupling; the model's PI table applies its codes on the PI's retime clock, reads each code's arrival from the leg select of a cell its step moves, and holds each code 6 ns (a step of 3 or 5 cells leaves a tail of about 5 ns at slow through the inverters' self-bias).
     - Bench clkbuf's settle_ns (own rows, at most 3 ns, a code-like step of amplitude and phase) at every corner and crossing; bench pi prints the 63 -> 0 step's settling at ck and the residual at its reads; bench model and bench lane build at every corner, and `make crossings` at ss, 1.71 V, 27 and -20 C.
     - Built; clkbuf's settle rows met in the CI run on 0368fc3 (the README's results) (at most 2.52 ns, ss, 1.71 V, -20 C); the model builds at every corner there and at both crossings (`make crossings` on 7ec2e2c: 0 errors in 127 bits at ss, 1.71 V, 27 and -20 C). The real interpolator's step at ss cold settles in up to 3.18 ns, and a multi-cell step leaves a tail of about 5 ns at slow: pending clock_step_settle.
   * - FR8
     - medium
     - The duty error came from the NOR and drivers (ck -16.9 ps, ckb -27.0 ps settled at ss cold); bench clkbuf read at 0.9 V, 3 to 7 ns after the operating point, and no row covered ckb.
     - clkbuf_drive rebuilt as a NAND or NOR and three inverters a path, fan-out balanced stage against stage; bench clkbuf and bench pi read at half the supply after 20 ns (bench pi after 30 ns), ck and ckb both; the slicer and threshold benches clock their slicers through clkbuf_drive.
     - Bench clkbuf's duty_error_ps and ck_skew_ps (rows clkbuf_duty and own skew rows) and bench pi's ck_duty_error_ps, ckb_duty_error_ps and ck_ckb_skew_ps over the 64 codes (own rows, at most 15 ps), at every corner and at ss, 1.71 V, -20 and 27 C.
     - Built; met in the CI run on 0368fc3 (the README's results): clkbuf duty at most 6.94 ps and skew at most 6.99 ps; from the real interpolator ck's duty at most 9.0 ps, ckb's 8.6 ps, skew 8.6 ps.
   * - FR9
     - high
     - A closed eye, or noise with no data, trains to done: a scan that still sees data-1 samples at the 0 V code scores an edge of 0 and can be the best pair (the planted CTLE fault's training ends done on an 11.5 mV eye).
     - Repair to come (issue "The logic: a training that refuses a closed eye ..."): a floor on the best pair's edge, FAIL below it, in the RTL and the model.
     - Logic-bench cases with noise alone and the closed-eye lane (not built).
     - Open: pending training_closed_eye.
   * - FR10
     - medium
     - The flow times its slow and fast Liberty on one nominal-RC extraction and bench flow does not read check_setup; cold slow silicon is not timed (clk125 -0.76 ns at ss, 1.60 V, -40 C before placement).
     - Repair to come (issue "The logic ..."): setup at ss 100 C and ss -40 C and hold at ff -40 C, each with its RC corner; check_setup read.
     - Bench flow (not built for these corners).
     - Open.
   * - FR11
     - low
     - rx_logic is 43,310 um2 after synthesis against the 25,000 aim.
     - Repair to come (issue "The logic ..."): the review's list of area cuts.
     - Bench flow's area info lines.
     - Open: pending logic_area.
   * - FR12
     - medium
     - Time-outs are fitted to the model's runs, not bounded by the algorithm; a CAL time-out leaves the trims at trial codes; CTRL bit 0's reset reads 1 against the map's 0.
     - Repair to come (issue "The logic ...").
     - Logic-bench time-out cases and the reset test against the register map (not built).
     - Open.
   * - FR13
     - medium
     - The model's slicer deck starts with ck high and reads its decision before the trim settles: 5.55 mV a trim code against bench slicer's 3.0 to 3.27.
     - Repair to come (issue "Model repairs ...").
     - Bench model's trim step and span as rows (not built).
     - Open: pending slicer_trim_model.
   * - FR14
     - medium
     - model_eye_error compares each eye at its own best instant, so the PI table, the slicer's delay, the trims and ckb's edge never enter it.
     - Repair to come (issue "Model repairs ...").
     - model_eye_error at the lane's own sampling instant (not built).
     - Open.
   * - FR15
     - medium
     - Benches lane, model and logic share one model a run and corner, and a fault's rerun loads the main run's model.
     - Repair to come (issue "Model repairs ..."): each bench builds its own model.
     - Not built.
     - Open.
   * - FR16
     - low
     - A test that cannot fail (tests/test_model_eye.py); the README's results open over outside-CI figures; the datasheet's PRBS range is wider than the lane carries.
     - Repair to come (issue "Model repairs ..."); the README's results and the datasheet's range are this session's part (see the README).
     - Not built.
     - Open.
   * - FR17
     - medium
     - CI at its ceiling (188.8 CPU minutes on a quiet machine); the review's savings untimed.
     - Timed and cut, each against the old deck at tt, slow and fast with the same figures: bench vga's step transients in its mismatch samples only and its compression sweeps stopped past the 1 dB point (its run at ss, 1.71 V, -20 C was the held sweeps' gmin fallbacks); dr5's and idle_wake's idle time; the lane's stop at its last read; bench frontend's operating points (one ac a pair, a CTLE guess); demux's stop. Tried and not used: the model's compression as a held-loop DC sweep (another fit), a DCOC nodeset for the lane's operating point (no change).
     - The CPU minutes of the CI run named in the README, by bench.
     - Partly met: on this machine the CI run on 0368fc3 took 97.4 CPU minutes and 15.1 minutes, a056358's 101.0 and 17.1; before the new crossing rows (5.8 CPU minutes) 9.4 CPU minutes came off against the 25 asked: pending ci_cpu_cut.
   * - PR1
     - high
     - With each bench building its own model and a 64-code PI table, model builds would grow from about 22 to 110 CPU minutes against 11 of headroom.
     - The clock path first takes CPU off (FR17); a code step settles at ck fast enough for the PI table's hold; later work pays for what it adds.
     - As FR17.
     - Partly met: 9.4 CPU minutes off on this machine (FR17); pending ci_cpu_cut.
   * - PR2
     - medium
     - "The model's trim step within 10 % of bench slicer's" cannot be a row once benches share nothing.
     - Repair to come (issue "Model repairs ..."): fixed-window rows of bench model and a recorded make target comparing the table and trims with the block benches.
     - Not built.
     - Open.
   * - PR3
     - high
     - The +-1.5 dB gain window has no room for mismatch (nominal gains 0.32 and 0.09 dB from its edges; sd 3.4 dB over samples).
     - Repair to come (issue "The data path under mismatch and with its real loads"): the window split into a PVT share (the crossing rows, built) and a mismatch share.
     - The PVT share: bench vga's gain rows at the corners and crossings; the mismatch share not built.
     - Partly built: pending vga_gain_mismatch.
   * - PR4
     - low
     - A typical budget used as a gate, and two energy targets.
     - The architecture states one target (10 pJ/bit at tt) and worst-case ceilings as gates.
     - Rows energy (tt) and energy_all (stretch).
     - Built in the plan; the VGA's 6.0 mA ceiling over samples is pending vga_current.
   * - PR5
     - high
     - The lane at ss, 1.71 V cannot close inside the clock-path work without a settling target and the model's PI table hold and arrival check.
     - clkbuf settles a code-like step within 3 ns (own rows); the model's table applies codes on the retime clock and reads arrival from the cells.
     - `make crossings`: the lane at ss, 1.71 V, 27 and -20 C, trained through the RTL on its own model.
     - Built: the lane at both crossings carries 127 bits with no error (the README's "Outside CI").
