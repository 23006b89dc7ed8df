#!/usr/bin/env python3
"""Least fold-cascode current under mismatch, from the run folders of
make fold-mismatch: the mode switch's rise (part 1) and fall (part 2) and the
supply step, each with the same number of mismatch samples (the run with no
mismatch, which signoff sim adds, is not counted). Every sample must print
its figure; the least, as a share of rest, must stay above the bound.

Usage: fold_least.py SPEC_FOLDER SAMPLES
"""

import pathlib
import re
import sys

BOUND = 20.0

# bench, the part of the run folder's name that picks the runs, figure
WANTED = [("mode_switch", "part_1.0", "up_fold_pct"),
          ("mode_switch", "part_2.0", "down_fold_pct"),
          ("supply_step", "", "step_fold_pct")]

FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$")


class FoldError(Exception):
    pass


def read_figure(log, name):
    if not log.is_file():
        raise FoldError(f"{log} is missing")
    values = [float(match.group(2)) for match in map(FIGURE.match, log.read_text().splitlines())
              if match and match.group(1) == name]
    if len(values) != 1:
        raise FoldError(f"{log} prints {name} {len(values)} times, not once")
    return values[0]


def least(spec, samples):
    """{figure: [(value, run), ...]} for every wanted figure, each with one value a sample."""
    spec = pathlib.Path(spec)
    found = {}
    for bench, part, name in WANTED:
        runs = sorted(path for path in (spec / bench).glob("*")
                      if path.is_dir() and part in path.name and "_sample_" in path.name)
        if len(runs) != samples:
            raise FoldError(f"{bench} {part or 'runs'}: {len(runs)} run folders, {samples} samples wanted")
        found[name] = [(read_figure(run / "run.log", name), run.name) for run in runs]
    return found


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1])
        return 2
    try:
        found = least(argv[1], int(argv[2]))
    except (FoldError, ValueError) as error:
        print(f"fold_least: {error}")
        return 1
    print("| event | runs | least current, % of rest | where |")
    print("|---|---|---|---|")
    worst = None
    for name, values in found.items():
        value, run = min(values)
        print(f"| {name} | {len(values)} | {value:.1f} | {run} |")
        if worst is None or value < worst[0]:
            worst = (value, name, run)
    status = "met" if worst[0] > BOUND else "missed"
    print(f"\nleast {worst[0]:.1f}% ({worst[1]}, {worst[2]}), above {BOUND:.0f}% wanted: {status}")
    return 0 if worst[0] > BOUND else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
