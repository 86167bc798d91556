import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import pump

BAND_V = (1.92, 2.08)
OFFSETS_V = (-0.012, 0.012)
LOADS_A = (5e-6, 50e-6)
SETTLE = 40
MEASURE = 200
HOLD_EDGES = 18     # release edges 1-2 are the synchroniser's, 3-18 the hold's
READY_DELAY = 8
RESTART_LIMIT = 120  # clocks from a release to ready
LOG_LIMIT = 20


class Bench:
    """The controller in closed loop with the model's rail, and a reference of its rules."""

    def __init__(self, dut, test):
        self.dut = dut
        self.test = test
        self.params = pump.load(os.environ["PUMP_PARAMS"])
        self.period_ns = round(1e9 / self.params.f)
        self.rail = pump.Rail(self.params, 2.0)
        self.iload = 0.0
        self.pd = True
        self.cmp = False
        self.decision = None
        self.failures = 0
        self.checks = 0
        self.counts = {"high_samples": 0, "strong_set": 0, "strong_cleared": 0, "ready_rises": 0}
        self.info = []
        self.window = None
        self.clock_started = False
        self.reset_reference()

    # checks

    def check(self, ok, what):
        self.checks += 1
        if not ok:
            self.failures += 1
            if self.failures <= LOG_LIMIT:
                self.dut._log.error("%s, release edge %d: %s", self.test, self.rel, what)

    def outputs(self):
        values = []
        for name in ("shot_a", "shot_b", "ready", "byp"):
            value = getattr(self.dut, name).value
            self.check(value.is_resolvable, f"{name} is {value}")
            values.append(value.is_resolvable and bool(int(value)))
        return values

    def check_cleared(self, when):
        shot_a, shot_b, ready, byp = self.outputs()
        levels = "".join(str(int(value)) for value in (shot_a, shot_b, ready, byp))
        self.check(not (shot_a or shot_b or ready or byp), f"{when}: outputs {levels} (shot_a shot_b ready byp)")

    # reference of the rules, from the sample history

    def reset_reference(self):
        self.rel = 0
        self.first_high = None
        self.lows = 0
        self.highs = 0
        self.strong = True
        self.ready = False

    def edge(self, sampled):
        """One falling edge of the controller's clock with pd low; sampled is True for a low
        sample."""
        shot_a, shot_b, ready, byp = self.outputs()
        self.rel += 1
        used = self.rel > HOLD_EDGES
        low = used and sampled
        high = used and not sampled
        if high:
            self.counts["high_samples"] += 1
            if self.first_high is None:
                self.first_high = self.rel
        ready_expected = self.first_high is not None and self.rel - self.first_high >= READY_DELAY

        if not ready_expected:
            strong = True
        elif low and self.lows >= 2:
            strong = True
            if not self.strong:
                self.counts["strong_set"] += 1
        elif high and self.highs >= 1:
            strong = False
            if self.strong:
                self.counts["strong_cleared"] += 1
        else:
            strong = self.strong
        self.strong = strong
        self.lows = self.lows + 1 if low else 0
        self.highs = self.highs + 1 if high else 0

        self.check(sampled or not (shot_a or shot_b),
                   f"R7: shot after a high sample (shot_a {int(shot_a)} shot_b {int(shot_b)})")
        self.check(shot_a == low, f"shot_a {int(shot_a)}, expected {int(low)}")
        self.check(shot_b == (low and strong),
                   f"shot_b {int(shot_b)}, expected {int(low and strong)} (strong {int(strong)})")
        self.check(byp == (3 <= self.rel <= HOLD_EDGES), f"byp {int(byp)}")
        if ready and not self.ready:
            self.counts["ready_rises"] += 1
            delay = None if self.first_high is None else self.rel - self.first_high
            self.check(delay == READY_DELAY,
                       f"ready rose {delay} clocks after the first used high sample, not {READY_DELAY}")
            low_edge, high_edge = BAND_V
            self.check(low_edge <= self.rail.vout <= high_edge,
                       f"ready rose with vout at {self.rail.vout:.3f} V")
        if self.ready and not ready:
            self.check(False, "ready fell without pd")
        self.check(ready == ready_expected, f"ready {int(ready)}, expected {int(ready_expected)}")
        self.ready = ready
        return shot_a, shot_b, byp

    # plant

    def plant(self, shot_a, shot_b, byp):
        """The rail's clock that follows the edge; the bypass holds vout at vdd or above."""
        rail = self.rail
        vdd = self.params.vdd
        if byp:
            rail.vout = max(rail.vout, vdd)
        points, self.decision = rail.clock(shot_a, shot_b, self.iload)
        if byp:
            rail.vout = max(rail.vout, vdd)
        if self.window is not None:
            self.window.add(points, shot_a, shot_b)

    # one clock

    async def clock(self, pd=None, pd_after_shot=False, pulse_ns=None, vout_in_pd=None):
        """One clock from a rising edge of the raw clock. pd, if given, is set 10 ns after the
        edge, and pulse_ns asserts it there for that long instead. pd_after_shot asserts pd 2 ns
        after the falling edge if that edge fired slice a, and returns True then. vout_in_pd is
        where the discharge leaves vout."""
        dut = self.dut
        await RisingEdge(dut.clk)
        if not self.pd and self.decision is not None:
            # the comparator's latch settles 3 ns after ckc rises
            await Timer(3, "ns")
            self.cmp = self.decision
            dut.cmp.value = int(self.cmp)
            self.decision = None
            await Timer(7, "ns")
        else:
            await Timer(10, "ns")

        if pd is not None and pd != self.pd:
            await self.set_pd(pd, vout_in_pd)
        if pulse_ns is not None:
            await self.set_pd(True, vout_in_pd)
            await Timer(round(pulse_ns * 1000) - 1, "ps")
            await self.set_pd(False)

        await FallingEdge(dut.clk)
        sampled = self.cmp
        await Timer(1, "ns")
        if self.pd:
            self.check_cleared("pd high")
            return False
        shot_a, shot_b, byp = self.edge(sampled)
        if pd_after_shot and shot_a:
            await Timer(1, "ns")
            await self.set_pd(True, vout_in_pd)
            return True
        self.plant(shot_a, shot_b, byp)
        return False

    async def set_pd(self, pd, vout_in_pd=None):
        self.dut.pd.value = int(pd)
        self.pd = pd
        if pd:
            await Timer(1, "ps")
            self.check_cleared("1 ps after pd rose")
            self.reset_reference()
            self.decision = None
            if vout_in_pd is not None:
                self.rail.vout = vout_in_pd

    async def start(self, vout=2.0, pd_clocks=3, vout_in_pd=None):
        """pd held for pd_clocks, then released; vout is the output when pd rises."""
        self.rail.vout = vout
        if not self.clock_started:
            self.dut.cmp.value = int(self.cmp)
            # the model's rail has no 2x gear yet, so the supply comparison holds the controller in 3x
            self.dut.sup.value = 0
            self.clock_started = True
            Clock(self.dut.clk, self.period_ns, unit="ns").start(start_high=False)
        # pd is written even where it stands high, which gives the RTL's reset its edge at
        # power-up
        await self.set_pd(True, vout_in_pd)
        for k in range(pd_clocks):
            await self.clock(pd=True)
        await self.clock(pd=False)

    async def until_ready(self):
        for k in range(RESTART_LIMIT):
            if self.ready:
                return True
            await self.clock()
        self.check(False, f"ready did not rise within {RESTART_LIMIT} clocks of the release")
        return False

    def record(self):
        """Appends this test's figures to the record that the runner reads."""
        entry = {"test": self.test, "failures": self.failures, "checks": self.checks,
                 "counts": self.counts, "info": self.info}
        with open(os.environ["CTRL_COCOTB_RECORD"], "a") as handle:
            handle.write(json.dumps(entry) + "\n")
        assert self.failures == 0, f"{self.failures} failed checks"


