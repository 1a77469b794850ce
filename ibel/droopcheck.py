"""Rail drops of the vc_droop bench against the hand formula j r P^2 / 8."""

import argparse
import math
import re
import sys
from pathlib import Path

from ibel.benchcheck import report
from ibel.circuits import ROOT
from ibel.char.measure import MeasureError, parse_measures

COMMAND = "python3 -m ibel.droopcheck"
RUNS = ROOT / "build" / "signoff" / "boost" / "spec" / "vc_droop"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

PARAMETERS = ("strap_pitch", "metal3_ohm_sq", "rail_width", "vddp_charge", "vddp_peak", "gate_pitch", "rows", "fpc")
FIGURES = ("vddp_drop_v", "vssp_rise_v", "vddp_mean_drop_v", "vssp_mean_rise_v", "monitor_vddp_mean_a", "monitor_vssp_mean_a")

# TOLERANCES
# The mean adds the monitor inverter as a point load and is exact for the
# ladder. The peak leaves the monitor out, which adds 11 to 19 percent at the
# default pitch with the study's draw, so little margin is left below the
# share. A factor of two still fails both.
MEAN_SHARE = 0.05
PEAK_SHARE = 0.20

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


class CheckError(RuntimeError):
    pass


# DECK AND LOG
def spice_number(text, what):
    match = NUMBER.match(text.strip())
    if not match:
        raise CheckError(f"{what} is not a number: '{text}'")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise CheckError(f"{what} is not finite: '{text}'")
    return value


def deck_parameters(text, names=PARAMETERS):
    """The named .param values of a run's deck. The last definition wins, as in ngspice, since signoff repeats its own at the end."""
    found = {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith(".param"):
            continue
        for name, value in ASSIGNMENT.findall(line[len(".param"):]):
            if name.lower() in names:
                found[name.lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"the deck sets no {missing[0]}")
    return {name: spice_number(found[name], f"parameter {name}") for name in names}


def read_run(folder):
    folder = Path(folder)
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise CheckError(f"no {path}; run signoff first")
    try:
        figures = parse_measures(log.read_text(errors="replace"), FIGURES)
    except MeasureError as error:
        raise CheckError(f"{log}: {error}") from None
    try:
        parameters = deck_parameters(deck.read_text(errors="replace"))
    except CheckError as error:
        raise CheckError(f"{deck}: {error}") from None
    return parameters, figures


# HAND FORMULA
def hand_drops(parameters, monitor_mean):
    """Peak and mean drop from a strap to the middle of one rail, in V."""
    ohm_per_um = parameters["metal3_ohm_sq"] / parameters["rail_width"]
    pitch = parameters["strap_pitch"]
    per_um = parameters["rows"] / parameters["gate_pitch"]
    peak_per_um = per_um * parameters["vddp_peak"]
    mean_per_um = per_um * parameters["vddp_charge"] * parameters["fpc"]
    peak = peak_per_um * ohm_per_um * pitch ** 2 / 8
    mean = mean_per_um * ohm_per_um * pitch ** 2 / 8 + monitor_mean * ohm_per_um * pitch / 4
    return peak, mean


def within(bench, hand, share):
    return hand > 0 and abs(bench - hand) <= share * hand


def check_run(name, parameters, figures):
    findings = []
    for rail, drop, mean_drop, monitor in (("vddp", "vddp_drop_v", "vddp_mean_drop_v", "monitor_vddp_mean_a"),
                                           ("vssp", "vssp_rise_v", "vssp_mean_rise_v", "monitor_vssp_mean_a")):
        peak, mean = hand_drops(parameters, figures[monitor])
        findings.append((f"{name}/{rail}/peak", within(figures[drop], peak, PEAK_SHARE),
                         f"bench {figures[drop] * 1e3:.4g} mV, hand {peak * 1e3:.4g} mV at {parameters['strap_pitch']:g} um"))
        findings.append((f"{name}/{rail}/mean", within(figures[mean_drop], mean, MEAN_SHARE),
                         f"bench {figures[mean_drop] * 1e3:.4g} mV, hand {mean * 1e3:.4g} mV at {parameters['strap_pitch']:g} um"))
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    findings = []
    try:
        for corner in args.corners.split(","):
            parameters, figures = read_run(Path(args.runs) / corner)
            findings += check_run(corner, parameters, figures)
    except (OSError, CheckError) as error:
        parser.exit(1, f"error: {error}\n")
    return report("droopcheck", findings)


if __name__ == "__main__":
    sys.exit(main())
