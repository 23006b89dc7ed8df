#!/usr/bin/env python3
"""The datasheet's electrical characteristics from a sign-off run: datasheet_table.py RUN [OUTPUT]."""

import csv
import fnmatch
import math
import pathlib
import re
import sys
import textwrap
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class TableError(Exception):
    pass


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"no file {path}")
    return path.read_text()


def read_rows(config):
    """Every [[spec]] row of a configuration, included files first, as
    (spec, origin) with origin 'binding' for an included limits file and
    'own' for the configuration itself."""
    config = pathlib.Path(config)
    try:
        data = tomllib.loads(read_text(config))
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{config}: {error}") from None
    include = data.get("include", [])
    if isinstance(include, str):
        include = [include]
    rows = []
    for name in include:
        path = ROOT / name
        try:
            included = tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}") from None
        rows += [(spec, "binding") for spec in included.get("spec", [])]
    rows += [(spec, "own") for spec in data.get("spec", [])]
    if not rows:
        raise TableError(f"{config} and its includes have no [[spec]] row")
    for spec, _ in rows:
        if "name" not in spec or "figure" not in spec or ("min" not in spec and "max" not in spec):
            raise TableError(f"{config}: a row lacks its name, figure or limit: {spec}")
    return rows


def read_values(path):
    """{row: [(where, value)]} from a run's values.csv, with the unit of each row."""
    text = read_text(path)
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUE_HEADER:
        raise TableError(f"{path}: the first line is not {','.join(VALUE_HEADER)}")
    values, units = {}, {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUE_HEADER):
            raise TableError(f"{path}:{number}: {len(fields)} fields, not {len(VALUE_HEADER)}")
        row, where, value, unit, _ = fields
        try:
            number_value = float(value)
        except ValueError:
            raise TableError(f"{path}:{number}: value {value!r} is not a number") from None
        if not row or not where or not math.isfinite(number_value):
            raise TableError(f"{path}:{number}: empty row or place, or a value that is not finite")
        if units.setdefault(row, unit) != unit:
            raise TableError(f"{path}:{number}: row {row} in {unit}, earlier in {units[row]}")
        values.setdefault(row, []).append((where, number_value))
    return values, units


def read_statuses(path):
    """{about: status} from a run's table.md."""
    text = read_text(path)
    statuses = {}
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or [cell.strip() for cell in lines[0].strip().strip("|").split("|")] != TABLE_HEADER:
        raise TableError(f"{path}: the first line is not the table's header")
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(TABLE_HEADER):
            raise TableError(f"{path}:{number}: not a row of {len(TABLE_HEADER)} cells")
        statuses[cells[0]] = cells[-1]
    return statuses


def read_pending(path):
    """{key: reason} from a pending list; '#' starts a comment line."""
    entries = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise TableError(f"{path}:{number}: a key without its reason")
        entries[parts[0]] = parts[1].strip()
    return entries


def pending_reason(pending, config_name, row):
    """The first clause of the pending reason that covers a row, or None."""
    for key, reason in pending.items():
        parts = key.split(":")
        covered = (len(parts) == 1 and parts[0] == row) or (
            len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config_name, parts[0])
            and fnmatch.fnmatchcase(row, parts[2]))
        if covered:
            return re.split(r"[;:]", reason, maxsplit=1)[0].strip()
    return None


def source(run):
    """Where the run's figures come from, as its command.txt says."""
    path = pathlib.Path(run) / "command.txt"
    if not path.is_file():
        return "The run has no command.txt, so it does not say which netlists it simulated."
    match = re.search(r"at commit (\S+?):\s*(.+)", path.read_text())
    if not match or "extracted" not in match.group(2):
        return "The run's command.txt does not say which netlists it simulated."
    return f"At commit {match.group(1)}, the run simulated {match.group(2).strip().rstrip('.')}."


def margin(spec, value):
    """Distance inside the nearer limit; negative outside."""
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


def shown(spec, value):
    """Four significant digits, or more where fewer would round a miss onto
    the limit (44.999 against at least 45)."""
    for digits in range(4, 13):
        text = f"{value:.{digits}g}"
        if (margin(spec, float(text)) >= 0) == (margin(spec, value) >= 0):
            return text
    return repr(value)


def worst(spec, values):
    return min(values, key=lambda value: margin(spec, value))


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "max" in spec:
        return f"at most {spec['max']:g} {unit}".strip()
    return f"at least {spec['min']:g} {unit}".strip()


def corner_of(where):
    corner = re.split(r"[ ,]", where, maxsplit=1)[0]
    if corner not in CORNERS:
        raise TableError(f"place {where!r} is at no corner of the table")
    return corner


