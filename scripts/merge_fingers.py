"""Merge the extracted buffer's parallel fingers: python3 scripts/merge_fingers.py IN OUT [SCHEMATIC].

Magic extracts every finger as a transistor of its own. Fingers with the same
model, gate, bulk, source/drain pair, length and width become one device with
ng fingers, their widths and junction areas and perimeters summed. A device
whose four terminals are one net (a dummy) is dropped. Every capacitor and
every other line is kept as it is. Given the schematic netlist, a merged
device takes the name of the schematic device (or array) with the same model,
terminals and length, so that benches can read one device's current in both.
"""

import re
import sys
from pathlib import Path

MOS = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise SystemExit(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def lines_of(text):
    """Logical lines, with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def schematic_names(text):
    """Schematic device names by (model, gate, bulk, drain/source pair, l);
    the instances of an array (XMN13[0] to XMN13[5]) give one name."""
    names = {}
    for line in lines_of(text):
        fields = line.split()
        if not fields or fields[0][0] not in "Xx" or len(fields) < 6 or fields[5] not in MOS:
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        length = next((field.split("=", 1)[1] for field in fields[6:] if field.lower().startswith("l=")), None)
        if length is None:
            raise SystemExit(f"{name}: no l in the schematic")
        key = (model, gate, bulk, tuple(sorted((drain, source))), number(length))
        names.setdefault(key, set()).add(re.sub(r"\[\d+\]$", "", name))
    return names


def merge(text, names=None):
    out = []
    devices = {}
    for line in lines_of(text):
        fields = line.split()
        if not fields or fields[0][0] not in "Xx" or len(fields) < 6 or fields[5] not in MOS:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = {}
        for field in fields[6:]:
            key, _, value = field.partition("=")
            if not value:
                raise SystemExit(f"{name}: cannot read {field}")
            params[key.lower()] = value
        for key in ("w", "l"):
            if key not in params:
                raise SystemExit(f"{name}: no {key}")
        if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
            raise SystemExit(f"{name}: already has ng or m")
        if drain == gate == source == bulk:
            continue
        pair = tuple(sorted((drain, source)))
        key = (model, gate, bulk, pair, params["l"], params["w"])
        if key not in devices:
            devices[key] = {"name": name, "drain": drain, "source": source, "ng": 0,
                            "sums": dict.fromkeys(SUMMED, 0.0),
                            "rest": {k: v for k, v in params.items() if k not in SUMMED}}
            out.append(key)
        device = devices[key]
        swapped = drain != device["drain"]
        for field in SUMMED:
            source_field = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(field, field) if swapped else field
            if source_field in params:
                device["sums"][field] += number(params[source_field])
        device["ng"] += 1

    # a schematic name is taken only by the one merged device that matches it
    chosen = {}
    for key, device in devices.items():
        found = names.get((key[0], key[1], key[2], key[3], number(device["rest"]["l"])), set()) if names else set()
        if len(found) == 1:
            chosen[key] = next(iter(found))
    taken = list(chosen.values())

    text_out = []
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
            continue
        device = devices[item]
        model, gate, bulk = item[0], item[1], item[2]
        sums = device["sums"]
        params = [f"w={sums['w'] * 1e6:.6g}u", f"l={device['rest']['l']}", f"ng={device['ng']}"]
        for field, unit, scale in (("as", "p", 1e12), ("ad", "p", 1e12), ("ps", "u", 1e6), ("pd", "u", 1e6)):
            if sums[field]:
                params.append(f"{field}={sums[field] * scale:.6g}{unit}")
        params += [f"{k}={v}" for k, v in device["rest"].items() if k not in ("w", "l")]
        name = device["name"]
        if item in chosen and taken.count(chosen[item]) == 1:
            name = chosen[item]
        text_out.append(" ".join([name, device["drain"], gate, device["source"], bulk, model]
                                 + params))
    return "\n".join(text_out) + "\n"


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: merge_fingers.py IN OUT [SCHEMATIC]")
    source = Path(argv[1])
    if not source.is_file():
        raise SystemExit(f"no netlist at {source}")
    text = source.read_text()
    if not re.search(r"^\.subckt ", text, re.M) or not re.search(r"^\.ends", text, re.M):
        raise SystemExit(f"{source} holds no complete subcircuit")
    names = None
    if len(argv) == 4:
        schematic = Path(argv[3])
        if not schematic.is_file():
            raise SystemExit(f"no schematic netlist at {schematic}")
        names = schematic_names(schematic.read_text())
        if not names:
            raise SystemExit(f"{schematic} holds no transistor")
    merged = merge(text, names)
    Path(argv[2]).write_text("* fingers merged by scripts/merge_fingers.py from " + source.name + "\n" + merged)


if __name__ == "__main__":
    main(sys.argv)
