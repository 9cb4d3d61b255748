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
yet. Every figure below comes from the CI run on a fresh clone of commit e596ec6, started
2026-12-21 19:06, which ran every bench at every corner in 83 min 16 s, except the divider-edge
figures at ss and ff: that bench timed out there in the CI run and its figures come from the same
bench run alone on the same netlists (`signoff sim`, 2026-12-21 20:31).

| Figure | tt (1.8 V, 27 °C) | ss (1.71 V, 85 °C) | ff (1.89 V, -40 °C) | Bench |
|---|---|---|---|---|
| DCO range over every band and code | 325 to 1093 MHz | 212 to 862 MHz | 503 to 1403 MHz | blocks, DCO loaded as in the IP |
| Fine span over the band step, least in 560 to 720 MHz | 2.27 | 2.03 | 3.98 | blocks |
| n-well forward bias, code 0 to 255 | 0.086 to 0.324 V | 0.082 to 0.308 V | 0.090 to 0.339 V | blocks, DAC |
| DAC and buffer settling, full-scale step | 20.0 ns | 21.5 ns | 19.1 ns | blocks, DAC |
| Vernier step | 17.3 ps | 21.2 ps | 12.5 ps | blocks, vernier in the K1 mode |
| Vernier range over the 560 MHz spacing | 3.11 | 3.80 | 2.24 | blocks, vernier |
| Vernier reach from the lock point, late and early, at 640 MHz | 324 and 373 ps | 439 and 429 ps | 249 and 265 ps | tdcsweep |
| Reference against the divider edge where the decoded error is zero | 0.3 ps | 30.6 ps | 11.7 ps | decode |
| Worst n-well forward bias while the buffer starts | 0.299 V | 0.278 V | 0.325 V | ramp |
| Failed ring starts of six | 0 | 0 | 0 | dcostart |
| Divider count error, transistor run | 0 | 0 | 0 | loop |
| Start error, then worst error over ten held cycles | 337 ps, then 20.5 ps | 343 ps, then 11.6 ps | 322 ps, then 12.3 ps | loop |
| Mean held offset of the reference against the divider edge | -16.1 ps | +2.7 ps | +4.0 ps | loop |
| Reference spur | -40.8 dBc | -38.9 dBc | -43.0 dBc | loop |
| Supply power at 640 MHz, outputs loaded | 11.2 mW | 9.1 mW | 13.9 mW | loop |

The loop run starts with the reference 0.2 period late and the filter five codes above the
operating code. It settles in about seven cycles, holds every word inside the vernier, and corrects
a quarter-spacing step late and one back with the right sign at every corner (code changes of -3
and +5 at tt, -4 and +4 at ss, -5 and +4 at ff). The held codes settled one to three codes above
the preset at tt and ss and on it at ff, not five below it as the reference was aimed. A hand run
of the loop bench at tt showed why: the ring ran about 1 MHz slower once the TDC converted than
when the run measured it before the reference started, with the well unchanged. The reference spur
is some 30 dB higher than with the TDC on the divider's half-phases. The likely cause, not yet
traced, is that the phase samplers now take the ring phases directly and kick them at every
reference edge. It meets the -35 dBc row with 3.9 dB to spare at ss. At tt and ss the loop holds
about 20 ps earlier than the divider-edge bench finds the decoded zero, which misses our own 15 ps
row and is open in `signoff/pending`.

## Plots

`doc/plots/tuning_tt.png` shows the DCO's frequency over every band at codes 0, 128 and 255 at
tt (schematic, DCO bench of the CI run of 2026-12-20 09:39, the ring before its start fix and
the divider's equal phase loads). `doc/plots/lock_tt.png` shows the settling run at tt of the
first loop: the divider-to-reference error of each cycle and the n-well (schematic, ring and
divider behavioural, loop bench run alone at tt on commit e5f24d3). Neither has been made again
for this design. Both are made by
`doc/plots/make_plots.py` (`make plots`).
