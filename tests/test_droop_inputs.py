import os
import stat
from pathlib import Path

import pytest

from study import droop_inputs
from study.droop_inputs import InputError

CASE = Path(__file__).resolve().parent / "cases" / "droop" / "rating.csv"
TAG = "h2x80-f3x80-p2-L131313"
RUN_IDS = {"tt": f"inv-tt-vc380-f0500-{TAG}-ext", "ss": f"inv-ss-vc370-f0500-{TAG}-ext",
           "ff": f"inv-ff-vc390-f0500-{TAG}-ext"}
NAMES = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C"}

CONFIG = """# vddp_charge and vddp_peak follow the study, rounded to 0.001 fC and
# 0.01 uA.
[[corner]]
name = "typ_1p20V_25C"
params = {{ metal3_ohm_sq = 0.088, vddp_charge = {tt_charge}, vddp_peak = {tt_peak} }}

[[corner]]
name = "slow_1p08V_125C"
params = {{ metal3_ohm_sq = 0.103, vddp_charge = 9.485e-15, vddp_peak = 20.69e-6 }}
"""


def case_text(*, drop=None, old=None, new=None):
    lines = CASE.read_text().splitlines(keepends=True)
    text = "".join(line for line in lines if drop is None or not line.startswith(drop))
    return text if old is None else text.replace(old, new, 1)


def settings(tmp_path, tt_charge="8.975e-15", tt_peak="24.99e-6", text=None):
    path = tmp_path / "boost.toml"
    path.write_text(CONFIG.format(tt_charge=tt_charge, tt_peak=tt_peak) if text is None else text)
    return droop_inputs.configured(path, NAMES.values())


# STUDY ROWS
def test_the_droop_rows_are_read_per_corner():
    rows = droop_inputs.droop_rows(CASE, RUN_IDS)
    assert {process: (row["charge_fc"], row["peak_ua"]) for process, row in rows.items()} == {
        "tt": (8.975, 24.99), "ss": (9.485, 20.69), "ff": (13.864, 40.06)}
    assert rows["ss"]["run_id"] == RUN_IDS["ss"]
    assert rows["ss"]["charge_run"] == f"inv-ss-vc370-f0200-{TAG}-ext"
    assert rows["ss"]["peak_run"] == RUN_IDS["ss"]
    assert rows["ff"]["charge_run"] == rows["ff"]["peak_run"] == RUN_IDS["ff"]


def test_a_failing_chain_takes_the_highest_pass_below_its_lowest_failure():
    rows = droop_inputs.droop_rows(CASE, RUN_IDS)
    # the slow chain also passes at 100 MHz with 16.9 fC, which is not the highest pass
    assert rows["ss"]["charge_fc"] == 9.485
    assert rows["tt"]["charge_run"] == f"inv-tt-vc380-f0400-{TAG}-ext"


@pytest.mark.parametrize("swap", [False, True])
def test_the_larger_charge_and_peak_of_the_two_runs_are_taken(tmp_path, swap):
    at_fpc, highest = RUN_IDS["tt"], f"inv-tt-vc380-f0400-{TAG}-ext"
    lines = CASE.read_text().splitlines(keepends=True)
    columns = lines[1].strip().split(",")
    charge, peak = columns.index("q_vddp_fc"), columns.index("i_vddp_peak_ua")
    values = {at_fpc: ("12.000", "20.00"), highest: ("6.000", "30.00")}
    if swap:
        values = {at_fpc: values[highest], highest: values[at_fpc]}
    for index, line in enumerate(lines):
        cells = line.rstrip("\n").split(",")
        if cells[0] in values:
            cells[charge], cells[peak] = values[cells[0]]
            lines[index] = ",".join(cells) + "\n"
    path = tmp_path / "rating.csv"
    path.write_text("".join(lines))
    rows = droop_inputs.droop_rows(path, RUN_IDS)
    assert (rows["tt"]["charge_fc"], rows["tt"]["peak_ua"]) == (12.0, 30.0)
    assert rows["tt"]["charge_run"] == (highest if swap else at_fpc)
    assert rows["tt"]["peak_run"] == (at_fpc if swap else highest)


