import re
from pathlib import Path

import pytest

from ibel import circuits
from ibel.layout.shapes import GeometryError
from study import chains, lat_arrangement, rating
from study.chains import Figures, Run
from study.lat_arrangement import ArrangementError, common_mhz, compare, fastest, least_draw, read_records

CASES = Path(__file__).parent / "cases" / "lat_arrangement"
ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "study" / lat_arrangement.OWN_FILE
SPLIT = ROOT / "benches" / "study" / "boost_lat_split.sp"
COMMITTED = {
    "header": {"w": 0.80, "l": 0.13, "fingers": 1},
    "tree": {"w": 0.40, "l": 0.24, "fingers": 1},
    "footer": {"w": 0.80, "l": 0.18, "fingers": 1},
    "boost_n": {"w": 1.60, "l": 0.18, "fingers": 2},
    "boost_p": {"w": 1.60, "l": 0.13, "fingers": 2},
}


# STACK
def test_the_own_footer_stack_is_the_latch_with_its_own_cell():
    stacks = dict(chains.STACKS)
    stacks.pop(lat_arrangement.OWN, None)
    found = lat_arrangement.register(stacks)
    assert stacks[lat_arrangement.OWN] is found
    assert (found.name, found.cell_file, found.subckt) == ("lat", "boost_lat_own.sp", "study_lat_own")
    assert (found.second, found.dut_stages) == (chains.STACKS["lat"].second, chains.STACKS["lat"].dut_stages)
    assert lat_arrangement.register(stacks) == found


def test_a_different_stack_under_the_own_name_fails():
    stacks = dict(chains.STACKS)
    stacks[lat_arrangement.OWN] = chains.STACKS["and2"]
    with pytest.raises(ArrangementError, match="not the own-footer latch"):
        lat_arrangement.register(stacks)


# BENCH
def test_the_bench_is_the_library_circuit_with_one_finger_footers():
    assert lat_arrangement.bench_mismatches(BENCH.read_text()) == []
    lat_arrangement.check_bench(BENCH)


@pytest.mark.parametrize("old, new, message", [
    ("XMT2 Y EN_N hold0", "XMT2 Y Q_N hold0", "MT2 is"),
    ("XMF4 foot4 PHI VSSP VSS sg13_lv_nmos w={w_footer/ng_footer} l={l_footer} ng=1",
     "XMF4 foot4 PHI VSSP VSS sg13_lv_nmos w={w_footer} l={l_footer} ng={ng_footer}", "MF4 is sized"),
    ("XMBP3 Q_N Q PHI VDD sg13_lv_pmos w={w_boost_p} l={l_boost_p} ng={ng_boost_p}\n", "", "MBP3 is missing"),
    (".ends", "XMX0 Y Y_N PHI VSS sg13_lv_nmos w={w_tree} l={l_tree} ng={ng_tree}\n.ends", "MX0 is not"),
    (".ends", "XMX1 Y Y_N PHI VSS sg13_lv_nmos w={w_tree} l={l_tree}\n.ends", "unparsed line"),
])
def test_a_bench_that_differs_from_the_library_latch_fails(old, new, message, tmp_path):
    text = BENCH.read_text()
    assert old in text
    changed = tmp_path / "bench.sp"
    changed.write_text(text.replace(old, new, 1))
    with pytest.raises(ArrangementError, match=message):
        lat_arrangement.check_bench(changed)


def test_a_missing_bench_fails(tmp_path):
    with pytest.raises(ArrangementError, match="cannot read"):
        lat_arrangement.check_bench(tmp_path / "absent.sp")


def test_the_bench_has_the_split_latch_ports():
    ports = [line.split()[2:] for line in (BENCH.read_text(), SPLIT.read_text())
             for line in line.splitlines() if line.startswith(".subckt")]
    assert ports[0] == ports[1] == list(circuits.LAT_PORTS)


