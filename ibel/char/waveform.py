"""Half-cosine edges and the library's thresholds, shared by the characteriser and signoff's driver waveform."""

import math

import numpy as np

# DRIVER WAVEFORM
# A power-clock edge is half a cosine. The same points go to signoff as
# models.waveform in signoff/boost.toml, and a test keeps the two equal.
POINTS = 21
HALF_COSINE = tuple(
    (round(k / (POINTS - 1), 4), round((1 - math.cos(math.pi * k / (POINTS - 1))) / 2, 6)) for k in range(POINTS)
)

# THRESHOLDS (share of VDD)
INPUT = 0.5
OUTPUT = {True: 0.8, False: 0.2}  # rise, fall
SLEW = {True: (0.8, 0.9), False: (0.2, 0.1)}  # from, to


def _marks(rising):
    """Shares of the rising waveform at the lower slew, input and upper slew thresholds of an edge."""
    lower, upper = sorted(SLEW[rising])
    if rising:
        return lower, INPUT, upper
    return 1 - lower, 1 - INPUT, 1 - upper


def span_per_slew(rising=True):
    """Length of a whole edge for each second of slew."""
    times, shares = np.array(HALF_COSINE).T
    lower, _, upper = np.interp(_marks(rising), shares, times)
    return 1 / abs(upper - lower)


def slew_of_tank(frequency):
    """The slew of a sinusoidal clock's edge, which lasts half a period."""
    return 1 / (2 * frequency) / span_per_slew()


def edge(middle, slew, start, end):
    """PWL points (time, volts) of an edge from start to end volts that crosses the input threshold at middle."""
    times, shares = np.array(HALF_COSINE).T
    rising = end > start
    lower, centre, upper = np.interp(_marks(rising), shares, times)
    scaled = (times - centre) * slew / abs(upper - lower)
    return [(middle + time, start + (end - start) * share) for time, share in zip(scaled, shares)]


def waveform(start_volts, edges, stop):
    """PWL points of a signal that starts at start_volts and makes edges [(middle, slew, volts after)] in order."""
    points, level = [(0.0, start_volts)], start_volts
    for middle, slew, volts in edges:
        if volts == level:
            continue
        shape = edge(middle, slew, level, volts)
        if shape[0][0] <= points[-1][0]:
            raise ValueError(f"edge at {middle * 1e9:.3f} ns starts before the one before it ends")
        points += shape
        level = volts
    if stop <= points[-1][0]:
        raise ValueError(f"the last edge ends after the stop time {stop * 1e9:.3f} ns")
    return points + [(stop, level)]


def mirrored(points, vdd):
    return [(time, vdd - volts) for time, volts in points]