def test_a_failing_chain_without_a_pass_below_it_fails(tmp_path):
    path = tmp_path / "rating.csv"
    path.write_text(case_text(drop=f"inv-ss-vc370-f0200-{TAG}-ext").replace(
        f"inv-ss-vc370-f0100-{TAG}-ext,droop,inv,extracted,{TAG},0.38,droop,ss,1.08,125,0.37,100,90,20,pass",
        f"inv-ss-vc370-f0100-{TAG}-ext,droop,inv,extracted,{TAG},0.38,droop,ss,1.08,125,0.37,100,90,20,fail"))
    with pytest.raises(InputError, match="no droop run of corner ss passes below it"):
        droop_inputs.droop_rows(path, RUN_IDS)


def test_the_study_names_a_droop_run_at_every_corner():
    found = droop_inputs.expected_runs()
    assert sorted(found) == ["ff", "ss", "tt"]
    assert all(run_id.startswith(f"inv-{process}-") and run_id.endswith("-ext") for process, run_id in found.items())


def test_a_missing_corner_fails(tmp_path):
    path = tmp_path / "rating.csv"
    path.write_text(case_text(drop=RUN_IDS["ss"]))
    with pytest.raises(InputError, match=f"no droop row {RUN_IDS['ss']} for corner ss"):
        droop_inputs.droop_rows(path, RUN_IDS)


def test_a_garbled_number_fails(tmp_path):
    path = tmp_path / "rating.csv"
    path.write_text(case_text(old=",24.99,", new=",24.9x,"))
    with pytest.raises(InputError, match="i_vddp_peak_ua is not a number: '24.9x'"):
        droop_inputs.droop_rows(path, RUN_IDS)


def test_a_zero_charge_fails(tmp_path):
    path = tmp_path / "rating.csv"
    path.write_text(case_text(old=",7.368,", new=",0.000,"))
    with pytest.raises(InputError, match="q_vddp_fc is not a positive number"):
        droop_inputs.droop_rows(path, RUN_IDS)


def test_a_short_row_fails(tmp_path):
    path = tmp_path / "rating.csv"
    path.write_text(case_text(old=",effbd745f731\n", new="\n"))
    with pytest.raises(InputError, match="one value per column"):
        droop_inputs.droop_rows(path, RUN_IDS)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(InputError, match="no results file"):
        droop_inputs.droop_rows(tmp_path / "absent.csv", RUN_IDS)


def test_the_command_fails_with_a_message_without_its_file(tmp_path, capsys):
    assert droop_inputs.main(["--results", str(tmp_path / "absent.csv")]) == 1
    assert "no results file" in capsys.readouterr().err


def test_a_file_without_the_generator_line_fails(tmp_path):
    path = tmp_path / "rating.csv"
    path.write_text(case_text().split("\n", 1)[1])
    with pytest.raises(InputError, match="generator line"):
        droop_inputs.droop_rows(path, RUN_IDS)


# CHECK
def test_params_equal_to_the_study_pass(tmp_path):
    found, steps = settings(tmp_path)
    assert steps == (0.001, 0.01)
    assert droop_inputs.compare(droop_inputs.droop_rows(CASE, RUN_IDS), found, steps, NAMES) == []


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("key, value, step, scale, unit", [
    ("tt_charge", 8.975, 0.001, 1e-15, "8.975 fC"), ("tt_peak", 24.99, 0.01, 1e-6, "24.99 uA")])
def test_a_param_just_past_the_rounding_fails_in_both_senses(tmp_path, sign, key, value, step, scale, unit):
    rows = droop_inputs.droop_rows(CASE, RUN_IDS)
    inside = settings(tmp_path, **{key: f"{(value + sign * 0.49 * step) * scale:.8e}"})
    past = settings(tmp_path, **{key: f"{(value + sign * 0.51 * step) * scale:.8e}"})
    assert droop_inputs.compare(rows, *inside, NAMES) == []
    messages = droop_inputs.compare(rows, *past, NAMES)
    assert len(messages) == 1
    name = "vddp_charge" if key == "tt_charge" else "vddp_peak"
    assert f"typ_1p20V_25C: {name}" in messages[0] and f"{unit} in the study" in messages[0]


def test_a_configuration_without_its_rounding_fails(tmp_path):
    text = CONFIG.format(tt_charge="8.975e-15", tt_peak="24.99e-6").replace("rounded to", "taken as")
    with pytest.raises(InputError, match="states no rounding"):
        settings(tmp_path, text=text)


