import os
import stat

import pytest

from ibel import circuits
from study import clock_charge, energy, logic_stage
from study.clock_charge import ChargeError, Flow, Term
from study.judge import MeasureError
from study.logic_stage import RunError

FEMTO = 1e-15
VDD = 1.08
VC = 0.37
JUST = 1.001
SIZES = logic_stage.finger_sizes({"header": 2, "tree": 2, "footer": 3, "boost_n": 2, "boost_p": 2})


# BANDS
def row(c_phi, c_phib, passed="pass"):
    return {"c_phi_ff": f"{c_phi:.6f}", "c_phib_ff": f"{c_phib:.6f}", "passed": passed, "high_min_pct": "97.0"}


def terms_for(phi_ff, phib_ff):
    return [Term("PHI", "all", phi_ff * FEMTO * VDD), Term("PHIB", "all", phib_ff * FEMTO * VDD)]


@pytest.mark.parametrize("clock", ["PHI", "PHIB"])
@pytest.mark.parametrize("hand, passed", [
    (10.0 * clock_charge.HAND_FACTOR / JUST, True),
    (10.0 * clock_charge.HAND_FACTOR * JUST, False),
    (10.0 / clock_charge.HAND_FACTOR * JUST, True),
    (10.0 / clock_charge.HAND_FACTOR / JUST, False),
])
def test_hand_sum_band_on_both_sides(clock, hand, passed):
    phi, phib = (hand, 10.0) if clock == "PHI" else (10.0, hand)
    found = clock_charge.clock_findings("set", terms_for(phi, phib), row(10.0, 10.0), VDD)
    verdicts = {name.split("/")[-1]: ok for name, ok, _ in found}
    assert verdicts[clock] is passed
    assert verdicts["PHIB" if clock == "PHI" else "PHI"] is True


def test_failing_chain_is_named_in_the_clock_finding():
    found = clock_charge.clock_findings("set", terms_for(10.0, 10.0), row(10.0, 10.0, "fail"), VDD)
    assert all("fails its levels" in text for _, _, text in found)


def flows(phi, phib, vddp=0.0, vssp=0.0):
    return {"PHI": Flow(phi), "PHIB": Flow(phib), "VDDP": Flow(vddp), "VSSP": Flow(vssp)}


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("simulated, passed", [
    (clock_charge.EVALUATE_FACTOR / JUST, True),
    (clock_charge.EVALUATE_FACTOR * JUST, False),
    (1 / clock_charge.EVALUATE_FACTOR * JUST, True),
    (1 / clock_charge.EVALUATE_FACTOR / JUST, False),
])
def test_lost_charge_band_on_both_sides(sign, simulated, passed):
    found = clock_charge.evaluate_findings("set", flows(sign * simulated * FEMTO, -sign * simulated * FEMTO),
                                           flows(sign * FEMTO, -sign * FEMTO))
    assert [name.split("/")[-1] for name, _, _ in found] == ["PHI", "PHIB"]
    assert [ok for _, ok, _ in found] == [passed, passed]


def test_lost_charge_of_the_wrong_sign_fails():
    found = clock_charge.evaluate_findings("set", flows(-FEMTO, FEMTO), flows(FEMTO, FEMTO))
    assert [ok for _, ok, _ in found] == [False, True]


def test_zero_reference_fails_and_says_so():
    found = clock_charge.evaluate_findings("set", flows(-FEMTO, FEMTO), flows(-FEMTO, 0.0))
    assert [ok for _, ok, _ in found] == [True, False]
    assert "reference is zero" in found[1][2]
    found = clock_charge.clock_findings("set", terms_for(10.0, 10.0), row(0.0, 10.0), VDD)
    assert [ok for _, ok, _ in found] == [False, True]


# NO CONDUCTION
NIL = clock_charge.NIL_SHARE


@pytest.mark.parametrize("held_phi, held_phib, nil", [
    (NIL / JUST, NIL / JUST, True),
    (NIL * JUST, NIL / JUST, False),
    (NIL / JUST, NIL * JUST, False),
    (-NIL / JUST, -NIL / JUST, True),
])
def test_conduction_is_nil_only_below_its_share_on_both_clocks(held_phi, held_phib, nil):
    chain = flows(-FEMTO, FEMTO)
    assert clock_charge.conduction_is_nil(chain, flows(held_phi * FEMTO, held_phib * FEMTO)) is nil


