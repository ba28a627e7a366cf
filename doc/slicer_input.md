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

## Circuit (third round, 0e50eea)

A dynamic PMOS preamplifier (double tail) before an NMOS StrongARM latch:
- ck is inverted in the slicer (lvt W 20 / W 4); the preamplifier's tail (pfet W 20) turns on as ckn falls.
- lvt PMOS main pair (W 8) and threshold pair (W 12: the threshold pair sits at thr_dac's CM, near 0.87 V,
  with less overdrive than the main pair) charge ap/aq from their reset level.
- ap/aq drive the gates of the NMOS latch's pair, whose sources are on ckn: high in reset, so the latch is off
  then at any ap/aq; ckn's fall starts it. The gates swing to vdd whatever the input CM.
- ap/aq reset by W 0.6 on ckn: complete at tt, fast and ss, 1.71 V, -20 C, partial in hot slow silicon (ap/aq
  start evaluation near 0.9 to 1.1 V at slow, 0.1 to 0.2 V at ss, 1.71 V, 27 C and ff, 1.71 V, 100 C), where the
  latch then starts at once and the preamplifier's difference builds on top.
- Trim: binary current units (pfet W 0.42 L 7 from vdd) into ua or uq, which reach ap/aq only in evaluation
  through minimum lvt NMOS switches on ck and are emptied by NMOS switches on ckn in reset; the first cut's
  offset-binary decode, unchanged (model/offset_cal.py and the RTL need no change).
- Cross-coupled PMOS W 1.5 (was 0.8) against the loser's dip; output stage, keeper and `cal` switching as in
  the first cut; port list unchanged.

The benches set the input CM to the VGA's output CM of the corner: parameter `vga_cm` (V) where it is set,
otherwise the lvt unit at 28 uA above.

## Measured, third round (signoff sim, schematic, one bench at one corner, samples 0, 2026-12-21, tree of 0e50eea)

Runs in /work/runs/slicer15c/b3_*; bench slicer with the other slicer's ck pin at 43 fF (Cck 98 fF).

| Run | CM (V) | resolve 5 mV (ps) | trim step (mV) | trim range (mV) | slicer idd (uA) |
|---|---|---|---|---|---|
| slicer, tt | 0.700 | 195.7 | 3.18 | 98.2 | 409 |
| slicer, slow | 0.728 | 225.1 | 2.72 | 85.4 | 346 |
| slicer, slow at -20 C | 0.776 | 288.8 | 2.94 | 89.8 | 330 |
| slicer, slow at 27 C | 0.756 | 263.5 | 2.42 | 75.2 | 340 |
| slicer, fast | 0.657 | 141.8 | 3.90 | 120.9 | 456 |
| slicer, fast at 100 C, 1.71 V | 0.603 | 164.5 | 2.16 | 67.4 | 437 |

Bench thr (0e50eea): span 319.2 mV at tt, 282.9 at slow, 325.3 at fast; smallest step 7.48 / 6.36 / 7.75 mV
(monotonic). ck pin: 42.5 fF at tt (charge over swing, scratch deck; 29.7 for 6f7fc67, 36.0 with the second
round's Wn 16): the ck inverter's Wn 20 and its Miller charge.

At the VGA's measured output CM (the VGA's design note, "The VGA's output common mode": 0.742 V slow, 0.763 V
ss cold, 0.753 V ss 27 C, 0.720 tt, 0.694 fast, 0.673 ff hot), bench slicer with `--at vga_cm=...` on eac89cf (runs /work/runs/slicer15c/b4_cm_*):

