"""Timing, capacitance, energy and leakage of the Boost latch, a flip-flop on the falling edge of PHI with an enable."""

import re
from dataclasses import dataclass
from pathlib import Path

from ibel.char import measure, ngspice
from ibel.char.characterise import (GRID, PUSH_OUT, QUICK, SETUP_OFFSETS, STEP, CharacterisationError, energy,
                                    supplies, table_axes)
from ibel.char.measure import MeasureError
from ibel.char.waveform import mirrored, span_per_slew, waveform

NODES = {"D": "d", "D_N": "d_n", "EN": "en", "EN_N": "en_n", "Y": "y", "Y_N": "y_n", "PHI": "phi", "PHIB": "phib",
         "VDDP": "vddp", "VSSP": "vssp", "VDD": "vdd", "VSS": "vss"}
INPUTS = ("d", "en")
SOURCES = ("phi", "phib", "d", "d_n", "en", "en_n", "vdd", "vddp", "vssp", "vss")
PROBES = ("phi", "y", "y_n")
VECTORS = [f"v({node})" for node in PROBES] + [f"i(v{source})" for source in SOURCES]
MAX_STEP = {"arc": 2e-12, "input": 2e-12, "setup_d": 10e-12, "hold_d": 10e-12, "setup_en": 10e-12, "hold_en": 10e-12}

# LEAD-IN
# Every run starts with these (D, EN) levels, one pair a boost edge. They
# reach every pairing of D and EN with either stored value and hold a 0 for
# four cycles with EN low while D moves, and they leave the latch holding a 1
# with D = 1 and EN = 0.
LEAD_IN = ((0, 1), (1, 1), (1, 1), (0, 1), (0, 1), (1, 0), (0, 0), (1, 0), (0, 0), (1, 1), (0, 0), (1, 0))
HELD_CYCLES = 4

# An enable that returns low after a loading edge does so this long after it,
# beyond the longest hold offset searched.
EN_RETURN = 0.8e-9

# The extracted latch at the slow corner still held D = 1 at the inverter's
# earliest hold offset, -0.3 ns, so its hold searches start further back.
LATCH_HOLD_OFFSETS = tuple(round(-0.7e-9 + at * GRID, 15) for at in range(61))


@dataclass(frozen=True)
class Edge:
    """One boost edge of a run and the half-cycles before it."""
    d: int  # levels at the edge
    en: int
    slew: float = QUICK
    mark: tuple = ()  # what the edge measures; empty for an edge that only leads up to one
    moves: tuple = ()  # (input, level, time from the edge); empty: D and EN move as PHI rises
    high: int = 1  # steps of PHI high before the edge
    low: int = 1  # steps of PHI low from the edge before to PHI's rise

    def __post_init__(self):
        if self.d not in (0, 1) or self.en not in (0, 1):
            raise ValueError(f"edge levels D={self.d} EN={self.en} are not logic levels")


@dataclass(frozen=True)
class Run:
    kind: str  # arc, setup_d, hold_d, setup_en, hold_en or input
    load: float
    edges: tuple

    @property
    def name(self):
        return f"{self.kind}-c{self.load * 1e15:.2f}"


# SEQUENCES
def lead_in():
    return [Edge(d, en) for d, en in LEAD_IN]


def arc_run(slews, load):
    """Loading and holding edges of both values at every clock slew, then repeats at the rated edge."""
    edges = lead_in()
    for slew in slews:
        edges += [Edge(0, 1, slew, ("arc", "load", 0, slew)), Edge(1, 0, slew, ("arc", "hold", 0, slew)),
                  Edge(1, 1, slew, ("arc", "load", 1, slew)), Edge(0, 0, slew, ("arc", "hold", 1, slew))]
    rated = slews[-1]
    edges += [Edge(1, 1, rated, ("repeat", 1)), Edge(0, 1), Edge(0, 1, rated, ("repeat", 0))]
    return Run("arc", load, tuple(edges))


def setup_d_run(slew, load, offsets=SETUP_OFFSETS):
    """D moves offset before the edge, from a stored opposite value."""
    edges = lead_in()
    for offset in offsets:
        edges += [Edge(0, 1), Edge(1, 1, slew, ("setup", "d", 1, offset), (("d", 1, -offset),)),
                  Edge(1, 1), Edge(0, 1, slew, ("setup", "d", 0, offset), (("d", 0, -offset),))]
    return Run("setup_d", load, tuple(edges))


