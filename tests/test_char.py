import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ibel.char import characterise, corners, crosscheck, latch, liberty, measure, ngspice, verilog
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
    lefs = {cell: ROOT / "lef" / f"{cell}.lef" for cell in characterise.INVERTERS}
    text = liberty.library(CORNER, [result(cell) for cell in characterise.INVERTERS], lefs)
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
    lefs = {cell: ROOT / "lef" / f"{cell}.lef" for cell in characterise.INVERTERS}
    with pytest.raises(ValueError, match="other table axes"):
        liberty.library(CORNER, [result(), other], lefs)


def test_verilog_takes_the_rated_edge_and_second_load(written):
    text = verilog.model(written, "boost_inv_1", "test.lib")
    assert "(negedge PHI => (Y +: !A)) = (0.33, 0.53);" in text
    assert "$setuphold(negedge PHI, A, 0.42, 0, notifier);" in text
    assert text.splitlines()[1].startswith("// Generated by")


def test_verilog_models_compile(tmp_path):
    for cell in characterise.INVERTERS:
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


# LATCH STIMULUS
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125, "wcs", "wcs", 0.37, 0.35, 0.5e9)
EVERY_COMBINATION = {(d, en, stored) for d in (0, 1) for en in (0, 1) for stored in (0, 1)}


@pytest.mark.parametrize("corner", [CORNER, SLOW], ids=["typical", "slow"])
def test_every_latch_run_reaches_every_combination_and_holds_four_cycles(corner):
    for run in latch.runs(corner):
        seen, longest = latch.coverage(run)
        assert seen == EVERY_COMBINATION, run.name
        assert longest >= latch.HELD_CYCLES, run.name
        latch.check_run(run)


def test_a_run_that_holds_three_cycles_is_seen_as_such():
    run = latch.Run("arc", 3e-15, (latch.Edge(0, 1), latch.Edge(1, 0), latch.Edge(1, 0), latch.Edge(1, 0), latch.Edge(1, 1)))
    seen, longest = latch.coverage(run)
    assert longest == 3
    assert seen == {(1, 0, 0), (1, 1, 0)}


def test_a_run_that_starts_holding_is_refused():
    with pytest.raises(ValueError, match="must load"):
        latch.stored_values(latch.Run("arc", 3e-15, (latch.Edge(1, 0), latch.Edge(1, 1))))


def test_an_edge_whose_moves_miss_its_levels_is_refused():
    run = latch.Run("setup_d", 3e-15, (latch.Edge(0, 1), latch.Edge(1, 1, moves=(("d", 1, 0.5e-9),))))
    with pytest.raises(ValueError, match="wants D=1"):
        latch.check_run(run)


def test_a_setup_edge_may_see_its_data_just_after_the_clock_edge():
    run = latch.Run("setup_d", 3e-15, (latch.Edge(0, 1), latch.Edge(1, 1, mark=("setup", "d", 1, -0.1e-9), moves=(("d", 1, 0.1e-9),))))
    latch.check_run(run)


def test_an_edge_level_that_is_not_logic_is_refused():
    with pytest.raises(ValueError):
        latch.Edge(2, 1)


def test_latch_edges_follow_their_steps_high_and_low():
    # 2 ns steps: PHI falls at 2 and 6 ns, stays high 10 ns to 18 ns, then low 10 ns and high 2 ns to 30 ns
    run = latch.Run("arc", 3e-15, (latch.Edge(0, 1), latch.Edge(1, 1), latch.Edge(1, 1, high=5), latch.Edge(0, 1, low=5)))
    assert [round(at * 1e9, 6) for at, _ in latch.edge_times(run)] == [2.0, 6.0, 18.0, 30.0]
    assert [None if rise is None else round(rise * 1e9, 6) for _, rise in latch.edge_times(run)] == [None, 4.0, 8.0, 28.0]


def test_long_point_lists_are_broken_into_continuation_lines():
    text = latch.pwl([(at * 1e-12, 0.6) for at in range(1000)])
    assert max(len(line) for line in text.splitlines()) < 1000
    assert len(text.split()) == 2000 + text.count("\n")


