#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_budget.py: the loop's phase noise and jitter estimate
# ------------------------------------------------------------------------------
"""Random jitter of NORVA at one corner, an estimate from simulated sensitivities and device noise.

    estimate(run, loop, outdir) -> {"jitter_ps": ..., "sources": {name: ps}, ...}
    python3 model/noise_budget.py --out build/noise/tt [--kvco 140e6 --icp 420e-6 ...]
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# constants
# ------------------------------------------------------------------------------
BAND = (10e3, 62.5e6)        # integration band (Hz), the specification's
KICKS = 20                   # charge kicks in the one ISF transient
KICK_Q = 20e-15              # C a kick, about 1.5 % of q_max
KICK_EDGE = 3e-12            # s, triangle rise and fall
SPACING = 3                  # cycles between kicks
FIRST_KICK = 3e-9            # s, after the tank's start
TAUS = np.linspace(0.15e-9, 1.5e-9, 28)  # amplitude-settling time constants tried
STEPS = 200                  # time steps a cycle (trap)
PHASES = 10                  # held tank points over one cycle (10 and 20 agree within 0.2 %)
HOLD_L = 1e9                 # H: holds a node at DC, open at every noise frequency
LF = "dec 3 1e3 1e8"         # low-frequency sweep, oscillator
LF_PUMP = "dec 8 1e3 1e8"    # low-frequency sweep, pump and filter
HARMONICS = 80               # reference harmonics for the pump's folded noise
FOURIER = 7                  # harmonics of the ISF fit
GROUPS = [("bias", r"^xbias\."), ("vco", r"^(xvco|xcoil)(\.|$)"), ("pump", r"^xcp\."), ("filter_r", r"^xlf\."),
          ("bench", r"^xd")]  # the bench's code inverters and stand-in diodes


# ------------------------------------------------------------------------------
# netlist helpers
# ------------------------------------------------------------------------------
def subckt_text(name):
    """A cell's .subckt text from the netlist sign-off gives, else from spice/."""
    source = os.environ.get("SIGNOFF_NETLIST")
    text = Path(source).read_text() if source else (ROOT / f"spice/{name}.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise RuntimeError(f"no .subckt {name} in the netlist")
    return match[0]


def element_nodes(line):
    """Node names of one element line."""
    tokens = [t for t in re.split(r"\s+", line.split("$")[0].strip()) if t]
    kind = tokens[0][0].lower()
    if kind == "x":
        plain = [t for t in tokens[1:] if "=" not in t]
        return plain[:-1]
    count = {"m": 4, "q": 3, "e": 4, "g": 4}.get(kind, 2)
    return tokens[1:1 + count]


def held_vco():
    """norva_vco with every inner node brought out as a port, so a deck can hold it, and each varactor's well
    on a port of its own (w_<name>), so a deck can step that varactor alone. Returns the text, the ports,
    the inner nodes and the varactors as (name, gate, well)."""
    lines = subckt_text("norva_vco").split("\n")
    ports = lines[0].split()[2:]
    inner, varactors, body = [], [], []
    for line in lines[1:-1]:
        if not line.strip() or line.lstrip()[0] in "*.":
            body.append(line)
            continue
        nodes = element_nodes(line)
        for node in nodes:
            if node not in ports and node not in inner and node.lower() not in ("0", "gnd"):
                inner.append(node)
        if "cap_var" in line and line.lstrip()[0] in "Xx":
            name = line.split()[0].lower()
            varactors.append((name, nodes[0], nodes[1]))
            tokens = line.split()
            tokens[2] = f"w_{name}"
            line = " ".join(tokens)
        body.append(line)
    wells = [f"w_{name}" for name, _, _ in varactors]
    head = f".subckt norva_vco_held {' '.join(ports + inner + wells)}"
    return "\n".join([head] + body + [".ends norva_vco_held"]), ports, inner, varactors


def coil_henry():
    """The coil's differential inductance, from its series L."""
    line = next(l for l in subckt_text("norva_coil").split("\n") if l[:1] and l[0] in "Ll")
    value = line.split()[3].lower()
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    number = re.match(r"[-+0-9.e]+", value)[0]
    return float(number) * scale.get(value[len(number):len(number) + 1], 1)


def codes(values, vdd):
    """Each static code through a kit inverter from the drivers' supply."""
    lines = []
    for net, level in values.items():
        lines += [f"Vc_{net} {net}_n 0 {vdd * (1 - level):g}",
                  f"Xd_{net} {net}_n 0 0 vddd vddd {net} sky130_fd_sc_hd__inv_2"]
    return lines


def band_codes(band):
    return {f"b{k}": band >> k & 1 for k in range(4)}


def diodes(nets):
    """Stand-in users' diodes for bias outputs that no block here takes."""
    return [f"XD{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" for net in nets]


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------
def read_raw(path):
    """An ASCII raw file of one real plot: {name: array}."""
    text = Path(path).read_text().split("\n")
    nvar = int(next(l for l in text if l.startswith("No. Variables")).split(":")[1])
    npts = int(next(l for l in text if l.startswith("No. Points")).split(":")[1])
    start = text.index("Variables:") + 1
    names = [text[start + k].split()[1] for k in range(nvar)]
    values = " ".join(text[text.index("Values:") + 1:]).split()
    numbers = np.array([float(v) for k, v in enumerate(values) if k % (nvar + 1)], dtype=float)
    data = numbers[:npts * nvar].reshape(npts, nvar)
    return {name: data[:, k] for k, name in enumerate(names)}


def generators(raw):
    """Leaf noise generators of a noise1 plot: {device path: {generator: spectrum}}."""
    names = sorted(n for n in raw if re.match(r"onoise[._][a-z]\.", n))
    leaves = [n for k, n in enumerate(names) if k + 1 == len(names) or not names[k + 1].startswith(n)]
    out = {}
    for name in leaves:
        path = re.sub(r"^onoise[._][a-z]\.", "", name)
        device = ".".join(p for p in path.split(".")[:-1] if not p.startswith(("msky130", "x0"))) or path
        out.setdefault(device, {})[name] = raw[name]
    return out


def group_of(device):
    for group, pattern in GROUPS:
        if re.search(pattern, device):
            return group
    return "other"


def measures(log):
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)}


