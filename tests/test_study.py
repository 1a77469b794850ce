import math
import os
import shutil
from pathlib import Path

import pytest

from study import energy, logic_stage
from study.judge import LimitError, MeasureError, Sample, judge, parse_measures, slow_limit
from study.logic_stage import Run, RunError

VDD = 1.2
MILLIVOLT = 1e-3


def clean(stage=1, cycle=0, expected=True, high=VDD, low=0.0):
    if expected:
        return Sample(stage, cycle, True, high, low)
    return Sample(stage, cycle, False, low, high)


# LEVEL LIMITS
@pytest.mark.parametrize("expected", [True, False])
def test_high_level_just_short_of_90_percent_fails(expected):
    verdict = judge([clean(expected=expected, high=0.9 * VDD - MILLIVOLT)], VDD)
    assert not verdict.passed


@pytest.mark.parametrize("expected", [True, False])
def test_high_level_just_past_90_percent_passes(expected):
    verdict = judge([clean(expected=expected, high=0.9 * VDD + MILLIVOLT)], VDD)
    assert verdict.passed


@pytest.mark.parametrize("expected", [True, False])
def test_low_level_just_past_10_percent_fails(expected):
    verdict = judge([clean(expected=expected, low=0.1 * VDD + MILLIVOLT)], VDD)
    assert not verdict.passed


@pytest.mark.parametrize("expected", [True, False])
def test_low_level_just_short_of_10_percent_passes(expected):
    verdict = judge([clean(expected=expected, low=0.1 * VDD - MILLIVOLT)], VDD)
    assert verdict.passed


def test_inverted_data_is_a_logic_error():
    wrong = Sample(2, 5, True, 0.0, VDD)
    verdict = judge([clean(), wrong], VDD)
    assert not verdict.passed
    assert verdict.logic_errors == 1


def test_no_samples_raise():
    with pytest.raises(MeasureError):
        judge([], VDD)


# WORST-CASE PICK
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_high_level_is_the_lowest(reverse):
    samples = [clean(stage=1, cycle=3, high=1.15), clean(stage=3, cycle=7, expected=False, high=1.11)]
    verdict = judge(samples[::-1] if reverse else samples, VDD)
    assert verdict.high_min == pytest.approx(1.11)
    assert verdict.high_min_at == (3, 7)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_low_level_is_the_highest(reverse):
    samples = [clean(stage=2, cycle=1, expected=False, low=0.02), clean(stage=4, cycle=9, low=0.07)]
    verdict = judge(samples[::-1] if reverse else samples, VDD)
    assert verdict.low_max == pytest.approx(0.07)
    assert verdict.low_max_at == (4, 9)


# NGSPICE OUTPUT
LOG = """
  Measurements for Transient Analysis

y1_00               =  1.150000e+00
yn1_00              =  2.000000e-02
qp1_00              =  -5.55917e-14 from=  1.00000e-09 to=  1.50000e-09
"""


def test_measures_are_read():
    values = parse_measures(LOG, ["y1_00", "yn1_00", "qp1_00"])
    assert values == {"y1_00": 1.15, "yn1_00": 0.02, "qp1_00": -5.55917e-14}


def test_missing_measure_raises():
    with pytest.raises(MeasureError, match="missing"):
        parse_measures(LOG, ["y1_00", "yn1_00", "qp1_00", "y1_01"])


def test_failed_measure_raises():
    log = LOG + "Error: measure  y1_01  find(AT) : out of interval\n .meas tran y1_01 find v(y1) at=2e-08 failed!\n"
    with pytest.raises(MeasureError, match="failed"):
        parse_measures(log, ["y1_00", "y1_01"])


@pytest.mark.parametrize("value", ["1.15e+0x", "nan", "inf", "="])
def test_garbled_measure_raises(value):
    with pytest.raises(MeasureError):
        parse_measures(f"y1_00 = {value}\n", ["y1_00"])


def test_measure_printed_twice_raises():
    with pytest.raises(MeasureError, match="twice"):
        parse_measures(LOG + LOG, ["y1_00"])


def test_empty_output_raises():
    with pytest.raises(MeasureError):
        parse_measures("", ["y1_00"])


# STUDY BOOKKEEPING
def ideal_values(run, high, low, evaluate_charge=0.0):
    """Measures of a chain whose every output sits at the given levels."""
    bits = logic_stage.data_bits()
    values = {}
    for stage in logic_stage.JUDGED_STAGES:
        for cycle in range(logic_stage.JUDGED_CYCLES):
            tag = f"{stage}_{cycle:02d}"
            expected = logic_stage.expected_y(stage, bits[logic_stage.SETTLE_CYCLES + cycle])
            values[f"y{tag}"], values[f"yn{tag}"] = (high, low) if expected else (low, high)
            values[f"ey{tag}"], values[f"eyn{tag}"] = values[f"y{tag}"], values[f"yn{tag}"]
            values[f"qp{tag}"] = -10e-15 * VDD
            values[f"qb{tag}"] = -12e-15 * VDD
            values[f"qe{tag}"] = evaluate_charge
    values["qvddp"] = -2e-15 * logic_stage.GATES_IN_DECK * logic_stage.JUDGED_CYCLES
    values["qvssp"] = 2e-15 * logic_stage.GATES_IN_DECK * logic_stage.JUDGED_CYCLES
    return values


def chosen_run(freq_mhz=1000):
    return Run("grid", "inv", "tt", 0.35, freq_mhz, logic_stage.FIRST_SIZES)


def test_run_id_names_topology_corner_vc_frequency_and_swing():
    assert logic_stage.load_rating().swing_pct == 90
    assert chosen_run().run_id == "inv4-tt-vc350-f1000-sw90"
    assert chosen_run(650).run_id == "inv4-tt-vc350-f0650-sw90"


def test_full_swing_run_keeps_the_run_id_of_the_earlier_rows():
    run = Run("grid", "inv", "tt", 0.35, 650, logic_stage.FIRST_SIZES, swing_pct=100)
    assert run.run_id == "inv4-tt-vc350-f0650"
    assert ".param swing=0.600000" in logic_stage.params(run)