# LATCH MEASUREMENTS
def latch_wave(levels, end=12e-9):
    """A run of three edges at 2, 6 and 10 ns; each output ramps to its level 200 ps after the clock."""
    time = np.linspace(0, end, 12001)
    phi = np.full(time.size, VDD)
    for middle in (2e-9, 6e-9, 10e-9):
        phi = np.where((time > middle - 50 * PS), np.interp(time, [middle - 50 * PS, middle + 50 * PS], [VDD, 0.0]), phi)
        phi = np.where(time > middle + 2e-9 - 50 * PS, np.interp(time, [middle + 1.95e-9, middle + 2.05e-9], [0.0, VDD]), phi)
    y = np.full(time.size, VDD / 2)
    for middle, level in zip((2e-9, 6e-9, 10e-9), levels):
        start = VDD * 0.66 if level else VDD * 0.34
        y = np.where(time > middle - 1e-9, np.interp(time, [middle - 1e-9, middle + 0.1e-9, middle + 0.3e-9], [VDD / 2, start, level * VDD]), y)
    return {"time": time, "phi": phi, "y": y, "y_n": VDD - y}


LATCH_RUN = latch.Run("arc", 3e-15, (latch.Edge(0, 1), latch.Edge(1, 1), latch.Edge(1, 0, latch.QUICK, ("arc", "hold", 1, 90 * PS))))


def test_outcome_reads_the_delay_of_a_stored_edge():
    good, found = latch.outcome(latch_wave((0, 1, 1)), LATCH_RUN, 1, 1, CORNER)
    assert good
    assert set(found) == {"y", "y_n"}
    assert 0 < found["y"][0] < 0.3e-9


def test_outcome_of_the_wrong_value_is_a_failure():
    assert latch.outcome(latch_wave((0, 0, 0)), LATCH_RUN, 1, 1, CORNER) == (False, {})


def test_a_lead_in_edge_that_stores_the_wrong_value_voids_the_run():
    with pytest.raises(MeasureError, match="edge 1"):
        latch.lead_in_checked(latch_wave((0, 0, 1)), LATCH_RUN, CORNER)
    latch.lead_in_checked(latch_wave((0, 1, 0)), LATCH_RUN, CORNER)  # the measured edge is judged apart


def latch_checked(kind, delays, pin="d", level=1):
    return [((kind, pin, level, offset), 1, (delay is not None, delay)) for offset, delay in zip((0.0, 20 * PS, 40 * PS), delays)]


def test_latch_push_out_just_past_ten_percent_fails_and_just_short_passes():
    reference = 400 * PS
    assert latch.constraint("setup", "d", 1, latch_checked("setup", [None, 1.1 * reference + 0.01 * PS, reference]), reference) == 40 * PS
    assert latch.constraint("setup", "d", 1, latch_checked("setup", [None, 1.1 * reference - 0.01 * PS, reference]), reference) == 20 * PS


def test_latch_constraint_takes_only_its_own_pin_and_level():
    reference = 400 * PS
    checked = latch_checked("hold", [None, reference, reference], "en", 0) + latch_checked("hold", [None, None, reference], "en", 1)
    assert latch.constraint("hold", "en", 0, checked, reference) == 20 * PS
    assert latch.constraint("hold", "en", 1, checked, reference) == 40 * PS


@pytest.mark.parametrize("delays, message", [([400 * PS, 400 * PS, None], "largest"), ([400 * PS] * 3, "smallest"), ([], "no edge")])
def test_latch_constraint_at_the_ends_of_its_search_fails(delays, message):
    with pytest.raises(MeasureError, match=message):
        latch.constraint("setup", "en", 1, latch_checked("setup", delays, "en"), 400 * PS)


@pytest.mark.parametrize("slower", ["y", "y_n"])
def test_latch_reference_is_the_slower_output(slower):
    arcs = {(case, value, 90 * PS, 3e-15): {"y": (300 * PS, 0.0), "y_n": (300 * PS, 0.0)} for case in ("load", "hold") for value in (0, 1)}
    arcs["hold", 1, 90 * PS, 3e-15][slower] = (350 * PS, 0.0)
    found = latch.references(arcs, 90 * PS, 3e-15)
    assert found["hold", 1] == 350 * PS
    assert found["load", 1] == 300 * PS