# ------------------------------------------------------------------------------
# the oscillator: impulse sensitivity function
# ------------------------------------------------------------------------------
def isf_deck(loop, kick_times, stop, outdir):
    vdd, period = loop["vdd"], 1 / (loop["n"] * loop["fref_hz"])
    lines = [".option method=trap", f"Vdd vdd 0 {vdd}", f"Vddd vddd 0 {vdd}", f"Vctrl vctrl 0 {loop['vlock_v']:.5f}",
             *codes(band_codes(loop["band"]) | {"pd": 0, "oben": 1, "rstb": 1}, vdd)]
    for c in ("k", "t"):  # kicked, twin
        lines += [f"* copy {c}",
                  f"Xbias{c} vdd 0 pd iv{c} idv{c} ib{c} io{c} ic{c} norva_bias",
                  f"Xvco{c} vdd 0 vctrl b0 b1 b2 b3 iv{c} tp{c} tn{c} norva_vco",
                  f"Xcoil{c} tp{c} tn{c} norva_coil",
                  f"Xdiv2{c} vdd 0 tp{c} tn{c} idv{c} c2g{c} norva_div2",
                  f"Xdiv16{c} vdd 0 c2g{c} rstb fb{c} norva_div16",
                  f"Xobuf{c} vdd 0 tp{c} tn{c} ib{c} oben ckp{c} ckn{c} norva_obuf",
                  f"Xlp{c} ckp{c} 0 0 vddd vddd lp{c} sky130_fd_sc_hd__clkinv_4", f"Cwp{c} ckp{c} 0 20f",
                  f"Xln{c} ckn{c} 0 0 vddd vddd ln{c} sky130_fd_sc_hd__clkinv_4", f"Cwn{c} ckn{c} 0 20f",
                  f"Xlfb{c} fb{c} 0 0 vddd vddd lfb{c} sky130_fd_sc_hd__inv_2",
                  *diodes([f"io{c}", f"ic{c}"]),
                  f".ic v(tp{c})={vdd / 2 + 0.05:g} v(tn{c})={vdd / 2 - 0.05:g}"]
    peak = KICK_Q / KICK_EDGE
    pwl = " ".join(f"{t - KICK_EDGE:.6e} 0 {t:.6e} {peak:.6e} {t + KICK_EDGE:.6e} 0" for t in kick_times)
    step = period / STEPS
    _, _, inner, _ = held_vco()
    share = {"vp": 0.5, "gt1": 0.61, "gt2": 0.61, "gb1": 0.61, "gb2": 0.61, "gc1": 0.92, "gc2": 0.92}
    guesses = [f"v(xvco{c}.{n})={share[n] * vdd:.4f}" for c in ("k", "t") for n in inner if n in share]
    lines += ["* varactor gates' starting guesses: the kit's varactor overflows far from them"] if guesses else []
    lines += [".nodeset " + " ".join(guesses)] if guesses else []
    lines += ["* kicks into the kicked copy's tp", f"Ik 0 tpk PWL(0 0 {pwl})",
              f".tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "let dk = v(tpk)-v(tnk)", "let dt = v(tpt)-v(tnt)",
              f"wrdata {outdir}/isf_tank.txt dk dt",
              f"wrdata {outdir}/isf_nodes.txt v(tpt) v(tnt) " + " ".join(f"v(xvcot.{n})" for n in inner), ".endc"]
    return "\n".join(lines)


