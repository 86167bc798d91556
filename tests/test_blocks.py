import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks  # noqa: E402

EXTRACTED = """* pumpcore, extracted by Magic
.subckt pumpcore vdd vss ven vout a_p1b a_p2b a_b1 a_b2 b_p1b b_p2b b_b1 b_b2 a_n1 a_n2 b_n1 b_n2
X1 vss a_p1b xa_xm2_b vss sg13_hv_nmos w=6u l=0.45u
X2 xa_xm3_b a_p2b vss vss sg13_hv_nmos w=6u l=0.45u
X3 a_n1 xa_xm1_a vdd vdd sg13_hv_nmos w=5u l=0.45u
X4 vdd xa_xm1_a a_n1 vdd sg13_hv_nmos w=5u l=0.45u
X5 a_n2 xa_xm2_a a_n1 a_n1 sg13_hv_nmos w=5u l=0.6u
X6 a_n2 xa_xm3_a vout a_n2 sg13_hv_nmos w=5u l=0.6u
Cw1 a_n1 vss 1f
.ends pumpcore
"""


class Crossings(unittest.TestCase):
    def test_ramp_known_times(self):
        t = np.linspace(0, 10e-9, 11)
        v = np.array([0, 0, 1, 2, 2, 2, 1, 0, 0, 0, 0], dtype=float)
        self.assertAlmostEqual(blocks.crossings(t, v, 1.5, True)[0], 2.5e-9)
        self.assertAlmostEqual(blocks.crossings(t, v, 1.5, False)[0], 5.5e-9)

    def test_edge_direction_is_kept(self):
        t = np.linspace(0, 4e-9, 5)
        v = np.array([2, 0, 0, 0, 0], dtype=float)
        self.assertEqual(len(blocks.crossings(t, v, 1.0, True)), 0)
        self.assertEqual(len(blocks.crossings(t, v, 1.0, False)), 1)

    def test_at_outside_run_fails(self):
        t = np.linspace(0, 1e-9, 3)
        with self.assertRaises(blocks.SimulationError):
            blocks.at(t, t, 2e-9)


class Backflow(unittest.TestCase):
    def test_charge_given_back_after_the_window(self):
        # both slices deliver 8 pC in the window and give back 0.2 pC within 2 ns of its end
        t = np.linspace(0, 40e-9, 401)
        fall = 20e-9
        q = np.where(t < fall, 8e-12 * t / fall, 8e-12 - 0.2e-12 * np.minimum(t - fall, 2e-9) / 2e-9)
        self.assertAlmostEqual(blocks.backflow(t, q, fall), 0.1e-12, delta=1e-18)

    def test_no_backflow(self):
        t = np.linspace(0, 40e-9, 401)
        q = np.minimum(t, 20e-9) * 1e-4
        self.assertAlmostEqual(blocks.backflow(t, q, 20e-9), 0.0, delta=1e-20)


class Bracket(unittest.TestCase):
    def test_interpolates_in_either_order(self):
        for points in ([(2.0, 100e-6), (3.0, 0.0)], [(3.0, 0.0), (2.0, 100e-6)]):
            vout, low, high = blocks.bracket(points, 50e-6)
            self.assertAlmostEqual(vout, 2.5)
            self.assertEqual((low[0], high[0]), (2.0, 3.0))

    def test_unequal_slope(self):
        vout, _, _ = blocks.bracket([(2.0, 80e-6), (2.4, 40e-6)], 50e-6)
        self.assertAlmostEqual(vout, 2.3)

    def test_no_bracket_fails(self):
        with self.assertRaises(blocks.SimulationError):
            blocks.bracket([(2.0, 80e-6), (2.4, 60e-6)], 50e-6)


class Netlists(unittest.TestCase):
    def test_probes_go_on_s3_only(self):
        text = blocks.with_probes(EXTRACTED, True)
        self.assertIn("X1 s3m2a a_p1b xa_xm2_b vss", text)
        self.assertIn("X2 xa_xm3_b a_p2b s3m3a vss", text)
        self.assertIn("Vs3m2a s3m2a vss 0", text)
        self.assertLess(text.index("Vs3m3a"), text.index(".ends pumpcore"))

    def test_missing_s3_fails(self):
        with self.assertRaises(blocks.SimulationError):
            blocks.with_probes(EXTRACTED.replace("xa_xm3_b", "xa_xm3_x"), True)

    def test_switch_fingers_keep_their_ends(self):
        cells = blocks.switch_cells(EXTRACTED, True)
        self.assertIn("xf0 e g d d sg13_hv_nmos", cells.split(".subckt switch1")[1])
        self.assertIn("xf1 d g e d sg13_hv_nmos", cells.split(".subckt switch1")[1])

    def test_switch_with_bulk_off_its_input_fails(self):
        with self.assertRaises(blocks.SimulationError):
            blocks.switch_cells(EXTRACTED.replace("vout a_n2 sg13", "vout vout sg13"), True)


if __name__ == "__main__":
    unittest.main()
