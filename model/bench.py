import json
import os
import sys

import blocks
import pump

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cocotb"))

LOADS = (5e-6, 20e-6, 50e-6)
OFFSET_BOUND = 0.012
RIPPLE_PERIOD = 1e-6


def main():
    workdir = os.environ["SIGNOFF_DIR"]

    # block runs at this corner
    measured = blocks.measure(workdir)
    measured["corner"] = os.environ.get("SIGNOFF_CORNER", "")
    path = os.path.join(workdir, "params.json")
    with open(path, "w") as handle:
        json.dump(measured, handle, indent=1)
    p = pump.load(path)

    # open loop against the transistors
    model_v = pump.open_loop(p, 50e-6)
    transistors_v = measured["ol_vout_50u"]
    print(f"ol_vout_model_v = {model_v:.5f}")
    print(f"ol_vout_transistors_v = {transistors_v:.5f}")
    print(f"ol_err_pct = {100 * (model_v - transistors_v) / transistors_v:.4f}")

    # regulated mean with the offset at its 3-sigma bound
    for iload in LOADS:
        for offset in (-OFFSET_BOUND, OFFSET_BOUND):
            result = pump.regulate(p, iload, offset=offset)
            print(f"# {iload * 1e6:g} uA, offset {offset * 1e3:+g} mV: "
                  f"mean {result['vout_mean_v']:.4f} V, {result['shots']} shots, "
                  f"eff {result['eff_pct']:.2f} %")
            print(f"vout_mean_v = {result['vout_mean_v']:.5f}")

    # overhead split: charge a slice shot beyond 3 x its output, and the current of every clock
    print(f"q_ovh_pc = {p.q_ovh * 1e12:.4f}")
    for part, current in measured["detail"]["i_fixed_parts"].items():
        print(f"i_fixed_{part}_ua = {current * 1e6:.4f}")

    # figures beside the rows
    heavy = pump.regulate(p, 50e-6, offset=p.offset)
    print(f"eff_model_pct = {heavy['eff_pct']:.3f}")

    # ripple with the supply square wave at the ripple bench's phase, and its parts
    noisy = pump.regulate(p, 50e-6, offset=p.offset, vdd_wave=pump.supply_square(p))
    quiet = pump.regulate(p, 50e-6, offset=p.offset)
    phases = [pump.regulate(p, 50e-6, offset=p.offset,
                            vdd_wave=pump.supply_square(p, start=pump.RIPPLE_START + k / p.f))["ripple_mv"]
              for k in range(round(p.f * RIPPLE_PERIOD))]
    droop = 1e3 * (50e-6 + p.i_div) / (p.f * p.cout)
    print(f"# ripple at 50 uA: {noisy['ripple_mv']:.2f} mV with the square wave, {quiet['ripple_mv']:.2f} mV "
          f"without; {noisy['double_shots']} clocks with both slices; droop {droop:.2f} mV a clock, "
          f"backflow {1e3 * p.q_back / p.cout:.2f} mV a shot; {min(phases):.2f} to {max(phases):.2f} mV "
          f"over the wave's phase")
    print(f"ripple_model_mv = {noisy['ripple_mv']:.3f}")
    print(f"ripple_model_quiet_mv = {quiet['ripple_mv']:.3f}")
    print(f"ripple_model_double_shots = {noisy['double_shots']}")
    print(f"ripple_model_phase_min_mv = {min(phases):.3f}")
    print(f"ripple_model_phase_max_mv = {max(phases):.3f}")
    print(f"q_back_fc = {p.q_back * 1e15:.2f}")
    print(f"i_div_ua = {p.i_div * 1e6:.4f}")

    # the controller's RTL on the model's plant
    import run_cocotb
    failures = run_cocotb.run(path, os.path.join(workdir, "cocotb"))
    print(f"cocotb_failures = {failures}")


if __name__ == "__main__":
    main()
