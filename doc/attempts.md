# Recorded attempts

Rows of the specification that missed their limit, with each attempt at them. A row that three
attempts and an analysis show out of reach stays in `signoff/pending` and is printed as unmet with
its best figure.

## dac_settle (at most 25 ns, DAC and buffer after a full-scale code step)

| # | Change | tt | ss | ff | Run |
|---|---|---|---|---|---|
| 1 | First cut: res_high_po string at 41 to 58 µA, folded-cascode buffer with indirect compensation | 25.7 ns | 29.1 ns | 20.1 ns | DAC bench (`benches/dac.sh`), schematic |
| 2 | String shunted harder (101 Ω a group, 156 to 229 µA), which settles the string alone in 8.8 ns at ss | 23.3 ns | 29.2 ns | not run | DAC bench, schematic |
| 3 | Top tap moved from 1.5% to 4.8% of vdd below vdd, so the output PMOS keeps about 80 mV, and the DAC's tap and group switches doubled in width so the tap recovers faster from the input pair's kick | 19.0 ns | 21.7 ns | 15.8 ns | DAC bench, schematic |

The third attempt meets the row at every corner. It gives up fine-tuning span: the well now spans
0.08 to 0.32 V of forward bias at ss instead of 0.03 to 0.31 V, which the band overlap row
absorbs.

## lock_tt (at most 100 ps, worst error over the last ten reference cycles at tt)

