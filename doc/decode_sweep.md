# Divider-edge sweeps

The divider-edge bench (`benches/decode.sh` around `benches/decode.sp`) runs the TDC and the real
divider on shared phase nets at 640 MHz, N = 16, and places the reference word by word against
the divider edge. Each word goes through the controller's own decoder (`codelock_tdc_norm`). The
bench prints decode_fails (dropped words within one period, falls, jumps of a spacing beyond the
reference's own move, wrong signs beyond an eighth of a period, unsaturated words beyond one and
an eighth periods) and the static offset of the reference against the divider edge where the
decoded error crosses zero (row lock_offset, 40 ps). Both rows run in CI at every corner.

## How a deck runs

A deck is one ngspice run of up to 40 words, one reference pulse on each divider edge, so a word
costs one divider period (25 ns) of the whole TDC and divider. The reference is a PWL source
whose pulses sit at the offsets that `run.spice` gives, and the deck moves the whole train in
time with `alter @vref[td]` while the transient is paused:

1. The divider starts in a legal state of its Johnson counter (an `.ic` on n1 to n9), so its
   first rise comes at about 9 ns and every later one a period after it. The clearing of illegal
   start states is the divider bench's subject, not this one's.
2. The first word goes out at that rise as it comes at tt. The deck pauses at 12 ns, finds the
   rise, and if the guess missed it by more than a quarter period it sends the words again from
   a later edge.
3. The reference buffer drives the TDC, while the copy that measures its delay drives 5 fF, so
   the first word lands about 22 ps late at tt. The deck measures by how much after the first
   word, net of the guess that sent it, and moves the later words back.
4. The second word is converted in calibration mode (the vernier from one phase to the next),
   and its fine count is the K with which every word is decoded, as the controller will measure
   it. A calibration word needs an octant registered by a normal word before it: as the first
   word of a deck it gave codes of 0 and 1.

The first two words of every run lead the decoder in and are not counted. A word that lands
after a hop further than the vernier reaches is dropped, and the word after it is not decoded,
so a hop in the dense set or in a run of one's own lands on three words, of which the last
counts (`h` in `DECODE_DECKS`).

The step limit was the cost that could go. ngspice limits the step to the tran step unless a
maximum is given, so `tran 20p` held every part of the deck at 20 ps, idle time too. The deck
now gives a 1 ns limit and lets the truncation-error control set the steps.

| Change, schematic, tt, same three words | CPU for 118 ns | Words | Offsets against the present settings |
|---|---|---|---|
| present settings (`tran 20p`, CI run of 2026-12-21 00:53) | 3.2 s/ns | | |
| step limit 1 ns | 2.7 s/ns | equal | within 0.5 ps |
| step limit 1 ns, trtol 15 | 2.2 s/ns | equal | up to 2.2 ps off, not used |
| sine phase sources, step limit 1 ns | 2.1 s/ns | three fine steps off | not used |

The phase sources' edges set the rest: sixteen source corners a period cut the step each time,
and slower edges move the TDC's words against the divider's, so the sources keep their 60 ps
edges. The warm-up run that found the divider edge (80 ns, about 240 s of CPU at tt) and the
36 ns that the divider took to clear its start state are gone.

## Sets

| Set | Words | Reference offsets | Where |
|---|---|---|---|
| CI | 15 in one deck | leads at +150 and +125 ps (the calibration word), then +100 to -125 ps in 25 ps steps, across the sampler instants about half a spacing either side of the lock point; a second run at +1800 ps (1.15 periods late, within the window of a single word), where the error must saturate with its sign | `signoff run` (rows decode_sweep, lock_offset) |
| dense | 147 in five decks | 25 ps steps to 0.6 period either side, then 120 ps steps early and 40 ps steps late to 1.5 periods, since a reference that moves later by more than about half a spacing in one cycle passes the stop that the word before chose | `make decode-sweep CORNER=...` |

CI leaves out what only the dense set covers: the octant boundaries further than a spacing from
the lock point, the slip that the decoder must count when the reference leaves the window of a
single word (below -0.75 period and above +1.25 periods), and saturation on the early side.

## Runs

With the TDC's copies clocked by the divider's own half-phases, copy 0 rises with div and the
decoder's zero is the copy edge. K from a calibration word is the fine count between two
neighbouring copies, so it carries the vernier's own offset as every word does, and the crossing
no longer moves with K. The CI run of commit 7dccadc (2026-12-21 11:22, schematic) gave:

| Corner | K | Counted words | decode_fails | Offset |
|---|---|---|---|---|
| tt | 10 | 11 | 0 | +24.6 ps |
| ss | 8 | 11 | 0 | +28.3 ps |
| ff | 14 | 11 | 0 | +12.3 ps |

The tables below are from the TDC before that change, whose copies carried a replica of the
interpolator and whose lock point sat K/2 steps after the copy edge.


