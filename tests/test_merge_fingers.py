"""Known answers for scripts/merge_fingers.py, which joins the extracted buffer's fingers."""

import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/merge_fingers.py"
CASE = ROOT / "tests/cases/fingers.spice"
SCHEMATIC = ROOT / "tests/cases/fingers_schematic.spice"


def run(text=None, source=None, schematic=None):
    folder = pathlib.Path(tempfile.mkdtemp())
    if source is None:
        source = folder / "in.spice"
        source.write_text(text)
    extra = [] if schematic is None else [str(schematic)]
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(folder / "out.spice")] + extra,
                            capture_output=True, text=True)
    out = folder / "out.spice"
    return result.returncode, out.read_text() if out.exists() else ""


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = (fields[1:6], dict(f.split("=") for f in fields[6:]))
    return found


class MergeFingers(unittest.TestCase):

    def test_parallel_fingers_join(self):
        code, text = run(source=CASE)
        self.assertEqual(code, 0)
        merged = devices(text)
        # X1 is X0 with drain and source swapped: its as goes to ad
        nets, params = merged["X0"]
        self.assertEqual(nets, ["out", "in", "tail", "vdd", "sg13_hv_pmos"])
        self.assertEqual((params["w"], params["ng"], params["l"]), ("6u", "2", "0.5u"))
        self.assertEqual((params["ad"], params["as"]), ("2p", "5p"))
        self.assertEqual((params["pd"], params["ps"]), ("8u", "14u"))
        self.assertNotIn("X1", merged)

    def test_other_gate_width_and_dummy(self):
        merged = devices(run(source=CASE)[1])
        self.assertEqual(merged["X2"][1]["ng"], "1")
        self.assertEqual(merged["X3"][1]["w"], "5u")
        self.assertNotIn("X4", merged)

    def test_capacitors_and_ends_kept(self):
        text = run(source=CASE)[1]
        self.assertIn("C0 out vdd 1.5f", text)
        self.assertIn(".ends pair", text)

    def test_schematic_names(self):
        # X2 alone matches the array XMB; X0 and X3 both match XMA, so they
        # keep Magic's names
        code, text = run(source=CASE, schematic=SCHEMATIC)
        self.assertEqual(code, 0)
        merged = devices(text)
        self.assertEqual(merged["XMB"][0], ["out", "tail", "tail", "vdd", "sg13_hv_pmos"])
        self.assertIn("X0", merged)
        self.assertIn("X3", merged)
        self.assertNotIn("XMA", merged)
        self.assertNotIn("X2", merged)

    def test_bad_schematic_fails(self):
        self.assertNotEqual(run(source=CASE, schematic=pathlib.Path("/nonexistent/s.spice"))[0], 0)
        self.assertNotEqual(run(source=CASE, schematic=CASE.parent / "fingers_none.spice")[0], 0)
        no_length = SCHEMATIC.read_text().replace(" l=0.5u", "")
        folder = pathlib.Path(tempfile.mkdtemp())
        (folder / "s.spice").write_text(no_length)
        self.assertNotEqual(run(source=CASE, schematic=folder / "s.spice")[0], 0)

    def test_bad_inputs_fail(self):
        self.assertNotEqual(run(source=pathlib.Path("/nonexistent/in.spice"))[0], 0)
        self.assertNotEqual(run("X0 a b c d sg13_hv_pmos w=3u l=1u\n")[0], 0)
        garbled = CASE.read_text().replace("w=5u", "w5u")
        self.assertNotEqual(run(garbled)[0], 0)
        self.assertNotEqual(run(CASE.read_text().replace("l=0.5u pre", "pre"))[0], 0)


if __name__ == "__main__":
    unittest.main()
