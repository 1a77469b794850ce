import subprocess
import sys

import pytest

from ibel import schematic
from ibel.circuits import ROOT, circuit, load_sizes
from ibel.layout import lef, vctap
from ibel.layout.rules import M4_PITCH, ROW_HEIGHT, SITE_WIDTH
from ibel.layout.shapes import GeometryError

CELL = "boost_vctap_1"


def sized(**entries):
    """The committed sizes with some entries of the tap replaced."""
    sizes = load_sizes()
    sizes[CELL].update(entries)
    return sizes


def device(width, length, fingers):
    return {"w": width, "l": length, "fingers": fingers}


# SCHEMATIC
def test_decoupling_devices_and_ports():
    text = schematic.netlist(CELL)
    assert f".subckt {CELL} VDDP VSSP VDD VSS" in text
    assert "XMDN VSS VDDP VSS VSS sg13_lv_nmos" in text
    assert "XMDP VDD VSSP VDD VDD sg13_lv_pmos" in text
    assert " m=" not in text


# GENERATOR
def test_same_cell_twice_gives_identical_tcl(tmp_path):
    texts = []
    for _ in range(2):
        result = subprocess.run([sys.executable, "-m", "ibel.layout.build", "--out", str(tmp_path), "--tcl-only", CELL],
                                cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        texts.append((tmp_path / "tcl" / f"{CELL}.tcl").read_bytes())
    assert texts[0] == texts[1]
    assert b"paint via3" in texts[0] and b"paint m4" in texts[0]


def test_ports_are_labelled_once_in_schematic_order():
    drawing = vctap.draw(CELL)
    assert [name for name, _ in drawing.labels] == list(circuit(CELL).ports)


def test_row_frame_without_clock_tracks():
    drawing = vctap.draw(CELL)
    assert drawing.height == ROW_HEIGHT and drawing.width == load_sizes()[CELL]["sites"] * SITE_WIDTH
    rails = {(rect.layer, rect.net) for rect in drawing.rects if rect.x0 == 0 and rect.x1 == drawing.width}
    assert rails == {("m1", "VDD"), ("m1", "VSS"), ("m3", "VDDP"), ("m3", "VSSP"), ("psd", "VSS"), ("nsd", "VDD")}
    assert not any(rect.net in ("PHI", "PHIB") for rect in drawing.rects)
    assert {rect.net for rect in drawing.rects if rect.layer == "m3"} == {"VDDP", "VSSP"}


def test_only_rails_reach_the_sides_and_metal2_keeps_the_edge_margin():
    drawing = vctap.draw(CELL)
    rails = {"m1", "m3", "psd", "nsd", "nwell"}
    for rect in drawing.rects:
        if rect.layer not in rails:
            assert 0 < rect.x0 and rect.x1 < drawing.width, rect
        if rect.layer == "m2":
            assert rect.y0 >= vctap.EDGE_M2_GAP and rect.y1 <= drawing.height - vctap.EDGE_M2_GAP
            assert rect.x0 >= vctap.SIDE_M2 and rect.x1 <= drawing.width - vctap.SIDE_M2
        if rect.layer == "m4":
            assert rect.y0 >= vctap.EDGE_M2_GAP and rect.y1 <= drawing.height - vctap.EDGE_M2_GAP


def test_landings_sit_on_metal4_tracks_over_their_own_rails():
    plan = vctap.Floorplan(CELL)
    drawing = plan.draw()
    cuts = load_sizes()[CELL]["landing_cuts"]
    for net, edge in (("VSSP", 0), ("VDDP", ROW_HEIGHT)):
        assert plan.landings[net] % M4_PITCH == 0
        vias = [rect for rect in drawing.rects if rect.layer == "via3" and rect.net == net]
        assert len(vias) == cuts
        assert all(abs((rect.y0 + rect.y1) // 2 - edge) < vctap.M3_RAIL_HALF for rect in vias)
    assert plan.landings["VSSP"] < plan.landings["VDDP"]


# LIMITS
def test_fewest_sites_that_fit_both_landings():
    vctap.draw(CELL, sized(sites=7))
    with pytest.raises(GeometryError, match="no room for a VSSP and a VDDP landing"):
        vctap.draw(CELL, sized(sites=6))


def test_more_landing_cuts_need_more_sites():
    vctap.draw(CELL, sized(landing_cuts=4, sites=8))
    with pytest.raises(GeometryError, match="4 Via3 cuts"):
        vctap.draw(CELL, sized(landing_cuts=4, sites=7))


def test_longest_gates_that_fit_the_width():
    vctap.draw(CELL, sized(decap_n=device(1.92, 0.92, 2)))
    with pytest.raises(GeometryError, match="decap_n .* does not fit 7 sites"):
        vctap.draw(CELL, sized(decap_n=device(1.92, 0.93, 2)))
    vctap.draw(CELL, sized(decap_p=device(0.94, 1.38, 1)))
    with pytest.raises(GeometryError, match="decap_p .* does not fit 7 sites"):
        vctap.draw(CELL, sized(decap_p=device(0.94, 1.39, 1)))


def test_nmos_past_the_well_spacing_fails():
    vctap.draw(CELL, sized(decap_n=device(1.92, 0.92, 2), decap_p=device(0.92, 1.38, 1)))
    with pytest.raises(GeometryError, match="NW.d"):
        vctap.draw(CELL, sized(decap_n=device(1.93, 0.92, 2), decap_p=device(0.5, 1.38, 1)))


def test_pmos_past_the_well_enclosure_fails():
    vctap.draw(CELL, sized(decap_n=device(0.8, 0.92, 2), decap_p=device(1.24, 1.38, 1)))
    with pytest.raises(GeometryError, match="NW.c"):
        vctap.draw(CELL, sized(decap_n=device(0.8, 0.92, 2), decap_p=device(1.245, 1.38, 1)))


def test_gate_bars_between_the_devices_limit_their_sum():
    vctap.draw(CELL, sized(decap_n=device(1.92, 0.92, 2), decap_p=device(0.94, 1.38, 1)))
    with pytest.raises(GeometryError, match="sizes do not fit the 3.78 um row"):
        vctap.draw(CELL, sized(decap_n=device(1.92, 0.92, 2), decap_p=device(0.945, 1.38, 1)))


def test_finger_too_narrow_for_a_contact_fails():
    vctap.draw(CELL, sized(decap_p=device(0.345, 1.38, 1)))
    with pytest.raises(GeometryError, match="too narrow for a contact"):
        vctap.draw(CELL, sized(decap_p=device(0.34, 1.38, 1)))


def test_gate_risers_that_would_meet_fail():
    with pytest.raises(GeometryError, match="need 0.410 um"):
        vctap.draw(CELL, sized(decap_n=device(0.96, 0.92, 1), decap_p=device(0.94, 1.38, 1)))


@pytest.mark.parametrize("fingers", [0, vctap.MAX_FINGERS + 1])
def test_finger_count_past_the_limit_fails(fingers):
    with pytest.raises(GeometryError, match="MAX_FINGERS"):
        vctap.draw(CELL, sized(decap_n=device(0.96, 0.13, fingers)))


def test_width_that_does_not_split_on_the_grid_fails():
    with pytest.raises(GeometryError, match="does not split into 2 fingers"):
        vctap.draw(CELL, sized(decap_n=device(1.925, 0.92, 2)))


@pytest.mark.parametrize("entries", [{"sites": 7.5}, {"landing_cuts": 0}, {"landing_cuts": "3"}])
def test_garbled_sites_or_cuts_fail(entries):
    with pytest.raises(GeometryError, match="whole numbers"):
        vctap.draw(CELL, sized(**entries))


def test_missing_sizes_entry_fails():
    sizes = load_sizes()
    del sizes[CELL]["decap_p"]
    with pytest.raises(KeyError):
        vctap.draw(CELL, sizes)


def test_unknown_cell_fails_with_its_name():
    with pytest.raises(KeyError, match="boost_vctap_9"):
        vctap.Floorplan("boost_vctap_9")


# LEF
def test_lef_pins_follow_the_ports_and_cover_every_metal():
    drawing = vctap.draw(CELL)
    text = lef.write(drawing)
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert pins == list(circuit(CELL).ports)
    rects = sum(1 for rect in drawing.rects if rect.layer in lef.LEF_LAYERS)
    cuts = len({(rect.layer, rect.x0, rect.y0) for rect in drawing.rects if rect.layer in lef.CUT_LAYERS})
    assert sum(1 for line in text.splitlines() if line.split()[:1] == ["RECT"]) == rects + cuts
    assert f"SIZE {lef.microns(drawing.width)} BY 3.78 ;" in text


def test_landings_are_pins_and_gate_risers_obstructions():
    drawing = vctap.draw(CELL)
    text = lef.write(drawing)
    for net in ("VDDP", "VSSP"):
        block = text.split(f"  PIN {net}\n")[1].split(f"  END {net}")[0]
        assert "LAYER Metal3 ;" in block and "LAYER Metal4 ;" in block
        assert "LAYER Metal2 ;" not in block
    obstructions = text.split("  OBS\n")[1]
    assert "LAYER Metal2 ;" in obstructions and "LAYER Metal4 ;" not in obstructions


def test_landing_without_metal_fails():
    drawing = vctap.draw(CELL)
    drawing.rects = [rect for rect in drawing.rects if rect.net != "VSSP"]
    with pytest.raises(ValueError, match="pin VSSP has no metal"):
        lef.write(drawing)
