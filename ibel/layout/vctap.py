"""Floorplan of boost_vctap_1, the V_C strap landing, on the kit's CoreSite row.

The cell carries no clock tracks; in a block the power grid draws phi and
phib stripes over it as over kit cells. A vertical Metal4 strap of VSSP lands
on the VSSP rail over the left part of the cell and one of VDDP on the VDDP
rail over the right part, each through a row of Via3 cuts. Below them the
NMOS decoupling (gate on VDDP) fills the lower half and the PMOS (gate on
VSSP) the N-well, with their sources and drains on the Metal1 rails:

    VDDP  ==============================[Via3 x n]===  Metal3 rail, Metal4 pad
    PMOS  VDD |gate| VDD |gate| VDD     gates down to VSSP on Metal2
    NMOS  VSS |gate| VSS |gate| VSS     gates up to VDDP on Metal2
    VSSP  ===[Via3 x n]==============================  Metal3 rail, Metal4 pad
"""

from ibel import circuits
from ibel.layout.rules import (
    CONT, CONT_ACTIV_ENCLOSE, CONT_GATE_SPACE, GATE_ENDCAP, GRID, M1_CONT_ENDCAP, M2_SPACE,
    M4_PITCH, M4_WIDE_SPACE, MAGIC_VIA_BORDER, MN_MIN_AREA, NWELL_BOTTOM, NWELL_ENCLOSE_PDIFF,
    NWELL_SPACE_NDIFF, PC_ACTIV_SPACE, POLY_ACTIV_SPACE, POLY_SPACE, RAIL_HALF, ROW_HEIGHT, SITE_WIDTH,
    TAP_FET_SPACE, TAP_HALF, VIA3_ENDCAP, VIA3_SPACE,
)
from ibel.layout.template import (
    CONT_HALF, EDGE_M2_GAP, M3_RAIL_HALF, PAD_HALF, POLY_PAD_HALF, VDDP_VIA2_Y, VIA_HALF, VIA_M2_END, VIA_M2_HALF,
    VSSP_VIA2_Y, cut_centres, nm, row_frame,
)
from ibel.layout.shapes import Drawing, GeometryError, Pin

CELLS = ("boost_vctap_1",)

PINS = (
    Pin("VDDP", "INOUT", "POWER"),
    Pin("VSSP", "INOUT", "GROUND"),
    Pin("VDD", "INOUT", "POWER", "ABUTMENT"),
    Pin("VSS", "INOUT", "GROUND", "ABUTMENT"),
)

MAX_FINGERS = 4

# VERTICAL PLAN (nm from the VSS edge)
NMOS_BOTTOM = TAP_HALF + TAP_FET_SPACE
PMOS_TOP = ROW_HEIGHT - TAP_HALF - TAP_FET_SPACE
# The Metal3 rails, the Metal2 edge margin and the Via2 heights are the inverter's
VSSP_VIA_Y, VDDP_VIA_Y = VSSP_VIA2_Y, VDDP_VIA2_Y

# Gate contacts sit on a poly bar beyond each device's diffusion.
GATE_ROW = PC_ACTIV_SPACE + CONT // 2
# The sources and drains keep their contacts this far inside the gate side of
# the diffusion, so that their Metal1 clears the gate contact's pad.
GATE_SIDE_KEEP = 45

# HALF SIZES
GATE_M1_HALF = (225, 105)  # wide enough for the Metal1 area rule
# Metal4 pads are only as tall as the Via3 cut, because the mirrored row's
# pads on the same rail face them across the row edge.
M4_PAD_HALF = VIA_HALF

# SIDE MARGINS
SIDE_M1 = 230
SIDE_M2 = 275
SIDE_M4 = 105
# Magic grows pSD 0.18 um around the PMOS diffusion, and the kit's cells take
# their pSD up to 0.16 um past their sides, so the diffusion keeps a pSD
# spacing (pSD.b) more than both from the sides.
SIDE_PSD = 160 + 310 + 180


