"""Row template of a Boost gate on the kit's CoreSite row, drawn from a description of its two sides.

Both masters of a gate share every shape except the Via2 cuts that tie PHI
and PHIB to clock tracks 1 and 2. The cell is drawn about a centre column
that holds the boost sources (PHI below, PHIB above). The boost pair, the
trees and their footers go outwards on each side, Y on the left and Y_N on
the right, so that both outputs see the same wiring next to them. A device
of several fingers alternates its two nets along the chain, and a diffusion
break takes the place of a gate wherever the next device cannot share the
last contact column. Columns are one pitch apart: the longest gate of the
cell and a contact between gates, with 10 nm to spare so that the input gate
contacts can sit just above the tree beside taller neighbours.
"""

import itertools
from dataclasses import dataclass, field

from ibel import circuits
from ibel.layout.rules import (
    ACTIV_EXTENSION, CONT, CONT_ACTIV_ENCLOSE, CONT_GATE_SPACE, CONT_SPACE, GATE_ENDCAP, GRID, M1_CONT_ENDCAP,
    M1_MIN_AREA, M1_SPACE, M2_SPACE, MAGIC_VIA_BORDER, MN_MIN_AREA, NWELL_BOTTOM, NWELL_ENCLOSE_PDIFF,
    NWELL_OVERHANG, NWELL_SPACE_NDIFF, NWELL_TOP, POLY_SPACE, PSD_NFET_GATE_SPACE, RAIL_HALF,
    ROW_HEIGHT, SITE_WIDTH, TAP_FIRST, TAP_HALF, TAP_PITCH, TAP_PSD_GROWTH, VIA,
)
from ibel.layout.shapes import Drawing, GeometryError, snap_down

MAX_FINGERS = 3
PITCH_SPARE = 10  # nm on top of the longest gate and its contact clearances

# VERTICAL PLAN (nm from the VSS edge)
NMOS_BOTTOM = TAP_HALF + TAP_PSD_GROWTH + PSD_NFET_GATE_SPACE  # NMOS gates clear the tap's pSD
PMOS_TOP = 2990
# Clock tracks are narrow and sit on Metal3 routing tracks (0.42 um pitch from
# the VSS edge), so that each blocks only its own routing track in a block.
TRACKS = {1: 1260, 2: 2520}
TRACK_HALF = 110
# Each foot runs on Metal3 between the clock tracks, so that it couples to
# both clocks alike in either master. The wire sits 40 nm above half way
# because the foot's Metal2 risers cross track 1 only; extraction of both
# masters puts the balance there.
FOOT_Y = 1930
# Metal2 keeps half a spacing inside the row edges, because the next row is
# a mirror image and its Metal2 and Via2 meet ours there. The Metal3 rails are
# wide enough to take a Via2 inside that margin.
EDGE_M2_GAP = 105
M3_RAIL_HALF = 310
VSSP_VIA2_Y = EDGE_M2_GAP + 100
VDDP_VIA2_Y = ROW_HEIGHT - VSSP_VIA2_Y

# Contact rows between the NMOS and PMOS, above the tallest NMOS, and the
# A and A_N contacts just above the tree
ROW_B = 270  # via pads on row B clear the tallest NMOS contact pads
ROW_C = 640
ROW_INPUT = 240
ROW_TOP = 240  # above PMOS_TOP

# Tree gates of a side with routes may take their contacts on two lanes above
# row C, where no PMOS lies over them, and leave the side along them.
LANES = {"lane1": 2300, "lane2": 2680}
# Metal3 channels between the rails and the clock tracks, for nets that cross
# a stage's centre: one below track 1, two between the tracks or one half way
# between them, and one above track 2. A wire half way between the tracks
# couples to both clocks alike, so that an output routed there takes little
# differential from a boost edge. The bottom lane is Metal2 under the VSSP
# rail, below every riser of a stage's centre, where the rail shields it from the
# clock tracks.
CHANNELS = {"low": 730, "middle_low": 1680, "middle": 1890, "middle_high": 2090, "top": 3050, "bottom": 205}
BOTTOM = "bottom"
CHANNEL_HALF = 100
PIN_BOTTOM = 400  # a pin column of a side with routes runs down to here
M2_MIN_LENGTH = 720  # a Metal2 stub of one wire width meets the area rule
# A side with routes drops Metal2 between its gates, which needs this pitch
# whatever its gates' lengths.
ROUTED_PITCH = 630

# HALF SIZES
PAD_HALF = 145  # Metal1 over diffusion contacts, wide enough for the area rule
VIA_M1_HALF = (145, 105)  # Metal1 endcap along x
VIA_M2_HALF = 100  # Metal2 across a vertical wire
VIA_M2_END = 145
POLY_PAD_HALF = 150
GATE_M1_HALF = (130, 80)
WIRE_HALF = 80
CONT_HALF = CONT // 2
VIA_HALF = VIA // 2 + MAGIC_VIA_BORDER
VIA_SPACE = 220  # V1.b, V2.b

# Columns outside the chains on each side: the PHI riser one gate pitch out,
# the A or A_N pin column a pitch beyond it, and the PHIB riser outermost.
PIN_STEP = 520
PHIB_STEP = 420
SIDE_MARGIN = 375  # Metal2 0.275 um from the cell sides
# The boost sources' contacts stay in the outer part of the diffusion, away
# from the output rows, so that row B (Y_N) does not see more PHI than row C
# (Y) sees PHIB.
CLOCK_CONTACT_SPAN = 500

# ROLES
# Each device of a gate plays one role in the template, which sets how its
# gate is wired: boost gates run straight from the NMOS to the PMOS, tree
# gates meet on the side's input, footer gates on PHI and header gates on PHIB.
NMOS_ROLES = ("boost_n", "tree", "footer")
PMOS_ROLES = ("boost_p", "header")


def nm(value_um):
    return int(round(value_um * 1000))


@dataclass(frozen=True)
class Part:
    """One device of a side, as a gate's description gives it."""
    name: str  # as in the schematic
    role: str
    nets: tuple  # the two diffusion nets, the one towards the centre first
    gate: str
    group: str = ""  # key in the sizes table; the role where empty

    @property
    def size(self):
        return self.group or self.role


@dataclass(frozen=True)
class Route:
    """Where a tree input of a side with routes takes its gate contact, and how it leaves it."""
    row: str  # "input", "lane1" or "lane2"
    exit: str  # "pin", "drop" (to a Metal3 channel or up to a lane), "out" (joined by the cell) or "connector"
    rank: int = 0  # the pin-region column of a pin or connector, counted outwards
    channel: str = ""  # of a drop: a channel, or a lane that the cell joins further


