"""reg bench, after ngspice: shots, the load charge a shot and the skip-only supply current.

A shot is one delivery phase (xdut.a_p2 or xdut.b_p2 high) of one slice. The skip-only current
is the supply charge (the deck's integrator qdd, 1 nF) over the clocks in which no slice fired.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402


def param(deck, name):
    """Last numeric .param value of name in the run deck (signoff's overrides come last)."""
    val = None
    for m in re.finditer(rf"\b{name}\s*=\s*([0-9.eE+-]+)([a-zA-Z]*)", deck):
        scale = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "f": 1e-15}
        val = float(m.group(1)) * scale[m.group(2).lower()[:1]]
    if val is None:
        sys.exit(f"reg_post: no value for {name} in the run deck")
    return val


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    deck = open(os.path.join(run, "run.sp")).read()
    iload = param(deck, "iload")
    vdd = param(deck, "vdd")
    tclk = 50e-9
    t_rel = 0.1e-6 + 20 * tclk
    t0, t1 = t_rel + 40 * tclk, t_rel + 240 * tclk
    v = rawfile.read(os.path.join(run, "reg.raw"))
    t = v["time"]
    qdd = v["v(qdd)"] * 1e-9
    shots = 0
    skip_q, skip_t = 0.0, 0.0
    for k in range(200):
        a, b = t0 + k * tclk, t0 + (k + 1) * tclk
        sel = (t >= a) & (t <= b)
        fired = 0
        for ph in ("v(xdut.a_p2)", "v(xdut.b_p2)"):
            if np.max(v[ph][sel]) > vdd / 2:
                fired += 1
        shots += fired
        if fired == 0:
            skip_q += np.interp(b, t, qdd) - np.interp(a, t, qdd)
            skip_t += tclk
    print(f"shots = {shots}")
    if shots:
        print(f"q_shot_pc = {iload * (t1 - t0) / shots * 1e12:.4g}")
    if skip_t > 0:
        print(f"idd_skip_ua = {skip_q / skip_t * 1e6:.4g}")
    else:
        print("no clock without a shot in the window: idd_skip_ua not measured at this load")


if __name__ == "__main__":
    main()
