#!/usr/bin/env python3
"""Model bench: block simulations at the corner, the model's parameters
fitted from them, the same kicks as top_fast on the model (Icarus) and on
the transistors, and the model's settling error against the transistors'."""

import os
import pathlib
import subprocess
import sys
import tomllib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import fit  # noqa: E402
import settle  # noqa: E402

ROOT = HERE.parent
BLOCKS = ["static", "admittance", "limit", "switch", "bias"]
BIAS_EDGE = 0.2e-6
SHAPE_STEP = 5e-9
MODEL_STEP = 20e-12


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: the model bench runs under signoff")
    return value


def spiceinit(folder):
    """The kit's compiled models and the configuration's init lines, one thread."""
    config = tomllib.loads((ROOT/"signoff/blaref.toml").read_text())
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))/"ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        compiled = kit/f"{model}.osdi"
        if not compiled.is_file():
            raise BenchError(f"{compiled} is missing")
        lines.append(f"osdi {compiled}")
    lines += config.get("spice", {}).get("init", [])
    (folder/".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(deck, folder, judged=True):
    """One deck with the corner's header and cells; its log, or an error.
    A block deck whose state check fails is an error; a judged=False deck
    reports its own refusals in its log."""
    folder.mkdir(parents=True, exist_ok=True)
    text = deck.read_text().splitlines()
    lines = [text[0], f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    (folder/"run.sp").write_text("\n".join(lines + text[1:]) + "\n")
    spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, ROOT=str(ROOT)))
    log = result.stdout + result.stderr
    (folder/"run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice on {deck.name} exited with {result.returncode} (log in {folder})")
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise BenchError(f"ngspice on {deck.name}: {errors[0].strip()}")
    if judged and "state check failed" in log:
        raise BenchError(f"{deck.name}: the reference is not running (state check failed)")
    return log


def fit_blocks(work, corner):
    logs = {name: simulate(HERE/f"{name}.spice", work/name) for name in BLOCKS}

    statics = fit.static_points(logs["static"])
    paths = []
    for mode in fit.MODES:
        freq, sink, rest, c_dec = fit.admittance(work/"admittance"/f"admittance_{mode}.txt")
        paths.append(fit.fit_response(freq, [sink, rest])[0])
    i_q = fit.output_limit(logs["limit"])
    switch = fit.sampling_switch(work/"switch"/"switch.txt", 1.0)
    shapes = {"rise": fit.bias_shape(work/"bias"/"bias_0.txt", BIAS_EDGE, True, SHAPE_STEP),
              "fall": fit.bias_shape(work/"bias"/"bias_1.txt", BIAS_EDGE, False, SHAPE_STEP)}
    fit.write_parameters(work/"model", corner, work, statics, c_dec, paths, i_q, shapes, SHAPE_STEP, switch)

    # figures of the fit: each mode's ringing pair with the plate on vref
    figures = {"c_dec_pf": c_dec*1e12, "vset0_v": statics["vset0"],
               "lsb_mv": statics["vset_bit"][0]*1e3, "msb_mv": statics["vset_bit"][4]*1e3,
               "cs_pf": switch["cs"]*1e12, "switch_beta_ma_v2": switch["beta"]*1e3, "switch_vt_v": switch["vt"]}
    for mode, name in zip(fit.MODES, ("lp", "fast")):
        poles = fit.closed_loop_poles([paths[mode][0] + paths[mode][1]], c_dec + switch["cs"])
        if np.any(poles.real >= 0):
            raise BenchError(f"the fitted closed loop in {name} mode is unstable")
        ring_hz, damping = fit.ring(poles)
        capacitance = c_dec + switch["cs"] + sum(path.slope for path in paths[mode])
        figures.update({f"{name}_ring_mhz": ring_hz/1e6, f"{name}_ring_zeta": damping,
                        f"{name}_iq_ua": i_q[mode]*1e6, f"{name}_offset_mv": statics["offset"][mode]*1e3,
                        f"{name}_slew_v_per_us": i_q[mode]/capacitance/1e6,
                        f"{name}_sections": len(paths[mode][0].upper()[0])})
    for name, (share, _) in shapes.items():
        figures[f"bias_{name}_ns"] = SHAPE_STEP*np.argmax(share >= 1 - np.exp(-1))*1e9
    return figures


