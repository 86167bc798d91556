"""reg bench: efficiency with the stored energy, shots, the load charge a shot and the skip-only
supply current.

A pulse-skipping rail ends a window at another point of its skip pattern than where it began, so
the energy left on vout's capacitance, 1/2 C (V1^2 - V0^2), is counted with the energy delivered
to the load. A shot is one delivery phase (xdut.a_p2 or xdut.b_p2 high) of one slice. The
skip-only current is the supply charge over the clocks in which no slice fired. benches/reg.py
calls clocks() with the rail's own supply charge; further charges on time points of their own add
to it.
"""
import numpy as np

TCLK = 50e-9
CLOCKS = 200


def stored_energy(t, vout, cout, t0, t1):
    """Energy in J put on vout's capacitance cout from t0 to t1."""
    if not (np.isfinite(cout) and cout > 0):
        raise ValueError(f"vout's capacitance is {cout!r} F")
    if len(t) != len(vout) or not len(t) or t[0] > t0 or t[-1] < t1 - 1e-12:
        raise ValueError(f"vout does not cover the window {t0:.6g} to {t1:.6g} s")
    v0, v1 = np.interp([t0, t1], t, vout)
    if not (np.isfinite(v0) and np.isfinite(v1)):
        raise ValueError("vout is not a number at the window's ends")
    return 0.5 * cout * (v1 ** 2 - v0 ** 2)


def efficiency(vout_mean, iload, span, e_stored, e_supply):
    """Per cent of the supply energy e_supply that reached the load or stayed on vout."""
    if not e_supply > 0:
        raise ValueError(f"supply energy {e_supply!r} J")
    return 100 * (vout_mean * iload * span + e_stored) / e_supply


def gear(t, level, vdd, t0, t1):
    """Share in per cent of the window t0 to t1 that the controller's gear output spent in 2x
    (high), and the number of times it changed there."""
    if len(t) != len(level) or not len(t) or t[0] > t0 or t[-1] < t1 - 1e-12:
        raise ValueError(f"gear does not cover the window {t0:.6g} to {t1:.6g} s")
    if not np.all(np.isfinite(level)):
        raise ValueError("gear is not a number")
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise ValueError("no time points in the window")
    ts, high = t[sel], (level[sel] > vdd / 2).astype(float)
    share = 100 * np.sum(high[:-1] * np.diff(ts)) / (ts[-1] - ts[0])
    return {"gear_2x_pct": share, "gear_changes": int(np.count_nonzero(np.diff(high)))}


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
