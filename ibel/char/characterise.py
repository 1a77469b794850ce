"""Timing, capacitance, energy and leakage of each Boost master from ngspice on its extracted netlist."""

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ibel.char import corners as corner_table
from ibel.char import measure, ngspice
from ibel.char.measure import MeasureError
from ibel.char.ngspice import SpiceError
from ibel.char.waveform import mirrored, slew_of_tank, span_per_slew, waveform
from ibel.circuits import ROOT, circuit

INVERTERS = ("boost_inv_1", "boost_inv_1_r")
LATCHES = ("boost_lat_1", "boost_lat_1_r")
MASTERS = INVERTERS + LATCHES

# SEQUENCE
# Each trial starts in evaluate, boosts the opposite value once, evaluates the
# new data for a whole step and then makes the measured boost edge.
STEP = 2e-9
QUICK = 50e-12  # slew of the edges that only lead up to a measurement
MAX_STEP = {"arc": 2e-12, "repeat": 2e-12, "input": 2e-12, "input_boost": 2e-12, "setup": 10e-12, "hold": 10e-12}

# TABLE AXES
# Clock edges of tanks at 2, 4/3 and 1 times f_PC. Loads are 1, 2 and 4 fF
# plus 2 fF of wire, the study's estimate for 10 um of Metal2. The heaviest,
# 6 fF, is two inputs of the current inverter and the wire, the load per
# output that the rating holds for.
TANK_MULTIPLES = (2.0, 4 / 3, 1.0)
WIRE = 2.0e-15
GATE_INPUT = 1.0e-15  # load step; A of the single-finger cell was 0.87 fF, of the current one 2.48 fF
FANOUTS = (1, 2, 4)
PUSH_OUT = 0.10  # setup and hold: clock-to-output delay grows by at most this share

# CONSTRAINT SEARCH
# Offsets of the data edge from the clock edge, both at their input threshold.
# A constraint is the least grid offset that passes, so it is pessimistic by at
# most one grid step. The pass/fail verdict takes a coarser time step.
GRID = 20e-12
SETUP_OFFSETS = tuple(round(-0.1e-9 + at * GRID, 15) for at in range(71))
HOLD_OFFSETS = tuple(round(-0.3e-9 + at * GRID, 15) for at in range(41))

NODES = {"A": "a", "A_N": "a_n", "Y": "y", "Y_N": "y_n", "PHI": "phi", "PHIB": "phib",
         "VDDP": "vddp", "VSSP": "vssp", "VDD": "vdd", "VSS": "vss"}
SOURCES = ("phi", "phib", "a", "a_n", "vdd", "vddp", "vssp", "vss")
PROBES = ("phi", "a", "y", "y_n")
VECTORS = [f"v({node})" for node in PROBES] + [f"i(v{source})" for source in SOURCES]


class CharacterisationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Trial:
    kind: str  # arc, repeat, setup, hold, input or input_boost
    data: int  # level of A in the measured evaluate
    slew: float  # of the measured clock edge
    load: float
    offset: float = 0.0

    @property
    def name(self):
        tag = f"{self.kind}-a{self.data}-s{self.slew * 1e12:.1f}-c{self.load * 1e15:.2f}"
        return tag + (f"-o{self.offset * 1e12:+.0f}" if self.kind in ("setup", "hold") else "")


def table_axes(corner):
    slews = tuple(round(slew_of_tank(multiple * corner.fpc), 14) for multiple in TANK_MULTIPLES)
    loads = tuple(round(WIRE + count * GATE_INPUT, 18) for count in FANOUTS)
    return slews, loads


def trials(corner):
    slews, loads = table_axes(corner)
    rated, light = slews[-1], loads[0]
    found = [Trial("arc", data, slew, load) for slew in slews for load in loads for data in (0, 1)]
    found += [Trial("repeat", data, rated, light) for data in (0, 1)]
    found += [Trial("input", 0, rated, light), Trial("input_boost", 0, rated, light)]
    found += [Trial("setup", data, rated, light, offset) for data in (0, 1) for offset in SETUP_OFFSETS]
    found += [Trial("hold", data, rated, light, offset) for data in (0, 1) for offset in HOLD_OFFSETS]
    return found


# STIMULUS
def times():
    first, second, measured = STEP, 2 * STEP, 3 * STEP
    return first, second, measured, measured + STEP


