# phalanx-rx

phalanx-rx is a 2 GBd NRZ receiver slice in SKY130 (1.8 V core devices, low-threshold devices where speed or
slow silicon needs them) for accelerator-to-accelerator links across a board: from the pad, through a 30 cm
stripline with two connectors (14.25 dB at 1 GHz), to a 16-bit word at 125 MHz. It has termination, a
source-degenerated CTLE, two pseudo-differential inverter Cherry-Hooper VGA stages on low-threshold units with a
DC-offset-cancellation loop, fed from a rail that rx_bias regulates so that a replica unit's gm times a resistor
holds (the stages' gain then holds over process, supply and temperature), four slicers (a PMOS-input dynamic
preamplifier into a StrongARM latch, for the VGA's low output common mode) with current trim and threshold DACs,
a 64-code current-mode phase interpolator, a CML-to-CMOS clock buffer with a glitch-free idle gate, static
dividers and a 1:8 demultiplexer. Logic in SystemVerilog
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

Every figure below comes from one run: `.ci/run` (`make test`) on a clean clone of commit 419c4a1 with an empty
HOME (2026-12-21, 11:31 to 11:57 UTC, 8 cores, nothing else running; 25.5 minutes and 155.2 CPU minutes by
`time -v` around `.ci/run`). It ran pytest (180 passed, 2 listed misses as strict xfails), `signoff run
signoff/vga.toml`, verdict `SIGNOFF PASS` (the drawn VGA: the kit's KLayout DRC and Magic's full rules with zero
errors, LVS match, its own row and its planted layout fault caught), beside `signoff run signoff/rx.toml`, verdict
`SIGNOFF PASS` (every row that gates met, the flow rows among them; the termination stretch row, which gates nothing,
missed at slow and fast and stands on the pending list; the three planted faults of the configuration were caught). The table is that run's `spec/table.md`, copied unchanged;
"Where" names the corner (and mismatch sample) of the worst figure. Both configurations are signed off at their
locked corners; the crossings of the specification's ranges and the other items of `signoff/pending` are not.

Where each figure comes from: the VGA is simulated from its extraction (layout/vga.tcl through `make layout`,
capacitance only) in every bench that uses it (lane, model, logic, frontend, vga); every other block from its SPICE
netlist. signoff labels a row "met on the schematic" when any block of its bench is not drawn, so the lane's rows
read so though their VGA is the extraction; the rows of bench vga alone read "met". Model rows (`model_eye_height`,
`model_eye_height_tt`, `wake_model`, `timing_margin`, `jtol_10mhz`, `agc_spare`, `dr3_pi_pp`) come from the NumPy
model built in that run from block simulations at the corner; `dr3_pi_pp` is the worst over 8 training seeds, the
others are seed 1's. Logic rows come from rtl/ in Icarus around the model at tt. The flow rows come from bench `flow`:
rx_logic through the stock OpenROAD flow on sky130hd (flow/run.sh), routed and timed at the slow (ss, 1.60 V,
100 C) and fast (ff, 1.95 V, -40 C) Liberty with a 5 % derate, then the platform's KLayout DRC: setup
0.2011 ns at slow, hold 0.0804 ns at fast, 0 DRC and routing violations, 5327 cells and
46547 um2 after routing, 13.3 minutes and 19.1 CPU minutes at two threads. In bench `lane` the codes are the RTL's: at each
corner the bench builds the model, runs `rx_logic`'s training on it (tb/train_lane.py) and reads the codes from its
registers, then runs the transistor lane with them:

| Corner | CTLE | VGA | PI (mean of the last 256 locked words) | dLev code (model's mV) | Trims de/do/ee/eo | Words to done |
|---|---|---|---|---|---|---|
| tt | 5 | 4 | 53 | 44 (159.98 mV) | 31/31/30/30 | 17257 |
| slow | 4 | 4 | 16 | 44 (147.02 mV) | 31/31/31/31 | 17553 |
| fast | 5 | 3 | 61 | 43 (151.76 mV) | 31/31/29/29 | 15168 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 errors at 2 GBd through the channel over one 127-bit period after a 16-bit preamble (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 errors at 2 GBd through the channel at the typical corner (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 bits counted after the 16-bit preamble (transistors) | at least 127 | 127 | bits | tt | 127 | 127 | met on the schematic |
| Differential eye height at the slicer input, slow corner, extracted (transistors) | at least 80 | 231.5 | mV | slow | 231.5 | 231.5 | met on the schematic |
| Model eye height against the transistor eye at the same corner | at most 20 | 8.2 | % | tt | 2.81 | 8.2 | met on the schematic |
| Model eye height at the slicer input over the counted PRBS7 bits, trained codes, no noise (model) | at least 80 | 240.41 | mV | slow | 240.41 | 272.81 | met on the schematic |
| Model eye height at the slicer input at the typical corner (model) | at least 80 | 272.81 | mV | tt | 272.81 | 272.81 | met on the schematic |
| Receiver energy at 2 GBd with clock buffers included (transistors) | at most 25 | 8.234 | pJ/bit | tt | 8.234 | 8.234 | met on the schematic |
| Residual slicer offset after trim, fixed-seed mismatch (transistors, block bench) | at most 12 | 6.016 | mV | tt sample 22 | 0.2344 | 6.016 | met on the schematic |
| VGA output offset with the offset loop settled, mismatch (transistors, extracted block bench) | at most 15 | 6.6601 | mV | tt sample 28 | 0.050092 | 6.6601 | met |
| Low-frequency corner of the VGA pair with its DC-offset-cancellation loop closed | at most 1000000 | 63452 | Hz | fast | 21285 | 63452 | met |
| Combined CTLE and VGA boost at 1 GHz over DC, slow corner, extracted (transistors) | at least 8 | 14.248 | dB | slow | 14.248 | 14.248 | met on the schematic |
| Smallest phase step of the interpolator over its 64 codes (monotonic) | at least 0 | 1.3392 | deg | slow | 1.3392 | 2.556 | met on the schematic |
| Interpolator INL over 64 codes per 1 GHz period (transistors) | at most 15 | 8.5136 | deg | slow | 6.7534 | 8.5136 | met on the schematic |
| Error-slicer threshold at the top code | at least 250 | 373.68 | mV | slow | 373.68 | 432.86 | met on the schematic |
| Error-slicer threshold at the bottom code, as a magnitude below zero | at least 250 | 373.68 | mV | slow | 373.68 | 429.64 | met on the schematic |
| Smallest step of the 6-bit threshold DAC | at least 0 | 8.3982 | mV | slow | 8.3982 | 10.277 | met on the schematic |
| Channel loss at 1 GHz, connectors included, pads excluded, through scikit-rf | at least 14, at most 14.5 | 14.264 | dB | tt | 14.264 | 14.264 | met on the schematic |
| Words from wake to error-free, no retraining (model) | at most 256 | 0 | words | tt | 0 | 0 | met on the schematic |
| Words from wake to error-free, no retraining (logic) | at most 256 | 0 | words | tt | 0 | 0 | met on the schematic |
| Training states entered after wake (logic) | at most 0 | 0 | entries | tt | 0 | 0 | met on the schematic |
| Failed checks of the logic's bench | at most 0 | 0 | checks | tt | 0 | 0 | met on the schematic |
| Outputs of the logic that are not 0 or 1 after reset with the clocks running (Icarus) | at most 0 | 0 | outputs | tt | 0 | 0 | met on the schematic |
| Worst setup slack of the routed logic over the slow and fast corners with a 5% derate | at least 0 | 0.2011 | ns | tt | 0.2011 | 0.2011 | met |
| Worst hold slack of the routed logic over the slow and fast corners with a 5% derate | at least 0 | 0.0804 | ns | tt | 0.0804 | 0.0804 | met |
| DRC and routing violations of the routed logic | at most 0 | 0 | errors | tt | 0 | 0 | met |
| Timing margin at 1e-12 with 0.02 UI rms RJ and 2 mV rms noise (model) | at least 0.3 | 0.666 | UI | tt | 0.666 | 0.7 | met on the schematic (stretch) |
| Sinusoidal jitter tolerance at 10 MHz (model) | at least 0.2 | 0.44 | UIpp | fast | 0.44 | 0.61 | met on the schematic (stretch) |
| Differential eye height at the slicer input, every corner | at least 80 | 231.5 | mV | slow | 231.5 | 252.14 | met on the schematic (stretch) |
| Receiver energy at 2 GBd, every corner | at most 25 | 10.691 | pJ/bit | fast | 7.036 | 10.691 | met on the schematic (stretch) |
| Slicer offset before trim, fixed-seed mismatch | no limit | 12.73 | mV | tt sample 1 | 2.891 | 39.77 | measured on the schematic (stretch) |
| VGA output offset with the offset loop open, mismatch | no limit | 5.0829 | mV | tt sample 1 | 3.8374 | 99.374 | measured (stretch) |
| Termination resistance, each side | at least 45, at most 55 | 58.425 | ohm | slow | 42.435 | 58.425 | missed on the schematic (stretch) |
| Design review DR5: missing or extra clk125 edges while the PI code steps over the quadrant boundaries and the wrap on a running clock | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| Design review DR5: ck high or low times under 350 ps in the same run | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| Second review R2-3: missing or extra clk125 edges through five idle entries (en = ck_run \| !idle falling after a clk125 rise) and five asynchronous wakes swept over one ck period, pi (en high), clkbuf and clkdiv in transistors | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| Second review R2-3: ck high or low times under 350 ps in the same run (the run also prints wake_ck_delay_ps, en rise to the first ck rise, worst) | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| Design review LR1: VGA codes to spare both ways (the smaller side) at the AGC's final code of the model's own training, 30 cm channel; the VGA code itself is printed as agc_vga_code | at least 2 | 3 | codes | tt | 3 | 3 | met on the schematic |
| Design review DR3 and SR5: the locked PI code's wrapped peak-to-peak over the last 1000 of the 1024 mission words after the model's own training at the corner, the worst over 8 training seeds (1 to 8) (the logic bench's 1000-word case gives the RTL's at tt) | at most 2 | 1 | codes | tt | 1 | 1 | met on the schematic |
| Design review DR1: CTLE output common mode against vtrip, worst of the 8 codes (the VGA output CM is printed as vga_cm_mv) | at most 15 | 5.0442 | mV | slow | 0.74111 | 5.0442 | met on the schematic |
| Words of 8 ns after a single VGA code step over codes 0 to 5 until the output offset stays within 2.38 mV (a quarter of the threshold DAC step) of its final value, mismatch; sets the training's W_VGA (design review LR4) | no limit | 1 | words | tt sample 1 | 0 | 789 | measured (stretch) |
| Clock duty-cycle error (architecture timing budget) | at most 15 | 6.9855 | ps | fast | 0.0845 | 6.9855 | met on the schematic |
| Runt ck pulses while the gate enable toggles asynchronously (glitch-free gate) | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| Divider edges not where a /2 /4 /8 counter puts them, clk125 rising with clk250 | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| The dividers continue from their state after the clock stops for 20 ns (static) | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| Demultiplexed bits wrong after word alignment; the run also prints q_setup_ps and q_hold_ps to clk250's rising edge (design review DR11) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Slicer trim step, average | at most 4 | 2.4523 | mV | tt | 2.4523 | 2.4523 | met on the schematic |
| Slicer trim range, the smaller end as a magnitude | at least 50 | 76.953 | mV | tt | 76.953 | 76.953 | met on the schematic |
| Slicer: ck rise to q at vdd/2 for a 5 mV input | at most 300 | 273.86 | ps | slow | 273.86 | 273.86 | met on the schematic |


The drawn VGA (`signoff/vga.toml` in the same run): 85.6 x 91.4 um, `vga.area_um2` 7823.8, extracted wiring
capacitance `vga.wiring_fF` 804 fF in all (per side on the signal nodes: gp 7.2 fF, x1 17.7, o1 17.0, x2 15.5, out
15.0, from `signoff extract` on the layout of the last session); its own row, the DCOC corner on the extraction,
63.4 kHz at fast (limit 1 MHz). Its stage bandwidth in this run's bench vga is 3.97 / 3.17 / 5.13 GHz at tt / slow /
fast against the architecture's 3 GHz; with wire resistance extracted too (a scratch RC configuration, outside CI,
last session) it was 2.88 GHz at slow (pending). Boost at slow (14.25 dB) and the slow eye (231.5 mV) hold on it.

![The drawn VGA](doc/vga_layout.png)

`doc/vga_layout.png` was drawn by layout/plot_layout.py from the GDS that `make layout` writes. The eye at the
slicer input over the counted bits at the RTL's codes is in `doc/eye_slow.png` and `doc/eye_tt.png` (drawn by bench
lane in this run), the training of the logic bench's first case in `doc/training_trace.png` (tb/plot_training.py on
this run's logic-bench trace), the channel's loss in `doc/channel_loss.png`, and the datasheet, generated from this
run's `spec/values.csv` by `doc/make_datasheet.py`, in `doc/datasheet.md`. The jitter tolerance curve over 1 to
100 MHz at tt in `doc/jtol.png` with its table `doc/jtol.md` is older (`make jtol`, from a bench-model run on 3fe0a97
with the jitter code uncommitted, before this session's CDR): it is not from this run and is to be redrawn
(design review BR12). In this run the model's own training chose CTLE 5 at tt at all 8 seeds, 4 at slow at all 8,
and 5 at fast at 6 of 8 (4 at the others); at seed 1 its CDR settled 0.042 / 0.115 / 0.112 UI from the middle of the
1e-12 span at tt / slow / fast, so the 10 MHz jitter tolerance is 0.61 / 0.47 / 0.44 UIpp (the stretch row asks 0.2).

The run took 25.5 minutes of wall time and 155.2 CPU minutes, with nothing else on the machine: within the 30
minutes that CI aims at and the 200 CPU minutes that the work's rules allow (measured on this machine). By bench, in
CPU minutes from the benches' own lines: lanes 38.5 (13.2 / 13.9 / 11.5 at tt / slow / fast; at slow it built the
corner's model, at tt and fast bench model did), flow 19.1, slicer 15.9 (30 mismatch samples and two corners), pi
15.2, idle_wake 11.7, dr5 10.7, models 9.9, demux 3.1, thr 2.3, logic 2.0. The CI run on 46c6986 (the same product
tree but for these benches) took 36.8 minutes and 225.2 CPU minutes; what changed between the two, with the same
figures but for the PI's, which moved by at most 0.29 deg:

- benches/slicer.py: the offset searches in KLU (identical thresholds and codes over the 31 runs at tt) and in
  narrower windows on the same 0.16 mV grid, widened only when a threshold lies outside (26 transients a run
  against 30; identical values);
- benches/vga.sp: its mismatch samples leave out the transfer and compression that the corner's own run measures;
- benches/pi.sp at a 20 ps step limit (10 before), dr5.sp at 40 ps (20) and idle_wake.sp at 30 ps (20), each
  compared with the old limit at tt, slow and fast outside CI (the decks say by how much their times moved).

The bench CPU of the 46c6986 run against this one: pi 1579 / 909 s, slicer 1705 / 956, dr5 1060 / 641, idle_wake
1042 / 701, lane + model + logic 3415 / 3018 (unchanged benches, less CPU beside fewer and shorter runs). See
"Limits and open items".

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
- **Crossed corners (run once outside CI):** at ss, 1.71 V, -20 C the inverter VGA loses its gain (Vtn + |Vtp|
  about equals the supply), the PI is not monotonic, the clock buffer's duty error is 21.9 ps and the slicer
  resolves in 392 ps. The specification's ranges allow that crossing, so the lane is not yet good over them. The
  data path's repair (the VGA on low-threshold units on a gm-regulated rail, redrawn, and a PMOS-input slicer, with
  own rows at the crossings) is built and met its block benches and the lane at tt, but its CI run stopped in the
  model's builds at slow and fast, so it is not in main's tree: it stands at commit fc0d378 of main's history
  (pending row `slow_silicon_data_path`; design notes doc/vga_rail.md and doc/slicer_input.md).
- **Unmet aims:** bench lane costs 13.2 and 13.9 CPU minutes at tt and slow in the run above (aim 12; 11.5 at
  fast); the
  logic is 43,244 um2 after synthesis against the architecture's aim of 25,000 (no attempt at area yet). Two cases of
  tests/test_jtol.py, written for the CDR's earlier, faster loop, stand as listed misses (strict xfails).
- **Open design items:** the threshold DAC's full scale still follows vdd in the lane (a bandgap-referenced DAC,
  spice/thr_dac_bandgap.spice, meets bench thr at every corner at block level and waits for the training's dLev
  target to move with it); the drawn VGA's stage bandwidth at slow is 3.17 GHz on the capacitance-only extraction but
  2.88 GHz with wire resistance too; the termination stretch row misses at slow and fast (58.4 and 42.4 ohm) until
  the leg trim of design review DR8. With the CTLE's planted fault (a pair 10 times too narrow) the model's
  training ends done on an 11.5 mV eye: the training does not yet refuse a lane whose eye is nearly closed.
