import os
import re
import tomllib

import pytest

from ibel import benchcheck, benches
from ibel.char import ngspice
from ibel.circuits import ROOT, load_sizes
from tests.test_bench_searches import figures, run_on_stand_in, typical

CASES = ROOT / "tests" / "cases" / "bench"
CONFIG = ROOT / "signoff" / "boost.toml"
LIMITS = ROOT / "signoff" / "boost.limits.toml"
HIGH, LOW = 0.95, 0.05  # stand-in levels, in parts of VDD
# Half-width of the flat top of each stand-in sample, in periods. It is
# narrower than skew_ps, so a sample taken without the skew reads a ramp.
FLAT = 0.004


def rows(path):
    return {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}


def lat_row(figure):
    return next(row for row in rows(CONFIG).values() if row["figure"] == figure)


def judged(value, row):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


# GENERATED DECKS
def test_clocked_widths_of_the_inverter_are_its_boost_widths():
    sizes = load_sizes()
    assert benches.clocked_widths(sizes, "boost_inv_1") == benches.boost_widths(sizes)


def test_latch_current_deck_takes_both_pairs_on_each_clock_from_the_sizes():
    sizes = load_sizes()
    sizes["boost_lat_1"]["boost_n"] = {"w": 0.40, "l": 0.18, "fingers": 1}
    sizes["boost_lat_1"]["boost_p"] = {"w": 1.50, "l": 0.13, "fingers": 3}
    text = benches.lat_evaluate_current(sizes)
    # PHI: the mux's NMOS pair and the buffer's PMOS pair; PHIB the other two
    assert ".param phi_width = 3.8\n" in text
    assert ".param phib_width = 3.8\n" in text
    sizes["boost_lat_1"]["header"] = {"w": 5.0, "l": 0.13, "fingers": 5}
    assert ".param phi_width = 3.8\n" in benches.lat_evaluate_current(sizes)


def test_hold_schedule_holds_each_value_for_sixteen_crests_while_d_toggles():
    schedule = benches.hold_schedule()
    stored = benches.stored_values(schedule)
    holds = [crest for crest, (_, _, kind) in enumerate(schedule) if kind == "hold"]
    assert len(holds) == 2 * benches.HELD
    assert all(schedule[crest][0] == 0 for crest in holds)
    assert all(schedule[crest][1] != schedule[crest - 1][1] for crest in range(1, len(schedule)))
    first, second = holds[:benches.HELD], holds[benches.HELD:]
    assert {stored[crest] for crest in first} == {1} and {stored[crest] for crest in second} == {0}
    loads = [crest for crest, (enable, _, kind) in enumerate(schedule) if kind == "load"]
    assert all(schedule[crest][0] == 1 and stored[crest] == schedule[crest][1] for crest in loads)


def test_dual_rail_sources_change_at_the_offset_and_fold_early_changes_into_the_start():
    text = benches.dual_rail("d", "d", [0, 1, 1, 0], -1.0)
    lines = text.replace("\n+ ", " ").split("\n")
    assert lines[0].startswith("vd d 0 pwl(0 {vdd} {2 / fpc} {vdd} {2 / fpc + 50p} 0")
    assert lines[1].startswith("vd_n d_n 0 pwl(0 0 {2 / fpc} 0 {2 / fpc + 50p} {vdd}")


def test_hold_deck_runs_both_masters_at_vc_and_floor_with_the_limits_clocks():
    text = benches.lat_hold(load_sizes())
    assert "phi_swing_min_pct / 100" in text and "skew_ps" in text
    assert re.search(r"(?m)^XLAT .* pha phb .* boost_lat_1$", text)
    assert re.search(r"(?m)^XLAT .* phb pha .* boost_lat_1_r$", text)
    instances = re.findall(r"(?m)^x([cf])([ab]) .* (vddp\w*) (vssp\w*) vdd 0 ", text)
    assert sorted(instances) == [("c", "a", "vddp", "vssp"), ("c", "b", "vddp", "vssp"),
                                 ("f", "a", "vddp_floor", "vssp_floor"), ("f", "b", "vddp_floor", "vssp_floor")]


# SIGNOFF ROWS
# Each latch level row carries the limit of the inverter's boost row for the
# same level, never a looser one, and every printed figure has a row.
TWINS = {"hold_high": "boost_high", "hold_low": "boost_low", "load_high": "boost_high", "load_low": "boost_low"}


