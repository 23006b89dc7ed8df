"""Known answers for the model's fit, its settling measurement and the
real-number model itself."""

import math
import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT/"tests/cases/model"
sys.path.insert(0, str(ROOT/"model"))

import fit  # noqa: E402
import records  # noqa: E402
import settle  # noqa: E402


def write(folder, name, text):
    path = pathlib.Path(folder)/name
    path.write_text(text)
    return path


class VectorFit(unittest.TestCase):
    freq = np.logspace(1, 9.5, 200)

    def known(self):
        # a real pole at 1 kHz and a pair at 50 MHz with damping 0.2
        real = -2*np.pi*1e3
        omega = 2*np.pi*50e6
        pair = complex(-0.2*omega, omega*math.sqrt(1 - 0.04))
        poles = [real, pair, pair.conjugate()]
        residues = [3e3, complex(1e5, -4e5), complex(1e5, 4e5)]
        return fit.Rational(poles, residues, 0.02, 1e-12), poles

    def test_poles_recovered(self):
        rational, poles = self.known()
        fits, error = fit.fit_response(self.freq, [rational(2j*np.pi*self.freq)])
        self.assertLess(error, 1e-6)
        # every pole found again; a spare pole of the fit carries no residue
        found, residues = fits[0].upper()
        for want in [pole for pole in poles if pole.imag >= 0]:
            self.assertLess(min(abs(found/want - 1)), 1e-6)
        for pole, residue in zip(found, residues):
            if min(abs(pole/want - 1) for want in poles) > 1e-6:
                self.assertLess(abs(residue/pole), 1e-9)
        self.assertAlmostEqual(fits[0].direct, 0.02, delta=1e-6)
        self.assertAlmostEqual(fits[0].slope/1e-12, 1.0, delta=1e-4)

    def test_common_poles_for_two_responses(self):
        rational, _ = self.known()
        other = fit.Rational(rational.poles, [-1e3, complex(2e5, 1e5), complex(2e5, -1e5)], 0.001, 0.0)
        s = 2j*np.pi*self.freq
        fits, error = fit.fit_response(self.freq, [rational(s), other(s)])
        self.assertLess(error, 1e-6)
        self.assertTrue(np.array_equal(fits[0].poles, fits[1].poles))
        total = fits[0] + fits[1]
        self.assertLess(np.max(np.abs(total(s)/(rational(s) + other(s)) - 1)), 1e-5)

    def test_no_fit_is_an_error(self):
        noise = np.random.default_rng(1).normal(1, 0.5, len(self.freq))*np.exp(1j*np.arange(len(self.freq)))
        with self.assertRaises(fit.FitError):
            fit.fit_response(self.freq, [noise], most_pairs=3)


class ClosedLoop(unittest.TestCase):
    def test_tank(self):
        # Y = 1/(R + sL) on C: wn = 1/sqrt(LC), damping R/2 sqrt(C/L)
        resistance, inductance, capacitance = 20.0, 200e-9, 20e-12
        path = fit.Rational([-resistance/inductance], [1/inductance], 0.0, 0.0)
        hertz, damping = fit.ring(fit.closed_loop_poles([path], capacitance))
        self.assertAlmostEqual(hertz, 1/(2*np.pi*math.sqrt(inductance*capacitance)), delta=1e3)
        self.assertAlmostEqual(damping, resistance/2*math.sqrt(capacitance/inductance), delta=1e-6)

    def test_real_poles_only_is_an_error(self):
        path = fit.Rational([], [], 1e-3, 0.0)
        with self.assertRaises(fit.FitError):
            fit.ring(fit.closed_loop_poles([path], 20e-12))


