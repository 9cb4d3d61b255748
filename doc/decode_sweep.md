# Divider-edge sweeps

The divider-edge bench (`benches/decode.sh` around `benches/decode.sp`) runs the TDC and the real
divider on shared phase nets at 640 MHz, N = 16, with the IP's 20 fF of wire on `div` and
`div4`, and places the reference word by word against the divider edge. The TDC starts its vernier on the reference and stops it on `div` delayed by D,
so in lock the fine count alone is the phase error. Each word goes through the controller's own
decoder (`codelock_tdc_norm`) with the D, K and zero octant that the controller's calibration
gives at the same corner. The loop bench runs it beside its transistor run, on the calibration
that the transistor run uses, so one calibration serves both and the held offset is compared with
this bench's zero on the same D, K and zero octant. It gives two rows, both run in CI at every
corner:

| Row | Figure | Limit |
|---|---|---|
| decode_sweep | `loop.decode_fails` | 0 |
| lock_offset | `loop.offset_abs_ps` | 40 ps |

## Calibration

D, K and the zero octant are taken as the controller takes them in lock (design review L9 and
D2). The loop bench first runs the TDC bench's calibration (`benches/tdc.sh cal`), which converts
sixteen words in each of the D, K1 and K2 modes with `div` placed against the phases where the
divider puts it at that corner. Its word table then goes through `benches/decode_table.sv` in
calibration mode, which runs the RTL's own averaging, and every word of the sweep is decoded with
the three results, which reach this bench in `DECODE_D_CAL`, `DECODE_K_CAL` and
`DECODE_ZERO_OCTANT`. D and K are in eighths of a fine step, so K = 88 means 11 steps to a
spacing. Run alone without them, `decode.sh` takes its own calibration first, which holds two of
its job places (`DECODE_JOBS`, default 2) while it runs.

## How a deck runs

A deck is one ngspice run of up to 40 words, one reference pulse on each divider edge, so a word
costs one divider period (25 ns) of the whole TDC and divider, about 60 s of CPU at tt. The
reference is a PWL source whose pulses sit at the offsets that `run.spice` gives, and the deck
moves the whole train in time with `alter @vref[td]` while the transient is paused:

1. The divider starts in a legal state of its Johnson counter (an `.ic` on n1 to n9), so its
   first rise comes at about 9 ns and every later one a period after it. The clearing of illegal
   start states is the divider bench's subject, not this one's.
2. The first word goes out at that rise as it comes at tt. The deck pauses at 12 ns, finds the
   rise, and if the guess missed it by more than a quarter period it sends the words again from
   a later edge.
3. The reference buffer drives the TDC, while the copy that measures its delay drives 5 fF, so
   the first word lands about 20 ps late at tt. The deck measures by how much after the first
   word, net of the guess that sent it, and moves the later words back.

Every word is converted in normal mode (`cal1 cal0` = 00, both driven by kit buffers) and read
11 ns after its reference edge. Its offset is measured at the TDC's `ref` and `div` pins, at
half the supply, so the lock offset is the reference against the divider edge at the pins.

ngspice limits the step to the tran step unless a maximum is given, so the deck gives a 1 ns
limit and lets the truncation-error control set the steps. The phase sources keep their 60 ps
edges, because slower edges move the TDC's words against the divider's.

## Checks

The decoder starts afresh with each run of words and counts slips from word to word within one.
A word beyond the window of a single word (-0.75 T to +1.25 T around the lock point, less the
fraction of its octant at which the divider edge sits) aliases by a period until the words before
it show the slip, so every run starts inside the vernier and moves outwards by at most 500 ps a
word. A coarse jump of half a period between two words counts as a slip.

| Figure | Counts |
|---|---|
| decode_dropped | words without `valid`; every word must be valid, end codes included |
| decode_monotonic_fails | falls of the decoded error as the reference moves later, over all words |
| decode_jump_fails | jumps of a spacing or more beyond the reference's own move, between words less than a spacing apart |
| decode_sign_fails | words more than an eighth of a period from the divider edge whose error is zero or has the wrong sign |
| decode_bound_fails | end words below the vernier's reach on their side (fine count 0 reading less than D, fine count 40 reading more than D - 320 eighths) |
| decode_unsaturated | words beyond one period and an eighth that do not read one period (8 K) with their sign |
| decode_uncovered | a sweep without a word inside the vernier, at either end, or beyond one period and an eighth |
| decode_fails | the sum of the above |
| offset_ps, offset_abs_ps | the zero crossing, as the mean offset of the words that decode to exactly zero, or else by linear interpolation between the last word below zero and the first above it, given only when no two neighbouring words from the one to the other are a spacing or more apart |