@pytest.mark.parametrize("figure", [name for name in benches.HOLD_FIGURES if name.endswith("_pct")])
def test_latch_level_rows_copy_the_inverters_boost_rows(figure):
    level = re.match(r"(\w+?_(?:high|low))", figure).group(1)
    twin = TWINS[level] + ("_floor" if "_floor" in figure else "")
    row, locked = lat_row(f"lat_hold.{figure}"), rows(LIMITS)[twin]
    assert (row.get("min"), row.get("max")) == (locked.get("min"), locked.get("max"))
    assert row.get("unit") == locked.get("unit") and "corners" not in row


@pytest.mark.parametrize("figure", ["wrong_bits", "wrong_bits_floor"])
def test_wrong_bits_rows_allow_none(figure):
    assert lat_row(f"lat_hold.{figure}")["max"] == 0


@pytest.mark.parametrize("figure, locked", [("phi_ua_per_um", "evaluate_current"), ("phib_ua_per_um", "evaluate_current_phib")])
def test_latch_current_rows_copy_the_locked_bounds(figure, locked):
    assert lat_row(f"lat_evaluate_current.{figure}")["max"] == rows(LIMITS)[locked]["max"]


def test_latch_benches_are_listed():
    benched = {bench["name"]: bench["deck"] for bench in tomllib.loads(CONFIG.read_text()).get("bench", [])}
    assert benched.get("lat_hold") == "benches/lat_hold.sp"
    assert benched.get("lat_evaluate_current") == "benches/lat_evaluate_current.sp"


# BENCH LOGS
def test_latch_log_figures_are_read():
    found = benchcheck.printed(CASES / "lat_hold.txt", benches.HOLD_FIGURES)
    assert found["hold_high_pct"] == pytest.approx(94.892083333) and found["wrong_bits_floor"] == 0


@pytest.mark.parametrize("name", ["lat_hold_missing.txt", "lat_hold_garbled.txt", "absent.txt"])
def test_a_latch_log_with_a_missing_or_garbled_figure_fails(name):
    with pytest.raises(benchcheck.CheckError):
        benchcheck.printed(CASES / name, benches.HOLD_FIGURES)


# THE HOLD DECK'S JUDGING, ON SET LEVELS
def sample_time(lane, crest, corner):
    late = corner["skew_ps"] * 1e-12 if lane.clocks[0] == "phb" else 0
    return (crest + lane.sample) / corner["fpc"] + late


def level_sources(levels, corner):
    """PWL sources in place of the four latches, flat for FLAT periods either side of each sample.

    levels maps (chain, lane, crest) to the levels, in parts of VDD, of the
    output that must be high and of the one that must be low; every other
    sample is at HIGH and LOW.
    """
    stored = benches.stored_values(benches.hold_schedule())
    period = 1 / corner["fpc"]
    lines = []
    for chain, _ in benches.CHAINS:
        for lane in benches.LANES:
            points = {"": [], "_n": []}
            for crest, value in enumerate(stored):
                high, low = levels.get((chain, lane.name, crest), (HIGH, LOW))
                y, y_n = (high, low) if value else (low, high)
                at = sample_time(lane, crest, corner)
                for suffix, level in (("", y), ("_n", y_n)):
                    volts = level * corner["vdd"]
                    points[suffix] += [f"{at - FLAT * period:.6e} {volts:.6g}", f"{at + FLAT * period:.6e} {volts:.6g}"]
            for suffix, row in points.items():
                lines.append(f"v{chain}{lane.name}{suffix} {chain}{lane.name}{suffix} 0 pwl(0 0 {' '.join(row)})")
    return lines


def hold_judge(levels, folder):
    corner = typical()
    text = benches.lat_hold(load_sizes())
    text, count = re.subn(r"(?ms)^\.subckt lat_lane_.*?^\.ends lat_lane_\w+\n", "", text)
    assert count == 2
    text, count = re.subn(r"(?m)^x[cf][ab] .*\n", "", text)
    assert count == 4
    params = ".param " + " ".join(f"{name}={value:.12g}" for name, value in corner.items())
    text = text.replace(".option method=gear", "\n".join([*level_sources(levels, corner), params, ".option method=gear"]))
    log = ngspice.run(text, folder, os.environ["PDK_ROOT"], name="judge")
    return figures(log, benches.HOLD_FIGURES)


