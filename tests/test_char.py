import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ibel.char import characterise, crosscheck, liberty, measure, ngspice, verilog
from ibel.char.corners import Corner
from ibel.char.measure import MeasureError
from ibel.char.ngspice import SpiceError
from ibel.char.waveform import HALF_COSINE, edge, slew_of_tank, span_per_slew, waveform
from ibel.circuits import ROOT

CASES = ROOT / "tests" / "cases" / "char"
VDD = 1.2
PS = 1e-12
CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 25, "typ", "typ", 0.38, 0.35, 0.5e9)


def ramp(start, stop, first, last, points=2001, end=4e-9):
    time = np.linspace(0, end, points)
    return time, np.interp(time, [start, stop], [first, last])


# WAVEFORM
def test_signoff_gets_the_characterisers_waveform():
    with open(ROOT / "signoff" / "boost.toml", "rb") as handle:
        stated = tomllib.load(handle)["models"]["waveform"]
    assert [tuple(point) for point in stated] == [tuple(point) for point in HALF_COSINE]


@pytest.mark.parametrize("rising", [True, False])
def test_edge_crosses_half_at_its_middle_and_spans_one_slew(rising):
    start, end = (0.0, VDD) if rising else (VDD, 0.0)
    points = edge(1e-9, 90 * PS, start, end)
    time, volts = np.array(points).T
    assert measure.crossing(time, volts, VDD / 2, rising) == pytest.approx(1e-9, abs=1e-15)
    lower, upper = (0.8, 0.9) if rising else (0.2, 0.1)
    first = measure.crossing(time, volts, lower * VDD, rising)
    assert measure.crossing(time, volts, upper * VDD, rising, first) - first == pytest.approx(90 * PS, rel=1e-9)


def test_tank_edge_lasts_half_a_period():
    assert slew_of_tank(0.5e9) * span_per_slew() == pytest.approx(1e-9)
    assert slew_of_tank(1.0e9) == pytest.approx(slew_of_tank(0.5e9) / 2)


def test_overlapping_edges_are_refused():
    with pytest.raises(ValueError):
        waveform(0.0, [(1e-9, 90 * PS, VDD), (1.5e-9, 90 * PS, 0.0)], 4e-9)


def test_an_edge_past_the_stop_time_is_refused():
    with pytest.raises(ValueError):
        waveform(0.0, [(3.9e-9, 90 * PS, VDD)], 4e-9)


# CROSSINGS
@pytest.mark.parametrize("rising", [True, False])
def test_output_just_past_its_threshold_is_measured(rising):
    level = (0.8 if rising else 0.2) * VDD
    peak = level + (1e-3 if rising else -1e-3)
    time, volts = ramp(1e-9, 2e-9, VDD / 2, peak)
    assert measure.crossing(time, volts, level, rising) > 1e-9


@pytest.mark.parametrize("rising", [True, False])
def test_output_just_short_of_its_threshold_fails(rising):
    level = (0.8 if rising else 0.2) * VDD
    peak = level - (1e-3 if rising else -1e-3)
    time, volts = ramp(1e-9, 2e-9, VDD / 2, peak)
    with pytest.raises(MeasureError):
        measure.crossing(time, volts, level, rising)


def test_delay_takes_80_percent_for_a_rise_and_20_for_a_fall():
    time, clock = ramp(1e-9, 1.1e-9, VDD, 0.0)  # crosses half at 1.05 ns
    time, rising = ramp(1.0e-9, 2.0e-9, 0.0, VDD)  # 80 percent at 1.8 ns
    time, falling = ramp(1.0e-9, 2.0e-9, VDD, 0.0)  # 20 percent at 1.8 ns, 80 at 1.2 ns
    assert measure.delay(time, clock, rising, VDD, False, True) == pytest.approx(0.75e-9, abs=1e-14)
    assert measure.delay(time, clock, falling, VDD, False, False) == pytest.approx(0.75e-9, abs=1e-14)


