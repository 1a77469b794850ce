import random
from pathlib import Path

import pytest

from ibel.layout.shapes import GeometryError
from study import candidates, chains, rating
from study.candidates import CandidateError, NoChoice, choose
from study.rating import Limits, Point

CASES = Path(__file__).parent / "cases" / "candidates"
BOUNDS = {"phi_ua_per_um": 1.5, "phib_ua_per_um": 1.5}
JUDGED = ("tt", "ss")


# CHOICE
def records(tag, rank, phi=0.4, phib=0.3, **over):
    """One record per corner; over maps a corner to the figures that differ there."""
    found = []
    for corner in ("tt", "ss", "ff"):
        record = {"tag": tag, "rank": rank, "corner": corner, "phi_ua_per_um": phi, "phib_ua_per_um": phib}
        record.update(over.get(corner, {}))
        found.append(record)
    return found


def test_the_first_candidate_by_rank_is_chosen_in_either_order():
    first, second = records("h2x80-f3x80-p2-L242418", 6), records("h2x80-f3x80-p3-L242418", 13)
    assert choose(first + second, BOUNDS, JUDGED) == "h2x80-f3x80-p2-L242418"
    assert choose(second + first, BOUNDS, JUDGED) == "h2x80-f3x80-p2-L242418"


def test_the_second_is_chosen_in_either_order_when_the_first_fails():
    first = records("a", 1, ss={"phib_ua_per_um": 1.6})
    second = records("b", 2)
    assert choose(first + second, BOUNDS, JUDGED) == "b"
    assert choose(second + first, BOUNDS, JUDGED) == "b"


@pytest.mark.parametrize("corner", JUDGED)
@pytest.mark.parametrize("figure", BOUNDS)
def test_a_candidate_just_past_a_row_is_dropped_and_one_just_inside_is_kept(corner, figure):
    past = records("a", 1, **{corner: {figure: f"{BOUNDS[figure] + 0.0001:.4f}"}}) + records("b", 2)
    assert choose(past, BOUNDS, JUDGED) == "b"
    inside = records("a", 1, **{corner: {figure: f"{BOUNDS[figure] - 0.0001:.4f}"}}) + records("b", 2)
    assert choose(inside, BOUNDS, JUDGED) == "a"
    at = records("a", 1, **{corner: {figure: BOUNDS[figure]}}) + records("b", 2)
    assert choose(at, BOUNDS, JUDGED) == "a"


def test_the_fast_corner_is_reported_and_not_judged():
    found = records("a", 1, ff={"phi_ua_per_um": 9.0, "phib_ua_per_um": "garbled"}) + records("b", 2)
    assert choose(found, BOUNDS, JUDGED) == "a"


def test_no_candidate_left_fails():
    found = records("a", 1, tt={"phi_ua_per_um": 2.0}) + records("b", 2, ss={"phib_ua_per_um": 1.51})
    with pytest.raises(NoChoice, match="no candidate meets"):
        choose(found, BOUNDS, JUDGED)
    with pytest.raises(NoChoice, match="no candidate records"):
        choose([], BOUNDS, JUDGED)


def test_a_missing_record_fails():
    found = [record for record in records("a", 1) if record["corner"] != "ss"] + records("b", 2)
    with pytest.raises(CandidateError, match="a has no record at ss"):
        choose(found, BOUNDS, JUDGED)


def test_a_record_given_twice_fails():
    found = records("a", 1) + records("a", 1)[:1]
    with pytest.raises(CandidateError, match="twice"):
        choose(found, BOUNDS, JUDGED)


@pytest.mark.parametrize("field", ["tag", "rank", "corner", "phi_ua_per_um", "phib_ua_per_um"])
def test_a_missing_field_fails(field):
    found = records("a", 1) + records("b", 2)
    del found[1][field]
    with pytest.raises(CandidateError, match=f"no {field}"):
        choose(found, BOUNDS, JUDGED)


