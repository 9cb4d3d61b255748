# Divider-edge sweeps

The divider-edge bench (`benches/decode.sh` around `benches/decode.sp`) runs the TDC and the real
divider on shared phase nets at 640 MHz, N = 16, and moves the reference out from the divider
edge as a drifting reference would. Each word goes through the controller's own decoder
(`codelock_tdc_norm`). The bench prints decode_fails (dropped words within one period, falls,
jumps of a spacing beyond the reference's own move, wrong signs beyond an eighth of a period,
unsaturated words beyond one and an eighth periods) and the static offset of the reference
against the divider edge where the decoded error crosses zero (row lock_offset, 40 ps).

A word costs about 70 s of CPU at tt and 75 s at ss, because the counter needs all sixteen DCO
cycles of every conversion. CI therefore runs a sparse set, and `make decode-sweep CORNER=...`
the dense one.

| Set | Reference offsets | Words | Where |
|---|---|---|---|
| CI | 25 ps steps to 125 ps either side, 300 ps steps from 300 ps to 2.1 ns either side | 24 | `signoff run` (rows decode_sweep, lock_offset) |
| dense | 25 ps steps to 0.6 period either side, 120 ps steps out to 1.5 periods | 105 | `make decode-sweep CORNER=...` |

## Runs

| Corner | Set | Run | decode_fails | Offset | Source |
|---|---|---|---|---|---|
| tt | dense | `signoff sim ... decode --corner tt`, 2026-12-20 22:08 to 23:18, 8086 s of CPU | 0 of 100 words | +10.8 ps | schematic |
| ss | dense | not run | | | |
| ff | dense | not run | | | |

The tt run printed decode_fails = 8 and an offset of 84.8 ps, because the bench's estimate of K
summed the fine-count changes of runs that move in opposite directions, which cancelled (K = 10
in place of 13). The figures above come from the same simulated words analysed again with the
corrected estimate (`decode.sh table`), with the jump check counting only the excess over the
reference's own move. The TDC in that run still had the interpolator replica with 1.68 µm
pfets, since changed to the divider's 2.52 µm. The CI set's figures at every corner are in the
README's results table.