# SETS
def test_the_committed_latch_is_the_set_of_its_tag_with_one_finger_footers():
    found = lat_arrangement.own_set(COMMITTED)
    assert found.tag == "h1x80-f3x80-p2-t1-L241818"
    assert lat_arrangement.own_sizes(found)["footer"] == {"w": 0.80, "l": 0.18, "fingers": 1}
    assert found.sizes()["footer"] == {"w": 2.40, "l": 0.18, "fingers": 3}


@pytest.mark.parametrize("change", [
    {"footer": {"w": 2.40, "l": 0.18, "fingers": 3}},
    {"tree": {"w": 0.50, "l": 0.24, "fingers": 1}},
    {"header": {"w": "wide", "l": 0.13, "fingers": 1}},
    {"footer": {"w": 0.80, "l": 0.31, "fingers": 1}},
])
def test_a_latch_table_that_is_no_own_footer_set_fails(change):
    with pytest.raises(ArrangementError):
        lat_arrangement.own_set(dict(COMMITTED, **change))


def test_a_latch_table_without_a_group_fails():
    table = dict(COMMITTED)
    del table["boost_p"]
    with pytest.raises(ArrangementError):
        lat_arrangement.own_set(table)


def test_the_sets_start_with_the_committed_one_and_stay_within_the_count():
    own = lat_arrangement.own_sets(COMMITTED)
    assert own[0] == lat_arrangement.own_set(COMMITTED)
    assert len(own) == len(set(own)) <= lat_arrangement.MAX_OWN_SETS
    shared = [found.tag for found in lat_arrangement.shared_sets(lat_arrangement.length_sets(COMMITTED))]
    assert {"h1x80-f3x80-p2-t1-L241818", "h1x80-f3x80-p2-L241818"} <= set(shared)
    assert not any(tag.startswith("h2x80") for tag in shared)


def test_every_length_set_runs_with_both_headers():
    own = lat_arrangement.own_sets(COMMITTED)
    lengths = {found.lengths for found in lat_arrangement.length_sets(COMMITTED)}
    assert {(found.header, found.lengths) for found in own} == {
        (header, value) for header in lat_arrangement.HEADERS for value in lengths}
    assert {"h2x80-f3x80-p2-t1-L241818", "h2x80-f3x80-p2-t1-L242418", "h2x80-f3x80-p2-t1-L181324"} <= {
        found.tag for found in own}


def test_more_sets_than_the_count_fail(monkeypatch):
    monkeypatch.setattr(lat_arrangement, "HEADERS", ((1, 0.80), (2, 0.80), (3, 0.80)))
    with pytest.raises(ArrangementError, match="at most 10"):
        lat_arrangement.own_sets(COMMITTED)


def test_the_latch_template_draws_every_own_footer_set():
    own = lat_arrangement.own_sets(COMMITTED)
    assert lat_arrangement.drawn(own) == (own, [])


def test_a_set_the_template_refuses_is_left_out_with_its_reason():
    own = lat_arrangement.own_sets(COMMITTED) + [rating.set_of("h3x80-f3x80-p2-t1-L241818")]
    found, refused = lat_arrangement.drawn(own)
    assert found == own[:-1]
    [(item, reason)] = refused
    assert item.tag == "h3x80-f3x80-p2-t1-L241818" and reason.startswith("boost_lat_1: no arrangement")


def test_the_template_sees_one_finger_footers():
    asked = []
    lat_arrangement.drawn(lat_arrangement.own_sets(COMMITTED)[:1], lambda table: asked.append(table) or 56)
    assert asked == [COMMITTED]


@pytest.mark.parametrize("sites", [None, 0, True, 5.0])
def test_a_template_that_gives_no_sites_fails(sites):
    with pytest.raises(ArrangementError, match="sites"):
        lat_arrangement.drawn(lat_arrangement.own_sets(COMMITTED)[:1], lambda table: sites)


def one_header(table):
    if table["header"]["fingers"] != 1:
        raise GeometryError("boost_lat_1: two header fingers")
    return 56