@pytest.mark.parametrize("value", ["1.2x", "", None, "nan", "inf", float("nan"), -0.1, True])
def test_a_garbled_figure_fails(value):
    found = records("a", 1, tt={"phi_ua_per_um": value}) + records("b", 2)
    with pytest.raises(CandidateError, match="phi_ua_per_um"):
        choose(found, BOUNDS, JUDGED)


def test_a_garbled_or_shared_rank_fails():
    with pytest.raises(CandidateError, match="rank"):
        choose(records("a", "first") + records("b", 2), BOUNDS, JUDGED)
    with pytest.raises(CandidateError, match="share a rank"):
        choose(records("a", 2) + records("b", 2), BOUNDS, JUDGED)


# POOL
def limits(tag, rated, corner, floor, charge):
    return Limits(Point("inv", 0.38, rating.set_of(tag)), corner, floor, rated, charge)


# In the study's order: f_PC allowed, then the corner limit, the floor limit,
# the clock load and the tag.
STUDY_ORDER = [
    limits("h2x80-f3x100-p2-L242418", 250, 450, 450, 26.0),
    limits("h2x80-f3x80-p2-L242418", 250, 450, 400, 24.4),
    limits("h2x80-f3x100-p2-L181818", 250, 450, 400, 24.5),
    limits("h2x80-f3x80-p3-L242418", 250, 450, 400, 26.2),
    limits("h2x80-f3x80-p2-L182418", 200, 450, 400, 20.0),
    limits("h2x80-f3x80-p2-L131313", 200, 400, 400, 22.0),
    limits("h2x80-f3x80-p2-L181818", 200, 400, 400, 22.0),
    limits("h1x40-f3x80-p2-L131313", 100, 300, 250, 15.0),
]


def shuffled(found, seed=7):
    copy = list(found)
    random.Random(seed).shuffle(copy)
    return copy


class FakeSites:
    """Refuses a footer finger of 1.00 um as the generator does, and records what it was asked."""

    def __init__(self):
        self.asked = []

    def __call__(self, table):
        self.asked.append(table)
        if table["footer"]["w"] / table["footer"]["fingers"] > 0.9:
            raise GeometryError("boost_inv_1: NMOS finger wider than the space below the N-well allows (NW.d)")
        return 20 + table["header"]["fingers"]


def test_the_order_is_the_study_order():
    found = shuffled(STUDY_ORDER)
    assert candidates.ordered(found) == STUDY_ORDER
    assert candidates.ordered(found)[0] == rating.best(found)


def test_the_pool_takes_four_drawable_sets_and_lists_the_refused():
    sites = FakeSites()
    found = candidates.pool(shuffled(STUDY_ORDER), sites)
    assert [(entry.rank, entry.tag) for entry in found.candidates] == [
        (2, "h2x80-f3x80-p2-L242418"), (4, "h2x80-f3x80-p3-L242418"), (5, "h2x80-f3x80-p2-L182418"),
        (6, "h2x80-f3x80-p2-L131313")]
    assert [entry.sites for entry in found.candidates] == [22, 22, 22, 22]
    assert [(entry.rank, entry.tag) for entry in found.refused] == [
        (1, "h2x80-f3x100-p2-L242418"), (3, "h2x80-f3x100-p2-L181818")]
    assert all("NW.d" in entry.reason for entry in found.refused)
    assert len(sites.asked) == 6  # nothing past the fourth candidate


def test_the_pool_keeps_fewer_when_fewer_are_drawable():
    found = candidates.pool(shuffled(STUDY_ORDER[:4]), FakeSites())
    assert [entry.tag for entry in found.candidates] == ["h2x80-f3x80-p2-L242418", "h2x80-f3x80-p3-L242418"]


def test_a_pool_with_nothing_drawable_fails():
    with pytest.raises(CandidateError, match="draws none"):
        candidates.pool([STUDY_ORDER[0], STUDY_ORDER[2]], FakeSites())


def test_a_generator_that_gives_no_sites_fails():
    with pytest.raises(CandidateError, match="sites"):
        candidates.pool(STUDY_ORDER, lambda table: None)


def test_another_generator_error_is_not_a_refusal():
    def broken(table):
        raise KeyError("header")

    with pytest.raises(KeyError):
        candidates.pool(STUDY_ORDER, broken)


