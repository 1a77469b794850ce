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
LATCH_CASES = Path(__file__).parent / "cases" / "lat_candidates"
LOSS = (150.0, 100.0)  # the committed inverter's extraction loss at the corner's V_C and at the floor


def latch_table(tag):
    return candidates.latch_table(rating.set_of(tag))


def test_a_latch_set_takes_one_footer_finger_a_branch():
    table = latch_table("h2x80-f3x80-p2-t1-L242418")
    assert table["footer"] == {"w": 0.8, "l": 0.24, "fingers": 1}
    assert table["tree"] == {"w": 0.4, "l": 0.24, "fingers": 1}
    assert table["header"] == {"w": 1.6, "l": 0.13, "fingers": 2}


def arrangement(path=LATCH_CASES / "arrangement.csv"):
    return candidates.lat_arrangement.read_records(path)


def own_limits(monkeypatch, records=None):
    monkeypatch.setattr(rating, "extraction_loss", lambda rows, conditions: LOSS)
    conditions = candidates.operating(CASES / "limits.toml").conditions
    return candidates.latch_limits(arrangement() if records is None else records, [], conditions)


# In the case file's study order: h3x80 allows 150 MHz with the loss taken
# off, the two-finger tree and h2x80 L242418 100 MHz (the tree's floor limit
# is higher), and the rest none, h2x80 L241818 first by its floor limit and
# then the lighter clock load.
OWN_ORDER = ["h3x80-f3x80-p2-t1-L241818", "h1x80-f3x80-p2-L241818", "h2x80-f3x80-p2-t1-L242418",
             "h2x80-f3x80-p2-t1-L241818", "h1x80-f3x80-p2-t1-L241818", "h1x80-f3x80-p2-t1-L181324"]


def test_the_latch_pool_comes_from_the_own_footer_rows(monkeypatch):
    found = own_limits(monkeypatch)
    assert {item.point.stack for item in found} == {"latown"}
    assert len(found) == 6  # the shared row, fastest of all, is left out
    by_tag = {item.point.set.tag: item for item in found}
    assert (by_tag["h2x80-f3x80-p2-t1-L242418"].rated_mhz, by_tag["h2x80-f3x80-p2-t1-L242418"].charge_ff) == (100, 48.0)
    assert by_tag["h3x80-f3x80-p2-t1-L241818"].rated_mhz == 150


def test_the_own_footer_rows_are_taken_in_the_study_order_either_way(monkeypatch):
    found = own_limits(monkeypatch)
    assert [item.point.set.tag for item in candidates.ordered(found)] == OWN_ORDER
    assert [item.point.set.tag for item in candidates.ordered(found[::-1])] == OWN_ORDER


def test_equal_limits_take_the_lighter_clock_load_first_either_way(monkeypatch):
    found = {item.point.set.tag: item for item in own_limits(monkeypatch)}
    light, heavy = found["h1x80-f3x80-p2-t1-L241818"], found["h1x80-f3x80-p2-t1-L181324"]
    assert candidates.ordered([heavy, light]) == candidates.ordered([light, heavy]) == [light, heavy]


def test_the_latch_template_refuses_what_it_cannot_draw(monkeypatch):
    found = candidates.pool(own_limits(monkeypatch), candidates.latch.cell_sites, table=candidates.latch_table)
    assert [(entry.rank, entry.tag) for entry in found.candidates] == [
        (3, "h2x80-f3x80-p2-t1-L242418"), (4, "h2x80-f3x80-p2-t1-L241818"), (5, "h1x80-f3x80-p2-t1-L241818"),
        (6, "h1x80-f3x80-p2-t1-L181324")]
    assert all(entry.sites > 0 for entry in found.candidates)
    reasons = {entry.rank: entry.reason for entry in found.refused}
    assert set(reasons) == {1, 2}
    assert "MH" in reasons[1] and "columns" in reasons[2]


def test_the_pool_takes_at_most_four(monkeypatch):
    found = own_limits(monkeypatch)
    extra = rating.Limits(rating.Point("latown", 0.38, rating.set_of("h1x80-f3x80-p2-t1-L241324")), 250, 200, 0,
                          45.0)
    pool = candidates.pool(found + [extra], candidates.latch.cell_sites, table=candidates.latch_table)
    assert len(pool.candidates) == candidates.POOL_SIZE
    assert "h1x80-f3x80-p2-t1-L241324" not in {entry.tag for entry in pool.candidates}


@pytest.mark.parametrize("name, value", [("corner_vc_v", 0.36), ("floor_vc_v", 0.34), ("source_vc_v", 0.39),
                                         ("corner_vc_v", 0.371)])
def test_rows_run_at_other_conditions_than_the_limits_fail(monkeypatch, name, value):
    records = arrangement()
    records[2][name] = value
    with pytest.raises(CandidateError, match=f"ran at {name}"):
        own_limits(monkeypatch, records)


def test_no_own_footer_rows_stop_the_latch_pool(monkeypatch):
    records = [record for record in arrangement() if record["arrangement"] == "shared"]
    with pytest.raises(CandidateError, match="no own-footer sets"):
        own_limits(monkeypatch, records)


def test_no_extraction_loss_stops_the_latch_pool():
    conditions = candidates.operating(CASES / "limits.toml").conditions
    with pytest.raises(CandidateError, match="no extraction loss"):
        candidates.latch_limits(arrangement(), [], conditions)


