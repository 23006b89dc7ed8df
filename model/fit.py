"""Parameters of the blaref model from its block simulations at one corner."""

import math
import pathlib
import re

import numpy as np

MODES = (0, 1)
SHAPE_POINTS = 1200


class FitError(Exception):
    pass


# ---- simulator output ----

def read_table(path, columns):
    """Rows of a wrdata file with exactly the given number of columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise FitError(f"{path}:{number}: {len(fields)} columns, {columns} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise FitError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path} holds a value that is not finite")
    return data


def echo_lines(log, tag):
    """The 'tag key value ...' lines a deck echoes, as dictionaries of numbers."""
    found = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) % 2 != 1:
            raise FitError(f"garbled line: {line.strip()}")
        entry = {}
        for key, value in zip(fields[1::2], fields[2::2]):
            try:
                entry[key] = float(value)
            except ValueError:
                raise FitError(f"garbled line: {line.strip()}") from None
        found.append(entry)
    return found


# ---- rational fit of a frequency response ----

class Rational:
    """H(s) = direct + slope s + sum residue/(s - pole), conjugate pairs in full."""

    def __init__(self, poles, residues, direct, slope):
        self.poles = np.asarray(poles, complex)
        self.residues = np.asarray(residues, complex)
        self.direct = float(direct)
        self.slope = float(slope)

    def __call__(self, s):
        s = np.asarray(s, complex)
        value = self.direct + self.slope*s
        for pole, residue in zip(self.poles, self.residues):
            value = value + residue/(s - pole)
        return value

    def __add__(self, other):
        if not np.array_equal(self.poles, other.poles):
            raise FitError("only responses with common poles add")
        return Rational(self.poles, self.residues + other.residues, self.direct + other.direct,
                        self.slope + other.slope)

    def upper(self):
        """One pole of each pair (imaginary part above zero) and every real pole."""
        keep = self.poles.imag >= 0
        return self.poles[keep], self.residues[keep]


def _basis(s, poles):
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1/(s - pole))
        elif pole.imag > 0:
            columns.append(1/(s - pole) + 1/(s - pole.conjugate()))
            columns.append(1j/(s - pole) - 1j/(s - pole.conjugate()))
    return np.array(columns).T


def _solve(matrix, target, weight):
    stacked = np.vstack([(matrix*weight[:, None]).real, (matrix*weight[:, None]).imag])
    right = np.concatenate([(target*weight).real, (target*weight).imag])
    scale = np.linalg.norm(stacked, axis=0)
    scale[scale == 0] = 1.0
    solution, *_ = np.linalg.lstsq(stacked/scale, right, rcond=None)
    return solution/scale


def _pairs(values):
    """Poles as exact conjugate pairs and real poles, left half-plane."""
    values = np.where(values.real > 0, -values.real + 1j*values.imag, values)
    poles = []
    for value in sorted(values, key=lambda item: (abs(item), item.imag)):
        if abs(value.imag) <= 1e-9*abs(value):
            poles.append(complex(value.real, 0.0))
        elif value.imag > 0:
            poles += [value, value.conjugate()]
    return np.array(poles)


def vector_fit(freq, responses, pairs, iterations=30):
    """Vector fitting (pole relocation by least squares) of one or more
    responses with common poles, each weighted for relative error, from
    complex starting poles spread over the band. Returns one Rational each."""
    freq = np.asarray(freq, float)
    responses = [np.asarray(response, complex) for response in responses]
    s = 2j*np.pi*freq
    spread = 2*np.pi*np.logspace(np.log10(freq[0]), np.log10(freq[-1]), pairs)
    poles = np.array([value for beta in spread for value in (complex(-beta/100, beta), complex(-beta/100, -beta))])
    extra = np.array([np.ones_like(s), s]).T

    for _ in range(iterations):
        phi = _basis(s, poles)
        count = phi.shape[1]

        # each response's own terms, one shared sigma
        blocks = []
        targets = []
        for number, response in enumerate(responses):
            weight = 1/np.abs(response)
            row = [np.zeros((len(s), count + 2), complex)]*len(responses)
            row = list(row)
            row[number] = np.hstack([phi, extra])
            blocks.append(np.hstack(row + [-response[:, None]*phi])*weight[:, None])
            targets.append(response*weight)
        solution = _solve(np.vstack(blocks), np.concatenate(targets), np.ones(len(s)*len(responses)))
        sigma = solution[len(responses)*(count + 2):]

        # zeros of sigma, from its real state-space form
        state = np.zeros((count, count))
        entry = np.zeros(count)
        index = 0
        for pole in poles:
            if pole.imag == 0:
                state[index, index] = pole.real
                entry[index] = 1.0
                index += 1
            elif pole.imag > 0:
                state[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
                entry[index:index + 2] = [2.0, 0.0]
                index += 2
        poles = _pairs(np.linalg.eigvals(state - np.outer(entry, sigma)))

    phi = _basis(s, poles)
    fits = []
    for response in responses:
        solution = _solve(np.hstack([phi, extra]), response, 1/np.abs(response))
        residues = []
        index = 0
        for pole in poles:
            if pole.imag == 0:
                residues.append(complex(solution[index], 0.0))
                index += 1
            elif pole.imag > 0:
                residue = complex(solution[index], solution[index + 1])
                residues += [residue, residue.conjugate()]
                index += 2
        fits.append(Rational(poles, residues, solution[index], solution[index + 1]))
    return fits


def fit_response(freq, responses, tolerance=0.01, most_pairs=10):
    """The common-pole fit of fewest pole pairs whose largest relative error
    is within tolerance for every response; a fit that never gets there is
    an error."""
    s = 2j*np.pi*np.asarray(freq)
    best = None
    for pairs in range(2, most_pairs + 1):
        fits = vector_fit(freq, responses, pairs)
        error = max(float(np.max(np.abs(rational(s)/response - 1))) for rational, response in zip(fits, responses))
        if best is None or error < best[1]:
            best = (fits, error)
        if error <= tolerance:
            return fits, error
    raise FitError(f"no fit within {tolerance:.1%} up to {most_pairs} pole pairs (best {best[1]:.2%})")


def closed_loop_poles(paths, capacitance):
    """Poles of vref with the paths' admittances and a capacitance on it:
    C s v = -(sum of paths) v."""
    poles = np.concatenate([path.poles for path in paths])
    residues = np.concatenate([path.residues for path in paths])
    total = capacitance + sum(path.slope for path in paths)
    direct = sum(path.direct for path in paths)
    size = len(poles)
    matrix = np.zeros((size + 1, size + 1), complex)
    matrix[:size, :size] = np.diag(poles)
    matrix[:size, size] = residues
    matrix[size, :size] = -1/total
    matrix[size, size] = -direct/total
    return np.linalg.eigvals(matrix)


def ring(poles, below_hz=1e9):
    """The least damped complex pole pair below a frequency: (Hz, damping)."""
    best = None
    for pole in poles:
        if pole.imag <= 0 or abs(pole) > 2*np.pi*below_hz:
            continue
        damping = -pole.real/abs(pole)
        if best is None or damping < best[1]:
            best = (abs(pole)/(2*np.pi), damping)
    if best is None:
        raise FitError("the closed loop has no complex pole pair")
    return best


# ---- block simulations ----

def static_points(log):
    """vset at code 0, each trim bit's step, and each mode's offset of vref."""
    points = {}
    for entry in echo_lines(log, "static"):
        if set(entry) != {"speed", "code", "vref", "vset"}:
            raise FitError(f"static point with fields {sorted(entry)}")
        points[(int(entry["speed"]), int(entry["code"]))] = entry
    wanted = [(1, 0), (0, 0)] + [(1, 1 << bit) for bit in range(5)]
    missing = [point for point in wanted if point not in points]
    if missing:
        raise FitError(f"static points missing (speed, code): {missing}")
    vset0 = points[(1, 0)]["vset"]
    return {
        "vset0": vset0,
        "vset_bit": [points[(1, 1 << bit)]["vset"] - vset0 for bit in range(5)],
        "offset": [points[(mode, 0)]["vref"] - points[(mode, 0)]["vset"] for mode in MODES],
    }


def admittance(path):
    """Closed-loop output admittance of the buffer split into the sink
    device's path and the rest, and the decap's capacitance, from the AC
    columns i(vdrive), v(vref), i(vsense), i(vdecap)."""
    data = read_table(path, 12)
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise FitError(f"{path}: frequencies do not rise")
    drive = data[:, 1] + 1j*data[:, 2]
    vref = data[:, 4] + 1j*data[:, 5]
    sink = data[:, 7] + 1j*data[:, 8]
    decap = data[:, 10] + 1j*data[:, 11]
    if np.any(np.abs(vref) == 0):
        raise FitError(f"{path}: vref has no AC signal")
    total = -drive/vref
    sink_path = sink/vref
    band = (freq >= 1e6) & (freq <= 100e6)
    if not band.any():
        raise FitError(f"{path}: no point between 1 and 100 MHz")
    c_dec = float(np.median(-decap[band].imag/(2*np.pi*freq[band])))
    if not 1e-12 < c_dec < 1e-9:
        raise FitError(f"{path}: decap of {c_dec:.3g} F")
    return freq, sink_path, total - sink_path, c_dec


def output_limit(log):
    """Quiescent current of the output devices per mode: the drop of the
    buffer's vss current once the pulse has turned MNO off."""
    limits = {}
    for entry in echo_lines(log, "limit"):
        mode = int(entry.get("speed", -1))
        if entry.get("state") != 1 or not {"ivss_op", "ivss_min"} <= set(entry):
            raise FitError(f"limit run in mode {mode} has no result")
        drop = entry["ivss_op"] - entry["ivss_min"]
        if not 0 < drop < entry["ivss_op"]:
            raise FitError(f"limit run in mode {mode}: vss current {entry['ivss_op']:.3g} A fell to {entry['ivss_min']:.3g} A")
        limits[mode] = drop
    if set(limits) != set(MODES):
        raise FitError(f"limit runs found for modes {sorted(limits)}")
    return [limits[mode] for mode in MODES]


