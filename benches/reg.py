"""reg bench: the rail in regulation with the controller as RTL, and the controller's kit cells in
regulation at the same corner, so that efficiency and supply current count them.

The rail runs benches/reg.sp (run.sp, reg.raw in $SIGNOFF_DIR). Efficiency counts the energy left
on vout's capacitance over the window (benches/reg_post.py), with that capacitance measured at the
corner by benches/model/output.sp (cells/output/ in $SIGNOFF_DIR). At the load of the efficiency
and supply-current rows, the controller's kit cells then run benches/model/controller.sp, the
regulation pattern of the ctrlpower bench after a start-up from pd, in the gear that the rail spent
most of the window in, and their supply current and the charge of their clock pin are added over
the window. The bench prints that share (gear_2x_pct) and the gear changes in the window. At
5 uA the bench prints the rail's figures with the controller as RTL.
"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import rawfile  # noqa: E402
import reg_post  # noqa: E402

COSIM = ROOT / "build" / "ctrl.vvp"
CELLS_LOAD = 50e-6
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")


class BenchError(Exception):
    pass


def environment():
    names = ("DIR", "HEADER", "NETLIST", "VDD", "TEMP", "ILOAD")
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set (run under signoff, with at = {{iload = ...}})")
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def number(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise BenchError(f"{text!r} is not a number")
    suffix = match[2].lower()
    scale = next((value for key, value in (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6),
                                           ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12)) if suffix.startswith(key)), 1)
    return float(match[1]) * scale


def deck_body(path, folder, top=True):
    """A deck's lines with the project's .include files read in, less its title and .end.

    The controller's Icarus image is linked into the run folder, because ngspice lowers the case
    of a path in sim_args and Icarus then finds no file.
    """
    lines = path.read_text().split("\n")
    if top:
        lines = lines[1:]
    body = []
    for line in lines:
        text = line.replace("$ROOT", str(ROOT))
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", text, re.I)
        if match:
            body += deck_body((path.parent / match[1]).resolve(), folder, top=False)
        elif text.strip().lower() != ".end":
            body.append(text)
    text = "\n".join(body)
    if "ivlng" in text:
        if not COSIM.is_file():
            raise BenchError(f"no {COSIM} (make build/ctrl.vvp)")
        link = folder / "ctrl.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(COSIM)
        text = re.sub(r'(sim_args\s*=\s*\[\s*")[^"]*ctrl\.vvp"', r'\1./ctrl.vvp"', text)
    return text.split("\n")


def rail(env, folder):
    """The rail deck in the run folder; the values it prints, and its seconds."""
    path = BENCHES / "reg.sp"
    lines = [path.read_text().split("\n", 1)[0], f'.include "{env["header"]}"', f'.include "{env["netlist"]}"',
             *deck_body(path, folder), f".param iload={env['iload']}", ".end", ""]
    (folder / "run.sp").write_text("\n".join(lines))
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - start
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line.strip() for line in log.split("\n") if blocks.FAILURE.search(line)]
    if done.returncode or bad:
        raise BenchError(f"rail: ngspice failed ({'; '.join(bad[:2]) or f'exit code {done.returncode}'}); see {folder}/run.log")
    used = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if used != {float(env["temp"])}:
        raise BenchError(f"rail: ran at {sorted(used)} C, not the corner's {env['temp']} C")
    values = {}
    for key in ("vout_mean_v", "iload_avg", "t0_s", "t1_s", "tend_s", "q_rail_pc", "e_rail_pj"):
        found = re.findall(rf"(?m)^{key}\s*=\s*(\S+)", done.stdout)
        if not found:
            raise BenchError(f"rail: ngspice printed no {key}; see {folder}/run.log")
        values[key] = number(found[-1])
    return values, seconds


def run(env):
    folder = Path(env["dir"])
    vdd, iload = float(env["vdd"]), number(env["iload"])

    # rail, controller as RTL
    got, rail_s = rail(env, folder)
    t0, t1 = got["t0_s"], got["t1_s"]
    span = t1 - t0
    if abs(got["tend_s"] - t1) > 1e-12:
        raise BenchError(f"rail: the transient ended at {got['tend_s']:.6g} s, not at t1 = {t1:.6g} s")
    if abs(got["iload_avg"] - iload) > 0.01 * iload:
        raise BenchError(f"rail: the load drew {got['iload_avg'] * 1e6:.4g} uA, not the {env['iload']} asked")
    idd_rail = got["q_rail_pc"] * 1e-12 / span

    # vout's capacitance at this corner
    try:
        runs = blocks.Runs(folder / "cells", env["header"], env["netlist"], vdd)
        cout = blocks.output(runs)[2]
    except blocks.SimulationError as error:
        raise BenchError(f"cout: {error}") from None

    try:
        waves = rawfile.read(folder / "reg.raw")
        stored = reg_post.stored_energy(waves["time"], waves["v(vout)"], cout, t0, t1)
        found = {"vout_mean_v": got["vout_mean_v"],
                 "eff_rtl_pct": reg_post.efficiency(got["vout_mean_v"], got["iload_avg"], span, stored,
                                                    got["e_rail_pj"] * 1e-12),
                 "idd_rail_ua": 1e6 * idd_rail, "e_stored_pj": 1e12 * stored, "cout_pf": 1e12 * cout}
        found |= reg_post.gear(waves["time"], waves["v(xdut.gear)"], vdd, t0, t1)
        found |= reg_post.clocks(waves["time"], waves["v(xdut.a_p2)"], waves["v(xdut.b_p2)"],
                                 [(waves["time"], 1e-9 * waves["v(qdd)"])], vdd, iload, t0)
    except (OSError, KeyError, ValueError) as error:
        raise BenchError(f"rail: reg.raw: {error}") from None
    found["rail_s"] = rail_s
    if abs(iload - CELLS_LOAD) > 1e-3 * CELLS_LOAD:
        return found

    # the controller's kit cells in regulation at this corner, in the gear the rail ran in
    start = time.monotonic()
    try:
        idd_cells, iclk = blocks.controller(runs, sup=int(found["gear_2x_pct"] > 50))
    except blocks.SimulationError as error:
        raise BenchError(f"cells: {error}") from None
    cells = idd_cells + iclk
    found |= {"eff_pct": reg_post.efficiency(got["vout_mean_v"], got["iload_avg"], span, stored,
                                             got["e_rail_pj"] * 1e-12 + vdd * cells * span),
              "idd_ua": 1e6 * (idd_rail + cells), "idd_cells_ua": 1e6 * cells,
              "cells_s": time.monotonic() - start}
    if "idd_skip_ua" in found:
        found["idd_skip_ua"] += 1e6 * cells
    return found


def main():
    try:
        found = run(environment())
    except BenchError as error:
        sys.exit(f"reg: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if "idd_skip_ua" not in found:
        print("# no clock without a shot in the window: idd_skip_ua not measured at this load")
    if "eff_pct" not in found:
        print("# the controller's cells are counted at 50 uA only, the load of the efficiency and supply rows")


if __name__ == "__main__":
    main()
