#!/usr/bin/env python3
"""Writes the README's results table from one signoff run: report.json, spec/values.csv, the limits and signoff/pending."""
import argparse
import csv
import json
import pathlib
import sys
import tomllib

BEGIN = "<!-- results table -->"
END = "<!-- end of results table -->"

# the loop bench's transistor run, its whole form at every corner, and the divider-edge bench
# that it runs on its own calibration
LOOP_RUN = {
    "start_err_ps": "loop, whole form",
    "lock_err_ps": "loop, whole form",
    "spur_dbc": "loop, transistor run",
    "power_mw": "loop, transistor run",
    "tr_count_error": "loop, transistor run",
    "tr_sign_ok": "loop, transistor run",
    "tr_held_bad_words": "loop, transistor run",
    "tr_held_offset_diff_ps": "loop, transistor run and divider-edge bench",
    "decode_fails": "loop, divider-edge bench",
    "offset_abs_ps": "loop, divider-edge bench",
}
NOT_BUILT = ("jitter", "spacing", "pulse", "flow")

# figures that are not a netlist's: the loop model, run by the blocks bench on that bench's
# schematic figures, and the logic bench's cases around the model with their own parameter files
def figure_source(bench, figure, netlists):
    if bench == "blocks" and figure.startswith("model_"):
        return "model, on the blocks bench's schematic figures"
    if bench == "logic":
        return "model and Icarus, committed parameter files"
    return netlists


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    unit = spec.get("unit", "")
    return (" and ".join(parts) + (f" {unit}" if unit else "")).strip()


def printed_figures(out, bench, figure):
    found = []
    for corner in ("tt", "ss", "ff"):
        log = out / "spec" / bench / corner / "command.log"
        if not log.exists():
            continue
        for line in log.read_text().splitlines():
            parts = line.split()
            if len(parts) == 3 and parts[0] == figure and parts[1] == "=":
                found.append((corner, float(parts[2])))
                break
    return found


def table(out, root):
    specs = []
    for name in ("signoff/codelock.limits.toml", "signoff/codelock.toml"):
        specs += tomllib.loads((root / name).read_text()).get("spec", [])
    values = {}
    with open(out / "spec" / "values.csv") as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], []).append(row)
    report = json.loads((out / "report.json").read_text())
    status = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    pending = {}
    for line in (root / "signoff" / "pending").read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key.startswith("codelock:spec:"):
            pending[key.split(":")[2]] = reason.strip()

    lines = ["| Row | Limit | Figure | From | Run | Status |", "|---|---|---|---|---|---|"]
    for spec in specs:
        name = spec["name"]
        bench, figure = spec["figure"].split(".", 1)
        rows = values.get(name, [])
        shown = ", ".join(f"{float(r['value']):.4g} at {r['where']}" for r in rows) or "none"
        source = figure_source(bench, figure, ", ".join(sorted({r["netlist"] for r in rows})) or "not built")
        if not rows:
            # a row that missed a corner's figure has none in values.csv, so the corners that
            # printed one are read from their command logs
            printed = printed_figures(out, bench, figure)
            if printed:
                missing = [c for c in ("tt", "ss", "ff") if c not in dict(printed)]
                shown = ", ".join(f"{value:.4g} at {corner}" for corner, value in printed)
                shown += "".join(f", none at {corner}" for corner in missing)
                source = figure_source(bench, figure, "schematic")
        run = LOOP_RUN.get(figure, bench)
        if bench in NOT_BUILT and not rows:
            run = f"{bench} (not built)"
        item = status.get(name, {})
        state = item.get("status", "not run")
        if name in pending:
            state = "pending: " + pending[name]
        elif state == "pass":
            state = "met"
        if spec.get("stretch"):
            state = "stretch, " + state
        lines.append(f"| {name} | {limit_text(spec)} | {shown} | {source} | {run} | {state} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", type=pathlib.Path, help="the run's folder, build/signoff/codelock")
    parser.add_argument("--root", type=pathlib.Path, default=pathlib.Path("."))
    parser.add_argument("--write", type=pathlib.Path, help="replace the table between the markers of this file")
    args = parser.parse_args()
    text = table(args.out, args.root)
    if not args.write:
        print(text)
        return
    readme = args.write.read_text()
    if BEGIN not in readme or END not in readme:
        sys.exit(f"results_table.py: no table markers in {args.write}")
    head, rest = readme.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    args.write.write_text(head + BEGIN + "\n" + text + "\n" + END + tail)


if __name__ == "__main__":
    main()
