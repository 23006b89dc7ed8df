#!/usr/bin/env python3
"""Write spice/nodeset.inc, the starting guess of every whole-reference
operating point, from the operating points of the bench nodeset.

    python3 scripts/nodeset.py build/nodeset/spec/nodeset spice

writes spice/nodeset.inc for benches with the reference as xref (blaref)
and spice/nodeset_open.inc for those with its open core as xref
(blaref_open, nets c1, v1, c2, x and inn at the top, decap as xdecap).

The folder holds one run folder per corner (tt, ss_cold, ff_cold), each
with op_<speed>_<code>.raw for fast mode at code 0 and each bit alone and
low power at code 0. Each node's guess is

    v = b(vdd) + (1 - speed) l(vdd) + sum over k of bitk dk(vdd)

where each term is the quadratic through the three corners' supplies
(3.0, 3.3 and 3.6 V). A Newton start this close converges in about a
hundredth of the iterations that gmin stepping needs from zero; where it
does not, ngspice steps gmin as it would from zero.
"""

import math
import sys
from pathlib import Path

CORNERS = (("ss_cold", 3.0), ("tt", 3.3), ("ff_cold", 3.6))
STATES = ("1_0", "0_0", "1_1", "1_2", "1_4", "1_8", "1_16")
# each term's factor in the params of benches/pins.spice and its state; every
# term but the first is that state's change from fast mode at code 0
TERMS = (
    (None, "1_0"),
    ("(1-speed)", "0_0"),
    ("bit0", "1_1"),
    ("bit1", "1_2"),
    ("bit2", "1_4"),
    ("bit3", "1_8"),
    ("bit4", "1_16"),
)
SMALL = 0.5e-3   # a term below this at every corner is left out (V)
# A node tied to another by a voltage source gets no guess of its own: with
# both ends held, ngspice's gmin stepping and transient fallback failed
# (stab at ff_cold) where they converged with no guess at all. The
# bandgap's loop probe Vloop runs from lp_a to lp_b.
TIED = {"xref.xcore.xbg.lp_a"}


def read_raw(path):
    """Node voltages of one ascii operating point written by ngspice."""
    if not Path(path).is_file():
        raise SystemExit(f"{path}: no operating point written")
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = next(i for i, l in enumerate(lines) if l.startswith("Values:")) + 1
    except (StopIteration, ValueError) as error:
        raise SystemExit(f"{path}: not an ascii operating point ({error})")
    try:
        names = [lines[names_at + k].split("\t")[2] for k in range(count)]
    except IndexError:
        raise SystemExit(f"{path}: {count} variables announced, fewer named")
    fields = [l.split() for l in lines[values_at:values_at + count]]
    if len(fields) != count or any(not f for f in fields):
        raise SystemExit(f"{path}: {count} variables named, values cut short")
    nodes = {}
    for name, field in zip(names, fields):
        try:
            value = float(field[-1])
        except ValueError:
            raise SystemExit(f"{path}: {name} has no number: {field[-1]}")
        if not math.isfinite(value):
            raise SystemExit(f"{path}: {name} is {value}")
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        elif "(" in name:
            continue   # branch currents
        # device-internal nodes (a#b, and a subcircuit device's own xcm1.1,
        # which an extracted cell renames), the bench's own and tied ones
        internal = "#" in name or name.rsplit(".", 1)[-1].isdigit()
        if internal or not (name == "vref" or name.startswith("xref.")) or name in TIED:
            continue
        nodes[name] = value
    if not nodes:
        raise SystemExit(f"{path}: no node of the reference")
    return nodes


def quadratic(points):
    """c0, c1, c2 of c0 + c1 u + c2 u^2 through (u, v) points at three u."""
    (u0, v0), (u1, v1), (u2, v2) = points
    c2 = ((v2 - v1) / (u2 - u1) - (v1 - v0) / (u1 - u0)) / (u2 - u0)
    c1 = (v1 - v0) / (u1 - u0) - c2 * (u0 + u1)
    c0 = v0 - c1 * u0 - c2 * u0 * u0
    return c0, c1, c2


