import glob
import json
import os
import sys

import numpy as np

import pump

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
OFFSET_BOUND = 0.012


def collect(top):
    runs = {}
    for path in glob.glob(os.path.join(top, "**", "params.json"), recursive=True):
        # a planted fault's runs lie under faults/ in a signoff run folder
        if f"{os.sep}faults{os.sep}" in path:
            continue
        with open(path) as handle:
            raw = json.load(handle)
        runs[raw["corner"]] = (raw, pump.load(path))
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        sys.exit(f"model report: no params.json under {top} for {', '.join(missing)}")
    return runs


def table(runs):
    print("| corner | C1, C2 pF | Cs1, Cs2 fF | Ron M1/M2/M3 ohm | qb2, qb3 fC | offset mV | delay ns "
          "| open loop at 50 uA, transistors V | model V | error % | model mean V (5-50 uA, +-12 mV) "
          "| model efficiency % |")
    print("|" + "---|" * 12)
    for corner in CORNERS:
        raw, p = runs[corner]
        model_v = pump.open_loop(p, 50e-6)
        transistors_v = raw["ol_vout_50u"]
        means = [pump.regulate(p, iload, offset=offset)["vout_mean_v"]
                 for iload in (5e-6, 20e-6, 50e-6) for offset in (-OFFSET_BOUND, OFFSET_BOUND)]
        efficiency = pump.regulate(p, 50e-6)["eff_pct"]
        print(f"| {corner} | {p.c1 * 1e12:.3f}, {p.c2 * 1e12:.3f} | {p.cs1 * 1e15:.0f}, {p.cs2 * 1e15:.0f} "
              f"| {p.ron1:.0f}/{p.ron2:.0f}/{p.ron3:.0f} | {p.qb2 * 1e15:.0f}, {p.qb3 * 1e15:.0f} "
              f"| {p.offset * 1e3:+.2f} | {p.delay * 1e9:.2f} | {transistors_v:.4f} | {model_v:.4f} "
              f"| {100 * (model_v - transistors_v) / transistors_v:+.2f} | {min(means):.4f} to {max(means):.4f} "
              f"| {efficiency:.1f} |")


def plot(runs, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    loads = np.linspace(5e-6, 50e-6, 10)
    for corner in CORNERS:
        raw, p = runs[corner]
        currents = np.linspace(0, 160e-6, 50)
        line, = left.plot(currents * 1e6, [pump.open_loop(p, i) for i in currents], label=corner)
        points = np.array(raw["ol_points"])
        left.plot(points[:, 1] * 1e6, points[:, 0], "o", color=line.get_color())
        for offset, style in ((-OFFSET_BOUND, "-"), (OFFSET_BOUND, "--")):
            right.plot(loads * 1e6, [pump.regulate(p, i, offset=offset)["vout_mean_v"] for i in loads],
                       style, color=line.get_color())
    left.set_xlabel("load, uA")
    left.set_ylabel("open-loop output, V")
    left.set_title("open loop: model (lines), transistors (points)", fontsize=9)
    left.legend(fontsize=8)
    right.axhline(1.92, color="grey", lw=0.8)
    right.axhline(2.08, color="grey", lw=0.8)
    right.set_xlabel("load, uA")
    right.set_ylabel("regulated mean, V")
    right.set_title("model mean, offset -12 mV (solid), +12 mV (dashed)", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: report.py RUN_FOLDER PNG")
    runs = collect(sys.argv[1])
    table(runs)
    plot(runs, sys.argv[2])


if __name__ == "__main__":
    main()
