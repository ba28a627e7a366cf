# phalanx-rx

phalanx-rx is a 2 GBd NRZ receiver slice in SKY130 (1.8 V core devices, low-threshold NMOS where speed needs
it) for accelerator-to-accelerator links across a board: from the pad, through a 30 cm stripline with two
connectors (14.25 dB at 1 GHz), to a 16-bit word at 125 MHz. It has termination, a source-degenerated CTLE,
two pseudo-differential inverter Cherry-Hooper VGA stages with a DC-offset-cancellation loop, four StrongARM
slicers with capacitive trim and threshold DACs, a 64-code current-mode phase interpolator, a CML-to-CMOS
clock buffer with a glitch-free idle gate, static dividers and a 1:8 demultiplexer. Logic in SystemVerilog
(Mueller-Muller CDR, training, registers, PRBS7) and a NumPy statistical-eye model complete it. The lane
trains itself: at each corner the RTL, simulated in Icarus, trains on the model built from that corner's block
simulations, and the transistor lane runs with the codes read from the RTL's registers. Not built yet: the
drawn VGA, the logic's physical design, jitter tolerance and the datasheet (see `signoff/pending`).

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

Every figure below comes from one run: `signoff run signoff/rx.toml`, started by `.ci/run` (`make test`) on a
clean clone of commit 14bf10b with an empty HOME (2026-12-20, 08:03 to 08:45 UTC, 8 cores, two of them busy
with another scratch run for most of it); the table is that run's `spec/table.md`, copied unchanged. "Where"
names the corner (and mismatch sample) of the worst figure. Verdict of that run: `SIGNOFF OPEN` (every
failure on the pending list; the three planted faults, demux outputs swapped, trim decoded as sign-magnitude
and the CTLE pair's width slipped, were caught). Nothing is signed off yet.

Where each figure comes from: transistor rows (lane, block benches) simulate the blocks' SPICE netlists, the
schematic: nothing is drawn or extracted yet, so rows that ask for extraction are met on the schematic only.
Model rows (`model_eye_height`, `wake_model`, `timing_margin`, `agc_spare`) come from the NumPy model built in
that run from block simulations at the corner. Logic rows come from rtl/ in Icarus around the model at tt.
In bench `lane` the codes are the RTL's: at each corner the bench builds the model, runs `rx_logic`'s training
on it (tb/train_lane.py) and reads the codes from its registers, then runs the transistor lane with them:

| Corner | CTLE | VGA | PI (mean of the last 256 locked words) | dLev code (model's mV) | Trims de/do/ee/eo | Words to done |
|---|---|---|---|---|---|---|
| tt | 5 | 4 | 54 | 44 (160.0 mV) | 31/31/30/30 | 23874 |
| slow | 4 | 4 | 17 | 43 (135.1 mV) | 31/31/31/31 | 28956 |
| fast | 5 | 3 | 62 | 43 (151.8 mV) | 31/31/29/29 | 20016 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 errors at 2 GBd through the channel over one 127-bit period after a 16-bit preamble (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 errors at 2 GBd through the channel at the typical corner (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 bits counted after the 16-bit preamble (transistors) | at least 127 | 127 | bits | tt | 127 | 127 | met on the schematic |
| Differential eye height at the slicer input, slow corner, extracted (transistors) | at least 80 | 230.48 | mV | slow | 230.48 | 230.48 | met on the schematic |
| Model eye height against the transistor eye at the same corner | at most 20 | 5.22 | % | tt | 2.85 | 5.22 | met on the schematic |
| Model eye height at the slicer input over the counted PRBS7 bits, trained codes, no noise (model) | at least 80 | 218.53 | mV | tt | 218.53 | 257.4 | met on the schematic |
| Receiver energy at 2 GBd with clock buffers included (transistors) | at most 25 | 8.236 | pJ/bit | tt | 8.236 | 8.236 | met on the schematic |
| Residual slicer offset after trim, fixed-seed mismatch (transistors, block bench) | at most 12 | 6.016 | mV | tt sample 22 | 0.2344 | 6.016 | met on the schematic |
| VGA output offset with the offset loop settled, mismatch (transistors, extracted block bench) | at most 15 | 7.0428 | mV | tt sample 17 | 0.063084 | 7.0428 | met on the schematic |
| Low-frequency corner of the VGA pair with its DC-offset-cancellation loop closed | at most 1000000 | 66798 | Hz | fast | 22220 | 66798 | met on the schematic |
| Combined CTLE and VGA boost at 1 GHz over DC, slow corner, extracted (transistors) | at least 8 | 14.396 | dB | slow | 14.396 | 14.396 | met on the schematic |
| Smallest phase step of the interpolator over its 64 codes (monotonic) | at least 0 | 1.2636 | deg | slow | 1.2636 | 2.268 | met on the schematic |
| Interpolator INL over 64 codes per 1 GHz period (transistors) | at most 15 | 8.5525 | deg | slow | 6.7777 | 8.5525 | met on the schematic |
| Error-slicer threshold at the top code | at least 250 | 373.68 | mV | slow | 373.68 | 432.86 | met on the schematic |
| Error-slicer threshold at the bottom code, as a magnitude below zero | at least 250 | 373.68 | mV | slow | 373.68 | 429.64 | met on the schematic |
| Smallest step of the 6-bit threshold DAC | at least 0 | 8.3982 | mV | slow | 8.3982 | 10.277 | met on the schematic |
| Channel loss at 1 GHz, connectors included, pads excluded, through scikit-rf | at least 14, at most 14.5 | 14.264 | dB | tt | 14.264 | 14.264 | met on the schematic |
| Words from wake to error-free, no retraining (model) | at most 256 | 0 | words | tt | 0 | 0 | met on the schematic |
| Words from wake to error-free, no retraining (logic) | at most 256 | 0 | words | tt | 0 | 0 | met on the schematic |
| Training states entered after wake (logic) | at most 0 | 0 | entries | tt | 0 | 0 | met on the schematic |
| Failed checks of the logic's bench | at most 0 | 0 | checks | tt | 0 | 0 | met on the schematic |
| Outputs of the logic that are not 0 or 1 after reset with the clocks running (Icarus) | at most 0 | 0 | outputs | tt | 0 | 0 | met on the schematic |
| Worst setup slack of the routed logic over the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic over the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| DRC and routing violations of the routed logic | at most 0 |  | errors |  |  |  | not measured |
| Timing margin at 1e-12 with 0.02 UI rms RJ and 2 mV rms noise (model) | at least 0.3 | 0.666 | UI | tt | 0.666 | 0.7 | met on the schematic (stretch) |
| Sinusoidal jitter tolerance at 10 MHz (model) | at least 0.2 |  | UIpp |  |  |  | not measured (stretch) |
| Differential eye height at the slicer input, every corner | at least 80 | 230.48 | mV | slow | 230.48 | 260.11 | met on the schematic (stretch) |
| Receiver energy at 2 GBd, every corner | at most 25 | 10.691 | pJ/bit | fast | 7.064 | 10.691 | met on the schematic (stretch) |
| Slicer offset before trim, fixed-seed mismatch | no limit | 12.73 | mV | tt sample 1 | 2.891 | 39.77 | measured on the schematic (stretch) |
| VGA output offset with the offset loop open, mismatch | no limit | 56.371 | mV | tt sample 1 | 2.9353 | 74.265 | measured on the schematic (stretch) |
| Termination resistance, each side | at least 45, at most 55 | 58.425 | ohm | slow | 42.435 | 58.425 | missed on the schematic (stretch) |
| Design review LR1: VGA codes to spare both ways (the smaller side) at the AGC's final code of the model's own training, 30 cm channel; the VGA code itself is printed as agc_vga_code | at least 2 | 3 | codes | tt | 3 | 3 | met on the schematic |
| Design review DR1: CTLE output common mode against vtrip, worst of the 8 codes (the VGA output CM is printed as vga_cm_mv) | at most 15 | 5.0442 | mV | slow | 0.74111 | 5.0442 | met on the schematic |
| Words of 8 ns after a single VGA code step over codes 0 to 5 until the output offset stays within 2.38 mV (a quarter of the threshold DAC step) of its final value, mismatch; sets the training's W_VGA (design review LR4) | no limit | 1 | words | tt sample 1 | 0 | 658 | measured on the schematic (stretch) |
| Design review DR5: missing or extra clk125 edges while the PI code steps over the quadrant boundaries and the wrap on a running clock | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| Design review DR5: ck high or low times under 350 ps in the same run | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| Clock duty-cycle error (architecture timing budget) | at most 15 | 5.979 | ps | slow | 1.335 | 5.979 | met on the schematic |
| Runt ck pulses while the gate enable toggles asynchronously (glitch-free gate) | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| Divider edges not where a /2 /4 /8 counter puts them, clk125 rising with clk250 | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| The dividers continue from their state after the clock stops for 20 ns (static) | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| Demultiplexed bits wrong after word alignment; the run also prints q_setup_ps and q_hold_ps to clk250's rising edge (design review DR11) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Slicer trim step, average | at most 4 | 2.4523 | mV | tt | 2.4523 | 2.4523 | met on the schematic |
| Slicer trim range, the smaller end as a magnitude | at least 50 | 76.953 | mV | tt | 76.953 | 76.953 | met on the schematic |
| Slicer: ck rise to q at vdd/2 for a 5 mV input | at most 300 | 273.86 | ps | slow | 273.86 | 273.86 | met on the schematic |

![Eye at the slicer input, slow corner, trained codes](doc/eye_slow.png)

The eye at the slicer input at the slow corner over the 127 counted bits, at the codes the RTL found on the
slow model (bench `lane` in the same run: 0 errors in 127 bits, eye 230.5 mV; the model's eye at the same
codes differs by 3.2 %, and the handed PI code lies 1.03 codes from the transistor waveform's Mueller-Muller
lock point). `doc/eye_tt.png` is the same at tt. The training of the logic bench's first case at tt is in
`doc/training_trace.png` (made by tb/plot_training.py from that run's trace). The channel's loss is in
`doc/channel_loss.png` (made by `model/plot_channel.py`).

The run took 42 minutes, over the 30 minutes that CI aims at (spec 30.5 minutes, the faults' reruns 7.2).
A second `.ci/run` on a clean clone of ed595a1 (this text's commit before these lines; the shared lock beside
it, nothing else running) printed the same table, passed the lock check and took 32 minutes (spec 23.6, faults
6.8). The benches' CPU costs are on the pending list.

After both runs the slicer-pin loads in benches vga, frontend, pi, dr5, clkbuf and in the model's block runs
were raised to the redesigned slicer's pins (inputs 20 fF, ck 25 fF each, from 15 and 10 fF); the lane itself
uses the real slicers. That change was checked with `signoff sim` of those benches, of bench model, of bench
lane and of the logic bench at their corners, not with a whole `.ci/run`: every row stayed met, and the figures
that moved are the lane's at tt (eye 203.4 mV, model eye error 7.33 %, PI code 0.8 codes from the lock point),
VGA stage bandwidth (4.51 / 3.44 / 6.20 GHz at tt / slow / fast) and the clock duty error (at most 7.0 ps).

## The two commands

On a fresh clone (the machine's ngspice 45, Icarus 13, Yosys, Python 3.11 and `signoff` on PATH):

    make lane     # the main job: the typical-corner lane -- model, the RTL's training on it, the transistor lane
    make test     # the tests: pytest, then the whole sign-off run (what CI runs: .ci/run)

Both create the virtual environment `.venv` from `requirements.txt` first (cocotb among them). `make lane`
leaves the eye plot in `doc/eye_tt.png` and the runs under `build/signoff/rx.sim.lane/`. While designing, one
bench at one corner: `make bench B=vga` (or `signoff sim signoff/rx.toml vga --corner tt`); `make logic` runs
the logic bench alone.

## Sign-off

The project needs the tool `signoff` (its configuration is `signoff/rx.toml`, which includes the locked
limits `signoff/rx.limits.toml`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off:
`SIGNOFF OPEN` means every failure stands on the pending list `signoff/pending`, which `make test` prints,
each row with its reason and best figure.

## Where things are

| Path | What |
|---|---|
| `spice/` | the ten leaf blocks, one subcircuit a file, and the lane top `rx_lane.spice` |
| `benches/` | one ngspice deck a block bench (`slicer.py` drives its offset search); `lane.py`, the command of benches `lane` and `model` |
| `rtl/` | the logic: rx_deser, rx_prbs7, rx_cdr, rx_offset_cal, rx_train, rx_regs, rx_logic |
| `tb/` | the logic bench (cocotb on Icarus, around the model), the reset test, `train_lane.py` for bench lane |
| `channel/` | the bench's link (RLGC ladder, connectors, pads, AC caps), PRBS7 transmitter, clock source |
| `model/` | channel through scikit-rf, block responses per code, pulse responses and eyes, the lane object, the training algorithms in Python |
| `tests/` | pytest tests; `cases/` the behavioural reference lane and its codes; `faults/` planted bugs |
| `doc/` | block interfaces, training contract, register map, review table, design failures, plots |

## Limits and open items

What `signoff/pending` lists, in words (each row there has its reason and best figure):

- **Not built yet:** the drawn and extracted VGA (so `eye_height`, `vga_offset` and `boost` are met on the
  schematic only), the logic's OpenROAD flow (rows `flow_setup`, `flow_hold`, `flow_drc`), the PI arrival-time
  sweep and the idle-wake transistor bench of the second review, the jitter-tolerance stretch row, and the
  datasheet.
- **Crossed corners (run once outside CI):** at ss, 1.71 V, -20 C the inverter VGA loses its gain (Vtn + |Vtp|
  about equals the supply), the PI is not monotonic, the clock buffer's duty error is 21.9 ps and the slicer
  resolves in 392 ps. The specification's ranges allow that crossing, so the lane is not yet good over them.
- **Unmet aims:** CI took 32 minutes alone on 8 cores, 42 beside other work (aim 30); bench lane costs 16 to 19 CPU minutes a corner (aim 12), bench
  model 5.4 to 6.1 (aim 5), the logic bench 5.4 (aim 5). The model's own training once ended with its PI code
  spread over 3 codes at slow (DR3 asks 2).
- **Open design items:** the threshold DAC's full scale still follows vdd; the termination stretch row misses
  at slow and fast (58.4 and 42.4 ohm) until the leg trim of design review DR8.