def test_a_corner_without_the_draw_fails(tmp_path):
    text = CONFIG.format(tt_charge="8.975e-15", tt_peak="24.99e-6").replace(", vddp_peak = 20.69e-6", "")
    with pytest.raises(InputError, match="slow_1p08V_125C sets no number vddp_peak"):
        settings(tmp_path, text=text)


# TRIANGLE
def test_the_base_carries_the_charge_at_the_peak():
    assert droop_inputs.triangle_base(7.368e-15, 24.99e-6) == pytest.approx(589.68e-12, rel=1e-5)


# FAST DECK
def test_the_fast_deck_is_assembled_around_the_bench():
    body = droop_inputs.deck_body(droop_inputs.DECK.read_text())
    assert not any(line.startswith("*") or " $ " in line or line == ".end" for line in body)
    assert "meas tran vddp_drop_v max vddp_drop from = $&start to = $&stop" in body
    assert ".param pulse_base = {2 * vddp_charge / vddp_peak}" in body

    corner = droop_inputs.char_corners.load()["fast_1p32V_m40C"]
    rows = droop_inputs.droop_rows(CASE, RUN_IDS)
    params = droop_inputs.fast_params(rows, droop_inputs.signoff_corners())
    assert {".param vc=0.39", ".param vdd=1.32", ".param metal3_ohm_sq=0.073", ".param vddp_charge=1.3864e-14",
            ".param vddp_peak=4.006e-05"} <= set(params)
    lines = droop_inputs.fast_deck(corner, [".temp -40"], params, body).splitlines()
    assert lines[0].startswith("* vc_droop at fast_1p32V_m40C") and lines[-1] == ".end"
    assert lines.index(".include cells.spice") < lines.index(body[0])
    assert lines[-len(params) - 1:-1] == params


def fake_kit(tmp_path, script):
    """A kit folder with the files that run_fast looks for, and an ngspice that runs script."""
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (kit / "models").mkdir(parents=True)
    (kit / "models" / "cornerMOSlv.lib").write_text("")
    (kit / ".spiceinit").write_text("")
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    (netlists / "boost_inv_1.spice").write_text(".subckt boost_inv_1 A A_N Y Y_N PHI PHIB VDDP VSSP VDD VSS\n.ends\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (tools / "ngspice").chmod(stat.S_IRWXU)
    return tmp_path / "pdk", netlists, tools


@pytest.mark.parametrize("script, message", [
    ("exit 1", "exit code 1"),
    ("echo 'Error: unknown subckt: xmonitor'", "ngspice failed"),
    ("echo 'vc_min_v = 3.8e-01'", "measures missing"),
])
def test_a_failed_fast_run_fails(tmp_path, monkeypatch, script, message):
    pdk_root, netlists, tools = fake_kit(tmp_path, script)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    rows = droop_inputs.droop_rows(CASE, RUN_IDS)
    with pytest.raises(InputError, match=message):
        droop_inputs.run_fast(rows, droop_inputs.signoff_corners(), netlists, tmp_path / "runs", pdk_root)


def test_a_fast_run_without_the_monitor_fails(tmp_path, monkeypatch):
    pdk_root, netlists, tools = fake_kit(tmp_path, "exit 0")
    (netlists / "boost_inv_1.spice").unlink()
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(InputError, match="no extracted boost_inv_1"):
        droop_inputs.run_fast(droop_inputs.droop_rows(CASE, RUN_IDS), droop_inputs.signoff_corners(), netlists,
                              tmp_path / "runs", pdk_root)


def test_the_highest_pass_may_be_a_row_of_the_reference(tmp_path):
    path = tmp_path / "rating.csv"
    run_id = f"inv-ss-vc370-f0200-{TAG}-ext"
    path.write_text(case_text(old=f"{run_id},droop,", new=f"{run_id},reference,").replace(
        f"{run_id},reference,inv,extracted,{TAG},0.38,droop,", f"{run_id},reference,inv,extracted,{TAG},0.38,corner,"))
    rows = droop_inputs.droop_rows(path, RUN_IDS)
    assert rows["ss"]["charge_run"] == run_id
