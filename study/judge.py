from dataclasses import dataclass

from ibel.char.measure import MeasureError, finite_number, parse_measures  # noqa: F401, used through this module

HIGH_FRACTION = 0.9
LOW_FRACTION = 0.1


@dataclass(frozen=True)
class Sample:
    stage: int
    cycle: int
    expected: bool  # logic value of Y
    y: float
    y_n: float

    @property
    def high(self):
        return self.y if self.expected else self.y_n

    @property
    def low(self):
        return self.y_n if self.expected else self.y


@dataclass(frozen=True)
class Verdict:
    passed: bool
    high_min: float
    high_min_at: tuple
    low_max: float
    low_max_at: tuple
    logic_errors: int
    samples: int


# PASS CRITERION
def judge(samples, vdd):
    """Boost-edge samples against the 90 and 10 percent levels and the expected data."""
    if not samples:
        raise MeasureError("no samples to judge")

    worst_high = min(samples, key=lambda sample: sample.high)
    worst_low = max(samples, key=lambda sample: sample.low)
    logic_errors = sum(1 for sample in samples if (sample.y > sample.y_n) != sample.expected)
    passed = (
        worst_high.high > HIGH_FRACTION * vdd
        and worst_low.low < LOW_FRACTION * vdd
        and logic_errors == 0
    )
    return Verdict(
        passed=passed,
        high_min=worst_high.high,
        high_min_at=(worst_high.stage, worst_high.cycle),
        low_max=worst_low.low,
        low_max_at=(worst_low.stage, worst_low.cycle),
        logic_errors=logic_errors,
        samples=len(samples),
    )


# FREQUENCY LIMIT
class LimitError(ValueError):
    pass


@dataclass(frozen=True)
class Limit:
    f_max: float | None  # None when the lowest grid point fails
    strays: tuple  # passes above the lowest failure


def slow_limit(points, grid):
    """Highest grid frequency below the lowest failure, proven by a failure at the next grid step.

    points maps frequency to "pass" or "fail" for the runs made, which need not
    cover the grid. A bisection runs only some points, so the limit assumes that
    a set passing one frequency passes every lower one, and passes found above
    the lowest failure are returned for the report.
    """
    grid = sorted(grid)
    verdicts = {}
    for freq, verdict in points.items():
        if freq not in grid:
            raise LimitError(f"{freq:g} MHz is not on the grid")
        if verdict not in ("pass", "fail"):
            raise LimitError(f"verdict at {freq:g} MHz is '{verdict}', not pass or fail")
        verdicts[freq] = verdict == "pass"
    if not verdicts:
        raise LimitError("no runs")

    fails = sorted(freq for freq, passed in verdicts.items() if not passed)
    if not fails:
        if max(verdicts) != grid[-1]:
            raise LimitError(f"no failure, and the top of the grid ({grid[-1]:g} MHz) was not run")
        return Limit(grid[-1], ())
    lowest_fail = fails[0]
    strays = tuple(sorted(freq for freq, passed in verdicts.items() if passed and freq > lowest_fail))
    below = grid.index(lowest_fail) - 1
    if below < 0:
        return Limit(None, strays)
    if verdicts.get(grid[below]) is not True:
        raise LimitError(f"{grid[below]:g} MHz, the grid step below the lowest failure, has no passing run")
    return Limit(grid[below], strays)
