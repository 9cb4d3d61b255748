# Codelock datasheet

Codelock is a 640 MHz, eight-phase all-digital PLL for SKY130 at 1.8 V ±5%, -40 to 85 °C. A
40 MHz reference and an integer N of 14 to 18 give 560 to 720 MHz on eight outputs spaced by an
eighth of a period. The ring is tuned by seven bits of switched MIM capacitance and finely by the
forward bias of its own n-well, which a resistor-string DAC and a buffer hold between 0 and 0.35 V
below the PMOS sources.

This edition of the datasheet covers the closed loop with the TDC stopped on the divider's own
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
yet. Every figure below comes from the CI run on a fresh clone of commit 7054645, started
2026-12-22 05:49, which ran every bench at every corner in 51 min 8 s.

| Figure | tt (1.8 V, 27 °C) | ss (1.71 V, 85 °C) | ff (1.89 V, -40 °C) | Bench |
|---|---|---|---|---|
| DCO range over every band and code | 325 to 1093 MHz | 212 to 862 MHz | 503 to 1403 MHz | blocks, DCO loaded as in the IP |
| Fine span over the band step, least in 560 to 720 MHz | 2.27 | 2.03 | 3.98 | blocks |
| n-well forward bias, code 0 to 255 | 0.086 to 0.324 V | 0.082 to 0.308 V | 0.090 to 0.339 V | blocks, DAC |
| DAC and buffer settling, full-scale step | 20.0 ns | 21.5 ns | 19.1 ns | blocks, DAC |
| Vernier step | 17.3 ps | 21.5 ps | 12.5 ps | blocks, vernier in the K1 mode |
| Vernier range over the 560 MHz spacing | 3.11 | 3.86 | 2.24 | blocks, vernier |
| Vernier reach from the lock point, late and early, at 640 MHz | 325 and 372 ps | 441 and 430 ps | 249 and 262 ps | tdcsweep |
| Reference against the divider edge where the decoded error is zero (line fitted to the words near it) | +20.3 ps | +23.3 ps | +13.8 ps | loop, divider-edge bench |
| Worst n-well forward bias while the buffer starts | 0.299 V | 0.278 V | 0.325 V | ramp |
| Failed ring starts of six | 0 | 0 | 0 | dcostart |
| Divider count error, transistor run | 0 | 0 | 0 | loop |
| Start error, then worst error over ten held cycles | 335 ps, then 15.4 ps | 344 ps, then 25.3 ps | 321 ps, then 22.2 ps | loop |
| Mean held offset of the reference against the divider edge | +9.4 ps | +23.1 ps | +16.6 ps | loop |
| Reference spur | -51.5 dBc | -46.9 dBc | -71.1 dBc | loop |
| Supply power at 640 MHz, outputs loaded | 11.2 mW | 9.1 mW | 13.9 mW | loop |

The loop run starts with the reference 0.2 period late and the filter five codes above the
operating code. In its first cycles the error grows by 12 to 17 ps a cycle, as the aimed
frequency error makes it, before the first code reaches the ring. The code then settles within a
step in nine to ten cycles, every held word is valid and inside the vernier, and the loop
corrects a quarter-spacing step late and one back on the next edge with the right sign at every
corner (code changes of -5 and +3 at tt, -4 and +4 at ss, -5 and +2 at ff, 0.61 to 1.43 of the
proportional path's share). The held codes sit within three codes of the operating code (143,
179 and 129). The held offsets lie 10.9, 0.2 and 2.8 ps from the divider-edge bench's zero on the
same calibration. The phase samplers are clocked by a pulse of about 2 ns, so they load
the ring phases only briefly in each reference cycle, and the reference spur has 11.9 dB to spare
at ss.

## Plots

`doc/plots/tuning_tt.png` shows the DCO's frequency over every band at codes 0, 128 and 255 at
tt, and `doc/plots/lock_tt.png` the transistor loop run at tt: the reference against the divider
edge at each reference edge, and the n-well (schematic, both from the CI run of commit 555ae8a,
whose DCO bench and tt transistor run, on the same calibration, gave the figures above).
Both are made by `doc/plots/make_plots.py` (`make plots RUN=...`).
