import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import pytest

from ibel.char import corners
from study.judge import MeasureError, Sample, judge, parse_measures

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "lat_loop"
DECK = CASES / "lat_loop.sp"
LATCH = ROOT / "cells" / "boost_lat_1" / "boost_lat_1.spice"
DRIVER = ROOT / "cells" / "boost_inv_1_r" / "boost_inv_1_r.spice"
KIT = "ihp-sg13g2"
GENERATOR = "tests/test_lat_loop.py"

# HOLD STIMULUS
# The last crest of each load in the deck, the value it loads, and the crests
# that hold it. A held crest is judged against the value that Y carried after
# the load, so that a load that goes wrong under skew is told apart from a
# held value that is lost.
HELD = ((7, True, range(8, 24)), (28, False, range(29, 45)))
SAMPLES = tuple(f"{node}_{crest:02d}" for last, _, crests in HELD for crest in (last, *crests) for node in ("y", "yn"))
CLOCK_EDGES = ("pha_rise", "phb_fall")
SKEW_TOLERANCE = 1e-12  # s, between the skew asked for and the one measured on the clocks
STEP = 0.005  # of a period, as in lat_hold

# The frequency at which lat_hold holds each corner on the schematics (Latch
# benches, Preview on the schematics). A corner of the limits without one stops
# the run.
HOLDING_FREQUENCY = {"typ_1p20V_25C": 200e6, "slow_1p08V_125C": 100e6}

# SEARCH
# Each direction is bisected by count between skew_ps, which must hold, and a
# quarter of a period, past which phb is no longer late or early but on the
# other half-cycle.
REACH = 0.25  # of a period
SEARCH_STEPS = 7
RUN_LIMIT = 900  # s, a safety net; a run that reaches it fails

# SAME-PHASE COPY
BUFFER = ("XMH2", "XMH3", "XMT8", "XMT9", "XMF2", "XMF3", "XMBN2", "XMBN3", "XMBP2", "XMBP3")
SWAPPED = {"PHI": "PHIB", "PHIB": "PHI"}


class LoopError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    corner: corners.Corner
    skew_ps: float
    frequency: float


@dataclass(frozen=True)
class Held:
    passed: bool  # every held crest keeps the loaded value at full level
    loaded: bool  # each load ends on its own value at full level
    high_min: float  # V, over the held crests
    low_max: float  # V
    wrong_bits: int  # held crests that lost the loaded value
    skew_measured: float  # s


@dataclass(frozen=True)
class Bound:
    passing: float  # largest skew that held
    failing: float | None  # smallest that did not, None where the reach still held


