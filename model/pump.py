import json
import math
from dataclasses import dataclass, fields


@dataclass(frozen=True)
class Params:
    vdd: float      # supply, V
    f: float        # clock, Hz
    c1: float       # flying cap on n1, one slice, F
    cs1: float      # n1's parasitic to ac ground, F
    c2: float       # flying cap on n2, F
    cs2: float      # n2's parasitic, F
    vphi1: float    # swing of c1's bottom plate, V
    vphi2: float    # swing of c2's bottom plate, V
    ron1: float     # M1, vdd to n1, at its end-of-transfer drive, ohm
    ron2: float     # M2, n1 to n2
    ron3: float     # M3, n2 to vout
    t_shot: float   # p2 conduction, M1 and M3 on, s
    t_idle: float   # p1 conduction in a shot's clock, M2 on, s
    qb2: float      # charge M2's bootstrap takes from n1 a shot, C
    qb3: float      # charge M3's bootstrap takes from n2 a shot, C
    q_back: float   # charge that flows back from vout into n2 as b2 falls at a shot's end, C
    offset: float   # comparator input offset, fb side, V
    delay: float    # comparator decision delay, s
    ratio: float    # fb / vout
    vref: float     # reference, V
    cout: float     # load and reservoir on vout, F
    i_div: float    # current the divider draws from vout, A
    q_ovh: float    # supply charge a slice shot beyond 3 x its output charge, C
    i_fixed: float  # supply current drawn every clock, A


