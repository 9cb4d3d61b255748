# TDC sweeps

The TDC samples the eight phases on the rising reference edge and registers the octant on the
falling edge. That register picks the stop phase of the next conversion, so the edge selector
is static while the delayed phase copies arrive. The vernier then measures from the reference
to the first rising edge of the phase after the previous octant. A word is decoded with the
stop phase taken from the coarse bits of the word before it, as the controller does.

Three sweeps share one bench, `tdcsweep`, and differ only in their set of reference delays:

| Set | Reference delays | Conversions a corner | Where |
|---|---|---|---|
| CI | -12, 0 and +12 ps from each of the eight sampler instants, at 720 MHz | 24, and 8 settling | `signoff run` (row tdc_sweep) |
| instants | 2 ps steps within 30 ps of each sampler instant, at 560 and 720 MHz | 496, and 16 settling | `make tdc-instants CORNER=...` |
| full | 2 ps steps over two spacings around p0, at 560 and 720 MHz | about 400 | `make tdc-sweep CORNER=...` |

Each sampler instant is one run of conversions, and every second run is swept downwards, so a
stale selection is met from both sides. The runs are dealt to `TDC_JOBS` decks (4 by default),
and each run is led in by a settling conversion at its first delay. That conversion sets the
octant the run starts from and is not counted. Without it the first word of a run followed the
last octant of the run before it in the same deck, four spacings away, and fell off the end of
the vernier.

A word fails when it is dropped (no `done`, or a fine code of 0 or 40), when its fine bits are
not a clean thermometer code, when it decodes more than two vernier steps from the reference
delay once the mean offset is removed, or when it decodes more than a step below the word before
it in delay order.

## Stop selectors

Each selector is eight equal inputs onto one node, each a buffer and a transmission gate, and
the start path runs through a selector of its own with input 0 selected. The first version
merged the eight gated copies in a NAND4 tree. There the output had to charge every inner node
of the stack between the selected input and the output, so the stop came 16 to 27 ps later for
each place down the stack, and the two NAND4s differed by 5 to 11 ps. Over the eight phases the
fine code of one reference delay spread from 11 to 16 at tt, and three CI words decoded more
than two steps off. With the transmission gates every phase gives 15 or 16 at tt. The mean code
rose by about two steps (the stop of phase 1, which the old start replica matched, gave 14), so
the TDC's offset against the divider moved by about 30 ps at tt.

## Simulation cost

The deck lets ngspice choose its steps from the truncation error with `trtol` at 0.5, and runs
KLU with device bypass. The windows then take small steps and the idle time large ones, and
every word of the vernier bench equals that of a fixed 5 ps step. Looser settings move words:
at `trtol` 1 one word at ff moved by a code (step 12.99 ps against 13.16 ps), and at `trtol` 2
words at tt moved. The times below are the CPU time of the vernier bench's deck (eight
conversions, one of them settling), schematic, 2026-12-21, before the selector change.

| Corner | 5 ps steps | trtol 0.5, KLU, bypass | Words |
|---|---|---|---|
| tt | 688 s | 200 s (at `trtol` 1) | equal at `trtol` 1, KLU and bypass |
| ss | 740 s | 280 s | equal, step 21.37 ps, cover 3.83 |
| ff | 607 s | 315 s | equal, step 13.16 ps, cover 2.36 |

A CI conversion costs about 33 s of CPU at tt, so the CI set with its settling conversions takes
about 18 minutes a corner, and the instants set about 4.7 hours.

## Runs

The runs below are on the schematic with the transmission-gate selectors and the 0.175 um start
chain, 2026-12-21, with `TDC_JOBS=2`. CPU is the bench's total.

| Corner | Set | Conversions | Figures | CPU |
|---|---|---|---|---|
| tt | CI within 4 ps | 24 and 8 settling | 0 fails, fine codes 15 to 16, largest error 2.7 ps | 1061 s |
| ss | CI within 4 ps | 24 and 8 settling | every code 15 and right, but meas could not fit a step | 1130 s |
| ss | CI within 12 ps | 24 and 8 settling | 0 fails, fine codes 15 to 16, largest error 8.0 ps | 1060 s |
| ff | CI within 4 ps | 24 and 8 settling | 0 fails, fine codes 18 to 19, largest error 2.7 ps | 1157 s |

The CI set first took 4 ps steps within 4 ps. At ss a step is 21 ps, so every word of a run had
the same code and meas found no slope to fit. The set now spans 24 ps with the same number of
conversions. Within 4 ps the step that meas fits at tt and ff is 8 ps, from codes one apart, so
its two-step limit on the decoded error is tighter there than the vernier's step would give.

The vernier bench gave step 17.41 ps and cover 3.12 at tt before the selector change, and
21.37 ps and 3.83 at ss and 12.99 ps and 2.33 at ff after it, with no failed word. With the NAND4 selectors the CI set at tt had 3 wrong words
(fine codes 11 to 16, largest error 39.4 ps, 997 s of CPU).

The CI delays are taken at the sources. The reference reaches the pins 49 ps later than the
phases at tt, 53 ps at ss and 37 ps at ff, as its kit buffer is driven with 300 ps edges against the
phases' 60 ps, so the CI points sit that far after the pins' crossing of each phase, and no
coarse decision flipped within a run. The instants set, 30 ps either side, misses
the crossing too. Both sets should be centred on the pins' crossing, for example by shifting
the plan by the skew that a first conversion measures (the `dly` column against the plan's
delay). The instants and full sets have not been run on
the current design.