class Readers(unittest.TestCase):
    def test_table(self):
        with tempfile.TemporaryDirectory() as folder:
            good = write(folder, "good.txt", "1 2\n3 4\n")
            self.assertEqual(fit.read_table(good, 2).tolist(), [[1, 2], [3, 4]])
            with self.assertRaises(fit.FitError):
                fit.read_table(good, 3)
            with self.assertRaises(fit.FitError):
                fit.read_table(write(folder, "garbled.txt", "1 2\n3 x\n"), 2)
            with self.assertRaises(fit.FitError):
                fit.read_table(write(folder, "short.txt", "1 2\n"), 2)
            with self.assertRaises(fit.FitError):
                fit.read_table(pathlib.Path(folder)/"missing.txt", 2)

    def test_static_points(self):
        log = "\n".join(["static speed 1 code 0 vref 1.0003 vset 1.0001",
                         "static speed 0 code 0 vref 0.9998 vset 1.0001",
                         "static speed 1 code 1 vref 1.0028 vset 1.0026",
                         "static speed 1 code 2 vref 1.0053 vset 1.0051",
                         "static speed 1 code 4 vref 1.0103 vset 1.0101",
                         "static speed 1 code 8 vref 1.0203 vset 1.0201",
                         "static speed 1 code 16 vref 0.9603 vset 0.9601"])
        points = fit.static_points(log)
        self.assertAlmostEqual(points["vset_bit"][0], 2.5e-3, delta=1e-9)
        self.assertAlmostEqual(points["vset_bit"][4], -40e-3, delta=1e-9)
        self.assertAlmostEqual(points["offset"][0], -0.3e-3, delta=1e-9)
        self.assertAlmostEqual(points["offset"][1], 0.2e-3, delta=1e-9)
        with self.assertRaises(fit.FitError):
            fit.static_points(log.replace("code 8 ", "code 9 "))
        with self.assertRaises(fit.FitError):
            fit.static_points(log.replace("vset 1.0201", "vset"))

    def test_output_limit(self):
        log = ("limit speed 1 state 1 ivss_op 0.0006 ivss_min 0.00015 ipeak 0.0015\n"
               "limit speed 0 state 1 ivss_op 6.5E-05 ivss_min 1.7E-05 ipeak 0.00016\n")
        low, fast = fit.output_limit(log)
        self.assertAlmostEqual(fast, 450e-6, delta=1e-12)
        self.assertAlmostEqual(low, 48e-6, delta=1e-12)
        with self.assertRaises(fit.FitError):
            fit.output_limit(log.splitlines()[0])
        with self.assertRaises(fit.FitError):
            fit.output_limit(log.replace("ivss_min 0.00015", "ivss_min 0.0007"))
        with self.assertRaises(fit.FitError):
            fit.output_limit(log.replace("ivss_min 0.00015 ", ""))

    def test_deck_settings(self):
        text = "let tstart = 0.5u\nlet tstep = 0.2n\nxclock a b tstart=0.5u tgap=2.5n\n"
        self.assertAlmostEqual(fit.deck_setting(text, "tstart"), 0.5e-6, delta=1e-18)
        self.assertAlmostEqual(fit.deck_setting(text, "tstep"), 0.2e-9, delta=1e-21)
        self.assertAlmostEqual(fit.instance_setting(text, "xclock", "tgap"), 2.5e-9, delta=1e-21)
        with self.assertRaises(fit.FitError):
            fit.deck_setting(text, "tper")
        with self.assertRaises(fit.FitError):
            fit.deck_setting("let tper = 100q\n", "tper")


class Blocks(unittest.TestCase):
    def test_admittance_split_and_decap(self):
        # vref driven with 1 V: the buffer sinks 2 mS + j w 1 pF, 97% of it through MNO
        freq = np.logspace(1, 9, 81)
        omega = 2*np.pi*freq
        total = 2e-3 + 1j*omega*1e-12
        columns = []
        for value in (-total, np.ones_like(total), 0.97*total, -1j*omega*20e-12):
            columns += [freq, value.real, value.imag]
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder)/"admittance.txt"
            np.savetxt(path, np.column_stack(columns))
            _, sink, rest, c_dec = fit.admittance(path)
            self.assertAlmostEqual(c_dec/20e-12, 1.0, delta=1e-9)
            self.assertLess(np.max(np.abs(sink/(0.97*total) - 1)), 1e-9)
            self.assertLess(np.max(np.abs(rest/(0.03*total) - 1)), 1e-9)
            np.savetxt(path, np.column_stack(columns)[::-1])
            with self.assertRaises(fit.FitError):
                fit.admittance(path)

    def test_bias_shape(self):
        # supply current from 0.2 to 0.8 mA with a 100 ns time constant after the edge
        time = np.arange(0, 6.4e-6, 1e-9)
        edge = 0.2e-6
        current = 0.2e-3 + 0.6e-3*(1 - np.exp(-np.clip(time - edge, 0, None)/100e-9))
        vref = np.where(time > edge, 1.0 + 0.05*np.exp(-np.clip(time - edge, 0, None)/300e-9), 1.0)
        columns = np.column_stack([time, np.zeros_like(time), time, -current, time, vref])
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder)/"bias.txt"
            np.savetxt(path, columns)
            share, excursion = fit.bias_shape(path, edge, True, 5e-9)
            self.assertAlmostEqual(share[20], 1 - math.exp(-1), delta=1e-3)
            self.assertAlmostEqual(excursion[60], 0.05*math.exp(-1), delta=1e-3)
            self.assertEqual(share[-1], 1.0)
            with self.assertRaises(fit.FitError):
                fit.bias_shape(path, edge, False, 5e-9)


