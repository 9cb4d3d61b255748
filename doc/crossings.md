# Corner crossings

The sign-off corners pair slow devices with a low supply and heat, and fast devices with a high
supply and cold. A block can also fail where process, supply and temperature pull the other way,
or where the resistors and capacitors sit at the opposite end from the transistors. We check five
such crossings once, outside CI, each with the shortest bench that exercises the block:

| Crossing | Devices | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| ss_cold | ss | typical | 1.71 V | -40 °C |
| ff_hot | ff | typical | 1.71 V | 85 °C |
| ff_hot_high | ff | typical | 1.89 V | 85 °C |
| ff_rc_high | ff | high | 1.8 V | 27 °C |
| ss_rc_low | ss | low | 1.8 V | 27 °C |

`make crossings` runs every bench at every crossing, one `signoff sim` at a time, with the
configuration `benches/crossings/crossings.toml`. It is kept out of `signoff/` so that CI does not
run it. Its rows copy the limits of the rows that the same benches guard at the sign-off corners.
The table of the last run is written to `build/crossings/table.md`, and the benches' own figures
are in each run's folder under `build/crossings/BENCH/CROSSING`. A whole run took about two
hours with the older TDC, most of it in the vernier bench. The vernier bench of the TDC that stops
on the divider edge takes six or seven minutes a crossing. For example,
`BENCHES=ramp CROSSINGS=ss_cold make crossings` narrows a run to one bench and one crossing.

A change to the well buffer has to keep the DAC rows at the sign-off corners. The blocks bench
also runs the vernier and the DCO bands, so the DAC bench is run alone with its own
configuration, about two minutes a corner:

    signoff sim benches/crossings/dac.toml dac --corner ss --out RUN

It judges well_max, well_min and dac_settle as the blocks bench does, and dac_gain at both end
codes (the blocks row takes the lesser). The supply-ramp bench runs its three decks at once, and
`RAMP_JOBS=1` runs them one after another on a shared machine.

## Results

Every figure below comes from the schematic (estimated wire loads, no extraction). The bias and DAC
taps ran at the commit that gated the ring's pull-downs (b59668c). The well buffer ran again after
its change (aae5d02, see below), and the DCO start, divider and vernier benches after the TDC
that stops on the divider edge was merged (c4272fd), each run with `signoff sim` from the folder
named in the table. The times are the start of each run in UTC.

| Block | Bench | Crossing | Figures | Row | Status | Run |
|---|---|---|---|---|---|---|
| codelock_bias | bias | ss_cold | 9.60 µA | bias_current, 7 to 13 µA | met | 2026-12-20 21:36 |
| codelock_bias | bias | ff_hot | 10.18 µA | bias_current | met | 2026-12-20 21:38 |
| codelock_bias | bias | ff_rc_high | 8.88 µA | bias_current | met | 2026-12-20 21:38 |
| codelock_bias | bias | ss_rc_low | 11.83 µA | bias_current | met | 2026-12-20 21:38 |
| codelock_dac | dactaps | ss_cold | 0 non-monotonic codes, taps 0.082 to 0.309 V below vdd | dac_monotonic, 0 | met | 2026-12-20 21:39 |
| codelock_dac | dactaps | ff_hot | 0, taps 0.082 to 0.307 V | dac_monotonic | met | 2026-12-20 21:40 |
| codelock_dac | dactaps | ff_rc_high | 0, taps 0.086 to 0.323 V | dac_monotonic | met | 2026-12-20 21:41 |
| codelock_dac | dactaps | ss_rc_low | 0, taps 0.086 to 0.325 V | dac_monotonic | met | 2026-12-20 21:42 |
| codelock_dac_amp | ramp | ss_cold | ramp 0.335 V, start 0.315 V, settled 146 ns after en | ramp_well and well_start, 0.35 V | met | 2026-12-21 17:43, run ramp_K_ss_cold |
| codelock_dac_amp | ramp | ff_hot | ramp 0.001 V, start 0.244 V, 132 ns | ramp_well and well_start | met | 2026-12-21 17:46, run ramp_K_ff_hot |
| codelock_dac_amp | ramp | ff_rc_high | ramp 0.001 V, start 0.270 V, 130 ns | ramp_well and well_start | met | 2026-12-21 17:48, run ramp_K_ff_rc_high |
| codelock_dac_amp | ramp | ss_rc_low | ramp 0.013 V, start 0.331 V, 132 ns | ramp_well and well_start | met | 2026-12-21 17:48, run ramp_K_ss_rc_low |
| codelock_dco | dcostart | ss_cold | 0 failed starts of 6, 395 MHz on band 64, phase load 25.5 fF | dco_start, 0 | met | 2026-12-21 18:17, run dcostart_ss_cold |
| codelock_dco | dcostart | ff_hot | 0 of 6, 563 MHz, 25.8 fF | dco_start | met | 2026-12-21 18:18, run dcostart_ff_hot |
| codelock_dco | dcostart | ff_rc_high | 0 of 6, 525 MHz, 26.0 fF | dco_start | met | 2026-12-21 18:19, run dcostart_ff_rc_high |
| codelock_dco | dcostart | ss_rc_low | 0 of 6, 527 MHz, 25.4 fF | dco_start | met | 2026-12-21 18:19, run dcostart_ss_rc_low |
| codelock_div | div | ss_cold | 0 wrong counts, hold margin 415 ps, edge offset 5.7 ps | div_count, 0 | met | 2026-12-21 18:17, run div_ss_cold |
| codelock_div | div | ff_hot | 0, 288 ps, 14.0 ps | div_count | met | 2026-12-21 18:20, run div_ff_hot |
| codelock_div | div | ff_rc_high | 0, 233 ps, 19.4 ps | div_count | met | 2026-12-21 18:22, run div_ff_rc_high |
| codelock_div | div | ss_rc_low | 0, 377 ps, 5.8 ps | div_count | met | 2026-12-21 18:25, run div_ss_rc_low |
| codelock_tdc | vernier | ss_cold | 0 bad words, step 22.8 ps, cover 4.08, codes 6 to 32, done 6.34 ns | vernier_order, 0 | met | 2026-12-21 18:11, run vernier_ss_cold |
| codelock_tdc | vernier | ff_hot | 0 bad words, step 16.1 ps, cover 2.88, codes 8 to 40, done 4.74 ns | vernier_order | met | 2026-12-21 18:11, run vernier_ff_hot |
| codelock_tdc | vernier | ff_rc_high | 0 bad words, step 14.9 ps, cover 2.67, codes 9 to 40, done 4.35 ns | vernier_order | met | 2026-12-21 18:03, run vernier_ff_rc_high |
| codelock_tdc | vernier | ss_rc_low | 0 bad words, step 19.2 ps, cover 3.44, codes 7 to 38, done 5.76 ns | vernier_order | met | 2026-12-21 18:03, run vernier_ss_rc_low |

