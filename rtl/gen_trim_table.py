#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_trim_table.py: pump trim code for each fine residual
# ------------------------------------------------------------------------------
# From the project root: runs the vco, cp_trim and spe benches at tt (or reads --logs); never assumes.
import argparse
import cmath
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path.cwd()
CONFIG = "signoff/norva.toml"
OUT = ROOT / "rtl/norva_trim_table.svh"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

F_COUNT = 7.8125e6        # one fine count at the oscillator
V_PRESET = 0.9            # 0.5 * vdd at tt
N_DIV = 32
F_AIM = 2.0e6             # open-loop crossover
CURVE_V = [0.45 + 0.1 * i for i in range(9)]


# ------------------------------------------------------------------------------
# bench figures
# ------------------------------------------------------------------------------
def corner_temp(corner):
    limits = tomllib.loads((ROOT / "signoff/norva.limits.toml").read_text())
    for c in limits["corner"]:
        if c["name"] == corner:
            return c["temp"]
    sys.exit(f"no corner {corner} in signoff/norva.limits.toml")


def bench_figures(bench, corner, logs=None):
    """Figures printed by one run of BENCH at CORNER and the corner's own temperature."""
    temp = corner_temp(corner)
    if logs:
        folders = [Path(d) / sub / bench for d in logs for sub in ("spec", f"norva.sim.{bench}/spec")]
    else:
        out = ROOT / f"build/logic/sim/{bench}_{corner}"
        cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"temp={temp}", "--samples", "0",
               "--out", str(out)]
        print("running:", " ".join(cmd), flush=True)
        proc = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        print(proc.stdout, end="")
        # signoff sim exits non-zero also when a row misses at this corner (spe's static_phase is judged at ss
        # only); the figures are still read then, and need() below fails on any that the run did not print
        missed = re.findall(r"^row \S+, missed ", proc.stdout, re.M)
        if proc.returncode != 0 and not missed:
            sys.exit(f"signoff sim {bench} --corner {corner} failed")
        if missed:
            print(f"note: {len(missed)} row(s) missed at {corner}; the figures are read all the same")
        folders = [out / "spec" / bench]
    for run_dir in [r for f in folders for r in sorted(f.glob(f"{corner}_temp_*")) + [f / corner]]:
        deck, log = run_dir / "run.sp", run_dir / "run.log"
        if not (deck.exists() and log.exists()):
            continue
        t = re.search(r"^\.temp\s+(\S+)", deck.read_text(), re.M)
        if t and float(t.group(1)) == float(temp):
            figures = {m[0]: float(m[1]) for m in
                       re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log.read_text(), re.M)}
            return figures, log
    sys.exit(f"no run log of {bench} at {corner}, {temp} C under {', '.join(map(str, folders))}")


def need(figures, names, where):
    missing = [n for n in names if n not in figures]
    if missing:
        sys.exit(f"{where} does not print {', '.join(missing[:6])}{' ...' if len(missing) > 6 else ''}")
    return [figures[n] for n in names]


