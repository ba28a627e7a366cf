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
- gm cells (second round, issue 15 item 2): two cells, each 2 units in parallel with Ra (res_high_po w 1.41 l 5.75,
  2 in parallel) from its input to its output; I0p = 40 uA pushed into one (xp), I0n = 20 uA pulled out of the
  other (xn). Each input sits I0/gm off its trip and each output I0 (1/gm - Ra) off it, of opposite signs, so the
  loop's yp = yn sets gm Ra = 1 whatever the currents are. The cells' trip mismatch meets (I0p + I0n)/gm, about
  54 mV, where the first round's single cell set a third unit's trip against I0/gm = 18 mV; I0p - I0n per unit is
  the single cell's 10 uA, so the even-order term, and the rail at each corner, stay near the first round's.
- Error amplifier: lvt PMOS pair (w 16 l 4) into an NMOS mirror (L 4), then an NMOS common source onto the pass gate,
  Miller compensated (MIM 10 x 10 um); input error under 0.6 mV at every condition.
- Pass device: pfet_01v8 w 200 l 0.15; at ss, 1.71 V, -20 C the rail is 1.478 V with 0.23 V across it.
- Floor: an lvt NMOS follower (w 100) from vdd with its gate at 0.88 vdd, about 1.1 to 1.15 V: off at every corner
  and crossing here; it carries the load where the loop alone would take the rail lower.

Loop stability of the first round with the VGA as its load (bench vga's deck, schematic, loop broken at the pass gate with 1 MH and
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

## Second round: the gm sense under mismatch, the compression sweep (issue 15, item 2)

Scratch runs in /work/runs/vga15b, 2026-12-21, on the schematic (the VGA with its wire estimates, as run vL):
operating points of bench vga's deck with signoff's start-up file over the 30 tt seeds (s3), and bench vga's deck
without its code-step transients at tt, slow and ff, 1.71 V, 100 C (q). The loop's margin: the first round's deck
(pm, the VGA without the wire estimates) with this rx_bias.

| Figure | tt | slow | ff 1.71 V 100 C | fast |
|---|---|---|---|---|
| vreg (V) | 1.335 | 1.366 | 1.208 | |
| output CM (V) | 0.721 | 0.745 | 0.676 | |
| pair gain code 0 / 7 (dB, from tt) | -6.09 / +7.70 | -4.91 (+1.18) / +7.78 (+0.09) | -6.88 (-0.79) / +6.29 (-1.41) | |
| worst code from tt (dB) | | +1.18 (code 0) | -1.41 (code 7) | |
| stage bandwidth, worst (GHz) | 3.41 | 2.91 | 3.57 | |
| code-0/7 1 dB compression (mVppd) | 646 / 1245 | 837 / 1315 | 529 / 1014 | |
| VGA current, bench's idd_ma (mA) | 3.07 | 3.03 | 4.87 | |
| DCOC corner, worst code (kHz) | 32.3 | 24.7 | 37.8 | |
| loop gain at 1 kHz, unity, phase margin | 59.4 dB, 5.3 MHz, 66 deg | 56.9 dB, 3.5 MHz, 72 deg | 46.7 dB, 2.9 MHz, 76 deg | 58.6 dB, 5.9 MHz, 65 deg |

Over the 30 tt seeds the rail is 1.24 to 1.51 V (sd 67 mV), every sample regulating (pass gate 0.57 to 0.83 V); the
first round's cell gave 1.117 to 1.633 V with 10 samples at the top and sample 3 at the floor. The regulator's own
current rises by 2 units and 50 uA of I0 (about 0.15 mA at tt). The gain moves about 6 dB per 100 mV of rail at
code 0 (Gm Rf near 2), so the rail's spread over mismatch is still about 4 dB of code-0 gain (1 sd); the AGC takes
it, but it is the next step for this loop (the error amplifier's own offset, 2 mV sd, is a third of it).

The compression sweep now runs at reltol 1e-6, takes slope and offset from a sweep through zero and prints the
ratio curve; the slow corner gives 837 mVppd on the circuit where run vL printed 261. The model's vga_compression
(model/blocks.py) does not share that fault, from reading it (not run): it drives the whole VGA with its loop
closed by a 100 MHz triangle, takes the offset by interpolation and the slope by a least-squares line over many
points near zero, and fits a tanh clip level by least squares, with no crossing taken from the first two points.

## Open

- Mismatch: bench vga over the 30 tt samples through signoff not run on the second round; samples 1 to 3 only
  (`--samples 3`, run /work/runs/vga15b/mc3): rails 1.480 / 1.305 / 1.345 V, offset_mv 1.27 / 2.99 / 4.85,
  offset_open_mv 34.4 / 19.4 / 14.7, vga_step_settle_words 1 / 1 / 1, out_1db_mvppd >= 1000 / 496 / 639. Bench vga's deck without the
  compression sweeps and the code-step transients over the same 30 seeds (scratch /work/runs/vga15b/mco): every
  sample gives its figures; offset_mv at most 5.15 mV (limit 15), offset_open_mv at most 175 mV, DCOC corner at
  most 68 kHz; rail 1.237 to 1.509 V; pair gain at code 0 -13.2 to +2.0 dB and at code 7 2.1 to 14.5 dB (tt
  nominal -6.09 / +7.70). vga_step_settle over the samples is not run.
- Gain under mismatch: the rail's spread (the cells' trip and the error amplifier's offset) still moves the pair's
  gain by up to 7 dB at code 0; more units in the cells and a larger error-amplifier pair and mirror are the next
  step, against the current below.
- Current: the second round's cells add about 0.10 mA at tt and 0.14 mA at ff, 1.71 V, 100 C to the regulator
  (operating points, total vdd current against the first round's rx_bias, s3); with the VGA's 4.87 mA there the
  VGA and its regulator come to about 5.1 mA, over the 5 mA budget.
- Stage bandwidth at slow with the wire estimates: 2.91 GHz against 3 GHz (q).
- The DCOC's second DC solution (both integrators at 0 V; failures page): a start-up transient is not run.
- Crossings ss 1.71 V -20 C and 27 C and the fast corner's gains not rerun on the second round.
- Not run: the crossings' frontend (boost at ss cold), bench term, the model and lane benches, the extraction.