def test_en_low_is_held_to_the_holding_edge_and_every_other_to_the_loading_one():
    assert latch.reference_of("en", 0, 1) == ("hold", 1)
    assert latch.reference_of("en", 1, 1) == ("load", 1)
    assert latch.reference_of("d", 0, 0) == ("load", 0)


def test_constraint_edges_that_store_two_values_are_refused():
    checked = [(("setup", "en", 1, 0.0), 1, (True, 1.0)), (("setup", "en", 1, 20 * PS), 0, (True, 1.0))]
    with pytest.raises(MeasureError, match="2 stored values"):
        latch.marked_value(checked, "setup", "en", 1)


@pytest.mark.parametrize("text", ["", "print i(vs0_vdd)\n", "i(vs0_vdd) = garbled\n"])
def test_missing_or_garbled_latch_leakage_print_fails(text):
    with pytest.raises(MeasureError):
        latch.read_leakage(text, CORNER)


def test_latch_netlist_with_the_inverters_ports_fails():
    with pytest.raises(characterise.CharacterisationError, match="has ports"):
        latch.ports_of(CASES / "extracted_inv.spice", "boost_inv_1")


# LATCH LIBERTY AND VERILOG
def latch_result(cell="boost_lat_1"):
    """Entries that tell each source apart: loading a 1 takes 300 ps on Y, holding one 350 ps, and so on."""
    slews, loads = [45 * PS, 90 * PS], [3e-15, 6e-15]

    def grid(value):
        return [[value, value + 10 * PS], [value + 20 * PS, value + 30 * PS]]

    def arcs(base):
        return {"v1": {"y": {"delay": grid(base), "slew": grid(30 * PS)}, "y_n": {"delay": grid(base + 100 * PS), "slew": grid(31 * PS)}},
                "v0": {"y": {"delay": grid(base + 200 * PS), "slew": grid(32 * PS)}, "y_n": {"delay": grid(base + 300 * PS), "slew": grid(33 * PS)}}}

    def charges(scale):
        return {pin: {"rise": {pin: 1.2e-15 * scale, f"{pin}_n": -1.2e-15 * scale, "energy": -2e-15 * scale},
                      "fall": {pin: -0.96e-15 * scale, f"{pin}_n": 0.96e-15 * scale, "energy": -1e-15 * scale}} for pin in ("d", "en")}

    inputs = charges(1.0)
    inputs["en"] = charges(2.0)["en"]
    constraints = {f"{kind}_{pin}{level}": value * PS for kind, base in (("setup", 400), ("hold", -40))
                   for pin, shift in (("d", 0), ("en", 100)) for level, value in ((1, base + shift), (0, base + shift + 20))}
    return {"cell": cell, "corner": CORNER.name, "vdd": VDD, "vddp": CORNER.vddp, "vssp": CORNER.vssp, "slews": slews, "loads": loads,
            "arcs": {"load": arcs(300 * PS), "hold": arcs(350 * PS)},
            "edge_energy": {case: {"v0": grid(-1e-15 * scale), "v1": grid(-2e-15 * scale)} for case, scale in (("load", 1), ("hold", 3))},
            "repeat_energy": {"load_v0": -1e-15, "load_v1": -1e-15, "hold_v0": -3e-15, "hold_v1": -3e-15},
            "recovery_energy": {"load_v0": 0.5e-15, "load_v1": 0.5e-15, "hold_v0": 0.5e-15, "hold_v1": 0.5e-15},
            "clock_charge": {value: {"phi_recovery": 9.6e-15, "phi_boost": -12e-15, "phib_recovery": -9.6e-15, "phib_boost": 10.8e-15}
                             for value in ("v0", "v1")},
            "input_charge": inputs, "boost_input_charge": inputs,
            "leakage": {latch.state_name(d, en, y): (1 + d + 2 * en + 4 * y) * 1e-10 for d in (0, 1) for en in (0, 1) for y in (0, 1)},
            "constraints": constraints}