def load(path, **override):
    """Parameters from a JSON file of one corner; a missing or non-finite entry is an error."""
    with open(path) as handle:
        raw = json.load(handle)
    raw.update(override)
    values = {}
    for field in fields(Params):
        if field.name not in raw:
            raise ValueError(f"{path}: no parameter {field.name}")
        value = raw[field.name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {field.name} is not a number: {value!r}")
        values[field.name] = float(value)
    for name in ("vdd", "f", "c1", "c2", "vphi1", "vphi2", "t_shot", "t_idle", "ratio", "vref", "cout"):
        if values[name] <= 0:
            raise ValueError(f"{path}: {name} must be positive, got {values[name]}")
    for name in ("cs1", "cs2", "ron1", "ron2", "ron3", "qb2", "qb3", "q_back", "delay", "i_div", "q_ovh",
                 "i_fixed"):
        if values[name] < 0:
            raise ValueError(f"{path}: {name} must not be negative, got {values[name]}")
    return Params(**values)


# settling

def residual(t, ron, ceq):
    """Share of a transfer's charge still to move when a window of t closes."""
    if ron == 0:
        return 0.0
    return math.exp(-t / (ron * ceq))


def series(a, b):
    return a * b / (a + b)


def residuals(p):
    c1t = p.c1 + p.cs1
    c2t = p.c2 + p.cs2
    return (residual(p.t_shot, p.ron1, c1t),
            residual(p.t_idle, p.ron2, series(c1t, c2t)),
            residual(p.t_shot, p.ron3, c2t))


# open loop

def stage_step(vphi, c, cs, q, eps):
    """dV = Vphi C/(C+Cs) - q/(C+Cs), q = Iout/f, with the charge a window leaves behind."""
    return vphi * c / (c + cs) - q / ((c + cs) * (1 - eps))


def open_loop(p, iout, slices=2):
    """Output of the pump with every slice firing every clock, at a load of iout."""
    eps1, eps2, eps3 = residuals(p)
    q = iout / (slices * p.f)
    dv1 = stage_step(p.vphi1, p.c1, p.cs1, q + p.qb2 + p.qb3, 1 - (1 - eps1) * (1 - eps2))
    dv2 = stage_step(p.vphi2, p.c2, p.cs2, q + p.qb3, 1 - (1 - eps2) * (1 - eps3))
    return p.vdd + dv1 + dv2


def open_loop_current(p, vout, slices=2):
    """Load at which the open-loop output is vout (open_loop is linear in iout)."""
    v0 = open_loop(p, 0.0, slices)
    v1 = open_loop(p, 1e-6, slices)
    return (v0 - vout) / ((v0 - v1) / 1e-6)


# one slice, shot by shot

class Slice:
    """Top-plate voltages of one slice, moved by charge sharing through its three switches."""

    def __init__(self, p, vout):
        self.p = p
        self.c1t = p.c1 + p.cs1
        self.c2t = p.c2 + p.cs2
        self.a1 = p.c1 / self.c1t
        self.a2 = p.c2 / self.c2t
        self.n1 = p.vdd + p.vphi1 * self.a1
        self.n2 = self.n1
        self.vdd = p.vdd
        self.supply = 0.0

    def follow(self, vdd):
        """c1's bottom stands at the supply through p1, so a supply step at the falling edge moves
        n1, and M2 shares the step with n2 until the window opens."""
        p = self.p
        step = p.vphi1 * (vdd - self.vdd) / p.vdd
        if step == 0:
            return
        self.vdd = vdd
        self.n1 += self.a1 * step
        self.supply += p.c1 * step * (1 - self.a1)
        self.transfer(p1_after_falling_edge(p))

    def shot(self, vout, cout, vdd):
        """One p2 window then the return to p1; returns the charge that vout keeps, and the
        charge that lands in the window beyond it and flows back into n2 as b2 falls."""
        p = self.p
        a1, a2 = self.a1, self.a2

        # p2: c1's bottom falls, c2's rises
        self.n1 -= a1 * p.vphi1 * vdd / p.vdd
        self.n2 += a2 * p.vphi2 * vdd / p.vdd
        self.supply += p.c2 * p.vphi2 * (vdd / p.vdd) * (1 - a2)

        # M3's bootstrap, then M3 into vout
        self.n2 -= p.qb3 / self.c2t
        self.supply += p.c2 * p.qb3 / self.c2t
        ceq = series(self.c2t, cout)
        q3 = ceq * (self.n2 - vout) * (1 - residual(p.t_shot, p.ron3, ceq))
        self.n2 -= q3 / self.c2t
        self.supply += p.c2 * q3 / self.c2t

        # M1 refills n1
        q1 = self.c1t * (vdd - self.n1) * (1 - residual(p.t_shot, p.ron1, self.c1t))
        self.n1 += q1 / self.c1t
        self.supply += q1

        # back to p1: c1's bottom rises, c2's falls, M2's bootstrap draws on n1
        self.n1 += a1 * p.vphi1 * vdd / p.vdd
        self.n2 -= a2 * p.vphi2 * vdd / p.vdd
        self.supply += p.c1 * p.vphi1 * (vdd / p.vdd) * (1 - a1)
        self.n1 -= p.qb2 / self.c1t
        self.supply += p.c1 * p.qb2 / self.c1t
        self.transfer(p.t_idle)

        # The stage equations are matched to the transistors' net output, so q3 is what vout
        # keeps, and the backflow adds to the window's charge only until b2 falls.
        return q3, p.q_back

    def transfer(self, t):
        """M2 on for t (p1): n1 shares with n2."""
        ceq = series(self.c1t, self.c2t)
        q2 = ceq * (self.n1 - self.n2) * (1 - residual(t, self.p.ron2, ceq))
        self.n1 -= q2 / self.c1t
        self.n2 += q2 / self.c2t
        self.supply += self.p.c1 * q2 / self.c1t

    def idle(self):
        """A clock without a shot: p1 throughout."""
        self.transfer(1 / self.p.f)


def p1_after_falling_edge(p):
    """M2's conduction left between the falling edge and the window: p1 spans t_idle and
    closes one dead time before the window, which opens t_shot before the clock's end."""
    period = 1 / p.f
    dead = (period - p.t_shot - p.t_idle) / 2
    return max(period / 2 - p.t_shot - dead, 0.0)


def open_loop_steady(p, vout, clocks=400, slices=2):
    """Output current with vout held and every slice firing every clock, by iterating the slice."""
    pump = Slice(p, vout)
    charge = 0.0
    for k in range(clocks):
        q, _ = pump.shot(vout, 1.0, p.vdd)
        if k >= clocks // 2:
            charge += q
    return slices * charge * p.f / (clocks - clocks // 2)


# the controller's rules after ready

class Controller:
    """Slice a fires on a low sample; slice b with it while strong (three lows in a row set
    strong, two highs in a row clear it)."""

    def __init__(self):
        self.shot_a = False
        self.low_prev2 = False
        self.high_prev = False
        self.strong = True

    def clock(self, low):
        high = not low
        if low and self.shot_a and self.low_prev2:
            strong = True
        elif high and self.high_prev:
            strong = False
        else:
            strong = self.strong
        self.low_prev2 = self.shot_a
        self.high_prev = high
        self.strong = strong
        self.shot_a = low
        return low, low and strong


# regulation

class Rail:
    """The plant for the controller: two slices, vout on cout, a comparator that decides on the
    rising edge and a load drawn through the whole clock."""

    def __init__(self, p, vout=2.0, offset=None):
        self.p = p
        self.vout = vout
        self.offset = p.offset if offset is None else offset
        self.slices = (Slice(p, vout), Slice(p, vout))
        self.last = self.decide(vout)

    def decide(self, vout):
        """Comparator output: True for fb below vref (a low sample)."""
        return vout * self.p.ratio + self.offset < self.p.vref

    def clock(self, shot_a, shot_b, iload, vdd=None):
        """One clock from a rising edge; returns the trace points (t, vout) and the decision
        that the controller samples at the next falling edge."""
        p = self.p
        vdd = p.vdd if vdd is None else vdd
        period = 1 / p.f
        t_open = period - p.t_shot
        drain = iload + p.i_div
        points = [(0.0, self.vout)]

        # load and divider until the window opens
        self.vout -= drain * t_open / p.cout
        start = self.vout
        points.append((t_open, start))

        # the shots, landing through M3
        window, back = 0.0, 0.0
        for fire, pump in zip((shot_a, shot_b), self.slices):
            pump.follow(vdd)
            if fire:
                kept, returned = pump.shot(self.vout, p.cout, vdd)
                self.vout += (kept + returned) / p.cout
                window += kept + returned
                back += returned
            else:
                pump.idle()
        points += landing(p, start, window, drain)
        self.vout -= drain * p.t_shot / p.cout
        points.append((period, self.vout))

        # the window closes at the rising edge: the backflow leaves vout before the decision
        self.vout -= back / p.cout
        points.append((period, self.vout))

        # the comparator decides on vout as it is after its delay; a decision slower than half
        # a clock misses the falling edge
        decision = self.decide(self.vout - drain * p.delay / p.cout)
        sampled = decision if p.delay < period / 2 else self.last
        self.last = decision
        return points, sampled


def landing(p, start, charge, drain):
    """Trace points inside the window from start: the shots' charge lands through M3 with the
    time constant of Ron3 and n2 in series with vout, while the load and the divider drain vout."""
    t_open = 1 / p.f - p.t_shot
    tau = p.ron3 * series(p.c2 + p.cs2, p.cout)
    if charge <= 0:
        return []
    if tau == 0:
        return [(t_open, start + charge / p.cout)]
    landed = 1 - math.exp(-p.t_shot / tau)
    times = [tau, 2 * tau, 4 * tau]
    if drain > 0 and charge > tau * landed * drain:
        times.append(tau * math.log(charge / (tau * landed * drain)))
    return [(t_open + x, start + (charge * (1 - math.exp(-x / tau)) / landed - drain * x) / p.cout)
            for x in sorted(times) if 0 < x < p.t_shot]


def regulate(p, iload, clocks=240, settle=40, offset=None, vdd_wave=None):
    """Mean, peak to peak and shots of vout over clocks - settle clocks from a pre-charged
    2.0 V output, with the controller's rules and both slices; vdd_wave(k) gives the supply in
    clock k."""
    rail = Rail(p, 2.0, offset)
    ctl = Controller()
    ctl.strong = True
    low = rail.last
    area = 0.0
    low_v, high_v = math.inf, -math.inf
    shots, doubles = 0, 0
    supply = 0.0
    for k in range(clocks):
        shot_a, shot_b = ctl.clock(low)
        vdd = p.vdd if vdd_wave is None else vdd_wave(k)
        before = sum(s.supply for s in rail.slices)
        points, low = rail.clock(shot_a, shot_b, iload, vdd)
        if k >= settle:
            for (t0, v0), (t1, v1) in zip(points, points[1:]):
                area += (v0 + v1) / 2 * (t1 - t0)
            low_v = min(low_v, *(v for _, v in points))
            high_v = max(high_v, *(v for _, v in points))
            shots += shot_a + shot_b
            doubles += shot_a and shot_b
            supply += sum(s.supply for s in rail.slices) - before
    span = (clocks - settle) / p.f
    mean = area / span
    q_out = iload * span
    q_dd = 3 * q_out + shots * p.q_ovh + p.i_fixed * span
    return {
        "vout_mean_v": mean,
        "ripple_mv": 1e3 * (high_v - low_v),
        "shots": shots,
        "double_shots": doubles,
        "eff_pct": 100 * mean * q_out / (p.vdd * q_dd),
        "idd_ua": 1e6 * q_dd / span,
        "core_supply_pc": 1e12 * supply,
    }


# the ripple bench's first rising edge after its pre-charge switch opens, on the wave's time
RIPPLE_START = 1.125e-6


def supply_square(p, amplitude=0.05, period=1e-6, start=RIPPLE_START):
    """vdd in clock k with a square wave of amplitude peak to peak about it, high for the first
    half of each period; start is the wave's time at clock 0's rising edge. Each clock takes
    the level of its window, because the wave's edges fall on falling clock edges."""
    def vdd(k):
        t = start + (k + 1) / p.f - p.t_shot / 2
        return p.vdd + (amplitude / 2 if (t % period) < period / 2 else -amplitude / 2)
    return vdd
