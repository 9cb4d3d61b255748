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
| codelock_tdc | analog/codelock_tdc.spice | eight phase samplers, octant registered on the falling reference edge, phase copies with the divider's interpolator and flop, 40-stage vernier with StrongARM arbiters, divider samples, `done`, calibration mode |
| codelock_div | analog/codelock_div.spice | programmable TSPC divider, output retimed on the half-phase after p0 and a copy on the one after p4, every phase loaded alike |
| codelock_outgate | analog/codelock_outgate.spice | glitch-free output enable, one per output |
| codelock_phase_buf | analog/codelock_phase_buf.spice | output driver, 100 fF plus four flop clock pins |
| codelock_analog | analog/codelock_analog.spice | top level of the analog blocks |
| controller | rtl/ | TDC decode (stop phase from the previous word, lock point at mid-octant, saturating unwrap), PI filter with band carry, co-simulation wrapper |

## Results

Every row of the specification and every row of our own. All figures come from schematic netlists
with junction areas and estimated wire loads (nothing is drawn yet), none from the model (not
built) or an extracted layout. The loop rows name the run of the loop bench that made them (see
below). Rows that are not met or not built are pending, with the reason from `signoff/pending`.

The figures below come from the CI run (`bash .ci/run` with an empty HOME) on a fresh clone of
commit ca0f639, started 2026-12-20 23:52 on eight cores. It was stopped after 93 minutes,
before every bench had ended, because its settling runs had not finished after 66 minutes of CPU
at ss and ff and its tt transistor run was lost to an out-of-memory kill (other ngspice runs
shared the machine). The settling run and the divider-edge bench were then taken out of CI,
and the short benches given fewer ngspice slots, so the CI run of this commit has not been
measured. The tt transistor run was made again on the same loop bench, started 2026-12-21 00:22
(2756 s of CPU for the transistor run). The table is typed
from the runs' printed figures; `doc/results_table.py` writes it from the report of a complete
run. Blank cells were not measured.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| range_low | ≤ 560 MHz | 320.0 | | | blocks | met at tt |
| range_high | ≥ 720 MHz | 1042 | | | blocks | met at tt |
| band_overlap | ≥ 1 | 2.354 | | | blocks | met at tt |
| well_max | ≤ 0.35 V | 0.3235 | 0.3081 | 0.3389 | blocks | met |
| well_min | ≥ 0 V | 0.0857 | 0.0814 | 0.0900 | blocks | met |
| dac_settle | ≤ 25 ns | 16.44 | 20.37 | 14.66 | blocks | met |
| tdc_step | ≤ 30 ps | 15.38 | 19.18 | 10.75 | blocks | met |
| tdc_cover | ≥ 1 | 2.757 | 3.437 | 1.927 | blocks | met |
| vernier_order | ≤ 0 | 0 | 0 | 0 | blocks (same deck as vernier) | met |
| tdc_sweep | ≤ 0 | bench failed | | 24 | tdcsweep | pending |
| decode_sweep | ≤ 0 | 0 (dense, 100 words) | | | decode, outside CI | pending |
| lock_offset | ≤ 40 ps | 10.8 (dense) | | | decode, outside CI | pending |
| dac_gain | ≥ 40 dB | 55.5 | | | blocks | met at tt |
| ramp_well | ≤ 0.35 V | 0.00236 | 0.00199 | 0.00349 | ramp | met |
| well_start | ≤ 0.35 V | 0.2958 | 0.2660 | 0.3360 | ramp | met |
| dco_start | ≤ 0 | 0 | 0 | 0 | dcostart | met |
| dco_monotonic | ≤ 0 | 0 | | | blocks | met at tt |
| dac_monotonic | ≤ 0 | 0 | 0 | | dactaps | met at tt and ss |
| loop_count | ≤ 0 | 0 | 0 | 0 | loop, transistor run | met |
| loop_sign | ≥ 1 | 1 | 1 | 1 | loop, transistor run | met |
| ref_spur | ≤ -35 dBc | -63.65 | -68.45 | -66.54 | loop, transistor run | met |
| power | ≤ 40 mW | 11.70 | | | loop, transistor run | met |
| lock_start, lock_tt, lock_all | | | | | loop, settling run (outside CI) | pending |

Every other row of the specification (the model, pulse, spacing, jitter, logic and flow rows) is
not built yet and pending. The bias and divider benches had not run when the CI run was stopped;
the divider bench gave 0 wrong counts at every corner when it was designed (commit 75bf7be).

## How the loop is run

