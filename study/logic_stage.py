"""Logic-stage study of the Boost inverter: topology, sizes, V_C and the power-clock rating in ngspice."""

import argparse
import csv
import functools
import io
import itertools
import math
import os
import shutil
import subprocess
import sys
import tarfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ibel import circuits
from study import energy
from study.judge import (
    HIGH_FRACTION, LOW_FRACTION, LimitError, MeasureError, Sample, judge, parse_measures, slow_limit,
)

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "study"
BUILD = ROOT / "build" / "study"
EXTRACTED_BUILD = ROOT / "build" / "study_extracted"
RESULTS = ROOT / "study" / "logic_stage.csv"
SIZES = ROOT / "cells" / "sizes.toml"
LIMITS = ROOT / "signoff" / "boost.limits.toml"
COMMAND = "python3 -m study.logic_stage"
KIT = "ihp-sg13g2"

# BENCH
WIRE_CAP = 2.0e-15  # per output rail, about 10 um of Metal2 with pin stubs
SETTLE_CYCLES = 4
JUDGED_CYCLES = 24
JUDGED_STAGES = (1, 2, 3, 4)
GATES_IN_DECK = 11  # stages 0 to 4 and six load gates
PRBS_SEED = 0x2D
STEPS_PER_CYCLE = 100
FINE_STEPS = 400  # step check at the slow corner's edge
INPUT_EDGE = 0.1  # of a period
MAX_JOBS = 5

DEVICES = ("header", "tree", "footer", "boost_n", "boost_p")
DEVICE_TAGS = {"header": "h", "tree": "t", "footer": "ft", "boost_n": "bn", "boost_p": "bp"}
LENGTH = 0.13

# FIRST STUDY
# Run at V_C 0.30 to 0.40 V on the single-finger sizes it chose. These sizes are
# fixed here so that the first study's rows stay reproducible when
# cells/sizes.toml changes.
FIRST_WIDTHS = {"header": 0.80, "tree": 0.40, "footer": 0.80, "boost_n": 0.80, "boost_p": 0.80}
GRID_MHZ = tuple(range(250, 2001, 50))
VC_OPTIONS = (0.30, 0.35, 0.40)
COMPARE_MHZ = (250, 500)
SWEEP_POINTS = ((0.35, 400), (0.40, 400), (0.40, 450))  # slow corner, V_C and MHz
SWEEP_WIDTHS = (0.40, 0.80)
MIDDLE_WIDTH = 0.60
WIDTH_BOX = (0.40, 0.80)  # per-finger widths the study spans
MARGIN = (6, 5)  # rated f_PC times 1.2 must pass at the slow corner
PLAN_FPC_MHZ = 500

# RATING STUDY
FINGER_WIDTH = {"header": 0.80, "tree": 0.40, "footer": 0.80, "boost_n": 0.80, "boost_p": 0.80}
FINGER_COUNTS = (1, 2, 3)
TREE_FINGERS = {"inv": (1, 2), "split": (1, 2, 3)}
PROBE_START_MHZ = 600
PROBE_LADDER_MHZ = (800, 1000, 1400, 2000)  # upward probes until a failure brackets the limit
MAX_PROBE_ROUNDS = 10
MAX_EXTRACTED_SETS = 8
REFERENCE_TAG = "n11111"  # the first study's cells
REFERENCE_POINTS = ((0.40, 350), (0.40, 420))  # the points of the first extracted chain, at V_C 0.40 V
MASTERS = ("boost_inv_1", "boost_inv_1_r")

PARTS = ("first", "screen", "limit", "scan", "energy", "skewed", "extracted")
PART_ROWS = {
    "first": ("sizes", "grid", "compare", "margin", "steps", "fast"),
    "screen": ("screen",),
    "limit": ("limit",),
    "scan": ("scan",),
    "energy": ("energy",),
    "skewed": ("skewed",),
    "extracted": ("extracted",),
}


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", "mos_tt", "res_typ", "cap_typ", 1.20, 25),
    "ss": Corner("ss", "mos_ss", "res_wcs", "cap_wcs", 1.08, 125),
    "ff": Corner("ff", "mos_ff", "res_bcs", "cap_bcs", 1.32, -40),
}

# inv: separate clocked PMOS headers and one shared footer, the topology of ibel/circuits.py
# split: separate headers and one clocked footer under each tree
# xpl: one shared clocked PMOS header over a cross-coupled PMOS load
CELL_FILES = {"inv": "boost_inv_sep.sp", "split": "boost_inv_split.sp", "xpl": "boost_inv_xpl.sp"}
CHAIN_DECKS = {"schematic": "inv_chain.cir", "skewed": "inv_chain_masters.cir", "extracted": "inv_chain_masters.cir"}


@dataclass(frozen=True)
class Rating:
    fpc_mhz: float
    vc: float  # slow corner
    vc_floor: float
    vc_typical: float
    skew_ps: float
    swing_pct: float  # the tank's smallest stated swing, percent of VDD peak to peak

    @property
    def corner_mhz(self):
        numerator, denominator = MARGIN
        return self.fpc_mhz * numerator / denominator


RATING_PARAMS = ("fpc", "vc", "vc_floor", "skew_ps", "phi_swing_min_pct")