def test_chain_swing_comes_from_the_limits():
    assert ".param swing=0.540000" in logic_stage.params(chosen_run())


def test_limits_without_the_swing_fail(tmp_path):
    text = logic_stage.LIMITS.read_text().replace("phi_swing_min_pct = 90, ", "")
    assert "phi_swing_min_pct =" not in text
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(RunError, match="phi_swing_min_pct"):
        logic_stage.load_rating(path)


def test_rows_before_the_swing_column_read_as_full_swing(tmp_path):
    path = tmp_path / "old.csv"
    path.write_text("# Generated by python3 -m study.logic_stage; do not edit.\nrun_id,part\ninv4-tt-vc350-f0650,grid\n")
    assert logic_stage.read_results(path)[0]["swing_pct"] == "100"


def test_measure_plan_matches_what_evaluate_reads():
    run = chosen_run()
    names = logic_stage.measure_names(logic_stage.measures(run.period))
    row = logic_stage.evaluate(run, ideal_values(run, VDD, 0.0))
    assert len(names) == len(set(names)) == 7 * len(logic_stage.JUDGED_STAGES) * logic_stage.JUDGED_CYCLES + 2
    assert set(names) == set(ideal_values(run, VDD, 0.0))
    assert row["passed"] == "pass" and row["level_margin_pct"] == "10.0"
    assert row["c_phi_ff"] == "10.00" and row["c_phib_ff"] == "12.00"
    assert row["q_phi_fc"] == "12.00" and row["q_phib_fc"] == "14.40"

    # 2 fC per gate per cycle out of VDDP and into VSSP is 2 fC times V_C
    assert row["e_vc_fj"] == "0.700"


def test_weak_boost_fails_the_run():
    run = chosen_run()
    row = logic_stage.evaluate(run, ideal_values(run, 0.89 * VDD, 0.0))
    assert row["passed"] == "fail" and row["level_margin_pct"] == "-1.0"


def test_evaluate_current_is_charge_drawn_over_the_half_cycle():
    run = chosen_run()
    row = logic_stage.evaluate(run, ideal_values(run, VDD, 0.0, evaluate_charge=-2e-15))
    assert row["eval_current_ua"] == "4.00"


def test_samples_fall_on_troughs_and_crests_of_each_stage_clock():
    period = 1e-9
    assert logic_stage.crest(1, 4, period) == pytest.approx(5e-9)
    assert logic_stage.boost_sample(1, 4, period) == pytest.approx(5.5e-9)
    assert logic_stage.boost_sample(2, 4, period) == pytest.approx(6e-9)
    assert logic_stage.expected_y(1, True) and not logic_stage.expected_y(2, True)


def test_prbs7_repeats_after_127_bits_and_rejects_a_zero_seed():
    bits = logic_stage.prbs7(254)
    assert bits[:127] == bits[127:] and 0 < sum(bits[:127]) < 127
    with pytest.raises(ValueError):
        logic_stage.prbs7(8, seed=0)


def test_highest_pass_stops_at_the_first_failure():
    def row(freq, passed):
        return {"part": "grid", "corner": "ss", "vc_v": "0.35", "freq_mhz": f"{freq}", "passed": passed,
                "run_id": f"inv4-ss-vc350-f{freq:04d}"}

    rows = [row(freq, "pass" if freq in (250, 300, 400) else "fail") for freq in logic_stage.GRID_MHZ]
    assert logic_stage.highest_pass(rows, "ss", 0.35)["freq_mhz"] == "300"
    assert logic_stage.highest_pass(rows[::-1], "ss", 0.35)["freq_mhz"] == "300"


def test_highest_pass_is_none_when_the_lowest_point_fails():
    rows = [{"part": "grid", "corner": "ss", "vc_v": "0.35", "freq_mhz": f"{freq}",
             "passed": "pass" if freq == 300 else "fail", "run_id": f"inv4-ss-vc350-f{freq:04d}"}
            for freq in logic_stage.GRID_MHZ]
    assert logic_stage.highest_pass(rows, "ss", 0.35) is None
    assert logic_stage.stray_passes(rows, "ss", 0.35) == ["inv4-ss-vc350-f0300"]


def grid_rows(limits):
    """Grid rows that pass up to a limit for each V_C at the slow corner."""
    return [
        {"part": "grid", "corner": "ss", "vc_v": f"{vc:.2f}", "freq_mhz": f"{freq}",
         "passed": "pass" if freq <= limit else "fail", "run_id": f"inv4-ss-vc{round(vc * 1000)}-f{freq:04d}"}
        for vc, limit in limits.items() for freq in logic_stage.GRID_MHZ
    ]


@pytest.mark.parametrize("reverse", [False, True])
def test_vc_with_the_highest_slow_limit_is_chosen(reverse):
    rows = grid_rows({0.30: 350, 0.35: 400, 0.40: 450})
    assert logic_stage.choose_vc(rows[::-1] if reverse else rows) == 0.40


def test_vc_tie_goes_to_the_lower_vc():
    assert logic_stage.choose_vc(grid_rows({0.30: 350, 0.35: 450, 0.40: 450})) == 0.35


def test_rated_candidates_keep_the_margin():
    assert logic_stage.rated_candidates(700) == [550, 500, 450, 400, 350, 300, 250]
    assert logic_stage.rated_candidates(600)[0] == 500
    assert logic_stage.rated_candidates(590)[0] == 450
    assert logic_stage.rated_candidates(250) == []
    assert logic_stage.margin_frequency(350) == 420


def test_sizes_outside_the_study_box_are_refused():
    sizes = logic_stage.FIRST_SIZES
    for device, change in (("header", {"w": 0.85}), ("tree", {"w": 0.35}), ("boost_p", {"fingers": 2})):
        wrong = dict(sizes, **{device: dict(sizes[device], **change)})
        with pytest.raises(ValueError, match=device):
            logic_stage.check_box(wrong)


def test_size_sweep_holds_the_box_ends_and_the_chosen_set():
    chosen = logic_stage.FIRST_SIZES
    sets = logic_stage.sweep_sets(chosen)
    assert len(sets) == 2 ** len(logic_stage.DEVICES) + sum(
        1 for device in logic_stage.DEVICES if chosen[device]["w"] != logic_stage.MIDDLE_WIDTH)
    assert chosen in sets
    for sizes in sets:
        logic_stage.check_box(sizes)