def crossings(t, v):
    """Rising and falling zero crossings, by linear interpolation."""
    a, b = v[:-1], v[1:]
    idx = np.nonzero(np.sign(a) != np.sign(b))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx]), np.sign(b[idx])


def settling_fit(tc, lag, kicks, tau):
    """lag = sum_k P_k step(t - t_k) + Q_k (1 - exp(-(t - t_k)/tau)) step(t - t_k): each kick's phase step
    and its amplitude-to-phase tail, one shared time constant; returns P + Q and the rms residual."""
    cols = [np.ones_like(tc)]
    for tk in kicks:
        on = tc > tk
        cols += [on * 1.0, on * (1 - np.exp(-np.maximum(tc - tk, 0) / tau))]
    a = np.column_stack(cols)
    x, *_ = np.linalg.lstsq(a, lag, rcond=None)
    pq = x[1:].reshape(-1, 2)
    return pq.sum(axis=1), float(np.sqrt(np.mean((a @ x - lag) ** 2)))


def isf(run, loop, outdir):
    """Phase shift of each kick against the twin, fitted as h(theta) in rad/C."""
    nominal = 1 / (loop["n"] * loop["fref_hz"])
    kicks = FIRST_KICK + nominal * (SPACING * np.arange(KICKS) + (0.618034 * np.arange(KICKS)) % 1)  # golden steps
    stop = kicks[-1] + 1.5 * SPACING * nominal
    log = run("noise_isf", isf_deck(loop, kicks, stop, outdir))
    data = np.loadtxt(outdir / "isf_tank.txt", skiprows=1)
    t, dk, dt = data[:, 0], data[:, 1], data[:, 2]
    (ck, sk), (ct, st) = crossings(t, dk), crossings(t, dt)
    m = min(len(ck), len(ct))
    if m < 2 * SPACING * KICKS or np.any(sk[:m] != st[:m]) or np.max(np.abs(ck[:m] - ct[:m])) > 0.1 * nominal:
        raise RuntimeError(f"ISF run: {m} crossings, or the kicked copy slipped")
    ck, ct, st = ck[:m], ct[:m], st[:m]
    rise = ct[st > 0]
    period = float(np.median(np.diff(rise[rise > kicks[0] - 4 * nominal])))
    clear = np.min(np.abs(ct[:, None] - kicks[None, :]), axis=1) > 2 * KICK_EDGE
    use = clear & (ct > kicks[0] - 4 * period)
    fits = [settling_fit(ct[use], (ck - ct)[use], kicks, tau) for tau in TAUS]
    best = int(np.argmin([r for _, r in fits]))
    shift, residual = fits[best]
    theta = np.array([2 * math.pi * ((tk - rise[rise <= tk][-1]) / period % 1) for tk in kicks])
    gap = float(np.max(np.diff(np.sort(np.append(theta, theta.min() + 2 * math.pi)))))
    if gap > 6 * math.pi / KICKS:
        raise RuntimeError(f"ISF kicks leave a gap of {gap:.2f} rad: the oscillator runs at {1e-9 / period:.4f} GHz")
    h = -2 * math.pi * shift / period / KICK_Q  # rad/C; a late crossing is a negative phase step
    basis = lambda th: np.column_stack([np.ones_like(th)] + [f(n * th) for n in range(1, FOURIER + 1) for f in (np.cos, np.sin)])
    coef, *_ = np.linalg.lstsq(basis(theta), h, rcond=None)
    fit = lambda th: basis(np.atleast_1d(th)) @ coef
    steady = t > kicks[0] - 3 * period
    amp = 0.25 * (np.max(dt[steady]) - np.min(dt[steady]))  # single-ended amplitude
    return {"theta": theta, "h": h, "fit": fit, "coef": coef, "period": period, "t_rise": rise, "amp_v": amp,
            "w0": 2 * math.pi / period, "tau_s": float(TAUS[best]), "lag_rms_s": residual,
            "fit_rms": float(np.sqrt(np.mean((fit(theta) - h) ** 2))), "log": log}