def test_delay_of_the_wrong_clock_edge_fails():
    time, clock = ramp(1e-9, 1.1e-9, VDD, 0.0)
    time, rising = ramp(1.0e-9, 2.0e-9, 0.0, VDD)
    with pytest.raises(MeasureError):
        measure.delay(time, clock, rising, VDD, True, True)


def test_slew_is_80_to_90_percent_on_a_rise_and_20_to_10_on_a_fall():
    time, rising = ramp(1.0e-9, 2.0e-9, 0.0, VDD)
    time, falling = ramp(1.0e-9, 2.0e-9, VDD, 0.0)
    assert measure.slew(time, rising, VDD, True) == pytest.approx(0.1e-9, abs=1e-14)
    assert measure.slew(time, falling, VDD, False) == pytest.approx(0.1e-9, abs=1e-14)


def test_mismatched_columns_fail():
    with pytest.raises(MeasureError):
        measure.crossing([0, 1e-9], [0.0], 0.5, True)


def test_charge_less_standing_current():
    time = np.linspace(0, 2e-9, 201)
    current = np.where(time < 1e-9, 2e-6, 1e-6)  # 1 uA more for 1 ns over a standing 1 uA
    assert measure.charge(time, current, 0.0, 2e-9) == pytest.approx(1e-15, rel=1e-2)


def test_charge_window_outside_the_run_fails():
    time = np.linspace(0, 2e-9, 11)
    with pytest.raises(MeasureError):
        measure.charge(time, np.zeros(11), 1e-9, 3e-9)


# LEAST PASSING OFFSET
@pytest.mark.parametrize("reverse", [False, True])
def test_first_passing_is_the_least_offset_from_which_all_pass(reverse):
    offsets = [0.0, 20 * PS, 40 * PS, 60 * PS, 80 * PS]
    passed = [True, False, True, True, True]  # an early lucky pass does not count
    pairs = list(zip(offsets, passed))[::-1 if reverse else 1]
    assert measure.first_passing(*zip(*pairs)) == 40 * PS


def test_first_passing_is_none_when_the_largest_fails():
    assert measure.first_passing([0.0, 20 * PS], [True, False]) is None


# CONSTRAINTS
def runs(kind, delays, data=1):
    trials = [characteriser_trial(kind, data, offset) for offset in (0.0, 20 * PS, 40 * PS)]
    return [(trial, (delay is not None, delay)) for trial, delay in zip(trials, delays)]


def characteriser_trial(kind, data, offset):
    return characterise.Trial(kind, data, 90 * PS, 3e-15, offset)


def test_push_out_just_past_ten_percent_fails_and_just_short_passes():
    reference = 400 * PS
    found = characterise.constraint("setup", 1, runs("setup", [None, 1.1 * reference + 0.01 * PS, reference]), reference)
    assert found == 40 * PS
    found = characterise.constraint("setup", 1, runs("setup", [None, 1.1 * reference - 0.01 * PS, reference]), reference)
    assert found == 20 * PS


def test_constraint_failing_at_the_largest_offset_fails():
    with pytest.raises(MeasureError):
        characterise.constraint("hold", 1, runs("hold", [400 * PS, 400 * PS, None]), 400 * PS)


def test_constraint_passing_at_the_smallest_offset_fails():
    with pytest.raises(MeasureError):
        characterise.constraint("hold", 1, runs("hold", [400 * PS, 400 * PS, 400 * PS]), 400 * PS)


# NETLISTS AND NGSPICE OUTPUT
def test_netlist_without_the_cell_fails():
    with pytest.raises(characterise.CharacterisationError, match="no .subckt boost_inv_1"):
        characterise.ports_of(CASES / "other_cell.spice", "boost_inv_1")


def test_netlist_with_a_missing_port_fails():
    with pytest.raises(characterise.CharacterisationError, match="has ports"):
        characterise.ports_of(CASES / "wrong_ports.spice", "boost_inv_1")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(characterise.CharacterisationError, match="no extracted netlist"):
        characterise.job("boost_inv_1", CORNER, tmp_path, tmp_path, "/nowhere")


@pytest.mark.parametrize("name", ["garbled.txt", "ragged.txt", "not_finite.txt", "absent.txt"])
def test_garbled_ngspice_output_fails(name):
    with pytest.raises(SpiceError):
        ngspice.columns(CASES / name, ["a", "b"], 2e-9)


