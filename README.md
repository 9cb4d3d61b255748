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
   p[7:0]►│ samplers ├──────────────►│ decode, PI filter,   │           │ 4-stage    ├─────►│ gates +  │
   div   ►│ + vernier│◄── cal ───────┤ band carry           │ code[7:0] │ pseudo-diff│      │ phase    │
          └──────────┘               │                      ├─────┐     └─────▲──────┘      │ buffers  │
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
| codelock_tdc | analog/codelock_tdc.spice | 40-stage vernier with StrongARM arbiters, started by the reference and stopped by `div` through a delay D of four stop-chain stages, the late start into the stop latch, calibration selectors as the first gate of each path (D and K modes), eight samplers of the ring phases on a clock pulse of about a nanosecond and two of the divider outputs, `done` |
| codelock_div | analog/codelock_div.spice | programmable TSPC divider, output retimed on the half-phase after p0 and a copy on the one after p4, an interpolator on every phase so each carries the same load |
| codelock_outgate | analog/codelock_outgate.spice | glitch-free output enable, one per output |
| codelock_phase_buf | analog/codelock_phase_buf.spice | output driver, 100 fF plus four flop clock pins |
| codelock_analog | analog/codelock_analog.spice | top level of the analog blocks |
| controller | rtl/ | TDC decode against the calibrated D with end codes bounded and signed, calibration of D, K and the coarse zero over sixteen words each, PI filter with band carry, co-simulation wrapper |

## Results

Every row of the specification and every row of our own. All figures come from schematic netlists
with junction areas and estimated wire loads (nothing is drawn yet), none from the model (not
built) or an extracted layout. Rows that are not met or not built are pending, with the reason from
`signoff/pending`.

The table comes from the CI run (`bash .ci/run` with an empty HOME) on a fresh clone of commit
e596ec6, started 2026-12-21 19:06 on eight cores, and is written by `doc/results_table.py` from
that run's report. The whole run took 83 min 16 s, over the 60 minutes it must fit in, while
three hand runs of the divider-edge bench's near words shared the machine for its first 25
minutes. The TDC's calibration, 48 conversions of about 30 s of CPU each, runs in the loop bench
and in the divider-edge bench at every corner, and a word of the TDC sweep costs about 26 s. The
run ended SIGNOFF FAIL for two reasons:

- loop_held_offset, a row of our own first run here, missed at tt and ss. It is pending with its
  figures and two recorded attempts (`doc/attempts.md`).
- The divider-edge bench at ss and ff had not finished within its 60 minutes, because its runs
  queued for ngspice slots behind the sweeps and calibrations, so decode_sweep and lock_offset
  have no figure there in this table ("error"). Every bench now gets 110 minutes. The same bench
  run alone at ss and ff on the same netlists (`signoff sim`, 2026-12-21 20:31) is given in the
  paragraph below the table.

The commits after e596ec6 change documents, comments in the TDC netlist, the pending list, the benches' time-outs in
`signoff/codelock.toml` and the README, and have not been through CI.
A reference cycle of the transistor loop cost 75 s of CPU at tt, 61 s at ss and 93 s at ff on
average (worst cycles 130, 101 and 159 s), against about 107, 94 and 130 s with the phase copies
of the run of commit 7dccadc (per-cycle readouts of the loop bench, schematic).

