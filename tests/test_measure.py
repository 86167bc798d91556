"""Tests of the project's own measurements: benches/rawfile.py, rail_post.py, reg_post.py and reg.py.

Each test writes a synthetic raw file with a known answer into a temporary run folder and runs
the script there as signoff does (SIGNOFF_DIR, from the project's root), or reads it back and
calls the measurement.
"""
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import rawfile  # noqa: E402
import reg  # noqa: E402
import reg_post  # noqa: E402
import window  # noqa: E402


def write_raw(path, vectors, binary=True, drop_bytes=0):
    """An ngspice transient raw file of the named real vectors (time first)."""
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[n], dtype=float) for n in names])
    head = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    for k, n in enumerate(names):
        head.append(f"\t{k}\t{n}\t{'time' if n == 'time' else 'voltage'}")
    with open(path, "wb") as f:
        if binary:
            f.write(("\n".join(head) + "\nBinary:\n").encode())
            raw = data.astype("<f8").tobytes()
            f.write(raw[:len(raw) - drop_bytes])
        else:
            f.write(("\n".join(head) + "\nValues:\n").encode())
            for i, row in enumerate(data):
                f.write(f" {i}\t{row[0]:.15e}\n".encode())
                for x in row[1:]:
                    f.write(f"\t{x:.15e}\n".encode())


def run_post(script, folder):
    env = dict(os.environ, SIGNOFF_DIR=folder)
    out = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)], cwd=ROOT,
                         env=env, capture_output=True, text=True)
    figures = {}
    for line in out.stdout.splitlines():
        name, eq, value = line.partition(" = ")
        if eq:
            try:
                figures[name] = float(value)
            except ValueError:
                pass
    return out.returncode, figures, out.stdout + out.stderr


