"""A second simulation of the committed Liberty, standing in for signoff's arcs check on the Boost masters."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ibel.char import corners as corner_table
from ibel.char import ngspice
from ibel.char.characterise import MASTERS, NODES, ports_of
from ibel.char.ngspice import SpiceError
from ibel.char.liberty import LibertyError, file_name, index, parse, values
from ibel.circuits import ROOT
from ibel.char.measure import MeasureError, parse_measures

COMMAND = "python3 -m ibel.char.crosscheck"
BENCHES = ROOT / "benches" / "char"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

# TOLERANCES
# Delay and slew as signoff's arcs check would hold them. Capacitance, energy
# and leakage are defined in several ways, so the bound is a factor that still
# refuses half or double. The pin capacitance is held to the model's gate
# capacitance within a factor of 1.5, since that sum takes each device at two
# bias points only.
ARC_PCT, ARC_PS = 5.0, 2e-12
FACTOR = 1.35
HAND_FACTOR = 1.5
PUSH_OUT = 0.10
SLEW_AT, LOAD_AT = -1, 1


@dataclass(frozen=True)
class Finding:
    name: str
    passed: bool
    text: str


def near_arc(stated, measured):
    return abs(stated - measured) <= max(ARC_PCT / 100 * abs(measured), ARC_PS)


def near_factor(stated, measured, factor=FACTOR):
    if stated == 0 or measured == 0 or (stated > 0) != (measured > 0):
        return False
    ratio = stated / measured
    return 1 / factor <= ratio <= factor


# LIBERTY ENTRIES
def pin(library, cell, name):
    return library.one("cell", cell).one("pin", name)


def arc_entry(library, cell, output, kind):
    timing = [group for group in pin(library, cell, output).all("timing") if group.attributes.get("timing_type") == "falling_edge"]
    if len(timing) != 1:
        raise LibertyError(f"{cell}/{output} has {len(timing)} falling_edge arcs")
    return values(timing[0].one(kind))[SLEW_AT][LOAD_AT] * 1e-9


def power_entry(library, cell, output, kind):
    group = pin(library, cell, output).one("internal_power")
    return values(group.one(kind))[SLEW_AT][LOAD_AT] * 1e-12


def constraint_entry(library, cell, kind, edge):
    for group in pin(library, cell, "A").all("timing"):
        if group.attributes.get("timing_type") == f"{kind}_falling":
            return values(group.one(f"{edge}_constraint"))[0][0] * 1e-9
    raise LibertyError(f"{cell}/A has no {kind}_falling")


def grid_point(library):
    return index(library, "boost_edge_load", 1)[SLEW_AT] * 1e-9, index(library, "boost_edge_load", 2)[LOAD_AT] * 1e-12


# RUNS
def run_inc(cell, corner, netlist, pdk_root, params):
    ports = ports_of(netlist, cell)
    values_text = " ".join(f"{name}={value:.6e}" for name, value in params.items())
    return "\n".join([*corner.model_lines(pdk_root), f".param vdd={corner.vdd} vddp={corner.vddp:.6f} vssp={corner.vssp:.6f}",
                      f".param {values_text}", f'.include "{Path(netlist).resolve()}"',
                      f"xdut {' '.join(NODES[port] for port in ports)} {cell}", ""])


def simulate(bench, names, cell, corner, netlist, folder, pdk_root, params):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.inc").write_text(run_inc(cell, corner, netlist, pdk_root, params))
    log = ngspice.run((BENCHES / bench).read_text(), folder, pdk_root, name=Path(bench).stem)
    return parse_measures(log, names)


EDGE = ("delay_y", "slew_y", "delay_n", "slew_n", "y_end", "n_end", "energy", "q_phi", "q_phib")


def edge_run(cell, corner, netlist, folder, pdk_root, slew, load, data, tdata=4e-9, treturn=1.0, swing=1.0):
    """One boost edge of boost_edge.sp; swing is the clock's share of the full rail, 1 for the Liberty's entries."""
    params = {"slew": slew, "load": load, "data": data, "tdata": tdata, "treturn": treturn, "swing": swing}
    return simulate("boost_edge.sp", EDGE, cell, corner, netlist, folder, pdk_root, params)


def stored(result, data, vdd, reference):
    """Whether the edge stored !A at full rail with at most PUSH_OUT more delay than the reference."""
    y_high = data == 0
    levels = (result["y_end"] >= 0.9 * vdd if y_high else result["y_end"] <= 0.1 * vdd) and \
             (result["n_end"] <= 0.1 * vdd if y_high else result["n_end"] >= 0.9 * vdd)
    return levels and max(result["delay_y"], result["delay_n"]) <= (1 + PUSH_OUT) * reference


def safe_of(stated, delay):
    """An offset just past a constraint, where the cell must work: 5 percent of it, 2 ps or 3 percent of the delay."""
    return stated + max(0.05 * abs(stated), 2e-12, 0.03 * delay)


def short_of(stated, delay, grid=20e-12):
    """An offset clearly short of a constraint: 30 percent of it, a tenth of the delay or one search step, whichever is most."""
    return stated - max(0.3 * abs(stated), 0.1 * delay, grid)


# HAND CALCULATION OF THE INPUT CAPACITANCE
def gate_devices(netlist, net):
    """Instance names of the MOS devices whose gate is net, from the extracted netlist."""
    found = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5].startswith("sg13_lv_") and words[2] == net:
            found.append((words[0].lower(), words[5]))
    return found


def wiring(netlist, net):
    """Sum of the extracted capacitors on net, in farads."""
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and net in words[1:3]:
            total += float(words[3])
    return total


def hand_capacitance(cell, corner, netlist, folder, pdk_root):
    """Gate capacitance (intrinsic and both overlaps) of every device on A, averaged over A low and high while the
    cell evaluates, plus the extracted wiring on A."""
    devices = gate_devices(netlist, "A")
    if not devices:
        raise LibertyError(f"{netlist}: no device has its gate on A")
    ports = ports_of(netlist, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parts = ("cgg", "cgsol", "cgdol")
    prints = [f"print @n.xdut.{name}.n{model}[{part}]" for name, model in devices for part in parts]
    total = 0.0
    for level in (0.0, corner.vdd):
        deck = "\n".join([f"* gate capacitance on A of {cell}", *corner.model_lines(pdk_root), f'.include "{Path(netlist).resolve()}"',
                          f"xdut {' '.join(NODES[port] for port in ports)} {cell}",
                          f"vvdd vdd 0 {corner.vdd}", f"vvddp vddp 0 {corner.vddp:.6f}", f"vvssp vssp 0 {corner.vssp:.6f}", "vvss vss 0 0",
                          f"vphi phi 0 {corner.vdd}", "vphib phib 0 0", f"va a 0 {level}", f"va_n a_n 0 {corner.vdd - level}",
                          ".control", "op", *prints, "quit", ".endc", ".end", ""])
        log = ngspice.run(deck, folder, pdk_root, name=f"gate_a{int(level > 0)}")
        found = re.findall(r"^@n\.xdut\.\S+\[(cgg|cgsol|cgdol)\]\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != len(prints):
            raise MeasureError(f"the gate capacitance run printed {len(found)} of {len(prints)} values")
        total += sum(float(value) for _, value in found) / 2
    return total + wiring(netlist, "A")


# CHECKS
def check_cell(cell, corner, library, netlist, folder, pdk_root):
    findings = []
    slew, load = grid_point(library)
    vdd = corner.vdd
    where = f"{cell} at {corner.name}"
    point = f"slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF"

    # delays, slews, energy and clock charge at one grid point
    edges = {data: edge_run(cell, corner, netlist, Path(folder) / f"edge_a{data}", pdk_root, slew, load, data) for data in (0, 1)}
    for data, result in edges.items():
        for output, tag in (("Y", "y"), ("Y_N", "n")):
            rising = (output == "Y") == (data == 0)
            for kind, key in (("delay", "cell"), ("slew", "transition")):
                entry = f"{key}_{'rise' if rising else 'fall'}" if kind == "delay" else f"{'rise' if rising else 'fall'}_{key}"
                stated, measured = arc_entry(library, cell, output, entry), result[f"{kind}_{tag}"]
                findings.append(Finding(f"{where}/{output}/{entry}", near_arc(stated, measured),
                                        f"Liberty {stated * 1e12:.4g} ps, second simulation {measured * 1e12:.4g} ps at {point}"))
        power = "fall_power" if data else "rise_power"
        stated = power_entry(library, cell, "Y", power) + power_entry(library, cell, "Y_N", "rise_power" if data else "fall_power")
        findings.append(Finding(f"{where}/energy/a{data}", near_factor(stated, result["energy"]),
                                f"Liberty {stated * 1e15:.4g} fJ from the supplies, second simulation {result['energy'] * 1e15:.4g} fJ at {point}"))

    # clock pins on the boost edge (PHI falls, PHIB rises)
    for name, key, attribute in (("PHI", "q_phi", "fall_capacitance"), ("PHIB", "q_phib", "rise_capacitance")):
        stated = float(pin(library, cell, name).attributes[attribute]) * 1e-12
        measured = sum(abs(edges[data][key]) for data in edges) / len(edges) / vdd
        findings.append(Finding(f"{where}/{name}/{attribute}", near_factor(stated, measured),
                                f"Liberty {stated * 1e15:.4g} fF, second simulation {measured * 1e15:.4g} fF (light load in Liberty, {load * 1e15:.4g} fF here)"))

    # setup and hold of A rising, at the light load of the characteriser's search:
    # the cell works just past the stated value and is disturbed clearly short of it
    light = index(library, "boost_edge_load", 2)[0] * 1e-12
    plain = edge_run(cell, corner, netlist, Path(folder) / "light_a1", pdk_root, slew, light, 1)
    reference = max(plain["delay_y"], plain["delay_n"])
    t3 = 6e-9
    for kind in ("setup", "hold"):
        stated = constraint_entry(library, cell, kind, "rise")
        offsets = (safe_of(stated, reference), short_of(stated, reference))
        outcomes = []
        for offset in offsets:
            folder_name = Path(folder) / f"{kind}_{offset * 1e12:+.0f}ps"
            if kind == "setup":
                result = edge_run(cell, corner, netlist, folder_name, pdk_root, slew, light, 1, tdata=t3 - offset)
            else:
                result = edge_run(cell, corner, netlist, folder_name, pdk_root, slew, light, 1, treturn=t3 + offset)
            outcomes.append(stored(result, 1, vdd, reference))
        findings.append(Finding(f"{where}/A/{kind}", outcomes == [True, False],
                                f"Liberty {stated * 1e12:.4g} ps: the cell {'stores' if outcomes[0] else 'fails'} at {offsets[0] * 1e12:.4g} ps "
                                f"and {'still stores' if outcomes[1] else 'is disturbed'} at {offsets[1] * 1e12:.4g} ps"))

    # leakage in the state A = 1, Y = 0
    standing = simulate("boost_standing.sp", ("y_end", "n_end", "power"), cell, corner, netlist, Path(folder) / "standing", pdk_root, {})
    stated = next(float(group.attributes["value"]) * 1e-9 for group in library.one("cell", cell).all("leakage_power")
                  if group.attributes.get("when") == "!PHI & PHIB & A & !A_N & !Y & Y_N")
    settled = standing["y_end"] <= 0.1 * vdd and standing["n_end"] >= 0.9 * vdd
    findings.append(Finding(f"{where}/leakage/A1Y0", settled and near_factor(stated, standing["power"]),
                            f"Liberty {stated * 1e12:.4g} pW, after 100 us standing {standing['power'] * 1e12:.4g} pW"))

    # input capacitance against the model's gate capacitance
    stated = float(pin(library, cell, "A").attributes["capacitance"]) * 1e-12
    hand = hand_capacitance(cell, corner, netlist, Path(folder) / "gate", pdk_root)
    findings.append(Finding(f"{where}/A/capacitance", near_factor(stated, hand, HAND_FACTOR),
                            f"Liberty {stated * 1e15:.4g} fF, gate and overlap capacitance from the model plus wiring {hand * 1e15:.4g} fF"))
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--lib", default=str(ROOT / "lib"), help="folder of the Liberty files")
    parser.add_argument("--out", default=str(ROOT / "build" / "crosscheck"))
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    corner_table.add_arguments(parser)
    args = parser.parse_args(argv)
    table = corner_table.chosen(parser, args, args.corners)
    findings = []
    try:
        libraries = {name: parse((Path(args.lib) / file_name(name)).read_text()) for name in args.corners}
        work = [(cell, name) for name in args.corners for cell in MASTERS]

        def one(pair):
            cell, name = pair
            netlist = Path(args.netlists) / f"{cell}.spice"
            return check_cell(cell, table[name], libraries[name], netlist, Path(args.out) / name / cell, args.pdk_root)

        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            for found in pool.map(one, work):
                findings += found
    except (OSError, LibertyError, MeasureError, SpiceError, KeyError, ValueError) as error:
        parser.exit(1, f"error: {error}\n")
    for finding in findings:
        print(f"{'pass' if finding.passed else 'FAIL'} {finding.name}: {finding.text}")
    failed = sum(not finding.passed for finding in findings)
    print(f"crosscheck: {len(findings) - failed} of {len(findings)} passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
