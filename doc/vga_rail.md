# The VGA on low-threshold units and a gm-regulated rail

Design note for issue 15, items 1, 2 and 4 (design review BR1, BR4, SR1 to SR3). Figures name their runs; "schematic"
means `signoff sim signoff/rx.toml BENCH --schematic` on the clone's spice/ (the drawn VGA is not yet redrawn).

## The VGA's output common mode (for the slicer's input range, SR1)

Bench vga on the schematic, VGA code 0, loop settled: `cm_out_v` (outp/outn), `vtrip` (rx_bias's replica, the data
slicers' threshold CM) and the rail `vreg`.

| Condition | process, vdd, temp, R/C | vreg (V) | vtrip (V) | VGA output CM (V) |
|---|---|---|---|---|
| tt | tt, 1.80 V, 27 C | 1.330 | 0.705 | 0.720 |
| slow | ss, 1.71 V, 100 C, high | 1.356 | 0.732 | 0.742 |
| fast | ff, 1.89 V, -20 C, low | 1.276 | 0.668 | 0.694 |
| ss cold | ss, 1.71 V, -20 C, high | 1.478 | 0.758 | 0.763 |
| ss 27 C | ss, 1.71 V, 27 C, high | 1.427 | 0.746 | 0.753 |
| ff hot | ff, 1.71 V, 100 C, low | 1.200 | 0.646 | 0.673 |

Runs: /work/runs/vga15/vH (tt, fast, ff hot) and /work/runs/vga15/vH2 (slow, ss cold, ss 27 C), 2026-12-21.
The input CM of the slicers is therefore 0.67 to 0.77 V over the corners and crossings (0.85 V before).
