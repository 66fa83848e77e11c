#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spur.py: reference spur from control ripple and Kvco
# ------------------------------------------------------------------------------
"""NORVA reference spur at one corner: bench spur of signoff/norva.toml.

    python3 benches/spur.py [--corner ss] [--out DIR]

Under sign-off it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the pump extracted where signoff/norva.toml gives
it a layout) and works in $SIGNOFF_DIR; by hand it writes the corner's header itself (loop.py's kit_header) and
takes the schematics in spice/. Nothing is shared with another bench or cached.

1. Oscillator, with coil, bias, dividers and buffer as loads: the band that norva_ctrl's search and fine count
   pick at this corner (settled frequencies at the preset), the control voltage of 4.000 GHz in it, and Kvco
   there from -20 and +20 mV about it, frequency over whole tank cycles; then a 10 mV tone at 125 MHz on vctrl
   gives the oscillator's load on vctrl at 125 MHz, in oscillation.
2. Detector, pump and filter, fed by the bias, with that load on vctrl as a kit MIM square in series with a kit
   poly resistor, sized from two sizes of each read at f_ref at this corner (the measured load, as an R-C of the same
   values, was checked against the oscillator's transistors on vctrl at ss: A1 within 0.5 %): ref and fb from 125 MHz
   sources through kit clock buffers, fb at the static offset (zero net charge a cycle), the trim code the logic's
   table gives. The 125 and 250 MHz Fourier components of vctrl over whole reference cycles, once the ripple
   repeats.
3. Narrow-band FM: beta = Kvco A / f, spur = 20 log10(beta / 2) dBc, printed signed.
"""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
from loop import (F_TARGET, HALF_STEP, N_DIV, PUMP_BIAS, T_REF, Setup, clock_lines, crossings, curve_fit,  # noqa: E402
                  drivers, edges_deck, fail, fine_step, frequencies, lock_point, oscillator_deck, residual, say, search, trim_table, value)

# ------------------------------------------------------------------------------
# constants
# ------------------------------------------------------------------------------
F_REF = 1 / T_REF
SETTLE_NS = 32.0                    # band 8 at the preset: settling before the settled reading
LEAD_NS = 40.0                      # the chosen band at the preset before the steps
SEG_NS = 12.0                       # each control step: 4 ns to settle, one divider period read
DV = 0.020                          # control step either side of the lock point (V)
SIDES = (-0.15, 0.15)               # early readings about the preset, for a first lock point and the curve's shape
TONE_MV = 10.0                      # tone on vctrl at f_ref, for the oscillator's load there
TONE_CYCLES = 3                     # the tone's reference cycles: one to settle, two read
CYCLES = 32                         # a frequency window: one divider period of tank cycles
RIPPLE_NS = 72.0                    # ripple run at the static offset
SEARCH_NS = 48.0                    # ripple runs that bracket it
RIPPLE_FIT = 3                      # reference cycles in the Fourier fit, the last of the run
HARMONICS = 24                      # harmonics fitted beside the drift
REPEAT = 0.02                       # the last three cycles' A1 within 2 %
OFFSETS = (-20e-12, 20e-12)         # fb offsets that bracket the static offset
BEYOND = 5e-12                      # past the extrapolated zero, where they do not
MAX_OFFSET = 200e-12                # no static offset beyond this is believed
Q_TOL = 0.1e-15                     # net charge a cycle left at the static offset (C): about 0.3 ps
RELTOL = "1e-5"                     # vctrl's ripple is some 3e-4 of its level


# ------------------------------------------------------------------------------
# oscillator at the lock point
# ------------------------------------------------------------------------------
def settled_deck(setup, band, vp):
    """The oscillator at the preset for SETTLE_NS: early reading (loop's tuning point) and the settled tank."""
    lines = oscillator_deck(setup, band, vp, SETTLE_NS * 1e-9, measure=True)
    return "\n".join(lines + [f"wrdata settled_b{band}.txt v(tp)-v(tn)", ".endc"])


def freq_before(edges, t):
    """Frequency over the last CYCLES whole tank cycles before t."""
    k = int(np.searchsorted(edges, t)) - 1
    if k < CYCLES:
        fail(f"too few tank cycles before {t * 1e9:.1f} ns")
    return CYCLES / (edges[k] - edges[k - CYCLES])