class SwitchFit(unittest.TestCase):
    def test_recovers_the_device(self):
        beta, vt, theta, cs = 1.6e-3, 0.8, 0.3, 2e-12
        time = np.arange(0, 80e-9, 5e-12)
        gate = np.clip((time - 20e-9)/1e-9, 0, 1)*3.3
        plate = np.zeros_like(time)
        current = np.zeros_like(time)
        for index in range(1, len(time)):
            current[index - 1] = fit.switch_current(gate[index - 1], 1.0, plate[index - 1], beta, vt, theta)
            plate[index] = plate[index - 1] + 5e-12*current[index - 1]/cs
        current[-1] = current[-2]
        with tempfile.TemporaryDirectory() as folder:
            columns = np.column_stack([time, -current, time, plate, time, gate, time, 3.3 - gate])
            path = pathlib.Path(folder)/"switch.txt"
            np.savetxt(path, columns)
            found = fit.sampling_switch(path, 1.0)
        self.assertAlmostEqual(found["vt"], vt, delta=0.006)
        self.assertAlmostEqual(found["theta"], theta, delta=0.021)
        self.assertAlmostEqual(found["beta"]/beta, 1.0, delta=0.03)
        self.assertAlmostEqual(found["cs"]/cs, 1.0, delta=0.01)

    def test_plate_that_never_charges(self):
        time = np.arange(0, 80e-9, 5e-12)
        columns = np.column_stack([time, np.zeros_like(time), time, np.zeros_like(time), time, time, time, time])
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder)/"switch.txt"
            np.savetxt(path, columns)
            with self.assertRaises(fit.FitError):
                fit.sampling_switch(path, 1.0)


def kick_waveform(starts, sigmas, omega=2*np.pi*60e6, tref=75e-9, step=0.05e-9, static=1.0, dip=50e-3):
    """vref that dips and rings as A exp(-sigma t) cos(omega t) after each
    start, and a plate that is grounded before each kick and follows vref
    through the vref phase."""
    time = np.arange(0, starts[-1] + 100e-9, step)
    vref = np.full_like(time, static)
    plate = np.zeros_like(time)
    for start, sigma in zip(starts, sigmas):
        after = (time >= start) & (time < start + 100e-9)
        since = time[after] - start
        vref[after] -= dip*np.exp(-sigma*since)*np.cos(omega*since)
        phase = (time > start) & (time <= start + tref + 0.5e-9)
        plate[phase] = vref[phase]
    return time, vref, plate


def lobe_times(sigma, omega, count):
    """Exact times of the extrema of exp(-sigma t) cos(omega t) after 0:
    where tan(omega t) = -sigma/omega, the first at t = 0."""
    shift = math.atan(sigma/omega)
    return [0.0] + [(number*math.pi - shift)/omega for number in range(1, count)]


def last_exceedance(sigma, omega=2*np.pi*60e6, dip=50e-3, band=1e-3):
    """Exact last time |dip exp(-sigma t) cos(omega t)| > band, by bisection
    from the last extremum above the band to the next zero crossing."""
    times = lobe_times(sigma, omega, 200)
    value = [abs(dip*math.exp(-sigma*t)*math.cos(omega*t)) for t in times]
    last = max(number for number, size in enumerate(value) if size > band)
    low, high = times[last], (last + 0.5)*math.pi/omega
    for _ in range(100):
        middle = (low + high)/2
        if abs(dip*math.exp(-sigma*middle)*math.cos(omega*middle)) > band:
            low = middle
        else:
            high = middle
    return low