class RawFile(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()
        self.t = np.linspace(0, 1e-6, 11)
        self.vectors = {"time": self.t, "v(a)": np.sin(self.t * 1e6), "i(vdd)": -self.t}

    def test_binary_and_ascii_read_back(self):
        for binary in (True, False):
            path = os.path.join(self.dir, f"x{binary}.raw")
            write_raw(path, self.vectors, binary=binary)
            v = rawfile.read(path)
            for name, x in self.vectors.items():
                np.testing.assert_allclose(v[name], x, rtol=1e-12, atol=1e-300)

    def test_node_names_and_ground(self):
        path = os.path.join(self.dir, "x.raw")
        write_raw(path, self.vectors)
        v = rawfile.read(path)
        np.testing.assert_array_equal(rawfile.node(v, "A"), self.vectors["v(a)"])
        np.testing.assert_array_equal(rawfile.node(v, "0"), np.zeros(11))
        with self.assertRaises(KeyError):
            rawfile.node(v, "b")

    def test_missing_truncated_garbled(self):
        with self.assertRaises(OSError):
            rawfile.read(os.path.join(self.dir, "none.raw"))
        path = os.path.join(self.dir, "short.raw")
        write_raw(path, self.vectors, drop_bytes=8)
        with self.assertRaises(ValueError):
            rawfile.read(path)
        path = os.path.join(self.dir, "garbled.raw")
        with open(path, "wb") as f:
            f.write(b"Title: x\nNo. Variables: 2\nthis is not a raw file\n")
        with self.assertRaises(ValueError):
            rawfile.read(path)


RAIL_DECK = """rail test deck
.subckt blk vdd vss in out w
xm1 out in vss w sg13_hv_nmos w=1u l=0.45u
xm2 out in vdd vdd sg13_lv_pmos w=1u l=0.13u
xc1 out vss cap_cmim w=5u l=5u
cw1 out vss 2f
rw1 in inw 10
.ends blk
.subckt top vdd vss clk vref pd vout ready
x1 vdd vss n1 n2 w1 blk
x2 vdd vss n2 vout w2 blk
.ends top
Xdut vdd 0 clk vref pd vout ready top
.end
"""


class RailPost(unittest.TestCase):
    T_END = 13.0e-6

    def folder(self, nodes, t_end=None, deck=RAIL_DECK):
        d = tempfile.mkdtemp()
        with open(os.path.join(d, "run.sp"), "w") as f:
            f.write(deck)
        t = np.linspace(0, t_end or self.T_END, 13001)
        vec = {"time": t, "v(vdd)": np.full_like(t, 1.2), "i(vdd)": np.full_like(t, -1e-7)}
        for name in ("xdut.n1", "xdut.n2", "vout", "xdut.w1", "xdut.w2", "xdut.x1.inw",
                     "xdut.x2.inw"):
            vec[f"v({name})"] = np.zeros_like(t)
        for name, wave in nodes.items():
            vec[f"v({name})"] = wave(t) if callable(wave) else np.full_like(t, wave)
        write_raw(os.path.join(d, "rail.raw"), vec)
        return d

    @staticmethod
    def settle(t):
        # vout rises to 2.0 V, 3.0 us after enable at 0.2 us; 0 V in power-down
        v = np.where(t < 3.2e-6, 2.0 * (t - 0.2e-6) / 3e-6, 2.0)
        return np.where((t > 11.0e-6) | (t < 0.2e-6), 0.0, v)

    def test_planted_pair_well_and_settle(self):
        # x2's isolated well at 3.5 V for one sample: its source (vss) to bulk is the pair
        def w2(t):
            return np.where(np.abs(t - 5e-6) < 1e-9, 3.5, 0.0)

        def w1(t):
            return np.where(np.abs(t - 7e-6) < 1e-9, -0.42, 0.0)
        rc, fig, text = run_post("rail_post.py", self.folder({"vout": self.settle,
                                                               "xdut.n2": 1.0,
                                                               "xdut.w1": w1,
                                                               "xdut.w2": w2}))
        self.assertEqual(rc, 0, text)
        self.assertAlmostEqual(fig["vmax_v"], 3.5, places=3)
        self.assertIn("worst pair, any device: xdut.x2.xm1 (sg13_hv_nmos) s-b at 5.000 us", text)
        self.assertAlmostEqual(fig["well_min_v"], -0.42, places=3)
        self.assertIn("well xdut.w1", text)
        # thin oxide: the pmos wells at vdd over the substrate
        self.assertAlmostEqual(fig["lv_vmax_v"], 1.2, places=3)
        # 1.92 V is reached 2.88 us after enable; 0.6 V as the hold ends at 1.1 us
        self.assertAlmostEqual(fig["t_settle_us"], 2.88, delta=0.002)
        self.assertAlmostEqual(fig["byp_gap_mv"], 600, delta=1)
        self.assertAlmostEqual(fig["idd_pd_ua"], 0.1, places=4)

    def test_worst_pair_in_both_orders(self):
        for first, second in ((3.4, 3.6), (3.6, 3.4)):
            rc, fig, text = run_post("rail_post.py", self.folder({"vout": self.settle,
                                                                   "xdut.w1": first,
                                                                   "xdut.w2": second}))
            self.assertEqual(rc, 0, text)
            self.assertAlmostEqual(fig["vmax_v"], 3.6, places=3)
            worst = "xdut.x1.xm1" if first > second else "xdut.x2.xm1"
            line = next(s for s in text.splitlines() if s.startswith("worst pair, any device"))
            self.assertIn(worst, line)

    def test_lowest_well_in_both_orders(self):
        for a, b in ((-0.2, -0.5), (-0.5, -0.2)):
            rc, fig, text = run_post("rail_post.py", self.folder({"vout": self.settle,
                                                                   "xdut.w1": a,
                                                                   "xdut.w2": b}))
            self.assertEqual(rc, 0, text)
            self.assertAlmostEqual(fig["well_min_v"], -0.5, places=3)
            self.assertIn("well xdut.w1" if a < b else "well xdut.w2", text)

    def test_band_and_gear(self):
        # a 30 mV bump inside the first band window, a 60 mV dip inside the second, and a deep
        # dip in the pd pulse's restart (outside both windows), which must not count
        def vout(t):
            v = self.settle(t)
            v = v + np.where(np.abs(t - 5e-6) < 20e-9, 0.030, 0.0)
            v = v - np.where(np.abs(t - 10e-6) < 20e-9, 0.060, 0.0)
            return v - np.where(np.abs(t - 8.5e-6) < 200e-9, 0.5, 0.0)

        def gear(t):
            return np.where((t > 3e-6) & (t < 7.6e-6) | (t > 9.2e-6) & (t < 9.8e-6), 1.2, 0.0)
        rc, fig, text = run_post("rail_post.py", self.folder({"vout": vout, "xdut.gear": gear}))
        self.assertEqual(rc, 0, text)
        self.assertAlmostEqual(fig["band_max_v"], 2.030, places=3)
        self.assertAlmostEqual(fig["band_min_v"], 1.940, places=3)
        self.assertEqual(fig["gear_changes"], 4)

    def test_no_settle(self):
        rc, fig, text = run_post("rail_post.py", self.folder({"vout": 1.5}))
        self.assertEqual(rc, 0, text)
        self.assertGreater(fig["t_settle_us"], 10)

    def test_unknown_device_and_plain_mos_fail(self):
        deck = RAIL_DECK.replace("cw1 out vss 2f", "m9 out in vss vss nch")
        rc, _, text = run_post("rail_post.py", self.folder({}, deck=deck))
        self.assertNotEqual(rc, 0, text)
        deck = RAIL_DECK.replace("sg13_lv_pmos", "nokit_pmos")
        rc, _, text = run_post("rail_post.py", self.folder({}, deck=deck))
        self.assertNotEqual(rc, 0, text)

    def test_missing_truncated_and_short_raw_fail(self):
        d = self.folder({"vout": self.settle})
        os.remove(os.path.join(d, "rail.raw"))
        self.assertNotEqual(run_post("rail_post.py", d)[0], 0)
        d = self.folder({"vout": self.settle})
        path = os.path.join(d, "rail.raw")
        with open(path, "r+b") as f:
            f.truncate(os.path.getsize(path) - 100)
        self.assertNotEqual(run_post("rail_post.py", d)[0], 0)
        # a transient that stopped early
        d = self.folder({"vout": self.settle}, t_end=9e-6)
        self.assertNotEqual(run_post("rail_post.py", d)[0], 0)


class RegPost(unittest.TestCase):
    TCLK, T0 = 50e-9, 3.1e-6

    def vectors(self, shots_a, shots_b, skip_ua=10.0, shot_pc=12.0):
        """Shots in the named clocks of the window; supply charge skip_ua in every clock and
        shot_pc more in each clock with a shot. Written to a raw file and read back."""
        t = np.arange(0, self.T0 + 200 * self.TCLK + 1e-15, 0.25e-9)
        k = np.floor((t - self.T0) / self.TCLK).astype(int)
        phase = (t - self.T0) - k * self.TCLK
        window = (k >= 0) & (k < 200) & (phase > 5e-9) & (phase < 25e-9)
        a = window & np.isin(k, shots_a)
        b = window & np.isin(k, shots_b)
        # charge: skip current always, plus each shot's charge spread over its delivery
        rate = skip_ua * 1e-6 + (a.astype(float) + b) * shot_pc * 1e-12 / 20e-9
        q = np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(t))])
        path = os.path.join(tempfile.mkdtemp(), "reg.raw")
        write_raw(path, {"time": t, "v(vout)": np.full_like(t, 2.0), "v(qdd)": q / 1e-9,
                         "v(xdut.a_p2)": 1.2 * a, "v(xdut.b_p2)": 1.2 * b})
        return rawfile.read(path)

    def clocks(self, v, extra=()):
        return reg_post.clocks(v["time"], v["v(xdut.a_p2)"], v["v(xdut.b_p2)"],
                               [(v["time"], 1e-9 * v["v(qdd)"]), *extra], 1.2, 50e-6, self.T0)

    def test_known_shots_and_skip_current(self):
        shots_a = list(range(0, 200, 2))
        shots_b = list(range(0, 200, 4))
        fig = self.clocks(self.vectors(shots_a, shots_b, skip_ua=9.0))
        self.assertEqual(fig["shots"], 150)
        # 50 uA over 200 clocks, 150 shots
        self.assertAlmostEqual(fig["q_shot_pc"], 50e-6 * 10e-6 / 150 * 1e12, places=3)
        self.assertAlmostEqual(fig["idd_skip_ua"], 9.0, delta=0.05)

    def test_skip_current_scale_and_sign(self):
        for skip in (4.0, 8.0):
            fig = self.clocks(self.vectors([1, 2, 3], [], skip_ua=skip))
            self.assertAlmostEqual(fig["idd_skip_ua"], skip, delta=0.05)

    def test_second_charge_on_its_own_time_points(self):
        # a second charge of 3 uA on a coarser, shifted time base adds to the skip current
        t = np.linspace(0, self.T0 + 200 * self.TCLK, 4001) + 0.1e-9
        fig = self.clocks(self.vectors([1, 2, 3], [], skip_ua=6.0), [(t, 3e-6 * t)])
        self.assertAlmostEqual(fig["idd_skip_ua"], 9.0, delta=0.05)

    def test_every_clock_fired(self):
        fig = self.clocks(self.vectors(list(range(200)), []))
        self.assertEqual(fig["shots"], 200)
        self.assertNotIn("idd_skip_ua", fig)

    def test_short_run_fails(self):
        v = self.vectors([1], [])
        short = {name: x[v["time"] < self.T0 + 100 * self.TCLK] for name, x in v.items()}
        with self.assertRaises(ValueError):
            self.clocks(short)


