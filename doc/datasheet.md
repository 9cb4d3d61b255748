# Codelock datasheet

Codelock is a 640 MHz, eight-phase all-digital PLL for SKY130 at 1.8 V ±5%, -40 to 85 °C. A
40 MHz reference and an integer N of 14 to 18 give 560 to 720 MHz on eight outputs spaced by an
eighth of a period. The ring is tuned by seven bits of switched MIM capacitance and finely by the
forward bias of its own n-well, which a resistor-string DAC and a buffer hold between 0 and 0.35 V
below the PMOS sources.

The controller (`codelock_ctrl`) starts the loop from enable: it waits for the bias, starts the
ring (and restarts a ring that gives no divider edge), searches the band, measures the DCO gain
and the band steps, pulls in, calibrates the TDC and scales its own filter gains, then tracks.
Its loss-of-reference detector runs on the divider output and freezes the code without a
reference edge. The transistor loop run co-simulates the controller's decoder and filter with
gains scaled by the bench; the start-up, calibration, loss of reference and bandwidth come from
the loop model around the Verilated controller.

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
| div | out | divider output, to the controller's `div_clk` |

## Controller pins (codelock_ctrl)

| Pin | Direction | Function |
|---|---|---|
| ref_clk | in | reference; the TDC word is registered on its falling edge and the code loads on the rising edge |
| div_clk | in | divider output `div`, clocks the loss-of-reference detector only |
| rst_n | in | asserted asynchronously, released synchronously in each domain |
| bus_write, bus_addr[2:0], bus_wdata[31:0], bus_rdata[31:0] | in, out | register bus on the rising reference edge, read combinationally |
| bias_ok | in | from the bias block |
| bias_en, dco_en, out_en | out | bias and DAC buffer on, ring on, output enable to the output gates |
| ratio[4:0], band[6:0], code[7:0] | out | N, ring band, n-well DAC code |
| tdc_cal[1:0] | out | TDC mode on cal1, cal0 |
| coarse[7:0], fine[39:0], div_s[1:0], done | in | TDC word |
| locked, lor | out | pins that need no reference clock; `locked` is low while `lor` is set |
| cal_fail[1:0], state[3:0] | out | also in STATUS |

## Registers

| Addr | Name | Fields |
|---|---|---|
| 0 | CTRL | [0] enable, [1] out_enable, [6:2] ratio (reset 16), [7] manual, [8] hold, [9] preset |
| 1 | GAIN | [4:0] kp_a, [9:5] kp_b, [11:10] kp_s, [16:12] ki_a, [21:17] ki_b, [23:22] ki_s |
| 2 | BAND | [6:0] band, written in manual or preset mode, reads the band in use (reset 64) |
| 3 | CODE | [7:0] code, likewise (reset 128) |
| 4 | STATUS | [0] locked, [1] lor, [3:2] cal_fail, [7:4] state, read only |
| 5 | NORM | [8:0] K and [17:9] D in eighths of a fine step, [25:18] dco_gain, [28:26] zero octant |
| 6 | BSTEP | [7:0] band step up, [15:8] band step down, in codes (reset 80 each) |

A gain is 2^a + s 2^b in 2^-16 code for each eighth of a fine step of error, with kp_s or ki_s 00
for 2^a alone, 01 to add and 11 to subtract. dco_gain is the DCO's phase drift in a reference
cycle for one code, in 2^-15 of a DCO period (about 80 at tt). The calibration writes GAIN, NORM
and BSTEP. Software writes to them are taken only while hold is set or enable is low. With
preset set when enable rises, the controller skips the start-up and calibration and tracks from
BAND, CODE, NORM and BSTEP as written, after scaling its gains from NORM. NORM must therefore be
written before preset is set (or while enable is low), and tracking begins once the gains come
from the NORM that is held.

The gains aim at a proportional loop gain of 0.22 a reference cycle, KP = 0.22 2^28 / (dco_gain K),
with KI = 3 KP / 64, each rounded to the nearest two-term value. A cycle of the filter is two
shifts and an add a path, with no multiplier.

## Sequencer

| State | Code | What happens |
|---|---|---|
| off | 0 | enable low |
| bias | 1 | waits for `bias_ok` |
| start | 2 | ring on; with no divider edge in 8 reference cycles the ring is parked for a cycle and started again, and after three starts `cal_fail` = 3 |
| band search | 3 | binary search on the band, by divider counts and then by the drift of the coarse TDC code |
| DCO gain | 4 | DCO gain over a full span of codes, the band steps at both neighbours, gain scaling; a preset start waits here for its gains |
| pull-in | 5 | loop with the design zero (20 steps) and K = 17, until 32 words in a row lie within 3 steps with the integrator steady (at most 512 cycles) |
| calibrate | 6 | code held at the integrator's value, sixteen D words and sixteen of each K word, then the gains are scaled again from the measured K |
| track | 7 | PI loop; a carry off either end of the code moves the band and re-centres by the measured step, which the settled integrator refreshes |
| hold | 8 | CTRL hold or loss of reference: filter and code frozen |
| fail | 9 | code parked at 128; `cal_fail` 1 no band in range, 2 K out of 4 to 40 steps or a calibration refused, 3 ring did not start |
| manual | 10 | BAND and CODE follow the registers |