@pytest.mark.parametrize("rails, passed", [
    (clock_charge.BALANCE_FACTOR / JUST, True),
    (clock_charge.BALANCE_FACTOR * JUST, False),
    (1 / clock_charge.BALANCE_FACTOR * JUST, True),
    (1 / clock_charge.BALANCE_FACTOR / JUST, False),
    (-1.0, False),
])
def test_without_conduction_the_clocks_are_held_to_the_v_c_supplies(rails, passed):
    # the clocks put 1 fC net into the cell, so the rails must take about 1 fC out
    chain = flows(-2 * FEMTO, 3 * FEMTO, -3 * rails * FEMTO, 2 * rails * FEMTO)
    found = clock_charge.evaluate_findings("set", chain, flows(0.0, 0.0))
    assert [(name, ok) for name, ok, _ in found] == [("set/lost/balance", passed)]


def test_one_conducting_clock_is_held_to_the_held_phases():
    found = clock_charge.evaluate_findings("set", flows(-FEMTO, FEMTO), flows(0.0, FEMTO))
    assert [(name, ok) for name, ok, _ in found] == [("set/lost/PHI", False), ("set/lost/PHIB", True)]


# GREATEST STAGE
def chain_values(phi_by_stage, phib_by_stage):
    values = {}
    for stage, (phi, phib) in enumerate(zip(phi_by_stage, phib_by_stage), start=1):
        values[f"qphi{stage}"] = phi
        values[f"qphib{stage}"] = phib
        values[f"ephi{stage}"] = 10 * phi
        values[f"ephib{stage}"] = 10 * phib
        values[f"wvgf{stage}"] = 0.0
        values[f"wvsn{stage}"] = phi
        values[f"wvgh{stage}"] = 0.0
        values[f"wvsp{stage}"] = phib
        values[f"wvcp{stage}"] = 1.0
        values[f"wvcn{stage}"] = -1.0
    return values


@pytest.mark.parametrize("reverse", [False, True])
def test_greatest_stage_is_the_largest_magnitude(reverse):
    phi = [-4.0, -6.0] if not reverse else [-6.0, -4.0]
    phib = [5.0, 3.0] if not reverse else [3.0, 5.0]
    found = clock_charge.chain_flows(chain_values(phi, phib), cycles=2, stages=(1, 2))
    assert found["PHI"].charge == pytest.approx(-2.5)
    assert found["PHI"].energy == pytest.approx(-25.0)
    assert found["PHI"].greatest == (-3.0, 2 if not reverse else 1)
    assert found["PHIB"].greatest == (2.5, 1 if not reverse else 2)
    assert found["PHI"].parts == {"vgf": 0.0, "vsn": pytest.approx(-2.5)}
    assert found["VDDP"].charge == pytest.approx(0.5) and found["VSSP"].charge == pytest.approx(-0.5)


def test_greatest_stage_takes_a_negative_charge_over_a_smaller_positive_one():
    found = clock_charge.chain_flows(chain_values([1.0, -2.0], [0.0, 0.0]), cycles=2, stages=(1, 2))
    assert found["PHI"].greatest == (-1.0, 2)


@pytest.mark.parametrize("name", ["qphib2", "ephi1", "wvcn2"])
def test_missing_stage_measure_raises(name):
    values = chain_values([1.0, 2.0], [1.0, 2.0])
    del values[name]
    with pytest.raises(KeyError):
        clock_charge.chain_flows(values, cycles=2, stages=(1, 2))


# HAND SUM
def test_simpson_is_exact_on_a_parabola():
    assert clock_charge.simpson([0.0, 1.0, 4.0, 9.0, 16.0], 4.0) == pytest.approx(64 / 3)


@pytest.mark.parametrize("samples", [[1.0, 2.0], [1.0, 2.0, 3.0, 4.0]])
def test_simpson_refuses_an_even_count(samples):
    with pytest.raises(ValueError):
        clock_charge.simpson(samples, 1.0)


PARTS = {"cgg": 1.0, "cgsol": 0.5, "cgdol": 0.25, "cjs": 0.2, "cjd": 0.1, "vth": 0.4}


