import copy
import re
import subprocess
import sys

import pytest

from ibel.circuits import ROOT, circuit, load_sizes
from ibel.layout import latch, lef, template
from ibel.layout.shapes import GeometryError

CELLS = tuple(latch.MASTERS)


def sizes_with(**groups):
    """The committed sizes with some latch groups changed, each as {key: value}."""
    sizes = copy.deepcopy(load_sizes())
    for group, change in groups.items():
        sizes["boost_lat_1"][group] = dict(sizes["boost_lat_1"][group], **change)
    return sizes


def device_names(gate):
    return {part.name for side in gate.sides.values() for part in side.nmos + side.pmos}


# DESCRIPTION
def test_the_two_stages_hold_every_device_of_the_circuit_once():
    mux, buffer = device_names(latch.MUX), device_names(latch.BUFFER)
    assert not mux & buffer
    assert mux | buffer == {device.name for device in circuit("boost_lat_1").devices}


def test_every_part_has_the_schematic_nets_and_group():
    devices = {device.name: device for device in circuit("boost_lat_1").devices}
    for gate in (latch.MUX, latch.BUFFER):
        for side in gate.sides.values():
            for part in side.nmos + side.pmos:
                device = devices[part.name]
                assert set(part.nets) == {device.drain, device.source}, part.name
                assert part.gate == device.gate and part.size == device.size, part.name


@pytest.mark.parametrize("group", latch.GROUPS)
@pytest.mark.parametrize("length", [0.13, 0.18, 0.24, 0.30])
def test_every_length_of_every_group_draws(group, length):
    drawing = latch.draw("boost_lat_1", sizes_with(**{group: {"l": length}}))
    lengths = {rect.x1 - rect.x0 for rect in drawing.rects if rect.layer == "poly" and rect.y0 < 500}
    assert round(length * 1000) in lengths or group in ("header", "boost_p")
    assert drawing.width % 480 == 0


@pytest.mark.parametrize("length, limit", [(0.125, "shortest length of the Boost gates, 0.13 um"),
                                           (0.305, "longest length of the Boost gates, 0.30 um"),
                                           (0.1825, "off the kit's 5 nm grid")])
@pytest.mark.parametrize("group", latch.GROUPS)
def test_length_just_past_each_limit_fails_naming_it(group, length, limit):
    with pytest.raises(GeometryError, match=f"boost_lat_1: {group}: l = {length} um is .*{limit}"):
        latch.draw("boost_lat_1", sizes_with(**{group: {"l": length}}))


def test_two_tree_fingers_fail_naming_the_node():
    with pytest.raises(GeometryError, match="node load0 falls on 3 columns"):
        latch.draw("boost_lat_1", sizes_with(tree={"w": 0.8, "fingers": 2}))


def test_footer_fingers_past_one_fail_naming_the_node():
    with pytest.raises(GeometryError, match="node foot. falls on 2 columns"):
        latch.draw("boost_lat_1", sizes_with(footer={"w": 1.6, "fingers": 2}))


def test_tree_just_past_its_widest_fails_naming_the_drop_then_the_row():
    latch.draw("boost_lat_1", sizes_with(tree={"w": 0.40}))
    with pytest.raises(GeometryError, match="takes EN from its row down or up to the bottom channel"):
        latch.draw("boost_lat_1", sizes_with(tree={"w": 0.42}))
    with pytest.raises(GeometryError, match="do not fit the 3.78 um row"):
        latch.draw("boost_lat_1", sizes_with(tree={"w": 0.50}))


