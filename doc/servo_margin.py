#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# servo_margin.py: loop gain of the pump's two replica servos, by voltage injection
# ------------------------------------------------------------------------------
"""Crossover and phase margin of the UP and DN servo loops of norva_cp.

    python3 doc/servo_margin.py RUN_FOLDER [CODE ...]

RUN_FOLDER is a folder of `signoff sim signoff/norva.toml cp_step --corner C` (e.g.
build/x/step_tt/spec/cp_step/tt): its run.sp gives the corner's model header (every line before the deck's own
`.param vdd`) and its cells.spice the blocks as signoff simulated them. The script copies norva_cp with an ac
source in series with the gate of each FVF follower (XM11N on vb1n, XM11P on vb1p), puts the pump in cp_step's
setting (norva_bias, out held at 0.85 V, both sides steered to nd, trim code CODE, default 0 8 15) and runs one AC
a loop. The servo's output drives only the follower's gate (tens of fF against its 21.6 pF), so the voltage
injection gives the loop gain T = -v(servo side)/v(gate side). Prints each loop's crossover (|T| = 1) and phase
margin (180 + arg T there); SERVO_KEEP=DIR keeps the decks and curves there. It judges nothing; the design notes (norva_cp) quote its output.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

DECK = """* servo loop gain, {loop} loop, code {code}
{header}
.include cells_inj.spice
.param vdd={vdd}
.option noopiter itl2=12
Vdd    vdd    0       {vdd}
Vpd    pd     0       0
Xb     vdd 0 pd i_vco i_div i_buf i_ota i_cp norva_bias
XDV    i_vco  i_vco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9  as=2.9  pd=20.58 ps=20.58 mult=4 m=4
XDD    i_div  i_div 0   0   sky130_fd_pr__nfet_01v8 w=5  l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
XDB    i_buf  i_buf 0   0   sky130_fd_pr__nfet_01v8 w=5  l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
Vupc   upc    0  0
Vdnc   dnc    0  0
Vt0c   t0c    0  {t0}
Vt1c   t1c    0  {t1}
Vt2c   t2c    0  {t2}
Vt3c   t3c    0  {t3}
Vprec  prec   0  0
XIU    upc   0 0 vdd vdd upb  sky130_fd_sc_hd__inv_2
XIUB   upb   0 0 vdd vdd up   sky130_fd_sc_hd__inv_2
XID    dnc   0 0 vdd vdd dnb  sky130_fd_sc_hd__inv_2
XIDB   dnb   0 0 vdd vdd dn   sky130_fd_sc_hd__inv_2
XIT0   t0c   0 0 vdd vdd t0b  sky130_fd_sc_hd__inv_2
XIT0B  t0b   0 0 vdd vdd t0   sky130_fd_sc_hd__inv_2
XIT1   t1c   0 0 vdd vdd t1b  sky130_fd_sc_hd__inv_2
XIT1B  t1b   0 0 vdd vdd t1   sky130_fd_sc_hd__inv_2
XIT2   t2c   0 0 vdd vdd t2b  sky130_fd_sc_hd__inv_2
XIT2B  t2b   0 0 vdd vdd t2   sky130_fd_sc_hd__inv_2
XIT3   t3c   0 0 vdd vdd t3b  sky130_fd_sc_hd__inv_2
XIT3B  t3b   0 0 vdd vdd t3   sky130_fd_sc_hd__inv_2
XIP    prec  0 0 vdd vdd preb sky130_fd_sc_hd__inv_2
XIPB   preb  0 0 vdd vdd pre  sky130_fd_sc_hd__inv_2
X1     vdd 0 up upb dn dnb i_cp i_ota t0 t1 t2 t3 pre out norva_cp
Vo     out 0 0.85
.control
set num_threads=1
ac dec 40 1k 300meg
wrdata {out} v(x1.{node}) v(x1.{node}i)
.endc
.end
"""


def patch(cells, loop):
    """norva_cp with a source in series with each follower's gate, the ac one in loop's."""
    out, inside = [], False
    for line in cells.splitlines():
        low = line.lower()
        if low.startswith(".subckt norva_cp "):
            inside = True
        elif inside and low.startswith(".ends"):
            out.append("vinjn vb1ni vb1n dc 0 ac %d" % (loop == "DN"))
            out.append("vinjp vb1pi vb1p dc 0 ac %d" % (loop == "UP"))
            inside = False
        elif inside:
            f = line.split()
            if f and f[0].lower() in ("xm11n", "xm11p"):
                assert f[2].lower() in ("vb1n", "vb1p"), line
                f[2] = f[2] + "i"
                line = " ".join(f)
        out.append(line)
    return "\n".join(out) + "\n"


def margin(data):
    f = data[:, 0]
    vr = data[:, 1] + 1j * data[:, 2]
    vf = data[:, 4] + 1j * data[:, 5]
    t = -vr / vf
    mag = np.abs(t)
    k = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(k) == 0:
        return None, None, mag[0]
    i = k[-1]
    x = np.log(mag[i]) / (np.log(mag[i]) - np.log(mag[i + 1]))
    fc = np.exp(np.log(f[i]) + x * (np.log(f[i + 1]) - np.log(f[i])))
    ph = np.unwrap(np.angle(t))
    ph0 = ph[0] - 2 * np.pi * np.round(ph[0] / (2 * np.pi))
    ph = ph - ph[0] + ph0
    pc = ph[i] + x * (ph[i + 1] - ph[i])
    return fc, 180 + np.degrees(pc), mag[0]


def main():
    run = Path(sys.argv[1])
    codes = [int(c) for c in sys.argv[2:]] or [0, 8, 15]
    text = (run / "run.sp").read_text()
    head = text.split("\n.param vdd=")[0]
    header = "\n".join(l for l in head.splitlines() if not l.startswith(".include cells"))
    vdd = float(re.search(r"\.param vdd=([0-9.]+)", text).group(1))
    cells = (run / "cells.spice").read_text()
    with tempfile.TemporaryDirectory() as tmp:
        tmp = Path(os.environ.get("SERVO_KEEP", tmp))
        tmp.mkdir(parents=True, exist_ok=True)
        # signoff's own ngspice settings: one thread, no model check (the ss models fail BSIM4's check), hsa
        (tmp / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
        for code in codes:
            bits = {f"t{b}": vdd * ((code >> b) & 1) for b in range(4)}
            for loop, node in (("UP", "vb1p"), ("DN", "vb1n")):
                (tmp / "cells_inj.spice").write_text(patch(cells, loop))
                out = f"ac_{loop}_{code}.txt"
                deck = DECK.format(loop=loop, code=code, header=header, vdd=vdd, node=node,
                                   out=out, **bits)
                (tmp / "ac.sp").write_text(deck)
                r = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=tmp, capture_output=True, text=True)
                if r.returncode != 0 or not (tmp / out).exists():
                    print(r.stdout[-2000:], r.stderr[-2000:])
                    sys.exit(f"{loop} code {code}: ngspice failed")
                fc, pm, t0 = margin(np.loadtxt(tmp / out))
                if fc is None:
                    print(f"{loop} code {code:2d}: no crossover (|T| at 1 kHz {t0:.3g})")
                else:
                    print(f"{loop} code {code:2d}: crossover {fc/1e6:.2f} MHz, phase margin {pm:.1f} deg, "
                          f"|T| at 1 kHz {t0:.3g}")


if __name__ == "__main__":
    main()
