import csv
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, pump  # noqa: E402

POINTS = 10
TOP = 3.3


def sweep(folder):
    """The block set, then the open-loop deck at POINTS voltages from vdd to TOP."""
    measured = blocks.measure(folder / "blocks")
    Path(folder, "params.json").write_text(json.dumps(measured, indent=2) + "\n")
    params = pump.load(folder / "params.json")
    runs = blocks.Runs(folder / "vi", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], params.vdd)
    rows = []
    for vout in np.linspace(params.vdd, TOP, POINTS):
        point = blocks.open_loop(runs, f"openloop_{vout:.3f}", float(vout))
        rows.append((float(vout), point["iout"], pump.open_loop_current(params, float(vout)), point["iout_drift"]))
    return params, measured, rows, runs.seconds


def plot(params, measured, rows, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vout = np.array([row[0] for row in rows])
    transistors = 1e6 * np.array([row[1] for row in rows])
    model = 1e6 * np.array([row[2] for row in rows])
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.plot(transistors, vout, "o", label="transistors (extracted core)" if measured["detail"]["extracted_core"]
              else "transistors (schematic)")
    axes.plot(model, vout, "-", label="model")
    axes.axvline(50, color="0.7", linewidth=0.8)
    axes.plot([50], [pump.open_loop(params, 50e-6)], "x", color="C1")
    axes.plot([50], [measured["ol_vout_50u"]], "+", color="C0", markersize=10)
    axes.set_xlabel("load current (uA)")
    axes.set_ylabel("vout (V)")
    axes.set_title(f"dogpump open loop, both slices every clock, {corner}", fontsize=9)
    axes.set_xlim(left=0)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.environ.get("SIGNOFF_HEADER") or not os.environ.get("SIGNOFF_NETLIST"):
        sys.exit("vi: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    folder = Path(folder)
    try:
        params, measured, rows, seconds = sweep(folder)
    except (blocks.SimulationError, ValueError) as error:
        sys.exit(f"vi: {error}")
    except KeyError as error:
        sys.exit(f"vi: a run wrote no vector {error}")

    with open(folder / "vi.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["vout_v", "iout_ua", "model_iout_ua", "iout_drift"])
        for vout, iout, model, drift in rows:
            table.writerow([f"{vout:.4f}", f"{1e6 * iout:.4f}", f"{1e6 * model:.4f}", f"{drift:.2e}"])
    plot(params, measured, rows, os.environ.get("SIGNOFF_CORNER", ""), folder / "vi.png")

    model_50u = pump.open_loop(params, 50e-6)
    print(f"ol_vout_50u_v = {measured['ol_vout_50u']:.5g}")
    print(f"model_vout_50u_v = {model_50u:.5g}")
    print(f"model_err_pct = {100 * (model_50u - measured['ol_vout_50u']) / measured['ol_vout_50u']:.4g}")


if __name__ == "__main__":
    main()
