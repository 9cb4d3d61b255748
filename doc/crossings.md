# Corner crossings

The sign-off corners pair slow devices with a low supply and heat, and fast devices with a high
supply and cold. A block can also fail where process, supply and temperature pull the other way,
or where the resistors and capacitors sit at the opposite end from the transistors. We check four
such crossings once, outside CI, each with the shortest bench that exercises the block:

| Crossing | Devices | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| ss_cold | ss | typical | 1.71 V | -40 °C |
| ff_hot | ff | typical | 1.71 V | 85 °C |
| ff_rc_high | ff | high | 1.8 V | 27 °C |
| ss_rc_low | ss | low | 1.8 V | 27 °C |

`make crossings` runs every bench at every crossing, one `signoff sim` at a time, with the
configuration `benches/crossings/crossings.toml`. It is kept out of `signoff/` so that CI does not
run it. Its rows copy the limits of the rows that the same benches guard at the sign-off corners.
The table of the last run is written to `build/crossings/table.md`, and the benches' own figures
are in each run's folder under `build/crossings/BENCH/CROSSING`. A whole run takes about two
hours on a quiet machine, most of it in the vernier bench (about 20 minutes a crossing).

## Results

Every figure below comes from the schematic (estimated wire loads, no extraction). The bias, DAC
and DCO ran at the commit that gated the ring's pull-downs (b59668c), so the ring saw the phase
loads of the 24-stage TDC and the two-phase divider. The divider and the TDC ran after the
40-stage TDC and the eight-phase divider were merged (a0e7cc2). The times are the start of each
run in UTC.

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
| codelock_dac_amp | ramp | ss_cold | ramp 0.342 V, start 0.368 V | ramp_well and well_start, 0.35 V | well_start missed | 2026-12-20 21:49 |
| codelock_dac_amp | ramp | ff_hot | no figures: the well settles 8.3 mV above its tap | ramp_well and well_start | not measured | 2026-12-20 21:51 |
| codelock_dac_amp | ramp | ff_rc_high | ramp 0.002 V, start 0.296 V | ramp_well and well_start | met | 2026-12-20 21:53 |
| codelock_dac_amp | ramp | ss_rc_low | ramp 0.042 V, start 0.278 V | ramp_well and well_start | met | 2026-12-20 21:55 |
| codelock_dco | dcostart | ss_cold | 0 failed starts of 6, 389 MHz on band 64 | dco_start, 0 | met | 2026-12-20 21:44 |
| codelock_dco | dcostart | ff_hot | 0 of 6, 555 MHz | dco_start | met | 2026-12-20 21:45 |
| codelock_dco | dcostart | ff_rc_high | 0 of 6, 518 MHz | dco_start | met | 2026-12-20 21:46 |
| codelock_dco | dcostart | ss_rc_low | 0 of 6, 518 MHz | dco_start | met | 2026-12-20 21:47 |
| codelock_div | div | ss_cold | 0 wrong counts, hold margin 452 ps, edge offset -7.8 ps | div_count, 0 | met | 2026-12-20 22:42 |
| codelock_div | div | ff_hot | 0, 320 ps, 3.7 ps | div_count | met | 2026-12-20 22:45 |
| codelock_div | div | ff_rc_high | 0, 262 ps, 10.5 ps | div_count | met | 2026-12-20 22:48 |
| codelock_div | div | ss_rc_low | 0, 413 ps, -9.2 ps | div_count | met | 2026-12-20 22:51 |
| codelock_tdc | vernier | ss_cold | 0 bad words, step 20.2 ps, cover 3.62 | vernier_order, 0 | met | 2026-12-20 22:43 |
| codelock_tdc | vernier | ff_hot | 0 bad words, step 13.9 ps, cover 2.49 | vernier_order | met | 2026-12-20 23:03 |

The vernier has not been run at ff_rc_high and ss_rc_low yet.

## Open findings

The DAC buffer (codelock_dac_amp) fails at two crossings. Both are listed here and not yet mended.

- At ss_cold the well is forward-biased by 0.368 V while the buffer starts with the DAC at
  mid-scale, 18 mV over the 0.35 V of well_start. The sign-off corners leave only 10 mV there
  (0.340 V at ff), so cold and a low supply are enough to cross it.
- At ff_hot the buffer settles with the well 8.3 mV above its tap and stays there (checked to
  1.5 µs). The ramp bench needs the well within 3 mV of its tap 400 ns after en rises, so it gives
  no figures. The offset is the same with the ring removed from the well, so it is the buffer's
  own, and it has not been traced further. It lowers the forward bias, so it shifts the fine
  range by about nine DAC steps but does not eat into the well_max margin.
