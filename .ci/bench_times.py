import collections
import os
import sys


def main():
    tops = sys.argv[1:] or ["build/signoff/dogpump"]
    seconds = collections.defaultdict(list)
    for top in tops:
        if not os.path.isdir(top):
            sys.exit(f"bench_times: no run folder {top}")
        config = os.path.basename(top.rstrip("/"))
        for folder, subfolders, files in os.walk(top):
            # a fault's folder and its clean reference wrap a whole run of their own (run/), whose
            # benches are counted one by one below
            if "run" in subfolders:
                continue
            # a deck's run writes run.log, a command bench's command.log
            logs = [name for name in ("run.log", "command.log") if name in files and name + ".cmd" in files]
            if not logs:
                continue
            log = logs[0]
            # a run folder is .../BENCH/RUN: spec/BENCH/RUN for the rows, longer for the faults
            bench = os.path.dirname(os.path.relpath(folder, top))
            bench = bench[len("spec/"):] if bench.startswith("spec/") else bench
            start = os.path.getmtime(os.path.join(folder, log + ".cmd"))
            end = os.path.getmtime(os.path.join(folder, log))
            seconds[f"{config}/{bench}"].append(end - start)
    if not seconds:
        sys.exit(f"bench_times: no run under {' '.join(tops)}")
    print(f"{'bench':<36} {'runs':>5} {'core-min':>9} {'longest run, min':>17}")
    total = 0.0
    for bench in sorted(seconds):
        runs = seconds[bench]
        total += sum(runs)
        print(f"{bench:<36} {len(runs):>5} {sum(runs) / 60:>9.1f} {max(runs) / 60:>17.2f}")
    print(f"{'all simulations':<36} {sum(map(len, seconds.values())):>5} {total / 60:>9.1f}")


if __name__ == "__main__":
    main()