# CONDITIONS FROM THE LIMITS
def plan_of(path, count=1):
    found = candidates.pool(STUDY_ORDER, FakeSites(), count)
    return candidates.plan(found.candidates, candidates.operating(path))


def test_the_plan_follows_the_limits():
    operating = candidates.operating(CASES / "limits.toml")
    assert operating.bounds == BOUNDS
    assert candidates.judged_corners(operating) == JUDGED
    evaluations, runs = plan_of(CASES / "limits.toml")
    params = {item.bench.key: dict(item.bench.params) for item in evaluations}
    assert params["tt"] == {"vdd": 1.2, "vc": 0.38, "vc_floor": 0.35, "fpc": 5e8, "phi_swing_min_pct": 90,
                            "skew_ps": 20}
    assert (params["ss"]["vdd"], params["ss"]["vc"]) == (1.08, 0.37)
    assert params["ff"] == dict(params["tt"], vdd=1.32, vc=0.39)  # the note's fast corner
    assert [item.bench.corner.name for item in evaluations] == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    assert evaluations[0].sizes["boost_inv_1"] == STUDY_ORDER[1].point.set.sizes()
    [run] = runs
    assert (run.stack, run.corner, run.vc, run.freq_mhz, run.swing_pct, run.skew_ps) == ("inv", "ff", 0.39, 500, 90, 20)
    assert run.run_id == "inv-ff-vc390-f0500-h2x80-f3x80-p2-L242418"


def test_another_fpc_swing_and_skew_change_the_plan():
    evaluations, runs = plan_of(CASES / "limits_fpc400.toml")
    assert {dict(item.bench.params)["fpc"] for item in evaluations} == {4e8}
    assert (runs[0].freq_mhz, runs[0].swing_pct, runs[0].skew_ps) == (400, 80, 30)
    assert candidates.operating(CASES / "limits_fpc400.toml").bounds["phib_ua_per_um"] == 1.2
    text = candidates.evaluation_deck(evaluations[0], ["* models"])
    assert ".param fpc=400000000\n" in text and ".param skew_ps=30\n" in text


def test_limits_without_vc_stop_the_plan():
    with pytest.raises(CandidateError, match="vc"):
        candidates.operating(CASES / "limits_no_vc.toml")


def test_rows_held_at_the_typical_corner_judge_it_alone():
    operating = candidates.operating(CASES / "limits_typical_only.toml")
    assert candidates.judged_corners(operating) == ("tt",)


def test_the_deck_takes_models_params_and_cell_before_the_bench():
    evaluations, _ = plan_of(CASES / "limits.toml")
    lines = candidates.evaluation_deck(evaluations[1], ["* models", ".temp 125"]).splitlines()
    assert lines[0].startswith("* inv_evaluate_current of boost_inv_1 h2x80-f3x80-p2-L242418 at slow_1p08V_125C")
    assert lines[1:3] == ["* models", ".temp 125"]
    assert lines[3:5] == [".param vdd=1.08", ".param vc=0.37"]
    assert lines.index(".include cells.spice") < lines.index(".param boost_n_width = 3.2")
    assert lines[-1] == ".end"


def test_a_deck_parameter_the_limits_do_not_set_fails():
    evaluations, _ = plan_of(CASES / "limits.toml")
    bench = evaluations[0].bench
    short = candidates.BenchCorner(bench.key, bench.corner, tuple(item for item in bench.params if item[0] != "vc"),
                                   bench.judged)
    evaluation = candidates.Evaluation(evaluations[0].tag, short, evaluations[0].sizes)
    with pytest.raises(CandidateError, match="uses vc"):
        candidates.evaluation_deck(evaluation, [])


def test_the_deck_names_skip_its_own_parameters_and_functions():
    text = ".param w = 2\n.csparam period = {1 / fpc}\nv1 a 0 {abs(vdd) / 2 - 50p + w}\n"
    assert candidates.deck_names(text) == {"fpc", "vdd"}


