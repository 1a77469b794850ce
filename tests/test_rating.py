import math
import os
import shutil

import pytest

from study import chains, energy, rating
from study.chains import ChainError, Run
from study.rating import Limits, Point, Set, StudyError

VDD = 1.2


def conditions():
    return chains.load_conditions()


# CONDITIONS FROM THE LIMITS
def test_conditions_come_from_the_limits():
    found = conditions()
    assert (found.source_vc, found.slow_vc, found.vc_floor) == (0.38, 0.37, 0.35)
    assert (found.fpc_mhz, found.swing_pct, found.skew_ps) == (500, 90, 20)
    assert found.corner_mhz == pytest.approx(600)


def test_other_source_settings_keep_the_limits_tolerance_and_floor():
    found = conditions()
    assert found.points(0.42) == (0.41, 0.39)
    assert found.points(0.50) == (0.49, 0.47)
    assert found.vc_at("tt", 0.46) == 0.46
    assert found.vc_at("ff", 0.38) == 0.39


def limits_text():
    return chains.LIMITS.read_text()


def test_limits_without_the_swing_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(limits_text().replace("phi_swing_min_pct = 90, ", ""))
    with pytest.raises(ChainError, match="phi_swing_min_pct"):
        chains.load_conditions(path)


def test_limits_with_a_garbled_skew_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(limits_text().replace("skew_ps = 20", 'skew_ps = "20"'))
    with pytest.raises(ChainError, match="skew_ps"):
        chains.load_conditions(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(ChainError, match="cannot read"):
        chains.load_conditions(tmp_path / "none.toml")


def test_floor_at_the_corner_vc_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(limits_text().replace("vc = 0.37, vc_floor = 0.35", "vc = 0.37, vc_floor = 0.37"))
    with pytest.raises(ChainError, match="vc_floor"):
        chains.load_conditions(path)


def test_deck_takes_the_swing_and_skew_of_the_run():
    found = conditions()
    run = Run("test", "inv", "ss", 0.37, 500, rating.committed_set().sizes(), "base", found.swing_pct,
              found.skew_ps)
    text = chains.deck(run, found.corners["ss"])
    assert ".param swing=0.486000" in text  # 90 percent of 1.08 V peak to peak
    assert ".param phase_b=86.4000" in text  # 20 ps at 500 MHz is 3.6 degrees
    assert "VPHB phb 0 sin({vdd/2} {swing} {freq} 0 0 {phase_b})" in text


# SIZE SETS
def test_committed_sizes_are_a_set_of_the_sweep():
    base = rating.committed_set()
    assert base.tag == "h2x80-f3x80-p2-L242418"
    assert base.sizes()["footer"] == {"w": 2.4, "l": 0.24, "fingers": 3}


@pytest.mark.parametrize("item", [Set((1, 0.40), 1.00, 3, (0.24, 0.18, 0.13)), Set((3, 0.80), 0.80, 2, (0.13, 0.24, 0.24)),
                                  Set((1, 0.80), 0.80, 2, (0.18, 0.18, 0.18), 3)])
def test_tag_names_its_set(item):
    assert rating.set_of(item.tag) == item


@pytest.mark.parametrize("tag", ["h2x80-f3x80-p2", "h2x80-f2x80-p2-L131313", "h2x80-f3x80-p2-L1313", "n22322", "",
                                 "h2x80-f3x80-p2-t2-L131313", "h2x80-f3x80-p2-q3-L131313"])
def test_garbled_tag_fails(tag):
    with pytest.raises(ValueError):
        rating.set_of(tag)


@pytest.mark.parametrize("length", [0.125, 0.305])
def test_length_past_the_limits_fails_naming_it(length):
    with pytest.raises(ValueError, match="length of the Boost gates"):
        Set((2, 0.80), 0.80, 2, (length, 0.13, 0.13)).sizes()


def test_sweep_plans_every_length_and_strength():
    base = rating.set_of("h2x80-f3x80-p2-L131313")
    assert len({item.tag for item in rating.length_sets(base)}) == 27
    assert len({item.tag for item in rating.strength_sets(base.lengths)}) == 16
    assert base in rating.strength_sets(base.lengths)
    assert [item.sizes()["tree"]["w"] for item in rating.tree_sets(base)] == [0.4, 0.8, 1.2]
    assert rating.tree_sets(base)[2].tag == "h2x80-f3x80-p2-t3-L131313"


def test_lengths_at_the_top_of_the_range_are_taken_longer_alone_and_together():
    item = Set((1, 0.80), 0.80, 2, (0.24, 0.18, 0.24), 3)
    assert [found.lengths for found in rating.longer_sets(item)] == [(0.30, 0.18, 0.24), (0.24, 0.18, 0.30),
                                                                     (0.30, 0.18, 0.30)]
    assert all(found.tree == 3 for found in rating.longer_sets(item))
    assert rating.longer_sets(Set((1, 0.80), 0.80, 2, (0.13, 0.18, 0.18))) == []
    assert rating.longer_sets(item)[2].sizes()["tree"]["l"] == 0.30


# LOGIC OF THE CHAINS
def test_and2_chain_expects_the_and_of_its_inputs():
    stack = chains.STACKS["and2"]
    main = [True, True, False, False]
    side = [True, False, True, False]
    found = chains.expected(stack, main, side)
    # stage 0 and side stage 0 invert their ideal data
    assert found[1] == [False, False, False, True]
    assert found[2] == [True, True, True, False]
    assert found[3] == [False, True, False, False]  # side stage 2 carries side stage 0 again


def test_latch_chain_holds_until_enabled():
    stack = chains.STACKS["lat"]
    main = [True, False, True, False, False]
    side = [True, False, True, True, False]  # enable is the complement, so 0 1 0 0 1
    found = chains.expected(stack, main, side)
    assert found[1] == [None, True, True, True, True]


def test_latch_enable_is_low_more_often_than_not():
    _, side = chains.streams(chains.STACKS["lat"])
    enabled = sum(1 for bit in side if not bit)
    assert 0 < enabled < len(side) / 2


def test_every_judged_latch_sample_has_a_loaded_value():
    stack = chains.STACKS["lat"]
    found = chains.expected(stack, *chains.streams(stack))
    for stage in stack.dut_stages:
        assert None not in found[stage][chains.SETTLE_CYCLES:]


def test_stacks_are_judged_at_their_own_stages_only():
    found = conditions()
    run = Run("test", "and2", "ss", 0.37, 400, rating.committed_set().sizes(), "base", 90, 20)
    names = chains.measure_names(run)
    assert "y1_00" in names and "y3_23" in names and "y2_00" not in names
    assert "qvddp1" in names and "qvddp2" not in names
    text = chains.deck(run, found.corners["ss"])
    assert "XS1 y0 y0n s0 s0n y1 y1n phi1 phib1 vddp1 vssp1 vdd 0 study_and2" in text
    assert "XSS1 s0 s0n s1 s1n phb pha vddp vssp vdd 0 study_inv" in text


def test_only_the_inverter_has_extracted_masters():
    found = conditions()
    run = Run("test", "lat", "ss", 0.37, 400, rating.committed_set().sizes(), "base", mode="extracted")
    with pytest.raises(ChainError, match="no library masters"):
        chains.deck(run, found.corners["ss"])


# FIGURES
def values_for(run, high=1.1, low=0.02, flip_at=None):
    stack = chains.STACKS[run.stack]
    logic = chains.expected(stack, *chains.streams(stack))
    values = {}
    for stage in stack.dut_stages:
        for cycle in range(chains.JUDGED_CYCLES):
            bit = logic[stage][chains.SETTLE_CYCLES + cycle]
            if (stage, cycle) == flip_at:
                bit = not bit
            tag = f"{stage}_{cycle:02d}"
            values[f"y{tag}"], values[f"yn{tag}"] = (high, low) if bit else (low, high)
            values[f"rphi{tag}"] = -12e-15
            values[f"rphib{tag}"] = -10e-15
        cycles = chains.JUDGED_CYCLES
        values.update({f"qphi{stage}": 3e-15 * cycles, f"qphib{stage}": -1e-15 * cycles,
                       f"ephi{stage}": 1e-15 * cycles, f"ephib{stage}": 2e-15 * cycles,
                       f"qvddp{stage}": -7e-15 * cycles, f"qvssp{stage}": 5e-15 * cycles,
                       f"pvddp{stage}": -25e-6 - stage * 1e-6})
    return values


def test_figures_of_a_clean_chain():
    found = conditions()
    run = Run("test", "inv", "tt", 0.38, 500, rating.committed_set().sizes(), "base")
    result = chains.figures(run, values_for(run), found.corners["tt"])
    assert result.passed and result.samples == 96
    assert result.c_phi_ff == pytest.approx(10.0)
    assert result.q_phi_net_fc == pytest.approx(-3.0)
    assert result.e_clock_fj == pytest.approx(3.0)
    assert result.e_vc_fj == pytest.approx(0.79 * 7 - 0.41 * 5)
    assert result.i_vddp_peak_ua == pytest.approx(29.0)  # the greatest of the four stages


def test_one_wrong_bit_fails_the_chain():
    found = conditions()
    run = Run("test", "lat", "tt", 0.38, 500, rating.committed_set().sizes(), "base")
    result = chains.figures(run, values_for(run, flip_at=(3, 5)), found.corners["tt"])
    assert not result.passed and result.logic_errors == 1


# BISECTION AND RATING
def test_bisection_starts_at_its_start():
    assert rating.next_probe({}, 400) == 400


def test_bisection_steps_up_while_everything_passes():
    assert rating.next_probe({400: True}, 400) == 600
    assert rating.next_probe({400: True, 600: True}, 400) == 800


def test_bisection_steps_down_while_everything_fails():
    assert rating.next_probe({400: False}, 400) == 200
    assert rating.next_probe({200: False, 400: False}, 400) == 100
    assert rating.next_probe({100: False}, 400) is None


def test_bisection_halves_the_bracket_and_stops_one_step_apart():
    assert rating.next_probe({400: True, 600: False}, 400) == 500
    assert rating.next_probe({400: True, 450: False}, 400) is None


def test_bisection_stops_at_the_top_of_the_grid():
    assert rating.next_probe({rating.GRID_MHZ[-1]: True}, 400) is None


def test_rating_needs_both_points():
    assert rating.rated_mhz(600, 500) == 500
    assert rating.rated_mhz(600, 450) == 450
    assert rating.rated_mhz(599, 500) == 450  # 1.2 x 500 is just past the corner limit
    assert rating.rated_mhz(100, 100) == 0


def test_rating_takes_the_extraction_loss_off_both_points():
    assert rating.rated_mhz(600, 500, (150, 100)) == 350
    assert rating.rated_mhz(600, 500, (100, 150)) == 350


def limits(tag, rated, corner=600.0, floor=500.0, charge=20.0):
    return Limits(Point("inv", 0.38, rating.set_of(tag)), corner, floor, rated, charge)


@pytest.mark.parametrize("reverse", [False, True])
def test_best_point_is_the_highest_rated(reverse):
    found = [limits("h2x80-f3x80-p2-L131313", 300), limits("h1x80-f3x80-p2-L131313", 350, corner=550)]
    assert rating.best(found[::-1] if reverse else found).rated_mhz == 350


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_ratings_go_to_the_lighter_clock_load(reverse):
    found = [limits("h2x80-f3x80-p2-L131313", 300, charge=25.0), limits("h1x80-f3x80-p2-L131313", 300, charge=21.0)]
    assert rating.best(found[::-1] if reverse else found).point.set.tag == "h1x80-f3x80-p2-L131313"


def test_no_points_fail():
    with pytest.raises(StudyError):
        rating.best([])


BASE = rating.set_of("h2x80-f3x80-p2-L131313")


def row(stack="inv", tag=BASE.tag, vc=0.37, freq=400, passed="pass", point="corner", mode="schematic"):
    return {"stack": stack, "tag": tag, "mode": mode, "corner": "ss", "vc_v": f"{vc:.2f}", "freq_mhz": f"{freq:g}",
            "passed": passed, "point": point, "c_phi_ff": "10.0", "c_phib_ff": "8.0"}


def test_limit_is_the_pass_below_the_lowest_failure():
    rows = [row(freq=400), row(freq=450, passed="fail"), row(freq=200)]
    point = Point("inv", 0.38, BASE)
    assert rating.limit(rows, point, 0.37) == 400


def test_limit_with_a_gap_below_the_failure_fails():
    rows = [row(freq=350), row(freq=450, passed="fail")]
    with pytest.raises(StudyError, match="grid step below"):
        rating.limit(rows, Point("inv", 0.38, BASE), 0.37)


def test_limit_is_zero_when_the_bottom_of_the_grid_fails():
    rows = [row(freq=100, passed="fail")]
    assert rating.limit(rows, Point("inv", 0.38, BASE), 0.37) == 0


def test_extracted_rows_are_kept_apart():
    rows = [row(freq=400), row(freq=450, passed="fail"), row(freq=200, mode="extracted"),
            row(freq=250, mode="extracted", passed="fail")]
    assert rating.limit(rows, Point("inv", 0.38, BASE, "extracted"), 0.37) == 200


# RESULTS FILE AND RUNNER
def test_results_file_round_trip(tmp_path):
    path = tmp_path / "rating.csv"
    rows = [dict.fromkeys(rating.COLUMNS, "1") | {"run_id": "a", "part": "energy", "stack": "inv", "source_vc_v": "0.38",
                                                  "tag": "t", "point": "energy", "corner": "tt", "freq_mhz": "300"}]
    rating.write_results(rows, path)
    assert rating.read_results(path) == rows


def test_results_without_the_generator_line_fail(tmp_path):
    path = tmp_path / "rating.csv"
    path.write_text(",".join(rating.COLUMNS) + "\n")
    with pytest.raises(StudyError, match="generator line"):
        rating.read_results(path)


def test_results_with_other_columns_fail(tmp_path):
    path = tmp_path / "rating.csv"
    path.write_text("# Generated by x\nrun_id,part\n")
    with pytest.raises(StudyError, match="columns"):
        rating.read_results(path)


def test_runner_runs_each_chain_once(tmp_path, monkeypatch):
    calls = []
    found = conditions()

    def fake(run, conditions, build):
        calls.append(run.run_id)
        return chains.figures(run, values_for(run), conditions.corners[run.corner])

    monkeypatch.setattr(chains, "simulate", fake)
    runner = rating.Runner(found, [], 1, tmp_path, tmp_path / "rating.csv", "abc")
    request = rating.rating_run(found, Point("inv", 0.38, rating.committed_set()), "corner", 400, "reference")
    first = runner.run([request, request])
    again = runner.run([request])
    assert calls == [request[0].run_id]
    assert first[0] == again[0] and first[0]["vc_v"] == "0.37" and first[0]["swing_pct"] == "90"
    assert len(rating.read_results(tmp_path / "rating.csv")) == 1


# LEAST ENERGY AT AN F_PC
def record(stack, tag, clock=3.0, vc_energy=4.0, phi=12.0, phib=10.0, source_vc="0.38", freq="300", rated="300"):
    return {"stack": stack, "source_vc": source_vc, "tag": tag, "run_id": f"{stack}-{source_vc}-{tag}-{freq}",
            "freq_mhz": freq, "rated_mhz": rated, "e_clock_fj": str(clock), "e_vc_fj": str(vc_energy),
            "c_phi_ff": str(phi), "c_phib_ff": str(phib)}


def full_set(source_vc="0.38", **values):
    return [record(stack, "base", source_vc=source_vc, **values) for stack in energy.BLOCK_CELLS]


def test_cell_energy_adds_the_tank_share():
    found = energy.cell_energy_fj(energy.energy_record(record("inv", "base")), 4, VDD)
    assert found == pytest.approx(3.0 + 4.0 + math.pi / 2 * 11.0 * VDD ** 2 / 4)


def test_block_energy_counts_every_cell_of_the_mix():
    choice = energy.least_energy(full_set(), 300, 4, VDD)
    cells = sum(energy.BLOCK_CELLS.values())
    assert choice.total_pj[4] == pytest.approx(cells * (7.0 + math.pi / 2 * 11.0 * VDD ** 2 / 4) / 1000)
    assert choice.c_ph_pf == pytest.approx(cells * 11.0 / 1000)


@pytest.mark.parametrize("reverse", [False, True])
def test_cheaper_point_of_a_stack_is_chosen(reverse):
    records = full_set() + [record("lat", "lean", clock=2.0)]
    choice = energy.least_energy(records[::-1] if reverse else records, 300, 4, VDD)
    assert choice.cells["lat"]["tag"] == "lean"


@pytest.mark.parametrize("reverse", [False, True])
def test_cheaper_vc_is_chosen(reverse):
    records = full_set("0.38", vc_energy=4.0) + full_set("0.42", vc_energy=3.5)
    choice = energy.least_energy(records[::-1] if reverse else records, 300, 4, VDD)
    assert choice.source_vc == pytest.approx(0.42)


def test_point_rated_below_the_fpc_is_left_out():
    records = full_set() + [record("lat", "lean", clock=2.0, rated="250")]
    assert energy.least_energy(records, 300, 4, VDD).cells["lat"]["tag"] == "base"


def test_vc_without_every_stack_is_left_out():
    records = full_set("0.38") + [record("inv", "base", source_vc="0.42", clock=1.0)]
    assert energy.least_energy(records, 300, 4, VDD).source_vc == pytest.approx(0.38)


def test_no_vc_with_every_stack_is_no_choice():
    with pytest.raises(energy.NoChoice):
        energy.least_energy(full_set()[:2], 300, 4, VDD)


def test_energy_record_without_a_figure_fails():
    records = full_set()
    del records[1]["e_vc_fj"]
    with pytest.raises(energy.RankError, match="e_vc_fj"):
        energy.least_energy(records, 300, 4, VDD)


def test_garbled_energy_record_fails():
    records = full_set()
    records[2]["c_phi_ff"] = "12,3"
    with pytest.raises(energy.RankError, match="c_phi_ff"):
        energy.least_energy(records, 300, 4, VDD)


def test_energy_record_twice_fails():
    records = full_set()
    with pytest.raises(energy.RankError, match="twice"):
        energy.least_energy(records + records[:1], 300, 4, VDD)


def test_energy_record_of_an_unknown_stack_fails():
    with pytest.raises(energy.RankError, match="unknown stacks"):
        energy.least_energy(full_set() + [record("xor9", "base")], 300, 4, VDD)


# WITH NGSPICE
@pytest.mark.parametrize("stack", ["and2", "lat"])
def test_ngspice_chain_of_each_two_high_stack_works(stack, tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is needed for this test"
    found = conditions()
    item = Set((1, 0.80), 0.80, 2, (0.13, 0.13, 0.13))
    run = Run("test", stack, "tt", 0.38, 250, item.sizes(), item.tag, found.swing_pct, found.skew_ps)
    result = chains.simulate(run, found, tmp_path)
    assert result.samples == 48
    assert result.passed, result
    assert result.c_phi_ff > 5 and result.e_vc_fj > 0


def test_inverter_chain_agrees_with_the_clock_charge_probe_chain(tmp_path):
    """A second simulation of the per-cell figures: the probe chain of the clock-charge check, a deck written apart
    from this one, at the same sizes, corner, V_C, frequency and swing and with no skew."""
    from study import clock_charge, logic_stage

    assert shutil.which("ngspice"), "ngspice is needed for this test"
    found = conditions()
    sizes = rating.committed_set().sizes()
    run = Run("test", "inv", "tt", 0.38, 500, sizes, "base", found.swing_pct, 0.0)
    ours = chains.simulate(run, found, tmp_path / "ours")
    probe = logic_stage.Run("probe", "split", "tt", 0.38, 500, sizes, "probe-base", swing_pct=found.swing_pct)
    row, flows = clock_charge.run_chain(probe, tmp_path / "probe", "split")
    assert row["passed"] == ("pass" if ours.passed else "fail")
    assert ours.c_phi_ff == pytest.approx(float(row["c_phi_ff"]), rel=0.05)
    assert ours.c_phib_ff == pytest.approx(float(row["c_phib_ff"]), rel=0.05)
    assert ours.e_clock_fj == pytest.approx(1e15 * (flows["PHI"].energy + flows["PHIB"].energy), rel=0.05)
    assert ours.q_phi_net_fc == pytest.approx(1e15 * flows["PHI"].charge, rel=0.05)
    assert ours.q_vddp_fc == pytest.approx(1e15 * flows["VDDP"].charge, rel=0.05)
    assert ours.q_vssp_fc == pytest.approx(1e15 * flows["VSSP"].charge, rel=0.05)


def fake_chain(run, conditions, build):
    """A chain that passes below a frequency set by the sizes and V_C, with figures that follow them."""
    sizes = run.sizes
    speed = 200 + 400 * (run.vc - 0.3) + 100 * sizes["tree"]["l"] / 0.13 - 20 * sizes["header"]["fingers"] \
        + 30 * sizes["tree"]["fingers"] + (50 if run.stack == "inv" else 0)
    passed = run.freq_mhz <= speed
    found = chains.figures(run, values_for(run, high=1.0 if passed else 0.5, low=0.05 if passed else 0.5),
                           conditions.corners[run.corner])
    return found


def test_sweep_made_again_from_its_results_runs_nothing_new(tmp_path, monkeypatch):
    calls = []

    def counted(run, conditions, build):
        calls.append(run.run_id)
        return fake_chain(run, conditions, build)

    monkeypatch.setattr(chains, "simulate", counted)
    found = conditions()
    results = tmp_path / "rating.csv"
    runner = rating.Runner(found, [], 1, tmp_path, results, "abc")
    rating.reference(runner)
    loss = rating.extraction_loss(list(runner.rows.values()), found)
    rating.sweep(runner, ["and2"], [0.42], loss)
    first = len(calls)
    parts = {row["part"] for row in runner.rows.values()}
    assert {"strengths", "lengths", "retune", "trees", "longer"} <= parts
    again = rating.Runner(found, rating.read_results(results), 1, tmp_path, results, "abc")
    rating.sweep(again, ["and2"], [0.42], loss)
    assert len(calls) == first


def choice_at(fpc, total):
    return energy.BlockChoice(fpc, 0.42, 4, {}, {}, {4: total, 10: total / 2}, 1.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_recommendation_is_the_cheapest_row_that_meets_the_target(reverse):
    rows = [choice_at(450, 0.5), choice_at(500, 0.9), choice_at(550, 0.7)]
    found, met = energy.recommend(rows[::-1] if reverse else rows, 500)
    assert met and found.fpc_mhz == 550


@pytest.mark.parametrize("reverse", [False, True])
def test_recommendation_short_of_the_target_is_the_fastest_row(reverse):
    rows = [choice_at(300, 0.5), choice_at(350, 0.9)]
    found, met = energy.recommend(rows[::-1] if reverse else rows, 500)
    assert not met and found.fpc_mhz == 350


def test_recommendation_without_rows_fails():
    with pytest.raises(energy.NoChoice):
        energy.recommend([], 500)


def test_retry_deck_takes_a_tenth_of_the_first_step():
    found = conditions()
    run = Run("test", "inv", "tt", 0.38, 100, rating.committed_set().sizes(), "base")
    assert ".param t_step=1.000000e-11" in chains.deck(run, found.corners["tt"])
    text = chains.deck(run, found.corners["tt"], retry=True)
    assert ".param t_step=1.000000e-12" in text and "finer first step" in text.splitlines()[0]


def test_run_that_ngspice_aborts_twice_fails_and_keeps_both_logs(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small; time = 6e-10'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    found = conditions()
    run = Run("test", "inv", "tt", 0.38, 100, rating.committed_set().sizes(), "base")
    with pytest.raises(ChainError, match="exited with 1"):
        chains.simulate(run, found, tmp_path / "runs")
    folder = tmp_path / "runs" / run.run_id
    assert (folder / "ngspice_first_step.log").is_file()
    assert "finer first step" in (folder / "chain.cir").read_text().splitlines()[0]


def test_rows_before_the_first_step_column_read_with_the_standard_step(tmp_path):
    path = tmp_path / "rating.csv"
    row = dict.fromkeys(rating.EARLIER_COLUMNS, "1") | {"run_id": "a", "freq_mhz": "250"}
    path.write_text("# Generated by x\n" + ",".join(rating.EARLIER_COLUMNS) + "\n"
                    + ",".join(row[name] for name in rating.EARLIER_COLUMNS) + "\n")
    assert rating.read_results(path)[0]["first_step_ps"] == "4"


def test_runner_keeps_the_rows_that_worked_when_one_run_fails(tmp_path, monkeypatch):
    found = conditions()

    def half(run, conditions, build):
        if run.freq_mhz == 450:
            raise ChainError(f"{run.run_id}: ngspice exited with 1")
        return chains.figures(run, values_for(run), conditions.corners[run.corner])

    monkeypatch.setattr(chains, "simulate", half)
    runner = rating.Runner(found, [], 2, tmp_path, tmp_path / "rating.csv", "abc")
    point = Point("inv", 0.38, rating.committed_set())
    requests = [rating.rating_run(found, point, "corner", freq, "reference") for freq in (400, 450, 500)]
    with pytest.raises(ChainError, match="f0450"):
        runner.run(requests)
    kept = {row["freq_mhz"] for row in rating.read_results(tmp_path / "rating.csv")}
    assert kept == {"400", "500"}


def test_droop_walks_down_from_a_failing_fpc_through_the_reference_rows(tmp_path, monkeypatch):
    # A committed set whose reference never reaches fpc, so that the droop part runs rows of its own
    monkeypatch.setattr(chains, "simulate", fake_chain)
    monkeypatch.setattr(rating, "committed_set", lambda *args: BASE)
    found = conditions()
    runner = rating.Runner(found, [], 1, tmp_path, tmp_path / "rating.csv", "abc")
    rating.reference(runner)
    rating.droop(runner)
    rows = list(runner.rows.values())
    slow = rating.droop_verdicts(rows, "ss", 0.37)
    assert slow[500] is False and any(slow.values())
    assert {row["part"] for row in rows if row["corner"] == "ss"} == {"reference", "droop"}


def test_rating_chain_agrees_with_the_logic_stage_chain_of_masters(tmp_path):
    """A second simulation of the verdict and levels at the rating's conditions: the logic-stage study's chain of
    masters, a deck written apart from this one, with phib late by the skew and the clocks at the limits' swing."""
    from study import logic_stage

    assert shutil.which("ngspice"), "ngspice is needed for this test"
    found = conditions()
    sizes = rating.committed_set().sizes()
    ours = chains.simulate(Run("test", "inv", "ss", found.slow_vc, 350, sizes, "base", found.swing_pct,
                               found.skew_ps), found, tmp_path / "ours")
    theirs = logic_stage.simulate(logic_stage.Run("skewed", "split", "ss", found.slow_vc, 350, sizes, "base",
                                                  mode="skewed", skew_ps=found.skew_ps), tmp_path / "theirs")
    assert theirs["passed"] == ("pass" if ours.passed else "fail")
    assert ours.high_min_pct == pytest.approx(float(theirs["high_min_pct"]), abs=0.2)
    assert ours.low_max_pct == pytest.approx(float(theirs["low_max_pct"]), abs=0.2)


# COMMITTED INVERTER AT THE LIMITS' V_C
def committed_row(freq, mode, c_phi, c_phib, passed="pass", e_clock="2.0"):
    return dict.fromkeys(rating.COLUMNS, "") | {
        "run_id": f"inv-tt-f{freq}-{mode}", "part": "committed", "stack": "inv", "mode": mode, "tag": BASE.tag,
        "source_vc_v": "0.38", "corner": "tt", "vc_v": "0.38", "freq_mhz": f"{freq}", "passed": passed,
        "c_phi_ff": c_phi, "c_phib_ff": c_phib, "e_clock_fj": e_clock, "e_vc_fj": "3.0"}


def other_stack(stack, tag, e_vc="5.0"):
    return {"stack": stack, "source_vc": "0.38", "tag": tag, "run_id": f"{stack}-{tag}", "freq_mhz": "100",
            "rated_mhz": "100", "e_clock_fj": "1.0", "e_vc_fj": e_vc, "c_phi_ff": "10.0", "c_phib_ff": "8.0"}


@pytest.fixture
def committed(monkeypatch):
    monkeypatch.setattr(rating, "committed_set", lambda *args: BASE)
    monkeypatch.setattr(rating, "committed_rating", lambda rows, found: 100.0)
    records = [other_stack("and2", "h1x40-f3x100-p2-L241818"), other_stack("lat", "h1x80-f3x100-p2-L181324")]
    monkeypatch.setattr(rating, "energy_records", lambda rows, found, loss: records)


@pytest.mark.parametrize("reverse", [False, True])
def test_committed_energy_takes_the_extracted_inverter_and_scales_the_other_stacks(committed, reverse):
    rows = [committed_row(100, "schematic", "10.0", "10.0"), committed_row(100, "extracted", "16.0", "14.0")]
    found = rating.committed_energy(rows[::-1] if reverse else rows, conditions(), (0.0, 0.0))
    assert len(found) == 1 and found[0].load_ratio == pytest.approx(1.5)
    block = found[0].block
    assert block.cells["inv"]["run_id"] == "inv-tt-f100-extracted"
    assert float(block.cells["and2"]["c_phi_ff"]) == pytest.approx(15.0)
    assert float(block.cells["lat"]["c_phib_ff"]) == pytest.approx(12.0)
    assert float(block.cells["lat"]["e_clock_fj"]) == pytest.approx(1.5)
    assert float(block.cells["lat"]["e_vc_fj"]) == pytest.approx(5.0)


@pytest.mark.parametrize("rows", [[committed_row(100, "schematic", "10.0", "10.0")],
                                  [committed_row(100, "schematic", "10.0", "10.0"),
                                   committed_row(100, "extracted", "16.0", "14.0", passed="fail")]])
def test_committed_energy_without_a_passing_extracted_run_fails(committed, rows):
    with pytest.raises(StudyError, match="no passing extracted run"):
        rating.committed_energy(rows, conditions(), (0.0, 0.0))


def test_committed_energy_with_a_garbled_load_fails(committed):
    rows = [committed_row(100, "schematic", "10.0", "ten"), committed_row(100, "extracted", "16.0", "14.0")]
    with pytest.raises(energy.RankError):
        rating.committed_energy(rows, conditions(), (0.0, 0.0))


def test_committed_runs_cover_each_rated_fpc_in_both_modes(monkeypatch):
    monkeypatch.setattr(rating, "committed_set", lambda *args: BASE)
    monkeypatch.setattr(rating, "committed_rating", lambda rows, found: 200.0)
    requests = rating.committed_requests([], conditions())
    assert [(run.freq_mhz, run.mode, run.corner, run.vc) for run, *_ in requests] == [
        (freq, mode, "tt", 0.38) for freq in (100, 150, 200) for mode in ("schematic", "extracted")]


@pytest.mark.parametrize("faster", ["schematic", "extracted"])
def test_committed_rating_is_the_lower_of_schematic_and_extracted(monkeypatch, faster):
    monkeypatch.setattr(rating, "committed_set", lambda *args: BASE)
    slower = "extracted" if faster == "schematic" else "schematic"
    rows = []
    for mode, top in ((faster, 450), (slower, 300)):
        for vc in (0.37, 0.35):
            rows += [row(freq=top, vc=vc, mode=mode), row(freq=top + 50, vc=vc, mode=mode, passed="fail")]
    assert rating.committed_rating(rows, conditions()) == 250


# DRAWN LATCH SETS
CASES = os.path.join(os.path.dirname(__file__), "cases", "lat_candidates")


def lat_rows(tag, corner_mhz, floor_mhz, charge=40.0, part="lengths"):
    """Sweep rows of one latch point that bisect to the given limits."""
    found = []
    for vc, top in ((0.37, corner_mhz), (0.35, floor_mhz)):
        for freq, passed in ((top, "pass"), (top + 50, "fail")):
            found.append(row("lat", tag, vc, freq, passed, "corner" if vc == 0.37 else "floor")
                         | {"part": part, "source_vc_v": "0.38", "c_phi_ff": f"{charge / 2:g}",
                            "c_phib_ff": f"{charge / 2:g}"})
    return found


def sweep_rows(swap=False):
    rows = lat_rows("h2x80-f3x100-p3-L241818", 300, 300, 50.0)
    rows += lat_rows("h1x80-f3x100-p2-L241818", 300, 250, 46.0)
    rows += lat_rows("h1x80-f3x100-p2-L181324", 300, 250, 45.0 if swap else 47.0)
    rows += lat_rows("h1x40-f3x80-p2-L242418", 250, 250, 30.0)
    return rows


LOSS = (150.0, 100.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_latch_sets_take_both_drawn_headers_at_the_lengths_in_the_study_order(reverse):
    rows = sweep_rows()
    found = rating.latch_sets(rows[::-1] if reverse else rows, conditions(), LOSS, count=2)
    assert [item.tag for item in found] == ["h1x80-f3x80-p2-t1-L241818", "h2x80-f3x80-p2-t1-L241818",
                                            "h1x80-f3x80-p2-t1-L181324", "h2x80-f3x80-p2-t1-L181324"]
    assert found[0].sizes()["tree"] == {"w": 0.4, "l": 0.24, "fingers": 1}
    assert found[1].sizes()["footer"] == {"w": 2.4, "l": 0.18, "fingers": 3}


@pytest.mark.parametrize("reverse", [False, True])
def test_a_lighter_clock_load_puts_its_lengths_first(reverse):
    rows = sweep_rows(swap=True)
    found = rating.latch_sets(rows[::-1] if reverse else rows, conditions(), LOSS, count=2)
    assert [item.lengths for item in found[::2]] == [(0.24, 0.18, 0.18), (0.18, 0.13, 0.24)]
    # h2x80-f3x100-p3-L241818 allows the most and keeps L241818 ahead of the rest
    assert found[0].tag == "h1x80-f3x80-p2-t1-L241818"


def test_latch_sets_stop_where_the_sweep_has_too_few_lengths():
    assert len(rating.latch_sets(sweep_rows(), conditions(), LOSS, count=3)) == 6
    with pytest.raises(StudyError, match="3 length sets, 4 are asked for"):
        rating.latch_sets(sweep_rows(), conditions(), LOSS, count=4)


def test_latch_sets_without_latch_points_fail():
    rows = [item | {"stack": "and2"} for item in sweep_rows()]
    with pytest.raises(StudyError, match="no latch points"):
        rating.latch_sets(rows, conditions(), LOSS)


def test_latch_points_are_those_of_the_latch_part():
    rows = lat_rows("h1x80-f3x80-p2-t1-L241818", 250, 250, part="latch") + sweep_rows()
    rows += lat_rows("h1x80-f3x80-p2-t1-L181324", 250, 250, part="latch")
    found = rating.latch_points(rows, conditions())
    assert [point.set.tag for point in found] == ["h1x80-f3x80-p2-t1-L181324", "h1x80-f3x80-p2-t1-L241818"]
    assert all(point.stack == "lat" and point.source_vc == 0.38 for point in found)


# LATCH INPUTS AS THE INVERTER'S LOAD
def test_the_latch_load_is_tagged_from_its_sizes():
    sizes, tag = rating.latch_load(os.path.join(CASES, "sizes.toml"))
    assert tag == "h1x80-f1x80-p2-t1-L241818"
    assert sizes["boost_lat_1"]["footer"]["fingers"] == 1
    assert rating.latch_load(os.path.join(CASES, "sizes_longest.toml"))[1] == "h1x80-f1x80-p2-t1-L301818"


@pytest.mark.parametrize("name, message", [("sizes_too_long.toml", "above the longest length"),
                                           ("sizes_no_footer_length.toml", "no length"),
                                           ("sizes_garbled.toml", "TypeError"),
                                           ("sizes_no_latch.toml", "no boost_lat_1")])
def test_latch_load_sizes_past_a_limit_missing_or_garbled_fail(name, message):
    with pytest.raises(StudyError, match=message):
        rating.latch_load(os.path.join(CASES, name))


def load_rows(mode, corner_pass, floor_pass, tag=None):
    tag = tag or rating.load_tag(rating.committed_set(), rating.latch_load()[1])
    found = []
    for vc, top, point in ((0.37, corner_pass, "corner"), (0.35, floor_pass, "floor")):
        found += [row("invlat", tag, vc, top, "pass", point, mode), row("invlat", tag, vc, top + 50, "fail", point, mode)]
    return [item | {"part": "load"} for item in found]


def test_load_limits_of_each_mode_are_kept_apart():
    rows = load_rows("schematic", 450, 400) + load_rows("extracted", 350, 300)
    assert rating.load_limits(rows, conditions(), "schematic") == (450, 400, 350)
    assert rating.load_limits(rows, conditions(), "extracted") == (350, 300, 250)


def test_load_rows_of_another_latch_are_not_taken():
    rows = load_rows("schematic", 450, 400, tag="h2x80-f3x80-p2-L242418-lat-h2x80-f1x80-p2-t1-L241818")
    with pytest.raises(StudyError, match="no runs"):
        rating.load_limits(rows, conditions(), "schematic")


def test_load_limits_with_a_gap_below_the_failure_fail():
    rows = [item for item in load_rows("schematic", 450, 400) if item["freq_mhz"] != "400"]
    with pytest.raises(StudyError, match="grid step below"):
        rating.load_limits(rows, conditions(), "schematic")


def load_chain(mode="schematic"):
    found = conditions()
    run, *_ = rating.load_run(found, mode, "corner", 300, "/none")
    return run, chains.deck(run, found.corners["ss"])


def test_the_load_chain_puts_a_latch_on_each_net_in_place_of_each_load_inverter():
    run, text = load_chain()
    assert run.run_id == "invlat-ss-vc370-f0300-h2x80-f3x80-p2-L242418-lat-" + rating.latch_load()[1]
    loads = [line for line in text.splitlines() if line.startswith("XL")]
    assert len(loads) == 6 and all(line.endswith(" boost_lat_1") for line in loads)
    assert "XLy20 y2 y2n y2 y2n ly20 ly20n phb pha vddp vssp vdd 0 boost_lat_1" in loads
    assert ".include load.sp" in text and "XS2 y1 y1n y2 y2n phi2 phib2 vddp2 vssp2 vdd 0 study_inv" in text


def test_the_extracted_load_chain_takes_the_masters_and_the_latch_schematic():
    run, text = load_chain("extracted")
    assert run.netlists == "/none" and run.run_id.endswith("-ext")
    assert "XS1 y0 y0n y1 y1n phi1 phib1 vddp1 vssp1 vdd 0 boost_inv_1_r" in text
    assert ".include cells.sp" in text and ".include load.sp" in text
    cell = chains.load_cell(run)
    assert ".subckt boost_lat_1 D D_N EN EN_N Y Y_N PHI PHIB VDDP VSSP VDD VSS" in cell
    assert "XMT0 Y D_N load0 VSS sg13_lv_nmos w=" in cell  # the sizes are those of cells/sizes.toml


def test_a_load_chain_without_latch_sizes_fails():
    run, _ = load_chain()
    bare = Run(run.part, run.stack, run.corner, run.vc, run.freq_mhz, run.sizes, run.tag, run.swing_pct, run.skew_ps)
    with pytest.raises(ChainError, match="load cell has no sizes"):
        chains.load_cell(bare)


def test_the_load_chain_expects_the_inverters_logic():
    main, side = chains.streams(chains.STACKS["inv"])
    assert chains.expected(chains.STACKS["invlat"], main, side) == chains.expected(chains.STACKS["inv"], main, side)


def test_a_stack_without_a_logic_model_fails():
    stack = chains.Stack("xor2", "boost_inv_split.sp", "study_xor2", "B", (1, 3))
    with pytest.raises(ChainError, match="no logic model"):
        chains.expected(stack, *chains.streams(stack))


def test_latches_that_load_and_hold_take_the_net_on_en_of_one_and_d_of_the_other():
    found = conditions()
    run, *_ = rating.load_run(found, "extracted", "corner", 300, "/none", "invlatsw")
    assert run.run_id.startswith("invlatsw-ss-vc370-f0300-") and run.run_id.endswith("-ext")
    text = chains.deck(run, found.corners["ss"])
    loads = [line for line in text.splitlines() if line.startswith("XL")]
    assert len(loads) == 12
    assert "XLy20E ldb ldbn y2 y2n ly20e ly20en phb pha vddp vssp vdd 0 boost_lat_1" in loads
    assert "XLy20D y2 y2n leb lebn ly20d ly20dn phb pha vddp vssp vdd 0 boost_lat_1" in loads
    assert "XLy10E lda ldan y1 y1n ly10e ly10en pha phb vddp vssp vdd 0 boost_lat_1" in loads
    streams = {line.split()[0]: line for line in text.splitlines() if line.startswith(("VLD", "VLE"))}
    assert sorted(streams) == ["VLDA", "VLDAN", "VLDB", "VLDBN", "VLEA", "VLEAN", "VLEB", "VLEBN"]
    assert streams["VLDB"].endswith(f" td={run.period / 2:.10e}") and "td=" not in streams["VLDA"]


def test_load_limits_keep_the_two_load_stacks_apart():
    rows = load_rows("extracted", 350, 350) + [item | {"stack": "invlatsw"} for item in load_rows("extracted", 300, 250)]
    assert rating.load_limits(rows, conditions(), "extracted") == (350, 350, 250)
    assert rating.load_limits(rows, conditions(), "extracted", "invlatsw") == (300, 250, 250)
    assert rating.load_limits(rows[::-1], conditions(), "extracted", "invlatsw") == (300, 250, 250)


# EXTRACTED LATCH
# The chain reads master netlists from a folder as signoff extract writes them. The committed
# schematics have the same subcircuits and ports, so the tests read copies of them.
LATCH_NETLISTS = os.path.join(os.path.dirname(os.path.dirname(__file__)), "build", "test_rating", "masters")
os.makedirs(LATCH_NETLISTS, exist_ok=True)
for _name in ("boost_inv_1", "boost_inv_1_r", "boost_lat_1", "boost_lat_1_r"):
    shutil.copyfile(os.path.join(os.path.dirname(os.path.dirname(__file__)), "cells", _name, f"{_name}.spice"),
                    os.path.join(LATCH_NETLISTS, f"{_name}.spice"))
LATCH_TAG = "h1x80-f3x80-p2-t1-L241818"


def latch_run(mode="extracted", freq=100, netlists=LATCH_NETLISTS, corner="ss", vc=0.37):
    found = conditions()
    point = Point(rating.LATCH_STACK, 0.38, rating.set_of(LATCH_TAG), mode, netlists)
    run, *_ = rating.rating_run(found, point, "corner", freq, "latch_ext")
    if corner != "ss":
        run = Run(run.part, run.stack, corner, vc, freq, run.sizes, run.tag, run.swing_pct, run.skew_ps, mode, netlists)
    return run


def test_the_latch_chain_takes_both_latch_masters_between_the_inverters_by_phase():
    run = latch_run()
    assert run.run_id == f"latlib-ss-vc370-f0100-{LATCH_TAG}-ext" and run.netlists == LATCH_NETLISTS
    text = chains.deck(run, conditions().corners["ss"])
    cells = {line.split()[0]: line.split()[-1] for line in text.splitlines() if line.startswith("X")}
    assert (cells["XS1"], cells["XS3"]) == ("boost_lat_1_r", "boost_lat_1")
    assert (cells["XS0"], cells["XS2"], cells["XS4"]) == ("boost_inv_1",) * 3
    assert cells["XSS1"] == "boost_inv_1_r" and cells["XLy10"] == "boost_inv_1"
    assert ".include cells.sp" in text and "study_" not in text
    assert latch_run("masters").run_id.endswith(f"{LATCH_TAG}-sch")


def test_the_latch_chain_keeps_the_latch_logic_model():
    main, side = chains.streams(chains.STACKS[rating.LATCH_STACK])
    assert (main, side) == chains.streams(chains.STACKS["lat"])
    assert chains.expected(chains.STACKS[rating.LATCH_STACK], main, side) == \
        chains.expected(chains.STACKS["lat"], main, side)


def test_the_latch_chain_on_study_cells_fails():
    run = latch_run("schematic", netlists="")
    with pytest.raises(ChainError, match="library masters only"):
        chains.deck(run, conditions().corners["ss"])


def test_master_netlists_are_read_with_their_ports():
    text = chains.master_cells(LATCH_NETLISTS, chains.master_names(chains.STACKS[rating.LATCH_STACK]))
    assert sorted(line.split()[1] for line in text.splitlines() if line.startswith(".subckt")) == \
        sorted(rating.LATCH_MASTERS)


@pytest.mark.parametrize("change, message", [
    (lambda text: None, "no netlist"),
    (lambda text: text.replace(".subckt boost_lat_1 D D_N EN EN_N", ".subckt boost_lat_1 D_N D EN EN_N"), "ports"),
    (lambda text: text.replace(".subckt boost_lat_1 ", ".subckt boost_lat_2 "), "exactly one subcircuit"),
    (lambda text: text.replace(".ends", "* end"), "no .ends"),
])
def test_a_missing_or_garbled_master_netlist_fails(tmp_path, change, message):
    for name in rating.LATCH_MASTERS:
        shutil.copyfile(os.path.join(LATCH_NETLISTS, f"{name}.spice"), tmp_path / f"{name}.spice")
    path = tmp_path / "boost_lat_1.spice"
    found = change(path.read_text())
    if found is None:
        path.unlink()
    else:
        path.write_text(found)
    with pytest.raises(ChainError, match=message):
        chains.master_cells(tmp_path, rating.LATCH_MASTERS)


def test_the_latch_sizes_map_to_their_set_and_back():
    table = {"header": {"w": 0.80, "l": 0.13, "fingers": 1}, "tree": {"w": 0.40, "l": 0.24, "fingers": 1},
             "footer": {"w": 0.80, "l": 0.18, "fingers": 1}, "boost_n": {"w": 1.60, "l": 0.18, "fingers": 2},
             "boost_p": {"w": 1.60, "l": 0.13, "fingers": 2}}
    found = rating.latch_set(table)
    assert found.tag == LATCH_TAG and rating.latch_table(found) == table
    table["footer"] = {"w": 1.60, "l": 0.18, "fingers": 2}
    with pytest.raises(StudyError):
        rating.latch_set(table)


def test_the_extraction_config_moves_the_layout_and_the_schematics():
    text = rating.extract_config(rating.CONFIG.read_text(), "/scratch/gds", "/scratch/schematic")
    assert 'layout = "/scratch/gds/{cell}.gds"' in text.splitlines()
    assert 'schematic = "/scratch/schematic/{cell}.spice"' in text.splitlines()
    assert "build/gds" not in text


@pytest.mark.parametrize("change", [lambda text: text.replace("\nschematic = ", "\n# schematic = "),
                                    lambda text: text.replace("\nlayout = ", "\nlayout = \"a\"\nlayout = ")])
def test_a_config_without_exactly_one_layout_and_schematic_line_fails(change):
    with pytest.raises(StudyError, match="not exactly one"):
        rating.extract_config(change(rating.CONFIG.read_text()), "/g", "/s")


# EXTRACTION LOSS OF THE LATCH
def latch_row(mode, freq, passed="pass", vc=0.37, corner="ss", point="corner", **figures):
    suffix = {"extracted": "ext", "masters": "sch"}[mode]
    return dict.fromkeys(rating.COLUMNS, "") | {
        "run_id": f"latlib-{corner}-vc{round(vc * 1000)}-f{freq:04d}-{LATCH_TAG}-{suffix}", "part": "latch_ext",
        "stack": rating.LATCH_STACK, "mode": mode, "tag": LATCH_TAG, "source_vc_v": "0.38", "point": point,
        "corner": corner, "vc_v": f"{vc:.2f}", "freq_mhz": f"{freq}", "passed": passed, "c_phi_ff": "20.0",
        "c_phib_ff": "18.0", "e_clock_fj": "3.0", "e_vc_fj": "15.0"} | figures


def bracket(mode, top, vc):
    """Rows whose highest pass is top, or which fail at the bottom of the grid where top is 0."""
    if not top:
        return [latch_row(mode, 100, "fail", vc)]
    return [latch_row(mode, top, "pass", vc), latch_row(mode, top + 50, "fail", vc)]


def arrangement(corner=250, floor=200, tag=LATCH_TAG, arrangement_name="own", vcs=(0.38, 0.37, 0.35)):
    return {"arrangement": arrangement_name, "tag": tag, "source_vc_v": vcs[0], "corner_vc_v": vcs[1],
            "floor_vc_v": vcs[2], "f_corner_mhz": float(corner), "f_floor_mhz": float(floor)}


def loss_rows(extracted=(100, 100), masters=(150, 150)):
    rows = []
    for mode, limits in (("extracted", extracted), ("masters", masters)):
        for top, vc in zip(limits, (0.37, 0.35)):
            rows += bracket(mode, top, vc)
    return rows


@pytest.mark.parametrize("reverse", [False, True])
def test_the_latch_loss_is_the_own_footer_limit_less_the_extracted_one(reverse):
    rows = loss_rows((150, 100), (200, 150))
    found = rating.latch_extraction_loss(rows[::-1] if reverse else rows, conditions(), LATCH_TAG, [arrangement()])
    assert (found.schematic, found.masters, found.extracted) == ((250, 200), (200, 150), (150, 100))
    assert found.loss == ((100, False), (100, False)) and found.chain_loss == ((50, False), (50, False))
    assert found.rated_mhz == 100


def test_an_extracted_chain_just_short_of_the_floor_rates_nothing():
    found = rating.latch_extraction_loss(loss_rows((150, 0)), conditions(), LATCH_TAG, [arrangement()])
    assert found.rated_mhz == 0 and found.loss[1] == (100, True)


def test_an_extracted_chain_that_fails_the_grid_bottom_gives_a_lower_bound():
    found = rating.latch_extraction_loss(loss_rows((0, 0), (0, 150)), conditions(), LATCH_TAG, [arrangement()])
    assert found.loss == ((150, True), (100, True))
    assert found.chain_loss == ((None, True), (50, True))
    assert rating.bound_text(found.loss[0]) == "more than 150 MHz" and rating.bound_text(found.chain_loss[0]) == \
        "unknown"


def test_latch_loss_without_extracted_rows_fails():
    rows = [row for row in loss_rows() if row["mode"] != "extracted" or row["vc_v"] != "0.35"]
    with pytest.raises(StudyError):
        rating.latch_extraction_loss(rows, conditions(), LATCH_TAG, [arrangement()])


@pytest.mark.parametrize("records, message", [
    ([], "0 own-footer rows"),
    ([arrangement(), arrangement(300)], "2 own-footer rows"),
    ([arrangement(arrangement_name="shared")], "0 own-footer rows"),
    ([arrangement(vcs=(0.42, 0.41, 0.39))], "rated"),
])
def test_latch_loss_without_one_own_footer_row_at_the_limits_fails(records, message):
    with pytest.raises(StudyError, match=message):
        rating.latch_extraction_loss(loss_rows(), conditions(), LATCH_TAG, records)


@pytest.mark.parametrize("name", ["garbled_number.csv", "missing_column.csv", "no_generator_line.csv"])
def test_a_garbled_arrangement_file_fails(name):
    with pytest.raises(StudyError):
        rating.read_arrangement(os.path.join(os.path.dirname(__file__), "cases", "lat_arrangement", name))


def test_a_missing_arrangement_file_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        rating.read_arrangement(tmp_path / "none.csv")


def test_latch_tt_runs_cover_each_fpc_the_inverter_allows_on_both_chains(monkeypatch):
    monkeypatch.setattr(rating, "committed_rating", lambda rows, found: 150.0)
    found = conditions()
    points = rating.latch_ext_points(found, rating.set_of(LATCH_TAG), "/ext", "/sch")
    requests = rating.latch_ext_requests([], found, points)
    assert [(run.freq_mhz, run.mode, run.corner, run.vc, run.netlists) for run, *_ in requests] == [
        (100, "extracted", "tt", 0.38, "/ext"), (100, "masters", "tt", 0.38, "/sch"),
        (150, "extracted", "tt", 0.38, "/ext"), (150, "masters", "tt", 0.38, "/sch")]


# CLOCK WIRING OF THE EXTRACTED LATCH
WIRING = """* test
.subckt boost_lat_1 D D_N EN EN_N Y Y_N PHI PHIB VDDP VSSP VDD VSS
X0 Y EN load0 VSS sg13_lv_nmos w=0.4u l=0.24u
C0 PHI VSS 1e-15
C1 PHIB PHI 2e-15
C2 Y PHI 0.5e-15
C3 PHIB VDD 3e-15
.ends
"""


def test_clock_wiring_counts_the_other_clock_twice():
    assert rating.clock_capacitance(WIRING, "PHI") == pytest.approx(1.0 + 4.0 + 0.5)
    assert rating.clock_capacitance(WIRING, "PHIB") == pytest.approx(4.0 + 3.0)


@pytest.mark.parametrize("change, message", [("C3 PHIB VDD 3e-15", "C3 PHIB VDD three"),
                                             ("C3 PHIB VDD 3e-15", "C3 PHIB VDD"),
                                             ("C3 PHIB VDD 3e-15", "C3 PHIB VDD -3e-15")])
def test_a_garbled_capacitor_fails(change, message):
    with pytest.raises(StudyError):
        rating.clock_capacitance(WIRING.replace(change, message), "PHIB")


def test_a_netlist_without_clock_wiring_fails():
    with pytest.raises(StudyError, match="no capacitor on PHIB"):
        rating.clock_capacitance("C0 Y VSS 1e-15\n", "PHIB")


def test_the_hand_wiring_is_the_mean_over_masters_at_the_limits_swing():
    found = rating.coupling_hand({"a": WIRING, "b": WIRING.replace("C0 PHI VSS 1e-15", "C0 PHI VSS 3e-15")},
                                 conditions())
    assert found["PHI"] == pytest.approx(0.9 * 6.5) and found["PHIB"] == pytest.approx(0.9 * 7.0)


@pytest.mark.parametrize("simulated, problems", [(10.0, 0), (10.0 * 1.39, 0), (10.0 * 1.41, 1), (10.0 / 1.39, 0),
                                                 (10.0 / 1.41, 1), (-1.0, 1)])
def test_the_wiring_check_refuses_past_its_factor_either_way(simulated, problems):
    hand = {"PHI": 10.0, "PHIB": 10.0}
    masters = {"c_phi_ff": "20.0", "c_phib_ff": "20.0"}
    extracted = {"c_phi_ff": f"{20.0 + simulated}", "c_phib_ff": "30.0"}
    assert len(rating.coupling_problems(hand, extracted, masters)) == problems


# BLOCK ENERGY WITH THE EXTRACTED LATCH
def latch_loss(extracted=(150, 100)):
    return rating.LatchLoss(LATCH_TAG, (250, 200), (150, 150), extracted)


def energy_rows(latch_passed="pass"):
    return [committed_row(100, "schematic", "10.0", "10.0"), committed_row(100, "extracted", "16.0", "14.0"),
            latch_row("extracted", 100, latch_passed, vc=0.38, corner="tt", point="tt", c_phi_ff="40.0",
                      c_phib_ff="36.0", e_clock_fj="5.5", e_vc_fj="15.0"),
            latch_row("masters", 100, "pass", vc=0.38, corner="tt", point="tt")]


@pytest.mark.parametrize("reverse", [False, True])
def test_committed_energy_takes_the_extracted_latch_unscaled(committed, reverse):
    rows = energy_rows()
    found = rating.committed_energy(rows[::-1] if reverse else rows, conditions(), (0.0, 0.0), latch_loss())
    block = found[0].block
    assert block.cells["lat"]["run_id"] == f"latlib-tt-vc380-f0100-{LATCH_TAG}-ext"
    assert (float(block.cells["lat"]["c_phi_ff"]), float(block.cells["lat"]["e_clock_fj"])) == (40.0, 5.5)
    assert float(block.cells["and2"]["c_phi_ff"]) == pytest.approx(15.0)
    assert found[0].latch_rated
    tank = math.pi / 2 * (40.0 + 36.0) / 2 * VDD ** 2 / 4
    assert block.cell_fj["lat"] == pytest.approx(5.5 + 15.0 + tank)


@pytest.mark.parametrize("rows, loss", [(energy_rows("fail"), latch_loss()), (energy_rows(), latch_loss((0, 0))),
                                        (energy_rows(), latch_loss((100, 100)))])
def test_a_latch_that_fails_at_fpc_is_marked_unrated(committed, rows, loss):
    found = rating.committed_energy(rows, conditions(), (0.0, 0.0), loss)
    assert found[0].block is not None and not found[0].latch_rated


def test_committed_energy_without_the_latch_tt_run_fails(committed):
    rows = [row for row in energy_rows() if row["mode"] != "extracted" or row["stack"] != rating.LATCH_STACK]
    with pytest.raises(StudyError, match="no extracted tt run of the latch"):
        rating.committed_energy(rows, conditions(), (0.0, 0.0), latch_loss())


def test_committed_energy_with_a_garbled_latch_load_fails(committed):
    rows = energy_rows()
    rows[2]["c_phib_ff"] = "lots"
    with pytest.raises(energy.RankError):
        rating.committed_energy(rows, conditions(), (0.0, 0.0), latch_loss())


def test_two_latch_tt_runs_at_one_fpc_fail(committed):
    rows = energy_rows() + [dict(energy_rows()[2], run_id="again")]
    with pytest.raises(StudyError, match="two tt runs"):
        rating.committed_energy(rows, conditions(), (0.0, 0.0), latch_loss())