def test_ngspice_output_short_of_the_stop_time_fails():
    with pytest.raises(SpiceError, match="short of"):
        ngspice.columns(CASES / "short.txt", ["a", "b"], 2e-9)


def test_ngspice_error_fails(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is needed for this test"
    deck = "* a deck with an unknown element\nq1 a b c nomodel\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        ngspice.run(deck, tmp_path, os.environ["PDK_ROOT"])


def test_missing_kit_models_fail(tmp_path):
    with pytest.raises(SpiceError, match="no OSDI models"):
        ngspice.run("* empty\n.end\n", tmp_path, tmp_path)


@pytest.mark.parametrize("text", ["", "print i(vs0_vdd)\n", "i(vs0_vdd) = garbled\n"])
def test_missing_or_garbled_leakage_print_fails(text):
    with pytest.raises(MeasureError):
        characterise.read_leakage(text, CORNER)


def test_output_left_between_the_rails_fails():
    time = np.linspace(0, 8e-9, 801)
    wave = {"time": time, "phi": np.where(time < 6e-9, VDD, 0.0), "y": np.full(801, VDD / 2), "y_n": np.full(801, VDD / 2)}
    trial = characterise.Trial("arc", 1, 90 * PS, 3e-15)
    with pytest.raises(MeasureError, match="ends at"):
        characterise.boost(wave, trial, CORNER)


# LIBERTY AND VERILOG
def result(cell="boost_inv_1"):
    """Entries that tell each source apart: Y's rise comes from A = 0 and is 300 ps, its fall 500 ps."""
    slews, loads = [45 * PS, 90 * PS], [3e-15, 6e-15]

    def grid(value):
        return [[value, value + 10 * PS], [value + 20 * PS, value + 30 * PS]]

    arcs = {"a0": {"y": {"delay": grid(300 * PS), "slew": grid(30 * PS)}, "y_n": {"delay": grid(310 * PS), "slew": grid(20 * PS)}},
            "a1": {"y": {"delay": grid(500 * PS), "slew": grid(25 * PS)}, "y_n": {"delay": grid(510 * PS), "slew": grid(35 * PS)}}}
    charges = {"rise": {"a": 1.2e-15, "a_n": -0.96e-15, "energy": -2e-15}, "fall": {"a": -1.2e-15, "a_n": 0.96e-15, "energy": -1e-15}}
    return {"cell": cell, "corner": CORNER.name, "vdd": VDD, "vddp": CORNER.vddp, "vssp": CORNER.vssp, "slews": slews, "loads": loads,
            "arcs": arcs, "edge_energy": {"a0": grid(-1e-15), "a1": grid(-2e-15)}, "repeat_energy": {"a0": -1e-15, "a1": -1e-15},
            "recovery_energy": {"a0": 0.5e-15, "a1": 0.5e-15},
            "clock_charge": {data: {"phi_recovery": 9.6e-15, "phi_boost": -12e-15, "phib_recovery": -9.6e-15, "phib_boost": 10.8e-15}
                             for data in ("a0", "a1")},
            "input_charge": charges, "boost_input_charge": charges,
            "leakage": {"A0Y1": 1e-10, "A1Y0": 1e-10, "A0Y0": 3e-10, "A1Y1": 3e-10},
            "constraints": {"setup_a0": 380 * PS, "setup_a1": 420 * PS, "hold_a0": -20 * PS, "hold_a1": 0.0}}


@pytest.fixture
def written(tmp_path):
    lefs = {cell: ROOT / "lef" / f"{cell}.lef" for cell in characterise.MASTERS}
    text = liberty.library(CORNER, [result(cell) for cell in characterise.MASTERS], lefs)
    return liberty.parse(text)


def test_y_rises_from_a_low_and_y_n_from_a_high(written):
    library = written
    assert verilog.delays(library, "boost_inv_1", "Y") == (0.33, 0.53)
    assert verilog.delays(library, "boost_inv_1", "Y_N") == (0.54, 0.34)


def test_liberty_units_are_ns_and_pf(written):
    pin = written.one("cell", "boost_inv_1").one("pin", "A")
    assert float(pin.attributes["rise_capacitance"]) == pytest.approx(0.001)
    assert float(pin.attributes["fall_capacitance"]) == pytest.approx(0.001)
    assert liberty.index(written, "boost_edge_load", 1) == [0.045, 0.09]


def test_a_n_takes_the_constraints_of_a_with_edges_exchanged(written):
    cell = written.one("cell", "boost_inv_1")
    for name, rise, fall in (("A", 0.42, 0.38), ("A_N", 0.38, 0.42)):
        setup = next(group for group in cell.one("pin", name).all("timing") if group.attributes["timing_type"] == "setup_falling")
        assert liberty.values(setup.one("rise_constraint"))[0][0] == pytest.approx(rise)
        assert liberty.values(setup.one("fall_constraint"))[0][0] == pytest.approx(fall)


def test_phi_capacitance_is_recovery_on_rise_and_boost_on_fall(written):
    phi = written.one("cell", "boost_inv_1").one("pin", "PHI")
    assert float(phi.attributes["rise_capacitance"]) == pytest.approx(0.008)
    assert float(phi.attributes["fall_capacitance"]) == pytest.approx(0.010)


def test_libraries_with_other_axes_are_refused():
    other = result("boost_inv_1_r")
    other["loads"] = [3e-15, 8e-15]
    lefs = {cell: ROOT / "lef" / f"{cell}.lef" for cell in characterise.MASTERS}
    with pytest.raises(ValueError, match="other table axes"):
        liberty.library(CORNER, [result(), other], lefs)


def test_verilog_takes_the_rated_edge_and_second_load(written):
    text = verilog.model(written, "boost_inv_1", "test.lib")
    assert "(negedge PHI => (Y +: !A)) = (0.33, 0.53);" in text
    assert "$setuphold(negedge PHI, A, 0.42, 0, notifier);" in text
    assert text.splitlines()[1].startswith("// Generated by")


def test_verilog_models_compile(tmp_path):
    for cell in characterise.MASTERS:
        result_run = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "model.vvp"), str(ROOT / "cells" / cell / f"{cell}.v")],
                                    capture_output=True, text=True)
        assert result_run.returncode == 0, result_run.stderr


