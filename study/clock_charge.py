"""Clock charge of the Boost inverter against a hand sum, and the charge and energy that each clock loses through it."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ibel import circuits
from ibel.char import crosscheck, ngspice
from ibel.char.corners import Corner as CharCorner
from ibel.char.ngspice import SpiceError
from study import logic_stage
from study.judge import MeasureError, finite_number, parse_measures
from study.logic_stage import CORNERS, DEVICES, Run, RunError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "clock_charge"
CHARGE_BENCHES = ROOT / "benches" / "study" / "charge"
PHASE_DECK = CHARGE_BENCHES / "inverter_phases.cir"
EVALUATE_BENCH = "evaluate_current.sp"  # in benches/char
COMMAND = "python3 -m study.clock_charge"
MAX_JOBS = 2


@dataclass(frozen=True)
class Topology:
    study: str  # topology key of the logic-stage study
    probe: str  # probe copy of the study cell

    @property
    def study_cell(self):
        return logic_stage.BENCHES / logic_stage.CELL_FILES[self.study]

    @property
    def probe_cell(self):
        return CHARGE_BENCHES / self.probe


TOPOLOGIES = {
    "split": Topology("split", "boost_inv_split_probe.sp"),  # the product, one footer under each tree
    "shared": Topology("inv", "boost_inv_sep_probe.sp"),  # one footer shared by both trees
}
DEFAULT_TOPOLOGY = "split"

# OPERATING POINTS
# The hand sum and the held phases take each clock from 0 to VDD, so the
# chains that they are compared with run at full swing too. This is the
# check's own condition, not a rating: the rating study runs at the limits'.
POINTS = (("ff", 0.40), ("ss", 0.37), ("tt", 0.38))  # corner and V_C
FULL_SWING = 100
DEFAULT_MHZ = 500
JUDGED_CORNER = "ff"  # the lost charge is held to its second estimate here only
LOAD_GATES = 2  # gate inputs on every output of the study's chain
BENCH_CYCLES = 16  # cycles 4 to 20 of the evaluate-current bench
SWEEP_LEVELS = 5  # clock levels from 0 to VDD for the Simpson sums
PHASE_STEPS = 200

# BANDS
# The hand sum takes the output swings from nominal levels (VDDP, the rail,
# half of VDD less a threshold) and each capacitance at two to five bias
# points, which we expect to hold within about 25 percent. A factor of 1.4
# either way leaves room for that and still refuses half or double.
HAND_FACTOR = 1.4
# The clocks held at each phase in turn keep the conduction through the cell
# only. They drop the outputs' lag and take the driver's outputs at VDDP
# while this gate boosts, so the chain is held to them within a factor of 1.5.
EVALUATE_FACTOR = 1.5
# Below this share of the chain's figure the held phases find no conduction,
# and the chain is held instead to the V_C supplies' whole-cycle charge.
NIL_SHARE = 0.1
# With no conduction, the clocks' net charge must leave the cell through
# VDDP and VSSP (the gates, wells and outputs carry none over whole cycles).
# The balance is exact in principle, so a factor of 1.2 refuses a probe in
# the wrong place, a missed clock connection or a sign error.
BALANCE_FACTOR = 1.2

NODE_OF = {"VSS": "0", "VDD": "vdd", "VDDP": "vddp", "VSSP": "vssp"}
CLOCKS = ("PHI", "PHIB")
RAILS = ("VDDP", "VSSP")
OUTPUTS = ("Y", "Y_N")
INPUTS = ("A", "A_N")
STATES = ("evaluate", "boost")
PROBES = {"PHI": ("vgf", "vsn"), "PHIB": ("vgh", "vsp"), "VDDP": ("vcp",), "VSSP": ("vcn",)}
CHAIN_NODES = {"PHI": "phi", "PHIB": "phib"}  # stage k's clock nodes are phik and phibk, driven by vphik and vphibk


class ChargeError(RuntimeError):
    pass


# SIZES
def check_sizes(sizes, where="sizes"):
    for device in DEVICES:
        if device not in sizes:
            raise ValueError(f"{where}: no size for {device}")
        size = sizes[device]
        try:
            width, length, count = float(size["w"]), float(size["l"]), size["fingers"]
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{where}: {device} needs w, l and fingers") from None
        if not (width > 0 and length > 0) or not isinstance(count, int) or count < 1:
            raise ValueError(f"{where}: {device} is w={size['w']} l={size['l']} fingers={count}")
    return {device: {"w": float(sizes[device]["w"]), "l": float(sizes[device]["l"]),
                     "fingers": sizes[device]["fingers"]} for device in DEVICES}


def load_sizes(path):
    try:
        table = circuits.load_sizes(path)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if "boost_inv_1" not in table:
        raise ValueError(f"{path} has no [boost_inv_1]")
    return check_sizes(table["boost_inv_1"], str(path))


def parse_sets(text):
    """Finger counts such as 21322 (header, tree, footer, boost_n, boost_p), comma-separated, as sizes."""
    found = []
    for word in text.split(","):
        word = word.strip()
        if len(word) != len(DEVICES) or not word.isdigit() or not all(1 <= int(digit) <= 3 for digit in word):
            raise ValueError(f"'{word}' is not five finger counts of 1 to 3 (header, tree, footer, boost_n, boost_p)")
        found.append(logic_stage.finger_sizes(dict(zip(DEVICES, map(int, word)))))
    return found


def set_tag(sizes):
    """The finger tag (n21322) when every device is at its finger width, or the widths and fingers otherwise."""
    if sizes == logic_stage.finger_sizes({device: sizes[device]["fingers"] for device in DEVICES}):
        return logic_stage.finger_tag(sizes)
    return "-".join(f"{logic_stage.DEVICE_TAGS[device]}{round(100 * sizes[device]['w'])}x{sizes[device]['fingers']}"
                    for device in DEVICES)


# CELL DEVICES
DEVICE_LINE = re.compile(r"^X(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+w=\{w_(\w+)\}", re.MULTILINE)


def cell_devices(path):
    """The devices of a study cell, in the form of the product's topology."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ChargeError(f"cannot read {path}: {error}") from None
    found = tuple(circuits.Device(name, model, drain, gate, source, bulk, size)
                  for name, drain, gate, source, bulk, model, size in DEVICE_LINE.findall(text))
    if not found:
        raise ChargeError(f"{path} holds no devices")
    for device in found:
        if device.size not in DEVICES:
            raise ChargeError(f"{path}: {device.name} has no size group of the study ({device.size})")
    for clock in CLOCKS:
        if not any(device.gate == clock for device in found) or not any(device.source == clock for device in found):
            raise ChargeError(f"{path}: {clock} drives no gate or no boost source")
    return found