class Window:
    """Mean and extremes of vout over the measured clocks, from the rail's trace points."""

    def __init__(self):
        self.area = 0.0
        self.span = 0.0
        self.low = float("inf")
        self.high = float("-inf")
        self.clocks = 0
        self.shots_a = 0
        self.shots_b = 0

    def add(self, points, shot_a, shot_b):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            self.area += (v0 + v1) / 2 * (t1 - t0)
            self.span += t1 - t0
        self.low = min(self.low, *(v for _, v in points))
        self.high = max(self.high, *(v for _, v in points))
        self.clocks += 1
        self.shots_a += shot_a
        self.shots_b += shot_b

    @property
    def mean(self):
        return self.area / self.span


@cocotb.test()
async def regulation(dut):
    """From a pre-charged output: mean vout in the band at both loads and both offset bounds."""
    bench = Bench(dut, "regulation")
    for iload in LOADS_A:
        for offset in OFFSETS_V:
            bench.rail.offset = offset
            bench.iload = iload
            await bench.start(vout=2.0)
            for k in range(HOLD_EDGES + SETTLE):
                await bench.clock()
            bench.window = window = Window()
            for k in range(MEASURE):
                await bench.clock()
            bench.window = None
            low_edge, high_edge = BAND_V
            name = f"{iload * 1e6:.0f} uA, offset {offset * 1e3:+.0f} mV"
            bench.check(bench.ready, f"{name}: ready not set after {HOLD_EDGES + SETTLE} clocks")
            bench.check(low_edge <= window.mean <= high_edge,
                        f"{name}: mean vout {window.mean:.4f} V outside {low_edge}-{high_edge} V")
            bench.info.append(f"{name}: mean {window.mean:.4f} V, {window.low:.4f} to {window.high:.4f} V"
                              f" ({(window.high - window.low) * 1e3:.1f} mV pp), shots a {window.shots_a}"
                              f" b {window.shots_b} in {window.clocks} clocks")
    bench.record()