def stimulus(trial, vdd):
    """PWL points of PHI and A; PHIB and A_N are their mirror images."""
    first, second, measured, stop = times()
    high, low = trial.data * vdd, (1 - trial.data) * vdd
    if trial.kind == "input":
        clock = waveform(vdd, [], stop)
        data = waveform(0.0, [(first, QUICK, vdd), (second, QUICK, 0.0)], stop)
        return clock, data
    if trial.kind == "input_boost":
        clock = waveform(vdd, [(first, QUICK, 0.0)], stop)
        data = waveform(0.0, [(second, QUICK, vdd), (measured, QUICK, 0.0)], stop)
        return clock, data
    clock = waveform(vdd, [(first, QUICK, 0.0), (second, QUICK, vdd), (measured, trial.slew, 0.0)], stop)
    if trial.kind == "repeat":
        data = waveform(high, [], stop)
    elif trial.kind == "setup":
        data = waveform(low, [(measured - trial.offset, QUICK, high)], stop)
    elif trial.kind == "hold":
        data = waveform(low, [(second, QUICK, high), (measured + trial.offset, QUICK, low)], stop)
    else:
        data = waveform(low, [(second, QUICK, high)], stop)
    return clock, data


def pwl(points):
    return " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points)


# DECK
def ports_of(netlist, cell):
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", Path(netlist).read_text())
    if not match:
        raise CharacterisationError(f"{netlist} has no .subckt {cell}")
    ports = match.group(1).split()
    if sorted(ports) != sorted(NODES):
        raise CharacterisationError(f"{netlist}: {cell} has ports {' '.join(ports)}, not {' '.join(NODES)}")
    return ports


def deck(cell, corner, netlist, pdk_root, runs):
    ports = ports_of(netlist, cell)
    first = runs[0]
    clock, data = stimulus(first, corner.vdd)
    lines = [f"* {cell} characterisation at {corner.name}", *corner.model_lines(pdk_root),
             f'.include "{Path(netlist).resolve()}"',
             f"xdut {' '.join(NODES[port] for port in ports)} {cell}",
             f"vvdd vdd 0 {corner.vdd:.6f}", f"vvddp vddp 0 {corner.vddp:.6f}", f"vvssp vssp 0 {corner.vssp:.6f}",
             "vvss vss 0 0",
             f"vphi phi 0 pwl({pwl(clock)})", f"vphib phib 0 pwl({pwl(mirrored(clock, corner.vdd))})",
             f"va a 0 pwl({pwl(data)})", f"va_n a_n 0 pwl({pwl(mirrored(data, corner.vdd))})",
             f"cy y 0 {first.load:.6e}", f"cy_n y_n 0 {first.load:.6e}",
             ".option method=gear reltol=1e-4 chgtol=1e-16",
             ".control", "set wr_singlescale", f"save {' '.join(VECTORS)}"]
    for at, trial in enumerate(runs):
        clock, data = stimulus(trial, corner.vdd)
        stop = clock[-1][0]
        lines += [f"alter @vphi[pwl] = [ {pwl(clock)} ]", f"alter @vphib[pwl] = [ {pwl(mirrored(clock, corner.vdd))} ]",
                  f"alter @va[pwl] = [ {pwl(data)} ]", f"alter @va_n[pwl] = [ {pwl(mirrored(data, corner.vdd))} ]",
                  f"alter cy = {trial.load:.6e}", f"alter cy_n = {trial.load:.6e}",
                  f"tran {MAX_STEP[trial.kind] / 4:.3e} {stop:.6e} 0 {MAX_STEP[trial.kind]:.3e}",
                  f"wrdata trial{at:03d}.txt {' '.join(VECTORS)}", "destroy all"]
    lines += ["source leakage.cir", "op", *leakage_prints()]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


# MEASUREMENTS
def read_trial(folder, at):
    names = [*PROBES, *(f"i_{source}" for source in SOURCES)]
    found = ngspice.columns(Path(folder) / f"trial{at:03d}.txt", names, times()[-1])
    # ngspice gives the current into a source's positive node; turn it into what the source delivers
    for source in SOURCES:
        found[f"i_{source}"] = -found[f"i_{source}"]
    return found


def supplies(corner):
    return {"vdd": corner.vdd, "vddp": corner.vddp, "vssp": corner.vssp, "vss": 0.0}


def edge_window(trial):
    _, second, measured, stop = times()
    return measured - trial.slew * span_per_slew() / 2, stop


def energy(wave, corner, start, stop):
    """Energy from VDD, VDDP and VSSP over a window, less what they draw standing."""
    return sum(volts * measure.charge(wave["time"], wave[f"i_{name}"], start, stop) for name, volts in supplies(corner).items())


# LEAKAGE
# The cell stands in boost with the clocks stopped, in each pairing of A with
# the stored value. A boosted pair is bistable, so a DC operating point with a
# nodeset on the outputs picks the state. It runs in the same ngspice process,
# on a second circuit that the control block sources after the transients.
LEAKAGE_STATES = ((0, 1), (1, 0), (0, 0), (1, 1))  # (A, Y)


def leakage_levels(corner, a):
    return supplies(corner) | {"phi": 0.0, "phib": corner.vdd, "a": a * corner.vdd, "a_n": (1 - a) * corner.vdd}


