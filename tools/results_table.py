#!/usr/bin/env python3
# ------------------------------------------------------------------
# results_table.py  README results from a sign-off run
# ------------------------------------------------------------------
"""Rewrite the results section of README.md from a sign-off run.

Reads the run's spec/table.md and the ngspice logs under the run
folder, where every deck prints 'Total analysis time (seconds) = X'.
The section between the results markers is replaced; the rest of the
README is left as it is.
"""
import argparse
import os
import re
import sys

START = "<!-- results: typed out by tools/results_table.py, do not edit -->"
END = "<!-- results end -->"
CPU = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")
SIMULATED = re.compile(r"^sim_us = ([0-9.eE+-]+)\s*$")


def read_table(path):
    if not os.path.isfile(path):
        raise SystemExit(f"results_table: {path} is missing")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("| Row |") or not set(lines[1]) <= set("|-: "):
        raise SystemExit(f"results_table: {path} is not a sign-off results table")
    for line in lines[2:]:
        if not (line.startswith("|") and line.endswith("|")):
            raise SystemExit(f"results_table: {path}: unparsed line: {line}")
    return lines


def last_value(path, pattern):
    with open(path) as handle:
        values = [float(m.group(1)) for m in map(pattern.match, handle) if m]
    return values[-1] if values else None


def last_cpu_time(path):
    return last_value(path, CPU)


def cpu_times(folder):
    """Longest and total CPU time of each bench over its runs, and the
    longest simulated time of one run.

    A run is a folder spec/BENCH/RUN/ holding run.log, as sign-off lays
    them out; the last 'Total analysis time' line of the log counts, and
    the last 'sim_us' line gives the simulated time. A command bench's run
    holds command.log instead, and its times are the sums over the ngspice
    logs that it wrote there. A command bench that runs no ngspice is left
    out.
    """
    times = {}
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise SystemExit(f"results_table: no run folder {spec}")
    for bench in sorted(os.listdir(spec)):
        bench_folder = os.path.join(spec, bench)
        if not os.path.isdir(bench_folder):
            continue
        for run in sorted(os.listdir(bench_folder)):
            run_folder = os.path.join(bench_folder, run)
            log = os.path.join(run_folder, "run.log")
            if os.path.isfile(log):
                seconds = last_cpu_time(log)
                simulated = last_value(log, SIMULATED)
                if seconds is None or simulated is None:
                    raise SystemExit(f"results_table: no CPU time or no simulated time in {log}")
            elif os.path.isfile(os.path.join(run_folder, "command.log")):
                logs = sorted(name for name in os.listdir(run_folder)
                              if name.endswith(".log") and name != "command.log")
                found = [os.path.join(run_folder, name) for name in logs]
                found = [path for path in found if last_cpu_time(path) is not None]
                if not found:
                    continue
                seconds = sum(last_cpu_time(path) for path in found)
                missing = [path for path in found if last_value(path, SIMULATED) is None]
                if missing:
                    raise SystemExit(f"results_table: no simulated time in {missing[0]}")
                simulated = sum(last_value(path, SIMULATED) for path in found)
            else:
                continue
            longest, total, runs, span = times.get(bench, (0.0, 0.0, 0, 0.0))
            times[bench] = (max(longest, seconds), total + seconds, runs + 1, max(span, simulated))
    if not times:
        raise SystemExit(f"results_table: no bench runs under {spec}")
    return times


def section(table, times, run_name):
    lines = [START, "",
             f"The table below is the specification's rows as judged by `{run_name}`. "
             "Every transistor-level bench of that run simulates ota_core from its extracted "
             "layout (capacitance only) and the other four cells from their schematics. "
             "Sign-off's status column reads 'on the schematic' for these rows all the same. "
             "The corner named is where the worst value was found.", ""]
    lines += table
    lines += ["", "The simulated and CPU time of each bench, from the same run, is given in the "
              "next table (one ngspice thread a run, ngspice time only; the model bench's Icarus "
              "runs and the logic and flow benches are not counted, and a command bench's "
              "simulated time is the sum over its ngspice runs).", "",
              "| Bench | Runs | Simulated a run (us) | Longest run (s) | All runs (s) |",
              "|---|---|---|---|---|"]
    for bench in sorted(times):
        worst, total, runs, span = times[bench]
        lines.append(f"| {bench} | {runs} | {span:.3g} | {worst:.0f} | {total:.0f} |")
    lines += ["", END]
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="build/signoff/noasettle/spec/table.md")
    parser.add_argument("--runs", default="build/signoff/noasettle")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--name", required=True, help="how the run is named in the README")
    args = parser.parse_args(argv)

    table = read_table(args.table)
    times = cpu_times(args.runs)
    with open(args.readme) as handle:
        text = handle.read().split("\n")
    if START not in text or END not in text:
        raise SystemExit(f"results_table: {args.readme} has no results markers")
    first, last = text.index(START), text.index(END)
    text[first:last + 1] = section(table, times, args.name)
    with open(args.readme, "w") as handle:
        handle.write("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