@pytest.fixture
def latch_lib(tmp_path):
    lef = tmp_path / "stand_in.lef"
    lef.write_text("MACRO stand_in\n  SIZE 4.8 BY 3.78 ;\nEND stand_in\n")
    return liberty.library(CORNER, [latch_result(cell) for cell in characterise.LATCHES], {cell: lef for cell in characterise.LATCHES})


def timing_of(library, cell, pin, when):
    return next(group for group in library.one("cell", cell).one("pin", pin).all("timing")
                if group.attributes.get("timing_type") == "falling_edge" and group.attributes.get("when") == when)


def test_latch_outputs_have_a_loading_and_a_holding_arc(latch_lib):
    library = liberty.parse(latch_lib)
    load, hold = (timing_of(library, "boost_lat_1", "Y", when) for when in ("EN & !EN_N", "!EN & EN_N"))
    assert liberty.values(load.one("cell_rise"))[-1][-1] == pytest.approx(0.33)
    assert liberty.values(hold.one("cell_rise"))[-1][-1] == pytest.approx(0.38)
    assert liberty.values(load.one("cell_fall"))[0][0] == pytest.approx(0.5)
    y_n = timing_of(library, "boost_lat_1", "Y_N", "EN & !EN_N")
    assert liberty.values(y_n.one("cell_rise"))[0][0] == pytest.approx(0.6)
    assert liberty.values(y_n.one("cell_fall"))[0][0] == pytest.approx(0.4)


def test_latch_function_is_a_flip_flop_on_phi_falling_with_an_enable(latch_lib):
    storage = liberty.parse(latch_lib).one("cell", "boost_lat_1").one("ff")
    assert storage.names == ["IQ", "IQN"]
    assert storage.attributes["clocked_on"] == "!PHI"
    assert storage.attributes["next_state"] == "(D & EN) | (!EN & IQ)"


@pytest.mark.parametrize("name, setup, hold", [("D", (0.4, 0.42), (-0.04, -0.02)), ("D_N", (0.42, 0.4), (-0.02, -0.04)),
                                               ("EN", (0.5, 0.52), (0.06, 0.08)), ("EN_N", (0.52, 0.5), (0.08, 0.06))])
def test_latch_constraints_take_the_pin_at_one_as_rise(latch_lib, name, setup, hold):
    pin = liberty.parse(latch_lib).one("cell", "boost_lat_1").one("pin", name)
    for kind, (rise, fall) in (("setup", setup), ("hold", hold)):
        group = next(group for group in pin.all("timing") if group.attributes["timing_type"] == f"{kind}_falling")
        assert liberty.values(group.one("rise_constraint"))[0][0] == pytest.approx(rise)
        assert liberty.values(group.one("fall_constraint"))[0][0] == pytest.approx(fall)


def test_latch_input_capacitance_is_its_own_pairs(latch_lib):
    cell = liberty.parse(latch_lib).one("cell", "boost_lat_1")
    assert float(cell.one("pin", "D").attributes["rise_capacitance"]) == pytest.approx(0.001)
    assert float(cell.one("pin", "EN_N").attributes["rise_capacitance"]) == pytest.approx(0.002)


def test_latch_leakage_names_every_state(latch_lib):
    cell = liberty.parse(latch_lib).one("cell", "boost_lat_1")
    whens = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.all("leakage_power")}
    assert len(whens) == 8
    assert whens["!PHI & PHIB & D & !D_N & !EN & EN_N & Y & !Y_N"] == pytest.approx(0.6)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(0.45)


def test_latch_leakage_state_that_is_garbled_fails(tmp_path):
    broken = latch_result()
    broken["leakage"]["D1E1"] = 1e-10
    with pytest.raises(liberty.LibertyError, match="D1E1"):
        liberty.latch_cell(broken, ROOT / "lef" / "boost_inv_1.lef")


