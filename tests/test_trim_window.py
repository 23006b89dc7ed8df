"""Known answers for scripts/trim_window.py."""

import pathlib
import subprocess
import sys
import tempfile
import unittest

SCRIPTS = pathlib.Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import trim_window  # noqa: E402


def figure_lines(sample, window, step=2.5, shift=None):
    shift = window - step if shift is None else shift
    run = f"tt_temp_27_sample_{sample}/run.log"
    return [f"{run}:err_mv = -4.0e-01", f"{run}:step_max_mv = {step:.10e}",
            f"{run}:shift_mv = {shift:.10e}", f"{run}:window_mv = {window:.10e}",
            f"{run}:points = 1.4e+01"]


def write(lines):
    path = pathlib.Path(tempfile.mkdtemp()) / "figures.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def samples(windows):
    return [line for index, window in enumerate(windows, 1) for line in figure_lines(index, window)]


class KnownAnswer(unittest.TestCase):

    def test_mean_sigma_worst(self):
        # sigma over n - 1: 0.1291 here, 0.1118 over n, 0.0645 at half
        path = write(samples([2.5, 2.6, 2.7, 2.8]))
        result = trim_window.summary(trim_window.read_figures(path, 4))
        self.assertEqual(result["samples"], 4)
        self.assertAlmostEqual(result["mean"], 2.65, places=9)
        self.assertAlmostEqual(result["sigma"], 0.129099445, places=6)
        self.assertEqual(result["worst"], 2.8)
        self.assertEqual(result["worst_sample"], 4)

    def test_worst_in_both_orders(self):
        first = trim_window.summary(trim_window.read_figures(write(samples([2.91, 2.52, 2.60])), 3))
        self.assertEqual((first["worst"], first["worst_sample"]), (2.91, 1))
        last = trim_window.summary(trim_window.read_figures(write(samples([2.60, 2.52, 2.91])), 3))
        self.assertEqual((last["worst"], last["worst_sample"]), (2.91, 3))

    def test_samples_read_by_index_not_line_order(self):
        lines = figure_lines(2, 2.75) + figure_lines(10, 2.55) + figure_lines(1, 2.60)
        lines += [line for index in range(3, 10) for line in figure_lines(index, 2.50)]
        result = trim_window.summary(trim_window.read_figures(write(lines), 10))
        self.assertEqual((result["worst"], result["worst_sample"]), (2.75, 2))

    def test_report_names_the_parts(self):
        lines = figure_lines(1, 2.62, step=2.52, shift=-0.10) + figure_lines(2, 2.80, step=2.50, shift=0.30)
        text = trim_window.report(trim_window.read_figures(write(lines), 2))
        self.assertIn("worst window      2.800 mV at sample 2 (largest step 2.500, mode shift +0.300)", text)
        self.assertIn("abs mode shift    mean 0.200", text)
        self.assertIn("largest step      mean 2.510", text)

    def test_histogram_counts(self):
        lines = trim_window.histogram([2.51, 2.52, 2.61, 2.74])
        self.assertEqual([line.split()[:4] for line in lines],
                         [["2.50", "to", "2.55", "2"], ["2.55", "to", "2.60", "0"],
                          ["2.60", "to", "2.65", "1"], ["2.65", "to", "2.70", "0"],
                          ["2.70", "to", "2.75", "1"]])
        self.assertTrue(lines[0].endswith(" ##"))


class Refused(unittest.TestCase):

    def refused(self, lines, count):
        with self.assertRaises(trim_window.WindowError):
            trim_window.read_figures(write(lines), count)

    def test_sample_without_window(self):
        lines = samples([2.6, 2.7, 2.65])
        lines.remove("tt_temp_27_sample_2/run.log:window_mv = 2.7000000000e+00")
        self.refused(lines, 3)

    def test_sample_that_printed_nothing(self):
        self.refused(samples([2.6, 2.7]), 3)

    def test_garbled_line(self):
        lines = samples([2.6, 2.7])
        lines.insert(3, "tt_temp_27_sample_1/run.log window_mv 2.6")
        self.refused(lines, 2)

    def test_value_not_a_number(self):
        lines = samples([2.6, 2.7])
        lines[lines.index("tt_temp_27_sample_2/run.log:window_mv = 2.7000000000e+00")] = \
            "tt_temp_27_sample_2/run.log:window_mv = nan"
        self.refused(lines, 2)

    def test_window_printed_twice(self):
        self.refused(samples([2.6, 2.7]) + figure_lines(2, 2.5), 2)

    def test_sample_beyond_the_count(self):
        self.refused(samples([2.6, 2.7, 2.8]), 2)

    def test_missing_file_and_empty_file(self):
        with self.assertRaises(trim_window.WindowError):
            trim_window.read_figures(pathlib.Path(tempfile.mkdtemp()) / "none.txt", 2)
        self.refused([], 1)

    def test_command_fails_on_a_missing_sample(self):
        path = write(samples([2.6, 2.7]))
        script = str(SCRIPTS / "trim_window.py")
        good = subprocess.run([sys.executable, "-B", script, str(path), "2"], capture_output=True, text=True)
        self.assertEqual(good.returncode, 0, good.stderr)
        self.assertIn("worst window      2.700 mV at sample 2", good.stdout)
        bad = subprocess.run([sys.executable, "-B", script, str(path), "3"], capture_output=True, text=True)
        self.assertEqual(bad.returncode, 1)
        self.assertIn("sample 3: window_mv", bad.stderr)
        self.assertEqual(bad.stdout, "")


if __name__ == "__main__":
    unittest.main()