# CONDITIONS
def conditions(path=corners.LIMITS):
    """The limits' corners at their V_C, swing and skew_ps, each at the frequency where lat_hold holds it."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    known = corners.load(path)
    found = []
    for entry in table.get("corner", []):
        name = entry["name"]
        params = entry.get("params", {})
        if "skew_ps" not in params:
            raise LoopError(f"{path}: corner {name} gives no skew_ps")
        if name not in HOLDING_FREQUENCY:
            raise LoopError(f"no frequency at which lat_hold holds corner {name}")
        found.append(Condition(known[name], float(params["skew_ps"]), HOLDING_FREQUENCY[name]))
    if not found:
        raise LoopError(f"{path} has no [[corner]]")
    return found


# JUDGE
def held(text, vdd, skew):
    """The held samples of one run against 90 and 10 percent of VDD, after checking the skew on the clocks."""
    values = parse_measures(text, SAMPLES + CLOCK_EDGES)
    measured = values["phb_fall"] - values["pha_rise"]
    if abs(measured - skew) > SKEW_TOLERANCE:
        raise MeasureError(f"phb is {measured * 1e12:.2f} ps late on the clocks, not the {skew * 1e12:.2f} ps asked for")

    def sample(crest, value):
        return Sample(0, crest, value, values[f"y_{crest:02d}"], values[f"yn_{crest:02d}"])

    loaded = judge([sample(last, value) for last, value, _ in HELD], vdd)
    kept = [sample(crest, values[f"y_{last:02d}"] > values[f"yn_{last:02d}"]) for last, _, crests in HELD
            for crest in crests]
    verdict = judge(kept, vdd)
    return Held(verdict.passed, loaded.passed, verdict.high_min, verdict.low_max, verdict.logic_errors, measured)


# RUNS
def same_phase_copy(text):
    """The latch netlist with PHI and PHIB swapped in the feedback buffer's devices and nowhere else."""
    lines, done = [], set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper() in BUFFER:
            name = fields[0].upper()
            if name in done:
                raise LoopError(f"{name} is given twice")
            nodes = [SWAPPED.get(node.upper(), node) for node in fields[1:5]]
            line = " ".join([fields[0], *nodes, *fields[5:]])
            done.add(name)
        lines.append(line)
    missing = [name for name in BUFFER if name not in done]
    if missing:
        raise LoopError(f"the latch has no {missing[0]}")
    if lines == text.splitlines():
        raise LoopError("the feedback buffer has no terminal on PHI or PHIB")
    title = f"* boost_lat_1 with its feedback buffer on the mux's clocks, written by {GENERATOR} from its schematic"
    return "\n".join([title, *lines]) + "\n"