def test_simulator_not_on_the_path_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="ngspice"):
        logic_stage.simulate(chosen_run(), tmp_path)


def test_unknown_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_stage, "KIT", "nokit")
    with pytest.raises(RunError, match="nokit"):
        logic_stage.simulate(chosen_run(), tmp_path)


def fake_ngspice(folder, output, status=0):
    """A stand-in ngspice that prints the given text and exits with the given status."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {status}\n")
    script.chmod(0o755)
    return folder


@pytest.mark.parametrize("output, status", [
    ("", 0),
    ("y1_00 = 1.2\nyn1_00 = 0.0", 0),
    ("y1_00 = 1.2e+0x", 0),
    (LOG, 1),
])
def test_missing_or_garbled_simulator_output_raises(tmp_path, monkeypatch, output, status):
    tools = fake_ngspice(tmp_path / "bin", output, status)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(RunError):
        logic_stage.simulate(chosen_run(), tmp_path / "runs")


# WITH NGSPICE
def test_ngspice_run_of_the_chain_is_judged(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is needed for this test"
    row = logic_stage.simulate(chosen_run(250), tmp_path)
    assert row["samples"] == len(logic_stage.JUDGED_STAGES) * logic_stage.JUDGED_CYCLES
    assert row["passed"] == "pass", row


def test_ngspice_deck_that_breaks_fails_loudly(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    benches = tmp_path / "benches"
    shutil.copytree(logic_stage.BENCHES, benches)
    deck = benches / "inv_chain.cir"
    deck.write_text(deck.read_text().replace(".tran", "*.tran"))
    monkeypatch.setattr(logic_stage, "BENCHES", Path(benches))
    with pytest.raises(RunError):
        logic_stage.simulate(chosen_run(500), tmp_path / "runs")


# BENCH CELLS
def cell_devices(topology):
    """Devices of a study cell: terminals and model, and the size parameters."""
    text = (logic_stage.BENCHES / logic_stage.CELL_FILES[topology]).read_text()
    subcircuit = next(line for line in text.splitlines() if line.startswith(".subckt"))
    devices = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            devices[words[0][1:]] = (tuple(words[1:6]), tuple(words[6:]))
    return tuple(subcircuit.split()[2:]), devices


def test_drawn_study_cell_is_the_topology_of_boost_inv_1():
    from ibel.circuits import INV_DEVICES, INV_PORTS

    ports, devices = cell_devices(logic_stage.drawn_topology())
    assert ports == INV_PORTS
    expected = {
        device.name: (
            (device.drain, device.gate, device.source, device.bulk, device.model),
            (f"w={{w_{device.size}}}", f"l={{l_{device.size}}}", f"ng={{ng_{device.size}}}"),
        )
        for device in INV_DEVICES
    }
    assert devices == expected


def test_drawn_topology_fails_when_no_study_cell_matches(monkeypatch):
    from ibel import circuits

    monkeypatch.setattr(circuits, "INV_DEVICES", circuits.INV_DEVICES[:-1])
    with pytest.raises(RunError, match="circuits"):
        logic_stage.drawn_topology()


def test_split_cell_differs_from_the_shared_foot_by_the_second_footer_alone():
    shared_ports, shared = cell_devices("inv")
    split_ports, split = cell_devices("split")
    assert split_ports == shared_ports

    def merged(terminals):
        return tuple("foot" if net in ("foot0", "foot1") else net for net in terminals)

    second = split.pop("MF1")
    assert second == ((("foot1", "PHI", "VSSP", "VSS", "sg13_lv_nmos")), shared["MF0"][1])
    assert split["MT0"][0][2] == "foot0" and split["MT1"][0][2] == "foot1" and split["MF0"][0][0] == "foot0"
    assert {name: (merged(terminals), parameters) for name, (terminals, parameters) in split.items()} == shared


# FINGER SETS
def test_finger_sets_cover_every_count_of_every_group():
    shared = logic_stage.finger_sets("inv")
    split = logic_stage.finger_sets("split")
    assert len(shared) == 3 ** 4 * 2 and len(split) == 3 ** 5
    for sizes in shared + split:
        logic_stage.check_fingers(sizes)
    assert {sizes["tree"]["fingers"] for sizes in shared} == {1, 2}
    assert {sizes["tree"]["fingers"] for sizes in split} == {1, 2, 3}
    tags = [logic_stage.finger_tag(sizes) for sizes in split]
    assert len(set(tags)) == len(tags)


def test_finger_set_widths_are_totals_over_the_fingers():
    sizes = logic_stage.finger_sizes(logic_stage.counts_of("n31323"))
    assert sizes["header"] == {"w": 2.4, "l": 0.13, "fingers": 3}
    assert sizes["tree"] == {"w": 0.4, "l": 0.13, "fingers": 1}
    assert sizes["boost_n"] == {"w": 1.6, "l": 0.13, "fingers": 2}
    assert logic_stage.finger_tag(sizes) == "n31323"


@pytest.mark.parametrize("tag", ["31333", "n3133", "n313333", "n31x33", ""])
def test_garbled_finger_tag_is_refused(tag):
    with pytest.raises(ValueError):
        logic_stage.counts_of(tag)


@pytest.mark.parametrize("change", [
    {"fingers": 4, "w": 3.2},
    {"fingers": 0, "w": 0.8},
    {"fingers": 2, "w": 1.62},
    {"fingers": 2, "w": 0.78},
    {"l": 0.15},
])
def test_finger_sizes_just_past_the_box_are_refused(change):
    sizes = logic_stage.finger_sizes(logic_stage.counts_of("n21222"))
    wrong = dict(sizes, boost_p=dict(sizes["boost_p"], **change))
    with pytest.raises(ValueError, match="boost_p"):
        logic_stage.check_fingers(wrong)


def test_finger_sizes_at_the_box_edges_are_taken():
    sizes = logic_stage.finger_sizes(logic_stage.counts_of("n21222"))
    for width in (1.6, 0.8):
        logic_stage.check_fingers(dict(sizes, boost_p=dict(sizes["boost_p"], w=width)))


# RATING POINTS
def test_rating_points_come_from_the_locked_limits():
    rating = logic_stage.load_rating()
    assert rating.corner_mhz == 600 and rating.fpc_mhz == 500
    assert (rating.vc, rating.vc_floor, rating.vc_typical, rating.skew_ps) == (0.37, 0.35, 0.38, 20)


@pytest.mark.parametrize("high, verdict", [(0.901, "pass"), (0.899, "fail")])
def test_corner_point_needs_the_high_level_above_90_percent(high, verdict):
    run = Run("screen", "inv", "ss", 0.37, 600, logic_stage.finger_sizes(logic_stage.counts_of("n31333")), "n31333")
    vdd = logic_stage.CORNERS["ss"].vdd
    assert logic_stage.evaluate(run, ideal_values(run, high * vdd, 0.0))["passed"] == verdict


@pytest.mark.parametrize("low, verdict", [(0.099, "pass"), (0.101, "fail")])
def test_floor_point_needs_the_low_level_below_10_percent(low, verdict):
    run = Run("screen", "inv", "ss", 0.35, 500, logic_stage.finger_sizes(logic_stage.counts_of("n31333")), "n31333")
    vdd = logic_stage.CORNERS["ss"].vdd
    assert logic_stage.evaluate(run, ideal_values(run, vdd, low * vdd))["passed"] == verdict


def test_late_phase_shifts_the_phib_net_by_the_skew():
    run = Run("extracted", "inv", "ss", 0.37, 500, logic_stage.FIRST_SIZES, "n11111", mode="extracted",
              skew_ps=20)
    assert ".param phase_b=86.4000" in logic_stage.params(run)
    assert run.run_id == "ext4-ss-vc370-f0500-n11111-sw90"


def test_schematic_chain_refuses_a_skew(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    run = Run("screen", "inv", "ss", 0.37, 500, logic_stage.FIRST_SIZES, "n11111", skew_ps=20)
    with pytest.raises(RunError, match="skew"):
        logic_stage.write_deck(run, tmp_path / "run")


# F_SLOW_MAX
@pytest.mark.parametrize("reverse", [False, True])
def test_slow_limit_is_the_pass_below_the_lowest_failure(reverse):
    points = [(600, "pass"), (800, "fail"), (700, "pass"), (750, "fail")]
    limit = slow_limit(dict(points[::-1] if reverse else points), logic_stage.GRID_MHZ)
    assert limit.f_max == 700 and limit.strays == ()


@pytest.mark.parametrize("reverse", [False, True])
def test_slow_limit_reports_a_pass_above_a_failure(reverse):
    points = [(600, "fail"), (550, "pass"), (700, "pass")]
    limit = slow_limit(dict(points[::-1] if reverse else points), logic_stage.GRID_MHZ)
    assert limit.f_max == 550 and limit.strays == (700,)


def test_slow_limit_is_none_when_the_lowest_point_fails():
    assert slow_limit({250: "fail", 600: "fail"}, logic_stage.GRID_MHZ).f_max is None


def test_slow_limit_at_the_top_of_the_grid():
    assert slow_limit({2000: "pass", 600: "pass"}, logic_stage.GRID_MHZ).f_max == 2000


@pytest.mark.parametrize("points", [
    {600: "pass", 800: "fail"},  # 750 MHz not run
    {600: "pass"},  # no failure and the top not run
    {600: "fail"},  # 550 MHz not run
    {},
    {600: "pass", 650: "maybe"},
    {600: "pass", 625: "fail"},
])
def test_slow_limit_with_a_missing_or_garbled_point_fails(points):
    with pytest.raises(LimitError):
        slow_limit(points, logic_stage.GRID_MHZ)


def test_probes_bracket_the_limit_and_stop():
    def limit_of(true_limit):
        points = {}
        while (probe := logic_stage.next_probe(points)) is not None:
            assert probe not in points
            points[probe] = "pass" if probe <= true_limit else "fail"
        return slow_limit(points, logic_stage.GRID_MHZ).f_max, len(points)

    for true_limit in (200, 250, 450, 550, 600, 650, 950, 1950, 2000):
        found, runs = limit_of(true_limit)
        assert found == (None if true_limit < 250 else true_limit)
        assert runs <= 9


# RESULTS FILE
def result_row(run_id, part):
    return {"run_id": run_id, "part": part}


def test_merge_replaces_only_the_part_run_and_keeps_the_part_order():
    old = [result_row("a", "screen"), result_row("b", "grid"), result_row("c", "limit")]
    rows = logic_stage.merge(old, [result_row("d", "screen")], ["screen"])
    assert [row["run_id"] for row in rows] == ["b", "d", "c"]


@pytest.mark.parametrize("new", [[result_row("b", "screen")], [result_row("d", "guess")]])
def test_merge_refuses_a_repeated_run_or_an_unknown_part(new):
    with pytest.raises(RunError):
        logic_stage.merge([result_row("b", "grid")], new, ["screen"])


def test_results_without_the_generator_line_are_refused(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text("run_id,part\na,grid\n")
    with pytest.raises(RunError, match="generator"):
        logic_stage.read_results(path)


def test_results_round_trip(tmp_path):
    path = tmp_path / "results.csv"
    run = chosen_run()
    row = logic_stage.evaluate(run, ideal_values(run, VDD, 0.0))
    logic_stage.write_results([row], path, "test")
    assert logic_stage.read_results(path) == [{name: str(value) for name, value in row.items()}]


# EXTRACTED MASTERS
def write_master(folder, master, ports):
    (folder / f"{master}.spice").write_text(
        f"* {master}\n.subckt {master} {' '.join(ports)}\nC0 Y VSS 1f\n.ends {master}\n")


def test_extracted_masters_with_the_schematic_ports_are_read(tmp_path):
    from ibel.circuits import INV_PORTS

    for master in logic_stage.MASTERS:
        write_master(tmp_path, master, INV_PORTS)
    text = logic_stage.extracted_cells(tmp_path)
    assert ".subckt boost_inv_1 " in text and ".subckt boost_inv_1_r " in text


@pytest.mark.parametrize("master", logic_stage.MASTERS)
def test_extracted_master_with_swapped_ports_fails(tmp_path, master):
    from ibel.circuits import INV_PORTS

    for name in logic_stage.MASTERS:
        ports = list(INV_PORTS)
        if name == master:
            ports[4], ports[5] = ports[5], ports[4]
        write_master(tmp_path, name, ports)
    with pytest.raises(RunError, match="ports"):
        logic_stage.extracted_cells(tmp_path)


def test_missing_extracted_master_fails(tmp_path):
    from ibel.circuits import INV_PORTS

    write_master(tmp_path, "boost_inv_1", INV_PORTS)
    with pytest.raises(RunError, match="boost_inv_1_r"):
        logic_stage.extracted_cells(tmp_path)


def test_scratch_sizes_table_reads_back():
    import tomllib

    sizes = logic_stage.finger_sizes(logic_stage.counts_of("n31323"))
    text = logic_stage.sizes_text({"boost_inv_1": {}, "other": {"x": {"w": 0.5}}}, sizes)
    table = tomllib.loads(text)
    assert table["boost_inv_1"] == sizes and table["other"] == {"x": {"w": 0.5}}


# ENERGY
def test_plan_budget_is_reproduced_at_1v2_and_one_bit_a_cycle():
    c_ph = energy.GATES * energy.PLAN_GATE_FF / 1000
    assert c_ph == pytest.approx(0.765)
    at_q4 = energy.budget(c_ph, 4, recovery=0.0)
    assert at_q4.cycled_pj == pytest.approx(1.10, abs=0.01)
    assert at_q4.tank_pj == pytest.approx(0.43, abs=0.005)
    assert energy.budget(c_ph, 10).tank_pj == pytest.approx(0.17, abs=0.005)
    plan = energy.PLAN_KIT_BLOCK_PJ
    assert energy.break_even(c_ph, 4, kit_pj=plan) == pytest.approx(0.85, abs=0.01)
    assert energy.break_even(c_ph, 10, kit_pj=plan) == pytest.approx(0.61, abs=0.01)
    assert energy.largest_phase_load_pf(4, kit_pj=plan) == pytest.approx(1.06, abs=0.005)


def test_break_even_just_past_the_largest_load_is_none():
    largest = energy.largest_phase_load_pf(4)
    assert energy.break_even(largest * 1.001, 4) is None
    assert energy.break_even(largest * 0.999, 4) == pytest.approx(1.0, abs=0.01)


def test_phase_load_is_half_of_both_pins_per_gate():
    assert energy.phase_load_pf(10.0, 12.0, gates=45) == pytest.approx(0.495)


def test_budget_terms_add_up():
    result = energy.budget(0.5, 4, recovery=0.6, vdd=1.2, evaluate_fc=2.0, vc_fj=3.0, gates=45)
    assert result.unrecovered_pj == pytest.approx(0.4 * 0.5 * 1.44)
    assert result.evaluate_pj == pytest.approx(45 * 2.0 * 1.2 / 1000)
    assert result.vc_pj == pytest.approx(0.135)
    assert result.total_pj == pytest.approx(result.unrecovered_pj + result.tank_pj + result.evaluate_pj + 0.135)
    assert energy.budget(0.5, 4).evaluate_pj is None


@pytest.mark.parametrize("arguments", [(0.0, 4), (0.5, 0), (0.5, float("nan")), (0.5, 4, 1.01), (0.5, 4, -0.01)])
def test_budget_with_a_wrong_input_fails(arguments):
    with pytest.raises(energy.RankError):
        energy.budget(*arguments)


# MEASURED ENERGY
def test_measured_budget_adds_the_gates_and_the_tank_share():
    result = energy.measured_budget(0.5, 4, clock_fj=4.0, vc_fj=5.0, vdd=1.2, gates=45)
    assert result.clock_pj == pytest.approx(0.180) and result.vc_pj == pytest.approx(0.225)
    assert result.tank_pj == pytest.approx(math.pi / 2 * 0.5 * 1.44 / 4)
    assert result.total_pj == pytest.approx(0.405 + math.pi / 2 * 0.5 * 1.44 / 4)
    assert energy.measured_budget(0.5, 10, 4.0, 5.0).tank_pj == pytest.approx(result.tank_pj * 0.4)


@pytest.mark.parametrize("arguments", [
    (0.0, 4, 4.0, 5.0), (0.5, 0, 4.0, 5.0), (0.5, 4, 0.0, 5.0), (0.5, 4, 4.0, -0.1), (0.5, 4, float("nan"), 5.0),
    (0.5, 4, 4.0, float("inf")), (0.5, 4, "4.0", 5.0),
])
def test_measured_budget_with_a_wrong_input_fails(arguments):
    with pytest.raises(energy.RankError):
        energy.measured_budget(*arguments)


def test_equivalent_recovery_is_the_share_of_c_ph_vdd_squared_not_lost():
    assert energy.equivalent_recovery(0.5, 4.0, vdd=1.2, gates=45) == pytest.approx(1 - 0.180 / 0.72)
    with pytest.raises(energy.RankError):
        energy.equivalent_recovery(0.0, 4.0)


def test_break_even_just_past_the_room_left_by_the_v_c_draw_is_none():
    tank = energy.tank_share_pj(0.5, 4)
    room_fj = (energy.KIT_BLOCK_PJ - tank) * 1000 / energy.GATES
    assert energy.break_even(0.5, 4, vc_fj=room_fj * 1.001) is None
    assert energy.break_even(0.5, 4, vc_fj=room_fj * 0.999) == pytest.approx(1.0, abs=0.01)


def flows_of(topology="split", tag="n22322", corner="tt", vc=0.38, mhz=500, passed=True, source="a.txt"):
    found = energy.Flows(topology, tag, corner, vc, mhz, source, run=f"split4-{corner}-probe-{tag}",
                         run_passed=passed)
    found.charge_fc.update({"PHI": -3.5, "PHIB": 1.6, "VDDP": 10.9, "VSSP": -8.9})
    found.energy_fj.update({"PHI": 0.76, "PHIB": 3.33})
    return found


def test_v_c_energy_takes_each_rail_at_its_own_level():
    found = flows_of()
    assert found.clock_fj == pytest.approx(4.09)
    assert found.vc_fj(1.2) == pytest.approx(0.79 * 10.9 - 0.41 * 8.9)


def test_flows_from_two_summaries_merge_and_a_repeated_set_fails():
    first, second = flows_of(source="a.txt"), flows_of(tag="n32333", source="b.txt")
    merged = energy.merge_flows([{("split", "n22322", "tt"): first}, {("split", "n32333", "tt"): second}])
    assert set(merged) == {("split", "n22322", "tt"), ("split", "n32333", "tt")}
    with pytest.raises(energy.RankError, match="both"):
        energy.merge_flows([{("split", "n22322", "tt"): first}, {("split", "n22322", "tt"): flows_of()}])


SUMMARY = """set split-n22322 (2/2/3/2/2 fingers, widths 1.60/0.80/2.40/1.60/1.60 um), 500 MHz
  clock charge per gate per cycle while each clock rises (hand sum over VDD against the study chain)
  ff V_C=0.40 V: split4-ff-vc400-f0500-n22322 pass (high 99.8 %), hand-split-ff-vc400-f0500-n22322, output 14.69 fF
    PHI  gates of MF0/MF1                               8.039 fC
  tt V_C=0.38 V: split4-tt-vc380-f0500-n22322 pass (high 99.5 %), hand-split-tt-vc380-f0500-n22322, output 14.45 fF
  net charge and energy per gate per cycle from each pin into the cell over whole cycles
    corner pin   net fC (greatest stage)   gates fC  sources fC  energy fJ   held fC   held fJ  bench fC
    ff     PHI     -3.434 (s3   -3.486)     +0.012     -3.445     +0.669    -0.000   +0.0000    -1.578
    ff     PHIB    +1.641 (s1   +1.695)     -0.002     +1.643     +3.590    +0.000   +0.0001    +1.198
    ff     VDDP   +20.898                                                  +19.261
    ff     VSSP   -19.093                                                  -19.261
    runs split4-ff-vc400-f0500-probe-n22322 (pass), phases-split-ff-vc400-f0500-n22322, bench-x
    tt     PHI     -3.507 (s2   -3.530)     -0.000     -3.506     +0.764    -0.000   +0.0000    -2.293
    tt     PHIB    +1.590 (s4   +1.609)     -0.002     +1.592     +3.325    +0.000   +0.0001    +1.454
    tt     VDDP   +10.874                                                   +9.233
    tt     VSSP    -8.946                                                   -9.233
    runs split4-tt-vc380-f0500-probe-n22322 (fail), phases-split-tt-vc380-f0500-n22322, bench-y