# ------------------------------------------------------------------------------
# the oscillator: device noise at held tank points
# ------------------------------------------------------------------------------
def held_points(outdir, s, inner):
    """Tank and inner node voltages of the twin at PHASES points over its last steady cycle before the kicks."""
    data = np.loadtxt(outdir / "isf_nodes.txt", skiprows=1)
    t = data[:, 0]
    start = s["t_rise"][s["t_rise"] < FIRST_KICK - 2 * s["period"]][-1]
    times = start + s["period"] * np.arange(PHASES) / PHASES
    cols = ["tp", "tn"] + inner
    return [{name: float(np.interp(tm, t, data[:, k + 1])) for k, name in enumerate(cols)} for tm in times]


def held_lines(loop, point, inner):
    """The oscillator and its bias with the tank and every inner node held at one point of the cycle."""
    vdd = loop["vdd"]
    held, ports, _, varactors = held_vco()
    top = lambda n: n if n in ports else f"h_{n}"
    lines = [".option sparse gminsteps=0", held, f"Vdd vdd 0 {vdd}", f"Vddd vddd 0 {vdd}",
             f"Vctrl vctrl 0 dc {loop['vlock_v']:.5f} ac 0", *codes(band_codes(loop["band"]) | {"pd": 0}, vdd),
             "Xbias vdd 0 pd i_vco i_div i_buf i_ota i_cp norva_bias", *diodes(["i_div", "i_buf", "i_ota", "i_cp"]),
             f"Xvco vdd 0 vctrl b0 b1 b2 b3 i_vco tp tn {' '.join('h_' + n for n in inner)} "
             f"{' '.join('w_' + v for v, _, _ in varactors)} norva_vco_held",
             "Xcoil tp tn norva_coil",
             f"Vtp tp 0 dc {point['tp']:.6f} ac 1", f"Vtn tn 0 dc {point['tn']:.6f}",
             "Ha ha 0 Vtp 1", "Hb hb 0 Vtn 1", "Hc1 hc1 0 Vtp 1", "Hc hc hc1 Vtn 1"]
    for n in inner:
        lines += [f"Lh_{n} h_{n} s_{n} {HOLD_L:g}", f"Vh_{n} s_{n} 0 dc {point[n]:.6f}"]
    lines += [f"Vw_{v} w_{v} {top(well)} dc 0 ac 0" for v, _, well in varactors]  # steps one varactor's well
    return lines, [(v, top(gate), top(well)) for v, gate, well in varactors]


def vco_noise_deck(loop, points, inner, f0, outdir):
    lines, varactors = held_lines(loop, points[0], inner)
    control = [".control", "set sqrnoise", "set filetype=ascii"]
    hold = lambda p: [f"alter vtp dc={p['tp']:.6f}", f"alter vtn dc={p['tn']:.6f}"] + [f"alter vh_{n} dc={p[n]:.6f}" for n in inner]
    plot = 1
    for k, p in enumerate(points):
        control += hold(p)
        for out in "abc":
            for tag, sweep in (("lf", LF), ("f0", f"lin 2 {f0:.6e} {1.001 * f0:.6e}")):
                control += [f"noise v(h{out}) vtp {sweep} 1", f"setplot noise{plot}", f"write {outdir}/vco_{k:02d}_{out}_{tag}.raw"]
                plot += 2
    # charge into each tank node per volt on each varactor's well, at f0, at each point
    control += ["alter @vtp[acmag]=0"]
    for k, p in enumerate(points):
        control += hold(p)
        for v, _, _ in varactors:
            control += [f"alter @vw_{v}[acmag]=1", f"ac lin 1 {f0:.6e} {f0:.6e}",
                        f"let cp = imag(vtp#branch)/(2*pi*{f0:.6e})", f"let cn = imag(vtn#branch)/(2*pi*{f0:.6e})",
                        f"echo cp_{k}_{v} = $&cp", f"echo cn_{k}_{v} = $&cn", f"alter @vw_{v}[acmag]=0"]
    return "\n".join(lines + control + [".endc"])