def test_same_cell_twice_gives_identical_tcl(tmp_path):
    texts = []
    for run in range(2):
        result = subprocess.run([sys.executable, "-m", "ibel.layout.build", "--out", str(tmp_path / f"out{run}"),
                                 "--tcl-only", *CELLS], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        texts.append([(tmp_path / f"out{run}" / "tcl" / f"{cell}.tcl").read_text().replace(f"out{run}", "out")
                      for cell in CELLS])
    assert texts[0] == texts[1]


# ROUTES
def with_route(side, net, route):
    sides = dict(latch.MUX.sides)
    sides[side] = template.Side(**{**sides[side].__dict__, "routes": {**sides[side].routes, net: route}})
    return template.Gate(latch.MUX.family, latch.MUX.masters, latch.MUX.pins, sides)


def test_an_input_without_a_route_fails_naming_it():
    sides = dict(latch.MUX.sides)
    routes = {net: route for net, route in sides[-1].routes.items() if net != "D_N"}
    sides[-1] = template.Side(**{**sides[-1].__dict__, "routes": routes})
    gate = template.Gate(latch.MUX.family, latch.MUX.masters, latch.MUX.pins, sides)
    with pytest.raises(GeometryError, match="left side gives no route for D_N"):
        template.Floorplan(gate, "boost_lat_1")


def test_a_pin_column_past_the_pin_region_fails_naming_it():
    gate = with_route(1, "D", template.Route("input", "pin", rank=2))
    with pytest.raises(GeometryError, match="pin-region column 2 is past the 2 columns a side"):
        template.Floorplan(gate, "boost_lat_1")


def test_an_unknown_row_channel_or_exit_fails_naming_it():
    for route, message in ((template.Route("lane3", "drop", channel="top"), "asks for row lane3"),
                           (template.Route("lane2", "drop", channel="centre"), "no Metal3 channel or lane 'centre'"),
                           (template.Route("lane2", "jump"), "exit 'jump'")):
        with pytest.raises(GeometryError, match=message):
            template.Floorplan(with_route(-1, "EN_N", route), "boost_lat_1").draw()


def test_a_drop_with_no_room_fails_naming_the_net():
    floorplan = template.Floorplan(latch.MUX, "boost_lat_1")
    drawing = floorplan.draw()
    with pytest.raises(GeometryError, match="takes Y_N from its row down or up to the low channel"):
        floorplan.drop(drawing, "Y_N", floorplan.centre, floorplan.row_b, "low", reach=0)  # on the PHI riser


def test_two_nets_in_one_channel_fail_naming_both():
    mux, buffer = latch.floorplans("boost_lat_1")
    mux.channel_points = {("EN", "top"): [1000, 9000], ("EN_N", "top"): [5000, 12000]}
    buffer.channel_points = {}
    drawing = template.Drawing("boost_lat_1", 30000, 3780)
    with pytest.raises(GeometryError, match="EN_N and EN both need the top channel"):
        template.channel_wires(drawing, (mux, buffer))


def test_a_channel_net_with_one_drop_fails():
    mux, _ = latch.floorplans("boost_lat_1")
    mux.channel_points = {("Y", "middle_low"): [1000]}
    with pytest.raises(GeometryError, match="Y reaches the middle_low channel at one point only"):
        template.channel_wires(template.Drawing("boost_lat_1", 30000, 3780), (mux,))


# CELL
@pytest.mark.parametrize("header", [1, 2])
def test_the_buffer_takes_both_header_finger_counts_and_a_long_break_leaves_an_empty_column(header):
    floorplan = template.Floorplan(latch.BUFFER, "boost_lat_1",
                                   sizes_with(header={"w": 0.8 * header, "fingers": header}))
    nets = floorplan.sides[1][0].nets
    assert (None in nets) == (header == 2)


def test_a_two_finger_header_leaves_y_no_way_to_its_channel():
    with pytest.raises(GeometryError, match="takes Y from its row down or up to the middle channel"):
        latch.draw("boost_lat_1", sizes_with(header={"w": 1.6, "fingers": 2}))


def test_a_footer_contact_on_its_own_output_row_inside_the_output_fails():
    sides = dict(latch.BUFFER.sides)
    sides[1] = template.Side(**{**sides[1].__dict__, "clock_row": "row_b", "breaks": 1})
    gate = template.Gate(latch.BUFFER.family, latch.BUFFER.masters, latch.BUFFER.pins, sides, latch.BUFFER.clocks)
    with pytest.raises(GeometryError, match="MF3's gate contact meets Q_N's row"):
        template.Floorplan(gate, "boost_lat_1", sizes_with(header={"w": 1.6, "fingers": 2}))


def test_masters_differ_only_in_via2_and_clock_nets():
    plain, swapped = (latch.draw(cell) for cell in CELLS)

    def shapes(drawing, keep):
        return sorted((rect.layer, rect.x0, rect.y0, rect.x1, rect.y1) for rect in drawing.rects if keep(rect))

    assert shapes(plain, lambda rect: rect.layer != "via2") == shapes(swapped, lambda rect: rect.layer != "via2")
    assert shapes(plain, lambda rect: rect.layer == "via2") != shapes(swapped, lambda rect: rect.layer == "via2")


def test_every_port_is_labelled_once_in_schematic_order():
    for cell in CELLS:
        drawing = latch.draw(cell)
        assert [name for name, _ in drawing.labels] == list(circuit(cell).ports)


def test_internal_nets_carry_no_label_and_no_lef_pin():
    drawing = latch.draw("boost_lat_1")
    names = {name for name, _ in drawing.labels}
    assert not names & {"Q", "Q_N", "load0", "hold0", "foot0"}
    text = lef.write(drawing)
    assert not re.search(r"PIN (Q|Q_N)\b", text)


def test_rails_and_tracks_run_the_full_width():
    drawing = latch.draw("boost_lat_1")
    rails = {(rect.layer, rect.net) for rect in drawing.rects if rect.x0 == 0 and rect.x1 == drawing.width}
    assert {("m1", "VDD"), ("m1", "VSS"), ("m3", "VDDP"), ("m3", "VSSP"), ("m3", "PHI"), ("m3", "PHIB")} <= rails
    assert drawing.width == latch.cell_sites(load_sizes()["boost_lat_1"]) * 480


def test_the_buffer_taps_the_other_clock_track():
    mux, buffer = latch.floorplans("boost_lat_1")
    assert (mux.nc, buffer.nc) == ("PHI", "PHIB")
    assert (mux.phi_track, mux.phib_track) == (buffer.phib_track, buffer.phi_track)
