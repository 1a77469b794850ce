"""Figures of the inverter benches that signoff judges but does not simulate twice, against a second simulation."""

import argparse
import sys
from pathlib import Path

from ibel.benches import boost_widths
from ibel.char import corners as corner_table
from ibel.char import crosscheck
from ibel.char.crosscheck import CORNERS, near_arc, near_factor
from ibel.char.ngspice import SpiceError
from ibel.char.liberty import LibertyError, file_name, parse, values
from ibel.circuits import ROOT, load_sizes
from study.judge import MeasureError, parse_measures

COMMAND = "python3 -m ibel.benchcheck"
RUNS = ROOT / "build" / "signoff" / "boost" / "spec"
CELL = "boost_inv_1"

# TOLERANCES
# The bench searches setup and hold to 3 ps at 4 fF, the characteriser to a
# 20 ps grid at 3 fF, so they may differ by one grid step and a little more.
# The two clock-current runs model the same circuit in different ways.
SETUP_SHARE, SETUP_PS = 0.15, 20e-12
HOLD_PS = 30e-12
CURRENT_FACTOR = 1.2
CYCLES = 16


class CheckError(RuntimeError):
    pass


def printed(log, names):
    """{name: value} of lines 'name = number' in a bench's log; each must be there, once, as a number."""
    path = Path(log)
    if not path.is_file():
        raise CheckError(f"no bench log {path}; run signoff first")
    try:
        return parse_measures(path.read_text(errors="replace"), names)
    except MeasureError as error:
        raise CheckError(f"{path}: {error}") from None


def constraint(library, kind):
    for group in library.one("cell", CELL).one("pin", "A").all("timing"):
        if group.attributes.get("timing_type") == f"{kind}_falling":
            return max(values(group.one(edge))[0][0] for edge in ("rise_constraint", "fall_constraint")) * 1e-9
    raise LibertyError(f"{CELL}/A has no {kind}_falling")


def worst_delay(library):
    """The slowest of Y and Y_N, both edges, at the rated clock edge and 4 fF."""
    found = []
    for output in ("Y", "Y_N"):
        for group in library.one("cell", CELL).one("pin", output).all("timing"):
            if group.attributes.get("timing_type") == "falling_edge":
                found += [values(group.one(kind))[-1][1] * 1e-9 for kind in ("cell_rise", "cell_fall")]
    if not found:
        raise LibertyError(f"{CELL} has no falling_edge arc")
    return max(found)


def clock_currents(corner, netlist, folder, pdk_root, widths):
    """Mean current that each clock source delivers, per um, from benches/char/evaluate_current.sp."""
    found = crosscheck.simulate("evaluate_current.sp", ("q_phi", "q_phib"), CELL, corner, netlist, folder, pdk_root,
                                {"fpc": corner.fpc})
    return {pin: found[f"q_{pin}"] * corner.fpc / CYCLES * 1e6 / width for pin, width in zip(("phi", "phib"), widths)}


def within_setup(bench, stated):
    return abs(bench - stated) <= SETUP_SHARE * abs(stated) + SETUP_PS


def within_hold(bench, stated):
    return abs(bench - stated) <= HOLD_PS


def check_corner(corner, library, second, runs):
    findings = []
    timing = printed(Path(runs) / "inv_setup_hold" / corner.name / "run.log", ("delay_ps", "setup_ps", "hold_ps"))
    for name, bench, stated, passed in (
            ("delay", timing["delay_ps"] * 1e-12, worst_delay(library), near_arc),
            ("setup", timing["setup_ps"] * 1e-12, constraint(library, "setup"), within_setup),
            ("hold", timing["hold_ps"] * 1e-12, constraint(library, "hold"), within_hold)):
        findings.append((f"{corner.name}/{name}", passed(stated, bench) if name == "delay" else passed(bench, stated),
                         f"bench {bench * 1e12:.4g} ps, Liberty {stated * 1e12:.4g} ps"))
    current = printed(Path(runs) / "inv_evaluate_current" / corner.name / "run.log", ("phi_ua_per_um", "phib_ua_per_um", "phi_mean"))
    bench = {"phi": current["phi_ua_per_um"], "phib": current["phib_ua_per_um"]}
    for pin in ("phi", "phib"):
        # The bench prints magnitudes; the sense is checked on PHI, which takes charge in.
        findings.append((f"{corner.name}/{pin}_current", near_factor(bench[pin], abs(second[pin]), CURRENT_FACTOR),
                         f"bench {bench[pin]:.4g} uA per um, second simulation {abs(second[pin]):.4g} uA per um"))
    same_sense = (current["phi_mean"] > 0) == (second["phi"] < 0)
    findings.append((f"{corner.name}/phi_current_sense", same_sense,
                     f"the bench's mean current into PHI's source is {current['phi_mean'] * 1e6:.4g} uA, "
                     f"the second simulation's delivered {second['phi']:.4g} uA per um"))
    return findings


def report(check, findings):
    """Prints each finding and a count; the exit status fails on any failure."""
    for name, passed, text in findings:
        print(f"{'pass' if passed else 'FAIL'} {name}: {text}")
    failed = sum(not passed for _, passed, _ in findings)
    print(f"{check}: {len(findings) - failed} of {len(findings)} passed")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--lib", default=str(ROOT / "lib"))
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--out", default=str(ROOT / "build" / "benchcheck"))
    corner_table.add_arguments(parser)
    args = parser.parse_args(argv)
    table = corner_table.chosen(parser, args, CORNERS)
    findings = []
    try:
        widths = boost_widths(load_sizes())
        netlist = Path(args.netlists) / f"{CELL}.spice"
        for name in CORNERS:
            library = parse((Path(args.lib) / file_name(name)).read_text())
            second = clock_currents(table[name], netlist, Path(args.out) / name, args.pdk_root, widths)
            findings += check_corner(table[name], library, second, args.runs)
    except (OSError, KeyError, ValueError, LibertyError, CheckError, MeasureError, SpiceError) as error:
        parser.exit(1, f"error: {error}\n")
    return report("benchcheck", findings)


if __name__ == "__main__":
    sys.exit(main())