def made_up_table():
    values = {}
    copies = [f"level{index}" for index in range(clock_charge.SWEEP_LEVELS)] + list(clock_charge.STATES)
    for copy in copies:
        for device in circuits.INV_DEVICES:
            for part, value in PARTS.items():
                values[(copy, device.name.lower(), part)] = value * (1.0 if part == "vth" else FEMTO)
    return values


def test_hand_sum_on_a_made_up_table():
    wire = 2.0 * FEMTO
    terms, c_out, threshold = clock_charge.hand_terms(made_up_table(), VDD, VC, wire=wire, loads=2)
    gate = 1.0 + 0.5 + 0.25

    # Y: two load gates and the wire, the drains of MH0, MT0, MBN0 and MBP0 (junction and overlap), the gates of
    # MBN1 and MBP1, and the four overlaps between Y and Y_N once more
    expected_out = (2 * gate + 2.0 + 4 * (0.1 + 0.25) + 2 * gate + 4 * 0.25) * FEMTO
    assert c_out == pytest.approx(expected_out)
    assert threshold == pytest.approx(0.4)

    by_name = {(term.clock, term.name.split()[0]): term.charge for term in terms}
    assert by_name[("PHI", "gates")] == pytest.approx(2 * gate * VDD * FEMTO)
    assert by_name[("PHI", "junctions")] == pytest.approx(2 * 0.2 * VDD * FEMTO)
    assert by_name[("PHI", "overlaps")] == pytest.approx(2 * 0.5 * VDD * FEMTO)
    assert by_name[("PHI", "output")] == pytest.approx(expected_out * (VDD - 0.4) / 2)
    assert by_name[("PHIB", "gates")] == pytest.approx(2 * gate * VDD * FEMTO)
    assert by_name[("PHIB", "junctions")] == pytest.approx(2 * 0.2 * VDD * FEMTO)
    assert by_name[("PHIB", "overlaps")] == pytest.approx(2 * 0.5 * VDD * FEMTO)
    assert by_name[("PHIB", "output")] == pytest.approx(expected_out * (VDD / 2 - VC / 2))


def test_hand_sum_with_a_missing_value_raises():
    values = made_up_table()
    del values[("level2", "mf0", "cgg")]
    with pytest.raises(KeyError):
        clock_charge.hand_terms(values, VDD, VC)


@pytest.mark.parametrize("topology", sorted(clock_charge.TOPOLOGIES))
def test_hand_deck_prints_every_value_the_sum_reads(monkeypatch, topology):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    devices = clock_charge.cell_devices(clock_charge.TOPOLOGIES[topology].study_cell)
    run = logic_stage.Run("charge", clock_charge.TOPOLOGIES[topology].study, "ss", VC, 500, SIZES, "x")
    _, prints = clock_charge.hand_deck(run, devices)
    text = "\n".join(f"{name} = 1e-16" for name in prints)
    values = clock_charge.parse_prints(text, prints)
    terms, _, _ = clock_charge.hand_terms(values, VDD, VC, devices)
    footers = {"split": "gates of MF0/MF1", "shared": "gates of MF0"}[topology]
    assert [term.name for term in terms if term.clock == "PHI"][0] == footers


def test_split_study_cell_is_the_product_topology():
    assert clock_charge.cell_devices(clock_charge.TOPOLOGIES["split"].study_cell) == circuits.INV_DEVICES


def test_shared_study_cell_has_one_footer_under_both_trees():
    devices = {device.name: device for device in clock_charge.cell_devices(clock_charge.TOPOLOGIES["shared"].study_cell)}
    assert [name for name, device in devices.items() if device.gate == "PHI"] == ["MF0"]
    assert devices["MT0"].source == devices["MT1"].source == devices["MF0"].drain


@pytest.mark.parametrize("text", [
    "",
    "XMH0 Y PHIB VDDP VDD sg13_lv_pmos w={w_header} l={l_header} ng={ng_header}\n",
    "XMH0 Y PHIB VDDP VDD sg13_lv_pmos w={w_head} l={l_header} ng={ng_header}\n"
    "XMBN0 Y Y_N PHI VSS sg13_lv_nmos w={w_boost_n} l={l_boost_n} ng={ng_boost_n}\n",
])
def test_cell_without_its_clocked_devices_or_garbled_is_refused(tmp_path, text):
    path = tmp_path / "cell.sp"
    path.write_text(text)
    with pytest.raises(ChargeError):
        clock_charge.cell_devices(path)


