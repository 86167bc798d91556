import json
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import pump  # noqa: E402

TYPICAL = os.path.join(os.path.dirname(__file__), "cases", "model_typical.json")


def typical():
    with open(TYPICAL) as handle:
        return json.load(handle)


def params(**change):
    raw = typical()
    raw.update(change)
    with tempfile.NamedTemporaryFile("w", suffix=".json", delete=False) as handle:
        json.dump(raw, handle)
    try:
        return pump.load(handle.name)
    finally:
        os.unlink(handle.name)


def ideal(**change):
    """Cs = 0, Ron = 0, no bootstrap charge or backflow, full swing."""
    values = dict(cs1=0.0, cs2=0.0, ron1=0.0, ron2=0.0, ron3=0.0, qb2=0.0, qb3=0.0, q_back=0.0,
                  vphi1=1.2, vphi2=1.2, vdd=1.2, c1=4e-12, c2=4e-12, f=20e6)
    values.update(change)
    return params(**values)


class OpenLoop(unittest.TestCase):

    def test_ideal_pump_is_the_textbook_answer(self):
        # two stages, two slices: vout = 3 vdd - 2 iout / (f (2 C)) = 3.6 - 0.625
        p = ideal()
        self.assertAlmostEqual(pump.open_loop(p, 50e-6), 2.975, places=12)
        self.assertAlmostEqual(pump.open_loop(p, 0.0), 3.6, places=12)
        self.assertAlmostEqual(pump.open_loop(p, 50e-6, slices=1), 2.35, places=12)

    def test_factor_of_two_in_c_or_f(self):
        self.assertAlmostEqual(pump.open_loop(ideal(c1=8e-12, c2=8e-12), 50e-6), 3.2875, places=12)
        self.assertAlmostEqual(pump.open_loop(ideal(f=40e6), 50e-6), 3.2875, places=12)
        self.assertAlmostEqual(pump.open_loop(ideal(f=10e6), 50e-6), 2.35, places=12)

    def test_load_lowers_the_output(self):
        p = params()
        self.assertLess(pump.open_loop(p, 50e-6), pump.open_loop(p, 5e-6))
        self.assertGreater(pump.open_loop_current(p, 2.0), pump.open_loop_current(p, 2.5))

    def test_parasitic_and_bootstrap_terms(self):
        # one stage by hand: dV = vphi C/(C+Cs) - (q + qb)/(C+Cs)
        p = ideal(cs1=1e-12, cs2=1e-12, qb2=0.1e-12, qb3=0.2e-12)
        q = 50e-6 / (2 * 20e6)
        dv1 = 1.2 * 4 / 5 - (q + 0.3e-12) / 5e-12
        dv2 = 1.2 * 4 / 5 - (q + 0.2e-12) / 5e-12
        self.assertAlmostEqual(pump.open_loop(p, 50e-6), 1.2 + dv1 + dv2, places=12)

    def test_settling_share(self):
        self.assertEqual(pump.residual(20e-9, 0.0, 4e-12), 0.0)
        self.assertAlmostEqual(pump.residual(20e-9, 1000.0, 5e-12), math.exp(-4), places=15)
        slow = ideal(ron3=2000.0)
        self.assertLess(pump.open_loop(slow, 50e-6), pump.open_loop(ideal(), 50e-6))

    def test_iterated_slice_agrees_with_the_step_equation(self):
        for p in (ideal(), params()):
            for vout in (2.0, 2.6):
                self.assertAlmostEqual(pump.open_loop_steady(p, vout) * 1e6,
                                       pump.open_loop_current(p, vout) * 1e6, delta=0.5)


class Regulation(unittest.TestCase):

    def test_offset_sign(self):
        # a positive offset on the fb side trips early: the output settles lower, by about
        # 24 mV a side at a ratio of one half
        p = params()
        low = pump.regulate(p, 50e-6, offset=+0.012)["vout_mean_v"]
        high = pump.regulate(p, 50e-6, offset=-0.012)["vout_mean_v"]
        self.assertGreater(high - low, 0.035)
        self.assertLess(high - low, 0.065)

    def test_mean_in_band_and_more_shots_at_more_load(self):
        p = params()
        light = pump.regulate(p, 5e-6, offset=0.0)
        heavy = pump.regulate(p, 50e-6, offset=0.0)
        for result in (light, heavy):
            self.assertGreater(result["vout_mean_v"], 1.92)
            self.assertLess(result["vout_mean_v"], 2.08)
        self.assertGreater(heavy["shots"], 4 * light["shots"])

    def test_ideal_efficiency(self):
        # a lossless two-stage pump draws 3 x its output current
        p = ideal(q_ovh=0.0, i_fixed=0.0)
        result = pump.regulate(p, 50e-6, offset=0.0)
        self.assertAlmostEqual(result["eff_pct"], 100 * result["vout_mean_v"] / 3.6, places=9)

    def test_slow_decision_misses_the_sample(self):
        p = params()
        late = params(delay=0.6 / p.f)
        self.assertGreater(pump.regulate(late, 50e-6, offset=0.0)["ripple_mv"],
                           pump.regulate(p, 50e-6, offset=0.0)["ripple_mv"])


