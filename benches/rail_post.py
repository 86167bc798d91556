"""rail bench, after ngspice: start-up time, overstress, wells, bypass and power-down current.

Reads the run deck (run.sp and the cells it includes) from the run folder ($SIGNOFF_DIR),
flattens it, and takes every kit device inside the rail (instance xdut): MOS (d g s b),
cap_cmim (plus minus), rhigh/rppd/rsil (1 2 bn). For each device every pair of its terminals
is checked at every time point of rail.raw; a PMOS n-well, and an NMOS bulk that is not the
substrate (an isolated p-well, whose tub is tied to it), is also paired with the substrate.
"""
import itertools
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
TWO = {"cap_cmim": 2}
RES = {"rhigh", "rppd", "rsil"}
T_PD_FALL, T_STEP1, T_PD_RISE, T_END = 0.2e-6, 4.2e-6, 11.0e-6, 13.0e-6
# regulation through the load and supply steps: after start-up and before the pd pulse, and from
# the restart's ready (about 9.5 us) on
BANDS = ((4.0e-6, 7.6e-6), (9.6e-6, 11.0e-6))
TCLK = 50e-9


def logical_lines(path, seen=None):
    """Lines of a deck with its .include files inlined and '+' continuations joined."""
    seen = seen or set()
    out = []
    for raw in open(path):
        line = raw.rstrip("\n")
        s = line.strip()
        if s.lower().startswith(".include"):
            inc = s.split(None, 1)[1].strip().strip('"\'')
            inc = os.path.join(os.path.dirname(path), inc)
            if inc not in seen:
                seen.add(inc)
                out += logical_lines(inc, seen)
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def parse(lines):
    subckts, top, cur, in_control = {}, [], None, False
    for s in lines:
        low = s.lower()
        if not s or s.startswith("*"):
            continue
        low = low.split(";")[0].strip()
        if low.startswith(".control"):
            in_control = True
        elif low.startswith(".endc"):
            in_control = False
        elif in_control:
            continue
        elif low.startswith(".subckt"):
            tok = [t for t in low.split()[1:] if "=" not in t]
            cur = {"ports": tok[1:], "body": []}
            subckts[tok[0]] = cur
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None:
            cur["body"].append(low)
        else:
            top.append(low)
    return subckts, top


def flatten(subckts, lines, path, nodemap, devices):
    for s in lines:
        if not s.startswith("x"):
            # plain C and R inside a block are wire loads or extracted parasitics, not devices
            if s[0] in "md" and path:
                raise SystemExit(f"rail_post: element {s.split()[0]} in {path} is not a kit device")
            continue
        tok = [t for t in s.split() if "=" not in t]
        name, nodes, sub = tok[0], tok[1:-1], tok[-1]
        inst = f"{path}.{name}" if path else name
        mapped = [nodemap.get(n, n if n in ("0", "gnd") else (f"{path}.{n}" if path else n))
                  for n in nodes]
        if sub in subckts:
            sc = subckts[sub]
            if len(sc["ports"]) != len(mapped):
                raise SystemExit(f"rail_post: {inst}: {len(mapped)} nodes for {sub}")
            flatten(subckts, sc["body"], inst, dict(zip(sc["ports"], mapped)), devices)
        elif sub in MOS or sub in TWO or sub in RES:
            devices.append((inst, sub, mapped))
        else:
            raise SystemExit(f"rail_post: {inst} is an unknown device {sub}")