| Run | CM (V) | resolve 5 mV (ps) | trim step (mV) | trim range (mV) | slicer idd (uA) |
|---|---|---|---|---|---|
| slicer, slow | 0.742 | 226.8 | 2.67 | 84.0 | 346 |
| slicer, slow at -20 C | 0.763 | 285.4 | 2.90 | 88.9 | 331 |
| slicer, slow at 27 C | 0.753 | 262.8 | 2.39 | 74.4 | 340 |
| slicer, tt | 0.720 | 197.4 | 3.27 | 101.0 | 407 |
| slicer, fast | 0.694 | 143.0 | 3.96 | 122.7 | 451 |
| slicer, fast at 100 C, 1.71 V | 0.673 | 170.7 | 2.54 | 78.7 | 434 |

(Before eac89cf the deck's own `.param vga_cm = 0` came after the header's and overrode `--at vga_cm`; the runs
above print the CM they used.) Bench thr has the same default in a plain deck, which signoff composes itself: its
`--at vga_cm` is overridden the same way, and its runs above are at the estimates.

slicer_offset over 30 samples at tt (0e50eea, `--samples 30 -j 3`, run /work/runs/slicer15c/b3_off_tt, 28.5 CPU
minutes): trimmed offset 0.39 to 4.92 mV (row: 12 mV, met; sigma 1.19), raw offset 0.39 to 26.5 mV (sigma 6.17),
trim codes 25 to 42.

Scratch runs on 0e50eea (resolve step, Cck 98 fF): the loser's lowest point in a decision against the x/y
buffer's DC trip (an operating-point sweep of slicer_buf), the loser's buffer output at its highest, ap/aq at
the start of evaluation, and the shift of the threshold after three decisions of one sign (+-20 mV) against the
other (binary search of the fourth decision; 6f7fc67 in brackets):

| Corner | loser's low (V) | buffer trip (V) | loser's buffer high (V) | ap/aq at start (V) | threshold memory (mV) |
|---|---|---|---|---|---|
| tt | 0.837 | 0.860 | 0.27 | 0.01 | 0.08 (0.35) |
| slow | 0.848 | 0.877 | 0.24 | 1.10 | 0.66 (5.35) |
| fast | 0.796 | 0.871 | 0.51 | -0.14 | - |
| ss, 1.71 V, -20 C | 0.918 | 0.784 | 0.03 | 0.02 | 2.77 (5.51) |
| ss, 1.71 V, 27 C | 0.895 | 0.819 | 0.04 | 0.35 | - |
| ff, 1.71 V, 100 C | 0.766 | 0.874 | 0.58 | 0.41 | 0.04 |

The loser dips under the buffer's DC trip at tt, slow, fast and ff hot (as 6f7fc67 did: 0.70 V at ff hot, its
buffer output 0.88 V). The chain recovers: on a repeated decision at ff hot q dips to 1.56 V and qb rises to
0.03 V (1.49 and 0.25 V for 6f7fc67). Left open: a buffer whose trip follows the dip over the corners.

## Measured, first and second rounds (tree of cef9f2e, the netlist of 6f7fc67)

| Run | CM (V) | resolve 5 mV (ps) | trim step (mV) | trim range (mV) | slicer idd (uA) |
|---|---|---|---|---|---|
| slicer, tt | 0.700 | 213.7 | 3.82 | 119.9 | 486 |
| slicer, slow | 0.728 | 303.7 (row: 300, missed) | 3.60 | 112.7 | 470 |
| slicer, slow at -20 C | 0.776 | 322.0 (missed) | 2.00 | 62.9 | 385 |
| slicer, slow at 27 C (second round, same netlist) | 0.756 | 312.1 (missed) | 2.42 | 76.0 | 416 |

Bench thr: 329.4 mV at tt with the threshold pair at W 12; 275.5 mV at slow with W 10. ck pin: 29.8 fF at tt.

## Where the time goes (second round)

Scratch runs of the bench's resolve step (benches/slicer.sp's sources and clock chain, the kit's corner files,
outside signoff, 2026-12-21; the netlist of 6f7fc67: 303.8 ps at slow, as bench slicer's 303.7), q rising,
the +2.5 to -2.5 mV step, times between crossings:

