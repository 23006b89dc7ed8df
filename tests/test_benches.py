"""Known answers for the benches' own measurements, on a stand-in reference.

Each bench runs on tests/cases/fake_reference.spice, whose answers follow from
its ideal parts, in place of spice/blaref.spice.
"""

import math
import pathlib
import re
import unittest

import deckrun

ROOT = deckrun.ROOT
OUT = ROOT / "build/tests"
FAKE = "tests/cases/fake_reference.spice"
NO_GUESS = {"spice/nodeset.inc": "tests/cases/no_guess.inc",
            "spice/nodeset_open.inc": "tests/cases/no_guess.inc"}
CELLS = [ROOT / "build/netlist/decap.spice"]
BOLTZMANN = 1.380649e-23


def ve_nominal():
    text = (ROOT / "benches/state.inc").read_text()
    return float(re.search(r"let ve_nominal = (\S+)", text).group(1))


def bench(name, case, swap=FAKE, **params):
    params.setdefault("fake_ve", ve_nominal())
    output, found = deckrun.run(ROOT / f"benches/{name}.spice", OUT / f"{name}_{case}",
                                cells=CELLS, swap={"spice/blaref.spice": swap, **NO_GUESS},
                                params=params)
    return output, {key: values[-1] for key, values in found.items()}


def loop_gain(freq, a0, p1, p2):
    return a0 / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))


def crossing(a0, p1, p2):
    low, high = p1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, a0, p1, p2)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(math.atan2(loop_gain(low, a0, p1, p2).imag,
                                              loop_gain(low, a0, p1, p2).real))


class Settling(unittest.TestCase):
    # the follower of 2 mS on 22.0 pF recovers with tau = 11.0 ns, and
    # 11.0 ns x ln(91 mV / 1 mV) = 49.6 ns, plus about 2 ns of switch edge

    def test_rc_recovery_fast(self):
        _, fig = bench("top_fast", "rc")
        self.assertAlmostEqual(fig["settle_ns"], 51.5, delta=3)
        self.assertAlmostEqual(fig["idd_ma"], 0.9, delta=0.001)

    def test_rc_recovery_low_power(self):
        _, fig = bench("top_lp", "rc")
        self.assertAlmostEqual(fig["settle_ns"], 52.5, delta=4)
        self.assertAlmostEqual(fig["idd_ma"], 0.1, delta=0.001)

    def test_slow_tail_counts_against_the_static_value(self):
        # a doublet tail leaves vref 1.4 mV above its static value before each
        # kick and 1.7 mV above it 60 ns after, while the value just before
        # the kick is only 0.3 mV away: the row must see the miss
        _, fig = bench("top_fast", "tail", fake_gs="0.5m")
        self.assertGreater(fig["settle_ns"], 60)

    def test_worst_kick_first(self):
        _, fig = bench("top_fast", "first_slow", fake_gm_first="1.6m", fake_tfirst="0.6u")
        self.assertAlmostEqual(fig["settle_ns"], 64.2, delta=3)

    def test_worst_kick_last(self):
        _, fig = bench("top_fast", "last_slow", fake_gm="1.6m", fake_gm_first="2m",
                       fake_tfirst="0.6u")
        self.assertAlmostEqual(fig["settle_ns"], 64.2, delta=3)

    def test_extra_load(self):
        # 10 pF more on vref: the dip is 2/32 of 1 V and tau = 32 pF / 2 mS,
        # so 16.0 ns x ln(62.5 mV / 1 mV) = 66.2 ns plus the switch edge
        _, fig = bench("top_fast", "rc_extra_load", extra_load="10p")
        self.assertAlmostEqual(fig["settle_ns"], 68.1, delta=3)

    def test_worst_kick_in_the_middle(self):
        # the follower is slow around kick 5 alone (5.7 mV off at 40 ns in
        # fast mode), which neither the first kick nor the last few see
        text = (ROOT / FAKE).read_text()
        for name, begin, end, slow, want, delta in [("top_fast", 0.85e-6, 0.99e-6, "1.6m", 64.2, 3),
                                                    ("top_lp", 5.9e-6, 6.9e-6, "1m", 2 * 51.5, 6)]:
            with self.subTest(bench=name):
                window = text.replace("(time < fake_tfirst ? fake_gm_first : fake_gm)",
                                      f"((time >= {begin}) && (time < {end}) ? {slow} : fake_gm)")
                self.assertNotEqual(window, text)
                case = OUT / f"fake_slow_middle_{name}.spice"
                OUT.mkdir(parents=True, exist_ok=True)
                case.write_text(window)
                _, fig = bench(name, "middle_slow", swap=str(case.relative_to(ROOT)))
                self.assertAlmostEqual(fig["settle_ns"], want, delta=delta)


