"""Every bench must refuse the real reference held in a wrong state."""

import concurrent.futures
import os
import unittest

import deckrun

ROOT = deckrun.ROOT
OUT = ROOT / "build/tests"
BENCHES = {
    "top_fast": ["settle_ns", "idd_ma"], "top_lp": ["settle_ns", "idd_ma"],
    "stab": ["pm_fast_deg", "pm_lp_deg", "loop_pm_min_deg", "loop_gm_min_db"],
    "bgstab": ["pm_deg"], "dacstab": ["pm_deg", "gm_db"], "vref": ["vref_v"],
    "trim": ["err_mv", "window_mv"], "tc": ["tc_ppm"], "noise": ["vn_uvrms"],
    "psrr": ["psrr_10k_db", "psrr_10m_db"], "startup": ["t_ready_us", "vce_max_v"],
    "mode_switch": ["switch_fast_ns", "switch_lp_ns"],
    "supply_step": ["step_fast_mv", "step_lp_mv"],
}
WORKERS = int(os.environ.get("TEST_WORKERS", "4"))


def held(case_name, name):
    # stab wires blaref_open as xref, one level less deep than the others
    case = [line for line in (ROOT / f"tests/cases/{case_name}.spice").read_text().splitlines()
            if line.strip() and not line.startswith("*")]
    if name == "stab":
        case = [line.replace("xref.xcore.", "xref.") for line in case]
    output, found = deckrun.run(ROOT / f"benches/{name}.spice", OUT / f"{name}_{case_name}",
                                extra=case, params={"tramp": "1u"} if name == "startup" else None)
    return output, found


def every_bench(case_name):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(BENCHES, pool.map(lambda name: held(case_name, name), BENCHES)))


def check_refused(case, runs):
    for name, figures in BENCHES.items():
        with case.subTest(bench=name):
            output, found = runs[name]
            case.assertIn("state check failed", output, f"{name} printed no refusal")
            for figure in figures:
                case.assertNotIn(figure, found, f"{name} printed {figure}")


class ZeroState(unittest.TestCase):

    def test_every_bench_refuses(self):
        check_refused(self, every_bench("zero_state"))


class ShifterStuck(unittest.TestCase):
    # a class of its own, so that it runs beside ZeroState

    def test_shifter_against_its_pin(self):
        runs = every_bench("shifter_stuck")
        check_refused(self, runs)
        for name in BENCHES:
            with self.subTest(bench=name):
                self.assertIn("do not follow trim[0]", runs[name][0])


if __name__ == "__main__":
    unittest.main()