| # | Change | Figure at tt | Run |
|---|---|---|---|
| 1 | First settling run: ring and divider behavioural, started from ngspice's operating point, KP and KI at 1.5 and 2 times the filter's defaults, 18.5 reference cycles | 132 ps (mean -57 ps) | loop bench, settling run, CI run of 2026-12-20 09:39 |
| 2 | Power-up from rest with the ring started at 250 ns, the well buffer biased from `en`, the output path left out of the settling run | 474 ps, not settled: 120% overshoot and a tail near -110 ps | loop bench, settling run at tt alone (`benches/loop.sh`), 2026-12-20 13:20 |
| 3 | The reference locked one spacing after p0 (onto the divider edge at tt), KP at the filter's default and KI at about half of it, 28.5 reference cycles | 19.3 ps (mean 10.9 ps), settled within six cycles | loop bench, settling run at tt alone (`benches/loop.sh`), 2026-12-20 14:11 |
| 4 | Lock point back at mid-octant (design review L2), one transistor run from 0.2 period off, ten cycles settling and ten held | 81.3 ps (mean -74.5 ps) | loop bench at tt, 2026-12-21 04:22, TDC with NAND4 stop selectors |
| 5 | The same with the TDC's matched stop selectors | 103.0 ps, settling to a steady 84 to 94 ps | CI run of commit 7398656, 2026-12-21 05:39 |
| 6 | TDC copies clocked by the divider's own half-phases through a copy of its retiming flop, start and copies on one front end and line, decoder's lock point on the copy edge | 115.5 ps, holding -104 to -116 ps | loop bench at tt, 2026-12-21 09:20 (the start was taken from the clear's end) |
| 7 | The clear ends before the start reaches its latch, a line of four inverters, 6 fF start trim, idle clock-buffer stubs | 68.0 ps, holding -61 to -68 ps with the code near its preset | CI run of commit 7dccadc, 2026-12-21 11:22 |
| 8 | Vernier stopped on the divider edge, D and K from calibration words, the run started with the filter five codes above the operating code and the reference aimed at the operating code | 20.5 ps, holding -12 to -19 ps with every word inside the vernier | CI run of commit e596ec6, 2026-12-21 19:06 |

The third attempt met the row on the sampler-instant lock point, which design review L2 ruled
out. The seventh meets it with the lock point half a spacing from the sampler instants, but the
held offset of about 65 ps does not agree with the divider-edge bench's 25 ps, and the loop did
not correct the step that follows (loop_sign).

## lock_all (at most 100 ps at tt, ss and ff, settling run)

| # | Change | tt | ss | ff | Run |
|---|---|---|---|---|---|
| 1 | Reference locked one spacing after p0, on a sampler instant, to cancel the offset at tt | 19.3 ps | 113 ps alone; ran off to -3.3 ns under signoff's settings | 21.5 ps | loop bench alone at each corner (commit e5f24d3) and the CI run of commit 52527c8 |
| 2 | Lock point at mid-octant, divider retimed on an interpolated half-phase with a replica in the TDC's phase copies, stop selected from the registered octant, 40-stage StrongARM vernier, saturating decoder, one power-up a run, 20.5 cycles | not finished | not finished after 66 minutes of CPU | not finished after 66 minutes of CPU | CI run on a fresh clone, 2026-12-20 23:52, stopped before the settling runs ended |
| 3 | One transistor run in place of the two: every block as transistors, started 0.2 DCO period from the lock point, ten cycles of settling, ten held, then a quarter-spacing step late and back; xtrtol back to 7 and a 1 ns step limit, which cut a cycle from about 125 s to 63 s of CPU at tt; vernier start chain at L = 0.175 µm | 81.3 ps (mean of the last ten -74.5 ps) | 121.9 ps, holding 101 to 111 ps with the code at its preset | not finished after 59 minutes of CPU (about 190 s a cycle) | loop bench at each corner, 2026-12-21 04:18 to 04:22, TDC with the NAND4 stop selectors |
| 4 | The same with the TDC's matched stop selectors; whole form at tt and ss, short form at ff in CI | 103.0 ps | 126.9 ps | no figure (short form) | CI run of commit 7398656, 2026-12-21 05:39 |
| 5 | TDC copies on the divider's half-phases, lock point on the copy edge, clear ending before the start, 6 fF start trim; idle clock-buffer stubs, whole form at every corner | 68.0 ps | 80.7 ps | 68.4 ps | CI run of commit 7dccadc, 2026-12-21 11:22 |

The third attempt meets the row at tt and misses it at ss, and the fourth misses it at both. The ss run and a hand copy of its deck
started at 0.12 period (146.3 ps over its last ten cycles) both end near 100 ps off with the code
back at its preset, which points at a lock offset of about 50 ps at ss on top of the integral's
slow tail (KP over KI is about 37 cycles). Neither is mended: the lock offset needs K settled
first (see decode_sweep), and the filter's zero and crossover belong to the controller's
calibration. CI then ran the whole form at tt and ss and the short form at ff, where a cycle cost
about 190 s of CPU.

The fifth attempt meets the row at every corner. The loop holds the reference 65 to 80 ps ahead
of the divider edge, and at tt and ff it did not correct the step after the held cycles (see
loop_sign below).

## loop_sign (both corrections of the step with the right sign, within a factor of two of KP)

| # | Change | tt | ss | ff | Run |
|---|---|---|---|---|---|
| 1 | Whole form at every corner with the TDC of lock_all attempt 5 | 0 (late step 0 codes against -3.25, early 0 against +3.33) | 1 (ratios 0.62 and 1.11) | 0 (0 against -3.72, -1 against +3.37) | CI run of commit 7dccadc, 2026-12-21 11:22 |

The row was met at every corner before (CI run of commit 7398656). A hand run of the tt deck
started at -38 ps corrected the same step (-4 codes, then +5). Copy 0's sampler flips between
-53 and -69 ps there, so the CI run's held point near -65 ps sits on a sampler instant, about
45 ps nearer the lock point than the TDC sweep bench puts it. That difference is not traced and
the row is open.

## tdc_sweep (no wrong word near each sampler instant at 720 MHz)

| # | Change | tt | ss | ff | Run |
|---|---|---|---|---|---|
| 1 | One-hot selector decoding the live sampler latches, 24-stage vernier | 4 | 77 | 5 | CI run 2026-12-20 09:39 (2 ps over two spacings) |
| 2 | Stop from the octant registered on the falling reference edge, 40-stage StrongARM vernier, CI sweep within 4 ps of each instant at 720 MHz | bench failed (decode of the table) | not read | 24 (4 missed, 20 wrong) | CI run 2026-12-20 23:52, stopped; its decks carry two runs each, so the second run's first word follows a stale octant |

| 3 | Each run of a deck led in by its own settling conversion; stop selectors as eight matched transmission-gate inputs in place of the NAND4 tree, whose stop came 16 to 27 ps later for each place down the stack; CI set at -12, 0 and +12 ps of each instant | 0 (within 4 ps) | 0 | 0 (within 4 ps) | tdcsweep bench at each corner, 2026-12-21 05:00 to 05:35 |

The third attempt meets the row at every corner it ran. With the NAND4 selectors and a settling
conversion per run, tt still gave 3 wrong words (largest error 39.4 ps).

## decode_sweep and lock_offset (divider-edge bench, every corner)

| # | Change | tt | ss | ff | Run |
|---|---|---|---|---|---|
| 1 | Dense sweep, 100 words, K from the fine counts | 0 fails, +10.8 ps | not run | not run | make decode-sweep, 2026-12-20 22:08 |
| 2 | One deck of ten words a corner on a paused, re-aimed reference train, K from a calibration-mode word, 1 ns step limit | 0 fails, +39.9 ps | 0 fails, crossing above +76.6 ps | 1 fall, +30.3 ps | divider-edge bench, 2026-12-21 04:07 to 04:20 |
| 3 | The same on the vernier with the slower start chain | 0 fails, crossing above +25.7 ps | 0 fails, crossing above +55.0 ps | 1 fall, +11.6 ps | divider-edge bench, 2026-12-21 04:36 to 04:47 |
| 4 | TDC copies clocked by the divider's own half-phases, decoder's lock point on the copy edge (start taken at the clear's end) | 1 fall, -7.8 ps (K = 9) | not run | not run | divider-edge bench, 2026-12-21 09:32 |
| 5 | The clear ends before the start, line of four inverters | 0 fails, +38.3 ps (K = 10) | not run | not run | divider-edge bench, 2026-12-21 10:45 |
| 6 | 6 fF start trim, near run from +100 to -125 ps across the sampler instants either side | 0 fails, +24.6 ps | 0 fails, +28.3 ps | 0 fails, +12.3 ps | CI run of commit 7dccadc, 2026-12-21 11:22 |
| 7 | Vernier stopped on the divider edge, D, K and the zero octant from sixteen calibration words each, twelve words from 1.15 periods late to 0.96 period early | 0 fails, -0.3 ps | 0 fails, +30.6 ps | 0 fails, +11.7 ps | CI run of commit e596ec6, 2026-12-21 19:06, at tt; the bench alone at ss and ff on the same commit, 2026-12-21 20:31 |
| 8 | Run inside the loop bench on its calibration, with the IP's 20 fF on `div` and `div4`, five near words 30 ps apart beside the twelve; TDC sampler clock a pulse of about 2 ns | 0 fails, +17.0 ps | 0 fails, +29.3 ps | 0 fails, +13.7 ps | loop bench at the three corners (`signoff sim`) on the tree of commit 239fcb6 without its queue ranks, 2026-12-21 23:00; the CI runs of 239fcb6 and 555ae8a gave the same figures |

With the lock point on the copy edge the crossing no longer moves with K, and the sixth attempt
meets both rows at every corner. Before it, the same words decoded with other values of K met both rows at every corner (K = 12 at tt and ss,
16 at ff, doc/decode_sweep.md), but no way of taking K yet gives those values: one calibration
word reads one to two steps low and differs between phase pairs. The rows stay pending until K
is measured as the controller will measure it.

## well_start at the corner crossing of ss devices, -40 °C and 1.71 V (at most 0.35 V)

The row is met at tt, ss and ff. The crossing run in doc/crossings.md gave 0.368 V. Each attempt
below is a trace deck of the supply-ramp bench's start case at that crossing (schematic,
2026-12-21).

| # | Change | Start figure | Note |
|---|---|---|---|
| 1 | Soft start, 0.5 pF and 1 pF on nbo | 0.314 V, 0.350 V | settles 204 and 250 ns after `en` |
| 2 | 0.5 pF and 1 pF bypass on vbnc | 0.297 V, 0.292 V | still rings, settles 182 and 204 ns after `en` |
| 3 | Output device at 40 µm and at 25 µm alone | 0.369 V, 0.362 V | no effect, the cause is in the first stage |
| 4 | Folding sources at 180 µm alone | 0.255 V | ff, 85 °C, 1.71 V then settles 40.8 mV from its tap |
| 5 | Folding sources at 180 µm, cascodes at 20 to 30 µm, output device at 25 to 40 µm | 0.277 to 0.303 V | gain at ff and 85 °C 36 dB |
| 6 | Folding 180 µm, cascodes 40 µm, output 25 µm | 0.297 V | ss settling grew from 163 to 179 ns |
| 7 | The same with five vbp diode units | 0.313 V | ss settling back to 163 ns |
| 8 | The same with a 60 µm clamp and 0.3 pF gate hold | 0.315 V | kept; ramp_well at the crossing 0.335 V |

The kept circuit meets the row at the crossing and at tt, ss and ff (0.299, 0.278 and 0.325 V in
the supply-ramp bench).

## loop_held_offset (at most 15 ps, held offset against the divider-edge bench's lock offset)

| # | Change | tt | ss | ff | Run |
|---|---|---|---|---|---|
| 1 | First runs of the row: TDC of commit a321713, loop and near words each with their own calibration | 21.6 ps (held +2.2, near +23.8) | 25.8 ps (held +4.3, near +30.1) | 1.8 ps (held +10.9, near +9.1) | loop bench at the three corners by hand, 2026-12-21 18:00, and the near words by hand afterwards |
| 2 | D lengthened for the reach at ff, phase-load bench with the TDC's inputs on the ring phases, near words 30 ps apart on the loop's own calibration | 19.5 ps (held -16.1, near +3.4) | 21.4 ps (held +2.7, near +24.1) | 8.2 ps (held +4.0, near +12.2) | CI run of commit e596ec6, 2026-12-21 19:06 |
| 3 | Sampler clock a pulse of about 2 ns, so the ring no longer slows while the reference is high and the run starts with its aimed frequency error; KI doubled (zero near 0.34 MHz); the divider-edge bench inside the loop bench on its calibration, with the IP's 20 fF on `div` | 7.6 ps (held +9.4, bench +17.0) | 6.2 ps (held +23.1, bench +29.3) | 2.9 ps (held +16.6, bench +13.7) | loop bench at the three corners (`signoff sim`) on the tree of commit 239fcb6 without its queue ranks, 2026-12-21 23:00; the CI runs of 239fcb6 and 555ae8a gave the same figures |

After attempt 2 a tt run with the TDC's fine bits saved showed the cause. The loop held with fine
counts of 19 and 20 where D was 17 steps, a decoded error of one to two steps, which the weak
integral (zero near 0.17 MHz) had not taken up by the held cycles: the proportional path held the
start's frequency error as a static phase error. The decoder's zero was not at fault. The same
run showed the IP's stop about 15 to 20 ps later after `div` than in the bench, 13 ps of which
came from the 20 fF of wire that the bench lacked. Since attempt 3 the row is met at every corner
(CI runs of 239fcb6 and 555ae8a) and it has left `signoff/pending`.

## Run time (CI within 60 minutes on eight cores, the longest bench within 40)

The CI limit was met by attempts 5 to 7 and is missed again by attempts 8 to 11; the bench limit is not met, and `bench_time` stays in `signoff/pending`. Wall times are of `bash .ci/run` on a fresh clone with an empty HOME; CPU is the
sum of every ngspice run's user and system time as the benches print it (`sim_cpu_s`).

| # | Change | CI | Loop bench at ff | CPU | Run |
|---|---|---|---|---|---|
| 1 | Loop bench calibrating once a corner, divider-edge bench inside it, TDC decks at trtol 1 | 61 min 15 s | not recorded | 23,852 s | CI run of commit 239fcb6, 2026-12-21 23:57 |
| 2 | ff calibrates first, holding its rank for its whole calibration | 64 min 42 s | 60.6 minutes (calibration 7.7, transistor run 45.2, then its divider-edge decks, queued niced behind the block benches) | 25,669 s | CI run of commit 555ae8a, 2026-12-22 01:06 |
| 3 | The specification's two runs at ff: settling run with the behavioural ring and divider of `benches/behav/` | not run | the settling run had not passed its 280 ns power-up after 8 minutes of CPU, where the transistor run takes 186 s; the fit took 460 s more | | loop bench at ff with `LOOP_SETTLE=1`, 2026-12-22 03:45, stopped |
| 4 | Four K words a mode in the calibration, TDC sweep in two passes, divider-edge bench in one deck in the loop bench's pool, vernier bench in four decks | 65 min 25 s | 59.2 minutes (the tt and ss decks took the slots first, so ff's transistor run started at 8.2 minutes) | 25,252 s | CI run of commit 68809ea, 2026-12-22 04:40, with a check run of the divider-edge bench at ff beside its first 25 minutes |
| 5 | One ngspice pool of a slot a core by rank in place of three pools (fourteen runs on eight cores cost more CPU a run), each corner claiming its rank until its decks hold slots, vernier bench in two decks | 51 min 8 s | 49.1 minutes (transistor run from 5.2 minutes, 2,627 s of CPU, 102 s a cycle) | 21,974 s | CI run of commit 7054645, 2026-12-22 05:49 |
| 6 | The same, documents only | 46 min 40 s | 43.8 minutes | 19,157 s | CI run of commit 8f95492, 2026-12-22 06:45 |
| 7 | The claim's watcher counts the calibration decks from one variable | 39 min 7 s | not read | not read | CI run of commit 4493af3, as the review of the acting loop gives it |
| 8 | Calibration bench at 560 and 720 MHz, blocks with its model parameters and the model's 92 cases, logic bench, the loop's calibration decks each opened by an uncounted D word | over 68 minutes, not finished when read | its transistor run not ended after 57 minutes (the deck of attempt 6 but for the co-simulated filter; there the whole bench took 43.8) | not read | CI run of commit ccd47ef, 2026-12-22 22:14, read at 23:22 |
| 9 | The loop's calibration in three decks of four D words and one word a K mode, the calibration bench in one deck at each end, the unit tests beside the sign-off | 109 min 17 s, SIGNOFF OPEN, every built row met but the pending lor_hold at ss, both faults caught | its transistor run started 9.7 minutes in and ended 84.5 minutes in, 167.5 s of CPU a cycle | 41,388 s: loop 18,748, TDC sweep 8,938, blocks 4,406, calibration bench 3,903, the rest 3,393 | CI run of commit a786a1e, 2026-12-23 01:23, nothing else running on the machine |
| 10 | The TDC sweep and calibration benches named first, the calibration bench's two ends at once at the TDC sweep's rank; the sequencer, loss-detector and model repairs, and the whole-controller wrapper as a bench option | 108 min 1 s, SIGNOFF OPEN, every built row met, both faults caught | its transistor run started 9 minutes in and ended 93 minutes in, 198.3 s of CPU a cycle | 45,447 s: loop 21,905, TDC sweep 9,295, blocks 4,504, calibration bench 4,375, the rest 5,368 | CI run of commit 9f67fca, 2026-12-23 07:20, nothing else running on the machine |
| 11 | ngspice's malloc on transparent huge pages; the loop bench with the whole controller; the circuit fault on the model's lock_time row, which reruns blocks at every corner | 79 min 22 s, SIGNOFF OPEN, every built row met, all three faults caught (616 s) | 63 minutes (its transistor run from 5 to 63 minutes, 133.4 s of CPU a cycle) | 30,844 s: loop 15,144, TDC sweep 6,570, blocks 3,089, calibration bench 2,596, the rest 3,445 | CI run of commit 5783089, 2026-12-23 14:55, nothing else running on the machine |