def poly(c0, c1, c2):
    text = f"{c0:.5g}"
    if abs(c1) >= 1e-4:
        text += f"{c1:+.5g}*(vdd-3.3)"
    if abs(c2) >= 1e-4:
        text += f"{c2:+.5g}*(vdd-3.3)*(vdd-3.3)"
    return text


def additive(ops, name):
    """Whether the sum of the states' changes stays between the rails for
    every mode and code at every corner."""
    for corner, vdd in CORNERS:
        base = ops[corner, "1_0"][name]
        low = ops[corner, "0_0"][name] - base
        steps = [ops[corner, f"1_{1 << k}"][name] - base for k in range(5)]
        for code in range(32):
            for speed in (0, 1):
                value = base + (1 - speed) * low + sum(d for k, d in enumerate(steps) if code >> k & 1)
                if not -0.05 <= value <= vdd + 0.05:
                    return False
    return True


def guesses(folder):
    ops = {}
    for corner, vdd in CORNERS:
        for state in STATES:
            ops[corner, state] = read_raw(Path(folder) / corner / f"op_{state}.raw")
    names = sorted(ops["tt", "1_0"])
    for key, nodes in ops.items():
        if sorted(nodes) != names:
            raise SystemExit(f"{key}: its nodes differ from those of tt at fast mode, code 0")
    lines = []
    for name in names:
        parts = []
        bits = 0
        for factor, state in TERMS:
            points = []
            for corner, vdd in CORNERS:
                value = ops[corner, state][name]
                if factor:
                    value -= ops[corner, "1_0"][name]
                points.append((vdd - 3.3, value))
            if factor and max(abs(v) for u, v in points) < SMALL:
                continue
            text = poly(*quadratic(points))
            parts.append(f"({text})*{factor}" if factor else text)
            if factor and factor.startswith("bit"):
                bits += 1
        text = " + ".join(parts)
        if bits > 1 and not additive(ops, name):
            # bits do not add at a node that one bit already drives to a
            # rail (the DAC's idle detector): there the guess stays within
            # the range of the states simulated
            bounds = []
            for pick in (min, max):
                points = [(vdd - 3.3, pick(ops[corner, s][name] for s in STATES))
                          for corner, vdd in CORNERS]
                bounds.append(poly(*quadratic(points)))
            text = f"min(max({text}, {bounds[0]}), {bounds[1]})"
        lines.append(f".nodeset v({name})={{{text}}}")
    return lines


HEADER = """* Generated by scripts/nodeset.py from the bench nodeset (make nodeset);
* do not edit. Starting guess of the reference's operating point as a
* function of vdd, speed and the trim bits of benches/pins.spice, for a
* bench with {what} as xref.
"""


def open_name(name):
    """The net of the open core as stab names it, for one of blaref's; of the
    two ends of each injection source (inn to vref, c1 to v1, c2 to x) only
    the driven one gets a guess."""
    for inside, outside in (("xref.xcore.", "xref."), ("xref.xdecap.", "xdecap.")):
        if name.startswith(inside):
            return outside + name[len(inside):]
    if name not in ("vref", "xref.v1", "xref.x"):
        raise SystemExit(f"{name}: no net of the open core")
    return name.removeprefix("xref.")


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: nodeset.py FOLDER OUTDIR")
    lines = guesses(argv[1])
    opened = []
    for line in lines:
        name = line[len(".nodeset v("):line.index(")=")]
        opened.append(f".nodeset v({open_name(name)}{line[line.index(')='):]}")
    out = Path(argv[2])
    (out / "nodeset.inc").write_text(HEADER.format(what="the reference (blaref)") + "\n".join(lines) + "\n")
    (out / "nodeset_open.inc").write_text(HEADER.format(what="the open core (blaref_open)") + "\n".join(opened) + "\n")


if __name__ == "__main__":
    main(sys.argv)
