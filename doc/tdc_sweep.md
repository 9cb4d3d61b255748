# TDC sweeps

The vernier starts on the reference and stops on the divider's own edge, delayed by D (four
stages of the stop chain, about 17 steps at tt). With the reference on the divider edge the
count sits near the middle of the 40-stage chain, and it falls by one for each step that the
reference comes later. A reference later than D reads 0, and one more than about 23 steps early
reads 40. A reference far ahead of `div` still gets a stop, from the start delayed by about
1.1 ns at tt, so every word comes with `done`. The eight phase samplers are clocked by a pulse
of about 2 ns (2.06 ns at tt) from the selected start's rising edge and matter only for words at either
end. A clock that stayed high with the reference loaded the ring phases for half of every
reference cycle and slowed the ring by about 0.5 MHz at tt (doc/design_failures.md).

The sweep bench (`tdcsweep`) moves the reference against `div` in the normal mode at 640 MHz.
The phases stay 300 ps ahead of `div` at the sources, as the divider places them, so the
reference moves past them too.

| Set | Reference after div at the sources | Words a corner | Where |
|---|---|---|---|
| near, first pass | -760 to +640 ps in 60 ps steps, with +640 | 25 | `signoff run` (row tdc_sweep) |
| near, second pass | 20 ps steps from 80 ps before the last first-pass word that read 40 to 80 ps past the first that read 0, less the first pass's words | 26 to 36 | `signoff run` (row tdc_sweep) |
| far | -11.25 to +11.25 ns in 2.5 ns steps, beside the first pass | 10 | `signoff run` (row tdc_sweep) |
| full | near in 2 ps steps at once, with the far set | 711 | `make tdc-sweep CORNER=...` |

The near span passes both ends of the vernier by more than a spacing at the corners run so far
(the early end lies 395 ps ahead of `div` at tt and the late end 304 ps after it). Until commit
555ae8a the CI took the whole span in 20 ps steps, 71 words; beyond the ends a word only reads 40
or 0 with its coarse bits, and the 60 ps steps keep those, while the 20 ps steps cover the
vernier and both its ends, where the words change. Each
far word takes one reference period, with `div` a square wave, so a late reference meets `div`
already high and an early one meets no `div` edge before the late start.

A word fails when it has no `done`, when its fine bits are not a clean thermometer code, when its
count lies more than two from the line fitted to the words inside the vernier (clamped to 0 and
40, so an early word must read 40 and a late one 0), when it reads higher than the word before it
in reference delay, or when a coarse bit differs from its phase pair. A coarse bit is checked
only where the pair keeps its order at the TDC pins from 40 ps before to 80 ps after the sampler
clock crosses half supply, because a sampler decides some tens of ps after its clock. The bench
prints each count, the fitted step and lock code (the count with the reference on `div` at the
pins), and the reach on either side.

## Calibration words

`benches/tdc.sh cal` takes the words that the controller averages in lock, sixteen in each of the
D, K1 and K2 modes at 640 MHz and N = 16, with the reference on `div` at the TDC pins. It writes
them as a word table (runs `d`, `k1` and `k2`) for the decoder's table tool. It converts all
sixteen D words but four in each K mode (`TDC_CAL_K_WORDS`), and the table gives each K word four
times in turn. In the 25 sixteen-word calibrations kept from the runs of 2026-12-21 and
2026-12-22 every K1 and K2 word of a calibration read one count, while the D words' coarse bits
split ten to six between two octants at ss, so the D words, whose majority sets the zero octant,
are all converted. The loop bench's calibrations at tt, ss and ff with four K words gave the
same D, K and zero octant as the CI run of 555ae8a (136, 88, 3; 144, 72, 6; 144, 120, 3; loop
bench with `LOOP_TR=0`, 2026-12-22 04:00 to 04:20) for about 1,000 s of CPU a corner against
1,600. The loop bench now converts four D words and one word a K mode in three decks, each
deck opening with an uncounted D conversion: in the CI run of ccd47ef every D word and every
word of each K mode read alike at every corner, and the shorter calibration gave the same D, K
and zero octant (136, 88, 3; 144, 72, 5; 144, 120, 3; calibration decks alone on that run's
corner files, 2026-12-23). `div` comes from a
kit buffer placed where the divider puts it after p0, which the divider bench's deck measures in
the same run (303 ps at tt). The divider itself in the TDC deck was too slow for this: it had not
finished 91 ns of transient after 356 s of CPU at tt. The D and K words do not depend on the
shape of `div`'s edge, because in the D mode it passes one input buffer into both paths and in
the K modes no path at all.

## Choices in the circuit

The calibration selectors are transmission gates onto one node, one per input. A NAND2 and NAND3
tree put about 20 ps between its top and middle inputs, which moved the D word by a further code
against the normal word. The delay lines after the selectors rise and fall within about
10 ps of each other. With the lines' 0.84 um pfet the fall was 50 ps slower a line, and in the K
modes the previous pulse of p3 or p4 was still high at its latch when the clear ended, so the K1
and K2 words read 0.

