"""Known answers for benches/fold.inc, the least fold-cascode current after an
event, and benches/sink_tail.inc, the weaker sink over the tail."""

import contextlib
import io
import shutil
import sys
import unittest

import deckrun

sys.path.insert(0, str(deckrun.ROOT / "scripts"))
import fold_least  # noqa: E402

ROOT = deckrun.ROOT
DECK = ROOT / "tests/cases/fold/fold.spice"
OUT = ROOT / "build/tests/fold"


def fold(name, **params):
    output, found = deckrun.run(DECK, OUT / name, cells=[], params=params)
    return found.get("fold_pct")


class Fold(unittest.TestCase):

    def test_lower_of_two(self):
        self.assertAlmostEqual(fold("a_low", low_a=0.3, low_b=0.5)[0], 30.0, delta=0.5)
        self.assertAlmostEqual(fold("b_low", low_a=0.5, low_b=0.3)[0], 30.0, delta=0.5)

    def test_share_of_own_rest(self):
        # b rests at twice a's current: its 25% is the lower share
        self.assertAlmostEqual(fold("b_quarter", low_a=0.6, low_b=0.25)[0], 25.0, delta=0.5)

    def test_dip_before_window_not_judged(self):
        # a's dip ends at 260 ns, before the judged window from 300 ns
        self.assertAlmostEqual(fold("late", low_a=0.1, low_b=0.5, **{"from": "300n"})[0], 50.0, delta=0.5)

    def test_dip_after_window_not_judged(self):
        # b's dip starts at 400 ns, after the judged window that ends at 350 ns
        self.assertAlmostEqual(fold("early", low_a=0.5, low_b=0.2, to="350n")[0], 50.0, delta=0.5)

    def test_rest_after_judged_window(self):
        # the rest window may follow the judged one, as after a mode edge
        self.assertAlmostEqual(fold("rest_late", low_a=0.3, low_b=0.5, rest0="600n", rest1="900n",
                                    **{"from": "0", "to": "300n"})[0], 30.0, delta=0.5)

    def test_current_at_one_point_fails(self):
        # a device current read outside the run is a single value, not a trace
        self.assertIsNone(fold("untraced", traced=0))

    def test_empty_window_fails(self):
        self.assertIsNone(fold("empty", **{"from": "2u"}))


def sink_tail(name, **params):
    output, found = deckrun.run(ROOT / "tests/cases/fold/sink_tail.spice", OUT / name, cells=[], params=params)
    return found.get("sink_tail")


class SinkTail(unittest.TestCase):

    def test_weaker_sink_in_both_orders(self):
        self.assertAlmostEqual(sink_tail("b_weak", a=41, b=39, t=-30)[0], 1.300, delta=0.002)
        self.assertAlmostEqual(sink_tail("a_weak", a=39, b=41, t=-30)[0], 1.300, delta=0.002)

    def test_tail_over_sink_below_one(self):
        # a tail above the sinks reads below 1, whatever the signs
        self.assertAlmostEqual(sink_tail("tail_high", a=-40, b=-41, t=50)[0], 0.800, delta=0.002)

    def test_no_tail_fails(self):
        self.assertIsNone(sink_tail("no_tail", a=41, b=41, t=0))

    def test_dead_sink_fails(self):
        self.assertIsNone(sink_tail("dead_sink", a=0, b=41, t=-30))


class FoldLeast(unittest.TestCase):
    # two samples of each event, as make fold-mismatch leaves them

    def spec(self, name, up=(60.0, 45.0), down=(35.0, 50.0), step=(70.0, 80.0), drop=None):
        spec = OUT / "least" / name
        shutil.rmtree(spec, ignore_errors=True)
        for bench, part, figure, values in (("mode_switch", "part_1.0_", "up_fold_pct", up),
                                            ("mode_switch", "part_2.0_", "down_fold_pct", down),
                                            ("supply_step", "", "step_fold_pct", step)):
            nominal = spec / bench / f"tt_{part}".rstrip("_")
            nominal.mkdir(parents=True, exist_ok=True)
            (nominal / "run.log").write_text(f"{figure} = 1.0\n")
            for index, value in enumerate(values, 1):
                run = spec / bench / f"tt_{part}sample_{index}"
                run.mkdir(parents=True)
                lines = ["step_fast_mv = 12.5", f"{figure} = {value:.10e}"]
                if drop == (figure, index):
                    lines = lines[:1]
                (run / "run.log").write_text("\n".join(lines) + "\n")
        return spec

    def run_main(self, spec, samples=2):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            status = fold_least.main(["fold_least.py", str(spec), str(samples)])
        return status, out.getvalue()

    def test_least_of_each_event(self):
        found = fold_least.least(self.spec("known"), 2)
        self.assertEqual(min(found["up_fold_pct"])[0], 45.0)
        self.assertEqual(min(found["down_fold_pct"])[0], 35.0)
        self.assertEqual(min(found["step_fold_pct"])[0], 70.0)
        status, text = self.run_main(self.spec("known"))
        self.assertEqual(status, 0)
        self.assertIn("least 35.0% (down_fold_pct, tt_part_2.0_sample_1)", text)

    def test_worst_in_either_order(self):
        for first, second in ((15.0, 50.0), (50.0, 15.0)):
            with self.subTest(first=first):
                status, text = self.run_main(self.spec(f"order_{first:g}", step=(first, second)))
                self.assertEqual(status, 1)
                self.assertIn("least 15.0% (step_fold_pct", text)

    def test_missing_figure_fails(self):
        status, text = self.run_main(self.spec("dropped", drop=("down_fold_pct", 2)))
        self.assertEqual(status, 1)
        self.assertIn("prints down_fold_pct 0 times", text)

    def test_missing_sample_fails(self):
        status, text = self.run_main(self.spec("short"), samples=3)
        self.assertEqual(status, 1)
        self.assertIn("3 samples wanted", text)

    def test_missing_folder_fails(self):
        status, _ = self.run_main(OUT / "least" / "none")
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
