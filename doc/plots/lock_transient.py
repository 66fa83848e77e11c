#!/usr/bin/env python3
"""Plot a loop run's lock transient: control voltage and phase error against time.

    python3 doc/plots/lock_transient.py RUN_FOLDER OUT.png [TITLE]

RUN_FOLDER is a folder that benches/loop.py wrote (loop_waves.txt and loop_errors.txt of its closed run). The
figure says which run made it.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

folder, out = Path(sys.argv[1]), Path(sys.argv[2])
title = sys.argv[3] if len(sys.argv) > 3 else f"benches/loop.py run in {folder}"
data = np.loadtxt(folder / "loop_waves.txt")
t, vctrl = data[:, 0], data[:, 5]
edges = np.loadtxt(folder / "loop_errors.txt")
fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
step = max(1, len(t) // 4000)
top.plot(t[::step] * 1e9, vctrl[::step], lw=0.8)
top.set_ylabel("vctrl (V)")
top.set_title(title, fontsize=9)
bottom.plot(edges[:, 0], edges[:, 1], ".-", ms=2, lw=0.6)
bottom.axhline(25, color="grey", lw=0.5, ls="--")
bottom.axhline(-25, color="grey", lw=0.5, ls="--")
bottom.set_ylabel("fb - ref at the PFD (ps)")
bottom.set_xlabel("time (ns)")
fig.tight_layout()
fig.savefig(out, dpi=90)
