#!/usr/bin/env python3
"""Results table for the README from a signoff run: spec/values.csv, report.json and the limits."""
import csv
import json
import pathlib
import sys
import tomllib

# which of the loop bench's two runs makes each loop figure
LOOP_RUN = {
    "start_err_ps": "loop, settling run (ring and divider behavioural, fitted at the corner)",
    "lock_err_ps": "loop, settling run (ring and divider behavioural, fitted at the corner)",
    "spur_dbc": "loop, transistor run started in lock",
    "power_mw": "loop, transistor run started in lock",
    "tr_count_error": "loop, transistor run started in lock",
    "tr_sign_ok": "loop, transistor run started in lock",
}


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    unit = spec.get("unit", "")
    return (" and ".join(parts) + (f" {unit}" if unit else "")).strip()


def main():
    out = pathlib.Path(sys.argv[1])
    root = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else pathlib.Path(".")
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

    print("| Row | Limit | Figure | From | Run | Status |")
    print("|---|---|---|---|---|---|")
    for spec in specs:
        name = spec["name"]
        bench, figure = spec["figure"].split(".", 1)
        rows = values.get(name, [])
        shown = ", ".join(f"{float(r['value']):.4g} at {r['where']}" for r in rows) or "none"
        netlist = sorted({r["netlist"] for r in rows}) or ["not built"]
        run = LOOP_RUN.get(figure, bench)
        if bench in ("jitter", "spacing", "pulse", "logic", "flow") and not rows:
            run = f"{bench} (not built)"
        item = status.get(name, {})
        state = item.get("status", "not run")
        if name in pending:
            state = "pending: " + pending[name]
        elif state == "pass":
            state = "met"
        if spec.get("stretch"):
            state = "stretch, " + state
        print(f"| {name} | {limit_text(spec)} | {shown} | {', '.join(netlist)} | {run} | {state} |")


if __name__ == "__main__":
    main()
