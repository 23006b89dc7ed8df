#!/usr/bin/env python3
"""The datasheet's typical curves from a curves run: plot_curves.py [RUN [DOC]]."""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
VENV = ROOT / "build/venv_plot"

# kick timing of top_fast and top_lp as their decks set it: first kick,
# period, reference phase and number of kicks
KICKS = {"top_fast": (0.5e-6, 100e-9, 75e-9, 20), "top_lp": (2e-6, 1e-6, 750e-9, 12)}
LOOPS = ["follower", "miller", "tcfc"]
MODES = {"fast": "fast mode", "lp": "low-power mode"}
RAMPS = ["1u", "100u"]
# trim codes of the start-up curve, as the startup rows run them
START_CODES = {0: "00000", 16: "10000", 15: "01111", 29: "11101"}
PARTS = {1: "part 1: kicks from 1 us after speed rises", 2: "part 2: kicks from 10 us after speed falls",
         3: "part 3: kicks through the rise", 4: "part 4: kicks through the fall"}
FIGURES = {1: "switch_fast_ns", 2: "switch_lp_ns", 3: "through_settle_ns", 4: "through_down_settle_ns"}


class CurveError(Exception):
    pass


def read_table(path, vectors):
    """Scale and vectors of a file that ngspice's wrdata wrote: each line
    holds the scale and the value for every vector, real vectors only."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CurveError(f"no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 * vectors:
            raise CurveError(f"{path}:{number}: {len(fields)} columns, not {2 * vectors}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CurveError(f"{path}:{number}: a column is not a number") from None
    if len(rows) < 2:
        raise CurveError(f"{path}: fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: a value is not finite")
    scale = data[:, 0]
    for k in range(1, vectors):
        if not np.array_equal(data[:, 2 * k], scale):
            raise CurveError(f"{path}: the scale of vector {k + 1} differs from the first")
    if np.any(np.diff(scale) < 0):
        raise CurveError(f"{path}: the scale falls")
    return scale, [data[:, 2 * k + 1] for k in range(vectors)]


def bench_folder(run, bench, name, figure):
    """The one run folder of a bench under a curves run (RUN/*/spec/BENCH/NAME).
    A bench prints its figures only once its own checks have passed, and
    signoff sim exits 0 either way, so the run's log must hold the figure."""
    found = sorted(pathlib.Path(run).glob(f"*/spec/{bench}/{name}"))
    if len(found) != 1:
        raise CurveError(f"{len(found)} run folders match {run}/*/spec/{bench}/{name}, not one")
    log = found[0] / "run.log"
    if not log.is_file() or not re.search(rf"^\s*{figure} = [-+0-9.]", log.read_text(), re.MULTILINE):
        raise CurveError(f"{found[0]} printed no {figure}, so the bench failed there")
    return found[0]


def kick(path, tstart, tper, tref, nkick):
    """The last kick: ns after its switch edge, and vref in mV from the
    static value before the first kick (as the kick benches measure it)."""
    time, (vref, plate) = read_table(path, 2)

    # windows reach 1 ps past their ends, so a sample on an end is inside
    def inside(start, end):
        return (time >= start - 1e-12) & (time <= end + 1e-12)

    quiet = inside(tstart / 2, tstart - 5e-9)
    if np.count_nonzero(quiet) < 2:
        raise CurveError(f"{path}: no quiet time before the first kick")
    static = np.trapezoid(vref[quiet], time[quiet]) / (time[quiet][-1] - time[quiet][0])

    # the plate must have gone from ground to vref at this edge
    edge = tstart + (nkick - 1) * tper
    before = inside(edge - 2e-9, edge)
    filled = inside(edge + tref - 3e-9, edge + tref - 1e-9)
    if not before.any() or not filled.any():
        raise CurveError(f"{path}: the data ends before the kick at {edge * 1e9:.0f} ns")
    if np.max(np.abs(plate[before])) > 5e-3 or np.min(plate[filled]) < static - 2e-3:
        raise CurveError(f"{path}: no kick at {edge * 1e9:.0f} ns")

    window = inside(edge - 0.05 * tper, edge + tper)
    return (time[window] - edge) * 1e9, (vref[window] - static) * 1e3


def loops(run):
    """{(loop, mode): (Hz, dB, deg)} from stab."""
    folder = bench_folder(run, "stab", "tt", "loop_pm_min_deg")
    found = {}
    for mode in MODES:
        for loop in LOOPS:
            freq, (gain, phase) = read_table(folder / f"loop_{loop}_{mode}.txt", 2)
            found[loop, mode] = freq, gain, phase
    return found


def trim(path):
    """Signed codes -16 to 15 and vref in V in fast and low-power mode."""
    codes, (fast, low) = read_table(path, 2)
    if not np.array_equal(codes, np.arange(-16, 16)):
        raise CurveError(f"{path}: the codes are not -16 to 15 in order")
    # trim.spice keeps 1e9 for a code that was not simulated
    if np.max(np.abs(np.concatenate([fast, low]))) > 10:
        raise CurveError(f"{path}: a code was not simulated")
    return codes, fast, low


def noise(path):
    """Hz and the output noise density in nV per root Hz."""
    freq, (density,) = read_table(path, 1)
    if np.any(density <= 0):
        raise CurveError(f"{path}: a noise density is not positive")
    return freq, density * 1e9


def settling(time, vref, start, window=20e-6):
    """us after start, and vref in mV from its final value, the mean over the
    last window of the record, as the startup bench takes it."""
    if time[-1] - window <= start:
        raise CurveError(f"the record ends {(time[-1] - start) * 1e6:.3g} us after the start, "
                         f"within the {window * 1e6:.3g} us window")
    tail = time >= time[-1] - window
    final = np.trapezoid(vref[tail], time[tail]) / (time[tail][-1] - time[tail][0])
    after = time >= start
    return (time[after] - start) * 1e6, (vref[after] - final) * 1e3


def switch_edge(time, speed):
    """Time at which the speed pin has moved half its swing."""
    swing = np.ptp(speed)
    if swing < 0.5:
        raise CurveError(f"the speed pin moves by {swing:.3g} V, so it never switches")
    return time[np.argmax(np.abs(speed - speed[0]) > swing / 2)]


def pyplot():
    """matplotlib's pyplot, from a venv under build/ when the system lacks it."""
    try:
        import matplotlib
    except ImportError:
        if os.environ.get("PLOT_CURVES_IN_VENV"):
            raise CurveError(f"matplotlib is missing from {VENV} too") from None
        python = VENV / "bin/python3"
        if not python.exists():
            subprocess.run([sys.executable, "-m", "venv", "--system-site-packages", str(VENV)], check=True)
        if subprocess.run([str(python), "-c", "import matplotlib"], capture_output=True).returncode:
            subprocess.run([str(python), "-m", "pip", "install", "--quiet", "matplotlib"], check=True)
        os.execve(python, [str(python), __file__] + sys.argv[1:],
                  dict(os.environ, PLOT_CURVES_IN_VENV="1"))
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, figure, doc, name, run):
    path = pathlib.Path(doc) / name
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None,
                                            "Description": f"made by scripts/plot_curves.py from {run}"})
    plt.close(figure)
    print(f"wrote {path}")


