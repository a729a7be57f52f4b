#!/usr/bin/env python3
"""Untrimmed 85 C trip at code 16 with mismatch in one block at a time.

Plain ngspice at tt and 1.8 V with the kit's mismatch switch on, and the
switch turned off again inside every block but the one under study, so the
spread of the trip over the seeds is that block's share.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
BLOCKS = ["hohta_bias", "hohta_sense", "hohta_taps", "hohta_comp", "hohta_rearm", "hohta_schmitt"]
STUDIED = ["hohta_bias", "hohta_sense", "hohta_taps", "hohta_comp"]
SEEDS = range(1, 11)


def cells(spread_in):
    """The leaf netlists, with mismatch switched off in every block not named."""
    text = ""
    for block in BLOCKS:
        netlist = (ROOT / "build" / "netlist" / f"{block}.spice").read_text()
        if block not in spread_in:
            netlist, count = re.subn(rf"^(\.subckt {block}\b.*)$", r"\1\n.param MC_MM_SWITCH=0",
                                     netlist, count=1, flags=re.M | re.I)
            if count != 1:
                raise measure.MeasureError(f"no .subckt line in {block}")
        text += netlist + "\n"
    return text


def deck(seed, folder):
    return f"""hohta trip at code 16 with mismatch, seed {seed}
.lib {PDK / 'sky130.lib.spice'} tt_mm
.option seed={seed}
.include {folder / 'cells.spice'}
.include {ROOT / 'netlist' / 'hohta.spice'}
.include {ROOT / 'bench' / 'harness.spice'}
.param vdd=1.8

vdd vdd 0 1.8
vref vref_src 0 1.2
vrange range_src 0 0
vtrim4 trim4_src 0 1.8
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
vtest test_src 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(alarm) v(vdd)
dc temp 55 111 2
let half = v(vdd)[0] / 2
let index = vector(length(v(alarm)))
let past_set = 55 + 2 * vecmax((v(alarm) lt half) * index) + 2
let first = past_set - 10
let last = past_set + 0.5
set first = "$&first"
set last = "$&last"
dc temp $first $last 0.05
wrdata rising v(alarm)
.endc
.end
"""


def trip(case, seed):
    spread_in = BLOCKS if case == "all" else [case]
    folder = ROOT / "build" / "spread" / f"{case}.{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells(spread_in))
    (folder / "deck.spice").write_text(deck(seed, folder))
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    (folder / "deck.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice failed for {case} seed {seed}")
    sweep = measure.read_table(folder / "rising", ["temp-sweep", "v(alarm)"])
    return measure.trip_point(sweep["temp-sweep"], sweep["v(alarm)"], 1.8, rising=True)


def main():
    cases = ["all"] + STUDIED
    jobs = [(case, seed) for case in cases for seed in SEEDS]
    with ThreadPoolExecutor(int(os.environ.get("SPREAD_JOBS", "4"))) as pool:
        trips = dict(zip(jobs, pool.map(lambda job: trip(*job), jobs)))
    for case in cases:
        values = np.array([trips[(case, seed)] for seed in SEEDS])
        print(f"{case}: mean {values.mean():.3f} C, standard deviation {values.std(ddof=1):.3f} C, "
              f"from {values.min():.3f} to {values.max():.3f} C over {len(values)} seeds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