class ModeSwitch(unittest.TestCase):
    # the stand-in follower recovers in 51.5 ns (52.5 ns at 1 MHz) in either
    # mode; its low-power vset lies fake_shift above the fast one

    def test_each_mode_against_its_own_static_point(self):
        # 3 mV between the modes: a kick judged against the other mode's
        # static point would never come within 1 mV
        _, fig = bench("mode_switch", "shift", fake_shift="3m")
        self.assertAlmostEqual(fig["switch_fast_ns"], 51.5, delta=3)
        self.assertAlmostEqual(fig["switch_lp_ns"], 52.5, delta=4)
        self.assertAlmostEqual(fig["mode_shift_mv"], -3.0, delta=0.01)

    def test_slow_kicks_after_the_rise(self):
        # the follower is slow until 1.5 us, inside the first fast run only
        _, fig = bench("mode_switch", "slow_rise", fake_gm_first="1.6m", fake_tfirst="1.5u")
        self.assertAlmostEqual(fig["switch_fast_ns"], 64.2, delta=3)
        self.assertAlmostEqual(fig["switch_lp_ns"], 52.5, delta=4)

    def test_slow_kicks_after_the_fall(self):
        # slow from 10.5 us on: the low-power run only, at 1 MHz
        _, fig = bench("mode_switch", "slow_fall", fake_gm_first="2m", fake_gm="1m",
                       fake_tfirst="10.5u")
        self.assertAlmostEqual(fig["switch_fast_ns"], 51.5, delta=3)
        self.assertAlmostEqual(fig["switch_lp_ns"], 2 * 51.5, delta=6)

    def test_each_part_alone(self):
        # parts 1 and 3 run the rise (after its gap, and with kicks through
        # the edge), parts 2 and 4 the fall; each prints its own figure only
        figures = {1: ("switch_fast_ns", 51.5, 3), 2: ("switch_lp_ns", 52.5, 4),
                   3: ("through_settle_ns", 51.5, 3), 4: ("through_down_settle_ns", 52.5, 4)}
        for part, (figure, want, delta) in figures.items():
            with self.subTest(part=part):
                _, fig = bench("mode_switch", f"part_{part}", fake_shift="3m", part=part)
                self.assertAlmostEqual(fig[figure], want, delta=delta)
                self.assertAlmostEqual(fig["mode_shift_mv"], -3.0, delta=0.01)
                for other, _, _ in figures.values():
                    if other != figure:
                        self.assertNotIn(other, fig)

    def test_unknown_part(self):
        output, fig = bench("mode_switch", "part_5", part=5)
        self.assertEqual(fig, {})
        self.assertIn("no figures", output)


