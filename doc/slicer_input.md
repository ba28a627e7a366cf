# Slicer input for the VGA's low common mode (issue 15, item 3)

The VGA on lvt units and a regulated rail puts its output CM, the slicers' input CM, near the trip of an lvt unit
held near 28 uA (architecture, "Devices and corners"; design review SR1). The first cut's NMOS lvt input pair has
next to no overdrive there in slow silicon. This note gives the hand figures, the stated input CM range and the
circuit chosen from them.

## Stated input common-mode range

0.55 to 0.90 V at every corner and crossing. It covers the VGA's output CM estimates below (0.60 to 0.78 V)
with at least 50 mV on each side.

## Hand figures (operating points)

Operating points in ngspice on the kit's corner files (scratch decks, outside signoff; 2026-12-21). The VGA's CM
is the trip of a shorted lvt unit (nfet_01v8_lvt W 2 L 0.15, pfet_01v8_lvt W 4 L 0.35) fed 28 uA on its rail,
the architecture's estimate. Each input pair is taken at the start of evaluation: tail switch on (gate at the
rail), pair drains at their reset level, both gates at the CM. PMOS: pfet_01v8_lvt W 8 L 0.35 a side, tail
pfet_01v8 W 16. NMOS (the first cut): nfet_01v8_lvt W 6 L 0.15 a side, tail nfet_01v8_lvt W 16. Figures a side:
drain current, gm, overdrive (|Vgs| - |Vth| from the model), gate capacitance (cgg).

| Corner | VGA CM (V) | rail (V) | PMOS Id (uA) | PMOS gm (mS) | PMOS Vov (V) | PMOS cgg (fF) | NMOS Id (uA) | NMOS gm (mS) | NMOS Vov (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.700 | 1.313 | 319 | 0.96 | 0.58 | 17.6 | 60 | 0.87 | 0.00 |
| slow: ss, 1.71 V, 100 C | 0.728 | 1.344 | 211 | 0.68 | 0.54 | 17.0 | 115 | 1.24 | 0.12 |
| fast: ff, 1.89 V, -20 C | 0.657 | 1.237 | 496 | 1.32 | 0.67 | 17.9 | 16 | 0.30 | -0.10 |
| ss, 1.71 V, -20 C | 0.776 | 1.535 | 140 | 0.71 | 0.29 | 15.7 | 118 | 1.54 | 0.08 |
| ss, 1.71 V, 27 C | 0.756 | 1.459 | 170 | 0.70 | 0.39 | 16.5 | 118 | 1.40 | 0.09 |
| ff, 1.71 V, 100 C | 0.603 | 1.048 | 397 | 0.95 | 0.80 | 17.7 | 25 | 0.35 | -0.10 |

At the range's edges the PMOS pair keeps 0.20 V of overdrive or more (0.90 V at ss, 1.71 V, -20 C: 84 uA,
0.56 mS; 0.55 V at fast: 579 uA, 1.41 mS). The NMOS pair is under its threshold at fast and at ff hot
(16 and 25 uA), with 0.08 to 0.12 V at slow silicon: it can't serve the range. The core pfet_01v8 (L 0.15)
would have no overdrive at ss, 1.71 V, -20 C (|Vth| about 0.87 V against 0.86 V of Vsg at 0.78 V), so the pair is
lvt, at its least L of 0.35 um, which costs gate capacitance: W 8 a side is about 17 fF, the first cut's input.

Series switch (nfet_01v8_lvt W 4, gate at vdd) at 10 mV across: 0.38 / 0.70 / 0.24 / 0.54 / 0.60 / 0.46 kohm at
tt / slow / fast / ss cold / ss 27 C / ff hot at 0.70 V, 3.5 kohm at worst (0.90 V, ss, 1.71 V, -20 C). A
low CM suits the NMOS switch, so it stays; an lvt PMOS beside it would help only at the range's top.

Trim unit (pfet_01v8 W 0.42 L 2, 1.6 V across, gate at 0): 3.1 / 2.9 / 3.1 / 2.8 / 2.8 / 4.0 uA over the same
corners; its current follows no corner by more than 30 %, and the pair's gm follows by 2 (0.68 to 1.32 mS).

## Circuit

A dynamic PMOS preamplifier (double tail) before an NMOS StrongARM latch:
- ck is inverted in the slicer (lvt W 12 / W 4); the preamplifier's tail (pfet W 16) turns on as ckn falls.
- lvt PMOS main pair (W 8) and threshold pair (W 10: the threshold pair sits at thr_dac's CM, near 0.87 V,
  with less overdrive than the main pair; at W 8 the span at tt was 232 mV) charge ap/aq from vss.
- ap/aq drive the gates of the NMOS latch's pair (no tail): the latch sees gates that swing from vss to vdd,
  whatever the input CM, and is off in reset.
- Trim: binary current units (pfet W 0.42 L 12 from vdd) into ap or aq, the first cut's offset-binary decode.
  Capacitors on ap/aq were tried first (see the failures).
- Output stage, keeper and `cal` switching as in the first cut; port list unchanged.

The benches set the input CM to the VGA's output CM of the corner: parameter `vga_cm` (V) where it is set,
otherwise the lvt unit at 28 uA above.

## Measured (signoff sim, schematic, one bench at one corner, 2026-12-21, tree of cef9f2e)

| Run | CM (V) | resolve 5 mV (ps) | trim step (mV) | trim range (mV) | slicer idd (uA) |
|---|---|---|---|---|---|
| slicer, tt | 0.700 | 213.7 | 3.82 | 119.9 | 486 |
| slicer, slow | 0.728 | 303.7 (row: 300, missed) | 3.60 | 112.7 | 470 |
| slicer, slow at -20 C | 0.776 | 322.0 (missed) | 2.00 | 62.9 | 385 |

Bench thr: 329.4 mV at tt with the threshold pair at W 12; 275.5 mV at slow with W 10 (the design as it
stands; tt not rerun at W 10). ck pin: 29.8 fF at tt (charge over swing, scratch deck), against 21 to 28 fF for
the first cut. Not run: slicer at fast, at slow 27 C and ff, 1.71 V, 100 C; slicer_offset over 30 samples.