def leakage_circuit(cell, corner, netlist, pdk_root, ports):
    lines = [f"* {cell} standing in boost at {corner.name}", *corner.model_lines(pdk_root), f'.include "{Path(netlist).resolve()}"']
    nodesets = []
    for at, (a, y) in enumerate(LEAKAGE_STATES):
        lines.append(f"xs{at} {' '.join(f'{NODES[port]}{at}' for port in ports)} {cell}")
        lines += [f"vs{at}_{name} {name}{at} 0 {volts:.6f}" for name, volts in leakage_levels(corner, a).items()]
        nodesets += [f"v(y{at})={y * corner.vdd:.6f}", f"v(y_n{at})={(1 - y) * corner.vdd:.6f}"]
    return "\n".join(lines + [f".nodeset {' '.join(nodesets)}", ".end", ""])


def leakage_prints():
    return [f"print {' '.join(f'i(vs{at}_{name})' for name in SOURCES)}" for at in range(len(LEAKAGE_STATES))]


def read_leakage(log, corner):
    """{state: watts from every source} from the printed operating point."""
    found = {}
    for at, (a, y) in enumerate(LEAKAGE_STATES):
        watts = 0.0
        for name, volts in leakage_levels(corner, a).items():
            match = re.search(rf"^i\(vs{at}_{name}\)\s*=\s*(\S+)\s*$", log, re.MULTILINE)
            if not match:
                raise MeasureError(f"the leakage run printed no current of vs{at}_{name}")
            try:
                amperes = float(match.group(1))
            except ValueError:
                raise MeasureError(f"the current of vs{at}_{name} is not a number: {match.group(1)}") from None
            watts -= volts * amperes
        found[f"A{a}Y{y}"] = watts
    return found


def boost(wave, trial, corner):
    """Delays and slews of both outputs at the measured edge; the stored value must be !A at full rail."""
    vdd, time = corner.vdd, wave["time"]
    start, stop = edge_window(trial)
    wanted = {"y": 1 - trial.data, "y_n": trial.data}
    found = {}
    for node, value in wanted.items():
        final = measure.level(time, wave[node], stop)
        if (final > 0.9 * vdd) != bool(value) or 0.1 * vdd < final < 0.9 * vdd:
            raise MeasureError(f"{trial.name}: {node} ends at {final:.3f} V, not at {value}")
        found[node] = {"delay": measure.delay(time, wave["phi"], wave[node], vdd, False, bool(value), start),
                       "slew": measure.slew(time, wave[node], vdd, bool(value), start)}
    return found


def stored(wave, trial, corner):
    """Whether the measured edge stored !A at full rail, and the longer of the two outputs' delays if it did."""
    vdd, time = corner.vdd, wave["time"]
    start, stop = edge_window(trial)
    delays = []
    for node, value in (("y", 1 - trial.data), ("y_n", trial.data)):
        final = measure.level(time, wave[node], stop)
        if not (final >= 0.9 * vdd if value else final <= 0.1 * vdd):
            return False, None
        try:
            delays.append(measure.delay(time, wave["phi"], wave[node], vdd, False, bool(value), start))
        except MeasureError:
            return False, None
    return True, max(delays)


def constraint(kind, data, runs, reference):
    """Least offset at which the cell stores its data with at most PUSH_OUT more delay, every larger one passing too."""
    offsets, passed = [], []
    for trial, (good, delay) in runs:
        if trial.kind == kind and trial.data == data:
            offsets.append(trial.offset)
            passed.append(good and delay <= (1 + PUSH_OUT) * reference)
    found = measure.first_passing(offsets, passed)
    if found is None:
        raise MeasureError(f"{kind} of A={data}: the cell fails at the largest offset tried, {max(offsets) * 1e9:.3f} ns")
    if found == min(offsets):
        raise MeasureError(f"{kind} of A={data}: the cell passes at the smallest offset tried, {found * 1e9:.3f} ns")
    return found