def test_liberty_without_the_arc_fails():
    library = liberty.parse((CASES / "missing_arc.lib").read_text())
    with pytest.raises(liberty.LibertyError, match="falling_edge"):
        verilog.delays(library, "boost_inv_1", "Y")


@pytest.mark.parametrize("text", ["", "cell (x) { }", "library (x) { area : 1"])
def test_garbled_liberty_fails(text):
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text)


def test_verilog_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ibel.char.verilog", "--lib", str(tmp_path / "none.lib"), "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "error:" in done.stderr


# CROSS-CHECK
@pytest.mark.parametrize("sign", [1, -1])
def test_arc_just_past_five_percent_fails(sign):
    measured = 400 * PS
    assert not crosscheck.near_arc(measured * (1 + sign * 0.0501), measured)
    assert crosscheck.near_arc(measured * (1 + sign * 0.0499), measured)


def test_arc_within_two_picoseconds_passes_where_five_percent_is_less():
    assert crosscheck.near_arc(21.9 * PS, 20 * PS)
    assert not crosscheck.near_arc(22.1 * PS, 20 * PS)


@pytest.mark.parametrize("order", ["stated high", "stated low"])
def test_factor_just_past_its_bound_fails_in_both_orders(order):
    measured = 1e-15
    over, under = measured * 1.351, measured * 1.349
    if order == "stated low":
        over, under = measured / 1.351, measured / 1.349
    assert not crosscheck.near_factor(over, measured)
    assert crosscheck.near_factor(under, measured)


def test_factor_refuses_a_swapped_sign():
    assert not crosscheck.near_factor(-1e-15, 1e-15)
    assert crosscheck.near_factor(-1.2e-15, -1e-15)


