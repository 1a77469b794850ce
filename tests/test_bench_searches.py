import os
import re
import tomllib

import pytest

from ibel import benchcheck, benches
from ibel.char import ngspice
from ibel.circuits import ROOT, load_sizes

CASES = ROOT / "tests" / "cases" / "bench"
LIMITS = ROOT / "signoff" / "boost.limits.toml"
PS = 1e-12
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)

# Bisection steps of each search, so the widest error of a found edge
SETUP_STEP = (benches.SEARCH["setup"][1] - benches.SEARCH["setup"][0]) / 2 ** benches.SEARCH_STEPS
HOLD_STEP = (benches.SEARCH["hold"][1] - benches.SEARCH["hold"][0]) / 2 ** benches.SEARCH_STEPS
RACE_STEP = benches.RACE_REACH / 2 ** benches.RACE_STEPS


# CORNER AND LIMITS
def limits():
    return tomllib.loads(LIMITS.read_text())


def typical():
    corner = next(corner for corner in limits()["corner"] if corner["process"] == "tt")
    return {"vdd": corner["vdd"], **corner["params"]}


def row_min(name):
    return next(row for row in limits()["spec"] if row["name"] == name)["min"]


# RUNS ON THE STAND-INS
def run_on_stand_in(deck, stand_in, removed, values, folder):
    """The generated deck with a stand-in in place of the cells, at the typical corner, and what it printed.

    ngspice errors are kept in the log instead of raised, so that a case can
    show that the deck prints no figure.
    """
    for pattern in removed:
        deck, count = re.subn(pattern, "", deck, count=1, flags=re.MULTILINE)
        assert count == 1, f"the deck has no line {pattern}"
    lines = deck.split("\n")
    parameters = {**typical(), **values}
    lines[1:1] = [".param " + " ".join(f"{name}={value:.12g}" for name, value in parameters.items())]
    at = lines.index(".control")
    lines[at:at] = [f".include {CASES / stand_in}"]
    try:
        return ngspice.run("\n".join(lines), folder, os.environ["PDK_ROOT"], name="search")
    except ngspice.SpiceError:
        return (folder / "search.log").read_text()


def figures(log, names):
    found = {}
    for name, value in FIGURE.findall(log):
        if name in names:
            assert name not in found, f"{name} printed twice"
            found[name] = float(value)
    return found


# SETUP AND HOLD
TIMING = ("delay_ps", "setup_ps", "hold_ps", "stage_slack_ps")
CELL = {
    "setup_0": 300 * PS, "setup_1": 420 * PS, "hold_0": -40 * PS, "hold_1": 25 * PS,
    "push_0": -1, "push_1": -1, "push": 1,
    "delay_y_0": 350 * PS, "delay_n_0": 380 * PS, "delay_y_1": 410 * PS, "delay_n_1": 360 * PS,
    "ramp": 20 * PS, "flat": 0,
}
# The same cell with the data values and the outputs exchanged
MIRRORED = {
    **CELL, "setup_0": 420 * PS, "setup_1": 300 * PS, "hold_0": 25 * PS, "hold_1": -40 * PS,
    "delay_y_0": 360 * PS, "delay_n_0": 410 * PS, "delay_y_1": 380 * PS, "delay_n_1": 350 * PS,
}


def setup_hold(values, folder):
    removed = [r"^xdut .*\n"]
    log = run_on_stand_in(benches.inv_setup_hold(load_sizes()), "stand_in_cell.inc", removed, values, folder)
    return figures(log, TIMING), log


def half_period_ps():
    return 0.5e12 / typical()["fpc"]


@pytest.mark.parametrize("values", [CELL, MIRRORED], ids=["as_given", "mirrored"])
def test_setup_hold_takes_the_larger_of_each_pair_in_either_order(values, tmp_path):
    found, _ = setup_hold(values, tmp_path)
    assert found["delay_ps"] == pytest.approx(410, abs=0.5)
    assert 420 <= found["setup_ps"] <= 420 + SETUP_STEP / PS
    assert 25 <= found["hold_ps"] <= 25 + HOLD_STEP / PS
    assert found["stage_slack_ps"] == pytest.approx(half_period_ps() - found["delay_ps"] - found["setup_ps"], abs=0.01)