@pytest.mark.parametrize("order", ["load slower", "hold slower"])
def test_latch_verilog_takes_the_slower_arc_in_either_order(latch_lib, order):
    result = latch_result()
    if order == "load slower":
        result["arcs"]["load"], result["arcs"]["hold"] = result["arcs"]["hold"], result["arcs"]["load"]
    lef = ROOT / "lef" / "boost_inv_1.lef"
    library = liberty.parse(liberty.library(CORNER, [result], {"boost_lat_1": lef}))
    text = verilog.latch_model(library, "boost_lat_1", "test.lib")
    # hold's Y rise is 350 ps plus 30 at the rated edge and second load, against 300 plus 30 for load
    assert "(negedge PHI => (Y +: D)) = (0.38, 0.58);" in text
    assert "(negedge PHI => (Y_N -: D)) = (0.68, 0.48);" in text
    assert "$setuphold(negedge PHI, EN, 0.52, 0.08, notifier);" in text


def test_latch_without_a_falling_edge_arc_fails(latch_lib):
    library = liberty.parse(latch_lib.replace("timing_type : falling_edge;", "timing_type : rising_edge;"))
    with pytest.raises(liberty.LibertyError, match="no falling_edge"):
        verilog.slowest(library, "boost_lat_1", "Y")


# LATCH FUNCTION AGAINST ITS VERILOG MODEL
LATCH_CASES = ROOT / "tests" / "cases" / "lat_function"


def latch_model_file(library, folder):
    path = Path(folder) / "boost_lat_1.v"
    path.write_text(verilog.latch_model(library, "boost_lat_1", "test.lib"))
    return path


def test_latch_model_covers_every_level_of_each_pair_from_both_stored_values():
    assert len(verilog.LATCH_CASES) == 32
    assert len(set(verilog.LATCH_CASES)) == 32


@pytest.mark.parametrize("source", ["case file", "writer"])
def test_latch_function_and_model_agree_on_every_input_and_state(tmp_path, latch_lib, source):
    text = (LATCH_CASES / "latch.lib").read_text() if source == "case file" else latch_lib
    library = liberty.parse(text)
    assert len(verilog.latch_function(library, "boost_lat_1")) == 8
    found = verilog.latch_disagreements(library, "boost_lat_1", latch_model_file(library, tmp_path), tmp_path / "bench")
    assert found == []


def test_a_wrong_latch_function_disagrees_with_the_model(tmp_path):
    library = liberty.parse((LATCH_CASES / "latch.lib").read_text())
    model = latch_model_file(library, tmp_path)
    wrong = liberty.parse((LATCH_CASES / "wrong_function.lib").read_text())
    found = verilog.latch_disagreements(wrong, "boost_lat_1", model, tmp_path / "bench")
    # (D & EN) | (EN & IQ) from a stored 1: 0 with EN low, whatever D is, and 1 with EN high and D low
    assert sorted(case.split(":")[0] for case in found) == ["(1, 0, 1, 0, 1)", "(1, 0, 1, 1, 0)", "(1, 1, 0, 0, 1)"]


def test_a_model_that_ignores_the_enable_disagrees(tmp_path):
    library = liberty.parse((LATCH_CASES / "latch.lib").read_text())
    found = verilog.latch_disagreements(library, "boost_lat_1", LATCH_CASES / "ignores_enable.v", tmp_path)
    assert len(found) >= 4


@pytest.mark.parametrize("name", ["garbled_function.lib", "missing_function.lib", "missing_output_function.lib", "rising_clock.lib"])
def test_a_garbled_or_missing_latch_function_fails(tmp_path, name):
    model = latch_model_file(liberty.parse((LATCH_CASES / "latch.lib").read_text()), tmp_path)
    library = liberty.parse((LATCH_CASES / name).read_text())
    with pytest.raises(liberty.LibertyError):
        verilog.latch_disagreements(library, "boost_lat_1", model, tmp_path / "bench")


def test_a_latch_model_that_does_not_compile_fails(tmp_path):
    library = liberty.parse((LATCH_CASES / "latch.lib").read_text())
    with pytest.raises(verilog.ModelError, match="iverilog failed"):
        verilog.latch_disagreements(library, "boost_lat_1", LATCH_CASES / "does_not_compile.v", tmp_path)


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(verilog.ModelError, match="not on the path"):
        verilog.simulate_latch(LATCH_CASES / "ignores_enable.v", "boost_lat_1", tmp_path)


