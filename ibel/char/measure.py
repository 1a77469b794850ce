"""Crossings, delays, slews and charges read from a transient, by the library's thresholds."""

import math
import re

import numpy as np

from ibel.char.waveform import INPUT, OUTPUT, SLEW

MEASURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)")
FAILED_LINE = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\w+)\b.*\bfailed!", re.IGNORECASE)


class MeasureError(RuntimeError):
    pass


# NGSPICE OUTPUT
def finite_number(text, error, what):
    """The number in text, or error when there is none or it is not finite."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{what} has no number: '{text}'") from None
    if not math.isfinite(value):
        raise error(f"{what} is not finite: '{text}'")
    return value


def parse_measures(text, names):
    """Values of the named .meas results in an ngspice log, which must all be there exactly once."""
    wanted = set(names)
    failed = sorted({match.group(1).lower() for match in map(FAILED_LINE.match, text.splitlines()) if match} & wanted)
    if failed:
        raise MeasureError(f"ngspice failed {len(failed)} measures, first {failed[0]}")

    values = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        value = finite_number(match.group(2), MeasureError, f"measure {name}")
        if name in values:
            raise MeasureError(f"measure {name} printed twice")
        values[name] = value

    missing = sorted(wanted - values.keys())
    if missing:
        raise MeasureError(f"{len(missing)} measures missing from the ngspice output, first {missing[0]}")
    return values


# WAVEFORMS
def crossing(time, volts, level, rising, after=-math.inf, before=math.inf):
    """The first time after `after` at which volts crosses level in the given sense, interpolated."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2:
        raise MeasureError("a waveform needs matching time and value columns of two points or more")
    over = (volts - level) * (1 if rising else -1)
    found = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0) & (time[1:] > after) & (time[:-1] < before))
    if not found.size:
        sense = "rise" if rising else "fall"
        raise MeasureError(f"no {sense} through {level:.4g} V between {after * 1e9:.4g} and {before * 1e9:.4g} ns")
    at = found[0]
    return float(time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1]))


def clock_edge(time, clock, vdd, rising, after=-math.inf):
    return crossing(time, clock, INPUT * vdd, rising, after)


def delay(time, clock, output, vdd, clock_rising, output_rising, after=-math.inf):
    """From the clock's input threshold to the output's threshold for its sense (80 percent rise, 20 percent fall)."""
    start = clock_edge(time, clock, vdd, clock_rising, after)
    return crossing(time, output, OUTPUT[output_rising] * vdd, output_rising, start) - start


def slew(time, output, vdd, rising, after=-math.inf):
    """80 to 90 percent for a rise, 20 to 10 percent for a fall."""
    first, second = SLEW[rising]
    start = crossing(time, output, first * vdd, rising, after)
    return crossing(time, output, second * vdd, rising, start) - start


def charge(time, current, start, stop):
    """Charge that a source delivers between start and stop, less the current it still draws at stop."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e9:.4g} to {stop * 1e9:.4g} ns lies outside the run")
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    amperes = np.interp(times, time, current)
    standing = amperes[-1]
    return float(np.trapezoid(amperes - standing, times))


def level(time, volts, at):
    return float(np.interp(at, time, volts))


def first_passing(offsets, passed):
    """The least offset from which every larger offset passes, or None where the largest fails."""
    pairs = sorted(zip(offsets, passed))
    if not pairs:
        raise MeasureError("no offsets to search")
    if not pairs[-1][1]:
        return None
    at = len(pairs) - 1
    while at > 0 and pairs[at - 1][1]:
        at -= 1
    return pairs[at][0]