def fm_deck(loop, point, inner, gains, h_dc, outdir):
    """Slow noise across each varactor (well less gate), weighted by its gain K (rad/s/V), summed by linear
    sources; and the same plus 2 h_dc (i_tp + i_tn), whose cross term gives its sign against the tank current."""
    lines, varactors = held_lines(loop, point, inner)
    prev = "0"
    for k, (v, gate, well) in enumerate(varactors):
        lines.append(f"Efm{k} fm{k} {prev} {well} {gate} {gains[v]:.6e}")
        prev = f"fm{k}"
    lines.append(f"Ecomb comb {prev} hc 0 {2 * h_dc:.6e}")
    control = [".control", "set sqrnoise", "set filetype=ascii",
               f"noise v({prev}) vtp {LF} 1", "setplot noise1", f"write {outdir}/vco_fm.raw",
               f"noise v(comb) vtp {LF} 1", "setplot noise3", f"write {outdir}/vco_fm_cm.raw", ".endc"]
    return "\n".join(lines + control)


def tuning_gains(log, s, nodes, f0):
    """K = w0 mean(hp dCp/dtheta + hn dCn/dtheta): the frequency's slow pull by each varactor's well (rad/s/V),
    C the charge into tp and tn per volt on that well alone, at f0."""
    m = measures(log)
    th = 2 * math.pi * np.arange(PHASES) / PHASES
    hp, hn = s["fit"](th), s["fit"](th + math.pi)
    n = np.fft.fftfreq(PHASES, 1 / PHASES)
    n[np.abs(n) == PHASES / 2] = 0
    deriv = lambda c: np.real(np.fft.ifft(1j * n * np.fft.fft(c)))
    gains = {}
    for node in nodes:
        cp, cn = (np.array([m[f"{side}_{k}_{node}"] for k in range(PHASES)]) for side in ("cp", "cn"))
        gains[node] = 2 * math.pi * f0 * float(np.mean(hp * deriv(cp) + hn * deriv(cn)))
    return gains


def signed(hp, hn, a, b, c):
    """hp*i_tp + hn*i_tn of one generator, from |i_tp|^2 = a, |i_tn|^2 = b, |i_tp + i_tn|^2 = c; the node that
    takes most of it sets the sign, the sign of Re(i_tp i_tn*) the other's."""
    sign = np.sign(c - a - b)
    if np.sum(b) > np.sum(a):
        return sign * hp * np.sqrt(a) + hn * np.sqrt(b)
    return hp * np.sqrt(a) + sign * hn * np.sqrt(b)


def vco_noise(run, loop, outdir, s):
    """dphi/dt spectra of each device group: S(f) = D(f) + W (rad^2/s^2/Hz)."""
    _, _, inner, _ = held_vco()
    points = held_points(outdir, s, inner)
    f0 = 1 / s["period"]
    log = run("noise_vco", vco_noise_deck(loop, points, inner, f0, outdir))
    th = 2 * math.pi * np.arange(PHASES) / PHASES
    hp, hn = s["fit"](th), s["fit"](th + math.pi)
    spectra = {}
    for tag in ("lf", "f0"):
        per = {out: [generators(read_raw(outdir / f"vco_{k:02d}_{out}_{tag}.raw")) for k in range(PHASES)] for out in "abc"}
        freq = read_raw(outdir / f"vco_00_a_{tag}.raw")["frequency"]
        spectra[tag] = (freq, per)
    freq_lf = spectra["lf"][0]
    _, varactors = held_lines(loop, points[0], inner)
    gains = tuning_gains(log, s, [v for v, _, _ in varactors], f0)
    kvco = sum(gains[v] for v, _, well in varactors if well == "vctrl") / (2 * math.pi)
    h_dc = float(s["coef"][0])
    run("noise_vco_fm", fm_deck(loop, points[0], inner, gains, h_dc, outdir))
    fm, fm_cm = (generators(read_raw(outdir / f"vco_fm{tag}.raw")) for tag in ("", "_cm"))
    dc, white = {}, {}
    for device, gens in spectra["lf"][1]["a"][0].items():
        for gen in gens:
            def arrays(tag):
                per = spectra[tag][1]
                return [np.array([per[o][k][device][gen] for k in range(PHASES)]) for o in "abc"]
            a, b, c = arrays("lf")
            # low frequency: the tank currents' mean ISF weight (signed; the coil shorts the tank here) plus
            # the varactors' bias noise, the two added with the sign their cross term at the first point gives
            mean = 0 if device.startswith("xcoil") else np.mean(signed(hp[:, None], hn[:, None], a, b, c), axis=0)
            f2, x2 = fm[device][gen], fm_cm[device][gen]
            cm2 = (2 * h_dc) ** 2 * c[0]
            cross = np.sign(x2 - f2 - cm2) * np.sign(h_dc)  # sign of F against i_tp + i_tn at the first point
            s0 = np.sign(c[0] - a[0] - b[0])
            ref = np.sign(s0 * np.sqrt(a[0]) + np.sqrt(b[0]) if np.sum(b) > np.sum(a) else np.sqrt(a[0]) + s0 * np.sqrt(b[0]))
            dc[(device, gen)] = (mean + cross * ref * np.sqrt(f2)) ** 2
            a, b, c = (x[:, 0] for x in arrays("f0"))
            full = np.mean(hp ** 2 * a + hn ** 2 * b + hp * hn * (c - a - b))
            white[(device, gen)] = max(full - np.mean(signed(hp, hn, a, b, c)) ** 2, 0.0)
    return {"freq": freq_lf, "dc": dc, "white": white, "gains": gains, "kvco_check": kvco, "log": log}


