"""Efficiency of the reg bench's rail against where its window starts.

    python3 benches/window.py RUN [RUN ...]

RUN is a folder of a reg run at 50 uA (build/signoff/dogpump/spec/reg/CORNER_iload_50u). Its
reg.raw holds the whole transient; its command.log holds the figures that benches/reg.py printed.
Windows of 180 clocks start 20, 30 and 40 clocks after the pre-charge switch opens, all inside
the run's 220 clocks. The bench's own window, 200 clocks from clock 20, is computed first and
must give the figure that the bench printed. Each prints the efficiency with the energy stored on vout's capacitance
counted (the bench's measure, from the bench's own cout) and without it, with the controller as
RTL and with the cells' current that the bench added over its window. The spread of the counted
figure is what doc/design.md quotes.
"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402
import reg_post  # noqa: E402

TCLK = 50e-9
TREL = 0.1e-6 + 20 * TCLK          # the pre-charge switch opens (benches/regfixture.inc)
STARTS = (20, 30, 40)              # clocks after TREL
LENGTH = 180                       # clocks


def figures(log):
    found = {}
    for key in ("cout_pf", "idd_cells_ua", "eff_pct", "eff_rtl_pct", "gear_2x_pct"):
        match = re.findall(rf"(?m)^{key} = (\S+)", log)
        if not match:
            raise ValueError(f"command.log has no {key}")
        found[key] = float(match[-1])
    return found


def header(folder):
    text = (folder / "header.spice").read_text()
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", text)[1])
    iload = re.search(r"(?m)^\.param iload=(\S+)", text)[1]
    if not iload.endswith("u"):
        raise ValueError(f"load {iload!r} not in uA")
    return vdd, float(iload[:-1]) * 1e-6


def windows(folder):
    folder = Path(folder)
    got = figures((folder / "command.log").read_text())
    vdd, iload = header(folder)
    w = rawfile.read(folder / "reg.raw")
    t, vout, edd = w["time"], w["v(vout)"], w["v(edd)"]
    cout, cells = 1e-12 * got["cout_pf"], 1e-6 * got["idd_cells_ua"]
    rows = []
    for start, length in ((20, 200),) + tuple((start, LENGTH) for start in STARTS):
        t0 = TREL + start * TCLK
        t1 = t0 + length * TCLK
        if t[-1] < t1 - 1e-12:
            raise ValueError(f"{folder}: the run ends at {t[-1]:.6g} s, before {t1:.6g} s")
        sel = (t >= t0) & (t <= t1)
        ts = np.concatenate(([t0], t[sel], [t1]))
        vs = np.interp(ts, t, vout)
        mean = float(np.sum(np.diff(ts) * (vs[1:] + vs[:-1]) / 2)) / (t1 - t0)
        supply = 1e-9 * float(np.diff(np.interp([t0, t1], t, edd))[0])
        stored = reg_post.stored_energy(t, vout, cout, t0, t1)
        span = t1 - t0
        rows.append({"start": start, "length": length,
                     "counted_rtl": reg_post.efficiency(mean, iload, span, stored, supply),
                     "uncounted_rtl": reg_post.efficiency(mean, iload, span, 0.0, supply),
                     "counted": reg_post.efficiency(mean, iload, span, stored, supply + vdd * cells * span)})
    # the bench's own window (200 clocks from clock 20) must give the bench's own figure
    if abs(rows[0]["counted"] - got["eff_pct"]) > 0.01:
        raise ValueError(f"{folder}: the bench's window gives {rows[0]['counted']:.4f} %, "
                         f"the bench printed {got['eff_pct']:.4f} %")
    return got, rows


def main(paths):
    if not paths:
        sys.exit(__doc__)
    for path in paths:
        got, rows = windows(path)
        print(f"{path}: gear_2x_pct {got['gear_2x_pct']:.1f}, bench eff_pct {got['eff_pct']:.3f}")
        for row in rows:
            print(f"  {row['length']} clocks from clock {row['start']:2d}: {row['counted']:.3f} % counted with cells, "
                  f"{row['counted_rtl']:.3f} % counted as RTL, {row['uncounted_rtl']:.3f} % uncounted as RTL")
        for key in ("counted", "counted_rtl", "uncounted_rtl"):
            values = [row[key] for row in rows[1:]]
            print(f"  spread {key}: {max(values) - min(values):.3f} points")


if __name__ == "__main__":
    main(sys.argv[1:])