class RegGear(unittest.TestCase):
    def test_share_and_changes(self):
        t = np.linspace(0, 10e-6, 10001)
        # 2x from 3 to 7 us: 40 % of the window 1-11 us would be wrong, the window is 1-9 us
        level = np.where((t >= 3e-6) & (t < 7e-6), 1.2, 0.0)
        found = reg_post.gear(t, level, 1.2, 1e-6, 9e-6)
        self.assertAlmostEqual(found["gear_2x_pct"], 50.0, delta=0.05)
        self.assertEqual(found["gear_changes"], 2)
        # the complement reads the other share
        found = reg_post.gear(t, 1.2 - level, 1.2, 1e-6, 9e-6)
        self.assertAlmostEqual(found["gear_2x_pct"], 50.0, delta=0.05)
        found = reg_post.gear(t, level, 1.2, 3.5e-6, 6.5e-6)
        self.assertAlmostEqual(found["gear_2x_pct"], 100.0, delta=0.05)
        self.assertEqual(found["gear_changes"], 0)

    def test_short_or_garbled_fails(self):
        t = np.linspace(0, 10e-6, 101)
        with self.assertRaises(ValueError):
            reg_post.gear(t, np.zeros(100), 1.2, 1e-6, 9e-6)
        with self.assertRaises(ValueError):
            reg_post.gear(t, np.zeros(101), 1.2, 1e-6, 12e-6)
        with self.assertRaises(ValueError):
            reg_post.gear(t, np.full(101, np.nan), 1.2, 1e-6, 9e-6)


