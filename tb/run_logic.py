#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_logic.py: build and run the logic bench, print its figures
# ------------------------------------------------------------------------------
# From the project root, in $SIGNOFF_DIR or build/logic/run; a missing tool or a crash exits non-zero.
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
RTL = [ROOT / "rtl/norva_ctrl.sv", ROOT / "rtl/norva_fb_counter.sv"]
TABLES = ROOT / "tests/cases"
TOOLS = ["verilator", "iverilog", "vvp", "yosys"]

# ------------------------------------------------------------------------------
# cases: name, bench case, band table
# ------------------------------------------------------------------------------
CASES = [
    ("nominal_tt",       "nominal",          "tt"),
    ("nominal_ss",       "nominal",          "ss"),
    ("nominal_ff",       "nominal",          "ff"),
    ("band_edge",        "band_edge",        "tt"),
    ("range_edge_low",   "range_edge_low",   "tt"),
    ("range_edge_high",  "range_edge_high",  "ss"),
    ("cal_fail_fast",    "cal_fail_fast",    "tt"),
    ("cal_fail_slow",    "cal_fail_slow",    "ff"),
    ("dead_oscillator",  "dead_oscillator",  "tt"),
    ("aligned_jitter",   "aligned_jitter",   "tt"),
    ("slow_slip",        "slow_slip",        "tt"),
    ("freq_step",        "freq_step",        "tt"),
    ("freq_step_recal",  "freq_step_recal",  "ss"),
    ("registers",        "registers",        "tt"),
    ("reset_mid_search", "reset_mid_search", "ff"),
    ("manual_mid_search", "manual_mid_search", "tt"),
]


def crash(what, log=None):
    print(f"logic bench: {what}")
    if log:
        print("\n".join(f"| {line}" for line in log[-3000:].splitlines()))
    sys.exit(1)


def run(cmd, cwd, log_name):
    proc = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (cwd / log_name).write_text(proc.stdout)
    return proc.returncode, proc.stdout


def simulate(cmd, work, log_name, pattern, echo, tag):
    """One simulation: its single figure, its failure lines echoed."""
    code, log = run(cmd, work, log_name)
    found = re.findall(pattern, log, re.M)
    if code != 0 or len(found) != 1:
        crash(f"{tag} crashed (exit {code})", log)
    for line in log.splitlines():
        if line.startswith(echo):
            print(f"{tag}: {line}")
    return int(found[0])


def band_table(work, corner):
    path = TABLES / f"band_table_{corner}.json"
    if not path.exists():
        crash(f"no band table {path}")
    table = json.loads(path.read_text())
    if next(iter(table)) != "generated":
        crash(f"{path}: first key is not 'generated'")
    bands = table["bands"]
    if [b["band"] for b in bands] != list(range(16)):
        crash(f"{path}: bands are not 0..15")
    out = work / f"band_{corner}.txt"
    out.write_text("".join(f"{b['band']} {b['f_lo_ghz']:.6f} {b['f_hi_ghz']:.6f}\n" for b in bands))
    return out


# ------------------------------------------------------------------------------
# Verilator cases
# ------------------------------------------------------------------------------
def verilator_cases(work):
    inc = f"-I{ROOT / 'rtl'}"
    shutil.rmtree(work / "vl", ignore_errors=True)
    code, log = run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "--no-sched-zero-delay",
                     inc, "--top-module", "norva_tb", "-Mdir", "vl", "-o", "norva_tb",
                     str(ROOT / "tb/norva_tb.sv"), *map(str, RTL)], work, "verilator_build.log")
    if code != 0 or not (work / "vl/norva_tb").exists():
        crash("Verilator build failed", log)
    tables = {c: band_table(work, c) for c in ("tt", "ss", "ff")}
    results = []
    for i, (name, case, corner) in enumerate(CASES):
        fails = simulate([str(work / "vl/norva_tb"), f"+case={case}", f"+table={tables[corner]}",
                          f"+seed={1000 + i}"], work, f"case_{name}.log",
                         rf"^case {case} failures (\d+)$", "check FAIL", f"case {name}")
        results.append((name, fails))
    return results


# ------------------------------------------------------------------------------
# Icarus reset test
# ------------------------------------------------------------------------------
def icarus_reset(work):
    code, log = run(["iverilog", "-g2012", f"-I{ROOT / 'rtl'}", "-o", "reset.vvp",
                     str(ROOT / "tb/norva_reset_tb.sv"), *map(str, RTL)], work, "icarus_build.log")
    if code != 0:
        crash("Icarus build failed", log)
    return simulate(["vvp", "-n", "reset.vvp"], work, "icarus_reset.log",
                    r"^reset_unknowns = (\d+)$", "unknown:", "reset test")


# ------------------------------------------------------------------------------
# Yosys: latches and multiple drivers
# ------------------------------------------------------------------------------
def yosys_check(work):
    script = (f"read_slang -I {ROOT / 'rtl'} {' '.join(map(str, RTL))} --top norva_ctrl\n"
              "synth -top norva_ctrl\n"
              "check\n"
              "stat\n")
    (work / "synth.ys").write_text(script)
    env = dict(os.environ, TMPDIR="/tmp")
    proc = subprocess.run(["yosys", "-s", "synth.ys"], cwd=work, env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    log = proc.stdout
    (work / "yosys.log").write_text(log)
    if proc.returncode != 0:
        if re.search(r"driv", log, re.I):
            return {"latch cells": 0, "logic loops": 0, "multiple drivers": 1, "other problems": 0}, 0
        crash(f"Yosys failed (exit {proc.returncode})", log)
    passes = log.split("Executing CHECK pass")[1:]
    stat = log[log.rfind("Printing statistics"):]
    cells = re.search(r"^\s+(\d+) cells$", stat, re.M)
    if len(passes) < 2 or not cells:
        crash("Yosys printed no check or no statistics", log)
    found = {"latch cells": sum(int(n) for n, kind in re.findall(r"^\s+(\d+)\s+\$(\S+)$", stat, re.M)
                                if re.search(r"latch|_SR_|^sr$", kind, re.I))}
    # each check pass, the worst kept: an incomplete always_comb shows as a logic loop
    for key, pattern in (("logic loops", r"found logic loop"), ("multiple drivers", r"multiple conflicting drivers")):
        found[key] = max(len(re.findall(pattern, p)) for p in passes)
    problems = max(int(n) for n in re.findall(r"Found and reported (\d+) problems", log))
    found["other problems"] = max(0, problems - found["logic loops"] - found["multiple drivers"])
    return found, int(cells.group(1))


def main():
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        crash(f"missing tool(s): {', '.join(missing)}")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic/run"))
    work.mkdir(parents=True, exist_ok=True)

    synth, cells = yosys_check(work)
    print("synthesis: " + ", ".join(f"{n} {k}" for k, n in synth.items()) + f"; {cells} cells (Yosys generic)")
    results = verilator_cases(work)
    unknowns = icarus_reset(work)

    for name, fails in results:
        print(f"case {name}: {fails} failed checks")
    print(f"failures = {sum(f for _, f in results) + sum(synth.values())}")
    print(f"cases = {len(results)}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
