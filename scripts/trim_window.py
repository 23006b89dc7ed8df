#!/usr/bin/env python3
"""The trim window's spread over mismatch samples: trim_window.py FIGURES SAMPLES."""

import math
import pathlib
import re
import sys

FIGURES = ("window_mv", "step_max_mv", "shift_mv")
LINE = re.compile(r"^(?P<run>[A-Za-z0-9_.]+)/run\.log:(?P<name>[a-z_0-9]+) = (?P<value>\S+)$")
SAMPLE = re.compile(r"_sample_(?P<index>[0-9]+)$")
BIN_MV = 0.05


class WindowError(Exception):
    pass


def read_figures(path, samples):
    """{sample: {figure: value}} for samples 1 to SAMPLES, each with every figure."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WindowError(f"no file {path}")
    if samples < 1:
        raise WindowError(f"{samples} samples asked for")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = LINE.match(line)
        sample = SAMPLE.search(match["run"]) if match else None
        if not sample:
            raise WindowError(f"{path}:{number}: not a sample's figure: {line!r}")
        if match["name"] not in FIGURES:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise WindowError(f"{path}:{number}: {match['name']} is not a number: {line!r}")
        figures = found.setdefault(int(sample["index"]), {})
        if match["name"] in figures:
            raise WindowError(f"{path}:{number}: sample {sample['index']} prints {match['name']} twice")
        figures[match["name"]] = value

    extra = sorted(set(found) - set(range(1, samples + 1)))
    if extra:
        raise WindowError(f"samples outside 1 to {samples}: {extra}")
    missing = [f"sample {index}: {name}" for index in range(1, samples + 1)
               for name in FIGURES if name not in found.get(index, {})]
    if missing:
        shown = ", ".join(missing[:5]) + (", ..." if len(missing) > 5 else "")
        raise WindowError(f"{len(missing)} figures missing ({shown})")
    return found


def spread(values):
    """(mean, sigma) with sigma over n - 1; one value has sigma 0."""
    mean = sum(values) / len(values)
    if len(values) == 1:
        return mean, 0.0
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def summary(found):
    windows = {index: figures["window_mv"] for index, figures in found.items()}
    worst = max(sorted(windows), key=lambda index: windows[index])
    mean, sigma = spread(list(windows.values()))
    return {"samples": len(windows), "mean": mean, "sigma": sigma, "worst": windows[worst],
            "worst_sample": worst}


def histogram(values, width=BIN_MV):
    """Text lines of counts per bin of WIDTH mV, from the bin of the least value."""
    first = math.floor(min(values) / width + 1e-9)
    last = math.floor(max(values) / width + 1e-9)
    counts = [0] * (last - first + 1)
    for value in values:
        counts[math.floor(value / width + 1e-9) - first] += 1
    lines = []
    for offset, count in enumerate(counts):
        low = (first + offset) * width
        lines.append(f"{low:6.2f} to {low + width:4.2f}  {count:4d}  {'#' * count}")
    return lines


def report(found):
    result = summary(found)
    worst = found[result["worst_sample"]]
    steps = [figures["step_max_mv"] for figures in found.values()]
    shifts = [abs(figures["shift_mv"]) for figures in found.values()]
    step_mean, step_sigma = spread(steps)
    shift_mean, shift_sigma = spread(shifts)
    lines = [
        f"samples           {result['samples']}",
        f"window mean       {result['mean']:.3f} mV",
        f"window sigma      {result['sigma']:.3f} mV",
        f"worst window      {result['worst']:.3f} mV at sample {result['worst_sample']}"
        f" (largest step {worst['step_max_mv']:.3f}, mode shift {worst['shift_mv']:+.3f})",
        f"largest step      mean {step_mean:.3f}, sigma {step_sigma:.3f}, most {max(steps):.3f} mV",
        f"abs mode shift    mean {shift_mean:.3f}, sigma {shift_sigma:.3f}, most {max(shifts):.3f} mV",
        "",
        "window (mV)       count",
    ]
    return "\n".join(lines + histogram([figures["window_mv"] for figures in found.values()]))


def main(arguments):
    if len(arguments) != 2:
        raise WindowError("usage: trim_window.py FIGURES SAMPLES")
    try:
        samples = int(arguments[1])
    except ValueError:
        raise WindowError(f"SAMPLES is not a count: {arguments[1]!r}") from None
    print(report(read_figures(arguments[0], samples)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except WindowError as error:
        print(f"trim_window: {error}", file=sys.stderr)
        sys.exit(1)