def hold_d_run(slew, load, offsets=LATCH_HOLD_OFFSETS):
    """D settled at the edge moves away offset after it, and the next edge stores that opposite value."""
    edges = lead_in()
    for value in (1, 0):
        edges.append(Edge(1 - value, 1))
        for offset in offsets:
            edges += [Edge(value, 1, slew, ("hold", "d", value, offset)),
                      Edge(1 - value, 1, moves=(("d", 1 - value, -2 * STEP + offset),))]
    return Run("hold_d", load, tuple(edges))


def setup_en_run(slew, load, offsets=SETUP_OFFSETS):
    """EN rises offset before the edge with D apart from the stored value (the latch loads), and falls so (it holds)."""
    edges = lead_in()
    for offset in offsets:
        edges += [Edge(0, 1),
                  Edge(1, 1, slew, ("setup", "en", 1, offset), (("en", 0, -2 * STEP + EN_RETURN), ("d", 1, -STEP), ("en", 1, -offset))),
                  Edge(1, 1),
                  Edge(0, 0, slew, ("setup", "en", 0, offset), (("d", 0, -STEP), ("en", 0, -offset)))]
    return Run("setup_en", load, tuple(edges))


def hold_en_run(slew, load, offsets=LATCH_HOLD_OFFSETS):
    """EN settled at the edge moves offset after it, with D apart from the stored value."""
    edges = lead_in()
    for at, offset in enumerate(offsets):
        edges += [Edge(0, 1, moves=(("d", 0, -STEP), ("en", 1, -2 * STEP + offsets[at - 1])) if at else ()),
                  Edge(1, 1, slew, ("hold", "en", 1, offset)),
                  Edge(1, 1, moves=(("en", 0, -2 * STEP + offset), ("en", 1, -STEP))),
                  Edge(0, 0, slew, ("hold", "en", 0, offset))]
    return Run("hold_en", load, tuple(edges))


# Moves of the input run, in steps from the edge that follows them
INPUT_MOVES = (("d", 1, -4), ("d", 0, -3), ("en", 0, -2), ("en", 1, -1))


def input_run(load):
    """D and then EN move while the latch evaluates for five steps, and again while it stands in boost for five."""
    edges = lead_in()
    moves = (("d", 0, -5), ("en", 1, -5), *INPUT_MOVES)
    edges += [Edge(0, 1, moves=tuple((name, level, at * STEP) for name, level, at in moves), high=5),
              Edge(0, 1, moves=tuple((name, level, (at - 1) * STEP) for name, level, at in INPUT_MOVES), low=5)]
    return Run("input", load, tuple(edges))


def runs(corner):
    slews, loads = table_axes(corner)
    rated, light = slews[-1], loads[0]
    found = [arc_run(slews, load) for load in loads]
    found += [setup_d_run(rated, light), hold_d_run(rated, light), setup_en_run(rated, light), hold_en_run(rated, light)]
    return found + [input_run(light)]


# STIMULUS
def edge_times(run):
    """Middle of each boost edge and of the PHI rise before it (None before the first)."""
    found, now = [], 0.0
    for at, edge in enumerate(run.edges):
        rise = now + edge.low * STEP if at else None
        now = (rise or 0.0) + edge.high * STEP
        found.append((now, rise))
    return found


def stop_of(run):
    return edge_times(run)[-1][0] + STEP


def moves_of(run):
    """{input: [(time, level)]} in time order, each input starting at the first edge's level."""
    found = {name: [] for name in INPUTS}
    for edge, (at, rise) in zip(run.edges, edge_times(run)):
        if edge.moves:
            for name, level, offset in edge.moves:
                found[name].append((at + offset, level))
        elif rise is not None:
            found["d"].append((rise, edge.d))
            found["en"].append((rise, edge.en))
    return {name: sorted(points) for name, points in found.items()}


def levels_at(run, name, time):
    first = run.edges[0]
    level = first.d if name == "d" else first.en
    for at, value in moves_of(run)[name]:
        if at <= time:
            level = value
    return level


