"""Known answers for the data readers of scripts/plot_curves.py (no matplotlib needed)."""

import pathlib
import shutil
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import plot_curves  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases/curves"

# the case's kicks: first at 100 ns, every 50 ns, plate on vref for 40 ns, two kicks
TIMING = (100e-9, 50e-9, 40e-9, 2)


class Readers(unittest.TestCase):

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def copy(self, name, old=None, new=None):
        text = (CASES / name).read_text()
        if old is not None:
            if old not in text:
                raise AssertionError(f"{old!r} is not in {name}")
            text = text.replace(old, new, 1)
        path = self.folder / name
        path.write_text(text)
        return path

    def test_table_known_answer(self):
        scale, (fast, low) = plot_curves.read_table(CASES / "trim.txt", 2)
        self.assertEqual(len(scale), 32)
        self.assertAlmostEqual(fast[0], 0.96, places=9)
        self.assertAlmostEqual(low[-1], 1.0374, places=9)

    def test_missing_file(self):
        with self.assertRaises(plot_curves.CurveError):
            plot_curves.read_table(self.folder / "trim.txt", 2)

    def test_garbled_line(self):
        path = self.copy("trim.txt", "9.60000000e-01", "9.6000000Oe-01")
        with self.assertRaises(plot_curves.CurveError):
            plot_curves.read_table(path, 2)

    def test_short_line(self):
        path = self.copy("noise.txt", " 1.00000000e+02  3.00000000e-07", " 1.00000000e+02")
        with self.assertRaises(plot_curves.CurveError):
            plot_curves.read_table(path, 1)

    def test_wrong_number_of_vectors(self):
        with self.assertRaises(plot_curves.CurveError):
            plot_curves.read_table(CASES / "trim.txt", 1)

    def test_scales_that_differ(self):
        path = self.copy("kicks.txt", "1.51000000e-07  9.50000000e-01  1.51000000e-07",
                         "1.51000000e-07  9.50000000e-01  1.52000000e-07")
        with self.assertRaises(plot_curves.CurveError):
            plot_curves.read_table(path, 2)

    def test_last_kick(self):
        # the last kick dips 50 mV and is 10 mV out 10 ns after its edge; the
        # first dips 30 mV, so a kick taken from the wrong edge shows
        ns, mv = plot_curves.kick(CASES / "kicks.txt", *TIMING)
        np.testing.assert_allclose(ns, [-2, 0, 1, 10, 30, 38, 40, 50], atol=1e-6)
        np.testing.assert_allclose(mv, [0, 0, -50, -10, -1, 0, 0, 0], atol=1e-6)

    def test_kick_that_never_came(self):
        path = self.copy("kicks.txt", "1.88000000e-07  1.00000000e+00  1.88000000e-07  1.00000000e+00",
                         "1.88000000e-07  1.00000000e+00  1.88000000e-07  0.00000000e+00")
        with self.assertRaises(plot_curves.CurveError):
            plot_curves.kick(path, *TIMING)

    def test_kicks_cut_short(self):
        text = (CASES / "kicks.txt").read_text().splitlines(keepends=True)
        path = self.folder / "kicks.txt"
        path.write_text("".join(text[:10]))
        with self.assertRaises(plot_curves.CurveError):
            plot_curves.kick(path, *TIMING)

    def test_trim_known_answer(self):
        codes, fast, low = plot_curves.trim(CASES / "trim.txt")
        self.assertEqual(list(codes[[0, 16, 31]]), [-16, 0, 15])
        self.assertAlmostEqual(fast[16], 1.0, places=9)
        self.assertAlmostEqual((fast[31] - low[31]) * 1e3, 0.1, places=6)

    def test_trim_code_not_simulated(self):
        path = self.copy("trim.txt", "1.00000000e+00 ", "1.00000000e+09 ")
        with self.assertRaises(plot_curves.CurveError):
            plot_curves.trim(path)

    def test_trim_codes_out_of_order(self):
        path = self.copy("trim.txt", "-1.60000000e+01  9.60000000e-01 -1.60000000e+01",
                         "-1.70000000e+01  9.60000000e-01 -1.70000000e+01")
        with self.assertRaises(plot_curves.CurveError):
            plot_curves.trim(path)

    def test_noise_in_nanovolts(self):
        freq, density = plot_curves.noise(CASES / "noise.txt")
        np.testing.assert_allclose(freq, [10, 100, 1000])
        np.testing.assert_allclose(density, [1000, 300, 100])

    def test_noise_not_positive(self):
        path = self.copy("noise.txt", "3.00000000e-07", "-3.00000000e-07")
        with self.assertRaises(plot_curves.CurveError):
            plot_curves.noise(path)

    def test_switch_edge_both_directions(self):
        time = np.arange(10.0)
        rising = np.array([0, 0, 0, 0.2, 1.0, 1.2, 1.2, 1.2, 1.2, 1.2])
        self.assertEqual(plot_curves.switch_edge(time, rising), 4)
        self.assertEqual(plot_curves.switch_edge(time, 1.2 - rising), 4)

    def test_pin_that_never_switches(self):
        with self.assertRaises(plot_curves.CurveError):
            plot_curves.switch_edge(np.arange(4.0), np.full(4, 1.2))


    def test_settling_known_answer(self):
        # 10 mV decaying with 20 us from the ramp's end at 1 us, onto 0.96 V
        time = np.linspace(0, 251e-6, 25101)
        vref = 0.96 + 10e-3 * np.exp(-(time - 1e-6) / 20e-6) * (time >= 1e-6)
        us, mv = plot_curves.settling(time, vref, 1e-6)
        self.assertAlmostEqual(us[0], 0, places=6)
        self.assertAlmostEqual(np.interp(40, us, mv), 10 * np.exp(-2), delta=0.01)
        self.assertAlmostEqual(mv[-1], 0, delta=0.01)

    def test_settling_final_is_the_tail(self):
        # a step of 2 mV late in the record moves the whole trace by it
        time = np.linspace(0, 100e-6, 10001)
        vref = 1.0 + 2e-3 * (time >= 70e-6)
        us, mv = plot_curves.settling(time, vref, 0)
        self.assertAlmostEqual(mv[0], -2, delta=1e-6)
        self.assertAlmostEqual(mv[-1], 0, delta=1e-6)

    def test_settling_record_too_short(self):
        time = np.linspace(0, 15e-6, 101)
        with self.assertRaises(plot_curves.CurveError):
            plot_curves.settling(time, np.ones_like(time), 1e-6)