def run_hold(folder, condition, skew, latch_text=None, step=STEP):
    """Run the hold deck in folder at one skew (s, positive for phb late) and judge it."""
    if not shutil.which("ngspice"):
        raise LoopError("ngspice is needed for the hold runs")
    if not os.environ.get("PDK_ROOT"):
        raise LoopError("PDK_ROOT is needed for the hold runs")
    corner = condition.corner
    folder = folder.resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")

    latch = folder / "boost_lat_1.spice"
    latch.write_text(latch_text if latch_text is not None else LATCH.read_text())
    parameters = (f".param vdd={corner.vdd:g} vc={corner.vc:g} fpc={condition.frequency:g} "
                  f"phi_swing_min_pct={corner.swing_pct:g} skew={skew:.6g} step={step:g}")
    (folder / "conditions.inc").write_text("\n".join(corner.model_lines(os.environ["PDK_ROOT"]) + [parameters]) + "\n")
    (folder / "cells.inc").write_text(f".include {latch}\n.include {DRIVER}\n")

    try:
        result = subprocess.run(
            ["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True, timeout=RUN_LIMIT,
            env=dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL,
        )
    except subprocess.TimeoutExpired:
        raise LoopError(f"ngspice ran past {RUN_LIMIT} s in {folder}") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LoopError(f"ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    return held(result.stdout, corner.vdd, skew)


# BISECTION
def largest_passing(holds, start, reach, steps):
    """Largest skew from start towards reach at which holds() is true, bisected `steps` times.

    start and reach share a sign, so the same search serves phb late and phb
    early. start must hold. Where reach holds too, it is returned with no
    failing bound and the margin is a lower bound.
    """
    if steps < 1:
        raise LoopError("the bisection needs at least one step")
    if not holds(start):
        raise LoopError(f"the latch does not hold at the start of the search, {start * 1e12:g} ps")
    if holds(reach):
        return Bound(reach, None)
    passing, failing = start, reach
    for _ in range(steps):
        middle = (passing + failing) / 2
        if holds(middle):
            passing = middle
        else:
            failing = middle
    return Bound(passing, failing)


CRITERIA = {
    "held": lambda outcome: outcome.passed,  # the loaded value survives the hold at full level
    "loaded": lambda outcome: outcome.passed and outcome.loaded,  # and both loads are right
    "value": lambda outcome: outcome.wrong_bits == 0,  # the value survives, at any level
}


def search(condition, direction, folder, record, criterion="held"):
    """Bound on the skew tolerated with phb late (+1) or early (-1) by one of CRITERIA, each run kept under folder."""
    def holds(skew):
        run = folder / f"{'late' if direction > 0 else 'early'}_{criterion}_{len(record):02d}"
        outcome = run_hold(run, condition, skew)
        record.append(dict(skew_ps=skew * 1e12, run=str(run.relative_to(ROOT)), **asdict(outcome)))
        return CRITERIA[criterion](outcome)

    return largest_passing(holds, direction * condition.skew_ps * 1e-12, direction * REACH / condition.frequency,
                           SEARCH_STEPS)


def margins(out, criteria=tuple(CRITERIA)):
    """Bisect both directions at every corner by each criterion, and run the same-phase copy.

    Each bracket of the "held" search is run again at half the time step.
    """
    report = {}
    for condition in conditions():
        name = condition.corner.name
        entry = dict(frequency_mhz=condition.frequency / 1e6, skew_ps=condition.skew_ps, vc=condition.corner.vc,
                     swing_pct=condition.corner.swing_pct)
        for direction, label in ((1, "late"), (-1, "early")):
            for criterion in criteria:
                record = []
                bound = search(condition, direction, out / name, record, criterion)
                checks = []
                for skew in (bound.passing, bound.failing) if criterion == "held" else ():
                    if skew is None:
                        continue
                    run = out / name / f"{label}_half_step_{'pass' if skew == bound.passing else 'fail'}"
                    outcome = run_hold(run, condition, skew, step=STEP / 2)
                    checks.append(dict(skew_ps=skew * 1e12, run=str(run.relative_to(ROOT)), **asdict(outcome)))
                entry[f"{label}_{criterion}"] = dict(
                    passing_ps=abs(bound.passing) * 1e12,
                    failing_ps=None if bound.failing is None else abs(bound.failing) * 1e12,
                    margin_ps=abs(bound.passing) * 1e12 - condition.skew_ps, lower_bound=bound.failing is None,
                    runs=record, half_step=checks)
        run = out / name / "same_phase"
        outcome = run_hold(run, condition, condition.skew_ps * 1e-12, same_phase_copy(LATCH.read_text()))
        entry["same_phase"] = dict(run=str(run.relative_to(ROOT)), **asdict(outcome))
        report[name] = entry
    return report


# TESTS
VDD = 1.2


def log_of(values):
    return "\n".join(f"{name} = {value:.6e}" for name, value in values.items()) + "\n"


def good_values(high=0.95 * VDD, low=0.05 * VDD, skew=20e-12):
    values = {"pha_rise": 48.75e-9, "phb_fall": 48.75e-9 + skew}
    for last, value, crests in HELD:
        for crest in (last, *crests):
            values[f"y_{crest:02d}"] = high if value else low
            values[f"yn_{crest:02d}"] = low if value else high
    return values


def test_judge_passes_held_levels():
    assert held(log_of(good_values()), VDD, 20e-12).passed


@pytest.mark.parametrize("crest, node, level", [
    (12, "y", 0.899 * VDD), (33, "yn", 0.899 * VDD), (12, "yn", 0.101 * VDD), (33, "y", 0.101 * VDD)])
def test_judge_fails_a_level_just_past_the_rows(crest, node, level):
    values = good_values()
    values[f"{node}_{crest:02d}"] = level
    assert not held(log_of(values), VDD, 20e-12).passed

    values[f"{node}_{crest:02d}"] = 0.901 * VDD if level > VDD / 2 else 0.099 * VDD
    assert held(log_of(values), VDD, 20e-12).passed


def test_judge_picks_the_worst_level_in_either_order():
    for first, second in ((0.93, 0.94), (0.94, 0.93)):
        values = good_values()
        values["y_10"], values["yn_40"] = first * VDD, second * VDD
        outcome = held(log_of(values), VDD, 20e-12)
        assert outcome.high_min == pytest.approx(0.93 * VDD, rel=1e-6)


def test_judge_counts_a_lost_value():
    values = good_values()
    values["y_30"], values["yn_30"] = values["yn_30"], values["y_30"]
    outcome = held(log_of(values), VDD, 20e-12)
    assert not outcome.passed and outcome.loaded and outcome.wrong_bits == 1


def test_judge_tells_a_wrong_load_from_a_lost_value():
    values = good_values()
    for crest in (7, *range(8, 24)):
        values[f"y_{crest:02d}"], values[f"yn_{crest:02d}"] = values[f"yn_{crest:02d}"], values[f"y_{crest:02d}"]
    outcome = held(log_of(values), VDD, 20e-12)
    assert outcome.passed and not outcome.loaded

    values["y_28"] = 0.5 * VDD
    values["yn_28"] = 0.899 * VDD
    assert not held(log_of(values), VDD, 20e-12).loaded


def test_judge_fails_a_missing_or_garbled_measure():
    values = good_values()
    del values["yn_44"]
    with pytest.raises(MeasureError, match="missing"):
        held(log_of(values), VDD, 20e-12)

    for garbled in ("nan", "1.1.3", "high"):
        text = re.sub(r"^y_20 = .*$", f"y_20 = {garbled}", log_of(good_values()), flags=re.MULTILINE)
        with pytest.raises(MeasureError):
            held(text, VDD, 20e-12)
    with pytest.raises(MeasureError):
        held(log_of(good_values()) + "y_20 = 1.1\n", VDD, 20e-12)
    with pytest.raises(MeasureError):
        held("", VDD, 20e-12)


def test_judge_fails_a_clock_skew_other_than_asked():
    with pytest.raises(MeasureError, match="late on the clocks"):
        held(log_of(good_values(skew=40e-12)), VDD, 20e-12)
    with pytest.raises(MeasureError, match="late on the clocks"):
        held(log_of(good_values(skew=-20e-12)), VDD, 20e-12)


@pytest.mark.parametrize("threshold", [137e-12, 61e-12])
def test_bisection_finds_the_largest_passing_skew(threshold):
    for sign in (1, -1):
        bound = largest_passing(lambda skew: abs(skew) <= threshold, sign * 20e-12, sign * 300e-12, 7)
        assert abs(bound.passing) <= threshold < abs(bound.failing)
        assert abs(bound.failing - bound.passing) == pytest.approx(280e-12 / 2 ** 7)


def test_bisection_is_bounded_and_fails_without_a_passing_start():
    calls = []

    def holds(skew):
        calls.append(skew)
        return skew < 100e-12

    largest_passing(holds, 20e-12, 300e-12, 5)
    assert len(calls) == 2 + 5
    with pytest.raises(LoopError, match="does not hold at the start"):
        largest_passing(lambda skew: False, 20e-12, 300e-12, 5)
    assert largest_passing(lambda skew: True, 20e-12, 300e-12, 5) == Bound(300e-12, None)


def test_same_phase_copy_swaps_only_the_buffer():
    original = LATCH.read_text().splitlines()
    copy = same_phase_copy(LATCH.read_text()).splitlines()
    assert copy[0].startswith("* ") and GENERATOR in copy[0]
    assert len(copy) == len(original) + 1
    for before, after in zip(original, copy[1:]):
        name = before.split()[0].upper() if before.split() else ""
        if name in BUFFER:
            assert after.split()[1:5] == [SWAPPED.get(node, node) for node in before.split()[1:5]]
            assert after.split()[5:] == before.split()[5:]
        else:
            assert after == before


def test_same_phase_copy_fails_without_a_buffer_device():
    text = "\n".join(line for line in LATCH.read_text().splitlines() if not line.startswith("XMBP3"))
    with pytest.raises(LoopError, match="XMBP3"):
        same_phase_copy(text)


def test_conditions_come_from_the_limits(tmp_path):
    found = conditions()
    assert {condition.corner.name for condition in found} == set(HOLDING_FREQUENCY)
    limits = tomllib.loads(corners.LIMITS.read_text())
    for condition, entry in zip(found, limits["corner"]):
        assert condition.skew_ps == entry["params"]["skew_ps"]
        assert condition.corner.vc == entry["params"]["vc"]
        assert condition.corner.swing_pct == entry["params"]["phi_swing_min_pct"]

    path = tmp_path / "limits.toml"
    path.write_text(corners.LIMITS.read_text().replace('name = "slow_1p08V_125C"', 'name = "nokit_corner"'))
    with pytest.raises(LoopError, match="nokit_corner"):
        conditions(path)


# SIMULATIONS
CONDITIONS = {condition.corner.name: condition for condition in conditions()}


@pytest.fixture(scope="module")
def same_phase_runs():
    copy = same_phase_copy(LATCH.read_text())
    return {name: run_hold(RUNS / "test" / name / "same_phase", condition, condition.skew_ps * 1e-12, copy)
            for name, condition in CONDITIONS.items()}


@pytest.mark.parametrize("name", sorted(CONDITIONS))
@pytest.mark.parametrize("direction", [1, -1], ids=["phb_late", "phb_early"])
def test_loop_holds_at_the_stated_skew(name, direction):
    condition = CONDITIONS[name]
    label = "late" if direction > 0 else "early"
    outcome = run_hold(RUNS / "test" / name / f"{label}_stated", condition, direction * condition.skew_ps * 1e-12)
    assert outcome.passed and outcome.loaded, outcome


@pytest.mark.parametrize("name", sorted(CONDITIONS))
@pytest.mark.parametrize("direction", [1, -1], ids=["phb_late", "phb_early"])
def test_loop_margin_is_positive(name, direction):
    # Holding at twice skew_ps puts the largest passing skew, so the margin, above zero.
    condition = CONDITIONS[name]
    label = "late" if direction > 0 else "early"
    outcome = run_hold(RUNS / "test" / name / f"{label}_twice", condition, direction * 2 * condition.skew_ps * 1e-12)
    assert outcome.passed, outcome


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "with the buffer on the mux's clocks the latch still loads and holds both values for 16 cycles at full level "
    "(typical at 200 MHz and slow at 100 MHz, skew_ps late), so the same-phase loop resolves within the mux's own "
    "evaluate half-cycle and holds"
))
@pytest.mark.parametrize("name", sorted(CONDITIONS))
def test_same_phase_loop_does_not_hold(same_phase_runs, name):
    outcome = same_phase_runs[name]
    assert not (outcome.passed and outcome.loaded), outcome


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tests.test_lat_loop", description="Bisect the latch loop's skew margins.")
    parser.add_argument("--out", default=str(RUNS / "search"))
    parser.add_argument("--criteria", default=",".join(CRITERIA))
    args = parser.parse_args(argv)
    criteria = args.criteria.split(",")
    unknown = [criterion for criterion in criteria if criterion not in CRITERIA]
    if unknown:
        parser.exit(2, f"error: unknown criterion '{unknown[0]}'; known: {', '.join(CRITERIA)}\n")
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    report = margins(out, criteria)
    (out / "margins.json").write_text(json.dumps(report, indent=1) + "\n")
    for name, entry in report.items():
        for key, side in entry.items():
            if isinstance(side, dict) and "passing_ps" in side:
                print(f"{name} phb {key}: to {side['passing_ps']:.1f} ps, not at {side['failing_ps']} ps, "
                      f"margin {side['margin_ps']:.1f} ps")
                for check in side["half_step"]:
                    print(f"  half step at {check['skew_ps']:.1f} ps: passed {check['passed']}, "
                          f"high {check['high_min']:.4f} V, low {check['low_max']:.4f} V")
        print(f"{name} same phase: {entry['same_phase']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
