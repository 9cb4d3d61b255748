# TDC sweeps

The TDC takes the divider's eight half-phases. Each delayed copy is a copy of the divider's
retiming flop and output stage clocked by one half-phase, then the front end and the delay line
that the start also passes. The samplers take the copies' front ends on the rising reference
edge, and the octant is registered on the falling edge. That register picks the stop copy of the
next conversion, so the edge selector is static while the copies arrive. The vernier then
measures from the reference to the first rising edge of the copy after the previous octant. A
word is decoded with the stop taken from the coarse bits of the word before it, as the
controller does.

Three sweeps share one bench, `tdcsweep`, and differ only in their set of reference delays:

| Set | Reference delays | Conversions a corner | Where |
|---|---|---|---|
| CI | -12, 0 and +12 ps from each of the eight sampler instants, at 720 MHz | 24, 8 settling, and about 10 to find the instants | `signoff run` (row tdc_sweep) |
| instants | 2 ps steps within 30 ps of each sampler instant, at 560 and 720 MHz | 496, and 16 settling | `make tdc-instants CORNER=...` |
| full | 2 ps steps over two spacings around h0, at 560 and 720 MHz | about 400 | `make tdc-sweep CORNER=...` |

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

## Finding the instants

A sampler decides well after rclk crosses mid-swing, because rclk rises in about 190 ps (10 to
90% at tt), which keeps the StrongARM's precharge devices on, and a StrongARM whose inputs swap
while it evaluates resolves late. Centring the set on the taps' crossing at rclk therefore
flipped no coarse bit at tt. The bench first runs one probe conversion that times the taps and
rclk against the pins, then bisects the reference delay at which coarse bit 0 flips, within a
quarter period either side, until it is known within one CI step (9 or 10 single conversions).
The plan is shifted by that delay, and the bench prints it with the probe's figures.

## Runs

The runs below are on the schematic at 720 MHz, 2026-12-21. CPU is the bench's total.

| Corner | TDC | Figures | CPU |
|---|---|---|---|
| tt | copies on the half-phases, start taken at the clear's end | 0 fails, fine codes 1 to 10, instant 12.9 ps after the h0 pin edge, 8 of 8 instants flipped | 1435 s |
| ss | the same | 0 fails, fine codes 2 to 11, instant 14.1 ps after h0, 8 of 8 flipped | 1559 s |
| ff | the same | 8 missed words: with the start held to the clear's end, a stop within 10 ps of it gave code 0 | 2197 s |
| ff | clear ending 69 ps before the start | 0 fails, fine codes 4 to 18, instant 27.9 ps after h0, 8 of 8 flipped, largest error 1.7 ps | not recorded (about 18 minutes on three cores) |

CI_RUNS

The instants and full sets have not been run on the current design.