class Runs(unittest.TestCase):

    def setUp(self):
        self.run = pathlib.Path(tempfile.mkdtemp())
        shutil.copytree(CASES / "run", self.run, dirs_exist_ok=True)

    def tearDown(self):
        shutil.rmtree(self.run)

    def test_loops_known_answer(self):
        gains = plot_curves.loops(self.run)
        self.assertEqual(len(gains), 6)
        freq, gain, phase = gains["miller", "lp"]
        np.testing.assert_allclose(freq, [1e3, 1e6, 1e9])
        np.testing.assert_allclose(gain, [45, 5, -35])
        np.testing.assert_allclose(phase, [-11, -101, -191])
        self.assertEqual(gains["follower", "fast"][1][0], 60)

    def test_missing_loop(self):
        (self.run / "benches/spec/stab/tt/loop_tcfc_lp.txt").unlink()
        with self.assertRaises(plot_curves.CurveError):
            plot_curves.loops(self.run)

    def test_bench_that_printed_no_figure(self):
        (self.run / "benches/spec/stab/tt/run.log").write_text("no figures: the state check failed\n")
        with self.assertRaises(plot_curves.CurveError):
            plot_curves.loops(self.run)

    def test_two_runs_of_one_bench(self):
        shutil.copytree(self.run / "benches", self.run / "again")
        with self.assertRaises(plot_curves.CurveError):
            plot_curves.loops(self.run)

    def test_no_run_at_all(self):
        with self.assertRaises(plot_curves.CurveError):
            plot_curves.loops(self.run / "nothing")


if __name__ == "__main__":
    unittest.main()
