"""A second simulation of the committed Liberty, standing in for signoff's arcs check on the Boost masters."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ibel.char import corners as corner_table
from ibel.char import latch, ngspice
from ibel.char.characterise import LATCHES, MASTERS, NODES, ports_of
from ibel.char.ngspice import SpiceError
from ibel.char.liberty import LATCH_CASES, LibertyError, file_name, index, parse, values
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


# LATCH
# Its own deck, written here rather than under benches/char: B-sources on the
# analytic cosine draw every edge, and ngspice's .meas does the measuring, at
# the edges that each findings list names. Boost edges fall every 4 ns, with
# PHI rising 2 ns before each, as in the characteriser.
LATCH_DECK_HEAD = """* Boost latch {title}: a second simulation of the characteriser's entries
.include run.inc
.param half_turn = {{4 * atan(1)}}
.param ratio = {{half_turn / (acos(-0.8) - acos(-0.6))}}
.param span = {{slew * ratio}}
.param quick = {{50p * ratio}}
.func down(tc, width) {{time < tc - width / 2 ? 1 : time > tc + width / 2 ? 0 : 0.5 * (1 + cos(half_turn * (time - tc + width / 2) / width))}}
vvdd vdd 0 {{vdd}}
vvddp vddp 0 {{vddp}}
vvssp vssp 0 {{vssp}}
vvss vss 0 0
cy y 0 {{load}}
cy_n y_n 0 {{load}}
"""
LATCH_DECK_TAIL = """.option method=gear reltol=1e-4
.tran 0.25p {stop:.6e} 0 1p
.control
set num_threads=1
run
quit
.endc
.end
"""
PERIOD, HALF = 4e-9, 2e-9
EN_BACK = 0.8e-9  # an enable dropped after a preset edge falls this long after it


@dataclass(frozen=True)
class LatchEdge:
    d: int
    en: int
    measured: str = ""  # arc: delays and slews; late: levels a set time after the clock edge; both at the grid slew
    moves: tuple = ()  # (input, level, seconds from this boost edge); empty: D and EN move as PHI rises


def latch_edge_time(at):
    return HALF + PERIOD * at


def latch_value(edges):
    state, found = None, []
    for edge in edges:
        state = edge.d if edge.en else state
        found.append(state)
    return found


def latch_signal(name, start, changes):
    """A B-source from start through [(middle, width, level)] in time order, as shares of VDD."""
    terms, level = [f"{start}"], start
    for middle, width, after in changes:
        if after != level:
            terms.append(f"({after - level}) * (1 - down({middle:.6e}, {width}))")
            level = after
    return f"b{name} {name} 0 v = {{vdd}} * ({' + '.join(terms)})"


def latch_deck(title, edges, late=0.0):
    """Deck text of a run of boost edges. An arc edge's .meas set needs both outputs to cross their thresholds, since
    ngspice stops on a crossing not found; a late edge's reads the outputs `late` after the clock's middle, which
    never fails, so that a disturbed latch is a finding and not a broken run."""
    clock, moves = [], {"d": [], "en": []}
    for at, edge in enumerate(edges):
        middle = latch_edge_time(at)
        if at:
            clock.append((middle - HALF, "quick", 1))
        clock.append((middle, "span" if edge.measured else "quick", 0))
        if edge.moves:
            for name, level, offset in edge.moves:
                moves[name].append((middle + offset, "quick", level))
        elif at:
            moves["d"].append((middle - HALF, "quick", edge.d))
            moves["en"].append((middle - HALF, "quick", edge.en))
    lines = [LATCH_DECK_HEAD.format(title=title), latch_signal("phi", 1, clock), "bphib phib 0 v = {vdd} - v(phi)"]
    for name in ("d", "en"):
        start = edges[0].d if name == "d" else edges[0].en
        lines += [latch_signal(name, start, sorted(moves[name])), f"b{name}_n {name}_n 0 v = {{vdd}} - v({name})"]
    lines.append("")
    values = latch_value(edges)
    for at, edge in enumerate(edges):
        if not edge.measured:
            continue
        middle, value = latch_edge_time(at), values[at]
        begin = f"{{{middle:.6e} - span / 2}}"
        if edge.measured == "arc":
            lines.append(f".meas tran tclk{at} when v(phi) = {{vdd / 2}} fall = 1 td = {begin}")
        for node, tag, rising in (("y", "y", value == 1), ("y_n", "n", value == 0)):
            first, second = (0.8, 0.9) if rising else (0.2, 0.1)
            sense = "rise" if rising else "fall"
            if edge.measured == "arc":
                lines += [f".meas tran t{tag}{at} when v({node}) = {{{first} * vdd}} {sense} = 1 td = {begin}",
                          f".meas tran t{tag}to{at} when v({node}) = {{{second} * vdd}} {sense} = 1 td = {begin}",
                          f".meas tran delay_{tag}{at} param = 't{tag}{at} - tclk{at}'",
                          f".meas tran slew_{tag}{at} param = 't{tag}to{at} - t{tag}{at}'"]
            else:
                lines.append(f".meas tran {tag}_late{at} find v({node}) at = {middle + late:.6e}")
            lines.append(f".meas tran {tag}_end{at} find v({node}) at = {middle + HALF - 0.3e-9:.6e}")
        if edge.measured == "arc":
            # from the clock edge's start to PHI's next rise, with what each source still draws there
            window = f"from = {begin} to = {{{middle + HALF:.6e} - quick / 2}}"
            end = f"at = {{{middle + HALF:.6e} - quick / 2}}"
            lines += [f".meas tran energy{at} integ par('{SUPPLY_POWER}') {window}", f".meas tran power{at} find par('{SUPPLY_POWER}') {end}",
                      f".meas tran q_phi{at} integ par('-i(bphi)') {window}", f".meas tran i_phi{at} find par('-i(bphi)') {end}",
                      f".meas tran q_phib{at} integ par('-i(bphib)') {window}", f".meas tran i_phib{at} find par('-i(bphib)') {end}"]
    lines.append(LATCH_DECK_TAIL.format(stop=latch_edge_time(len(edges) - 1) + HALF))
    return "\n".join(lines)


SUPPLY_POWER = "-vdd * i(vvdd) - vddp * i(vvddp) - vssp * i(vvssp)"


def latch_measures(edges):
    names = {"arc": ("delay_y", "slew_y", "delay_n", "slew_n", "y_end", "n_end", "energy", "power", "q_phi", "i_phi", "q_phib", "i_phib"),
             "late": ("y_late", "n_late", "y_end", "n_end")}
    return [f"{name}{at}" for at, edge in enumerate(edges) if edge.measured for name in names[edge.measured]]


LATCH_LEAD_IN = (LatchEdge(0, 1), LatchEdge(1, 1), LatchEdge(0, 0), LatchEdge(1, 0), LatchEdge(0, 0), LatchEdge(1, 0),
                 LatchEdge(0, 0))

# Arcs: load a 0, hold it, load a 1, hold it, each with D apart from the stored value while holding.
LATCH_ARC_EDGES = LATCH_LEAD_IN + (LatchEdge(0, 1, "arc"), LatchEdge(1, 0, "arc"), LatchEdge(1, 1, "arc"), LatchEdge(0, 0, "arc"))
LATCH_ARC_CASES = ("load", "hold", "load", "hold")


def latch_constraint_edges(offsets):
    """A settled loading edge of a 1, then per constraint a preset 0 and an edge that stores a 1 at the offset given.

    offsets: [(kind, pin, seconds)], setup before the clock edge and hold after it.
    """
    edges = [*LATCH_LEAD_IN, LatchEdge(0, 1), LatchEdge(1, 1, "arc")]
    for kind, pin, offset in offsets:
        if (kind, pin) == ("setup", "d"):
            edges += [LatchEdge(0, 1), LatchEdge(1, 1, "late", (("d", 1, -offset),))]
        elif (kind, pin) == ("hold", "d"):
            edges += [LatchEdge(0, 1), LatchEdge(1, 1, "late", (("d", 1, -HALF), ("d", 0, offset)))]
        elif (kind, pin) == ("setup", "en"):
            edges += [LatchEdge(0, 1), LatchEdge(1, 1, "late", (("en", 0, EN_BACK - PERIOD), ("d", 1, -HALF), ("en", 1, -offset)))]
        elif (kind, pin) == ("hold", "en"):
            edges += [LatchEdge(0, 1, moves=(("d", 0, -HALF), ("en", 1, -HALF))),
                      LatchEdge(1, 1, "late", (("d", 1, -HALF), ("en", 0, offset)))]
        else:
            raise ValueError(f"no latch constraint {kind} of {pin}")
    return tuple(edges)


def latch_inc(cell, corner, netlist, pdk_root, params):
    ports = latch.ports_of(netlist, cell)
    values_text = [f".param {' '.join(f'{name}={value:.6e}' for name, value in params.items())}"] if params else []
    return "\n".join([*corner.model_lines(pdk_root), f".param vdd={corner.vdd} vddp={corner.vddp:.6f} vssp={corner.vssp:.6f}",
                      *values_text, f'.include "{Path(netlist).resolve()}"',
                      f"xdut {' '.join(latch.NODES[port] for port in ports)} {cell}", ""])


# The latch loads a 1 and stands in boost for 100 us with D and EN high. With
# the clocks stopped the feedback buffer evaluates, so the figure is mostly its
# header's draw against its tree.
LATCH_STANDING = """* Boost latch standing in boost: a second simulation of its leakage
.include run.inc
vphi phi 0 pwl(0 {vdd} 1n {vdd} 2n 0)
vphib phib 0 pwl(0 0 1n 0 2n {vdd})
vd d 0 {vdd}
vd_n d_n 0 0
ven en 0 {vdd}
ven_n en_n 0 0
vvdd vdd 0 {vdd}
vvddp vddp 0 {vddp}
vvssp vssp 0 {vssp}
vvss vss 0 0
.meas tran y_end find v(y) at = 100u
.meas tran n_end find v(y_n) at = 100u
.meas tran power find par('-vdd * i(vvdd) - vddp * i(vvddp) - vssp * i(vvssp) - vdd * i(vphib) - vdd * i(vd) - vdd * i(ven)') at = 100u
.option method=gear reltol=1e-5 abstol=1e-15
.tran 10p 100u 0 10n
.control
set num_threads=1
run
quit
.endc
.end
"""
LATCH_STANDING_STATE = "!PHI & PHIB & D & !D_N & EN & !EN_N & Y & !Y_N"


def latch_standing(cell, corner, netlist, folder, pdk_root):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.inc").write_text(latch_inc(cell, corner, netlist, pdk_root, {}))
    return parse_measures(ngspice.run(LATCH_STANDING, folder, pdk_root, name="standing"), ("y_end", "n_end", "power"))


# The other pair's level while a pin's capacitance is taken, as in the characteriser's input run
HAND_SIDE = {"D": ("en", 1), "EN": ("d", 0)}


def latch_hand_capacitance(cell, corner, netlist, folder, pdk_root, name):
    """Gate capacitance (intrinsic and both overlaps) of every device on D or EN, averaged over the pin low and high
    while the latch evaluates with the other pair as the characteriser holds it, plus the extracted wiring on the pin."""
    devices = gate_devices(netlist, name)
    if not devices:
        raise LibertyError(f"{netlist}: no device has its gate on {name}")
    ports = latch.ports_of(netlist, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    prints = [f"print @n.xdut.{device}.n{model}[{part}]" for device, model in devices for part in ("cgg", "cgsol", "cgdol")]
    other, other_level = HAND_SIDE[name]
    total = 0.0
    for level in (0.0, corner.vdd):
        levels = {name.lower(): level, other: other_level * corner.vdd}
        sources = [f"v{pin} {pin} 0 {volts}" for pin, volts in levels.items()]
        sources += [f"v{pin}_n {pin}_n 0 {corner.vdd - volts}" for pin, volts in levels.items()]
        deck = "\n".join([f"* gate capacitance on {name} of {cell}", *corner.model_lines(pdk_root), f'.include "{Path(netlist).resolve()}"',
                          f"xdut {' '.join(latch.NODES[port] for port in ports)} {cell}",
                          f"vvdd vdd 0 {corner.vdd}", f"vvddp vddp 0 {corner.vddp:.6f}", f"vvssp vssp 0 {corner.vssp:.6f}", "vvss vss 0 0",
                          f"vphi phi 0 {corner.vdd}", "vphib phib 0 0", *sources, ".control", "op", *prints, "quit", ".endc", ".end", ""])
        log = ngspice.run(deck, folder, pdk_root, name=f"gate_{name.lower()}{int(level > 0)}")
        found = re.findall(r"^@n\.xdut\.\S+\[(cgg|cgsol|cgdol)\]\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != len(prints):
            raise MeasureError(f"the gate capacitance run printed {len(found)} of {len(prints)} values")
        total += sum(float(value) for _, value in found) / 2
    return total + wiring(netlist, name)


def latch_simulate(title, edges, cell, corner, netlist, folder, pdk_root, params, late=0.0):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.inc").write_text(latch_inc(cell, corner, netlist, pdk_root, params))
    log = ngspice.run(latch_deck(title, edges, late), folder, pdk_root, name="latch")
    return parse_measures(log, latch_measures(edges))


def latch_arc_entry(library, cell, output, kind, when):
    timing = [group for group in pin(library, cell, output).all("timing")
              if group.attributes.get("timing_type") == "falling_edge" and group.attributes.get("when") == when]
    if len(timing) != 1:
        raise LibertyError(f"{cell}/{output} has {len(timing)} falling_edge arcs when {when}")
    return values(timing[0].one(kind))[SLEW_AT][LOAD_AT] * 1e-9


def latch_power_entry(library, cell, output, kind, when):
    groups = [group for group in pin(library, cell, output).all("internal_power") if group.attributes.get("when") == when]
    if len(groups) != 1:
        raise LibertyError(f"{cell}/{output} has {len(groups)} internal_power groups when {when}")
    return values(groups[0].one(kind))[SLEW_AT][LOAD_AT] * 1e-12


def latch_constraint_entry(library, cell, name, kind):
    for group in pin(library, cell, name).all("timing"):
        if group.attributes.get("timing_type") == f"{kind}_falling":
            return values(group.one("rise_constraint"))[0][0] * 1e-9
    raise LibertyError(f"{cell}/{name} has no {kind}_falling")


def latch_window(result, at, name, rate, span):
    """What a source gave over an arc edge's window, less what it still draws at the window's end."""
    return result[f"{name}{at}"] - result[f"{rate}{at}"] * span


def latch_stored(result, at, vdd):
    """Whether edge `at` stored a 1 at full rail, with both outputs past their delay thresholds at the late reading."""
    late = result[f"y_late{at}"] >= 0.8 * vdd and result[f"n_late{at}"] <= 0.2 * vdd
    return late and result[f"y_end{at}"] >= 0.9 * vdd and result[f"n_end{at}"] <= 0.1 * vdd


def check_latch(cell, corner, library, folder, netlist, pdk_root):
    whens = dict(LATCH_CASES)
    findings = []
    slew, load = grid_point(library)
    vdd = corner.vdd
    where = f"{cell} at {corner.name}"
    point = f"slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF"

    # delays, slews and energy of both outputs, loading and holding either value
    clock_charges = []
    edges = LATCH_ARC_EDGES
    result = latch_simulate("arcs", edges, cell, corner, netlist, Path(folder) / "arcs", pdk_root, {"slew": slew, "load": load})
    values_stored = latch_value(edges)
    for at, edge in enumerate(edges):
        if not edge.measured:
            continue
        case = LATCH_ARC_CASES[at - len(LATCH_LEAD_IN)]
        settled = result[f"y_end{at}"] >= 0.9 * vdd if values_stored[at] else result[f"y_end{at}"] <= 0.1 * vdd
        for output, tag in (("Y", "y"), ("Y_N", "n")):
            rising = (output == "Y") == (values_stored[at] == 1)
            for kind, key in (("delay", "cell"), ("slew", "transition")):
                entry = f"{key}_{'rise' if rising else 'fall'}" if kind == "delay" else f"{'rise' if rising else 'fall'}_{key}"
                stated, measured = latch_arc_entry(library, cell, output, entry, whens[case]), result[f"{kind}_{tag}{at}"]
                findings.append(Finding(f"{where}/{output}/{case}/{entry}", settled and near_arc(stated, measured),
                                        f"Liberty {stated * 1e12:.4g} ps, second simulation {measured * 1e12:.4g} ps at {point}"))

        # each output carries half of the edge's energy in the arc's own power group
        ratio = math.pi / (math.acos(-0.8) - math.acos(-0.6))
        span = HALF + slew * ratio / 2 - 50e-12 * ratio / 2
        measured = latch_window(result, at, "energy", "power", span)
        y_power, n_power = ("rise_power", "fall_power") if values_stored[at] else ("fall_power", "rise_power")
        stated = latch_power_entry(library, cell, "Y", y_power, whens[case]) + latch_power_entry(library, cell, "Y_N", n_power, whens[case])
        findings.append(Finding(f"{where}/energy/{case}/v{values_stored[at]}", settled and near_factor(stated, measured),
                                f"Liberty {stated * 1e15:.4g} fJ from the supplies, second simulation {measured * 1e15:.4g} fJ at {point}"))
        if case == "load":
            clock_charges.append({name: latch_window(result, at, f"q_{name}", f"i_{name}", span) for name in ("phi", "phib")})

    # clock pins on the boost edge (PHI falls, PHIB rises), at the loading edges
    for name, attribute in (("PHI", "fall_capacitance"), ("PHIB", "rise_capacitance")):
        stated = float(pin(library, cell, name).attributes[attribute]) * 1e-12
        measured = sum(abs(charges[name.lower()]) for charges in clock_charges) / len(clock_charges) / vdd
        findings.append(Finding(f"{where}/{name}/{attribute}", near_factor(stated, measured),
                                f"Liberty {stated * 1e15:.4g} fF, second simulation {measured * 1e15:.4g} fF (light load in Liberty, {load * 1e15:.4g} fF here)"))

    # setup and hold of D and EN for a 1, at the light load of the characteriser's search:
    # the latch works just past the stated value and is disturbed clearly short of it
    light = index(library, "boost_edge_load", 2)[0] * 1e-12
    reference_run = latch_simulate("reference", latch_constraint_edges([]), cell, corner, netlist, Path(folder) / "reference",
                                   pdk_root, {"slew": slew, "load": light})
    settled_at = len(LATCH_LEAD_IN) + 1
    reference = max(reference_run[f"delay_y{settled_at}"], reference_run[f"delay_n{settled_at}"])
    tests = []
    for kind in ("setup", "hold"):
        for name in ("D", "EN"):
            stated = latch_constraint_entry(library, cell, name, kind)
            tests += [(kind, name, stated, safe_of(stated, reference)), (kind, name, stated, short_of(stated, reference))]
    # a reading 10 percent past the settled delay after the clock's middle is the push-out bound
    edges = latch_constraint_edges([(kind, name.lower(), offset) for kind, name, _, offset in tests])
    result = latch_simulate("constraints", edges, cell, corner, netlist, Path(folder) / "constraints", pdk_root,
                            {"slew": slew, "load": light}, (1 + PUSH_OUT) * reference)
    measured = [at for at, edge in enumerate(edges) if edge.measured == "late"]
    for (kind, name, stated, _), (safe, short) in zip(tests[::2], zip(measured[::2], measured[1::2])):
        outcomes = [latch_stored(result, at, vdd) for at in (safe, short)]
        offsets = [test[3] for test in tests if test[:2] == (kind, name)]
        findings.append(Finding(f"{where}/{name}/{kind}", outcomes == [True, False],
                                f"Liberty {stated * 1e12:.4g} ps: the latch {'stores' if outcomes[0] else 'fails'} at {offsets[0] * 1e12:.4g} ps "
                                f"and {'still stores' if outcomes[1] else 'is disturbed'} at {offsets[1] * 1e12:.4g} ps"))

    # leakage in the state D = EN = Y = 1, and the capacitance of D and EN against the model's gate capacitance
    standing = latch_standing(cell, corner, netlist, Path(folder) / "standing", pdk_root)
    stated = next(float(group.attributes["value"]) * 1e-9 for group in library.one("cell", cell).all("leakage_power")
                  if group.attributes.get("when") == LATCH_STANDING_STATE)
    settled = standing["y_end"] >= 0.9 * vdd and standing["n_end"] <= 0.1 * vdd
    findings.append(Finding(f"{where}/leakage/D1E1Y1", settled and near_factor(stated, standing["power"]),
                            f"Liberty {stated * 1e9:.4g} nW, after 100 us standing {standing['power'] * 1e9:.4g} nW"))
    for name in HAND_SIDE:
        stated = float(pin(library, cell, name).attributes["capacitance"]) * 1e-12
        hand = latch_hand_capacitance(cell, corner, netlist, Path(folder) / "gate", pdk_root, name)
        findings.append(Finding(f"{where}/{name}/capacitance", near_factor(stated, hand, HAND_FACTOR),
                                f"Liberty {stated * 1e15:.4g} fF, gate and overlap capacitance from the model plus wiring {hand * 1e15:.4g} fF"))
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--lib", default=str(ROOT / "lib"), help="folder of the Liberty files")
    parser.add_argument("--out", default=str(ROOT / "build" / "crosscheck"))
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--cells", nargs="*", default=list(MASTERS))
    corner_table.add_arguments(parser)
    args = parser.parse_args(argv)
    table = corner_table.chosen(parser, args, args.corners)
    findings = []
    try:
        libraries = {name: parse((Path(args.lib) / file_name(name)).read_text()) for name in args.corners}
        work = [(cell, name) for name in args.corners for cell in args.cells]

        def one(pair):
            cell, name = pair
            netlist = Path(args.netlists) / f"{cell}.spice"
            if cell in LATCHES:
                return check_latch(cell, table[name], libraries[name], Path(args.out) / name / cell, netlist, args.pdk_root)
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