def step_deck(setup, band, vp, vc):
    """Preset for LEAD_NS; vc - DV, vc + DV for SEG_NS each; then vc with a TONE_MV tone at f_ref for TONE_CYCLES."""
    t = [LEAD_NS * 1e-9 + k * SEG_NS * 1e-9 for k in range(3)]
    levels = [vp, vc - DV, vc + DV, vc]
    pwl = f"0 {vp:.5f}"
    for k in range(3):
        pwl += f" {t[k]:g} {levels[k]:.5f} {t[k] + 50e-12:g} {levels[k + 1]:.5f}"
    stop = t[2] + TONE_CYCLES * T_REF
    lines = oscillator_deck(setup, band, f"PWL({pwl})", stop, measure=False)
    lines = [line.replace("Vctrl vctrl 0 ", "Vctrl vctrl vtone ") for line in lines]
    lines.insert(1, f"Vtone vtone 0 SIN(0 {TONE_MV * 1e-3:g} {F_REF:g} {t[2] + 50e-12:g})")
    return "\n".join(lines + ["wrdata steps.txt v(tp)-v(tn) i(vctrl)", ".endc"]), t + [stop]


def cycle_currents(time_, x, i):
    """Current into vctrl averaged over each whole tank cycle (the 4 and 8 GHz parts drop out): (mid times, A)."""
    edges = crossings(time_, x, 0.0)
    q = np.concatenate(([0.0], np.cumsum(np.diff(time_) * (i[1:] + i[:-1]) / 2)))
    qe = np.interp(edges, time_, q)
    return edges, (edges[1:] + edges[:-1]) / 2, -np.diff(qe) / np.diff(edges)


def phasor(tm, im, a, b, t0):
    """Fit of the cycle currents over [a, b]: a line plus f_ref and 2 f_ref, phase from t0; the f_ref phasor."""
    k = (tm >= a) & (tm <= b)
    x, w = tm[k] - t0, 2 * math.pi * F_REF
    cols = [np.ones_like(x), x - x.mean(), np.cos(w * x), np.sin(w * x), np.cos(2 * w * x), np.sin(2 * w * x)]
    sol = np.linalg.lstsq(np.vstack(cols).T, im[k], rcond=None)[0]
    return complex(sol[2], sol[3])                 # cos and sin parts


def fit_steps(path, t):
    """Settled frequency at the preset, at vc - DV and vc + DV, and over the tone; vctrl's admittance at f_ref."""
    data = np.loadtxt(path)
    time_, x, i = data[:, 0], data[:, 1], data[:, 3]
    edges, tm, im = cycle_currents(time_, x, i)
    f_pre, f_lo, f_hi = (freq_before(edges, s) for s in t[:3])
    k0 = int(np.searchsorted(edges, t[3] - 2 * T_REF))
    k1 = int(np.searchsorted(edges, t[3])) - 1
    f_tone = (k1 - k0) / (edges[k1] - edges[k0])
    # the tone sin(w (t - t0)) over its last two cycles, less what flows at f_ref without it (divider kicks),
    # read over the cycle at vc + DV that ends 0.5 ns before the tone
    t0 = t[2] + 50e-12
    tone = phasor(tm, im, t[3] - 2 * T_REF, t[3], t0)
    quiet = phasor(tm, im, t[2] - T_REF - 0.5e-9, t[2] - 0.5e-9, t0)
    a = TONE_MV * 1e-3
    y = complex((tone - quiet).imag, (tone - quiet).real) / a      # i = G a sin + B a cos
    return {"f_pre": f_pre, "f_lo": f_lo, "f_hi": f_hi, "f_tone": f_tone, "kvco": (f_hi - f_lo) / (2 * DV),
            "f_mid": (f_hi + f_lo) / 2, "y": y, "quiet": abs(quiet), "tone_i": abs(tone)}


