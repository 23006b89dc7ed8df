"""Known answers for the loop margins of benches/tian.inc and the loops of stab."""

import cmath
import math
import unittest

import deckrun
from test_benches import bench

ROOT = deckrun.ROOT
OUT = ROOT / "build/tests"
CASE = ROOT / "tests/cases/loop_margins.spice"
WIRE = 1e15


def loop_gain(freq, k, sections):
    t = k
    for kind, corner in sections:
        x = 1j * freq / corner
        t *= (x if kind == "high" else 1) / (1 + x)
    return t


def crossings(k, sections, first=1e-2, last=1e12, points=40000):
    """Phase margins at every crossing of |T| through 1, and the distance of
    |T| from 1 in dB wherever T crosses the negative real axis."""
    freqs = [first * (last / first) ** (i / points) for i in range(points + 1)]
    gains = [loop_gain(f, k, sections) for f in freqs]
    phase_margins, gain_margins = [], []
    for a, b in zip(gains, gains[1:]):
        if (abs(a) >= 1) != (abs(b) >= 1):
            phase_margins.append(abs(math.degrees(cmath.phase(-a))))
        if (a.imag >= 0) != (b.imag >= 0) and a.real < 0 and b.real < 0:
            gain_margins.append(abs(20 * math.log10(abs(a))))
    return phase_margins, gain_margins


def case_params(k, sections):
    params = {"k": k}
    for number, (kind, corner) in enumerate(sections, 1):
        params[f"h{number}"] = int(kind == "high")
        params[f"f{number}"] = corner
    return params


def margins(name, k, sections, text=None):
    deck = CASE
    if text is not None:
        deck = OUT / f"loop_margins_{name}.spice"
        OUT.mkdir(parents=True, exist_ok=True)
        deck.write_text(text)
    output, found = deckrun.run(deck, OUT / f"loop_{name}", cells=[],
                                params=case_params(k, sections))
    return output, {key: values[-1] for key, values in found.items()}


class Margins(unittest.TestCase):

    def test_three_poles(self):
        # T = 4/(1 + s/p)^3: -180 deg at sqrt(3) p, where |T| = 4/8, and
        # |T| = 1 at p sqrt(4^(2/3) - 1)
        _, fig = margins("three_poles", 4, [("low", 1e6)] * 3)
        pm = 180 - 3 * math.degrees(math.atan(math.sqrt(4 ** (2 / 3) - 1)))
        self.assertAlmostEqual(fig["pm_worst_deg"], pm, delta=0.5)
        self.assertAlmostEqual(fig["pm_deg"], pm, delta=0.5)
        self.assertAlmostEqual(fig["gm_db"], 20 * math.log10(8 / 4), delta=0.15)

    def test_three_poles_gain_of_two(self):
        _, fig = margins("three_poles_two", 2, [("low", 1e6)] * 3)
        pm = 180 - 3 * math.degrees(math.atan(math.sqrt(2 ** (2 / 3) - 1)))
        self.assertAlmostEqual(fig["pm_worst_deg"], pm, delta=0.5)
        self.assertAlmostEqual(fig["gm_db"], 20 * math.log10(8 / 2), delta=0.15)

    def test_band_pass_worst_crossing_last(self):
        # four zeros at the origin: the lower crossings have the larger margins
        sections = [("high", 1e3)] * 4 + [("low", 1e6)] * 3
        phase_margins, gain_margins = crossings(100, sections)
        self.assertEqual(len(phase_margins), 2)
        self.assertEqual(len(gain_margins), 2)
        self.assertGreater(phase_margins[0] - phase_margins[1], 40)
        self.assertGreater(gain_margins[0] - gain_margins[1], 4)
        _, fig = margins("worst_last", 100, sections)
        self.assertAlmostEqual(fig["pm_worst_deg"], phase_margins[1], delta=0.5)
        self.assertAlmostEqual(fig["gm_db"], gain_margins[1], delta=0.15)
        self.assertNotIn("pm_deg", fig)

    def test_band_pass_worst_crossing_first(self):
        sections = [("high", 1e3)] * 3 + [("low", 1e6)] * 4
        phase_margins, gain_margins = crossings(100, sections)
        self.assertGreater(phase_margins[1] - phase_margins[0], 40)
        self.assertGreater(gain_margins[1] - gain_margins[0], 4)
        _, fig = margins("worst_first", 100, sections)
        self.assertAlmostEqual(fig["pm_worst_deg"], phase_margins[0], delta=0.5)
        self.assertAlmostEqual(fig["gm_db"], gain_margins[0], delta=0.15)

    def test_missing_node(self):
        text = CASE.read_text().replace("set tian_b = b", "set tian_b = nowhere")
        self.assertNotEqual(text, CASE.read_text())
        _, fig = margins("missing_node", 4, [("low", 1e6)] * 3, text)
        for figure in ["pm_worst_deg", "gm_db", "pm_deg"]:
            self.assertNotIn(figure, fig)

    def test_sweep_ends_above_unity(self):
        text = CASE.read_text().replace("let fstop = 1g", "let fstop = 100k")
        self.assertNotEqual(text, CASE.read_text())
        _, fig = margins("short_sweep", 4, [("low", 1e6)] * 3, text)
        self.assertNotIn("pm_worst_deg", fig)
        self.assertNotIn("gm_db", fig)

    def test_no_axis_crossing(self):
        # one pole never reaches -180 deg: there is no gain margin to report
        _, fig = margins("one_pole", 1000, [("low", 1e3)])
        self.assertNotIn("gm_db", fig)
        self.assertAlmostEqual(fig["pm_deg"], 90, delta=0.5)


