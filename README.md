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

RESULTS_TABLE

## The two commands

On a fresh clone (the machine's ngspice 45, Python 3.11 and `signoff` on PATH):

    make lane     # the main job: the typical-corner transistor lane -- PRBS7 bits counted, eye, energy, eye plot
    make test     # the tests: pytest, then the whole sign-off run (what CI runs: .ci/run)

Both create the virtual environment `.venv` from `requirements.txt` first. `make lane` leaves the eye plot
in `docs/eye_tt.png` and the runs under `build/signoff/rx.sim.lane/`. While designing, one block bench at one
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
| `docs/` | block interfaces, review table, design failures, plots |