class Settling(unittest.TestCase):
    step = 0.05e-9

    def test_second_order_known_answer(self):
        sigma = 1/(5e-9)
        starts = [500e-9 + index*100e-9 for index in range(4)]
        time, vref, plate = kick_waveform(starts, [sigma]*4)
        worst, each, static = settle.worst_settle(time, vref, plate, 500e-9, 100e-9, 75e-9, 4, self.step)
        wanted = last_exceedance(sigma)
        self.assertEqual(len(each), 4)
        self.assertAlmostEqual(static, 1.0, delta=1e-12)
        self.assertLess(abs(worst - wanted - self.step), self.step + 1e-12)

    def test_tolerance_and_edge(self):
        # a band twice as wide, or the edge taken one period late, is caught
        sigma = 1/(5e-9)
        time, vref, plate = kick_waveform([500e-9], [sigma])
        wanted = last_exceedance(sigma)
        wide = settle.kick_settle(time, vref, plate, 500e-9, 75e-9, 1.0, self.step, tolerance=2e-3)
        self.assertGreater(wanted - wide, 2e-9)
        with self.assertRaises(settle.SettleError):
            settle.kick_settle(time, vref, plate, 600e-9, 75e-9, 1.0, self.step)

    def test_worst_in_both_orders(self):
        slow, fast = 1/(8e-9), 1/(4e-9)
        starts = [500e-9 + index*100e-9 for index in range(3)]
        for sigmas in ([slow, fast, fast], [fast, fast, slow]):
            time, vref, plate = kick_waveform(starts, sigmas)
            worst, each, _ = settle.worst_settle(time, vref, plate, 500e-9, 100e-9, 75e-9, 3, self.step)
            self.assertEqual(len(each), 3)
            self.assertLess(abs(worst - last_exceedance(slow) - self.step), self.step + 1e-12)
            self.assertGreater(worst - min(each), 5e-9)

    def test_slow_kick_in_the_middle(self):
        # kick 5 of 20 rings out slowly, its envelope 3.5 mV at 40 ns where
        # the others are at 0.16 mV
        slow, fast = 1/(15e-9), 1/(7e-9)
        starts = [500e-9 + index*100e-9 for index in range(20)]
        sigmas = [fast]*20
        sigmas[4] = slow
        time, vref, plate = kick_waveform(starts, sigmas)
        worst, each, _ = settle.worst_settle(time, vref, plate, 500e-9, 100e-9, 75e-9, 20, self.step)
        self.assertEqual(len(each), 20)
        self.assertEqual(int(np.argmax(each)), 4)
        self.assertLess(abs(worst - last_exceedance(slow) - self.step), self.step + 1e-12)
        self.assertGreater(worst - last_exceedance(fast), 20e-9)

    def test_every_kick_judged(self):
        self.assertEqual(settle.judged_kicks(20), list(range(20)))
        self.assertEqual(settle.judged_kicks(1), [0])
        with self.assertRaises(settle.SettleError):
            settle.judged_kicks(0)

    def test_a_kick_that_did_not_happen(self):
        starts = [500e-9, 600e-9]
        time, vref, plate = kick_waveform(starts, [2e8, 2e8])
        grounded = plate.copy()
        grounded[time > 550e-9] = 0.0
        with self.assertRaises(settle.SettleError):
            settle.worst_settle(time, vref, grounded, 500e-9, 100e-9, 75e-9, 2, self.step)
        flat = np.where(time > 550e-9, 1.0, vref)
        with self.assertRaises(settle.SettleError):
            settle.worst_settle(time, flat, plate, 500e-9, 100e-9, 75e-9, 2, self.step)

    def test_lobe_at_the_band(self):
        # the fourth lobe peaking just under and just over 1 mV moves
        # settling by about half a ring period, which must show exactly
        sigma, omega = 1/(6e-9), 2*np.pi*60e6
        fourth = lobe_times(sigma, omega, 5)[4]
        found = []
        for peak in (0.995e-3, 1.005e-3):
            dip = peak/(math.exp(-sigma*fourth)*abs(math.cos(omega*fourth)))
            time, vref, plate = kick_waveform([500e-9], [sigma], omega=omega, dip=dip)
            found.append(settle.kick_settle(time, vref, plate, 500e-9, 75e-9, 1.0, self.step))
            wanted = last_exceedance(sigma, omega=omega, dip=dip)
            self.assertLess(abs(found[-1] - wanted - self.step), self.step + 1e-12)
        self.assertGreater((found[1] - found[0])/(math.pi/omega), 0.3)

    def test_extrema(self):
        sigma, omega = 1/(5e-9), 2*np.pi*60e6
        time, vref, plate = kick_waveform([500e-9], [sigma], omega=omega)
        found = settle.extrema(time, vref, 500e-9, 75e-9, 1.0)
        self.assertEqual(len(found), 4)
        for value, moment in zip(found, lobe_times(sigma, omega, 4)):
            wanted = -50e-3*math.exp(-sigma*moment)*math.cos(omega*moment)
            self.assertAlmostEqual(value, wanted, delta=0.005*abs(wanted))

    def test_garbled_waveforms(self):
        time, vref, plate = kick_waveform([500e-9], [2e8])
        with self.assertRaises(settle.SettleError):
            settle.worst_settle(time[::-1], vref, plate, 500e-9, 100e-9, 75e-9, 1, self.step)
        with self.assertRaises(settle.SettleError):
            settle.worst_settle(time[:100], vref[:100], plate[:100], 500e-9, 100e-9, 75e-9, 1, self.step)
        broken = vref.copy()
        broken[11000] = np.nan
        with self.assertRaises(settle.SettleError):
            settle.worst_settle(time, broken, plate, 500e-9, 100e-9, 75e-9, 1, self.step)