Enable low returns the sequencer to off from any state. The ring and bias stop, the band search
is held idle at band 64 and the calibration's progress is cleared, so the next enable starts the
whole sequence afresh. A band suits one N, so a new ratio written during the band search, pull-in,
calibration or tracking starts a new band search and calibration. `out_en` stays low until the
loop tracks again and `locked` until lock is declared at the new N. A ratio written in hold waits
for the release. In fail and manual a new ratio goes to the divider and nothing else changes, and
a failed start is retried by dropping enable and raising it again.

`locked` rises after 64 words in a row within 4 steps and falls after 4 words beyond 16 steps.
A loss of reference clears the count, so lock is declared afresh after the reference returns.
The loss-of-reference detector toggles a flop on every reference edge that carries a word with
`done`, synchronises it into the divider domain on the falling divider edge, and raises `lor`
after two divider cycles without a toggle. Before tracking, a 3-bit Gray count of every reference
edge takes its place, through the same synchronisers, and `lor` rises after two silent divider
cycles, or three while the band search may have the divider over twice the reference. `lor` sets
the hold asynchronously, and the hold is released after eight good reference edges.

## Loop figures from the model

The model runs the Verilated controller against the blocks' figures at each corner, from the
parameter files that the `blocks` bench wrote at commit da09c37 (tests/cases/logic/, schematic),
with the controller at its gain aim of 0.22 (`codelock_model figures`, 2026-12-23 05:30).

| Figure | tt | ss | ff |
|---|---|---|---|
| Lock from enable, worst of N = 14 to 18, ring 1.5% fast and slow, eight divider phases | 22.5 us | 21.5 us | 24.2 us |
| Reference cycles from the first missing edge to `lor` at the pin, worst of eleven losses | 3.9994 | 3.9993 | 3.9996 |
| Code changes after the first missing edge to the end of the loss | 0 | 0 | 0 |
| Closed-loop -3 dB bandwidth at N = 16 | 3.06 MHz | 2.99 MHz | 3.07 MHz |
| Phase margin and peaking | 58°, 1.4 dB | 56°, 1.6 dB | 56°, 1.5 dB |

The worst loss to flag is the reference cut to 0.5 ns runts. The first runt still carries the
last good word's toggle, so `lor` comes a cycle later than for a stopped reference (3.0 cycles).
It also loads the code that word set, which is not counted as a change.
Lock takes about 8 us in the band search, 5 us for the DCO gain and band steps, 3 us to pull in,
3 us to calibrate and 2 us to declare lock, against a budget of 12 us for the start.

## Operating figures

Schematic figures with junction areas and estimated wire loads. Nothing is drawn or extracted
yet. Every figure below comes from the CI run on a fresh clone of commit 7054645, started
2026-12-22 05:49, which ran every bench at every corner in 51 min 8 s, except the n-well rows
marked (*), which come from the CI run of commit a25f07e, started 2026-12-24 09:08, after the
well buffer's pull-down and Miller capacitor changed.

| Figure | tt (1.8 V, 27 °C) | ss (1.71 V, 85 °C) | ff (1.89 V, -40 °C) | Bench |
|---|---|---|---|---|
| DCO range over every band and code | 325 to 1093 MHz | 212 to 862 MHz | 503 to 1403 MHz | blocks, DCO loaded as in the IP |
| Fine span over the band step, least in 560 to 720 MHz | 2.27 | 2.03 | 3.98 | blocks |
| n-well forward bias, code 0 to 255 (*) | 0.086 to 0.324 V | 0.082 to 0.308 V | 0.090 to 0.339 V | blocks, DAC |
| Worst n-well forward bias after a step up to code 255 (*) | 0.326 V | 0.310 V | 0.345 V | wellstep |
| DAC and buffer settling, full-scale step (*) | 19.5 ns | 23.3 ns | 14.5 ns | blocks, DAC |
| Vernier step | 17.3 ps | 21.5 ps | 12.5 ps | blocks, vernier in the K1 mode |
| Vernier range over the 560 MHz spacing | 3.11 | 3.86 | 2.24 | blocks, vernier |
| Vernier reach from the lock point, late and early, at 640 MHz | 325 and 372 ps | 441 and 430 ps | 249 and 262 ps | tdcsweep |
| Reference against the divider edge where the decoded error is zero (line fitted to the words near it) | +20.3 ps | +23.3 ps | +13.8 ps | loop, divider-edge bench |
| Worst n-well forward bias while the buffer starts at code 128 (*) | 0.234 V | 0.217 V | 0.262 V | ramp |
| Worst n-well forward bias while the buffer starts at code 255 (*) | 0.330 V | 0.313 V | 0.347 V | ramp |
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
