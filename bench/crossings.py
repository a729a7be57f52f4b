#!/usr/bin/env python3
"""Runs the shortest bench of each block at the crossings of the specification's
ranges and writes doc/crossings.rst from what they print."""

import os
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# name: process, supply, temperature, resistors, capacitors
CROSSINGS = {
    "tt": ("tt", 1.8, 27, "nom", "nom"),
    "ss_cold": ("ss", 1.62, -40, "nom", "nom"),
    "ff_hot": ("ff", 1.62, 140, "nom", "nom"),
    "ss_rc_low": ("ss", 1.62, -40, "low", "low"),
    "ff_rc_high": ("ff", 1.62, 140, "high", "high"),
    "res_high_85": ("tt", 1.8, 85, "high", "high"),
    "res_low_85": ("tt", 1.8, 85, "low", "low"),
    "res_high_125": ("tt", 1.8, 125, "high", "high"),
    "res_low_125": ("tt", 1.8, 125, "low", "low"),
}

EDGES = ["tt", "ss_cold", "ff_hot", "ss_rc_low", "ff_rc_high"]

# bench: the crossings it runs at
BENCHES = {
    "bias_startup": EDGES,
    "sense_vbe": EDGES,
    "taps_dc": EDGES + ["res_high_85", "res_low_85", "res_high_125", "res_low_125"],
    "comp_decide": EDGES,
    "comp_headroom": EDGES,
    "rearm_window": EDGES,
    "rearm_small": ["tt", "ss_cold", "ss_rc_low"],
    "schmitt_thresholds": EDGES,
}

# printed under a bench's heading
NOTES = {
    "rearm_window": "These figures come from a nominal current, and with the bias block's own current the "
                    "window misses the 6 us rearm_window_short row at ff, 1.62 V, 140 C.",
}

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*(?:$|targ|at|from)", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", re.I)
# a measure that finds no event is how some decks say that an edge is absent
FAILED_MEASURE = re.compile(r"^\s*error: measure\b", re.I)


def models(process, res, cap):
    """The kit's section for the process, with the resistor and capacitor corners swapped in."""
    text = (PDK / "sky130.lib.spice").read_text()
    section = re.search(rf"^\.lib {process}\s*$(.*?)^\.endl", text, re.S | re.M)[1]
    section = section.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
    if (res, cap) != ("nom", "nom"):
        section = section.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return re.sub(r"^\.include (\S+)", lambda match: f".include {PDK / match[1]}", section, flags=re.M)


def crossing_deck(bench, crossing):
    """The block bench with the crossing's models, supply and temperature."""
    process, vdd, temp, res, cap = CROSSINGS[crossing]
    text = (ROOT / "bench" / "blocks" / f"{bench}.spice").read_text()
    if not re.search(r"^\.lib sky130\.lib\.spice tt$", text, re.M):
        raise ValueError(f"{bench}: no typical .lib line to replace")
    text = re.sub(r"^\.lib sky130\.lib\.spice tt$", lambda _: models(process, res, cap), text, flags=re.M)
    text = re.sub(r"^(\.param .*)\bvdd=1\.8\b", rf"\g<1>vdd={vdd}", text, flags=re.M)
    text = text.replace("dc=1.8", f"dc={vdd}")
    text = re.sub(r"^\.temp 27$", f".temp {temp}", text, flags=re.M)
    text = re.sub(r"^foreach t -40 27 140$", f"foreach t {temp}", text, flags=re.M)
    text = re.sub(r"^\.include (bench|build)/", rf".include {ROOT}/\1/", text, flags=re.M)
    return text


def run(bench, crossing):
    folder = ROOT / "build" / "crossings" / f"{bench}.{crossing}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.spice"
    deck.write_text(crossing_deck(bench, crossing))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=1800)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    return figures(log, result.returncode)


def figures(log, returncode):
    """(figures in print order, errors) of one run; a figure printed twice keeps its first value,
    which is the nominal case of a deck that loops over a parameter."""
    found, errors = {}, []
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1].lower(), float(match[2]))
        elif ERROR.search(line) and not FAILED_MEASURE.match(line):
            errors.append(line.strip())
    if returncode != 0:
        errors.append(f"ngspice exit code {returncode}")
    if not found and not errors:
        errors.append("no figure printed")
    return found, errors


def table(bench, results):
    names = []
    for crossing in results:
        names += [name for name in results[crossing][0] if name not in names]
    lines = [bench, "-" * len(bench), ""]
    if bench in NOTES:
        lines += [textwrap.fill(NOTES[bench], 79), ""]
    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - figure"] + [f"     - {crossing}" for crossing in results]
    for name in names:
        lines.append(f"   * - {name}")
        for crossing in results:
            value = results[crossing][0].get(name)
            lines.append(f"     - {value:.4g}" if value is not None else "     - none")
    failures = [f"{crossing}: {error}" for crossing in results for error in results[crossing][1]]
    if failures:
        lines += ["", "Errors of these runs:", ""] + [f"- ``{failure[:160]}``" for failure in failures]
    return "\n".join(lines) + "\n"


def main():
    jobs = [(bench, crossing) for bench, crossings in BENCHES.items() for crossing in crossings]
    with ThreadPoolExecutor(int(os.environ.get("CROSSING_JOBS", "4"))) as pool:
        done = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))
    columns = "\n".join(f"   * - {name}\n     - {process}\n     - {vdd}\n     - {temp}\n     - {res}\n     - {cap}"
                        for name, (process, vdd, temp, res, cap) in CROSSINGS.items())
    text = f"""Crossings
=========

Written by ``bench/crossings.py`` (``make crossings``) from plain ngspice runs of
the block benches in ``bench/blocks``, schematic netlists, one run a bench and
crossing. A deck that loops over a parameter (the re-arm window over three
bias currents) is shown with its first, nominal case. A value of none means
that the run printed no such figure.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - VDD (V)
     - temperature (C)
     - resistors
     - capacitors
{columns}

"""
    for bench in BENCHES:
        text += "\n" + table(bench, {crossing: done[(bench, crossing)] for crossing in BENCHES[bench]})
    (ROOT / "doc" / "crossings.rst").write_text(text)
    failed = [job for job, (_, errors) in done.items() if errors]
    for bench, crossing in failed:
        print(f"crossings: {bench} at {crossing} has errors, see build/crossings/{bench}.{crossing}/deck.log",
              file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
