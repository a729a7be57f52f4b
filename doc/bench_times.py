#!/usr/bin/env python3
"""Time of each bench in one signoff run, for the README.

python3 doc/bench_times.py SPEC_FOLDER prints a markdown table of every bench
folder under SPEC_FOLDER (build/signoff/hohta/spec after `signoff run`): its
runs and the sum of their times. A run's time is from its first command file
(written as the run starts) to the last file it wrote. Every run is one
single-threaded ngspice, Icarus or Python process, so on a machine with a
core for each run this is its CPU time.
"""

import sys
from pathlib import Path


class TimesError(Exception):
    pass


def run_seconds(folder):
    """Seconds from the first *.cmd file of a run folder to its newest file."""
    files = [path for path in folder.iterdir() if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.suffix == ".cmd"]
    if not starts:
        raise TimesError(f"{folder}: no command file, so no start time")
    return max(path.stat().st_mtime for path in files) - min(starts)


def bench_times(spec):
    """{bench: (runs, seconds)} for every bench folder under spec."""
    spec = Path(spec)
    if not spec.is_dir():
        raise TimesError(f"{spec}: missing")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise TimesError(f"{bench}: no run folders")
        times[bench.name] = (len(runs), sum(run_seconds(run) for run in runs))
    if not times:
        raise TimesError(f"{spec}: no bench folders")
    return times


def table(times):
    lines = ["| bench | runs | seconds |", "|---|---|---|"]
    lines += [f"| {name} | {runs} | {seconds:.0f} |" for name, (runs, seconds) in times.items()]
    total = sum(seconds for _, seconds in times.values())
    lines.append(f"| all | {sum(runs for runs, _ in times.values())} | {total:.0f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(bench_times(argv[1])))
    except TimesError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