The loop bench runs the whole loop on transistors, with the controller co-simulated in Icarus
through ngspice's d_cosim. One run a corner starts 0.2 DCO period from the lock point, settles for
ten reference cycles, holds for ten, and then steps the reference a quarter spacing late and two
edges later back. The start error and the worst error over the held cycles give the lock rows.
The step gives the sign check, and the spur and power are taken over the longest stretch in which
the code stays within one step.

XSPICE lowers ngspice's truncation-error tolerance (trtol) from 7 to 1 in any deck with an A
device, which more than doubled the ring's time points. The deck sets it back with `xtrtol` and
lets a 1 ns step limit bound only the idle power-up. A reference cycle then costs about 70 s of
CPU at tt and 60 s at ss, but about 190 s at ff, so 23.5 cycles at ff would hold CI for over 80
minutes. CI therefore runs the whole form at tt and ss and a short form at ff: ten cycles started
at the lock point with the step at edge 4 and back at edge 7, which gives the count, sign, spur
and power but no lock figures. `make lock CORNER=ff` runs the whole form.

| Form | Corners in CI | Cycles | What it shows |
|---|---|---|---|
| whole | tt, ss | 23.5 | start error, worst error over ten held cycles, count, sign and size of both corrections, spur, power |
| short | ff | 10.5 | count, sign and size of both corrections, spur, power |

Every run starts from the operating band and code that the DCO bench finds for 640 MHz with the
ring loaded as the IP loads it (`benches/phase_load.sh`), and from K that the TDC measures in its
calibration mode. It powers up once from rest: the supplies rise from 0 V in 1 ns, `en` follows,
and the ring starts at 250 ns, once `bias_ok` is up and the well has settled (the run stops if the
well's means over the two 30 ns windows before differ by 1 mV or more). The run then pauses at
the first rising divider edge 30 ns after the ring starts, measures the ring period, sets the
reference period to N of them and places the reference source's delay (`alter`). The divider edge
is the lock point, because the divider retimes on the half-phase after p0 through the same
interpolator and flop that each of the TDC's phase copies carries. The filter gains are scaled
from their typical values by the measured DCO gain and K, as the calibration will do once the
sequencer exists.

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
| `make lock CORNER=ff` | the loop bench's whole form at a corner that CI runs in its short form |
| `make settle CORNER=ss` | the loop bench with the behavioural settling run beside it |
| `make check` | the above tests, then `signoff run` on every configuration in `signoff/` (this is what CI runs) |
| `make tdc-sweep CORNER=ss` | the TDC over two spacings in 2 ps steps, recorded in `doc/tdc_sweep.md` |
| `make tdc-instants CORNER=ss` | the TDC in 2 ps steps within 30 ps of each sampler instant at 560 and 720 MHz, about 4.7 hours of CPU a corner |
| `make decode-sweep CORNER=ss` | the divider-edge bench's dense set (113 words in three decks), recorded in `doc/decode_sweep.md` |
| `make crossings` | each block's shortest bench at the corner crossings, recorded in `doc/crossings.md` |

The benches of `signoff/codelock.toml` are one script, `benches/codelock.sh`, with a mode for each:

| Bench | What it runs |
|---|---|
| blocks | phase loads, the DAC's well window and settling, the vernier's step and range, the DCO over every band at three codes |
| loop | the transistor loop run (below) |
| tdcsweep | the TDC at -12, 0 and +12 ps of each sampler instant at 720 MHz, each run led in by a settling conversion |
| decode | the divider-edge bench: the real divider and TDC, ten words through the controller's decoder, K from a calibration word |
| vernier | the vernier in calibration mode over seven start-to-stop delays |
| ramp | supply ramps with `en` low and the well buffer's start |
| bias | the beta multiplier's current, start-up and `bias_ok` |
| div | the divider at N = 14 to 18 up to 850 MHz, its retiming against the TDC's replica |
| dcostart | the ring's start from six states at the IP's phase loads |
| dactaps | the DAC string's taps over every code |

`make signoff` starts sixteen bench runs at once (`signoff run -j 16`). A loop run holds up to
2.4 GB and a TDC deck 1.4 GB, so the benches call ngspice through `benches/bin/ngspice`, which
queues the runs for six slots (loop) and for five slots for every eight cores (every other bench,
niced), about 20 GB at most on eight cores.

`signoff/codelock.limits.toml` holds the specification's limits and is copied unchanged from the
locked set. `signoff/codelock.toml` lists the blocks, the benches and our own rows.
`signoff/pending` lists every row, cell and fault that is not met or not built, with its reason.