# ------------------------------------------------------------------------------
# pump on-state and filter resistor noise
# ------------------------------------------------------------------------------
def pump_deck(loop, outdir):
    vdd, trim = loop["vdd"], loop["trim"]
    state = {"up": 1, "upb": 0, "dn": 1, "dnb": 0, "pre": 0, "pd": 0} | {f"t{k}": trim >> k & 1 for k in range(4)}
    fref = loop["fref_hz"]
    return "\n".join([
        ".option sparse", f"Vdd vdd 0 {vdd}", f"Vddd vddd 0 {vdd}", *codes(state, vdd),
        "Xbias vdd 0 pd i_vco i_div i_buf i_ota i_cp norva_bias",
        "XDvco i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        *diodes(["i_div", "i_buf"]),
        "Xcp vdd 0 up upb dn dnb i_cp i_ota t0 t1 t2 t3 pre out norva_cp",
        "Vout out 0 dc 0.9 ac 1", "Ho ho 0 Vout 1",
        "Xlf vc 0 norva_lf", f"Vf vc 0 dc {loop['vlock_v']:.5f} ac 1", "Hf hf 0 Vf 1",
        ".control", "set sqrnoise", "set filetype=ascii", "op", "let iout = i(vout)", "print iout",
        f"noise v(ho) vout {LF_PUMP} 1", "setplot noise1", f"write {outdir}/pump_lf.raw",
        f"noise v(ho) vout lin {HARMONICS} {fref:.6e} {HARMONICS * fref:.6e} 1", "setplot noise3", f"write {outdir}/pump_hf.raw",
        f"noise v(hf) vf {LF_PUMP} 1", "setplot noise5", f"write {outdir}/filter_lf.raw", ".endc"])


def per_group(raw):
    """Spectra summed by group, with flicker and the rest apart."""
    out = {}
    for device, gens in generators(raw).items():
        g = group_of(device)
        for gen, spec in gens.items():
            kind = "flicker" if gen.endswith("1overf") else "white"
            out.setdefault(g, {}).setdefault(kind, 0)
            out[g][kind] = out[g][kind] + spec
    return out


def pump_noise(run, loop, outdir):
    """Equivalent current noise into vctrl (A^2/Hz) of the pump, its bias and the filter resistor."""
    log = run("noise_pump", pump_deck(loop, outdir))
    lf, hf = read_raw(outdir / "pump_lf.raw"), read_raw(outdir / "pump_hf.raw")
    iout = measures(log).get("iout")
    if iout is None or abs(iout) > 0.1 * loop["icp_a"]:
        raise RuntimeError(f"pump on-state: UP - DN = {iout} A at out 0.9 V, not a balanced on state")
    d = loop["pulse_s"] * loop["fref_hz"]
    k = np.arange(1, HARMONICS + 1)
    wk2 = (d * np.sinc(k * d)) ** 2  # |W_k|^2 of the on-window pulse train
    sources = {}
    for g, parts in per_group(lf).items():
        total_lf = parts.get("flicker", 0) + parts.get("white", 0)
        hf_g = per_group(hf).get(g, {})
        folded = 2 * np.sum(wk2 * (hf_g.get("flicker", 0) + hf_g.get("white", 0)))
        sources[g] = d ** 2 * total_lf + folded
    filt = per_group(read_raw(outdir / "filter_lf.raw"))
    sources["filter_r"] = sum(filt.get("filter_r", {}).values())
    return {"freq": lf["frequency"], "sources": sources, "duty": d, "iout": iout, "log": log}