In the run of ccd47ef the transistor run at ff took 306 s of CPU to place its reference, then 318,
173, 178 and 169 s for its first four cycles, each of about 1,530 time points and 8,700 Newton
iterations. The same deck alone on the machine took 298 s and then 240 and 100 s (its deck from
that run, cut to four cycles, 2026-12-22 23:42), so the cycles cost 1.7 times as much CPU with
every slot busy. A second CI landing was refused after 162 s, before any bench, by the band
search's unit test, which Icarus's `$countones` made fail on one host and pass on another (see
the design failure notes, Controller). Attempt 9 takes CPU back out without changing a word that
a row reads: the loop's calibration converts four D words and one word a K mode in three decks
in place of 24 in six, because every word of each mode read alike in the run of ccd47ef and the
shorter calibration gives the same D, K and zero octant at every corner; the calibration bench
takes one deck at each end in place of two; and the unit tests run beside the sign-off.

Attempt 9 still ran more than twice as long as attempt 5. Every run in it cost 1.5 to 1.9 times its CPU of attempt 5 with all eight
slots busy: the TDC sweep, whose decks have not changed since, took 2,979 s a corner against
about 1,550, and the transistor cycles 127.9, 104.2 and 167.5 s at tt, ss and ff against 85.0,
69.4 and 102.4. Alone on the machine the ff deck took 100 s a cycle, as it did in attempt 5 with
every slot busy, so on this machine the slots now slow one another where they did not then. At
the CPU of attempt 5 the runs of attempt 9 would sum to about 22,000 to 28,000 s. The next attempts: start
the transistor run beside the calibration, with D, K, the zero octant and the gains loaded at
the first reference edge, which takes about eight minutes off the chain at ff; fewer slots while
the transistor runs last, if that makes their cycles cheaper more than it slows the rest; and the
TDC sweep's CI form kept to where its faults have been found, with the whole span in
`make tdc-sweep`.

