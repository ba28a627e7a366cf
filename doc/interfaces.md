# Block interfaces

What each leaf block of phalanx-rx promises at its ports, so that blocks designed side by side meet in
`spice/rx_lane.spice`. Port names and jobs are the architecture's (section "Blocks"); levels, codes and the
bias unit are fixed here. A block that needs a different level changes this page first.

## Common rules

- Supply `vdd` (1.8 V, 1.71 to 1.89 V over corners), ground `vss`. Benches take the supply as `{vdd}`.
- The kit is read with scale 1e-6: write device sizes in micrometres with no suffix (`w=2 l=0.15`).
  Devices: `sky130_fd_pr__nfet_01v8`, `__nfet_01v8_lvt` (W >= 0.42), `__pfet_01v8`, `__pfet_01v8_lvt`
  (L >= 0.35), `__res_high_po` (pins r0 r1 b; its heads add to the body), `__cap_mim_m3_1` (pins c0 c1).
- Parallel devices are written `m=N mult=N` (with `m` alone the kit's mismatch treats them as one).
- A bus `name[n:0]` is written as single ports, most significant bit first: `ctle2 ctle1 ctle0`.
  Code inputs are CMOS levels (1 = vdd, 0 = vss); a block makes its own complements.
- Estimated wire loads are plain capacitors named `cw_*` on a block's fast nodes until it is drawn.

## Bias

- `iref`: the bench pushes 20 uA into `iref` (behind 10 Mohm and 5 pF to vss).
- `nbias_ctle`, `nbias_pi` (outputs of `rx_bias`; the `nbias` input of `ctle` and `pi`): the gate of an
  NMOS mirror whose unit is `sky130_fd_pr__nfet_01v8 w=2 l=0.5` carrying 20 uA. A tail of N x 20 uA is N
  such units in parallel (`m=N mult=N`), source at vss.
- `vcm_t`: the termination's common mode and so the CTLE input common mode, about 1.0 to 1.1 V at tt,
  made by `rx_bias`, decoupled by MOS capacitors inside `rx_term`.
- `vreg` (output of `rx_bias`; the `vreg` input of `vga`): the VGA's rail, regulated so that two gm cells made
  of the VGA's unit hold gm x Ra = 1 (Ra a res_high_po of the feedback resistors' kind), with a floor; about
  1.21 to 1.48 V over the corners and crossings (doc/vga_rail.md). The VGA's code inverters stay on `vdd`.
- `vtrip`: the trip voltage of a shorted replica of the VGA's unit on `vreg`, made by `rx_bias` with its own
  decoupling. Every VGA inverter, the first included, is built from one unit, `nfet_01v8_lvt w=2 l=0.15` with
  `pfet_01v8_lvt w=4 l=0.35`, repeated with `m=N mult=N`, so the replica is that same unit on the same rail.
  `vtrip` is the CTLE's output common-mode target and the threshold input (`thp` = `thn` = `vtrip`) of the two
  data slicers.

## Signal path

| From | To | Level |
|---|---|---|
| pads (AC-coupled on the board) | `rx_term` padp/padn = `ctle` inp/inn | CM `vcm_t`; up to 800 mVppd at DC, about 150 mVppd at 1 GHz after the channel |
| `ctle` outp/outn | `vga` inp/inn | CM `vtrip` +- 15 mV at every corner; 100 to 400 mVppd; the VGA's input attenuator loads the CTLE with 2.27 kohm differential (no CM current) |
| `vga` outp/outn | 4 x `slicer` inp/inn | CM the VGA's own trip point (near `vtrip`: 0.67 to 0.77 V over the corners and crossings); linear to >= 400 mVppd; a 20 fF route a side (`cw_sp`/`cw_sn`); the slicer's input CM range is 0.55 to 0.90 V (doc/slicer_input.md) |
| `thr_dac` thp/thn | error `slicer` thp/thn | CM about vdd/2; input-referred threshold -406 mV (code 0) to +405 mV (code 63) at tt (bench model's slicer runs; the architecture's +-300 mV design value was passed when the DAC's attenuator went from 1/6 to 1/5) |
| `slicer` q | `demux` de / do | CMOS; decision `q = 1` when v(inp) - v(inn) > v(thp) - v(thn), taken at the rising edge of the slicer's `ck` pin and held until the next |

Codes: `ctle2..0` (0 = least peaking, 7 = most), `vga2..0` (0 = least gain, 7 = most), `thr5..0` as above,
`trim5..0` offset-binary (32 = no trim; a higher code raises the input-referred threshold), `cal` (1 = inputs
disconnected and shorted to their common mode).

## Clock path

- Bench clocks: four phases of 1 GHz (`ckip`, `ckqp` lagging it by 90 deg, `ckin`, `ckqn` their inverses)
  behind 50 ohm each, at the level that `pi` states in its header; the source is `channel/clock_source.spice`.
- `pi`: code port `pi5..pi0` carries the Gray code of the phase code k (g = k xor (k >> 1)); k = 0..63 is
  k x 5.625 deg of the 1 GHz period. `en` stays high in the lane and in idle (only `clkbuf` gates the clock).
  outp/outn: differential CML into `clkbuf` inp/inn, at the level that `pi` states.
- `clkbuf`: `en` CMOS (1 = run); `ck` and `ckb` CMOS, complementary, 1 GHz. Even slicers and both demuxes
  and `clkdiv` take `ck`; odd slicers take `ckb` on their `ck` pin.
- `clkdiv`: `rstb` low clears every stage; clk500, clk250, clk125 CMOS, each rising edge of clk125 on a
  rising edge of clk250. The lane holds `rstb` low for the first 6 ns: the pi's two-rank
  code retiming brings its first code to the cells within 4.2 ns (4.6 ns at slow, bench pi), and a runt from that first load must not
  reach the dividers.
- `demux`: `de` from the even slicer (changes just after `ck` rises), `do` from the odd slicer (changes just
  after `ck` falls). `q7..q0` CMOS, q0 the earliest bit (an even sample), changing on the falling edge of
  clk250; the logic samples them on its rising edge.

## Logic rules (rtl/; the word-level algorithms are in Training, CDR and offset calibration)

- PI code (second review, case 1): the logic sends the PI code as the Gray code of k straight from flops on
  clk125, so one bit changes a step; `pi` decodes it after its own retiming. The CDR moves one code an update
  and wraps modulo 64; a written PI code is ramped a code at a time.
- Offset calibration (second review, case 2): while `cal` is high, `rx_offset_cal` sets both error thresholds
  to the DAC's 0 V code (code 32, half a step above 0 V; Training, CDR and offset calibration) and restores the trained
  thresholds afterwards, so the trim search finds each error slicer's own 50 % point. The RTL bench's slicer
  model keeps the threshold active during `cal` and runs a second training.
- Idle (second review, case 3): `pi.en` stays high in idle; only `clkbuf` gates the clock (`ck_run | !idle`).
