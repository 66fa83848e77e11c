#!/usr/bin/env python3
"""NORVA's closed loop at one corner: the bench `loop` of signoff/norva.toml.

Under sign-off it reads $SIGNOFF_HEADER (the corner's models, temperature and vdd) and $SIGNOFF_NETLIST (the nine
cells) and works in $SIGNOFF_DIR. By hand:

    python3 benches/loop.py --corner tt --out build/loop/tt [--mode full|split] [--behavioural BLOCK,...]

--behavioural names blocks replaced by their stand-ins in model/behavioural.spice (the first loop was closed on
those, then the transistors went in one block at a time).

Steps, all at this corner and on this netlist (no result is shared with another bench):
 1. Oscillator preset: the oscillator with its real loads (coil, bias, divide-by-2 with the divide-by-16 behind
    it, output buffer with its loads) at a held control voltage. Successive approximation on the 4-bit band for
    4.000 GHz at 0.85 V (the centre of the 0.45-1.25 V window); 0.85 and 0.95 V give Kvco, and secant steps find
    the control voltage of 4.000 GHz in that band to within 0.4 MHz.
 2. Pump trim: the code whose nominal current, 400 uA x 130 MHz/V / Kvco, keeps Icp*Kvco near its design value
    (nominal schedule of norva_cp: Icp = 200 uA + 40 uA a code).
 3. Phase and preset: short open-loop runs (phase detector disabled) correct the filter's preset until the
    divider's period is 8 ns, and find where its edges fall; the reference is then delayed so that it leads the
    feedback by the chosen error at the first compared edge. The correction's sign is read from the control
    voltage's move less its open-loop drift.
 4. The closed loop from that band, trim, control voltage (preset on the filter by .ic) and phase error.

Mode full (the specification's transistor loop): one run on all nine blocks' transistors with a 250 ps phase
error, for a fixed settling time; every figure comes from it.
Mode split (the specification's two-run substitute, for a corner whose full run would take over 30 minutes):
  run A, settling: transistor bias, phase detector, pump and filter; the oscillator and dividers (and the
        buffer, which is off the loop's path) on one stand-in at the feedback rate (model/behavioural_fb.spice),
        fitted to this corner's oscillator measurement of step 1 (frequency at 0.85 V and Kvco), so that the
        run needs no 4 GHz time steps; 250 ps phase error, fixed settling time. Gives lock_error_ps.
  run B, ten reference cycles on transistors alone (all nine blocks), started near lock (preset control
        voltage, a 50 ps phase error: more than the pump's static offset at any corner, so that its sign is the
        loop's), run for 24 cycles: the first three show the correction's sign, the last ten the count.
        Gives cycles_per_ref, correction_sign and power_mw.
Figures, from the edges at the phase detector's inputs:
  lock_error_ps     largest |t_fb - t_ref| over the last 10 reference cycles
  cycles_per_ref    output (ckp) cycles per reference cycle over the last 10 reference cycles
  correction_sign   +1 if the control voltage first moves the way that cancels the phase error, else -1
  power_mw          mean supply power of the nine blocks over the last 10 reference cycles (drivers and loads
                    are fed from a separate supply)
Clocks and codes enter through kit inverters and buffers (a real source impedance with real edges); the outputs
drive kit clock inverters and 20 fF of wire; fb also drives a kit inverter standing in for the logic's input.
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
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_CELL_FILE = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELLS = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkinv_4"]
BLOCKS = ["bias", "pfd", "cp", "lf", "vco", "coil", "div2", "div16", "obuf"]
SETTLING_STAND_INS = ["vco", "coil", "div2", "div16", "obuf"]  # run A of the two-run substitute
F_TARGET = 4.000e9
T_REF = 8e-9
PROBE = 45e-9  # open-loop probe length: covers the first three compared cycles
# Operating points by source stepping: ngspice's gmin stepping throws nodes far outside the rails, where the
# kit's xhigh-poly resistor model overflows ("out of range for ^", seen at ff); ramping the sources does not.
OPTIONS = ".option method=trap gminsteps=0"
CENTRE = 0.85  # V, the middle of the 0.45-1.25 V control window
VECTORS = ["v(ref)", "v(fb)", "v(vctrl)", "v(ckp)", "i(vdd)"]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\nset numdgt=10\n"


def say(*words):
    print(*words, flush=True)


def fail(message):
    say(message)
    sys.exit(1)


def subcircuits(text, names):
    """The text less the .subckt blocks of the named cells."""
    for name in names:
        text = re.sub(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", "", text)
    return text


def behavioural_cells(blocks, source="model/behavioural.spice"):
    """The stand-ins' shared lines and the subcircuits of the named blocks, from a file of stand-ins."""
    text = (ROOT / source).read_text()
    return subcircuits(text, [f"norva_{block}" for block in BLOCKS if block not in blocks])