def refuse_all(table):
    raise GeometryError("boost_lat_1: nothing fits")


def test_the_points_leave_out_refused_sets_and_fail_with_none_left():
    conditions = chains.load_conditions()
    planned, refused = lat_arrangement.points(conditions, COMMITTED, one_header)
    assert {point.set.header for point in planned if point.stack == lat_arrangement.OWN} == {(1, 0.80)}
    assert len(refused) == 5 and all(reason.endswith("two header fingers") for _, reason in refused)
    with pytest.raises(ArrangementError, match="draws none"):
        lat_arrangement.points(conditions, COMMITTED, refuse_all)


# COMMON FREQUENCY
def limits(corner, floor):
    return rating.Limits(None, corner, floor, rating.rated_mhz(corner, floor), 0.0)


def test_the_common_frequency_is_the_lowest_limit_in_either_order():
    first, second = limits(300, 250), limits(250, 200)
    assert common_mhz([first, second]) == common_mhz([second, first]) == 200


def test_the_common_frequency_stays_on_the_grid():
    assert common_mhz([limits(300, 0.0), limits(250, 200)]) == rating.GRID_MHZ[0]


def test_no_sets_have_no_common_frequency():
    with pytest.raises(ArrangementError):
        common_mhz([])


# RECORDS
def test_the_case_file_reads():
    found = read_records(CASES / "good.csv")
    assert [record["arrangement"] for record in found] == ["own", "shared"]
    assert (found[0]["tt_e_vc_fj"], found[0]["ss_e_vc_fj"]) == (4.5, 2.6)
    assert (found[0]["clock_load_ff"], found[1]["clock_load_ff"]) == (43.16, 45.97)


def limit_rows(tag, corner_passes):
    found = []
    for vc, point, passes in ((0.37, "corner", corner_passes), (0.35, "floor", True)):
        for freq, passed in ((100, passes), (150, False)):
            found.append({"stack": lat_arrangement.OWN, "tag": tag, "mode": "schematic", "corner": "ss",
                          "vc_v": f"{vc:.2f}", "point": point, "freq_mhz": f"{freq}",
                          "passed": "pass" if passed else "fail", "c_phi_ff": "20.00", "c_phib_ff": "18.00",
                          "run_id": f"{tag}-{vc}-{freq}"})
    return found


def test_a_set_with_no_pass_at_the_corner_has_no_clock_load():
    conditions = chains.load_conditions()
    base = lat_arrangement.own_set(COMMITTED)
    point = rating.Point(lat_arrangement.OWN, conditions.source_vc, base)
    with pytest.raises(ArrangementError, match="no pass at the corner"):
        lat_arrangement.record_of(limit_rows(base.tag, False), conditions, point, 100)
    with pytest.raises(ArrangementError, match="no run at the common frequency"):
        lat_arrangement.record_of(limit_rows(base.tag, True), conditions, point, 100)


@pytest.mark.parametrize("name, message", [
    ("no_generator_line.csv", "generator line"),
    ("missing_column.csv", "columns differ"),
    ("garbled_number.csv", "f_corner_mhz is not a number"),
    ("garbled_clock_load.csv", "clock_load_ff is not a number"),
    ("short_row.csv", "does not have the file's columns"),
    ("no_shared_rows.csv", "no shared-footer rows"),
    ("set_twice.csv", "appears twice"),
    ("two_frequencies.csv", "one common frequency"),
    ("stack_mismatch.csv", "differ"),
    ("garbled_verdict.csv", "tt_passed is 'passed'"),
    ("absent.csv", "cannot read"),
])
def test_a_missing_or_garbled_file_fails(name, message):
    with pytest.raises(ArrangementError, match=message):
        read_records(CASES / name)