class KickSmall(unittest.TestCase):
    # The stand-in's follower becomes a stiff source that rings as
    # A exp(-sigma t) sin(omega t) below vset from the kick on. Its first
    # extremum is the dip, and the next one above vset is smaller by
    # exp(-sigma pi / omega) exactly.

    def ring_reference(self):
        text = (ROOT / FAKE).read_text()
        follower = "bfast vss out i='(time < fake_tfirst ? fake_gm_first : fake_gm)*(v(vset) - v(s3))'"
        self.assertIn(follower, text)
        since = "max(time - fake_kick, 0)"
        ring = "v='v(vset) - v(fast)/v(vdd)*fake_amp_fast*exp(-fake_sigma_fast*{0})*sin(fake_omega_fast*{0})" \
               " - (1 - v(fast)/v(vdd))*fake_amp_lp*exp(-fake_sigma_lp*{0})*sin(fake_omega_lp*{0})'".format(since)
        text = text.replace(follower, "bring out vss " + ring)
        text += ".param fake_kick=0 fake_amp_fast=0 fake_sigma_fast=1 fake_omega_fast=1\n"
        text += ".param fake_amp_lp=0 fake_sigma_lp=1 fake_omega_lp=1\n"
        case = OUT / "fake_ring.spice"
        OUT.mkdir(parents=True, exist_ok=True)
        case.write_text(text)
        return str(case.relative_to(ROOT))

    @staticmethod
    def kick_time():
        text = (ROOT / "benches/kick_small.spice").read_text()
        return re.search(r"^let tk = (\S+)$", text, re.M).group(1)

    @staticmethod
    def ring(amplitude, ratio, frequency):
        # dip and overshoot (V) and their times after the kick (s)
        omega = 2 * math.pi * frequency
        sigma = -math.log(ratio) * omega / math.pi
        first = math.atan(omega / sigma) / omega
        dip = amplitude * math.exp(-sigma * first) * math.sin(omega * first)
        return {"sigma": sigma, "omega": omega, "dip": dip, "dip_time": first,
                "over": dip * ratio, "over_time": first + math.pi / omega}

    def run_ring(self, case, fast, low, load=None):
        params = {"fake_kick": self.kick_time(), "fake_ve": ve_nominal()}
        for mode, (amplitude, wave) in (("fast", fast), ("lp", low)):
            params[f"fake_amp_{mode}"] = amplitude
            params[f"fake_sigma_{mode}"] = wave["sigma"]
            params[f"fake_omega_{mode}"] = wave["omega"]
        swap = {"spice/blaref.spice": self.ring_reference(), **NO_GUESS}
        if load:
            swap["benches/adc_load.spice"] = load
        output, found = deckrun.run(ROOT / "benches/kick_small.spice", OUT / f"kick_small_{case}",
                                    cells=CELLS, swap=swap, params=params)
        return output, {key: values[-1] for key, values in found.items()}

    def assert_no_figures(self, fig):
        for mode in ("fast", "lp"):
            for figure in ("dip_mv", "dip_ns", "overshoot_mv", "overshoot_ns", "ratio"):
                self.assertNotIn(f"{mode}_{figure}", fig)
        self.assertNotIn("overshoot_ratio", fig)

    def test_worse_mode_picked_in_both_orders(self):
        # the mode with the smaller dip and overshoot rings worse, either way round
        small = (3e-3, 0.6, 100e6)
        large = (9e-3, 0.3, 25e6)
        for worse, better, fast, low in (("fast", "lp", small, large), ("lp", "fast", large, small)):
            with self.subTest(worse=worse):
                waves = {"fast": self.ring(*fast), "lp": self.ring(*low)}
                _, fig = self.run_ring(f"ring_{worse}_worse", (fast[0], waves["fast"]), (low[0], waves["lp"]))
                for mode, wave in waves.items():
                    self.assertAlmostEqual(fig[f"{mode}_dip_mv"], wave["dip"] * 1e3, delta=0.01 * wave["dip"] * 1e3)
                    self.assertAlmostEqual(fig[f"{mode}_overshoot_mv"], wave["over"] * 1e3,
                                           delta=0.01 * wave["dip"] * 1e3)
                    # within one maximum step, a thousandth of the clock period
                    step = 0.1 if mode == "fast" else 1.0
                    self.assertAlmostEqual(fig[f"{mode}_dip_ns"], wave["dip_time"] * 1e9, delta=step)
                    self.assertAlmostEqual(fig[f"{mode}_overshoot_ns"], wave["over_time"] * 1e9, delta=step)
                self.assertAlmostEqual(fig["fast_ratio"], fast[1], delta=0.01)
                self.assertAlmostEqual(fig["lp_ratio"], low[1], delta=0.01)
                self.assertAlmostEqual(fig["overshoot_ratio"], 0.6, delta=0.01)
                self.assertGreater(fig[f"{better}_dip_mv"], fig[f"{worse}_dip_mv"])
                self.assertGreater(fig[f"{better}_overshoot_mv"], fig[f"{worse}_overshoot_mv"])

    def test_recovery_without_overshoot(self):
        # the plain follower recovers from below and never overshoots
        _, fig = bench("kick_small", "rc")
        for mode in ("fast", "lp"):
            self.assertGreater(fig[f"{mode}_dip_mv"], 1)
            self.assertLess(fig[f"{mode}_dip_mv"], 9.1)
            self.assertEqual(fig[f"{mode}_overshoot_mv"], 0)
        self.assertEqual(fig["overshoot_ratio"], 0)

    def test_extra_load(self):
        # 10 pF more beside the 22 pF takes the shared charge's dip to about
        # 22/32 of its value; the follower's answer within the edge moves it
        # a little
        _, plain = bench("kick_small", "rc")
        _, loaded = bench("kick_small", "rc_extra_load", extra_load="10p")
        for mode in ("fast", "lp"):
            self.assertAlmostEqual(loaded[f"{mode}_dip_mv"] / plain[f"{mode}_dip_mv"], 22 / 32, delta=0.05)

    def test_no_dip_in_one_mode(self):
        wave = self.ring(4e-3, 0.6, 100e6)
        output, fig = self.run_ring("ring_no_fast_dip", (0, wave), (4e-3, wave))
        self.assert_no_figures(fig)
        self.assertIn("state check failed: the kick moved vref", output)

    def test_clock_that_never_kicks(self):
        text = (ROOT / "benches/adc_load.spice").read_text()
        stuck = text.replace("vck_ref ck_ref vss pulse(0 {vdd} {tstart}", "vck_ref ck_ref vss pulse(0 0 {tstart}")
        self.assertNotEqual(stuck, text)
        case = OUT / "adc_load_stuck_small.spice"
        OUT.mkdir(parents=True, exist_ok=True)
        case.write_text(stuck)
        wave = self.ring(4e-3, 0.6, 100e6)
        output, fig = self.run_ring("ring_stuck", (4e-3, wave), (4e-3, wave), load=str(case.relative_to(ROOT)))
        self.assert_no_figures(fig)
        self.assertIn("state check failed: the kick moved vref", output)

    def test_missing_plate(self):
        text = (ROOT / "benches/adc_load.spice").read_text()
        renamed = re.sub(r"\btop\b", "plate", text)
        self.assertNotEqual(renamed, text)
        case = OUT / "adc_load_no_top.spice"
        OUT.mkdir(parents=True, exist_ok=True)
        case.write_text(renamed)
        wave = self.ring(4e-3, 0.6, 100e6)
        output, fig = self.run_ring("ring_no_top", (4e-3, wave), (4e-3, wave), load=str(case.relative_to(ROOT)))
        self.assert_no_figures(fig)
        self.assertIn("no figures", output)


