"""Plots the rail bench (start-up, load and supply steps, pd pulse, power-down): vout, the shots of
both slices, the gear, ready and pd.

usage: plot_rail.py RUN_FOLDER OUT.png   (RUN_FOLDER holds rail.raw from `signoff sim ... rail`)
"""
import os
import sys

import matplotlib
import numpy as np
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402


def main(run, out):
    v = rawfile.read(os.path.join(run, "rail.raw"))
    t = v["time"] * 1e6
    fig, (ax0, ax1) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.0),
                                   gridspec_kw={"height_ratios": [3, 2.2]})
    ax0.plot(t, v["v(vout)"], lw=0.8, color="C0", label="vout")
    ax0.axhspan(1.92, 2.08, color="C2", alpha=0.15, label="1.92-2.08 V")
    ax0.set_ylabel("V")
    ax0.legend(loc="lower right", fontsize=8)
    title = open(os.path.join(run, "run.sp")).readline().strip("* \n")
    ax0.set_title(f"dogpump rail bench ({title})", fontsize=9)
    vdd = v["v(vdd)"]
    lanes = [("xdut.a_p2", "shot a"), ("xdut.b_p2", "shot b"), ("xdut.gear", "2x"), ("ready", "ready"),
             ("pd", "pd")]
    # each logic signal as a share of the supply, in a lane of its own; the supply is 0 V at the
    # first time point, so the share is taken against at least half of its highest value
    level = np.maximum(vdd, 0.5 * vdd.max())
    for k, (name, lab) in enumerate(lanes):
        ax1.plot(t, np.clip(rawfile.node(v, name) / level, 0, 1) + 1.5 * k, lw=0.6)
    ax1.set_yticks([0.5 + 1.5 * k for k in range(len(lanes))], [lab for _, lab in lanes], fontsize=8)
    ax1.set_ylim(-0.3, 1.5 * len(lanes))
    ax1.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(out, dpi=110)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