@cocotb.test()
async def strength(dut):
    """Load and threshold steps after ready set strong by three lows and clear it by two highs."""
    bench = Bench(dut, "strength")
    bench.rail.offset = OFFSETS_V[1]
    bench.iload = LOADS_A[0]
    await bench.start(vout=2.0)
    await bench.until_ready()

    # a step of the comparator's threshold by 48 mV at vout stands for a reference step: the
    # lows that follow reach three in a row at every corner, which a load step alone need not
    # do where one slice carries 50 uA
    steps = ((LOADS_A[0], OFFSETS_V[1], 60), (LOADS_A[0], OFFSETS_V[0], 40),
             (LOADS_A[1], OFFSETS_V[0], 80), (LOADS_A[0], OFFSETS_V[0], 80),
             (LOADS_A[1], OFFSETS_V[1], 80), (LOADS_A[1], OFFSETS_V[0], 40))
    for iload, offset, clocks in steps:
        bench.iload = iload
        bench.rail.offset = offset
        for k in range(clocks):
            await bench.clock()
    bench.check(bench.counts["strong_set"] > 0, "three lows in a row never set strong after ready")
    bench.check(bench.counts["strong_cleared"] > 0, "two highs in a row never cleared strong")
    counts = bench.counts
    bench.info.append(f"strong set {counts['strong_set']} times, cleared {counts['strong_cleared']} times")
    bench.record()


@cocotb.test()
async def power_down(dut):
    """pd in the low half with a shot standing, in the high half and during the hold: the
    outputs clear at once and a full start-up follows each release."""
    bench = Bench(dut, "power_down")
    bench.iload = LOADS_A[1]
    await bench.start(vout=0.0)
    await bench.until_ready()

    # pd 2 ns after a falling edge that fired a shot, with ready set
    cut = False
    for k in range(40):
        cut = await bench.clock(pd_after_shot=True, vout_in_pd=0.0)
        if cut:
            break
    bench.check(cut, "no shot after ready to cut")
    for k in range(5):
        await bench.clock(pd=True)
    await bench.clock(pd=False)
    restarts = 1 if await bench.until_ready() else 0

    # a 3 ns pulse in the clock-high half: the pd-gated clock falls with it
    for k in range(10):
        await bench.clock()
    await bench.clock(pulse_ns=3)
    restarts += 1 if await bench.until_ready() else 0

    # pd during the hold
    for k in range(3):
        await bench.clock(pd=True)
    for k in range(8):
        await bench.clock(pd=False)
    for k in range(3):
        await bench.clock(pd=True, vout_in_pd=0.0)
    await bench.clock(pd=False)
    restarts += 1 if await bench.until_ready() else 0
    for k in range(20):
        await bench.clock()
    bench.check(restarts == 3, f"{restarts} of 3 start-ups reached ready")
    bench.info.append(f"3 pd pulses, vout {bench.rail.vout:.3f} V 20 clocks after the last ready")
    bench.record()


@cocotb.test()
async def stale_sample(dut):
    """The latch keeps a high result from before pd while vout is discharged: ready must wait
    for a used high sample from the restarted rail."""
    bench = Bench(dut, "stale_sample")
    bench.iload = LOADS_A[1]
    await bench.start(vout=2.0)
    await bench.until_ready()
    for k in range(200):
        if not bench.cmp:
            break
        await bench.clock()
    bench.check(not bench.cmp, "the comparator never held a high result")
    for k in range(5):
        await bench.clock(pd=True, vout_in_pd=0.0)
    await bench.clock(pd=False)
    if await bench.until_ready():
        bench.info.append(f"ready {bench.rel} edges after the release, vout {bench.rail.vout:.3f} V")
    bench.record()
