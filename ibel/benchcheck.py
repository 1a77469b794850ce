"""Figures of the inverter benches that signoff judges but does not simulate twice, against a second simulation."""

import argparse
import sys
import tomllib
from pathlib import Path

from ibel.benches import EDGE_AT, LOAD, boost_widths
from ibel.char import corners as corner_table
from ibel.char import crosscheck
from ibel.char.crosscheck import CORNERS, edge_run, near_arc, near_factor, safe_of, short_of, stored
from ibel.char.ngspice import SpiceError
from ibel.char.waveform import slew_of_tank
from ibel.circuits import ROOT, load_sizes
from ibel.char.measure import MeasureError, parse_measures

COMMAND = "python3 -m ibel.benchcheck"
RUNS = ROOT / "build" / "signoff" / "boost" / "spec"
CELL = "boost_inv_1"

# TOLERANCES
# The setup and hold deck is simulated again with boost_edge.sp at its clock
# edge (a tank at fpc), load and swing. A constraint holds where both data
# values store just past it and at least one is disturbed clearly short of it,
# with the margins of make crosscheck. The two clock-current runs model the
# same circuit in different ways.
CURRENT_FACTOR = 1.2
CYCLES = 16
# A clock's net charge is the small difference of large flows in and out, and
# two simulations of it agree only to a fraction of a percent of those flows.
# Below this share of the row's limit both figures can only say that the net is
# nearly nothing, so there they must both stay under it.
CURRENT_FLOOR_SHARE = 0.01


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


def worst_delay(edges):
    """The slowest of Y and Y_N over both data values."""
    return max(result[name] for result in edges.values() for name in ("delay_y", "delay_n"))


def bracketed(past, short):
    """Outcomes (stored or not) for each data value just past a constraint and clearly short of it."""
    return all(past) and not all(short)


def second_timing(corner, netlist, folder, pdk_root, timing):
    """The deck's delay, setup and hold against boost_edge.sp at the same clock edge, load and swing."""
    if corner.swing_pct is None:
        raise CheckError(f"{corner.name} has no phi_swing_min_pct")
    slew, swing = slew_of_tank(corner.fpc), corner.swing_pct / 100
    folder = Path(folder)

    def edges(tag, **offsets):
        return {data: edge_run(CELL, corner, netlist, folder / f"{tag}_a{data}", pdk_root, slew, LOAD, data, swing=swing,
                               **offsets) for data in (0, 1)}

    settled = edges("settled")
    reference = {data: max(result["delay_y"], result["delay_n"]) for data, result in settled.items()}
    delay = worst_delay(settled)
    findings = [(f"{corner.name}/delay", near_arc(timing["delay_ps"] * 1e-12, delay),
                 f"bench {timing['delay_ps']:.4g} ps, second simulation {delay * 1e12:.4g} ps")]
    for kind in ("setup", "hold"):
        stated = timing[f"{kind}_ps"] * 1e-12
        offsets = (safe_of(stated, delay), short_of(stated, delay))
        outcomes = []
        for offset in offsets:
            moved = {"tdata": EDGE_AT - offset} if kind == "setup" else {"treturn": EDGE_AT + offset}
            runs = edges(f"{kind}_{offset * 1e12:+.0f}ps", **moved)
            outcomes.append([stored(runs[data], data, corner.vdd, reference[data]) for data in (0, 1)])
        findings.append((f"{corner.name}/{kind}", bracketed(*outcomes),
                         f"bench {stated * 1e12:.4g} ps: stored for A = 0 and 1 {outcomes[0]} at {offsets[0] * 1e12:.4g} ps "
                         f"and {outcomes[1]} at {offsets[1] * 1e12:.4g} ps"))
    return findings


def clock_currents(corner, netlist, folder, pdk_root, widths):
    """Mean current that each clock source delivers, per um, from benches/char/evaluate_current.sp."""
    found = crosscheck.simulate("evaluate_current.sp", ("q_phi", "q_phib"), CELL, corner, netlist, folder, pdk_root,
                                {"fpc": corner.fpc})
    return {pin: found[f"q_{pin}"] * corner.fpc / CYCLES * 1e6 / width for pin, width in zip(("phi", "phib"), widths)}


def current_floor(path=corner_table.LIMITS):
    """CURRENT_FLOOR_SHARE of the evaluate_current row's bound, in uA per um."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    found = [row.get("max") for row in rows if row.get("name") == "evaluate_current"]
    if len(found) != 1 or isinstance(found[0], bool) or not isinstance(found[0], (int, float)) or found[0] <= 0:
        raise CheckError(f"{path} has no single evaluate_current row with a positive max")
    return CURRENT_FLOOR_SHARE * found[0]


def near_current(bench, second, floor):
    """Within CURRENT_FACTOR of each other, or both under the floor."""
    if max(abs(bench), abs(second)) < floor:
        return True
    return near_factor(abs(bench), abs(second), CURRENT_FACTOR)


def check_corner(corner, netlist, folder, pdk_root, second, runs):
    timing = printed(Path(runs) / "inv_setup_hold" / corner.name / "run.log", ("delay_ps", "setup_ps", "hold_ps"))
    findings = second_timing(corner, netlist, Path(folder) / "edges", pdk_root, timing)
    current = printed(Path(runs) / "inv_evaluate_current" / corner.name / "run.log", ("phi_ua_per_um", "phib_ua_per_um", "phi_mean"))
    bench = {"phi": current["phi_ua_per_um"], "phib": current["phib_ua_per_um"]}
    floor = current_floor()
    for pin in ("phi", "phib"):
        # The bench prints magnitudes; the sense is checked on PHI, which takes charge in.
        findings.append((f"{corner.name}/{pin}_current", near_current(bench[pin], second[pin], floor),
                         f"bench {bench[pin]:.4g} uA per um, second simulation {abs(second[pin]):.4g} uA per um "
                         f"(both under {floor:.4g} would also agree)"))
    same_sense = (current["phi_mean"] > 0) == (second["phi"] < 0) or max(bench["phi"], abs(second["phi"])) < floor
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
            second = clock_currents(table[name], netlist, Path(args.out) / name, args.pdk_root, widths)
            findings += check_corner(table[name], netlist, Path(args.out) / name, args.pdk_root, second, args.runs)
    except (OSError, KeyError, ValueError, CheckError, MeasureError, SpiceError) as error:
        parser.exit(1, f"error: {error}\n")
    return report("benchcheck", findings)


if __name__ == "__main__":
    sys.exit(main())
