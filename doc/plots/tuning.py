#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tuning.py: tuning curves of the 16 bands from the vco bench
# ------------------------------------------------------------------------------
"""python3 doc/plots/tuning.py [RUN_LOG] [OUT.png]

Without RUN_LOG, runs `signoff sim signoff/norva.toml vco --corner tt --at temp=27` (schematic) and reads its log.
Each band is drawn straight between the bench's points at 0.45 and 1.25 V; band4g is drawn through its nine
points (0.45-1.25 V in 0.1 V steps).
"""
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

RUN = "signoff sim signoff/norva.toml vco --corner tt --at temp=27 -j 1 --out build/plots/vco_tt"

if len(sys.argv) > 1:
    log = Path(sys.argv[1])
else:
    subprocess.run(RUN.split(), check=True)
    log = next(Path("build/plots/vco_tt/spec/vco").glob("*/run.log"))
out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/plots/tuning_tt.png")

fig_values = {}
for line in log.read_text().splitlines():
    match = re.match(r"^([a-z][a-z0-9_]*) = (\S+)$", line.strip())
    if match:
        fig_values[match[1]] = float(match[2])

needed = [f"f_b{k:02d}_{end}_ghz" for k in range(16) for end in ("lo", "hi")] + ["band4g"]
missing = [name for name in needed if name not in fig_values]
if missing:
    sys.exit(f"tuning.py: {log} lacks {', '.join(missing[:4])}")

fig, ax = plt.subplots(figsize=(6.4, 4.4))
for k in range(16):
    ax.plot([0.45, 1.25], [fig_values[f"f_b{k:02d}_lo_ghz"], fig_values[f"f_b{k:02d}_hi_ghz"]], lw=0.9, color="tab:blue")
    ax.text(1.27, fig_values[f"f_b{k:02d}_hi_ghz"], str(k), fontsize=6, va="center")
volts = [0.45 + 0.1 * i for i in range(9)]
curve = [fig_values.get(f"curve_v{v:.2f}_ghz".replace(".", "p")) for v in volts]
if None not in curve:
    ax.plot(volts, curve, "o-", ms=3, lw=1.2, color="tab:red", label=f"band {int(fig_values['band4g'])}, nine points")
    ax.legend(loc="upper left", fontsize=7)
ax.axhspan(3.90, 4.10, color="0.9", zorder=0)
ax.set_xlabel("vctrl (V)")
ax.set_ylabel("frequency (GHz)")
ax.set_xlim(0.4, 1.35)
ax.set_title("norva_vco, 16 bands, tt 1.80 V 27 C (schematic)\n" + RUN.split(" -j")[0], fontsize=8)
ax.grid(alpha=0.3)
fig.tight_layout()
fig.savefig(out, dpi=100)
print(f"wrote {out}")