class Trim(unittest.TestCase):
    # untrimmed -8.2 mV, ideal 2.5 mV steps, low-power mode shifted by 0.6 mV

    def test_low_power_worse(self):
        _, fig = bench("trim", "low_worse", fake_vset=0.9918, fake_shift="-0.6m")
        self.assertEqual(fig["code_best"], 3)
        self.assertAlmostEqual(fig["err_mv"], -1.3, delta=0.01)
        self.assertAlmostEqual(fig["shift_mv"], 0.6, delta=0.01)
        self.assertAlmostEqual(fig["window_mv"], 3.1, delta=0.01)

    def test_fast_worse(self):
        _, fig = bench("trim", "fast_worse", fake_vset=0.9918, fake_shift="0.6m")
        self.assertEqual(fig["code_best"], 3)
        self.assertAlmostEqual(fig["err_mv"], -0.7, delta=0.01)
        self.assertAlmostEqual(fig["shift_mv"], -0.6, delta=0.01)

    def test_sign_bit_step_fast(self):
        _, fig = bench("trim", "sign_fast", fake_vset=0.9918, fake_e16_fast="0.3m")
        self.assertAlmostEqual(fig["step_m1_0_mv"], 2.8, delta=0.01)
        self.assertAlmostEqual(fig["step_max_mv"], 2.8, delta=0.01)
        self.assertAlmostEqual(fig["step_min_mv"], 2.5, delta=0.01)

    def test_sign_bit_step_low_power(self):
        _, fig = bench("trim", "sign_low", fake_vset=0.9918, fake_e16_low="-0.3m")
        self.assertAlmostEqual(fig["step_m1_0_mv"], 2.2, delta=0.01)
        self.assertAlmostEqual(fig["step_max_mv"], 2.5, delta=0.01)
        self.assertAlmostEqual(fig["step_min_mv"], 2.2, delta=0.01)

    def test_sweep_gives_the_same_figures(self):
        search = bench("trim", "search", fake_vset=0.9918, fake_shift="-0.6m", fake_e16_fast="0.3m")[1]
        sweep = bench("trim", "sweep", fake_vset=0.9918, fake_shift="-0.6m", fake_e16_fast="0.3m",
                      trim_sweep=1)[1]
        self.assertEqual(sweep["points"], 64)
        self.assertLessEqual(search["points"], 18)
        for figure in ["err_mv", "code_best", "step_max_mv", "step_min_mv", "step_m1_0_mv",
                       "shift_mv", "window_mv"]:
            self.assertAlmostEqual(search[figure], sweep[figure], delta=1e-3, msg=figure)

    def test_search_walks_past_a_wrong_prediction(self):
        # 0.03 steps per positive code squared: code 2 gives +0.90 mV and code
        # 1 -1.82 mV, while the elements predict code -1
        _, fig = bench("trim", "bowed", fake_vset=0.9956, fake_bow=0.03)
        self.assertEqual(fig["code_predicted"], -1)
        self.assertEqual(fig["code_best"], 2)
        self.assertAlmostEqual(fig["err_mv"], 0.9, delta=0.01)
        _, sweep = bench("trim", "bowed_sweep", fake_vset=0.9956, fake_bow=0.03, trim_sweep=1)
        self.assertEqual(sweep["code_best"], 2)