class Setup:
    """The corner's header, the cells' netlists and the run folder, from sign-off or from the command line."""

    def __init__(self, args):
        self.vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
        self.corner = os.environ.get("SIGNOFF_CORNER", args.corner)
        self.dir = Path(os.environ.get("SIGNOFF_DIR", args.out or ROOT / "build/loop" / self.corner)).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        (self.dir / ".spiceinit").write_text(SPICEINIT)
        if "SIGNOFF_HEADER" in os.environ:
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.transistors = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            temp = args.temp if args.temp is not None else {"tt": 27, "ss": 90, "ff": -40}[args.corner]
            header = f".lib {PDK}/libs.tech/combined/sky130.lib.spice {args.corner}\n.temp {temp}\n.param vdd={self.vdd}\n"
            self.transistors = "\n".join((ROOT / f"spice/norva_{block}.spice").read_text() for block in BLOCKS)
        (self.dir / "header.spice").write_text(header)
        (self.dir / "kitcells.spice").write_text(kit_cells())
        self.behavioural = args.behavioural
        self.cells = self.netlist("cells", args.behavioural)

    def netlist(self, name, stand_ins, source="model/behavioural.spice"):
        """Write a cells file with the named blocks on their stand-ins (from source); return its name."""
        text = subcircuits(self.transistors, [f"norva_{block}" for block in stand_ins])
        if stand_ins:
            text += "\n" + behavioural_cells(stand_ins, source)
        text += "\n" + (ROOT / "spice/norva_pll.spice").read_text()
        (self.dir / f"{name}.spice").write_text(text)
        return f"{name}.spice"


