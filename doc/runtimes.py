"""Each bench's simulation cost in one `signoff run`, from the run folders it leaves.

    python3 doc/runtimes.py BUILD [BUILD ...]

BUILD is a configuration's run folder (build/signoff/wetrail, build/signoff/npump_core). Every
run of a deck has a folder BUILD/spec/BENCH/RUN (RUN is the corner, or CORNER_sample_N for a
mismatch sample) holding run.sp, which signoff writes as the run starts, and run.log (and
post.log where the bench has a post script), last written as the run ends. A run's wall time is
the latest of those logs' modification times less run.sp's. Runs of planted faults (under
BUILD/faults/, where signoff puts them) are counted the same way, as the bench "fault:NAME".

Prints a Markdown table: a line a bench with its number of runs, the sum of their wall times and
the longest one (minutes), then the total over every bench of every BUILD. The sum of wall times
is the run's cost in core-minutes (each run is one ngspice thread).

A BUILD with no run folder, or a run folder without run.sp or run.log, is an error (exit 1): a
cost that can't be read is never a zero.
"""
import glob
import os
import sys


class BadRun(Exception):
    pass


def run_seconds(folder):
    """Wall time of one run: the last log's mtime less run.sp's."""
    start = os.path.join(folder, "run.sp")
    logs = [p for p in (os.path.join(folder, "run.log"), os.path.join(folder, "post.log")) if os.path.exists(p)]
    if not os.path.exists(start):
        raise BadRun(f"{folder} has no run.sp")
    if not os.path.exists(os.path.join(folder, "run.log")):
        raise BadRun(f"{folder} has no run.log")
    seconds = max(os.path.getmtime(p) for p in logs) - os.path.getmtime(start)
    if seconds < 0:
        raise BadRun(f"{folder}: its log is older than its deck")
    return seconds


def bench_runs(build):
    """{bench: [seconds of each run]} for one configuration's run folder."""
    runs = {}
    for folder in sorted(glob.glob(os.path.join(build, "spec", "*", "*", ""))):
        bench = os.path.basename(os.path.dirname(os.path.dirname(folder)))
        runs.setdefault(bench, []).append(run_seconds(folder))
    for folder in sorted(glob.glob(os.path.join(build, "faults", "*", "**", "run.sp"), recursive=True)):
        name = os.path.relpath(folder, os.path.join(build, "faults")).split(os.sep)[0]
        runs.setdefault(f"fault:{name}", []).append(run_seconds(os.path.dirname(folder)))
    if not runs:
        raise BadRun(f"{build} holds no run folder (spec/BENCH/RUN)")
    return runs


def table(builds):
    lines = ["| configuration | bench | runs | sum of wall times (min) | longest run (min) |",
             "|---|---|---|---|---|"]
    total = 0.0
    for build in builds:
        name = os.path.basename(os.path.normpath(build))
        for bench, seconds in sorted(bench_runs(build).items()):
            total += sum(seconds)
            lines.append(f"| {name} | {bench} | {len(seconds)} | {sum(seconds) / 60:.1f} | {max(seconds) / 60:.1f} |")
    lines.append(f"| all | all | | {total / 60:.1f} | |")
    return "\n".join(lines)


def main(argv):
    if not argv:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 1
    try:
        print(table(argv))
    except BadRun as error:
        print(f"runtimes.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
