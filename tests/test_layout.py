import os
import re
import subprocess
import sys

import pytest

from ibel.circuits import ROOT, circuit, load_sizes
from ibel.layout import inverter, lef, magic, template
from ibel.layout.shapes import GeometryError, Pin

CELLS = ("boost_inv_1", "boost_inv_1_r")


def generator(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "ibel.layout.build", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=env)


# COMMAND LINE
def test_missing_pdk_path_fails_with_the_path(tmp_path):
    result = generator("--out", str(tmp_path), "--pdk-root", str(tmp_path / "no_pdk"), "boost_inv_1")
    assert result.returncode == 2
    assert "PDK path not found" in result.stderr
    assert str(tmp_path / "no_pdk") in result.stderr


def test_unset_pdk_root_fails():
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = generator("--out", "build/test_layout", "boost_inv_1", env=env)
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stderr


def test_unknown_cell_fails_with_its_name(tmp_path):
    result = generator("--out", str(tmp_path), "boost_nand9_1")
    assert result.returncode == 2
    assert "unknown cell 'boost_nand9_1'" in result.stderr


def test_unknown_kit_fails_with_its_name(tmp_path):
    result = generator("--out", str(tmp_path), "--kit", "nokit", "boost_inv_1")
    assert result.returncode == 2
    assert "unknown kit 'nokit'" in result.stderr
    assert not any(tmp_path.iterdir())


def test_same_cell_twice_gives_identical_tcl(tmp_path):
    texts = []
    for _ in range(2):
        result = generator("--out", str(tmp_path), "--tcl-only", *CELLS)
        assert result.returncode == 0, result.stderr
        texts.append({cell: (tmp_path / "tcl" / f"{cell}.tcl").read_bytes() for cell in CELLS})
    assert texts[0] == texts[1]
    assert texts[0]["boost_inv_1"] != texts[0]["boost_inv_1_r"]


# SIZES
def sized(**groups):
    """The committed sizes with some groups replaced by (fingers, finger width in um)."""
    sizes = load_sizes()
    for group, (fingers, width) in groups.items():
        sizes["boost_inv_1"][group] = {"w": round(fingers * width, 3), "l": 0.13, "fingers": fingers}
    return sizes


def single(**widths):
    return sized(**{group: (1, width) for group, width in widths.items()})


SMALL = {"tree": 0.30, "footer": 0.30, "boost_n": 0.30, "header": 0.30, "boost_p": 0.30}


@pytest.mark.parametrize("group", ["header", "tree", "footer", "boost"])
@pytest.mark.parametrize("fingers", range(1, inverter.MAX_FINGERS + 1))
def test_every_finger_count_of_every_group_draws(group, fingers):
    table = load_sizes()["boost_inv_1"]
    groups = ("boost_n", "boost_p") if group == "boost" else (group,)
    sizes = sized(**{name: (fingers, table[name]["w"] / table[name]["fingers"]) for name in groups})
    drawing = inverter.draw("boost_inv_1", sizes)
    gates = sum(1 for rect in drawing.rects if rect.layer == "poly" and rect.y0 < template.NMOS_BOTTOM)
    counts = {name: sizes["boost_inv_1"][name]["fingers"] for name in ("tree", "footer", "boost_n")}
    assert gates == 2 * (counts["tree"] + counts["footer"] + counts["boost_n"])
    assert drawing.width % 480 == 0


def test_more_fingers_widen_the_cell_by_whole_sites():
    narrow = inverter.draw("boost_inv_1", sized(boost_n=(1, 0.8), boost_p=(1, 0.8)))
    wide = inverter.draw("boost_inv_1", sized(boost_n=(3, 0.8), boost_p=(3, 0.8)))
    assert wide.width > narrow.width and wide.width % 480 == 0 and narrow.width % 480 == 0
    assert inverter.cell_sites(sized(boost_n=(3, 0.8), boost_p=(3, 0.8))["boost_inv_1"]) == wide.width // 480


@pytest.mark.parametrize("fingers", [0, inverter.MAX_FINGERS + 1])
def test_finger_count_past_the_limit_fails_naming_it(fingers):
    sizes = load_sizes()
    sizes["boost_inv_1"]["header"] = {"w": 0.8, "l": 0.13, "fingers": fingers}
    with pytest.raises(GeometryError, match="MAX_FINGERS"):
        inverter.draw("boost_inv_1", sizes)


