# TDC sweeps

The TDC samples the eight phases on the rising reference edge and registers the octant on the
falling edge. That register picks the stop phase of the next conversion, so the edge selector
is static while the delayed phase copies arrive. The vernier then measures from the reference
to the first rising edge of the phase after the previous octant. A word is decoded with the
stop phase taken from the coarse bits of the word before it, as the controller does.

`make tdc-sweep CORNER=...` runs the full sweep: the reference in 2 ps steps over two spacings
around p0, at 560 and 720 MHz, upwards, each word checked against the reference delay. CI runs
the dense part only (`tdc.sh ci`, within 30 ps of each sampler instant, every second window
downwards). A word fails when it is dropped (no `done`, or a fine code of 0 or 40), when its
fine bits are not a clean thermometer code, when it decodes more than two vernier steps from
the reference delay once the mean offset is removed, or when it decodes more than a step below
the word before it in delay order.

## Runs

| Corner | Run | Conversions | Figures |
|---|---|---|---|
| tt | not run | | |
| ss | not run | | |
| ff | not run | | |

The full sweep has not been run on the current design. At about 45 s of CPU a conversion (the
deck's 5 ps step limit), its 400 conversions take about 5 CPU hours a corner.
