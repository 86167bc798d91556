import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import fields
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import rawfile  # noqa: E402
from model import pump  # noqa: E402

DECKS = ROOT / "benches" / "model"
CONTROLLER = ROOT / "netlist" / "ctrl_cells.sp"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

F_CLK = 20e6
T_CLK = 1 / F_CLK
VREF = 1.0
LOAD = 50e-6
OPEN_LOOP_CLOCKS = 12
AVERAGED_CLOCKS = 4
BACKFLOW_SETTLED = 5e-9

# ngspice lines that void a run
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                     r"Unable to open input file|^Too (few|many) parameters for subcircuit|measure.*failed", re.M)


class SimulationError(Exception):
    pass


# measurement helpers

def crossings(t, v, level, rising):
    """Times at which v passes level upward (rising) or downward, interpolated between points."""
    s = np.asarray(v, dtype=float) - level
    if rising:
        index = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        index = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    share = s[index] / (s[index] - s[index + 1])
    return t[index] + share * (t[index + 1] - t[index])


def at(t, v, when):
    if not t[0] - 1e-12 <= when <= t[-1] + 1e-12:
        raise SimulationError(f"no sample at {when:.4g} s (run from {t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(when, t, v))


def last_before(times, limit, what):
    earlier = [x for x in times if x < limit]
    if not earlier:
        raise SimulationError(f"no {what} before {limit:.4g} s")
    return earlier[-1]


def bracket(points, target):
    """The two neighbouring points of a curve, sorted by voltage, whose currents lie on either side of
    target, and the voltage at target between them."""
    ordered = sorted(points)
    for (v0, i0), (v1, i1) in zip(ordered, ordered[1:]):
        if (i0 - target) * (i1 - target) <= 0 and i0 != i1:
            return v0 + (target - i0) * (v1 - v0) / (i1 - i0), (v0, i0), (v1, i1)
    raise SimulationError(f"no two open-loop points bracket {target * 1e6:g} uA: "
                          + ", ".join(f"{v:.3f} V {i * 1e6:.2f} uA" for v, i in ordered))


# running ngspice

class Runs:
    """Runs the decks of benches/model with the corner's header and the cells' netlist."""

    def __init__(self, workdir, header, netlist, vdd):
        self.work = Path(workdir)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = float(vdd)
        self.text = self.netlist.read_text()
        self.extracted = not re.search(r"(?im)^\.subckt\s+pumpslice\b", self.text)
        self.seconds = {}
        self.probed = self.work / "cells_probed.spice"
        self.probed.parent.mkdir(parents=True, exist_ok=True)
        self.probed.write_text(with_probes(self.text, self.extracted))

    def names(self, text):
        """Inner nodes written as in the schematic (xcore.xa.xm1.a), renamed for an extracted core."""
        if not self.extracted:
            return text
        text = text.replace("v.xcore.xa.vs3m2", "v.xcore.vs3m2a").replace("v.xcore.xa.vs3m3", "v.xcore.vs3m3a")
        return re.sub(r"(?i)(?<![\w.])(xcore\.)((?:x\w*\.)+)", lambda match: match[1] + match[2].replace(".", "_"), text)

    def run(self, name, deck, params=None, expect=(), raw=None, netlist=None, includes=(), minutes=10):
        folder = self.work / name
        folder.mkdir(parents=True, exist_ok=True)
        lines = (DECKS / deck).read_text().split("\n")
        body = lines[1:]
        while body and body[-1].strip().lower() in ("", ".end"):
            body.pop()
        text = [lines[0], f'.include "{self.header}"', f'.include "{netlist or self.netlist}"',
                *(f'.include "{path}"' for path in includes), self.names("\n".join(body)),
                *(f".param {key}={value:.9g}" for key, value in (params or {}).items()), ".end", ""]
        (folder / "run.sp").write_text("\n".join(text))
        start = time.monotonic()
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                  timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
        self.seconds[name] = time.monotonic() - start
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        bad = [line.strip() for line in log.split("\n") if FAILURE.search(line)]
        if "Transient op" in log:
            bad.append("the operating point converged only by ngspice's transient fallback")
        if done.returncode or bad:
            raise SimulationError(f"{name}: ngspice failed ({'; '.join(bad[:2]) or f'exit code {done.returncode}'}); see {folder}/run.log")
        values = {}
        for key in expect:
            found = re.findall(rf"(?m)^{key}\s*=\s*(\S*)", done.stdout)
            if not found:
                raise SimulationError(f"{name}: ngspice printed no {key}; see {folder}/run.log")
            try:
                values[key] = float(found[-1])
            except ValueError:
                raise SimulationError(f"{name}: {key} = {found[-1]!r} is not a number") from None
            if not math.isfinite(values[key]):
                raise SimulationError(f"{name}: {key} is {values[key]}")
        if raw:
            try:
                values["vectors"] = rawfile.read(folder / raw)
            except (OSError, ValueError) as error:
                raise SimulationError(f"{name}: can't read {raw}: {error}") from None
        return values


def with_probes(text, extracted):
    """The cells' netlist with a 0 V source between S3 of slice a's M2 and M3 and vss."""
    if extracted:
        lines, found = [], {2: 0, 3: 0}
        for line in text.split("\n"):
            words = line.split()
            if len(words) > 5 and words[0][0] in "xX" and words[5].lower() == "sg13_hv_nmos":
                for k in found:
                    ends = [words[1].lower(), words[3].lower()]
                    if sorted(ends) == sorted([f"xa_xm{k}_b", "vss"]):
                        words[1 + 2 * ends.index("vss")] = f"s3m{k}a"
                        line = " ".join(words)
                        found[k] += 1
            if re.match(r"(?i)\.ends\s+pumpcore\b", line.strip()):
                lines += [f"Vs3m{k}a s3m{k}a vss 0" for k in found]
            lines.append(line)
        if not all(found.values()):
            raise SimulationError(f"no S3 device found on xa_xm2_b or xa_xm3_b in the extracted core: {found}")
        return "\n".join(lines)
    out, inside = [], False
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == "pumpslice"
        if inside and words and words[0].lower() in ("xm2", "xm3"):
            k = words[0][-1]
            if words[4].lower() != "vss":
                raise SimulationError(f"pumpslice: {words[0]} has no vss port where it is expected")
            words[4] = f"s3m{k}"
            line = " ".join(words)
            out.append(f"Vs3m{k} s3m{k} vss 0")
        out.append(line)
    if not any(line.startswith("Vs3m3") for line in out):
        raise SimulationError("pumpslice: no Xm2 and Xm3 to probe")
    return "\n".join(out)


def switch_cells(text, extracted):
    """Subcircuits switch1 to switch3 (d g e) holding slice a's M1, M2 and M3 as drawn."""
    ends = {1: ("vdd", "a_n1"), 2: ("a_n1", "a_n2"), 3: ("a_n2", "vout")}
    cells = []
    for k, (d, e) in ends.items():
        devices = []
        if extracted:
            for line in text.split("\n"):
                words = line.split()
                if len(words) > 5 and words[0][0] in "xX" and words[2].lower() == f"xa_xm{k}_a" \
                        and words[5].lower() == "sg13_hv_nmos":
                    nodes = {d: "d", e: "e"}
                    if {words[1].lower(), words[3].lower()} != {d, e} or words[4].lower() != d:
                        raise SimulationError(f"M{k} finger {words[0]} is not between {d} and {e} with its bulk on {d}")
                    devices.append(" ".join([f"xf{len(devices)}", nodes[words[1].lower()], "g", nodes[words[3].lower()], "d",
                                             *words[5:]]))
        else:
            match = re.search(rf"(?im)^xm{k}\s+.*\bbootsw\b(.*)$", text)
            size = dict(re.findall(r"(\w+)=(\S+)", match[1])) if match else {}
            if not {"wm", "lm", "nm"} <= set(size):
                raise SimulationError(f"pumpslice: no size for M{k}")
            devices.append(f"xf0 d g e d sg13_hv_nmos w={size['wm']} l={size['lm']} ng={size['nm']}")
        if not devices:
            raise SimulationError(f"no device of M{k} (gate xa_xm{k}_a) in the core's netlist")
        cells += [f".subckt switch{k} d g e", *devices, f".ends switch{k}"]
    return "\n".join(cells) + "\n"


# the blocks

def open_loop(runs, name, vout, shots=True):
    """Pump core, drivers and phases with vout held; figures of the last clocks."""
    got = runs.run(name, "openloop.sp", {"vout": vout, "shots": int(shots), "nclk": OPEN_LOOP_CLOCKS},
                   raw="openloop.raw", netlist=runs.probed)
    vec = got["vectors"]
    t = vec["time"]
    end = OPEN_LOOP_CLOCKS * T_CLK
    if abs(t[-1] - end) > 1e-12:
        raise SimulationError(f"{name}: the run ended at {t[-1]:.4g} s, not {end:.4g} s")

    def mean(key, clocks, first=0):
        q = 1e-9 * vec[key]
        stop = end - first * T_CLK
        return (at(t, q, stop) - at(t, q, stop - clocks * T_CLK)) / (clocks * T_CLK)

    result = {"vout": vout, "idd": mean("v(qdd)", AVERAGED_CLOCKS), "iout": mean("v(qout)", AVERAGED_CLOCKS),
              "qb2": mean("v(qb2)", AVERAGED_CLOCKS) * T_CLK, "qb3": mean("v(qb3)", AVERAGED_CLOCKS) * T_CLK}
    if not shots:
        return result

    # settling: the last two clocks against the two before
    recent, before = mean("v(qout)", 2), mean("v(qout)", 2, 2)
    result["iout_drift"] = (recent - before) / max(abs(recent), 1e-12)

    # the last shot: p2's window, and p1's conduction before it
    half = runs.vdd / 2
    p2_rise = crossings(t, vec["v(a_p2)"], half, True)
    p2_fall = crossings(t, vec["v(a_p2)"], half, False)
    p1_rise = crossings(t, vec["v(a_p1)"], half, True)
    p1_fall = crossings(t, vec["v(a_p1)"], half, False)
    fall = last_before(p2_fall, end, "fall of p2")
    rise = last_before(p2_rise, fall, "rise of p2")
    p1_off = last_before(p1_fall, rise, "fall of p1")
    p1_on = last_before(p1_rise, p1_off, "rise of p1")
    if rise < end - 2 * T_CLK or p1_on < end - 3 * T_CLK:
        raise SimulationError(f"{name}: the phases stopped before the end of the run")
    result["t_shot"] = fall - rise
    result["t_idle"] = p1_off - p1_on
    result["q_back"] = backflow(t, 1e-9 * vec["v(qout)"], fall)

    n1, n2, vdd = vec["v(a_n1)"], vec["v(a_n2)"], vec["v(vdd)"]
    a1, a2, a3 = (vec[f"v({runs.names(f'xcore.xa.xm{k}.a')})".lower()] for k in (1, 2, 3))
    result["vphi1"] = at(t, vec["v(a_b1)"], rise) - at(t, vec["v(a_b1)"], fall)
    result["vphi2"] = at(t, vec["v(a_b2)"], fall) - at(t, vec["v(a_b2)"], rise)

    # end of transfer, as the bootsw bench takes it: gate minus output, input voltage
    result["m1"] = {"ae": at(t, a1 - n1, fall), "d": at(t, vdd, fall), "e": at(t, n1, fall)}
    result["m2"] = {"ae": at(t, a2 - n2, p1_off), "d": at(t, n1, p1_off), "e": at(t, n2, p1_off)}
    result["m3"] = {"ae": at(t, a3 - vout, fall), "d": at(t, n2, fall), "e": vout}

    # top plates on both sides of the dead time after the shot, when every switch is off
    after = min(x for x in p1_rise if x > fall) if any(x > fall for x in p1_rise) else fall + 1.5e-9
    result["levels"] = {"before": {"n1": at(t, n1, fall), "n2": at(t, n2, fall), "b1": 0.0, "b2": runs.vdd},
                        "after": {"n1": at(t, n1, after), "n2": at(t, n2, after), "b1": runs.vdd, "b2": 0.0}}
    return result


def backflow(t, q_out, fall):
    """Charge a slice gives back from vout as b2 falls at the end of p2, from the output charge
    of both slices. S3 has pulled M3's gate down a few ns after the fall, and q_out is flat from
    there to the next window."""
    return (at(t, q_out, fall) - at(t, q_out, fall + BACKFLOW_SETTLED)) / 2


def capacitances(runs, levels, vout):
    """C and Cs of slice a's two stages, each the mean of its values on both sides of the step."""
    found = []
    for side in ("before", "after"):
        bias = dict(levels[side], vout=vout)
        got = runs.run(f"caps_{side}", "caps.sp", bias, expect=("ctot1", "cfly1", "ctot2", "cfly2"))
        found.append(got)
    c1 = sum(g["cfly1"] for g in found) / 2
    c2 = sum(g["cfly2"] for g in found) / 2
    cs1 = sum(g["ctot1"] - g["cfly1"] for g in found) / 2
    cs2 = sum(g["ctot2"] - g["cfly2"] for g in found) / 2
    for name, value in (("c1", c1), ("c2", c2), ("cs1", cs1), ("cs2", cs2)):
        if value <= 0:
            raise SimulationError(f"caps: {name} = {value:.4g} F")
    return {"c1": c1, "cs1": cs1, "c2": c2, "cs2": cs2}


def on_resistances(runs, drive):
    cells = runs.work / "switches.spice"
    cells.write_text(switch_cells(runs.text, runs.extracted))
    # gate to output terminal as at the end of transfer, 5 mV from input to output
    params = {"vds": 5e-3}
    for k in (1, 2, 3):
        point = drive[f"m{k}"]
        params[f"vd{k}"] = point["d"]
        params[f"vg{k}"] = point["d"] - params["vds"] + point["ae"]
    got = runs.run("switches", "switches.sp", params, expect=("ron1", "ron2", "ron3"), includes=[cells])
    for k in (1, 2, 3):
        if got[f"ron{k}"] <= 0:
            raise SimulationError(f"switches: ron{k} = {got[f'ron{k}']:.4g} ohm")
    return {f"ron{k}": got[f"ron{k}"] for k in (1, 2, 3)}


def output(runs):
    got = runs.run("output", "output.sp", {"vout": 2.0}, expect=("ratio", "idiv", "cout"))
    if not 0.4 < got["ratio"] < 0.6 or got["cout"] <= 0 or got["idiv"] <= 0:
        raise SimulationError(f"output: ratio {got['ratio']:.5g}, cout {got['cout']:.4g} F, idiv {got['idiv']:.4g} A")
    return got["ratio"], got["idiv"], got["cout"]


def trip(runs, name, params):
    """fb - vref_f at the first decision with q = 0 on a rising ramp and at the one before, and the
    vout ramp's value at that decision."""
    vec = runs.run(name, "comparator.sp", params, raw="comparator.raw")["vectors"]
    t, q = vec["time"], vec["v(q)"]
    low = [x for x in crossings(t, q, 0.2 * runs.vdd, False) if x > 0.15e-6]
    if not low:
        raise SimulationError(f"{name}: q never fell, so the trip lies above the ramp")
    decision = T_CLK * math.floor(low[0] / T_CLK)
    if decision < 0.3e-6:
        raise SimulationError(f"{name}: q fell at the start of the ramp, so the trip lies below it")
    difference = vec["v(fb)"] - vec["v(vref_f)"]
    offset = (at(t, difference, decision - 0.5e-9) + at(t, difference, decision - T_CLK - 0.5e-9)) / 2
    ramp = params["vlo"] + (params["vhi"] - params["vlo"]) * (decision - 0.2e-6) / params["tramp"]
    return offset, ramp


def comparator(runs, ratio):
    """Nominal offset (fb side, as the model adds it to fb), decision delay at 2 mV of overdrive,
    and the comparator's supply current with its clock charge."""
    coarse = {"mode": 0, "vlo": 1.97, "vhi": 2.03, "tramp": 1.2e-6, "tstop": 1.45e-6}
    measured, ramp = trip(runs, "comparator_coarse", coarse)
    fine = {"mode": 0, "vlo": ramp - 6e-3, "vhi": ramp + 6e-3, "tramp": 2e-6, "tstop": 2.3e-6}
    measured, ramp = trip(runs, "comparator_fine", fine)

    # steps of 2 mV at fb about the trip
    clocks = 12
    vec = runs.run("comparator_delay", "comparator.sp", {"mode": 1, "vtrip": ramp, "vstep": 2e-3 / ratio,
                   "tstop": (clocks + 0.5) * T_CLK}, raw="comparator.raw")["vectors"]
    t = vec["time"]
    half = runs.vdd / 2
    clock = crossings(t, vec["v(clk)"], half, True)
    edges = sorted([(x, True) for x in crossings(t, vec["v(q)"], half, True)]
                   + [(x, False) for x in crossings(t, vec["v(q)"], half, False)])
    delays, overdrive = {True: [], False: []}, []
    difference = vec["v(fb)"] - vec["v(vref_f)"]
    for edge in clock:
        if edge < 3 * T_CLK:
            continue
        after = [(x, rising) for x, rising in edges if edge < x < edge + T_CLK / 2]
        if len(after) != 1:
            raise SimulationError(f"comparator_delay: {len(after)} edges of q after the clock at {edge:.4g} s")
        delays[after[0][1]].append(after[0][0] - edge)
        overdrive.append(abs(at(t, difference, edge - 0.6e-9) - measured))
    if len(delays[True]) < 3 or len(delays[False]) < 3:
        raise SimulationError("comparator_delay: q did not toggle on every clock")
    span = (2 * T_CLK, clocks * T_CLK)
    supply = (at(t, 1e-9 * vec["v(qc)"], span[1]) - at(t, 1e-9 * vec["v(qc)"], span[0])) / (span[1] - span[0])
    clock_pin = (at(t, 1e-9 * vec["v(qk)"], span[1]) - at(t, 1e-9 * vec["v(qk)"], span[0])) / (span[1] - span[0])
    # The model adds its offset to fb, so a comparator that trips with fb above vref_f has a
    # negative one.
    return {"offset": -measured, "delay": max(max(delays[True]), max(delays[False])),
            "overdrive": float(np.mean(overdrive)), "icmp": supply, "icmp_clock": clock_pin, "vout_trip": ramp}


def controller(runs, sup=0):
    """The kit cells' supply current and clock-pin current in regulation, in 3x (sup = 0) or 2x."""
    root = os.environ.get("PDK_ROOT", "")
    cells = Path(root) / STDCELLS
    if not cells.is_file():
        raise SimulationError(f"no standard-cell netlist at {cells} (PDK_ROOT={root!r})")
    vec = runs.run("controller", "controller.sp", {"sup": sup}, raw="controller.raw",
                   includes=[CONTROLLER, cells])["vectors"]
    t = vec["time"]
    start, stop = 25e-9 + 28 * T_CLK, 25e-9 + 40 * T_CLK
    if at(t, vec["v(ready)"], start) < runs.vdd / 2 or at(t, vec["v(byp)"], start) > runs.vdd / 2:
        raise SimulationError("controller: not in regulation (ready low or byp high) at the measured clocks")
    idd = 10e-12 * (at(t, vec["v(qdd)"], stop) - at(t, vec["v(qdd)"], start)) / (stop - start)
    iclk = 10e-12 * (at(t, vec["v(qclk)"], stop) - at(t, vec["v(qclk)"], start)) / (stop - start)
    return idd, iclk


def measure(workdir, header=None, netlist=None, vdd=None):
    """Every parameter of model.pump.Params at the corner of the header, with the open-loop points."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    vdd = vdd or os.environ.get("SIGNOFF_VDD")
    if not (header and netlist and vdd):
        raise SimulationError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set (run under signoff)")
    runs = Runs(workdir, header, netlist, vdd)
    vdd = runs.vdd

    # open loop at 2.0 V, and the same clocks with no shot
    main = open_loop(runs, "openloop_2v0", 2.0)
    idle = open_loop(runs, "openloop_idle", 2.0, shots=False)

    params = {"vdd": vdd, "f": F_CLK, "vref": VREF, "vphi1": main["vphi1"], "vphi2": main["vphi2"],
              "t_shot": main["t_shot"], "t_idle": main["t_idle"], "q_back": main["q_back"]}
    params |= capacitances(runs, main["levels"], 2.0)
    params |= on_resistances(runs, main)
    ratio, idiv, cout = output(runs)
    params |= {"ratio": ratio, "cout": cout, "i_div": idiv}
    cmp = comparator(runs, ratio)
    params |= {"offset": cmp["offset"], "delay": cmp["delay"]}
    ictrl, ictrl_clock = controller(runs)

    # supply: a slice shot beyond 3 x its output charge, and what every clock draws
    q_out = main["iout"] * T_CLK / 2
    params["q_ovh"] = (main["idd"] - idle["idd"]) * T_CLK / 2 - 3 * q_out
    # The divider draws from vout, which the pump supplies at three times the charge from vdd.
    fixed = {"clock_path": idle["idd"], "comparator": cmp["icmp"] + cmp["icmp_clock"],
             "divider": 3 * idiv, "controller": ictrl + ictrl_clock}
    params["i_fixed"] = sum(fixed.values())

    # open-loop points about 50 uA: a guess from the ideal output resistance 1/(f C), then one
    # just past the secant's estimate, on the far side from the guess
    points = {2.0: main}
    guess = round(2.0 + (main["iout"] - LOAD) / (F_CLK * params["c1"]), 3)
    if abs(guess - 2.0) < 0.02:
        guess = 2.0 + math.copysign(0.1, main["iout"] - LOAD)
    points[guess] = open_loop(runs, f"openloop_{guess:.3f}", guess)
    slope = (points[guess]["iout"] - main["iout"]) / (guess - 2.0)
    if slope >= 0:
        raise SimulationError(f"open loop: the current does not fall with vout ({main['iout']:.4g} A at 2.0 V, "
                              f"{points[guess]['iout']:.4g} A at {guess} V)")
    estimate = guess + (LOAD - points[guess]["iout"]) / slope
    third = round(estimate + math.copysign(0.03, estimate - guess), 3)
    if third not in points:
        points[third] = open_loop(runs, f"openloop_{third:.3f}", third)
    ol = [[v, points[v]["iout"]] for v in sorted(points)]
    nearest = sorted(sorted(points, key=lambda v: abs(points[v]["iout"] - LOAD))[:2])
    try:
        vout_50u, low, high = bracket([(v, points[v]["iout"]) for v in nearest], LOAD)
    except SimulationError:
        vout_50u, low, high = bracket([tuple(point) for point in ol], LOAD)

    # bootstrap charge at the operating point of the 50 uA output, between the bracketing runs
    share = (vout_50u - low[0]) / (high[0] - low[0])
    for key in ("qb2", "qb3"):
        params[key] = points[low[0]][key] + share * (points[high[0]][key] - points[low[0]][key])
        if params[key] < 0:
            raise SimulationError(f"{key} = {params[key]:.4g} C")
    if params["q_back"] < 0:
        raise SimulationError(f"q_back = {params['q_back']:.4g} C: vout gained charge after the window closed")

    missing = [field.name for field in fields(pump.Params) if not math.isfinite(params.get(field.name, math.nan))]
    if missing:
        raise SimulationError(f"no value for {', '.join(missing)}")
    result = dict(params)
    result["ol_points"] = ol
    result["ol_vout_50u"] = vout_50u
    result["detail"] = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "extracted_core": runs.extracted,
        "i_fixed_parts": fixed, "divider_current": idiv, "comparator_overdrive": cmp["overdrive"],
        "comparator_vout_trip": cmp["vout_trip"], "gate_drive": {k: main[k] for k in ("m1", "m2", "m3")},
        "iout_drift": {f"{v:.3f}": points[v]["iout_drift"] for v in points},
        "qb_points": {f"{v:.3f}": [points[v]["qb2"], points[v]["qb3"]] for v in points},
        "idd_2v0": main["idd"], "idd_idle": idle["idd"], "seconds": runs.seconds,
    }
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("blocks: SIGNOFF_DIR is not set (run under signoff)")
    try:
        result = measure(folder)
    except SimulationError as error:
        sys.exit(f"blocks: {error}")
    except KeyError as error:
        sys.exit(f"blocks: a run wrote no vector {error}")
    Path(folder, "params.json").write_text(json.dumps(result, indent=2) + "\n")
    print(f"ol_vout_50u_v = {result['ol_vout_50u']:.5g}")


if __name__ == "__main__":
    main()