@pytest.mark.parametrize("push, setup_ps", [(1.11, 360), (1.09, 300)])
def test_a_push_out_just_past_ten_percent_fails_a_step(push, setup_ps, tmp_path):
    values = {**CELL, "setup_0": 300 * PS, "setup_1": 300 * PS, "push_0": 360 * PS, "push_1": 360 * PS, "push": push}
    found, _ = setup_hold(values, tmp_path)
    assert setup_ps <= found["setup_ps"] <= setup_ps + SETUP_STEP / PS


@pytest.mark.parametrize("spare_ps, passes", [(-0.5, False), (4.0, True)])
def test_stage_slack_just_under_zero_fails_the_row(spare_ps, passes, tmp_path):
    delay = 400 * PS
    setup = half_period_ps() * PS - delay - spare_ps * PS
    values = {**CELL, "setup_0": setup, "setup_1": setup, "delay_y_0": delay, "delay_n_0": delay, "delay_y_1": delay,
              "delay_n_1": delay}
    found, _ = setup_hold(values, tmp_path)
    assert (found["stage_slack_ps"] >= row_min("stage_budget")) == passes


@pytest.mark.parametrize("change", [
    {"setup_0": 1.6e-9},  # fails at the offset that must pass
    {"setup_1": -0.3e-9},  # passes at the offset that must fail
    {"hold_0": 0.9e-9},
    {"hold_1": -0.6e-9},
    {"setup_1": 2.1e-9},  # fails with settled data
], ids=["setup_upper", "setup_lower", "hold_upper", "hold_lower", "settled"])
def test_a_bracket_that_does_not_hold_prints_no_figure(change, tmp_path):
    found, log = setup_hold({**CELL, **change}, tmp_path)
    assert found == {}
    assert "a search bracket did not hold" in log


def test_outputs_that_never_cross_their_delay_level_print_no_figure(tmp_path):
    found, log = setup_hold({**CELL, "flat": 1}, tmp_path)
    assert found == {}
    with pytest.raises(benchcheck.CheckError):
        (tmp_path / "printed.log").write_text(log)
        benchcheck.printed(tmp_path / "printed.log", ("delay_ps", "setup_ps", "hold_ps"))


# HOLD RACE
RACE = ("late_ps", "early_ps", "margin_ps")


def hold_race(late, early, folder, flat=0):
    removed = [r"^\.include inv_chain\.inc\n", r"^xchain .*\n"]
    values = {"late_limit": late, "early_limit": early, "flat": flat}
    log = run_on_stand_in(benches.inv_hold_race(load_sizes()), "stand_in_chain.inc", removed, values, folder)
    return figures(log, RACE), log


def tolerated(found, limit):
    """A bisected skew lies at most one step below the stand-in's limit, never above it."""
    return limit - RACE_STEP / PS <= found <= limit


@pytest.mark.parametrize("late, early", [(120, 200), (200, 120)])
def test_hold_race_takes_the_smaller_skew_in_either_order(late, early, tmp_path):
    found, _ = hold_race(late * PS, early * PS, tmp_path)
    assert tolerated(found["late_ps"], late) and tolerated(found["early_ps"], early)
    assert found["margin_ps"] == pytest.approx(min(found["late_ps"], found["early_ps"]) - typical()["skew_ps"])


def test_hold_race_counts_equal_outputs_as_a_wrong_bit(tmp_path):
    found, _ = hold_race(120 * PS, 200 * PS, tmp_path, flat=1)
    assert tolerated(found["late_ps"], 120) and tolerated(found["early_ps"], 200)


def test_hold_race_takes_the_reach_where_it_still_works(tmp_path):
    found, _ = hold_race(400 * PS, 350 * PS, tmp_path)
    reach = benches.RACE_REACH / PS
    assert found["late_ps"] == pytest.approx(reach) and found["early_ps"] == pytest.approx(reach)


def test_a_chain_wrong_with_no_skew_prints_no_margin(tmp_path):
    found, log = hold_race(-1 * PS, 200 * PS, tmp_path)
    assert found == {}
    assert "no margin is printed" in log


@pytest.mark.parametrize("spare_ps, passes", [(-0.1, False), (3.0, True)])
def test_hold_race_margin_just_under_zero_fails_the_row(spare_ps, passes, tmp_path):
    late = (typical()["skew_ps"] + spare_ps) * PS
    found, _ = hold_race(late, 200 * PS, tmp_path)
    assert (found["margin_ps"] >= row_min("hold_race")) == passes