The bench also prints the words inside the vernier and at each end, the calibration (decode_d_cal,
decode_k_cal, decode_zero_octant) and the CPU time of the calibration and the decks.
`decode.sh table WORDS D K ZERO OUTDIR` decodes and checks a saved word table
(`conversions.txt` in the run folder) with other calibration values.

## Sets

| Set | Words | Reference offsets (ps) | Where |
|---|---|---|---|
| CI | 16 in one deck | run `late`: 60 (the deck's first word, sent before the divider edge is found), 0, 30, 60, 150, 380, 800, 1300, 1800 (1.15 periods, saturated), and run `early`: -30, -60, -150, -380, -800, -1150, -1500 (0.96 period, past the single word's window); until the CI run of 555ae8a the words near the zero (60, 30, 0, -30, -60) were a second deck | the loop bench in `signoff run` (rows decode_sweep, lock_offset, and the zero for loop_held_offset) |
| dense | 115 in three decks | 25 ps steps from +500 to -475, then 50 ps steps from +525 to +2325 and from -500 to -2350 (1.5 periods either side) | `make decode-sweep CORNER=...` (the loop bench with `LOOP_TR=0`: its calibration and this bench, no transistor run) |

The near words, 30 ps apart, bracket the zero that gives `offset_ps`, the signed lock offset that
the loop bench sets its held offset against. The offset is the zero of a least-squares line
through the words inside the vernier within 80 ps of the crossing. A decoded error moves in
whole steps, so the mean of the words that read zero, or the interpolation between the words
around it, depended on where the words landed: the same calibrations with the fifteen-word deck
gave 9.4 ps at tt against 17.0 and 2.9 ps at ff against 13.7, where the fitted line gives 16.2
against 16.5 at tt, 26.0 against 24.7 at ss and 7.7 against 11.7 at ff (the words of the CI run
of 555ae8a and of the loop bench with `LOOP_TR=0`, 2026-12-22 04:20, decoded again). The deck's
first word goes out before the deck has found the divider edge and lands 40 to 60 ps before its
aim. CI leaves out what only the dense set covers: the vernier's ends in steps of 25 ps, the slip
beyond +1.25 periods, and saturation on the early side.

## Runs

The runs inside the loop bench, on its calibration and with the IP's 20 fF on `div` and `div4`,
are on the schematic, from the tree of commit 239fcb6 without its queue ranks (`signoff sim`
at the three corners, 2026-12-21 23:00). The CI runs of commits 239fcb6 and 555ae8a gave the same
calibrations, words and offsets:

| Corner | D | K | Zero octant | Words (inside, late end, early end) | decode_fails | Offset | CPU of the decks |
|---|---|---|---|---|---|---|---|
| tt | 136 | 88 | 3 | 17 (9, 4, 4) | 0 | +17.0 ps | 1012 s |
| ss | 144 | 72 | 6 | 17 (11, 3, 3) | 0 | +29.3 ps | 907 s |
| ff | 144 | 120 | 3 | 17 (9, 4, 4) | 0 | +13.7 ps | 1271 s |

The earlier runs below were on commit 6424788 (the TDC stopped on the divider
edge), run while other benches shared the machine. The calibration's words ran in one part in
these runs, and the later commit that splits them in two has not been run.

| Corner | Set, run | D | K | Zero octant | Words (inside, late end, early end) | decode_fails | Offset | CPU, calibration + decks |
|---|---|---|---|---|---|---|---|---|
| tt | CI set, run tt1, 2026-12-21 18:00 | 120 | 88 | 4 | 12 (5, 4, 3) | 0 | +15.9 ps | 1567 + 720 s |
| ss | CI set, run ss1, 2026-12-21 18:01 | 128 | 72 | 5 | 12 (5, 4, 3) | 0 | none as run, +34.2 ps from the same words decoded again (below) | 1484 + 624 s |
| ff | CI set, run ff1, 2026-12-21 18:01 | 128 | 128 | 3 | 12 (4, 4, 4) | 0 | +16.1 ps | 1727 + 845 s |
| tt | near, `decode.sh near` by hand in run near_tt1, 2026-12-21 18:00 | 120 | 88 | 4 | 5 (5, 0, 0) | 0 | +23.8 ps | 1339 + 326 s |

