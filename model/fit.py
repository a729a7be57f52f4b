import json
from pathlib import Path

from .diode import Diode
from .drift import Drift
from .spread import Spread
from .taps import Taps
from .trip import Part

NAME = "model_fit.json"
SUPPLIES = ("trim", "corner")


def part_to_dict(part):
    return {
        "diode": {supply: {"coefficients": list(diode.coefficients), "low": diode.low,
                           "high": diode.high, "residual": diode.residual}
                  for supply, diode in part.diode.items()},
        "taps": {"set": [list(levels) for levels in part.taps.set],
                 "clear": [list(levels) for levels in part.taps.clear], "top": part.taps.top},
        "offset_set": {supply: [value.at_85, value.at_125] for supply, value in part.offset_set.items()},
        "offset_clear": {supply: [value.at_85, value.at_125] for supply, value in part.offset_clear.items()},
        "noise": [part.noise.at_85, part.noise.at_125],
    }


def part_from_dict(data):
    try:
        diode = {supply: Diode(tuple(float(value) for value in data["diode"][supply]["coefficients"]),
                               float(data["diode"][supply]["low"]), float(data["diode"][supply]["high"]),
                               float(data["diode"][supply]["residual"]))
                 for supply in SUPPLIES}
        taps_data = data["taps"]
        taps = Taps(tuple(tuple(float(value) for value in levels) for levels in taps_data["set"]),
                    tuple(tuple(float(value) for value in levels) for levels in taps_data["clear"]),
                    float(taps_data["top"]))
        offset_set = {supply: Drift(*map(float, data["offset_set"][supply])) for supply in SUPPLIES}
        offset_clear = {"corner": Drift(*map(float, data["offset_clear"]["corner"]))}
        noise = Drift(*map(float, data["noise"]))
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"incomplete model fit ({error})") from None
    return Part(diode, taps, offset_set, offset_clear, noise)


def spread_from_dict(data):
    try:
        return Spread(**{name: float(value) for name, value in data.items()})
    except (TypeError, ValueError) as error:
        raise ValueError(f"incomplete spread ({error})") from None


def save(path, part, spread, about):
    record = {"part": part_to_dict(part), "spread": vars(spread), **about}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def load(path):
    """(part, spread, everything else) from a model_fit.json."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict) or "part" not in record or "spread" not in record:
        raise ValueError(f"{path}: no part or spread")
    return part_from_dict(record["part"]), spread_from_dict(record["spread"]), record
