#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py: NORVA loop model, noise and transistor loop benches
# ------------------------------------------------------------------------------
"""NORVA loop at one corner: benches model, noise and loop of signoff/norva.toml.

    python3 benches/loop.py --mode model|noise|split|full|drift [--corner tt] [--out DIR]

Under sign-off it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR; by hand it writes the
corner's header itself. Every mode first measures the blocks at this corner on that netlist (nothing is shared
with another bench or cached), then fits the model (model/norva_model.spice, model/*.va) to them.
"""

import argparse
import concurrent.futures
import hashlib
import json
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
BUILD = ROOT / "build/model"
COMPILED = {"vco": BUILD / "norva_vco_model.osdi", "lf": BUILD / "norva_lf_model.osdi", "ctrl": BUILD / "norva_ctrl_cosim.so"}
CORNERS = {"tt": (1.80, 27, "typical"), "ss": (1.71, 90, "high"), "ff": (1.89, -40, "low")}

# ------------------------------------------------------------------------------
# loop constants
# ------------------------------------------------------------------------------
F_TARGET = 4.000e9
T_REF = 8e-9
N_DIV = 32
F_COUNT = F_TARGET / 512            # one fine count: 7.8125 MHz
HALF_STEP = 3                       # fine counts in half a band step (norva_ctrl)
WINDOW = (0.45, 1.25)               # control window (V)
CURVE = (0.45, 0.65, 1.05, 1.25)    # curve points besides the preset
LOCK_PS = 25.0
START_PS = 100.0                    # run B's phase step
RUN_B_NS = 320.0                    # run B after the detector starts: the step's rise and first overshoot
COLD_US = 32.0                      # cold start run
SETTLE_NS = 240.0                   # settling run: within 1 MHz in 20-52 ns, then about 1 MHz more over some 0.1-0.3 us
SETTLE_MODEL_NS = 80.0              # the model bench's settling run: the fast term, and the capacitance step after it
SLOW_MIN_NS = 160.0                 # shortest settling run whose slow term is fitted
SETTLE_TMAX = 10e-12                # the settling run's largest step: 25 a tank cycle. Trap's phase error lowers every
                                    # frequency of that run by about 0.4 %, which cancels in the settling it reads (at ff:
                                    # 44.65 against 45.10 MHz with 5 ps steps, the rest within 1.5 %), at half the cost
EARLY_GUESS = 35e6                  # settling left where a tuning point is read, as the settling runs read it (27-45 MHz
                                    # at tt-ff): the run holds within about 0.07 V of the settled lock point, where
                                    # vctrl's capacitance is read after it
SLOW_FROM = 40e-9                   # the slow term is fitted from here on, the fast one before
TAU_MAX = 1e-6                      # longest slow time constant fitted: the slowest bias filters are about 0.3 us
CV_STEP = 0.02                      # control step for vctrl's capacitance (V)
CV_NS = 20.0                        # step up to step down (ns)
CV_CYCLES = 64                      # each step's window: two divider periods of tank cycles
LEAD = 60e-9                        # open loop before the detector starts: the oscillator settles in 20-52 ns
PROBE = LEAD + 40e-9                # open-loop probe: the lead and the first three compared cycles
# Run A's settling criterion (design review R30): the mean edge offset over the last 10 reference cycles moved by
# less than SETTLED_PS from the mean over the 10 cycles SETTLED_SPAN earlier. The filter's slow tail (R C1, about
# 0.36 us) leaves under a third of SETTLED_PS then. A run that has not settled runs again twice as long, up to
# SETTLE_MAX; past that the bench prints run_a_settled = 0, which its row fails.
SETTLED_PS = 1.0
SETTLED_SPAN = 0.5e-6
SETTLE_A = 2.0e-6                   # run A's first length after the detector starts: tt and ss settled from 1.5 us
SETTLE_MAX = 4.0e-6
GAP_PS = 5.0                        # the model's static offset against run A's settled error: a gap above it is noted
TUNE_RISES = (6, 15)                # a tuning point: the tank's rising crossings it is read between
# Sparse 1.3: KLU gave the same oscillator frequency 10 % sooner at ff, but stopped the oscillator bench at tt -40 C
# with "out of range for cosh" (design notes, CI cost)
OPTIONS = ".option method=trap gminsteps=0"
# A loop deck whose operating point fails by source stepping runs once more with ngspice's gmin stepping: run B's
# first probe at ss (band 8, trim 4) overflowed the varactor model's cosh in source stepping once the pump's UP
# switches had their own wells (design review R27), and converged with gmin stepping (design notes, the loop bench)
OPTIONS_GMIN = ".option method=trap"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\nset numdgt=10\n"


def say(*words):
    print(*words, flush=True)


def fail(message):
    say(f"error: {message}")
    sys.exit(1)


# ------------------------------------------------------------------------------
# corner, netlist, runner
# ------------------------------------------------------------------------------
def kit_header(corner, temp, vdd):
    """Sign-off's header by hand: the kit's section, passives swapped in, temperature, vdd."""
    folder = PDK / "libs.tech/combined"

    def section(path, name):
        for line in re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)[1].split("\n"):
            words = [word.strip("\"'") for word in line.split()]
            if line.startswith(".lib "):
                yield from section(path.parent / words[1], words[2])
            elif line.startswith(".include "):
                yield f".include {path.parent / words[1]}"
            elif line.startswith("."):
                yield line

    text = "\n".join(section(folder / "sky130.lib.spice", corner))
    rc = CORNERS[corner][2]
    if rc != "typical":
        text = text.replace("res_nom", f"res_{rc}").replace("cap_nom", f"cap_{rc}")
        text = text.replace("res_typical__cap_typical", f"res_{rc}__cap_{rc}")
    return f"{text}\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n"


def kit_cells():
    text = KIT_CELL_FILE.read_text()
    return "\n".join(re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends", text)[0] for name in KIT_CELLS) + "\n"


def subcircuits_less(text, names):
    for name in names:
        text = re.sub(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", "", text)
    return text


class Setup:
    """Corner, run folder, header and cells, from sign-off or from the command line."""

    def __init__(self, args, temp=None, tag=""):
        self.corner = os.environ.get("SIGNOFF_CORNER", args.corner)
        self.vdd = float(os.environ.get("SIGNOFF_VDD", CORNERS[self.corner][0]))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", CORNERS[self.corner][1])) if temp is None else temp
        base = Path(os.environ.get("SIGNOFF_DIR", args.out or ROOT / "build/model" / f"{args.mode}_{self.corner}"))
        self.dir = (base / tag if tag else base).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        (self.dir / ".spiceinit").write_text(SPICEINIT)
        if "SIGNOFF_HEADER" in os.environ and temp is None:
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.transistors = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            header = kit_header(self.corner, self.temp, self.vdd)
            self.transistors = "\n".join((ROOT / f"spice/norva_{block}.spice").read_text() for block in BLOCKS)
        (self.dir / "header.spice").write_text(header)
        (self.dir / "kitcells.spice").write_text(kit_cells())
        self.cells = self.netlist("cells", [])
        self.seconds = {}
        # starting guesses for the oscillator's varactor gates and well bias, where the netlist has them: Newton's
        # first steps otherwise throw them far out, where the kit's varactor model overflows (cosh)
        vco = re.search(r"(?ims)^\.subckt\s+norva_vco\b.*?^\.ends", self.transistors)
        guesses = {"vp": 0.5, "gt1": 0.61, "gt2": 0.61, "gb1": 0.61, "gb2": 0.61, "gc1": 0.92, "gc2": 0.92}
        self.guesses = {n: share * self.vdd for n, share in guesses.items() if vco and re.search(rf"\s{n}\s", vco[0])}

    def nodeset(self, prefix):
        if not self.guesses:
            return ""
        return ".nodeset " + " ".join(f"v({prefix}xvco.{n})={v:.4f}" for n, v in self.guesses.items())

    def netlist(self, name, stand_ins, source="model/behavioural_fb.spice"):
        """A cells file with the named blocks on their stand-ins, and norva_pll."""
        text = subcircuits_less(self.transistors, [f"norva_{block}" for block in stand_ins])
        if stand_ins:
            keep = (ROOT / source).read_text()
            text += "\n" + subcircuits_less(keep, [f"norva_{b}" for b in BLOCKS if b not in stand_ins])
        text += "\n" + (ROOT / "spice/norva_pll.spice").read_text()
        (self.dir / f"{name}.spice").write_text(text)
        return f"{name}.spice"

    def run(self, name, body, cells=None, group="other", raw=False):
        """One ngspice deck in the run folder; any error stops the bench."""
        deck = self.dir / f"{name}.sp"
        if raw:
            deck.write_text(f"* NORVA {name} at {self.corner}\n{body}\n.end\n")
        else:
            deck.write_text(f"* NORVA {name} at {self.corner}\n.include header.spice\n.include {cells or self.cells}\n"
                            f".include kitcells.spice\n.param vdd={self.vdd}\n{body}\n.end\n")
        start = time.time()
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=self.dir, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(self.dir)})
        log = done.stdout + done.stderr
        (self.dir / f"{name}.log").write_text(log)
        seconds = time.time() - start
        self.seconds[group] = self.seconds.get(group, 0) + seconds
        bad = [line for line in log.split("\n")
               if re.search(r"(?i)^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|no such vector|"
                            r"failed!|undefined parameter", line)]
        if (done.returncode != 0 or bad) and OPTIONS in body and re.search(r"(?i)transient op failed", log):
            say(f"note: {name}: its operating point by source stepping failed ({bad[:1]}); run again with ngspice's gmin "
                "stepping")
            (self.dir / f"{name}.log").rename(self.dir / f"{name}_source_stepping.log")
            return self.run(name, body.replace(OPTIONS, OPTIONS_GMIN), cells, group, raw)
        if done.returncode != 0 or bad:
            fail(f"ngspice failed in {name} (exit {done.returncode}): {bad[:3]}; see {self.dir / (name + '.log')}")
        return log

    def run_many(self, jobs, group):
        """(name, body[, cells]) jobs, two ngspice at a time; logs in order."""
        with concurrent.futures.ThreadPoolExecutor(int(os.environ.get("NORVA_JOBS", "2"))) as pool:
            return list(pool.map(lambda job: self.run(job[0], job[1], job[2] if len(job) > 2 else None, group), jobs))


def value(log, name):
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
    if not match:
        fail(f"no figure {name} in the log")
    return float(match[1])


def crossings(t, v, level, rising=True):
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def check_compiled():
    """The model's compiled parts exist and match their sources (make build)."""
    for name, path in COMPILED.items():
        if not path.exists():
            fail(f"{path.relative_to(ROOT)} is missing: run `make build`")
    stamp = BUILD / "sources.sha256"
    if not stamp.exists() or stamp.read_text().split() != sources_digest().split():
        fail("the model's compiled parts are older than their sources: run `make build`")