def kit_cells():
    """The few kit standard cells that drive and load the loop, taken from the kit's SPICE."""
    text = KIT_CELL_FILE.read_text()
    return "\n".join(re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends", text)[0] for name in KIT_CELLS) + "\n"


def ngspice(setup, name, body, cells=None):
    """Run a deck in the run folder; return its log and its time. A failed run stops the bench (exit 1)."""
    deck = setup.dir / f"{name}.sp"
    deck.write_text(f"* NORVA loop bench: {name} at {setup.corner}\n.include header.spice\n"
                    f".include {cells or setup.cells}\n.include kitcells.spice\n.param vdd={setup.vdd}\n{body}\n.end\n")
    start = time.time()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.dir, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(setup.dir)})
    log = done.stdout + done.stderr
    (setup.dir / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted", line)]
    if done.returncode != 0 or bad:
        fail(f"ngspice failed in {name} (exit {done.returncode}): {bad[:3]}; see {setup.dir / (name + '.log')}")
    return log, time.time() - start


def crossings(t, v, level, rising=True):
    """Times where v crosses level, by linear interpolation."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def drivers(codes, vdd):
    """Each code reaches its block through a kit inverter fed from the drivers' own supply."""
    lines = []
    for net, level in codes.items():
        lines += [f"Vc_{net} {net}_n 0 {vdd * (1 - level):g}", f"Xd_{net} {net}_n 0 0 vddd vddd {net} sky130_fd_sc_hd__inv_2"]
    return lines


LOADS = ["* the transmitters' clock inverters and 20 fF of wire; a kit inverter for the logic's fb input",
         "Xlp ckp 0 0 vddd vddd ckp_l sky130_fd_sc_hd__clkinv_4", "Cwp ckp 0 20f",
         "Xln ckn 0 0 vddd vddd ckn_l sky130_fd_sc_hd__clkinv_4", "Cwn ckn 0 20f",
         "Xlfb fb 0 0 vddd vddd fb_l sky130_fd_sc_hd__inv_2"]


def start_lines(setup, prefix, stand_ins):
    """A small imbalance on the tank starts the oscillator; the stand-in oscillator starts on its own circle."""
    lines = [f".ic v({prefix}tp)={0.5 * setup.vdd + 0.05:g} v({prefix}tn)={0.5 * setup.vdd - 0.05:g}"]
    if "vco" in stand_ins:
        lines.append(f".ic v({prefix}xvco.x)=1 v({prefix}xvco.y)=0")
    return lines


def oscillator_deck(setup, band, vctrl, stop=12e-9):
    """The oscillator with its loads at a held control voltage; prints its frequency."""
    codes = {f"b{k}": band >> k & 1 for k in range(4)} | {"pd": 0, "oben": 1, "rstb": 1}
    lines = [f"Vdd vdd 0 {setup.vdd}", f"Vddd vddd 0 {setup.vdd}", f"Vctrl vctrl 0 {vctrl}", *drivers(codes, setup.vdd),
             "Xbias vdd 0 pd i_vco i_div i_buf i_ota i_cp norva_bias",
             "Xvco vdd 0 vctrl b0 b1 b2 b3 i_vco tp tn norva_vco", "Xcoil tp tn norva_coil",
             "Xdiv2 vdd 0 tp tn i_div c2g norva_div2", "Xdiv16 vdd 0 c2g rstb fb norva_div16",
             "Xobuf vdd 0 tp tn i_buf oben ckp ckn norva_obuf", *LOADS,
             "* the pump's bias outputs, unused here, run into stand-ins of its diodes",
             "XDota i_ota i_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "XDcp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             *start_lines(setup, "", setup.behavioural), OPTIONS, f".tran 2p {stop:g} 0 5p",
             ".control", "run", "meas tran tcross1 when v(tp)=v(tn) rise=10", "meas tran tcross2 when v(tp)=v(tn) rise=36",
             "let fosc = 26/(tcross2-tcross1)", "print fosc", ".endc"]
    return "\n".join(lines)


def frequency(setup, band, vctrl, seen={}):
    """The oscillator's frequency in a band at a held control voltage (each point simulated once)."""
    key = (band, round(vctrl, 4))
    if key not in seen:
        log, _ = ngspice(setup, f"osc_b{band}_v{vctrl:.4f}", oscillator_deck(setup, band, vctrl))
        match = re.search(r"^fosc\s*=\s*(\S+)", log, re.M)
        if not match:
            fail(f"no oscillation measured in band {band} at {vctrl:.4f} V")
        seen[key] = float(match[1])
        say(f"  band {band:2d} vctrl {vctrl:.4f} V: {seen[key] / 1e9:.5f} GHz")
    return seen[key]


def preset(setup):
    """Band by successive approximation at the window's centre (a higher code is a lower frequency): the band
    that holds 4.000 GHz nearer the centre of the two that bracket it; then Kvco and the lock voltage."""
    band = 0
    for bit in (8, 4, 2, 1):
        if frequency(setup, band | bit, CENTRE) >= F_TARGET:
            band |= bit
    if band < 15 and frequency(setup, band, CENTRE) - F_TARGET > F_TARGET - frequency(setup, band + 1, CENTRE):
        band += 1
    f_c, f_hi = frequency(setup, band, CENTRE), frequency(setup, band, CENTRE + 0.1)
    kvco = (f_hi - f_c) / 0.1
    if kvco <= 0:
        fail(f"Kvco measured {kvco / 1e6:.1f} MHz/V in band {band}: the oscillator does not tune upward")
    points = [(CENTRE, f_c), (CENTRE + 0.1, f_hi)]
    for _ in range(3):  # secant steps on the measured curve
        (v1, f1), (v2, f2) = points[-2], points[-1]
        v = min(1.4, max(0.3, v2 + (F_TARGET - f2) * (v2 - v1) / (f2 - f1)))
        points.append((v, frequency(setup, band, v)))
        if abs(points[-1][1] - F_TARGET) < 0.4e6:
            break
    return {"band": band, "kvco": kvco, "f_centre": f_c, "vlock": points[-1][0], "f_lock": points[-1][1]}


def trim_code(kvco):
    """norva_cp's nominal schedule: Icp = 200 uA + 40 uA a code (binary legs; the geometric decode is pending)."""
    icp = 400e-6 * 130e6 / kvco
    return int(min(15, max(0, round((icp - 200e-6) / 40e-6))))


def loop_deck(setup, p, ref_delay, en_time, stop, stand_ins, fitted="", tmax=5e-12):
    codes = {f"b{k}": p["band"] >> k & 1 for k in range(4)} | {f"t{k}": p["trim"] >> k & 1 for k in range(4)}
    codes |= {"pd": 0, "oben": 1, "pre": 0}
    v = setup.vdd
    lines = [fitted, f"Vdd vdd 0 {v}", f"Vddd vddd 0 {v}", *drivers(codes, v),
             "* the logic's pfd_en and div_rstb, through kit inverters",
             f"Ven en_n 0 PWL(0 {v} {en_time:g} {v} {en_time + 50e-12:g} 0)",
             "Xd_en en_n 0 0 vddd vddd pfd_en sky130_fd_sc_hd__inv_2",
             f"Vrst rstb_n 0 PWL(0 {v} 4n {v} 4.05n 0)", "Xd_rst rstb_n 0 0 vddd vddd rstb sky130_fd_sc_hd__inv_2",
             "* the 125 MHz reference: 40 ps edges into a kit clock buffer",
             f"Vref ref_s 0 PULSE(0 {v} {ref_delay:g} 40p 40p {T_REF / 2 - 40e-12:g} {T_REF:g})",
             "Xd_ref ref_s 0 0 vddd vddd ref sky130_fd_sc_hd__clkbuf_4",
             "Xpll vdd 0 ref pd pfd_en pre t0 t1 t2 t3 b0 b1 b2 b3 rstb oben ckp ckn fb vctrl norva_pll", *LOADS,
             f".ic v(vctrl)={p.get('vpreset', p['vlock']):.4f} v(xpll.xlf.nrc)={p.get('vpreset', p['vlock']):.4f}",
             *start_lines(setup, "xpll.", stand_ins), OPTIONS, f".tran 2p {stop:g} 0 {tmax:g}",
             ".control", "run", "wrdata waves.txt " + " ".join(VECTORS), ".endc"]
    return "\n".join(lines)


def waves(setup):
    data = np.loadtxt(setup.dir / "waves.txt")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(VECTORS)}