def switch_current(gate, a, b, beta, vt, theta):
    """Square law with mobility reduction, from the higher terminal to the lower, signed a to b."""
    low = np.minimum(a, b)
    overdrive = np.maximum(gate - low - vt, 0.0)
    vds = np.abs(a - b)
    triode = np.maximum(overdrive - vds, 0.0)
    current = beta*(overdrive**2 - triode**2)/2/(1 + theta*overdrive)
    return np.where(a > b, current, -current)


def sampling_switch(path, vstatic):
    """Plate capacitance and the switch's beta, vt and theta from the plate
    charging from 0 V on a stiff vref: columns i(vref), v(top), v(g_ref)."""
    data = read_table(path, 8)
    time = data[:, 0]
    current = -data[:, 1]
    plate = data[:, 3]
    gate = data[:, 5]
    if plate[0] > 0.01 or plate[-1] < 0.99*vstatic:
        raise FitError(f"{path}: the plate did not charge from 0 V to vref ({plate[0]:.3g} to {plate[-1]:.3g} V)")
    charge = float(np.sum(np.diff(time)*(current[1:] + current[:-1])/2))
    cs = charge/(plate[-1] - plate[0])
    used = current > 0.01*current.max()
    best = None
    for vt in np.arange(0.2, 1.5, 0.005):
        for theta in np.arange(0.0, 2.0, 0.02):
            shape = switch_current(gate[used], vstatic, plate[used], 1.0, vt, theta)
            norm = float(np.dot(shape, shape))
            if norm == 0:
                continue
            beta = float(np.dot(shape, current[used]))/norm
            residual = float(np.sum((beta*shape - current[used])**2))
            if best is None or residual < best[0]:
                best = (residual, beta, vt, theta)
    if best is None:
        raise FitError(f"{path}: the switch never conducts")
    residual, beta, vt, theta = best
    spread = math.sqrt(residual/used.sum())/current.max()
    if spread > 0.1:
        raise FitError(f"{path}: switch fit off by {spread:.1%} of the peak current")
    return {"cs": cs, "beta": beta, "vt": float(vt), "theta": float(theta), "spread": spread}


