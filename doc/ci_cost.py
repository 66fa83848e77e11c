#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ci_cost.py: ngspice run-minutes of a sign-off run, by bench and corner
# ------------------------------------------------------------------------------
"""Sums the ngspice run-minutes of a `signoff run` (or `signoff sim`) from its run folders.

    python3 doc/ci_cost.py [build/signoff ...]

Each ngspice run leaves its deck (NAME.sp) and, when it ends, its log (NAME.log) in its run folder; a run's time is
the log's modification time less the deck's. A run folder is one bench at one corner, temperature or sample; its
path below a configuration's folder names the bench and the corner (faults' copies sit in folders of their own).
Prints a Markdown table: bench, corner, runs (run folders), ngspice runs, run-minutes, the longest single ngspice
run, and the longest run folder (first deck to last log). It reads times only; it judges nothing.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path


def runs(folder):
    """(seconds) of each ngspice run in one run folder."""
    out = []
    for deck in folder.glob("*.sp"):
        log = deck.with_suffix(".log")
        if log.exists():
            out.append(max(0.0, log.stat().st_mtime - deck.stat().st_mtime))
    return out


def main():
    roots = [Path(p) for p in sys.argv[1:]] or [Path("build/signoff")]
    table = defaultdict(lambda: [0, 0, 0.0, 0.0, 0.0])
    for root in roots:
        for folder in sorted({d.parent for d in root.rglob("*.sp")}):
            times = runs(folder)
            if not times:
                continue
            rel = folder.relative_to(root).parts
            # CONFIG/spec/BENCH/CORNER, or deeper under a fault's copy
            bench = next((rel[i + 1] for i, p in enumerate(rel[:-1]) if p == "spec"), "/".join(rel[:-1]))
            corner = re.sub(r"_(seed|sample)_?\d+$", "", rel[-1])
            fault = next((p for p in rel if p.startswith("fault")), "")
            key = (rel[0], (fault + ": " if fault else "") + bench, corner)
            decks = [d.stat().st_mtime for d in folder.glob("*.sp")]
            logs = [d.stat().st_mtime for d in folder.glob("*.log")]
            row = table[key]
            row[0] += 1
            row[1] += len(times)
            row[2] += sum(times) / 60
            row[3] = max(row[3], max(times) / 60)
            row[4] = max(row[4], (max(logs) - min(decks)) / 60)
    print("| configuration | bench | corner | run folders | ngspice runs | run-minutes | longest ngspice run (min) | longest run folder (min) |")
    print("|---|---|---|---|---|---|---|---|")
    total = 0.0
    for (config, bench, corner), (n, k, minutes, longest, span) in sorted(table.items()):
        total += minutes
        print(f"| {config} | {bench} | {corner} | {n} | {k} | {minutes:.1f} | {longest:.1f} | {span:.1f} |")
    print(f"| all | | | {sum(r[0] for r in table.values())} | {sum(r[1] for r in table.values())} | {total:.1f} | | |")


if __name__ == "__main__":
    main()
