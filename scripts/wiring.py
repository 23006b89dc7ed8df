"""Wiring capacitance per net of the extracted buffer: python3 scripts/wiring.py NETLIST OUT."""

import re
import subprocess
import sys
from pathlib import Path

from merge_fingers import lines_of

ROOT = Path(__file__).resolve().parent.parent
NUMBER = re.compile(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[afpnumk])?", re.IGNORECASE)
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}


def fail(message):
    print(f"wiring.py: {message}", file=sys.stderr)
    sys.exit(1)


def farads(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def wiring(text):
    """Femtofarads per net; a capacitor between two nets counts on both."""
    nets = {}
    for line in lines_of(text):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        value = farads(fields[3]) if len(fields) == 4 else None
        if value is None:
            fail(f"cannot read the capacitor line {line!r}")
        for net in fields[1:3]:
            nets[net] = nets.get(net, 0.0) + value * 1e15
    return nets


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        fail(f"no commit to name: {result.stderr.strip()}")
    return result.stdout.strip()


def main(argv):
    if len(argv) != 3:
        fail("usage: wiring.py NETLIST OUT")
    source = Path(argv[1])
    if not source.is_file():
        fail(f"no netlist at {source}")
    nets = wiring(source.read_text())
    for net in ("inp", "inn"):
        if not nets.get(net):
            fail(f"no wiring capacitance on {net} in {source}")

    total = sum(nets.values()) / 2
    lines = [f"Wiring capacitance per net (fF), written by scripts/wiring.py from Magic's netlist of the buffer "
             f"({source}) at commit {commit()}. A capacitor between two nets counts on both, so the nets add "
             f"up to twice the total of its capacitor lines ({total:.0f} fF)."]
    for net, value in sorted(nets.items(), key=lambda item: (-item[1], item[0])):
        lines.append(f"{net} {value:.1f}")
    lines.append(f"inp/inn {nets['inp'] / nets['inn']:.3f}")
    Path(argv[2]).write_text("\n".join(lines) + "\n")
    print(f"wrote {argv[2]}: inp {nets['inp']:.1f} fF, inn {nets['inn']:.1f} fF")


if __name__ == "__main__":
    main(sys.argv)
