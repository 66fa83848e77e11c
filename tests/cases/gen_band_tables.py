#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_band_tables.py: the logic bench's band table per corner
# ------------------------------------------------------------------------------
# From the project root: runs the vco bench at each corner's temperature (or reads --logs).
import argparse
import json
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "rtl"))
from gen_trim_table import bench_figures, corner_temp, need  # noqa: E402

CORNERS = ["tt", "ss", "ff"]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--logs", action="append", help="a completed signoff sim --out folder to read (repeatable)")
    args = ap.parse_args()
    for corner in CORNERS:
        vco, log = bench_figures("vco", corner, args.logs)
        lo = need(vco, [f"f_b{k:02d}_lo_ghz" for k in range(16)], log)
        hi = need(vco, [f"f_b{k:02d}_hi_ghz" for k in range(16)], log)
        table = {
            "generated": f"by tests/cases/gen_band_tables.py from the vco bench's f_bKK_lo_ghz and f_bKK_hi_ghz "
                         f"(0.45 and 1.25 V of control), schematic, {corner} at {corner_temp(corner)} C; do not edit",
            "corner": corner,
            "temp_c": corner_temp(corner),
            "bands": [{"band": k, "f_lo_ghz": lo[k], "f_hi_ghz": hi[k]} for k in range(16)],
        }
        out = ROOT / f"tests/cases/band_table_{corner}.json"
        out.write_text(json.dumps(table, indent=1) + "\n")
        print(f"wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
