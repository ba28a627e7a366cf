# Training, CDR and offset calibration: the word-level contract

This page fixes what `rtl/rx_train.sv`, `rtl/rx_cdr.sv` and `rtl/rx_offset_cal.sv` do, word by word, and
their ports. `model/train.py`, `model/cdr.py` and `model/offset_cal.py` do the same, register by register,
so the RTL and the model take the same decisions on the same bits (design review DR10). It follows the
architecture, "Logic" and "Training, the logic bench and the lane's codes", the review of the training
plan (LR1 to LR8), the review of the built lane (BR7 to BR10) and the review of the slow-silicon, flow and
logic-repair plan (SR4).

## Conventions

- One update a word: every register below moves at most once a rising edge of `clk125`, from the 16-bit
  data word `d` and error word `e` that `rx_deser` presents in that cycle. Bit 0 is the earliest bit; even
  bits come from the even slicers (`de`, `ee`, on `ck`), odd bits from the odd ones (`do`, `eo`, on `ckb`).
- An error bit is 1 when the sample exceeds the error slicer's threshold (+dLev); it is used only where its
  data bit is 1.
- Registers change on the rising edge of `clk_i` or the falling edge of `rst_ni` (asynchronous reset, active
  low). Every code leaves a flop, except the two threshold outputs, which are a multiplexer of flops (below).
