#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results_table.py: the table of results from a sign-off run's values, for the README and the datasheet
# ------------------------------------------------------------------------------
"""Writes a Markdown table of every row of the sign-off configurations from the values that `signoff run` left.

    python3 doc/results_table.py [BUILD]      (BUILD defaults to build/signoff)

For each configuration signoff/NAME.toml with a BUILD/NAME/spec/values.csv, and each row of that configuration
(its locked limits and its own rows, in file order): the limit; at each corner the worst value over its
temperatures and samples (the highest for a row with a maximum, the lowest for a row with a minimum, the span for
a row with both); the netlist that the values came from, as signoff names it; and the state: met, stretch, or not
met with the row's key in signoff/pending. A row with no value in the run says so. It reads figures only: the
verdict is signoff's.
"""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

# What each bench simulates beyond the netlist that signoff names (NORVA architecture, section Benches)
SOURCE = {
    "model": "model fitted to the corner's block runs",
    "noise": "model, with device noise from the schematic",
    "loop": "run B: all nine blocks on transistors",
    "logic": "RTL",
    "flow": "routed logic (stock flow)",
}
# Rows of the loop bench that come from its other runs
ROW_SOURCE = {
    "lock_typical": "run A: transistors, the oscillator and dividers on the model",
    "lock_corners": "run A: transistors, the oscillator and dividers on the model",
    "model_agreement": "run B against the model's twin",
}


def rows_of(config):
    """The rows of a configuration, its includes first, in file order."""
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        for inc in [data["include"]] if isinstance(data["include"], str) else data["include"]:
            rows += tomllib.loads(Path(inc).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def extracted_cells(build, name, bench):
    """The drawn blocks that a bench's runs simulated as extractions, from the comment line that heads each cell in
    a run's cells.spice ("* norva_cp, extracted by ..."). signoff's values.csv names one netlist for a configuration
    of kind models ("schematic") even where some of its cells are extractions, so the table reads the runs' own cell
    lists (signoff/pending, netlist_label)."""
    found = set()
    for cells in (build / name / "spec" / bench).glob("*/cells.spice"):
        for line in cells.read_text().splitlines():
            if line.startswith("* ") and ", extracted by " in line:
                found.add(line[1:].split(",")[0].strip())
    return sorted(found)


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def main():
    build = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    pending = {line.split()[0] for line in Path("signoff/pending").read_text().splitlines()
               if line.strip() and not line.startswith("#")}
    print("| Configuration | Row | Limit | tt | ss | ff | sf | fs | Netlist | State |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for config in sorted(Path("signoff").glob("*.toml")):
        if config.name.endswith(".limits.toml"):
            continue
        name = config.stem
        values_file = build / name / "spec" / "values.csv"
        if not values_file.exists():
            print(f"| {name} | (no values.csv in {build / name}) | | | | | | | | not run |")
            continue
        values = defaultdict(lambda: defaultdict(list))
        netlists = defaultdict(set)
        for r in csv.DictReader(values_file.open()):
            corner = r["where"].split()[0]
            try:
                values[r["row"]][corner].append(float(r["value"]))
            except ValueError:
                values[r["row"]][corner].append(float("nan"))
            netlists[r["row"]].add(r["netlist"])
        for row in rows_of(config):
            rname, lo, hi, unit = row["name"], row.get("min"), row.get("max"), row.get("unit", "")
            limit = " – ".join(number(v) for v in (lo, hi) if v is not None)
            limit = ("≥ " if hi is None else "≤ " if lo is None else "") + limit + (f" {unit}" if unit else "")
            cells, ok = [], True
            for corner in ("tt", "ss", "ff", "sf", "fs"):
                got = values[rname].get(corner)
                if not got:
                    cells.append("")
                    continue
                if any(v != v for v in got):
                    ok = False
                    cells.append("unread")
                    continue
                if lo is not None and hi is not None:
                    cells.append(f"{number(min(got))} – {number(max(got))}" if len(got) > 1 else number(got[0]))
                else:
                    cells.append(number(max(got) if hi is not None else min(got)))
                ok &= all((lo is None or v >= lo) and (hi is None or v <= hi) for v in got)
            key = f"{name}:spec:{rname}"
            if not values[rname]:
                state = "pending (not run)" if key in pending else "no value"
            elif row.get("stretch"):
                state = "stretch, met" if ok else "stretch, not met"
            else:
                state = "met" if ok else ("not met (pending)" if key in pending else "not met")
            bench = row["figure"].split(".")[0]
            netlist = ", ".join(sorted(netlists[rname]))
            drawn = extracted_cells(build, name, bench)
            if drawn and netlist == "schematic":
                netlist = f"{' and '.join(drawn)} extracted, the other cells schematic"
            source = ROW_SOURCE.get(rname, SOURCE.get(bench))
            if source:
                netlist = f"{source} ({netlist})" if netlist else source
            print(f"| {name} | {rname} | {limit} | " + " | ".join(cells) + f" | {netlist} | {state} |")


if __name__ == "__main__":
    main()
