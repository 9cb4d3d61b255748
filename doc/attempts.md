# Recorded attempts

Rows of the specification that missed their limit, with each attempt at them. A row that three
attempts and an analysis show out of reach stays in `signoff/pending` and is printed as unmet with
its best figure.

## dac_settle (at most 25 ns, DAC and buffer after a full-scale code step)

| # | Change | tt | ss | ff | Run |
|---|---|---|---|---|---|
| 1 | First cut: res_high_po string at 41 to 58 µA, folded-cascode buffer with indirect compensation | 25.7 ns | 29.1 ns | 20.1 ns | DAC bench (`benches/dac.sh`), schematic |
| 2 | String shunted harder (101 Ω a group, 156 to 229 µA), which settles the string alone in 8.8 ns at ss | 23.3 ns | 29.2 ns | not run | DAC bench, schematic |
| 3 | Top tap moved from 1.5% to 4.8% of vdd below vdd, so the output PMOS keeps about 80 mV, and the DAC's tap and group switches doubled in width so the tap recovers faster from the input pair's kick | 19.0 ns | 21.7 ns | 15.8 ns | DAC bench, schematic |

The third attempt meets the row at every corner. It gives up fine-tuning span: the well now spans
0.08 to 0.32 V of forward bias at ss instead of 0.03 to 0.31 V, which the band overlap row
absorbs.

## lock_tt (at most 100 ps, worst error over the last ten reference cycles at tt)

| # | Change | Figure at tt | Run |
|---|---|---|---|
| 1 | First settling run: ring and divider behavioural, started from ngspice's operating point, KP and KI at 1.5 and 2 times the filter's defaults, 18.5 reference cycles | 132 ps (mean -57 ps) | loop bench, settling run, CI run of 2026-12-20 09:39 |
| 2 | Power-up from rest with the ring started at 250 ns, the well buffer biased from `en`, the output path left out of the settling run | 474 ps, not settled: 120% overshoot and a tail near -110 ps | loop bench, settling run at tt alone (`benches/loop.sh`), 2026-12-20 13:20 |
| 3 | The reference locked one spacing after p0 (onto the divider edge at tt), KP at the filter's default and KI at about half of it, 28.5 reference cycles | 19.3 ps (mean 10.9 ps), settled within six cycles | loop bench, settling run at tt alone (`benches/loop.sh`), 2026-12-20 14:11 |

The third attempt meets the row at tt.

## lock_all (at most 100 ps at tt, ss and ff, settling run)

| # | Change | tt | ss | ff | Run |
|---|---|---|---|---|---|
| 1 | Reference locked one spacing after p0, on a sampler instant, to cancel the offset at tt | 19.3 ps | 113 ps alone; ran off to -3.3 ns under signoff's settings | 21.5 ps | loop bench alone at each corner (commit e5f24d3) and the CI run of commit 52527c8 |
| 2 | Lock point at mid-octant, divider retimed on an interpolated half-phase with a replica in the TDC's phase copies, stop selected from the registered octant, 40-stage StrongARM vernier, saturating decoder, one power-up a run, 20.5 cycles | not finished | not finished after 66 minutes of CPU | not finished after 66 minutes of CPU | CI run on a fresh clone, 2026-12-20 23:52, stopped before the settling runs ended |

The second attempt has no figure. The settling run is out of CI until it is made cheaper, and
the row stays pending.

## tdc_sweep (no wrong word within 4 ps of each sampler instant at 720 MHz)

| # | Change | tt | ss | ff | Run |
|---|---|---|---|---|---|
| 1 | One-hot selector decoding the live sampler latches, 24-stage vernier | 4 | 77 | 5 | CI run 2026-12-20 09:39 (2 ps over two spacings) |
| 2 | Stop from the octant registered on the falling reference edge, 40-stage StrongARM vernier, CI sweep within 4 ps of each instant at 720 MHz | bench failed (decode of the table) | not read | 24 (4 missed, 20 wrong) | CI run 2026-12-20 23:52, stopped; its decks carry two runs each, so the second run's first word follows a stale octant |

The bench fault of the second attempt (two runs in one deck) is understood, and a deck for each
run mends it, but that version has not been run.