# PICKS
def record(tag, corner=250.0, floor=250.0, e_vc=4.5, passed="pass", arrangement="own", ss_e_vc=2.5, ss_passed="pass"):
    return {"tag": tag, "arrangement": arrangement, "f_corner_mhz": corner, "f_floor_mhz": floor,
            "allows_fpc_mhz": rating.rated_mhz(corner, floor), "tt_e_vc_fj": e_vc, "tt_passed": passed,
            "ss_e_vc_fj": ss_e_vc, "ss_passed": ss_passed}


@pytest.mark.parametrize("slow, quick", [
    (record("a", 250, 200), record("b", 300, 250)),  # allowed f_PC
    (record("a", 250, 250), record("b", 300, 250)),  # same f_PC, higher corner limit
    (record("a", 300, 250), record("b", 300, 300)),  # same f_PC, higher floor limit
    (record("a", 300, 300, e_vc=5.0), record("b", 300, 300, e_vc=4.0)),  # equal limits, less draw
])
def test_the_fastest_is_picked_in_either_order(slow, quick):
    assert fastest([slow, quick]) is quick
    assert fastest([quick, slow]) is quick


def test_the_least_draw_is_picked_in_either_order():
    heavy, light = record("a", e_vc=4.6), record("b", e_vc=4.4)
    assert least_draw([heavy, light]) is light
    assert least_draw([light, heavy]) is light


def test_the_least_draw_at_the_slow_corner_reads_its_own_column():
    typical, slow = record("a", e_vc=4.4, ss_e_vc=2.6), record("b", e_vc=4.6, ss_e_vc=2.4)
    assert least_draw([typical, slow], "ss") is slow
    assert least_draw([slow, typical], "ss") is slow
    assert least_draw([slow, typical]) is typical
    failing = record("c", ss_e_vc=1.0, ss_passed="fail")
    assert least_draw([failing, slow], "ss") is slow


def test_the_least_draw_skips_a_set_that_fails_at_the_common_frequency():
    failing, passing = record("a", e_vc=1.0, passed="fail"), record("b", e_vc=4.4)
    assert least_draw([failing, passing]) is passing
    assert least_draw([passing, failing]) is passing
    with pytest.raises(ArrangementError):
        least_draw([failing])


def test_empty_picks_fail():
    with pytest.raises(ArrangementError):
        fastest([])
    with pytest.raises(ArrangementError):
        least_draw([])


def test_the_comparison_names_each_side_in_either_order():
    quick_light, slow_heavy = record("a", 300, 300, e_vc=4.0, ss_e_vc=2.0), record("b", 250, 250, e_vc=5.0)
    found = compare(quick_light, slow_heavy)
    assert (found.faster, found.less_draw) == ("own", {"tt": "own", "ss": "own"})
    found = compare(slow_heavy, quick_light)
    assert (found.faster, found.less_draw) == ("shared", {"tt": "shared", "ss": "shared"})
    found = compare(quick_light, dict(quick_light))
    assert (found.faster, found.less_draw) == ("equal", {"tt": "equal", "ss": "equal"})
    found = compare(quick_light, record("b", 300, 300, e_vc=5.0, ss_e_vc=1.0))
    assert found.less_draw == {"tt": "own", "ss": "shared"}


def test_the_comparisons_pair_sets_of_the_same_tag():
    found = read_records(CASES / "good.csv")
    names = [name for name, _ in lat_arrangement.comparisons(found)]
    assert names == ["fastest", "least typical V_C draw", "same set h1x80-f3x80-p2-t1-L241818"]
    same = lat_arrangement.comparisons(found)[2][1]
    assert (same.faster, same.less_draw) == ("shared", {"tt": "own", "ss": "shared"})


# SECOND SIMULATION
def figures(passed=True, margin=4.0, c_phi=20.0, c_phib=18.0, e_vc=4.5):
    return Figures(passed, 94.0, (1, 0), 5.0, (1, 0), margin, 0, 48, c_phi, c_phib, 0.0, 0.0, 0.0, e_vc, 0.0, 0.0,
                   0.0)