def judge(spec, origin, found, pending_first):
    """One row of the table: {corner: cell}, kind and status."""
    name = spec["name"]
    # a row with samples and no corners of its own is held at tt alone
    held = spec.get("corners", ["tt"] if "samples" in spec else CORNERS)
    statistic = spec.get("statistic")
    cells, judged, missing = {}, [], []
    for corner in CORNERS:
        here = [(where, value) for where, value in found if corner_of(where) == corner]
        if corner not in held:
            if here:
                raise TableError(f"row {name} has a value at {corner}, where it is not held")
            cells[corner] = ""
            continue
        if not here:
            cells[corner] = "not run"
            missing.append(corner)
            continue
        values = [value for _, value in here]
        value = worst(spec, values)
        judged.append(value)
        text = shown(spec, value)
        if statistic:
            counted = re.search(r"(\w+) of (\d+) samples", here[0][0])
            if len(here) != 1 or not counted:
                raise TableError(f"row {name}: a {statistic} row needs one value a corner, "
                                 "placed as 'STATISTIC of N samples'")
            text += f" ({counted.group(1)} of {counted.group(2)} samples)"
        elif "samples" in spec:
            text += f" (worst of {len(values)} samples)"
        elif len(values) > 1:
            text += f" (worst of {len(values)})"
        cells[corner] = text
    kind = "stretch" if spec.get("stretch") else origin
    if spec.get("stretch") and origin == "own":
        kind = "stretch (own)"
    if not judged:
        status = "not run in this run"
        if pending_first:
            status += f"; pending: {pending_first}"
        return cells, kind, status, "not run"
    met = all(margin(spec, value) >= 0 for value in judged)
    if met:
        status = "met" if not missing else "met where run"
        verdict = "met"
    elif pending_first:
        status = f"pending: {pending_first}"
        verdict = "missed"
    else:
        status = "missed"
        verdict = "missed"
    if not met and spec.get("stretch"):
        status += " (gates nothing)"
    return cells, kind, status, verdict


def table(run, config, pending_path):
    """The rows of the table, each [row, limit, five corners, kind, status],
    and the names of the rows that gate and are missed."""
    run = pathlib.Path(run)
    rows = read_rows(config)
    values, units = read_values(run / "values.csv")
    statuses = read_statuses(run / "table.md")
    pending = read_pending(pending_path)
    config_name = tomllib.loads(read_text(config)).get("name", pathlib.Path(config).stem)

    names = [spec["name"] for spec, _ in rows]
    unknown = sorted(set(values) - set(names))
    if unknown:
        raise TableError(f"values.csv has rows that {config} does not list: {', '.join(unknown)}")
    abouts = {spec.get("about", "") for spec, _ in rows}
    strangers = sorted(about for about in statuses if about not in abouts)
    if strangers:
        raise TableError(f"table.md has rows that {config} does not list: {strangers[0]}")

    body, gating_missed = [], []
    for spec, origin in rows:
        name = spec["name"]
        if name in units and units[name] != spec.get("unit", units[name]):
            raise TableError(f"row {name} is in {units[name]} in values.csv, {spec['unit']} in {config}")
        first = pending_reason(pending, config_name, name)
        cells, kind, status, verdict = judge(spec, origin, values.get(name, []), first)

        # signoff's own verdict in table.md must agree with ours
        theirs = statuses.get(spec.get("about", ""))
        if theirs is not None:
            agreed = {"met": theirs.startswith("met"), "missed": theirs.startswith("missed"),
                      "not run": theirs.startswith("not measured")}[verdict]
            if not agreed:
                raise TableError(f"row {name}: table.md says {theirs!r}, the values say {verdict}")
        elif verdict != "not run":
            raise TableError(f"row {name} has values but no line in table.md")

        if verdict == "missed" and not spec.get("stretch") and not first:
            gating_missed.append(name)
        about = " ".join(spec.get("about", "").split())
        body.append([f"``{name}``: {about}", limit_text(spec)] + [cells[c] for c in CORNERS] + [kind, status])
    return body, gating_missed


def render(run, body, gating_missed, command):
    run = pathlib.Path(run)
    folder = run.resolve().relative_to(ROOT) if run.resolve().is_relative_to(ROOT) else run
    lines = [
        f".. Generated by scripts/datasheet_table.py; do not edit. Command: {command}",
        "",
        textwrap.fill(f"The values come from the run in {folder}. {source(run)} Each cell holds the "
                      "worst value at that corner, an empty cell is a corner where the row is not "
                      "held, and a stretch row gates nothing.", 76),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    header = ["row", "limit"] + CORNERS + ["kind", "status"]
    for entry in [header] + body:
        lines.append(f"   * - {entry[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in entry[1:]]
    lines.append("")
    if gating_missed:
        lines.append(f"Rows that gate and are missed in this run: {', '.join(gating_missed)}.")
    else:
        lines.append("No row that gates is missed in this run, other than those on the pending list.")
    lines.append("")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: datasheet_table.py RUN [OUTPUT]", file=sys.stderr)
        return 2
    run = argv[1]
    output = pathlib.Path(argv[2] if len(argv) == 3 else ROOT / "doc/datasheet_table.rst")
    command = "python3 scripts/datasheet_table.py " + " ".join(argv[1:])
    try:
        body, gating_missed = table(run, ROOT / "signoff/blaref.toml", ROOT / "signoff/pending")
        text = render(run, body, gating_missed, command)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"wrote {output}; rows that gate and are missed: {', '.join(gating_missed) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