@pytest.mark.xfail(strict=False, reason="the latch's Liberty and Verilog are not committed yet; signoff/pending lists boost:logic:boost_lat_1*")
@pytest.mark.parametrize("cell", characterise.LATCHES)
def test_committed_latch_views_agree(tmp_path, cell):
    library = liberty.parse((ROOT / "lib" / "ibel_boost_typ_1p20V_25C.lib").read_text())
    assert verilog.latch_disagreements(library, cell, ROOT / "cells" / cell / f"{cell}.v", tmp_path) == []


@pytest.mark.parametrize(("text", "levels", "value"), [("(D & EN) | (!EN & IQ)", (1, 1, 0), 1), ("(D & EN) | (!EN & IQ)", (1, 0, 0), 0),
                                                      ("D' + EN IQ", (1, 1, 1), 1), ("D ^ EN", (1, 1, 0), 0), ("!(D | EN)", (0, 0, 1), 1)])
def test_liberty_expressions(text, levels, value):
    assert liberty.evaluate(text, dict(zip(("D", "EN", "IQ"), levels))) == value


@pytest.mark.parametrize("text", ["", "(D & EN", "D &", "D # EN", "D & X", "D EN)"])
def test_garbled_liberty_expressions_fail(text):
    with pytest.raises(liberty.LibertyError):
        liberty.evaluate(text, {"D": 1, "EN": 0})


# LATCH CROSS-CHECK
def late_result(at, y_late, n_late, y_end=VDD, n_end=0.0):
    return {f"y_late{at}": y_late, f"n_late{at}": n_late, f"y_end{at}": y_end, f"n_end{at}": n_end}


@pytest.mark.parametrize("late", ["y", "n"])
def test_latch_stored_refuses_an_output_short_of_its_threshold_at_the_late_reading(late):
    passing = late_result(3, 0.8 * VDD + 1e-3, 0.2 * VDD - 1e-3)
    assert crosscheck.latch_stored(passing, 3, VDD)
    failing = late_result(3, 0.8 * VDD - 1e-3 if late == "y" else 0.81 * VDD, 0.2 * VDD + 1e-3 if late == "n" else 0.19 * VDD)
    assert not crosscheck.latch_stored(failing, 3, VDD)


def test_latch_stored_refuses_an_output_left_between_the_rails():
    assert not crosscheck.latch_stored(late_result(3, VDD, 0.0, y_end=0.89 * VDD), 3, VDD)
    assert not crosscheck.latch_stored(late_result(3, VDD, 0.0, n_end=0.11 * VDD), 3, VDD)


def test_latch_stored_refuses_the_wrong_value():
    assert not crosscheck.latch_stored(late_result(3, 0.0, VDD, y_end=0.0, n_end=VDD), 3, VDD)


@pytest.mark.parametrize("kind, pin", [("setup", "d"), ("hold", "d"), ("setup", "en"), ("hold", "en")])
def test_every_latch_constraint_edge_stores_a_one_over_a_preset_zero(kind, pin):
    edges = crosscheck.latch_constraint_edges([(kind, pin, 0.1e-9), (kind, pin, -0.1e-9)])
    values = crosscheck.latch_value(edges)
    late = [at for at, edge in enumerate(edges) if edge.measured == "late"]
    assert len(late) == 2
    assert [values[at - 1] for at in late] == [0, 0]
    assert [values[at] for at in late] == [1, 1]


def test_an_unknown_latch_constraint_is_refused():
    with pytest.raises(ValueError, match="no latch constraint"):
        crosscheck.latch_constraint_edges([("recovery", "d", 0.0)])


