#!/usr/bin/env python3
"""cocotb bench of the controller in closed loop with the model's rail at one corner."""
import argparse
import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
TESTS = ("regulation", "strength", "power_down", "stale_sample")


def run(params_path, workdir):
    """Runs every test with the corner's parameters; returns the number of failed checks and
    prints what each test measured. Raises if the simulation cannot run or ends early."""
    from cocotb_tools.runner import get_runner

    for path in (str(ROOT), str(HERE)):
        if path not in sys.path:
            sys.path.insert(0, path)
    from model import pump

    params_path = Path(params_path).resolve()
    pump.load(params_path)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    record = workdir / "cocotb_record.jsonl"
    results = workdir / "cocotb_results.xml"
    for stale in (record, results):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "ctrl.sv", HERE / "ctrl_top.sv"], hdl_toplevel="ctrl_top",
                 build_dir=workdir / "sim_build", always=True, log_file=workdir / "build.log")
    runner.test(test_module="ctrl_plant", hdl_toplevel="ctrl_top", build_dir=workdir / "sim_build",
                test_dir=workdir, results_xml=str(results), seed=1, log_file=workdir / "sim.log",
                extra_env={"PUMP_PARAMS": str(params_path), "CTRL_COCOTB_RECORD": str(record)})

    if not results.exists():
        raise RuntimeError(f"no results from the simulation (see {workdir / 'sim.log'})")
    ran = {case.get("name") for case in ElementTree.parse(results).iter("testcase")}
    missing = [name for name in TESTS if name not in ran]
    if missing:
        raise RuntimeError(f"tests that did not run: {', '.join(missing)} (see {workdir / 'sim.log'})")
    entries = {}
    if record.exists():
        for line in record.read_text().splitlines():
            entry = json.loads(line)
            entries[entry["test"]] = entry

    # a test that stopped on an exception leaves no record of its own, so it counts once
    failures = 0
    for name in TESTS:
        entry = entries.get(name)
        if entry is None:
            failures += 1
            print(f"FAIL {name}: stopped before its end (see {workdir / 'sim.log'})")
            continue
        failures += entry["failures"]
        print(f"{name}: {entry['checks']} checks, {entry['failures']} failed")
        for line in entry["info"]:
            print(f"  {line}")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     epilog='prints "cocotb_failures = N"; exits non-zero if the bench cannot run')
    parser.add_argument("params", nargs="?", default=os.environ.get("PUMP_PARAMS"),
                        help="a corner's parameter file (default: $PUMP_PARAMS)")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/cocotb"),
                        help="simulation folder (default: $SIGNOFF_DIR, else build/cocotb)")
    args = parser.parse_args()
    if not args.params:
        parser.error("no parameter file: give one or set PUMP_PARAMS")
    failures = run(args.params, args.workdir)
    print(f"cocotb_failures = {failures}")


if __name__ == "__main__":
    main()