# HAND SUM
def simpson(samples, span):
    """Integral over span of equally spaced samples, an odd count of at least three."""
    if len(samples) < 3 or len(samples) % 2 == 0:
        raise ValueError(f"Simpson's rule needs an odd count of samples, not {len(samples)}")
    step = span / (len(samples) - 1)
    weights = [1] + [4 if index % 2 else 2 for index in range(1, len(samples) - 1)] + [1]
    return step / 3 * sum(weight * sample for weight, sample in zip(weights, samples))


def side_of(device, net):
    return "s" if device.source == net else "d"


def gate_cap(values, copy, device):
    name = device.name.lower()
    return values[(copy, name, "cgg")] + values[(copy, name, "cgsol")] + values[(copy, name, "cgdol")]


def diffusion_cap(values, copy, device, side):
    name = device.name.lower()
    return values[(copy, name, f"cj{side}")] + values[(copy, name, f"cg{side}ol")]


def output_capacitance(values, devices=circuits.INV_DEVICES, wire=logic_stage.WIRE_CAP, loads=LOAD_GATES):
    """Mean capacitance of Y and Y_N over the two states, with the overlaps between them counted twice and the
    chain's gate and wire load added."""
    inputs = [gate_cap(values, state, device) for state in STATES for device in devices if device.gate in INPUTS]
    load = loads * sum(inputs) / len(inputs) + wire
    found = []
    for state in STATES:
        for net in OUTPUTS:
            other = OUTPUTS[1 - OUTPUTS.index(net)]
            total = load
            for device in devices:
                if net in (device.drain, device.source):
                    side = side_of(device, net)
                    total += diffusion_cap(values, state, device, side)
                    if device.gate == other:
                        # the outputs swing in opposite directions, so the Miller charge doubles
                        total += values[(state, device.name.lower(), f"cg{side}ol")]
                if device.gate == net:
                    total += gate_cap(values, state, device)
                    if other in (device.drain, device.source):
                        total += values[(state, device.name.lower(), f"cg{side_of(device, other)}ol")]
            found.append(total)
    return sum(found) / len(found)