def check_run(run):
    """Refuses a run whose inputs do not give each edge its levels.

    An edge that measures a setup or hold may see its level arrive just after the clock edge or leave just before it,
    so its level need only be met at some time of its own evaluate; every other edge must see it at the clock edge.
    """
    half = QUICK * span_per_slew() / 2
    moves = moves_of(run)
    for number, (edge, (at, rise)) in enumerate(zip(run.edges, edge_times(run))):
        for name, wanted in (("d", edge.d), ("en", edge.en)):
            times = [at + half]
            if edge.mark and edge.mark[0] in ("setup", "hold"):
                times += [time for time, _ in moves[name] if (rise or 0.0) <= time < at + half]
            if all(levels_at(run, name, time) != wanted for time in times):
                raise ValueError(f"{run.name}: edge {number} wants {name.upper()}={wanted}, which its moves do not give")


def stimulus(run, vdd):
    """PWL points of PHI, D and EN; PHIB, D_N and EN_N are their mirror images."""
    check_run(run)
    stop = stop_of(run)
    clock_edges = []
    for edge, (at, rise) in zip(run.edges, edge_times(run)):
        if rise is not None:
            clock_edges.append((rise, QUICK, vdd))
        clock_edges.append((at, edge.slew, 0.0))
    clock = waveform(vdd, clock_edges, stop)
    found = {"phi": clock}
    moves = moves_of(run)
    for name in INPUTS:
        start = run.edges[0].d if name == "d" else run.edges[0].en
        found[name] = waveform(start * vdd, [(at, QUICK, level * vdd) for at, level in moves[name]], stop)
    return found


def stored_values(run):
    """The value that each edge stores: D where EN is high, else the value before; the first edge must load."""
    if not run.edges[0].en:
        raise ValueError(f"{run.name}: the first edge must load, since the power-up state is unknown")
    found, state = [], None
    for edge in run.edges:
        state = edge.d if edge.en else state
        found.append(state)
    return found


def coverage(run):
    """(set of (D, EN, stored before) met at the edges, longest stretch of edges holding with EN low)."""
    seen, longest, stretch = set(), 0, 0
    before = None
    for edge, after in zip(run.edges, stored_values(run)):
        if before is not None:
            seen.add((edge.d, edge.en, before))
        stretch = 0 if edge.en else stretch + 1
        longest = max(longest, stretch)
        before = after
    return seen, longest


def pwl(points):
    """Point pairs, twenty to a continuation line, so that no line of a deck runs to hundreds of thousands of characters."""
    pairs = [f"{time:.6e} {volts:.6f}" for time, volts in points]
    return "\n+ ".join(" ".join(pairs[at:at + 20]) for at in range(0, len(pairs), 20))


# DECK
def ports_of(netlist, cell):
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", Path(netlist).read_text())
    if not match:
        raise CharacterisationError(f"{netlist} has no .subckt {cell}")
    ports = match.group(1).split()
    if sorted(ports) != sorted(NODES):
        raise CharacterisationError(f"{netlist}: {cell} has ports {' '.join(ports)}, not {' '.join(NODES)}")
    return ports


def source_lines(run, vdd):
    waves = stimulus(run, vdd)
    lines = []
    for name in ("phi", *INPUTS):
        pairs = ((name, waves[name]), (f"{name}b" if name == "phi" else f"{name}_n", mirrored(waves[name], vdd)))
        lines += [f"v{node} {node} 0 pwl(\n+ {pwl(points)} )" for node, points in pairs]
    return lines


def circuit_of(cell, corner, netlist, pdk_root, run, ports):
    return "\n".join([f"* {cell} {run.name} at {corner.name}", *corner.model_lines(pdk_root), f'.include "{Path(netlist).resolve()}"',
                      f"xdut {' '.join(NODES[port] for port in ports)} {cell}",
                      f"vvdd vdd 0 {corner.vdd:.6f}", f"vvddp vddp 0 {corner.vddp:.6f}", f"vvssp vssp 0 {corner.vssp:.6f}",
                      "vvss vss 0 0", *source_lines(run, corner.vdd), f"cy y 0 {run.load:.6e}", f"cy_n y_n 0 {run.load:.6e}",
                      ".option method=gear reltol=1e-4 chgtol=1e-16", ".end", ""])