<!-- results table -->
| Row | Limit | Figure | From | Run | Status |
|---|---|---|---|---|---|
| range_low | ≤ 560 MHz | 324.9 at tt, 211.6 at ss, 502.7 at ff | schematic | blocks | met |
| range_high | ≥ 720 MHz | 1093 at tt, 862.2 at ss, 1403 at ff | schematic | blocks | met |
| band_overlap | ≥ 1 | 2.272 at tt, 2.028 at ss, 3.98 at ff | schematic | blocks | met |
| well_max | ≤ 0.35 V | 0.3236 at tt, 0.3084 at ss, 0.3389 at ff | schematic | blocks | met |
| well_min | ≥ 0 V | 0.08587 at tt, 0.08167 at ss, 0.0901 at ff | schematic | blocks | met |
| dac_settle | ≤ 25 ns | 19.98 at tt, 21.55 at ss, 19.15 at ff | schematic | blocks | met |
| tdc_step | ≤ 30 ps | 17.33 at tt, 21.21 at ss, 12.5 at ff | schematic | blocks | met |
| tdc_cover | ≥ 1 | 3.105 at tt, 3.801 at ss, 2.24 at ff | schematic | blocks | met |
| lock_time | ≤ 40 us | none | not built | blocks | pending: model: the event-driven loop model around the controller is not built yet, so lock from enable has no figure |
| lor_flag | ≤ 4 | none | not built | blocks | pending: model: the loss-of-reference detector and the model are not built yet |
| lor_hold | ≤ 0 | none | not built | blocks | pending: model: the loss-of-reference detector and the model are not built yet |
| bandwidth | ≥ 2.4 and ≤ 3.6 MHz | none | not built | blocks | pending: model: the loop model is not built yet; the closed-loop bandwidth has no figure |
| lock_start | ≥ 150 ps | 337 at tt, 343.1 at ss, 321.7 at ff | schematic | loop, whole form | met |
| lock_tt | ≤ 100 ps | 20.51 at tt | schematic | loop, whole form | met |
| lock_all | ≤ 100 ps | 20.51 at tt, 11.58 at ss, 12.28 at ff | schematic | loop, whole form | met |
| model_agree | ≤ 20 % | none | not built | loop | pending: model: the loop model is not built yet, so there is no step response to compare with the transistors |
| min_pulse | ≥ 625 ps | none | not built | pulse (not built) | pending: the pulse runs (band step, output enable, reference loss, started in lock) are not built yet |
| ref_spur | ≤ -35 dBc | -40.81 at tt, -38.87 at ss, -43.03 at ff | schematic | loop, transistor run | met |
| power | ≤ 40 mW | 11.16 at tt | schematic | loop, transistor run | met |
| spacing | ≤ 12 ps | none | not built | spacing (not built) | pending: the spacing bench (DCO, every phase load and the output path, thirty mismatch samples) is not built yet |
| spacing_corners | ≤ 12 ps | none | not built | spacing (not built) | pending: the spacing bench is not built yet |
| jitter | ≤ 20 ps | none | not built | jitter (not built) | pending: the jitter estimate (impulse sensitivity, device noise, TDC and DAC quantisation through the loop) is not built yet |
| jitter_stretch | ≤ 14 ps | none | not built | jitter (not built) | stretch, not run |
| logic_cases | ≥ 10 | none | not built | logic (not built) | pending: the self-checking logic bench around the model is not built yet (sequencer, band search, calibration, lock and loss-of-reference detection, registers come first) |
| logic_bench | ≤ 0 | none | not built | logic (not built) | pending: the logic bench is not built yet |
| logic_reset | ≤ 0 | none | not built | logic (not built) | pending: the reset test of the whole controller in the logic bench is not built yet; the decoder's and the filter's own reset tests run in make test |
| flow_violations | ≤ 0 | none | not built | flow (not built) | pending: the OpenROAD flow of the controller is not built yet |
| setup_slow | ≥ 0 ns | none | not built | flow (not built) | pending: the OpenROAD flow of the controller is not built yet |
| hold_slow | ≥ 0 ns | none | not built | flow (not built) | pending: the OpenROAD flow of the controller is not built yet |
| setup_fast | ≥ 0 ns | none | not built | flow (not built) | pending: the OpenROAD flow of the controller is not built yet |
| hold_fast | ≥ 0 ns | none | not built | flow (not built) | pending: the OpenROAD flow of the controller is not built yet |
| dac_gain | ≥ 40 dB | 49.14 at tt, 46.97 at ss, 51.91 at ff | schematic | blocks | met |
| ramp_well | ≤ 0.35 V | 0.0016 at tt, 0.00136 at ss, 0.00235 at ff | schematic | ramp | met |
| well_start | ≤ 0.35 V | 0.2992 at tt, 0.2782 at ss, 0.3248 at ff | schematic | ramp | met |
| dco_start | ≤ 0 | 0 at tt, 0 at ss, 0 at ff | schematic | dcostart | met |
| dco_monotonic | ≤ 0 | 0 at tt, 0 at ss, 0 at ff | schematic | blocks | met |
| dac_monotonic | ≤ 0 | 0 at tt, 0 at ss, 0 at ff | schematic | dactaps | met |
| tdc_sweep | ≤ 0 | 0 at tt, 0 at ss, 0 at ff | schematic | tdcsweep | met |
| decode_sweep | ≤ 0 | 0 at tt, none at ss, none at ff | schematic | decode | error |
| lock_offset | ≤ 40 ps | 0.3 at tt, none at ss, none at ff | schematic | decode | error |
| bias_current | ≥ 7 and ≤ 13 uA | 10.07 at tt, 8.552 at ss, 12.09 at ff | schematic | bias | met |
| div_count | ≤ 0 | 0 at tt, 0 at ss, 0 at ff | schematic | div | met |
| loop_count | ≤ 0 | 0 at tt, 0 at ss, 0 at ff | schematic | loop, transistor run | met |
| loop_sign | ≥ 1 | 1 at tt, 1 at ss, 1 at ff | schematic | loop, transistor run | met |
| loop_held_words | ≤ 0 | 0 at tt, 0 at ss, 0 at ff | schematic | loop, transistor run | met |
| loop_held_offset | ≤ 15 ps | 19.5 at tt, 21.4 at ss, 8.2 at ff | schematic | loop, transistor run and near words | pending: missed at tt and ss, met at ff, in the CI run of commit e596ec6 (2026-12-21 19:06, schematic): the loop held the reference -16.1, +2.7 and +4.0 ps from the divider edge over the held cycles at tt, ss and ff, while the divider-edge bench's near words, decoded with the loop's own calibration, put the zero at +3.4, +24.1 and +12.2 ps (differences 19.5, 21.4 and 8.2 ps against 15); the loop holds about 20 ps earlier than the bench at tt and ss, and the cause is not traced (the bench drives the divider from kit-buffered phase sources and carries no wire load on div, the IP drives it from the ring with 20 fF) |
| vernier_order | ≤ 0 | 0 at tt, 0 at ss, 0 at ff | schematic | vernier | met |
<!-- end of results table -->