def bias_shape(path, edge, rising, step, points=SHAPE_POINTS):
    """Settling after a speed edge, on a uniform grid from the edge: the
    supply current's share of its way (the bias lines, 0 to 1) and vref's
    excursion from its final value. Columns: vbn_sink, i(vvdd), vref."""
    data = read_table(path, 6)
    time = data[:, 0]
    supply = -data[:, 3]
    vref = data[:, 5]
    before = time < edge
    if before.sum() < 2 or time[-1] < edge + step*(points - 1):
        raise FitError(f"{path}: the run does not span the edge and {step*(points - 1)*1e9:.0f} ns after it")
    start = float(supply[before][-1])
    end = float(np.mean(supply[time >= time[-1] - 0.1e-6]))
    if len(time) < 2 or (end > start) != rising or abs(end - start) < 1e-6:
        raise FitError(f"{path}: supply current went from {start:.3g} to {end:.3g} A")
    grid = edge + step*np.arange(points)
    share = np.clip((np.interp(grid, time, supply) - start)/(end - start), 0.0, 1.0)
    share[-1] = 1.0
    final = float(np.mean(vref[time >= time[-1] - 0.1e-6]))
    excursion = np.interp(grid, time, vref) - final
    tail = time >= grid[-1] - 0.5e-6
    if np.max(np.abs(vref[tail] - final)) > 50e-6 or np.max(np.abs(supply[tail] - end)) > 0.01*abs(end - start):
        raise FitError(f"{path}: vref or the supply current still moves in the last 0.5 us of the shape")
    excursion[-1] = 0.0
    if np.max(np.abs(vref[before] - vref[before][-1])) > 1e-4:
        raise FitError(f"{path}: vref was not static before the edge")
    return share, excursion