# RUNS AND RESULTS
def figures(passed=True):
    return chains.Figures(passed, 94.0, (1, 2), 6.0, (2, 3), 4.0, 0, 96, 16.5, 12.0, -0.561, 1.801, 4.4, 6.543,
                          18.2, -19.5, 50.8)


def outcome(path=CASES / "limits.toml", phi=None):
    found = candidates.pool(STUDY_ORDER, FakeSites(), 2)
    operating = candidates.operating(path)
    evaluations, runs = candidates.plan(found.candidates, operating)
    currents = {(item.tag, item.bench.key): {"phi_ua_per_um": 0.4, "phib_ua_per_um": 0.3} for item in evaluations}
    currents.update(phi or {})
    chain_figures = {run.tag: figures(run.tag == "h2x80-f3x80-p2-L242418") for run in runs}
    return found, operating, candidates.result_rows(found, operating, currents, chain_figures, runs)


def test_the_results_file_reads_back_into_the_report(tmp_path):
    found, operating, rows = outcome(phi={("h2x80-f3x80-p2-L242418", "ss"): {"phi_ua_per_um": 1.6,
                                                                             "phib_ua_per_um": 0.3}})
    path = tmp_path / "candidates.csv"
    candidates.write_results(rows, path)
    assert path.read_text().startswith("# Generated by python3 -m study.candidates; do not edit.\n")
    back = candidates.read_results(path)
    assert [(row["entry"], row["rank"], row["corner"]) for row in back] == [
        ("refused", "1", ""), ("candidate", "2", "tt"), ("candidate", "2", "ss"), ("candidate", "2", "ff"),
        ("refused", "3", ""), ("candidate", "4", "tt"), ("candidate", "4", "ss"), ("candidate", "4", "ff")]
    assert back[2]["evaluate_current"] == "fail" and back[2]["evaluate_current_phib"] == "pass"
    assert back[3]["chain_run_id"] == "inv-ff-vc390-f0500-h2x80-f3x80-p2-L242418"
    assert (back[3]["chain_passed"], back[7]["chain_passed"]) == ("pass", "fail")
    assert back[3]["q_phi_net_fc"] == "-0.561" and back[3]["e_vc_fj"] == "6.543" and back[1]["chain_run_id"] == ""
    lines, chosen = candidates.report(back, operating)
    assert chosen == "h2x80-f3x80-p3-L242418"
    text = "\n".join(lines)
    assert "1 h2x80-f3x100-p2-L242418: boost_inv_1: NMOS finger wider" in text
    assert "allows f_PC 250 MHz, limits 450 MHz at the corner's V_C and 400 MHz at the floor" in text
    assert text.splitlines()[-1] == "chosen: h2x80-f3x80-p3-L242418"


def test_a_report_with_no_choice_says_so(tmp_path):
    over = {("h2x80-f3x80-p2-L242418", "tt"): {"phi_ua_per_um": 2.0, "phib_ua_per_um": 0.3},
            ("h2x80-f3x80-p3-L242418", "ss"): {"phi_ua_per_um": 0.3, "phib_ua_per_um": 2.0}}
    _, operating, rows = outcome(phi=over)
    lines, chosen = candidates.report(rows, operating)
    assert chosen is None and lines[-1].startswith("chosen: none")


def test_a_report_with_a_missing_chain_figure_fails():
    _, operating, rows = outcome()
    rows[3]["e_vc_fj"] = ""
    with pytest.raises(CandidateError, match="e_vc_fj is not a number"):
        candidates.report(rows, operating)


def test_a_report_against_other_limits_fails():
    _, _, rows = outcome()
    with pytest.raises(CandidateError, match="does not follow from the limits"):
        candidates.report(rows, candidates.operating(CASES / "limits_typical_only.toml"))


def test_a_results_file_without_its_generator_line_or_with_a_short_row_fails(tmp_path):
    _, _, rows = outcome()
    path = tmp_path / "candidates.csv"
    candidates.write_results(rows, path)
    text = path.read_text()
    path.write_text(text.split("\n", 1)[1])
    with pytest.raises(CandidateError, match="generator line"):
        candidates.read_results(path)
    path.write_text(text.rstrip("\n").rsplit(",", 1)[0] + "\n")
    with pytest.raises(CandidateError, match="fewer fields"):
        candidates.read_results(path)