The loop bench at ff is its calibration and one transistor run of 22.5 reference cycles, ten to
settle, ten held and the step with its return. A cycle at ff costs about 1,530 time points and
8,800 Newton iterations, some 12 ms each over the whole IP, against 1,350 points at tt. The two
runs that the specification allows in its place need a settling run cheaper than the transistor
run, which the present stand-ins are not.

The file times of attempt 9 show where its wall time went. signoff started sixteen bench corners
at once, in the order in which the rows first name each bench, and the next as one ended. The
supply-ramp, DCO-start and DAC-tap benches cost 2,000 s of CPU between them, but their runs
queued at rank 0 behind the loop bench's, so their nine corners held their places for 46 to 73
minutes. The TDC sweep at ss and ff began at 47 and 50 minutes, the calibration bench at 59 to
64, and the calibration bench at ff, whose two ends ran one after the other, ended the run at
102.6 minutes, 19 minutes after the last transistor run. The simulations kept the eight slots
84% busy. The chain of the loop bench at ff was not the longest, so starting its transistor run
beside the calibration would not have shortened the run.

Three measurements on the divider-edge deck of that run at ss, cut to three words, with
three or four other runs on the machine (2026-12-23 05:50 to 06:06): the kit's models and the
subcircuit and parameter expansion cost 48 s of CPU before the analysis starts, the device
evaluation takes 72% of the analysis (202 of 280 s, 4.85 Newton iterations an accepted time
point, 10% of the points rejected), and bypass saves about a quarter of the analysis (365 s without
it). A looser abstol (1e-10) and vntol (1e-5) left the iterations within 3% and the words alike,
so it was not taken. The setup is the kit's: each FET is a subcircuit whose model bins take
expressions of the instance's width, so every transistor gets its own copy of every bin. The TDC
alone takes 72 s of CPU and 1.29 GB before its analysis starts, the DAC 12 s and 0.53 GB, and the
whole IP 274 s and 2.68 GB, and the time grows faster than the device count (a vernier stage
instanced 20, 40 and 80 times took 5, 18 and 64 s). ngspice's HSPICE mode alone cuts the TDC to
57 s, and with the model check left out as well the IP to 105 s (decks of one block and the
transistor run's deck of attempt 9 cut to its setup, 2026-12-23 06:20 to 06:35). So a transistor run's CPU at its
`warm` stop includes about 270 s of setup, and a deck with the TDC costs over a minute before its
first time point. A run's CPU is set by its device count and its time points, and the 41,388 s of
attempt 9 are over the 28,800 that eight cores give in an hour at any order.

Attempt 10 named the TDC sweep and calibration benches first, so they started with the loop
bench, gave the calibration bench the TDC sweep's rank and converted its two ends at once. The
run took as long as attempt 9: the three transistor runs held three of the eight slots from about
9 minutes to 76, 72 and 93 minutes, the divider-edge decks three more for about the first 50,
the block benches at rank 0 ran in the last half hour,
and every run cost more CPU than in attempt 9 (a transistor cycle 161.0, 138.9 and 198.3 s at tt,
ss and ff). The run is bound by its CPU, not by its order, and its CPU is now 1.6 times what
eight cores give in an hour. What is left is to take CPU out of the benches: the specification's
two runs in place of the 22.5-cycle transistor run where a corner takes over 30 minutes, with a
settling run cheaper than the transistor run, fewer decks that carry the TDC (over a minute of
setup each), or the TDC sweep's CI form kept to the words where its faults were found.

Attempt 11 changed no deck but the loop bench's, yet every bench cost less CPU than in attempt
10: the TDC sweep 6,570 s against 9,295, the calibration bench 2,596 against 4,375, and a
transistor cycle 105.7, 83.8 and 133.4 s at tt, ss and ff against 161.0, 138.9 and 198.3. Huge
pages account for part of it. A divider-edge deck of two words at tt took 149 s of CPU with them
against 182 s alone, and 184 against 195 with eight copies at once, with the same words; the
transistor loop's power-up at tt took 146 s against 169 with one other run beside it
(2026-12-23 12:50 to 13:10). Eight copies of that deck cost only 7% more CPU each than one alone,
and twelve on the eight cores 14% more, so the slots do not slow one another as much as attempts
9 and 10 suggested. The rest of the difference is the machine's host, which the runs cannot
see: the transistor loop's power-up at tt took 317 s in this run against 146 s on the quiet
machine two hours before. Even at this run's rates the CPU is above what eight cores give in an
hour, and the loop bench at ff, 63 minutes, is over the limit alone. The transistor run is 22.5
cycles. The specification's two runs would shorten that chain but not the CPU, because the
settling run keeps the TDC, which is most of the devices, on transistors. What is left is to
take words out of the TDC benches (the divider-edge deck's 16 words of a whole reference period
each, the TDC sweep's 67 words) or decks that carry the TDC.

## bandwidth (2.4 to 3.6 MHz, closed-loop -3 dB at N = 16, model)

The controller scales KP = L 2^28 / (dco_gain K) and KI = 3 KP / 64 from its own calibration and
rounds each to a two-term value. Each attempt is the model's `figures` on the parameter files of
tests/cases/logic/ (blocks bench at every corner, schematic), 2026-12-22.

| # | Aim L | tt | ss | ff |
|---|---|---|---|---|
| 1 | 0.24 | 3.55 MHz, 53° | 3.40 MHz, 56° | 3.60 MHz, 54° (over 3.6) |
| 2 | 0.20 | 2.69 MHz, 59° | 2.67 MHz, 56° | 2.49 MHz, 56° |
| 3 | 0.22 | 3.06 MHz, 58° | 2.99 MHz, 56° | 3.07 MHz, 56° |

The third attempt meets the row at every corner with at most 1.6 dB of peaking.

## lor_hold (no code change from the first missing reference edge to the end of the loss, model)

| # | Change | tt | ss | ff | Run |
|---|---|---|---|---|---|
| 1 | Controller with its loss-of-reference detector in the divider domain, hold set by `lor` | 0 | 1, in the case of 0.5 ns runts | 0 | model `figures` on the committed parameter files, 2026-12-22 |
| 2 | The model counts moves after the load on the first missing edge itself, which comes from the last good word; `lor` is still timed from that edge | 0 | 0 | 0 | model `figures` on the committed parameter files, 2026-12-23 05:30 |

In the runt case the first runt's rising edge loads the code that the last good word set, and
the model counted that load as a change after the first missing edge. The same case flags `lor` 4.0 cycles after the first runt, against 3.0 for a
stopped reference, and row lor_flag is met by less than a thousandth of a cycle.

The second attempt meets the row at every corner. The controller was not changed for it. A clock
stuck high makes the same load on its last rising edge, which the model already left out of the
count, and the model's cycle table gives every load to the word before it. Each of the eleven
losses gives 0 moves at every corner, and `lor` follows 3.9994, 3.9993 and 3.9996 cycles after the
first missing edge at tt, ss and ff, as before.

## Transistor loop with the whole controller (acting-loop review A3)

| # | Change | tt | ss | ff | Run |
|---|---|---|---|---|---|
| 1 | `codelock_ctrl` co-simulated and started in tracking through its register bus in preset mode (bus-clock bursts from the deck ORed into its reference), its gains scaled from the calibration's K and the operating band's DCO gain | every row met: lock 37.1 ps, held offset 13.1 ps from the lock point, sign 1, model replay within 6.8% | lock 82.9 ps, held offset 50.3 ps from the lock point (row 15), model replay within 16.7% | stopped at cycle 16 for the CI run | loop benches with the controller of c94da9c, 2026-12-22 20:43 to 22:14, schematic |
| 2 | The same run behind `LOOP_CTRL=1` on the controller of 02a5cf8 (bit counts without `$countones`, gains aimed at 0.22 a cycle), NORM and BSTEP written ahead of preset | not run | lock 90.9 ps (start 336.7 ps), held offset 73.2 ps, 49.9 ps from the lock point (row 15), every held word valid and inside, sign 1 (code changes -2 and +3), model replay within 16.05%, spur -47.1 dBc, 9.11 mW | not run | loop bench at ss with `LOOP_CTRL=1` on commit 9208f86 (a bench branch on 02a5cf8, not landed), 2026-12-23 00:24 to 01:22, 2774 s of CPU for the transistor run, schematic |
| 3 | The whole-controller wrapper gives the DCO the preset band and code from power-up until the controller holds them | every row met: lock 39.7 ps (start 321.6 ps), held offset 30.2 ps, 9.9 ps from the lock point of 20.3 ps, every held word valid and inside, sign 1 (code changes +3 and -3 against +2.89 and -2.68 from KP), model replay within 6.31%, spur -52.1 dBc, 11.17 mW | every row met: lock 37.9 ps (start 330.7 ps), held offset 24.7 ps, 1.4 ps from the lock point of 23.3 ps, every held word valid and inside, sign 1 (code changes +4 and -3 against +2.57 and -2.43 from KP), model replay within 4.63%, spur -47.7 dBc, 9.13 mW | not run | loop benches with `LOOP_CTRL=1` on commit bcc9f72, ss 2026-12-23 06:02 to 07:04 (3306 s of CPU for the transistor run), tt 06:02 to 07:16 (4022 s), schematic |
| 4 | The same at ff, with div4's delay measured in the run for the replay (183.5 ps against a div delay of 209.8) and the replay repeated with the late start at 0.6 and 2.4 ns, which left its table unchanged | as in 3 | as in 3 | every row met: lock 41.8 ps (start 319.1 ps), held offset 25.6 ps, 11.8 ps from the lock point of 13.8 ps, every held word valid and inside, sign 1 (code changes -3 and +3 against -3.08 and +3.25 from KP), model replay within 5.40%, spur -65.5 dBc, 13.92 mW | loop bench at ff with `LOOP_CTRL=1` on the tree of d9d9ea2, 2026-12-23 13:16 to 14:15 (3180 s of CPU for the transistor run, 120 s a cycle), schematic |

The power-up of the first run took 430 to 490 s of CPU against about 190 s before, because of the
first burst's 224 bus-clock edges. The second took 334 s.

In the second run the controller took six writes and was tracking at the first reference edge,
holding exactly what the bench wrote (D 144, K 72, zero octant 5, DCO gain 89, band steps 108,
band 16, code 184) and the gains it scaled, KP 9216 and KI 448 in 2^-16 code per eighth. The
decoder and the registers are not at fault. The first word, 112 eighths late, set code 167, the
known answer of the testbench that feeds the whole controller and the filter wrapper the same
words at these settings and finds every code equal. A fit of the filter to the run's 22 codes and
errors puts the decoded zero at 24 to 35 ps, within a step (21.7 ps) of the divider-edge bench's
23.3 ps.

The offset is the integral's tail. Over the held cycles the error still falls, from 90.9 to
66.2 ps, with the code at 176 to 178. The drift of each cycle against its code gives 5.1 ps a
cycle per code and no drift at code 177.1, while the bench aims the reference at 179, five codes
under the preset of 184, from the ring period that it measures in the pause (1579.05 ps at code
184). The ring is still speeding up there: 1579.4 ps at 255 to 270 ns, 1579.0 ps at 290 to
320 ns and 1578.8 ps between the sampler pulses of the first reference cycle. So the run starts
about 6.9 codes fast instead of 5, and the integral, whose zero sits at a fifth of the crossover
(KP over KI about 21 cycles), has not moved that far by the held cycles. The model shows the same
sensitivity. Replayed on this run's parameter file with the ring at 1579.05 ps at the preset, its
mean error over edges 10 to 19 is 6.9 ps; with the ring at 1578.8 and 1578.56 ps (no drift at
codes 177.9 and 177.1) it is 28.4 and 39.1 ps. The bench's own gains at ss, with which CI meets
the row, are stronger (KP 10240 and KI 576). No run on this tree tried them or a later measure of
the ring.

A copy of the run's deck with no reference and the code held at 184 shows the ring settling with
the well steady at 1.4645 V: 1579.5 ps at 255 to 275 ns, 1578.9 ps at 295 to 315 ns, and
1578.20 ps from 515 ns on, 0.85 ps (0.054%) faster than the pause's measure. At the run's own
0.33 ps a code that puts no drift at code 177.4, as the run found (ss, the loop deck cut to 600 ns
by hand, 2026-12-23 01:32, 1577 s of CPU, schematic). Measuring the ring from about 500 ns after
its start would give the run the five-code error it means to have; that costs about 230 ns more of
ring before the reference and is not tried yet.

The filter arithmetic is the same in both forms. Both wrappers instantiate the same loop filter,
whose integrator keeps 16 fraction bits and whose code is rounded at half a code, so a small error
is never truncated away: an error of one count (eight eighths) moves the integrator 0.055 code a
cycle at the controller's KI of 448 and 0.070 code at the bench's 576. The gains differ, and the
model replay of the 02a5cf8 run shows what that costs. The mean error over edges 10 to 19, on
that run's parameter file, with GAIN overwritten before the enable in a copy of the model:

| Ring period at code 184 | KP 9216, KI 448 (controller) | KP 10240, KI 576 (bench at ss) | KP 9216, KI 576 |
|---|---|---|---|
| 1579.05 ps, the pause's measure | 6.9 ps | 2.6 ps | -5.7 ps |
| 1578.56 ps | 39.1 ps | 21.4 ps | 15.8 ps |
| 1578.20 ps, settled | 53.1 ps | 32.3 ps | 31.5 ps |

The bench's gains take the tail up faster, mostly through KI, but from a ring settled at
1578.20 ps they still leave 32 ps, where the CI run of a786a1e held 10.5 ps from the lock point.
So the CI run's ring cannot have started that far from its measure. A copy of the 600 ns deck
without reference, with the filter wrapper in place of the whole controller, confirms it: the
ring runs at 1575.3 ps from 270 ns on and moves by less than 0.13 ps up to 590 ns (ss,
2026-12-23 05:27, 1502 s of CPU, schematic). The whole-controller deck gave 1579.3 ps just after
the start and 1578.2 ps at 520 ns, with the well at 1.4645 V in both. The two differ only in the
band and code that the DCO sees through the power-up. The filter wrapper holds the preset band 16
and code 184 from reset, while the whole controller leaves reset at band 64 and code 128 and
takes the preset from its own writes about 30 ns later. The whole-controller wrapper now gives
the DCO the preset band and code until the controller holds them, well before the ring starts,
and the bench fails a run in which the controller's own outputs do not reach the DCO by the first
reference edge.

With that start the third run measured the ring at 1575.19 ps in the pause, as the filter wrapper's
deck runs it, and met every row at ss with the controller's own gains. The error fell from 330.7 ps
to 37.9 ps by the tenth cycle and stayed between 15.2 and 37.9 ps over the held cycles, with the
code at 180 to 182, a mean 1.4 ps from the divider-edge bench's zero. The model replay came within
4.63% over the first 20 cycles, against 16.05% in the second run, because the ring no longer drifts
away from the period that the replay is given. The transistor run took 3306 s of CPU against
2774 s, with every core of the machine busy. The tt run with the same setting also met every row,
holding 9.9 ps from its lock point with the code at 143 and 144 (operating code 142.9), where the
first run held 13.1 ps. The controller scaled KP 8256 and KI 384 there.

## Ring headroom for the drawn DCO (band 0 at the top code at ss at least 945 MHz)

| # | Change | Band 0 at ss | Band 127 at ff | Other | Run |
|---|---|---|---|---|---|
| 1 | MIM bottom plates (0.2 fF per µm² of unit) and 20 fF of bank straps in the schematic, ring devices at four times their width, 2.1 µm MIM units | 956.7 MHz | 550.1 MHz | 2.66 pF on the n-well against 0.70, DAC buffer not settled 60 ns after a full-scale step at ss and tt; ring 18.2 mW at tt | DCO and DAC benches run directly, 2026-12-22, schematic; not landed |