def deck(cell, corner, netlist, pdk_root, planned, folder):
    """The first run's circuit with a control block that sources each later one.

    Each run is a circuit of its own, because ngspice ignored an alter of a PWL source whose point list filled a
    line of 270,000 characters and kept the run before's points.
    """
    ports = ports_of(netlist, cell)
    for at, run in enumerate(planned[1:], 1):
        (Path(folder) / f"run{at:02d}.cir").write_text(circuit_of(cell, corner, netlist, pdk_root, run, ports))
    lines = circuit_of(cell, corner, netlist, pdk_root, planned[0], ports).splitlines()[:-1]
    lines += [".control", "set wr_singlescale"]
    for at, run in enumerate(planned):
        step = MAX_STEP[run.kind]
        lines += [f"source run{at:02d}.cir"] if at else []
        lines += [f"save {' '.join(VECTORS)}", f"tran {step / 4:.3e} {stop_of(run):.6e} 0 {step:.3e}",
                  f"wrdata run{at:02d}.txt {' '.join(VECTORS)}", "destroy all"]
    lines += ["source leakage.cir", "op", *leakage_prints()]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


# LEAKAGE
# The latch stands in boost with the clocks stopped, in every pairing of D and
# EN with the stored value; a nodeset on Y and Y_N picks the boosted state.
LEAKAGE_STATES = tuple((d, en, y) for d in (0, 1) for en in (0, 1) for y in (0, 1))


def leakage_levels(corner, d, en):
    return supplies(corner) | {"phi": 0.0, "phib": corner.vdd, "d": d * corner.vdd, "d_n": (1 - d) * corner.vdd,
                               "en": en * corner.vdd, "en_n": (1 - en) * corner.vdd}


def leakage_circuit(cell, corner, netlist, pdk_root, ports):
    lines = [f"* {cell} standing in boost at {corner.name}", *corner.model_lines(pdk_root), f'.include "{Path(netlist).resolve()}"']
    nodesets = []
    for at, (d, en, y) in enumerate(LEAKAGE_STATES):
        lines.append(f"xs{at} {' '.join(f'{NODES[port]}{at}' for port in ports)} {cell}")
        lines += [f"vs{at}_{name} {name}{at} 0 {volts:.6f}" for name, volts in leakage_levels(corner, d, en).items()]
        nodesets += [f"v(y{at})={y * corner.vdd:.6f}", f"v(y_n{at})={(1 - y) * corner.vdd:.6f}"]
    return "\n".join(lines + [f".nodeset {' '.join(nodesets)}", ".end", ""])


def leakage_prints():
    return [f"print {' '.join(f'i(vs{at}_{name})' for name in SOURCES)}" for at in range(len(LEAKAGE_STATES))]


def state_name(d, en, y):
    return f"D{d}E{en}Y{y}"


def read_leakage(log, corner):
    """{state: watts from every source} from the printed operating point."""
    found = {}
    for at, (d, en, y) in enumerate(LEAKAGE_STATES):
        watts = 0.0
        for name, volts in leakage_levels(corner, d, en).items():
            match = re.search(rf"^i\(vs{at}_{name}\)\s*=\s*(\S+)\s*$", log, re.MULTILINE)
            if not match:
                raise MeasureError(f"the leakage run printed no current of vs{at}_{name}")
            watts -= volts * measure.finite_number(match.group(1), MeasureError, f"the current of vs{at}_{name}")
        found[state_name(d, en, y)] = watts
    return found


# MEASUREMENTS
def read_run(folder, at, run):
    names = [*PROBES, *(f"i_{source}" for source in SOURCES)]
    found = ngspice.columns(Path(folder) / f"run{at:02d}.txt", names, stop_of(run))
    # ngspice gives the current into a source's positive node; turn it into what the source delivers
    for source in SOURCES:
        found[f"i_{source}"] = -found[f"i_{source}"]
    return found


def windows(run):
    """Per edge: (start of the clock edge, end of the boost half before PHI rises again) and the recovery window before it."""
    half = QUICK * span_per_slew() / 2
    times = edge_times(run)
    found = []
    for at, (edge, (middle, rise)) in enumerate(zip(run.edges, times)):
        start = middle - edge.slew * span_per_slew() / 2
        end = (times[at + 1][1] if at + 1 < len(times) else middle + STEP) - half
        recovery = (rise - half, start) if rise is not None else None
        found.append(((start, end), recovery))
    return found