- Reset (design review BR7): `rx_logic` takes `rst_n` through a two-flop synchroniser in each clock domain,
  `rst125_sync_q[1:0]` on `clk125` and `rst250_sync_q[1:0]` on `clk250`, both cleared by `rst_n` at once
  (assertion asynchronous). `rst125_sync_q[1]` is the reset of every `clk125` flop (rx_train, rx_cdr,
  rx_offset_cal, rx_prbs7, rx_regs, rx_deser's word register, the idle synchroniser, the threshold select);
  `rst250_sync_q[1]` that of rx_deser's two beat registers. Each domain leaves reset on one edge: the second
  rising edge of its clock after `rst_n` rises (a release on an edge itself is taken on that edge or the next).
  The three modules below see only the synchronised `rst_ni`.
- A word counts towards a time-out, a settle, a window or a step only while `freeze_i` is low.
- The PI code is a phase modulo 64 (LR2):
  - wrapped difference `wrap(a - b)` = `((a - b + 32) mod 64) - 32`, in -32..31;
  - wrapped spread of a set = max - min of the wrapped differences from its first code;
  - circular mean = (first code + round(mean wrapped difference from the first code)) mod 64, with
    round(s / 256) = floor((s + 128) / 256), an arithmetic shift right by 8 of s + 128 in the RTL.
    Over the codes 63, 0, 1 (as one window) the mean is 0.
- A higher PI code delays the slicer clock (PI phase: the specification's definitions), so it samples later.
- The threshold DAC's 0 V code is `THR_ZERO_CODE` (32: the DAC's transfer is vdd (2 code - 63) x 3/896, so
  code 32 lies half a step, about +5 mV at tt, above 0 V; thr_dac header). The 150 mV code is
  `DLEV_TARGET_CODE` (45: about 151 / 128 / 150 mV at tt / slow / fast from the input-referred threshold spans
  of -367 to +358 / -304 to +301 / -367 to +357 mV that bench model measured on the DAC's 3/14 attenuator, signoff
  sim of bench model on 2026-12-22; 46 on the former 1/5 attenuator gave about 152 / 133 / 152 mV; 43 on the
  NMOS-input slicer, whose spans were +-406 / +-381 / +-408 mV, gave 148 / 139 / 149 mV there and 120 / 106 / 120 mV
  on the PMOS-input one, where the AGC then left the VGA at code 1 at slow, one code to spare; the first value, 47,
  gave 199 mV at tt on the NMOS-input slicer once the DAC's attenuator moved to 1/5). Both are parameters of `rx_train`.

## States of rx_train

| State | `state_o` | What it does | Time-out (words, at W_VGA = 2048; "Time-outs") | Status |
|---|---|---|---|---|
| CAL | 1 | `cal_o` high; both thresholds at `THR_ZERO_CODE`; `rx_offset_cal` searches the four trims at once; a time-out stops the search (`cal_o` low), its codes kept | `CAL_TOUT` = 303 (the search takes 6 x (8 + 32) = 240) | `timeout_o[0]`, `cal_fail_o[3:0]` |
| ACQUIRE | 2 | CTLE 4, VGA 0, dLev loaded with `DLEV_TARGET_CODE`; CDR and dLev loops on; ends at the first locked window whose mean dLev code is at least `DLEV_MIN_CODE` = THR_ZERO_CODE + 4 (about 40 mV, the no-signal floor: noise alone also "locks", LR7); a window whose mean dLev lies under the floor steps the VGA up a code (then `W_VGA` words), up to code 7 (BR9) | `ACQ_TOUT` = 20490 | `timeout_o[1]` |
| AGC | 3 | for CTLE code c = 0..7 in turn: the VGA stepped towards dLev = `DLEV_TARGET_CODE` by the codes that dLev's distance from it in dB calls for (SR4) | `SCAN_TOUT` = 19392, AGC and SCAN together | `timeout_o[2]` |
| SCAN | 4 | CDR and dLev frozen; the error threshold swept down from dLev to the eye's inner edge; the pair scored (no score without data-1 bits, BR8) | (with AGC) | `timeout_o[2]` |
| MISSION | 5 | best pair applied, `W_VGA` words, AGC once more, then `done_o` on a locked window with a valid pair; CDR and dLev keep running | `MIS_TOUT` = 5442 for the wait and the final AGC; none once done | `timeout_o[3]`, `done_o` |
| FAIL | 6 | a time-out or no valid pair: every loop stopped, every code kept | - | `fail_o`, `nopair_o` |

Reset enters CAL: a training starts by itself from reset. `train_i` (one word high) starts a new training at
CAL from MISSION or FAIL (ignored while a training runs); it clears `done_o`, `fail_o`, `timeout_o`,
`nopair_o` and `cal_fail_o`. `busy_o` is high in CAL, ACQUIRE, AGC, SCAN and in MISSION until `done_o`.

Idle (the architecture, "Logic"): `freeze_i` high holds every register of the three modules (codes, loops,
counters, time-outs, state); `rx_logic` drops `ck_run` after it. When `freeze_i` falls the logic goes on from
the held state, with no training state entered. The phase detector's first word after a freeze uses no bit
from before it (the two terms that reach into the previous word are left out).

### CAL

`rx_offset_cal` (and `model/offset_cal.py`) runs the successive approximation of `sar_trim_code` on the four
slicers at once, on the slicers' own bits (de: even `d` bits, do: odd `d` bits, ee: even `e` bits, eo: odd `e`
bits):

```
trim = 0 for each slicer
for b = 5 .. 0:
    trim |= 1 << b                      (the first trial is 32, offset-binary zero)
    wait SETTLE_WORDS = 8 words          (the lane's latency; no count)
    ones = the slicer's 1 decisions among the next CAL_DECISIONS (256; 8 a word, so 32 words)
    if not 2 ones > CAL_DECISIONS: trim &= ~(1 << b)
cal_fail[s] = trim[s] is 0 or 63        (the code is kept)
```

With fewer than 8 decisions (`CAL_DECISIONS` < 8, the slicer_offset row's one decision a step) the first
`CAL_DECISIONS` of the slicer's bits in one word count. While `cal_o` is high both threshold outputs carry
`THR_ZERO_CODE`; afterwards they carry dLev again (the dLev register is not touched by CAL). A `cal_fail`
bit does not end the training: the other slicers are trimmed and training goes on to ACQUIRE; CAL fails only
by its time-out. The time-out (design review BR10) raises `stop_i` of `rx_offset_cal` in its word: the search
ends at once, `cal_o` falls, the trims keep their codes (the trial codes of the step it stopped in), `done_o`
stays low, and FAIL holds them (no search, no loop runs there). The search's length is fixed by
`CAL_DECISIONS`; with 512 decisions a step (6 x (8 + 64) = 432 words) it outlasts the time-out sized for 256,
which is how the logic bench reaches it.

### The CDR (rx_cdr)

Phase detector, sign-sign Mueller-Muller on data-1 bits, over 16 bit pairs a word. The 16 centre bits are
the previous word's bit 15 and this word's bits 0..14, so each has its neighbours:

```
for each centre k with d[k] = 1:   term = (e[k] ? +1 : -1) x (d[k+1] - d[k-1])        in {-1, 0, +1}
vote = sum of the 16 terms (-16..16);  s = sign(vote)
```

`vote` estimates h(-1) - h(1): positive when the clock samples late. The loop moves the phase against it,
u = -s.

The detector's pipeline word: a word's counts go to registers at its edge (the RTL holds the vote as four
quarter sums and the dLev counts as two half sums), and the loops move on them at the next edge. A loop moves
in a word when it was enabled in the word before (`pd_en_i`, `dlev_en_i` are registered with the counts), so
both the vote and its enable are a word old. With the lane's 2 words, the phase loop's latency is 4 words (a
code change reaches the votes that move it again 4 edges later), 3 without the pipeline word.

Phase accumulator `phase` with 13 fractional bits below the 6-bit code (19 bits, wrapping modulo 64 codes),
integral register `freq` in the same units:

```
phase <- phase + KP u + freq            KP = 384 LSB = 3/64 code a word
freq  <- clamp(freq + KI u, -FREQ_MAX, FREQ_MAX)     KI = 1 LSB = KP / 384, FREQ_MAX = 384 LSB = KP
pi code = phase[18:13]                  (a step of at most 3/32 code a word: one code at most)
```

KP and KI come from the locked code's wander over training seeds (design review SR5; "Dither and its cost",
below); |freq| <= KP so that the proportional step can always stop a drift (with FREQ_MAX above KP the model's
training on the lighter channel at slow ran the code round the circle with `freq` at its clamp). In the RTL the
step moves the fraction and carries at most one code: the code's candidates k - 1, k + 1 and their Gray codes
come from flops, the fraction's sums for each u by carry select (its low 6 bits, then its high 7 bits plus
KP / 64 = 6 and the low part's carry), and the code's step from the selected sum's carry or borrow.

Both only in a word whose word before had the phase loop enabled; otherwise they hold. A loaded PI code
(`pi_load_i`: a register write, or the scan's start) starts a ramp in the next word; the load's own word moves
the phase as any other word. Each ramp word the integer part moves one code towards the target along the
shorter way (a wrapped difference of -32 goes down), the fraction kept and `freq` cleared, the loop paused
until the code arrives.

dLev loop, sign-sign LMS on the data-1 bits of the word before: `up` = count of d[k] & e[k], `dn` = count of
d[k] & !e[k] over k = 0..15; `dlev` (6 integer bits, 3 fractional) moves by sign(up - dn) x 1/8 code a word
when the dLev loop was enabled in that word, held within 0 .. 63 7/8; a load (`dlev_load_i`) sets it in its
own word. The dLev code is its integer part and drives both error slicers' thresholds.

Lock windows: 256 counted words each, restarted by the trainer at every code change. Each word samples the
registers before their update: the PI code, the dLev code, and the word before's vote and data-1 count (so a
window counts the votes and samples of the word before each of its words, the restart word's among them). At
the window's last word:

```
lock = (wrapped spread of the PI code <= 4) and (max - min of the dLev code <= 2)
       and (words with a vote >= LOCK_MIN_VOTES = 64) and (data-1 samples >= LOCK_MIN_D1 = 512)
```

A dead lane (every data and error bit 0 after calibration, BR8) has no term and no data-1 sample: its PI code
and dLev hold still, so the spreads alone locked; the counts do not. A lane stuck at 1 has data-1 samples but
no term. The two least counts: 64 votes in 256 words (set when KP was 3/32 code, so that KP alone could move
the code 6 codes, more than the 4-code spread; with KP at 3/64 code they move it 3 codes, so the count now says
that the detector saw transitions, and the spread no longer tells a starved loop from a balanced one); 512
data-1 samples are a quarter of PRBS7's 2064 in a window (64 ones in 127 bits), two a word. In the model's
trainings (`model/train.py`, outside CI) on the lane models that bench model built at tt, slow and fast on
2026-12-20 (circuits as on main at 35cb171), 8 seeds at each corner, every locked window counted at least 98
words with a vote and at least 2035 data-1 samples. Noise alone (`signal=False`: the trimmed slicers on 2 mV
rms, seeds 2 and 3 at each corner) gave 36 to 180 votes and 2803 to 3941 samples a window: the counts do not
tell noise from data, the dLev floor in ACQUIRE does (LR7). With KP at 3/64 code (the same models, 2026-12-21)
every locked window of the trainings at tt and fast (seeds 1 to 8) counted at least 109 votes and 2039
samples, and the spread tells noise still less: noise alone (seeds 2 and 3, 8000 words from reset) locked 58 of
60 windows at tt and 32 of 60 at fast, against 20 and 5 with KP 3/32 code and KI = KP / 64. MISSION's done and
the AGC's valid pair therefore ask a window's mean dLev at or above ACQUIRE's no-signal floor, not just above the
zero code (with the zero code alone a lane whose signal was lost as MISSION started ended done on noise: the design
failures page, "CDR (rx_cdr)").

The window's circular mean of the PI code is kept as `pi_mean_o`, its spread as `pi_spread_o`, the dLev
code's mean (floor((sum + 128) / 256)) as `dlev_mean_o`, and `win_done` is high for the next word. A window is
counted whether the loops run or not. In the RTL the PI code's wrapped difference from the window's first code
is a register that steps with the code, the sums start at 128 (so that their bits 13:8 are the rounded
means), the counts stop growing at their top bit (64, 512), and the sums and counts run on a restart word
too (the next word starts them again); none of this shows at the ports.

Dither and its cost (design review DR3, SR5). A sign-sign loop with latency L words and step KP, without
noise, hunts about +-(L + 1) KP codes: +-5 x 3/64 = +-0.23 code here. Near the lock the detector's noise
linearises it: a word's u is +1, 0 or -1 at random, its mean -g x for a phase x codes off the lock (g, the
detector's gain a code) and its variance s^2, and the phase wanders as a first-order loop plus the integral's
slow swing:

```
var(phase) ~ KP s^2 / (2 g)  +  (KI / KP) s^2 / (2 g^2)          codes^2
integral's period ~ 2 pi / sqrt(KI g) words
```

The second term does not shrink with KP at a fixed KI / KP, and grows with 1 / g^2. Where the channel and the
CTLE leave h(-1) - h(1) flat about the lock, g is small. What that did to the loop before (KP 3/32 code, KI =
KP / 64, 11 fractional bits), from the model's training (`model/train.py`, 1024 mission words) on the lane
models bench model built on 2026-12-20 (`/work/models/run_{corner}`), seed 7, and the detector's mean sign
measured with the PI code held at each code (2540 words each) at the trained codes:

- slow (CTLE 5, VGA 3): E[sign] -0.08 / +0.01 / +0.12 at codes 14 / 15 / 16, so g ~ 0.1 a code; 43 to 46 % of
  the words without a vote (s^2 ~ 0.55). Over the last 1000 words the phase ran from 13.61 to 16.07 codes (rms
  0.46 code about its mean 14.78) with `freq` within +-27 LSB (+-0.013 code a word), so the code took 13 to 16:
  3 codes, 48 of the 1000 words at the ends. The PI steps there are even (10.1 ps from code 13 to 17): the
  table was not the cause.
- fast (CTLE 5, VGA 3): E[sign] -0.015 / +0.006 / +0.024 at codes 61 / 62 / 63, g ~ 0.02 a code, 60 % without a
  vote; the lock sits on the PI table's 9.3 ps steps (12.9 ps below code 61), which lower g a code. Phase 60.71
  to 63.37 codes (rms 0.52), `freq` within +-36 LSB: 3 codes.
- The same two runs with KI = 0 (KP kept): rms 0.26 and 0.29 code, spans 1.41 and 1.88 codes: the integral was
  about two thirds of the wander, its period (about 520 words at g = 0.1) inside DR3's 1000 words.

So KP is halved (the hunt and the first term) and KI / KP cut from 1/64 to 1/384 (the second term 6 times
smaller, its period about 1800 words at g = 0.1); 13 fractional bits hold KI = 1 LSB. The same trainings, the
locked PI code's wrapped peak-to-peak over the last 1000 mission words (seeds in order; in brackets the largest
span of the phase itself over those words, codes):

| Case | Before (KP 3/32 code, KI = KP / 64) | Now (KP 3/64 code, KI = KP / 384) |
|---|---|---|
| tt, seeds 1-8 | 1 1 1 2 1 1 2 2 (1.69) | 1 1 1 1 1 1 1 1 (0.66) |
| slow, seeds 1-8 | 2 2 1 2 1 2 3 2 (2.46) | 1 1 1 1 1 1 1 1 (0.81) |
| fast, seeds 1-8 | 2 2 2 2 2 2 3 2 (2.66) | 1 1 1 1 1 1 1 1 (1.06) |
| lighter channel (DR2), seeds 1-8 | 1 at every seed and corner (1.45) | 1 at every seed and corner (0.72) |
| tt, seeds 9-16, held out | 1 1 1 2 1 2 1 1 (1.80) | 1 1 1 1 1 1 1 1 (0.68) |
| slow, seeds 9-16, held out | 2 1 1 2 2 1 1 1 (2.02) | 1 1 1 1 1 1 1 1 (0.83) |
| fast, seeds 9-16, held out | 2 2 2 2 1 1 2 2 (1.98) | 1 1 1 1 1 1 2 1 (1.25) |
| lighter channel, seeds 9-16, held out | - | 1 at every seed and corner (0.73) |
| weak front end (8 dB less gain), tt | 2 2 2 2 2 2 2 2 (1.87) | 1 2 1 1 1 2 2 1 (1.21) |
| weak front end, slow | 1 1 2 3 2 3 2 1 (2.18) | 1 1 1 1 1 1 1 1 (0.85) |
| weak front end, fast | 2 2 2 2 2 2 2 2 (2.41) | 2 1 1 1 1 1 1 1 (1.17) |

The candidates were tried on seeds 1 to 8 alone (KP 3/32 to 1/32 code, KI = 0 and KP / 64 to KP / 768); seeds
9 to 16 were run once, on the design chosen. Bench model (`signoff sim ... model`, 2026-12-21, the corners' models
built anew in that run) gives pi_pp_codes 1 at all 8 seeds at tt, slow and fast (it gave 2, 3 and 3 on main's
loop the same day).

The cost is the slew. The loop moves at most KP + FREQ_MAX = 3/32 code a word (0.0029 UI a word) against
3/16 before, and `freq` reaches its clamp only after 384 words of one sign, so against 300 kHz jitter (208 words
a half period) the integral adds at most about 0.025 code a word. On tests/test_jtol.py's centred lane the
running loop follows 300 kHz jitter up to 0.55 UIpp against 0.78 before (the largest passing amplitude,
bisection to 0.02 UIpp, the case's own settle and count): that case, which asks 0.92 UIpp, stays a listed miss.
At 10 MHz the loop follows nothing and the smaller hunt costs nothing: bench model's jtol_10mhz_uipp (seed 1's
training) is 0.61 / 0.47 / 0.44 UIpp at tt / slow / fast against 0.53 / 0.50 / 0.44 on main's loop (bench
model, 2026-12-21); at slow seed 1's training now picks CTLE 4, VGA 4 (CTLE 5, VGA 3 before), which moves the
lock (BR11). The pull-in is slower: ACQUIRE took one more window at slow (769 words against 513 in the worst
seed), and train_words is 17336 / 17632 / 15327 at tt / slow / fast against 17336 / 17256 / 15327.

