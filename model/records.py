#!/usr/bin/env python3
"""Long records on the blaref model, with the parameters of one model bench
run: 10,000 fast-mode kicks whose charge follows a fixed-seed code sequence
(kicks), and the speed pin from low power to fast and back while kicks run
(switch).

    records.py kicks RUN OUT [--count 10000] [--seed 1] [--jobs 8]
    records.py switch RUN OUT [--transistors FIGURES]

RUN is the model bench's run folder (it holds model/blaref_params.svh and
header.spice); each job works in a folder of its own under OUT.
"""

import argparse
import concurrent.futures
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import bench  # noqa: E402
import fit  # noqa: E402
import settle  # noqa: E402

FAST = {"period": 100e-9, "tref": 75e-9, "gap": 2.5e-9, "limit": 60e-9}
LOW = {"period": 1e-6, "tref": 750e-9, "gap": 25e-9, "limit": 600e-9}
TSTART = 0.5e-6
BITS = 12
WARMUP = 50


class RecordError(Exception):
    pass


def run_settings(run):
    """vdd of the run's corner and the model's static vref per mode at code 0."""
    run = pathlib.Path(run)
    header = run/"header.spice"
    parameters = run/"model"/"blaref_params.svh"
    for path in (header, parameters):
        if not path.is_file():
            raise RecordError(f"{path} is missing: give the folder of a model bench run")
    vdd = re.search(r"^\.param vdd=([-+0-9.eE]+)\s*$", header.read_text(), re.M)
    if not vdd:
        raise RecordError(f"{header} sets no vdd")
    text = parameters.read_text()
    values = {}
    for name in ("vset0", r"offset\[0\]", r"offset\[1\]"):
        match = re.search(rf"^\s*{name} = ([-+0-9.eE]+);", text, re.M)
        if not match:
            raise RecordError(f"{parameters} sets no {name}")
        values[name] = float(match.group(1))
    static = [values["vset0"] + values[r"offset\[0\]"], values["vset0"] + values[r"offset\[1\]"]]
    return float(vdd.group(1)), static


def code_sequence(count, seed, bits=BITS):
    """Conversion codes, uniform over the range, from a fixed seed."""
    if count < 1:
        raise RecordError("no kicks asked for")
    return np.random.default_rng(seed).integers(0, 1 << bits, count)


def plate_resets(codes, vstatic, bits=BITS):
    """The plate voltage a conversion leaves: vref (1 - code/2^bits), so the
    next sampling draws Cs vref code/2^bits, a full kick at the top code."""
    return vstatic*(1 - np.asarray(codes, float)/(1 << bits))


def chunks(count, jobs, warmup=WARMUP):
    """(first kick, first kept kick, end) of each job; every job but the
    first replays the warmup kicks before its own, so that the model carries
    the same history into them."""
    jobs = max(1, min(jobs, count))
    edges = np.linspace(0, count, jobs + 1).astype(int)
    return [(max(0, start - warmup), start, end) for start, end in zip(edges[:-1], edges[1:])]


def error_statistics(codes, errors, bins=10):
    """Worst error, its distribution and its correlation with the code."""
    codes = np.asarray(codes, float)
    errors = np.asarray(errors, float)
    if len(codes) != len(errors) or len(errors) < 3:
        raise RecordError("codes and errors differ in length or are too few")
    if not np.all(np.isfinite(errors)):
        raise RecordError("an error is not finite")
    worst = int(np.argmax(np.abs(errors)))
    result = {
        "worst_error_mv": errors[worst]*1e3,
        "worst_kick": worst,
        "worst_code": int(codes[worst]),
        "mean_error_mv": float(np.mean(errors))*1e3,
        "sigma_error_mv": float(np.std(errors))*1e3,
        "correlation_code": float(np.corrcoef(codes, errors)[0, 1]),
        "correlation_previous_code": float(np.corrcoef(codes[:-1], errors[1:])[0, 1]),
    }
    for share in (50, 90, 99, 99.9):
        result[f"abs_error_p{share:g}_mv".replace(".", "_")] = float(np.percentile(np.abs(errors), share))*1e3
    counts, edges = np.histogram(errors*1e3, bins=bins)
    return result, counts, edges


def kick_settles(time, vref, starts, trefs, static, tolerance=1e-3):
    """Each kick's settling: from its start until vref stays within
    tolerance of static, up to the end of its vref phase (a kick still
    outside the band there settles no sooner than the phase's end)."""
    time = np.asarray(time, float)
    vref = np.asarray(vref, float)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise RecordError("time does not rise")
    step = float(np.median(np.diff(time)))
    result = []
    for start, tref in zip(starts, trefs):
        window = (time >= start) & (time <= start + tref)
        if window.sum() < 2:
            raise RecordError(f"no samples in the kick at {start*1e9:.1f} ns")
        late = window & (np.abs(vref - static) > tolerance)
        result.append(float(np.max(time[late])) + step - start if late.any() else 0.0)
    return result


