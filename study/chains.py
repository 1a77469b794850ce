"""Chains of Boost stacks for the rating study: conditions from the limits, decks, the logic model and the figures."""

import dataclasses
import math
import os
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ibel import circuits, schematic
from ibel.char import corners as char_corners
from study import logic_stage
from study.judge import HIGH_FRACTION, LOW_FRACTION, MeasureError, Sample, judge, parse_measures
from study.logic_stage import (
    BENCHES, DEVICES, JUDGED_CYCLES, JUDGED_STAGES, KIT, LIMITS, MASTERS, ROOT, SETTLE_CYCLES, STEPS_PER_CYCLE,
    WIRE_CAP, RunError, boost_sample, crest, dual_rail_pwl, kit_models, prbs7,
)

EXTRACTED = ROOT / "build" / "extracted"

# BENCH
# The chain's timing, load and step are the full-swing study's, from which
# the sample times and the stimulus are taken.
FIRST_STEP_SHARE = 0.1  # of the largest step, and a tenth of that on the one retry
SEEDS = {"main": 0x2D, "side": 0x4B, "hold": 0x17, "load": 0x55}  # PRBS7 seeds of the ideal data


class ChainError(RuntimeError):
    pass


# CONDITIONS
@dataclass(frozen=True)
class Corner:
    name: str  # tt, ss or ff
    mos: str
    res: str
    cap: str
    vdd: float
    temp: float
    vc_offset: float  # this corner's V_C less the source setting


@dataclass(frozen=True)
class Conditions:
    """The rating's conditions, every one read from the specification's limits."""
    source_vc: float  # the V_C source setting, the typical corner's vc
    slow_vc: float
    vc_floor: float
    fpc_mhz: float
    swing_pct: float  # the tank's smallest stated swing
    skew_ps: float
    corners: dict = field(hash=False, compare=False)

    @property
    def corner_mhz(self):
        return 1.2 * self.fpc_mhz

    def points(self, source_vc):
        """Slow-corner V_C and floor for another source setting, with the limits' tolerance and floor margin."""
        slow = source_vc + (self.slow_vc - self.source_vc)
        return round(slow, 4), round(slow - (self.slow_vc - self.vc_floor), 4)

    def vc_at(self, corner, source_vc):
        return round(source_vc + self.corners[corner].vc_offset, 4)


REQUIRED = ("vc", "vc_floor", "fpc", "phi_swing_min_pct", "skew_ps")