@dataclass(frozen=True)
class Side:
    output: str
    foot: str  # None where every foot is a single diffusion column and needs no wire
    nmos: tuple  # Parts from the centre outwards
    pmos: tuple
    routes: dict = field(default_factory=dict)  # input net: Route; empty for the two-input wiring
    clock_row: str = "row_c"  # the row of the footer contacts and their clock wire
    extra_pins: tuple = ()  # (net, rank, channel) pins that reach a Metal3 channel only
    columns: int = 0  # pin-region columns of a side with routes
    breaks: int = 1  # the longest diffusion break, in gate positions

    @property
    def inputs(self):
        """The tree's gate nets, from the centre outwards, each wired out to a pin column beyond the chains."""
        return tuple(dict.fromkeys(part.gate for part in self.nmos if part.role == "tree"))


@dataclass(frozen=True)
class Gate:
    """A Boost gate on the template: its masters, pins and two sides (-1 left, 1 right)."""
    family: str  # its table in the sizes file
    masters: dict  # cell name: the clock track that PHI taps
    pins: tuple
    sides: dict
    clocks: tuple = ("PHI", "PHIB")  # of the boost NMOS sources and footers, and of the boost PMOS and headers


@dataclass(frozen=True)
class Device:
    name: str
    group: str
    role: str
    nets: tuple  # the two diffusion nets
    gate: str
    fingers: int
    width: int  # of one finger, nm
    length: int  # nm


@dataclass(frozen=True)
class Chain:
    """One side of a diffusion chain, from the centre column outwards."""
    nets: tuple  # net of each contact column
    slots: tuple  # Device of each gate between two columns, or None for a diffusion break


