from dataclasses import dataclass

import numpy as np

UNITS = 680
CLEAR_UNITS = 7
CODES = 32
RANGES = (0, 1)
REFERENCE = 1.2


@dataclass(frozen=True)
class Taps:
    """Set and clear tap voltage of every code, indexed [range][code], and the string's top."""

    set: tuple
    clear: tuple
    top: float

    def index(self, volts):
        return int(round(volts / self.top * UNITS))

    def unit(self):
        """Mean string unit in volts, from the set taps of both ranges."""
        return float(np.mean([(levels[-1] - levels[0]) / (CODES - 1) for levels in self.set]))

    def with_units(self, units):
        """The same string with unit resistances scaled by units (one per unit, VSS first)."""
        units = np.asarray(units, dtype=float)
        if units.shape != (UNITS,):
            raise ValueError(f"a string has {UNITS} units")
        below = np.concatenate(([0.0], np.cumsum(units)))
        share = below / below[-1]

        def moved(volts):
            index = self.index(volts)
            return float(volts * share[index] / (index / UNITS))
        return Taps(tuple(tuple(moved(volts) for volts in levels) for levels in self.set),
                    tuple(tuple(moved(volts) for volts in levels) for levels in self.clear),
                    self.top)


def check(taps):
    """Every tap sits on a whole unit, codes climb one unit each, and clear is 7 units above set."""
    unit = taps.top / UNITS
    for range_bit in RANGES:
        for kind, levels in (("set", taps.set[range_bit]), ("clear", taps.clear[range_bit])):
            if len(levels) != CODES:
                raise ValueError(f"range {range_bit} has {len(levels)} {kind} taps")
            places = np.asarray(levels) / unit
            if np.max(np.abs(places - np.round(places))) > 0.1:
                raise ValueError(f"a {kind} tap of range {range_bit} falls between units")
            if np.any(np.diff(np.round(places)) != 1):
                raise ValueError(f"the {kind} taps of range {range_bit} do not climb one unit a code")
        clear_units = (np.asarray(taps.clear[range_bit]) - np.asarray(taps.set[range_bit])) / unit
        if np.max(np.abs(clear_units - CLEAR_UNITS)) > 0.1:
            raise ValueError(f"clear taps of range {range_bit} are not {CLEAR_UNITS} units above set")


def unit_sigma(deviations, places, top):
    """Relative spread of one unit from tap deviations (volts) at tap places (units from VSS).

    A tap n units up a string of N units, each off by a relative sigma s,
    moves by top * s * sqrt(n (N - n) / N^3).
    """
    deviations = np.asarray(deviations, dtype=float)
    places = np.asarray(places, dtype=float)
    weights = top ** 2 * places * (UNITS - places) / UNITS ** 3
    if len(deviations) == 0 or np.any(weights <= 0):
        raise ValueError("no tap inside the string to take a spread from")
    return float(np.sqrt(np.sum(deviations ** 2) / np.sum(weights)))