At ss the word at +34.2 ps read exactly D (16 steps) and decoded to zero, and the bench looked
for the crossing only between the last word below zero and the first above it, here -50.5 and
+149.0 ps, 199.5 ps apart, so lock_offset got no figure. A word that decodes to zero now marks the
crossing itself, with its neighbours as the bracket (`decode.sh table` on the run's
`conversions.txt` with its own calibration gives +34.2 ps). Decoded again in the same way, the
words of the other runs give their figures unchanged. At tt the CI words put the zero at +15.9 ps
and the near words at +23.8 ps, because each interpolates across one step of about 17 ps between
different words.

At tt the D word reads 15 steps while a reference on the divider edge at the pins reads 17, so
the decoded zero lies 16 to 24 ps late. In lock the loop therefore holds the reference that much
after the divider edge at the pins, within the 40 ps of lock_offset. The near words also show the vernier's local
steps: 5 counts over the 59 ps above the zero and 2 over the 61 ps below it, about 17 ps a step
on average.

The samplers read octant 4 in D mode at tt, while in normal mode a reference on the divider
edge reads octant 3 and one 59 ps late reads octant 4, so the lock point sits within about 60 ps
of a sampler instant. In lock this is harmless, because no sampler takes part in a word inside
the vernier, but the zero octant can come out one off between the calibration and the sweep, and
then the coarse error beyond the vernier reads up to a spacing off. The error stays monotonic,
because an end word takes the larger of its bound and its coarse error.

The calibration costs more than the decks. The TDC bench converts its 48 words one divider
period (25 ns) apart, 1340 to 1730 s of CPU a corner, against about 60 s a word for the decks, so
a corner of the CI bench took 35 to 43 minutes of CPU, of which the deck took 10 to 14. The bench
now runs inside the loop bench on the loop's calibration, which the CI run took once a corner.

The dense set has not been run on this TDC.


## Earlier runs on the TDC with phase copies

Before the TDC stopped on the divider edge, its vernier stopped on one of eight delayed phase
copies chosen from the octant of the previous word, and K came from a single calibration-mode
word converted as the second word of each deck. The CI set then held fifteen words, from 100 ps
late to 125 ps early across the sampler instants, and three at 1.15 periods late. Every figure
below is from the schematic.

| TDC | Corner | Run | K | Counted words | decode_fails | Offset | CPU |
|---|---|---|---|---|---|---|---|
| copies clocked by the divider's half-phases | tt | CI of 7dccadc, 2026-12-21 11:22 | 10 | 11 | 0 | +24.6 ps | |
| copies clocked by the divider's half-phases | ss | CI of 7dccadc, 2026-12-21 11:22 | 8 | 11 | 0 | +28.3 ps | |
| copies clocked by the divider's half-phases | ff | CI of 7dccadc, 2026-12-21 11:22 | 14 | 11 | 0 | +12.3 ps | |
| slower start chain | tt | CI, 2026-12-21 04:36 | 10 | 6 | 0 | none, the crossing lies above +25.7 ps | 647 s |
| slower start chain | ss | CI, 2026-12-21 04:36 | 8 | 6 | 0 | none, the crossing lies above +55.0 ps | 585 s |
| slower start chain | ff | CI, 2026-12-21 04:47 | 14 | 6 | 1 (a fall after the octant boundary near -37 ps) | +11.6 ps | 824 s |
| copies with an interpolator replica | tt | CI, 2026-12-21 04:07 | 12 | 6 | 0 | +39.9 ps | 633 s |
| copies with an interpolator replica | ss | CI, 2026-12-21 04:07 | 8 | 6 | 0 | none, the crossing lies above +76.6 ps | 548 s |
| copies with an interpolator replica | ff | CI, 2026-12-21 04:20 | 15 | 6 | 1 (a fall after the octant boundary near -37 ps) | +30.3 ps | 857 s |
| copies with an interpolator replica | tt | dense, 2026-12-20 22:08 | 13 from fine counts | 100 | 0 | +10.8 ps | 8086 s |

On those TDCs the decoded zero moved by 15 to 40 ps for each step of K, and a K below the fine
count's drop at an octant boundary made the error fall back there. A single calibration word
read one to two steps below the spacing over the vernier's step and differed between phase
pairs. This is why D and K are now averaged over sixteen words each and K is taken as the
difference of two words on one route, and why in lock the fine count alone sets the error.