"""


def test_summary_flows_are_read_per_corner():
    found = energy.read_flows(SUMMARY, "s.txt")
    assert set(found) == {("split", "n22322", "ff"), ("split", "n22322", "tt")}
    tt = found[("split", "n22322", "tt")]
    assert (tt.vc, tt.mhz, tt.run, tt.run_passed) == (0.38, 500, "split4-tt-vc380-f0500-probe-n22322", False)
    assert tt.clock_fj == pytest.approx(0.764 + 3.325)
    assert tt.charge_fc == {"PHI": -3.507, "PHIB": 1.590, "VDDP": 10.874, "VSSP": -8.946}
    assert found[("split", "n22322", "ff")].run_passed


@pytest.mark.parametrize("old, new", [
    ("    tt     VSSP    -8.946", "    tt     VSSP    -8.9x6"),
    ("+3.325", "nan"),
    ("    tt     PHIB    +1.590", "    tt     PHIX    +1.590"),
    ("    runs split4-tt", "    rns split4-tt"),
    ("  tt V_C=0.38 V", "  tt V_C=0.3.8 V"),
    ("  ff V_C=0.40 V", "  xx V_C=0.40 V"),
    ("set split-n22322", "sett split-n22322"),
])
def test_garbled_or_short_summary_fails(old, new):
    assert old in SUMMARY
    with pytest.raises(energy.RankError):
        energy.read_flows(SUMMARY.replace(old, new), "s.txt")


def test_summary_with_a_corner_twice_or_nothing_fails():
    with pytest.raises(energy.RankError, match="twice"):
        energy.read_flows(SUMMARY + SUMMARY.split("\n", 1)[1], "s.txt")
    with pytest.raises(energy.RankError):
        energy.read_flows("", "s.txt")


# CHOICE OF THE CHEAPEST PASSING SET
def record(tag, energy_q4, corner="pass", floor="pass", f_slow_max=650, corner_margin=1.0, floor_margin=5.0):
    return {"tag": tag, "corner_pass": corner, "corner_margin": f"{corner_margin}", "floor_pass": floor,
            "floor_margin": f"{floor_margin}" if floor != "not run" else "", "f_slow_max": f"{f_slow_max}",
            "energy_q4": f"{energy_q4}", "energy_q10": f"{energy_q4 * 0.75}"}


@pytest.mark.parametrize("reverse", [False, True])
def test_cheaper_of_two_passing_sets_is_chosen(reverse):
    records = [record("inv-n31333", 0.80), record("inv-n21322", 0.60)]
    choice = energy.choose(records[::-1] if reverse else records)
    assert choice.passed and choice.result.tag == "inv-n21322"


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("failing", [{"corner": "fail"}, {"floor": "fail"}, {"corner": "fail", "floor": "not run"}])
def test_a_set_failing_either_point_is_never_chosen(reverse, failing):
    records = [record("inv-n11111", 0.30, f_slow_max=800, corner_margin=5.0, **failing), record("inv-n31333", 0.80)]
    choice = energy.choose(records[::-1] if reverse else records)
    assert choice.passed and choice.result.tag == "inv-n31333"


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_energy_at_q4_goes_to_the_lower_q10_then_the_tag(reverse):
    first, second = record("inv-n21322", 0.60), record("inv-n22322", 0.60)
    second["energy_q10"] = "0.40"
    records = [first, second]
    assert energy.choose(records[::-1] if reverse else records).result.tag == "inv-n22322"
    records = [record("inv-n21322", 0.60), record("inv-n22322", 0.60)]
    assert energy.choose(records[::-1] if reverse else records).result.tag == "inv-n21322"


@pytest.mark.parametrize("reverse", [False, True])
def test_without_a_passing_set_the_fastest_is_kept_and_marked(reverse):
    records = [record("inv-n11111", 0.30, corner="fail", floor="not run", f_slow_max=450, corner_margin=-20),
               record("inv-n31333", 0.80, floor="fail", f_slow_max=650, corner_margin=0.2)]
    choice = energy.choose(records[::-1] if reverse else records)
    assert not choice.passed and choice.result.tag == "inv-n31333"


@pytest.mark.parametrize("reverse", [False, True])
def test_without_a_passing_set_a_tie_on_f_slow_max_goes_to_the_margin(reverse):
    records = [record("inv-n21222", 0.5, corner="fail", floor="not run", corner_margin=-1.5),
               record("inv-n21322", 0.6, corner="fail", floor="not run", corner_margin=-0.5)]
    choice = energy.choose(records[::-1] if reverse else records)
    assert not choice.passed and choice.result.tag == "inv-n21322"


@pytest.mark.parametrize("field", energy.RECORD_FIELDS)
def test_a_record_missing_a_field_fails(field):
    broken = record("inv-n21322", 0.60)
    del broken[field]
    with pytest.raises(energy.RankError):
        energy.choose([record("inv-n31333", 0.80), broken])


@pytest.mark.parametrize("field, value", [
    ("corner_pass", "passed"), ("floor_pass", ""), ("corner_pass", "not run"), ("corner_margin", "x"),
    ("floor_margin", ""), ("f_slow_max", "nan"), ("energy_q4", "0.6 pJ"), ("energy_q10", "-0.1"), ("tag", " "),
])
def test_a_garbled_record_fails(field, value):
    broken = dict(record("inv-n21322", 0.60), **{field: value})
    with pytest.raises(energy.RankError):
        energy.choose([record("inv-n31333", 0.80), broken])


@pytest.mark.parametrize("reverse", [False, True])
def test_just_cheaper_of_two_measured_sets_is_chosen(reverse):
    records = [record("split-n22322", 0.7334), record("inv-n21322", 0.7333)]
    assert energy.choose(records[::-1] if reverse else records).result.tag == "inv-n21322"


@pytest.mark.parametrize("reverse", [False, True])
def test_a_failing_set_needs_no_energy_and_a_passing_one_does(reverse):
    unmeasured = dict(record("inv-n11111", 0.3, corner="fail", floor="not run"), energy_q4="", energy_q10="")
    records = [unmeasured, record("split-n22322", 0.73)]
    assert energy.choose(records[::-1] if reverse else records).result.tag == "split-n22322"
    records = [dict(record("inv-n21322", 0.6), energy_q4="", energy_q10=""), record("split-n22322", 0.73)]
    with pytest.raises(energy.RankError, match="inv-n21322"):
        energy.choose(records[::-1] if reverse else records)


def test_energy_at_one_q_only_fails():
    with pytest.raises(energy.RankError, match="one Q"):
        energy.choose([dict(record("inv-n11111", 0.3, corner="fail", floor="not run"), energy_q10="")])


def test_no_records_or_a_repeated_set_fails():
    with pytest.raises(energy.RankError):
        energy.choose([])
    with pytest.raises(energy.RankError, match="twice"):
        energy.choose([record("inv-n21322", 0.60), record("inv-n21322", 0.70)])


# SET RECORDS FROM RESULT ROWS
def study_row(topology, tag, vc, freq, passed, margin="1.0", part="screen", mode="schematic"):
    return {"run_id": f"{topology}-{tag}-{vc}-{freq}-{mode}", "part": part, "topology": topology, "variant": tag,
            "mode": mode, "corner": "ss", "vc_v": f"{vc:.2f}", "freq_mhz": f"{freq}", "passed": passed,
            "level_margin_pct": margin, "c_phi_ff": "8.60", "c_phib_ff": "11.12", "e_vc_fj": "2.0"}


def set_rows(tag, corner="pass", floor="pass", limit=650):
    rows = [study_row("inv", tag, 0.37, 600, corner)]
    if floor:
        rows.append(study_row("inv", tag, 0.35, 500, floor))
    for freq in range(limit - 50, limit + 100, 50):
        if freq != 600:
            rows.append(study_row("inv", tag, 0.37, freq, "pass" if freq <= limit else "fail", part="limit"))
    return rows


def energy_row(tag, topology="inv"):
    return dict(study_row(topology, tag, 0.38, 500, "pass", part="energy"), corner="tt",
                run_id=f"{topology}-{tag}-tt", c_phi_ff="13.5", c_phib_ff="12.2")


def test_records_carry_both_points_the_limit_and_the_energy():
    rating = logic_stage.load_rating()
    rows = set_rows("n21322") + set_rows("n11111", corner="fail", floor=None, limit=450) + [energy_row("n21322")]
    flows = {("shared", "n21322", "tt"): flows_of("shared", "n21322")}
    records = {item["tag"]: item for item in logic_stage.set_records(rows, rating, flows=flows)}
    assert records["inv-n21322"]["f_slow_max"] == "650" and records["inv-n21322"]["floor_pass"] == "pass"
    assert records["inv-n11111"]["floor_pass"] == "not run" and records["inv-n11111"]["f_slow_max"] == "450"
    assert records["inv-n11111"]["energy_q4"] == "" and records["inv-n11111"]["plan_q4"]
    c_ph = energy.phase_load_pf(13.5, 12.2)
    expected = energy.measured_budget(c_ph, 4, 4.09, flows_of().vc_fj(1.2)).total_pj
    assert float(records["inv-n21322"]["energy_q4"]) == pytest.approx(expected, abs=1e-4)
    assert records["inv-n21322"]["charge_run"] == "inv-n21322-tt"
    assert energy.choose(list(records.values())).result.tag == "inv-n21322"


def test_without_flows_a_passing_set_has_no_energy_and_no_choice():
    rows = set_rows("n21322") + [energy_row("n21322")]
    records = logic_stage.set_records(rows, logic_stage.load_rating())
    assert records[0]["energy_q4"] == ""
    assert logic_stage.choice_line("schematic", records) == \
        "schematic choice: not made, no measured energy for inv-n21322"
    with pytest.raises(energy.RankError):
        energy.choose(records)


@pytest.mark.parametrize("flows, match", [
    (flows_of("shared", "n21322", mhz=450), "f_PC"),
    (flows_of("shared", "n21322", vc=0.40), "V_C"),
    (flows_of("shared", "n21322", passed=False), "fails its levels"),
])
def test_flows_off_the_typical_point_or_from_a_failing_chain_fail(flows, match):
    rows = set_rows("n21322") + [energy_row("n21322")]
    with pytest.raises(RunError, match=match):
        logic_stage.set_records(rows, logic_stage.load_rating(), flows={("shared", "n21322", "tt"): flows})


def test_flows_without_the_typical_run_fail():
    with pytest.raises(RunError, match="typical"):
        logic_stage.set_records(set_rows("n21322"), logic_stage.load_rating(),
                                flows={("shared", "n21322", "tt"): flows_of("shared", "n21322")})


@pytest.mark.parametrize("reverse", [False, True])
def test_ranking_puts_measured_energy_ahead_of_the_plan_form(reverse):
    def ranked_record(tag, measured, plan):
        return {"tag": tag, "corner_pass": "pass", "floor_pass": "pass", "energy_q4": measured,
                "energy_q10": measured, "plan_q4": plan, "plan_q10": plan}

    records = [ranked_record("a", "", "0.50"), ranked_record("b", "0.90", "0.70"), ranked_record("c", "0.80", "0.90"),
               dict(ranked_record("d", "0.10", "0.10"), floor_pass="fail")]
    order = [item["tag"] for item in logic_stage.ranked(records[::-1] if reverse else records)]
    assert order == ["c", "b", "a", "d"]



def test_a_passing_corner_point_without_its_floor_row_fails():
    with pytest.raises(RunError, match="floor"):
        logic_stage.set_records(set_rows("n21322", floor=None), logic_stage.load_rating())


def test_a_set_without_the_run_above_its_limit_fails():
    rows = [row for row in set_rows("n21322") if row["freq_mhz"] != "700"]
    with pytest.raises(RunError, match="n21322"):
        logic_stage.set_records(rows, logic_stage.load_rating())


def test_a_garbled_verdict_in_a_row_fails():
    rows = set_rows("n21322", corner="PASS")
    with pytest.raises((RunError, energy.RankError)):
        energy.choose(logic_stage.set_records(rows, logic_stage.load_rating()))


def test_extracted_records_need_both_schematic_and_extracted_passes():
    rating = logic_stage.load_rating()
    rows = set_rows("n21322") + [
        study_row("inv", "n21322", 0.37, 600, "pass", "0.5", part="extracted", mode="extracted"),
        study_row("inv", "n21322", 0.35, 500, "fail", "-2.0", part="extracted", mode="extracted"),
        study_row("inv", "n21322", 0.37, 650, "fail", "-3.0", part="extracted", mode="extracted"),
    ]
    (item,) = logic_stage.set_records(rows, rating, "extracted")
    assert item["f_slow_max"] == "600"
    assert item["corner_pass"] == "pass" and item["corner_margin"] == "0.5"
    assert item["floor_pass"] == "fail" and item["floor_margin"] == "-2.0"
    assert not energy.choose([item]).passed


# RATED FREQUENCY
@pytest.mark.parametrize("corner, floor, rated", [
    (600, 500, 500), (599, 500, 450), (600, 499, 450), (650, 450, 450), (300, 500, 250), (250, 500, None),
    (None, 500, None), (600, None, None),
])
def test_rated_frequency_keeps_both_conditions(corner, floor, rated):
    assert logic_stage.rated_mhz(corner, floor) == rated


def test_skewed_runs_cover_both_points_of_each_passing_set():
    rating = logic_stage.load_rating()
    rows = set_rows("n21322") + set_rows("n11111", corner="fail", floor=None, limit=450)
    runs = logic_stage.skewed_runs(rows, rating)
    assert [(run.variant, run.vc, run.freq_mhz, run.skew_ps) for run in runs] == [
        ("n21322", 0.37, 600, 20), ("n21322", 0.35, 500, 20), ("n21322", 0.37, 600, 0)]
    assert [run.run_id for run in runs] == [
        "inv4-ss-vc370-f0600-n21322-skew20-sw90", "inv4-ss-vc350-f0500-n21322-skew20-sw90",
        "inv4-ss-vc370-f0600-n21322-skew0-sw90"]


def test_schematic_masters_are_the_study_cell_under_both_names():
    text = logic_stage.schematic_masters("split")
    assert ".subckt boost_inv_1 A A_N" in text and ".subckt boost_inv_1_r A A_N" in text
    assert "study_inv" not in text and text.count("XMF1 ") == 2


def test_two_runs_with_one_folder_are_refused(tmp_path):
    with pytest.raises(RunError, match="folder"):
        logic_stage.run_all([chosen_run(), chosen_run()], 1, tmp_path)


def test_extracted_record_without_its_limit_bracketed_fails():
    rows = set_rows("n21322") + [
        study_row("inv", "n21322", 0.37, 600, "pass", "0.5", part="extracted", mode="extracted"),
        study_row("inv", "n21322", 0.35, 500, "pass", "2.0", part="extracted", mode="extracted"),
    ]
    with pytest.raises(RunError, match="extracted n21322"):
        logic_stage.set_records(rows, logic_stage.load_rating(), "extracted")


# KIT-CELL BLOCK FROM THE LIMITS
def test_the_kit_cell_block_comes_from_the_core_energy_row():
    assert energy.KIT_BLOCK_PJ == pytest.approx(0.39)


@pytest.mark.parametrize("change", [('max = 390', 'max = "390"'), ('name = "core_energy"', 'name = "core"'),
                                    ('max = 390', 'max = -390')])
def test_a_missing_or_garbled_core_energy_row_fails(tmp_path, change):
    text = energy.LIMITS.read_text()
    assert change[0] in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(change[0], change[1]))
    with pytest.raises(energy.RankError):
        energy.kit_block_pj(path)