def characterise(cell, corner, netlist, folder, pdk_root):
    runs = trials(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "leakage.cir").write_text(leakage_circuit(cell, corner, netlist, pdk_root, ports_of(netlist, cell)))
    log = ngspice.run(deck(cell, corner, netlist, pdk_root, runs), folder, pdk_root, name=cell)
    slews, loads = table_axes(corner)
    rated, light = slews[-1], loads[0]
    vdd = corner.vdd
    arcs, energies, clock_charge, checked = {}, {}, {}, []
    for at, trial in enumerate(runs):
        wave = read_trial(folder, at)
        try:
            if trial.kind == "arc":
                arcs[trial.data, trial.slew, trial.load] = boost(wave, trial, corner)
                energies[trial.data, trial.slew, trial.load] = energy(wave, corner, *edge_window(trial))
                if trial.slew == rated and trial.load == light:
                    clock_charge[trial.data] = clock_charges(wave, trial)
            elif trial.kind == "repeat":
                boost(wave, trial, corner)
                energies["repeat", trial.data] = energy(wave, corner, *edge_window(trial))
                energies["recovery", trial.data] = energy(wave, corner, *recovery_window(trial))
            elif trial.kind == "input":
                input_charges = input_trial(wave, corner, *times()[:2])
            elif trial.kind == "input_boost":
                boost_input_charges = input_trial(wave, corner, *times()[1:3])
            else:
                checked.append((trial, stored(wave, trial, corner)))
        except MeasureError as error:
            raise MeasureError(f"{cell} at {corner.name}, {trial.name}: {error}") from None

    constraints = {}
    for kind in ("setup", "hold"):
        for data in (0, 1):
            reference = max(arcs[data, rated, light][node]["delay"] for node in ("y", "y_n"))
            constraints[f"{kind}_a{data}"] = constraint(kind, data, checked, reference)

    return {
        "cell": cell, "corner": corner.name, "vdd": vdd, "vddp": corner.vddp, "vssp": corner.vssp,
        "slews": list(slews), "loads": list(loads),
        "arcs": {f"a{data}": {node: {kind: [[arcs[data, slew, load][node][kind] for load in loads] for slew in slews]
                                      for kind in ("delay", "slew")} for node in ("y", "y_n")} for data in (0, 1)},
        "edge_energy": {f"a{data}": [[energies[data, slew, load] for load in loads] for slew in slews] for data in (0, 1)},
        "repeat_energy": {f"a{data}": energies["repeat", data] for data in (0, 1)},
        "recovery_energy": {f"a{data}": energies["recovery", data] for data in (0, 1)},
        "clock_charge": {f"a{data}": clock_charge[data] for data in (0, 1)},
        "input_charge": input_charges,
        "boost_input_charge": boost_input_charges,
        "leakage": read_leakage(log, corner),
        "constraints": constraints,
    }


def recovery_window(trial):
    _, second, measured, _ = times()
    return second - QUICK * span_per_slew() / 2, measured - trial.slew * span_per_slew() / 2


def clock_charges(wave, trial):
    """Charge that PHI and PHIB deliver on the recovery edge (PHI rising) and on the boost edge (PHI falling)."""
    recovery, boosted = recovery_window(trial), edge_window(trial)
    return {f"{pin}_{edge}": measure.charge(wave["time"], wave[f"i_{pin}"], *window)
            for pin in ("phi", "phib") for edge, window in (("recovery", recovery), ("boost", boosted))}


def input_trial(wave, corner, rise_at, fall_at):
    """Charge from A and A_N, and energy from the supplies, as A rises at rise_at and falls at fall_at."""
    half = QUICK * span_per_slew() / 2
    windows = {"rise": (rise_at - half, fall_at - half), "fall": (fall_at - half, fall_at + STEP)}
    found = {}
    for edge, window in windows.items():
        found[edge] = {pin: measure.charge(wave["time"], wave[f"i_{pin}"], *window) for pin in ("a", "a_n")}
        found[edge]["energy"] = energy(wave, corner, *window)
    return found


# COMMAND
def job(cell, corner, netlists, out, pdk_root):
    netlist = Path(netlists) / f"{cell}.spice"
    if not netlist.is_file():
        raise CharacterisationError(f"no extracted netlist {netlist}; run signoff extract first")
    folder = Path(out) / "runs" / corner.name / cell
    if cell in LATCHES:
        # the latch's module reads this one's constants, so it is loaded here
        from ibel.char import latch
        result = latch.characterise(cell, corner, netlist, folder, pdk_root)
    else:
        result = characterise(cell, corner, netlist, folder, pdk_root)
    path = Path(out) / corner.name / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibel.char.characterise", description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(MASTERS))
    parser.add_argument("--corners", nargs="*", help="corner names (default: all)")
    parser.add_argument("--out", default=str(ROOT / "build" / "char"))
    corner_table.add_arguments(parser)
    args = parser.parse_args(argv)
    table = corner_table.chosen(parser, args, args.corners or [])
    for cell in args.cells:
        try:
            circuit(cell)
        except KeyError as error:
            parser.exit(2, f"error: {error.args[0]}\n")
    chosen = [table[name] for name in args.corners or table]
    work = [(cell, corner) for corner in chosen for cell in args.cells]
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        futures = [pool.submit(job, cell, corner, args.netlists, args.out, args.pdk_root) for cell, corner in work]
        failed = []
        for future in futures:
            try:
                print(f"wrote {future.result()}")
            except (CharacterisationError, MeasureError, SpiceError, FileNotFoundError) as error:
                failed.append(str(error))
    for message in failed:
        print(f"error: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