def closed_run(setup, p, name, stand_ins, phase_error, settle, cells, fitted="", tmax=5e-12, count=True):
    """Align the reference to the divider's edges (open-loop probe), then run the loop; return its figures."""
    half = setup.vdd / 2
    # Open-loop probes (phase detector off, 45 ns): the tank's start moves charge onto the varactors' wells and the
    # control voltage drifts while the tank settles, so the filter's preset is corrected by Kvco until the divider's
    # period over the first compared edges is 8 ns within 0.5 ps (60 ppm; four probes at most). The last probe,
    # whose preset the closed run keeps, gives the divider's edges and the open-loop drift of the control voltage.
    p = p | {"vpreset": p["vlock"]}
    for probe in range(4):
        ngspice(setup, f"{name}_probe{probe}", loop_deck(setup, p, 1e-9, PROBE, PROBE, stand_ins, fitted, tmax), cells)
        t_open, w_open = waves(setup)
        fb_edges, ref_edges = crossings(t_open, w_open["v(fb)"], half), crossings(t_open, w_open["v(ref)"], half)
        fb_edges = fb_edges[fb_edges > 5e-9]
        if len(fb_edges) < 3 or len(ref_edges) < 1:
            fail(f"{name}: the open-loop run shows {len(fb_edges)} feedback and {len(ref_edges)} reference edges")
        period = fb_edges[2] - fb_edges[1]
        if abs(period - T_REF) < 0.5e-12 or probe == 3:
            break
        p["vpreset"] += (F_TARGET - 32 / period) / p["kvco"]
    target = fb_edges[1] - phase_error
    ref_delay = 1e-9 + (target - ref_edges[0]) % T_REF
    en_time = target - 3e-9
    stop = en_time + settle
    say(f"{name}: filter preset {p['vpreset']:.4f} V (divider period {period * 1e9:.4f} ns open-loop); second feedback edge at {fb_edges[1] * 1e9:.3f} ns; reference delayed to {ref_delay * 1e9:.3f} ns; "
        f"phase detector on at {en_time * 1e9:.3f} ns; run to {stop * 1e6:.3f} us")
    _, seconds = ngspice(setup, name, loop_deck(setup, p, ref_delay, en_time, stop, stand_ins, fitted, tmax), cells)
    t, w = waves(setup)
    (setup.dir / f"{name}_waves.txt").write_bytes((setup.dir / "waves.txt").read_bytes())
    ref_edges = crossings(t, w["v(ref)"], half)
    fb_edges = crossings(t, w["v(fb)"], half)
    ref_edges = ref_edges[ref_edges > en_time]
    if len(ref_edges) < 11 or len(fb_edges) < 11:
        fail(f"{name}: too few edges ({len(ref_edges)} reference, {len(fb_edges)} feedback) to judge the loop")
    errors = np.array([fb_edges[np.argmin(np.abs(fb_edges - r))] - r for r in ref_edges])
    (setup.dir / f"{name}_errors.txt").write_text("".join(f"{r * 1e9:.4f} {e * 1e12:.3f}\n" for r, e in zip(ref_edges, errors)))

    window = (ref_edges[-11], ref_edges[-1])
    cycles = math.nan  # a run whose oscillator and dividers are one stand-in at the feedback rate counts nothing
    if count:
        ck = crossings(t, w["v(ckp)"], half)
        ck = ck[(ck >= window[0]) & (ck < window[1])]
        if len(ck) < 100:
            fail(f"{name}: only {len(ck)} output edges over the last 10 reference cycles")
        period = float(np.mean(np.diff(ck)))
        cycles = (len(ck) - 1) + (ck[0] - window[0]) / period + (window[1] - ck[-1]) / period

    first = ref_edges[0]
    if first + 3 * T_REF > PROBE:
        fail(f"{name}: the first three compared cycles end after the open-loop probe")
    # The correction: the control voltage's move over the first three compared cycles, less the open-loop drift
    # over the same time in the probe, which is the same circuit with the phase detector off.
    v0, v3 = (float(np.interp(first + k * T_REF, t, w["v(vctrl)"])) for k in (0, 3))
    drift = float(np.interp(first + 3 * T_REF, t_open, w_open["v(vctrl)"]) - np.interp(first, t_open, w_open["v(vctrl)"]))
    needed = math.copysign(1, errors[0])  # +1: the feedback lags, so the oscillator must speed up
    inside = (t >= window[0]) & (t <= window[1])
    power = -float(np.trapezoid(w["i(vdd)"][inside], t[inside]) / (window[1] - window[0])) * setup.vdd
    over = np.nonzero(np.abs(errors) >= 25e-12)[0]
    # time after which |error| stays under 25 ps (None: it never does by the end)
    settle_ns = 0.0 if not len(over) else None if over[-1] + 1 >= len(ref_edges) else (ref_edges[over[-1] + 1] - first) * 1e9
    say(f"{name}: first compared error {errors[0] * 1e12:.1f} ps (positive: feedback lags); control {v0:.4f} V -> "
        f"{v3:.4f} V over 3 cycles ({drift * 1e3:+.1f} mV of it open-loop drift), {float(w['v(vctrl)'][-1]):.4f} V at "
        f"the end; {seconds:.0f} s of ngspice")
    return {"lock_error_ps": float(np.max(np.abs(errors[-10:]))) * 1e12, "cycles_per_ref": cycles / 10,
            "correction_sign": 1 if (v3 - v0 - drift) * p["kvco"] * needed > 0 else -1, "power_mw": power * 1e3,
            "initial_error_ps": abs(errors[0]) * 1e12, "settle_ns": settle_ns, "minutes": seconds / 60}


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out")
    parser.add_argument("--mode", default="full", choices=["full", "split"])
    parser.add_argument("--behavioural", default="", help="comma-separated blocks replaced by their stand-ins")
    parser.add_argument("--settle", type=float, default=1.2e-6, help="closed-loop time after the phase detector starts (s)")
    args = parser.parse_args()
    args.behavioural = [block for block in args.behavioural.split(",") if block]
    if unknown := set(args.behavioural) - set(BLOCKS):
        parser.error(f"unknown blocks {sorted(unknown)}")
    setup = Setup(args)
    started = time.time()
    say(f"loop bench at {setup.corner}, vdd {setup.vdd} V, mode {args.mode}; stand-ins: {', '.join(setup.behavioural) or 'none'}")

    p = preset(setup)
    p["trim"] = trim_code(p["kvco"])
    say(f"preset: band {p['band']}, Kvco {p['kvco'] / 1e6:.1f} MHz/V, control {p['vlock']:.4f} V "
        f"({p['f_lock'] / 1e9:.5f} GHz), trim {p['trim']}")
    if not 0.45 <= p["vlock"] <= 1.25:
        say(f"note: the control voltage of 4.000 GHz, {p['vlock']:.3f} V, lies outside 0.45-1.25 V in band {p['band']}")

    if args.mode == "full":
        result = closed_run(setup, p, "loop", setup.behavioural, 250e-12, args.settle, setup.cells)
        runs = dict.fromkeys(["lock_error_ps", "cycles_per_ref", "correction_sign", "power_mw"], "the transistor loop")
    else:
        cells = setup.netlist("cells_settling", SETTLING_STAND_INS, "model/behavioural_fb.spice")
        fitted = f".param bf0={p['f_centre']:.6g} bkv={p['kvco']:.6g} bvc0={CENTRE}"
        settling = closed_run(setup, p, "settling", SETTLING_STAND_INS, 250e-12, args.settle, cells, fitted, 50e-12,
                              count=False)
        in_lock = closed_run(setup, p, "inlock", setup.behavioural, 50e-12, 24 * T_REF, setup.cells)
        result = in_lock | {"lock_error_ps": settling["lock_error_ps"], "settle_ns": settling["settle_ns"],
                            "initial_error_ps": settling["initial_error_ps"],
                            "minutes": settling["minutes"] + in_lock["minutes"]}
        runs = {"lock_error_ps": "run A (settling; oscillator and dividers on a stand-in fitted at this corner)"} | dict.fromkeys(
            ["cycles_per_ref", "correction_sign", "power_mw"], "run B (on transistors, started near lock; count over its last ten cycles)")
    for name, run in runs.items():
        say(f"{name} comes from {run}")
    say(f"bench total {(time.time() - started) / 60:.1f} minutes")
    for key in ("band", "trim"):
        say(f"{key} = {p[key]}")
    say(f"kvco_mhz_per_v = {p['kvco'] / 1e6:.2f}")
    say(f"vctrl_lock_v = {p['vlock']:.4f}")
    say(f"initial_error_ps = {result['initial_error_ps']:.2f}")
    if result["settle_ns"] is None:
        say("the phase error was not below 25 ps at the end of the settling run")
    else:
        say(f"settle_ns = {result['settle_ns']:.1f}")
    say(f"run_minutes = {result['minutes']:.2f}")
    say(f"power_mw = {result['power_mw']:.3f}")
    say(f"lock_error_ps = {result['lock_error_ps']:.3f}")
    say(f"cycles_per_ref = {result['cycles_per_ref']:.5f}")
    say(f"correction_sign = {result['correction_sign']}")


if __name__ == "__main__":
    main()