class LoopGain(unittest.TestCase):

    def test_follower_single_pole(self):
        # 2 mS into 22.0 pF crosses at 14.4 MHz with 90 deg
        _, fig = bench("stab", "single")
        self.assertAlmostEqual(fig["fc_fast_mhz"], 2e-3 / (2 * math.pi * 22.03e-12) / 1e6, delta=0.3)
        self.assertAlmostEqual(fig["pm_fast_deg"], 90, delta=1.5)
        self.assertAlmostEqual(fig["pm20_fast_deg"], 90, delta=1.5)

    def test_bandgap_two_poles(self):
        fc, pm = crossing(1000, 1e3, 1e6)
        _, fig = bench("bgstab", "two_poles")
        self.assertAlmostEqual(fig["fc_mhz"], fc / 1e6, delta=0.01 * fc / 1e6)
        self.assertAlmostEqual(fig["pm_deg"], pm, delta=0.5)

    def test_bandgap_lower_margin(self):
        fc, pm = crossing(1000, 1e3, 0.3e6)
        _, fig = bench("bgstab", "lower", fake_p2="0.3meg")
        self.assertAlmostEqual(fig["pm_deg"], pm, delta=0.5)
        self.assertLess(pm, 45)


class Static(unittest.TestCase):

    def test_vref(self):
        _, fig = bench("vref", "known", fake_vset=1.004)
        self.assertAlmostEqual(fig["vref_v"], 1.004, delta=1e-5)

    def test_tempco(self):
        _, fig = bench("tc", "known", fake_tc="40e-6")
        self.assertAlmostEqual(fig["tc_ppm"], 40, delta=0.5)

    def test_noise_of_one_megohm(self):
        expected = math.sqrt(4 * BOLTZMANN * 300.15 * 1e6 * (20e3 - 10)) * 1e6
        _, fig = bench("noise", "resistor", fake_rn="1meg")
        self.assertAlmostEqual(fig["vn_uvrms"], expected, delta=0.02 * expected)

    def test_psrr(self):
        # vset moves by 1 mV/V and the follower passes it through its pole at
        # 1/(2 pi 11.0 ns) = 14.5 MHz: 60.0 dB at 1 MHz, 61.7 dB at 10 MHz
        _, fig = bench("psrr", "known", fake_psr="1m")
        self.assertAlmostEqual(fig["psrr_10k_db"], 60, delta=0.1)
        self.assertAlmostEqual(fig["psrr_1m_db"], 60.02, delta=0.1)
        self.assertAlmostEqual(fig["psrr_10m_db"], 61.70, delta=0.3)
        self.assertAlmostEqual(fig["psrr_lp_10k_db"], 60, delta=0.1)
        self.assertAlmostEqual(fig["psrr_lp_10m_db"], 61.70, delta=0.3)

    def test_supply_step(self):
        # 0.1 of a 300 mV, 21 ns drop through tau = 11.0 ns peaks at
        # 30 mV (1 - exp(-21/11)) = 25.5 mV, less the edges' share, and is
        # back within 1 mV 11.0 ns x ln(25.3) = 35.5 ns after vdd returns
        _, fig = bench("supply_step", "known", fake_psr="0.1")
        self.assertAlmostEqual(fig["step_fast_mv"], 25.3, delta=0.5)
        self.assertAlmostEqual(fig["step_fast_recover_ns"], 35.5, delta=1.5)
        self.assertAlmostEqual(fig["step_lp_mv"], 25.3, delta=0.5)
        self.assertAlmostEqual(fig["step_lp_recover_ns"], 35.5, delta=1.5)

    def test_supply_step_sign(self):
        # vref rising with the drop is as large an excursion as vref falling
        _, fig = bench("supply_step", "rising", fake_psr="-0.1")
        self.assertAlmostEqual(fig["step_fast_mv"], 25.3, delta=0.5)
        self.assertAlmostEqual(fig["step_fast_recover_ns"], 35.5, delta=1.5)