class RegEfficiency(unittest.TestCase):
    T0, T1, C = 3.1e-6, 13.1e-6, 250e-12

    def waves(self, v0, v1):
        """vout ramps from v0 at T0 to v1 at T1 and is flat outside; written and read back."""
        t = np.arange(0, self.T1 + 0.5e-6, 0.5e-9)
        vout = np.interp(t, [self.T0, self.T1], [v0, v1])
        path = os.path.join(tempfile.mkdtemp(), "reg.raw")
        write_raw(path, {"time": t, "v(vout)": vout})
        return rawfile.read(path)

    def stored(self, v, cout=None, t1=None):
        return reg_post.stored_energy(v["time"], v["v(vout)"], self.C if cout is None else cout, self.T0,
                                      t1 or self.T1)

    def test_known_ramp_both_signs(self):
        # 1/2 250 pF (2.02^2 - 1.98^2) = 20 pJ; 2.0 V x 50 uA x 10 us = 1000 pJ delivered
        rising = self.stored(self.waves(1.98, 2.02))
        self.assertAlmostEqual(rising * 1e12, 20.0, delta=0.01)
        self.assertAlmostEqual(reg_post.efficiency(2.0, 50e-6, 10e-6, rising, 2000e-12), 51.0, delta=0.01)
        falling = self.stored(self.waves(2.02, 1.98))
        self.assertAlmostEqual(falling * 1e12, -20.0, delta=0.01)
        self.assertAlmostEqual(reg_post.efficiency(2.0, 50e-6, 10e-6, falling, 2000e-12), 49.0, delta=0.01)

    def test_window_start_does_not_move_efficiency(self):
        # a skip pattern: a 30 mV shot every third clock, 50 uA drawn from 250 pF in between, and
        # a supply that delivers every joule that reached the load or vout at 40 %
        tclk, iload, eta = 50e-9, 50e-6, 0.40
        t = np.arange(0, 300 * tclk, 0.25e-9)
        clock = np.floor(t / tclk).astype(int)
        shot = (clock % 3 == 0) & (t - clock * tclk > 20e-9)
        dv = np.where(shot, 30e-3 / (30e-9 / 0.25e-9), 0.0) - iload / self.C * 0.25e-9
        vout = 1.98 + np.concatenate([[0.0], np.cumsum(dv[1:])])
        e_load = np.concatenate([[0.0], np.cumsum(0.5 * (vout[1:] + vout[:-1]) * iload * np.diff(t))])
        e_supply = (e_load + 0.5 * self.C * (vout ** 2 - vout[0] ** 2)) / eta
        counted, plain = [], []
        for start in (20, 31, 42):
            t0, t1 = start * tclk, (start + 200) * tclk
            sel = (t >= t0 - 1e-15) & (t <= t1 + 1e-15)
            mean = np.trapezoid(vout[sel], t[sel]) / (t1 - t0)
            supply = np.interp(t1, t, e_supply) - np.interp(t0, t, e_supply)
            stored = reg_post.stored_energy(t, vout, self.C, t0, t1)
            counted.append(reg_post.efficiency(mean, iload, t1 - t0, stored, supply))
            plain.append(reg_post.efficiency(mean, iload, t1 - t0, 0.0, supply))
        self.assertLess(max(counted) - min(counted), 0.01)
        self.assertAlmostEqual(counted[0], 40.0, delta=0.02)
        self.assertGreater(max(plain) - min(plain), 0.2)

    def test_missing_and_garbled_inputs_fail(self):
        v = self.waves(1.98, 2.02)
        path = os.path.join(tempfile.mkdtemp(), "reg.raw")
        write_raw(path, {"time": v["time"], "v(qdd)": v["v(vout)"]})
        with self.assertRaises(KeyError):
            rawfile.read(path)["v(vout)"]
        for cout in (0.0, -250e-12, float("nan")):
            with self.assertRaises(ValueError):
                self.stored(v, cout=cout)
        with self.assertRaises(ValueError):
            self.stored(v, t1=self.T1 + 1e-6)
        garbled = v["v(vout)"].copy()
        garbled[-2000:] = np.nan
        with self.assertRaises(ValueError):
            reg_post.stored_energy(v["time"], garbled, self.C, self.T0, self.T1)
        with self.assertRaises(ValueError):
            reg_post.stored_energy(v["time"][:-1], v["v(vout)"], self.C, self.T0, self.T1)
        with self.assertRaises(ValueError):
            reg_post.efficiency(2.0, 50e-6, 10e-6, 20e-12, 0.0)


