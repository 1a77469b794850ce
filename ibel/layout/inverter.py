"""boost_inv_1 and boost_inv_1_r on the row template.

    NMOS  VSSP |MF0 PHI| foot0 |MT0 A| Y |MBN0 Y_N| PHI |MBN1 Y| Y_N |MT1 A_N| foot1 |MF1 PHI| VSSP
    PMOS                VDDP |MH0 PHIB| Y |MBP0 Y_N| PHIB |MBP1 Y| Y_N |MH1 PHIB| VDDP
"""

from ibel.layout.rules import SITE_WIDTH
from ibel.layout.shapes import Pin
from ibel.layout.template import MAX_FINGERS, Floorplan, Gate, Part, Side  # noqa: F401, MAX_FINGERS for the tests

PINS = (
    Pin("A", "INPUT", "SIGNAL"),
    Pin("A_N", "INPUT", "SIGNAL"),
    Pin("Y", "OUTPUT", "SIGNAL"),
    Pin("Y_N", "OUTPUT", "SIGNAL"),
    Pin("PHI", "INPUT", "CLOCK"),
    Pin("PHIB", "INPUT", "CLOCK"),
    Pin("VDDP", "INOUT", "POWER"),
    Pin("VSSP", "INOUT", "GROUND"),
    Pin("VDD", "INOUT", "POWER", "ABUTMENT"),
    Pin("VSS", "INOUT", "GROUND", "ABUTMENT"),
)


def side(number, output, other, data):
    foot = f"foot{number}"
    return Side(
        output=output, foot=foot,
        nmos=(Part(f"MBN{number}", "boost_n", ("PHI", output), other),
              Part(f"MT{number}", "tree", (output, foot), data),
              Part(f"MF{number}", "footer", (foot, "VSSP"), "PHI")),
        pmos=(Part(f"MBP{number}", "boost_p", ("PHIB", output), other),
              Part(f"MH{number}", "header", (output, "VDDP"), "PHIB")),
    )


INVERTER = Gate(
    family="boost_inv_1",
    masters={"boost_inv_1": 1, "boost_inv_1_r": 2},  # the clock track that PHI taps
    pins=PINS,
    sides={-1: side(0, "Y", "Y_N", "A"), 1: side(1, "Y_N", "Y", "A_N")},
)
MASTERS = INVERTER.masters
GROUPS = ("header", "tree", "footer", "boost_n", "boost_p")


def draw(cell, sizes=None):
    return Floorplan(INVERTER, cell, sizes).draw()


def cell_sites(table):
    """Width of boost_inv_1 in sites for one [boost_inv_1] sizes table."""
    return Floorplan(INVERTER, "boost_inv_1", {"boost_inv_1": table}).width // SITE_WIDTH
