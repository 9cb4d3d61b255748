# TDC sweeps

The TDC samples the eight phases on the rising reference edge and registers the octant on the
falling edge. That register picks the stop phase of the next conversion, so the edge selector
is static while the delayed phase copies arrive. The vernier then measures from the reference
to the first rising edge of the phase after the previous octant. A word is decoded with the
stop phase taken from the coarse bits of the word before it, as the controller does.

Three sweeps share one bench, `tdcsweep`, and differ only in their set of reference delays:

| Set | Reference delays | Conversions a corner | Where |
|---|---|---|---|
| CI | 4 ps steps within 4 ps of each of the eight sampler instants, at 720 MHz | 24 | `signoff run` (row tdc_sweep) |
| instants | 2 ps steps within 30 ps of each sampler instant, at 560 and 720 MHz | 496 | `make tdc-instants CORNER=...` |
| full | 2 ps steps over two spacings around p0, at 560 and 720 MHz | about 400 | `make tdc-sweep CORNER=...` |

Every second window of the CI and instants sets is swept downwards, so a stale selection is met
from both sides. A word fails when it is dropped (no `done`, or a fine code of 0 or 40), when its
fine bits are not a clean thermometer code, when it decodes more than two vernier steps from
the reference delay once the mean offset is removed, or when it decodes more than a step below
the word before it in delay order.

## Runs

| Corner | Run | Conversions | Figures |
|---|---|---|---|
| tt | not run | | |
| ss | not run | | |
| ff | not run | | |

Neither the instants set nor the full sweep has been run on the current design. A conversion
costs about 50 s of CPU at tt with the deck's 5 ps step limit (vernier bench, 14 conversions in
922 s), so the full sweep takes about 5.5 CPU hours a corner and the instants set about 7. That
is why CI keeps only three delays around each instant at the faster frequency.