def test_unequal_boost_finger_counts_fail_naming_the_pair():
    with pytest.raises(GeometryError, match="same count"):
        inverter.draw("boost_inv_1", sized(boost_n=(3, 0.8), boost_p=(2, 0.8)))
    with pytest.raises(GeometryError, match="same count"):
        inverter.draw("boost_inv_1", sized(boost_n=(2, 0.8), boost_p=(3, 0.8)))


def test_width_that_does_not_split_on_the_grid_fails():
    sizes = load_sizes()
    sizes["boost_inv_1"]["header"] = {"w": 0.805, "l": 0.13, "fingers": 2}
    with pytest.raises(GeometryError, match="does not split into 2 fingers"):
        inverter.draw("boost_inv_1", sizes)


# Each limit of the row, per finger: the largest that draws and 5 nm past it
def test_nmos_and_pmos_fingers_just_fit_the_row():
    inverter.draw("boost_inv_1", single(**dict(SMALL, boost_n=0.96, boost_p=0.645)))
    inverter.draw("boost_inv_1", single(**dict(SMALL, boost_n=0.675, boost_p=0.93)))
    inverter.draw("boost_inv_1", single(**dict(SMALL, tree=0.34, header=0.93)))


def test_nmos_and_pmos_fingers_just_past_the_row_fail():
    with pytest.raises(GeometryError, match="sizes do not fit the 3.78 um row"):
        inverter.draw("boost_inv_1", single(**dict(SMALL, boost_n=0.96, boost_p=0.65)))
    with pytest.raises(GeometryError, match="sizes do not fit the 3.78 um row"):
        inverter.draw("boost_inv_1", single(**dict(SMALL, footer=0.96, header=0.65)))
    with pytest.raises(GeometryError, match="sizes do not fit the 3.78 um row"):
        inverter.draw("boost_inv_1", single(**dict(SMALL, tree=0.345, header=0.93)))


def test_nmos_past_the_well_spacing_fails():
    with pytest.raises(GeometryError, match="NW.d"):
        inverter.draw("boost_inv_1", single(**dict(SMALL, footer=0.965)))


def test_pmos_past_the_well_enclosure_fails():
    with pytest.raises(GeometryError, match="NW.c"):
        inverter.draw("boost_inv_1", single(**dict(SMALL, boost_p=0.935)))


def test_diffusion_too_narrow_for_a_contact_fails():
    inverter.draw("boost_inv_1", single(tree=0.30))
    with pytest.raises(GeometryError, match="too narrow"):
        inverter.draw("boost_inv_1", single(tree=0.295))


# LENGTHS
def lengthened(**lengths):
    """The committed sizes with every length at 0.13 um but those given."""
    sizes = load_sizes()
    for group in sizes["boost_inv_1"]:
        sizes["boost_inv_1"][group]["l"] = lengths.get(group, 0.13)
    return sizes


def gate_lengths(drawing, pmos):
    """Widths of the poly over each diffusion, by the diffusion's layer."""
    layer = "pdiff" if pmos else "ndiff"
    spans = [rect for rect in drawing.rects if rect.layer == layer]
    found = set()
    for rect in drawing.rects:
        if rect.layer == "poly" and any(rect.y0 < span.y0 and rect.y1 > span.y1 and span.x0 < rect.x0 < span.x1
                                        for span in spans):
            found.add(rect.x1 - rect.x0)
    return found


@pytest.mark.parametrize("length", [0.13, 0.18, 0.24, 0.30])
@pytest.mark.parametrize("group", inverter.GROUPS)
def test_every_length_of_every_group_draws(group, length):
    drawing = inverter.draw("boost_inv_1", lengthened(**{group: length}))
    pmos = group in ("header", "boost_p")
    assert round(length * 1000) in gate_lengths(drawing, pmos)
    assert gate_lengths(drawing, not pmos) == {130}
    assert drawing.width % 480 == 0


def test_the_pitch_follows_the_longest_gate():
    short = template.Floorplan(inverter.INVERTER, "boost_inv_1", lengthened(tree=0.18))
    long = template.Floorplan(inverter.INVERTER, "boost_inv_1", lengthened(tree=0.18, header=0.30))
    assert (short.pitch, long.pitch) == (180 + 390, 300 + 390)
    assert long.width > short.width