@dataclass(frozen=True)
class Term:
    clock: str
    name: str
    charge: float  # coulombs drawn while the clock rises


def hand_terms(values, vdd, vc, devices=circuits.INV_DEVICES, wire=logic_stage.WIRE_CAP, loads=LOAD_GATES):
    """Charge each clock supplies as it rises from 0 to VDD, term by term."""
    levels = [f"level{index}" for index in range(SWEEP_LEVELS)]
    c_out = output_capacitance(values, devices, wire, loads)
    boost_n = next(device for device in devices if device.source == "PHI")
    threshold = abs(values[("level1", boost_n.name.lower(), "vth")])
    swings = {"PHI": (vdd - threshold) / 2, "PHIB": vdd - (vdd / 2 + vc / 2)}
    terms = []
    for clock in CLOCKS:
        gates = [device for device in devices if device.gate == clock]
        diffusions = [device for device in devices if clock in (device.drain, device.source)]
        gate = sum(simpson([gate_cap(values, level, device) for level in levels], vdd) for device in gates)
        junction = overlap = 0.0
        for device in diffusions:
            side, name = side_of(device, clock), device.name.lower()
            junction += simpson([values[(level, name, f"cj{side}")] for level in levels], vdd)
            overlap += simpson([values[(level, name, f"cg{side}ol")] for level in levels], vdd)
        terms += [
            Term(clock, f"gates of {'/'.join(device.name for device in gates)}", gate),
            Term(clock, f"junctions of {'/'.join(device.name for device in diffusions)}", junction),
            Term(clock, f"overlaps of {'/'.join(device.name for device in diffusions)}", overlap),
            Term(clock, f"output {c_out * 1e15:.2f} fF over {swings[clock]:.3f} V", c_out * swings[clock]),
        ]
    return terms, c_out, threshold


# HAND DECK
def copy_line(device, clock_node, half_node):
    """A copy of device with its clock terminal (gate or diffusion) on clock_node."""
    bulk = NODE_OF[device.bulk]
    size = device.size
    if device.gate in CLOCKS:
        rest = NODE_OF.get(device.source, half_node)
        nodes = (rest, clock_node, rest, bulk)
    else:
        clock = device.source if device.source in CLOCKS else device.drain
        drain = clock_node if device.drain == clock else half_node
        source = clock_node if device.source == clock else half_node
        nodes = (drain, half_node, source, bulk)
    return f"X{device.name} {' '.join(nodes)} {device.model} w={{w_{size}}} l={{l_{size}}} ng={{ng_{size}}}"


def clocked(devices=circuits.INV_DEVICES):
    return [device for device in devices if device.gate in CLOCKS or device.source in CLOCKS or device.drain in CLOCKS]


STATE_LEVELS = {
    # PHI, PHIB, A, A_N, Y, Y_N at the evaluate crest and at the boost crest
    "evaluate": ("{vdd}", "0", "{vdd}", "0", "{vdd/2-vc/2}", "{vdd/2+vc/2}"),
    "boost": ("0", "{vdd}", "{vdd/2}", "{vdd/2}", "0", "{vdd}"),
}