### ACQUIRE (lock, and the no-signal floor)

```
on entry: ctle = 4, vga = 0, dLev loaded with DLEV_TARGET_CODE, the window restarted
on each window end (m = the window's mean dLev code, dlev_mean_o):
    locked and m >= DLEV_MIN_CODE:  AGC at CTLE code 0
    m < DLEV_MIN_CODE and vga < 7:   vga += 1, wait W_VGA words, restart the window
    otherwise:                       the next window
ACQ_TOUT words in ACQUIRE: FAIL, timeout_o[1]
```

A weak lane (design review BR9: the held-out lane at ss, 1.8 V, 27 C, whose dLev at VGA code 0 sat under the
floor while code 7 would reach the target) climbs a code a window, each step followed by the DCOC's
settling wait (`W_VGA`, as after the AGC's steps), until its data level clears the floor. No signal is
declared only at the top code: with nothing at the pads the VGA reaches code 7 and ACQUIRE ends at its
time-out with `fail_o` set and every code kept (LR7). The time-out allows the whole climb (seven steps) and
the windows around it. A dead lane (every data and error bit 0) gives no phase-detector vote and no data-1
sample, so no window locks (the lock rule's minimum counts, "The CDR"): its dLev stays at the loaded code,
above the floor, so the VGA stays at 0 and ACQUIRE ends at its time-out (BR8).

### AGC (one CTLE code c at a time, then once more in MISSION)

```
on entry to code c: ctle = c (vga kept), dir = none; wait SETTLE_WORDS = 8, restart the window, tries = 0
on each window end (m = the window's mean dLev code, dlev_mean_o; n = AGC_STEPS[m], below):
    not locked:  tries += 1; at SETTLE_MAX_WINDOWS = 8 the pair is invalid (in MISSION: keep waiting)
    locked:      if m < DLEV_TARGET_CODE - 1 and vga < 7 and dir != down: vga = min(7, vga + n), dir = up,
                     wait W_VGA words, restart the window
                 elif m > DLEV_TARGET_CODE + 1 and vga > 0 and dir != up: vga = max(0, vga + n), dir = down,
                     wait W_VGA words, restart the window
                 elif MISSION: done when DLEV_MIN_CODE <= m < 61, else the next window
                 else the AGC ends at (c, vga):
                     m >= 61 (within 2 codes of the DAC's top) or m < DLEV_MIN_CODE: invalid
                     otherwise SCAN
an invalid pair: the next CTLE code (AGC), or MISSION after code 7 (FAIL with nopair_o when no code scored)
AGC and SCAN together SCAN_TOUT words: FAIL, timeout_o[2]
```

The step (design review SR4) is dLev's distance from its target in dB over the VGA's gain a code,
`VGA_DB_PER_CODE` = 1.85 dB (the mean main-cursor step of the saved models, bench model's runs of this
session: 1.91 / 1.80 / 1.83 dB at tt / slow / fast over CTLE 0..7 and VGA 0..7; the per-code steps range
from 1.57 to 2.16 dB):

```
level(m) = 2 (m - THR_ZERO_CODE) + 1      half steps of the threshold DAC (its 0 V code lies half a step up)
x = 20 log10(level(DLEV_TARGET_CODE) / level(m)) / VGA_DB_PER_CODE
n = x rounded half away from zero, within -7..7; at least +1 below the dead band, at most -1 above it, 0 in it;
    no level (m < THR_ZERO_CODE) asks for +7
```

At THR_ZERO_CODE = 32 and DLEV_TARGET_CODE = 45 the table reads, for m = 32 .. 63: +7 7 7 6 5 4 3 3 2 2 1 1,
0 0 0 (the dead band, 44 to 46), -1 -1 -1 -1 -2 -2 -2 -2 -3 -3 -3 -3 -3 -4 -4 -4 -4 (and +7 below 32).
rx_train computes it at elaboration (a constant function of its parameters, `AGC_STEPS`), model/train.py's
`agc_step_table()` the same; in the logic it is a 64-entry table of 4 bits read from the window's mean,
which is a flop.

So the AGC stops inside the dead band of +-1 code around the target (the dLev loop dithers by a code), at the
first code past it in the direction it started, or at the end of the VGA range. A code of dLev is about 6 %
of the target at low levels and 4 % near it, so a step read from a low dLev may overshoot by a code; the next
window corrects it once (the direction rule). The windows' decisions read the window's mean dLev code, not the
dithering code of the moment. `W_VGA` (parameter, 2048 until the vga bench's settling figure is given) is the
wait after each VGA step: the vga bench's measured settling of the output offset at slow. The CDR and dLev
loops run during the wait. A CTLE code change waits SETTLE_WORDS and the settle window only (the architecture
asks W_VGA after VGA steps).

### SCAN (the CTLE code's score)

```
CDR and dLev frozen, both set from the locked window that ended the AGC: the PI code ramped to the window's
circular mean (at most 2 codes away), dLev loaded with the window's mean dLev code (rounded); t = that dLev;
wait SCAN_ENTRY_WORDS = 16 (the ramp and the lane's latency)
repeat: thresholds = t; count, over SCAN_WORDS = 32 words, data-1 bits with e = 0, and data-1 bits at all
        no data-1 bit      -> no score: the pair is invalid (the next CTLE code), stop
        count = 0          -> edge = t, stop
        t = THR_ZERO_CODE  -> edge = t, stop (eye closed)
        else t -= 1, wait SETTLE_WORDS = 8
score = (edge - THR_ZERO_CODE) / (dlev - THR_ZERO_CODE)
better = (edge - Z) x (best_dlev - Z) > (best_edge - Z) x (dlev - Z)     (cross-multiplied integers)
```

A count with no data-1 bit at all (a dead lane: every data bit 0) would otherwise find no sample below the
threshold and score the pair at its full dLev, the best score there is (design review BR8); it scores nothing.
The first valid pair becomes the best; a later one replaces it only when strictly better, so with codes
scanned upwards ties go to the lower CTLE code (LR8). Scanning from the window's means rather than from the
codes of the moment takes the loops' dither (a code of PI, a code of dLev) out of the score. On the synthetic
lane the scores of CTLE 2 to 5 lie within about one threshold code of each other, so noise still decides
among them: with the AGC of the previous cut (a code a step), twelve runs (seeds 1 to 12, far-end phases 0 to
1.85 UI) picked CTLE 3 or 4 eleven times and CTLE 5 once; from the codes of the moment, two of eight runs
picked CTLE 5 (scratch sweeps of model/train.py, W_VGA 2048; not run again with this AGC). A margin of one threshold code before a higher code wins, or a count of up to
2 or 8 samples below the edge, spread the choice wider (2 to 6) and were not taken.

After the score the thresholds return to dLev, the loops run again and the next CTLE code starts (AGC); after
code 7, MISSION. No valid pair: FAIL with `nopair_o`.

### MISSION

Apply the best pair (CTLE, VGA), wait `W_VGA` words, restart the window, AGC once more (as above, from dir =
none; a window that does not lock, or locks with dLev under the no-signal floor or railed, is waited out up to the
time-out: a lane whose signal goes in MISSION ends in FAIL with `timeout_o[3]`, not done on noise), then
`done_o` is set and the state stays MISSION with the CDR and dLev loops running (`cdr_en_i`, `dlev_en_i` can stop them). Register writes are
accepted here (after `done_o`) and in FAIL.

### Time-outs

Each state's time-out is the model's worst count for that state plus 25 % (design review SR4), split into its
waits of `W_VGA` words (a count) and its other words, each the worst over the runs, so that a time-out follows
`W_VGA` (rx_train's localparams, model/train.py's `TrainParams`):

| Time-out | Worst count: waits x W_VGA + other words | + 25 % (at W_VGA = 2048) |
|---|---|---|
| `CAL_TOUT` (CAL) | 242 (the search's 240 words and CAL's entry and exit words) | 303 |
| `ACQ_TOUT` (ACQUIRE) | 7 x W_VGA + 2056 | 20490 |
| `SCAN_TOUT` (AGC and SCAN together) | 4 x W_VGA + 7321 | 19392 |
| `MIS_TOUT` (MISSION until done) | 2 x W_VGA + 257 | 5442 |

The runs: model/train.py's training on the saved lane models of this session at tt, slow and fast (bench
model's own builds, /work/models/run_{tt,slow,fast}), training seeds 1 to 8 (`lane.configure(seed=...)`), on
four lanes at each: the model's front end through the 30 cm channel, the same through the lighter channel
(design review DR2), and the front end 8 dB and 14 dB weaker (the VGA's gains scaled: the logic bench's weak
case, and a lane whose dLev clears ACQUIRE's floor only at VGA code 6 or 7): 96 trainings,
`tb/train_words.py --models /work/models --out words.json`, run with the CDR model that has the lock rule's
minimum counts (model/cdr.py of the rx_cdr work, commits 7c6e1d8 and 51c31a2 on its branch, the same counts
with both; 143 and 184 CPU s). All 96 ended done.
With the CDR model before those counts the same runs gave the same worst counts but for AGC and SCAN's other
words, 8826 (its lighter channel's scans ran longer); a change to rx_cdr's loops needs these runs again. Two waits are
set by what a state must allow rather than by the runs: ACQUIRE's climb is seven steps at most, which the 14 dB
lane took; MISSION's final AGC took no step in any run (one wait, after the pair is applied), and its
time-out allows one step more, since a pair whose AGC ended a code past the target steps back once. The AGC and
SCAN's 4 waits and 7321 other words are the worst of different runs (the 30 cm channel's steps, the lighter
channel's longer scans), so their sum lies above every run's count before the 25 %.

| Corner | Lane | Done | Words | CAL | ACQUIRE | AGC and SCAN | MISSION | CTLE (code: seeds) | VGA | VGA steps |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 30 cm | 8/8 | 16880-17336 | 242 | 513 | 14276 | 2305 | 4: 4, 5: 4 | 4: 8 | 4 |
| tt | lighter | 8/8 | 10541-11941 | 242 | 513 | 8881 | 2305 | 1: 8 | 2: 8 | 1 |
| tt | 30 cm, 8 dB weak | 8/8 | 16144-16480 | 242 | 7172 | 6761 | 2305 | 4: 2, 5: 6 | 7: 8 | 4 |
| tt | 30 cm, 14 dB weak | 8/8 | 22499-22971 | 242 | 14087 | 6337 | 2305 | 5: 8 | 7: 8 | 7 |
| slow | 30 cm | 8/8 | 17000-17256 | 242 | 513 | 14196 | 2305 | 4: 5, 5: 3 | 3: 3, 4: 5 | 4 |
| slow | lighter | 8/8 | 12782-13710 | 242 | 769 | 10394 | 2305 | 1: 8 | 2: 8 | 2 |
| slow | 30 cm, 8 dB weak | 8/8 | 16144-16440 | 242 | 7428 | 6721 | 2305 | 4: 8 | 7: 8 | 4 |
| slow | 30 cm, 14 dB weak | 8/8 | 22459-22755 | 242 | 16392 | 6121 | 2305 | 4: 6, 6: 2 | 7: 8 | 7 |
| fast | 30 cm | 8/8 | 15207-15327 | 242 | 513 | 12267 | 2305 | 5: 8 | 3: 8 | 3 |
| fast | lighter | 8/8 | 10501-14422 | 242 | 513 | 11362 | 2305 | 2: 8 | 0: 6, 1: 2 | 2 |
| fast | 30 cm, 8 dB weak | 8/8 | 17232-17568 | 242 | 7428 | 7593 | 2305 | 5: 7, 6: 1 | 7: 8 | 4 |
| fast | 30 cm, 14 dB weak | 8/8 | 22955-23427 | 242 | 14087 | 6793 | 2305 | 5: 6, 6: 2 | 7: 8 | 7 |

A change of `W_VGA` moves the time-outs with it; a change that adds VGA steps or scan words (another
channel, another front end) needs the runs again. A state that outlasts its time-out ends the training in
FAIL with its `timeout_o` bit and every code kept: the logic bench reaches each time-out with a case of its
own (tb/logic_cases.py): CAL with a build at 512 decisions a step, ACQUIRE with no signal and with a dead
lane, AGC and SCAN with a VGA of 0.45 dB a code (the step table assumes 1.85, so each CTLE code takes several
steps), MISSION with the signal lost as MISSION starts.

### Words a training takes

CAL 242, ACQUIRE 513 (two windows: the first spans dLev's pull-in from the loaded code) plus, on a weak lane,
`W_VGA` + 256 words a VGA step, per CTLE code a settle window or two plus (`W_VGA` + 256) for each VGA step and
40 words a scanned threshold code, and MISSION `W_VGA` + the final AGC's window. With the AGC's steps in dB
the nominal lanes' training takes 3 or 4 VGA steps in all (the first CTLE code's climb from VGA 0, one
overshoot corrected, then a code as CTLE rises) and 15207 to 17336 words at W_VGA = 2048 (the runs above);
the single-code AGC of the previous cut took 7 to 9 steps (design review SR4). tests/test_train.py holds the
synthetic lane's training to 40000 words.

## Implementation notes

- Each module keeps its registers in one packed struct (`cdr_q`/`cdr_d`, `cal_q`/`cal_d`, `tr_q`/`tr_d`), read
  in its `always_comb` through a whole copy (`*_c`). A clock edge is then one change for the logic. Icarus 13
  prints "sorry: constant selects in always_* processes" notes for these copies: they say the block is
  sensitive to the whole vector, which is what it needs.
- Logic that many bits feed is written as continuous assignments with a net of its own for each node (rx_offset_cal's
  per-slicer counts and thermometers, rx_prbs7's error tree), not as functions called inside the struct's
  `always_comb`, nor as parts of one shared vector: either way Icarus re-ran the whole block or every reader
  of the vector many times a word. Plain Icarus on rx_logic in tb_rx_logic with random words: 2.3 ms a word
  before, 0.34 ms after (rx_offset_cal alone 1.8 ms to 0.12 ms, rx_prbs7 alone 0.87 to 0.07 ms; 20000 words
  each, scratch runs on this machine's Icarus 13).
- rx_train's waits and time-outs are down-counters loaded with the count less two, ending when their sign
  bit sets, so the end of a wait or a time-out is a flop, not a compare; CAL's stop and ACQUIRE's window
  restart are decoded from flops alone. The AGC's step table is read from the window's mean dLev, a flop.
- tb/unit/replay.py replays the words of the model's closed-loop runs (synthetic lane) into rx_train and
  compares every output port every word with model/train.py: cases `train` (training, mission, an idle with
  a refused write, host writes with the loops held, a second training), `nosignal` (the VGA's climb and
  ACQUIRE's time-out), `calfail`, `dead` (every bit 0 after calibration), `weak` (8 dB less gain: ACQUIRE's
  climb into the AGC) and `caltime` (with `--cal-decisions 512`, CAL's time-out). Run with `--w-vga` and
  `--cal-decisions` to try other parameters; tests/test_train.py runs it at W_VGA 256, at one decision a step
  and at 512.

## Register writes (through rx_train)

`wr_i` high for one word with `wr_sel_i` and `wr_data_i`: accepted only when no training runs (MISSION after
`done_o`, or FAIL) and `freeze_i` is low; otherwise refused whole, with `wr_refused_o` high for one word.

| `wr_sel_i` | Code | Effect |
|---|---|---|
| 0 | CTLE (`wr_data_i[2:0]`) | set at once |
| 1 | VGA (`wr_data_i[2:0]`) | set at once |
| 2 | PI | ramped a code a word (rx_cdr) |
| 3 | dLev (both thresholds) | set at once, fraction cleared |
| 4..7 | trim de, do, ee, eo | set at once |

## Ports

All three run on `clk125` (`clk_i`), one update a word, asynchronous active-low reset `rst_ni`. `rx_train`
instantiates `rx_cdr` and `rx_offset_cal`; `rx_logic` instantiates `rx_train` alone and wires it as below.

### rx_train (top of the three)

Parameters: `W_VGA` = 2048 (words after a VGA step), `CAL_DECISIONS` = 256, `VGA_DB_PER_CODE` = 1.85 (the
AGC's step table), `THR_ZERO_CODE` = 32,
`DLEV_TARGET_CODE` = 45.

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk_i | in | 1 | clk125 |
| rst_ni | in | 1 | asynchronous reset, active low; a training starts when it rises |
| freeze_i | in | 1 | idle: hold everything (a word is not counted) |
| d_i | in | 16 | data word from rx_deser, bit 0 earliest, even bits from the even slicer |
| e_i | in | 16 | error word from rx_deser, same order |
| train_i | in | 1 | start a training (CAL) from MISSION or FAIL |
| cdr_en_i | in | 1 | phase loop enable in MISSION (register control; 1 = run) |
| dlev_en_i | in | 1 | dLev loop enable in MISSION (1 = run) |
| wr_i | in | 1 | code write strobe (one word) |
| wr_sel_i | in | 3 | which code (table above) |
| wr_data_i | in | 6 | the code |
| ctle_o | out | 3 | CTLE code (0 least peaking) |
| vga_o | out | 3 | VGA code (0 least gain) |
| pi_o | out | 6 | PI phase code k, binary (for the registers) |
| pi_gray_o | out | 6 | Gray code of k, k xor (k >> 1), straight from flops: to the pi |
| thr_e_o | out | 6 | even error slicer's threshold code: THR_ZERO_CODE while cal_o, the scan's t in SCAN, else dLev |
| thr_o_o | out | 6 | odd error slicer's threshold code (the same) |
| trim_de_o, trim_do_o, trim_ee_o, trim_eo_o | out | 6 each | slicer trims, offset-binary (32 = none) |
| cal_o | out | 1 | slicer inputs shorted (CAL) |
| dlev_o | out | 6 | dLev code (the loop's integer part) |
| state_o | out | 3 | 1 CAL, 2 ACQUIRE, 3 AGC, 4 SCAN, 5 MISSION, 6 FAIL |
| busy_o | out | 1 | a training runs (until done_o or fail_o) |
| done_o | out | 1 | training ended in MISSION |
| fail_o | out | 1 | training ended in FAIL (codes kept) |
| timeout_o | out | 4 | time-out of [0] CAL, [1] ACQUIRE, [2] AGC and SCAN, [3] MISSION's final AGC |
| nopair_o | out | 1 | no CTLE code gave a valid pair |
| cal_fail_o | out | 4 | [0] de, [1] do, [2] ee, [3] eo trim ended at code 0 or 63 |
| lock_o | out | 1 | the last complete window met the lock rule |
| pi_mean_o | out | 6 | circular mean of the PI code over the last complete window |
| pi_spread_o | out | 6 | wrapped spread of the PI code over the last complete window |
| wr_refused_o | out | 1 | a write was refused (one word) |

### rx_cdr

Parameters: `DLEV_RESET_CODE` = 32.

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk_i, rst_ni | in | 1 | clk125, reset |
| freeze_i | in | 1 | hold everything; the next word's phase detector uses no earlier bit |
| d_i, e_i | in | 16 | this word |
| pd_en_i | in | 1 | phase loop runs this word |
| dlev_en_i | in | 1 | dLev loop runs this word |
| win_restart_i | in | 1 | this word is not counted; the next counted word is a window's first |
| pi_load_i | in | 1 | ramp the PI code to pi_load_code_i |
| pi_load_code_i | in | 6 | target |
| dlev_load_i | in | 1 | set the dLev code (fraction 0) |
| dlev_load_code_i | in | 6 | the code |
| pi_o | out | 6 | PI code, binary |
| pi_gray_o | out | 6 | its Gray code, from a flop |
| dlev_o | out | 6 | dLev code |
| ramp_busy_o | out | 1 | a PI ramp runs |
| win_done_o | out | 1 | a window ended at the last word (one word) |
| lock_o | out | 1 | lock rule met by the last complete window |
| pi_mean_o | out | 6 | that window's circular mean |
| pi_spread_o | out | 6 | that window's wrapped spread |
| dlev_spread_o | out | 6 | that window's dLev max - min |
| dlev_mean_o | out | 6 | that window's dLev mean, rounded |

### rx_offset_cal

Parameters: `N_DECISIONS` = 256 (decisions a step), `SETTLE_WORDS` = 8.

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk_i, rst_ni | in | 1 | clk125, reset |
| freeze_i | in | 1 | hold everything |
| start_i | in | 1 | start the search (ignored while busy) |
| stop_i | in | 1 | end a running search now, trims kept, done_o low (rx_train's CAL time-out) |
| d_i, e_i | in | 16 | this word |
| wr_i | in | 1 | write a trim (ignored while busy) |
| wr_sel_i | in | 2 | 0 de, 1 do, 2 ee, 3 eo |
| wr_code_i | in | 6 | the trim |
| cal_o | out | 1 | the search runs (drives the slicers' cal) |
| cal_next_o | out | 1 | cal_o after the next edge (rx_train's threshold flops) |
| done_o | out | 1 | the last search ended (cleared by start_i) |
| trim_de_o, trim_do_o, trim_ee_o, trim_eo_o | out | 6 each | trims, offset-binary; the trial code during a step |
| cal_fail_o | out | 4 | [0] de .. [3] eo ended at 0 or 63 |

## The model's side

`model/train.py` holds the same registers as these three modules and steps them once a `ModelLane.word()`:
the codes handed to `word()` are the registers' outputs before the word, as the RTL drives them during the
cycle. `train(lane)` runs from reset to `done` (or `fail`), then (when done) `mission_words` = 1024 words
more, and returns the codes, the status bits, the trace, the PI code's circular mean over the last 256 words
(`pi_mean`, the code handed to the lane) and its wrapped spread over the last 1000 (`pi_pp`, DR3), the words
from reset to done (or fail) in each state (`state_words`: `CAL`, `ACQUIRE`, `AGC_SCAN` for AGC and SCAN
together, `MISSION_AGC` for MISSION before done, as the time-outs count them) and the VGA's steps before done
(`vga_steps`: state, CTLE code, VGA code before and after, in ACQUIRE, AGC and MISSION); `wake(lane, result,
step_ui)` holds the state
for `idle_words` (no words: the clocks stop), moves the far end's phase, and runs `check_words` words with
the PRBS7 checker restarted at wake (its first 7 bits predict nothing), returning the words from wake to the
last errored word and the count of training states entered. model/prbs.py's `PrbsChecker` is rx_prbs7's
checker word by word (a word of all zeros or all ones counts 16 errors: PRBS7 never holds more than 6 zeros or
7 ones in a row, and an all-zero word satisfies the recurrence, so a dead lane would otherwise count none;
design review BR8).