@pytest.mark.parametrize("length, limit", [(0.125, "shortest length of the Boost gates, 0.13 um"),
                                           (0.305, "longest length of the Boost gates, 0.30 um"),
                                           (0.1825, "off the kit's 5 nm grid")])
@pytest.mark.parametrize("group", inverter.GROUPS)
def test_length_just_past_each_limit_fails_naming_it(group, length, limit):
    with pytest.raises(GeometryError, match=f"boost_inv_1: {group}: l = {length} um is .*{limit}"):
        inverter.draw("boost_inv_1", lengthened(**{group: length}))


def test_length_past_its_limit_fails_on_the_command_line(tmp_path):
    table = (ROOT / "cells" / "sizes.toml").read_text()
    table, count = re.subn(r"^(footer\s*=\s*{ w = [0-9.]+, l = )[0-9.]+", r"\g<1>0.305", table, count=1,
                          flags=re.MULTILINE)
    assert count == 1
    (tmp_path / "sizes.toml").write_text(table)
    result = generator("--out", str(tmp_path / "out"), "--sizes", str(tmp_path / "sizes.toml"), "--tcl-only", *CELLS)
    assert result.returncode == 1
    assert "error: boost_inv_1: footer: l = 0.305 um is above the longest length of the Boost gates" in result.stderr


def test_a_cell_of_several_lengths_gives_identical_tcl_twice(tmp_path):
    table = (ROOT / "cells" / "sizes.toml").read_text()
    for group, length in (("tree", "0.24"), ("footer", "0.3"), ("boost_n", "0.18")):
        table = re.sub(rf"^({group}\s*=\s*{{ w = [0-9.]+, l = )[0-9.]+", rf"\g<1>{length}", table, flags=re.MULTILINE)
    (tmp_path / "sizes.toml").write_text(table)
    texts = []
    for run in range(2):
        result = generator("--out", str(tmp_path / f"out{run}"), "--sizes", str(tmp_path / "sizes.toml"), "--tcl-only",
                           "boost_inv_1")
        assert result.returncode == 0, result.stderr
        texts.append((tmp_path / f"out{run}" / "tcl" / "boost_inv_1.tcl").read_text().replace(f"out{run}", "out"))
    assert texts[0] == texts[1]


def test_missing_length_fails():
    sizes = load_sizes()
    del sizes["boost_inv_1"]["tree"]["l"]
    with pytest.raises(GeometryError, match="tree needs a length l in um"):
        inverter.draw("boost_inv_1", sizes)


# DRAWING
def test_finger_widths_follow_the_sizes_table():
    sizes = sized(header=(2, 0.70), tree=(2, 0.35), footer=(3, 0.75), boost_n=(2, 0.65), boost_p=(2, 0.60))
    drawing = inverter.draw("boost_inv_1", sizes)
    heights = {rect.y1 - rect.y0 for rect in drawing.rects if rect.layer in ("ndiff", "pdiff")}
    assert heights == {700, 350, 750, 650, 600}


def test_masters_differ_only_in_via2_and_clock_nets():
    plain, swapped = (inverter.draw(cell) for cell in CELLS)

    def shapes(drawing, keep):
        return sorted((rect.layer, rect.x0, rect.y0, rect.x1, rect.y1) for rect in drawing.rects if keep(rect))

    assert shapes(plain, lambda rect: rect.layer != "via2") == shapes(swapped, lambda rect: rect.layer != "via2")
    assert shapes(plain, lambda rect: rect.layer == "via2") != shapes(swapped, lambda rect: rect.layer == "via2")
    track = {drawing.name: {rect.net: rect.y0 for rect in drawing.rects if rect.layer == "m3" and rect.x0 == 0
                            and rect.net in ("PHI", "PHIB")} for drawing in (plain, swapped)}
    assert track["boost_inv_1"]["PHI"] == track["boost_inv_1_r"]["PHIB"]
    assert track["boost_inv_1"]["PHIB"] == track["boost_inv_1_r"]["PHI"]


def test_every_port_is_labelled_once_in_schematic_order():
    for cell in CELLS:
        drawing = inverter.draw(cell)
        assert [name for name, _ in drawing.labels] == list(circuit(cell).ports)


