"""Every bench must refuse the real reference held in its zero state."""

import concurrent.futures
import os
import unittest

import deckrun

ROOT = deckrun.ROOT
OUT = ROOT / "build/tests"
BENCHES = {
    "top_fast": ["settle_ns", "idd_ma"], "top_lp": ["settle_ns", "idd_ma"],
    "stab": ["pm_fast_deg", "pm_lp_deg", "loop_pm_min_deg", "loop_gm_min_db"],
    "bgstab": ["pm_deg"], "vref": ["vref_v"],
    "trim": ["err_mv", "window_mv"], "tc": ["tc_ppm"], "noise": ["vn_uvrms"],
    "psrr": ["psrr_10k_db"], "startup": ["t_ready_us", "vce_max_v"],
}
WORKERS = int(os.environ.get("TEST_WORKERS", "4"))


def stalled(name):
    # stab wires blaref_open as xref, one level less deep than the others
    case = [line for line in (ROOT / "tests/cases/zero_state.spice").read_text().splitlines()
            if line.strip() and not line.startswith("*")]
    if name == "stab":
        case = [line.replace("xref.xcore.", "xref.") for line in case]
    output, found = deckrun.run(ROOT / f"benches/{name}.spice", OUT / f"{name}_zero",
                                extra=case, params={"tramp": "1u"} if name == "startup" else None)
    return output, found


class ZeroState(unittest.TestCase):

    def test_every_bench_refuses(self):
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            runs = dict(zip(BENCHES, pool.map(stalled, BENCHES)))
        for name, figures in BENCHES.items():
            with self.subTest(bench=name):
                output, found = runs[name]
                self.assertIn("state check failed", output, f"{name} printed no refusal")
                for figure in figures:
                    self.assertNotIn(figure, found, f"{name} printed {figure}")


if __name__ == "__main__":
    unittest.main()