@pytest.mark.parametrize("path, message", [
    (LATCH_CASES / "absent.csv", "cannot read"),
    (Path(__file__).parent / "cases" / "lat_arrangement" / "garbled_number.csv", "not a number"),
    (Path(__file__).parent / "cases" / "lat_arrangement" / "missing_column.csv", "columns differ"),
])
def test_a_missing_or_garbled_arrangement_file_stops_the_latch_study(monkeypatch, capsys, path, message):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    monkeypatch.setattr(candidates, "simulate", None)
    assert candidates.main(["--stack", "lat", "--arrangement", str(path), "--limits", str(CASES / "limits.toml")]) == 1
    assert message in capsys.readouterr().err


def latch_plan(monkeypatch, count=2):
    monkeypatch.setitem(chains.STACKS, "latown", candidates.lat_arrangement.own_stack())
    found = candidates.pool(own_limits(monkeypatch), candidates.latch.cell_sites, count, candidates.latch_table)
    return found, candidates.plan(found.candidates, candidates.operating(CASES / "limits.toml"), candidates.LATCH,
                                  candidates.latch_table)


def test_the_latch_plan_runs_the_latch_bench_and_the_own_footer_chain(monkeypatch):
    _, (evaluations, runs) = latch_plan(monkeypatch)
    assert evaluations[0].sizes["boost_lat_1"] == latch_table("h2x80-f3x80-p2-t1-L242418")
    assert evaluations[0].sizes["boost_inv_1"] == candidates.circuits.load_sizes()["boost_inv_1"]
    assert runs[0].run_id == "latown-ff-vc390-f0500-h2x80-f3x80-p2-t1-L242418"
    assert runs[0].part == "lat_candidates" and runs[0].sizes["footer"]["fingers"] == 3
    deck = chains.deck(runs[0], candidates.operating(CASES / "limits.toml").conditions.corners["ff"])
    assert ".include boost_lat_own.sp" in deck and "study_lat_own" in deck
    text = candidates.evaluation_deck(evaluations[1], ["* models"])
    assert text.startswith("* lat_evaluate_current of boost_lat_1 h2x80-f3x80-p2-t1-L242418 at slow_1p08V_125C")
    assert "xdut d d_n en en_n y y_n phi phib vddp vssp vdd 0 boost_lat_1" in text


def test_a_bench_that_ibel_benches_lacks_fails(monkeypatch):
    _, (evaluations, _) = latch_plan(monkeypatch)
    monkeypatch.delattr(candidates.benches, "lat_evaluate_current")
    with pytest.raises(CandidateError, match="no lat_evaluate_current"):
        candidates.evaluation_deck(evaluations[0], [])


def latch_outcome(monkeypatch, tmp_path, phi=1.5001):
    found, (evaluations, runs) = latch_plan(monkeypatch)
    operating = candidates.operating(CASES / "limits.toml")
    currents = {(item.tag, item.bench.key): {"phi_ua_per_um": 0.2, "phib_ua_per_um": 0.1} for item in evaluations}
    currents[("h2x80-f3x80-p2-t1-L242418", "tt")] = {"phi_ua_per_um": phi, "phib_ua_per_um": 0.1}
    rows = candidates.result_rows(found, operating, currents, {run.tag: figures() for run in runs}, runs)
    path = tmp_path / "lat_candidates.csv"
    candidates.write_results(rows, path, candidates.LATCH.command)
    return path, operating


@pytest.mark.parametrize("phi, chosen", [(1.5001, "h2x80-f3x80-p2-t1-L241818"), (1.4999, "h2x80-f3x80-p2-t1-L242418")])
def test_the_latch_results_file_and_report(monkeypatch, tmp_path, phi, chosen):
    path, operating = latch_outcome(monkeypatch, tmp_path, phi)
    assert path.read_text().startswith("# Generated by python3 -m study.candidates --stack lat; do not edit.\n")
    lines, found = candidates.report(candidates.read_results(path), operating, candidates.LATCH)
    assert found == chosen
    assert lines[0].startswith("latch at V_C source 0.38 V")
    assert lines[1] == "the bounds of the rows on inv_evaluate_current are held on lat_evaluate_current"
    assert lines[2] == "pool, the own-footer sets of the latch arrangement study, in the rating study's order:"
    assert any(line.startswith("  3 h2x80-f3x80-p2-t1-L242418: allows f_PC 100 MHz") and line.endswith(" sites")
               for line in lines)
    assert any(line.startswith("  1 h3x80-f3x80-p2-t1-L241818: boost_lat_1: no arrangement") for line in lines)
    assert any(line.startswith("  4 h2x80-f3x80-p2-t1-L241818: allows no f_PC on the grid, limits 250 MHz")
               for line in lines)


def test_a_latch_candidate_without_its_sites_fails(monkeypatch, tmp_path):
    path, operating = latch_outcome(monkeypatch, tmp_path)
    rows = candidates.read_results(path)
    rows[[row["entry"] for row in rows].index("candidate")]["sites"] = ""
    with pytest.raises(CandidateError, match="no site count"):
        candidates.report(rows, operating, candidates.LATCH)


def test_the_stand_in_option_is_gone():
    with pytest.raises(SystemExit):
        candidates.main(["--stack", "lat", "--stand-in", "--report"])
