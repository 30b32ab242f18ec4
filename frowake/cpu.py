# ==============================================================================
# cpu.py  ngspice CPU time of a sign-off run, by bench
# ==============================================================================

import argparse
import os
import re
import sys

TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)
POINTS = re.compile(r"^No\. of Data Rows : (\d+)\s*$", re.MULTILINE)


def bench_times(root):
    """{bench: [(seconds, points) of each run]} from every run.log under root/.../spec/BENCH/RUN.

    A command bench keeps its own runs further down, as in
    spec/BENCH/RUN/BLOCK or spec/BENCH/RUN/BLOCK/STEP.
    """
    times = {}
    missing = []
    for folder, _, files in os.walk(root):
        if "run.log" not in files:
            continue
        parts = os.path.normpath(folder).split(os.sep)
        if "spec" not in parts:
            continue
        depth = len(parts) - 1 - parts[::-1].index("spec")
        if len(parts) - depth < 3:
            continue
        bench = parts[depth + 1]
        with open(os.path.join(folder, "run.log"), errors="replace") as handle:
            text = handle.read()
        found = TIME.findall(text)
        if not found:
            missing.append(folder)
            continue
        points = sum(int(value) for value in POINTS.findall(text))
        times.setdefault(bench, []).append((sum(float(value) for value in found), points))
    return times, missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="frowake.cpu")
    parser.add_argument("root", nargs="+", help="sign-off output folders")
    args = parser.parse_args(argv)

    times, missing = {}, []
    for root in args.root:
        if not os.path.isdir(root):
            print(f"cpu: no folder {root}", file=sys.stderr)
            return 1
        found, lost = bench_times(root)
        for bench, values in found.items():
            times.setdefault(bench, []).extend(values)
        missing += lost
    if not times:
        print("cpu: no ngspice run with an analysis time was found", file=sys.stderr)
        return 1

    total = 0.0
    for bench in sorted(times):
        runs = times[bench]
        minutes = sum(seconds for seconds, _ in runs) / 60
        longest, points = max(runs)
        total += minutes
        print(f"cpu: {bench:10s} {len(runs):4d} runs {minutes:8.1f} CPU-minutes, "
              f"longest {longest:7.1f} s with {points} points")
    print(f"cpu: total      {sum(len(v) for v in times.values()):4d} runs {total:8.1f} CPU-minutes of ngspice")
    for folder in missing:
        print(f"cpu: {folder} has no analysis time (the run stopped early or printed none)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