def group_sizes(cell, family, sizes=None):
    """Finger count, finger width and length of each device group."""
    table = circuits.sizes_of(cell, sizes)
    groups, lengths = {}, {}
    for device in circuits.circuit(cell).devices:
        size = table[device.name]
        fingers = size.get("fingers", 1)
        if not isinstance(fingers, int) or not 1 <= fingers <= MAX_FINGERS:
            raise GeometryError(
                f"{cell}: {device.size} has {fingers} fingers; the generator draws 1 to {MAX_FINGERS} (MAX_FINGERS)")
        total = nm(size["w"])
        if total % fingers or (total // fingers) % GRID:
            raise GeometryError(
                f"{cell}: {device.size} width {size['w']} um does not split into {fingers} fingers "
                f"on the {GRID} nm grid")
        length = size.get("l")
        if isinstance(length, bool) or not isinstance(length, (int, float)):
            raise GeometryError(f"{cell}: {device.size} needs a length l in um, got {length!r}")
        groups[device.size] = (fingers, total // fingers, nm(length))
        lengths[device.size] = {"l": length}
    try:
        circuits.check_lengths(family, lengths)
    except ValueError as error:
        raise GeometryError(f"{cell}: {str(error).removeprefix(family + ' ')}") from None
    return groups


def chain_options(devices, start, breaks=1):
    """Every way to lay a side's devices out from the centre net `start`.

    A device whose nets include the last column's net continues the
    diffusion; any other starts after a break, from either of its nets. A
    break may also be put in on purpose before the tree, the header or the
    footer, to move it one column out. With breaks = 2 a break may be two gate
    positions long, with an empty column (net None) in it.
    """
    results = []

    def walk(index, nets, slots):
        if index == len(devices):
            results.append(Chain(tuple(nets), tuple(slots)))
            return
        device = devices[index]
        current = nets[-1]
        starts = [(False, current)] if current in device.nets else []
        if index > 0:
            starts += [(length, net) for length in range(1, breaks + 1) for net in device.nets]
        for broken, first in starts:
            new_nets, new_slots = list(nets), list(slots)
            for gap in range(broken):
                new_slots.append(None)
                new_nets.append(first if gap == broken - 1 else None)
            net = first
            for _ in range(device.fingers):
                net = device.nets[1] if net == device.nets[0] else device.nets[0]
                new_slots.append(device)
                new_nets.append(net)
            walk(index + 1, new_nets, new_slots)

    walk(0, [start], [])
    return results


def cut_centres(low, high, what):
    """Contact centres in a diffusion span, centred, at the minimum pitch."""
    room = high - low - 2 * CONT_ACTIV_ENCLOSE
    if room < CONT:
        raise GeometryError(f"{what}: diffusion {(high - low) / 1000:.3f} um is too narrow for a contact")
    count = (room + CONT_SPACE) // (CONT + CONT_SPACE)
    total = count * CONT + (count - 1) * CONT_SPACE
    first = low + CONT_ACTIV_ENCLOSE + snap_down((room - total) // 2) + CONT_HALF
    return [first + k * (CONT + CONT_SPACE) for k in range(count)]


class Floorplan:
    def __init__(self, gate, cell, sizes=None, origin=0):
        if cell not in gate.masters:
            raise KeyError(f"unknown cell '{cell}'; known cells: {', '.join(sorted(gate.masters))}")
        self.gate = gate
        self.cell = cell
        self.nc, self.pc = gate.clocks
        tracks = {"PHI": TRACKS[gate.masters[cell]], "PHIB": TRACKS[3 - gate.masters[cell]]}
        self.phi_track = tracks[self.nc]
        self.phib_track = tracks[self.pc]
        self.channel_points = {}  # (net, channel): Metal2 drop positions
        self.route_ends = {}  # (side, net): (x, y) where a route leaves for the cell to join
        self.gate_contacts = {}  # (side, net): (x, y) of each routed input's gate contact
        self.groups = group_sizes(cell, gate.family, sizes)
        self.devices = {side: self.side_devices(side) for side in (-1, 1)}

        # The pitch follows the longest gate of the cell, so that NMOS and PMOS
        # columns stay one above the other.
        self.longest = max(size[2] for size in self.groups.values())
        self.pitch = 2 * CONT_GATE_SPACE + CONT + self.longest + PITCH_SPARE
        if any(description.routes for description in gate.sides.values()):
            self.pitch = max(self.pitch, ROUTED_PITCH)
        boost = {role: {device.fingers for device in self.of_role(role)} for role in ("boost_n", "boost_p")}
        if len(boost["boost_n"] | boost["boost_p"]) != 1:
            raise GeometryError(
                f"{cell}: boost_n has {min(boost['boost_n'])} fingers and boost_p {min(boost['boost_p'])}; "
                f"the boost pair's gates run as straight poly from NMOS to PMOS, so both need the same count")

        for side, description in gate.sides.items():
            if description.routes:
                missing = [net for net in description.inputs if net not in description.routes]
                if missing:
                    raise GeometryError(f"{cell}: the {'left' if side < 0 else 'right'} side gives no route for "
                                        f"{missing[0]}")
                continue
            if len(description.inputs) not in (1, 2):
                raise GeometryError(f"{cell}: the {'left' if side < 0 else 'right'} tree has {len(description.inputs)} "
                                    f"inputs; the template wires one or two tree inputs a side")
        self.input_count = max(description.columns if description.routes else len(description.inputs)
                               for description in gate.sides.values())

        self.width_of = {role: max(device.width for device in self.of_role(role)) for role in NMOS_ROLES + PMOS_ROLES}
        self.nmos_top = NMOS_BOTTOM + max(self.width_of[role] for role in NMOS_ROLES)
        self.tree_top = NMOS_BOTTOM + self.width_of["tree"]
        self.row_input = self.tree_top + ROW_INPUT
        # Row B runs over the right-hand tree, above the A_N contacts
        self.row_b = max(self.nmos_top + ROW_B, self.row_input + WIRE_HALF + M1_SPACE + VIA_M1_HALF[1])
        self.row_c = self.row_b + ROW_C - ROW_B
        self.row_top = PMOS_TOP + ROW_TOP
        self.check_heights()

        # CHAINS
        self.sides = {}
        for side in (-1, 1):
            self.sides[side] = self.choose(side)
        reach = max(max(len(chain.nets) for chain in pair) - 1 for pair in self.sides.values())
        self.reach = reach
        half = reach * self.pitch + self.pitch + self.input_count * PIN_STEP + PHIB_STEP + SIDE_MARGIN
        self.width = -(-(2 * half) // SITE_WIDTH) * SITE_WIDTH
        self.origin = origin
        self.centre = origin + self.width // 2
        self.phi_riser = {side: self.centre + side * (reach + 1) * self.pitch for side in (-1, 1)}
        # The inner input runs on the input row to the outer pin column, under
        # the inner pin column, which the outer input reaches on row B.
        self.pin_column = {}
        for side, description in gate.sides.items():
            inputs = description.inputs
            if description.routes:
                for net, route in description.routes.items():
                    if route.exit in ("pin", "connector"):
                        self.pin_column[side, net] = self.rank_column(side, route.rank)
                for net, rank, _ in description.extra_pins:
                    self.pin_column[side, net] = self.rank_column(side, rank)
                continue
            for rank, net in enumerate(inputs):
                self.pin_column[side, net] = self.phi_riser[side] + side * (len(inputs) - rank) * PIN_STEP
        self.phib_riser = {side: self.phi_riser[side] + side * (self.input_count * PIN_STEP + PHIB_STEP)
                           for side in (-1, 1)}

    def rank_column(self, side, rank):
        if not 0 <= rank < self.input_count:
            raise GeometryError(f"{self.cell}: pin-region column {rank} is past the {self.input_count} columns a side")
        return self.phi_riser[side] + side * (rank + 1) * PIN_STEP

    # SIDES
    def side_devices(self, side):
        """The NMOS and PMOS devices of one side, from the centre outwards, sized."""
        description = self.gate.sides[side]

        def device(part):
            fingers, width, length = self.groups[part.size]
            return Device(part.name, part.size, part.role, part.nets, part.gate, fingers, width, length)

        return [device(part) for part in description.nmos], [device(part) for part in description.pmos]

    def of_role(self, role):
        found = [device for nmos, pmos in self.devices.values() for device in nmos + pmos if device.role == role]
        if not found:
            raise GeometryError(f"{self.cell}: the description has no {role}")
        return found

    def choose(self, side):
        """The narrowest pair of NMOS and PMOS chains whose wiring does not collide."""
        nmos, pmos = self.devices[side]
        problems = []
        candidates = []
        breaks = self.gate.sides[side].breaks
        for order, (n_chain, p_chain) in enumerate(itertools.product(chain_options(nmos, self.nc, breaks),
                                                                     chain_options(pmos, self.pc, breaks))):
            problem = self.collision(side, n_chain, p_chain)
            if problem:
                problems.append(problem)
                continue
            candidates.append((max(len(n_chain.nets), len(p_chain.nets)), order, (n_chain, p_chain)))
        if not candidates:
            raise GeometryError(f"{self.cell}: no arrangement of the fingers can be wired; {problems[0]}")
        return min(candidates)[2]

    # VERTICAL USE OF EACH COLUMN
    def nmos_span(self, chain, index):
        """Diffusion span that a column's contacts may use."""
        widths = [slot.width for slot in self.adjacent(chain, index)]
        width = min(widths)
        roles = {slot.role for slot in self.adjacent(chain, index)}
        if "boost_n" not in roles:
            # The input wires cross the tree and footer columns just above the tree
            width = min(width, self.width_of["tree"])
        if chain.nets[index] == self.nc:
            width = min(width, CLOCK_CONTACT_SPAN)
        return NMOS_BOTTOM, NMOS_BOTTOM + width

    def pmos_span(self, chain, index):
        width = min(slot.width for slot in self.adjacent(chain, index))
        if chain.nets[index] == self.pc:
            width = min(width, CLOCK_CONTACT_SPAN)
        return PMOS_TOP - width, PMOS_TOP

    @staticmethod
    def adjacent(chain, index):
        return [chain.slots[k] for k in (index - 1, index) if 0 <= k < len(chain.slots) and chain.slots[k]]

    def nmos_metal2(self, chain, index):
        """Metal2 that a NMOS column needs, as (bottom, top), or None."""
        net = chain.nets[index]
        if net is None:
            return None  # the empty column of a long break
        low, high = self.nmos_span(chain, index)
        cuts = cut_centres(low, high, f"{self.cell} NMOS {net}")
        top_cut, low_cut = cuts[-1], cuts[0]
        if net == "VSSP":
            return EDGE_M2_GAP, low_cut + VIA_M2_END
        tops = {self.nc: max(TRACKS.values()) + VIA_M2_END}
        for description in self.gate.sides.values():
            if description.foot:
                tops[description.foot] = FOOT_Y + VIA_M2_END
            tops[description.output] = self.output_row(description.output) + VIA_M2_END
        if net not in tops:
            return None  # a node inside a tree, on a column of its own
        return top_cut - VIA_M2_END, tops[net]

    def pmos_metal2(self, chain, index):
        net = chain.nets[index]
        if net is None:
            return None
        low, high = self.pmos_span(chain, index)
        cuts = cut_centres(low, high, f"{self.cell} PMOS {net}")
        if net == "VDDP":
            return cuts[-1] - VIA_M2_END, ROW_HEIGHT - EDGE_M2_GAP
        if net == self.pc:
            return None  # reaches the PHIB wire above on Metal1
        return self.output_row(net) - VIA_M2_END, cuts[0] + VIA_M2_END

    def output_row(self, net):
        """The left side's output runs on row C and the right side's on row B."""
        rows = {self.gate.sides[-1].output: self.row_c, self.gate.sides[1].output: self.row_b}
        if net not in rows:
            raise GeometryError(f"{self.cell}: the template has no wiring for column net {net}")
        return rows[net]

    def input_row(self, side, net):
        """The inner input's contact sits on the input row, the outer one's on row B."""
        description = self.gate.sides[side]
        if description.routes:
            row = description.routes[net].row
            if row == "input":
                return self.row_input
            if row not in LANES:
                raise GeometryError(f"{self.cell}: input {net} asks for row {row}; the rows are input, "
                                    f"{', '.join(LANES)}")
            return LANES[row]
        return (self.row_input, self.row_b)[description.inputs.index(net)]

    def clock_row(self, side):
        """Footer contacts sit on row C, or on row B where a side asks for it."""
        rows = {"row_c": self.row_c, "row_b": self.row_b}
        name = self.gate.sides[side].clock_row
        if name not in rows:
            raise GeometryError(f"{self.cell}: clock_row {name!r} is neither row_c nor row_b")
        return rows[name]

    def nmos_poly_top(self, device, side):
        if device.role == "tree":
            return self.input_row(side, device.gate) + POLY_PAD_HALF
        if device.role == "footer":
            return self.clock_row(side) + POLY_PAD_HALF
        return PMOS_TOP + GATE_ENDCAP  # boost gates run straight up

    def collision(self, side, n_chain, p_chain):
        # a node inside a tree has no wiring, so it may take one column only
        description = self.gate.sides[side]
        wired = {self.nc, "VSSP", description.output} | ({description.foot} if description.foot else set())
        for net in dict.fromkeys(n_chain.nets):
            if net not in wired and n_chain.nets.count(net) > 1:
                return f"the tree's node {net} falls on {n_chain.nets.count(net)} columns"

        # Metal2 in the same column
        for index in range(min(len(n_chain.nets), len(p_chain.nets))):
            if index == 0:
                continue
            lower = self.nmos_metal2(n_chain, index)
            upper = self.pmos_metal2(p_chain, index)
            if lower is None or upper is None or n_chain.nets[index] == p_chain.nets[index]:
                continue
            if upper[0] - lower[1] < M2_SPACE:
                return (f"column {index} needs Metal2 for {n_chain.nets[index]} below and "
                        f"{p_chain.nets[index]} above")
        # poly in the same gate position
        for index in range(min(len(n_chain.slots), len(p_chain.slots))):
            below, above = n_chain.slots[index], p_chain.slots[index]
            if below is None or above is None:
                continue
            if below.role == "boost_n" and above.role == "boost_p":
                continue
            if below.role == "boost_n" or above.role == "boost_p":
                return f"gate {index} has a boost gate over or under another gate"
            if PMOS_TOP - above.width - GATE_ENDCAP - self.nmos_poly_top(below, side) < POLY_SPACE:
                return f"gate {index} has {below.name} poly under {above.name} poly"
        # footer contacts on the side's own output row must lie beyond every output column
        if self.clock_row(side) == self.output_row(description.output):
            outer = max(index for chain in (n_chain, p_chain) for index, net in enumerate(chain.nets)
                        if net == description.output)
            for index, slot in enumerate(n_chain.slots):
                if slot and slot.role == "footer" and index <= outer:
                    return f"{slot.name}'s gate contact meets {description.output}'s row"

        # the boost gates must line up
        boost_n = [k for k, slot in enumerate(n_chain.slots) if slot and slot.role == "boost_n"]
        boost_p = [k for k, slot in enumerate(p_chain.slots) if slot and slot.role == "boost_p"]
        if boost_n != boost_p:
            return "the boost gates do not line up"

        # the outer input's wire on row B must clear what row B already carries on this side
        if len(description.inputs) == 2 and not description.routes:
            outer = description.inputs[1]
            contact = max(index for index, slot in enumerate(n_chain.slots) if slot and slot.gate == outer)
            start = (2 * contact + 1) * self.pitch // 2 - GATE_M1_HALF[0]
            if side < 0:
                taken = [(2 * index + 1) * self.pitch // 2 + GATE_M1_HALF[0]
                         for index, slot in enumerate(n_chain.slots) if slot and slot.role == "boost_n"]
            else:
                taken = [index * self.pitch + VIA_M1_HALF[0] for chain in (n_chain, p_chain)
                         for index, net in enumerate(chain.nets) if net == description.output]
            if taken and start - max(taken) < M1_SPACE:
                return f"input {outer} on row B meets the {'right' if side < 0 else 'own'} output's row"
        return None

    # LIMITS
    def check_heights(self):
        pmos_bottom = PMOS_TOP - max(self.width_of[role] for role in PMOS_ROLES)
        lowest_pmos_pad = pmos_bottom + CONT_ACTIV_ENCLOSE - M1_CONT_ENDCAP
        need = self.row_c + VIA_M1_HALF[1] + M1_SPACE
        if lowest_pmos_pad < need:
            raise GeometryError(
                f"{self.cell}: sizes do not fit the 3.78 um row: PMOS contacts start at {lowest_pmos_pad / 1000:.3f} um, "
                f"the gate-contact rows need them above {need / 1000:.3f} um; narrow the NMOS, tree or PMOS fingers")
        if pmos_bottom < NWELL_BOTTOM + NWELL_ENCLOSE_PDIFF:
            raise GeometryError(f"{self.cell}: PMOS finger wider than the N-well allows (NW.c)")
        if self.nmos_top > NWELL_BOTTOM - NWELL_SPACE_NDIFF:
            raise GeometryError(f"{self.cell}: NMOS finger wider than the space below the N-well allows (NW.d)")

    # DRAWING HELPERS
    def x(self, side, index):
        return self.centre + side * index * self.pitch

    def gate_x(self, side, index):
        return self.centre + side * (2 * index + 1) * self.pitch // 2

    def placed_gates(self, side, chain):
        """Each gate of a chain with its index, centre, half length and the row of the side's boost gate contacts."""
        row = self.row_b if side < 0 else self.row_c
        for index, slot in enumerate(chain.slots):
            if slot is not None:
                yield index, slot, self.gate_x(side, index), slot.length // 2, row

    def via1(self, drawing, x, y, net):
        drawing.box("m1", x, y, *VIA_M1_HALF, net)
        drawing.box("via1", x, y, VIA_HALF, VIA_HALF, net)

    def via2(self, drawing, x, y, net):
        drawing.box("via2", x, y, VIA_HALF, VIA_HALF, net)

    def poly_contact(self, drawing, x, y, net):
        drawing.box("poly", x, y, POLY_PAD_HALF, POLY_PAD_HALF, net)
        drawing.box("m1", x, y, *GATE_M1_HALF, net)
        drawing.box("pc", x, y, CONT_HALF, CONT_HALF, net)

    def diffusion(self, drawing, side, chain, pmos):
        layer = "pdiff" if pmos else "ndiff"
        end = CONT_HALF + CONT_ACTIV_ENCLOSE
        # Where two widths meet, the wider diffusion runs on past the shared
        # contact far enough for its own drain/source extension.
        slots = chain.slots
        for index, slot in enumerate(slots):
            if slot is None:
                continue
            past = max(ACTIV_EXTENSION - (self.pitch - slot.length) // 2, 0)
            inner = slots[index - 1] if index > 0 else (slot if slot.role.startswith("boost") else None)
            outer = slots[index + 1] if index + 1 < len(slots) else None
            start = 0 if inner and inner.width >= slot.width else (past if inner else end)
            stop = 0 if outer and outer.width >= slot.width else (past if outer else end)
            a = self.x(side, index) - side * start
            b = self.x(side, index + 1) + side * stop
            y0, y1 = (PMOS_TOP - slot.width, PMOS_TOP) if pmos else (NMOS_BOTTOM, NMOS_BOTTOM + slot.width)
            drawing.add(layer, min(a, b), y0, max(a, b), y1)

    def contacts(self, drawing, side, chain, pmos):
        """Contacts and Metal1 pads of every column but the centre; returns (low cut, top cut, pad) by column."""
        contact = "pdc" if pmos else "ndc"
        found = {}
        for index, net in enumerate(chain.nets):
            if net is None:
                continue
            if index == 0 and side > 0:
                found[index] = self.centre_cuts(pmos)
                continue
            low, high = self.pmos_span(chain, index) if pmos else self.nmos_span(chain, index)
            if index == 0:
                low, high = self.centre_span(pmos)
            x = self.x(side, index)
            centres = cut_centres(low, high, f"{self.cell} {'PMOS' if pmos else 'NMOS'} {net}")
            for y in centres:
                drawing.box(contact, x, y, CONT_HALF, CONT_HALF, net)
            pad = (low + CONT_ACTIV_ENCLOSE - M1_CONT_ENDCAP, high - CONT_ACTIV_ENCLOSE + M1_CONT_ENDCAP)
            # a one-contact pad on narrow diffusion grows downwards to the area rule
            pad = (min(pad[0], pad[1] - M1_MIN_AREA // (2 * PAD_HALF) - GRID), pad[1])
            drawing.add("m1", x - PAD_HALF, pad[0], x + PAD_HALF, pad[1], net)
            found[index] = (centres[0], centres[-1], pad)
        return found

    def centre_span(self, pmos):
        if pmos:
            return PMOS_TOP - min(self.width_of["boost_p"], CLOCK_CONTACT_SPAN), PMOS_TOP
        return NMOS_BOTTOM, NMOS_BOTTOM + min(self.width_of["boost_n"], CLOCK_CONTACT_SPAN)

    def centre_cuts(self, pmos):
        low, high = self.centre_span(pmos)
        centres = cut_centres(low, high, f"{self.cell} centre")
        pad = (low + CONT_ACTIV_ENCLOSE - M1_CONT_ENDCAP, high - CONT_ACTIV_ENCLOSE + M1_CONT_ENDCAP)
        return centres[0], centres[-1], pad

    # DRAWING
    def draw(self, drawing=None):
        """The whole cell, or with a drawing given, this stage's shapes only, for a cell of several stages."""
        width = self.width
        standalone = drawing is None
        if standalone:
            drawing = Drawing(self.cell, width, ROW_HEIGHT, list(self.gate.pins))
            row_frame(drawing)
        pin_names = {pin.name for pin in self.gate.pins}

        # diffusion, contacts and their Metal1
        cuts = {}
        for side, (n_chain, p_chain) in self.sides.items():
            self.diffusion(drawing, side, n_chain, pmos=False)
            self.diffusion(drawing, side, p_chain, pmos=True)
            cuts[side] = (self.contacts(drawing, side, n_chain, pmos=False),
                          self.contacts(drawing, side, p_chain, pmos=True))

        # gates
        poly_bottom = NMOS_BOTTOM - GATE_ENDCAP
        footer_contacts = {-1: [], 1: []}
        tree_contact = {}
        for side, (n_chain, p_chain) in self.sides.items():
            tree_gates = []
            for index, slot, x, half, row in self.placed_gates(side, n_chain):
                if slot.role == "boost_n":
                    # A boost pair of two lengths changes width under its gate contact
                    same = p_chain.slots[index].length == slot.length
                    drawing.add("poly", x - half, poly_bottom, x + half, PMOS_TOP + GATE_ENDCAP if same else row)
                    self.poly_contact(drawing, x, row, slot.gate)
                    continue
                drawing.add("poly", x - half, poly_bottom, x + half, self.nmos_poly_top(slot, side))
                if slot.role == "tree":
                    tree_gates.append((slot.gate, x))
                else:
                    self.poly_contact(drawing, x, self.clock_row(side), self.nc)
                    footer_contacts[side].append(x)
            # each input's fingers share a poly bar with one contact at the outer end
            for net in self.gate.sides[side].inputs:
                xs = [x for gate, x in tree_gates if gate == net]
                inner, outer = min(xs, key=abs_from(self.centre)), max(xs, key=abs_from(self.centre))
                row = self.input_row(side, net)
                drawing.add("poly", min(inner, outer) - POLY_PAD_HALF, row - POLY_PAD_HALF,
                            max(inner, outer) + POLY_PAD_HALF, row + POLY_PAD_HALF)
                self.poly_contact(drawing, outer, row, net)
                tree_contact[side, net] = outer
            for index, slot, x, half, row in self.placed_gates(side, p_chain):
                if slot.role == "boost_p":
                    if n_chain.slots[index].length != slot.length:
                        drawing.add("poly", x - half, row, x + half, PMOS_TOP + GATE_ENDCAP)
                    continue
                drawing.add("poly", x - half, PMOS_TOP - slot.width - GATE_ENDCAP, x + half,
                            self.row_top + POLY_PAD_HALF)
                self.poly_contact(drawing, x, self.row_top, self.pc)

        # inputs: along their rows out to a pin column each
        for side in (-1, 1):
            if self.gate.sides[side].routes:
                continue
            for net in self.gate.sides[side].inputs:
                row = self.input_row(side, net)
                low, high = row - WIRE_HALF, row + WIRE_HALF
                x0, x1 = sorted((tree_contact[side, net], self.pin_column[side, net] + side * PAD_HALF))
                drawing.add("m1", x0, low, x1, high, net)
                top = self.row_top - WIRE_HALF - M1_SPACE
                column = (self.pin_column[side, net] - PAD_HALF, low, self.pin_column[side, net] + PAD_HALF, top)
                drawing.add("m1", *column, net)
                drawing.label(net, "m1", *column)

        # outputs: a Metal1 row each, the left output on row C and the right one
        # on row B, joined to every drain column by Metal2
        left, right = self.gate.sides[-1].output, self.gate.sides[1].output
        rows = {left: self.row_c, right: self.row_b}
        spans = {left: [], right: []}
        for side, (n_chain, p_chain) in self.sides.items():
            n_cuts, p_cuts = cuts[side]
            net = self.gate.sides[side].output
            for index in range(max(len(n_chain.nets), len(p_chain.nets))):
                below = n_chain.nets[index] if index < len(n_chain.nets) else None
                above = p_chain.nets[index] if index < len(p_chain.nets) else None
                if net not in (below, above):
                    continue
                x = self.x(side, index)
                # Each riser stops at its own output row, so that it crosses the
                # other output's row only where drains above and below need it.
                bottom, top = rows[net] - VIA_M2_END, rows[net] + VIA_M2_END
                if below == net:
                    self.via1(drawing, x, n_cuts[index][1], net)
                    bottom = n_cuts[index][1] - VIA_M2_END
                if above == net:
                    self.via1(drawing, x, p_cuts[index][0], net)
                    top = p_cuts[index][0] + VIA_M2_END
                drawing.add("m2", x - VIA_M2_HALF, bottom, x + VIA_M2_HALF, top, net)
                self.via1(drawing, x, rows[net], net)
                spans[net].append(x)
        # each row also reaches the boost gates on the far side
        for side, net in ((-1, right), (1, left)):
            n_chain = self.sides[side][0]
            gates = [self.gate_x(side, index) for index, slot in enumerate(n_chain.slots)
                     if slot and slot.role == "boost_n"]
            spans[net] += gates
        for net, xs in spans.items():
            row = rows[net]
            drawing.add("m1", min(xs) - VIA_M1_HALF[0], row - WIRE_HALF, max(xs) + VIA_M1_HALF[0],
                        row + WIRE_HALF, net)
            if net in pin_names:
                drawing.label(net, "m1", self.centre - self.pitch // 2, row - WIRE_HALF,
                              self.centre + self.pitch // 2, row + WIRE_HALF)

        # feet: every foot column of a side up to its own Metal3 wire between the clock tracks
        for side, (n_chain, _) in self.sides.items():
            n_cuts = cuts[side][0]
            net = self.gate.sides[side].foot
            if not net:
                continue
            feet = []
            for index, column_net in enumerate(n_chain.nets):
                if column_net != net:
                    continue
                x = self.x(side, index)
                self.via1(drawing, x, n_cuts[index][1], net)
                drawing.add("m2", x - VIA_M2_HALF, n_cuts[index][1] - VIA_M2_END, x + VIA_M2_HALF,
                            FOOT_Y + VIA_M2_END, net)
                self.via2(drawing, x, FOOT_Y, net)
                feet.append(x)
            # a foot of one column still gets a wire long enough for the area rule
            inner, outer = sorted(feet, key=abs_from(self.centre))[0], sorted(feet, key=abs_from(self.centre))[-1]
            length = max(abs(outer - inner) + 2 * VIA_M2_END, -(-MN_MIN_AREA // (2 * VIA_M2_HALF * GRID)) * GRID)
            x0 = inner - side * VIA_M2_END
            drawing.add("m3", min(x0, x0 + side * length), FOOT_Y - VIA_M2_HALF, max(x0, x0 + side * length),
                        FOOT_Y + VIA_M2_HALF, net)

        # VSSP: footer sources down to the Metal3 rail
        for side, (n_chain, _) in self.sides.items():
            n_cuts = cuts[side][0]
            for index, net in enumerate(n_chain.nets):
                if net != "VSSP":
                    continue
                x = self.x(side, index)
                self.via1(drawing, x, n_cuts[index][0], "VSSP")
                drawing.add("m2", x - VIA_M2_HALF, EDGE_M2_GAP, x + VIA_M2_HALF, n_cuts[index][0] + VIA_M2_END,
                            "VSSP")
                drawing.add("m2", x - VIA_M2_END, EDGE_M2_GAP, x + VIA_M2_END, EDGE_M2_GAP + 2 * VIA_M2_HALF,
                            "VSSP")
                self.via2(drawing, x, VSSP_VIA2_Y, "VSSP")

        # VDDP: header sources up to the Metal3 rail
        for side, (_, p_chain) in self.sides.items():
            p_cuts = cuts[side][1]
            for index, net in enumerate(p_chain.nets):
                if net != "VDDP":
                    continue
                x = self.x(side, index)
                self.via1(drawing, x, p_cuts[index][1], "VDDP")
                drawing.add("m2", x - VIA_M2_HALF, p_cuts[index][1] - VIA_M2_END, x + VIA_M2_HALF,
                            ROW_HEIGHT - EDGE_M2_GAP, "VDDP")
                drawing.add("m2", x - VIA_M2_END, ROW_HEIGHT - EDGE_M2_GAP - 2 * VIA_M2_HALF,
                            x + VIA_M2_END, ROW_HEIGHT - EDGE_M2_GAP, "VDDP")
                self.via2(drawing, x, VDDP_VIA2_Y, "VDDP")

        # PHI: every NMOS PHI column and a riser at each end, all spanning both clock tracks
        top = max(TRACKS.values()) + VIA_M2_END
        phi_columns = []
        for side, (n_chain, _) in self.sides.items():
            n_cuts = cuts[side][0]
            for index, net in enumerate(n_chain.nets):
                if net != self.nc or (index == 0 and side > 0):
                    continue
                x = self.x(side, index)
                self.via1(drawing, x, n_cuts[index][1], self.nc)
                drawing.add("m2", x - VIA_M2_HALF, n_cuts[index][1] - VIA_M2_END, x + VIA_M2_HALF, top, self.nc)
                phi_columns.append(x)
        bottom = min(self.row_c, min(TRACKS.values())) - VIA_M2_END
        for side in (-1, 1):
            x = self.phi_riser[side]
            drawing.add("m2", x - VIA_M2_HALF, bottom, x + VIA_M2_HALF, top, self.nc)
            phi_columns.append(x)
            if footer_contacts[side]:
                row = self.clock_row(side)
                inner = min(footer_contacts[side], key=abs_from(self.centre))
                x0, x1 = sorted((inner - side * GATE_M1_HALF[0], x + side * VIA_M1_HALF[0]))
                drawing.add("m1", x0, row - WIRE_HALF, x1, row + WIRE_HALF, self.nc)
                self.via1(drawing, x, row, self.nc)
        for x in phi_columns:
            self.via2(drawing, x, self.phi_track, self.nc)

        # PHIB: boost sources up to a Metal1 wire over the PMOS that joins the
        # header gates, with a riser at each end
        for side, (_, p_chain) in self.sides.items():
            p_cuts = cuts[side][1]
            for index, net in enumerate(p_chain.nets):
                if net != self.pc or (index == 0 and side > 0):
                    continue
                x = self.x(side, index)
                drawing.add("m1", x - PAD_HALF, p_cuts[index][2][0], x + PAD_HALF, self.row_top, self.pc)
        drawing.add("m1", self.phib_riser[-1] - VIA_M1_HALF[0], self.row_top - WIRE_HALF,
                    self.phib_riser[1] + VIA_M1_HALF[0], self.row_top + WIRE_HALF, self.pc)
        for side in (-1, 1):
            x = self.phib_riser[side]
            self.via1(drawing, x, self.row_top, self.pc)
            drawing.add("m2", x - VIA_M2_HALF, min(TRACKS.values()) - VIA_M2_END, x + VIA_M2_HALF,
                        self.row_top + VIA_M2_END, self.pc)
            self.via2(drawing, x, self.phib_track, self.pc)

        # inputs of sides with routes, once every riser is in place
        for side in (-1, 1):
            if self.gate.sides[side].routes:
                self.draw_routes(drawing, side, tree_contact)
        if not standalone:
            return drawing

        # Metal3 rails and clock tracks
        drawing.add("m3", 0, -M3_RAIL_HALF, width, M3_RAIL_HALF, "VSSP")
        drawing.add("m3", 0, ROW_HEIGHT - M3_RAIL_HALF, width, ROW_HEIGHT + M3_RAIL_HALF, "VDDP")
        drawing.add("m3", 0, self.phi_track - TRACK_HALF, width, self.phi_track + TRACK_HALF, "PHI")
        drawing.add("m3", 0, self.phib_track - TRACK_HALF, width, self.phib_track + TRACK_HALF, "PHIB")

        # port labels, in the schematic's order
        drawing.label("PHI", "m3", 0, self.phi_track - TRACK_HALF, width, self.phi_track + TRACK_HALF)
        drawing.label("PHIB", "m3", 0, self.phib_track - TRACK_HALF, width, self.phib_track + TRACK_HALF)
        drawing.label("VDDP", "m3", 0, ROW_HEIGHT - M3_RAIL_HALF, width, ROW_HEIGHT)
        drawing.label("VSSP", "m3", 0, 0, width, M3_RAIL_HALF)
        drawing.label("VDD", "m1", 0, ROW_HEIGHT - RAIL_HALF, width, ROW_HEIGHT)
        drawing.label("VSS", "m1", 0, 0, width, RAIL_HALF)
        order = [pin.name for pin in self.gate.pins]
        drawing.labels.sort(key=lambda item: order.index(item[0]))
        return drawing


    # ROUTES
    def draw_routes(self, drawing, side, tree_contact):
        """Each tree input of a side with routes from its gate contact: to a pin, a channel, a connector or the cell."""
        description = self.gate.sides[side]
        for net in description.inputs:
            route = description.routes[net]
            x, row = tree_contact[side, net], self.input_row(side, net)
            self.gate_contacts[side, net] = (x, row)
            if route.exit == "drop":
                # a riser to a lane may have to clear a second header finger
                reach = 2 * self.pitch if route.channel in LANES else self.pitch
                column = self.drop(drawing, net, x, row, route.channel, reach)
                if route.channel in LANES:
                    self.route_ends[side, net] = (column, LANES[route.channel])
            elif route.exit in ("pin", "connector"):
                column = self.pin_column[side, net]
                x0, x1 = sorted((x, column + side * PAD_HALF))
                drawing.add("m1", x0, row - WIRE_HALF, x1, row + WIRE_HALF, net)
                if route.exit == "pin":
                    if route.row != "input":
                        raise GeometryError(f"{self.cell}: pin {net} must leave on the input row")
                    pin = (column - PAD_HALF, PIN_BOTTOM, column + PAD_HALF, row + WIRE_HALF)
                    drawing.add("m1", *pin, net)
                    drawing.label(net, "m1", *pin)
                else:
                    self.route_ends[side, net] = (column, row)
            elif route.exit == "out":
                self.route_ends[side, net] = (x, row)
            else:
                raise GeometryError(f"{self.cell}: input {net} has exit {route.exit!r}; the exits are pin, drop, "
                                    f"connector and out")
        for net, rank, channel in description.extra_pins:
            self.channel_pin(drawing, net, self.pin_column[side, net], channel)

    def channel_pin(self, drawing, net, x, channel):
        """A pin column in the pin region, as low as the data pins, that reaches a channel on Metal2."""
        pin = (x - PAD_HALF, PIN_BOTTOM, x + PAD_HALF, self.row_input + WIRE_HALF)
        drawing.add("m1", *pin, net)
        drawing.label(net, "m1", *pin)
        via = self.row_input + WIRE_HALF - VIA_M1_HALF[1]
        y = self.channel_y(channel)
        self.stub(drawing, x, via, y, net, channel)

    @staticmethod
    def channel_y(channel):
        if channel in LANES:
            return LANES[channel]
        if channel not in CHANNELS:
            raise GeometryError(f"no Metal3 channel or lane {channel!r}; the channels are {', '.join(CHANNELS)} "
                                f"and the lanes {', '.join(LANES)}")
        return CHANNELS[channel]

    @staticmethod
    def spans(y_via1, y_channel):
        """Metal2 spans from a via to a channel, long enough for the area rule, grown away from the channel first."""
        if y_channel == CHANNELS[BOTTOM]:
            return [(EDGE_M2_GAP, max(y_via1 + VIA_M2_END, EDGE_M2_GAP + M2_MIN_LENGTH))]
        low, high = sorted((y_via1, y_channel))
        low, high = low - VIA_M2_END, high + VIA_M2_END
        short = M2_MIN_LENGTH - (high - low)
        if short <= 0:
            return [(low, high)]
        away = [(low, high + short), (low - short, high)]
        return away if y_via1 > y_channel else away[::-1]

    def stub(self, drawing, x, y_via1, y_channel, net, channel, span=None):
        """Via1 at y_via1, Metal2 to the channel and Via2 onto it; Metal2 long enough for the area rule."""
        self.via1(drawing, x, y_via1, net)
        low, high = span or self.spans(y_via1, y_channel)[0]
        drawing.add("m2", x - VIA_M2_HALF, low, x + VIA_M2_HALF, high, net)
        if channel in LANES:
            self.via1(drawing, x, y_channel, net)
            return
        if channel != BOTTOM:
            self.via2(drawing, x, y_channel, net)
        self.channel_points.setdefault((net, channel), []).append(x)

    def drop(self, drawing, net, x, row, channel, reach=None):
        """From Metal1 on a row at x to a channel, at the nearest column where its Metal2 and via pad fit."""
        y = self.channel_y(channel)
        reach = self.pitch if reach is None else reach
        # the via pad may sit a little off the row, clear of the contact pads below it
        for lift in (0, 25, 50, -25, -50):
            via = row + lift
            for step, (low, high) in itertools.product(range(0, reach // GRID + 1), self.spans(via, y)):
                for sign in ((1,) if step == 0 else (1, -1)):
                    column = x + sign * step * GRID
                    pad = (min(x, column) - VIA_M1_HALF[0], via - VIA_M1_HALF[1], max(x, column) + VIA_M1_HALF[0],
                           via + VIA_M1_HALF[1])
                    # a pad of one via grows along the row to the area rule
                    short = -(-M1_MIN_AREA // (2 * VIA_M1_HALF[1])) - (pad[2] - pad[0])
                    if short > 0:
                        grow = -(-short // (2 * GRID)) * GRID
                        pad = (pad[0] - grow, pad[1], pad[2] + grow, pad[3])
                    landing = (column - VIA_M1_HALF[0], y - VIA_M1_HALF[1], column + VIA_M1_HALF[0], y + VIA_M1_HALF[1])
                    cuts = [(column, via, "via1")] + ([] if channel == BOTTOM else
                                                      [(column, y, "via1" if channel in LANES else "via2")])
                    if self.clear(drawing, "m1", pad, M1_SPACE, net) and self.clear(
                            drawing, "m2", (column - VIA_M2_HALF, low, column + VIA_M2_HALF, high), M2_SPACE, net) \
                            and (channel not in LANES or self.clear(drawing, "m1", landing, M1_SPACE, net)) \
                            and all(self.clear(drawing, layer, (cx - VIA_HALF, cy - VIA_HALF, cx + VIA_HALF, cy + VIA_HALF),
                                               VIA_SPACE, net) for cx, cy, layer in cuts):
                        drawing.add("m1", *pad, net)
                        self.stub(drawing, column, via, y, net, channel, (low, high))
                        return column
        raise GeometryError(f"{self.cell}: no column within {reach / 1000:.3f} um of x = {x / 1000:.3f} um takes "
                            f"{net} from its row down or up to the {channel} channel")

    @staticmethod
    def clear(drawing, layer, box, space, net):
        """True where the box keeps its spacing from every shape of the layer; shapes of its own net may overlap it."""
        x0, y0, x1, y1 = box
        for rect in drawing.rects:
            if rect.layer != layer:
                continue
            if rect.net == net and rect.x0 < x1 and x0 < rect.x1 and rect.y0 < y1 and y0 < rect.y1:
                continue
            if rect.x0 < x1 + space and x0 < rect.x1 + space and rect.y0 < y1 + space and y0 < rect.y1 + space:
                return False
        return True


def channel_wires(drawing, floorplans):
    """One Metal3 wire along each channel from the first to the last drop of its net."""
    points = {}
    for floorplan in floorplans:
        for key, xs in floorplan.channel_points.items():
            points.setdefault(key, []).extend(xs)
    taken = {}
    for (net, channel), xs in sorted(points.items()):
        if len(xs) < 2:
            raise GeometryError(f"{drawing.name}: {net} reaches the {channel} channel at one point only")
        span = (min(xs) - VIA_M2_HALF, max(xs) + VIA_M2_HALF) if channel == BOTTOM else \
            (min(xs) - VIA_M2_END, max(xs) + VIA_M2_END)
        for other, other_span in taken.get(channel, []):
            if span[0] < other_span[1] + M2_SPACE and other_span[0] < span[1] + M2_SPACE:
                raise GeometryError(f"{drawing.name}: {net} and {other} both need the {channel} channel")
        taken.setdefault(channel, []).append((net, span))
        if channel == BOTTOM:
            drawing.add("m2", span[0], EDGE_M2_GAP, span[1], EDGE_M2_GAP + 2 * VIA_M2_HALF, net)
            continue
        y = CHANNELS[channel]
        drawing.add("m3", span[0], y - CHANNEL_HALF, span[1], y + CHANNEL_HALF, net)


def rails(drawing, phi_track, phib_track):
    """The Metal3 rails and clock tracks of a row cell, with their port labels."""
    width = drawing.width
    drawing.add("m3", 0, -M3_RAIL_HALF, width, M3_RAIL_HALF, "VSSP")
    drawing.add("m3", 0, ROW_HEIGHT - M3_RAIL_HALF, width, ROW_HEIGHT + M3_RAIL_HALF, "VDDP")
    drawing.add("m3", 0, phi_track - TRACK_HALF, width, phi_track + TRACK_HALF, "PHI")
    drawing.add("m3", 0, phib_track - TRACK_HALF, width, phib_track + TRACK_HALF, "PHIB")
    drawing.label("PHI", "m3", 0, phi_track - TRACK_HALF, width, phi_track + TRACK_HALF)
    drawing.label("PHIB", "m3", 0, phib_track - TRACK_HALF, width, phib_track + TRACK_HALF)
    drawing.label("VDDP", "m3", 0, ROW_HEIGHT - M3_RAIL_HALF, width, ROW_HEIGHT)
    drawing.label("VSSP", "m3", 0, 0, width, M3_RAIL_HALF)
    drawing.label("VDD", "m1", 0, ROW_HEIGHT - RAIL_HALF, width, ROW_HEIGHT)
    drawing.label("VSS", "m1", 0, 0, width, RAIL_HALF)

def row_frame(drawing):
    """N-well, well and substrate taps and the Metal1 rails of a row cell."""
    width = drawing.width
    drawing.add("nwell", -NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG, NWELL_TOP)
    # Magic's ntap and ptap are the kit's tie resistors, and its ntap grows
    # nBuLay, so the taps are drawn as plain well and substrate diffusion.
    drawing.add("psd", 0, -TAP_HALF, width, TAP_HALF, "VSS")
    drawing.add("nsd", 0, ROW_HEIGHT - TAP_HALF, width, ROW_HEIGHT + TAP_HALF, "VDD")
    for x in range(TAP_FIRST, width, TAP_PITCH):
        drawing.add("psc", x, -CONT_HALF, x + CONT, CONT_HALF, "VSS")
        drawing.add("nsc", x, ROW_HEIGHT - CONT_HALF, x + CONT, ROW_HEIGHT + CONT_HALF, "VDD")
    drawing.add("m1", 0, -RAIL_HALF, width, RAIL_HALF, "VSS")
    drawing.add("m1", 0, ROW_HEIGHT - RAIL_HALF, width, ROW_HEIGHT + RAIL_HALF, "VDD")


def abs_from(centre):
    return lambda x: abs(x - centre)