def oscillator(setup):
    """Band, trim, lock point, Kvco and vctrl's load at this corner."""
    vp = 0.5 * setup.vdd
    say(f"oscillator at {setup.corner} ({setup.vdd} V, {setup.temp:g} C), with coil, bias, dividers and buffer as loads; "
        f"preset {vp:.3f} V")
    # band 8, the search's first, at the preset: early reading and settled tank, for the settling left early
    setup.run("settled_b8", settled_deck(setup, 8, vp), group="oscillator")
    log = (setup.dir / "settled_b8.log").read_text()
    data = np.loadtxt(setup.dir / "settled_b8.txt")
    early8 = value(log, "fosc")
    late8 = freq_before(crossings(data[:, 0], data[:, 1], 0.0), SETTLE_NS * 1e-9)
    offset = early8 - late8
    say(f"  band 8 at the preset: {early8 / 1e9:.5f} GHz read early (tank rises {loop.TUNE_RISES[0]}-{loop.TUNE_RISES[1]}), "
        f"{late8 / 1e9:.5f} GHz over the last {CYCLES} cycles to {SETTLE_NS:.0f} ns: {offset / 1e6:.2f} MHz of settling, "
        "taken off the other bands' early readings")
    early = {8: early8}

    def settled(band):
        if band == 8:
            return late8
        if band not in early:
            early[band] = frequencies(setup, [(band, vp)])[(band, vp)]
        return early[band] - offset

    band, res, stepped, path = search(settled)
    say(f"  search (settled at the preset, GHz; + too fast): {' '.join(path)}")

    for attempt in range(3):
        # the chosen band read early about the preset, less the settling: a first lock point and the curve's shape
        if band not in early:
            early[band] = frequencies(setup, [(band, vp)])[(band, vp)]
        f_side = frequencies(setup, [(band, vp + d) for d in SIDES])
        pts = sorted([(vp, early[band])] + [(vp + d, f_side[(band, vp + d)]) for d in SIDES])
        shape = np.polynomial.Polynomial.fit(*np.array(pts).T, len(pts) - 1)
        vc = lock_point(curve_fit([(v, f - offset) for v, f in pts]))
        say(f"  band {band:2d} read early: " + " ".join(f"{v:.3f} V {f / 1e9:.4f}" for v, f in pts)
            + f" GHz; less the settling, 4.000 GHz near {vc if vc else math.nan:.4f} V")
        if vc is None:
            fail(f"band {band} holds no 4.000 GHz inside 0.45-1.25 V once the settling is taken off")
        # steps about it and the tone: Kvco, vctrl's admittance, the settled preset (the fine count again)
        body, t = step_deck(setup, band, vp, vc)
        name = f"steps_b{band}_{attempt}"
        setup.run(name, body, group="oscillator")
        (setup.dir / "steps.txt").rename(setup.dir / f"{name}.txt")
        s = fit_steps(setup.dir / f"{name}.txt", t)
        res = residual(s["f_pre"])
        v4 = vc + (F_TARGET - s["f_mid"]) / s["kvco"]
        say(f"  band {band} settled: preset {s['f_pre'] / 1e9:.5f} GHz (residual {res:+d}); {vc - DV:.4f} V "
            f"{s['f_lo'] / 1e9:.5f}, {vc + DV:.4f} V {s['f_hi'] / 1e9:.5f} GHz, {vc:.4f} V with the tone "
            f"{s['f_tone'] / 1e9:.5f} GHz: Kvco {s['kvco'] / 1e6:.2f} MHz/V, 4.000 GHz at {v4:.4f} V")
        if not stepped and abs(res) > HALF_STEP:
            say(f"  settled, band {band}'s fine count is {res:+d}: the logic steps one band and counts again")
            band, stepped = fine_step(band, res, path), True
            continue
        if abs(v4 - vc) <= 2 * DV:
            break
        if attempt == 2:
            fail(f"4.000 GHz lies {(v4 - vc) * 1e3:+.1f} mV from the steps' centre after three tries")
        say(f"  4.000 GHz lies {(v4 - vc) * 1e3:+.1f} mV from the steps' centre: the steps again")
        offset = early[band] - s["f_pre"]
    if not 0.45 <= v4 <= 1.25:
        fail(f"the lock point {v4:.4f} V is outside the pump's window 0.45-1.25 V")
    # Kvco at the lock point: the steps' slope, carried from their centre along the early curve's shape
    d = shape.deriv()
    kvco = s["kvco"] * float(d(v4) / d(vc))
    y, w = s["y"], 2 * math.pi * F_REF
    z = 1 / y
    c125, r125 = -1 / (w * z.imag), max(0.0, z.real)
    if not 0.1e-12 < c125 < 5e-12:
        fail(f"vctrl's load in oscillation reads {c125 * 1e12:.3f} pF at 125 MHz: outside 0.1-5 pF, not sound")
    table = trim_table()
    trim = table[min(7, max(-8, res)) + 8]
    say(f"  Kvco at {v4:.4f} V: {kvco / 1e6:.2f} MHz/V ({s['kvco'] / 1e6:.2f} at the steps' centre {vc:.4f} V)")
    say(f"  vctrl's load in oscillation at 125 MHz ({TONE_MV:g} mV tone, {TONE_CYCLES - 2} cycle settling, 2 read, less "
        f"{s['quiet'] * 1e9:.0f} nA at 125 MHz without it against {s['tone_i'] * 1e9:.0f} nA with it): "
        f"{c125 * 1e12:.4f} pF in series with {r125:.0f} ohm")
    say(f"  the logic's trim table gives code {trim} for residual {res:+d} (code 8 is the untrimmed pump)")
    return {"band": band, "residual": res, "trim": trim, "vlock": v4, "vc": vc, "kvco": kvco, "kvco_c": s["kvco"],
            "cv": c125, "rv": r125}


