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


# COMPARISONS
@pytest.mark.parametrize("sign", [1, -1])
def test_setup_just_past_its_bound_fails_in_both_senses(sign):
    stated = 400 * PS
    bound = 0.15 * stated + 20 * PS
    assert not benchcheck.within_setup(stated + sign * (bound + 0.01 * PS), stated)
    assert benchcheck.within_setup(stated + sign * (bound - 0.01 * PS), stated)


@pytest.mark.parametrize("sign", [1, -1])
def test_hold_just_past_thirty_picoseconds_fails_in_both_senses(sign):
    assert not benchcheck.within_hold(sign * 30.01 * PS, 0.0)
    assert benchcheck.within_hold(sign * 29.99 * PS, 0.0)


def test_a_doubled_setup_fails():
    assert not benchcheck.within_setup(840 * PS, 420 * PS)
    assert not benchcheck.within_setup(210 * PS, 420 * PS)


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


# WORST PICKS OF THE LIBERTY ENTRIES
def library(swap):
    from ibel.char import characterise, liberty
    from tests.test_char import CORNER, result

    results = [result(cell) for cell in characterise.MASTERS]
    for entry in results if swap else []:
        entry["arcs"]["a0"], entry["arcs"]["a1"] = entry["arcs"]["a1"], entry["arcs"]["a0"]
        entry["constraints"]["setup_a0"], entry["constraints"]["setup_a1"] = entry["constraints"]["setup_a1"], entry["constraints"]["setup_a0"]
    lefs = {cell: ROOT / "lef" / f"{cell}.lef" for cell in characterise.MASTERS}
    return liberty.parse(liberty.library(CORNER, results, lefs))


@pytest.mark.parametrize("swap", [False, True])
def test_worst_delay_is_the_slowest_entry_in_either_order(swap):
    assert benchcheck.worst_delay(library(swap)) == pytest.approx(540 * PS)


@pytest.mark.parametrize("swap", [False, True])
def test_setup_is_the_larger_of_both_edges_in_either_order(swap):
    assert benchcheck.constraint(library(swap), "setup") == pytest.approx(420 * PS)
