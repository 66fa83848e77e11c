#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# phase_noise.py: output phase noise by source, from phase_noise.csv
# ------------------------------------------------------------------------------
"""python3 doc/plots/phase_noise.py RUN_FOLDER OUT.png RUN"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

folder, out, run = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
data = np.genfromtxt(folder / "phase_noise.csv", delimiter=",", names=True)
f = data["offset_hz"]
fig, ax = plt.subplots(figsize=(6.4, 4.4))
ax.axvspan(10e3, 62.5e6, color="0.93", lw=0)
for name in data.dtype.names[1:]:
    label = name.removesuffix("_dbc")
    style = {"total": dict(color="k", lw=1.8), "vco_free_running": dict(color="0.5", lw=0.8, ls="--")}.get(label, dict(lw=1))
    ax.semilogx(f, data[name], label=label.replace("_", " "), **style)
ax.set_xlim(1e3, 1e9)
ax.set_ylim(-180, np.ceil(np.max(data["total_dbc"]) / 10) * 10 + 10)
ax.set_xlabel("offset from 4.000 GHz (Hz)")
ax.set_ylabel("L(f) at the output (dBc/Hz)")
ax.set_title(f"Estimate from the schematic (ISF and .noise), not a measurement\n{run}\n"
             "shaded: the 10 kHz-62.5 MHz integration band", fontsize=7)
ax.grid(True, which="both", lw=0.3)
ax.legend(fontsize=7, loc="upper right")
fig.tight_layout()
fig.savefig(out, dpi=80)