BENCH_ROW = {"passed": "pass", "level_margin_pct": "4.0", "c_phi_ff": "20.00", "c_phib_ff": "18.00",
             "e_vc_fj": "4.500"}


def test_equal_figures_agree():
    assert lat_arrangement.agreement(BENCH_ROW, figures()) == []


@pytest.mark.parametrize("name", ["c_phi", "c_phib", "e_vc"])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_figure_just_past_the_share_disagrees_and_one_inside_agrees(name, sign):
    value = {"c_phi": 20.0, "c_phib": 18.0, "e_vc": 4.5}[name]
    share = lat_arrangement.CHECK_SHARE
    past = value * (1 + share * 1.1) if sign > 0 else value * (1 - share * 1.1)
    inside = value * (1 + share * 0.9) if sign > 0 else value * (1 - share * 0.9)
    assert lat_arrangement.agreement(BENCH_ROW, figures(**{name: past}))
    assert lat_arrangement.agreement(BENCH_ROW, figures(**{name: inside})) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_a_margin_just_past_the_limit_disagrees(sign):
    step = lat_arrangement.CHECK_MARGIN_PCT
    assert lat_arrangement.agreement(BENCH_ROW, figures(margin=4.0 + sign * (step + 0.01)))
    assert lat_arrangement.agreement(BENCH_ROW, figures(margin=4.0 + sign * (step - 0.01))) == []


def test_a_different_verdict_disagrees():
    assert lat_arrangement.agreement(BENCH_ROW, figures(passed=False))
    assert lat_arrangement.agreement(dict(BENCH_ROW, passed="fail"), figures())


def test_the_library_deck_takes_the_library_cell(monkeypatch):
    monkeypatch.setitem(chains.STACKS, lat_arrangement.OWN, lat_arrangement.own_stack())
    conditions = chains.load_conditions()
    base = lat_arrangement.own_set(COMMITTED)
    run = Run("limit", lat_arrangement.OWN, "ss", 0.37, 250, base.sizes(), base.tag, 90, 20)
    text = lat_arrangement.library_deck(run, conditions.corners["ss"])
    assert ".include boost_lat_1.spice" in text and lat_arrangement.OWN_FILE not in text
    assert "study_lat_own" not in text
    assert len(re.findall(r"^XS[13] .* boost_lat_1$", text, re.MULTILINE)) == 2
    shared = Run("limit", "lat", "ss", 0.37, 250, base.sizes(), base.tag, 90, 20)
    with pytest.raises(ArrangementError, match="no own-footer latch"):
        lat_arrangement.library_deck(shared, conditions.corners["ss"])


# FOOTER CHARGE
def test_the_footer_difference_counts_the_footers_of_each_clock():
    found = lat_arrangement.footer_difference(1.0, 2.5, 1.0)
    assert found == {"PHI": pytest.approx(2 * 2.5 - 4 * 1.0), "PHIB": pytest.approx(2 * 2.5 - 2 * 1.0)}


def rows(phi, phib):
    return {"c_phi_ff": "20.00", "c_phib_ff": "18.00"}, {"c_phi_ff": f"{20 + phi:.4f}", "c_phib_ff": f"{18 + phib:.4f}"}


def test_a_chain_difference_near_the_hand_figure_agrees():
    assert lat_arrangement.footer_problems({"PHI": 1.2, "PHIB": 3.5}, *rows(1.4, 3.4)) == []


@pytest.mark.parametrize("clock", ["PHI", "PHIB"])
@pytest.mark.parametrize("factor", [1.45, 1 / 1.45])
def test_a_chain_difference_just_past_the_factor_either_way_fails(clock, factor):
    hand = {"PHI": 1.0, "PHIB": 1.0}
    chain = {"PHI": 1.0, "PHIB": 1.0}
    chain[clock] = factor
    found = lat_arrangement.footer_problems(hand, *rows(chain["PHI"], chain["PHIB"]))
    assert len(found) == 1 and found[0].startswith(clock)
    chain[clock] = 1.35 if factor > 1 else 1 / 1.35
    assert lat_arrangement.footer_problems(hand, *rows(chain["PHI"], chain["PHIB"])) == []