class DacLoop(unittest.TestCase):
    # the stand-in's line loop: gain fake_kd with three poles at 1 MHz

    def check(self, k):
        phase_margins, gain_margins = crossings(k, [("low", 1e6)] * 3)
        _, fig = bench("dacstab", f"gain_{k}", fake_kd=k)
        self.assertAlmostEqual(fig["pm_deg"], phase_margins[0], delta=0.5)
        self.assertAlmostEqual(fig["gm_db"], gain_margins[0], delta=0.15)
        self.assertEqual(fig["worst_code"], 0)

    def test_gain_of_two(self):
        self.check(2)

    def test_gain_of_four(self):
        self.check(4)

    def test_dead_reference(self):
        output, fig = bench("dacstab", "dead", fake_vset=0, fake_vbg=0, fake_ve=0)
        self.assertNotIn("pm_deg", fig)
        self.assertNotIn("gm_db", fig)
        self.assertIn("state check failed", output)


class StabLoops(unittest.TestCase):
    # the stand-in follower of 0.5 mS on 22.03 pF with two poles at 7.5 MHz,
    # a Miller loop of gain fake_km and a TCFC loop of gain fake_kt, each with
    # three poles at 1 MHz. The follower is slowed down so that the sampling
    # switch's resistance, which these answers leave out, shifts its phase by
    # a quarter of a degree at most.

    def follower(self):
        return 0.5e-3 / (2 * math.pi * 22.03e-12), [("low", 7.5e6)] * 2 + [("low", 1e-6)]

    def expected(self, k):
        phase_margins, gain_margins = crossings(k, [("low", 1e6)] * 3)
        return phase_margins[0], gain_margins[0]

    def check(self, fig, km, kt):
        # the follower: gm/(s C) through two poles, written as a pole far below
        scale, sections = self.follower()
        phase_margins, gain_margins = crossings(scale / 1e-6, sections)
        miller, tcfc = self.expected(km), self.expected(kt)
        for mode in ["fast", "lp"]:
            self.assertAlmostEqual(fig[f"follower_gm_{mode}_db"], gain_margins[0], delta=0.15)
            self.assertAlmostEqual(fig[f"pm_{mode}_deg"], phase_margins[0], delta=0.5)
            self.assertAlmostEqual(fig[f"miller_pm_{mode}_deg"], miller[0], delta=0.5)
            self.assertAlmostEqual(fig[f"miller_gm_{mode}_db"], miller[1], delta=0.15)
            self.assertAlmostEqual(fig[f"tcfc_pm_{mode}_deg"], tcfc[0], delta=0.5)
            self.assertAlmostEqual(fig[f"tcfc_gm_{mode}_db"], tcfc[1], delta=0.15)
        worst_pm = min(phase_margins[0], miller[0], tcfc[0])
        worst_gm = min(gain_margins[0], miller[1], tcfc[1])
        self.assertAlmostEqual(fig["loop_pm_min_deg"], worst_pm, delta=0.5)
        self.assertAlmostEqual(fig["loop_gm_min_db"], worst_gm, delta=0.15)

    def test_miller_worst(self):
        _, fig = bench("stab", "miller_worst", fake_gm="0.5m", fake_pf="7.5meg", fake_km=4, fake_kt=2)
        self.check(fig, 4, 2)

    def test_tcfc_worst(self):
        _, fig = bench("stab", "tcfc_worst", fake_gm="0.5m", fake_pf="7.5meg", fake_km=2, fake_kt=4)
        self.check(fig, 2, 4)

    def test_dead_reference(self):
        output, fig = bench("stab", "loops_dead", fake_gm="0.5m", fake_pf="7.5meg",
                            fake_vset=0, fake_vbg=0, fake_ve=0)
        for figure in ["loop_pm_min_deg", "loop_gm_min_db", "miller_pm_fast_deg", "tcfc_gm_lp_db"]:
            self.assertNotIn(figure, fig)
        self.assertIn("state check failed", output)

    def test_follower_without_axis_crossing(self):
        # one pole alone gives no gain margin: the loop figures stay out
        _, fig = bench("stab", "no_axis")
        self.assertNotIn("loop_gm_min_db", fig)
        self.assertNotIn("loop_pm_min_deg", fig)
        self.assertIn("pm_fast_deg", fig)


if __name__ == "__main__":
    unittest.main()