def test_row_frame():
    drawing = inverter.draw("boost_inv_1")
    assert drawing.height == 3780
    assert drawing.width % 480 == 0
    rails = {(rect.layer, rect.net) for rect in drawing.rects if rect.x0 == 0 and rect.x1 == drawing.width}
    assert {("m1", "VDD"), ("m1", "VSS"), ("m3", "VDDP"), ("m3", "VSSP"), ("m3", "PHI"), ("m3", "PHIB")} <= rails


def test_no_metal2_near_the_row_edges_but_the_rails_own_net():
    for cell in CELLS:
        drawing = inverter.draw(cell)
        for rect in drawing.rects:
            if rect.layer == "m2":
                assert rect.y0 >= template.EDGE_M2_GAP and rect.y1 <= drawing.height - template.EDGE_M2_GAP


# VIEWS
def test_lef_pins_follow_the_ports_and_cover_every_metal():
    drawing = inverter.draw("boost_inv_1")
    text = lef.write(drawing)
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert pins == list(circuit("boost_inv_1").ports)
    rects = sum(1 for rect in drawing.rects if rect.layer in lef.LEF_LAYERS)
    cuts = len({(rect.layer, rect.x0, rect.y0) for rect in drawing.rects if rect.layer in lef.CUT_LAYERS})
    assert sum(1 for line in text.splitlines() if line.split()[:1] == ["RECT"]) == rects + cuts
    assert "SITE CoreSite ;" in text and f"SIZE {lef.microns(drawing.width)} BY 3.78 ;" in text


def test_pin_without_metal_fails():
    drawing = inverter.draw("boost_inv_1")
    drawing.rects = [rect for rect in drawing.rects if rect.net != "A"]
    with pytest.raises(ValueError, match="pin A has no metal"):
        lef.write(drawing)


def test_unknown_layer_has_no_paint_order(tmp_path):
    drawing = inverter.draw("boost_inv_1")
    drawing.add("m9", 0, 0, 10, 10)
    with pytest.raises(ValueError, match="m9"):
        magic.tcl(drawing, tmp_path, tmp_path)


def test_magic_failure_is_not_a_pass(tmp_path):
    script = tmp_path / "broken.tcl"
    script.write_text("paint nolayer\nquit -noprompt\n")
    with pytest.raises(RuntimeError, match="magic failed"):
        magic.run(script, magic.rcfile(os.environ["PDK_ROOT"]), tmp_path, tmp_path)


def test_via_cuts_are_obstructions_at_their_own_size():
    drawing = inverter.draw("boost_inv_1")
    text = lef.write(drawing)
    obstructions = text[text.index("  OBS"):]
    via = next(rect for rect in drawing.rects if rect.layer == "via1")
    border = lef.MAGIC_VIA_BORDER
    cut = " ".join(lef.microns(value) for value in (via.x0 + border, via.y0 + border, via.x1 - border, via.y1 - border))
    assert "LAYER Via1 ;" in obstructions and f"RECT {cut} ;" in obstructions
    assert "LAYER Via2 ;" in obstructions