# ---- parameter files ----

def _number(value):
    return f"{value:.10e}"


def write_parameters(folder, corner, source, statics, c_dec, paths, i_q, shapes, shape_step, switch):
    """blaref_params.svh and adc_params.svh for model/blaref.sv and
    model/adc_load.sv; paths[mode][path] are Rational fits."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    head = [f"// Generated by model/fit.py from the block simulations in {source},",
            f"// corner {corner}; do not edit."]
    lines = head + ["task automatic set_parameters;",
                    f"  c_dec = {_number(c_dec)};",
                    f"  vset0 = {_number(statics['vset0'])};"]
    lines += [f"  vset_bit[{bit}] = {_number(step)};" for bit, step in enumerate(statics["vset_bit"])]
    for mode in MODES:
        sink, rest = paths[mode]
        poles, _ = sink.upper()
        if len(poles) > 16:
            raise FitError(f"{len(poles)} sections in mode {mode}, the model holds 16")
        if not np.array_equal(sink.poles, rest.poles):
            raise FitError("the two paths of a mode must share their poles")
        lines.append(f"  offset[{mode}] = {_number(statics['offset'][mode])};")
        lines.append(f"  c_out[{mode}] = {_number(sink.slope + rest.slope)};")
        lines.append(f"  i_q[{mode}] = {_number(i_q[mode])};")
        lines.append(f"  poles[{mode}] = {len(poles)};")
        for index, pole in enumerate(poles):
            lines.append(f"  pole_re[{mode*16 + index}] = {_number(pole.real)}; pole_im[{mode*16 + index}] = {_number(pole.imag)};")
        for number, path in enumerate((sink, rest)):
            slot = 2*mode + number
            lines.append(f"  direct[{slot}] = {_number(path.direct)};")
            for index, residue in enumerate(path.upper()[1]):
                at = slot*16 + index
                lines.append(f"  res_re[{at}] = {_number(residue.real)}; res_im[{at}] = {_number(residue.imag)};")
    if len(shapes["rise"][0]) > 2048 or len(shapes["fall"][0]) > 2048:
        raise FitError("a settling shape longer than the model's 2048 points")
    lines.append(f"  shape_step = {_number(shape_step)};")
    lines.append(f"  shape_points = {len(shapes['rise'][0])};")
    for name, (share, excursion) in shapes.items():
        for index, (alpha, dv) in enumerate(zip(share, excursion)):
            lines.append(f"  {name}_alpha[{index}] = {_number(alpha)}; {name}_dv[{index}] = {_number(dv)};")
    lines.append("endtask")
    (folder/"blaref_params.svh").write_text("\n".join(lines) + "\n")

    adc = head + ["task automatic set_adc_parameters;",
                  f"  adc_cs = {_number(switch['cs'])};",
                  f"  adc_beta = {_number(switch['beta'])};",
                  f"  adc_vt = {_number(switch['vt'])};",
                  f"  adc_theta = {_number(switch['theta'])};",
                  "endtask"]
    (folder/"adc_params.svh").write_text("\n".join(adc) + "\n")


def _value(number, unit, where):
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    if unit.lower() not in scale:
        raise FitError(f"unknown unit in {where}")
    return float(number)*scale[unit.lower()]


def instance_setting(text, instance, name):
    """A parameter given on an instance line, as in 'xclock ... tgap=2.5n'."""
    match = re.search(rf"^{instance}\s.*?\b{name}=([-+0-9.eE]+)([a-zA-Z]*)", text, re.M)
    if not match:
        raise FitError(f"{instance} sets no {name}")
    return _value(match.group(1), match.group(2), match.group(0))


def deck_setting(text, name):
    """A number a control section sets with 'let NAME = VALUE' (SPICE units)."""
    match = re.search(rf"^\s*let\s+{name}\s*=\s*([-+0-9.eE]+)([a-zA-Z]*)\s*$", text, re.M)
    if not match:
        raise FitError(f"the deck does not set {name}")
    return _value(match.group(1), match.group(2), match.group(0).strip())
