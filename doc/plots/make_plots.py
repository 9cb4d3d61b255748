#!/usr/bin/env python3
"""Plots for the datasheet from the tables of a signoff run (make plots)."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    rows = []
    names = None
    for line in pathlib.Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if names is None:
            names = fields
            continue
        if len(fields) != len(names):
            sys.exit(f"make_plots: ragged row in {path}")
        rows.append([float(x) for x in fields])
    if not rows:
        sys.exit(f"make_plots: no rows in {path}")
    return {name: [row[i] for row in rows] for i, name in enumerate(names)}


def tuning(bands_file, out):
    table = read_table(bands_file)
    codes = sorted(set(table["code"]))
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for code in codes:
        pairs = sorted((b, f) for b, c, f in zip(table["band"], table["code"], table["freq_mhz"]) if c == code)
        ax.plot([p[0] for p in pairs], [p[1] for p in pairs], label=f"code {int(code)}")
    ax.axhspan(560, 720, color="0.9", zorder=0, label="560 to 720 MHz")
    ax.set_xlabel("band")
    ax.set_ylabel("frequency (MHz)")
    ax.set_title("DCO tuning, schematic, typical corner")
    ax.legend(fontsize=8)
    ax.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(out)


def lock(run_file, title, out):
    table = read_table(run_file)
    time = table["time"]

    def edges(name):
        values = table[name]
        found = []
        for k in range(1, len(values)):
            level = 0.5 * max(values)
            if values[k - 1] < level <= values[k]:
                t0, t1 = time[k - 1], time[k]
                found.append(t0 + (level - values[k - 1]) / (values[k] - values[k - 1]) * (t1 - t0))
        return found

    ref = edges("v(ref)")
    div = edges("v(div)")
    if not ref or not div:
        sys.exit(f"make_plots: no reference or divider edges in {run_file}")
    errors = []
    for t in ref:
        nearest = min(div, key=lambda d: abs(d - t))
        errors.append((t - nearest) * 1e12)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    top.plot(range(len(errors)), errors, marker="o")
    top.axhspan(-100, 100, color="0.9", zorder=0)
    top.set_ylabel("reference - divider (ps)")
    top.set_title(title)
    top.grid(True, linewidth=0.3)
    well = table["v(xip.vwell)"]
    start = ref[0]
    cycles = [(t - start) / 25e-9 for t in time]
    shown = [w for c, w in zip(cycles, well) if -0.5 <= c <= len(errors) - 0.5]
    bottom.plot(cycles, well, linewidth=0.6)
    if shown:
        margin = max(0.005, 0.1 * (max(shown) - min(shown)))
        bottom.set_ylim(min(shown) - margin, max(shown) + margin)
    bottom.set_xlabel("reference cycles from the start")
    bottom.set_ylabel("n-well (V)")
    bottom.grid(True, linewidth=0.3)
    bottom.set_xlim(-0.5, len(errors) - 0.5)
    fig.tight_layout()
    fig.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bands", required=True)
    parser.add_argument("--lock", required=True, help="a loop run's table: time, v(ref), v(div), v(xip.vwell)")
    parser.add_argument("--lock-title", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    tuning(args.bands, out / "tuning_tt.png")
    lock(args.lock, args.lock_title, out / "lock_tt.png")


if __name__ == "__main__":
    main()