# ------------------------------------------------------------------------------
# filter from a small AC run of norva_lf
# ------------------------------------------------------------------------------
def filter_rc(work):
    includes = [f"continuous/{f}" for f in (
        "parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice", "models_global.spice",
        "models_fet.spice", "models_resistors.spice", "models_capacitors.spice")]
    includes += ["corners/tt.spice", "rescap/res_typical__cap_typical.spice",
                 "rescap/res_typical__cap_typical__lin.spice"]
    deck = ["NORVA filter admittance at tt",
            ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
            *[f".include {PDK / f}" for f in includes],
            ".temp 27",
            f".include {ROOT / 'spice/norva_lf.spice'}",
            "Vt vctrl 0 DC 0.9 AC 1",
            "X1 vctrl 0 norva_lf",
            ".control",
            "set num_threads=1",
            "foreach f 100 1e9",
            "  ac lin 1 $f $f",
            "  let yr = -real(i(vt))",
            "  let yi = -imag(i(vt))",
            "  echo y_$f = $&yr $&yi",
            "end",
            ".endc",
            ".end"]
    work.mkdir(parents=True, exist_ok=True)
    (work / "lf_ac.sp").write_text("\n".join(deck) + "\n")
    proc = subprocess.run(["ngspice", "-b", "lf_ac.sp"], cwd=work, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (work / "lf_ac.log").write_text(proc.stdout)
    y = {}
    for f, re_, im in re.findall(r"^y_(\S+) = ([-+0-9.eE]+),?\s+([-+0-9.eE]+)", proc.stdout, re.M):
        y[float(f)] = complex(float(re_), float(im))
    if proc.returncode != 0 or len(y) != 2:
        sys.exit(f"the filter's AC run failed: see {work / 'lf_ac.log'}")
    w_lo, w_hi = 2 * math.pi * 100, 2 * math.pi * 1e9
    c_tot = y[100.0].imag / w_lo
    c2 = y[1e9].imag / w_hi
    r = (1 / (y[1e9] - 1j * w_hi * c2)).real
    return r, c_tot - c2, c2


# ------------------------------------------------------------------------------
# loop
# ------------------------------------------------------------------------------
def open_loop(f, kd_icp, kvco, r, c1, c2):
    s = 2j * math.pi * f
    z = 1 / (s * c2 + s * c1 / (1 + s * r * c1))
    return kd_icp * kvco * z / (N_DIV * s)


def crossover(kd_icp, kvco, r, c1, c2):
    lo, hi = 1e3, 1e9
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(open_loop(mid, kd_icp, kvco, r, c1, c2)) > 1 else (lo, mid)
    return mid, 180 + math.degrees(cmath.phase(open_loop(mid, kd_icp, kvco, r, c1, c2)))


def kvco_at(curve, v):
    """Slope of the measured curve at v, from the segment slopes at their midpoints."""
    mids = [(CURVE_V[i] + CURVE_V[i + 1]) / 2 for i in range(8)]
    slopes = [(curve[i + 1] - curve[i]) / 0.1 for i in range(8)]
    v = min(max(v, mids[0]), mids[-1])
    for i in range(7):
        if v <= mids[i + 1]:
            return slopes[i] + (slopes[i + 1] - slopes[i]) * (v - mids[i]) / 0.1
    return slopes[-1]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--logs", action="append", help="a completed signoff sim --out folder to read (repeatable)")
    args = ap.parse_args()

    vco, vco_log = bench_figures("vco", "tt", args.logs)
    curve = [f * 1e9 for f in need(vco, [f"curve_v{v:.2f}_ghz".replace(".", "p") for v in CURVE_V], vco_log)]
    (c_vctrl,) = need(vco, ["vctrl_cap_pf"], vco_log)
    trim, trim_log = bench_figures("cp_trim", "tt", args.logs)
    up = need(trim, [f"icp_up_c{c:02d}_ua" for c in range(16)], trim_log)
    dn = need(trim, [f"icp_dn_c{c:02d}_ua" for c in range(16)], trim_log)
    icp = [(u + d) / 2 * 1e-6 for u, d in zip(up, dn)]
    spe, spe_log = bench_figures("spe", "tt", args.logs)
    # pd_gain is the charge-against-offset slope over the spe bench's own pulsed Icp at code 8; the loop's gain
    # is that slope over the pump's DC Icp, which the table multiplies by each code's DC current
    kd_spe, icp_spe = need(spe, ["pd_gain", "spe_icp_ua"], spe_log)
    kd = kd_spe * icp_spe * 1e-6 / icp[8]
    r, c1, c2_lf = filter_rc(ROOT / "build/logic/gen")
    c2 = c2_lf + c_vctrl * 1e-12

    n = len(CURVE_V)
    mean_v, mean_f = sum(CURVE_V) / n, sum(curve) / n
    k_lin = (sum((v - mean_v) * (f - mean_f) for v, f in zip(CURVE_V, curve))
             / sum((v - mean_v) ** 2 for v in CURVE_V))
    print(f"Kd {kd:.3f}  R {r / 1e3:.2f} kohm  C1 {c1 * 1e12:.2f} pF  C2 {c2 * 1e12:.2f} pF "
          f"(filter {c2_lf * 1e12:.2f} + vctrl {c_vctrl:.2f})  Kvco linearised {k_lin / 1e6:.1f} MHz/V")
    print("residual  vlock_v  kvco_mhz_v  code  fc_mhz  pm_deg")
    table = []
    for res in range(-8, 8):
        v_lock = min(max(V_PRESET - res * F_COUNT / k_lin, CURVE_V[0]), CURVE_V[-1])
        kvco = kvco_at(curve, v_lock)
        fits = [crossover(kd * i, kvco, r, c1, c2) for i in icp]
        code = min(range(16), key=lambda c: abs(math.log(fits[c][0] / F_AIM)))
        table.append(code)
        print(f"{res:8d}  {v_lock:7.3f}  {kvco / 1e6:10.1f}  {code:4d}  {fits[code][0] / 1e6:6.3f}  {fits[code][1]:6.1f}")

    # benches/spe.sp measures the static offset at the table's lowest code (design review R30): a table that goes
    # lower leaves the logic's code unmeasured there
    spe_code = int(re.search(r"^foreach code 8 (\d+)", (ROOT / "benches/spe.sp").read_text(), re.M).group(1))
    if min(table) < spe_code:
        sys.exit(f"the table's lowest code {min(table)} is below code {spe_code}, the spe bench's: measure it there first")
    entries = ", ".join(f"4'd{c}" for c in table)
    OUT.write_text(
        "// norva_trim_table.svh: generated by rtl/gen_trim_table.py from the vco, cp_trim and spe benches at tt;"
        " do not edit\n"
        f"// Kd {kd:.3f}, R {r / 1e3:.2f} kohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.2f} pF, "
        f"Kvco {k_lin / 1e6:.1f} MHz/V linearised, N {N_DIV}: crossover nearest {F_AIM / 1e6:.1f} MHz\n"
        "`ifndef __ICARUS__\n"
        f"localparam logic [3:0] TRIM_TABLE [0:15] = '{{{entries}}};   // index = residual + 8\n"
        "`define NORVA_TRIM(i) TRIM_TABLE[i]\n"
        "`else\n"
        "// Icarus takes no array parameter: the same entries, entry 0 in the top bits.\n"
        f"localparam logic [63:0] TRIM_TABLE = {{{entries}}};\n"
        "`define NORVA_TRIM(i) TRIM_TABLE[63 - 4*(i) -: 4]\n"
        "`endif\n")
    print(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