def hand_deck(run, devices=circuits.INV_DEVICES):
    corner = CORNERS[run.corner]
    lines = ["* Clock and output capacitances of the Boost inverter at fixed bias", logic_stage.corner_lines(run),
             logic_stage.params(run), ".include cell.sp",
             "vvdd vdd 0 {vdd}", "vvddp vddp 0 {vdd/2+vc/2}", "vvssp vssp 0 {vdd/2-vc/2}", "vhalf half 0 {vdd/2}", ""]

    # CLOCK SWEEP
    lines.append(".subckt clock_copies clock half vdd vddp vssp")
    lines += [copy_line(device, "clock", "half") for device in clocked(devices)]
    lines.append(".ends")
    for index in range(SWEEP_LEVELS):
        level = corner.vdd * index / (SWEEP_LEVELS - 1)
        lines += [f"vlevel{index} clock{index} 0 {level:.6f}", f"xlevel{index} clock{index} half vdd vddp vssp clock_copies"]

    # OUTPUT NODES
    for state, levels in STATE_LEVELS.items():
        nets = [f"{state}_{port.lower()}" for port in ("PHI", "PHIB", "A", "A_N", "Y", "Y_N")]
        for net, level in zip(nets, levels):
            lines.append(f"v{net} {net} 0 {level}")
        phi, phib, a, a_n, y, y_n = nets
        lines.append(f"x{state} {a} {a_n} {y} {y_n} {phi} {phib} vddp vssp vdd 0 study_inv")

    prints = hand_prints(devices)
    lines += ["", ".control", "op", *(f"print {name}" for name in prints), "quit", ".endc", ".end", ""]
    return "\n".join(lines), prints


HAND_PARTS = ("cgg", "cgsol", "cgdol", "cjs", "cjd")


def hand_prints(devices=circuits.INV_DEVICES):
    def vector(copy, device, part):
        kind = "nmos" if device.model.endswith("nmos") else "pmos"
        return f"@n.x{copy}.x{device.name.lower()}.nsg13_lv_{kind}[{part}]"

    found = []
    for index in range(SWEEP_LEVELS):
        for device in clocked(devices):
            found += [vector(f"level{index}", device, part) for part in HAND_PARTS + ("vth",)]
    for state in STATES:
        for device in devices:
            found += [vector(state, device, part) for part in HAND_PARTS]
    return found


PRINTED = re.compile(r"^@n\.x(\w+)\.x(\w+)\.nsg13_lv_[np]mos\[(\w+)\]\s*=\s*(\S+)\s*$", re.MULTILINE)


def parse_prints(text, prints):
    """{(copy, device, part): value} of every printed operating-point value, each exactly once."""
    values = {}
    for copy, device, part, number in PRINTED.findall(text):
        key = (copy.lower(), device.lower(), part.lower())
        value = finite_number(number, MeasureError, f"operating point {key}")
        if key in values:
            raise MeasureError(f"operating point {key} printed twice")
        values[key] = value
    if len(values) != len(prints):
        raise MeasureError(f"the operating point printed {len(values)} of {len(prints)} values")
    return values


