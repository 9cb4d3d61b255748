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
   word and moves the later words back, which puts them within 1.5 ps of their offsets.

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
| CI | 10 in one deck | leads at +100 and +75 ps, then +50 to -50 ps in 25 ps steps across the octant boundary nearest the lock point; a second run at +1800 ps (1.15 periods late, within the window of a single word), where the error must saturate with its sign | `signoff run` (rows decode_sweep, lock_offset) |
| dense | 113 in three decks | 25 ps steps to 0.6 period either side, 120 ps steps from 0.3 to 1.5 periods either side | `make decode-sweep CORNER=...` |

CI leaves out what only the dense set covers: the octant boundaries further than a spacing from
the lock point, the slip that the decoder must count when the reference leaves the window of a
single word (below -0.75 period and above +1.25 periods), and saturation on the early side.

## Runs

RUNS_TABLE