def window_us(name, start):
    """The run's length after its edge in us, as the bench sets it."""
    text = (ROOT / f"benches/{name}.spice").read_text()
    return float(re.search(rf"^let const\.tstop = {start} \+ (\d+)u$", text, re.M).group(1))


class StartUp(unittest.TestCase):
    # fake_trim_on holds vset at code 00000 until then, and the code then
    # moves it at once, so vref is ready exactly when the DAC turns on

    def test_ready_after_the_ramp(self):
        # vset turns on 50 us after a 100 us ramp ends
        _, fig = bench("startup", "known", tramp="100u", fake_ton="150u", fake_vce=0.8)
        self.assertAlmostEqual(fig["t_ready_us"], 50, delta=0.5)
        self.assertAlmostEqual(fig["vce_max_v"], 0.8, delta=1e-3)

    def test_ready_before_the_ramp_ends(self):
        _, fig = bench("startup", "early", tramp="100u", fake_ton="20u")
        self.assertEqual(fig["t_ready_us"], 0)

    def test_trim_code_taken_back(self):
        # 10000 puts vref 40 mV low and 01111 37.5 mV high, outside the
        # state check's 20 mV unless the bench takes the code back
        for code in (16, 15, 29):
            with self.subTest(trimcode=code):
                _, fig = bench("startup", f"code_{code}", tramp="1u", trimcode=code)
                self.assertEqual(fig["t_ready_us"], 0)
                self.assertIn("vce_max_v", fig)

    def test_late_trim_dac(self):
        for code, ramp, late in ((16, "100u", 50), (15, "1u", 120), (29, "1u", 180)):
            with self.subTest(trimcode=code, tramp=ramp):
                _, fig = bench("startup", f"late_{code}", tramp=ramp, trimcode=code,
                               fake_trim_on=f"{{tramp+{late}u}}")
                self.assertAlmostEqual(fig["t_ready_us"], late, delta=0.5)

    def test_not_settled(self):
        # the code arrives 10 us before the end: vref moves by 40 mV in the
        # last 20 us, and the figure is the whole window after the ramp
        window = window_us("startup", "tramp")
        output, fig = bench("startup", "not_settled", tramp="100u", trimcode=16,
                            fake_trim_on=f"{{tramp+{window - 10}u}}")
        self.assertEqual(fig["t_ready_us"], window)
        self.assertGreater(window, 200)
        self.assertNotIn("vce_max_v", fig)
        self.assertIn("not settled: vref still moves", output)


