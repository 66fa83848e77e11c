#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py: block benches at crossing corners, judged by the rows
# ------------------------------------------------------------------------------
"""Run each bench of tests/cases/crossings.toml at each of its corners with `signoff sim`, one at a time, and
judge every printed figure that a row of signoff/norva.toml (or its locked limits) holds. Writes
build/crossings/table.md and values.csv; exits 1 if a run fails or a row is missed."""

import argparse
import csv
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# figures shown beside the rows: what a designer reads first for each bench
INFO = {
    "pfd": ["updn_width_diff_ps", "supply_ua"],
    "div": ["div2_fmax_ghz", "div2_duty_pct", "supply_ua"],
    "div16": ["div16_ratio", "fb_duty_pct", "supply_ua"],
    "obuf": ["skew_ps", "swing_v", "supply_ua"],
    "bias": ["i_vco_ua", "i_div_ua", "i_buf_ua", "i_ota_ua", "i_cp_ua", "i_cp_r_v"],
    "cp": ["mismatch_pct"],
    "spe": ["spe_450_signed_ps", "spe_850_signed_ps", "spe_1250_signed_ps", "spe_trim_worst_ps", "pd_gain"],
    "vco": ["kvco_mhz_per_v", "band4g", "swing_vpk", "ivco_ma"],
}


def load(path):
    with open(ROOT / path, "rb") as f:
        return tomllib.load(f)


def rows_by_figure():
    """Every [[spec]] of the sign-off configuration and its includes, by figure."""
    conf = load("signoff/norva.toml")
    specs = list(conf.get("spec", []))
    inc = conf.get("include")
    for path in ([inc] if isinstance(inc, str) else inc or []):
        specs += load(path).get("spec", [])
    rows = {}
    for s in specs:
        if s.get("stretch") or s.get("samples"):
            continue
        rows.setdefault(s["figure"], []).append(s)
    return rows


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    if lo is not None and hi is not None:
        return f"{lo}-{hi} {unit}".strip()
    return (f">= {lo} {unit}" if lo is not None else f"<= {hi} {unit}").strip()


def met(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def run(config, name, bench, corner, keep):
    """One bench at one corner; returns (figures, seconds, error or None). The run's log is kept in keep."""
    t0 = time.time()
    proc = subprocess.run(["signoff", "sim", config, bench, "--corner", corner], cwd=ROOT,
                          capture_output=True, text=True)
    seconds = time.time() - t0
    log = ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / bench / corner / "run.log"
    figures = {}
    if log.exists():
        text = log.read_text(errors="replace")
        (keep / f"{bench}_{corner}.log").write_text(text)
        for line in text.splitlines():
            m = FIGURE.match(line)
            if m:
                try:
                    figures[m.group(1)] = float(m.group(2))
                except ValueError:
                    pass
    error = None
    if proc.returncode != 0:
        tail = (proc.stdout + proc.stderr).strip().splitlines()[-1:] or ["no output"]
        error = f"signoff sim exited {proc.returncode}: {tail[0][:160]}"
    elif not figures:
        error = "no figure printed"
    return figures, seconds, error


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--config", default="tests/cases/crossings.toml")
    ap.add_argument("--bench", action="append", help="only these benches (repeatable)")
    ap.add_argument("--corner", action="append", help="only these corners (repeatable)")
    ap.add_argument("--out", default="build/crossings")
    args = ap.parse_args()

    conf = load(args.config)
    name = conf.get("name", Path(args.config).stem)
    corners = [c for c in conf["corner"] if not args.corner or c["name"] in args.corner]
    benches = [b["name"] for b in conf["bench"] if not args.bench or b["name"] in args.bench]
    rows = rows_by_figure()
    out = ROOT / args.out
    (out / "logs").mkdir(parents=True, exist_ok=True)

    results = {}
    for b in benches:
        for c in corners:
            figs, sec, err = run(args.config, name, b, c["name"], out / "logs")
            results[b, c["name"]] = (figs, sec, err)
            print(f"{b} {c['name']}: {sec:.0f} s" + (f", {err}" if err else ""), flush=True)

    misses = 0
    extracted = [c["name"] for c in conf.get("cell", []) if c.get("layout") or c.get("extracted")]
    drawn = (f"Extracted {', '.join(extracted)} (capacitance only), the other blocks schematic" if extracted
             else "Schematic")
    lines = ["# NORVA crossing corners", "",
             f"{drawn}: each block's shortest bench at the crossings of the specification's ranges, run by "
             f"`make crossings` (benches/crossings.py, {args.config}, `signoff sim` one run at a time). "
             "Rows are those of signoff/norva.toml and its locked limits; a failed run is a miss.", "",
             "| Corner | Process | Supply | Temperature | R and C |", "|---|---|---|---|---|"]
    for c in corners:
        lines.append(f"| {c['name']} | {c['process']} | {c['vdd']} V | {c['temp']} C | {c.get('res', 'typical')} |")
    lines += ["", "| Bench | Figure | Limit | " + " | ".join(c["name"] for c in corners) + " |",
              "|---|---|---|" + "---|" * len(corners)]
    with open(out / "values.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["bench", "corner", "figure", "value", "row", "state", "seconds"])
        for b in benches:
            judged = [(fig.split(".", 1)[1], r) for fig, rs in rows.items() if fig.split(".", 1)[0] == b for r in rs]
            shown = judged + [(n, None) for n in INFO.get(b, [])]
            for fig, row in shown:
                cells = []
                for c in corners:
                    figs, sec, err = results[b, c["name"]]
                    if err and fig not in figs:
                        cell, state = ("run failed" if row else "-"), ("miss" if row else "")
                    elif fig not in figs:
                        cell, state = ("not printed" if row else "-"), ("miss" if row else "")
                    else:
                        v = figs[fig]
                        state = ("met" if met(row, v) else "miss") if row else ""
                        cell = f"{v:.4g}" + (" **miss**" if state == "miss" else "")
                    misses += state == "miss"
                    cells.append(cell)
                    w.writerow([b, c["name"], fig, figs.get(fig, ""), row["name"] if row else "", state,
                                f"{sec:.1f}"])
                label = f"{row['name']} ({fig})" if row else fig
                lines.append(f"| {b} | {label} | {limit_text(row) if row else ''} | " + " | ".join(cells) + " |")
    lines += ["", "Seconds of `signoff sim` a run (one ngspice process):", "",
              "| Bench | " + " | ".join(c["name"] for c in corners) + " |", "|---|" + "---|" * len(corners)]
    for b in benches:
        lines.append(f"| {b} | " + " | ".join(f"{results[b, c['name']][1]:.0f}" for c in corners) + " |")
    errors = [f"- {b} at {c}: {e}" for (b, c), (_, _, e) in results.items() if e]
    if errors:
        lines += ["", "Runs that failed:", ""] + errors
    lines += ["", f"Rows missed: {misses}; runs failed: {len(errors)}."]
    (out / "table.md").write_text("\n".join(lines) + "\n")
    print(f"crossings: {misses} rows missed, {len(errors)} runs failed; {out / 'table.md'}")
    return 1 if misses or errors else 0


if __name__ == "__main__":
    sys.exit(main())