def test_a_failed_run_stops_the_study(monkeypatch, tmp_path):
    found = candidates.pool(STUDY_ORDER, FakeSites(), 1)
    operating = candidates.operating(CASES / "limits.toml")
    evaluations, runs = candidates.plan(found.candidates, operating)

    def evaluate(item, build, pdk_root):
        if item.bench.key == "ss":
            raise CandidateError(f"{item.run_id}: ngspice failed")
        return {"phi_ua_per_um": 0.4, "phib_ua_per_um": 0.3}

    monkeypatch.setattr(candidates, "evaluate", evaluate)
    monkeypatch.setattr(chains, "simulate", lambda run, conditions, build: figures())
    with pytest.raises(CandidateError, match="1 runs failed, first .*slow_1p08V_125C: ngspice failed"):
        candidates.simulate(evaluations, runs, operating.conditions, tmp_path, "/none", 2)


def test_the_report_option_runs_nothing(tmp_path, monkeypatch, capsys):
    _, _, rows = outcome()
    path = tmp_path / "candidates.csv"
    candidates.write_results(rows, path)
    monkeypatch.setattr(candidates, "simulate", None)
    assert candidates.main(["--report", "--results", str(path), "--limits", str(CASES / "limits.toml")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "chosen: h2x80-f3x80-p2-L242418"


# LATCH
def latch_limits(tag, rated, corner, floor, charge):
    return Limits(Point("lat", 0.38, rating.set_of(tag)), corner, floor, rated, charge)


LATCH_ORDER = [
    latch_limits("h2x80-f3x80-p2-t1-L242418", 100, 300, 250, 48.7),
    latch_limits("h2x80-f3x100-p2-t1-L241818", 100, 300, 250, 49.0),
    latch_limits("h1x80-f3x80-p2-t1-L241818", 0, 250, 250, 43.2),
    latch_limits("h1x80-f3x80-p2-L181324", 0, 250, 250, 44.0),
    latch_limits("h1x80-f3x80-p2-t1-L181324", 0, 250, 250, 44.7),
    latch_limits("h1x80-f3x80-p3-t1-L241324", 0, 250, 250, 44.8),
    latch_limits("h1x80-f3x80-p2-t1-L241324", 0, 250, 250, 44.9),
    latch_limits("h1x80-f3x80-p2-t1-L242418", 0, 250, 250, 45.5),
    latch_limits("h2x80-f3x80-p2-t1-L181824", 0, 250, 250, 50.2),
]


def latch_table(tag):
    return candidates.latch_table(rating.set_of(tag))


def test_a_latch_set_takes_one_footer_finger_a_branch():
    table = latch_table("h2x80-f3x80-p2-t1-L242418")
    assert table["footer"] == {"w": 0.8, "l": 0.24, "fingers": 1}
    assert table["tree"] == {"w": 0.4, "l": 0.24, "fingers": 1}
    assert table["header"] == {"w": 1.6, "l": 0.13, "fingers": 2}


def test_the_stand_in_pool_takes_four_drawable_latch_sets_in_the_study_order():
    found = candidates.pool(shuffled(LATCH_ORDER), candidates.latch_stand_in, table=candidates.latch_table,
                            counted=False)
    assert [(entry.rank, entry.tag, entry.sites) for entry in found.candidates] == [
        (1, "h2x80-f3x80-p2-t1-L242418", 0), (3, "h1x80-f3x80-p2-t1-L241818", 0),
        (5, "h1x80-f3x80-p2-t1-L181324", 0), (7, "h1x80-f3x80-p2-t1-L241324", 0)]
    reasons = {entry.rank: entry.reason for entry in found.refused}
    assert "footer finger must be at most 0.80 um" in reasons[2]
    assert "one 0.40 um finger" in reasons[4]
    assert "boost pair must be two fingers" in reasons[6]
    assert all("(stand-in filter)" in reason for reason in reasons.values())


def test_a_filter_that_counts_sites_may_not_give_none():
    with pytest.raises(CandidateError, match="gives None sites"):
        candidates.pool(LATCH_ORDER, candidates.latch_stand_in, table=candidates.latch_table)


BASE_LATCH = {"header": {"w": 0.8, "l": 0.13, "fingers": 1}, "tree": {"w": 0.4, "l": 0.24, "fingers": 1},
              "footer": {"w": 0.8, "l": 0.18, "fingers": 1}, "boost_n": {"w": 1.6, "l": 0.18, "fingers": 2},
              "boost_p": {"w": 1.6, "l": 0.13, "fingers": 2}}


def latch_with(**groups):
    table = {name: dict(size) for name, size in BASE_LATCH.items()}
    for name, size in groups.items():
        table[name].update(size)
    return table


@pytest.mark.parametrize("groups", [{}, {"header": {"w": 1.6, "fingers": 2}}, {"footer": {"w": 0.8}},
                                    {"footer": {"w": 1.6, "fingers": 2}}, {"tree": {"l": 0.30}},
                                    {"footer": {"l": 0.13}}, {"footer": {"w": 0.6}}])
def test_the_stand_in_draws_what_is_inside_every_limit(groups):
    assert candidates.latch_stand_in(latch_with(**groups)) is None


@pytest.mark.parametrize("groups, reason", [
    ({"tree": {"w": 0.8, "fingers": 2}}, "one 0.40 um finger"),
    ({"tree": {"w": 0.45}}, "one 0.40 um finger"),
    ({"header": {"w": 2.4, "fingers": 3}}, "one or two fingers"),
    ({"header": {"w": 0.4}}, "one or two fingers"),
    ({"footer": {"w": 0.805}}, "at most 0.80 um"),
    ({"footer": {"w": 2.43, "fingers": 3}}, "at most 0.80 um"),
    ({"boost_p": {"w": 2.4, "fingers": 3}}, "two fingers of each type"),
    ({"boost_n": {"w": 2.4, "fingers": 3}}, "two fingers of each type"),
    ({"tree": {"l": 0.305}}, "above the longest length"),
    ({"boost_n": {"l": 0.125}}, "below the shortest length"),
])
def test_the_stand_in_refuses_a_set_just_past_a_limit(groups, reason):
    with pytest.raises(GeometryError, match=reason):
        candidates.latch_stand_in(latch_with(**groups))


@pytest.mark.parametrize("table", [{name: size for name, size in BASE_LATCH.items() if name != "footer"},
                                   latch_with(tree={"fingers": "one"}), latch_with(header={"w": None})])
def test_a_missing_or_garbled_latch_table_is_not_a_refusal(table):
    with pytest.raises((KeyError, TypeError)):
        candidates.latch_stand_in(table)
    with pytest.raises((KeyError, TypeError)):
        candidates.pool(LATCH_ORDER[:1], candidates.latch_stand_in, table=lambda found: table, counted=False)


def test_the_stand_in_stands_in_only_while_the_latch_generator_is_missing(monkeypatch):
    monkeypatch.setattr(candidates.importlib.util, "find_spec", lambda name: None)
    assert candidates.latch_sites() == (candidates.latch_stand_in, False)


def latch_rows(tag, part="latch", corner=250, floor=250):
    found = []
    for vc, top, point in ((0.37, corner, "corner"), (0.35, floor, "floor")):
        for freq, passed in ((top, "pass"), (top + 50, "fail")):
            found.append({"stack": "lat", "tag": tag, "mode": "schematic", "corner": "ss", "vc_v": f"{vc:.2f}",
                          "freq_mhz": f"{freq:g}", "passed": passed, "point": point, "c_phi_ff": "20",
                          "c_phib_ff": "21", "part": part, "source_vc_v": "0.38"})
    return found


def test_latch_limits_come_from_the_latch_part(monkeypatch):
    monkeypatch.setattr(rating, "extraction_loss", lambda rows, conditions: (150.0, 100.0))
    rows = latch_rows("h1x80-f3x80-p2-t1-L241818") + latch_rows("h2x80-f3x80-p2-t1-L242418", corner=300)
    rows += latch_rows("h2x80-f3x100-p3-L241818", part="lengths", corner=300, floor=300)
    found = candidates.latch_limits(rows, candidates.operating(CASES / "limits.toml").conditions)
    assert {(item.point.set.tag, item.rated_mhz, item.corner_mhz) for item in found} == {
        ("h1x80-f3x80-p2-t1-L241818", 0, 250), ("h2x80-f3x80-p2-t1-L242418", 100, 300)}
    assert candidates.ordered(found)[0].point.set.tag == "h2x80-f3x80-p2-t1-L242418"
    assert candidates.ordered(found[::-1])[0].point.set.tag == "h2x80-f3x80-p2-t1-L242418"


def test_no_latch_part_stops_the_latch_pool():
    rows = latch_rows("h2x80-f3x100-p3-L241818", part="lengths")
    with pytest.raises(CandidateError, match="no latch part"):
        candidates.latch_limits(rows, candidates.operating(CASES / "limits.toml").conditions)


def latch_plan():
    found = candidates.pool(LATCH_ORDER, candidates.latch_stand_in, 2, candidates.latch_table, counted=False)
    return found, candidates.plan(found.candidates, candidates.operating(CASES / "limits.toml"), candidates.LATCH,
                                  candidates.latch_table)


def test_the_latch_plan_runs_the_latch_bench_and_the_study_stack():
    _, (evaluations, runs) = latch_plan()
    assert evaluations[0].sizes["boost_lat_1"] == latch_table("h2x80-f3x80-p2-t1-L242418")
    assert evaluations[0].sizes["boost_inv_1"] == candidates.circuits.load_sizes()["boost_inv_1"]
    assert runs[0].run_id == "lat-ff-vc390-f0500-h2x80-f3x80-p2-t1-L242418"
    assert runs[0].part == "lat_candidates" and runs[0].sizes["footer"]["fingers"] == 3
    text = candidates.evaluation_deck(evaluations[1], ["* models"])
    assert text.startswith("* lat_evaluate_current of boost_lat_1 h2x80-f3x80-p2-t1-L242418 at slow_1p08V_125C")
    assert "xdut d d_n en en_n y y_n phi phib vddp vssp vdd 0 boost_lat_1" in text


def test_a_bench_that_ibel_benches_lacks_fails(monkeypatch):
    _, (evaluations, _) = latch_plan()
    monkeypatch.delattr(candidates.benches, "lat_evaluate_current")
    with pytest.raises(CandidateError, match="no lat_evaluate_current"):
        candidates.evaluation_deck(evaluations[0], [])


def test_the_latch_results_file_and_report(tmp_path):
    found, (evaluations, runs) = latch_plan()
    operating = candidates.operating(CASES / "limits.toml")
    currents = {(item.tag, item.bench.key): {"phi_ua_per_um": 0.2, "phib_ua_per_um": 0.1} for item in evaluations}
    currents[("h2x80-f3x80-p2-t1-L242418", "tt")] = {"phi_ua_per_um": 1.5001, "phib_ua_per_um": 0.1}
    rows = candidates.result_rows(found, operating, currents, {run.tag: figures() for run in runs}, runs)
    path = tmp_path / "lat_candidates.csv"
    candidates.write_results(rows, path, candidates.LATCH.command)
    assert path.read_text().startswith("# Generated by python3 -m study.candidates --stack lat; do not edit.\n")
    lines, chosen = candidates.report(candidates.read_results(path), operating, candidates.LATCH)
    assert chosen == "h1x80-f3x80-p2-t1-L241818"
    assert lines[0].startswith("latch at V_C source 0.38 V")
    assert lines[1] == "the bounds of the rows on inv_evaluate_current are held on lat_evaluate_current"
    assert any(line.endswith("sites not counted (stand-in filter)") for line in lines)
    assert "  2 h2x80-f3x100-p2-t1-L241818: boost_lat_1 (stand-in filter): a footer finger must be at most 0.80 um" \
        in lines


def test_the_stand_in_option_is_for_the_latch_alone():
    with pytest.raises(SystemExit):
        candidates.main(["--stand-in", "--report"])