def test_levels_at_the_stand_in_figures_and_no_wrong_bit(tmp_path):
    found = hold_judge({}, tmp_path)
    for name in benches.HOLD_FIGURES:
        expected = 0 if name.startswith("wrong") else 100 * (HIGH if "_high" in name else LOW)
        assert found[name] == pytest.approx(expected, abs=1e-6), name


@pytest.mark.parametrize("spare, passes", [(-0.001, False), (0.001, True)])
def test_a_held_high_level_just_past_the_row_fails_it(spare, passes, tmp_path):
    row = lat_row("lat_hold.hold_high_pct")
    found = hold_judge({("c", "b", 30): (row["min"] / 100 + spare, LOW)}, tmp_path)
    assert judged(found["hold_high_pct"], row) == passes
    assert found["load_high_pct"] == pytest.approx(100 * HIGH)


@pytest.mark.parametrize("spare, passes", [(-0.001, False), (0.001, True)])
def test_a_held_low_level_at_the_floor_just_past_the_row_fails_it(spare, passes, tmp_path):
    row = lat_row("lat_hold.hold_low_floor_pct")
    found = hold_judge({("f", "a", 12): (HIGH, row["max"] / 100 - spare)}, tmp_path)
    assert judged(found["hold_low_floor_pct"], row) == passes
    assert found["hold_low_pct"] == pytest.approx(100 * LOW)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_holding_takes_the_lowest_high_and_highest_low_over_lanes_in_either_order(order, tmp_path):
    first, second = order
    levels = {("c", first, 10): (0.91, 0.03), ("c", second, 35): (0.93, 0.08)}
    found = hold_judge(levels, tmp_path)
    assert found["hold_high_pct"] == pytest.approx(91.0)
    assert found["hold_low_pct"] == pytest.approx(8.0)


@pytest.mark.parametrize("order", [(5, 26), (26, 5)])
def test_loading_takes_the_worst_levels_over_crests_in_either_order(order, tmp_path):
    first, second = order
    levels = {("f", "b", first): (0.88, 0.02), ("f", "b", second): (0.92, 0.12)}
    found = hold_judge(levels, tmp_path)
    assert found["load_high_floor_pct"] == pytest.approx(88.0)
    assert found["load_low_floor_pct"] == pytest.approx(12.0)
    assert found["hold_high_floor_pct"] == pytest.approx(100 * HIGH)


def test_a_swapped_sample_is_a_wrong_bit(tmp_path):
    found = hold_judge({("c", "a", 40): (LOW, HIGH)}, tmp_path)
    assert found["wrong_bits"] == 1 and found["wrong_bits_floor"] == 0
    assert found["hold_high_pct"] == pytest.approx(100 * LOW)


def test_unjudged_warm_up_crests_do_not_count(tmp_path):
    found = hold_judge({("c", "a", 1): (LOW, HIGH)}, tmp_path)
    assert found["wrong_bits"] == 0 and found["load_high_pct"] == pytest.approx(100 * HIGH)


# THE LATCH CURRENT DECK, ON A STAND-IN
def latch_current(phi_loss, phib_loss, folder):
    removed = []
    values = {"phi_loss": phi_loss, "phib_loss": phib_loss}
    log = run_on_stand_in(benches.lat_evaluate_current(load_sizes()), "stand_in_latch.inc", removed, values, folder)
    return figures(log, ("phi_ua_per_um", "phib_ua_per_um"))


def test_latch_current_is_the_lost_current_per_um_of_each_clock(tmp_path):
    phi_width, phib_width = benches.clocked_widths(load_sizes(), benches.LAT_CELL)
    found = latch_current(0.5e-6, 1.5e-6, tmp_path)
    assert found["phi_ua_per_um"] == pytest.approx(0.5 / phi_width, rel=1e-3)
    assert found["phib_ua_per_um"] == pytest.approx(1.5 / phib_width, rel=1e-3)


@pytest.mark.parametrize("share, passes", [(1.002, False), (0.998, True)])
def test_latch_current_just_past_the_row_fails_it(share, passes, tmp_path):
    row = lat_row("lat_evaluate_current.phi_ua_per_um")
    phi_width, _ = benches.clocked_widths(load_sizes(), benches.LAT_CELL)
    found = latch_current(share * row["max"] * phi_width * 1e-6, 0, tmp_path)
    assert judged(found["phi_ua_per_um"], row) == passes