| Step | slow (ps) | ss, 1.71 V, -20 C (ps) |
|---|---|---|
| ck at vdd/2 to ckn at vdd/2 (ck inverter) | 17.8 | 16.9 |
| ckn to ap at 0.4 V (tail from about 1.05 to 1.5 V, then the ramp of ap) | 77.4 | 84.7 |
| ap at 0.4 V to x - y = 0.1 V (dp/dq fall, x/y fall together) | 107.0 | 95.6 |
| x - y = 0.1 V to q at vdd/2 (x to the buffer's trip, xb, xbb, q) | 101.7 | 125.0 |
| total | 303.9 | 322.2 |

- The preamplifier has a gain of about 2 when the latch starts: ap - aq is about 10 mV for the 5 mV step at slow.
  The lvt PMOS pair runs at a large overdrive (gm/Id about 3.2 /V at slow), and ap - aq at the latch's start is
  about (gm/Id) x 0.5 V x the input, whatever the preamplifier's current or capacitance.
- The latch then loses most of that: ap/aq drive M1/M2 rail to rail, dp/dq collapse within 40 ps, and x/y fall
  together to about 0.8 V, where the core cross-coupled PMOS are off; regeneration there runs at a time
  constant of about 34 ps (slow).
- The output chain waits for x to reach the x buffer's trip, about 0.45 V at ss cold (core PMOS weak), while the
  loser dips to 0.79 V (slow) and 0.89 V (ss cold): a higher trip would let the loser's buffer switch.
- ap/aq are pulled 70 mV under vss by ckn's fall through the W 2 reset devices before they rise.

## Second round: tries and where they stand

Same scratch runs; resolve (ps) at slow / ss, 1.71 V, -20 C, the worse of q rising and falling, against 303.8 /
322.3 for 6f7fc67. None is in the design; the slicer stays as at 6f7fc67.

| Try | slow | ss cold | other |
|---|---|---|---|
| threshold pair W 8 | 300.4 | 321.6 | thr span short (232 mV at tt, first round) without a lower thr_dac CM |
| latch pair W 4 / W 8 | 304.6 / 310.0 | 326.9 / 323.6 | |
| preamplifier tail W 12 / W 24 | 306.7 / no decision | 332.2 / 325.0 | W 12: 24 uA less |
| cross NMOS W 4 | 363.3 | 337.5 | |
| lvt cross PMOS W 1 L 0.35 | 320.9 | 327.5 | |
| x/y buffer PMOS lvt W 2 / W 1.2 L 0.35 | 322.3 / 337.2 | 327.1 / 342.6 | |
| dp/dq precharge W 0.8 | 316.5 | 327.8 | |
| lvt NMOS cross pair on ap/aq, W 0.6 / 1 / 2 | 296.3 / 295.8 / 298.9 | 320.4 / 321.9 / 322.6 | 65 to 95 uA more |
| PMOS holds on x/y, gates on ap/aq, W 0.6 / 1.5 | 296.4 / 298.4 | 323.0 / 327.0 | |
| latch pair's sources on ckn (no tail, off in reset) | 307.4 | 331.1 | 386 uA at slow (470) |
| the same, ap/aq reset W 0.6, ck inverter Wn 16 | 225.3 | 302.1 | tt 205.3, fast 151.9, ss 27 C 267.0, ff 1.71 V 100 C 171.3; 389 uA tt; trim range past +-600 mV at tt |
| the same, reset W 0.5 | 225.6 | 266.6 | loser's buffer glitch 0.7 V at slow |
| level shift: lvt PMOS source followers before the first cut's StrongARM | 268.6 | wrong decisions | tt 167.5; see the failures |

Lead for the next round: the ckn-sourced latch with a weak ap/aq reset is the first change that reaches the
targets' side of 300 ps at slow with margin and cuts the current (389 against 486 uA at tt), but with current
trim units on ap/aq from vdd the trim acts through the reset level and its range runs away. It needs a trim
that injects only in evaluation (units' sources on the preamplifier's tail, or a ckn-gated switch in series with
each side's units), then bench slicer at tt for the step (<= 4 mV) and range, and the 30 samples for the offset.

## Third round: tries

Scratch runs of the bench's resolve step and of its three trim searches (codes 32, 0, 63; benches/slicer.sp's
sources and clock chain on the kit's corner files, outside signoff, 2026-12-21; Cck 82 fF unless said);
resolve (ps) at slow / ss, 1.71 V, -20 C, the worse of q rising and falling. Each row builds on the one above
unless it says otherwise.

| Try | slow | ss cold | other |
|---|---|---|---|
| second round's lead (latch on ckn, reset W 0.6, Wn 16), trim units on ap/aq | 225.3 | 302.1 | trim range past +-600 mV at tt |
| trim units into ua/uq, core NMOS switches on ck, emptied by ckn; L 12 | 246.5 | 296.9 | step 1.84 mV tt; range 35.0 slow, 46.3 ss cold |
| the same, L 7 | 246.5 | 296.9 | step 3.31 tt; range 60.7 slow, 82.6 ss cold (bench slicer at tt on 97e4ca6: 3.31 mV, 102.5 mV, 203.2 ps) |
| reset W 0.55 / W 0.5 | 232.1 / 220.7 | 293.4 / 288.1 | W 0.5: ap/aq start evaluation at 1.2 V at slow |
| reset's source at 0.2 / 0.3 / 0.4 V | 222.1 / 421.4 / 405.4 | 261.4 / 225.5 / 265.7 | 0.3 and 0.4 V: lost or late decisions at slow |
| (W 0.55) ck inverter Wn 20 / tail W 20 / x-y buffer Wp 3.2 | 222.5 / 228.1 / 228.2 | 289.1 / 286.5 / 291.7 | Wp 3.2: loser's buffer 0.87 V at ff hot |
| reset W 0.55, Wn 20, tail W 20 | 220.1 | 281.0 | |
| reset W 0.6, Wn 20, tail W 20 | 231.9 | 285.0 | range at slow 56.05 mV with L 7 and L 6.5 alike: the core switch is off |
| PMOS switch on ckn beside each NMOS switch | 232.9 | 286.9 | step 4.39 mV tt (over), range 63 slow |
| lvt NMOS switches in place (c68ebeb) | 234.0 | 287.8 | step 3.27 tt; range 76.4 slow, 86.9 ss cold, 85.2 ff hot |
| threshold pair W 12 (ed3a7c6) | 225.6 | 286.7 | bench thr at slow 282.6 mV (241.8 with W 10) |
| Cck 102 fF; ck inverter Wn 16 in place of 20 | 221.9; - | 285.1; 290.7 | Wn 16: about 4 fF less on the ck pin |
| Cck 98 fF; cross PMOS W 1.2 / W 1.5 (0e50eea: W 1.5) | - / 225.1 | 287.3 / 289.0 | loser's buffer at ff hot 0.63 / 0.58 V (0.72 with W 0.8) |
| cross PMOS W 1.2 and x/y buffer Wn 0.8 | - | 289.2 | loser's buffer at ff hot 0.57 V |

Where the current goes (scratch resolve run on 0e50eea with the ck inverter's PMOS, the preamplifier's tail and
the four latch precharge devices on their own 0 V sources; q toggling at 1 GHz): at tt 86 uA in the ck inverter
(ckn drives the tail's gate and carries the latch's sources), 169 uA through the tail (ap/aq charged to vdd each
decision, and the tail node, about 90 fF of the pairs' gate-source capacitance, drawn down through the pairs in
reset), 73 uA in the latch's precharge, 81 uA in the rest (output stage, buffers, keeper); 409 uA in all. At ss,
1.71 V, -20 C: 77, 118, 67 and 68 uA (330). Four slicers at tt take 1.64 mA against the 1.5 mA budget for four
slicers and two DACs (the DAC 44 uA at tt, bench thr): left open. The tail is the lever (a tail node that does
not fall in reset, or ap/aq that stop short of vdd), not tried.

## Clock through clkbuf_drive (design review BR5)

Benches slicer.sp and slicer_offset.sp drive the slicers' ck through clkbuf's own gate and drivers (clkbuf_drive, gate
open), fed by two inverters with clkp/clkn's edges in bench clkbuf at tt, and load ck and ckb as the lane does (ck 121
fF of pins, ckb 86 fF, the 50 fF wires inside clkbuf_drive), less the slicers a deck holds. The former benches drove a
copy of the ck pre-driver and driver from an ideal 20 ps edge and left the two demuxes' 30 fF off ck.

Bench slicer (signoff sim, schematic, samples 0, 2026-12-21), before on 5dd9ed6 (/work/runs/slicerclk/before_*),
after on this change (/work/runs/slicerclk/after_*). Offsets are at nominal devices (data / error slicer's larger).

| Run | trim step (mV) | trim range (mV) | resolve 5 mV (ps) | slicer idd (uA) | offset raw (mV) | offset trimmed (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 3.274 / 3.224 | 101.2 / 99.8 | 197.5 / 195.4 | 407.3 / 407.3 | 4.297 / 4.297 | 1.641 / 1.641 | 21 / 42 |
| slow | 2.663 / 2.527 | 83.8 / 79.5 | 227.3 / 225.1 | 345.8 / 343.6 | 4.297 / 4.297 | 1.797 / 1.641 | 34 / 32 |
| ss, 1.71 V, -20 C | 2.914 / 2.679 | 89.1 / 83.2 | 286.3 / 286.5 | 330.7 / 330.2 | 4.922 / 4.922 | 0.234 / 0.234 | 22 / 37 |
| ss, 1.71 V, 27 C | 2.421 / 2.331 | 75.4 / 73.0 | 263.7 / 264.3 | 339.7 / 339.7 | 4.609 / 4.609 | 0.078 / 2.266 | 37 / 49 |
| fast | 3.962 / 3.913 | 122.7 / 121.3 | 143.0 / 139.9 | 450.4 / 452.2 | 4.297 / 4.141 | 1.172 / 1.172 | 38 / 41 |
| ff, 1.71 V, 100 C | 2.555 / 2.204 | 79.3 / 68.8 | 171.0 / 165.9 | 433.8 / 432.9 | 3.984 / 3.828 | 1.172 / 1.016 | 22 / 33 |

Each cell is before / after. At ss, 1.71 V, 27 C the error slicer's search ended one code lower (33 for 34), within
one step. Under mismatch (tt, 30 samples, /work/runs/slicerclk/after_tt_mc30): trimmed offset 0.55 to 4.45 mV
(median 1.80), raw 1.33 to 35.1 mV (median 10.0); the CI run on ef51a42 had 0.86 to 5.23 (2.42) and 0.39 to 27.3
(10.0) on other draws (Design failures, "Slicer benches clocked through clkbuf_drive", says why the draws moved). A sample's offset searches took 16 to 39 CPU s
(mean 21.6) against 12 s for the former deck on the same sample (sample 24, run back to back: 16 s after); the
transients run 1.2 ns for 1 and take 263 time points for 220. The CPU column varies by a third from run to run
under the machine's load (the same tt run took 22 s before and 39 s after when run back to back).

The trim step and range fall most at ff, 1.71 V, 100 C (14 %): the 30 fF more on ck slows its edge, and the
partial reset of ap/aq there leaves them higher at the start of evaluation; at ss, 1.71 V, -20 C the NOR and
drivers' shorter ck high time (484 against 506 ps at the pin) does the same through ua/uq (Design failures,
"Slicer benches clocked through clkbuf_drive").