Every figure is from the schematic. CI runs are `signoff sim signoff/codelock.toml decode
--corner C` on the CI set, and each row gives its words counted (leads and hop landings left
out), the K of its calibration word and the CPU time of its one ngspice run. The TDC changed
between the two groups: its start chain went to L = 0.175 µm, which lengthens the vernier's
step (21.7 ps at ss by the TDC bench).

| TDC | Corner | Set, run | K | Counted words | decode_fails | Offset | CPU |
|---|---|---|---|---|---|---|---|
| slower start chain | tt | CI, 2026-12-21 04:36 | 10 | 6 | 0 | none: the crossing lies above +25.7 ps | 647 s |
| slower start chain | ss | CI, 2026-12-21 04:36 | 8 | 6 | 0 | none: the crossing lies above +55.0 ps | 585 s |
| slower start chain | ff | CI, 2026-12-21 04:47 | 14 | 6 | 1 (a fall after the octant boundary near -37 ps) | +11.6 ps | 824 s |
| before | tt | CI, 2026-12-21 04:07 | 12 | 6 | 0 | +39.9 ps | 633 s |
| before | ss | CI, 2026-12-21 04:07 | 8 | 6 | 0 | none: the crossing lies above +76.6 ps | 548 s |
| before | ss | near words only, +200 to 0 ps in 25 ps steps, 2026-12-21 04:20 | 9 | 9 | 1 (a fall after the octant boundary near +160 ps) | +136.4 ps | 624 s |
| before | ff | CI, 2026-12-21 04:20 | 15 | 6 | 1 (a fall after the octant boundary near -37 ps) | +30.3 ps | 857 s |
| older | tt | dense, old deck, 2026-12-20 22:08 | 13 from fine counts | 100 | 0 | +10.8 ps | 8086 s |

Most runs shared the machine with other benches. The tt dense run is from the deck before this
one, with the interpolator replica that has since been changed, and its figures are the same
words analysed again with a corrected K.

The same words decoded with other values of K (`decode.sh table`) show what goes wrong. A K
below the fine count's drop at an octant boundary makes the error fall back there, a K below
the right one puts the crossing out past the near words, and every step of K moves the
crossing by 15 to 40 ps:

| TDC | Corner, run | K = 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slower start chain | tt, CI | above +49.3 | above +25.7 | +17.0 | +1.9 | -30.9 | -35.5 | | | | | |
| slower start chain | ss, CI | above +55.0 | above +27.4 | +16.4 | -9.6 | | | | | | | |
| slower start chain | ff, CI | | | | | | +11.6, 1 fall | -8.6, 1 fall | -16.6 | no crossing | no crossing | |
| before | tt, CI | | | | +39.9 | +12.0 | -8.5 | | | | | |
| before | ss, near words | +136.4, 1 fall | +99.2, 1 fall | +60.6 | +37.2 | +11.7 | | | | | | |
| before | ff, CI | | | | | | | +30.3, 1 fall | +16.3, 1 fall | +4.4, 1 fall | -8.6 | -36.9 |

Within an octant the fine count moved about 14 ps a step at tt, 16 ps at ss and 8 to 10 ps at
ff with the TDC before, against the TDC bench's 15.4, 19.2 and 10.8 ps, and about 18 ps at tt
and 20 ps at ss with the slower start chain. Until K is settled (below), neither row can be
taken as met.

## K on the old TDC

On the TDC before the change above, the decoded error, and with it the lock offset, moved by about
28 ps for each step of K at tt, because the lock point sat in the second octant of the decode,
where the stop phase contributes 2K. Calibration mode gives fewer steps than the spacing over the vernier's step, which is how
the loop bench takes K:

| Corner, TDC before the slower start chain unless named | Calibration code | Spacing over the TDC bench's step | Offset with the code | Offset with the rounded ratio |
|---|---|---|---|---|
| tt | 12 | 195.3 / 15.4 = 12.7 | +39.9 ps | +12.0 ps (K = 13) |
| ss | 8 and 9 in two runs, from different phase pairs | 195.3 / 19.2 = 10.2 | +136.4 ps, 1 fall | +99.2 ps, 1 fall (K = 10) |
| ff | 15 | 195.3 / 10.8 = 18.1 | +30.3 ps, 1 fall | -8.6 ps (K = 18) |
| ss, slower start chain | 8 | 195.3 / 21.7 = 9.0 | above +55.0 ps | above +55.0 ps (K = 9) |

The calibration code depends on the phase pair, and one word converts one pair where the
controller will average all eight. The code and the ratio must agree, and agree with the fine
count's drop at an octant boundary, before the lock offset means what the loop will do. Ten
words cannot give K from their fine counts: six near-lock words of the old tt run gave steps
from 13 to 17 ps depending on the estimate.
