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
| coarse[7:0], fine[23:0], div_s[1:0], done | out | TDC word, valid while done is high, held until the next rising ref edge |
| bias_ok | out | bias current above half its nominal value |

## Operating figures

FIGURES_TABLE
