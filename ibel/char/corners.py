"""The characterisation corners: typical and slow from the specification's limits, fast from its note."""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ibel.circuits import ROOT

LIMITS = ROOT / "signoff" / "boost.limits.toml"
KIT = "ihp-sg13g2"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str  # tt, ss or ff
    vdd: float
    temp: float
    res: str
    cap: str
    vc: float
    vc_floor: float
    fpc: float
    swing_pct: float | None = None  # phi_swing_min_pct, for the benches' second simulations

    @property
    def vddp(self):
        return self.vdd / 2 + self.vc / 2

    @property
    def vssp(self):
        return self.vdd / 2 - self.vc / 2

    def model_lines(self, pdk_root):
        """The kit's model sections, as signoff loads them."""
        folder = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models"
        if not (folder / "cornerMOSlv.lib").is_file():
            raise FileNotFoundError(f"no ngspice models of {KIT} under {pdk_root}")
        diode = self.process if self.process in ("ss", "ff") else "tt"
        sections = (("MOSlv", f"mos_{self.process}"), ("MOShv", f"mos_{self.process}"), ("RES", f"res_{self.res}"),
                    ("CAP", f"cap_{self.cap}"), ("HBT", "hbt_typ"), ("DIO", f"dio_{diode}"))
        lines = [f".lib {folder / f'corner{part}.lib'} {section}" for part, section in sections]
        return lines + [f".include {folder / 'sg13g2_bondpad.lib'}", f".temp {self.temp:g}"]


# The fast corner stays out of signoff's corners until a measured budget shows
# that it fits CI, so its figures are the ones stated beside the corners.
FAST = dict(name="fast_1p32V_m40C", process="ff", vdd=1.32, temp=-40, res="bcs", cap="bcs", vc=0.39)


def load(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for entry in table.get("corner", []):
        params = entry.get("params", {})
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      entry["res"], entry["cap"], float(params["vc"]), float(params["vc_floor"]),
                                      float(params["fpc"]), float(params["phi_swing_min_pct"]))
    if not found:
        raise ValueError(f"{path} has no [[corner]]")
    typical = next(corner for corner in found.values() if corner.process == "tt")
    found[FAST["name"]] = Corner(**FAST, vc_floor=typical.vc_floor, fpc=typical.fpc, swing_pct=typical.swing_pct)
    return found


# COMMAND LINES
def add_arguments(parser):
    """The options that every characterisation command shares."""
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))


def chosen(parser, args, names):
    """The corners named on the command line, after the kit path is known; any other stops the command."""
    if not args.pdk_root:
        parser.exit(2, "error: PDK_ROOT is not set and --pdk-root was not given\n")
    table = load()
    unknown = [name for name in names if name not in table]
    if unknown:
        parser.exit(2, f"error: unknown corner '{unknown[0]}'; known corners: {', '.join(table)}\n")
    return table