# ------------------------------------------------------------------------------
# loop transfer functions
# ------------------------------------------------------------------------------
def transfers(loop, f):
    """Open loop G, and output phase per VCO phase, per current into vctrl (rad/A)."""
    s = 2j * math.pi * f
    r, c1, c2 = loop["r_ohm"], loop["c1_f"], loop["c2_f"]
    z = 1 / (s * c2 + 1 / (r + 1 / (s * c1)))                        # C2 || (R + C1)
    kpd = loop["kd"] * loop["icp_a"] / (2 * math.pi)                 # A/rad
    kv = 2 * math.pi * loop["kvco_hz_per_v"]                         # rad/s/V
    g = kpd * z * kv / (s * loop["n"]) * np.exp(-s / (2 * loop["fref_hz"]))  # sampling delay T/2
    return g, 1 / (1 + g), z * kv / s / (1 + g)


def crossover(loop):
    f = np.logspace(4, 9, 20001)
    g, _, _ = transfers(loop, f)
    k = np.nonzero(np.abs(g) < 1)[0][0]
    return f[k], 180 + math.degrees(np.angle(g[k]))


# ------------------------------------------------------------------------------
# the estimate
# ------------------------------------------------------------------------------
def loglog(f, fx, y):
    y = np.maximum(np.asarray(y, dtype=float), 1e-60)
    return np.exp(np.interp(np.log(f), np.log(fx), np.log(y)))


def estimate(run, loop, outdir):
    """Integrated jitter 10 kHz-62.5 MHz and each source's share; writes outdir/phase_noise.csv."""
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    started = time.time()
    s = isf(run, loop, outdir)
    v = vco_noise(run, loop, outdir, s)
    p = pump_noise(run, loop, outdir)

    f = np.logspace(3, 9, 1201)
    w = 2 * math.pi * f
    g, h_vco, h_i = transfers(loop, f)
    # free-running oscillator phase: S_phi = S_dphi/dt / w^2, by group
    rename = {"bias": "bias_tail"}  # the bias through the oscillator's tail filter
    free = {}
    for (device, gen), spec in v["dc"].items():
        grp = rename.get(group_of(device), group_of(device))
        free[grp] = free.get(grp, 0) + loglog(f, v["freq"], spec) / w ** 2
    for (device, gen), level in v["white"].items():
        grp = rename.get(group_of(device), group_of(device))
        free[grp] = free.get(grp, 0) + level / w ** 2
    out = {grp: spec * np.abs(h_vco) ** 2 for grp, spec in free.items()}
    rename = {"bias": "bias_icp"}  # the bias through the pump's i_cp
    for grp, spec in p["sources"].items():
        grp = rename.get(grp, grp)
        out[grp] = out.get(grp, 0) + loglog(f, p["freq"], spec) * np.abs(h_i) ** 2
    total = sum(out.values())
    vco_free = sum(free.values())

    band = (f >= BAND[0]) & (f <= BAND[1])
    f_out = loop["n"] * loop["fref_hz"]
    ps = lambda spec: math.sqrt(np.trapezoid(spec[band], f[band])) / (2 * math.pi * f_out) * 1e12
    sources = {grp: ps(spec) for grp, spec in sorted(out.items())}
    jitter = ps(total)

    q_max = 2 / (s["w0"] ** 2 * coil_henry()) * s["amp_v"]  # C a side x single-ended amplitude
    gamma = lambda th: s["fit"](th) * q_max
    th = np.linspace(0, 2 * math.pi, 721)[:-1]
    L = lambda spec: 10 * np.log10(spec / 2)
    one_mhz = int(np.argmin(np.abs(f - 1e6)))
    white_free = sum(lv for lv in v["white"].values()) / w ** 2
    corner = f[np.nonzero(vco_free <= 2 * white_free)[0][0]] if np.any(vco_free <= 2 * white_free) else float("nan")
    bw, pm = crossover(loop)

    columns = ["offset_hz"] + [f"{grp}_dbc" for grp in sorted(out)] + ["total_dbc", "vco_free_running_dbc"]
    rows = np.column_stack([f] + [L(out[grp]) for grp in sorted(out)] + [L(total), L(vco_free)])
    np.savetxt(outdir / "phase_noise.csv", rows, delimiter=",", header=",".join(columns), comments="", fmt="%.6g")
    return {"jitter_ps": jitter, "sources": sources,
            "share_pct": {grp: 100 * (x / jitter) ** 2 for grp, x in sources.items()},
            "gamma_rms": float(np.sqrt(np.mean(gamma(th) ** 2))), "gamma_dc": float(np.mean(gamma(th))),
            "isf_fit_rms": s["fit_rms"] * q_max, "settling_tau_s": s["tau_s"], "amp_v": s["amp_v"], "q_max_c": q_max,
            "vco_l1mhz_dbc": float(L(vco_free)[one_mhz]), "vco_white_l1mhz_dbc": float(L(white_free)[one_mhz]),
            "corner_1f3_hz": float(corner),
            "kvco_isf_hz_per_v": v["kvco_check"], "tuning_gains_hz_per_v": {n: k / (2 * math.pi) for n, k in v["gains"].items()},
            "pump_duty": p["duty"], "pump_iout_a": p["iout"], "bw_hz": bw, "pm_deg": pm,
            "minutes": (time.time() - started) / 60,
            "note": "estimate from simulated sensitivities (ISF) and device noise (.noise), not measured random jitter; "
                    "the reference is the SoC's and is not counted; the dividers' and detector's noise are not "
                    "estimated; the kit's varactor model has no noise"}


