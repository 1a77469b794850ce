"""Transistor-level topology of every cell, apart from the layout."""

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
