# Codelock datasheet

Codelock is a 640 MHz, eight-phase all-digital PLL for SKY130 at 1.8 V ±5%, -40 to 85 °C. A
40 MHz reference and an integer N of 14 to 18 give 560 to 720 MHz on eight outputs spaced by an
eighth of a period. The ring is tuned by seven bits of switched MIM capacitance and finely by the
forward bias of its own n-well, which a resistor-string DAC and a buffer hold between 0 and 0.35 V
below the PMOS sources.

This issue of the datasheet covers the closed loop with the TDC stopped on the divider's own
edge. The sequencer, band search, lock and loss-of-reference detection and the registers are not
built yet, so the loop starts from preset band and code, with D, K and the coarse zero taken from
the TDC's calibration words at the corner through the controller's calibration logic.

## Pins of the analog top level (codelock_analog)

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| en | in | bias, DAC buffer and its well clamp on |
| dco_en | in | ring on; low parks the ring with p0 to p3 low |
| out_en | in | output enable, retimed in the DCO domain |
| cal0, cal1 | in | TDC mode: 00 reference against `div` delayed by D, 01 `div` against `div` delayed by D (the D word), 10 p2 against p3 and 11 p2 against p4 (K is the second word less the first) |
| ref | in | 40 MHz reference, from a clock buffer |
| band[6:0] | in | ring capacitance, higher is slower |
| code[7:0] | in | n-well DAC code, higher is faster |
| ratio[4:0] | in | N, 14 to 18 |
| clk[7:0] | out | the eight phases, 100 fF and four flop clock pins each |
| coarse[7:0], fine[39:0], div_s[1:0], done | out | TDC word, valid 8 ns after the rising ref edge at ss while done is high, held until the next rising ref edge |
| bias_ok | out | bias current above half its nominal value |

## Operating figures

Schematic figures with junction areas and estimated wire loads. Nothing is drawn or extracted
yet. Every figure below comes from the CI run on a fresh clone of commit 7dccadc, started
2026-12-21 11:22, which ran every bench at every corner in 75 min 40 s.

| Figure | tt (1.8 V, 27 °C) | ss (1.71 V, 85 °C) | ff (1.89 V, -40 °C) | Bench |
|---|---|---|---|---|
| DCO range over every band and code | 332 to 1167 MHz | 215 to 923 MHz | 515 to 1501 MHz | blocks, DCO loaded as in the IP |
| Fine span over the band step, least in 560 to 720 MHz | 3.10 | 1.90 | 3.77 | blocks |
| n-well forward bias, code 0 to 255 | 0.086 to 0.324 V | 0.081 to 0.308 V | 0.090 to 0.339 V | blocks, DAC |
| DAC and buffer settling, full-scale step | 16.4 ns | 20.4 ns | 14.7 ns | blocks, DAC |
| Vernier step | 17.4 ps | 21.7 ps | 13.2 ps | blocks, vernier in calibration mode |
| Vernier range over the 560 MHz spacing | 3.12 | 3.89 | 2.36 | blocks, vernier |
| Reference against the divider edge where the decoded error is zero | 24.6 ps | 28.3 ps | 12.3 ps | decode |
| Worst n-well forward bias while the buffer starts | 0.296 V | 0.266 V | 0.336 V | ramp |
| Failed ring starts of six | 0 | 0 | 0 | dcostart |
| Divider count error, transistor run | 0 | 0 | 0 | loop |
| Start error, then worst error over ten held cycles | 342 ps, then 68.0 ps | 352 ps, then 80.7 ps | 326 ps, then 68.4 ps | loop, whole form |
| Reference spur | -74.7 dBc | -66.9 dBc | -70.7 dBc | loop |
| Supply power at 640 MHz, outputs loaded | 12.2 mW | 10.2 mW | 15.1 mW | loop |

From 0.2 period off the loop settles in about eight cycles and then holds the reference 60 to
80 ps ahead of the divider edge, with the code near its preset, while the divider-edge bench puts
the decoded zero 12 to 28 ps behind it. At ss the transistor run corrected a quarter-spacing step
late and one back with the right sign and within a factor of two of KP times the error. At tt
and ff the steps left the code unchanged, which misses loop_sign: a hand run at tt shows the held
point sitting on copy 0's sampler instant, which in the loop lies about 45 ps nearer the lock
point than the TDC bench finds it. That difference is open in `signoff/pending`.

## Plots

`doc/plots/tuning_tt.png` shows the DCO's frequency over every band at codes 0, 128 and 255 at
tt (schematic, DCO bench of the CI run of 2026-12-20 09:39, the ring before its start fix and
the divider's equal phase loads). `doc/plots/lock_tt.png` shows the settling run at tt of the
first loop: the divider-to-reference error of each cycle and the n-well (schematic, ring and
divider behavioural, loop bench run alone at tt on commit e5f24d3). Neither has been made again
for this design. Both are made by
`doc/plots/make_plots.py` (`make plots`).
