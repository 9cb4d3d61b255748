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