The divider-edge bench run alone at ss and ff on the netlists of the same commit (`signoff sim`,
2026-12-21 20:31, schematic) met both of its rows: decode_sweep 0 at ss and ff, and lock_offset
30.6 ps at ss and 11.7 ps at ff. It took 23 and 27 minutes there, with D, K and the zero octant
of 137, 72 and 4 at ss and 144, 128 and 3 at ff (eighths of a step).

## How the loop is run

The loop bench runs the whole loop on transistors, with the controller co-simulated in Icarus
through ngspice's d_cosim. One run a corner starts with the reference 0.2 DCO period late and the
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
calibration words at the corner (`benches/tdc.sh cal`: sixteen words each in the D, K1 and K2
modes with the reference on `div`), averaged by the controller's own calibration logic, as the
controller will take them after pulling in with the design zero and K = 17. The filter gains are
scaled from their typical values by the measured DCO gain and K. The proportional path takes back
about a quarter of an error a cycle, and the integral's zero sits near 0.34 MHz, so the start's
frequency error is taken up within the ten settling cycles; with half that integral the
proportional path still held the error as a static offset of 15 to 20 ps.

XSPICE lowers ngspice's truncation-error tolerance (trtol) from 7 to 1 in any deck with an A
device, which more than doubled the ring's time points. The deck sets it back with `xtrtol` and
lets a 1 ns step limit bound only the idle power-up. The divider's idle clock-buffer copies carry
a 10 fF stub each, because their 17 ps edges made Newton fail on every ring period at ff. The
loop bench prints the CPU of every reference cycle (`tr_cycle_cpu_worst_s`, `tr_cycle_cpu_mean_s`).

The settling run of the first loop, with behavioural ring and divider fitted at the corner
(`benches/behav/`), stays as `make settle CORNER=...` beside the transistor run for comparison.

## Building and checking

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator, Yosys with
`read_slang`, g++, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command.
`signoff run` closes with one verdict line. Only `SIGNOFF PASS`, its last line, is signed off.
`SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | builds the measurement tool and the controller, runs their unit tests |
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
| blocks | phase loads, the DAC's well window and settling, the vernier's step and range, the DCO over every band at three codes |
| loop | the TDC's calibration words at the corner, then the transistor loop run (below) and beside it the divider-edge bench on the same calibration: the real divider and TDC, seventeen words from the lock point to 1.15 periods late and 0.96 period early and around the zero, through the controller's decoder |
| tdcsweep | the TDC with the reference moved against `div` at 640 MHz in 20 ps steps from 760 ps early to 640 ps late, across the vernier and past both ends, and in 2.5 ns steps over most of the reference period |
| vernier | the vernier in calibration mode over seven start-to-stop delays |
| ramp | supply ramps with `en` low and the well buffer's start |
| bias | the beta multiplier's current, start-up and `bias_ok` |
| div | the divider at N = 14 to 18 up to 850 MHz, its half-phases against half-way |
| dcostart | the ring's start from six states at the IP's phase loads |
| dactaps | the DAC string's taps over every code |

`make signoff` starts sixteen bench runs at once (`signoff run -j 16`). A loop run holds up to
2.4 GB and a TDC deck 1.4 GB, so the benches call ngspice through `benches/bin/ngspice`, which
queues the runs for slots: six for the loop bench's calibration decks, the corner with the longest
transistor run first, three for the transistor runs, and five for every eight cores for every
other bench and the divider-edge decks (niced), about 20 GB at most on eight cores. The wrapper
logs each run's CPU, and every bench prints the sum (`sim_cpu_s`, `sim_runs`).

`signoff/codelock.limits.toml` holds the specification's limits and is copied unchanged from the
locked set. `signoff/codelock.toml` lists the blocks, the benches and our own rows.
`signoff/pending` lists every row, cell and fault that is not met or not built, with its reason.
