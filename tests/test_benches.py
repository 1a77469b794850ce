import pytest

from ibel import benchcheck, benches
from ibel.circuits import ROOT, load_sizes

CASES = ROOT / "tests" / "cases" / "bench"
PS = 1e-12


# GENERATED DECKS
def test_evaluate_current_deck_takes_the_boost_widths_from_the_sizes():
    sizes = load_sizes()
    sizes["boost_inv_1"]["boost_n"] = {"w": 0.40, "l": 0.13, "fingers": 1}
    sizes["boost_inv_1"]["boost_p"] = {"w": 1.50, "l": 0.13, "fingers": 3}
    text = benches.inv_evaluate_current(sizes)
    assert ".param boost_n_width = 0.8\n" in text
    assert ".param boost_p_width = 3\n" in text


@pytest.mark.parametrize("name", sorted(benches.DECKS))
def test_decks_begin_with_a_title_and_say_they_are_generated(name):
    write = benches.DECKS[name]
    text = write(load_sizes())
    lines = text.splitlines()
    assert lines[0].startswith("* ") and "Generated" not in lines[0]
    assert lines[1] == benches.HEADER


def test_even_stages_follow_the_data_and_odd_stages_invert_it():
    assert "let sense = data_sense\n" in benches.swing_sample("c", 2, "")
    assert "let sense = -data_sense\n" in benches.swing_sample("c", 1, "")


# BENCH LOGS
def test_printed_figures_are_read():
    found = benchcheck.printed(CASES / "setup_hold.txt", ("delay_ps", "setup_ps", "hold_ps"))
    assert found == {"delay_ps": 390.062, "setup_ps": 424.219, "hold_ps": -15.0391}


@pytest.mark.parametrize("name", ["twice.txt", "garbled.txt", "absent.txt"])
def test_missing_twice_printed_or_garbled_figures_fail(name):
    with pytest.raises(benchcheck.CheckError):
        benchcheck.printed(CASES / name, ("setup_ps",))


# SECOND SIMULATION OF THE SETUP AND HOLD DECK
def edges(first, second):
    return {0: {"delay_y": first[0], "delay_n": first[1]}, 1: {"delay_y": second[0], "delay_n": second[1]}}


@pytest.mark.parametrize("runs", [edges((350 * PS, 410 * PS), (380 * PS, 360 * PS)), edges((380 * PS, 360 * PS), (410 * PS, 350 * PS))])
def test_the_second_simulation_takes_the_slowest_output_in_either_order(runs):
    assert benchcheck.worst_delay(runs) == pytest.approx(410 * PS)


@pytest.mark.parametrize("past, short, holds", [
    ([True, True], [True, False], True),
    ([True, True], [False, True], True),
    ([True, False], [False, False], False),
    ([False, True], [False, False], False),
    ([True, True], [True, True], False),
])
def test_a_constraint_holds_where_both_store_past_it_and_one_fails_short_of_it(past, short, holds):
    assert benchcheck.bracketed(past, short) == holds


def test_a_corner_without_the_swing_fails():
    from tests.test_char import CORNER

    timing = {"delay_ps": 400.0, "setup_ps": 500.0, "hold_ps": -20.0}
    with pytest.raises(benchcheck.CheckError, match="phi_swing_min_pct"):
        benchcheck.second_timing(CORNER, "none.spice", "build/none", "/nowhere", timing)


# CLOCK CURRENTS
def test_the_current_floor_is_a_share_of_the_row():
    assert benchcheck.current_floor() == pytest.approx(0.015)


@pytest.mark.parametrize("bench, second, agree", [
    (0.014, 0.001, True),  # both under the floor
    (0.016, 0.001, False),  # just past it
    (0.001, 0.016, False),
    (0.40, 0.47, True),
    (0.40, 0.49, False),  # just past the factor
    (0.49, 0.40, False),
])
def test_clock_currents_agree_within_the_factor_or_under_the_floor(bench, second, agree):
    assert benchcheck.near_current(bench, second, 0.015) == agree


def test_a_limits_file_without_the_current_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(benchcheck.corner_table.LIMITS.read_text().replace('name = "evaluate_current"', 'name = "other"'))
    with pytest.raises(benchcheck.CheckError):
        benchcheck.current_floor(path)


@pytest.mark.parametrize("name", ["inv_swing.sp", "inv_setup_hold.sp", "inv_hold_race.sp"])
def test_timing_decks_take_the_clock_swing_from_the_limits(name):
    text = benches.DECKS[name](load_sizes())
    assert "phi_swing_min_pct / 100" in text
    assert "{vdd / 2} {vdd / 2}" not in text


# THE SWING DECK'S JUDGING, ON SET LEVELS
def swing_judge(levels, tmp_path):
    """Runs the judging of inv_swing.sp on PWL sources in place of the chains; levels gives each stage's (Y, Y_N)."""
    import os
    import re

    from ibel.char import ngspice
    text = benches.inv_swing(load_sizes())
    text = re.sub(r"(?m)^(\.include inv_chain\.inc|xvc .*|xfloor .*)$", "", text)
    sources = []
    for prefix in ("c", "f"):
        for stage in benches.STAGES:
            y, y_n = levels.get((prefix, stage), (1.2, 0.0))
            # The data is 0 in cycle 4, so stage 0 stores Y = 1 and even stages follow it.
            if stage % 2:
                y, y_n = y_n, y
            sources += [f"v{prefix}{stage} {prefix}{stage} 0 {y}", f"v{prefix}{stage}n {prefix}{stage}n 0 {y_n}"]
    text = text.replace(".option method=gear", "\n".join(sources) + "\n.param vdd=1.2 vc=0.38 vc_floor=0.35 fpc=0.5e9 phi_swing_min_pct=90\n.option method=gear")
    text = text.replace("let cycle = 4\nwhile cycle < 20", "let cycle = 4\nwhile cycle < 5")
    log = ngspice.run(text, tmp_path, os.environ["PDK_ROOT"], name="judge")
    return {name: float(value) for name, value in re.findall(r"^(y_high_pct|y_low_pct|wrong_bits)\s*=\s*(\S+)", log, re.MULTILINE)}


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_swing_takes_the_lowest_high_and_highest_low_in_either_order(order, tmp_path):
    first, second = order
    levels = {("c", first): (1.08, 0.06), ("c", second): (1.14, 0.12)}
    found = swing_judge(levels, tmp_path)
    assert found["y_high_pct"] == pytest.approx(90.0)
    assert found["y_low_pct"] == pytest.approx(10.0)
    assert found["wrong_bits"] == 0


def test_swing_counts_a_wrong_bit(tmp_path):
    found = swing_judge({("c", 3): (0.0, 1.2)}, tmp_path)
    assert found["wrong_bits"] == 1
    assert found["y_high_pct"] == pytest.approx(0.0)
