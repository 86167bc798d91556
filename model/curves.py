import csv
import glob
import json
import os
import re
import sys

import numpy as np

import pump

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def read_values(run):
    """Rows of signoff's values.csv: {(row, where): value}."""
    values = {}
    with open(os.path.join(run, "spec", "values.csv")) as handle:
        for record in csv.DictReader(handle):
            values[(record["row"], record["where"])] = float(record["value"])
    return values


def printed(path, name):
    with open(path) as handle:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", handle.read(), re.M)
    if not found:
        sys.exit(f"curves: no {name} in {path}")
    return float(found[-1])


def model_params(run):
    params = {}
    for path in glob.glob(os.path.join(run, "spec", "model", "*", "params.json")):
        with open(path) as handle:
            corner = json.load(handle)["corner"]
        params[corner] = pump.load(path)
    missing = [corner for corner in CORNERS if corner not in params]
    if missing:
        sys.exit(f"curves: no model parameters for {', '.join(missing)} under {run}")
    return params


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: curves.py SIGNOFF_RUN_FOLDER PNG")
    run, png = sys.argv[1:]
    values = read_values(run)
    params = model_params(run)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(11, 3.4))
    mean_axis, efficiency_axis, ripple_axis = axes
    loads = np.linspace(5e-6, 50e-6, 10)
    for corner in CORNERS:
        p = params[corner]
        results = [pump.regulate(p, i) for i in loads]
        noisy = [pump.regulate(p, i, vdd_wave=pump.supply_square(p)) for i in loads]
        line, = mean_axis.plot(loads * 1e6, [r["vout_mean_v"] for r in results], label=corner)
        color = line.get_color()
        efficiency_axis.plot(loads * 1e6, [r["eff_pct"] for r in results], color=color)
        ripple_axis.plot(loads * 1e6, [r["ripple_mv"] for r in noisy], color=color)

        # transistor points of the same run
        for load in ("5u", "50u"):
            mean_axis.plot(float(load[:-1]), values[("vout_mean", f"{corner} iload={load}")], "o", color=color)
        # the reg bench counts the controller's cells at 50 uA only
        reg_log = os.path.join(run, "spec", "reg", f"{corner}_iload_50u", "command.log")
        efficiency_axis.plot(50, printed(reg_log, "eff_pct"), "o", color=color)
        ripple_axis.plot(50, values[("ripple", f"{corner} iload=50u")], "o", color=color)

    mean_axis.axhline(1.92, color="grey", lw=0.8)
    mean_axis.axhline(2.08, color="grey", lw=0.8)
    mean_axis.set_ylabel("mean output, V")
    efficiency_axis.axhline(35, color="grey", lw=0.8)
    efficiency_axis.set_ylabel("efficiency, %")
    ripple_axis.axhline(60, color="grey", lw=0.8)
    ripple_axis.set_ylabel("ripple with supply square wave, mV pp")
    for axis in axes:
        axis.set_xlabel("load, uA")
    mean_axis.legend(fontsize=8)
    figure.suptitle("model (lines) and transistors with the extracted core (points)", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    main()