def recovery(starts, settles, edge, limit):
    """The first kick after which every kick settles within limit: its
    index and its start after the edge, or None if the last one does not."""
    if len(starts) != len(settles) or not starts:
        raise RecordError("no kicks after the edge")
    if settles[-1] > limit:
        return None
    index = len(settles)
    while index > 0 and settles[index - 1] <= limit:
        index -= 1
    return index, starts[index] - edge


def replay_mismatch(parts, plan, replayed=10):
    """Largest difference in a probed column between the last few kicks that
    a job replays before its own and the job that ran them as its own.
    parts are (first kick, probe rows) for each job of plan."""
    worst = 0.0
    for (before_first, before), (first, data), (_, kept, _) in zip(parts, parts[1:], plan[1:]):
        replay = range(max(first, kept - replayed), kept)
        if not len(replay) or before_first > replay[0]:
            raise RecordError(f"the job from kick {kept} replays no kick of the one before it")
        ours = data[[index - first for index in replay], 2]
        theirs = before[[index - before_first for index in replay], 2]
        worst = max(worst, float(np.max(np.abs(ours - theirs))))
    return worst


# ---- the records ----

def record_kicks(run, out, count, seed, jobs):
    vdd, static = run_settings(run)
    lsb = static[1]/(1 << BITS)
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    compiled = bench.compile_model(pathlib.Path(run))
    codes = code_sequence(count, seed)
    resets = plate_resets(codes, static[1])
    speed = bench.write_speed(out/"speed.txt", [(0.0, 1)])

    def job(part):
        number, (first, kept, end) = part
        folder = out/f"job{number}"
        folder.mkdir(exist_ok=True)
        kicks = end - first
        starts = [TSTART + index*FAST["period"] for index in range(kicks)]
        schedule = bench.write_kicks(folder/"kicks.txt", starts, [FAST["tref"]]*kicks, [FAST["gap"]]*kicks,
                                     resets[first:end])
        probe = folder/"probe.txt"
        bench.run_bench(compiled, schedule, speed, vdd, starts[-1] + FAST["period"], folder/"model.log",
                        probe=probe, probe_at=FAST["limit"], static=static[1], fine=lsb/2)
        data = fit.read_table(probe, 5)
        if len(data) != kicks or np.any(data[:, 0] != np.arange(kicks)):
            raise RecordError(f"{probe} holds {len(data)} kicks of {kicks}")
        return first, data

    plan = chunks(count, jobs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        parts = list(pool.map(job, enumerate(plan)))

    overlap = replay_mismatch(parts, plan)
    values = np.concatenate([data[kept - first:] for (first, data), (_, kept, _) in zip(parts, plan)])
    if len(values) != count:
        raise RecordError(f"{len(values)} kicks recorded of {count}")
    errors = values[:, 2] - static[1]
    settles = values[:, 3]*1e-9
    fine = values[:, 4]*1e-9
    np.savetxt(out/"errors.txt", np.column_stack([codes, errors*1e3, settles*1e9, fine*1e9]),
               fmt=["%d", "%.6f", "%.2f", "%.2f"],
               header="code, error of vref 60 ns after the kick (mV), settling to 1 mV and to half an LSB (ns)")
    result, counts, edges = error_statistics(codes, errors)

    print(f"kicks = {count}")
    print(f"seed = {seed}")
    print(f"static_vref_v = {static[1]:.6f}")
    print(f"lsb_uv = {lsb*1e6:.6g}")
    print(f"chunk_overlap_max_uv = {overlap*1e6:.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"worst_error_lsb = {result['worst_error_mv']*1e-3/lsb:.6g}")
    worst = int(np.argmax(settles))
    print(f"worst_settle_ns = {settles[worst]*1e9:.6g}")
    print(f"worst_settle_code = {int(codes[worst])}")
    print(f"settle_p50_ns = {np.percentile(settles, 50)*1e9:.6g}")
    print(f"settle_p99_ns = {np.percentile(settles, 99)*1e9:.6g}")
    print(f"kicks_over_60ns = {int(np.sum(settles > FAST['limit']))}")
    print(f"worst_settle_half_lsb_ns = {np.max(fine)*1e9:.6g}")
    print(f"kicks_over_60ns_half_lsb = {int(np.sum(fine > FAST['limit']))}")
    print("error at 60 ns (mV), kicks:")
    for low, high, number in zip(edges[:-1], edges[1:], counts):
        print(f"  {low:+.4f} to {high:+.4f}: {number}")


def record_switch(run, out, transistors=None):
    vdd, static = run_settings(run)
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    compiled = bench.compile_model(pathlib.Path(run))

    # low power with 1 MHz kicks, the rise with 10 MHz kicks from the edge,
    # the fall with 1 MHz kicks from the edge
    rise, fall, stop = 7.2e-6, 13.2e-6, 28.2e-6
    plan = [(2e-6 + index*LOW["period"], LOW) for index in range(5)]
    plan += [(rise + index*FAST["period"], FAST) for index in range(60)]
    plan += [(fall + index*LOW["period"], LOW) for index in range(15)]
    starts = [start for start, _ in plan]
    schedule = bench.write_kicks(out/"kicks.txt", starts, [mode["tref"] for _, mode in plan],
                                 [mode["gap"] for _, mode in plan], [0.0]*len(plan))
    speed = bench.write_speed(out/"speed.txt", [(0.0, 0), (rise, 1), (fall, 0)])
    wave = out/"wave.txt"
    bench.run_bench(compiled, schedule, speed, vdd, stop, out/"model.log", wave=wave, every=5)
    data = fit.read_table(wave, 4)
    time, vref = data[:, 0]*1e-9, data[:, 1]

    print(f"static_lp_v = {static[0]:.6f}")
    print(f"static_fast_v = {static[1]:.6f}")
    for name, edge, mode, level, gap in (("rise", rise, FAST, 1, 2e-6), ("fall", fall, LOW, 0, 10e-6)):
        after = [(start, kick) for start, kick in plan if start >= edge and kick is mode]
        if name == "rise":
            after = [(start, kick) for start, kick in after if start < fall]
        kick_starts = [start for start, _ in after]
        settles = kick_settles(time, vref, kick_starts, [mode["tref"]]*len(after), static[level])
        back = recovery(kick_starts, settles, edge, mode["limit"])
        judged = [value for start, value in zip(kick_starts, settles) if start >= edge + gap]
        since = time >= edge
        print(f"{name}_first_settle_ns = {settles[0]*1e9:.6g}")
        print(f"{name}_dip_mv = {(static[level] - float(np.min(vref[since])))*1e3:.6g}")
        print(f"{name}_peak_mv = {(float(np.max(vref[since])) - static[level])*1e3:.6g}")
        if back is None:
            print(f"{name}: the last kick does not settle within {mode['limit']*1e9:g} ns")
        else:
            print(f"{name}_settled_from_kick = {back[0] + 1}")
            print(f"{name}_settled_after_us = {back[1]*1e6:.6g}")
        print(f"{name}_worst_after_{gap*1e6:g}us_ns = {max(judged)*1e9:.6g}")
        print(f"{name} kicks (ns): " + " ".join(f"{value*1e9:.1f}" for value in settles))
    # low-power kicks as top_lp runs them, judged as top_lp judges them
    deck = (HERE.parent/"benches/top_lp.spice").read_text()
    tstart, tper, tref, step = (fit.deck_setting(deck, name) for name in ("tstart", "tper", "tref", "tstep"))
    kicks = int(fit.deck_setting(deck, "nkick"))
    gap = fit.instance_setting(deck, "xclock", "tgap")
    folder = out/"top_lp"
    folder.mkdir(exist_ok=True)
    starts = [tstart + index*tper for index in range(kicks)]
    schedule = bench.write_kicks(folder/"kicks.txt", starts, [tref]*kicks, [gap]*kicks, [0.0]*kicks)
    speed = bench.write_speed(folder/"speed.txt", [(0.0, 0)])
    bench.run_bench(compiled, schedule, speed, vdd, starts[-1] + tper, folder/"model.log", wave=folder/"wave.txt",
                    every=round(step/bench.MODEL_STEP))
    data = fit.read_table(folder/"wave.txt", 4)
    worst, each, _ = settle.worst_settle(data[:, 0]*1e-9, data[:, 1], data[:, 2], tstart, tper, tref, kicks, step)
    print(f"lp_kicks_settle_ns = {worst*1e9:.6g}")
    print("lp kicks as top_lp judges them (ns): " + " ".join(f"{value*1e9:.1f}" for value in each))

    if transistors:
        print("transistors, mode_switch and top_lp at the same corner:")
        for line in pathlib.Path(transistors).read_text().splitlines():
            print(f"  {line}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=["kicks", "switch"])
    parser.add_argument("run")
    parser.add_argument("out")
    parser.add_argument("--count", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--transistors")
    options = parser.parse_args()
    if options.record == "kicks":
        record_kicks(options.run, options.out, options.count, options.seed, options.jobs)
    else:
        record_switch(options.run, options.out, options.transistors)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, bench.BenchError, fit.FitError, settle.SettleError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