# ------------------------------------------------------------------------------
# command line: a small runner of its own
# ------------------------------------------------------------------------------
BLOCKS = ["bias", "pfd", "cp", "lf", "vco", "coil", "div2", "div16", "obuf"]
KIT_CELLS = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkinv_4"]


def runner(outdir, corner, temp, vdd):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    cells = "\n".join((ROOT / f"spice/norva_{b}.spice").read_text() for b in BLOCKS) + (ROOT / "spice/norva_pll.spice").read_text()
    (outdir / "cells.spice").write_text(cells)
    kit = (pdk / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    (outdir / "kitcells.spice").write_text("\n".join(re.search(rf"(?ims)^\.subckt {n}\b.*?^\.ends", kit)[0] for n in KIT_CELLS) + "\n")
    header = f".lib {pdk}/libs.tech/combined/sky130.lib.spice {corner}\n.temp {temp}\n"

    def run(name, body):
        deck = outdir / f"{name}.sp"
        deck.write_text(f"* NORVA noise: {name}\n{header}.include cells.spice\n.include kitcells.spice\n.param vdd={vdd}\n{body}\n.end\n")
        start = time.time()
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=outdir, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(outdir)})
        log = done.stdout + done.stderr
        (outdir / f"{name}.log").write_text(log)
        bad = [l for l in log.split("\n") if re.search(r"(?i)^\s*error|timestep too small|aborted", l)]
        if done.returncode or bad:
            raise RuntimeError(f"ngspice failed in {name} (exit {done.returncode}): {bad[:3]}")
        print(f"  {name}: {time.time() - start:.0f} s of ngspice", flush=True)
        return log
    return run


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default=str(ROOT / "build/noise/tt"))
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=27)
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--kvco", type=float, default=140e6)
    ap.add_argument("--icp", type=float, default=420e-6)
    ap.add_argument("--kd", type=float, default=1.13)
    ap.add_argument("--r", type=float, default=8.0e3)
    ap.add_argument("--c1", type=float, default=45e-12)
    ap.add_argument("--c2", type=float, default=2.3e-12)
    ap.add_argument("--pulse", type=float, default=180e-12)
    ap.add_argument("--band", type=int, default=8)
    ap.add_argument("--trim", type=int, default=8)
    ap.add_argument("--vlock", type=float, default=0.9)
    a = ap.parse_args()
    out = Path(a.out).resolve()
    loop = {"corner": a.corner, "vdd": a.vdd, "kvco_hz_per_v": a.kvco, "icp_a": a.icp, "kd": a.kd, "r_ohm": a.r,
            "c1_f": a.c1, "c2_f": a.c2, "n": 32, "fref_hz": 125e6, "band": a.band, "trim": a.trim,
            "vlock_v": a.vlock, "pulse_s": a.pulse}
    result = estimate(runner(out, a.corner, a.temp, a.vdd), loop, out)
    print(result["note"])
    print(f"jitter_ps = {result['jitter_ps']:.4f}")
    for name, value in result["sources"].items():
        print(f"noise_{name}_ps = {value:.4f}")
        print(f"share_{name}_pct = {result['share_pct'][name]:.1f}")
    for key in ("gamma_rms", "gamma_dc", "vco_l1mhz_dbc", "vco_white_l1mhz_dbc", "corner_1f3_hz", "bw_hz", "pm_deg", "minutes"):
        print(f"{key} = {result[key]:.5g}")


if __name__ == "__main__":
    sys.exit(main())
