# Codelock datasheet

Codelock is a 640 MHz, eight-phase all-digital PLL for SKY130 at 1.8 V ±5%, -40 to 85 °C. A
40 MHz reference and an integer N of 14 to 18 give 560 to 720 MHz on eight outputs spaced by an
eighth of a period. The ring is tuned by seven bits of switched MIM capacitance and finely by the
forward bias of its own n-well, which a resistor-string DAC and a buffer hold between 0 and 0.35 V
below the PMOS sources.

This issue of the datasheet covers the first closed loop. The sequencer, band search,
calibration, lock and loss-of-reference detection and the registers are not built yet, so the
loop starts from preset band, code and K.

## Pins of the analog top level (codelock_analog)

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| en | in | bias, DAC buffer and its well clamp on |
| dco_en | in | ring on; low parks the ring with p0 to p3 low |
| out_en | in | output enable, retimed in the DCO domain |
| cal | in | TDC calibration mode (start on p[k], stop on p[k+1]) |
| ref | in | 40 MHz reference, from a clock buffer |
| band[6:0] | in | ring capacitance, higher is slower |
| code[7:0] | in | n-well DAC code, higher is faster |
| ratio[4:0] | in | N, 14 to 18 |
| clk[7:0] | out | the eight phases, 100 fF and four flop clock pins each |
| coarse[7:0], fine[39:0], div_s[1:0], done | out | TDC word, valid 8 ns after the rising ref edge at ss while done is high, held until the next rising ref edge |
| bias_ok | out | bias current above half its nominal value |

## Operating figures

Schematic figures with junction areas and estimated wire loads. Nothing is drawn or extracted
yet. The DCO, TDC and bias figures come from the CI run of 2026-12-20 09:39, the DAC and well
figures from the DAC and supply-ramp benches run alone at each corner after the buffer's start-up
change, and the loop figures from the loop bench run alone at each corner (commit e5f24d3).

| Figure | tt (1.8 V, 27 °C) | ss (1.71 V, 85 °C) | ff (1.89 V, -40 °C) | Bench |
|---|---|---|---|---|
| DCO range over every band and code | 313 to 1004 MHz | 206 to 785 MHz | 480 to 1303 MHz | DCO, loaded as in the IP |
| Fine span over the band step, least in 560 to 720 MHz | 1.95 | 1.58 | 2.16 | DCO |
| n-well forward bias, code 0 to 255 | 0.086 to 0.324 V | 0.082 to 0.308 V | 0.090 to 0.339 V | DAC |
| Worst n-well forward bias while the buffer starts | 0.297 V | 0.267 V | 0.340 V | supply ramp, start deck |
| DAC and buffer settling, full-scale step | 16.1 ns | 20.4 ns | 14.1 ns | DAC |
| Vernier step (worse of 560 and 720 MHz) | 18.4 ps | 23.2 ps | 15.0 ps | TDC |
| Vernier range over the 560 MHz spacing | 1.59 | 2.24 | 1.34 | TDC |
| Bias current | 10.1 µA | 8.6 µA | 12.1 µA | bias |
| Worst phase error over ten cycles after settling from 474 ps | 19 ps | 113 ps | 21 ps | loop, settling run (ring and divider behavioural) |
| Reference spur, transistor run started in lock | -44.7 dBc | -43.5 dBc | -45.3 dBc | loop, transistor run |
| Supply power locked at 640 MHz, outputs loaded | 9.07 mW | 7.22 mW | 11.4 mW | loop, transistor run |

The TDC still decodes a spacing off on a few conversions (late sampler decisions), the ring does
not start from all nodes low or all high, and at ss the loop holds the reference about 100 ps
ahead of the divider edge, or loses lock, depending on the start. These are open and listed with their reasons in `signoff/pending`.

## Plots

`doc/plots/tuning_tt.png` shows the DCO's frequency over every band at codes 0, 128 and 255 at
tt (schematic, DCO bench of the CI run of 2026-12-20 09:39). `doc/plots/lock_tt.png` shows the
settling run at tt: the divider-to-reference error of each cycle and the n-well (schematic, ring
and divider behavioural, loop bench run alone at tt on commit e5f24d3). Both are made by
`doc/plots/make_plots.py` (`make plots`).