def test_stored_refuses_push_out_just_past_ten_percent():
    reference = 400 * PS
    run = {"y_end": 0.0, "n_end": VDD, "delay_y": 1.1 * reference + 0.01 * PS, "delay_n": reference}
    assert not crosscheck.stored(run, 1, VDD, reference)
    run["delay_y"] = 1.1 * reference - 0.01 * PS
    assert crosscheck.stored(run, 1, VDD, reference)


def test_stored_refuses_the_wrong_value():
    run = {"y_end": VDD, "n_end": 0.0, "delay_y": 400 * PS, "delay_n": 400 * PS}
    assert not crosscheck.stored(run, 1, VDD, 400 * PS)


def test_offsets_around_a_constraint():
    assert crosscheck.safe_of(400 * PS, 400 * PS) == pytest.approx(420 * PS)
    assert crosscheck.short_of(400 * PS, 400 * PS) == pytest.approx(280 * PS)
    assert crosscheck.short_of(0.0, 400 * PS) == pytest.approx(-40 * PS)


def test_wiring_and_gate_devices_are_read_from_the_netlist():
    netlist = CASES / "extracted_inv.spice"
    assert crosscheck.wiring(netlist, "A") == pytest.approx(1.23e-16)
    assert crosscheck.gate_devices(netlist, "A") == [("x3", "sg13_lv_nmos")]


# COMMAND LINES
@pytest.mark.parametrize("module", ["ibel.char.characterise", "ibel.char.crosscheck"])
def test_unknown_corner_fails_with_its_name(module):
    done = subprocess.run([sys.executable, "-m", module, "--corners", "nokit"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert "unknown corner 'nokit'" in done.stderr


@pytest.mark.parametrize("module", ["ibel.char.characterise", "ibel.char.crosscheck"])
def test_unset_pdk_root_fails(module):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = subprocess.run([sys.executable, "-m", module], cwd=ROOT, capture_output=True, text=True, env=environment)
    assert done.returncode == 2
    assert "PDK_ROOT is not set" in done.stderr


def test_unknown_cell_fails_with_its_name():
    done = subprocess.run([sys.executable, "-m", "ibel.char.characterise", "boost_nand9_1"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert "unknown cell 'boost_nand9_1'" in done.stderr


@pytest.mark.parametrize("slower", ["y", "y_n"])
def test_stored_takes_the_slower_output(slower):
    time = np.linspace(0, 8e-9, 8001)
    phi = np.interp(time, [0, 5.95e-9, 6.05e-9, 8e-9], [VDD, VDD, 0.0, 0.0])
    late, early = np.interp(time, [0, 6.3e-9, 6.5e-9, 8e-9], [0.6, 0.6, 1.2, 1.2]), np.interp(time, [0, 6.2e-9, 6.3e-9, 8e-9], [0.6, 0.6, 1.2, 1.2])
    rising = {"y": late if slower == "y" else early, "y_n": late if slower == "y_n" else early}
    wave = {"time": time, "phi": phi, "y": rising["y"], "y_n": VDD - rising["y_n"]}
    trial = characterise.Trial("setup", 0, 90 * PS, 3e-15, 100 * PS)
    good, delay = characterise.stored(wave, trial, CORNER)
    # The late output passes its threshold at 6.42 ns and the early one at 6.26 ns; the clock crosses half at 6.0 ns.
    assert good
    assert delay == pytest.approx(0.42e-9, abs=1e-12)


@pytest.mark.parametrize("slower", ["delay_y", "delay_n"])
def test_crosscheck_stored_takes_the_slower_output(slower):
    reference = 400 * PS
    run = {"y_end": 0.0, "n_end": VDD, "delay_y": reference, "delay_n": reference, slower: 1.11 * reference}
    assert not crosscheck.stored(run, 1, VDD, reference)


# PACKAGE BOUNDARY
def test_the_library_code_does_not_import_the_study():
    found = [f"{path.relative_to(ROOT)}: {line}" for path in sorted((ROOT / "ibel").rglob("*.py"))
             for line in path.read_text().splitlines() if line.startswith(("from study", "import study"))]
    assert found == []
