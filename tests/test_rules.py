"""Known answers for layout/rules.py on small layouts that tests/cases/make_rule_cases.py draws."""

import os
import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/rules.py"
CASES = pathlib.Path(tempfile.mkdtemp(prefix="rule_cases_"))
LINE = re.compile(r"^(?:([a-z0-9_]+) = ([0-9]+\.[0-9]+)|note: .*|error: .*|rules: .*)$")


def python():
    name = os.environ.get("PYTHON_EXE")
    if not name:
        raise AssertionError("PYTHON_EXE is not set, the rule checks need a Python with the klayout module")
    try:
        probe = subprocess.run([name, "-c", "import klayout.db"], capture_output=True, text=True)
    except OSError as error:
        raise AssertionError(f"PYTHON_EXE={name} does not run: {error}")
    if probe.returncode != 0:
        raise AssertionError(f"{name} has no klayout module: {probe.stderr.strip()}")
    return name


class RuleChecks(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        # the cases are GDS, which is never committed: they are drawn afresh
        subprocess.run([python(), str(ROOT / "tests/cases/make_rule_cases.py"), str(CASES)], check=True)

    def run_rules(self, *arguments):
        result = subprocess.run([python(), str(SCRIPT), *map(str, arguments)],
                                capture_output=True, text=True, timeout=300)
        figures, failed = {}, None
        for line in result.stdout.splitlines():
            match = LINE.match(line)
            self.assertTrue(match, f"unparsed line {line!r}")
            if match.group(1):
                figures[match.group(1)] = float(match.group(2))
            if line.startswith("rules: "):
                failed = line.split()[2:] if line.split()[1] == "FAIL" else []
        self.assertIsNotNone(failed, f"no verdict in\n{result.stdout}{result.stderr}")
        return result.returncode, figures, failed, result.stdout

    def check(self, case, figure, want, code, failed=()):
        got_code, figures, got_failed, output = self.run_rules(CASES / f"{case}.gds")
        self.assertEqual(got_code, code, output)
        self.assertEqual(sorted(got_failed), sorted(failed), output)
        if want is None:
            self.assertNotIn(figure, figures, output)
        else:
            self.assertIn(figure, figures, output)
            self.assertAlmostEqual(figures[figure], want, delta=0.005, msg=output)
        return figures

    def refused(self, *arguments):
        code, figures, failed, output = self.run_rules(*arguments)
        self.assertEqual(code, 2, output)
        self.assertEqual(figures, {}, output)
        self.assertIn("error: ", output)

    def test_tie_distance_limit(self):
        self.check("lu_pass", "lu_b_um", 19.5, 0)
        self.check("lu_exact", "lu_b_um", 20.0, 0)
        self.check("lu_fail", "lu_b_um", 20.5, 1, ["LU.b"])

    def test_tie_distance_on_a_diagonal(self):
        self.check("lu_diagonal_pass", "lu_b_um", 20.0, 0)
        self.check("lu_diagonal_fail", "lu_b_um", 20.01, 1, ["LU.b"])

    def test_worst_n_plus_in_both_orders(self):
        self.check("lu_worst_first", "lu_b_um", 15.0, 0)
        self.check("lu_worst_last", "lu_b_um", 15.0, 0)

    def test_well_gate_and_subcell(self):
        self.check("lu_nwell", "lu_b_um", 5.0, 0)
        self.check("lu_gate", "lu_b_um", 9.7, 0)
        self.check("lu_subcell", "lu_b_um", 12.0, 0)

    def test_n_plus_without_tie_fails(self):
        code, figures, failed, output = self.run_rules(CASES / "lu_no_tie.gds")
        self.assertEqual((code, failed), (1, ["LU.b"]), output)
        self.assertNotIn("lu_b_um", figures)
        self.assertIn("note: LU.b", output)

    def test_no_n_plus_reads_zero(self):
        self.check("m1_pass", "lu_b_um", 0.0, 0)

    def test_metal1_wide_space(self):
        self.check("m1_fail", "m1_e_space_um", 0.21, 1, ["M1.e"])
        self.check("m1_pass", "m1_e_space_um", 0.23, 0)
        self.check("m1_narrow", "m1_e_space_um", None, 0)

    def test_metal1_worst_space_in_both_orders(self):
        self.check("m1_worst_first", "m1_e_space_um", 0.23, 0)
        self.check("m1_worst_last", "m1_e_space_um", 0.23, 0)

    def test_metal2_wide_space(self):
        self.check("m2_fail", "m2_e_space_um", 0.23, 1, ["M2.e"])
        self.check("m2_pass", "m2_e_space_um", 0.25, 0)
        self.check("m2_notch", "m2_e_space_um", 0.23, 1, ["M2.e"])

    def test_metal2_parallel_run(self):
        self.check("m2_short_run", "m2_e_space_um", None, 0)
        self.check("m2_run_edge", "m2_e_space_um", None, 0)
        self.check("m2_long_run", "m2_e_space_um", 0.21, 1, ["M2.e"])

    def test_metal3_very_wide_space(self):
        figures = self.check("m3_f_fail", "m3_f_space_um", 0.55, 1, ["M3.f"])
        # the same space passes M3.e, which asks only 0.24
        self.assertAlmostEqual(figures["m3_e_space_um"], 0.55, delta=0.005)
        self.check("m3_f_pass", "m3_f_space_um", 0.65, 0)
        self.check("m3_f_edge", "m3_f_space_um", None, 0)

    def test_topmetal2_wide_space(self):
        self.check("tm2_fail", "tm2_wide_space_um", 4.9, 1, ["TM2.bR"])
        self.check("tm2_pass", "tm2_wide_space_um", 5.1, 0)

    def test_bad_inputs_fail(self):
        self.refused(CASES / "absent.gds")
        self.refused(CASES / "garbled.gds")
        self.refused(CASES / "cut.gds")
        self.refused(CASES / "no_layers.gds")
        self.refused(CASES / "two_tops.gds")
        self.refused(CASES / "lu_pass.gds", "nocell")
        self.refused()

    def test_named_top_cell(self):
        code, figures, failed, output = self.run_rules(CASES / "two_tops.gds", "top")
        self.assertEqual(code, 0, output)
        self.assertAlmostEqual(figures["lu_b_um"], 5.0, delta=0.005)


if __name__ == "__main__":
    unittest.main()