def sources_digest():
    files = sorted(ROOT.glob("model/*.va")) + [ROOT / "model/norva_ctrl_cosim.v"] + sorted(ROOT.glob("rtl/*.sv*"))
    return "\n".join(f"{hashlib.sha256(f.read_bytes()).hexdigest()}  {f.relative_to(ROOT)}" for f in files) + "\n"


# ------------------------------------------------------------------------------
# block decks
# ------------------------------------------------------------------------------
def drivers(codes, vdd):
    """Static codes through kit inverters from the drivers' own supply."""
    lines = []
    for net, level in codes.items():
        lines += [f"Vc_{net} {net}_n 0 {vdd * (1 - level):g}", f"Xd_{net} {net}_n 0 0 vddd vddd {net} sky130_fd_sc_hd__inv_2"]
    return lines


LOADS = ["Xlp ckp 0 0 vddd vddd ckp_l sky130_fd_sc_hd__clkinv_4", "Cwp ckp 0 20f",
         "Xln ckn 0 0 vddd vddd ckn_l sky130_fd_sc_hd__clkinv_4", "Cwn ckn 0 20f",
         "Xlfb fb 0 0 vddd vddd fb_l sky130_fd_sc_hd__inv_2"]
# the bias block for the pump, its other outputs into stand-ins of their users' diodes
PUMP_BIAS = ["Xbias vdd 0 pd i_vco i_div i_buf i_ota i_cp norva_bias",
             "XDv i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58",
             "XDd i_div i_div 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58",
             "XDb i_buf i_buf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58"]