def outcome(wave, run, at, value, corner):
    """(stored value at full rail, {node: (delay, slew)}) of one edge, with no delays where it did not store."""
    vdd, time = corner.vdd, wave["time"]
    (start, end), _ = windows(run)[at]
    found = {}
    for node, level in (("y", value), ("y_n", 1 - value)):
        final = measure.level(time, wave[node], end)
        if not (final >= 0.9 * vdd if level else final <= 0.1 * vdd):
            return False, {}
        try:
            found[node] = (measure.delay(time, wave["phi"], wave[node], vdd, False, bool(level), start),
                           measure.slew(time, wave[node], vdd, bool(level), start))
        except MeasureError:
            return False, {}
    return True, found


def lead_in_checked(wave, run, corner):
    """Every edge that measures nothing must store its value at full rail, or the run is void."""
    values = stored_values(run)
    for at, edge in enumerate(run.edges):
        if not edge.mark and not outcome(wave, run, at, values[at], corner)[0]:
            raise MeasureError(f"{run.name}: edge {at} (D={edge.d} EN={edge.en}) did not store {values[at]} at full rail")


def constraint(kind, pin, level, checked, reference):
    """Least offset at which the latch stores its value with at most PUSH_OUT more delay, every larger one passing too.

    `checked` holds (mark, stored value, (good, delay)) of each constraint edge.
    """
    offsets, passed = [], []
    for mark, _, (good, delay) in checked:
        if mark[:3] == (kind, pin, level):
            offsets.append(mark[3])
            passed.append(good and delay <= (1 + PUSH_OUT) * reference)
    what = f"{kind} of {pin.upper()}={level}"
    if not offsets:
        raise MeasureError(f"{what}: no edge was run")
    found = measure.first_passing(offsets, passed)
    if found is None:
        raise MeasureError(f"{what}: the latch fails at the largest offset tried, {max(offsets) * 1e9:.3f} ns")
    if found == min(offsets):
        raise MeasureError(f"{what}: the latch passes at the smallest offset tried, {found * 1e9:.3f} ns")
    return found


def references(arcs, rated, light):
    """Settled delay, the longer of the two outputs', of each case and stored value at the rated edge and light load."""
    return {(case, value): max(arcs[case, value, rated, light][node][0] for node in ("y", "y_n"))
            for case in ("load", "hold") for value in (0, 1)}


# Which settled edge each constraint is held to: D always loads; EN high
# loads and EN low holds, and every EN test ends with a 1 stored.
def reference_of(pin, level, value):
    return ("load" if pin == "d" or level else "hold"), value


def input_windows(run):
    """{(input, edge): (start, end)} of each move in the input run, while evaluating and while boosting."""
    half = QUICK * span_per_slew() / 2
    times = edge_times(run)
    evaluate, boosted = times[-2][0], times[-1][0]
    found = {}
    for when, anchor in (("evaluate", evaluate), ("boost", boosted - STEP)):
        for name, level, steps in INPUT_MOVES:
            middle = anchor + steps * STEP
            found[when, name, "rise" if level else "fall"] = (middle - half, middle + STEP - half)
    return found


def input_charges(wave, run, corner):
    found = {"input_charge": {}, "boost_input_charge": {}}
    for (when, name, edge), window in input_windows(run).items():
        key = "input_charge" if when == "evaluate" else "boost_input_charge"
        pins = (name, f"{name}_n")
        entry = {pin: measure.charge(wave["time"], wave[f"i_{pin}"], *window) for pin in pins}
        entry["energy"] = energy(wave, corner, *window)
        found[key].setdefault(name, {})[edge] = entry
    return found


def characterise(cell, corner, netlist, folder, pdk_root):
    planned = runs(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "leakage.cir").write_text(leakage_circuit(cell, corner, netlist, pdk_root, ports_of(netlist, cell)))
    log = ngspice.run(deck(cell, corner, netlist, pdk_root, planned, folder), folder, pdk_root, name=cell)
    return analyse(cell, corner, folder, log)


