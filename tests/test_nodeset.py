"""Known answers for scripts/nodeset.py, the generated starting guess."""

import pathlib
import re
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import nodeset  # noqa: E402

CODES = {"1_0": (1, 0), "0_0": (0, 0), "1_1": (1, 1), "1_2": (1, 2),
         "1_4": (1, 4), "1_8": (1, 8), "1_16": (1, 16)}


def write_raw(path, nodes):
    names = "".join(f"\t{k}\tv({n})\tvoltage\n" for k, n in enumerate(nodes))
    values = "".join(f"{' 0' if k == 0 else ''}\t{v:.15e}\n" for k, v in enumerate(nodes.values()))
    path.write_text("Title: test\nPlotname: Operating Point\nFlags: real\n"
                    f"No. Variables: {len(nodes)}\nNo. Points: 1\nVariables:\n"
                    f"{names}Values:\n{values}")


def node_values(vdd, speed, code):
    """A node linear in vdd that drops 10 mV in low power and rises 2.5 mV
    per code step, an idle detector at vdd for code 0 and 0 V else, and a
    capacitor's own node, which gets no guess."""
    signed = code - 32 * (code >= 16)
    return {"vref": 1.0 + 0.02 * (vdd - 3.3) - 0.01 * (1 - speed) + 2.5e-3 * signed,
            "xref.xcore.xsc.idle": vdd * (code == 0),
            "xref.xcore.xbuf.xcm1.1": 2.4,
            "ck_ref": 3.3}


def evaluate(line, vdd, speed, code):
    expr = re.match(r"\.nodeset v\(.*\)=\{(.*)\}$", line).group(1)
    bits = {f"bit{k}": (code >> k) & 1 for k in range(5)}
    return eval(expr, {"min": min, "max": max}, dict(vdd=vdd, speed=speed, **bits))


class Guess(unittest.TestCase):

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        for corner, vdd in nodeset.CORNERS:
            (self.folder / corner).mkdir()
            for state, (speed, code) in CODES.items():
                write_raw(self.folder / corner / f"op_{state}.raw", node_values(vdd, speed, code))

    def test_quadratic_known_answer(self):
        points = [(u, 1 + 2 * u + 3 * u * u) for u in (-0.3, 0.0, 0.3)]
        for got, want in zip(nodeset.quadratic(points), (1, 2, 3)):
            self.assertAlmostEqual(got, want, places=9)

    def test_guess_follows_vdd_speed_and_code(self):
        lines = {l[len(".nodeset v("):l.index(")=")]: l for l in nodeset.guesses(self.folder)}
        self.assertEqual(sorted(lines), ["vref", "xref.xcore.xsc.idle"])
        # code 7 (three bits, -0 steps from code 0 each 2.5 mV) and code 16
        # (-16 steps) at a supply between the corners, both modes
        for vdd, speed, code in ((3.45, 1, 7), (3.15, 0, 16), (3.0, 0, 31)):
            want = node_values(vdd, speed, code)
            self.assertAlmostEqual(evaluate(lines["vref"], vdd, speed, code), want["vref"], places=4)
            self.assertAlmostEqual(evaluate(lines["xref.xcore.xsc.idle"], vdd, speed, code),
                                   want["xref.xcore.xsc.idle"], places=4)

    def test_open_core_names(self):
        self.assertEqual(nodeset.open_name("xref.xcore.xbg.ve"), "xref.xbg.ve")
        self.assertEqual(nodeset.open_name("xref.xdecap.xc1[0].1"), "xdecap.xc1[0].1")
        self.assertEqual(nodeset.open_name("xref.v1"), "v1")
        self.assertEqual(nodeset.open_name("vref"), "vref")
        with self.assertRaises(SystemExit):
            nodeset.open_name("xref.stray")

    def test_missing_point_fails(self):
        (self.folder / "tt" / "op_1_4.raw").unlink()
        with self.assertRaises(SystemExit):
            nodeset.guesses(self.folder)

    def test_garbled_point_fails(self):
        path = self.folder / "ss_cold" / "op_0_0.raw"
        path.write_text(path.read_text().replace("e-", "e*", 1).replace("e+", "x+", 1))
        with self.assertRaises(SystemExit):
            nodeset.guesses(self.folder)

    def test_cut_point_fails(self):
        path = self.folder / "ff_cold" / "op_1_0.raw"
        path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
        with self.assertRaises(SystemExit):
            nodeset.guesses(self.folder)

    def test_node_missing_at_one_corner_fails(self):
        write_raw(self.folder / "ff_cold" / "op_1_2.raw", {"vref": 1.0})
        with self.assertRaises(SystemExit):
            nodeset.guesses(self.folder)


if __name__ == "__main__":
    unittest.main()
