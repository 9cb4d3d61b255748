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
                p0,p4──►│ TSPC div ├────────────┘   ratio[4:0] │string├►│ + clamp    │    bias_ok
                        │ N=14..18 │                            └──────┘ └────────────┘  (beta multiplier)
                        └──────────┘
```

| Block | File | Function |
|---|---|---|
| codelock_dco | analog/codelock_dco.spice | four-stage pseudo-differential ring, seven binary MIM band bits, ring PMOS in one n-well on `vwell` |
| codelock_dac | analog/codelock_dac.spice | res_high_po string from 4.8% to 18% of vdd below vdd, two-level PMOS decoder |
| codelock_dac_amp | analog/codelock_dac_amp.spice | folded-cascode, Miller-compensated unity-gain buffer driving the n-well, clamp to vdd while disabled |
| codelock_bias | analog/codelock_bias.spice | beta multiplier, 10 µA, `bias_ok` |
| codelock_tdc | analog/codelock_tdc.spice | eight phase samplers, delayed-phase selector, 24-stage vernier, divider samples, `done`, calibration mode |
| codelock_div | analog/codelock_div.spice | programmable TSPC divider, output retimed to p0 and a copy to p4 |
| codelock_outgate | analog/codelock_outgate.spice | glitch-free output enable, one per output |
| codelock_phase_buf | analog/codelock_phase_buf.spice | output driver, 100 fF plus four flop clock pins |
| codelock_analog | analog/codelock_analog.spice | top level of the analog blocks |
| controller | rtl/ | TDC decode, PI filter with band carry, co-simulation wrapper |

## Results

RESULTS_TABLE

## How the loop is run

The whole loop on transistors, with the controller co-simulated in Icarus through ngspice's
d_cosim, needs about 3.3 s of CPU for every nanosecond at tt (about 1,900 devices, 70 accepted
time points a nanosecond). Settling from 0.2 DCO period off and holding for ten cycles takes
about 600 ns after the divider's warm-up, which is over 30 minutes a corner. We therefore use the
two runs that the specification allows in its place, and each figure names its run.

| Run | What is transistors | What it shows |
|---|---|---|
| settling run | TDC, DAC, buffer, bias, output gates and drivers; the ring and divider are behavioural models fitted at the same corner to their own benches (`benches/behav/`) | the start error, settling and the worst error over the last ten reference cycles |
| transistor run | every block | ten reference cycles started in lock, a quarter spacing late: the divider count, the first correction's sign, the reference spur and the power |

Both runs start from the operating band and code that the DCO bench finds for 640 MHz with the
ring loaded as the IP loads it (`benches/phase_load.sh`), and from K that the TDC measures in its
calibration mode. A first pass of each run finds the divider edge with the reference held low,
and the reference is then placed against it. The filter gains are scaled from their typical
values by the measured DCO gain and K, as the calibration will do once the sequencer exists.

## Building and checking

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator, Yosys with
`read_slang`, g++, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command.
`signoff run` closes with one verdict line. Only `SIGNOFF PASS`, its last line, is signed off.
`SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | builds the measurement tool and the controller, runs their unit tests |
| `make blocks` | every block bench at the typical corner (`signoff sim`) |
| `make sim` | the transistor loop at the typical corner, printing the lock figures |
| `make check` | the above tests, then `signoff run` on every configuration in `signoff/` (this is what CI runs) |

`signoff/codelock.limits.toml` holds the specification's limits and is copied unchanged from the
locked set. `signoff/codelock.toml` lists the blocks, the benches and our own rows.
`signoff/pending` lists every row, cell and fault that is not met or not built, with its reason.