# TWO INPUTS A SIDE
# A gate shaped like AND2, for the template's tests only: Y falls through A_N
# or B_N, Y_N through A over B.
def two_input_gate(monkeypatch, tree_fingers=1, extra=False):
    from ibel import circuits
    from ibel.circuits import NMOS, PMOS, Circuit, Device

    tree = [("MT0", "Y", "A_N", "foot0"), ("MT1", "Y", "B_N", "foot0"), ("MT2", "Y_N", "A", "stack"),
            ("MT3", "stack", "B", "foot1")] + ([("MT4", "Y_N", "C", "foot1")] if extra else [])
    devices = (Device("MH0", PMOS, "Y", "PHIB", "VDDP", "VDD", "header"),
               Device("MH1", PMOS, "Y_N", "PHIB", "VDDP", "VDD", "header"),
               *(Device(name, NMOS, drain, gate, source, "VSS", "tree") for name, drain, gate, source in tree),
               Device("MF0", NMOS, "foot0", "PHI", "VSSP", "VSS", "footer"),
               Device("MF1", NMOS, "foot1", "PHI", "VSSP", "VSS", "footer"),
               Device("MBN0", NMOS, "Y", "Y_N", "PHI", "VSS", "boost_n"),
               Device("MBN1", NMOS, "Y_N", "Y", "PHI", "VSS", "boost_n"),
               Device("MBP0", PMOS, "Y", "Y_N", "PHIB", "VDD", "boost_p"),
               Device("MBP1", PMOS, "Y_N", "Y", "PHIB", "VDD", "boost_p"))
    inputs = ("A", "A_N", "B", "B_N") + (("C",) if extra else ())
    ports = (*inputs, "Y", "Y_N", "PHI", "PHIB", "VDDP", "VSSP", "VDD", "VSS")
    monkeypatch.setitem(circuits.CIRCUITS, "test_two", Circuit("test_two", ports, devices))
    monkeypatch.setitem(circuits.SIZE_FAMILY, "test_two", "test_two")
    monkeypatch.setattr(circuits, "BOOST_FAMILIES", circuits.BOOST_FAMILIES + ("test_two",))
    right = [template.Part("MBN1", "boost_n", ("PHI", "Y_N"), "Y"), template.Part("MT2", "tree", ("Y_N", "stack"), "A"),
             template.Part("MT3", "tree", ("stack", "foot1"), "B")]
    right += [template.Part("MT4", "tree", ("Y_N", "foot1"), "C")] if extra else []
    right += [template.Part("MF1", "footer", ("foot1", "VSSP"), "PHI")]
    gate = template.Gate("test_two", {"test_two": 1}, tuple(Pin(name, "INPUT", "SIGNAL") for name in inputs)
                         + inverter.PINS[2:], {
        -1: template.Side("Y", "foot0", (template.Part("MBN0", "boost_n", ("PHI", "Y"), "Y_N"),
                                         template.Part("MT0", "tree", ("Y", "foot0"), "A_N"),
                                         template.Part("MT1", "tree", ("foot0", "Y"), "B_N"),
                                         template.Part("MF0", "footer", ("foot0", "VSSP"), "PHI")),
                          (template.Part("MBP0", "boost_p", ("PHIB", "Y"), "Y_N"),
                           template.Part("MH0", "header", ("Y", "VDDP"), "PHIB"))),
        1: template.Side("Y_N", "foot1", tuple(right),
                         (template.Part("MBP1", "boost_p", ("PHIB", "Y_N"), "Y"),
                          template.Part("MH1", "header", ("Y_N", "VDDP"), "PHIB")))})
    table = {"header": {"w": 0.8, "l": 0.13, "fingers": 1}, "tree": {"w": 0.4 * tree_fingers, "l": 0.24, "fingers": tree_fingers},
             "footer": {"w": 2.4, "l": 0.24, "fingers": 3}, "boost_n": {"w": 1.6, "l": 0.18, "fingers": 2},
             "boost_p": {"w": 1.6, "l": 0.13, "fingers": 2}}
    return gate, {"test_two": table}


def test_two_inputs_a_side_each_get_a_pin_column_the_inner_one_outermost(monkeypatch):
    gate, sizes = two_input_gate(monkeypatch)
    floorplan = template.Floorplan(gate, "test_two", sizes)
    drawing = floorplan.draw()
    labels = {name: rect for name, rect in drawing.labels}
    assert [name for name, _ in drawing.labels][:4] == ["A", "A_N", "B", "B_N"]
    assert labels["A_N"].x0 < labels["B_N"].x0 < floorplan.centre < labels["B"].x0 < labels["A"].x0
    assert labels["B_N"].y0 > labels["A_N"].y0 and labels["B"].y0 > labels["A"].y0  # the outer input starts on row B


def test_three_inputs_a_side_fail_naming_the_limit(monkeypatch):
    gate, sizes = two_input_gate(monkeypatch, extra=True)
    with pytest.raises(GeometryError, match="right tree has 3 inputs; the template wires one or two"):
        template.Floorplan(gate, "test_two", sizes)


def test_a_tree_node_on_two_columns_fails_naming_it(monkeypatch):
    gate, sizes = two_input_gate(monkeypatch, tree_fingers=2)
    with pytest.raises(GeometryError, match="node stack falls on"):
        template.Floorplan(gate, "test_two", sizes)