def read_limits(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ChainError(f"cannot read the limits {path}: {error}") from None


def load_conditions(path=LIMITS):
    table = read_limits(path)
    by_process = {}
    for entry in table.get("corner", []):
        params = entry.get("params", {})
        missing = [name for name in REQUIRED if name not in params]
        if missing:
            raise ChainError(f"{path}: corner {entry.get('name', '?')} has no {', '.join(missing)}")
        for name in REQUIRED:
            value = params[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ChainError(f"{path}: corner {entry.get('name', '?')} {name} is not a number: {value!r}")
        by_process[entry.get("process")] = entry
    if "tt" not in by_process or "ss" not in by_process:
        raise ChainError(f"{path} needs a typical (tt) and a slow (ss) corner")
    typical, slow = by_process["tt"], by_process["ss"]
    source = float(typical["params"]["vc"])

    # The fast corner is not one of signoff's, so its figures are those that
    # the characterisation takes from the note beside the corners.
    fast = char_corners.FAST
    found = {}
    for name, entry in (("tt", typical), ("ss", slow)):
        found[name] = Corner(name, f"mos_{name}", f"res_{entry['res']}", f"cap_{entry['cap']}", float(entry["vdd"]),
                             float(entry["temp"]), round(float(entry["params"]["vc"]) - source, 4))
    found["ff"] = Corner("ff", "mos_ff", f"res_{fast['res']}", f"cap_{fast['cap']}", fast["vdd"], fast["temp"],
                         round(fast["vc"] - source, 4))
    params = slow["params"]
    for name in ("fpc", "phi_swing_min_pct", "skew_ps"):
        if params[name] != typical["params"][name]:
            raise ChainError(f"{path}: {name} differs between the typical and slow corners")
    conditions = Conditions(source, float(params["vc"]), float(params["vc_floor"]), float(params["fpc"]) / 1e6,
                            float(params["phi_swing_min_pct"]), float(params["skew_ps"]), found)
    if not 0 < conditions.swing_pct <= 100:
        raise ChainError(f"{path}: phi_swing_min_pct {conditions.swing_pct:g} is not a percentage of VDD")
    if conditions.vc_floor >= conditions.slow_vc:
        raise ChainError(f"{path}: vc_floor {conditions.vc_floor:g} V is not below the slow corner's vc")
    return conditions


# STACKS
@dataclass(frozen=True)
class Stack:
    name: str
    cell_file: str
    subckt: str
    second: str  # the second input pair's port, fed by the side chain, or "" for the inverter
    dut_stages: tuple  # main-chain stages that hold this stack, the ones judged and measured
    load: str = ""  # library cell in place of the load inverters, "" for the inverters
    load_drive: str = "net"  # or ideal, see chain_lines
    masters: tuple = ()  # (stage, cell) of a drawn stack's library masters, which run in master modes only

    def cell(self, stage):
        return self.subckt if stage in self.dut_stages else "study_inv"


STACKS = {
    "inv": Stack("inv", "boost_inv_split.sp", "study_inv", "", (1, 2, 3, 4)),
    "and2": Stack("and2", "boost_and2_split.sp", "study_and2", "B", (1, 3)),
    "lat": Stack("lat", "boost_lat_split.sp", "study_lat", "EN", (1, 3)),
    "invlat": Stack("invlat", "boost_inv_split.sp", "study_inv", "", (1, 2, 3, 4), "boost_lat_1"),
    "invlatsw": Stack("invlatsw", "boost_inv_split.sp", "study_inv", "", (1, 2, 3, 4), "boost_lat_1", "ideal"),
    # Stage 1 takes the master that a block puts on its phase and stage 3 the
    # other, so that every run judges both. Each judged stage has clock
    # sources of its own, so either master's PHI pin sees its stage's phase.
    "latlib": Stack("lat", "", "boost_lat_1", "EN", (1, 3), masters=((1, "boost_lat_1_r"), (3, "boost_lat_1"))),
}
MASTER_MODES = {"extracted": "-ext", "masters": "-sch"}  # library netlists in cells.sp, and the run id's suffix
INVERTER_FILE = "boost_inv_split.sp"
LOAD_FILE = "load.sp"  # the load cell's schematic at the run's sizes
SIDE_STAGES = (0, 1, 2)  # the side chain feeds the second input of stages 1 and 3 from side stages 0 and 2


def phase_of(stage):
    return "a" if stage % 2 == 0 else "b"


# STIMULUS AND LOGIC
def bit_count():
    return SETTLE_CYCLES + JUDGED_CYCLES + 3


def streams(stack):
    """Ideal data into stage 0 and side stage 0. The latch's enable is low three bits in four, so that it holds."""
    count = bit_count()
    main = prbs7(count, SEEDS["main"])
    side = prbs7(count, SEEDS["side"])
    if stack.name == "lat":
        hold = prbs7(count, SEEDS["hold"])
        # Side stage 0 inverts, so its input is the enable's complement
        side = [not (first and second) for first, second in zip(side, hold)]
    return main, side


def expected(stack, main, side):
    """Value of Y at each main stage for each data bit, None while a latch has not loaded since power-up."""
    values = {0: [not bit for bit in main]}
    side_values = {0: [not bit for bit in side]}
    side_values[2] = side_values[0]
    for stage in JUDGED_STAGES:
        before = values[stage - 1]
        if stage not in stack.dut_stages or stack.subckt == "study_inv":
            values[stage] = [not bit for bit in before]
        elif stack.name == "and2":
            values[stage] = [first and second for first, second in zip(before, side_values[stage - 1])]
        elif stack.name == "lat":
            stored, found = None, []
            for data, enable in zip(before, side_values[stage - 1]):
                stored = data if enable else stored
                found.append(stored)
            values[stage] = found
        else:
            raise ChainError(f"no logic model of stack {stack.name}")
    return values


def load_streams(run, corner):
    """Ideal D and EN of the load latches on each phase; phase b's switch half a period after phase a's."""
    count = bit_count()
    lines = []
    for phase, delay in (("a", 0.0), ("b", run.period / 2)):
        for name, seed in (("ld", SEEDS["load"]), ("le", SEEDS["hold"])):
            found = dual_rail_pwl(f"{name.upper()}{phase.upper()}", (f"{name}{phase}", f"{name}{phase}n"),
                                  prbs7(count, seed), run.period, corner.vdd)
            lines += [f"{line} td={delay:.10e}" if delay else line for line in found]
    return lines


# SAMPLE TIMES
def window(stage, period):
    """The stage's judged cycles, PHI trough to trough."""
    start = crest(stage, SETTLE_CYCLES, period) - period / 2
    return start, start + JUDGED_CYCLES * period


# RUN
@dataclass(frozen=True)
class Run:
    part: str
    stack: str
    corner: str
    vc: float
    freq_mhz: float
    sizes: dict = field(hash=False, compare=False)
    tag: str = ""
    swing_pct: float = field(default_factory=logic_stage.limits_swing)
    skew_ps: float = 0.0  # phib late; every rating run gives the limits' skew_ps
    mode: str = "schematic"  # or extracted (the extracted masters) or masters (the library's schematics)
    netlists: str = ""  # folder of the masters' netlists in those two modes
    load_sizes: dict = field(default=None, hash=False, compare=False)  # sizes table of a stack's load cell

    @property
    def run_id(self):
        name = f"{self.stack}-{self.corner}-vc{round(self.vc * 1000)}-f{self.freq_mhz:04.0f}-{self.tag}"
        return name + MASTER_MODES.get(self.mode, "")

    @property
    def period(self):
        return 1e-6 / self.freq_mhz


def microns(value):
    return f"{value:.3f}e-6"


def first_step(run, retry=False):
    return run.period / STEPS_PER_CYCLE * FIRST_STEP_SHARE * (FIRST_STEP_SHARE if retry else 1)


def param_lines(run, corner, retry=False):
    period = run.period
    values = {
        "vdd": f"{corner.vdd}",
        "vc": f"{run.vc}",
        "freq": f"{run.freq_mhz * 1e6:.6e}",
        "swing": f"{run.swing_pct / 100 * corner.vdd / 2:.6f}",
        "phase_b": f"{90 - 360 * run.freq_mhz * 1e6 * run.skew_ps * 1e-12:.4f}",
        "c_wire": f"{WIRE_CAP:.3e}",
        "t_step": f"{first_step(run, retry):.6e}",
        "t_max": f"{period / STEPS_PER_CYCLE:.6e}",
        "t_stop": f"{(SETTLE_CYCLES + JUDGED_CYCLES + 2.25) * period:.6e}",
    }
    for device in DEVICES:
        size = run.sizes[device]
        values[f"w_{device}"] = microns(size["w"])
        values[f"l_{device}"] = microns(size["l"])
        values[f"ng_{device}"] = str(size["fingers"])
    return [f".param {name}={value}" for name, value in values.items()]


def model_lines(corner):
    models = kit_models() / "models"
    return [f".lib {models}/cornerMOSlv.lib {corner.mos}", f".lib {models}/cornerRES.lib {corner.res}",
            f".lib {models}/cornerCAP.lib {corner.cap}", f".temp {corner.temp:g}"]


def cell_name(run, stack, stage):
    """The subcircuit of a main-chain stage. Inverter masters take the master that the stage's phase implies."""
    if run.mode in MASTER_MODES:
        if stage in stack.dut_stages and stack.masters:
            return dict(stack.masters)[stage]
        return inverter_name(run, phase_of(stage))
    return stack.cell(stage)


def inverter_name(run, phase):
    if run.mode in MASTER_MODES:
        return MASTERS[0] if phase == "a" else MASTERS[1]
    return "study_inv"


def clock_pins(phase, own=None):
    """PHI and PHIB nodes of a gate on phase a or b, on its own sources or the shared ones."""
    if own is not None:
        return f"phi{own}", f"phib{own}"
    return ("pha", "phb") if phase == "a" else ("phb", "pha")


def instance(name, inputs, outputs, clocks, supplies, cell):
    return f"X{name} {' '.join(inputs)} {' '.join(outputs)} {' '.join(clocks)} {' '.join(supplies)} vdd 0 {cell}"


def chain_lines(run, stack):
    """Main chain, side chain, loads, wire and sources."""
    lines = ["* SUPPLIES", "VDD vdd 0 {vdd}", "VDDP vddp 0 {vdd/2+vc/2}", "VSSP vssp 0 {vdd/2-vc/2}"]
    for stage in JUDGED_STAGES:
        lines += [f"VDDP{stage} vddp{stage} 0 {{vdd/2+vc/2}}", f"VSSP{stage} vssp{stage} 0 {{vdd/2-vc/2}}"]

    # Phase a has its trough at t = 0 and phase b its crest, late by the skew.
    # Each judged stage has its own clock and V_C sources so that its charge
    # and energy can be measured apart.
    lines += ["", "* POWER-CLOCKS", "VPHA pha 0 sin({vdd/2} {swing} {freq} 0 0 -90)",
              "VPHB phb 0 sin({vdd/2} {swing} {freq} 0 0 {phase_b})"]
    for stage in JUDGED_STAGES:
        own, other = ("-90", "{phase_b}") if phase_of(stage) == "a" else ("{phase_b}", "-90")
        lines += [f"VPHI{stage} phi{stage} 0 sin({{vdd/2}} {{swing}} {{freq}} 0 0 {own})",
                  f"VPHIB{stage} phib{stage} 0 sin({{vdd/2}} {{swing}} {{freq}} 0 0 {other})"]

    lines += ["", "* MAIN CHAIN"]
    driven = ["y0"]
    lines.append(instance("S0", ("a0", "a0n"), ("y0", "y0n"), clock_pins("a"), ("vddp", "vssp"),
                          cell_name(run, stack, 0)))
    for stage in JUDGED_STAGES:
        inputs = [f"y{stage - 1}", f"y{stage - 1}n"]
        if stage in stack.dut_stages and stack.second:
            inputs += [f"s{stage - 1}", f"s{stage - 1}n"]
        lines.append(instance(f"S{stage}", inputs, (f"y{stage}", f"y{stage}n"), clock_pins(None, stage),
                              (f"vddp{stage}", f"vssp{stage}"), cell_name(run, stack, stage)))
        driven.append(f"y{stage}")

    if stack.second:
        lines += ["", "* SIDE CHAIN", f"* Feeds {stack.second} of stages 1 and 3 from side stages 0 and 2."]
        for stage in SIDE_STAGES:
            source = ("b0", "b0n") if stage == 0 else (f"s{stage - 1}", f"s{stage - 1}n")
            lines.append(instance(f"SS{stage}", source, (f"s{stage}", f"s{stage}n"), clock_pins(phase_of(stage)),
                                  ("vddp", "vssp"), inverter_name(run, phase_of(stage))))
            driven.append(f"s{stage}")

    # Every driven net carries two gate inputs on the other phase. The next
    # stage is one of them, and inverters on the shared clocks make up the rest.
    # A stack with a load has a latch in place of each load inverter, its EN
    # and D both on the net, so that each rail carries the three tree gates of
    # one latch's inputs. That latch holds one value once loaded. With ideal
    # drive two latches take its place, one with EN on the net and D from an
    # ideal stream and one with D on the net and EN from another, so that the
    # net carries the same gates and both latches load and hold as in a block.
    loads = {net: 1 for net in driven}
    loads["y4"] = 2
    if stack.second:
        loads["s0"] = 0
    lines += ["", "* FAN-OUT LOADS"]
    for net, count in loads.items():
        stage = int(net[1:])
        load_phase = "b" if phase_of(stage) == "a" else "a"
        for index in range(count):
            name = f"L{net}{index}"
            if not stack.load:
                found = [(name, (net, f"{net}n"), inverter_name(run, load_phase))]
            elif stack.load_drive == "net":
                found = [(name, (net, f"{net}n") * 2, stack.load)]
            else:
                data, enable = (f"ld{load_phase}", f"ld{load_phase}n"), (f"le{load_phase}", f"le{load_phase}n")
                found = [(f"{name}E", data + (net, f"{net}n"), stack.load),
                         (f"{name}D", (net, f"{net}n") + enable, stack.load)]
            for label, inputs, cell in found:
                lines.append(instance(label, inputs, (f"{label.lower()}", f"{label.lower()}n"), clock_pins(load_phase),
                                      ("vddp", "vssp"), cell))
    lines += ["", "* WIRE LOAD"]
    for net in driven:
        lines += [f"CW{net} {net} 0 {{c_wire}}", f"CW{net}N {net}n 0 {{c_wire}}"]
    return lines


def measure_lines(run, stack):
    period = run.period
    lines = []
    for stage in stack.dut_stages:
        for cycle in range(JUDGED_CYCLES):
            bit = SETTLE_CYCLES + cycle
            at = boost_sample(stage, bit, period)
            tag = f"{stage}_{cycle:02d}"
            lines += [f".meas tran y{tag} find v(y{stage}) at={at:.10e}",
                      f".meas tran yn{tag} find v(y{stage}n) at={at:.10e}"]
    for stage in stack.dut_stages:
        start, stop = window(stage, period)
        span = f"from={start:.10e} to={stop:.10e}"
        lines += [
            f".meas tran qphi{stage} integ i(vphi{stage}) {span}",
            f".meas tran qphib{stage} integ i(vphib{stage}) {span}",
            f".meas tran ephi{stage} integ par('-v(phi{stage})*i(vphi{stage})') {span}",
            f".meas tran ephib{stage} integ par('-v(phib{stage})*i(vphib{stage})') {span}",
            f".meas tran qvddp{stage} integ i(vddp{stage}) {span}",
            f".meas tran qvssp{stage} integ i(vssp{stage}) {span}",
            f".meas tran pvddp{stage} min i(vddp{stage}) {span}",
        ]
        for cycle in range(JUDGED_CYCLES):
            top = crest(stage, SETTLE_CYCLES + cycle, period)
            tag = f"{stage}_{cycle:02d}"
            lines += [f".meas tran rphi{tag} integ i(vphi{stage}) from={top - period / 2:.10e} to={top:.10e}",
                      f".meas tran rphib{tag} integ i(vphib{stage}) from={top:.10e} to={top + period / 2:.10e}"]
    return lines


def deck(run, corner, retry=False):
    stack = STACKS[run.stack]
    if run.mode in MASTER_MODES and stack.subckt != "study_inv" and not stack.masters:
        raise ChainError(f"{run.run_id}: stack {run.stack} has no library masters")
    if run.mode not in MASTER_MODES and stack.masters:
        raise ChainError(f"{run.run_id}: stack {run.stack} runs on library masters only, not in mode {run.mode}")
    main, side = streams(stack)
    title = f"* {stack.name} rating chain, {run.mode}" + (", run again with a finer first step" if retry else "")
    lines = [title, *model_lines(corner), *param_lines(run, corner, retry), ""]
    if run.mode in MASTER_MODES:
        lines.append(".include cells.sp")
    else:
        lines.append(f".include {INVERTER_FILE}")
        if stack.cell_file != INVERTER_FILE:
            lines.append(f".include {stack.cell_file}")
    if stack.load:
        lines.append(f".include {LOAD_FILE}")
    lines += ["", "* DATA"]
    lines += dual_rail_pwl("A0", ("a0", "a0n"), main, run.period, corner.vdd)
    if stack.second:
        lines += dual_rail_pwl("B0", ("b0", "b0n"), side, run.period, corner.vdd)
    if stack.load_drive == "ideal":
        lines += load_streams(run, corner)
    lines += ["", *chain_lines(run, stack), "", *measure_lines(run, stack), "",
              ".tran {t_step} {t_stop} 0 {t_max}", "", ".control", "set num_threads=1", ".endc", ".end", ""]
    return "\n".join(lines)


def measure_names(run):
    return [line.split()[2].lower() for line in measure_lines(run, STACKS[run.stack])]


# FIGURES
@dataclass(frozen=True)
class Figures:
    passed: bool
    high_min_pct: float
    high_min_at: tuple
    low_max_pct: float
    low_max_at: tuple
    margin_pct: float
    logic_errors: int
    samples: int
    c_phi_ff: float  # clock charge per cell while its PHI rises, over VDD
    c_phib_ff: float
    q_phi_net_fc: float  # net charge per cycle from the pin into the cell over whole cycles
    q_phib_net_fc: float
    e_clock_fj: float  # net energy per cycle from PHI and PHIB
    e_vc_fj: float  # energy per cycle from the grounded VDDP and VSSP sources
    q_vddp_fc: float
    q_vssp_fc: float
    i_vddp_peak_ua: float  # greatest draw from VDDP of any cell of the stack
    first_step_ps: float = 0.0  # the transient's first step


def figures(run, values, corner):
    stack = STACKS[run.stack]
    main, side = streams(stack)
    logic = expected(stack, main, side)
    samples = []
    for stage in stack.dut_stages:
        for cycle in range(JUDGED_CYCLES):
            value = logic[stage][SETTLE_CYCLES + cycle]
            if value is None:
                raise ChainError(f"{run.run_id}: stage {stage} has no loaded value in cycle {cycle}")
            tag = f"{stage}_{cycle:02d}"
            samples.append(Sample(stage, cycle, value, values[f"y{tag}"], values[f"yn{tag}"]))
    verdict = judge(samples, corner.vdd)

    cells = len(stack.dut_stages)
    vddp, vssp = corner.vdd / 2 + run.vc / 2, corner.vdd / 2 - run.vc / 2

    # ngspice counts a source's current into its + node, so the charge that a
    # source delivers is the negated integral; the energies are negated already
    def mean(name, sign=-1):
        return sign * sum(values[f"{name}{stage}"] for stage in stack.dut_stages) / cells / JUDGED_CYCLES

    def rising(name):
        found = [-values[f"{name}{stage}_{cycle:02d}"] for stage in stack.dut_stages for cycle in range(JUDGED_CYCLES)]
        return sum(found) / len(found)

    high = 100 * verdict.high_min / corner.vdd
    low = 100 * verdict.low_max / corner.vdd
    q_vddp, q_vssp = mean("qvddp"), mean("qvssp")
    return Figures(
        passed=verdict.passed,
        high_min_pct=high,
        high_min_at=verdict.high_min_at,
        low_max_pct=low,
        low_max_at=verdict.low_max_at,
        margin_pct=min(high - 100 * HIGH_FRACTION, 100 * LOW_FRACTION - low),
        logic_errors=verdict.logic_errors,
        samples=verdict.samples,
        c_phi_ff=1e15 * rising("rphi") / corner.vdd,
        c_phib_ff=1e15 * rising("rphib") / corner.vdd,
        q_phi_net_fc=1e15 * mean("qphi"),
        q_phib_net_fc=1e15 * mean("qphib"),
        e_clock_fj=1e15 * (mean("ephi", 1) + mean("ephib", 1)),
        e_vc_fj=1e15 * (vddp * q_vddp + vssp * q_vssp),
        q_vddp_fc=1e15 * q_vddp,
        q_vssp_fc=1e15 * q_vssp,
        i_vddp_peak_ua=1e6 * max(-values[f"pvddp{stage}"] for stage in stack.dut_stages),
    )


def master_names(stack):
    return tuple(dict.fromkeys(MASTERS + tuple(cell for _, cell in stack.masters)))


def master_cells(folder, names):
    """The named masters' netlists from a folder, each one subcircuit with the schematic's ports."""
    texts = []
    for name in names:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise ChainError(f"no netlist {path}")
        text = path.read_text()
        heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
        if len(heads) != 1 or heads[0][1] != name:
            raise ChainError(f"{path} must hold exactly one subcircuit, {name}")
        ports = circuits.circuit(name).ports
        if tuple(heads[0][2:]) != ports:
            raise ChainError(f"{path}: ports {' '.join(heads[0][2:])}, the schematic has {' '.join(ports)}")
        if not any(line.lower().startswith(".ends") for line in text.splitlines()):
            raise ChainError(f"{path} has no .ends")
        texts.append(text)
    return "\n".join(texts)


def load_cell(run):
    """The schematic of the stack's load cell at the run's sizes table."""
    if not run.load_sizes:
        raise ChainError(f"{run.run_id}: the load cell has no sizes")
    try:
        return schematic.netlist(STACKS[run.stack].load, run.load_sizes)
    except (KeyError, ValueError) as error:
        raise ChainError(f"{run.run_id}: no schematic of the load cell ({error})") from None


def simulate(run, conditions, build):
    """One chain in its own folder, one ngspice thread; the figures or ChainError."""
    if "PDK_ROOT" not in os.environ:
        raise ChainError(f"{run.run_id}: PDK_ROOT is not set")
    if not (kit_models() / ".spiceinit").is_file():
        raise ChainError(f"{run.run_id}: no ngspice setup of {KIT} under PDK_ROOT")
    if shutil.which("ngspice") is None:
        raise ChainError(f"{run.run_id}: ngspice is not on the path")
    corner = conditions.corners[run.corner]
    stack = STACKS[run.stack]
    deck(run, corner)
    folder = Path(build) / run.run_id
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # The kit's .spiceinit loads the PSP OSDI models before the deck is read
    shutil.copyfile(kit_models() / ".spiceinit", folder / ".spiceinit")
    if run.mode in MASTER_MODES and stack.masters:
        (folder / "cells.sp").write_text(master_cells(run.netlists, master_names(stack)))
    elif run.mode in MASTER_MODES:
        try:
            (folder / "cells.sp").write_text(logic_stage.extracted_cells(run.netlists))
        except RunError as error:
            raise ChainError(str(error)) from None
    else:
        for name in {INVERTER_FILE, STACKS[run.stack].cell_file}:
            shutil.copyfile(BENCHES / name, folder / name)
    if STACKS[run.stack].load:
        (folder / LOAD_FILE).write_text(load_cell(run))
    # A run that ngspice aborts with "Timestep too small" is run once more
    # with a tenth of the first step, which has cleared every such case seen.
    # Its row records the step, and its first log stays beside the deck.
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    for retry in (False, True):
        (folder / "chain.cir").write_text(deck(run, corner, retry))
        log = folder / "ngspice.log"
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", "chain.cir"], cwd=folder, env=environment, stdout=handle,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
        text = log.read_text(errors="replace")
        if status == 0 or retry or "Timestep too small" not in text:
            break
        log.rename(folder / "ngspice_first_step.log")
    if status != 0:
        raise ChainError(f"{run.run_id}: ngspice exited with {status}, see {log}")
    try:
        found = figures(run, parse_measures(text, measure_names(run)), corner)
        return dataclasses.replace(found, first_step_ps=1e12 * first_step(run, retry))
    except MeasureError as error:
        raise ChainError(f"{run.run_id}: {error}, see {log}") from None