def test_missing_cell_is_refused(tmp_path):
    with pytest.raises(ChargeError):
        clock_charge.cell_devices(tmp_path / "none.sp")


# OPERATING-POINT OUTPUT
PRINTS = ["@n.xlevel0.xmf0.nsg13_lv_nmos[cgg]", "@n.xevaluate.xmh0.nsg13_lv_pmos[cjd]"]


def test_printed_values_are_read():
    text = "junk\n@n.xlevel0.xmf0.nsg13_lv_nmos[cgg] = 1.5e-15\n@n.xevaluate.xmh0.nsg13_lv_pmos[cjd] = 2e-16\n"
    values = clock_charge.parse_prints(text, PRINTS)
    assert values == {("level0", "mf0", "cgg"): 1.5e-15, ("evaluate", "mh0", "cjd"): 2e-16}


@pytest.mark.parametrize("text", [
    "",
    "@n.xlevel0.xmf0.nsg13_lv_nmos[cgg] = 1.5e-15\n",
    "@n.xlevel0.xmf0.nsg13_lv_nmos[cgg] = 1.5e-15\n@n.xevaluate.xmh0.nsg13_lv_pmos[cjd] = nan\n",
    "@n.xlevel0.xmf0.nsg13_lv_nmos[cgg] = 1.5e-15\n@n.xevaluate.xmh0.nsg13_lv_pmos[cjd] = 2e-1x6\n",
    "@n.xlevel0.xmf0.nsg13_lv_nmos[cgg] = 1.5e-15\n@n.xlevel0.xmf0.nsg13_lv_nmos[cgg] = 1.5e-15\n",
])
def test_missing_or_garbled_operating_point_raises(text):
    with pytest.raises(MeasureError):
        clock_charge.parse_prints(text, PRINTS)


# PHASE SWEEP
def phase_table(phase, **columns):
    table = {"phase": phase}
    for name in clock_charge.PHASE_COLUMNS:
        table[name] = columns.get(name, [0.0] * len(phase))
    return table


def test_phase_sweep_integrates_charge_and_energy_over_the_cycle():
    phase = [index / 8 for index in range(9)]
    table = phase_table(phase, PHI_v=[2.0] * 9, vsn=[-2e-6] * 9, vgf=[1e-6] * 9,
                        vsp=[1e-6 if 0.25 <= p <= 0.75 else 0.0 for p in phase], vcn=[3e-6] * 9)
    found = clock_charge.phase_flows(table, 2e-9)
    assert found["PHI"].charge == pytest.approx(-2e-15)
    assert found["PHI"].parts == {"vgf": pytest.approx(2e-15), "vsn": pytest.approx(-4e-15)}
    assert found["PHI"].energy == pytest.approx(-4e-15)
    assert found["PHIB"].charge == pytest.approx(1e-15)
    assert found["VSSP"].charge == pytest.approx(6e-15) and found["VDDP"].charge == 0.0


@pytest.mark.parametrize("phase", [[0.0, 0.5], [0.0, 0.25, 0.5], [0.1, 0.5, 1.0]])
def test_phase_sweep_short_of_a_cycle_raises(phase):
    with pytest.raises(ChargeError):
        clock_charge.phase_flows(phase_table(phase), 2e-9)


def test_phase_sweep_without_a_probe_raises():
    table = phase_table([0.0, 0.5, 1.0])
    del table["vcp"]
    with pytest.raises(KeyError):
        clock_charge.phase_flows(table, 2e-9)


# CHAIN RUN
def fake_kit(tmp_path, monkeypatch, output, status=0):
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("")
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\nprintf '%s' '{output}'\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def probe_run(topology):
    return logic_stage.Run("probe", clock_charge.TOPOLOGIES[topology].study, "ff", 0.40, 500, SIZES, "probe-x")


@pytest.mark.parametrize("output, status", [("", 0), ("qphi1 = garbled\n", 0), ("", 1)])
def test_missing_or_garbled_chain_log_raises(tmp_path, monkeypatch, output, status):
    fake_kit(tmp_path, monkeypatch, output, status)
    with pytest.raises(RunError):
        clock_charge.run_chain(probe_run("split"), tmp_path / "build", "split")