class RippleTerms(unittest.TestCase):

    def test_backflow_leaves_vout_as_the_window_closes(self):
        for q_back in (0.0, 0.1e-12):
            p = params(q_back=q_back)
            rail = pump.Rail(p, 1.9)
            points, _ = rail.clock(True, True, 50e-6)
            (t_end, v_end), (t_after, v_after) = points[-2:]
            self.assertEqual(t_end, t_after)
            self.assertAlmostEqual((v_end - v_after) * p.cout, 2 * q_back, delta=1e-18)

    def test_backflow_keeps_the_net_charge(self):
        # it moves charge in time only, so the open loop and the mean stand
        plain, back = params(q_back=0.0), params(q_back=0.1e-12)
        self.assertAlmostEqual(pump.open_loop_steady(plain, 2.0), pump.open_loop_steady(back, 2.0), delta=1e-12)
        self.assertAlmostEqual(pump.open_loop(plain, 50e-6), pump.open_loop(back, 50e-6), places=12)

    def test_divider_current_adds_to_the_load(self):
        with_divider = pump.regulate(params(i_div=2e-6), 20e-6, offset=0.0)
        heavier_load = pump.regulate(params(i_div=0.0), 22e-6, offset=0.0)
        self.assertEqual(with_divider["shots"], heavier_load["shots"])
        self.assertAlmostEqual(with_divider["ripple_mv"], heavier_load["ripple_mv"], places=9)

    def test_charge_lands_over_the_window(self):
        p = params()
        step = pump.landing(params(ron3=0.0), 1.9, 5e-12, 50e-6)
        self.assertEqual(step, [(1 / p.f - p.t_shot, 1.9 + 5e-12 / p.cout)])
        inside = pump.landing(p, 1.9, 5e-12, 50e-6)
        end = 1.9 + (5e-12 - 50e-6 * p.t_shot) / p.cout
        peak = max(v for _, v in inside)
        self.assertGreater(peak, end)
        self.assertLess(peak, 1.9 + 5e-12 / p.cout)

    def test_decision_sees_the_drain_over_its_delay(self):
        # vout ends the clock 1 uV above the trip, and the load takes 2 uV in 10 ns
        iload = 50e-6
        for delay, low in ((0.0, False), (10e-9, True)):
            p = params(delay=delay, i_div=0.0, offset=0.0)
            trip = p.vref / p.ratio
            rail = pump.Rail(p, trip + 1e-6 + iload / (p.f * p.cout))
            _, sampled = rail.clock(False, False, iload)
            self.assertEqual(sampled, low)

    def test_supply_step_reaches_n1_and_n2_through_c1(self):
        p = params()
        cell = pump.Slice(p, 2.0)
        charge = cell.c1t * cell.n1 + cell.c2t * cell.n2
        cell.follow(p.vdd)
        self.assertEqual(cell.c1t * cell.n1 + cell.c2t * cell.n2, charge)
        cell.follow(p.vdd + 0.025)
        added = cell.c1t * cell.n1 + cell.c2t * cell.n2 - charge
        self.assertAlmostEqual(added, p.c1 * p.vphi1 * 0.025 / p.vdd, delta=1e-18)
        self.assertAlmostEqual(cell.n1 - cell.n2, 0.0, delta=1e-3)

    def test_square_wave_phase_follows_the_windows(self):
        p = params()
        levels = [pump.supply_square(p, start=0.0)(k) > p.vdd for k in range(20)]
        self.assertEqual(levels, [True] * 10 + [False] * 10)
        # the ripple bench's windows: clock 0 starts 1.125 us into the wave
        bench = [pump.supply_square(p)(k) > p.vdd for k in range(20)]
        self.assertEqual(bench, [True] * 7 + [False] * 10 + [True] * 3)


class ParameterFile(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".json", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_missing_file(self):
        with self.assertRaises(OSError):
            pump.load("/nonexistent/params.json")

    def test_garbled_file(self):
        with self.assertRaises(ValueError):
            pump.load(self.write('{"vdd": 1.2, "f": '))

    def test_complete_file_loads(self):
        self.assertEqual(pump.load(self.write(json.dumps(typical()))).q_back, 0.08e-12)

    def test_missing_parameter(self):
        for name in ("cs2", "q_back", "i_div"):
            raw = typical()
            del raw[name]
            with self.assertRaises(ValueError):
                pump.load(self.write(json.dumps(raw)))

    def test_not_a_number(self):
        for bad in ("4p", math.nan, None, True):
            raw = typical()
            raw["c1"] = bad
            with self.assertRaises(ValueError):
                pump.load(self.write(json.dumps(raw)))

    def test_negative_capacitance(self):
        with self.assertRaises(ValueError):
            params(c2=-4e-12)

    def test_negative_backflow_or_divider_current(self):
        for name in ("q_back", "i_div"):
            with self.assertRaises(ValueError):
                params(**{name: -1e-15})


if __name__ == "__main__":
    unittest.main()
