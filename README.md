# phalanx-rx

phalanx-rx is a 2 GBd NRZ receiver slice in SKY130 (1.8 V core devices, low-threshold NMOS where speed needs
it) for accelerator-to-accelerator links across a board: from the pad, through a 30 cm stripline with two
connectors (14.25 dB at 1 GHz), to a 16-bit word at 125 MHz. It has termination, a source-degenerated CTLE,
two pseudo-differential inverter Cherry-Hooper VGA stages with a DC-offset-cancellation loop, four StrongARM
slicers with capacitive trim and threshold DACs, a 64-code current-mode phase interpolator, a CML-to-CMOS
clock buffer with a glitch-free idle gate, static dividers and a 1:8 demultiplexer. Logic in SystemVerilog
(Mueller-Muller CDR, training, registers, PRBS7) and a NumPy statistical-eye model complete it; this first
cut holds the whole transistor lane, the channel and its scikit-rf model (the logic and the model's training
are not built yet: see `signoff/pending`).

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
                                                                  rtl: 8:16 deser, CDR, training, regs (not built)
                                                                          └─ word[15:0] @ 125 MHz
```

## Results

Every figure below comes from one run: `signoff run signoff/rx.toml`, started by `.ci/run` on a clean
clone of commit 2ee17d6 with an empty HOME (2026-12-19); the table is that run's `spec/table.md`, copied
unchanged. "Where" names the corner (and mismatch sample) of the worst figure. All blocks are simulated from
their SPICE netlists: nothing is drawn or extracted yet, so rows that ask for extraction are met on the
schematic only. Rows "not measured" are not built yet, and "missed" rows are unmet; both stand in
`signoff/pending` with their reasons. Verdict of that run: `SIGNOFF OPEN` (every failure on the pending list; the planted demux-swap fault was
caught), so nothing is signed off yet. The run took 46 minutes on 8 cores, beside one `make lane`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 errors at 2 GBd through the channel over one 127-bit period after a 16-bit preamble (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 bits counted after the 16-bit preamble (transistors) | at least 127 | 127 | bits | tt | 127 | 127 | met on the schematic |
| Differential eye height at the slicer input, slow corner, extracted (transistors) | at least 80 | 479.37 | mV | slow | 479.37 | 479.37 | met on the schematic |
| Model eye height against the transistor eye at the same corner | at most 20 |  | % |  |  |  | not measured |
| Receiver energy at 2 GBd with clock buffers included (transistors) | at most 25 | 8.357 | pJ/bit | tt | 8.357 | 8.357 | met on the schematic |
| Residual slicer offset after trim, fixed-seed mismatch (transistors, block bench) | at most 12 |  | mV |  |  |  | not measured |
| VGA output offset with the offset loop settled, mismatch (transistors, extracted block bench) | at most 15 | 5.2122 | mV | tt sample 26 | 0.26446 | 5.2122 | met on the schematic |
| Low-frequency corner of the VGA pair with its DC-offset-cancellation loop closed | at most 1000000 | 66599 | Hz | fast | 21164 | 66599 | met on the schematic |
| Combined CTLE and VGA boost at 1 GHz over DC, slow corner, extracted (transistors) | at least 8 | 14.012 | dB | slow | 14.012 | 14.012 | met on the schematic |
| Smallest phase step of the interpolator over its 64 codes (monotonic) | at least 0 | 0.2088 | deg | slow | 0.2088 | 1.944 | met on the schematic |
| Interpolator INL over 64 codes per 1 GHz period (transistors) | at most 15 | 8.3296 | deg | slow | 6.7784 | 8.3296 | met on the schematic |
| Error-slicer threshold at the top code | at least 250 | 277.3 | mV | slow | 277.3 | 325.63 | met on the schematic |
| Error-slicer threshold at the bottom code, as a magnitude below zero | at least 250 | 277.59 | mV | slow | 277.59 | 325.34 | met on the schematic |
| Smallest step of the 6-bit threshold DAC | at least 0 | 6.2358 | mV | slow | 6.2358 | 7.7561 | met on the schematic |
| Channel loss at 1 GHz, connectors included, pads excluded, through scikit-rf | at least 14, at most 14.5 | 14.264 | dB | tt | 14.264 | 14.264 | met on the schematic |
| Words from wake to error-free, no retraining (model) | at most 256 |  | words |  |  |  | not measured |
| Words from wake to error-free, no retraining (logic) | at most 256 |  | words |  |  |  | not measured |
| Training states entered after wake (logic) | at most 0 |  | entries |  |  |  | not measured |
| Failed checks of the logic's bench | at most 0 |  | checks |  |  |  | not measured |
| Worst setup slack of the routed logic | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic | at least 0 |  | ns |  |  |  | not measured |
| DRC errors of the routed logic | at most 0 |  | errors |  |  |  | not measured |
| Timing margin at 1e-12 with 0.02 UI rms RJ and 2 mV rms noise (model) | at least 0.3 |  | UI |  |  |  | not measured (stretch) |
| Sinusoidal jitter tolerance at 10 MHz (model) | at least 0.2 |  | UIpp |  |  |  | not measured (stretch) |
| Differential eye height at the slicer input, every corner | at least 80 | 479.37 | mV | slow | 479.37 | 674.52 | met on the schematic (stretch) |
| Receiver energy at 2 GBd, every corner | at most 25 | 10.734 | pJ/bit | fast | 7.15 | 10.734 | met on the schematic (stretch) |
| Slicer offset before trim, fixed-seed mismatch | no limit | 7.9102 | mV | tt sample 1 | 0.48828 | 36.426 | measured on the schematic (stretch) |
| VGA output offset with the offset loop open, mismatch | no limit | 6.2694 | mV | tt sample 1 | 2.4518 | 78.872 | measured on the schematic (stretch) |
| Termination resistance, each side | at least 45, at most 55 | 58.425 | ohm | slow | 42.435 | 58.425 | missed on the schematic (stretch) |
| Design review DR1: CTLE output common mode against vtrip, worst of the 8 codes (the VGA output CM is printed as vga_cm_mv) | at most 15 | 5.0442 | mV | slow | 0.74111 | 5.0442 | met on the schematic |
| Design review DR5: missing or extra clk125 edges while the PI code steps over the quadrant boundaries and the wrap on a running clock | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| Design review DR5: ck high or low times under 350 ps in the same run | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| Clock duty-cycle error (architecture timing budget) | at most 15 | 6.0557 | ps | fast | 1.4492 | 6.0557 | met on the schematic |
| Runt ck pulses while the gate enable toggles asynchronously (glitch-free gate) | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| Divider edges not where a /2 /4 /8 counter puts them, clk125 rising with clk250 | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| The dividers continue from their state after the clock stops for 20 ns (static) | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| Demultiplexed bits wrong after word alignment; the run also prints q_setup_ps and q_hold_ps to clk250's rising edge (design review DR11) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Slicer trim step, average | at most 4 | 2.7127 | mV | tt | 2.7127 | 2.7127 | met on the schematic |
| Slicer trim range, the smaller end as a magnitude | at least 50 | 84.57 | mV | tt | 84.57 | 84.57 | met on the schematic |
| Slicer: ck rise to q at vdd/2 for a 5 mV input | at most 300 | 324.88 | ps | slow | 324.88 | 324.88 | missed on the schematic |

![Eye at the slicer input, tt](doc/eye_tt.png)

The eye at the slicer input at tt over the 127 counted bits (bench `lane` through `make lane` on a clean
clone of the same commit: 0 errors in 127 bits, eye 556.7 mV, 8.357 pJ/bit). The default codes (CTLE 5,
VGA 3) drive the VGA past its linear range; the training (not built) sets the VGA as an AGC instead.
The channel's loss is in `doc/channel_loss.png` (made by `model/plot_channel.py`).

## The two commands

On a fresh clone (the machine's ngspice 45, Python 3.11 and `signoff` on PATH):

    make lane     # the main job: the typical-corner transistor lane -- PRBS7 bits counted, eye, energy, eye plot
    make test     # the tests: pytest, then the whole sign-off run (what CI runs: .ci/run)

Both create the virtual environment `.venv` from `requirements.txt` first. `make lane` leaves the eye plot
in `doc/eye_tt.png` and the runs under `build/signoff/rx.sim.lane/`. While designing, one block bench at one
corner: `make bench B=vga` (or `signoff sim signoff/rx.toml vga --corner tt`).

## Sign-off

The project needs the tool `signoff` (its configuration is `signoff/rx.toml`, which includes the locked
limits `signoff/rx.limits.toml`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off:
`SIGNOFF OPEN` means every failure stands on the pending list `signoff/pending`, which `make test` prints,
each row with its reason and best figure.

## Where things are

| Path | What |
|---|---|
| `spice/` | the ten leaf blocks, one subcircuit a file, and the lane top `rx_lane.spice` |
| `benches/` | one ngspice deck a block bench; `lane.py`, the command of benches `lane` and `model` |
| `channel/` | the bench's link (RLGC ladder, connectors, pads, AC caps), PRBS7 transmitter, clock source |
| `model/` | the channel's S-parameters through scikit-rf, PRBS7 |
| `tests/` | pytest tests; `cases/` the behavioural reference lane; `faults/` planted bugs |
| `doc/` | block interfaces, review table, design failures, plots |
