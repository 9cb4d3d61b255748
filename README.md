# Codelock

Codelock is a 640 MHz, eight-phase all-digital PLL for SKY130 at 1.8 V. It clocks four serial
receive lanes on a low-power sensor-hub chip from a 40 MHz reference, with integer N of 14 to 18
(560 to 720 MHz). The ring oscillator is tuned coarsely by switched MIM capacitor bands and finely
by forward-biasing the n-well of its own PMOS devices. This is the bulk form of the back-gate
tuning of an FD-SOI ring ("Ultra-low-power frequency synthesizer for long-range 4G/5G radio IoT
transceivers", chapter 2). In FD-SOI the back gate swings over 3 V. In bulk we only have the PMOS
body effect over 0 to 0.35 V of forward bias, so the fine span is a few percent and the band steps
are made small enough for it to cover each of them.

## Block diagram

```
            ref 40 MHz                                                  clk[7:0]
   ref ──►┌──────────┐ coarse, fine  ┌──────────────────────┐ band[6:0] ┌────────────┐      ┌──────────┐
          │   TDC    │ div_s, done   │ controller (SV, ref) ├──────────►│    DCO     │p[7:0]│ output   │──► outputs
   p[7:0]►│ samplers ├──────────────►│ seq, band search,    │           │ 4-stage    ├─────►│ gates +  │
   div   ►│ + vernier│◄── cal ───────┤ decode, PI filter,   │ code[7:0] │ pseudo-diff│      │ phase    │
          └──────────┘               │ lock, LOR, regs      ├─────┐     └─────▲──────┘      │ buffers  │
                                     └──────────▲───────────┘     ▼     ┌─────┴──────┐      └────▲─────┘
                        ┌──────────┐   div      │              ┌──────┐ │ DAC buffer │◄── ibias │ out_en
              p[7:0]──►│ TSPC div ├────────────┘   ratio[4:0] │string├►│ + clamp    │    bias_ok
                        │ N=14..18 │                            └──────┘ └────────────┘  (beta multiplier)
                        └──────────┘
```

| Block | File | Function |
|---|---|---|
| codelock_dco | analog/codelock_dco.spice | four-stage pseudo-differential ring, seven binary MIM band bits, ring PMOS in one n-well on `vwell`, pull-downs gated so the ring has no static state |
| codelock_dac | analog/codelock_dac.spice | res_high_po string from 4.8% to 18% of vdd below vdd, two-level PMOS decoder |
| codelock_dac_amp | analog/codelock_dac_amp.spice | folded-cascode, Miller-compensated unity-gain buffer driving the n-well, clamp to vdd while disabled and until its own bias is up |
| codelock_bias | analog/codelock_bias.spice | beta multiplier, 10 µA, `bias_ok` |
| codelock_tdc | analog/codelock_tdc.spice | 40-stage vernier with StrongARM arbiters, started by the reference and stopped by `div` through a delay D of four stop-chain stages, the late start into the stop latch, calibration selectors as the first gate of each path (D and K modes), eight samplers of the ring phases on a clock pulse of about 2 ns and two of the divider outputs, `done` |
| codelock_div | analog/codelock_div.spice | programmable TSPC divider, output retimed on the half-phase after p0 and a copy on the one after p4, an interpolator on every phase so each carries the same load |
| codelock_outgate | analog/codelock_outgate.spice | glitch-free output enable, one per output |
| codelock_phase_buf | analog/codelock_phase_buf.spice | output driver, 100 fF plus four flop clock pins |
| codelock_analog | analog/codelock_analog.spice | top level of the analog blocks |
| codelock_ctrl | rtl/ | the controller in the reference domain: start-up sequencer with the ring's restart, band search, DCO gain and band steps, pull-in, D and K calibration, gain scaling to two-term values, TDC decode, PI filter with band carry, lock detection, loss-of-reference detection in the divider domain, registers (the datasheet has the register table) |
| codelock_cosim | rtl/ | the decoder and filter as the transistor loop run co-simulates them |
| loop model | model/ | event-driven loop simulator in C++17 around the Verilated controller (below) |

## Results

Every row of the specification and every row of our own. Block, loop and divider-edge figures
come from schematic netlists with junction areas and estimated wire loads (nothing is drawn yet),
the loop-behaviour rows from the loop model on the blocks bench's figures of the same corner, and
none from an extracted layout. Rows that are not met or not built are pending, with the reason
from `signoff/pending`.

The table comes from the CI run (`bash .ci/run` with an empty HOME) on a fresh clone of commit
5b34105, started 2026-12-24 10:41 on eight cores, and is written by `doc/results_table.py` from
that run's report. The run ended SIGNOFF OPEN: every row that is built is met at tt, ss and ff,
every failing row is pending, and the three faults are caught. It took 44 min 46 s of wall time,
within the 60 minutes that CI must keep to, and the loop bench at ff, the longest bench, 36
minutes. The benches' simulations cost 17,282 s of CPU (`sim_cpu_s`): the loop bench 8,633, the
TDC sweep 3,512, blocks 1,461, the calibration bench 1,414 and the rest 2,262, and a reference
cycle of the transistor loop cost 58.5 s at tt, 48.9 s at ss and 71.7 s at ff on average. The run
of a25f07e, two hours earlier on the same circuits, took 37 min 34 s, and that of 5783089, a day
earlier without the well buffer's change and the code-step bench, 79 min 22 s with 105.7 s a
cycle at tt. A run's time on this machine therefore depends mostly on what else its host
carries, and one run within the 60 minutes does not close the run time (doc/attempts.md, run
time).

<!-- results table -->
| Row | Limit | Figure | From | Run | Status |
|---|---|---|---|---|---|
| range_low | ≤ 560 MHz | 324.9 at tt, 211.6 at ss, 502.7 at ff | schematic | blocks | met |
| range_high | ≥ 720 MHz | 1093 at tt, 862.2 at ss, 1403 at ff | schematic | blocks | met |
| band_overlap | ≥ 1 | 2.272 at tt, 2.029 at ss, 3.982 at ff | schematic | blocks | met |
| well_max | ≤ 0.35 V | 0.3236 at tt, 0.3084 at ss, 0.3389 at ff | schematic | blocks | met |
| well_min | ≥ 0 V | 0.08587 at tt, 0.08166 at ss, 0.0901 at ff | schematic | blocks | met |
| dac_settle | ≤ 25 ns | 19.5 at tt, 23.33 at ss, 14.51 at ff | schematic | blocks | met |
| tdc_step | ≤ 30 ps | 17.33 at tt, 21.54 at ss, 12.5 at ff | schematic | blocks | met |
| tdc_cover | ≥ 1 | 3.105 at tt, 3.86 at ss, 2.24 at ff | schematic | blocks | met |
| lock_time | ≤ 40 us | 22.48 at tt, 21.2 at ss, 24.18 at ff | model, on the blocks bench's schematic figures | blocks | met |
| lor_flag | ≤ 4 | 3.999 at tt, 3.999 at ss, 4 at ff | model, on the blocks bench's schematic figures | blocks | met |
| lor_hold | ≤ 0 | 0 at tt, 0 at ss, 0 at ff | model, on the blocks bench's schematic figures | blocks | met |
| bandwidth | ≥ 2.4 and ≤ 3.6 MHz | 2.917 at tt, 2.968 at ss, 3.044 at ff | model, on the blocks bench's schematic figures | blocks | met |
| lock_start | ≥ 150 ps | 323.7 at tt, 333.7 at ss, 321.5 at ff | schematic | loop, whole form | met |
| lock_tt | ≤ 100 ps | 30.86 at tt | schematic | loop, whole form | met |
| lock_all | ≤ 100 ps | 30.86 at tt, 40.41 at ss, 43.75 at ff | schematic | loop, whole form | met |
| model_agree | ≤ 20 % | 5.63 at tt, 5.7 at ss, 5.09 at ff | schematic | loop | met |
| min_pulse | ≥ 625 ps | none | not built | pulse (not built) | pending: the pulse runs (band step, output enable, reference loss, started in lock) are not built yet |
| ref_spur | ≤ -35 dBc | -51.59 at tt, -46.56 at ss, -61.32 at ff | schematic | loop, transistor run | met |
| power | ≤ 40 mW | 11.35 at tt | schematic | loop, transistor run | met |
| spacing | ≤ 12 ps | none | not built | spacing (not built) | pending: the spacing bench (DCO, every phase load and the output path, thirty mismatch samples) is not built yet |
| spacing_corners | ≤ 12 ps | none | not built | spacing (not built) | pending: the spacing bench is not built yet |
| jitter | ≤ 20 ps | none | not built | jitter (not built) | pending: the jitter estimate (impulse sensitivity, device noise, TDC and DAC quantisation through the loop) is not built yet |
| jitter_stretch | ≤ 14 ps | none | not built | jitter (not built) | stretch, not run |
| logic_cases | ≥ 10 | 72 at tt | model and Icarus, committed parameter files | logic | met |
| logic_bench | ≤ 0 | 0 at tt | model and Icarus, committed parameter files | logic | met |
| logic_reset | ≤ 0 | 0 at tt | model and Icarus, committed parameter files | logic | met |
| flow_violations | ≤ 0 | none | not built | flow (not built) | pending: the OpenROAD flow of the controller is not built yet |
| setup_slow | ≥ 0 ns | none | not built | flow (not built) | pending: the OpenROAD flow of the controller is not built yet |
| hold_slow | ≥ 0 ns | none | not built | flow (not built) | pending: the OpenROAD flow of the controller is not built yet |
| setup_fast | ≥ 0 ns | none | not built | flow (not built) | pending: the OpenROAD flow of the controller is not built yet |
| hold_fast | ≥ 0 ns | none | not built | flow (not built) | pending: the OpenROAD flow of the controller is not built yet |
| dac_gain | ≥ 40 dB | 51.37 at tt, 48.92 at ss, 54.71 at ff | schematic | blocks | met |
| dco_monotonic | ≤ 0 | 0 at tt, 0 at ss, 0 at ff | schematic | blocks | met |
| tdc_sweep | ≤ 0 | 0 at tt, 0 at ss, 0 at ff | schematic | tdcsweep | met |
| cal_ends | ≤ 0 | 0 at tt, 0 at ss, 0 at ff | schematic | cal | met |
| decode_sweep | ≤ 0 | 0 at tt, 0 at ss, 0 at ff | schematic | loop, divider-edge bench | met |
| lock_offset | ≤ 40 ps | 20.3 at tt, 23.3 at ss, 13.8 at ff | schematic | loop, divider-edge bench | met |
| loop_count | ≤ 0 | 0 at tt, 0 at ss, 0 at ff | schematic | loop, transistor run | met |
| loop_sign | ≥ 1 | 1 at tt, 1 at ss, 1 at ff | schematic | loop, transistor run | met |
| loop_held_words | ≤ 0 | 0 at tt, 0 at ss, 0 at ff | schematic | loop, transistor run | met |
| loop_held_offset | ≤ 15 ps | 4.8 at tt, 2.6 at ss, 13.5 at ff | schematic | loop, transistor run and divider-edge bench | met |
| div_count | ≤ 0 | 0 at tt, 0 at ss, 0 at ff | schematic | div | met |
| vernier_order | ≤ 0 | 0 at tt, 0 at ss, 0 at ff | schematic | vernier | met |
| dac_monotonic | ≤ 0 | 0 at tt, 0 at ss, 0 at ff | schematic | dactaps | met |
| dco_start | ≤ 0 | 0 at tt, 0 at ss, 0 at ff | schematic | dcostart | met |
| ramp_well | ≤ 0.35 V | 0.0017 at tt, 0.00172 at ss, 0.00241 at ff | schematic | ramp | met |
| well_start | ≤ 0.35 V | 0.2336 at tt, 0.2172 at ss, 0.2618 at ff | schematic | ramp | met |
| well_start_top | ≤ 0.35 V | 0.3295 at tt, 0.3127 at ss, 0.3466 at ff | schematic | ramp | met |
| well_step | ≤ 0.35 V | 0.3264 at tt, 0.3099 at ss, 0.3454 at ff | schematic | wellstep | met |
| bias_current | ≥ 7 and ≤ 13 uA | 10.07 at tt, 8.552 at ss, 12.09 at ff | schematic | bias | met |
<!-- end of results table -->

## How the loop is run

The loop bench runs the whole loop on transistors, with the controller's decoder and loop filter
co-simulated in Icarus through ngspice's d_cosim. One run a corner starts with the reference 0.2 DCO period late and the
filter five codes above the operating code, settles for ten reference cycles, holds for ten, and
then steps the reference a quarter spacing late and on the next edge back. The start error and the
worst error over the held cycles give the lock rows. Every word of the held cycles must be valid
with its fine count inside the vernier, and their mean offset must lie within 15 ps of the lock
offset that the divider-edge bench gives at the same corner; that bench runs beside the
transistor run on the same calibration. The step gives the sign
check, and the spur and power are taken over the longest stretch in which the code stays within
one step.

The run must show a loop that acts, so it starts with a frequency error as well as a phase error.
It powers up once from rest: the supplies rise from 0 V in 1 ns, `en` follows, and the ring starts
at 250 ns, once `bias_ok` is up and the well has settled (the run stops if the well's means over the
two 30 ns windows before differ by 1 mV or more). It then pauses at the first rising divider edge
30 ns after the ring starts and measures the ring period at the preset code. The reference period
is aimed at N ring periods at the operating code, that is N times the measured period scaled by
f / (f - 5 g), with g the DCO gain of the operating band from the DCO bench, and the run prints
the aimed error in ppm and in ps a cycle. A filter that stopped would therefore drift out of lock,
and the first cycles of the runs do drift so, 12 to 17 ps a cycle, before the code moves. The
ring runs at the measured period once the TDC converts only because the phase samplers' clock is
a short pulse: while it followed the reference, the samplers loaded the phases for half of every
cycle and the ring ran about 0.5 MHz slower, which cancelled most of the aimed error.

The TDC's vernier stops on the divider's own edge delayed by D, so in lock the fine count alone is
the error and no phase sampler takes part. D, K and the coarse zero come from the TDC's
calibration words at the corner (`benches/tdc.sh cal`, with the reference on `div`), averaged
by the controller's own calibration logic over sixteen words a mode, as the controller takes
them after pulling in with the design zero and K = 17. The bench converts four D words and one
word in each K mode, and gives each word to the calibration in turn until its mode has sixteen,
because a noise-free simulation repeats a word: in the CI run of ccd47ef all sixteen D words and
all four words of each K mode read the same word at every corner, and the shorter calibration
gives the same D, K and zero octant there (136, 88 and 3 at tt, 144, 72 and 5 at ss, 144, 120
and 3 at ff, calibration decks run alone on that run's corner files, 2026-12-23). Each of the
calibration's three decks opens with a D conversion that is not counted, because a deck's first
D word, which follows no conversion, once read one count above the rest. The
controller scales the filter gains from K and the DCO gain in its NORM register and rounds each
to a two-term value, KP = L 2^28 / (dco_gain K) and KI = 3 KP / 64. The `cal` bench takes the same
calibration at both ends of the range, 560 MHz (N = 14) and 720 MHz (N = 18), and row cal_ends
requires the controller to accept both.

The loop bench co-simulates the whole controller (`codelock_ctrl`). It starts in tracking
through its own register bus in preset mode, so it scales its gains itself, and the model
replays the run on a parameter file written from the same run. Before CI took this form it met
every loop row at ss (lock 37.9 ps, held offset 1.4 ps from the divider-edge bench's lock point,
model within 4.63%) and tt (39.7 ps, 9.9 ps, 6.31%) on bcc9f72, and at ff (41.8 ps, 11.8 ps,
5.40%) on d9d9ea2, schematic. Earlier runs at ss had held about 50 ps off,
because the DCO saw the controller's reset band and code through the power-up instead of the
preset, and the ring then settled away from the period that the run measured at its start
(`doc/attempts.md`). `LOOP_CTRL=0` runs only the decoder and the loop filter, with gains that the
bench scales.

XSPICE lowers ngspice's truncation-error tolerance (trtol) from 7 to 1 in any deck with an A
device, which more than doubled the ring's time points. The deck sets it back with `xtrtol` and
lets a 1 ns step limit bound only the idle power-up. The divider's idle clock-buffer copies carry
a 10 fF stub each, because their 17 ps edges made Newton fail on every ring period at ff. The
loop bench prints the CPU of every reference cycle (`tr_cycle_cpu_worst_s`, `tr_cycle_cpu_mean_s`).

The settling run of the first loop, with behavioural ring and divider fitted at the corner
(`benches/behav/`), stays as `make settle CORNER=...` beside the transistor run for comparison.

## Loop model

`model/` is an event-driven loop simulator in C++17 around the controller, which is Verilated
from `rtl/` at build time. It holds no figure of its own: every block figure comes from the
parameter file that the `blocks` bench writes at the corner, and the model refuses a file with a
missing or garbled line, naming the file and line.

The events are the reference edges, the crossings of the eight ring phases, the divider edges,
the TDC's `done`, and the bias and ring start-up. Between events the ring's phase is the integral
of its frequency, taken in closed form. Within a band the frequency is a quadratic in the well
code through three neighbouring table points, and the well follows each DAC code step as
c(t) = c + (c0 - c) exp(-t / dac_tau), so the integral of a + b c(t) + q c(t)^2 has three exact
terms and a crossing is found by Newton's method on it. A band change takes effect at once. The
divider counts p0 crossings to N and gives `div` div_delay after the p0 crossing that ends the
count, and `div4` div4_delay after the p4 crossing that follows.

The TDC converts on every rising reference edge. The count is the vernier bench's fit,
delay / step + offset, rounded and bounded by the ends of the chain, so the stop path's own delay
behind `div` is tdc_d_ps less the offset in picoseconds, and a word with the reference on the
divider edge reads tdc_d_ps / step. A start or stop that is already high when the clear ends (at
the reference edge) sets its latch at once, which is how the transistor TDC reads a late
reference as the late end and takes wrong calibration words out of lock. The late start sets the
stop latch tdc_early_ns after the start, and `done` comes tdc_done_ns after the reference in lock,
later by as much as the stop is late. The samplers take the phases and both divider outputs at
the start. In the calibration modes the start is `div` (D) or p2, and the stop is `div` + D, p3
(K1) or p4 (K2).

| Command | What it gives |
|---|---|
| `codelock_model figures PARAMS` | lock from enable over N = 14 to 18, the ring 1.5% fast and slow and the divider at eight phases of its cycle when the ring starts (80 runs); the reference stopped at eight points of the divider cycle, stuck high, stuck low and cut to 0.5 ns runts (11 runs, lor at the pin, code moves until the reference returns 16 cycles later); the closed-loop response at N = 16 to 80 ps of phase modulation from 0.2 to 14 MHz, with the -3 dB point, the margin from H / (1 - H) and the peaking |
| `codelock_model replay PARAMS ...` | a transistor run's start in preset mode, in the run's own table format (`edge code err_ps valid inside`) |
| `codelock_model lock PARAMS --ratio N [--scale S] [--divider-start C]` | one lock from enable, cycle by cycle, with the ring scaled by S and the divider count C when the ring starts |
| `codelock_model bench PARAMS` | CPU time of a 40 us lock against the simulated time |

In replay the ring runs warm from time zero at the preset band and code, scaled to the measured
ring period, and the divider is placed so that its edge comes the start's picoseconds before the
first reference edge that the tracking controller converts. The registers are written in preset
mode before enable, and the replay stops with an error if tracking begins from any other band or
code than the preset.

The unit tests (`make model-test`) have known answers: the divider's edges at a flat 640 MHz
counted exactly and spaced exactly 16 periods, the phase integral across a code step against a
fine sum, TDC words three steps either side of the lock point and at both ends, the K words of a
spacing and two, a loss flagged by a two-edge detector 1.2 cycles after the first missing edge,
and a linear PI loop whose -3 dB point must lie within 5% of its closed form

H(z) = L / (1 + L), L = (g / f0) z^-1 (kp + ki / (1 - z^-1)) (T - tau (1 - a)(1 - z^-1) / (1 - a z^-1)) / (z - 1), a = exp(-T / tau).

The development parameter files in tests/cases/model/ are hand-made from the README's figures
of the CI run of 7054645 (schematic) by their generator, not from a `blocks` run.

## Building and checking

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator, Yosys with
`read_slang`, g++, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command.
`signoff run` closes with one verdict line. Only `SIGNOFF PASS`, its last line, is signed off.
`SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | builds the measurement tool, the controller and the loop model, and runs their unit tests |
| `make model` | the loop model, build/bin/codelock_model |
| `make model-test` | the model's unit tests |
| `make model-bench` | the run time of a 40 us lock as a ratio to simulated time |
| `make model-sim` | the loop locking from enable through the model at tt, code and error per cycle |
| `make blocks` | the `blocks` bench at the typical corner (`signoff sim`) |
| `make sim` | the loop bench at the typical corner, printing its figures |
| `make settle CORNER=ss` | the loop bench with the behavioural settling run beside it |
| `make check` | the above tests, then `signoff run` on every configuration in `signoff/` (this is what CI runs) |
| `make tdc-sweep CORNER=ss` | the TDC sweep bench's span in 2 ps steps (711 words, about 5 hours of CPU a corner), recorded in `doc/tdc_sweep.md` |
| `make decode-sweep CORNER=ss` | the divider-edge bench's dense set (115 words in three decks, to 1.5 periods either side) on the loop bench's calibration, without the transistor run, recorded in `doc/decode_sweep.md` |
| `make crossings` | each block's shortest bench at the corner crossings, recorded in `doc/crossings.md` |

The benches of `signoff/codelock.toml` are one script, `benches/codelock.sh`, with a mode for each:

| Bench | What it runs |
|---|---|
| blocks | phase loads, the DAC's well window and settling, the vernier's step and range, two D words and an early reference, the divider's delays at N = 16, the time to `bias_ok`, the DCO over every band at three codes and its start, then the loop model on those figures |
| loop | the TDC's calibration words at the corner, then the transistor loop run (below) and beside it the divider-edge bench on the same calibration: the real divider and TDC, sixteen words in one deck, 30 ps apart around the zero and on to 1.15 periods late and 0.96 period early, through the controller's decoder |
| tdcsweep | the TDC with the reference moved against `div` at 640 MHz from 760 ps early to 640 ps late, in 60 ps steps and then in 20 ps steps across the vernier to 80 ps past both its ends as the first steps found them, and in 2.5 ns steps over most of the reference period |
| vernier | the vernier in calibration mode over seven start-to-stop delays |
| ramp | supply ramps with `en` low and the well buffer's start |
| bias | the beta multiplier's current, start-up and `bias_ok` |
| div | the divider at N = 14 to 18 up to 850 MHz, its half-phases against half-way |
| dcostart | the ring's start from six states at the IP's phase loads |
| dactaps | the DAC string's taps over every code |
| cal | the TDC's calibration words at 560 MHz (N = 14) and 720 MHz (N = 18), each table through the controller's own calibration |
| logic | once, with no corner: 72 self-checking cases that close the controller's loops around the model on the parameter files of every corner in tests/cases/logic/, and the controller's reset test in Icarus; a case that fails for a known cause is listed with its reason in tests/logic/known_misses.txt |

`make signoff` starts sixteen bench runs at once (`signoff run -j 16`). A loop run holds up to
2.4 GB and a TDC deck 1.4 GB, so the benches call ngspice through `benches/bin/ngspice`, which
queues the runs for one slot a core, a waiting run of higher rank first: the loop bench's
transistor runs, then its short runs, its calibration decks (each corner claims its rank until
its decks hold slots, ff before tt before ss) and its divider-edge decks, then the TDC sweep,
then every other bench. The wrapper
logs each run's CPU, and every bench prints the sum (`sim_cpu_s`, `sim_runs`).

`signoff/codelock.limits.toml` holds the specification's limits and is copied unchanged from the
locked set. `signoff/codelock.toml` lists the blocks, the benches and our own rows.
`signoff/pending` lists every row, cell and fault that is not met or not built, with its reason.
