"""boost_lat_1 and boost_lat_1_r on the row template: a mux stage on PHI beside its feedback buffer on PHIB.

    mux, each side from the centre outwards
    NMOS  PHI |MBN| out |MBN| PHI  out |EN| load |data| foot |MF| VSSP |MF| foot |stored| hold |EN_N| out
          (the left side takes D_N on top of its load branch and EN below it)
    PMOS  PHIB |MBP| out |MBP| PHIB  out |MH| VDDP

    buffer, each side from the centre outwards
    NMOS  PHIB |MBN| out |MBN| PHIB  out |MT| foot |MF| VSSP
    PMOS  PHI |MBP| out |MBP| PHI  out |MH| VDDP
"""

from ibel.layout import inverter
from ibel.layout.rules import ROW_HEIGHT, SITE_WIDTH
from ibel.layout.shapes import Drawing, Pin
from ibel.layout.template import (
    LANES, PAD_HALF, WIRE_HALF, Floorplan, Gate, Part, Route, Side, channel_wires, rails, row_frame,
)

PINS = (
    Pin("D", "INPUT", "SIGNAL"),
    Pin("D_N", "INPUT", "SIGNAL"),
    Pin("EN", "INPUT", "SIGNAL"),
    Pin("EN_N", "INPUT", "SIGNAL"),
    *inverter.PINS[2:],  # outputs, clocks and supplies as the inverter's
)
MASTERS = {"boost_lat_1": 1, "boost_lat_1_r": 2}  # the clock track that PHI taps
GROUPS = ("header", "tree", "footer", "boost_n", "boost_p")


# MUX ON PHI
# The load branch lies under the header and the hold branch beyond the
# footers, where its gates reach the lanes. Y crosses the cell half way
# between the clock tracks, so that a boost edge pushes it as little as Y_N,
# which stays on Metal1. EN crosses the centre on the bottom Metal2 lane
# between the two EN gates and leaves for its pin along the left input row,
# which is why the left load branch takes D_N on top. EN_N crosses on the low
# channel, Q_N comes from the far end of the buffer on the top one, and Q
# arrives from the buffer next door along lane 1.
def mux_side(number, output, other, data, stored):
    first = 4 * number
    load, hold = f"load{number}", f"hold{number}"
    load_foot, hold_foot = f"foot{number}", f"foot{number + 4}"
    top_gate, bottom_gate = (data, "EN") if number == 0 else ("EN", data)
    if number == 0:
        routes = {"EN": Route("input", "pin"), data: Route("input", "drop", channel="middle"),
                  stored: Route("lane1", "drop", channel="top")}
        extra = (data, 1, "middle")
    else:
        routes = {"EN": Route("input", "drop", channel="bottom"), data: Route("input", "pin"),
                  stored: Route("lane1", "out")}
        extra = ("EN_N", 1, "low")
    routes["EN_N"] = Route("lane2", "drop", channel="low")
    return Side(
        output=output, foot=None,
        nmos=(Part(f"MBN{number}", "boost_n", ("PHI", output), other),
              Part(f"MT{first}", "tree", (output, load), top_gate),
              Part(f"MT{first + 1}", "tree", (load, load_foot), bottom_gate),
              Part(f"MF{number}", "footer", (load_foot, "VSSP"), "PHI"),
              Part(f"MF{number + 4}", "footer", ("VSSP", hold_foot), "PHI"),
              Part(f"MT{first + 3}", "tree", (hold_foot, hold), stored),
              Part(f"MT{first + 2}", "tree", (hold, output), "EN_N")),
        pmos=(Part(f"MBP{number}", "boost_p", ("PHIB", output), other),
              Part(f"MH{number}", "header", (output, "VDDP"), "PHIB")),
        routes=routes, clock_row="row_b" if number == 0 else "row_c", extra_pins=(extra,), columns=2,
    )


MUX = Gate("boost_lat_1", MASTERS, PINS, {-1: mux_side(0, "Y", "Y_N", "D_N", "Q_N"), 1: mux_side(1, "Y_N", "Y", "D", "Q")})