# ------------------------------------------------------------------------------
# the oscillator's load on vctrl, in kit devices
# ------------------------------------------------------------------------------
LOAD_W = (14.0, 28.0)               # MIM squares (um) that give the corner's area and edge capacitance
LOAD_L = (1.0, 4.0)                 # res_high_po_5p73 lengths (um) that give the corner's head and body resistance


def load_deck():
    """Two MIM squares and two poly resistors alone, 1 V AC at f_ref: each one's admittance."""
    lines = []
    for k, w in enumerate(LOAD_W):
        lines += [f"Vc{k} c{k} 0 dc 0 ac 1", f"Xc{k} c{k} 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={w} mult=1 m=1"]
    for k, l in enumerate(LOAD_L):
        lines += [f"Vr{k} r{k} 0 dc 0 ac 1", f"Xr{k} r{k} 0 0 sky130_fd_pr__res_high_po_5p73 l={l} mult=1 m=1"]
    probes = " ".join(f"i(vc{k})" for k in range(2)) + " " + " ".join(f"i(vr{k})" for k in range(2))
    return "\n".join(lines + [f".ac lin 1 {F_REF:.6g} {F_REF:.6g}", ".control", "run",
                               f"print {' '.join(f'real({x}) imag({x})' for x in probes.split())}", ".endc"])


def kit_load(setup, osc):
    """A kit MIM square and poly resistor in series that give the load measured on vctrl: the corner's capacitance
    per area and per edge, and the resistor's head and body, read from two sizes of each at f_ref."""
    log = setup.run("load_kit", load_deck(), group="oscillator")
    w_ = 2 * math.pi * F_REF
    y = {}
    for name in [f"vc{k}" for k in range(2)] + [f"vr{k}" for k in range(2)]:
        y[name] = complex(value(log, re.escape(f"real(i({name}))")), value(log, re.escape(f"imag(i({name}))")))
    caps = [abs(y[f"vc{k}"].imag) / w_ for k in range(2)]
    res = [1 / abs(y[f"vr{k}"].real) for k in range(2)]
    # C = a w^2 + e 4 w;  R = h + r l
    (w1, w2), (c1, c2) = LOAD_W, caps
    e = (c2 / w2 ** 2 - c1 / w1 ** 2) / (4 / w2 - 4 / w1)
    a = (c1 - 4 * e * w1) / w1 ** 2
    w = (-4 * e + math.sqrt(16 * e * e + 4 * a * osc["cv"])) / (2 * a)
    (l1, l2), (r1, r2) = LOAD_L, res
    rl = (r2 - r1) / (l2 - l1)
    head = r1 - rl * l1
    length = (osc["rv"] - head) / rl
    if not (2 <= w <= 30) or length < 0.5:
        fail(f"no kit MIM square within 2-30 um and poly resistor over 0.5 um gives {osc['cv'] * 1e12:.3f} pF with "
             f"{osc['rv']:.0f} ohm (w {w:.2f} um, l {length:.2f} um)")
    say(f"  vctrl's load in kit devices: MIM {w:.3f} x {w:.3f} um ({a * 1e15:.3f} fF/um2, {e * 1e15:.4f} fF/um of edge "
        f"here) in series with res_high_po_5p73 l {length:.3f} um ({head:.1f} ohm head, {rl:.2f} ohm/um)")
    return w, length