Each input buffer is four inverters whose first two are balanced and lightly loaded, because the
buffer's delay follows its input edge and `div`'s edge at the pin is slower than the reference's.
The residue shows in the bench: with `div` from a kit buffer (about 200 ps from 20 to 80 %
against 50 ps for the reference), the D word reads two counts below the normal word with the
two edges aligned at the pins (15 against 17 at tt). The lock-offset row of the divider-edge bench
measures what this leaves with the divider's own edge.

## Runs

The runs below are on the schematic, 2026-12-21. CPU is the bench's total.

| Bench | Corner | Run | Figures | CPU |
|---|---|---|---|---|
| tdcsweep (ci) | tt | `signoff sim`, commit a321713 with the phases held against the reference (coarse bits static) | 89 words, 0 fails, step 17.49 ps, lock code 17.39, reach 304 ps late and 395 ps early, `done` by 5.26 ns, start 107 ps after the clear | about 46 min (27 min on two processes) |
| tdcsweep (ci) | ss | `signoff sim` on the netlists of commit e596ec6 with the deck's trtol at 1 in place of 0.5, 2026-12-21 22:30 | 81 words, 0 fails, 273 coarse bits checked and 51 excused, step 21.75 ps (21.69 at trtol 0.5 in the CI run of e596ec6), lock code 20.25 (20.23), reach 441 ps late and 430 ps early; one word, at +343 ps, read one count more than at trtol 0.5 | 1213 s wall on four runs |
| tdcsweep (ci) | ss | `signoff sim` on the tree of commit 239fcb6 (sampler clock a pulse of about 2 ns, trtol 1), 2026-12-21 23:00 | 81 words, 0 fails, 274 coarse bits checked and 50 excused, step 21.75 ps, lock code 20.25, reach 441 ps late and 430 ps early, `done` by 7.0 ns, start 189 ps after the clear | 1814 s |
| tdcsweep (ci) | ff | `signoff sim`, commit 5a7b39e | 81 words, 0 fails, 266 coarse bits checked and 58 excused, step 12.80 ps, lock code 17.95, reach 230 ps late and 282 ps early, `done` by 4.05 ns, start 77 ps after the clear | 2306 s |
| tdcsweep (ci, two passes) | tt, ss, ff | `signoff sim` on the tree of commit fb5672b with the two passes, 2026-12-22 04:10 to 04:30 | tt: 67 words, second pass from -540 to +400 ps, 0 fails, step 17.443 ps, lock code 18.652; ss: 71 words, -540 to +520 ps, 0 fails, step 21.750 ps, lock code 20.254; ff: 61 words, -420 to +340 ps, 0 fails, step 12.756 ps, lock code 19.501; each step and lock code as in the 81-word set of the CI run of 555ae8a | 1648, 1655 and 1706 s under load |
| tdcsweep (ci, two passes), trtol 2 | tt | the same with the deck's trtol at 2, 2026-12-22 04:30 (not adopted) | 67 words, 0 fails, step 17.373 ps (-0.4%), lock code 18.852 (+0.2 counts); 22% fewer time points | 1373 s under load |
| vernier | tt | `signoff sim`, commit a321713 | step 17.33 ps, cover 3.11, 0 fails, codes 7 to 40 | |
| vernier, four decks | tt | `signoff sim` on the tree of commit fb5672b with the seven conversions in four decks, 2026-12-22 04:00; and with the arbiter-swap fault's patch | step 17.327 ps, cover 3.1051, 0 fails, codes 7 to 40, as in one deck; with the patch 6 bubbles, vernier_fails 6 | 322 and 329 s |
| vernier | tt | `signoff sim` on the tree of commit 239fcb6 (sampler clock a pulse of about 2 ns, trtol 1), 2026-12-21 22:50 | step 17.33 ps, cover 3.11, 0 fails, codes 7 to 40, `done` by 4.99 ns | 200 s |
| vernier | ff | `signoff sim`, commit 5a7b39e | step 12.50 ps, cover 2.24, 0 fails, codes 10 to 40 | |
| vernier | ss | `signoff sim`, commit d7bf64a | step 21.21 ps, cover 3.80, 0 fails, codes 6 to 34, `done` by 6.40 ns | |
| cal | tt | hand run of `benches/tdc.sh cal`, commit a321713 | D 15, K1 10, K2 21 (K 11), div 303 ps after p0, reference within 0.3 ps of div at the pins | |

At ff the lock code of 17.95 left only 230 ps on the late side, against the 243 ps (1.09
spacings at 560 MHz) that the loop needs there. The D stages then got 2 fF more on each output.
Hand runs of two words at ff with the reference on `div` at the pins (within 1.5 ps) read 21
(normal) and 19 (D) with 3 fF more, and 20 and 18 with 2 fF more, which leaves about 256 ps on
either side at the sweep's step. Neither the sweep nor the calibration has been rerun with it,
and the sweep has not been run at ss.

The full set has not been run at any corner: at about 27 s of CPU a word it takes some five hours a corner.