The vernier rows are those of the TDC that stops on the divider edge (a321713, merged with the
well buffer's change as c4272fd). Its bench runs the vernier in K1 mode, p2 against p3, with the
ring period stepped so that the start-to-stop delay runs from 150 ps to 750 ps in 100 ps steps,
past the end of the chain. The cover is 223.2 ps, one spacing at 560 MHz, over the step. The
TDC now loads the ring phases rather than the divider's half-phases, so the DCO start and divider
benches ran again with it. The bias and DAC tap rows were not run again, since neither block
changed.

The well buffer after its change, at the sign-off corners (schematic, aae5d02):

| Bench | Corner | Figures | Rows | Status | Run |
|---|---|---|---|---|---|
| ramp | tt | ramp 0.002 V, start 0.299 V, 130 ns | ramp_well, well_start | met | 2026-12-21 17:46, run ramp_K_tt |
| ramp | ss | ramp 0.001 V, start 0.278 V, 164 ns | ramp_well, well_start | met | 2026-12-21 17:51, run ramp_K_ss |
| ramp | ff | ramp 0.002 V, start 0.325 V, 103 ns | ramp_well, well_start | met | 2026-12-21 17:43, run ramp_K_ff |
| dac | tt | forward bias 0.086 to 0.324 V, settling 19.98 ns, loop gain 49.1 dB (code 0) and 70.3 dB (code 255), phase margin 45.5° and 55.7° | well_max, well_min, dac_settle, dac_gain | met | 2026-12-21 17:54, run dac_K_tt |
| dac | ss | 0.082 to 0.308 V, 21.55 ns, 47.0 and 68.3 dB, 51.2° and 62.3° | the same | met | 2026-12-21 17:52, run dac_K_ss |
| dac | ff | 0.090 to 0.339 V, 19.15 ns, 51.9 and 72.3 dB, 37.6° and 47.4° | the same | met | 2026-12-21 17:55, run dac_K_ff |

## The well buffer at the crossings

Before the change the buffer missed two crossings. At ss_cold the well was forward-biased by
0.368 V while the buffer started (run run ramp_ss_cold_base, 2026-12-21 16:37), and at
ff_hot it settled 8.3 mV above its tap, which the supply-ramp bench does not accept.

**Start at ss_cold.** The well came down from vdd at about 37 V/µs once the clamp let go, passed
its tap with a dip of 63 mV, and then rang at about 220 MHz with the output PMOS cut off on every
swing. The second swing was the deeper one (0.151 V below the tap). The small-signal loop was
sound (80 dB, 149 MHz and 77° of phase margin at code 128, trace deck
run trace/ssc_base), so the ringing was a large-signal fault. Its cause was the fold. At ss and -40 °C the tail carried 119 µA and each folding source
only 91 µA, because the sources sit about 0.19 V from vdd and lose about a fifth of their current to
the low drain voltage. While the clamp held the well at vdd, the input pair was fully switched,
the side with the whole tail took more than its folding source could give, and its cascode branch
and the NMOS mirror went dark (c at 0.32 V against 0.79 V in operation). When the well
crossed its tap, c had to charge from nothing, and its jump reached the well through Xn6, mb and
the Miller capacitor, while the soft cascode bias vbnc moved with mb and fed the same path.

The folding sources are now 180 µm wide, 1.2 to 1.45 times the tail over the corners, so a
switched pair leaves each cascode branch about 27 µA at ss_cold, a third of its operating
current. The source diode got two more units, so that vbp, which carries the larger gates,
comes down as fast as before. The start is now one dip of about 0.12 V below the tap with no
ringing, 0.315 V of forward bias in all.

**Settling at ff_hot.** This was lost gain, not offset in the pair or leakage. The output PMOS is
an lvt device, and at ff and 85 °C it needed only 0.275 V of gate drive, so d sat 0.28 V below
vdd. The PMOS cascode on fb can only hold d below vbpc plus its threshold, about 0.48 V below
vdd there, so the cascode and its folding source were in triode, the loop gain at code 128 fell
to 29 dB, and the folding sources' mismatch of 7 µA had to be carried by the pair, which is
about 8 mV at its 0.93 mS (operating point of trace deck run trace/ff_hot_base). A
narrower output device (25 µm) needs 0.45 V of gate drive there, and wider PMOS cascodes
(40 µm) with a wider cascode diode raise the top of d's range to 0.39 V below vdd. The loop
gain at code 128 and ff_hot is now 47 dB with 46° of phase margin, and the well settles 0.8 mV
from its tap (trace deck run trace/ffh_G, commit bdb456f).

The narrower output device lowers the output pole, so the DAC bench shows less margin than
before at ff: 37.6° and 47.4° of phase margin at codes 0 and 255 against 46.6° and 63.8°, and a
settling time of 19.2 ns against 14.7 ns (run run dac_base_ff, commit 4e8dad4,
2026-12-21 17:35). The old 80 µm device also carried subthreshold current from vdd into the well
while the supply ramps, and without it the supply-ramp figure at ss_cold rose from 0.342 V to 0.349 V. That
figure is read where vdd passes 0.5 V, before the clamp conducts. The clamp is now 60 µm wide,
with its gate hold capacitor raised to 0.3 pF to keep the same ratio, which brings it to 0.335 V.

## The well buffer on code steps

The code-step bench (`benches/wellstep.sp`) and the DAC bench joined the crossings when the well
was found to overshoot past 0.35 V after a step up in code (see the DAC buffer in
`doc/design_failures.md`). Both run with `make crossings`, the code-step bench also at the
sign-off corners in CI. Before the change, with the buffer of commit 703e4c2, the DAC bench gave
a settling time of 25.19 ns at ff_hot, a miss, and 24.51 ns at ff_hot_high (runs dac_ff_hot0
and dac_ff_hot_high0, 2026-12-24 07:24 UTC), and the code-step bench 0.461 V at ff.

The buffer after the change (pull-down of twice the tail, Cc of about 2.5 pF), schematic, each
run with `signoff sim` on 2026-12-24, the sign-off corners and the first three crossings between
08:07 and 08:21 UTC from the run folders named `*_f1`, and ff_rc_high and ss_rc_low at 10:09 UTC
on commit b1e0837. The peak is the worst forward bias at any time point after a step into code 255, and the
start is the worst while the buffer starts at code 255.

| Corner or crossing | Step peak | Start at 255 | Start at 128, settling | Settling | Loop gain, code 0 and 255 | Phase margin, code 0 and 255 |
|---|---|---|---|---|---|---|
| tt | 0.326 V | 0.329 V | 0.234 V, 128 ns | 19.5 ns | 51.4 and 75.7 dB | 74.3° and 86.5° |
| ss | 0.310 V | 0.313 V | 0.217 V, 162 ns | 23.3 ns | 48.9 and 73.5 dB | 76.6° and 88.9° |
| ff | 0.345 V | 0.347 V | 0.262 V, 99 ns | 14.5 ns | 54.7 and 77.9 dB | 71.5° and 83.4° |
| ss_cold | 0.314 V | 0.326 V | 0.256 V, 144 ns | 19.5 ns | 57.3 and 84.1 dB | 77.0° and 88.0° |
| ff_hot | 0.308 V | 0.311 V | 0.198 V, 129 ns | 20.3 ns | 44.1 and 61.5 dB | 72.9° and 84.8° |
| ff_hot_high | 0.340 V | 0.343 V | 0.218 V, 116 ns | 19.2 ns | 45.6 and 62.5 dB | 73.1° and 85.0° |
| ff_rc_high | 0.324 V | 0.326 V | 0.207 V, 128 ns | 21.0 ns | 49.9 and 72.4 dB | 77.1° and 88.2° |
| ss_rc_low | 0.331 V | 0.345 V | 0.271 V, 133 ns | 16.9 ns | 52.0 and 78.5 dB | 70.8° and 84.2° |

The well's levels at every code are unchanged to 0.1 mV, and the supply-ramp figure at ss_cold is
0.330 V (0.015 V at ss_rc_low). At ff the step peak is the top code's level (0.339 V) plus the
ring's ripple of about 2 mV and 4 mV of overshoot, most of it the tap kicked by the input pair's
gate charge.