class Records(unittest.TestCase):
    def test_codes_and_charge(self):
        codes = records.code_sequence(1000, 7)
        self.assertTrue(np.array_equal(codes, records.code_sequence(1000, 7)))
        self.assertFalse(np.array_equal(codes, records.code_sequence(1000, 8)))
        self.assertTrue(0 <= codes.min() and codes.max() < 4096)
        resets = records.plate_resets([0, 2048, 4096], 1.0)
        self.assertEqual(resets.tolist(), [1.0, 0.5, 0.0])
        with self.assertRaises(records.RecordError):
            records.code_sequence(0, 1)

    def test_replay_mismatch(self):
        plan = records.chunks(300, 3, warmup=20)
        truth = np.column_stack([np.arange(300), np.zeros(300), 1.0 + 1e-6*np.arange(300)])
        parts = [(first, truth[first:end].copy()) for first, _, end in plan]
        self.assertEqual(records.replay_mismatch(parts, plan), 0.0)
        parts[2][1][15, 2] += 3e-6
        self.assertAlmostEqual(records.replay_mismatch(parts, plan), 3e-6, delta=1e-12)
        parts[2][1][2, 2] += 1e-3
        self.assertAlmostEqual(records.replay_mismatch(parts, plan), 3e-6, delta=1e-12)
        bare = records.chunks(300, 3, warmup=0)
        with self.assertRaises(records.RecordError):
            records.replay_mismatch([(first, truth[first:end]) for first, _, end in bare], bare)

    def test_chunks_cover_every_kick_once(self):
        parts = records.chunks(10000, 8)
        self.assertEqual(len(parts), 8)
        self.assertEqual(parts[0], (0, 0, 1250))
        self.assertEqual(parts[1], (1200, 1250, 2500))
        kept = [index for _, start, end in parts for index in range(start, end)]
        self.assertEqual(kept, list(range(10000)))

    def test_statistics(self):
        codes = np.arange(100)
        errors = -1e-5*codes
        for order in (slice(None), slice(None, None, -1)):
            result, counts, _ = records.error_statistics(codes[order], errors[order])
            self.assertAlmostEqual(result["worst_error_mv"], -0.99, delta=1e-9)
            self.assertEqual(result["worst_code"], 99)
            self.assertAlmostEqual(result["correlation_code"], -1.0, delta=1e-9)
            self.assertEqual(sum(counts), 100)
        with self.assertRaises(records.RecordError):
            records.error_statistics(codes, errors[:-1])
        with self.assertRaises(records.RecordError):
            records.error_statistics(codes, np.where(codes == 5, np.nan, errors))

    def test_kick_settles_and_recovery(self):
        # exponential tails of 5 mV with 4 and 20 ns time constants
        time = np.arange(0, 400e-9, 0.1e-9)
        vref = np.ones_like(time)
        starts = [100e-9, 200e-9]
        for start, tau in zip(starts, (4e-9, 20e-9)):
            after = time >= start
            vref[after] -= 5e-3*np.exp(-(time[after] - start)/tau)
        settles = records.kick_settles(time, vref, starts, [75e-9, 75e-9], 1.0)
        for value, tau in zip(settles, (4e-9, 20e-9)):
            self.assertAlmostEqual(value, tau*math.log(5), delta=0.15e-9)
        self.assertEqual(records.recovery(starts, settles, 50e-9, 60e-9), (0, 50e-9))
        self.assertEqual(records.recovery(starts, settles, 50e-9, 20e-9), None)
        self.assertEqual(records.recovery(starts, settles[::-1], 50e-9, 20e-9), (1, 150e-9))
        with self.assertRaises(records.RecordError):
            records.kick_settles(time[::-1], vref, starts, [75e-9, 75e-9], 1.0)

    def test_run_settings(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(records.RecordError):
                records.run_settings(folder)
            (pathlib.Path(folder)/"model").mkdir()
            write(folder, "header.spice", "* tt\n.param vdd=3.3\n")
            write(folder, "model/blaref_params.svh",
                  "task automatic set_parameters;\n  vset0 = 1.0e+00;\n  offset[0] = 1e-3;\n  offset[1] = -2e-3;\nendtask\n")
            vdd, static = records.run_settings(folder)
            self.assertEqual(vdd, 3.3)
            self.assertAlmostEqual(static[0], 1.001, delta=1e-12)
            self.assertAlmostEqual(static[1], 0.998, delta=1e-12)
            write(folder, "header.spice", "* tt\n")
            with self.assertRaises(records.RecordError):
                records.run_settings(folder)


class Model(unittest.TestCase):
    """model/blaref.sv under Icarus with tests/cases/model's parameters: a
    10 mS buffer on 20 pF in fast mode, its source path stopping at 500 uA."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.compiled = pathlib.Path(cls.folder.name)/"step.vvp"
        result = subprocess.run(["iverilog", "-g2012", "-I", str(CASES), "-o", str(cls.compiled),
                                 str(ROOT/"model/blaref.sv"), str(CASES/"step_tb.sv")],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"iverilog failed: {result.stderr}")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, *arguments):
        result = subprocess.run(["vvp", "-n", str(self.compiled)] + list(arguments), capture_output=True, text=True)
        values = {}
        for line in result.stdout.splitlines():
            fields = line.split()
            if fields and fields[0] == "vref":
                values[round(float(fields[1]), 3)] = float(fields[2])
        return result, values

    def test_static_value_per_code_and_mode(self):
        for speed, code, wanted in ((1, 0, 0.999), (0, 0, 1.001), (1, 3, 1.0065), (1, 16, 0.959), (0, 31, 0.9985)):
            _, values = self.run_model(f"+speed={speed}", f"+trim={code}", "+stop_ns=10")
            self.assertAlmostEqual(values[10.0], wanted, delta=1e-9, msg=f"speed {speed} code {code}")

    def test_load_step_time_constant(self):
        # 100 uA into 10 mS: 10 mV down with a 2 ns time constant
        _, values = self.run_model("+load_ua=100", "+at_ns=50", "+print_ns=1", "+stop_ns=80")
        start = values[50.0]
        self.assertAlmostEqual(start - values[52.0], 10e-3*(1 - math.exp(-1)), delta=0.1e-3)
        self.assertAlmostEqual(start - values[80.0], 10e-3, delta=1e-6)

    def test_low_power_is_ten_times_slower(self):
        _, values = self.run_model("+speed=0", "+load_ua=10", "+at_ns=50", "+print_ns=1", "+stop_ns=90")
        self.assertAlmostEqual(values[50.0] - values[70.0], 10e-3*(1 - math.exp(-1)), delta=0.1e-3)

    def test_source_limit(self):
        # 1 mA out against a path that stops at 500 uA: vref slews at 25 V/us
        _, values = self.run_model("+load_ua=1000", "+at_ns=50", "+print_ns=1", "+stop_ns=60")
        self.assertAlmostEqual((values[55.0] - values[60.0])/5e-9, 25e6, delta=0.2e6)

    def test_unknown_pin_stops_the_model(self):
        result, _ = self.run_model("+unknown_at=20", "+stop_ns=60")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("unknown", result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()