# ------------------------------------------------------------------------------
# ripple in lock
# ------------------------------------------------------------------------------
def ripple_deck(setup, offset, osc, name, stop=RIPPLE_NS):
    """Detector, pump and filter fed by the bias; fb about offset from ref, with the edges ref and fb have in the
    loop (the divider moved by offset less its own delay d0); the oscillator's load at f_ref on vctrl."""
    vlock, code = osc["vlock"], osc["trim"]
    vdd = setup.vdd
    codes = {f"t{k}": code >> k & 1 for k in range(4)} | {"pre": 0, "pd": 0}
    lines = [f"Vdd vdd 0 {vdd}", f"Vddd vddd 0 {vdd}", *clock_lines(vdd, offset - osc["d0"]),
             f"Ven en_n 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)", "Xen en_n 0 0 vddd vddd en sky130_fd_sc_hd__inv_2",
             *drivers(codes, vdd), *PUMP_BIAS,
             "Xpfd vdd 0 ref fb en up upb dn dnb norva_pfd",
             "Xcp vdd 0 up upb dn dnb i_cp i_ota t0 t1 t2 t3 pre out norva_cp",
             "Vsense out vctrl 0", "Xlf vctrl 0 norva_lf",
             # the oscillator's load, measured above, in kit devices
             f"Xrosc vctrl nosc 0 sky130_fd_pr__res_high_po_5p73 l={osc['load_l']:.4f} mult=1 m=1",
             f"Xcosc nosc 0 sky130_fd_pr__cap_mim_m3_1 w={osc['load_w']:.4f} l={osc['load_w']:.4f} mult=1 m=1",
             f".ic v(vctrl)={vlock:.5f} v(xlf.nrc)={vlock:.5f} v(nosc)={vlock:.5f}",
             f".option method=trap reltol={RELTOL}", f".tran 2p {stop:g}n 0 10p", ".control", "run",
             f"wrdata {name}.txt v(vctrl) i(vsense) v(ref) v(fb)", ".endc"]
    return "\n".join(lines)


def read_ripple(setup, path):
    """Reference edges, fb - ref, net charge a cycle (mean of the fitted cycles), and vctrl's fit."""
    data = np.loadtxt(path)
    t, v, i, ref, fb = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    half = setup.vdd / 2
    r, f = crossings(t, ref, half), crossings(t, fb, half)
    r = r[r < t[-1] - 0.5e-9]
    if len(r) < RIPPLE_FIT + 3:
        fail(f"the ripple run holds {len(r)} reference edges")
    off = float(np.median([f[np.argmin(np.abs(f - x))] - x for x in r[-RIPPLE_FIT:]]))
    a, b = r[-RIPPLE_FIT - 1], r[-1]
    k = (t >= a) & (t <= b)
    tk = np.concatenate(([a], t[k], [b]))
    q = float(np.trapezoid(np.interp(tk, t, i), tk)) / RIPPLE_FIT
    return t, v, r, off, q


def fourier(t, v, a, b):
    """vctrl over [a, b] (whole reference cycles) on a 1 ps grid: drift line and HARMONICS harmonics of f_ref by
    least squares; the amplitudes of the first and second."""
    g = np.arange(a, b, 1e-12)
    y = np.interp(g, t, v)
    x = g - a
    cols = [np.ones_like(x), x]
    for h in range(1, HARMONICS + 1):
        w = 2 * math.pi * h * F_REF
        cols += [np.cos(w * x), np.sin(w * x)]
    sol = np.linalg.lstsq(np.vstack(cols).T, y, rcond=None)[0]
    return math.hypot(sol[2], sol[3]), math.hypot(sol[4], sol[5]), float(sol[1])