def pairs(sub, nodes):
    if sub in MOS:
        d, g, s, b = nodes
        out = [(f"{a}-{c}", x, y) for (a, x), (c, y) in itertools.combinations(
            [("d", d), ("g", g), ("s", s), ("b", b)], 2)]
        if sub.endswith("pmos") or b not in ("0", "gnd"):
            out.append(("well-sub", b, "0"))
        return out
    if sub in TWO:
        return [("plus-minus", nodes[0], nodes[1])]
    return [("1-2", nodes[0], nodes[1]), ("1-bn", nodes[0], nodes[2]), ("2-bn", nodes[1], nodes[2])]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    subckts, top = parse(logical_lines(os.path.join(run, "run.sp")))
    dut = [s for s in top if s.startswith("xdut ")]
    if len(dut) != 1:
        sys.exit("rail_post: no single instance xdut in the run deck")
    devices = []
    flatten(subckts, dut, "", {}, devices)
    v = rawfile.read(os.path.join(run, "rail.raw"))
    t = v["time"]
    if t[-1] < T_END * 0.999:
        sys.exit(f"rail_post: the transient stopped at {t[-1]:.3g} s")
    worst = {"hv": (0.0, ""), "lv": (0.0, "")}
    well_min, well_where = 0.0, ""
    cache = {}

    def volt(n):
        if n not in cache:
            cache[n] = rawfile.node(v, n)
        return cache[n]

    for inst, sub, nodes in devices:
        kind = "lv" if "_lv_" in sub else "hv"
        for label, a, b in pairs(sub, nodes):
            dv = np.abs(volt(a) - volt(b))
            k = int(np.argmax(dv))
            if dv[k] > worst[kind][0]:
                worst[kind] = (dv[k], f"{inst} ({sub}) {label} at {t[k] * 1e6:.3f} us")
            if label == "well-sub":
                k = int(np.argmin(volt(a)))
                if volt(a)[k] < well_min:
                    well_min, well_where = volt(a)[k], f"{inst} well {a} at {t[k] * 1e6:.3f} us"
    vmax = max(worst["hv"][0], worst["lv"][0])
    print(f"devices checked: {len(devices)}")
    print(f"worst pair, any device: {max(worst.values())[1]}")
    print(f"worst pair, thin oxide: {worst['lv'][1]}")
    print(f"lowest well: {well_where or 'none below 0 V'}")
    print(f"vmax_v = {vmax:.4f}")
    print(f"lv_vmax_v = {worst['lv'][0]:.4f}")
    print(f"well_min_v = {well_min:.4f}")

    vout, vdd = v["v(vout)"], v["v(vdd)"]
    # start-up: last time before the first load step that vout is outside the band
    seg = (t >= T_PD_FALL) & (t < T_STEP1)
    ts, vs = t[seg], vout[seg]
    out = np.nonzero((vs < 1.92) | (vs > 2.08))[0]
    if len(out) and out[-1] == len(vs) - 1:
        print("start-up: vout is outside 1.92-2.08 V at the first load step")
        print(f"t_settle_us = {(T_STEP1 - T_PD_FALL) * 1e6 + 1000:.4f}")
    else:
        t_in = ts[out[-1] + 1] if len(out) else ts[0]
        print(f"t_settle_us = {(t_in - T_PD_FALL) * 1e6:.4f}")
    # bypass: vdd - vout at the end of the 16-clock hold (the 18th falling edge after pd's
    # release: two edges of reset synchroniser, then 16 of hold)
    t_hold = T_PD_FALL + 18 * TCLK
    k = int(np.searchsorted(t, t_hold))
    print(f"byp_gap_mv = {(vdd[k] - vout[k]) * 1000:.4f}")
    # band through the load and supply steps and the gear changes
    inside = np.zeros_like(t, dtype=bool)
    for start, stop in BANDS:
        inside |= (t >= start) & (t < stop)
    print(f"band_min_v = {vout[inside].min():.4f}")
    print(f"band_max_v = {vout[inside].max():.4f}")
    # gear: 1 = 2x
    if "v(xdut.gear)" in v:
        gear = v["v(xdut.gear)"] > vdd / 2
        print(f"gear_changes = {int(np.count_nonzero(gear[1:] != gear[:-1]))}")
    # power-down: mean supply current over the last microsecond
    sel = t >= T_END - 1e-6
    idd = -v["i(vdd)"]
    print(f"idd_pd_ua = {np.trapezoid(idd[sel], t[sel]) / (t[sel][-1] - t[sel][0]) * 1e6:.4f}")
    print(f"vout_pd_end_v = {vout[-1]:.4f}")


if __name__ == "__main__":
    main()