class TrimEdge(unittest.TestCase):
    # the same late DAC as in StartUp, counted from the pins' edge at tedge

    def test_each_part(self):
        for part, code, late in ((1, 16, 80), (1, 15, 150), (2, 29, 40), (2, 16, 190)):
            with self.subTest(part=part, trimcode=code):
                output, fig = bench("trim_edge", f"part_{part}_code_{code}", part=part, trimcode=code,
                                    fake_trim_on=f"{{tedge+{late}u}}")
                self.assertAlmostEqual(fig["t_ready_us"], late, delta=0.5)
                self.assertNotIn("failed", output)

    def test_code_at_once(self):
        # the stand-in follows the pins within their 100 ns edge
        for part in (1, 2):
            with self.subTest(part=part):
                _, fig = bench("trim_edge", f"at_once_{part}", part=part, trimcode=16)
                self.assertLess(fig["t_ready_us"], 0.2)

    def test_low_power_before_the_edge(self):
        # part 1 starts without dvdd, so in low-power mode: a 3 mV mode shift
        # is seen before the edge, and code 00000 leaves nothing else to move
        _, fig = bench("trim_edge", "low_power_first", part=1, trimcode=0, fake_shift="3m")
        self.assertLess(fig["t_ready_us"], 0.2)
        self.assertGreater(fig["t_ready_us"], 0)
        _, fig = bench("trim_edge", "fast_first", part=2, trimcode=0, fake_shift="3m")
        self.assertEqual(fig["t_ready_us"], 0)

    def test_not_settled(self):
        window = window_us("trim_edge", "tedge")
        for part in (1, 2):
            with self.subTest(part=part):
                output, fig = bench("trim_edge", f"not_settled_{part}", part=part, trimcode=16,
                                    fake_trim_on=f"{{tedge+{window - 10}u}}")
                self.assertEqual(fig["t_ready_us"], window)
                self.assertGreater(window, 200)
                self.assertIn("not settled: vref still moves", output)

    def test_excursion_below_a_falling_step(self):
        # code 10000 takes vref 40 mV down; a 6 mV dip 20 us later lies below it
        _, fig = bench("trim_edge", "dip_after_fall", part=2, trimcode=16,
                       fake_glitch="-6m", fake_glitch_at="{tedge+20u}")
        self.assertAlmostEqual(fig["excursion_mv"], 6, delta=0.1)

    def test_excursion_above_a_rising_step(self):
        # code 01111 takes vref 37.5 mV up; a 3 mV peak lies above it
        _, fig = bench("trim_edge", "peak_after_rise", part=2, trimcode=15,
                       fake_glitch="3m", fake_glitch_at="{tedge+20u}")
        self.assertAlmostEqual(fig["excursion_mv"], 3, delta=0.1)

    def test_excursion_inside_the_step(self):
        # a 6 mV peak after a 40 mV fall stays between the two values
        _, fig = bench("trim_edge", "peak_after_fall", part=2, trimcode=16,
                       fake_glitch="6m", fake_glitch_at="{tedge+20u}")
        self.assertGreaterEqual(fig["excursion_mv"], 0)
        self.assertLess(fig["excursion_mv"], 0.05)

    def test_unknown_part(self):
        output, fig = bench("trim_edge", "part_3", part=3, trimcode=16)
        self.assertEqual(fig, {})
        self.assertIn("no figures", output)