def load_rating(path=LIMITS):
    with open(path, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    params = {corner["process"]: corner["params"] for corner in corners}
    slow, typical = params["ss"], params["tt"]
    for name in RATING_PARAMS:
        if name not in slow or name not in typical:
            raise RunError(f"{path}: the typical or slow corner has no {name}")
    return Rating(slow["fpc"] / 1e6, slow["vc"], slow["vc_floor"], typical["vc"], slow["skew_ps"],
                  slow["phi_swing_min_pct"])


@functools.cache
def limits_swing():
    return float(load_rating().swing_pct)


@dataclass(frozen=True)
class Run:
    part: str
    topology: str
    corner: str
    vc: float
    freq_mhz: float
    sizes: dict = field(hash=False, compare=False)
    variant: str = ""
    steps: int = STEPS_PER_CYCLE
    mode: str = "schematic"
    netlists: str = ""  # folder of the extracted masters
    skew_ps: float = 0.0  # phib late against its ideal antiphase
    source: str = ""  # commit the extracted masters were built from
    swing_pct: float = field(default_factory=limits_swing)

    @property
    def run_id(self):
        frequency = f"{self.freq_mhz:04.0f}" if self.freq_mhz == round(self.freq_mhz) else f"{self.freq_mhz:06.1f}"
        prefix = "ext" if self.mode == "extracted" else self.topology
        name = f"{prefix}4-{self.corner}-vc{round(self.vc * 1000)}-f{frequency}"
        name = f"{name}-{self.variant}" if self.variant else name
        name = f"{name}-skew{self.skew_ps:g}" if self.mode == "skewed" else name
        # Rows made before the swing came from the limits were all at full swing
        return name if self.swing_pct == 100 else f"{name}-sw{self.swing_pct:g}"

    @property
    def period(self):
        return 1e-6 / self.freq_mhz


class RunError(RuntimeError):
    pass


# STIMULUS
def prbs7(count, seed=PRBS_SEED):
    """Bits of x^7 + x^6 + 1 from a non-zero 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be a non-zero 7-bit value")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bool(bit))
    return bits


def data_bits():
    return prbs7(SETTLE_CYCLES + JUDGED_CYCLES + 3)


def dual_rail_pwl(name, nodes, bits, period, vdd):
    """Sources V{name} and V{name}N of full-rail dual-rail data, switching at each trough of phase a."""
    edge = INPUT_EDGE * period
    rails = []
    for suffix, node, invert in (("", nodes[0], False), ("N", nodes[1], True)):
        levels = [vdd if bit != invert else 0.0 for bit in bits]
        points = [(0.0, levels[0])]
        for index in range(1, len(levels)):
            points.append((index * period - edge / 2, levels[index - 1]))
            points.append((index * period + edge / 2, levels[index]))
        text = " ".join(f"{time:.10e} {level:.4f}" for time, level in points)
        rails.append(f"V{name}{suffix} {node} 0 pwl({text})")
    return rails


def stimulus(bits, period, vdd):
    """Full-rail dual-rail PWL into stage 0, switching at each trough of its PHI."""
    return "\n".join(dual_rail_pwl("A0", ("a0", "a0n"), bits, period, vdd)) + "\n"


# MEASUREMENTS
def crest(stage, bit, period):
    """Crest of a stage's PHI in the evaluate half-cycle that takes data bit `bit`."""
    return (bit + 1) * period + (stage - 1) * period / 2


def boost_sample(stage, bit, period):
    """Trough of the stage's PHI, at the middle of the boost half-cycle."""
    return crest(stage, bit, period) + period / 2


def expected_y(stage, bit_value):
    return bit_value if stage % 2 else not bit_value


def supply_window(period):
    """Whole judged cycles, over which the V_C sources' charge is integrated."""
    start = (SETTLE_CYCLES + 1) * period
    return start, start + JUDGED_CYCLES * period


def measures(period):
    lines = []
    for stage in JUDGED_STAGES:
        for cycle in range(JUDGED_CYCLES):
            bit = SETTLE_CYCLES + cycle
            top = crest(stage, bit, period)
            bottom = boost_sample(stage, bit, period)
            tag = f"{stage}_{cycle:02d}"
            lines += [
                f".meas tran y{tag} find v(y{stage}) at={bottom:.10e}",
                f".meas tran yn{tag} find v(y{stage}n) at={bottom:.10e}",
                f".meas tran ey{tag} find v(y{stage}) at={top:.10e}",
                f".meas tran eyn{tag} find v(y{stage}n) at={top:.10e}",
                f".meas tran qp{tag} integ i(vphi{stage}) from={top - period / 2:.10e} to={top:.10e}",
                f".meas tran qb{tag} integ i(vphib{stage}) from={top:.10e} to={bottom:.10e}",
                f".meas tran qe{tag} integ i(vphi{stage}) from={top - period / 4:.10e} to={top + period / 4:.10e}",
            ]
    start, stop = supply_window(period)
    lines += [
        f".meas tran qvddp integ i(vddp) from={start:.10e} to={stop:.10e}",
        f".meas tran qvssp integ i(vssp) from={start:.10e} to={stop:.10e}",
    ]
    return lines


def measure_names(lines):
    return [line.split()[2].lower() for line in lines]


# DECK
def microns(value):
    return f"{value:.3f}e-6"


def params(run):
    corner = CORNERS[run.corner]
    period = run.period
    values = {
        "vdd": f"{corner.vdd}",
        "vc": f"{run.vc}",
        "freq": f"{run.freq_mhz * 1e6:.6e}",
        "swing": f"{run.swing_pct / 100 * corner.vdd / 2:.6f}",
        "c_wire": f"{WIRE_CAP:.3e}",
        "phase_b": f"{90 - 360 * run.freq_mhz * 1e6 * run.skew_ps * 1e-12:.4f}",
        "t_step": f"{period / (10 * run.steps):.6e}",
        "t_max": f"{period / run.steps:.6e}",
        "t_stop": f"{(SETTLE_CYCLES + JUDGED_CYCLES + 2.25) * period:.6e}",
    }
    for device, size in sorted(run.sizes.items()):
        values[f"w_{device}"] = microns(size["w"])
        values[f"l_{device}"] = microns(size["l"])
        values[f"ng_{device}"] = str(size["fingers"])
    return "".join(f".param {name}={value}\n" for name, value in values.items())


def kit_models():
    return Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice"


def corner_lines(run):
    corner = CORNERS[run.corner]
    models = kit_models() / "models"
    return (
        f".lib {models}/cornerMOSlv.lib {corner.mos}\n"
        f".lib {models}/cornerRES.lib {corner.res}\n"
        f".lib {models}/cornerCAP.lib {corner.cap}\n"
        f".temp {corner.temp}\n"
    )


def extracted_cells(folder):
    """Both extracted masters, each with the schematic's port order."""
    texts = []
    for master in MASTERS:
        path = Path(folder) / f"{master}.spice"
        if not path.is_file():
            raise RunError(f"no extracted netlist {path}")
        text = path.read_text()
        heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
        if len(heads) != 1 or heads[0][1] != master:
            raise RunError(f"{path} must hold exactly one subcircuit, {master}")
        if tuple(heads[0][2:]) != circuits.INV_PORTS:
            raise RunError(f"{path}: ports {' '.join(heads[0][2:])}, the schematic has {' '.join(circuits.INV_PORTS)}")
        if not any(line.lower().startswith(".ends") for line in text.splitlines()):
            raise RunError(f"{path} has no .ends")
        texts.append(text)
    return "\n".join(texts)


def schematic_masters(topology):
    """Both masters as the study cell, which takes its sizes from the deck's parameters."""
    text = (BENCHES / CELL_FILES[topology]).read_text()
    return "\n".join(text.replace("study_inv", master) for master in MASTERS)


def write_deck(run, folder):
    corner = CORNERS[run.corner]
    if run.mode == "schematic" and run.skew_ps:
        raise RunError(f"{run.run_id}: the schematic chain has no skewed phase")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # The kit's .spiceinit loads the PSP OSDI models before the deck is read
    shutil.copyfile(kit_models() / ".spiceinit", folder / ".spiceinit")
    shutil.copyfile(BENCHES / CHAIN_DECKS[run.mode], folder / "chain.cir")
    if run.mode == "extracted":
        (folder / "cells.sp").write_text(extracted_cells(run.netlists))
    elif run.mode == "skewed":
        (folder / "cells.sp").write_text(schematic_masters(run.topology))
    else:
        shutil.copyfile(BENCHES / CELL_FILES[run.topology], folder / "cell.sp")
    (folder / "corner.inc").write_text(corner_lines(run))
    (folder / "params.inc").write_text(params(run))
    (folder / "stimulus.inc").write_text(stimulus(data_bits(), run.period, corner.vdd))
    lines = measures(run.period)
    (folder / "measure.inc").write_text("\n".join(lines) + "\n")
    return measure_names(lines)


# RUN
def simulate(run, build=BUILD):
    if "PDK_ROOT" not in os.environ:
        raise RunError(f"{run.run_id}: PDK_ROOT is not set")
    if not (kit_models() / ".spiceinit").is_file():
        raise RunError(f"{run.run_id}: no ngspice setup of {KIT} under PDK_ROOT")
    if shutil.which("ngspice") is None:
        raise RunError(f"{run.run_id}: ngspice is not on the path")
    folder = Path(build) / run.run_id
    names = write_deck(run, folder)

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    log = folder / "ngspice.log"
    with open(log, "w") as handle:
        status = subprocess.run(
            ["ngspice", "-b", "chain.cir"], cwd=folder, env=environment,
            stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
        ).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise RunError(f"{run.run_id}: ngspice exited with {status}, see {log}")
    try:
        return evaluate(run, parse_measures(text, names))
    except MeasureError as error:
        raise RunError(f"{run.run_id}: {error}, see {log}") from None


def widths(sizes):
    return "/".join(f"{sizes[device]['w']:.2f}" for device in DEVICES)


def fingers(sizes):
    return "/".join(str(sizes[device]["fingers"]) for device in DEVICES)


def evaluate(run, values):
    corner = CORNERS[run.corner]
    bits = data_bits()
    half = run.period / 2
    samples, differentials = [], []
    phi_charge, phib_charge, evaluate_current = [], [], []
    for stage in JUDGED_STAGES:
        for cycle in range(JUDGED_CYCLES):
            tag = f"{stage}_{cycle:02d}"
            expected = expected_y(stage, bits[SETTLE_CYCLES + cycle])
            samples.append(Sample(stage, cycle, expected, values[f"y{tag}"], values[f"yn{tag}"]))
            difference = values[f"ey{tag}"] - values[f"eyn{tag}"]
            differentials.append((difference if expected else -difference, stage, cycle))

            # ngspice counts source current into the + node, so drawn charge is negated
            phi_charge.append(-values[f"qp{tag}"])
            phib_charge.append(-values[f"qb{tag}"])
            evaluate_current.append((-values[f"qe{tag}"] / half, stage, cycle))

    verdict = judge(samples, corner.vdd)
    by_stage = [[sample for sample in samples if sample.stage == stage] for stage in JUDGED_STAGES]
    high_by_stage = "/".join(f"{100 * min(sample.high for sample in group) / corner.vdd:.1f}" for group in by_stage)
    low_by_stage = "/".join(f"{100 * max(sample.low for sample in group) / corner.vdd:.1f}" for group in by_stage)
    differential = min(differentials)
    current = max(evaluate_current)
    high_pct = 100 * verdict.high_min / corner.vdd
    low_pct = 100 * verdict.low_max / corner.vdd
    phi_mean = sum(phi_charge) / len(phi_charge)
    phib_mean = sum(phib_charge) / len(phib_charge)
    vddp, vssp = corner.vdd / 2 + run.vc / 2, corner.vdd / 2 - run.vc / 2
    vc_energy = -(vddp * values["qvddp"] + vssp * values["qvssp"]) / (GATES_IN_DECK * JUDGED_CYCLES)
    return {
        "run_id": run.run_id,
        "part": run.part,
        "topology": run.topology,
        "variant": run.variant or "chosen",
        "mode": run.mode,
        "fingers": fingers(run.sizes) if run.topology != "xpl" else "",
        "widths_um": widths(run.sizes),
        "sites": "",
        "corner": run.corner,
        "vdd_v": f"{corner.vdd:.2f}",
        "temp_c": f"{corner.temp:g}",
        "vc_v": f"{run.vc:.2f}",
        "freq_mhz": f"{run.freq_mhz:g}",
        "skew_ps": f"{run.skew_ps:g}",
        "swing_pct": f"{run.swing_pct:g}",
        "passed": "pass" if verdict.passed else "fail",
        "high_min_pct": f"{high_pct:.1f}",
        "high_min_at": "s{}c{}".format(*verdict.high_min_at),
        "low_max_pct": f"{low_pct:.1f}",
        "low_max_at": "s{}c{}".format(*verdict.low_max_at),
        "level_margin_pct": f"{min(high_pct - 100 * HIGH_FRACTION, 100 * LOW_FRACTION - low_pct):.1f}",
        "high_by_stage_pct": high_by_stage,
        "low_by_stage_pct": low_by_stage,
        "logic_errors": verdict.logic_errors,
        "samples": verdict.samples,
        "eval_diff_min_mv": f"{1000 * differential[0]:.0f}",
        "eval_diff_min_at": f"s{differential[1]}c{differential[2]}",
        "c_phi_ff": f"{1e15 * phi_mean / corner.vdd:.2f}",
        "c_phib_ff": f"{1e15 * phib_mean / corner.vdd:.2f}",
        "q_phi_fc": f"{1e15 * phi_mean:.2f}",
        "q_phib_fc": f"{1e15 * phib_mean:.2f}",
        "e_vc_fj": f"{1e15 * vc_energy:.3f}",
        "eval_current_ua": f"{1e6 * current[0]:.2f}",
        "eval_current_at": f"s{current[1]}c{current[2]}",
        "source": run.source,
    }


COLUMNS = (
    "run_id", "part", "topology", "variant", "mode", "fingers", "widths_um", "sites", "corner", "vdd_v", "temp_c",
    "vc_v", "freq_mhz", "skew_ps", "swing_pct", "passed", "high_min_pct", "high_min_at", "low_max_pct", "low_max_at",
    "level_margin_pct", "high_by_stage_pct", "low_by_stage_pct", "logic_errors", "samples", "eval_diff_min_mv",
    "eval_diff_min_at", "c_phi_ff", "c_phib_ff", "q_phi_fc", "q_phib_fc", "e_vc_fj", "eval_current_ua",
    "eval_current_at", "source",
)


def run_all(runs, jobs, build=BUILD):
    ids = [run.run_id for run in runs]
    if len(set(ids)) != len(ids):
        raise RunError(f"two runs share the folder of {next(name for name in ids if ids.count(name) > 1)}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, run, build) for run in runs]
        return [future.result() for future in futures]


# CELL WIDTH
def cell_sites(sizes):
    """Width of boost_inv_1 in sites from the layout generator, blank while it cannot tell."""
    try:
        from ibel.layout.inverter import cell_sites as sites_of
        from ibel.layout.shapes import GeometryError
    except ImportError:
        return ""
    table = {device: dict(sizes[device]) for device in DEVICES}
    try:
        return str(sites_of(table))
    except GeometryError:
        return "undrawable"


def cell_devices(topology):
    """Devices of a study cell as (name, drain, gate, source, bulk, model, size key)."""
    devices = []
    for line in (BENCHES / CELL_FILES[topology]).read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            devices.append((words[0][1:], *words[1:6], words[6].split("{w_")[1].rstrip("}")))
    return sorted(devices)


def drawn_topology():
    """The study cell whose devices are those of ibel/circuits.py, which the layout draws."""
    drawn = sorted((device.name, device.drain, device.gate, device.source, device.bulk, device.model, device.size)
                   for device in circuits.INV_DEVICES)
    matches = [topology for topology in ("inv", "split") if cell_devices(topology) == drawn]
    if len(matches) != 1:
        raise RunError("no study cell has the devices of ibel/circuits.py")
    return matches[0]


def with_sites(rows):
    """Rows of the drawn topology's finger sets with the cell width that the layout generator gives."""
    found = {}
    drawn = drawn_topology()
    for row in rows:
        if row["part"] in PART_ROWS["first"] or row["topology"] != drawn:
            row["sites"] = ""
            continue
        if row["variant"] not in found:
            found[row["variant"]] = cell_sites(finger_sizes(counts_of(row["variant"])))
        row["sites"] = found[row["variant"]]
    return rows


# SIZES
def check_box(sizes):
    """The first study's box: one finger, w 0.40 to 0.80 um."""
    for device in DEVICES:
        size = sizes[device]
        if not WIDTH_BOX[0] <= size["w"] <= WIDTH_BOX[1] or size["l"] != LENGTH or size["fingers"] != 1:
            raise ValueError(
                f"{device} is w={size['w']} l={size['l']} fingers={size['fingers']}; the study spans one finger, "
                f"w {WIDTH_BOX[0]} to {WIDTH_BOX[1]} um, l {LENGTH} um"
            )


def check_fingers(sizes):
    """The rating study's box: 1 to 3 fingers, each 0.40 to 0.80 um wide."""
    for device in DEVICES:
        size = sizes[device]
        count = size.get("fingers")
        if count not in FINGER_COUNTS or size["l"] != LENGTH:
            raise ValueError(f"{device} has {count} fingers and l={size['l']}; the study spans "
                             f"{FINGER_COUNTS[0]} to {FINGER_COUNTS[-1]} fingers and l {LENGTH} um")
        if not WIDTH_BOX[0] - 1e-9 <= size["w"] / count <= WIDTH_BOX[1] + 1e-9:
            raise ValueError(f"{device} is {size['w']} um over {count} fingers; the study spans "
                             f"{WIDTH_BOX[0]} to {WIDTH_BOX[1]} um a finger")


def load_sizes(path=SIZES):
    table = circuits.load_sizes(path)["boost_inv_1"]
    sizes = {device: dict(table[device]) for device in DEVICES}
    check_fingers(sizes)
    return sizes


def sized(width_of):
    return {device: {"w": width_of[device], "l": LENGTH, "fingers": 1} for device in DEVICES}


FIRST_SIZES = sized(FIRST_WIDTHS)


def size_tag(sizes):
    return "-".join(f"{DEVICE_TAGS[device]}{round(100 * sizes[device]['w'])}" for device in DEVICES)


def finger_sizes(counts):
    """Sizes with each device at its fixed finger width times its finger count."""
    return {
        device: {"w": round(FINGER_WIDTH[device] * counts[device], 3), "l": LENGTH, "fingers": counts[device]}
        for device in DEVICES
    }


def finger_tag(sizes):
    return "n" + "".join(str(sizes[device]["fingers"]) for device in DEVICES)


def counts_of(tag):
    digits = tag[1:]
    if not tag.startswith("n") or len(digits) != len(DEVICES) or not digits.isdigit():
        raise ValueError(f"'{tag}' is not a finger tag such as n31333")
    return dict(zip(DEVICES, map(int, digits)))


def finger_sets(topology):
    """Every finger count of every device group, the tree within its topology's range."""
    ranges = [TREE_FINGERS[topology] if device == "tree" else FINGER_COUNTS for device in DEVICES]
    return [finger_sizes(dict(zip(DEVICES, choice))) for choice in itertools.product(*ranges)]


def alternative_sizes(sizes):
    """Shared header and cross-coupled load pair, each at the separate header's size."""
    return dict(sizes, load=dict(sizes["header"]))


# FIRST STUDY PLAN
def sweep_sets(chosen):
    """Every device at either end of the width box, then each device alone at the middle from the chosen set."""
    sets = [sized(dict(zip(DEVICES, choice))) for choice in itertools.product(SWEEP_WIDTHS, repeat=len(DEVICES))]
    for device in DEVICES:
        if chosen[device]["w"] != MIDDLE_WIDTH:
            sets.append(dict(chosen, **{device: {"w": MIDDLE_WIDTH, "l": LENGTH, "fingers": 1}}))
    return sets


def sweep_runs(chosen):
    return [
        Run("sizes", "inv", "ss", vc, freq, sizes, size_tag(sizes))
        for vc, freq in SWEEP_POINTS for sizes in sweep_sets(chosen)
    ]


def grid_runs(sizes):
    return [
        Run("grid", "inv", corner, vc, freq, sizes)
        for vc in VC_OPTIONS for corner in ("tt", "ss") for freq in GRID_MHZ
    ]


def comparison_runs(sizes):
    # The separate-header points are grid runs, so only the alternative runs here
    table = alternative_sizes(sizes)
    return [
        Run("compare", "xpl", corner, vc, freq, table)
        for vc in VC_OPTIONS for corner in ("tt", "ss") for freq in COMPARE_MHZ
    ]


def grid_row(rows, corner, vc, freq):
    matches = [
        row for row in rows
        if row["part"] == "grid" and row["corner"] == corner and row["vc_v"] == f"{vc:.2f}"
        and float(row["freq_mhz"]) == freq
    ]
    if len(matches) != 1:
        raise RunError(f"{len(matches)} grid rows for {corner} V_C={vc:.2f} at {freq} MHz")
    return matches[0]


def highest_pass(rows, corner, vc):
    """Highest grid frequency up to which every grid point passes, with its row."""
    best = None
    for freq in GRID_MHZ:
        row = grid_row(rows, corner, vc, freq)
        if row["passed"] != "pass":
            break
        best = row
    return best


def stray_passes(rows, corner, vc):
    """Grid points that pass above the first failure."""
    best = highest_pass(rows, corner, vc)
    floor = float(best["freq_mhz"]) if best else 0.0
    return [
        row["run_id"] for row in rows
        if row["part"] == "grid" and row["corner"] == corner and row["vc_v"] == f"{vc:.2f}"
        and row["passed"] == "pass" and float(row["freq_mhz"]) > floor
    ]


def choose_vc(rows):
    """V_C with the highest slow-corner limit, the lower V_C on a tie."""
    def limit(vc):
        best = highest_pass(rows, "ss", vc)
        return float(best["freq_mhz"]) if best else 0.0

    return max(VC_OPTIONS, key=lambda vc: (limit(vc), -vc))


def rated_candidates(slow_limit_mhz):
    """Grid frequencies f, highest first, with 1.2 f within the slow corner's limit."""
    numerator, denominator = MARGIN
    return [freq for freq in sorted(GRID_MHZ, reverse=True) if freq * numerator <= slow_limit_mhz * denominator]


def margin_frequency(freq):
    numerator, denominator = MARGIN
    return freq * numerator / denominator


def margin_runs(rows, sizes, vc, jobs, build):
    """Slow corner at 1.2 f for each candidate f, highest first, until one passes."""
    slow = highest_pass(rows, "ss", vc)
    if slow is None:
        return [], None
    found = []
    for freq in rated_candidates(float(slow["freq_mhz"])):
        run = Run("margin", "inv", "ss", vc, margin_frequency(freq), sizes, "margin")
        row = run_all([run], jobs, build)[0]
        found.append(row)
        if row["passed"] == "pass":
            return found, (freq, row)
    return found, None


def step_runs(rows, sizes, vc):
    """The slow corner's last pass, its first failure and the margin point again with a finer time step."""
    points = []
    best = highest_pass(rows, "ss", vc)
    if best:
        points.append(float(best["freq_mhz"]))
    failures = [float(row["freq_mhz"]) for row in rows if row["part"] == "grid" and row["corner"] == "ss"
                and row["vc_v"] == f"{vc:.2f}" and row["passed"] != "pass"]
    if failures:
        points.append(min(failures))
    points += [float(row["freq_mhz"]) for row in rows if row["part"] == "margin" and row["passed"] == "pass"]
    return [Run("steps", "inv", "ss", vc, freq, sizes, f"steps{FINE_STEPS}", FINE_STEPS)
            for freq in sorted(set(points))]


def fast_runs(sizes, rated_mhz):
    return [Run("fast", "inv", "ff", vc, rated_mhz, sizes) for vc in VC_OPTIONS]


def first_study(jobs, build):
    sizes = FIRST_SIZES
    rows = run_all(sweep_runs(sizes) + grid_runs(sizes) + comparison_runs(sizes), jobs, build)
    vc = choose_vc(rows)
    margin, rated = margin_runs(rows, sizes, vc, jobs, build)
    rows += margin
    rows += run_all(step_runs(rows, sizes, vc) + fast_runs(sizes, rated[0] if rated else PLAN_FPC_MHZ), jobs, build)
    return rows


# RATING STUDY PLAN
def set_key(row):
    return row["topology"], row["variant"]


def rows_at(rows, parts, topology, tag, corner, vc, freq=None, mode="schematic"):
    return [
        row for row in rows
        if row["part"] in parts and row["topology"] == topology and row["variant"] == tag
        and row["mode"] == mode and row["corner"] == corner and row["vc_v"] == f"{vc:.2f}"
        and (freq is None or float(row["freq_mhz"]) == freq)
    ]


def one_row(rows, what):
    if len(rows) != 1:
        raise RunError(f"{len(rows)} rows for {what}, expected one")
    return rows[0]


def screen_sets():
    return [(topology, sizes) for topology in ("inv", "split") for sizes in finger_sets(topology)]


def screen(rating, jobs, build):
    """Every finger set at 1.2 f_PC and V_C, and those that pass again at f_PC and the V_C floor."""
    sets = screen_sets()
    rows = run_all([Run("screen", topology, "ss", rating.vc, rating.corner_mhz, sizes, finger_tag(sizes))
                    for topology, sizes in sets], jobs, build)
    floor = [
        Run("screen", topology, "ss", rating.vc_floor, rating.fpc_mhz, sizes, finger_tag(sizes))
        for (topology, sizes), row in zip(sets, rows) if row["passed"] == "pass"
    ]
    return rows + run_all(floor, jobs, build)


def limit_points(rows, topology, tag, vc):
    points = {}
    for row in rows_at(rows, ("screen", "limit", "scan"), topology, tag, "ss", vc):
        freq = float(row["freq_mhz"])
        if freq in points:
            raise RunError(f"two rows for {topology} {tag} at {freq:g} MHz")
        points[freq] = row["passed"]
    return points


def next_probe(points, grid=GRID_MHZ):
    """Next grid frequency to run towards f_slow_max, or None once the next grid step above a pass fails."""
    verdicts = {freq: verdict == "pass" for freq, verdict in points.items()}
    if not verdicts:
        return PROBE_START_MHZ
    fails = [freq for freq, passed in verdicts.items() if not passed]
    high = min(fails, default=None)
    low = max((freq for freq, passed in verdicts.items() if passed and (high is None or freq < high)), default=None)
    if high is None:
        return next((freq for freq in PROBE_LADDER_MHZ + (grid[-1],) if freq > low), None)
    index_high = grid.index(high)
    index_low = grid.index(low) if low is not None else -1
    if index_high - index_low <= 1:
        return None
    return grid[(index_low + index_high) // 2]


def limits(rows, rating, jobs, build):
    """f_slow_max of every screened set by bisection on the grid, from the screen's point at 1.2 f_PC."""
    sets = {
        set_key(row): row for row in rows
        if row["part"] == "screen" and float(row["freq_mhz"]) == rating.corner_mhz
    }
    if not sets:
        raise RunError("no screen rows; run --part screen first")
    found = []
    for _ in range(MAX_PROBE_ROUNDS):
        runs = []
        for (topology, tag) in sorted(sets):
            probe = next_probe(limit_points(rows + found, topology, tag, rating.vc))
            if probe is not None:
                sizes = finger_sizes(counts_of(tag))
                runs.append(Run("limit", topology, "ss", rating.vc, probe, sizes, tag))
        if not runs:
            return found
        found += run_all(runs, jobs, build)
    raise RunError(f"f_slow_max not bracketed within {MAX_PROBE_ROUNDS} rounds")


def passing_sets(rows, rating):
    """Sets that pass both schematic points, cheapest first."""
    return [record["tag"].split("-") for record in ranked(set_records(rows, rating))
            if record["corner_pass"] == record["floor_pass"] == "pass"]


def scan_runs(rows, rating):
    """Every grid point below the corner point not yet run, for the sets that pass both schematic points.

    The bisection assumes that a set passing one frequency passes every lower
    one, and this scan checks that where it matters.
    """
    runs = []
    for topology, tag in passing_sets(rows, rating):
        points = limit_points(rows, topology, tag, rating.vc)
        runs += [Run("scan", topology, "ss", rating.vc, freq, finger_sizes(counts_of(tag)), tag)
                 for freq in GRID_MHZ if freq < rating.corner_mhz and freq not in points]
    return runs


def set_limit(rows, topology, tag, vc):
    try:
        return slow_limit(limit_points(rows, topology, tag, vc), GRID_MHZ)
    except LimitError as error:
        raise RunError(f"{topology} {tag}: {error}") from None


FLOW_TOPOLOGIES = {"inv": "shared", "split": "split"}  # names of the clock-charge check


def set_energy(row):
    """The plan's form: energy per bit at each Q from the clock charge of one run, with the recovery assumed."""
    c_ph = energy.phase_load_pf(float(row["c_phi_ff"]), float(row["c_phib_ff"]))
    return {q: energy.budget(c_ph, q, vc_fj=float(row["e_vc_fj"])) for q in energy.Q_VALUES}


def measured_energy(rows, rating, topology, tag, flows):
    """Energy per bit at each Q at the typical corner and f_PC, from the clock charge of the energy part's run and
    the net clock and V_C energy of the clock-charge check; None when the check has not run on the set."""
    found = flows.get((FLOW_TOPOLOGIES[topology], tag, "tt"))
    if found is None:
        return None
    if found.mhz != rating.fpc_mhz or abs(found.vc - rating.vc_typical) > 1e-9:
        raise RunError(f"{topology} {tag}: clock-charge flows at {found.mhz:g} MHz and V_C={found.vc:.2f}, "
                       f"not at f_PC and the typical V_C")
    if not found.run_passed:
        raise RunError(f"{topology} {tag}: the probe chain {found.run} fails its levels")
    row = one_row(rows_at(rows, ("energy",), topology, tag, "tt", rating.vc_typical, rating.fpc_mhz),
                  f"{topology} {tag} at the typical corner")
    c_ph = energy.phase_load_pf(float(row["c_phi_ff"]), float(row["c_phib_ff"]))
    vdd = CORNERS["tt"].vdd
    budgets = {q: energy.measured_budget(c_ph, q, found.clock_fj, found.vc_fj(vdd), vdd) for q in energy.Q_VALUES}
    return budgets, row["run_id"], found


def set_records(rows, rating, mode="schematic", flows=None):
    """One record per set for the choice: both rating points, f_slow_max and energy.

    The energy is the measured one, left blank for a set without clock-charge
    flows. The plan's form rides along to order the runs of later parts.
    """
    records = []
    keys = sorted({set_key(row) for row in rows if row["part"] == "screen"})
    for topology, tag in keys:
        corner = one_row(rows_at(rows, ("screen",), topology, tag, "ss", rating.vc, rating.corner_mhz),
                         f"{topology} {tag} at the corner point")
        floor = rows_at(rows, ("screen",), topology, tag, "ss", rating.vc_floor, rating.fpc_mhz)
        if len(floor) > 1 or corner["passed"] == "pass" and not floor:
            raise RunError(f"{len(floor)} rows for {topology} {tag} at the floor point")
        charge_row = corner
        corner_pass, floor_pass = corner["passed"], floor[0]["passed"] if floor else "not run"
        corner_margin = float(corner["level_margin_pct"])
        floor_margin = floor[0]["level_margin_pct"] if floor else ""
        if mode == "extracted":
            extracted = rows_at(rows, ("extracted",), topology, tag, "ss", rating.vc, rating.corner_mhz, "extracted")
            if not extracted:
                continue
            corner_x = one_row(extracted, f"extracted {tag} at the corner point")
            floor_x = one_row(rows_at(rows, ("extracted",), topology, tag, "ss", rating.vc_floor, rating.fpc_mhz,
                                      "extracted"), f"extracted {tag} at the floor point")
            both = lambda first, second: "pass" if first == second == "pass" else "fail"  # noqa: E731
            corner_pass = both(corner_pass, corner_x["passed"])
            floor_pass = both(floor_pass, floor_x["passed"]) if floor else "not run"
            corner_margin = min(corner_margin, float(corner_x["level_margin_pct"]))
            floor_margin = f"{min(float(floor_margin), float(floor_x['level_margin_pct'])):.1f}" if floor else ""
            charge_row = corner_x
        limit = set_limit(rows, topology, tag, rating.vc).f_max
        if mode == "extracted":
            try:
                extracted_limit = slow_limit(extracted_points(rows, tag, rating.vc), GRID_MHZ).f_max
            except LimitError as error:
                raise RunError(f"extracted {tag}: {error}") from None
            limit = min(limit or 0, extracted_limit or 0)
        plan = set_energy(charge_row)
        record = {
            "tag": f"{topology}-{tag}",
            "corner_pass": corner_pass,
            "corner_margin": f"{corner_margin:.1f}",
            "floor_pass": floor_pass,
            "floor_margin": floor_margin,
            "f_slow_max": f"{limit or 0:g}",
            "energy_q4": "",
            "energy_q10": "",
            "plan_q4": f"{plan[4].total_pj:.4f}",
            "plan_q10": f"{plan[10].total_pj:.4f}",
            "plan_run": charge_row["run_id"],
        }
        # Only passing sets have a run at the typical corner, and extracted
        # netlists have no clock-charge flows of their own
        measured = None
        if mode == "schematic" and corner_pass == floor_pass == "pass":
            measured = measured_energy(rows, rating, topology, tag, flows or {})
        if measured:
            budgets, charge_run, found = measured
            record.update({
                "energy_q4": f"{budgets[4].total_pj:.4f}",
                "energy_q10": f"{budgets[10].total_pj:.4f}",
                "charge_run": charge_run,
                "flow_run": found.run,
                "flow_source": found.source,
            })
        records.append(record)
    return records


def ranked(records):
    """Passing sets first, then by measured energy, then by the plan's form for sets not yet measured."""
    def or_last(text):
        return float(text) if text else math.inf

    return sorted(records, key=lambda record: (record["corner_pass"] != "pass" or record["floor_pass"] != "pass",
                                               or_last(record["energy_q4"]), or_last(record["energy_q10"]),
                                               float(record["plan_q4"]), float(record["plan_q10"]),
                                               record["tag"]))


def energy_runs(rows, rating):
    """Typical corner at f_PC for every set that passes both schematic points."""
    return [Run("energy", topology, "tt", rating.vc_typical, rating.fpc_mhz, finger_sizes(counts_of(tag)), tag)
            for topology, tag in passing_sets(rows, rating)]


def skewed_runs(rows, rating):
    """Both rating points with phib late, on schematics, for every set that passes both without the skew.

    The cheapest set also runs without the skew, to show that the chain of
    masters gives the screen's result when nothing else differs.
    """
    runs = []
    passing = passing_sets(rows, rating)
    for index, (topology, tag) in enumerate(passing):
        sizes = finger_sizes(counts_of(tag))
        runs += [Run("skewed", topology, "ss", vc, freq, sizes, tag, mode="skewed", skew_ps=rating.skew_ps)
                 for vc, freq in ((rating.vc, rating.corner_mhz), (rating.vc_floor, rating.fpc_mhz))]
        if index == 0:
            runs.append(Run("skewed", topology, "ss", rating.vc, rating.corner_mhz, sizes, tag, mode="skewed"))
    return runs


def rated_mhz(limit_corner, limit_floor):
    """Highest grid f_PC with 1.2 f_PC within the limit at V_C and f_PC within the limit at the floor."""
    if limit_corner is None or limit_floor is None:
        return None
    return next((freq for freq in rated_candidates(limit_corner) if freq <= limit_floor), None)


# EXTRACTION
def toml_value(value):
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    if isinstance(value, str):
        return f'"{value}"'
    return f"{value:g}" if isinstance(value, float) else str(value)


def sizes_text(base, sizes):
    tables = dict(base, boost_inv_1={device: dict(sizes[device]) for device in DEVICES})
    lines = ["# Written by the logic-stage study for one size set. Widths in um, totals over all fingers."]
    for name, table in tables.items():
        lines += ["", f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def head_commit():
    result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=12", "HEAD"], capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise RunError(f"git rev-parse failed: {result.stderr.strip()}")
    return result.stdout.strip()


def extract_set(sizes, folder):
    """Both masters of one size set, built and extracted in a scratch copy of HEAD."""
    tree = folder / "tree"
    if folder.exists():
        shutil.rmtree(folder)
    tree.mkdir(parents=True)
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", "--format=tar", "HEAD"], capture_output=True)
    if archive.returncode != 0:
        raise RunError(f"git archive failed: {archive.stderr.decode(errors='replace').strip()}")
    with tarfile.open(fileobj=io.BytesIO(archive.stdout)) as bundle:
        bundle.extractall(tree, filter="data")

    path = tree / "cells" / "sizes.toml"
    with open(path, "rb") as handle:
        base = tomllib.load(handle)
    path.write_text(sizes_text(base, sizes))

    # signoff extract checks the layout against the committed schematics, so
    # the rebuilt ones are put in their place before extracting
    log = folder / "make.log"
    with open(log, "w") as handle:
        for step in ("cells", "extract"):
            status = subprocess.run(["make", step, "PYTHON=python3"], cwd=tree, stdout=handle,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
            if status != 0:
                raise RunError(f"make {step} failed for {finger_tag(sizes)}, see {log}")
            if step == "cells":
                for master in MASTERS:
                    shutil.copyfile(tree / "build" / "cells" / master / f"{master}.spice",
                                    tree / "cells" / master / f"{master}.spice")
    for master in MASTERS:
        shutil.copyfile(tree / "build" / "extracted" / f"{master}.spice", folder / f"{master}.spice")
    shutil.rmtree(tree)
    return folder


def extracted_runs(sizes, tag, rating, folder, commit, points=None):
    points = points or ((rating.vc, rating.corner_mhz), (rating.vc_floor, rating.fpc_mhz))
    return [
        Run("extracted", drawn_topology(), "ss", vc, freq, sizes, tag, mode="extracted", netlists=str(folder),
            skew_ps=rating.skew_ps, source=commit)
        for vc, freq in points
    ]


def extracted(rows, rating, jobs, tags=None):
    """The first study's cells for reference, then the passing schematic sets, cheapest first, until one passes."""
    commit = head_commit()
    runs_folder = EXTRACTED_BUILD / "runs"
    if tags is None:
        reference = finger_sizes(counts_of(REFERENCE_TAG))
        folder = extract_set(reference, EXTRACTED_BUILD / REFERENCE_TAG)
        points = ((rating.vc, rating.corner_mhz), (rating.vc_floor, rating.fpc_mhz)) + REFERENCE_POINTS
        found = run_all(extracted_runs(reference, REFERENCE_TAG, rating, folder, commit, points), jobs, runs_folder)
        candidates = [tag for topology, tag in passing_sets(rows, rating) if topology == drawn_topology()]
    else:
        found, candidates = [], list(tags)

    tried = 0
    for tag in candidates:
        sizes = finger_sizes(counts_of(tag))
        if tag == REFERENCE_TAG and tags is None or cell_sites(sizes) == "undrawable":
            continue
        if tried == MAX_EXTRACTED_SETS:
            break
        tried += 1
        folder = extract_set(sizes, EXTRACTED_BUILD / tag)
        pair = run_all(extracted_runs(sizes, tag, rating, folder, commit), jobs, runs_folder)
        found += pair
        if tags is None and all(row["passed"] == "pass" for row in pair):
            break
    return found + extracted_limits(found, rating, jobs, commit)


def extracted_points(rows, tag, vc):
    points = {}
    for row in rows:
        if row["part"] == "extracted" and row["variant"] == tag and row["vc_v"] == f"{vc:.2f}":
            points[float(row["freq_mhz"])] = row["passed"]
    return points


def extracted_limits(rows, rating, jobs, commit):
    """Highest grid frequency of each extracted set at V_C and at the floor, by bisection from the rating points."""
    tags = sorted({row["variant"] for row in rows if row["part"] == "extracted"})
    found = []
    for _ in range(MAX_PROBE_ROUNDS):
        runs = []
        for tag in tags:
            sizes = finger_sizes(counts_of(tag))
            for vc in (rating.vc, rating.vc_floor):
                points = extracted_points(rows + found, tag, vc)
                probe = next_probe(points)
                if probe is not None:
                    runs.append(Run("extracted", drawn_topology(), "ss", vc, probe, sizes, tag, mode="extracted",
                                    netlists=str(EXTRACTED_BUILD / tag), skew_ps=rating.skew_ps, source=commit))
        if not runs:
            return found
        found += run_all(runs, jobs, EXTRACTED_BUILD / "runs")
    raise RunError(f"extracted limits not bracketed within {MAX_PROBE_ROUNDS} rounds")


# RESULTS FILE
def read_results(path):
    with open(path, newline="") as handle:
        first = handle.readline()
        if not first.startswith("# Generated by"):
            raise RunError(f"{path} does not start with the generator line")
        rows = list(csv.DictReader(handle))
    # The swing column came with the limits' swing, and every row before it ran at full swing
    for row in rows:
        if row.get("swing_pct") in (None, ""):
            row["swing_pct"] = "100"
    return rows


def merge(old, new, parts):
    """Rows of the parts just run replace theirs, in the fixed order of the parts."""
    replaced = {name for part in parts for name in PART_ROWS[part]}
    kept = [row for row in old if row["part"] not in replaced] + new
    order = {name: index for index, part in enumerate(PARTS) for name in PART_ROWS[part]}
    unknown = sorted({row["part"] for row in kept} - order.keys())
    if unknown:
        raise RunError(f"rows of unknown parts: {', '.join(unknown)}")
    ids = [row["run_id"] for row in kept]
    if len(set(ids)) != len(ids):
        raise RunError("a run id appears twice")
    return sorted(kept, key=lambda row: order[row["part"]])


def write_results(rows, path, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {command}; do not edit.\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n", restval="")
        writer.writeheader()
        writer.writerows(rows)


# REPORT
def best_sweep(rows, vc, freq):
    sweep = [row for row in rows if row["part"] == "sizes" and row["vc_v"] == f"{vc:.2f}"
             and float(row["freq_mhz"]) == freq]
    return max(sweep, key=lambda row: float(row["level_margin_pct"])) if sweep else None


def first_summary(rows):
    lines = []
    for corner in ("tt", "ss"):
        for option in VC_OPTIONS:
            best = highest_pass(rows, corner, option)
            figure = f"{best['freq_mhz']} MHz ({best['run_id']})" if best else "none on the grid"
            lines.append(f"first study, highest pass {corner} V_C={option:.2f}: {figure}")
    return lines


def energy_lines(records, rows, rating, flows):
    """Measured energy per bit of each passing set, with the plan's break-even recovery beside it."""
    vdd = CORNERS["tt"].vdd
    lines = []
    for record in ranked(records):
        if not record["corner_pass"] == record["floor_pass"] == "pass":
            continue
        head = (f"  {record['tag']}: f_slow_max {record['f_slow_max']} MHz, margins {record['corner_margin']} and "
                f"{record['floor_margin']} %, ")
        if not record["energy_q4"]:
            lines.append(head + f"energy not measured (plan's form {record['plan_q4']} and {record['plan_q10']} pJ "
                                f"at r={energy.RECOVERY:.0%}, {record['plan_run']})")
            continue
        topology, tag = record["tag"].split("-")
        budgets, charge_run, found = measured_energy(rows, rating, topology, tag, flows)
        c_ph, vc_fj = budgets[4].c_ph_pf, found.vc_fj(vdd)
        even = [energy.break_even(c_ph, q, vdd, vc_fj=vc_fj) for q in energy.Q_VALUES]
        lines.append(head + f"{record['energy_q4']} pJ at Q=4, {record['energy_q10']} pJ at Q=10 "
                            f"(C_ph {c_ph:.3f} pF from {charge_run}; clock {found.clock_fj:.2f} fJ and V_C "
                            f"{vc_fj:.2f} fJ per gate from {found.run}; equivalent recovery "
                            f"{energy.equivalent_recovery(c_ph, found.clock_fj, vdd):.0%}, break-even "
                            + ", ".join("none" if value is None else f"{value:.0%}" for value in even) + ")")
    return lines


def choice_line(label, records):
    unmeasured = [record["tag"] for record in records if record["corner_pass"] == record["floor_pass"] == "pass"
                  and not record["energy_q4"]]
    if unmeasured:
        return f"{label} choice: not made, no measured energy for {', '.join(unmeasured)}"
    choice = energy.choose(records)
    return f"{label} choice: {choice.result.tag}" + ("" if choice.passed else " (does not pass)")


def rating_summary(rows, rating, flows=None):
    flows = flows or {}
    sources = sorted({found.source for found in flows.values()})
    lines = [f"rating: ss {rating.corner_mhz:g} MHz at V_C={rating.vc:.2f} and {rating.fpc_mhz:g} MHz at "
             f"V_C={rating.vc_floor:.2f}; energy per bit at tt, {rating.fpc_mhz:g} MHz, V_C={rating.vc_typical:.2f}, "
             f"{energy.GATES} gates, measured net clock and V_C energy from "
             + (", ".join(sources) if sources else "no clock-charge summary")]
    records = set_records(rows, rating, flows=flows)
    for topology in ("inv", "split"):
        group = [record for record in records if record["tag"].startswith(topology + "-")]
        passing = [record for record in group if record["corner_pass"] == record["floor_pass"] == "pass"]
        lines.append(f"{topology}: {len(passing)} of {len(group)} sets pass both schematic points")
    lines += energy_lines(records, rows, rating, flows)
    lines.append(choice_line("schematic", records))
    for row in rows:
        if row["part"] == "skewed":
            lines.append(f"skewed {row['run_id']}: {row['passed']}, high {row['high_min_pct']} %, low "
                         f"{row['low_max_pct']} %, margin {row['level_margin_pct']} %")
    for tag in sorted({row["variant"] for row in rows if row["part"] == "extracted"}):
        found = {}
        for vc in (rating.vc, rating.vc_floor):
            try:
                found[vc] = slow_limit(extracted_points(rows, tag, vc), GRID_MHZ).f_max
            except LimitError as error:
                raise RunError(f"extracted {tag} at V_C={vc:.2f}: {error}") from None
        rated = rated_mhz(found[rating.vc], found[rating.vc_floor])
        lines.append(f"extracted {tag}: highest pass {found[rating.vc]} MHz at V_C={rating.vc:.2f}, "
                     f"{found[rating.vc_floor]} MHz at V_C={rating.vc_floor:.2f}, allows f_PC {rated} MHz")
    extracted_records = set_records(rows, rating, "extracted")
    for record in extracted_records:
        lines.append(f"extracted {record['tag']}: corner {record['corner_pass']} ({record['corner_margin']} %), "
                     f"floor {record['floor_pass']} ({record['floor_margin']} %)")
    if extracted_records:
        lines.append(choice_line("extracted", extracted_records))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help=f"ngspice processes at once (1 to {MAX_JOBS})")
    parser.add_argument("--build", default=str(BUILD), help="folder for the run folders")
    parser.add_argument("--results", default=str(RESULTS), help="CSV file to read and write")
    parser.add_argument("--part", action="append", choices=PARTS,
                        help="run only this part and replace its rows (repeatable); all parts by default")
    parser.add_argument("--sets", help="extracted part only: these finger tags (such as n11111,n31333), no walk")
    parser.add_argument("--flows", action="append", default=[],
                        help="summary of python3 -m study.clock_charge whose net clock and V_C energy rank the sets "
                             "(repeatable)")
    parser.add_argument("--report", action="store_true", help="run nothing, report from the CSV")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    parts = [] if args.report else [part for part in PARTS if part in (args.part or PARTS)]
    if args.report and (args.part or args.sets):
        parser.error("--report runs no part")
    if args.sets and parts != ["extracted"]:
        parser.error("--sets goes with --part extracted alone")
    build = Path(args.build)
    results = Path(args.results)

    try:
        rating = load_rating()
        flows = energy.merge_flows(energy.read_flows(Path(path).read_text(), path) for path in args.flows)
        rows = read_results(results) if (args.part or args.report) and results.exists() else []
        if args.report and not rows:
            raise RunError(f"{results} has no rows to report")
        for part in parts:
            # A part run again must not see its own earlier rows
            rows = [row for row in rows if row["part"] not in PART_ROWS[part]]
            if part == "first":
                new = first_study(args.jobs, build)
            elif part == "screen":
                new = screen(rating, args.jobs, build)
            elif part == "limit":
                new = limits(rows, rating, args.jobs, build)
            elif part == "scan":
                new = run_all(scan_runs(rows, rating), args.jobs, build)
            elif part == "skewed":
                new = run_all(skewed_runs(rows, rating), args.jobs, build)
            elif part == "energy":
                new = run_all(energy_runs(rows, rating), args.jobs, build)
            else:
                tags = [tag for tag in args.sets.split(",") if tag] if args.sets else None
                for tag in tags or []:
                    counts_of(tag)
                new = extracted(rows, rating, args.jobs, tags)
            rows = with_sites(merge(rows, new, [part]))
            write_results(rows, results, COMMAND)
        text = "\n".join(first_summary(rows) if any(row["part"] == "grid" for row in rows) else [])
        if any(row["part"] == "limit" for row in rows):
            text += "\n" + "\n".join(rating_summary(rows, rating, flows))
    except (RunError, LimitError, energy.RankError, ValueError, OSError) as error:
        print(f"logic_stage: {error}", file=sys.stderr)
        return 1

    build.mkdir(parents=True, exist_ok=True)
    (build / "summary.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
