#!/usr/bin/env python3
"""Datasheet plots from the runs of `make plots` and `make model-record`.

python3 doc/plots.py BENCHES MODEL writes doc/plots/hysteresis.png,
response.png and trip_codes.png from the func and response benches at tt
(signoff sim output folder BENCHES) and the model bench at every corner
(folder MODEL), and stamps each plot with the commit it was run on.
"""

import json
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"
CORNERS = ("tt", "slow_cold", "fast_hot")
THRESHOLDS = (85, 125)


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError("not a git checkout")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + ("+changes" if dirty else "")


def run_folder(runs, bench, corner):
    folder = Path(runs) / "spec" / bench / corner
    if not folder.is_dir():
        raise measure.MeasureError(f"{folder}: missing, run make plots")
    return folder


def stamp(figure, text):
    figure.text(0.99, 0.01, text, ha="right", va="bottom", fontsize=6, color="0.4")


def hysteresis(runs, label):
    folder = run_folder(runs, "func", "tt")
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 2.8), sharey=True)
    for axis, threshold in zip(axes, THRESHOLDS):
        up = measure.read_table(folder / f"func_up_{threshold}", ["temp-sweep", "v(alarm)"])
        down = measure.read_table(folder / f"func_down_{threshold}", ["temp-sweep", "v(alarm)"])
        axis.plot(up["temp-sweep"], up["v(alarm)"], color="tab:red", label="rising")
        axis.plot(down["temp-sweep"], down["v(alarm)"], color="tab:blue", label="falling")
        axis.set_title(f"RANGE {THRESHOLDS.index(threshold)}, code 16", fontsize=9)
        axis.set_xlabel("die temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("ALARM (V)")
    axes[0].legend(fontsize=7, loc="center left")
    stamp(figure, f"func bench, tt 1.8 V, extracted core, fine sweeps at each edge, {label}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(PLOTS / "hysteresis.png", dpi=100)
    plt.close(figure)


def response(runs, label):
    folder = run_folder(runs, "response", "tt")
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 2.8), sharey=True)
    for axis, case in zip(axes, ("assert", "release")):
        wave = measure.read_table(folder / f"response_{case}_85", ["time", "v(alarm)", "v(step)"])
        start = measure.step_time(wave["time"], wave["v(step)"])
        shown = (wave["time"] > start - 2e-6) & (wave["time"] < start + 6e-6)
        axis.plot((wave["time"][shown] - start) * 1e6, wave["v(alarm)"][shown], color="tab:red")
        axis.axvline(0, color="0.5", linestyle="--", linewidth=0.8)
        axis.set_title(f"{case}, 2 C step at VBE, 85 C", fontsize=9)
        axis.set_xlabel("time after the step (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("ALARM (V)")
    stamp(figure, f"response bench, tt 1.8 V, extracted core, {label}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(PLOTS / "response.png", dpi=100)
    plt.close(figure)


def trip_codes(runs, label):
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    styles = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}
    for corner in CORNERS:
        path = run_folder(runs, "model", corner) / "model_fit.json"
        if not path.is_file():
            raise measure.MeasureError(f"{path}: missing")
        try:
            trips = json.loads(path.read_text())["trip_c"]
            for index, threshold in enumerate(THRESHOLDS):
                codes = list(range(32))
                values = [float(trips[str(index)][code]) for code in codes]
                axis.plot(codes, values, styles[corner], color=("tab:blue", "tab:red")[index],
                          label=f"RANGE {index}, {corner}")
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise measure.MeasureError(f"{path}: no trip points ({error})") from None
    axis.axvline(16, color="0.5", linewidth=0.8)
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("set point (C)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    stamp(figure, f"model fitted to block simulations at each corner, 1.8 V, {label}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(PLOTS / "trip_codes.png", dpi=100)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: doc/plots.py BENCHES MODEL", file=sys.stderr)
        return 2
    try:
        label = f"commit {commit()}"
        hysteresis(argv[1], label)
        response(argv[1], label)
        trip_codes(argv[2], label)
    except measure.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
