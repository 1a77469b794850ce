"""Block core energy per bit from the measured clock and V_C energy of a size set, and the choice of the set."""

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from study.judge import finite_number

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "boost.limits.toml"

# BLOCK ESTIMATE
GATES = 45  # Boost stages of the PRBS7 block after balancing
VDD = 1.20  # typical corner, where the block benches report energy
Q_VALUES = (4, 10)
BITS_PER_CYCLE = 1  # SOUT carries one bit per PHI cycle
PLAN_KIT_BLOCK_PJ = 0.6  # the plan's first estimate of the kit-cell block, for its break-even arithmetic
RECOVERY = 0.60  # the recovered row's stretch figure, for the plan's form only
PLAN_GATE_FF = 17.0  # clock load per gate per phase in the plan's budget


class RankError(ValueError):
    pass


def kit_block_pj(path=LIMITS):
    """The kit-cell block's energy per bit, the core_energy row's bound in the specification's limits."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RankError(f"cannot read {path}: {error}") from None
    found = [row for row in rows if row.get("name") == "core_energy"]
    if len(found) != 1 or found[0].get("unit") != "fJ per bit":
        raise RankError(f"{path} has no single core_energy row in fJ per bit")
    value = found[0].get("max")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise RankError(f"{path}: core_energy max is {value!r}, not a positive number")
    return value / 1000


KIT_BLOCK_PJ = kit_block_pj()


def phase_load_pf(c_phi_ff, c_phib_ff, gates=GATES):
    """Load on each phase net with half the gates on either phase.

    A gate on phase a loads phi with its PHI pin and phib with its PHIB pin,
    and a gate on phase b the other way round, so each net carries on average
    half of one gate's PHI and PHIB loads per gate.
    """
    return gates * (c_phi_ff + c_phib_ff) / 2 / 1000


@dataclass(frozen=True)
class Budget:
    c_ph_pf: float
    q: float
    recovery: float
    cycled_pj: float  # C_ph VDD^2 per cycle, both phases
    unrecovered_pj: float
    tank_pj: float
    evaluate_pj: float | None  # None while the evaluate charge is not measured
    vc_pj: float

    @property
    def total_pj(self):
        return self.unrecovered_pj + self.tank_pj + (self.evaluate_pj or 0.0) + self.vc_pj


def tank_share_pj(c_ph_pf, q, vdd=VDD):
    return math.pi / 2 * c_ph_pf * vdd ** 2 / q


def budget(c_ph_pf, q, recovery=RECOVERY, vdd=VDD, evaluate_fc=None, vc_fj=0.0, gates=GATES):
    """Core energy per bit of the block, in pJ.

    evaluate_fc is the charge per gate per cycle lost through the boost pair
    during evaluate, charged at VDD, and vc_fj the energy per gate per cycle
    drawn from the V_C supply.
    """
    for name, value in (("C_ph", c_ph_pf), ("Q", q), ("VDD", vdd)):
        if not (math.isfinite(value) and value > 0):
            raise RankError(f"{name} must be a positive number, not {value}")
    if not 0.0 <= recovery <= 1.0:
        raise RankError(f"recovery must be 0 to 1, not {recovery}")

    cycled = c_ph_pf * vdd ** 2 / BITS_PER_CYCLE
    evaluate = None if evaluate_fc is None else gates * evaluate_fc * vdd / 1000 / BITS_PER_CYCLE
    return Budget(
        c_ph_pf=c_ph_pf,
        q=q,
        recovery=recovery,
        cycled_pj=cycled,
        unrecovered_pj=(1 - recovery) * cycled,
        tank_pj=tank_share_pj(c_ph_pf, q, vdd) / BITS_PER_CYCLE,
        evaluate_pj=evaluate,
        vc_pj=gates * vc_fj / 1000 / BITS_PER_CYCLE,
    )


def break_even(c_ph_pf, q, vdd=VDD, evaluate_fc=None, vc_fj=0.0, kit_pj=KIT_BLOCK_PJ, gates=GATES):
    """Recovered fraction at which the block costs as much as the kit-cell block; None if none does."""
    fixed = budget(c_ph_pf, q, 0.0, vdd, evaluate_fc, vc_fj, gates)
    room = kit_pj - fixed.tank_pj - (fixed.evaluate_pj or 0.0) - fixed.vc_pj
    if room <= 0:
        return None
    return max(0.0, 1 - room / fixed.cycled_pj)


def largest_phase_load_pf(q, vdd=VDD, kit_pj=KIT_BLOCK_PJ):
    """C_ph above which the tank share alone exceeds the kit-cell block."""
    return kit_pj * q * BITS_PER_CYCLE / (math.pi / 2 * vdd ** 2)


# MEASURED ENERGY
@dataclass(frozen=True)
class Measured:
    c_ph_pf: float
    q: float
    clock_pj: float  # net energy of PHI and PHIB over whole cycles, evaluate loss included
    vc_pj: float
    tank_pj: float

    @property
    def total_pj(self):
        return self.clock_pj + self.vc_pj + self.tank_pj


def positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise RankError(f"{name} must be a positive number, not {value}")


def measured_budget(c_ph_pf, q, clock_fj, vc_fj, vdd=VDD, gates=GATES):
    """Core energy per bit, in pJ, from the net clock and V_C energy per gate per cycle and the tank share."""
    for name, value in (("C_ph", c_ph_pf), ("Q", q), ("VDD", vdd), ("net clock energy", clock_fj),
                        ("V_C energy", vc_fj)):
        positive(name, value)
    return Measured(
        c_ph_pf=c_ph_pf,
        q=q,
        clock_pj=gates * clock_fj / 1000 / BITS_PER_CYCLE,
        vc_pj=gates * vc_fj / 1000 / BITS_PER_CYCLE,
        tank_pj=tank_share_pj(c_ph_pf, q, vdd) / BITS_PER_CYCLE,
    )


def equivalent_recovery(c_ph_pf, clock_fj, vdd=VDD, gates=GATES):
    """The recovered fraction of C_ph VDD^2 that the measured net clock energy amounts to."""
    positive("C_ph", c_ph_pf)
    return 1 - gates * clock_fj / 1000 / (c_ph_pf * vdd ** 2)


# CLOCK-CHARGE SUMMARIES
FLOW_PINS = ("PHI", "PHIB", "VDDP", "VSSP")
SET_LINE = re.compile(r"^set (\w+)-(\S+) \(.*\), (\S+) MHz$")
POINT_LINE = re.compile(r"^  (\w+) V_C=(\S+) V: ")
CLOCK_LINE = re.compile(r"^    (\w+)\s+(PHI|PHIB)\s+(\S+) \(s\d\s+\S+\)\s+\S+\s+\S+\s+(\S+)\s+\S+\s+\S+\s+\S+$")
RAIL_LINE = re.compile(r"^    (\w+)\s+(VDDP|VSSP)\s+(\S+)\s+\S+$")
RUNS_LINE = re.compile(r"^    runs (\S+) \((\w+)\), ")


@dataclass
class Flows:
    topology: str  # shared or split, as the clock-charge check names them
    tag: str
    corner: str
    vc: float
    mhz: float
    source: str  # summary file
    charge_fc: dict = field(default_factory=dict)  # net per gate per cycle, positive into the cell
    energy_fj: dict = field(default_factory=dict)  # PHI and PHIB, v times i of the stage's own source
    run: str = ""  # the probe chain
    run_passed: bool = False

    @property
    def clock_fj(self):
        return self.energy_fj["PHI"] + self.energy_fj["PHIB"]

    def vc_fj(self, vdd):
        """Energy per gate per cycle from the grounded VDDP and VSSP sources at VDD/2 plus and minus V_C/2."""
        return (vdd + self.vc) / 2 * self.charge_fc["VDDP"] + (vdd - self.vc) / 2 * self.charge_fc["VSSP"]


def flow_number(text, where):
    return finite_number(text, RankError, where)


def read_flows(text, source="summary"):
    """{(topology, tag, corner): Flows} from the summary of python3 -m study.clock_charge."""
    found = {}
    current, corner = None, None
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source} line {number}"
        if match := SET_LINE.match(line):
            current = match.group(1), match.group(2), flow_number(match.group(3), where)
            corner = None
        elif match := POINT_LINE.match(line):
            if current is None:
                raise RankError(f"{where}: a corner before any set")
            topology, tag, mhz = current
            key = topology, tag, match.group(1)
            if key in found:
                raise RankError(f"{where}: {'/'.join(key)} appears twice")
            found[key] = Flows(topology, tag, match.group(1), flow_number(match.group(2), where), mhz, source)
        elif (match := CLOCK_LINE.match(line)) or (match := RAIL_LINE.match(line)):
            if current is None or (*current[:2], match.group(1)) not in found:
                raise RankError(f"{where}: flows of a corner that has no V_C line")
            corner = (*current[:2], match.group(1))
            flows, pin = found[corner], match.group(2)
            if pin in flows.charge_fc:
                raise RankError(f"{where}: {pin} appears twice for {'/'.join(corner)}")
            flows.charge_fc[pin] = flow_number(match.group(3), where)
            if pin in ("PHI", "PHIB"):
                flows.energy_fj[pin] = flow_number(match.group(4), where)
        elif match := RUNS_LINE.match(line):
            if corner is None:
                raise RankError(f"{where}: runs before any flows")
            found[corner].run, found[corner].run_passed = match.group(1), match.group(2) == "pass"
            corner = None

    if not found:
        raise RankError(f"{source} holds no clock-charge sets")
    for key, flows in found.items():
        missing = [pin for pin in FLOW_PINS if pin not in flows.charge_fc]
        if missing or not flows.run:
            raise RankError(f"{source}: {'/'.join(key)} has no {', '.join(missing) or 'runs line'}")
    return found


def merge_flows(tables):
    merged = {}
    for table in tables:
        for key, flows in table.items():
            if key in merged:
                raise RankError(f"{'/'.join(key)} is in both {merged[key].source} and {flows.source}")
            merged[key] = flows
    return merged


# CHOICE OF THE CHEAPEST PASSING SET
RECORD_FIELDS = ("tag", "corner_pass", "corner_margin", "floor_pass", "floor_margin", "f_slow_max",
                 "energy_q4", "energy_q10")
VERDICTS = {"pass": True, "fail": False, "not run": False}


@dataclass(frozen=True)
class SetResult:
    tag: str
    corner_pass: bool
    corner_margin: float
    floor_pass: bool
    floor_margin: float
    f_slow_max: float  # 0 when the lowest grid point fails
    energy_q4: float | None  # None when not measured, allowed for a set that fails
    energy_q10: float | None

    @property
    def passed(self):
        return self.corner_pass and self.floor_pass


@dataclass(frozen=True)
class Choice:
    result: SetResult
    passed: bool


def number(record, name, allow_blank=False, blank=-math.inf):
    text = str(record[name]).strip()
    if allow_blank and text == "":
        return blank
    return finite_number(text, RankError, f"set {record.get('tag', '?')}: {name}")


def read_record(record):
    missing = [name for name in RECORD_FIELDS if name not in record or record[name] is None]
    if missing:
        raise RankError(f"set {record.get('tag', '?')}: no {', '.join(missing)}")
    if not str(record["tag"]).strip():
        raise RankError("a set has an empty tag")
    verdicts = {}
    for name in ("corner_pass", "floor_pass"):
        if record[name] not in VERDICTS:
            raise RankError(f"set {record['tag']}: {name} is '{record[name]}', not pass, fail or not run")
        verdicts[name] = VERDICTS[record[name]]
    if record["corner_pass"] == "not run":
        raise RankError(f"set {record['tag']}: the corner point was not run")

    # The floor point is not run for a set that already fails the corner point
    floor_blank = record["floor_pass"] == "not run"
    result = SetResult(
        tag=str(record["tag"]),
        corner_pass=verdicts["corner_pass"],
        corner_margin=number(record, "corner_margin"),
        floor_pass=verdicts["floor_pass"],
        floor_margin=number(record, "floor_margin", allow_blank=floor_blank),
        f_slow_max=number(record, "f_slow_max"),
        energy_q4=number(record, "energy_q4", allow_blank=True, blank=None),
        energy_q10=number(record, "energy_q10", allow_blank=True, blank=None),
    )
    energies = (result.energy_q4, result.energy_q10)
    if result.f_slow_max < 0 or any(value is not None and value <= 0 for value in energies):
        raise RankError(f"set {result.tag}: f_slow_max and energies must be positive")
    if (result.energy_q4 is None) != (result.energy_q10 is None):
        raise RankError(f"set {result.tag}: energy at one Q only")
    return result


def choose(records):
    """The passing set of least energy at Q = 4, then Q = 10; else the best set, marked as not passing."""
    results = [read_record(record) for record in records]
    if not results:
        raise RankError("no sets to choose from")
    tags = [result.tag for result in results]
    if len(set(tags)) != len(tags):
        raise RankError("a set appears twice")

    passing = [result for result in results if result.passed]
    unmeasured = [result.tag for result in passing if result.energy_q4 is None]
    if unmeasured:
        raise RankError(f"passing sets without measured energy: {', '.join(unmeasured)}")
    if passing:
        best = min(passing, key=lambda result: (result.energy_q4, result.energy_q10, result.tag))
        return Choice(best, True)
    best = min(results, key=lambda result: (-result.f_slow_max, -result.corner_margin, -result.floor_margin,
                                            result.tag))
    return Choice(best, False)


# LEAST ENERGY AT EACH F_PC
# Cells of the PRBS7 block by stack, counted from its function since the block
# is not built: 11 latches (7 state bits and 4 serialiser bits, each a mux and
# its feedback buffer, so 22 stages), 7 other two-high gates (the XOR2s of the
# four new bits and the AND2s of reset and the strobe ring, all counted as the
# AND2 stack) and 16 inverters, 45 stages in all.
BLOCK_CELLS = {"inv": 16, "and2": 7, "lat": 11}
ENERGY_FIELDS = ("stack", "source_vc", "tag", "run_id", "freq_mhz", "rated_mhz", "e_clock_fj", "e_vc_fj", "c_phi_ff",
                 "c_phib_ff")


class NoChoice(RankError):
    pass


@dataclass(frozen=True)
class BlockChoice:
    fpc_mhz: float
    source_vc: float
    q: float
    cells: dict  # stack: the record chosen
    cell_fj: dict  # stack: energy per cell per cycle at q, tank share included
    total_pj: dict  # Q: block energy per bit with the cells chosen at q
    c_ph_pf: float


def energy_record(record):
    missing = [name for name in ENERGY_FIELDS if name not in record or record[name] is None
               or str(record[name]).strip() == ""]
    if missing:
        raise RankError(f"energy record {record.get('run_id', '?')}: no {', '.join(missing)}")
    where = f"energy record {record['run_id']}"
    parsed = dict(record)
    for name in ENERGY_FIELDS[4:] + ("source_vc",):
        parsed[name] = finite_number(str(record[name]).strip(), RankError, f"{where}: {name}")
    for name in ("c_phi_ff", "c_phib_ff", "freq_mhz"):
        if parsed[name] <= 0:
            raise RankError(f"{where}: {name} must be positive, not {parsed[name]:g}")
    return parsed


def cell_energy_fj(record, q, vdd=VDD):
    """Energy per cell per cycle: net clock and V_C energy and the cell's share of the tank's loss."""
    positive("Q", q)
    load = (record["c_phi_ff"] + record["c_phib_ff"]) / 2
    return record["e_clock_fj"] + record["e_vc_fj"] + tank_share_pj(load, q, vdd)


def least_energy(records, fpc_mhz, q, vdd=VDD, mix=None):
    """The V_C and the point of each stack that give the least block energy at f_PC, from points rated at it."""
    mix = mix or BLOCK_CELLS
    parsed = [energy_record(record) for record in records]
    ids = [record["run_id"] for record in parsed]
    if len(set(ids)) != len(ids):
        raise RankError("an energy record appears twice")
    unknown = sorted({record["stack"] for record in parsed} - mix.keys())
    if unknown:
        raise RankError(f"energy records of unknown stacks: {', '.join(unknown)}")

    usable = [record for record in parsed if record["freq_mhz"] == fpc_mhz and record["rated_mhz"] >= fpc_mhz]
    by_vc = {}
    for record in usable:
        cells = by_vc.setdefault(record["source_vc"], {})
        value = cell_energy_fj(record, q, vdd)
        held = cells.get(record["stack"])
        if held is None or (value, record["tag"]) < (held[0], held[1]["tag"]):
            cells[record["stack"]] = (value, record)

    options = []
    for source_vc, cells in by_vc.items():
        if set(cells) != set(mix):
            continue
        total = sum(mix[stack] * cells[stack][0] for stack in mix) / 1000
        options.append((total, source_vc, cells))
    if not options:
        raise NoChoice(f"no V_C has a point of every stack rated at {fpc_mhz:g} MHz")
    total, source_vc, cells = min(options, key=lambda option: (option[0], option[1]))
    chosen = {stack: cells[stack][1] for stack in mix}
    totals = {value: sum(mix[stack] * cell_energy_fj(chosen[stack], value, vdd) for stack in mix) / 1000
              for value in Q_VALUES}
    c_ph = sum(mix[stack] * (chosen[stack]["c_phi_ff"] + chosen[stack]["c_phib_ff"]) / 2 for stack in mix) / 1000
    return BlockChoice(fpc_mhz, source_vc, q, chosen, {stack: cells[stack][0] for stack in mix}, totals, c_ph)


def recommend(choices, target_mhz):
    """The least-energy row at Q = 4 among those that meet the target f_PC, else the fastest row, with whether it
    meets the target."""
    if not choices:
        raise NoChoice("no f_PC has a point of every stack")
    meeting = [choice for choice in choices if choice.fpc_mhz >= target_mhz]
    if meeting:
        return min(meeting, key=lambda choice: (choice.total_pj[4], -choice.fpc_mhz)), True
    return max(choices, key=lambda choice: (choice.fpc_mhz, -choice.total_pj[4])), False
