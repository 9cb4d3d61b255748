#!/usr/bin/env python3
# Hand-made development parameter files for the loop model, from the README's figures of the CI
# run of 7054645 (schematic): the TDC step and the range ends at each corner. Bands follow
# f = F / (1 + a b), the capacitance growing by one unit a band, and the fine span over the codes
# is two local band steps, slightly concave. Figures the README does not give are the interface
# example's typical values, scaled with the TDC step at ss and ff. Usage: make_params.py DIR
import sys

CORNERS = {
    # step_ps, range_low, range_high, dac_settle_ns
    "tt": (17.33, 324.9, 1093.0, 19.98),
    "ss": (21.54, 211.6, 862.2, 21.55),
    "ff": (12.5, 502.7, 1403.0, 19.15),
}
TYPICAL_STEP = 17.33


def fine(code, span):
    x = code / 255
    return 1 + span * (x + 0.2 * x * (1 - x))


def write(directory, corner):
    step, low, high, settle = CORNERS[corner]
    scale = step / TYPICAL_STEP
    top_span = 0.03
    top = high / fine(255, top_span)
    a = (top / low - 1) / 127
    lines = [
        f"# {corner}: hand-made development input from the README's figures of the CI run of",
        "# 7054645 (schematic), written by make_params.py; not a blocks bench run",
        f"corner = {corner}",
        "vdd = 1.8" if corner == "tt" else f"vdd = {1.71 if corner == 'ss' else 1.89}",
        "ref_mhz = 40",
        "tdc_stages = 40",
        f"tdc_step_ps = {step}",
        "tdc_offset_steps = -1.5",
        f"tdc_d_ps = {20.2 * step:.1f}",
        f"tdc_early_ns = {1.2 * scale:.2f}",
        f"tdc_done_ns = {6.3 * scale:.2f}",
        f"div_delay_ps = {180 * scale:.0f}",
        f"div4_delay_ps = {180 * scale:.0f}",
        f"dac_tau_ns = {4.0 * settle / 19.98:.2f}",
        f"dac_settle_ns = {settle}",
        f"bias_ok_us = {1.2 * scale:.2f}",
        f"dco_start_ns = {12 * scale:.1f}",
    ]
    for band in range(128):
        coarse = top / (1 + a * band)
        span = 2 * a / (1 + a * band)
        for code in (0, 128, 255):
            lines.append(f"band {band} {code} {coarse * fine(code, span):.3f}")
    with open(f"{directory}/params_{corner}.txt", "w") as out:
        out.write("\n".join(lines) + "\n")


for name in CORNERS:
    write(sys.argv[1] if len(sys.argv) > 1 else ".", name)
