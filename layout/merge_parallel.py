#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_parallel.py: parallel fingers of an extraction as mult=N m=N
# ------------------------------------------------------------------------------
"""Magic's extraction as the project simulates it: identical parallel devices as one.

    python3 layout/merge_parallel.py build/extracted/norva_cp.spice build/pex/norva_cp.spice

Magic writes each finger of a drawn transistor as a device of its own (857 in the pump, and 12 dummies). ngspice
then evaluates each one, about four times the schematic's cost. Fingers of one model, bulk and gate net, between
the same two nets (drain and source in either order), with every other parameter equal (w, l, nf and any other
Magic writes) are written here as one device with mult=N m=N. The kit divides its mismatch by sqrt(l w mult)
(tool notes, SKY130 circuits), so N copies keep the mismatch of N.

Junction areas and perimeters are the fingers' mean, each finger taken in the group's orientation: a finger
whose drain is the group's source has its ad, pd counted as the group's as, ps and the reverse, so that every
net keeps the junction capacitance Magic gave it. MIM units of one size between the same plates merge the same
way (the simulated kit's MIM model, libs.tech/combined, also divides its mismatch by sqrt(w l mult)). Resistors,
the wiring capacitances and the port order are kept as Magic wrote them. A dummy with all four terminals on one net
carries no current and no charge and is left out; a dummy with its gate on the rail and its bulk apart is kept
(its junctions load that net).

Per net, the written netlist carries the same gate area, junction area and perimeter, MIM area and wiring
capacitance as Magic's (compared net by net for design review R25).
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m\d_\d")
GEOMETRY = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}      # a reversed finger's drain is the group's source


def joined(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(words):
    return dict(w.split("=", 1) for w in words if "=" in w)


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2)[:1].lower(), 1.0)


def merge(text):
    out, groups, order = [], {}, []
    kept = dropped = fingers = 0
    for line in joined(text):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            out.append(line)
            continue
        model = next((w for w in words if MOS.fullmatch(w) or MIM.fullmatch(w)), None)
        if model is None:
            out.append(line)
            continue
        at = words.index(model)
        nets, params = words[1:at], parameters(words[at + 1:])
        # m is the copies that ngspice simulates; mult must say the same, or the mismatch is wrong
        counts = {k: int(float(params.pop(k))) for k in ("m", "mult") if k in params}
        copies = counts.get("m", 1)
        if any(c != copies for c in counts.values()):
            raise ValueError(f"m and mult disagree: {line}")
        # every parameter but the junction geometry must agree within a group (sizes, nf, stress terms)
        same = tuple(sorted((k, v) for k, v in params.items() if k not in GEOMETRY))
        if MOS.fullmatch(model):
            d, g, s, b = nets
            fingers += copies
            if d == g == s == b:
                dropped += copies
                continue
            key = (model, g, b, tuple(sorted((d, s))), same)
        else:
            key = (model, tuple(nets), same)
        if key not in groups:
            groups[key] = {"name": words[0], "nets": nets, "params": params, "n": 0,
                           "sums": dict.fromkeys(GEOMETRY, 0.0)}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["n"] += copies
        turned = MOS.fullmatch(model) and nets[0] != nets[2] and nets[0] == group["nets"][2]
        for g_name in GEOMETRY:
            if g_name in params:
                group["sums"][SWAPPED[g_name] if turned else g_name] += copies * number(params[g_name])
    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        group = groups[item]
        n = group["n"]
        params = dict(group["params"])
        for g_name in GEOMETRY:
            if g_name in params:
                params[g_name] = f"{group['sums'][g_name] / n:.8g}"
        kept += 1
        lines.append(" ".join([group["name"], *group["nets"], item[0]]
                              + [f"{k}={v}" for k, v in params.items()] + [f"mult={n}", f"m={n}"]))
    return "\n".join(lines) + "\n", fingers, dropped, kept


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    text, fingers, dropped, kept = merge(source.read_text())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {target.name}: generated by layout/merge_parallel.py from {source}; do not edit\n" + text)
    print(f"merge_parallel: {fingers} transistor fingers, {dropped} shorted dummies left out, "
          f"{kept} devices written to {target}")


if __name__ == "__main__":
    main()