def plot_all(run, doc):
    plt = pyplot()

    for bench, name, mode in (("top_fast", "kick_fast.png", "fast"), ("top_lp", "kick_lp.png", "lp")):
        ns, mv = kick(bench_folder(run, bench, "tt", "settle_ns") / "kicks.txt", *KICKS[bench])
        figure, (whole, close) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
        for axes in (whole, close):
            axes.plot(ns, mv, color="C0")
            axes.axhspan(-1, 1, color="C2", alpha=0.2, label="1 mV band")
        close.set_ylim(-4, 4)
        close.set_xlabel("time after the switch edge (ns)")
        whole.set_ylabel("vref - static (mV)")
        close.set_ylabel("the same, close up (mV)")
        whole.set_title(f"Last of the kicks, {MODES[mode]}, tt")
        close.legend(loc="lower right")
        save(plt, figure, doc, name, run)

    gains = loops(run)
    for mode in MODES:
        figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
        for index, loop in enumerate(LOOPS):
            freq, gain, phase = gains[loop, mode]
            top.semilogx(freq, gain, color=f"C{index}", label=loop)
            bottom.semilogx(freq, phase, color=f"C{index}")
        top.axhline(0, color="k", linewidth=0.6)
        for line in (-180, 180):
            bottom.axhline(line, color="k", linewidth=0.6)
        top.set_xlim(1e3, 2e9)
        top.set_ylim(-80, 100)
        top.set_ylabel("|T| (dB)")
        bottom.set_ylabel("phase of T (deg)")
        bottom.set_xlabel("frequency (Hz)")
        top.set_title(f"Loop gain of each loop, {MODES[mode]}, 22 pF, tt")
        top.legend(loc="lower left")
        save(plt, figure, doc, f"loop_gain_{mode}.png", run)

    temp, (vref,) = read_table(bench_folder(run, "tc", "tt", "tc_ppm") / "tc.txt", 1)
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.plot(temp, vref * 1e3, color="C0", marker=".")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("vref (mV)")
    axes.set_title("Untrimmed vref against temperature, fast mode, tt")
    save(plt, figure, doc, "vref_temperature.png", run)

    freq, density = noise(bench_folder(run, "noise", "tt", "vn_uvrms") / "noise.txt")
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.loglog(freq, density, color="C0")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("Output noise density, fast mode, tt")
    save(plt, figure, doc, "noise.png", run)

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    folder = bench_folder(run, "psrr", "tt", "psrr_10m_db")
    for index, mode in enumerate(MODES):
        freq, (rejection,) = read_table(folder / f"psrr_{mode}.txt", 1)
        axes.semilogx(freq, rejection, color=f"C{index}", label=MODES[mode])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.set_title("Supply rejection, tt")
    axes.legend()
    save(plt, figure, doc, "psrr.png", run)

    codes, fast, low = trim(bench_folder(run, "trim", "tt*", "window_mv") / "trim.txt")
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.plot(codes, fast * 1e3, color="C0", marker="o", markersize=3, label=MODES["fast"])
    axes.plot(codes, low * 1e3, color="C1", marker="x", markersize=4, linestyle="none", label=MODES["lp"])
    axes.set_xlabel("trim code (signed)")
    axes.set_ylabel("vref (mV)")
    axes.set_title("Trim transfer, tt, no mismatch")
    axes.legend()
    save(plt, figure, doc, "trim.png", run)

    figure, panels = plt.subplots(2, 2, figsize=(6.4, 5.6))
    for column, ramp in enumerate(RAMPS):
        folder = bench_folder(run, "startup", f"tt_tramp_{ramp}", "t_ready_us")
        time, (vref, vdd) = read_table(folder / "startup.txt", 2)
        axes = panels[0, column]
        axes.plot(time * 1e6, vdd, color="C1", label="vdd")
        axes.plot(time * 1e6, vref, color="C0", label="vref")
        axes.set_xlim(0, 3 * float(ramp.rstrip("u")) + 20)
        axes.set_xlabel("time (us)")
        axes.set_title(f"{ramp.rstrip('u')} us ramp, code 00000")
        axes = panels[1, column]
        for index, (code, bits) in enumerate(START_CODES.items()):
            name = f"tt_tramp_{ramp}" if code == 0 else f"tt_tramp_{ramp}_trimcode_{code}*"
            time, (vref, vdd) = read_table(bench_folder(run, "startup", name, "t_ready_us") / "startup.txt", 2)
            us, mv = settling(time, vref, float(ramp.rstrip("u")) * 1e-6)
            axes.plot(us, mv, color=f"C{index}", label=bits)
        axes.axhspan(-1, 1, color="C2", alpha=0.2)
        axes.set_xlim(0, 200)
        axes.set_ylim(-5, 5)
        axes.set_xlabel("time after the ramp (us)")
    panels[0, 0].set_ylabel("V")
    panels[0, 0].legend(loc="center right")
    panels[1, 0].set_ylabel("vref - final (mV)")
    panels[1, 1].legend(loc="upper right", title="trim code")
    save(plt, figure, doc, "startup.png", run)

    figure, panels = plt.subplots(2, 2, figsize=(6.4, 4.8))
    for axes, part in zip(panels.flat, PARTS):
        bench = "mode_switch" if part < 3 else "mode_switch_through"
        folder = bench_folder(run, bench, f"tt_part_{part}*", FIGURES[part])
        time, (vref, speed) = read_table(folder / "switch.txt", 2)
        axes.plot(time * 1e6, vref, color="C0", linewidth=0.6)
        axes.axvline(switch_edge(time, speed) * 1e6, color="C3", linewidth=0.8)
        axes.set_title(PARTS[part], fontsize=8)
        axes.set_xlabel("time (us)")
        axes.set_ylabel("vref (V)")
    save(plt, figure, doc, "mode_switch.png", run)


def main(argv):
    run = argv[1] if len(argv) > 1 else "build/curves"
    doc = argv[2] if len(argv) > 2 else str(ROOT / "doc")
    try:
        plot_all(run, doc)
    except (CurveError, subprocess.CalledProcessError) as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