class WindowScript(unittest.TestCase):
    """benches/window.py on a reg run folder written from a skip pattern of known efficiency."""
    C, ETA, ILOAD, TCLK = 250e-12, 0.40, 50e-6, 50e-9

    def folder(self, eff_pct):
        # a 70 mV shot every seventh clock into 250 pF, 50 uA drawn, and a supply that delivers
        # every joule that reached the load or vout at 40 %
        t = np.arange(0, window.TREL + 221 * self.TCLK, 0.25e-9)
        clock = np.floor(t / self.TCLK).astype(int)
        shot = (clock % 7 == 0) & (t - clock * self.TCLK > 20e-9)
        dv = np.where(shot, 70e-3 / (30e-9 / 0.25e-9), 0.0) - self.ILOAD / self.C * 0.25e-9
        vout = 1.98 + np.concatenate([[0.0], np.cumsum(dv[1:])])
        e_load = np.concatenate([[0.0], np.cumsum(0.5 * (vout[1:] + vout[:-1]) * self.ILOAD * np.diff(t))])
        e_supply = (e_load + 0.5 * self.C * (vout ** 2 - vout[0] ** 2)) / self.ETA
        folder = tempfile.mkdtemp()
        write_raw(os.path.join(folder, "reg.raw"), {"time": t, "v(vout)": vout, "v(edd)": e_supply / 1e-9})
        with open(os.path.join(folder, "header.spice"), "w") as f:
            f.write("* tt iload=50u\n.param vdd=1.2\n.param iload=50u\n")
        with open(os.path.join(folder, "command.log"), "w") as f:
            f.write(f"eff_rtl_pct = {eff_pct}\ncout_pf = 250\ngear_2x_pct = 100\n"
                    f"eff_pct = {eff_pct}\nidd_cells_ua = 0\n")
        return folder

    def test_known_efficiency_at_every_start(self):
        got, rows = window.windows(self.folder(40.0))
        self.assertEqual([(row["start"], row["length"]) for row in rows], [(20, 200), (20, 180), (30, 180), (40, 180)])
        for row in rows:
            self.assertAlmostEqual(row["counted"], 40.0, delta=0.01)
            self.assertAlmostEqual(row["counted_rtl"], 40.0, delta=0.01)

    def test_bench_figure_that_disagrees_fails(self):
        with self.assertRaises(ValueError):
            window.windows(self.folder(41.0))


class RegBench(unittest.TestCase):
    def test_numbers_with_suffixes(self):
        self.assertAlmostEqual(reg.number("50u"), 50e-6)
        self.assertAlmostEqual(reg.number("5e-6"), 5e-6)
        self.assertAlmostEqual(reg.number("2meg"), 2e6)
        with self.assertRaises(reg.BenchError):
            reg.number("fifty")

    def test_no_load_or_folder_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        env |= {"SIGNOFF_DIR": tempfile.mkdtemp(), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}
        out = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "reg.py")], cwd=ROOT, env=env,
                             capture_output=True, text=True)
        self.assertNotEqual(out.returncode, 0)
        self.assertIn("SIGNOFF_ILOAD", out.stderr)
        self.assertNotIn(" = ", out.stdout)


if __name__ == "__main__":
    unittest.main()