def ripple(setup, osc):
    say(f"ripple: detector, pump (code {osc['trim']}) and filter fed by the bias; on vctrl the oscillator's load at 125 MHz "
        f"({osc['cv'] * 1e12:.4f} pF, {osc['rv']:.0f} ohm); from {osc['vlock']:.4f} V; ref from a kit clock buffer and fb "
        f"from the divider, as in the loop; reltol {RELTOL}; {SEARCH_NS:.0f} ns runs for the static offset, {RIPPLE_NS:.0f} ns at it")
    log = setup.run("edges", edges_deck(setup.vdd), group="ripple")
    osc["d0"] = value(log, "d0")
    say(f"  fb {osc['d0'] * 1e12:+.1f} ps after ref at the divider's start; ref rises in {value(log, 'ref_rise') * 1e12:.1f} ps, "
        f"fb in {value(log, 'fb_rise') * 1e12:.1f} ps (20-80 %)")
    # net charge a cycle at two offsets, then at their zero
    jobs = [(f"ripple_{k}", ripple_deck(setup, off, osc, f"ripple_{k}", SEARCH_NS)) for k, off in enumerate(OFFSETS)]
    setup.run_many(jobs, "ripple")
    pts = []
    for k, off in enumerate(OFFSETS):
        _, _, _, o, q = read_ripple(setup, setup.dir / f"ripple_{k}.txt")
        pts.append((off, o, q))
        say(f"  fb source at {off * 1e12:+.1f} ps: fb - ref {o * 1e12:+.2f} ps at the detector, {q * 1e15:+.3f} fC a cycle")
    # a static offset outside the two: on along their line, a little past its zero, until the sign turns
    for extra in range(4):
        if min(p[2] for p in pts) < 0 < max(p[2] for p in pts):
            break
        if extra == 3:
            fail(f"the net charge a cycle keeps one sign from {min(p[0] for p in pts) * 1e12:+.0f} to "
                 f"{max(p[0] for p in pts) * 1e12:+.0f} ps")
        (s0, _, q0), (s1, _, q1) = sorted(pts, key=lambda p: abs(p[2]))[:2]
        zero = s0 - q0 * (s1 - s0) / (q1 - q0)
        if not abs(zero) < MAX_OFFSET:
            fail(f"the net charge a cycle keeps one sign: its line crosses zero at {zero * 1e12:+.0f} ps")
        off = zero + math.copysign(BEYOND, zero - s0)
        name = f"ripple_{len(pts)}"
        setup.run(name, ripple_deck(setup, off, osc, name, SEARCH_NS), group="ripple")
        _, _, _, o, q = read_ripple(setup, setup.dir / f"{name}.txt")
        pts.append((off, o, q))
        say(f"  fb source at {off * 1e12:+.1f} ps: fb - ref {o * 1e12:+.2f} ps at the detector, {q * 1e15:+.3f} fC a cycle")
    # the nearest points either side of zero
    lo = max((p for p in pts if p[2] < 0), key=lambda p: p[2])
    hi = min((p for p in pts if p[2] > 0), key=lambda p: p[2])
    shift = lo[0] - lo[2] * (hi[0] - lo[0]) / (hi[2] - lo[2])
    for attempt in range(3):
        name = f"ripple_z{attempt}"
        setup.run(name, ripple_deck(setup, shift, osc, name), group="ripple")
        t, v, r, o, q = read_ripple(setup, setup.dir / f"{name}.txt")
        say(f"  fb source at {shift * 1e12:+.2f} ps: fb - ref {o * 1e12:+.2f} ps at the detector, {q * 1e15:+.4f} fC a cycle")
        if abs(q) <= Q_TOL:
            break
        # secant with the bracketing point on the other side of zero
        near = min((p for p in pts if p[2] * q < 0), key=lambda p: abs(p[0] - shift))
        pts.append((shift, o, q))
        shift = shift - q * (near[0] - shift) / (near[2] - q)
    else:
        fail(f"the net charge a cycle is still {q * 1e15:+.4f} fC after three runs at the static offset")
    # the ripple repeats: A1 over two cycles, ending at each of the last three reference edges
    per = [fourier(t, v, r[-k - 2], r[-k])[0] for k in (3, 2, 1)]
    spread = (max(per) - min(per)) / max(per)
    a1, a2, drift = fourier(t, v, r[-RIPPLE_FIT - 1], r[-1])
    say(f"  A1 over two cycles to each of the last three edges {' '.join(f'{x * 1e6:.2f}' for x in per)} uV (spread {spread * 100:.2f} %); "
        f"over the last {RIPPLE_FIT} cycles A1 {a1 * 1e6:.2f} uV, A2 {a2 * 1e6:.2f} uV, drift {drift * 1e-6:+.3f} mV/us")
    if spread > REPEAT:
        fail(f"the ripple does not repeat cycle to cycle within {REPEAT * 100:.0f} % by {RIPPLE_NS:.0f} ns")
    np.savetxt(setup.dir / "ripple.txt", np.column_stack([t * 1e9, v]), fmt="%.6f %.9f", header="t_ns vctrl_v")
    return {"a1": a1, "a2": a2, "offset": o, "q": q, "spread": spread}


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="ss", choices=sorted(loop.CORNERS))
    parser.add_argument("--out")
    args = parser.parse_args()
    args.mode = "spur"
    if not (os.environ.get("SIGNOFF_DIR") or args.out):
        args.out = str(loop.ROOT / "build/spur" / args.corner)
    setup = Setup(args)
    started = time.time()
    say(f"spur bench at {setup.corner}, {setup.vdd} V, {setup.temp:g} C; run folder {setup.dir}")
    extracted = re.findall(r"(?m)^\*\s*(norva_\w+), extracted", setup.transistors)
    if "SIGNOFF_NETLIST" in os.environ:
        say("note: pump from the signoff netlist (extracted where signoff/norva.toml gives a layout); extracted here: "
            f"{', '.join(extracted) or 'none'}; every other block its schematic")
        origin = f"the extracted layout of {', '.join(extracted)} and the schematics of the rest" if extracted else "schematics"
    else:
        say("note: by hand: every block from its schematic in spice/, the pump too")
        origin = "schematics"
    say(f"note: the figures come from {origin}")
    osc = oscillator(setup)
    osc["load_w"], osc["load_l"] = kit_load(setup, osc)
    rip = ripple(setup, osc)
    beta1 = osc["kvco"] * rip["a1"] / F_REF
    beta2 = osc["kvco"] * rip["a2"] / (2 * F_REF)
    spur1, spur2 = 20 * math.log10(beta1 / 2), 20 * math.log10(beta2 / 2)
    say(f"spur: beta = Kvco A / f = {beta1:.3e} at 125 MHz, {beta2:.3e} at 250 MHz (narrow-band FM: spur = 20 log10(beta/2))")
    say(f"ref_spur_dbc comes from {origin}: Kvco and vctrl's load from the oscillator's transistors (with coil, bias, "
        "dividers and buffer), the ripple from the detector, pump, filter and bias transistors with that load")
    say(f"ref_spur_dbc = {spur1:.2f}")
    say(f"ref_spur2_dbc = {spur2:.2f}")
    say(f"ripple_a1_uv = {rip['a1'] * 1e6:.3f}")
    say(f"ripple_a2_uv = {rip['a2'] * 1e6:.3f}")
    say(f"kvco_mhz_per_v = {osc['kvco'] / 1e6:.3f}")
    say(f"band = {osc['band']}")
    say(f"trim = {osc['trim']}")
    say(f"vctrl_lock_v = {osc['vlock']:.4f}")
    say(f"vctrl_cap_pf = {osc['cv'] * 1e12:.4f}")
    say(f"residual = {osc['residual']}")
    say(f"static_offset_ps = {rip['offset'] * 1e12:.3f}")
    say("cost: " + ", ".join(f"{k} {v / 60:.2f}" for k, v in setup.seconds.items()) + " run-minutes")
    say(f"run_minutes = {sum(setup.seconds.values()) / 60:.2f}")
    say(f"bench total {(time.time() - started) / 60:.1f} minutes wall")


if __name__ == "__main__":
    main()