def test_a_difference_of_the_wrong_sign_fails():
    assert lat_arrangement.footer_problems({"PHI": 1.2, "PHIB": 3.5}, *rows(-1.2, 3.5))
    assert lat_arrangement.footer_problems({"PHI": -1.2, "PHIB": 3.5}, *rows(-1.2, 3.5))


def test_a_garbled_charge_fails():
    own, shared = rows(1.2, 3.5)
    shared["c_phib_ff"] = "lots"
    with pytest.raises(ValueError):
        lat_arrangement.footer_problems({"PHI": 1.2, "PHIB": 3.5}, own, shared)


def test_the_checks_fail_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ArrangementError, match="PDK_ROOT"):
        lat_arrangement.kit_setup()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ArrangementError, match="no ngspice setup"):
        lat_arrangement.kit_setup()


def test_a_run_made_with_another_bench_is_stale(tmp_path):
    bench = tmp_path / lat_arrangement.OWN_FILE
    bench.write_text("* bench\n")
    rows = [{"stack": lat_arrangement.OWN, "run_id": name} for name in ("same", "other", "absent")]
    rows.append({"stack": "lat", "run_id": "shared"})
    for name, text in (("same", "* bench\n"), ("other", "* older bench\n")):
        (tmp_path / name).mkdir()
        (tmp_path / name / lat_arrangement.OWN_FILE).write_text(text)
    assert lat_arrangement.stale_runs(rows, tmp_path, bench) == ["other", "absent"]


def test_the_library_cell_is_the_generated_cell_at_the_set_sizes():
    base = lat_arrangement.own_set(COMMITTED)
    assert lat_arrangement.library_cell(base) == lat_arrangement.LIBRARY_CELL.read_text()
    wider = lat_arrangement.library_cell(rating.set_of("h2x80-f3x80-p2-t1-L241818"))
    assert "XMH0 Y PHIB VDDP VDD sg13_lv_pmos w=1.6u l=0.13u ng=2" in wider
    assert "XMF4 foot4 PHI VSSP VSS sg13_lv_nmos w=0.8u l=0.18u ng=1" in wider


def test_the_checks_take_the_two_finger_header_only_where_it_ran():
    conditions = chains.load_conditions()
    planned, _ = lat_arrangement.points(conditions, COMMITTED)
    assert [found.tag for found in lat_arrangement.check_sets(COMMITTED, planned)] == [
        "h1x80-f3x80-p2-t1-L241818", "h2x80-f3x80-p2-t1-L241818"]
    planned, _ = lat_arrangement.points(conditions, COMMITTED, one_header)
    assert [found.tag for found in lat_arrangement.check_sets(COMMITTED, planned)] == ["h1x80-f3x80-p2-t1-L241818"]


def common_row(stack, tag, freq):
    return {"run_id": f"{stack}-tt-vc380-f{freq:04d}-{tag}", "stack": stack, "tag": tag, "part": "common",
            "corner": "tt", "freq_mhz": f"{freq}"}


@pytest.mark.parametrize("order", [1, -1])
def test_the_footer_check_takes_the_runs_at_the_common_frequency(order):
    conditions = chains.load_conditions()
    base = lat_arrangement.own_set(COMMITTED)
    rows = [common_row(stack, base.tag, freq) for freq in (150, 200) for stack in ("latown", "lat")][::order]
    pair = lat_arrangement.common_pair(rows, conditions, base, 150)
    assert {stack: row["freq_mhz"] for stack, row in pair.items()} == {"latown": "150", "lat": "150"}
    with pytest.raises(ArrangementError, match="no common run latown-tt-vc380-f0250"):
        lat_arrangement.common_pair(rows, conditions, base, 250)