def compile_model(work, model_step=MODEL_STEP):
    """The model with the parameters in work/model, compiled for its bench."""
    compiled = work/"blaref_tb.vvp"
    sources = [str(HERE/name) for name in ("blaref.sv", "adc_load.sv", "blaref_tb.sv")]
    result = subprocess.run(["iverilog", "-g2012", f"-Pblaref_tb.STEP_PS={model_step*1e12:g}",
                             "-I", str(work/"model"), "-o", str(compiled)] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog: {result.stderr.strip()}")
    return compiled


def write_kicks(path, starts, tref, gap, resets):
    """A kick schedule for blaref_tb: start, vref phase, gap (ns), plate reset (V)."""
    path.write_text("".join(f"{start*1e9:.4f} {phase*1e9:.4f} {space*1e9:.4f} {reset:.6f}\n"
                            for start, phase, space, reset in zip(starts, tref, gap, resets)))
    return path


def write_speed(path, edges):
    """The speed pin for blaref_tb: (time, level) pairs, the first at 0 s."""
    path.write_text("".join(f"{time*1e9:.4f} {level}\n" for time, level in edges))
    return path


def run_bench(compiled, kicks, speed, vdd, stop, log, wave=None, every=1, probe=None, probe_at=60e-9, static=0.0,
              fine=0.122e-3):
    """One run of blaref_tb; a model that stops early or says FATAL is an error."""
    command = ["vvp", "-n", str(compiled), f"+kicks={kicks}", f"+speed={speed}", f"+vdd={vdd}",
               f"+stop_ns={stop*1e9:.3f}", f"+every={every}", f"+probe_ns={probe_at*1e9:.3f}",
               f"+static={static:.9f}", f"+fine_mv={fine*1e3:.6f}"]
    if wave is not None:
        command.append(f"+wave={wave}")
    if probe is not None:
        command.append(f"+probe={probe}")
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or "FATAL" in output or "$finish called" not in output:
        raise BenchError(f"the model stopped: {output.strip()[-300:]}")


def run_model(work, vdd, tstart, tper, tref, gap, kicks, step, model_step=MODEL_STEP):
    """The kicks of top_fast on the model; time, vref and plate."""
    starts = [tstart + index*tper for index in range(kicks)]
    schedule = write_kicks(work/"kicks.txt", starts, [tref]*kicks, [gap]*kicks, [0.0]*kicks)
    speed = write_speed(work/"speed.txt", [(0.0, 1)])
    compiled = compile_model(work, model_step)
    wave = work/"model_wave.txt"
    run_bench(compiled, schedule, speed, vdd, tstart + kicks*tper, work/"model.log", wave=wave,
              every=max(1, round(step/model_step)))
    data = fit.read_table(wave, 4)
    return data[:, 0]*1e-9, data[:, 1], data[:, 2]


def printed(log, name):
    values = [line.split("=")[1] for line in log.splitlines() if line.split("=")[0].strip() == name]
    if len(values) != 1:
        raise BenchError(f"top_fast printed {name} {len(values)} times")
    return float(values[0])


def main():
    work = pathlib.Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))

    # top_fast's kicks, read from the deck itself
    deck = ROOT/"benches/top_fast.spice"
    text = deck.read_text()
    tstart, tper, tref, step = (fit.deck_setting(text, name) for name in ("tstart", "tper", "tref", "tstep"))
    kicks = int(fit.deck_setting(text, "nkick"))
    gap = fit.instance_setting(text, "xclock", "tgap")

    # the model, fitted here, on those kicks
    figures = fit_blocks(work, corner)
    time, vref, plate = run_model(work, vdd, tstart, tper, tref, gap, kicks, MODEL_STEP*2)
    model, model_each, model_static = settle.worst_settle(time, vref, plate, tstart, tper, tref, kicks,
                                                          MODEL_STEP*2)
    figures["settle_ns"] = model*1e9

    # the transistors: top_fast itself, which also writes its waveform. A
    # reference whose kicks top_fast cannot judge gives no comparison, so
    # model_agree fails for want of its figure, and the model's own figures
    # still stand.
    log = simulate(deck, work/"top_fast", judged=False)
    try:
        data = fit.read_table(work/"top_fast"/"kicks.txt", 4)
        tran, tran_each, tran_static = settle.worst_settle(data[:, 0], data[:, 1], data[:, 3], tstart, tper,
                                                           tref, kicks, step)
    except (fit.FitError, settle.SettleError) as error:
        tran = None
        print(f"model bench: no comparison, the transistors' kicks cannot be judged: {error}")
    if tran is not None and "settle_ns" not in log:
        tran = None
        print("model bench: no comparison, top_fast judged no settling (its log says why)")
    if tran is not None:
        spice_settle = printed(log, "settle_ns")*1e-9
        if abs(spice_settle - tran) > step:
            raise BenchError(f"settling read here ({tran*1e9:.3f} ns) and by top_fast ({spice_settle*1e9:.3f} ns) differ")
        figures.update({"tran_settle_ns": tran*1e9, "settle_err_pct": 100*abs(model - tran)/tran})

        # the last kick's first lobes on both, since settling to 1 mV moves
        # by half a ring period when a lobe crosses the band
        kick = tstart + (kicks - 1)*tper
        lobes = [settle.extrema(time, vref, kick, tref, model_static),
                 settle.extrema(data[:, 0], data[:, 1], kick, tref, tran_static)]
        for number, (ours, theirs) in enumerate(zip(*lobes), 1):
            figures[f"lobe{number}_model_mv"] = ours*1e3
            figures[f"lobe{number}_tran_mv"] = theirs*1e3

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("kicks judged (ns): model " + " ".join(f"{value*1e9:.2f}" for value in model_each)
          + ("; transistors " + " ".join(f"{value*1e9:.2f}" for value in tran_each) if tran is not None else ""))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, settle.SettleError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