BIAS_LOADS = ["XDota i_ota i_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "XDcp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"]


def oscillator_deck(setup, band, vctrl, stop=4.2e-9, measure=True, tmax=5e-12):
    """Oscillator with coil, bias, dividers and buffer at a held control voltage."""
    vdd = setup.vdd
    codes = {f"b{k}": band >> k & 1 for k in range(4)} | {"pd": 0, "oben": 1, "rstb": 1}
    lines = [f"Vdd vdd 0 {vdd}", f"Vddd vddd 0 {vdd}", f"Vctrl vctrl 0 {vctrl}", *drivers(codes, vdd),
             "Xbias vdd 0 pd i_vco i_div i_buf i_ota i_cp norva_bias",
             "Xvco vdd 0 vctrl b0 b1 b2 b3 i_vco tp tn norva_vco", "Xcoil tp tn norva_coil",
             "Xdiv2 vdd 0 tp tn i_div c2g norva_div2", "Xdiv16 vdd 0 c2g rstb fb norva_div16",
             "Xobuf vdd 0 tp tn i_buf oben ckp ckn norva_obuf", *LOADS, *BIAS_LOADS,
             f".ic v(tp)={0.5 * vdd + 0.05:g} v(tn)={0.5 * vdd - 0.05:g}", setup.nodeset(""), OPTIONS,
             ".save v(tp) v(tn) i(vctrl)",
             f".tran {min(2e-12, tmax / 2.5):g} {stop:g} 0 {tmax:g}", ".control", "run"]
    if measure:
        first, last = TUNE_RISES
        lines += [f"meas tran tc1 when v(tp)=v(tn) rise={first}", f"meas tran tc2 when v(tp)=v(tn) rise={last}",
                  f"let fosc = {last - first}/(tc2-tc1)", "print fosc"]
    return lines


def settle_deck(setup, band, vhold, settle_ns):
    """The oscillator held at a control voltage from its start, for its settling; once settled, CV_STEP up and,
    CV_NS later, down again, for the control node's capacitance."""
    t1, t2 = settle_ns * 1e-9, (settle_ns + CV_NS) * 1e-9
    hi = vhold + CV_STEP
    lines = oscillator_deck(setup, band, f"PWL(0 {vhold:.5f} {t1:g} {vhold:.5f} {t1 + 50e-12:g} {hi:.5f} "
                            f"{t2:g} {hi:.5f} {t2 + 50e-12:g} {vhold:.5f})", t2 + CV_NS * 1e-9, False, SETTLE_TMAX)
    return "\n".join(lines + ["wrdata settle.txt v(tp)-v(tn) i(vctrl)", ".endc"])


def pump_dc_deck(vdd, vp):
    """Pump at every trim code, UP alone then DN alone (one operating point each, as the cp_trim bench does); the
    preset's resistance; the output's capacitance."""
    lines = [f"Vdd vdd 0 {vdd}", f"Vddd vddd 0 {vdd}",
             *drivers({"up": 0, "upb": 1, "dn": 0, "dnb": 1, "pre": 0, "pd": 0, "t0": 0, "t1": 0, "t2": 0, "t3": 1}, vdd),
             *PUMP_BIAS,
             "Xcp vdd 0 up upb dn dnb i_cp i_ota t0 t1 t2 t3 pre out norva_cp",
             f"Vout out 0 dc {vp:.4f} ac 1",
             # every operating point of this pump needs gmin stepping: no direct try first, and 12 iterations a gmin
             # step, as the cp_trim bench (the currents equal within 5e-11 of their value at tt; design notes, CI cost)
             ".option noopiter itl2=12", ".control"]

    def level(net, on):
        return f"alter vc_{net} dc = {0 if on else vdd}"

    for side, other in (("up", "dn"), ("dn", "up")):
        lines += [level(side, 1), level(side + "b", 0), level(other, 0), level(other + "b", 1)]
        for code in range(16):
            lines += [level(f"t{k}", code >> k & 1) for k in range(4)]
            lines += ["op", f"let i{side}_c{code:02d} = {'' if side == 'up' else '-'}i(vout)", f"print i{side}_c{code:02d}"]
    lines += [level("dn", 0), level("dnb", 1), level("pre", 1)]
    for k, v in enumerate((vp - 0.05, vp + 0.05)):
        lines += [f"alter vout dc = {v:.4f}", "op", f"let ipre{k} = i(vout)", f"print ipre{k}"]
    lines += [level("pre", 0), f"alter vout dc = {vp:.4f}", *(level(f"t{k}", 8 >> k & 1) for k in range(4)),
              "ac lin 1 1e8 1e8", "let cout = -imag(i(vout))/(2*pi*1e8)", "print cout", ".endc"]
    return "\n".join(lines)


def filter_ac_deck(vp):
    """The filter alone: admittance at 1 MHz and 1 GHz."""
    return "\n".join([f"Vac vctrl 0 dc {vp:.4f} ac 1", "Xlf vctrl 0 norva_lf", ".control",
                      "ac lin 1 1e6 1e6", "let ym_re = real(-i(vac))", "let ym_im = imag(-i(vac))", "print ym_re ym_im",
                      "ac lin 1 1e9 1e9", "let yh_re = real(-i(vac))", "let yh_im = imag(-i(vac))", "print yh_re yh_im",
                      ".endc"])


def clock_lines(vdd, dly):
    """ref and fb with the edges they have in the loop (design review R30): ref from the kit clock buffer, as the
    loop's decks drive it; fb from the divider itself (its output buffer, wire load and the logic's input), clocked at
    2 GHz and let out of reset dly later. fb's offset is read from the crossings: the divider's delay moves with the
    corner."""
    return [f"Vr rs 0 PULSE(0 {vdd} 6.25n 40p 40p 3.96n 8n)", "Xr rs 0 0 vddd vddd ref sky130_fd_sc_hd__clkbuf_4",
            f"Vck ck 0 PULSE(0 {vdd} {1.3e-9 + dly:g} 30p 30p 220p 500p)",
            f"Vrs rsb 0 PWL(0 0 {2e-9 + dly:g} 0 {2.05e-9 + dly:g} {vdd})",
            "Xdiv vdd 0 ck rsb fb norva_div16", "Xfbl fb 0 0 vddd vddd fb_l sky130_fd_sc_hd__inv_2"]


def edges_deck(vdd):
    """The loop's ref and fb edges into the detector: fb's offset at dly 0 and both edges' 20-80 % rise times."""
    lo, mid, hi = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    return "\n".join([f"Vdd vdd 0 {vdd}", f"Vddd vddd 0 {vdd}", *clock_lines(vdd, 0.0), f"Ven en 0 {vdd}",
                      "Xpfd vdd 0 ref fb en up upb dn dnb norva_pfd", ".save v(ref) v(fb)", ".tran 2p 24n 0 10p",
                      ".control", "run",
                      f"meas tran tr when v(ref)={mid} rise=2", f"meas tran tf when v(fb)={mid} rise=2",
                      f"meas tran ra when v(ref)={lo} rise=2", f"meas tran rb when v(ref)={hi} rise=2",
                      f"meas tran fa when v(fb)={lo} rise=2", f"meas tran fb8 when v(fb)={hi} rise=2",
                      "let d0 = tf - tr", "let ref_rise = rb - ra", "let fb_rise = fb8 - fa",
                      "print d0 ref_rise fb_rise", ".endc"])


def charge_deck(vdd, offset, dly, vlock, cv, code=8):
    """Detector, pump and filter: net charge per cycle with fb about offset from ref (dly moves the divider); the
    overlap pulse."""
    codes = {f"t{k}": code >> k & 1 for k in range(4)} | {"pre": 0, "pd": 0}
    short = "dn" if offset > 0 else "up"
    lines = [f"Vdd vdd 0 {vdd}", f"Vddd vddd 0 {vdd}", *clock_lines(vdd, dly),
             f"Ven en_n 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)", "Xen en_n 0 0 vddd vddd en sky130_fd_sc_hd__inv_2",
             *drivers(codes, vdd),
             *PUMP_BIAS,
             "Xpfd vdd 0 ref fb en up upb dn dnb norva_pfd",
             "Xcp vdd 0 up upb dn dnb i_cp i_ota t0 t1 t2 t3 pre out norva_cp",
             "Vsense out vctrl 0", "Xlf vctrl 0 norva_lf", f"Cvar vctrl 0 {cv:.4g}",
             f".ic v(vctrl)={vlock:.4f} v(xlf.nrc)={vlock:.4f}", ".option method=trap",
             ".save i(vsense) v(ref) v(fb) v(up) v(dn)", ".tran 2p 82n 0 10p", ".control", "run",
             "meas tran q integ i(vsense) from=40n to=80n",
             f"meas tran tr when v(ref)={vdd / 2} rise=6", f"meas tran tf when v(fb)={vdd / 2} rise=6",
             f"meas tran wa when v({short})={vdd / 2} rise=6", f"meas tran wb when v({short})={vdd / 2} fall=6",
             "let off = tf - tr", "let pulse = wb - wa", "print q off pulse", ".endc"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------
def frequencies(setup, points, group="oscillator"):
    """f(band, vctrl) at each point, each its own run."""
    jobs = [(f"osc_b{b}_v{v:.4f}", "\n".join(oscillator_deck(setup, b, v) + [".endc"])) for b, v in points]
    logs = setup.run_many(jobs, group)
    return {point: value(log, "fosc") for point, log in zip(points, logs)}


def fit_settling(path, settle_ns):
    """f(t) = f_inf + dfs exp(-t/taus) + dfs2 exp(-t/taus2): the slow term and f_inf from 40 ns to the end, the
    fast term from the rest over 5-40 ns (one exponential through both does not fit). A run shorter than SLOW_MIN_NS
    takes the slow part as a constant (dfs2 = 0): its f_inf is the mean of its windows from SLOW_FROM on."""
    data = np.loadtxt(path)
    t, x = data[:, 0], data[:, 1]
    edges = crossings(t, x, 0.0)
    bounds = np.arange(5e-9, settle_ns * 1e-9 + 1e-12, 5e-9)
    win = []
    for a, b in zip(bounds[:-1], bounds[1:]):
        e = edges[(edges >= a) & (edges < b)]
        win.append(((e[0] + e[-1]) / 2, (len(e) - 1) / (e[-1] - e[0])))
    win = np.array(win)

    def best_fit(tw, fw, taus, const):
        best = None
        for tau in taus:
            a = np.vstack(([np.ones(len(tw))] if const else []) + [np.exp(-tw / tau)]).T
            sol = np.linalg.lstsq(a, fw, rcond=None)[0]
            res = float(np.sum((a @ sol - fw) ** 2))
            if best is None or res < best[0]:
                best = (res, tau, sol)
        return best

    late = win[:, 0] >= SLOW_FROM
    if settle_ns >= SLOW_MIN_NS:
        res_s, tau2, (f_inf, dfs2) = best_fit(win[late, 0], win[late, 1], np.geomspace(SLOW_FROM, TAU_MAX, 300), True)
    else:
        f_inf, dfs2, tau2 = float(np.mean(win[late, 1])), 0.0, SLOW_FROM
        res_s = float(np.sum((win[late, 1] - f_inf) ** 2))
    rest = win[~late, 1] - f_inf - dfs2 * np.exp(-win[~late, 0] / tau2)
    res_f, tau, (dfs,) = best_fit(win[~late, 0], rest, np.geomspace(1e-9, SLOW_FROM, 200), False)
    # the frequency as a tuning point reads it, for what is left of the settling there
    first, last = TUNE_RISES
    f_early = (last - first) / (edges[last - 1] - edges[first - 1])
    if tau2 >= TAU_MAX * 0.999:
        say(f"  note: the slow settling's time constant reached the fit's limit ({TAU_MAX * 1e9:.0f} ns): the settled "
            f"frequency is extrapolated from {settle_ns:.0f} ns")
    return {"f_inf": float(f_inf), "dfs": float(dfs), "taus": float(tau), "dfs2": float(dfs2), "taus2": float(tau2),
            "f_early": float(f_early),
            "rms_hz": math.sqrt((res_s + res_f) / len(win))}


def fit_cv(path, settle_ns):
    """vctrl's capacitance: the mean charge of the step up and the step down, each over CV_CYCLES tank cycles from
    the last tank edge before it (whole 4 GHz cycles and whole divider periods, so the wells' 4 GHz current and the
    dividers' kicks cancel), less the current read over the same span twice before the step, with its drift; that
    current is the one into vctrl in oscillation."""
    data = np.loadtxt(path)
    t, x, i = data[:, 0], data[:, 1], data[:, 3]
    edges = crossings(t, x, 0.0)
    n = CV_CYCLES

    def integral(a, b):
        k = (t > a) & (t < b)
        tk = np.concatenate(([a], t[k], [b]))
        return float(np.trapezoid(np.interp(tk, t, i), tk))

    k = int(np.searchsorted(edges, settle_ns * 1e-9)) - 1
    j = int(np.searchsorted(edges, (settle_ns + CV_NS) * 1e-9)) - 1
    if k < 2 * n or j + n >= len(edges) or edges[k + n] >= (settle_ns + CV_NS) * 1e-9:
        fail("the capacitance run's windows do not fit its tank edges")
    w0, w1 = (edges[k - 2 * n], edges[k - n]), (edges[k - n], edges[k])
    iq = integral(*w1) / (w1[1] - w1[0])
    drift = (iq - integral(*w0) / (w0[1] - w0[0])) / ((w1[1] - w0[0]) / 2)
    mid = (w1[0] + w1[1]) / 2

    def charge(a, b):
        return integral(a, b) - iq * (b - a) - drift * ((b * b - a * a) / 2 - mid * (b - a))

    q = (-charge(edges[k], edges[k + n]) + charge(edges[j], edges[j + n])) / 2
    return {"cv": float(q / CV_STEP), "iq": float(iq), "iq_drift": float(drift)}


def fit_filter(log):
    """R, C1, C2 from Y = jwC2 + jwC1/(1 + jwRC1) at 1 MHz and 1 GHz."""
    wm, wh = 2 * math.pi * 1e6, 2 * math.pi * 1e9
    ym = complex(value(log, "ym_re"), value(log, "ym_im"))
    yh = complex(value(log, "yh_re"), value(log, "yh_im"))
    c2 = yh.imag / wh
    for _ in range(6):
        z = 1 / (ym - 1j * wm * c2)
        r, c1 = z.real, -1 / (wm * z.imag)
        c2 = (yh - 1j * wh * c1 / (1 + 1j * wh * r * c1)).imag / wh
    return r, c1, c2


def curve_fit(points):
    """Cubic in (v - 0.85) through a band's measured points: f(v) and Kvco(v)."""
    v = np.array([p[0] for p in points])
    f = np.array([p[1] for p in points])
    return np.polynomial.Polynomial.fit(v - 0.85, f, min(3, len(v) - 1)).convert()


def lock_point(poly, f=F_TARGET):
    """Control voltage of f on a fitted curve, if inside the window."""
    roots = [r.real + 0.85 for r in (poly - f).roots() if abs(r.imag) < 1e-9 and WINDOW[0] <= r.real + 0.85 <= WINDOW[1]]
    return min(roots, key=lambda v: abs(v - 0.85)) if roots else None


def fill_table(f_read):
    """All 16 bands at the preset: those read as they are, the others from 1/f^2 linear in the band code (the bank
    adds equal MIM units a code), fitted to the bands read. The model's oscillator needs a frequency for every band;
    the logic visits only bands that were read (checked after its cold start)."""
    b = np.array(sorted(f_read), dtype=float)
    y = np.array([f_read[int(k)] ** -2 for k in b])
    slope, icept = np.polyfit(b, y, 1) if len(b) > 1 else (0.0, y[0])
    return {k: f_read[k] if k in f_read else float((icept + slope * k) ** -0.5) for k in range(16)}


def pump_and_filter(m, pump, lf):
    """The pump's current at every code, its preset and output capacitance; the filter's R, C1, C2 (from the logs of
    pump_dc_deck and filter_ac_deck)."""
    vp = m["vp"]
    up = np.array([value(pump, f"iup_c{c:02d}") for c in range(16)])
    dn = np.array([value(pump, f"idn_c{c:02d}") for c in range(16)])
    m["icp_up"], m["icp_dn"], m["icp"] = up, dn, (up + dn) / 2
    worst = float(np.max(np.abs(up - dn) / m["icp"]))
    if worst > 0.1 or np.any(np.diff(m["icp"]) <= 0):
        fail("the pump's currents are not a rising table with UP and DN within 10 %: "
             + " ".join(f"{c}:{u * 1e6:.0f}/{d * 1e6:.0f}" for c, (u, d) in enumerate(zip(up, dn))) + " uA")
    ipre = [value(pump, f"ipre{k}") for k in range(2)]
    m["rpre"] = -0.1 / (ipre[1] - ipre[0])
    m["vtap"] = vp - 0.05 + ipre[0] * m["rpre"]
    m["c_pump"] = value(pump, "cout")
    m["r"], m["c1"], m["c2_lf"] = fit_filter(lf)
    say(f"  pump: Icp code 0 {m['icp'][0] * 1e6:.1f} uA, code 8 {m['icp'][8] * 1e6:.1f} uA, code 15 {m['icp'][15] * 1e6:.1f} uA; "
        f"UP/DN at code 8 {m['icp_up'][8] * 1e6:.1f}/{m['icp_dn'][8] * 1e6:.1f} uA; preset {m['rpre'] / 1e3:.2f} kohm to "
        f"{m['vtap']:.4f} V; output {m['c_pump'] * 1e15:.0f} fF")
    say(f"  filter (AC of norva_lf): R {m['r'] / 1e3:.3f} kohm, C1 {m['c1'] * 1e12:.2f} pF, C2 {m['c2_lf'] * 1e12:.3f} pF")


def measure(setup, lock_band=None, span=80e6, settle_ns=SETTLE_NS, lean=False):
    """Every block figure the model takes, at this corner. lean (benches loop and noise): tuning curves only of the
    bands that those benches use (the settling band, the band nearest 4 GHz once settled, which gives the model's
    curve shape, and the band of the logic's search); the model bench reads every band within span of 4 GHz, for its
    rows over the bands that can lock."""
    vdd, vp = setup.vdd, 0.5 * setup.vdd
    m = {"vdd": vdd, "vp": vp}
    say(f"measure at {setup.corner} ({vdd} V, {setup.temp:g} C): oscillator bands at the preset {vp:.3f} V, pump, filter")
    started = time.time()
    # band 8 at the preset (the search's first), pump and filter, two at a time; the other bands as the logic's
    # search visits them (design notes, CI cost)
    logs = setup.run_many([(f"osc_b8_v{vp:.4f}", "\n".join(oscillator_deck(setup, 8, vp) + [".endc"])),
                           ("pump_dc", pump_dc_deck(vdd, vp)), ("filter_ac", filter_ac_deck(vp))], "oscillator")
    f_pre = {8: value(logs[0], "fosc")}
    pump_and_filter(m, logs[1], logs[2])

    def read_bands(bands):
        bands = [b for b in dict.fromkeys(bands) if 0 <= b <= 15 and b not in f_pre]
        if bands:
            f_pre.update({b: f for (b, _), f in frequencies(setup, [(b, vp) for b in bands]).items()})

    def visit(offset):
        """The logic's search on the readings less offset, reading each band it visits."""
        while True:
            missing = []

            def settled(b):
                if b not in f_pre:
                    missing.append(b)
                    raise KeyError(b)
                return f_pre[b] - offset
            try:
                return search(settled, must=False)
            except KeyError:
                read_bands(missing)

    # the search on the early readings, and the bands either side of where it ends: the band nearest 4 GHz as read
    # early is among them (the settling moves the table by about one band)
    first = visit(0.0)
    end = first[0] if first[0] is not None else min(f_pre, key=lambda b: abs(f_pre[b] - F_TARGET))
    read_bands([end - 1, end, end + 1] + ([lock_band] if lock_band is not None else []))

    # settling, in the band nearest 4 GHz as read early, near its settled lock point; the same run then steps the
    # control voltage up and down for the control node's capacitance and current in oscillation
    near = min(f_pre, key=lambda b: abs(f_pre[b] - F_TARGET))
    settle_band = lock_band if lock_band is not None else near
    curves = {}

    def read_curves(bands):
        read_bands(bands)
        f_pts = frequencies(setup, [(b, v) for b in bands for v in CURVE])
        for b in bands:
            curves[b] = sorted([(vp, f_pre[b])] + [(v, f_pts[(b, v)]) for v in CURVE])
            say(f"  band {b:2d}: " + " ".join(f"{v:.2f} V {f / 1e9:.4f}" for v, f in curves[b]) + " GHz")

    read_curves([settle_band])
    vhold = lock_point(curve_fit([(v, f - EARLY_GUESS) for v, f in curves[settle_band]])) or vp
    m["settle_band"] = settle_band
    setup.run("settle", settle_deck(setup, settle_band, vhold, settle_ns), group="oscillator")
    s = fit_settling(setup.dir / "settle.txt", settle_ns)
    m |= s
    # every curve point was read 1.5-3.8 ns after its start: take off the settling left there, as the settling
    # run reads it over the same crossings (the fitted terms, extrapolated back from 5 ns, overstate it)
    early = s["f_early"] - s["f_inf"]
    m["early"] = early
    slow = (f"{s['dfs2'] / 1e6:+.3f} MHz exp(-t/{s['taus2'] * 1e9:.0f} ns)" if settle_ns >= SLOW_MIN_NS
            else "(no slow term fitted in a run this short)")
    say(f"  settling (band {settle_band}, held at {vhold:.4f} V, {settle_ns:.0f} ns): f = {s['f_inf'] / 1e9:.5f} GHz + "
        f"{s['dfs'] / 1e6:.2f} MHz exp(-t/{s['taus'] * 1e9:.1f} ns) {slow} (rms {s['rms_hz'] / 1e3:.0f} kHz); "
        f"{early / 1e6:.2f} MHz taken off the curve points")

    # the logic's search on the settled readings (reading any band it visits that the early one did not), and every
    # band within span of 4 GHz once settled
    m["search"] = visit(early)
    while not lean:
        close = [b for b in f_pre if abs(f_pre[b] - early - F_TARGET) < 2 * span] or list(f_pre)
        lo, hi = min(close), max(close)
        more = [b for b in range(lo, hi + 1) if b not in f_pre]
        more += [b for b, inner in ((lo - 1, lo), (hi + 1, hi)) if 0 <= b <= 15 and abs(f_pre[inner] - early - F_TARGET) < span]
        if not more:
            break
        read_bands(more)
    if lean:
        # the band nearest 4 GHz once settled (of those read; it is within span, among the bands the full reading
        # takes its shape from) and the search's band
        near_read = min(f_pre, key=lambda b: abs(f_pre[b] - early - F_TARGET))
        read_curves([b for b in dict.fromkeys([near_read, m["search"][0]]) if b is not None and b not in curves])
    # tuning curves of the bands within span of 4 GHz once settled, widened while an end band still holds 4 GHz
    if not lean:
        read_curves([b for b in sorted(f_pre) if abs(f_pre[b] - early - F_TARGET) < span and b not in curves])
    while not lean:
        ends = [min(curves) - 1, max(curves) + 1]
        more = [b for b, inner in zip(ends, (min(curves), max(curves)))
                if 0 <= b <= 15 and lock_point(curve_fit([(v, f - early) for v, f in curves[inner]]))]
        if not more:
            break
        read_curves(more)
    missing = [b for b in range(min(curves), max(curves) + 1) if b not in curves]
    if missing and not lean:
        read_curves(missing)
    m["read_bands"] = sorted(f_pre)
    m["lean"] = lean
    m["f_pre"], m["curves"] = fill_table(f_pre), curves
    m["f_pre_s"] = {b: f - early for b, f in m["f_pre"].items()}
    m["curves_s"] = {b: [(v, f - early) for v, f in pts] for b, pts in curves.items()}
    say(f"  bands at the preset, read early: " + " ".join(f"{b}:{f_pre[b] / 1e9:.4f}" for b in sorted(f_pre)) + " GHz; "
        f"the others ({', '.join(str(b) for b in range(16) if b not in f_pre) or 'none'}) from 1/f^2 linear in the code")
    c = fit_cv(setup.dir / "settle.txt", settle_ns)
    m |= c
    cv = c["cv"]
    (setup.dir / "settle.txt").unlink()
    say(f"  vctrl at {vhold:.4f} V in oscillation, band {settle_band}, settled: capacitance {cv * 1e12:.3f} pF "
        f"({CV_STEP * 1e3:.0f} mV up at {settle_ns:.0f} ns and down {CV_NS:.0f} ns later, over {CV_CYCLES} tank cycles each); "
        f"current into vctrl {c['iq'] * 1e9:+.0f} nA, drifting {c['iq_drift'] * 1e9 * 1e-9:+.2f} nA/ns")
    if not 0.1e-12 < cv < 5e-12:
        fail(f"vctrl's capacitance reads {cv * 1e12:.3f} pF: outside 0.1-5 pF, the measurement is not sound")

    # the band nearest 4 GHz once settled gives the curve's shape; the logic's search and fine count on the settled
    # table give the band and the trim code that the loop runs at (design review R24)
    m["near"] = min(curves, key=lambda b: abs(m["f_pre_s"][b] - F_TARGET))
    shape_band = lock_band if lock_band in curves else m["near"]
    m["shape_band"] = shape_band
    band, res, _, path = m["search"]
    m["code"] = trim_table()[min(7, max(-8, res)) + 8] if band is not None else 8
    m["search_band"] = band
    say(f"  the logic's search on the settled table (GHz; + too fast): {' '.join(path)}; trim code {m['code']}"
        + ("" if band is not None else " (cal_fail: the untrimmed code)"))
    lock_curve = band if band in m["curves_s"] else shape_band
    vlock = lock_point(curve_fit(m["curves_s"][lock_curve])) or vhold
    m["vlock_charge"] = vlock
    m["c2"] = m["c2_lf"] + cv + m["c_pump"]
    charge(setup, m, m["code"])
    say(f"  vctrl's capacitance C2 = {m['c2_lf'] * 1e12:.3f} (filter) + {cv * 1e12:.3f} (oscillator) + "
        f"{m['c_pump'] * 1e12:.3f} (pump) = {m['c2'] * 1e12:.3f} pF")
    say(f"  measurement: {(time.time() - started) / 60:.1f} minutes wall, "
        + ", ".join(f"{k} {v / 60:.1f}" for k, v in setup.seconds.items()) + " run-minutes")
    record = {k: (v.tolist() if isinstance(v, np.ndarray) else v) for k, v in m.items()}
    (setup.dir / "model.json").write_text(json.dumps(record, indent=1, default=str))
    return m


def add_curves(setup, m, bands):
    """Tuning curves of bands read at the preset, after measure(): the runs that follow need them."""
    vp, early = m["vp"], m["early"]
    if any(b not in m["read_bands"] for b in bands):
        fail(f"band(s) {bands} were not all read at the preset ({m['read_bands']})")
    f_pts = frequencies(setup, [(b, v) for b in bands for v in CURVE])
    for b in bands:
        m["curves"][b] = sorted([(vp, m["f_pre"][b])] + [(v, f_pts[(b, v)]) for v in CURVE])
        m["curves_s"][b] = [(v, f - early) for v, f in m["curves"][b]]
        say(f"  band {b:2d}: " + " ".join(f"{v:.2f} V {f / 1e9:.4f}" for v, f in m["curves"][b]) + " GHz")


def charge(setup, m, code):
    """Detector and pump at the lock point and trim code: net charge per cycle at two offsets; gain, static offset,
    overlap pulse. ngspice sometimes stops these runs with "Timestep too small" at a clock edge (seen at +-25 ps at tt,
    and at +-20 ps at tt -40 C): the same measure is tried at two other offsets before the bench fails."""
    vlock, cv = m["vlock_charge"], m["cv"]
    if "d0" not in m:
        log = setup.run("edges", edges_deck(m["vdd"]), group="pump")
        m["d0"], m["ref_rise"], m["fb_rise"] = (value(log, k) for k in ("d0", "ref_rise", "fb_rise"))
        # run A's fb is the oscillator model's tanh edge, vdd/2 (1 + tanh(sin(th)/wedge)): 20-80 % in
        # 2 atanh(0.6) wedge / (2 pi fref), set to the divider's own
        m["wedge"] = m["fb_rise"] * 2 * math.pi / T_REF / (2 * math.atanh(0.6))
        say(f"  the loop's edges into the detector: ref rises in {m['ref_rise'] * 1e12:.1f} ps, fb in "
            f"{m['fb_rise'] * 1e12:.1f} ps (20-80 %; fb from the divider, ref from the kit clock buffer); fb "
            f"{m['d0'] * 1e12:+.1f} ps after ref at the divider's start; run A's oscillator model gets wedge "
            f"{m['wedge']:.5f} for the same fb edge")
    for attempt, step in enumerate((20e-12, 21e-12, 23e-12)):
        try:
            logs = setup.run_many([(f"charge_c{code}_{k}", charge_deck(m["vdd"], off, off - m["d0"], vlock, cv, code))
                                   for k, off in enumerate((-step, step))], "pump")
            break
        except SystemExit:
            if attempt == 2:
                raise
            say(f"  note: the charge runs at +-{step * 1e12:.0f} ps stopped; trying other offsets")
    q = [value(log, "q") / 5 for log in logs]
    off = [value(log, "off") for log in logs]
    pulse = [value(log, "pulse") for log in logs]
    slope = (q[1] - q[0]) / (off[1] - off[0])
    m["code"] = code
    m["kd"] = slope / m["icp"][code]
    m["tos"] = off[0] - q[0] / slope
    m["pulse"] = float(np.mean(pulse))
    say(f"  detector and pump (code {code}, {vlock:.3f} V): {q[0] * 1e15:+.2f} fC at {off[0] * 1e12:+.1f} ps, {q[1] * 1e15:+.2f} fC "
        f"at {off[1] * 1e12:+.1f} ps: gain {m['kd']:.3f}, static offset {m['tos'] * 1e12:+.2f} ps (fb late), overlap pulse "
        f"{m['pulse'] * 1e12:.1f} ps")


# ------------------------------------------------------------------------------
# model: tuning, loop equations, trim
# ------------------------------------------------------------------------------
def band_curve(m, band):
    """Settled f(v) of a band: its own cubic where measured, else the model's curve."""
    if band in m["curves_s"]:
        return curve_fit(m["curves_s"][band])
    return va_curve(m, band)


def va_terms(m):
    """The Verilog-A oscillator's curve: f = fp(b) + ks(b) g(v - vp), g from the shape band; ks(b) fitted to a
    measured band's own points, else (fp(b)/fp(shape))^3 (same varactor, tank C scales as 1/f^2)."""
    shape = curve_fit(m["curves_s"][m["shape_band"]])
    x0 = m["vp"] - 0.85
    d = shape.deriv()
    a = (float(d(x0)), float(d.deriv()(x0) / 2), float(d.deriv(2)(x0) / 6))

    def g(v):
        u = np.asarray(v) - m["vp"]
        return a[0] * u + a[1] * u ** 2 + a[2] * u ** 3

    fs = m["f_pre_s"][m["shape_band"]]
    ks = {}
    for b in range(16):
        if b in m["curves_s"]:
            v, f = np.array(m["curves_s"][b]).T
            ks[b] = float(np.sum(g(v) * (f - m["f_pre_s"][b])) / np.sum(g(v) ** 2))
        else:
            ks[b] = (m["f_pre_s"][b] / fs) ** 3
    return a, g, ks


def va_curve(m, band):
    a, _, ks = va_terms(m)
    u = np.polynomial.Polynomial([-m["vp"] + 0.85, 1])  # v - vp in terms of x = v - 0.85
    return m["f_pre_s"][band] + ks[band] * (a[0] * u + a[1] * u ** 2 + a[2] * u ** 3)


def vco_model_card(m, name="norva_vco_m", drift=None, extra=""):
    """The Verilog-A oscillator's parameters: band table at vp, curve, settling, capacitance."""
    a, _, ks = va_terms(m)
    words = [f"vdd={m['vdd']}", f"vp={m['vp']:.5f}", f"a1={a[0]:.6e}", f"a2={a[1]:.6e}", f"a3={a[2]:.6e}",
             f"dfs={m['dfs']:.5e}", f"taus={m['taus']:.5e}", f"dfs2={m['dfs2']:.5e}",
             f"taus2={m['taus2']:.5e}", f"cv={m['cv']:.5e}", f"iq={m['iq']:.5e}"]
    if "wedge" in m:
        words.append(f"wedge={m['wedge']:.5f}")
    words += [f"fp{b}={m['f_pre_s'][b]:.7e}" for b in range(16)] + [f"ks{b}={ks[b]:.5f}" for b in range(16)]
    if drift:
        other, twarm, tramp = drift
        oa = va_terms(other)[0]
        words += [f"da{k + 1}={oa[k] - a[k]:.6e}" for k in range(3)] + [f"twarm={twarm:.4e}", f"tramp={tramp:.4e}"]
        words += [f"dfp{b}={other['f_pre_s'][b] - m['f_pre_s'][b]:.6e}" for b in range(16)]
    return f".model {name} norva_vco_model {' '.join(words)} {extra}"


def open_loop(f, kd, icp, r, c1, c2, kvco):
    """G = kd Icp Z(s) Kvco / (s N) exp(-s T/2); Z of R-C1 with C2."""
    s = 2j * np.pi * f
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return kd * icp * z * kvco / (s * N_DIV) * np.exp(-s * T_REF / 2)


def loop_figures(kd, icp, r, c1, c2, kvco):
    """Crossover (|G| = 1), phase margin there, closed-loop -3 dB."""
    lo, hi = 1e4, 1e9
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(open_loop(mid, kd, icp, r, c1, c2, kvco)) > 1 else (lo, mid)
    fc = math.sqrt(lo * hi)
    pm = 180 + math.degrees(np.angle(open_loop(fc, kd, icp, r, c1, c2, kvco)))
    f = np.geomspace(1e4, 1e9, 20001)
    g = open_loop(f, kd, icp, r, c1, c2, kvco)
    h = np.abs(g / (1 + g))
    f3 = float(f[np.nonzero(h >= 1 / math.sqrt(2))[0][-1]])
    return fc, pm, f3


def trim_table():
    text = (ROOT / "rtl/norva_trim_table.svh").read_text()
    match = re.search(r"TRIM_TABLE\s*\[0:15\]\s*=\s*'\{([^}]*)\}", text)
    if not match:
        fail("rtl/norva_trim_table.svh holds no TRIM_TABLE [0:15]")
    codes = [int(c) for c in re.findall(r"4'd(\d+)", match[1])]
    if len(codes) != 16:
        fail(f"the trim table has {len(codes)} entries, not 16")
    return codes


def residual(f):
    """The fine count's residual at the preset: fb edges in 512 reference cycles, less 512."""
    return math.floor(f / F_COUNT) - 512


def search(settled, must=True):
    """norva_ctrl's bank search and fine count on settled frequencies at the preset: (band, residual, stepped, path).
    With must=False a search that ends in cal_fail returns band None instead of stopping the bench."""
    band, path = 0b1000, []
    for bit in (3, 2, 1, 0):
        f = settled(band)
        fast = math.floor(f * 128 * T_REF / N_DIV) > 128           # fb edges in 128 reference cycles
        path.append(f"{band}:{f / 1e9:.4f}{'+' if fast else '-'}")
        if not fast:
            band &= ~(1 << bit)
        if bit:
            band |= 1 << (bit - 1)
    if band not in (0, 15):
        band += 1                                                    # the last band found too fast, plus one
    res = residual(settled(band))
    path.append(f"fine {band}:{res:+d}")
    stepped = abs(res) > HALF_STEP
    if stepped:
        band = fine_step(band, res, path, must)
        if band is None:
            return None, res, stepped, path
        res = residual(settled(band))
        path.append(f"recount {band}:{res:+d}")
    return band, res, stepped, path


def fine_step(band, res, path, must=True):
    if (res > 0 and band == 15) or (res < 0 and band == 0):
        if not must:
            path.append("cal_fail")
            return None
        fail(f"the search ends at band {band} with residual {res:+d}: cal_fail ({' '.join(path)})")
    return band + (1 if res > 0 else -1)


def model_rows(m):
    """Bandwidth and margin of each band that can lock 4 GHz, with its trim from the logic's table."""
    table = trim_table()
    rows = []
    for b in sorted(m["curves_s"]):
        poly = curve_fit(m["curves_s"][b])
        v = lock_point(poly)
        if v is None:
            continue
        kvco = poly.deriv()(v - 0.85)
        res = residual(m["f_pre_s"][b])
        trim = table[min(7, max(-8, res)) + 8]
        icp = m["icp"][trim]
        fc, pm, f3 = loop_figures(m["kd"], icp, m["r"], m["c1"], m["c2"], kvco)
        rows.append({"band": b, "vlock": v, "kvco": kvco, "residual": res, "trim": trim, "icp": icp, "fc": fc, "pm": pm, "f3": f3})
        say(f"  band {b:2d}: lock {v:.3f} V, Kvco {kvco / 1e6:.1f} MHz/V, residual {res:+d}, trim {trim}, Icp {icp * 1e6:.1f} uA: "
            f"bandwidth {fc / 1e6:.3f} MHz, margin {pm:.1f} deg, closed-loop -3 dB {f3 / 1e6:.3f} MHz")
    if not rows:
        fail("no measured band holds 4.000 GHz inside 0.45-1.25 V")
    return rows


# ------------------------------------------------------------------------------
# model decks
# ------------------------------------------------------------------------------
def model_params(m):
    words = [f"vdd={m['vdd']}", f"tpulse={m['pulse']:.5e}", f"tos={m['tos']:.5e}", f"kd={m['kd']:.5f}",
             f"rpre={m['rpre']:.5e}", f"vtap={m['vtap']:.5f}"] + [f"icp{c}={m['icp'][c]:.5e}" for c in range(16)]
    return ".param " + " ".join(words)


def model_head(m, vco_card):
    return "\n".join([".control", f"pre_osdi {COMPILED['vco']}", f"pre_osdi {COMPILED['lf']}", ".endc",
                      model_params(m), f".include {ROOT / 'model/norva_model.spice'}", vco_card,
                      f".model norva_lf_m norva_lf_model r={m['r']:.5e} c1={m['c1']:.5e} c2={m['c2_lf'] + m['c_pump']:.5e}"])


def cold_deck(m, stop_us, vco_card):
    """The model's cold start: the logic through d_cosim closes the loop from reset."""
    v = m["vdd"]
    outs = "dclk62 db3 db2 db1 db0 dt3 dt2 dt1 dt0 dpre den ddivrstb dpd dlock dcal"
    lines = [model_head(m, vco_card), f".model norva_m_ctrl d_cosim simulation=\"{COMPILED['ctrl']}\"",
             f"Vref ref 0 PULSE(0 {v} 20n 1p 1p {T_REF / 2 - 1e-12:g} {T_REF:g})",
             f"Vrst rst 0 PWL(0 0 10n 0 10.001n {v})",
             "Ain [rst fb ref] [drst dfb dref] norva_m_adc",
             f"Actrl [drst dfb dref] [{outs}] norva_m_ctrl",
             "Aout [db3 db2 db1 db0 dt3 dt2 dt1 dt0 dpre ddivrstb dlock dcal den] [b3 b2 b1 b0 t3 t2 t1 t0 pre divrstb lock cal en] norva_m_dac",
             "Xpfd dref dfb den dup ddn norva_pfd_m", "Aud [dup ddn] [up dn] norva_m_dac",
             "Xcp up dn t0 t1 t2 t3 pre vctrl norva_cp_m", "Nlf vctrl nrc 0 norva_lf_m",
             "Nvco vctrl b0 b1 b2 b3 divrstb fb 0 norva_vco_m",
             f".tran 1n {stop_us * 1e-6:g} 0 0.5n", ".control", "run",
             "wrdata cold.txt v(ref) v(fb) v(vctrl) v(lock) v(cal) v(en) v(pre) v(b3) v(b2) v(b1) v(b0) v(t3) v(t2) v(t1) v(t0)",
             ".endc"]
    return "\n".join(lines)


def edge_errors(t, ref, fb, after, vdd):
    """fb - ref at each reference edge after a time (nearest fb edge)."""
    r = crossings(t, ref, vdd / 2)
    f = crossings(t, fb, vdd / 2)
    r = r[r > after]
    if len(r) < 2 or len(f) < 2:
        return r, np.array([])
    idx = np.clip(np.searchsorted(f, r), 1, len(f) - 1)
    near = np.where(np.abs(f[idx] - r) < np.abs(f[idx - 1] - r), f[idx], f[idx - 1])
    return r, near - r


def cold_start(setup, m, vco_card=None, stop_us=COLD_US, name="cold"):
    """Run the cold start; return band, trim, lock time and the waves' summary."""
    vco_card = vco_card or vco_model_card(m)
    setup.run(name, cold_deck(m, stop_us, vco_card), group="model", raw=True)
    data = np.loadtxt(setup.dir / "cold.txt")
    (setup.dir / "cold.txt").unlink()
    t = data[:, 0]
    col = {k: data[:, 2 * i + 1] for i, k in enumerate(["ref", "fb", "vctrl", "lock", "cal", "en", "pre",
                                                          "b3", "b2", "b1", "b0", "t3", "t2", "t1", "t0"])}
    half = m["vdd"] / 2
    band = sum(int(col[f"b{k}"][-1] > half) << k for k in range(4))
    trim = sum(int(col[f"t{k}"][-1] > half) << k for k in range(4))
    t0 = 10e-9  # rst_n rises
    up = np.nonzero(col["lock"] > half)[0]
    en = np.nonzero(col["en"] > half)[0]
    out = {"band": band, "trim": trim, "cal_fail": bool(col["cal"][-1] > half), "t": t, "col": col,
           "vctrl_end": float(col["vctrl"][-1])}
    # the bands the logic held for 100 ns or more (a code passing through between two bands is not a visit)
    codes = sum((col[f"b{k}"] > half).astype(int) << k for k in range(4))
    turns = np.concatenate(([0], np.nonzero(np.diff(codes))[0] + 1, [len(t) - 1]))
    out["visited"] = sorted({int(codes[a]) for a, b in zip(turns[:-1], turns[1:]) if t[b] - t[a] >= 100e-9})
    out["t_en"] = float(t[en[0]]) if len(en) else None
    # lock flag: the last rise, if it stays up to the end
    if len(up) and col["lock"][-1] > half:
        down = np.nonzero(col["lock"] <= half)[0]
        out["t_lock"] = float(t[down[-1] + 1]) if len(down) else float(t[0])
    else:
        out["t_lock"] = None
    if out["t_en"] is not None:
        r, e = edge_errors(t, col["ref"], col["fb"], out["t_en"], m["vdd"])
        out["edges"], out["errors"] = r, e
        over = np.nonzero(np.abs(e) >= LOCK_PS * 1e-12)[0]
        if len(e) and (not len(over) or over[-1] + 1 < len(r)):
            out["t_phase"] = float(r[over[-1] + 1]) if len(over) else float(r[0])
        else:
            out["t_phase"] = None
    else:
        out["edges"], out["errors"], out["t_phase"] = np.array([]), np.array([]), None
    if out["t_lock"] is not None and out["t_phase"] is not None:
        out["lock_time_us"] = (max(out["t_lock"], out["t_phase"]) - t0) * 1e6
    else:
        out["lock_time_us"] = None
    # tail of the phase error: last 2 us
    tail = out["edges"] > t[-1] - 2e-6
    out["tail_ps"] = float(np.max(np.abs(out["errors"][tail]))) * 1e12 if tail.any() else math.nan
    np.savetxt(setup.dir / f"{name}_errors.txt", np.column_stack([out["edges"] * 1e9, out["errors"] * 1e12]), fmt="%.4f")
    step = max(1, len(t) // 20000)
    np.savetxt(setup.dir / f"{name}_waves.txt",
               np.column_stack([t[::step] * 1e6, col["vctrl"][::step], col["lock"][::step] / m["vdd"],
                                sum((col[f"b{k}"][::step] > half) * (1 << k) for k in range(4))]), fmt="%.6g")
    return out


def report_cold(c, label="cold start"):
    say(f"{label}: band {c['band']}, trim {c['trim']}, cal_fail {int(c['cal_fail'])}, bands visited {c['visited']}, detector on at "
        f"{(c['t_en'] or math.nan) * 1e6:.3f} us, lock flag at {(c['t_lock'] or math.nan) * 1e6:.3f} us, phase error under "
        f"{LOCK_PS:.0f} ps from {(c['t_phase'] or math.nan) * 1e6:.3f} us, control {c['vctrl_end']:.4f} V at the end, "
        f"largest error over the last 2 us {c['tail_ps']:.2f} ps")


# ------------------------------------------------------------------------------
# closed loops: transistor runs and the model's twin
# ------------------------------------------------------------------------------
def loop_deck(setup, p, ref_delay, en_time, stop, stand_ins, head="", tmax=5e-12, wave="waves.txt"):
    codes = {f"b{k}": p["band"] >> k & 1 for k in range(4)} | {f"t{k}": p["trim"] >> k & 1 for k in range(4)}
    codes |= {"pd": 0, "oben": 1, "pre": 0}
    v = setup.vdd
    ic = p["vpreset"]
    lines = [head, f"Vdd vdd 0 {v}", f"Vddd vddd 0 {v}", *drivers(codes, v),
             f"Ven en_n 0 PWL(0 {v} {en_time:g} {v} {en_time + 50e-12:g} 0)",
             "Xd_en en_n 0 0 vddd vddd pfd_en sky130_fd_sc_hd__inv_2",
             f"Vrst rstb_n 0 PWL(0 {v} 4n {v} 4.05n 0)", "Xd_rst rstb_n 0 0 vddd vddd rstb sky130_fd_sc_hd__inv_2",
             f"Vref ref_s 0 PULSE(0 {v} {ref_delay:g} 40p 40p {T_REF / 2 - 40e-12:g} {T_REF:g})",
             "Xd_ref ref_s 0 0 vddd vddd ref sky130_fd_sc_hd__clkbuf_4",
             "Xpll vdd 0 ref pd pfd_en pre t0 t1 t2 t3 b0 b1 b2 b3 rstb oben ckp ckn fb vctrl norva_pll", *LOADS,
             f".ic v(vctrl)={ic:.4f} v(xpll.xlf.nrc)={ic:.4f}",
             f".ic v(xpll.tp)={0.5 * v + 0.05:g} v(xpll.tn)={0.5 * v - 0.05:g}",
             "" if stand_ins else setup.nodeset("xpll."), OPTIONS, ".save v(ref) v(fb) v(vctrl) v(ckp) i(vdd)",
             f".tran 2p {stop:g} 0 {tmax:g}",
             ".control", "run", f"wrdata {wave} v(ref) v(fb) v(vctrl) v(ckp) i(vdd)", ".endc"]
    return "\n".join(lines)


def waves(path):
    data = np.loadtxt(path)
    names = ["v(ref)", "v(fb)", "v(vctrl)", "v(ckp)", "i(vdd)"]
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def closed_run(setup, p, name, phase_error, settle, cells, stand_ins=(), head="", tmax=5e-12, count=True):
    """Open-loop probes set the preset and the reference's delay; then the closed run and its figures."""
    half = setup.vdd / 2
    p = dict(p)
    # the preset comes from the model's settled curve: one correction at most (the twin starts from the
    # transistors' open-loop period, so what is left of the error is the same in both)
    for probe in range(2):
        setup.run(f"{name}_probe{probe}", loop_deck(setup, p, 1e-9, PROBE, PROBE, stand_ins, head, tmax, f"{name}_open.txt"),
                  cells, group=name)
        t_open, w_open = waves(setup.dir / f"{name}_open.txt")
        fb_edges, ref_edges = crossings(t_open, w_open["v(fb)"], half), crossings(t_open, w_open["v(ref)"], half)
        fb_edges = fb_edges[fb_edges > LEAD]
        if len(fb_edges) < 3 or len(ref_edges) < 1:
            fail(f"{name}: the open-loop run shows {len(fb_edges)} feedback and {len(ref_edges)} reference edges")
        period = fb_edges[2] - fb_edges[1]
        if abs(period - T_REF) < 2e-12 or probe == 1:
            break
        p["vpreset"] += (F_TARGET - N_DIV / period) / p["kvco"]
    target = fb_edges[1] - phase_error
    ref_delay = 1e-9 + (target - ref_edges[0]) % T_REF
    en_time = target - 3e-9
    stop = en_time + settle
    say(f"{name}: preset {p['vpreset']:.4f} V (divider period {period * 1e9:.4f} ns open-loop); reference delayed to "
        f"{ref_delay * 1e9:.3f} ns; detector on at {en_time * 1e9:.3f} ns; run to {stop * 1e6:.3f} us")
    setup.run(name, loop_deck(setup, p, ref_delay, en_time, stop, stand_ins, head, tmax, f"{name}_waves.txt"), cells,
              group=name)
    t, w = waves(setup.dir / f"{name}_waves.txt")
    ref_edges, errors = edge_errors(t, w["v(ref)"], w["v(fb)"], en_time, setup.vdd)
    if len(ref_edges) < 11 or len(errors) < 11:
        fail(f"{name}: too few edges to judge the loop")
    np.savetxt(setup.dir / f"{name}_errors.txt", np.column_stack([ref_edges * 1e9, errors * 1e12]), fmt="%.4f")
    window = (ref_edges[-11], ref_edges[-1])
    cycles = math.nan
    if count:
        ck = crossings(t, w["v(ckp)"], half)
        ck = ck[(ck >= window[0]) & (ck < window[1])]
        if len(ck) < 100:
            fail(f"{name}: only {len(ck)} output edges over the last 10 reference cycles")
        per = float(np.mean(np.diff(ck)))
        cycles = (len(ck) - 1) + (ck[0] - window[0]) / per + (window[1] - ck[-1]) / per
    first = ref_edges[0]
    if first + 3 * T_REF > t_open[-1]:
        fail(f"{name}: the first three compared cycles end after the open-loop probe")
    v0, v3 = (float(np.interp(first + k * T_REF, t, w["v(vctrl)"])) for k in (0, 3))
    drift = float(np.interp(first + 3 * T_REF, t_open, w_open["v(vctrl)"]) - np.interp(first, t_open, w_open["v(vctrl)"]))
    needed = math.copysign(1, errors[0])
    inside = (t >= window[0]) & (t <= window[1])
    power = -float(np.trapezoid(w["i(vdd)"][inside], t[inside]) / (window[1] - window[0])) * setup.vdd
    over = np.nonzero(np.abs(errors) >= LOCK_PS * 1e-12)[0]
    settle_ns = 0.0 if not len(over) else None if over[-1] + 1 >= len(ref_edges) else (ref_edges[over[-1] + 1] - first) * 1e9
    say(f"{name}: first compared error {errors[0] * 1e12:+.1f} ps (positive: fb lags); control {v0:.4f} -> {v3:.4f} V over 3 "
        f"cycles ({drift * 1e3:+.1f} mV open-loop drift), {float(w['v(vctrl)'][-1]):.4f} V at the end; "
        f"{setup.seconds[name] / 60:.1f} run-minutes")
    return {"lock_error_ps": float(np.max(np.abs(errors[-10:]))) * 1e12, "cycles_per_ref": cycles / 10,
            "correction_sign": 1 if (v3 - v0 - drift) * needed > 0 else -1, "power_mw": power * 1e3,
            "edges": ref_edges, "errors": errors, "settle_ns": settle_ns, "en_time": en_time, "ref_delay": ref_delay,
            "vpreset": p["vpreset"], "stop": stop, "period_open": period}


def model_twin_deck(m, p, run, vco_card):
    """The model from run B's state: same band, trim, reference edges, detector start and first error."""
    v = m["vdd"]
    bits = {f"b{k}": p["band"] >> k & 1 for k in range(4)} | {f"t{k}": p["trim"] >> k & 1 for k in range(4)}
    lines = [model_head(m, vco_card)]
    lines += [f"V{n} {n} 0 {v * level:g}" for n, level in bits.items()]
    lines += ["Vpre pre 0 0", f"Vrstb rstb 0 {v}", f"Ven en 0 PWL(0 0 {run['en_time']:g} 0 {run['en_time'] + 1e-12:g} {v})",
              f"Vref ref 0 PULSE(0 {v} {run['edges'][0] % T_REF - 1e-12:g} 1p 1p {T_REF / 2 - 1e-12:g} {T_REF:g})",
              "Ain [ref fb en] [dref dfb den] norva_m_adc",
              "Xpfd dref dfb den dup ddn norva_pfd_m", "Aud [dup ddn] [up dn] norva_m_dac",
              "Xcp up dn t0 t1 t2 t3 pre vctrl norva_cp_m", "Nlf vctrl nrc 0 norva_lf_m",
              "Nvco vctrl b0 b1 b2 b3 rstb fb 0 norva_vco_m",
              f".ic v(vctrl)={p['v_twin']:.5f} v(nrc)={p['v_twin']:.5f}",
              f".tran 1p {run['stop']:g} 0 20p", ".control", "run", "wrdata twin.txt v(ref) v(fb) v(vctrl)", ".endc"]
    return "\n".join(lines)


def model_twin(setup, m, p, run):
    """The model's response to run B's step: its errors at run B's reference edges."""
    t0, e0 = run["edges"][0], run["errors"][0]
    te = t0 + e0
    terms = [(m["dfs"], m["taus"]), (m["dfs2"], m["taus2"])]
    # control voltage whose model frequency, settling included, is the transistors' open-loop frequency at fb's
    # first compared edge te
    f_open = N_DIV / run["period_open"]
    v_twin = lock_point(va_curve(m, p["band"]), f_open - sum(d * math.exp(-te / tau) for d, tau in terms))
    if v_twin is None:
        fail("the model's band holds no lock point for run B")
    # phase: fb rises where 2 pi fnom t / n + phx + ph0 = 2 pi k. Up to te the model runs at
    # f_open - f_settle(te) + f_settle(t), so phx = 2 pi / n ((f_open - fnom) te + the settling terms' excess)
    excess = sum(d * (tau * (1 - math.exp(-te / tau)) - te * math.exp(-te / tau)) for d, tau in terms)
    phx = 2 * math.pi / N_DIV * ((f_open - F_TARGET) * te + excess)
    ph0 = (-2 * math.pi * te / T_REF - phx) % (2 * math.pi)
    card = vco_model_card(m, extra=f"ph0={ph0:.6f}")
    setup.run("twin", model_twin_deck(m, p | {"v_twin": v_twin}, run, card), group="model", raw=True)
    data = np.loadtxt(setup.dir / "twin.txt")
    return edge_errors(data[:, 0], data[:, 1], data[:, 3], run["en_time"], m["vdd"])


def compare(run, twin_edges, twin_errors):
    """rms(model - transistors) / rms(transistors) over the whole run (design review C2)."""
    k = min(len(run["errors"]), len(twin_errors))
    tr, mo = run["errors"][:k], twin_errors[:k]
    err = float(np.sqrt(np.mean((mo - tr) ** 2)) / np.sqrt(np.mean(tr ** 2))) * 100
    return err, k


# ------------------------------------------------------------------------------
# modes
# ------------------------------------------------------------------------------
def fitted(setup, settle_ns=SETTLE_NS, lean=False):
    """Measure, fit, print the rows and run the cold start."""
    m = measure(setup, settle_ns=settle_ns, lean=lean)
    rows, cold = rows_and_cold(setup, m)
    return m, rows, cold


def rows_and_cold(setup, m):
    cold = cold_start(setup, m)
    report_cold(cold)
    unread = [b for b in cold["visited"] if b not in m["read_bands"]]
    if unread:
        # the model's oscillator holds bands that were not read at their extrapolated frequency: the logic visited
        # some of them, so they are read and the cold start runs again
        say(f"note: the logic visited band(s) {unread}, which were not read: read now, and the cold start again")
        vp = m["vp"]
        for (b, _), f in frequencies(setup, [(b, vp) for b in unread]).items():
            m["read_bands"].append(b)
            m["f_pre_s"][b] = f - m["early"]
        cold = cold_start(setup, m)
        report_cold(cold)
        if any(b not in m["read_bands"] for b in cold["visited"]):
            fail(f"the logic visited bands {cold['visited']}, of which only {sorted(m['read_bands'])} were read")
    if m.get("lean") and cold["band"] not in m["curves"]:
        # the runs that follow start in the cold start's band from its own measured curve
        say(f"note: the logic ended in band {cold['band']}, whose curve was not read: read now, and the cold start again")
        add_curves(setup, m, [cold["band"]])
        cold = cold_start(setup, m)
        report_cold(cold)
        if cold["band"] not in m["curves"]:
            fail(f"the logic ended in band {cold['band']}, whose curve was not read")
    if cold["trim"] != m["code"] and not cold["cal_fail"]:
        # the detector and pump were measured at the code the search on the settled table gives; the logic chose
        # another: measure them at the logic's code and run the cold start again with them
        say(f"note: the logic chose trim {cold['trim']} (band {cold['band']}), the charge runs used code {m['code']}: "
            "measured again at the logic's code")
        if cold["band"] in m["curves_s"]:
            m["vlock_charge"] = lock_point(curve_fit(m["curves_s"][cold["band"]])) or m["vlock_charge"]
        charge(setup, m, cold["trim"])
        cold = cold_start(setup, m)
        report_cold(cold)
        if cold["trim"] != m["code"]:
            fail(f"the logic chose trim {cold['trim']} with the detector and pump measured at code {m['code']}")
    say(f"detector and pump gain and static offset at trim code {m['code']}, the logic's")
    say("model rows (exact loop equations with the sampling delay T/2; bandwidth = open-loop unity-gain frequency):")
    rows = model_rows(m)
    return rows, cold


def print_model(rows, cold, rows_too=True):
    fc = [r["fc"] for r in rows]
    if rows_too:
        say(f"bw_min_mhz = {min(fc) / 1e6:.4f}")
        say(f"bw_max_mhz = {max(fc) / 1e6:.4f}")
        say(f"pm_min_deg = {min(r['pm'] for r in rows):.3f}")
        say(f"f3db_min_mhz = {min(r['f3'] for r in rows) / 1e6:.4f}")
        say(f"f3db_max_mhz = {max(r['f3'] for r in rows) / 1e6:.4f}")
    say(f"band = {cold['band']}")
    say(f"trim = {cold['trim']}")
    say(f"vctrl_lock_v = {cold['vctrl_end']:.4f}")
    if cold["lock_time_us"] is None:
        say(f"the model did not lock within {COLD_US:.0f} us (cal_fail {int(cold['cal_fail'])}): lock_time_us is the run's length")
        say(f"lock_time_us = {COLD_US + 1:.1f}")
    else:
        say(f"lock_time_us = {cold['lock_time_us']:.3f}")


def mode_model(setup, args):
    # the rows and the cold start need the settled table and vctrl's capacitance, not the slow settling term that
    # run B's comparison needs (bench loop): a settling run of SETTLE_MODEL_NS
    m, rows, cold = fitted(setup, SETTLE_MODEL_NS)
    if cold["band"] != m["shape_band"] and cold["band"] in m["curves"]:
        say(f"note: the logic chose band {cold['band']}; the shape and capacitance were measured in band {m['shape_band']}, "
            f"the settling in band {m['settle_band']}")
    print_model(rows, cold)
    say(f"run_minutes = {sum(setup.seconds.values()) / 60:.2f}")


def mode_noise(setup, args):
    """The jitter estimate needs the loop at the band and trim the logic picks: the blocks measured as for the model
    bench (settled table, curves, vctrl's capacitance, pump, filter, detector and pump at the logic's code), with the
    band and trim from the logic's search and fine count on the settled table; no cold start is run."""
    m = measure(setup, settle_ns=SETTLE_MODEL_NS, lean=True)
    band, res, _, path = m["search"]
    if band is None:
        fail(f"the logic's search ends in cal_fail at this corner ({' '.join(path)}): no loop to estimate")
    rows = {r["band"]: r for r in model_rows(m)}
    row = rows.get(band)
    if row is None:
        fail(f"the logic's band {band} holds no measured lock point")
    sys.path.insert(0, str(ROOT / "model"))
    try:
        import noise_budget
    except ImportError as error:
        fail(f"model/noise_budget.py cannot be imported: {error}")
    loop = {"corner": setup.corner, "vdd": setup.vdd, "kvco_hz_per_v": row["kvco"], "icp_a": row["icp"], "kd": m["kd"],
            "r_ohm": m["r"], "c1_f": m["c1"], "c2_f": m["c2"], "n": N_DIV, "fref_hz": 1 / T_REF, "band": band,
            "trim": row["trim"], "vlock_v": row["vlock"], "pulse_s": m["pulse"]}
    say("noise budget: " + ", ".join(f"{k} {v:.4g}" if isinstance(v, float) else f"{k} {v}" for k, v in loop.items()))
    outdir = setup.dir / "noise"
    outdir.mkdir(exist_ok=True)
    result = noise_budget.estimate(lambda name, body: setup.run(name, body, group="noise"), loop, outdir)
    if not isinstance(result.get("jitter_ps"), float) or not math.isfinite(result["jitter_ps"]):
        fail(f"the noise budget returned no jitter: {result!r}")
    say("jitter is an estimate from simulated sensitivities and device noise (the reference is the SoC's and not counted)")
    say(f"jitter_ps = {result['jitter_ps']:.4f}")
    for name, ps in result.get("sources", {}).items():
        label = re.sub(r"\W", "_", name)
        say(f"noise_{label}_ps = {ps:.4f}")
    say(f"band = {band}")
    say(f"trim = {row['trim']}")
    say(f"run_minutes = {sum(setup.seconds.values()) / 60:.2f}")


def settling_run(setup, p, settle, cells, stand_ins, head):
    """Run A, run until its error has settled (SETTLED_PS over SETTLED_SPAN): from the preset near the lock value
    and a 250 ps phase error (architecture, the transistor loop's start), run again twice as long while it has not,
    up to SETTLE_MAX."""
    span = int(round(SETTLED_SPAN / T_REF))
    while True:
        run = closed_run(setup, p, "run_a", 250e-12, settle, cells, stand_ins, head, 50e-12, False)
        e = run["errors"]
        if len(e) < span + 10:
            fail(f"run A holds {len(e)} compared cycles, fewer than the {span + 10} its settling criterion reads")
        run["mean_ps"] = float(np.mean(e[-10:])) * 1e12
        run["moved_ps"] = run["mean_ps"] - float(np.mean(e[-10 - span:-span])) * 1e12
        run["settled"] = abs(run["moved_ps"]) < SETTLED_PS
        run["length_us"] = settle * 1e6
        say(f"run_a: mean error over the last 10 cycles {run['mean_ps']:+.2f} ps, {run['moved_ps']:+.2f} ps from the 10 "
            f"cycles {SETTLED_SPAN * 1e6:.1f} us before: {'settled' if run['settled'] else 'not settled'} (criterion "
            f"{SETTLED_PS:.1f} ps) after {settle * 1e6:.2f} us")
        if run["settled"] or settle * 2 > SETTLE_MAX + 1e-9:
            return run
        settle *= 2


def run_b(setup, m, cold):
    """Run B: all nine blocks on transistors, in lock from the logic's band and trim, with a phase step."""
    poly = band_curve(m, cold["band"])
    vlock = lock_point(poly)
    if vlock is None:
        fail(f"band {cold['band']} holds no lock point on its measured curve")
    p = {"band": cold["band"], "trim": cold["trim"], "kvco": poly.deriv()(vlock - 0.85), "vpreset": vlock}
    run = closed_run(setup, p, "run_b", START_PS * 1e-12, RUN_B_NS * 1e-9, setup.cells)
    return p, run


def mode_split(setup, args):
    m, rows, cold = fitted(setup, lean=True)
    if cold["lock_time_us"] is None:
        say("note: the model's cold start did not lock; run A and run B start from its last band and trim")
    # run A: transistor bias, detector, pump, filter; oscillator and dividers on the model
    poly = band_curve(m, cold["band"])
    vlock = lock_point(poly) or m["vp"]
    stand = ["vco", "coil", "div2", "div16", "obuf"]
    cells = setup.netlist("cells_a", stand)
    head = "\n".join([".control", f"pre_osdi {COMPILED['vco']}", ".endc", vco_model_card(m)])
    pa = {"band": cold["band"], "trim": cold["trim"], "kvco": poly.deriv()(vlock - 0.85), "vpreset": vlock}

    def b_and_twin():
        p, b = run_b(setup, m, cold)
        return p, b, model_twin(setup, m, p, b)

    # run A, and run B with the model's twin, side by side: they share only what was measured above
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        job_a = pool.submit(settling_run, setup, pa, args.settle or SETTLE_A, cells, stand, head)
        job_b = pool.submit(b_and_twin)
        run_a = job_a.result()
        p, b, (edges, twin) = job_b.result()
    err, k = compare(b, edges, twin)
    np.savetxt(setup.dir / "compare.txt", np.column_stack([b["edges"][:k] * 1e9, b["errors"][:k] * 1e12, twin[:k] * 1e12]),
               fmt="%.4f", header="t_ns transistors_ps model_ps")
    say(f"run B against the model over {k} reference cycles ({(b['edges'][k - 1] - b['edges'][0]) * 1e9:.0f} ns): "
        f"rms transistors {np.sqrt(np.mean(b['errors'][:k] ** 2)) * 1e12:.2f} ps, rms difference "
        f"{np.sqrt(np.mean((twin[:k] - b['errors'][:k]) ** 2)) * 1e12:.2f} ps")
    say("lock_error_ps comes from run A (settling; oscillator and dividers on the model fitted at this corner, with the "
        "measured vctrl capacitance and slow settling)")
    say("cycles_per_ref, correction_sign, power_mw come from run B (all nine blocks on transistors, started in lock from "
        f"the logic's band {cold['band']} and trim {cold['trim']}, {START_PS:.0f} ps phase step, {RUN_B_NS:.0f} ns)")
    say("model_error_pct compares run B with the model's response to the same step from the same state")
    say("the model's rows (bandwidth, margin, lock time) are the model bench's: this bench reads only the curves that run "
        "A, run B and the cold start use, and prints its band lines above and the cold start below for reference")
    print_model(rows, cold, rows_too=False)
    say(f"settle_a_ns = {run_a['settle_ns'] if run_a['settle_ns'] is not None else math.nan:.1f}")
    if not run_a["settled"]:
        say(f"run A had not settled after {run_a['length_us']:.2f} us (its error moved {run_a['moved_ps']:+.2f} ps over "
            f"the last {SETTLED_SPAN * 1e6:.1f} us): lock_error_ps below is not a settled figure, and run_a_settled = 0 "
            "fails its row")
    say(f"run_a_settled = {int(run_a['settled'])}")
    say(f"run_a_length_us = {run_a['length_us']:.2f}")
    say(f"run_a_moved_ps = {run_a['moved_ps']:.3f}")
    say(f"lock_error_ps = {run_a['lock_error_ps']:.3f}")
    # the model's static offset (charge runs at the logic's code, the loop's edges) against where run A settles
    gap = run_a["mean_ps"] - m["tos"] * 1e12
    say(f"the model's static offset at code {m['code']} {m['tos'] * 1e12:+.2f} ps; run A's mean error over its last 10 "
        f"cycles {run_a['mean_ps']:+.2f} ps ({gap:+.2f} ps apart)")
    if abs(gap) > GAP_PS:
        say(f"note: more than {GAP_PS:.0f} ps apart: the model's charge runs read the detector and pump 40-80 ns after "
            "their operating point, run A after microseconds of pulses at the lock point, and their charge balance "
            "moves on that scale (at ss on 82d5ed9 run A's error rose from about 0 to +18 ps between 1.26 and 1.6 us at "
            "a steady control voltage); its cause is open (design notes, the model and the loop bench)")
    say(f"model_offset_ps = {m['tos'] * 1e12:.3f}")
    say(f"run_a_offset_ps = {run_a['mean_ps']:.3f}")
    say(f"cycles_per_ref = {b['cycles_per_ref']:.5f}")
    say(f"correction_sign = {b['correction_sign']}")
    say(f"power_mw = {b['power_mw']:.3f}")
    say(f"model_error_pct = {err:.2f}")
    say("cost: " + ", ".join(f"{k} {v / 60:.1f}" for k, v in setup.seconds.items()) + " run-minutes")
    say(f"run_minutes = {sum(setup.seconds.values()) / 60:.2f}")


def mode_full(setup, args):
    m, rows, cold = fitted(setup)
    poly = band_curve(m, cold["band"])
    vlock = lock_point(poly) or m["vp"]
    p = {"band": cold["band"], "trim": cold["trim"], "kvco": poly.deriv()(vlock - 0.85), "vpreset": vlock}
    settle = args.settle or SETTLE_A
    run = closed_run(setup, p, "loop", 250e-12, settle, setup.cells)
    say(f"the transistor loop: all nine blocks from the logic's band {cold['band']} and trim {cold['trim']}, 250 ps, "
        f"{settle * 1e6:.2f} us")
    say(f"settle_ns = {run['settle_ns'] if run['settle_ns'] is not None else math.nan:.1f}")
    for key in ("lock_error_ps", "cycles_per_ref", "power_mw"):
        say(f"{key} = {run[key]:.5f}")
    say(f"correction_sign = {run['correction_sign']}")
    say(f"run_minutes = {sum(setup.seconds.values()) / 60:.2f}")


def mode_drift(setup, args):
    """A part calibrated at one end of the range, then taken to the other, in the model."""
    cold = Setup(args, temp=-40.0, tag="t-40")
    hot = Setup(args, temp=90.0, tag="t+90")
    mc = measure(cold, span=110e6, settle_ns=SETTLE_MODEL_NS)
    mh = measure(hot, span=110e6, lock_band=mc["near"], settle_ns=SETTLE_MODEL_NS)
    results = []
    for (s, m, start), (o, end) in (((cold, mc, -40), (mh, 90)), ((hot, mh, 90), (mc, -40))):
        band = m["near"]
        if band not in o["curves_s"]:
            fail(f"band {band} has no curve at {end} C")
        m2, o2 = m | {"shape_band": band}, o | {"shape_band": band}
        v_end = lock_point(curve_fit(o2["curves_s"][band]))
        say(f"calibrated at {start:+d} C in band {band}: 4.000 GHz at {lock_point(curve_fit(m2['curves_s'][band])) or math.nan:.3f} V; "
            f"at {end:+d} C at {v_end or math.nan:.3f} V (static curves)")
        card = vco_model_card(m2, drift=(o2, 24e-6, 16e-6))
        c = cold_start(s, m2, card, stop_us=44.0, name=f"drift_from_{start:+d}")
        report_cold(c, f"calibrated at {start:+d} C, taken to {end:+d} C from 24 to 40 us")
        held = (c["t_lock"] is not None and c["t_lock"] < 24e-6 and c["tail_ps"] < LOCK_PS
                and WINDOW[0] <= c["vctrl_end"] <= WINDOW[1])
        results.append(held)
        tag = "warm" if start < end else "cool"
        say(f"drift_{tag}_locked = {int(held)}")
        say(f"drift_{tag}_vctrl_v = {c['vctrl_end']:.4f}")
    say(f"drift_locked = {int(all(results))}")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--mode", default="model", choices=["model", "noise", "split", "full", "drift"])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out")
    parser.add_argument("--settle", type=float, help="closed-loop time of run A's first run and of mode full (s; "
                        f"default {SETTLE_A:g}); run A runs on, twice as long each time, until it has settled")
    parser.add_argument("--stamp", action="store_true", help="record the compiled parts' sources (make build)")
    args = parser.parse_args()
    if args.stamp:
        (BUILD / "sources.sha256").write_text(sources_digest())
        return
    check_compiled()
    setup = Setup(args)
    say(f"loop bench at {setup.corner}, {setup.vdd} V, {setup.temp:g} C, mode {args.mode}; run folder {setup.dir}")
    started = time.time()
    {"model": mode_model, "noise": mode_noise, "split": mode_split, "full": mode_full, "drift": mode_drift}[args.mode](setup, args)
    say(f"bench total {(time.time() - started) / 60:.1f} minutes wall")


if __name__ == "__main__":
    main()