def fresh(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def prepared(kind, topology, sizes, tag, point, build, cell):
    """The study run of one point and a fresh folder holding the cell."""
    corner, vc, freq = point
    run = Run(kind, TOPOLOGIES[topology].study, corner, vc, freq, sizes, tag, swing_pct=FULL_SWING)
    folder = fresh(Path(build) / f"{kind}-{topology}-{corner}-vc{round(vc * 1000)}-f{freq:04.0f}-{tag}")
    shutil.copyfile(cell, folder / "cell.sp")
    return run, folder


def run_hand(topology, sizes, tag, point, build):
    corner, vc, _ = point
    run, folder = prepared("hand", topology, sizes, tag, point, build, TOPOLOGIES[topology].study_cell)
    devices = cell_devices(TOPOLOGIES[topology].study_cell)
    deck, prints = hand_deck(run, devices)
    log = ngspice.run(deck, folder, os.environ.get("PDK_ROOT", ""), name="hand")
    values = parse_prints(log, prints)
    terms, c_out, threshold = hand_terms(values, CORNERS[corner].vdd, vc, devices)
    return terms, c_out, threshold, folder


# WHOLE CYCLES IN THE CHAIN
def whole_cycles(stage, period, cycles=logic_stage.JUDGED_CYCLES):
    """The stage's judged cycles, PHI trough to trough."""
    start = logic_stage.crest(stage, logic_stage.SETTLE_CYCLES, period) - period / 2
    return start, start + cycles * period


def probe_measures(period, stages=logic_stage.JUDGED_STAGES):
    """Over each judged stage's whole cycles: the charge and energy that its own clock sources deliver, and the
    charge through each probe of the cell."""
    lines = []
    for stage in stages:
        start, stop = whole_cycles(stage, period)
        window = f"from={start:.10e} to={stop:.10e}"
        for node in CHAIN_NODES.values():
            source = f"v{node}{stage}"
            lines.append(f".meas tran q{node}{stage} integ par('-i({source})') {window}")
            lines.append(f".meas tran e{node}{stage} integ par('-v({node}{stage})*i({source})') {window}")
        for probe in (probe for names in PROBES.values() for probe in names):
            lines.append(f".meas tran w{probe}{stage} integ i(v.x{stage}.{probe}) {window}")
    return lines


@dataclass(frozen=True)
class Flow:
    """Net charge per cycle from one pin into the cell over whole cycles (positive from the pin into the cell)."""
    charge: float
    energy: float = 0.0  # joules per cycle the pin's source delivers
    parts: dict = field(default_factory=dict)  # probe: charge per cycle
    greatest: tuple = None  # (charge per cycle, stage) of the stage whose magnitude is greatest


def chain_flows(values, cycles=logic_stage.JUDGED_CYCLES, stages=logic_stage.JUDGED_STAGES):
    """Per pin, the mean over the judged stages. The clocks' charge and energy come from the stages' own sources."""
    def mean(names):
        return sum(values[name] for name in names) / len(names) / cycles

    found = {}
    for clock, node in CHAIN_NODES.items():
        per_stage = [(values[f"q{node}{stage}"] / cycles, stage) for stage in stages]
        greatest = max(per_stage, key=lambda pair: (abs(pair[0]), -pair[1]))
        parts = {probe: mean([f"w{probe}{stage}" for stage in stages]) for probe in PROBES[clock]}
        found[clock] = Flow(mean([f"q{node}{stage}" for stage in stages]), mean([f"e{node}{stage}" for stage in stages]),
                            parts, greatest)
    for rail in RAILS:
        (probe,) = PROBES[rail]
        found[rail] = Flow(mean([f"w{probe}{stage}" for stage in stages]))
    return found


def chain_deck(run, folder, topology):
    """The study's chain with the probe copy of the cell and the whole-cycle measures added."""
    names = logic_stage.write_deck(run, folder)
    if not (folder / "cell.sp").is_file():
        raise RunError(f"{run.run_id}: the study's chain no longer reads cell.sp")
    shutil.copyfile(TOPOLOGIES[topology].probe_cell, folder / "cell.sp")
    lines = probe_measures(run.period)
    with open(folder / "measure.inc", "a") as handle:
        handle.write("\n".join(lines) + "\n")
    decks = sorted(folder.glob("*.cir"))
    if len(decks) != 1:
        raise RunError(f"{run.run_id}: {len(decks)} chain decks in {folder}")
    return names + logic_stage.measure_names(lines), decks[0].name


def run_chain(run, build, topology):
    folder = Path(build) / run.run_id
    names, deck = chain_deck(run, folder, topology)
    environment = dict(os.environ, PDK=logic_stage.KIT, OMP_NUM_THREADS="1")
    log = folder / "ngspice.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if status != 0:
        raise RunError(f"{run.run_id}: ngspice exited with {status}, see {log}")
    try:
        values = parse_measures(log.read_text(errors="replace"), names)
    except MeasureError as error:
        raise RunError(f"{run.run_id}: {error}, see {log}") from None
    return logic_stage.evaluate(run, values), chain_flows(values)


# SECOND ESTIMATES
def char_corner(name, vc, freq_mhz):
    corner = CORNERS[name]
    return CharCorner(name, name, corner.vdd, corner.temp, corner.res.removeprefix("res_"),
                      corner.cap.removeprefix("cap_"), vc, vc, freq_mhz * 1e6)


def bench_netlist(sizes, cell, path):
    lines = []
    for device in DEVICES:
        size = sizes[device]
        lines.append(f".param w_{device}={logic_stage.microns(size['w'])} l_{device}={logic_stage.microns(size['l'])} "
                     f"ng_{device}={size['fingers']}")
    path.write_text("\n".join(lines) + "\n" + Path(cell).read_text())


def run_bench(topology, sizes, tag, point, build):
    """Charge per cycle that the evaluate-current bench draws from each clock over whole cycles."""
    corner, vc, freq = point
    folder = fresh(Path(build) / f"bench-{topology}-{corner}-vc{round(vc * 1000)}-f{freq:04.0f}-{tag}")
    netlist = folder / "cell.spice"
    bench_netlist(sizes, TOPOLOGIES[topology].study_cell, netlist)
    values = crosscheck.simulate(EVALUATE_BENCH, ("q_phi", "q_phib"), "study_inv", char_corner(corner, vc, freq),
                                 netlist, folder, os.environ.get("PDK_ROOT", ""), {"fpc": freq * 1e6})
    return {"PHI": values["q_phi"] / BENCH_CYCLES, "PHIB": values["q_phib"] / BENCH_CYCLES}, folder


PHASE_COLUMNS = ("PHI_v", "PHIB_v", "vgf", "vsn", "vgh", "vsp", "vcp", "vcn", "y", "y_n")


def phase_flows(table, period):
    """Per pin, the charge and energy per cycle with the clocks held at each phase in turn."""
    phase = list(table["phase"])
    if len(phase) < 3 or phase[0] != 0.0 or abs(phase[-1] - 1.0) > 1e-9:
        raise ChargeError("the phase sweep does not run from 0 to 1")

    def integral(samples):
        return period * sum((samples[index] + samples[index - 1]) / 2 * (phase[index] - phase[index - 1])
                            for index in range(1, len(phase)))

    found = {}
    for pin, probes in PROBES.items():
        parts = {probe: integral(table[probe]) for probe in probes}
        energy = 0.0
        if pin in CLOCKS:
            energy = sum(integral([volt * amp for volt, amp in zip(table[f"{pin}_v"], table[probe])]) for probe in probes)
        found[pin] = Flow(sum(parts.values()), energy, parts)
    return found


def run_phases(topology, sizes, tag, point, build):
    run, folder = prepared("phases", topology, sizes, tag, point, build, TOPOLOGIES[topology].probe_cell)
    (folder / "corner.inc").write_text(logic_stage.corner_lines(run))
    (folder / "params.inc").write_text(logic_stage.params(run) + f".param phase_steps={PHASE_STEPS}\n")
    ngspice.run(PHASE_DECK.read_text(), folder, os.environ.get("PDK_ROOT", ""), name="phases")
    found = ngspice.columns(folder / "phases.txt", PHASE_COLUMNS, 1.0)
    found["phase"] = found.pop("time")
    return phase_flows(found, run.period), folder


# CHECKS
def ratio_text(stated, reference):
    return f"ratio {stated / reference:.2f}" if reference else "no ratio, the reference is zero"


def within(stated, reference, factor):
    return crosscheck.near_factor(stated, reference, factor)


def clock_findings(label, terms, row, vdd):
    found = []
    for clock, column in (("PHI", "c_phi_ff"), ("PHIB", "c_phib_ff")):
        hand = sum(term.charge for term in terms if term.clock == clock) / vdd
        simulated = float(row[column]) * 1e-15
        passed = within(hand, simulated, HAND_FACTOR)
        text = f"hand {hand * 1e15:.2f} fF, simulated {simulated * 1e15:.2f} fF, {ratio_text(hand, simulated)}"
        if row["passed"] != "pass":
            text += f" (the chain fails its levels, high {row['high_min_pct']} %, so the outputs do not swing as the hand sum takes them)"
        found.append((f"{label}/clock/{clock}", passed, text))
    return found


def conduction_is_nil(chain, held):
    """Whether the held phases find less than NIL_SHARE of the chain's net charge on both clocks."""
    return all(abs(held[clock].charge) < NIL_SHARE * abs(chain[clock].charge) for clock in CLOCKS)


def evaluate_findings(label, chain, held):
    """The chain's lost charge against the held phases, or, with no conduction, the clocks' net charge against the
    charge that the V_C supplies take up."""
    if not conduction_is_nil(chain, held):
        found = []
        for clock in CLOCKS:
            simulated, estimate = chain[clock].charge, held[clock].charge
            found.append((f"{label}/lost/{clock}", within(simulated, estimate, EVALUATE_FACTOR),
                          f"chain {simulated * 1e15:+.3f} fC, clocks held phase by phase {estimate * 1e15:+.3f} fC, "
                          f"{ratio_text(simulated, estimate)}"))
        return found
    clocks = sum(chain[clock].charge for clock in CLOCKS)
    rails = -sum(chain[rail].charge for rail in RAILS)
    held_text = ", ".join(f"{clock} {held[clock].charge * 1e15:+.4f} fC" for clock in CLOCKS)
    return [(f"{label}/lost/balance", within(clocks, rails, BALANCE_FACTOR),
             f"no conduction with the clocks held ({held_text}), so PHI and PHIB together {clocks * 1e15:+.3f} fC "
             f"against VDDP and VSSP {rails * 1e15:+.3f} fC out of the cell, {ratio_text(clocks, rails)}")]


# SETS
@dataclass
class SetResult:
    topology: str
    sizes: dict
    mhz: float
    points: dict = field(default_factory=dict)  # corner: Point

    @property
    def tag(self):
        return set_tag(self.sizes)

    @property
    def label(self):
        return f"{self.topology}-{self.tag}"


@dataclass
class Point:
    vc: float
    hand: tuple = None  # terms, c_out, threshold, folder
    study: dict = None  # the study chain's row
    chain: tuple = None  # the probe chain's row and flows
    held: tuple = None  # flows and folder
    bench: tuple = None  # charges and folder


def points_of(mhz):
    return [(corner, vc, mhz) for corner, vc in POINTS]


def submit_set(result, build, pool):
    topology, sizes, tag = result.topology, result.sizes, result.tag
    study = TOPOLOGIES[topology].study
    pending = {}
    for point in points_of(result.mhz):
        corner, vc, freq = point
        pending[corner] = (vc, {
            "hand": pool.submit(run_hand, topology, sizes, tag, point, build),
            "study": pool.submit(logic_stage.simulate, Run("charge", study, corner, vc, freq, sizes, tag,
                                                           swing_pct=FULL_SWING), build),
            "chain": pool.submit(run_chain, Run("probe", study, corner, vc, freq, sizes, f"probe-{tag}",
                                                swing_pct=FULL_SWING), build, topology),
            "held": pool.submit(run_phases, topology, sizes, tag, point, build),
            "bench": pool.submit(run_bench, topology, sizes, tag, point, build),
        })
    return pending


def collect(result, pending):
    for corner, (vc, futures) in pending.items():
        result.points[corner] = Point(vc, **{name: future.result() for name, future in futures.items()})


def findings(result):
    """(name, passed, text) of one set's checks: the hand sum at every corner, the lost charge at JUDGED_CORNER."""
    found = []
    for corner, point in result.points.items():
        found += clock_findings(f"{result.label}/{corner}", point.hand[0], point.study, CORNERS[corner].vdd)
    judged = result.points[JUDGED_CORNER]
    return found + evaluate_findings(f"{result.label}/{JUDGED_CORNER}", judged.chain[1], judged.held[0])


# REPORT
def femto(value):
    return f"{value * 1e15:+.3f}"


def set_summary(result):
    lines = [f"set {result.label} ({logic_stage.fingers(result.sizes)} fingers, widths {logic_stage.widths(result.sizes)} um), "
             f"{result.mhz:g} MHz"]
    lines.append("  clock charge per gate per cycle while each clock rises (hand sum over VDD against the study chain)")
    for corner, point in result.points.items():
        terms, c_out, threshold, folder = point.hand
        row = point.study
        vdd = CORNERS[corner].vdd
        lines.append(f"  {corner} V_C={point.vc:.2f} V: {row['run_id']} {row['passed']} (high {row['high_min_pct']} %), "
                     f"{folder.name}, output {c_out * 1e15:.2f} fF, boost NMOS vth {threshold:.3f} V")
        for clock, column in (("PHI", "c_phi_ff"), ("PHIB", "c_phib_ff")):
            for term in terms:
                if term.clock == clock:
                    lines.append(f"    {clock:4} {term.name:44} {term.charge * 1e15:7.3f} fC")
            hand = sum(term.charge for term in terms if term.clock == clock) / vdd
            simulated = float(row[column]) * 1e-15
            lines.append(f"    {clock:4} {'hand sum over VDD, simulated':44} {hand * 1e15:7.2f} fF "
                         f"{simulated * 1e15:7.2f} fF  {ratio_text(hand, simulated)}")
    lines.append("  net charge and energy per gate per cycle from each pin into the cell over whole cycles")
    lines.append("    corner pin   net fC (greatest stage)   gates fC  sources fC  energy fJ   held fC   held fJ  "
                 "bench fC")
    for corner, point in result.points.items():
        row, flows = point.chain
        held, held_folder = point.held
        bench, bench_folder = point.bench
        for clock in CLOCKS:
            flow = flows[clock]
            gates, sources = flow.parts.values()
            value, stage = flow.greatest
            lines.append(f"    {corner:6} {clock:5} {femto(flow.charge):>8} (s{stage} {femto(value):>8})  "
                         f"{femto(gates):>9} {femto(sources):>10} {flow.energy * 1e15:+10.3f} "
                         f"{femto(held[clock].charge):>9} {held[clock].energy * 1e15:+9.4f} {femto(bench[clock]):>9}")
        for rail in RAILS:
            lines.append(f"    {corner:6} {rail:5} {femto(flows[rail].charge):>8}"
                         f"{'':48}{femto(held[rail].charge):>9}")
        lines.append(f"    runs {row['run_id']} ({row['passed']}), {held_folder.name}, {bench_folder.name}")
    return lines


def summary(results, checks):
    lines = []
    for result in results:
        lines += set_summary(result) + [""]
    lines.append("Net charge is positive from the pin into the cell. Chain figures are the mean of stages 1 to 4 over "
                 f"{logic_stage.JUDGED_CYCLES} cycles, PHI trough to trough; energy is the integral of v times i of "
                 "the stage's own clock source.")
    lines.append("")
    for name, passed, text in checks:
        lines.append(f"{'pass' if passed else 'FAIL'} {name}: {text}")
    failed = sum(not passed for _, passed, _ in checks)
    lines.append(f"clock_charge: {len(checks) - failed} of {len(checks)} passed (hand within x{HAND_FACTOR}; lost "
                 f"charge at {JUDGED_CORNER} within x{EVALUATE_FACTOR} of the held phases, or with no conduction "
                 f"the clocks within x{BALANCE_FACTOR} of the V_C supplies)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--topology", choices=sorted(TOPOLOGIES), default=DEFAULT_TOPOLOGY,
                        help="split: one footer under each tree, the product; shared: one footer for both trees")
    parser.add_argument("--sets", help="finger counts header, tree, footer, boost_n, boost_p, such as 21322,32333 "
                                       "(default: the sizes table)")
    parser.add_argument("--sizes", default=str(circuits.SIZES), help="sizes table with a [boost_inv_1] section")
    parser.add_argument("--mhz", type=float, default=DEFAULT_MHZ, help="power-clock frequency")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice processes at once (1 to {MAX_JOBS})")
    parser.add_argument("--build", default=str(BUILD), help="folder for the run folders")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    if not args.mhz > 0:
        parser.error("--mhz must be positive")
    if not os.environ.get("PDK_ROOT"):
        parser.exit(2, "clock_charge: PDK_ROOT is not set\n")
    try:
        sets = parse_sets(args.sets) if args.sets else [load_sizes(args.sizes)]
    except ValueError as error:
        parser.exit(2, f"clock_charge: {error}\n")
    build = Path(args.build)
    build.mkdir(parents=True, exist_ok=True)

    results = [SetResult(args.topology, sizes, args.mhz) for sizes in sets]
    checks = []
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            pending = [submit_set(result, build, pool) for result in results]
            for result, futures in zip(results, pending):
                collect(result, futures)
        for result in results:
            checks += findings(result)
    except (RunError, SpiceError, MeasureError, ChargeError, OSError, KeyError) as error:
        print(f"clock_charge: {error}", file=sys.stderr)
        return 1

    text = summary(results, checks)
    (build / f"summary-{args.topology}-f{args.mhz:04.0f}.txt").write_text(text + "\n")
    print(text)
    return 0 if all(passed for _, passed, _ in checks) else 1


if __name__ == "__main__":
    sys.exit(main())
