"""The buffer's own follower bench on the schematic at tt, and its refusals."""

import concurrent.futures
import re
import unittest

import deckrun

ROOT = deckrun.ROOT
OUT = ROOT / "build/tests"
DECK = ROOT / "benches/bufstab.spice"
FIGURES = ["pm_deg", "pm_fast_deg", "pm_lp_deg"]


def case_lines(name):
    return [line for line in (ROOT / f"tests/cases/{name}.spice").read_text().splitlines()
            if line.strip() and not line.startswith("*")]


def open_vset():
    # the second rppd of the vset source taken out, so inp floats
    lines = DECK.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not re.match(r"xrset0\s", line)]
    if len(lines) - len(kept) != 1:
        raise deckrun.DeckError("bufstab has no single xrset0 line to open")
    OUT.mkdir(parents=True, exist_ok=True)
    deck = OUT / "bufstab_open_vset.spice"
    deck.write_text("".join(kept))
    return deck


def run(name, deck, extra=()):
    output, found = deckrun.run(deck, OUT / f"bufstab_{name}", cells=[], extra=extra)
    return output, {key: values[-1] for key, values in found.items()}


class BufferFollower(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        jobs = {
            "tt": (DECK, ()),
            "fast_load": (DECK, case_lines("bufstab_fast_load")),
            "lp_load": (DECK, case_lines("bufstab_lp_load")),
            "no_bias": (DECK, case_lines("bufstab_no_bias")),
            "open_vset": (open_vset(), ()),
        }
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            futures = {name: pool.submit(run, name, deck, extra)
                       for name, (deck, extra) in jobs.items()}
            cls.runs = {name: future.result() for name, future in futures.items()}

    def test_margin_at_tt(self):
        _, fig = self.runs["tt"]
        for name in FIGURES:
            self.assertIn(name, fig)
            self.assertGreater(fig[name], 45)
            self.assertLess(fig[name], 90)
        self.assertEqual(fig["pm_deg"], min(fig["pm_fast_deg"], fig["pm_lp_deg"]))

    def worse_mode(self, run, loaded, other, drop):
        _, fig = self.runs[run]
        _, plain = self.runs["tt"]
        self.assertLess(fig[loaded], plain[loaded] - drop)
        self.assertAlmostEqual(fig[other], plain[other], delta=0.01)
        self.assertLess(fig[loaded], fig[other] - 2)
        self.assertEqual(fig["pm_deg"], fig[loaded])

    def test_worse_mode_in_both_orders(self):
        self.worse_mode("fast_load", "pm_fast_deg", "pm_lp_deg", 3)
        self.worse_mode("lp_load", "pm_lp_deg", "pm_fast_deg", 2)

    def test_no_figure_without_bias_or_vset(self):
        for run in ("no_bias", "open_vset"):
            output, fig = self.runs[run]
            self.assertIn("state check failed", output)
            self.assertIn("no figures", output)
            for name in FIGURES:
                self.assertNotIn(name, fig)


if __name__ == "__main__":
    unittest.main()