class Decap:
    """One decoupling device of equal fingers, centred in the cell."""

    def __init__(self, cell, name, size, width, margin):
        fingers = size.get("fingers", 1)
        if not isinstance(fingers, int) or not 1 <= fingers <= MAX_FINGERS:
            raise GeometryError(f"{cell}: {name} has {fingers} fingers; the generator draws 1 to {MAX_FINGERS} (MAX_FINGERS)")
        total, length = nm(size["w"]), nm(size["l"])
        if total % fingers or (total // fingers) % GRID:
            raise GeometryError(f"{cell}: {name} width {size['w']} um does not split into {fingers} fingers on the {GRID} nm grid")
        if length < 130 or length % (2 * GRID):
            raise GeometryError(f"{cell}: {name} length {size['l']} um must be at least 0.13 um on a 10 nm step")
        self.fingers, self.finger_width, self.length = fingers, total // fingers, length
        self.pitch = length + 2 * CONT_GATE_SPACE + CONT
        self.first = (width - fingers * self.pitch) // 2
        if self.first < margin:
            most = ((width - 2 * margin) // fingers - 2 * CONT_GATE_SPACE - CONT) // (2 * GRID) * 2 * GRID
            raise GeometryError(
                f"{cell}: {name} ({fingers} x {length / 1000:.3f} um) does not fit {width // SITE_WIDTH} sites; "
                f"the longest gate that fits is {most / 1000:.3f} um")

    def columns(self):
        return [self.first + k * self.pitch for k in range(self.fingers + 1)]

    def gates(self):
        return [self.first + k * self.pitch + self.pitch // 2 for k in range(self.fingers)]


class Floorplan:
    def __init__(self, cell, sizes=None):
        if cell not in CELLS:
            raise KeyError(f"unknown cell '{cell}'; known cells: {', '.join(CELLS)}")
        self.cell = cell
        table = (sizes or circuits.load_sizes())[circuits.SIZE_FAMILY[cell]]
        self.sites, self.cuts = table["sites"], table["landing_cuts"]
        if not isinstance(self.sites, int) or not isinstance(self.cuts, int) or self.cuts < 1:
            raise GeometryError(f"{cell}: sites and landing_cuts must be whole numbers, landing_cuts at least 1")
        self.width = self.sites * SITE_WIDTH
        self.landing()
        device = circuits.sizes_of(cell, sizes)
        self.nmos = Decap(cell, "decap_n", device["MDN"], self.width, SIDE_M1 + PAD_HALF)
        self.pmos = Decap(cell, "decap_p", device["MDP"], self.width, SIDE_PSD + CONT_HALF + CONT_ACTIV_ENCLOSE)
        self.nmos_top = NMOS_BOTTOM + self.nmos.finger_width
        self.pmos_bottom = PMOS_TOP - self.pmos.finger_width
        self.check_heights()

        # Each gate rises on the finger farthest from its own rail's landing,
        # so that its Via2 stays clear of the Via3 row.
        self.vddp_riser = self.nmos.gates()[0]
        self.vssp_riser = self.pmos.gates()[-1]
        if self.vssp_riser - self.vddp_riser < 2 * VIA_M2_HALF + M2_SPACE:
            raise GeometryError(
                f"{cell}: the VDDP riser on decap_n and the VSSP riser on decap_p are "
                f"{(self.vssp_riser - self.vddp_riser) / 1000:.3f} um apart and need "
                f"{(2 * VIA_M2_HALF + M2_SPACE) / 1000:.3f} um; give decap_n two fingers or longer gates")
        for riser, (low, high) in ((self.vddp_riser, self.pads["VDDP"]), (self.vssp_riser, self.pads["VSSP"])):
            if riser + VIA_M2_END > low and riser - VIA_M2_END < high:
                raise GeometryError(f"{cell}: a gate riser's Via2 falls under a strap landing")

    # STRAP LANDINGS
    def landing(self):
        """Metal4 pads on whole Metal4 tracks: VSSP the leftmost that fits, VDDP the rightmost."""
        span = self.cuts * 2 * VIA_HALF + (self.cuts - 1) * (VIA3_SPACE - 2 * MAGIC_VIA_BORDER)
        length = max(span + 2 * (VIA3_ENDCAP - MAGIC_VIA_BORDER), -(-MN_MIN_AREA // (2 * M4_PAD_HALF * GRID)) * GRID)
        half = -(-length // (2 * GRID)) * GRID
        self.pad_half, self.span = half, span
        left = -(-(half + SIDE_M4) // M4_PITCH) * M4_PITCH
        right = (self.width - half - SIDE_M4) // M4_PITCH * M4_PITCH
        if right - left < 2 * half + M4_WIDE_SPACE:
            raise GeometryError(
                f"{self.cell}: {self.sites} sites leave no room for a VSSP and a VDDP landing of "
                f"{self.cuts} Via3 cuts each on Metal4 tracks {M4_PITCH / 1000:.2f} um apart")
        self.landings = {"VSSP": left, "VDDP": right}
        self.pads = {net: (x - half, x + half) for net, x in self.landings.items()}

    def check_heights(self):
        if self.nmos_top > NWELL_BOTTOM - NWELL_SPACE_NDIFF:
            raise GeometryError(f"{self.cell}: decap_n finger wider than the space below the N-well allows (NW.d)")
        if self.pmos_bottom < NWELL_BOTTOM + NWELL_ENCLOSE_PDIFF:
            raise GeometryError(f"{self.cell}: decap_p finger wider than the N-well allows (NW.c)")
        need = 2 * (POLY_ACTIV_SPACE + 2 * POLY_PAD_HALF) + POLY_SPACE
        if self.pmos_bottom - self.nmos_top < need:
            raise GeometryError(
                f"{self.cell}: sizes do not fit the 3.78 um row: the two gate bars need {need / 1000:.3f} um between "
                f"decap_n and decap_p, and they leave {(self.pmos_bottom - self.nmos_top) / 1000:.3f} um")
        if min(self.nmos.finger_width, self.pmos.finger_width) < GATE_SIDE_KEEP + 2 * CONT_ACTIV_ENCLOSE + CONT:
            raise GeometryError(f"{self.cell}: a decap finger is too narrow for a contact")

    # DRAWING
    def draw(self):
        width = self.width
        drawing = Drawing(self.cell, width, ROW_HEIGHT, list(PINS))

        row_frame(drawing)

        # decoupling devices
        edge = CONT_HALF + CONT_ACTIV_ENCLOSE
        for device, pmos in ((self.nmos, False), (self.pmos, True)):
            layer, contact = ("pdiff", "pdc") if pmos else ("ndiff", "ndc")
            bulk, gate_net = ("VDD", "VSSP") if pmos else ("VSS", "VDDP")
            low, high = (self.pmos_bottom, PMOS_TOP) if pmos else (NMOS_BOTTOM, self.nmos_top)
            columns, gates = device.columns(), device.gates()
            drawing.add(layer, columns[0] - edge, low, columns[-1] + edge, high)
            if pmos:
                cuts = cut_centres(low + GATE_SIDE_KEEP, high, f"{self.cell} decap_p")
            else:
                cuts = cut_centres(low, high - GATE_SIDE_KEEP, f"{self.cell} decap_n")
            for x in columns:
                for y in cuts:
                    drawing.box(contact, x, y, CONT_HALF, CONT_HALF, bulk)
                if pmos:
                    drawing.add("m1", x - PAD_HALF, cuts[0] - CONT_HALF - M1_CONT_ENDCAP, x + PAD_HALF, ROW_HEIGHT, bulk)
                else:
                    drawing.add("m1", x - PAD_HALF, 0, x + PAD_HALF, cuts[-1] + CONT_HALF + M1_CONT_ENDCAP, bulk)

            # gates and the bar that joins them beyond the diffusion
            half = device.length // 2
            if pmos:
                bar = (low - POLY_ACTIV_SPACE - 2 * POLY_PAD_HALF, low - POLY_ACTIV_SPACE)
                reach = (bar[0], high + GATE_ENDCAP)
                row = low - GATE_ROW
            else:
                bar = (high + POLY_ACTIV_SPACE, high + POLY_ACTIV_SPACE + 2 * POLY_PAD_HALF)
                reach = (low - GATE_ENDCAP, bar[1])
                row = high + GATE_ROW
            for x in gates:
                drawing.add("poly", x - half, reach[0], x + half, reach[1], gate_net)
            end = max(half, POLY_PAD_HALF)
            drawing.add("poly", gates[0] - end, bar[0], gates[-1] + end, bar[1], gate_net)

            # one contact, under the riser to the gate's rail
            x = self.vssp_riser if pmos else self.vddp_riser
            drawing.box("pc", x, row, CONT_HALF, CONT_HALF, gate_net)
            drawing.box("m1", x, row, *GATE_M1_HALF, gate_net)
            drawing.box("via1", x, row, VIA_HALF, VIA_HALF, gate_net)
            if pmos:
                drawing.add("m2", x - VIA_M2_HALF, EDGE_M2_GAP, x + VIA_M2_HALF, row + VIA_M2_END, gate_net)
                drawing.add("m2", x - VIA_M2_END, EDGE_M2_GAP, x + VIA_M2_END, EDGE_M2_GAP + 2 * VIA_M2_HALF, gate_net)
                drawing.box("via2", x, VSSP_VIA_Y, VIA_HALF, VIA_HALF, gate_net)
            else:
                drawing.add("m2", x - VIA_M2_HALF, row - VIA_M2_END, x + VIA_M2_HALF, ROW_HEIGHT - EDGE_M2_GAP, gate_net)
                drawing.add("m2", x - VIA_M2_END, ROW_HEIGHT - EDGE_M2_GAP - 2 * VIA_M2_HALF, x + VIA_M2_END,
                            ROW_HEIGHT - EDGE_M2_GAP, gate_net)
                drawing.box("via2", x, VDDP_VIA_Y, VIA_HALF, VIA_HALF, gate_net)

        # strap landings: a row of Via3 cuts on each rail under a Metal4 pad
        for net, y in (("VSSP", VSSP_VIA_Y), ("VDDP", VDDP_VIA_Y)):
            centre = self.landings[net]
            first = centre - self.span // 2 + VIA_HALF
            for k in range(self.cuts):
                x = first + k * (2 * VIA_HALF + VIA3_SPACE - 2 * MAGIC_VIA_BORDER)
                drawing.box("via3", x, y, VIA_HALF, VIA_HALF, net)
            low, high = self.pads[net]
            drawing.add("m4", low, y - M4_PAD_HALF, high, y + M4_PAD_HALF, net)

        # Metal3 rails
        drawing.add("m3", 0, -M3_RAIL_HALF, width, M3_RAIL_HALF, "VSSP")
        drawing.add("m3", 0, ROW_HEIGHT - M3_RAIL_HALF, width, ROW_HEIGHT + M3_RAIL_HALF, "VDDP")

        # port labels, in the schematic's order
        drawing.label("VDDP", "m3", 0, ROW_HEIGHT - M3_RAIL_HALF, width, ROW_HEIGHT)
        drawing.label("VSSP", "m3", 0, 0, width, M3_RAIL_HALF)
        drawing.label("VDD", "m1", 0, ROW_HEIGHT - RAIL_HALF, width, ROW_HEIGHT)
        drawing.label("VSS", "m1", 0, 0, width, RAIL_HALF)
        return drawing


def draw(cell, sizes=None):
    return Floorplan(cell, sizes).draw()
