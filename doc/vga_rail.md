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

## Hand figures (item 1): the unit on its rail

The unit: nfet_01v8_lvt w 2 l 0.15 + pfet_01v8_lvt w 4 l 0.35. Operating-point runs of one unit shorted (its trip)
and one driven at that trip with its output held there (gm = gmn + gmp, Cin = Cgs + Cgd at 1 GHz with the output at
AC ground), on a fixed rail equal to the regulated one (scratch decks /work/runs/vga15/unit, the corner headers of
signoff). Gm Rf: stage 2's Gm inverter (8 units) times its feedback resistance at code 7 (the fixed leg, 855 ohm at
tt) and code 0 (all legs on, 457 ohm at tt with the switches' on-resistance at tt), the poly scaled by its corner
(the res_high_po's resistance at each condition, same runs).

| Condition | vreg (V) | trip (V) | unit I (uA) | gm (mS) | Cin (fF) | gm/(2 pi Cin) (GHz) | Gm Rf code 0 / 7 |
|---|---|---|---|---|---|---|---|
| tt | 1.330 | 0.705 | 30.2 | 0.590 | 10.2 | 9.2 | 2.16 / 4.04 |
| slow | 1.356 | 0.732 | 29.3 | 0.497 | 10.1 | 7.9 | 2.14 / 4.00 |
| fast | 1.276 | 0.668 | 33.8 | 0.705 | 10.5 | 10.7 | 2.17 / 4.07 |
| ss, 1.71 V, -20 C | 1.478 | 0.758 | 20.6 | 0.514 | 9.0 | 9.1 | 2.08 / 3.89 |
| ss, 1.71 V, 27 C | 1.427 | 0.746 | 24.1 | 0.510 | 9.5 | 8.5 | 2.11 / 3.94 |
| ff, 1.71 V, 100 C | 1.200 | 0.646 | 47.8 | 0.665 | 10.9 | 9.7 | 2.18 / 4.07 |

gm x R held within -3.4 / +1.5 % of tt by the regulator (the replica's small-signal gm times a res_high_po test
resistor), where the unit's current spans 20.6 to 47.8 uA. The unregulated unit at 1.71 V gives 0.89 mS at ss cold
and 1.23 mS at fast (more than twice): the rail takes that out. The slicer's input pair overdrive at these CMs
belongs to the slicer's redesign (issue 15, item 3); its input CM is the table above.

## The rail (vreg, in rx_bias)

Where and why: the regulator is in rx_bias, not a subcircuit of the VGA, because it takes the 20 uA reference (its
amplifier's tails and the gm cell's current) and because vtrip's replica must sit on the same rail; the VGA gets a
port `vreg` and carries 10 pF of the rail's decoupling, rx_bias 4 pF and the pass device. Both port lists gain vreg.
- Trip replica rt: one shorted unit on vreg, no other current.
- gm cell: a unit with Ra (res_high_po w 1.41 l 5.75, about 1.6 kohm) from its input x to its output y and
  I0 = 10 uA pushed into x. The unit sinks I0 through Ra, so x = trip + I0/gm and y = x - I0 Ra; the loop holds
  y = rt, so gm Ra = 1 whatever I0 is (I0 only sets how far from the trip gm is taken: about 18 mV).
- Error amplifier: lvt PMOS pair (w 16 l 4) into an NMOS mirror (L 4), then an NMOS common source onto the pass gate,
  Miller compensated (MIM 10 x 10 um); input error under 0.6 mV at every condition.
- Pass device: pfet_01v8 w 200 l 0.15; at ss, 1.71 V, -20 C the rail is 1.478 V with 0.23 V across it.
- Floor: an lvt NMOS follower (w 100) from vdd with its gate at 0.88 vdd, about 1.1 to 1.15 V: off at every corner
  and crossing here; it carries the load where the loop alone would take the rail lower.

Loop stability with the VGA as its load (bench vga's deck, schematic, loop broken at the pass gate with 1 MH and
1 F, the amplifier side loaded with 0.5 pF for the pass gate; scratch /work/runs/vga15/pm):

| Condition | loop gain at 1 kHz | unity-gain frequency | phase margin |
|---|---|---|---|
| tt | 50.4 dB | 1.91 MHz | 83 deg |
| slow | 48.2 dB | 1.32 MHz | 86 deg |
| fast | 49.5 dB | 2.13 MHz | 82 deg |
| ss, 1.71 V, -20 C | 53.2 dB | 1.65 MHz | 86 deg |
| ss, 1.71 V, 27 C | 51.6 dB | 1.53 MHz | 86 deg |
| ff, 1.71 V, 100 C | 37.9 dB | 1.06 MHz | 86 deg |

A 0.5 mA step of load on vreg (about 17 % of the VGA's current) dips the rail 25 to 36 mV, recovers within 10 % in
153 to 313 ns with no overshoot (at most 0.2 mV at ff hot) and leaves 0.07 to 0.31 mV of static error
(scratch /work/runs/vga15/step).

## The VGA (item 2)

Two inverter Cherry-Hooper stages as before, every inverter of the unit above on vreg: Gm 8 and TIA 16 units a half
stage (the TIA twice the Gm inverter, so its input swings half as much as its output: the code-0 compression on the
rail's low overdrive), feedback resistors binary in conductance with lvt switches, stage 1 at about 1 dB less gain
than stage 2; the DCOC's sense stacks and correction inverters of the same unit on vreg. The input attenuator and the
DCOC's R and C are the first cut's.

Pair gain per code (dB, difference from tt in brackets) and the block's figures, bench vga on the schematic with the
slicers and the 20 fF route, before the stages' wire estimates (runs vH and vH2, 2026-12-21):

| VGA code | tt | slow | fast | ss 1.71 V -20 C | ss 1.71 V 27 C | ff 1.71 V 100 C |
|---|---|---|---|---|---|---|
| 0 | -6.42 | -5.51 (+0.91) | -7.18 (-0.75) | -5.82 (+0.60) | -5.66 (+0.77) | -7.25 (-0.83) |
| 1 | -4.79 | -4.01 (+0.79) | -5.48 (-0.68) | -4.33 (+0.47) | -4.15 (+0.64) | -5.65 (-0.86) |
| 2 | -3.06 | -2.38 (+0.68) | -3.70 (-0.63) | -2.66 (+0.40) | -2.50 (+0.57) | -3.97 (-0.91) |
| 3 | -1.27 | -0.72 (+0.54) | -1.84 (-0.57) | -1.01 (+0.25) | -0.84 (+0.43) | -2.23 (-0.96) |
| 4 | +0.69 | +1.12 (+0.43) | +0.15 (-0.54) | +1.02 (+0.33) | +1.11 (+0.42) | -0.42 (-1.11) |
| 5 | +2.74 | +3.00 (+0.26) | +2.26 (-0.47) | +2.90 (+0.16) | +3.00 (+0.26) | +1.54 (-1.20) |
| 6 | +4.99 | +5.10 (+0.11) | +4.57 (-0.42) | +5.05 (+0.06) | +5.13 (+0.15) | +3.68 (-1.31) |
| 7 | +7.42 | +7.30 (-0.13) | +7.08 (-0.34) | +7.26 (-0.16) | +7.36 (-0.07) | +5.99 (-1.43) |

| Figure | tt | slow | fast | ss 1.71 V -20 C | ss 1.71 V 27 C | ff 1.71 V 100 C |
|---|---|---|---|---|---|---|
| vreg (V) | 1.330 | 1.356 | 1.276 | 1.478 | 1.427 | 1.200 |
| vtrip (V) | 0.705 | 0.732 | 0.668 | 0.758 | 0.746 | 0.646 |
| output CM (V) | 0.720 | 0.742 | 0.694 | 0.763 | 0.753 | 0.673 |
| stage bandwidth, worst (GHz) | 3.87 | 3.28 | 4.47 | 3.62 | 3.48 | 4.01 |
| code-0/7 1 dB compression, smaller (mVppd) | 621 | 867 | 445 | >= 1000 | >= 1000 | 506 |
| DCOC corner, worst code (kHz) | 31.5 | 23.4 | 42.5 | 23.0 | 23.4 | 36.7 |
| VGA current, rail and vdd pin (mA) | 3.00 | 2.92 | 3.38 | 2.04 | 2.40 | 4.75 |

(">= 1000": no 1 dB point within the sweep's 1000 mVppd.) Every code is within 1.5 dB of tt at every condition, the
worst ff, 1.71 V, 100 C at code 7 (-1.43 dB). Rows at tt, slow and fast on this schematic: dcoc_corner (at most
42.5 kHz, limit 1 MHz) met; vga_offset at tt over 30 mismatch samples: 29 at most 6.0 mV, one sample with the rail
collapsed (below).

With the stages' wire estimates (cw_* in spice/vga.spice, the first cut's extracted wiring scaled by 1.6 for the
longer rows), run vL: stage bandwidth 3.39 GHz at tt, 2.88 GHz at slow (target 3 GHz: not met), 3.55 at ff hot;
the gains are unchanged (within 0.01 dB).

Bench frontend on the schematic (run fe2, with the CTLE's self-biased half at 2 fingers): CTLE output CM against
vtrip 2.4 / 6.2 / 0.53 mV at tt / slow / fast (row dr1_ctle_cm, 15 mV), boost 14.6 / 15.0 / 13.7 dB (row boost at
slow, 8 dB).

## Route (item 4)

cw_sp/cw_sn = 20 fF a side, in rx_lane.spice and in benches vga, vga_dcoc, frontend and the model's front-end and
compression decks: the four slicers in a column beside the VGA's output edge at about 30 um pitch, about 120 um
along the column plus four 10 um stubs, 160 um of met2/met3 at about 0.12 fF/um.

## Open

- Mismatch: one of 30 samples at tt collapsed the rail (the gm cell's trip mismatch against its 18 mV signal);
  rows vga_offset, vga_offset_open and vga_step_settle got no value for that sample. See the failures page.
- Stage bandwidth at slow with the wire estimates: 2.88 GHz against 3 GHz.
- The held compression sweep in bench vga is not robust (261 mVppd printed at slow in run vL, 867 in vH2).
- Not run: the crossings' frontend (boost at ss cold), bench term, the model and lane benches, the extraction.