def test_latch_deck_measures_arcs_by_crossings_and_late_edges_by_levels():
    edges = crosscheck.latch_constraint_edges([("setup", "d", 0.4e-9)])
    text = crosscheck.latch_deck("test", edges, 0.44e-9)
    reference, late = [at for at, edge in enumerate(edges) if edge.measured]
    assert f".meas tran ty{reference} when v(y) = {{0.8 * vdd}} rise = 1" in text
    assert f".meas tran ty{late} when" not in text
    assert f".meas tran y_late{late} find v(y) at = {crosscheck.latch_edge_time(late) + 0.44e-9:.6e}" in text
    arc = ("delay_y", "slew_y", "delay_n", "slew_n", "y_end", "n_end", "energy", "power", "q_phi", "i_phi", "q_phib", "i_phib")
    assert set(crosscheck.latch_measures(edges)) == {f"{name}{reference}" for name in arc} | \
        {f"{name}{late}" for name in ("y_late", "n_late", "y_end", "n_end")}
    assert f".meas tran energy{late}" not in text


def test_latch_window_takes_off_the_standing_draw():
    result = {"energy4": 10e-15, "power4": 1e-6}
    assert crosscheck.latch_window(result, 4, "energy", "power", 2e-9) == pytest.approx(8e-15)


def test_latch_signal_steps_only_where_the_level_changes():
    line = crosscheck.latch_signal("d", 0, [(4e-9, "quick", 0), (8e-9, "quick", 1), (12e-9, "quick", 1), (16e-9, "quick", 0)])
    assert line.count("down(") == 2
    assert "(1) * (1 - down(8.000000e-09, quick))" in line and "(-1) * (1 - down(1.600000e-08, quick))" in line


def test_latch_arc_entry_needs_its_condition(latch_lib):
    library = liberty.parse(latch_lib)
    assert crosscheck.latch_arc_entry(library, "boost_lat_1", "Y", "cell_rise", "!EN & EN_N") == pytest.approx(0.38e-9)
    with pytest.raises(liberty.LibertyError, match="0 falling_edge arcs"):
        crosscheck.latch_arc_entry(library, "boost_lat_1", "Y", "cell_rise", "EN")


# THE INVERTER'S LIBERTY
def test_the_inverters_liberty_is_written_as_before_the_latch():
    # inverter_results.json is a characterisation of the schematic inverter at typical, and
    # inverter_written.lib the Liberty that the writer of commit 2528d24 made of it
    result = json.loads((CASES / "inverter_results.json").read_text())
    lefs = {cell: CASES / "inverter_area.lef" for cell in characterise.INVERTERS}
    corner = corners.load()["typ_1p20V_25C"]
    text = liberty.library(corner, [result, dict(result, cell="boost_inv_1_r")], lefs)
    assert text == (CASES / "inverter_written.lib").read_text()


@pytest.mark.parametrize("margin, good", [(1e-3, True), (-1e-3, False)])
def test_latch_outcome_needs_ninety_percent_at_the_window_end(margin, good):
    wave = latch_wave((0, 1, 1))
    (_, end), _ = latch.windows(LATCH_RUN)[1]
    late = wave["time"] >= end - 0.2e-9
    wave["y"] = np.where(late, 0.9 * VDD + margin, wave["y"])
    wave["y_n"] = VDD - wave["y"]
    assert latch.outcome(wave, LATCH_RUN, 1, 1, CORNER)[0] is good


def test_latch_power_and_constraint_entries_that_are_missing_fail(latch_lib):
    library = liberty.parse(latch_lib)
    # half of loading a 1 at the last slew and second load: (-2 fJ + 30 ps of the stand-in grid) / 2
    assert crosscheck.latch_power_entry(library, "boost_lat_1", "Y", "rise_power", "EN & !EN_N") == pytest.approx((-2e-15 + 30e-12) / 2, rel=1e-4)
    with pytest.raises(liberty.LibertyError, match="0 internal_power groups"):
        crosscheck.latch_power_entry(library, "boost_lat_1", "Y", "rise_power", "EN")
    stripped = liberty.parse(latch_lib.replace("timing_type : hold_falling;", "timing_type : hold_rising;"))
    with pytest.raises(liberty.LibertyError, match="no hold_falling"):
        crosscheck.latch_constraint_entry(stripped, "boost_lat_1", "EN", "hold")