def analyse(cell, corner, folder, log):
    """The latch's results from the files of its ngspice run."""
    planned = runs(corner)
    slews, loads = table_axes(corner)
    rated, light = slews[-1], loads[0]
    arcs, energies, repeats, recoveries, clock_charge, checked, inputs = {}, {}, {}, {}, {}, [], {}
    for at, run in enumerate(planned):
        try:
            wave = read_run(folder, at, run)
            lead_in_checked(wave, run, corner)
            values = stored_values(run)
            for number, edge in enumerate(run.edges):
                if not edge.mark:
                    continue
                edge_window, recovery = windows(run)[number]
                good, found = outcome(wave, run, number, values[number], corner)
                kind = edge.mark[0]
                if kind == "arc":
                    _, case, value, slew = edge.mark
                    if not good:
                        raise MeasureError(f"the {case} edge of {value} at slew {slew * 1e12:.1f} ps did not store it at full rail")
                    arcs[case, value, slew, run.load] = found
                    energies[case, value, slew, run.load] = energy(wave, corner, *edge_window)
                    if slew == rated and run.load == light:
                        if case == "load":
                            clock_charge[value] = clock_charges(wave, recovery, edge_window)
                        else:
                            repeats[f"hold_v{value}"] = energies[case, value, slew, run.load]
                            recoveries[f"hold_v{value}"] = energy(wave, corner, *recovery)
                elif kind == "repeat":
                    if run.load == light:
                        if not good:
                            raise MeasureError(f"the repeated {edge.mark[1]} did not stay at full rail")
                        repeats[f"load_v{edge.mark[1]}"] = energy(wave, corner, *edge_window)
                        recoveries[f"load_v{edge.mark[1]}"] = energy(wave, corner, *recovery)
                else:
                    checked.append((edge.mark, values[number], (good, max(pair[0] for pair in found.values()) if good else None)))
            if run.kind == "input":
                inputs = input_charges(wave, run, corner)
        except MeasureError as error:
            raise MeasureError(f"{cell} at {corner.name}, {run.name}: {error}") from None

    settled = references(arcs, rated, light)
    constraints = {}
    for kind in ("setup", "hold"):
        for pin in INPUTS:
            for level in (1, 0):
                try:
                    reference = settled[reference_of(pin, level, marked_value(checked, kind, pin, level))]
                    constraints[f"{kind}_{pin}{level}"] = constraint(kind, pin, level, checked, reference)
                except MeasureError as error:
                    raise MeasureError(f"{cell} at {corner.name}: {error}") from None

    def table(case, value, node, part):
        return [[arcs[case, value, slew, load][node][part] for load in loads] for slew in slews]

    return {
        "cell": cell, "corner": corner.name, "vdd": corner.vdd, "vddp": corner.vddp, "vssp": corner.vssp,
        "slews": list(slews), "loads": list(loads),
        "arcs": {case: {f"v{value}": {node: {kind: table(case, value, node, part) for part, kind in enumerate(("delay", "slew"))}
                                      for node in ("y", "y_n")} for value in (0, 1)} for case in ("load", "hold")},
        "edge_energy": {case: {f"v{value}": [[energies[case, value, slew, load] for load in loads] for slew in slews]
                               for value in (0, 1)} for case in ("load", "hold")},
        "repeat_energy": repeats,
        "recovery_energy": recoveries,
        "clock_charge": {f"v{value}": clock_charge[value] for value in (0, 1)},
        **inputs,
        "leakage": read_leakage(log, corner),
        "constraints": constraints,
    }


def marked_value(checked, kind, pin, level):
    """The value that the constraint's edges store, the same at every offset."""
    values = {value for mark, value, _ in checked if mark[:3] == (kind, pin, level)}
    if len(values) != 1:
        raise MeasureError(f"{kind} of {pin.upper()}={level}: {len(values)} stored values among its edges")
    return values.pop()


def clock_charges(wave, recovery, boosted):
    """Charge that PHI and PHIB deliver on the recovery edge (PHI rising) and on the boost edge (PHI falling)."""
    return {f"{pin}_{edge}": measure.charge(wave["time"], wave[f"i_{pin}"], *window)
            for pin in ("phi", "phib") for edge, window in (("recovery", recovery), ("boost", boosted))}
