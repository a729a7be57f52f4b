#!/usr/bin/env python3
"""Icarus bench of hohta_ctrl around the pin-level model of the macro."""

import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ("rtl/hohta_ctrl.sv", "verilog/hohta.v", "tb/hohta_tb.sv")
TOP = "hohta_tb"
SUMMARY = re.compile(r"failures = (\d+)")


def read_failures(log):
    """The count from the single summary line of a simulation log."""
    lines = [line.strip() for line in log.splitlines() if "failures" in line and "=" in line]
    if not lines:
        raise ValueError("no failures line in the simulation log")
    if len(lines) > 1:
        raise ValueError(f"{len(lines)} failures lines in the simulation log")
    match = SUMMARY.fullmatch(lines[0])
    if not match:
        raise ValueError(f"garbled failures line: {lines[0]!r}")
    return int(match.group(1))


def run(command, log_path):
    result = subprocess.run(command, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    image = run_dir / f"{TOP}.vvp"

    run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *SOURCES], run_dir / "compile.log")
    log = run(["vvp", "-n", str(image)], run_dir / "simulation.log")

    for line in log.splitlines():
        if line.startswith("FAIL"):
            sys.stderr.write(line + "\n")
    try:
        failures = read_failures(log)
    except ValueError as error:
        raise SystemExit(str(error))
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