@pytest.mark.parametrize("topology, prefix", [("split", "split4"), ("shared", "inv4")])
def test_chain_deck_carries_the_probe_cell_and_its_measures(tmp_path, monkeypatch, topology, prefix):
    fake_kit(tmp_path, monkeypatch, "")
    run = probe_run(topology)
    assert run.run_id.startswith(prefix)
    folder = tmp_path / run.run_id
    names, deck = clock_charge.chain_deck(run, folder, topology)
    assert (folder / "cell.sp").read_text() == clock_charge.TOPOLOGIES[topology].probe_cell.read_text()
    assert {"qphi1", "ephib4", "wvgf2", "wvsn3", "wvcn4", "qp1_00"} <= set(names)
    assert (folder / deck).is_file()


def test_whole_cycles_run_trough_to_trough():
    period = 2e-9
    for stage in logic_stage.JUDGED_STAGES:
        start, stop = clock_charge.whole_cycles(stage, period)
        assert logic_stage.crest(stage, logic_stage.SETTLE_CYCLES, period) - start == pytest.approx(period / 2)
        assert (stop - start) / period == pytest.approx(logic_stage.JUDGED_CYCLES)


# PROBE CELLS
def devices_of(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = words[1:]
    return found


RENAMED = {"phi_gate": "PHI", "phi_source": "PHI", "phib_gate": "PHIB", "phib_source": "PHIB",
           "vddp_source": "VDDP", "vssp_source": "VSSP"}


@pytest.mark.parametrize("topology", sorted(clock_charge.TOPOLOGIES))
def test_probe_cell_is_the_study_cell_with_its_clock_and_v_c_connections_through_sources(topology):
    cells = clock_charge.TOPOLOGIES[topology]
    probe = devices_of(cells.probe_cell)
    assert {name: [RENAMED.get(word, word) for word in words] for name, words in probe.items()} == \
        devices_of(cells.study_cell)
    sources = [line.split() for line in cells.probe_cell.read_text().splitlines() if line.startswith("V")]
    assert sorted(tuple(words) for words in sources) == [
        ("VCN", "VSSP", "vssp_source", "0"), ("VCP", "VDDP", "vddp_source", "0"),
        ("VGF", "PHI", "phi_gate", "0"), ("VGH", "PHIB", "phib_gate", "0"),
        ("VSN", "PHI", "phi_source", "0"), ("VSP", "PHIB", "phib_source", "0"),
    ]


@pytest.mark.parametrize("topology", sorted(clock_charge.TOPOLOGIES))
def test_probe_sources_each_carry_one_kind_of_clock_terminal(topology):
    probe = devices_of(clock_charge.TOPOLOGIES[topology].probe_cell)
    gates = {words[1] for words in probe.values() if words[1].endswith("_gate")}
    sources = {words[2] for words in probe.values() if words[2].endswith("_source")}
    assert gates == {"phi_gate", "phib_gate"}
    assert sources == {"phi_source", "phib_source", "vddp_source", "vssp_source"}
    assert not any(word in RENAMED.values() for words in probe.values() for word in words[:3])


# SIZES
def write_sizes(path, **changes):
    table = {device: dict(size) for device, size in SIZES.items()}
    for device, size in changes.items():
        table[device] = size
    lines = ["[boost_inv_1]"]
    for device, size in table.items():
        if size is not None:
            lines.append(f"{device} = {{ {', '.join(f'{key} = {value}' for key, value in size.items())} }}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sizes_table_is_read(tmp_path):
    sizes = clock_charge.load_sizes(write_sizes(tmp_path / "sizes.toml"))
    assert sizes == SIZES
    assert clock_charge.set_tag(sizes) == "n22322"


def test_set_tag_names_widths_off_the_finger_grid():
    sizes = dict(SIZES, tree={"w": 0.5, "l": 0.13, "fingers": 1})
    assert clock_charge.set_tag(sizes) == "h160x2-t50x1-ft240x3-bn160x2-bp160x2"


@pytest.mark.parametrize("changes", [
    {"footer": None},
    {"footer": {"w": 0.0, "l": 0.13, "fingers": 1}},
    {"footer": {"w": 0.8, "l": 0.13, "fingers": 0}},
    {"footer": {"w": 0.8, "l": 0.13, "fingers": 1.5}},
    {"footer": {"w": 0.8, "l": 0.13}},
])
def test_sizes_table_short_of_a_device_or_garbled_is_refused(tmp_path, changes):
    with pytest.raises(ValueError):
        clock_charge.load_sizes(write_sizes(tmp_path / "sizes.toml", **changes))


def test_sizes_file_without_the_inverter_is_refused(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[other]\n")
    with pytest.raises(ValueError):
        clock_charge.load_sizes(path)


# SETS AND OPTIONS
def test_sets_are_read_in_device_order():
    (sizes,) = clock_charge.parse_sets("21322")
    assert [sizes[device]["fingers"] for device in logic_stage.DEVICES] == [2, 1, 3, 2, 2]
    assert sizes["footer"]["w"] == pytest.approx(2.4) and sizes["tree"]["w"] == pytest.approx(0.4)
    assert [clock_charge.set_tag(sizes) for sizes in clock_charge.parse_sets("22322, 32333")] == ["n22322", "n32333"]


@pytest.mark.parametrize("text", ["", "2132", "213222", "21422", "20322", "2a322", "21322,,22322"])
def test_garbled_sets_are_refused(text):
    with pytest.raises(ValueError):
        clock_charge.parse_sets(text)


@pytest.mark.parametrize("argv", [["--topology", "xpl"], ["--sets", "21422"], ["--jobs", "3"], ["--mhz", "0"]])
def test_bad_options_stop_before_any_run(monkeypatch, tmp_path, argv):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        clock_charge.main(argv + ["--build", str(tmp_path / "build")])
    assert stop.value.code == 2
    assert not (tmp_path / "build").exists()


def test_missing_kit_stops_before_any_run(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit) as stop:
        clock_charge.main(["--build", str(tmp_path / "build")])
    assert stop.value.code == 2


def test_topologies_default_to_the_product():
    assert clock_charge.DEFAULT_TOPOLOGY == "split"
    assert {name: cells.study for name, cells in clock_charge.TOPOLOGIES.items()} == {"split": "split", "shared": "inv"}


def test_flow_topologies_follow_the_check():
    assert {cells.study: name for name, cells in clock_charge.TOPOLOGIES.items()} == logic_stage.FLOW_TOPOLOGIES


# SUMMARY READ BACK
def made_up_result(tmp_path):
    result = clock_charge.SetResult("split", SIZES, 500)
    for index, (corner, vc) in enumerate((("ff", 0.40), ("tt", 0.38))):
        scale = 1 + index
        flows = {"PHI": Flow(-3.5e-15 * scale, 0.7e-15 * scale, {"vgf": 0.0, "vsn": -3.5e-15 * scale}, (-3.6e-15, 3)),
                 "PHIB": Flow(1.6e-15 * scale, 3.5e-15 * scale, {"vgh": 0.0, "vsp": 1.6e-15 * scale}, (1.7e-15, 1)),
                 "VDDP": Flow(20.0e-15 * scale), "VSSP": Flow(-18.1e-15 * scale)}
        held = {pin: Flow(0.0) for pin in flows}
        result.points[corner] = clock_charge.Point(
            vc,
            hand=(terms_for(13.0, 11.0), 14.5e-15, 0.46, tmp_path / f"hand-{corner}"),
            study=dict(row(14.0, 13.0), run_id=f"split4-{corner}-n22322"),
            chain=({"run_id": f"split4-{corner}-probe-n22322", "passed": "pass"}, flows),
            held=(held, tmp_path / f"phases-{corner}"),
            bench=({"PHI": -1.5e-15, "PHIB": 1.2e-15}, tmp_path / f"bench-{corner}"),
        )
    return result


def test_summary_reads_back_into_the_energy_ranking(tmp_path):
    found = energy.read_flows(clock_charge.summary([made_up_result(tmp_path)], []), "summary")
    assert set(found) == {("split", "n22322", "ff"), ("split", "n22322", "tt")}
    tt = found[("split", "n22322", "tt")]
    assert tt.run == "split4-tt-probe-n22322" and tt.run_passed and tt.vc == 0.38 and tt.mhz == 500
    assert tt.clock_fj == pytest.approx(2 * (0.7 + 3.5))
    assert tt.charge_fc == pytest.approx({"PHI": -7.0, "PHIB": 3.2, "VDDP": 40.0, "VSSP": -36.2})
