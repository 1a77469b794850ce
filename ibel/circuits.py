"""Transistor-level topology of every cell, apart from the layout."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "cells" / "sizes.toml"

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    size: str  # key in cells/sizes.toml


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    devices: tuple


# BOOST INVERTER
# Y = !A at the boost edge. Clocked PMOS headers pull each output towards
# VDDP and the NMOS trees, each over a clocked footer of its own, pull one
# towards VSSP while PHI is high; the cross-coupled pair on PHI and PHIB
# boosts them to full rail. A footer shared by both trees would join the
# outputs through the trees while the cell boosts and its driver evaluates.
INV_PORTS = ("A", "A_N", "Y", "Y_N", "PHI", "PHIB", "VDDP", "VSSP", "VDD", "VSS")

INV_DEVICES = (
    Device("MH0", PMOS, "Y", "PHIB", "VDDP", "VDD", "header"),
    Device("MH1", PMOS, "Y_N", "PHIB", "VDDP", "VDD", "header"),
    Device("MT0", NMOS, "Y", "A", "foot0", "VSS", "tree"),
    Device("MT1", NMOS, "Y_N", "A_N", "foot1", "VSS", "tree"),
    Device("MF0", NMOS, "foot0", "PHI", "VSSP", "VSS", "footer"),
    Device("MF1", NMOS, "foot1", "PHI", "VSSP", "VSS", "footer"),
    Device("MBN0", NMOS, "Y", "Y_N", "PHI", "VSS", "boost_n"),
    Device("MBN1", NMOS, "Y_N", "Y", "PHI", "VSS", "boost_n"),
    Device("MBP0", PMOS, "Y", "Y_N", "PHIB", "VDD", "boost_p"),
    Device("MBP1", PMOS, "Y_N", "Y", "PHIB", "VDD", "boost_p"),
)

# BOOST LATCH
# Y = EN ? D : Y at the boost edge, held for any number of cycles. A mux
# stage on PHI has in each tree a load branch (EN and the data rail in series,
# D_N on top on the left and EN on top on the right, where the layout's
# routes reach them) and a hold branch (EN_N over the stored rail), each
# branch over a clocked footer
# of its own. The stored value comes from a feedback buffer on PHIB: an
# inverter on the swapped clocks whose outputs are taken crossed, so that Q
# carries Y one half-cycle later and is boosted while the mux evaluates. The
# latch cannot rely on the recovered differential of Y and Y_N alone, because
# the clocked headers pull both outputs towards VDDP in every evaluate
# half-cycle. With a footer for each branch, every node below an output is a
# single diffusion in the layout and needs no wire.
LAT_PORTS = ("D", "D_N", "EN", "EN_N", "Y", "Y_N", "PHI", "PHIB", "VDDP", "VSSP", "VDD", "VSS")

LAT_DEVICES = (
    # mux stage on PHI
    Device("MH0", PMOS, "Y", "PHIB", "VDDP", "VDD", "header"),
    Device("MH1", PMOS, "Y_N", "PHIB", "VDDP", "VDD", "header"),
    Device("MT0", NMOS, "Y", "D_N", "load0", "VSS", "tree"),
    Device("MT1", NMOS, "load0", "EN", "foot0", "VSS", "tree"),
    Device("MT2", NMOS, "Y", "EN_N", "hold0", "VSS", "tree"),
    Device("MT3", NMOS, "hold0", "Q_N", "foot4", "VSS", "tree"),
    Device("MT4", NMOS, "Y_N", "EN", "load1", "VSS", "tree"),
    Device("MT5", NMOS, "load1", "D", "foot1", "VSS", "tree"),
    Device("MT6", NMOS, "Y_N", "EN_N", "hold1", "VSS", "tree"),
    Device("MT7", NMOS, "hold1", "Q", "foot5", "VSS", "tree"),
    Device("MF0", NMOS, "foot0", "PHI", "VSSP", "VSS", "footer"),
    Device("MF1", NMOS, "foot1", "PHI", "VSSP", "VSS", "footer"),
    Device("MF4", NMOS, "foot4", "PHI", "VSSP", "VSS", "footer"),
    Device("MF5", NMOS, "foot5", "PHI", "VSSP", "VSS", "footer"),
    Device("MBN0", NMOS, "Y", "Y_N", "PHI", "VSS", "boost_n"),
    Device("MBN1", NMOS, "Y_N", "Y", "PHI", "VSS", "boost_n"),
    Device("MBP0", PMOS, "Y", "Y_N", "PHIB", "VDD", "boost_p"),
    Device("MBP1", PMOS, "Y_N", "Y", "PHIB", "VDD", "boost_p"),
    # feedback buffer on PHIB
    Device("MH2", PMOS, "Q", "PHI", "VDDP", "VDD", "header"),
    Device("MH3", PMOS, "Q_N", "PHI", "VDDP", "VDD", "header"),
    Device("MT8", NMOS, "Q", "Y_N", "foot2", "VSS", "tree"),
    Device("MT9", NMOS, "Q_N", "Y", "foot3", "VSS", "tree"),
    Device("MF2", NMOS, "foot2", "PHIB", "VSSP", "VSS", "footer"),
    Device("MF3", NMOS, "foot3", "PHIB", "VSSP", "VSS", "footer"),
    Device("MBN2", NMOS, "Q", "Q_N", "PHIB", "VSS", "boost_n"),
    Device("MBN3", NMOS, "Q_N", "Q", "PHIB", "VSS", "boost_n"),
    Device("MBP2", PMOS, "Q", "Q_N", "PHI", "VDD", "boost_p"),
    Device("MBP3", PMOS, "Q_N", "Q", "PHI", "VDD", "boost_p"),
)

# V_C TAP
# No logic. Decoupling from VDDP to VSS and from VSSP to VDD, each a MOS with
# its gate on the Boost supply and its channel, drain and source on the
# opposite core rail. Across VDDP and VSSP it would be biased at only V_C.
VCTAP_PORTS = ("VDDP", "VSSP", "VDD", "VSS")

VCTAP_DEVICES = (
    Device("MDN", NMOS, "VSS", "VDDP", "VSS", "VSS", "decap_n"),
    Device("MDP", PMOS, "VDD", "VSSP", "VDD", "VDD", "decap_p"),
)

# The _r master has the same circuit; only the clock track that its PHI pin
# taps differs in the layout.
SIZE_FAMILY = {"boost_inv_1": "boost_inv_1", "boost_inv_1_r": "boost_inv_1", "boost_vctap_1": "boost_vctap_1"}

CIRCUITS = {
    "boost_inv_1": Circuit("boost_inv_1", INV_PORTS, INV_DEVICES),
    "boost_inv_1_r": Circuit("boost_inv_1_r", INV_PORTS, INV_DEVICES),
    "boost_vctap_1": Circuit("boost_vctap_1", VCTAP_PORTS, VCTAP_DEVICES),
}
SIZE_FAMILY.update({"boost_lat_1": "boost_lat_1", "boost_lat_1_r": "boost_lat_1"})
CIRCUITS.update({
    "boost_lat_1": Circuit("boost_lat_1", LAT_PORTS, LAT_DEVICES),
    "boost_lat_1_r": Circuit("boost_lat_1_r", LAT_PORTS, LAT_DEVICES),
})


# LENGTHS OF THE BOOST GATES
# The V_C tap is not a Boost gate; its generator checks its own lengths.
BOOST_FAMILIES = ("boost_inv_1", "boost_lat_1")
SHORTEST_LENGTH = 0.13  # um
LONGEST_LENGTH = 0.30  # um
LENGTH_GRID = 5  # nm, the kit's grid


def check_lengths(family, table):
    """Raise ValueError unless every device group of a Boost family has a length in range and on the grid.

    `table` is the family's own sizes table, {group: {w, l, fingers}}.
    """
    families = sorted(set(SIZE_FAMILY.values()))
    if family not in families:
        raise KeyError(f"unknown cell family '{family}'; known families: {', '.join(families)}")
    if family not in BOOST_FAMILIES:
        return
    groups = dict.fromkeys(device.size for device in CIRCUITS[family].devices)
    for group in groups:
        size = table.get(group)
        if not isinstance(size, dict):
            raise ValueError(f"{family}: no size given for {group}")
        if "l" not in size:
            raise ValueError(f"{family} {group}: no length l given")
        length = size["l"]
        if isinstance(length, bool) or not isinstance(length, (int, float)) or not math.isfinite(length):
            raise ValueError(f"{family} {group}: l = {length!r} is not a length in um")
        # compare in nm with a margin for the binary fractions
        length_nm = length * 1000
        if length_nm < SHORTEST_LENGTH * 1000 - 1e-6:
            raise ValueError(f"{family} {group}: l = {length} um is below the shortest length of the Boost gates, "
                             f"{SHORTEST_LENGTH:.2f} um")
        if length_nm > LONGEST_LENGTH * 1000 + 1e-6:
            raise ValueError(f"{family} {group}: l = {length} um is above the longest length of the Boost gates, "
                             f"{LONGEST_LENGTH:.2f} um")
        if abs(length_nm - round(length_nm / LENGTH_GRID) * LENGTH_GRID) > 1e-6:
            raise ValueError(f"{family} {group}: l = {length} um is off the kit's {LENGTH_GRID} nm grid")


def load_sizes(path=SIZES):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def circuit(name):
    if name not in CIRCUITS:
        raise KeyError(f"unknown cell '{name}'; known cells: {', '.join(sorted(CIRCUITS))}")
    return CIRCUITS[name]


def sizes_of(name, sizes=None):
    """Sizes of one cell's devices, keyed by device name."""
    table = (sizes or load_sizes())[SIZE_FAMILY[circuit(name).name]]
    return {device.name: table[device.size] for device in circuit(name).devices}
