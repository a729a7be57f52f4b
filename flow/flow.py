import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
CORES = 2

# the parasitics are the flow's own OpenRCX extraction of the routed block (6_final.spef,
# the platform's one set of rules), so both library corners see the same nominal wires
TIMING = """\
read_liberty {{{lib}}}
read_db {{{odb}}}
read_sdc {{{sdc}}}
set_propagated_clock [all_clocks]
read_spef {{{spef}}}

# the sdc carries this derate as well, and it is set again so that these figures never depend on it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
"""


class FlowError(Exception):
    pass


def run(command, log, cwd):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} {command[-1]} exited with {done.returncode}; see {log}")


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def read_route_violations(log):
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (.*)$", read_text(log))
    if not counts:
        raise FlowError(f"{log} has no count of routing violations")
    last = counts[-1].strip().rstrip(".")
    if not last.isdigit():
        raise FlowError(f"{log} has a garbled count of routing violations: {counts[-1]!r}")
    return int(last)


def read_slacks(log):
    text = read_text(log)
    # an sdc object that matches nothing is only a warning, so every warning of the timer fails the run
    if trouble := re.search(r"(?m)^\[(ERROR|WARNING) (STA|ORD|ODB)-.*$", text):
        raise FlowError(f"{log}: {trouble[0]}")
    setup = re.search(r"(?ms)^check_setup begin\n(.*?)^check_setup end$", text)
    if not setup:
        raise FlowError(f"{log} has no result of check_setup")
    if setup[1].strip():
        raise FlowError(f"{log}: check_setup found {setup[1].strip().splitlines()[0]}")
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"(?m)^worst slack {kind} (.*)$", text)
        if not found:
            raise FlowError(f"{log} has no worst {kind} slack")
        values = []
        for word in found:
            try:
                value = float(word)
            except ValueError:
                raise FlowError(f"{log} has a garbled {kind} slack: {word!r}") from None
            # unconstrained paths come out as a huge or infinite slack
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FlowError(f"{log} has no constrained {kind} path ({word})")
            values.append(value)
        slacks[kind] = min(values)
    return slacks


def make_settings(make, names, cwd):
    done = subprocess.run(make + [f"print-{name}" for name in names], cwd=cwd, capture_output=True, text=True)
    found = dict(re.findall(r"(?m)^(\w+): (.*)$", done.stdout))
    if done.returncode != 0 or any(not found.get(name, "").strip() for name in names):
        raise FlowError(f"make could not print {', '.join(names)}: {done.stderr.strip()[-300:]}")
    return {name: found[name].strip() for name in names}


def main():
    if "SIGNOFF_DIR" not in os.environ or "FLOW_HOME" not in os.environ:
        raise FlowError("SIGNOFF_DIR and FLOW_HOME must be set")
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # make runs in the run folder, so that stray files of the flow land there too
    make = ["make", "--no-print-directory", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    run(make + ["finish"], out / "flow.log", work)

    settings = make_settings(make, ["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"], work)
    results, logs = Path(settings["RESULTS_DIR"]), Path(settings["LOG_DIR"])
    violations = read_route_violations(logs / "5_2_route.log")

    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for needed in (odb, spef):
        if not needed.is_file():
            raise FlowError(f"{needed} is missing")

    slacks = {}
    for corner in ("slow", "fast"):
        libraries = settings[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"{corner.upper()}_LIB_FILES should name one Liberty file, not {len(libraries)}")
        script = out / f"timing_{corner}.tcl"
        script.write_text(TIMING.format(lib=libraries[0], odb=odb, sdc=SDC, spef=spef))
        log = out / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(script)], log, out)
        slacks[corner] = read_slacks(log)

    for corner in ("slow", "fast"):
        print(f"setup_{corner}_ns = {slacks[corner]['max']:.4f}")
        print(f"hold_{corner}_ns = {slacks[corner]['min']:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        sys.exit(1)
