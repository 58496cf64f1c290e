"""Run time of each bench from the run folders that `signoff run` leaves.

Each run is one ngspice (or command) process in one thread, in a folder of its own, so the time
from its first file to its last is its CPU time to within the start-up of the process. Prints,
for each bench, the number of runs, their sum and the longest, in minutes, then the sum of all.
"""

import os
import sys


def run_seconds(folder):
    """Seconds from the first file written in a run folder to the last."""
    times = [os.path.getmtime(os.path.join(folder, n)) for n in os.listdir(folder)
             if os.path.isfile(os.path.join(folder, n))]
    if not times:
        raise RuntimeError("%s: no files" % folder)
    return max(times) - min(times)


def bench_times(spec_folder):
    """{bench: [seconds of each run]} under a signoff spec folder (spec/BENCH/RUN/)."""
    if not os.path.isdir(spec_folder):
        raise RuntimeError("%s: no such folder" % spec_folder)
    out = {}
    for bench in sorted(os.listdir(spec_folder)):
        path = os.path.join(spec_folder, bench)
        if not os.path.isdir(path):
            continue
        runs = [os.path.join(path, r) for r in sorted(os.listdir(path))
                if os.path.isdir(os.path.join(path, r))]
        if runs:
            out[bench] = [run_seconds(r) for r in runs]
    if not out:
        raise RuntimeError("%s: no bench runs" % spec_folder)
    return out


def report(times):
    lines = []
    for bench, runs in sorted(times.items(), key=lambda kv: -sum(kv[1])):
        lines.append("%-16s %4d runs %8.1f min in all %6.1f min the longest"
                     % (bench, len(runs), sum(runs) / 60, max(runs) / 60))
    lines.append("all benches: %.1f min" % (sum(sum(r) for r in times.values()) / 60))
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m aalmic_py.runtimes build/signoff/NAME/spec")
    try:
        print(report(bench_times(argv[1])))
    except (RuntimeError, OSError) as e:
        sys.exit("runtimes: %s" % e)


if __name__ == "__main__":
    main(sys.argv)
