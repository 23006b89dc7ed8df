#!/usr/bin/env python3
"""Print the time of each bench of a signoff run, from its run folders.

Every run of a deck has a folder with run.sp, written when the run starts,
and run.log, finished when it ends; a command bench's run has command.log.cmd
and command.log in their place. ngspice runs on one thread, and so does the
model bench, so the difference is the run's CPU time to within the
machine's load.
"""

import pathlib
import sys


RUN_FILES = [("run.sp", "run.log"), ("command.log.cmd", "command.log")]


class TimesError(Exception):
    pass


def bench_times(spec):
    """{bench: (runs, total seconds, longest seconds)} under a spec folder."""
    spec = pathlib.Path(spec)
    if not spec.is_dir():
        raise TimesError(f"no run folder {spec}")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise TimesError(f"bench {bench.name} has no runs")
        seconds = []
        for run in runs:
            pairs = [(run / start, run / end) for start, end in RUN_FILES if (run / start).is_file()]
            if len(pairs) != 1 or not pairs[0][1].is_file():
                raise TimesError(f"{run} lacks run.sp and run.log, or command.log.cmd and command.log")
            deck, log = pairs[0]
            elapsed = log.stat().st_mtime - deck.stat().st_mtime
            if elapsed < 0:
                raise TimesError(f"{run}: {log.name} is older than {deck.name}")
            seconds.append(elapsed)
        times[bench.name] = (len(seconds), sum(seconds), max(seconds))
    if not times:
        raise TimesError(f"no benches under {spec}")
    return times


def report(times):
    lines = [f"{'bench':<12}{'runs':>6}{'total min':>11}{'longest min':>13}"]
    for name, (runs, total, longest) in sorted(times.items(), key=lambda item: -item[1][1]):
        lines.append(f"{name:<12}{runs:>6}{total / 60:>11.1f}{longest / 60:>13.1f}")
    total = sum(entry[1] for entry in times.values())
    lines.append(f"{'all':<12}{sum(entry[0] for entry in times.values()):>6}{total / 60:>11.1f}")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        print(report(bench_times(sys.argv[1])))
    except (TimesError, IndexError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        sys.exit(1)