class StateCheck(unittest.TestCase):
    # a reference stuck at zero must print none of its rows' figures

    FIGURES = {
        "top_fast": ["settle_ns", "idd_ma"], "top_lp": ["settle_ns", "idd_ma"],
        "stab": ["pm_fast_deg", "pm_lp_deg", "loop_pm_min_deg", "loop_gm_min_db"],
        "bgstab": ["pm_deg"], "dacstab": ["pm_deg", "gm_db"], "vref": ["vref_v"],
        "trim": ["err_mv", "window_mv"], "tc": ["tc_ppm"], "noise": ["vn_uvrms"],
        "psrr": ["psrr_10k_db", "psrr_10m_db", "psrr_lp_10m_db"], "startup": ["t_ready_us", "vce_max_v"],
        "trim_edge": ["t_ready_us", "excursion_mv"],
        "mode_switch": ["switch_fast_ns", "switch_lp_ns"],
        "supply_step": ["step_fast_mv", "step_fast_recover_ns", "step_lp_mv"],
        "kick_small": ["fast_ratio", "lp_ratio", "overshoot_ratio"],
    }

    def test_dead_reference(self):
        for name, figures in self.FIGURES.items():
            with self.subTest(bench=name):
                output, fig = bench(name, "dead", fake_vset=0, fake_vbg=0, fake_ve=0)
                for figure in figures:
                    self.assertNotIn(figure, fig)
                self.assertIn("failed", output)

    def test_dead_bandgap_under_a_moving_vref(self):
        # vref still moves at the end, which waives its level, but the
        # bandgap is dead: no figure
        for name, start in (("startup", "tramp"), ("trim_edge", "tedge")):
            with self.subTest(bench=name):
                late = window_us(name, start) - 10
                output, fig = bench(name, "moving_dead", trimcode=16, fake_vbg=0, fake_ve=0,
                                    fake_trim_on=f"{{{start}+{late}u}}")
                self.assertNotIn("t_ready_us", fig)
                self.assertNotIn("not settled", output)
                self.assertIn("state check failed", output)

    def test_clock_that_never_kicks(self):
        # the reference switch never closes: the benches must not report a
        # settling time for kicks that did not happen
        text = (ROOT / "benches/adc_load.spice").read_text()
        stuck = text.replace("vck_ref ck_ref vss pulse(0 {vdd} {tstart}", "vck_ref ck_ref vss pulse(0 0 {tstart}")
        self.assertNotEqual(stuck, text)
        case = OUT / "adc_load_stuck.spice"
        OUT.mkdir(parents=True, exist_ok=True)
        case.write_text(stuck)
        for name in ["top_fast", "top_lp"]:
            with self.subTest(bench=name):
                output, found = deckrun.run(ROOT / f"benches/{name}.spice", OUT / f"{name}_stuck",
                                            cells=CELLS, params={"fake_ve": ve_nominal()},
                                            swap={"spice/blaref.spice": FAKE, **NO_GUESS,
                                                  "benches/adc_load.spice": str(case.relative_to(ROOT))})
                self.assertNotIn("settle_ns", found)
                self.assertIn("state check failed: kick", output)

    def test_shifter_against_its_pin(self):
        # t[0] and tb[0] swapped: vref moves by one step and stays in its window
        text = (ROOT / FAKE).read_text()
        swapped = text.replace("xls_trim0 vdd dvdd vss trim[0] t[0] tb[0]", "xls_trim0 vdd dvdd vss trim[0] tb[0] t[0]")
        self.assertNotEqual(swapped, text)
        case = OUT / "fake_swapped_shifter.spice"
        OUT.mkdir(parents=True, exist_ok=True)
        case.write_text(swapped)
        for name, figures in self.FIGURES.items():
            with self.subTest(bench=name):
                output, fig = bench(name, "swapped", swap=str(case.relative_to(ROOT)))
                for figure in figures:
                    self.assertNotIn(figure, fig)
                self.assertIn("do not follow trim[0]", output)

    def test_missing_shifter_output(self):
        text = (ROOT / FAKE).read_text()
        renamed = text.replace("speed fast fastb", "speed quick fastb").replace("v(fast)", "v(quick)")
        self.assertNotEqual(renamed, text)
        case = OUT / "fake_no_fast_net.spice"
        OUT.mkdir(parents=True, exist_ok=True)
        case.write_text(renamed)
        for name in ["top_fast", "vref", "stab", "trim", "startup", "trim_edge"]:
            with self.subTest(bench=name):
                _, fig = bench(name, "no_fast", swap=str(case.relative_to(ROOT)))
                for figure in self.FIGURES[name]:
                    self.assertNotIn(figure, fig)

    def test_missing_core_net(self):
        text = (ROOT / FAKE).read_text()
        text = text.replace("vcore ve vss", "vcore ve_elsewhere vss").replace("vcea ca ve", "vcea ca ve_elsewhere")
        garbled = OUT / "fake_no_core_net.spice"
        OUT.mkdir(parents=True, exist_ok=True)
        garbled.write_text(text)
        for name in ["top_fast", "vref", "stab", "trim", "bgstab", "dacstab"]:
            with self.subTest(bench=name):
                _, fig = bench(name, "garbled", swap=str(garbled.relative_to(ROOT)))
                for figure in self.FIGURES[name]:
                    self.assertNotIn(figure, fig)


if __name__ == "__main__":
    unittest.main()
