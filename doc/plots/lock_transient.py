#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lock_transient.py: plot of a cold start or a transistor loop run
# ------------------------------------------------------------------------------
"""python3 doc/plots/lock_transient.py RUN_FOLDER OUT.png TITLE

RUN_FOLDER is one that benches/loop.py wrote: cold_waves.txt and cold_errors.txt of the model's cold start (modes
model, split, full), or loop_waves.txt and loop_errors.txt of the transistor loop (mode full). TITLE names the run
and says whether it is the model or the schematic.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

folder, out, title = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)

if (folder / "cold_waves.txt").exists():
    waves = np.loadtxt(folder / "cold_waves.txt")
    edges = np.loadtxt(folder / "cold_errors.txt")
    t, vctrl, lock, band = waves.T
    top.plot(t, vctrl, lw=0.8, label="vctrl")
    top.plot(t, lock * 0.2, lw=0.8, color="green", label="lock (0.2 V)")
    right = top.twinx()
    right.step(t, band, where="post", lw=0.8, color="tab:red")
    right.set_ylabel("band code", color="tab:red")
    right.set_ylim(-0.5, 15.5)
    top.legend(loc="lower right", fontsize=7)
    bottom.plot(edges[:, 0] / 1e3, np.clip(edges[:, 1], -300, 300), ".", ms=1.5)
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-310, 310)
else:
    data = np.loadtxt(folder / "loop_waves.txt")
    edges = np.loadtxt(folder / "loop_errors.txt")
    step = max(1, len(data) // 4000)
    top.plot(data[::step, 0] * 1e9, data[::step, 5], lw=0.8)
    bottom.plot(edges[:, 0], edges[:, 1], ".-", ms=2, lw=0.6)
    bottom.set_xlabel("time (ns)")

top.set_ylabel("vctrl (V)")
top.set_title(title, fontsize=9)
for level in (25, -25):
    bottom.axhline(level, color="grey", lw=0.5, ls="--")
bottom.set_ylabel("fb - ref at the PFD (ps)")
fig.tight_layout()
fig.savefig(out, dpi=90)
