from dataclasses import dataclass

from .drift import Drift
from .taps import CODES, Taps

THRESHOLDS = (85.0, 125.0)
TRIM_TEMPERATURE = 85.0


class OutOfRange(Exception):
    """The trim search found no code."""


@dataclass(frozen=True)
class Part:
    """One die: diode at the trim supply and at the corner's, taps, comparator offsets and noise.

    Offsets are VBE at the decision minus the tap (set: falling VBE raises ALARM,
    clear: rising VBE releases it). vbe_shift is a mismatch move of VBE, zero
    for the fitted part.
    """

    diode: dict
    taps: Taps
    offset_set: dict
    offset_clear: dict
    noise: Drift = Drift()
    vbe_shift: Drift = Drift()


def set_point(part, code, range_bit, supply="corner", noise=0.0):
    """Temperature at which ALARM rises: VBE(T) = VSET + offset(T) + noise."""
    offset = part.offset_set[supply]
    level = part.taps.set[range_bit][code] + noise
    return part.diode[supply].temperature(level, lambda t: offset.at(t) - part.vbe_shift.at(t))


def clear_point(part, code, range_bit, supply="corner", noise=0.0):
    """Temperature at which ALARM falls: VBE(T) = VCLR + offset(T) + noise."""
    offset = part.offset_clear[supply]
    level = part.taps.clear[range_bit][code] + noise
    return part.diode[supply].temperature(level, lambda t: offset.at(t) - part.vbe_shift.at(t))


def hysteresis(part, code, range_bit, supply="corner"):
    return set_point(part, code, range_bit, supply) - clear_point(part, code, range_bit, supply)


def alarm_after_rearm(part, die, code, range_bit, supply="trim", noise=0.0):
    """ALARM after a select edge re-arms the comparator against the set tap."""
    vbe = float(part.diode[supply].voltage(die)) + part.vbe_shift.at(die)
    return vbe < part.taps.set[range_bit][code] + part.offset_set[supply].at(die) + noise


def trim_search(alarm):
    """The test program's search; alarm(code, range_bit) is ALARM after one dwell."""
    alarm(0, 1)
    if alarm(0, 0):
        raise OutOfRange("ALARM high at code 0")
    for code in range(1, CODES):
        if alarm(code, 0):
            return code
    raise OutOfRange(f"no flip up to code {CODES - 1}")


def trim_code(part, noise=lambda temperature: 0.0):
    return trim_search(lambda code, range_bit: alarm_after_rearm(
        part, TRIM_TEMPERATURE, code, range_bit, "trim", noise(TRIM_TEMPERATURE)))


def trimmed_errors(part, noise=lambda temperature: 0.0):
    """Trim code and the rising trip error of each range at the corner's supply."""
    code = trim_code(part, noise)
    errors = {threshold: set_point(part, code, range_bit, "corner", noise(threshold)) - threshold
              for range_bit, threshold in enumerate(THRESHOLDS)}
    return code, errors