# BUFFER ON PHIB
# Its left side drives Q back into the mux on lane 1 and takes Y_N on row B;
# its right side takes Y on the top channel and drops Q_N from row B beside
# its tree to the low one. A break of two gate positions may move a side's
# tree and footer out from under a second header finger.
# The outer channels lie beside the rails, away from the clock tracks, so
# that Y and Q_N see little more clock than Y_N and Q.
def buffer_side(number, output, other, data, clock_row, route):
    foot = f"foot{number}"
    return Side(
        output=output, foot=None,
        nmos=(Part(f"MBN{number}", "boost_n", ("PHIB", output), other),
              Part(f"MT{number + 6}", "tree", (output, foot), data),
              Part(f"MF{number}", "footer", (foot, "VSSP"), "PHIB")),
        pmos=(Part(f"MBP{number}", "boost_p", ("PHI", output), other),
              Part(f"MH{number}", "header", (output, "VDDP"), "PHI")),
        routes={data: route}, clock_row=clock_row, columns=1, breaks=2,
    )


BUFFER = Gate("boost_lat_1", MASTERS, PINS, {
    -1: buffer_side(2, "Q", "Q_N", "Y_N", "row_b", Route("input", "connector")),
    1: buffer_side(3, "Q_N", "Q", "Y", "row_c", Route("input", "connector")),
}, clocks=("PHIB", "PHI"))


def floorplans(cell, sizes=None):
    mux = Floorplan(MUX, cell, sizes)
    return mux, Floorplan(BUFFER, cell, sizes, origin=mux.width)


def draw(cell, sizes=None):
    mux, buffer = floorplans(cell, sizes)
    drawing = Drawing(cell, mux.width + buffer.width, ROW_HEIGHT, list(PINS))
    row_frame(drawing)
    mux.draw(drawing)
    buffer.draw(drawing)

    # EN down from its left gate to the bottom lane, which the right gate reaches too
    x, row = mux.gate_contacts[-1, "EN"]
    mux.drop(drawing, "EN", x, row, "bottom")

    # Y along row C past the right side's PMOS, to the middle channel, and up from the buffer's right connector
    start = mux.centre + 4 * mux.pitch
    drawing.add("m1", mux.centre, mux.row_c - WIRE_HALF, start, mux.row_c + WIRE_HALF, "Y")
    mux.drop(drawing, "Y", start, mux.row_c, "middle", reach=mux.pitch)
    x, row = buffer.route_ends[1, "Y"]
    buffer.drop(drawing, "Y", x, row, "middle", reach=0)

    # Q_N up from row B beyond the buffer's right PMOS to the top channel
    buffer.drop(drawing, "Q_N", buffer.centre + 3 * buffer.pitch, buffer.row_b, "top", reach=2 * buffer.pitch)

    # Y_N along row B into the buffer's left connector, down to its input row
    x, row = buffer.route_ends[-1, "Y_N"]
    drawing.add("m1", mux.centre, mux.row_b - WIRE_HALF, x + PAD_HALF, mux.row_b + WIRE_HALF, "Y_N")
    drawing.add("m1", x - PAD_HALF, row - WIRE_HALF, x + PAD_HALF, mux.row_b + WIRE_HALF, "Y_N")

    # Q along the buffer's row C to the same column, up to lane 1 and back into the mux
    lane = LANES["lane1"]
    drawing.add("m1", x - PAD_HALF, buffer.row_c - WIRE_HALF, buffer.centre, buffer.row_c + WIRE_HALF, "Q")
    drawing.add("m1", x - PAD_HALF, buffer.row_c - WIRE_HALF, x + PAD_HALF, lane + WIRE_HALF, "Q")
    start, _ = mux.route_ends[1, "Q"]
    drawing.add("m1", start, lane - WIRE_HALF, x + PAD_HALF, lane + WIRE_HALF, "Q")

    channel_wires(drawing, (mux, buffer))
    rails(drawing, mux.phi_track, mux.phib_track)
    order = [pin.name for pin in PINS]
    drawing.labels.sort(key=lambda item: order.index(item[0]))
    return drawing


def cell_sites(table):
    """Width of boost_lat_1 in sites for one [boost_lat_1] sizes table."""
    mux, buffer = floorplans("boost_lat_1", {"boost_lat_1": table})
    return (mux.width + buffer.width) // SITE_WIDTH
