# Review table

Each finding of the design review of the plan (DR1 to DR13) and of the second review of the plan (R2-1 to
R2-3; cases found by reading the plan, entered here where they held for it), the test or run that shows
it, and its status. "Built" means the run exists and is in CI; its figure is
in the sign-off run's table. "Pending" rows stand in `signoff/pending` with their reason.

| ID | Finding (short) | Shown by | Status |
|---|---|---|---|
| DR1 | CTLE output CM drifts off the VGA's trip point at slow and fast | bench `frontend` at every corner: `ctle_cm_error_mv` (own row `dr1_ctle_cm`, <= 15 mV) and `vga_cm_mv` (printed) | built: CMFB to `vtrip` in `ctle`, `vtrip` from a replica of the VGA's unit inverter in `rx_bias` |
| DR2 | Training railed the data level | model and logic runs ending with dLev 100 to 200 mV, no railed pair; a lighter-channel case | pending: training (logic and model) not built |
| DR3 | CDR limit cycle; slicer sampling delay in no table | logic and model runs printing the locked PI code's peak-to-peak; the lane at slow error-free with the handed code | pending: CDR not built; the lane uses the pre-run's code (DR13) |
| DR4 | Boost short at slow; DCOC skirt could fake it | row `boost` (slow, against 10 MHz, bench `frontend`); row `dcoc_corner` (worst of 8 codes, bench `vga`) | built on the schematic; the boost row asks for the extracted VGA (pending: layout) |
| DR5 | PI code steps glitch the recovered clock | bench `dr5`: running clock, code stepped over the four quadrant boundaries and the 63-to-0 wrap, through `clkdiv`; own rows `dr5_clk125_edges` and `dr5_ck_runts` (0) at every corner | built: the pi's Gray code is retimed in two ranks so one unit cell moves a step; the run counts 0 edges and 0 runts at tt, slow and fast (signoff sim runs of bench dr5) |
| DR6 | Trim code and calibration disagreed | slicer_offset row through the logic's search; planted fault decoding the trim as sign-magnitude | partly built: the trim port is offset-binary (code 32 = none, monotonic: bench `slicer`); the logic's search and the fault are pending |
| DR7 | Threshold span planned at the limit | rows `thr_high`, `thr_low`, `thr_monotonic` at every corner (bench `thr`) | built |
| DR8 | Termination window unreachable untrimmed | stretch row `termination` at every corner (bench `term`) | printed unmet at slow and fast (the leg trim is later work) |
| DR9 | Register writes lost during idle | logic bench: no code changes in idle, a write after wake lands | pending: logic not built |
| DR10 | Model training never compared with the RTL's | logic bench driven by the model's decisions, final codes within one code | pending: logic and model not built |
| DR11 | Demux-to-logic handover had no timing | bench `demux`: `q_setup_ps`, `q_hold_ps` to clk250's rising edge at every corner | built (printed; the flow's constraints are pending with the flow) |
| DR12 | Channel loss on the edge of its window | row `channel_loss` (bench `model`): 14.25 dB design | built |
| DR13 | First lane could not wait for the model's training | bench `lane`: front-end pre-run's eye centre mapped to a PI code through the PI's phases measured in the same run (code 0, then the predicted code and three neighbours a side) | built |
| R2-1 | Held for the plan: a binary PI code crosses into the 1 GHz retimer unaligned | the pi's code port is Gray-coded and decoded inside the pi (`pi` header); a transistor bench sweeping the code's arrival over 1 ns | partly built: Gray port, two-rank retiming on the pi's own 2 ns clock and one-cell-a-step decode in `pi` (bench dr5 steps the code asynchronously); the arrival-time sweep bench and the logic's Gray flops are pending |
| R2-2 | Held for the plan: offset calibration leaves the error slicers' thresholds at +dLev | rule for `rx_offset_cal` (Block interfaces, "Logic rules"); an RTL bench with the threshold active during `cal` and a second training | pending: logic not built; the rule is written down |
| R2-3 | Held for the plan: the PI's enable in idle is undefined | `rx_lane` ties `pi.en` high (Block interfaces, "Clock path"); a transistor bench of pi, clkbuf and clkdiv through idle entry and wake counting runt pulses | partly built: the rule is in the lane top; the idle bench is pending |
