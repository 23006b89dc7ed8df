"""Known answers for scripts/wiring.py, the wiring capacitance per net of the extracted buffer."""

import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/wiring.py"
CASES = ROOT / "tests/cases"


def run(source):
    out = pathlib.Path(tempfile.mkdtemp()) / "wiring.txt"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(out)], capture_output=True, text=True)
    return result, out.read_text() if out.exists() else None


class Wiring(unittest.TestCase):

    def test_known_answer(self):
        result, text = run(CASES / "wiring.spice")
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = text.splitlines()
        self.assertIn("counts on both", lines[0])
        self.assertIn("at commit ", lines[0])
        self.assertIn("twice the total of its capacitor lines (519 fF)", lines[0])

        # the cap_cmim and the transistor are devices, not wiring
        figures = [(line.split()[0], float(line.split()[1])) for line in lines[1:-1]]
        self.assertEqual([net for net, _ in figures], ["out", "vdd", "inp", "vss", "inn", "tail", "fastb"])
        want = {"out": 500.0, "vdd": 500.0, "inp": 14.0, "vss": 12.0, "inn": 7.1, "tail": 3.5, "fastb": 1.6}
        for net, value in figures:
            self.assertAlmostEqual(value, want[net], delta=0.05, msg=net)

        self.assertEqual(lines[-1].split()[0], "inp/inn")
        self.assertAlmostEqual(float(lines[-1].split()[1]), 14.0 / 7.1, delta=0.001)

    def test_garbled_capacitor_fails(self):
        result, text = run(CASES / "wiring_garbled.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read the capacitor line 'Cw1 inp vss 1.2x-14'", result.stderr)
        self.assertIsNone(text)

    def test_capacitor_without_value_fails(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        source = folder / "short.spice"
        source.write_text((CASES / "wiring.spice").read_text().replace("Cw3 out vdd 0.5p", "Cw3 out vdd"))
        result, text = run(source)
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(text)

    def test_missing_file_fails(self):
        result, text = run(CASES / "no_such_netlist.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no netlist at", result.stderr)
        self.assertIsNone(text)

    def test_missing_input_net_fails(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        for net in ("inp", "inn"):
            source = folder / f"no_{net}.spice"
            kept = [line for line in (CASES / "wiring.spice").read_text().splitlines(keepends=True)
                    if not (line.startswith("C") and f" {net} " in f" {line} ")]
            # the continuation line of Cw4 goes with it
            if net == "inn":
                kept = [line for line in kept if not line.startswith("+")]
            source.write_text("".join(kept))
            result, text = run(source)
            self.assertNotEqual(result.returncode, 0, net)
            self.assertIn(f"no wiring capacitance on {net}", result.stderr)
            self.assertIsNone(text)


if __name__ == "__main__":
    unittest.main()
