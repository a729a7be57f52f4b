#!/usr/bin/env python3
"""Time of each bench in one signoff run, for the README.

python3 doc/bench_times.py SPEC_FOLDER prints a markdown table of every bench
folder under SPEC_FOLDER (build/signoff/hohta/spec after `signoff run`): its
runs, the sum of their times and its CPU budget, marked "over" when the sum
passes it. A run's time is from its first command file
(written as the run starts) to the last file it wrote. Every run is one
single-threaded ngspice, Icarus or Python process, so on a machine with a
core for each run this is its CPU time.
"""

import sys
from pathlib import Path

# CPU budget of each bench over one whole signoff run of signoff/hohta.toml, in
# CPU-seconds; with 800 for the faults and 600 for signoff/hohta_core.toml the
# sum is 14,000, 29 minutes on 8 cores
BUDGETS = {
    "trim": 4500, "startup": 1500, "func": 1200, "supply": 1100, "model": 1000,
    "response": 500, "selftest": 450, "rearm": 300, "startup_band": 300,
    "chatter": 300, "window": 300, "selftest_cold": 300, "flow": 300,
    "bias": 150, "iq": 100, "logic": 100, "rearm_kick": 70, "vbe_step": 60,
    "taps": 50, "vbe_supply": 20,
}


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


def table(times, budgets=None):
    """Markdown table of runs, seconds and budget of every bench; a bench with no
    budget fails, and one that has a budget but no run is listed as not run."""
    budgets = BUDGETS if budgets is None else budgets
    unbudgeted = sorted(set(times) - set(budgets))
    if unbudgeted:
        raise TimesError(f"no CPU budget for {', '.join(unbudgeted)}")
    lines = ["| bench | runs | CPU-seconds | budget | |", "|---|---|---|---|---|"]
    for name in sorted(budgets, key=lambda bench: (-budgets[bench], bench)):
        if name not in times:
            lines.append(f"| {name} | 0 | | {budgets[name]} | not run |")
            continue
        runs, seconds = times[name]
        verdict = "over" if seconds > budgets[name] else ""
        lines.append(f"| {name} | {runs} | {seconds:.0f} | {budgets[name]} | {verdict} |")
    total = sum(seconds for _, seconds in times.values())
    budget = sum(budgets.values())
    lines.append(f"| all | {sum(runs for runs, _ in times.values())} | {total:.0f} | {budget} | "
                 f"{'over' if total > budget else ''} |")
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
