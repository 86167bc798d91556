"""reg bench: shots, the load charge a shot and the skip-only supply current.

A shot is one delivery phase (xdut.a_p2 or xdut.b_p2 high) of one slice. The skip-only current
is the supply charge over the clocks in which no slice fired. benches/reg.py calls clocks() with
the rail's own supply charge; further charges on time points of their own add to it.
"""
import numpy as np

TCLK = 50e-9
CLOCKS = 200


def clocks(t, a_p2, b_p2, charges, vdd, iload, t0):
    """Figures of the 200 clocks from t0. charges: (time, cumulative charge in C) pairs, summed."""
    shots = 0
    skip_q, skip_t = 0.0, 0.0
    for k in range(CLOCKS):
        a, b = t0 + k * TCLK, t0 + (k + 1) * TCLK
        sel = (t >= a) & (t <= b)
        if not sel.any():
            raise ValueError(f"no time point in clock {k} of the window ({a:.4g} to {b:.4g} s)")
        fired = sum(int(np.max(phase[sel]) > vdd / 2) for phase in (a_p2, b_p2))
        shots += fired
        if fired == 0:
            skip_q += sum(np.interp(b, tq, q) - np.interp(a, tq, q) for tq, q in charges)
            skip_t += TCLK
    found = {"shots": shots}
    if shots:
        found["q_shot_pc"] = iload * CLOCKS * TCLK / shots * 1e12
    if skip_t > 0:
        found["idd_skip_ua"] = skip_q / skip_t * 1e6
    return found
