import argparse
import csv
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ibel import circuits, schematic
from ibel.layout import latch
from ibel.layout.shapes import GeometryError
from study import chains, logic_stage, rating
from study.chains import ChainError, Run
from study.judge import LimitError, MeasureError, parse_measures

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "lat_arrangement"
RESULTS = ROOT / "study" / "lat_arrangement.csv"
COMMAND = "python3 -m study.lat_arrangement"
MAX_JOBS = 2

# STACKS
OWN = "latown"  # each branch over a footer of its own, the arrangement of boost_lat_1
SHARED = "lat"  # the study's latch, load and hold branches sharing one footer per tree
OWN_FILE = "boost_lat_own.sp"
OWN_SUBCKT = "study_lat_own"
LIBRARY_CELL = ROOT / "cells" / "boost_lat_1" / "boost_lat_1.spice"
ARRANGEMENTS = {OWN: "own", SHARED: "shared"}

# SETS
# Length variants of the committed latch sizes are the lengths (tree, footer,
# boost NMOS) of the study's next four latch points at V_C 0.38 V, the ones
# that the drawable latch sets of the rating take.
LENGTH_VARIANTS = ((0.18, 0.13, 0.24), (0.24, 0.13, 0.24), (0.24, 0.24, 0.18), (0.18, 0.18, 0.24))
# The template draws a header of two 0.80 um fingers as well, and the
# rating's drawn latch sets put two-finger headers first (L242418) and among
# the next (L241818, L181324). Each length set is run with both headers.
HEADERS = ((1, 0.80), (2, 0.80))
MAX_OWN_SETS = 10
SHARED_EXTRA = ("h1x80-f3x80-p2-L241818",)  # the study's two-finger tree at the committed lengths

# SECOND SIMULATION
# The bench and the library's generated cell must agree within these.
CHECK_MARGIN_PCT = 0.3  # level margin, percent of VDD
CHECK_SHARE = 0.02  # clock charge and V_C draw

# FOOTER CHARGE
# The shared foot's PHI carries two three-finger footers and the own-footer
# latch's four one-finger ones, and PHIB two of each in the buffer. The gate
# charge of those footers, from one device of each alone with its drain and
# source at VSSP, must account for the difference in clock charge between the
# two chains within the clock-charge check's factor of 1.4, which refuses half
# or double.
HAND_FACTOR = 1.4
FOOTERS = {"PHI": ((2, 3), (4, 1)), "PHIB": ((2, 3), (2, 1))}  # (count, fingers) in the shared and own latches
RAMP_NS = (1.0, 3.5)  # the gate's rise, trough to crest


class ArrangementError(RuntimeError):
    pass


def own_stack(stacks=None):
    """The study's latch entry with the own-footer cell in place of its cell.

    Its name stays that of the latch, so the chain feeds it the latch's
    enable stream and judges it against the latch's logic model.
    """
    stacks = chains.STACKS if stacks is None else stacks
    return dataclasses.replace(stacks[SHARED], cell_file=OWN_FILE, subckt=OWN_SUBCKT)


def register(stacks=None):
    stacks = chains.STACKS if stacks is None else stacks
    wanted = own_stack(stacks)
    found = stacks.setdefault(OWN, wanted)
    if found != wanted:
        raise ArrangementError(f"the chains already hold a stack {OWN} that is not the own-footer latch")
    return found


# BENCH
DEVICE_LINE = re.compile(r"^X(M\w+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=(\S+) l=(\S+) ng=(\S+)$", re.MULTILINE)


def bench_mismatches(text, devices=circuits.LAT_DEVICES):
    """Where the bench's devices differ from the library latch, with every footer one finger; empty when none."""
    found, problems = {}, []
    for line in text.splitlines():
        if line.upper().startswith("X") and not DEVICE_LINE.match(line):
            problems.append(f"unparsed line: {line}")
    for match in DEVICE_LINE.findall(text):
        if match[0] in found:
            problems.append(f"{match[0]} appears twice")
        found[match[0]] = match
    names = {device.name for device in devices}
    problems += [f"{name} is not a device of the library latch" for name in sorted(set(found) - names)]
    for device in devices:
        if device.name not in found:
            problems.append(f"{device.name} is missing")
            continue
        _, drain, gate, source, bulk, model, width, length, fingers = found[device.name]
        if (drain, gate, source, bulk, model) != (device.drain, device.gate, device.source, device.bulk, device.model):
            problems.append(f"{device.name} is {drain} {gate} {source} {bulk} {model}")
        size = device.size
        wanted = ("{w_footer/ng_footer}", "1") if size == "footer" else (f"{{w_{size}}}", f"{{ng_{size}}}")
        if (width, length, fingers) != (wanted[0], f"{{l_{size}}}", wanted[1]):
            problems.append(f"{device.name} is sized w={width} l={length} ng={fingers}")
    return problems


def check_bench(path=logic_stage.BENCHES / OWN_FILE):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ArrangementError(f"cannot read the bench: {error}") from None
    problems = bench_mismatches(text)
    if problems:
        raise ArrangementError(f"{path} is not the library latch: {'; '.join(problems)}")


# SIZES
def own_sizes(found):
    """A set's sizes as the own-footer bench draws them: every footer one finger of the set's footer finger width."""
    table = found.sizes()
    table["footer"] = {"w": found.footer_finger, "l": found.lengths[1], "fingers": 1}
    return table


def own_set(table):
    """The study set whose own-footer drawing is the latch sizes table, or ArrangementError."""
    try:
        circuits.check_lengths("boost_lat_1", table)
        header, tree, footer = table["header"], table["tree"], table["footer"]
        found = rating.Set((header["fingers"], round(header["w"] / header["fingers"], 3)), round(footer["w"], 3),
                           table["boost_p"]["fingers"], (tree["l"], footer["l"], table["boost_n"]["l"]),
                           tree["fingers"])
        drawn = own_sizes(found)
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        raise ArrangementError(f"the latch sizes are not a study set: {error}") from None
    if footer["fingers"] != 1 or drawn != {group: dict(table[group]) for group in chains.DEVICES}:
        raise ArrangementError("the latch sizes are not a study set with one-finger footers")
    return found


def length_sets(table):
    """The committed latch and its length variants, at the committed header."""
    base = own_set(table)
    found = [base]
    for lengths in LENGTH_VARIANTS:
        variant = dataclasses.replace(base, lengths=lengths)
        if variant not in found:
            found.append(variant)
    return found


def own_sets(table):
    """Every length set with each header of HEADERS, the committed header first."""
    lengths = length_sets(table)
    found = list(lengths)
    for header in HEADERS:
        found += [dataclasses.replace(item, header=header) for item in lengths
                  if dataclasses.replace(item, header=header) not in found]
    if len(found) > MAX_OWN_SETS:
        raise ArrangementError(f"{len(found)} own-footer sets, at most {MAX_OWN_SETS} are run")
    return found


def drawn(sets, cell_sites=latch.cell_sites):
    """The sets that the latch template draws with one-finger footers, and (set, reason) for those it refuses."""
    found, refused = [], []
    for item in sets:
        try:
            sites = cell_sites(own_sizes(item))
        except GeometryError as error:
            refused.append((item, str(error)))
            continue
        if isinstance(sites, bool) or not isinstance(sites, int) or sites <= 0:
            raise ArrangementError(f"{item.tag}: the latch template gives {sites!r} sites")
        found.append(item)
    return found, refused


def shared_sets(own):
    found = list(own)
    for tag in SHARED_EXTRA:
        extra = rating.set_of(tag)
        if extra not in found:
            found.append(extra)
    return found


def points(conditions, table, cell_sites=latch.cell_sites):
    """Own-footer points of the drawn sets, shared-foot points of the committed header's length sets, and the sets
    that the template refuses."""
    own, refused = drawn(own_sets(table), cell_sites)
    if not own:
        raise ArrangementError("the latch template draws none of the own-footer sets")
    shared = shared_sets(length_sets(table))
    return ([rating.Point(OWN, conditions.source_vc, found) for found in own]
            + [rating.Point(SHARED, conditions.source_vc, found) for found in shared]), refused


# RUNS
RUN_COLUMNS = rating.COLUMNS


def read_runs(path):
    """Rows of earlier runs in the build folder, for a run made again."""
    path = Path(path)
    if not path.exists():
        return []
    with open(path, newline="") as handle:
        if not handle.readline().startswith("# Generated by"):
            raise ArrangementError(f"{path} does not start with the generator line")
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != RUN_COLUMNS:
            raise ArrangementError(f"{path}: columns differ from the study's")
        return list(reader)


def write_runs(rows, path):
    rows = sorted(rows, key=lambda row: (row["part"], row["stack"], row["tag"], row["corner"], row["vc_v"],
                                         float(row["freq_mhz"])))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {COMMAND}; do not edit.\n")
        writer = csv.DictWriter(handle, fieldnames=RUN_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def stale_runs(rows, build, bench=logic_stage.BENCHES / OWN_FILE):
    """Own-footer rows whose run folder holds no copy of the current bench, which must be run again."""
    text = Path(bench).read_text()
    found = []
    for row in rows:
        if row["stack"] != OWN:
            continue
        copy = Path(build) / row["run_id"] / OWN_FILE
        if not copy.is_file() or copy.read_text() != text:
            found.append(row["run_id"])
    return found


class Runner:
    """The study's runner in a folder of its own: each chain once, every row kept as it goes."""

    def __init__(self, conditions, rows, jobs, build, source):
        self.conditions = conditions
        self.rows = {row["run_id"]: row for row in rows}
        self.jobs = jobs
        self.build = Path(build)
        self.source = source

    def run(self, requests):
        fresh, seen = [], set()
        for run, part, source_vc, point in requests:
            if run.run_id not in self.rows and run.run_id not in seen:
                fresh.append((run, part, source_vc, point))
                seen.add(run.run_id)

        def one(request):
            run, part, source_vc, point = request
            found = chains.simulate(run, self.conditions, self.build)
            return rating.row_of(run, part, source_vc, point, found, self.conditions.corners[run.corner], self.source)

        failure = None
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            for future in [pool.submit(one, request) for request in fresh]:
                try:
                    row = future.result()
                except ChainError as error:
                    failure = failure or error
                    continue
                self.rows[row["run_id"]] = row
        if fresh:
            write_runs(list(self.rows.values()), self.build / "runs.csv")
        if failure:
            raise failure
        return [self.rows[run.run_id] for run, *_ in requests]


# COMMON FREQUENCY
def common_mhz(limits):
    """The lowest limit among the sets at either V_C, and not below the grid's first frequency."""
    if not limits:
        raise ArrangementError("no sets to find a common frequency for")
    lowest = min(min(item.corner_mhz, item.floor_mhz) for item in limits)
    return max(lowest, float(rating.GRID_MHZ[0]))


def common_run(conditions, point, freq, corner):
    run = Run("common", point.stack, corner, conditions.vc_at(corner, point.source_vc), freq, point.set.sizes(),
              point.set.tag, conditions.swing_pct, conditions.skew_ps)
    return run, "common", point.source_vc, "common"


# RECORDS
COMMON_CORNERS = ("tt", "ss")  # each at its own V_C for the limits' source setting
FIGURES = ("c_phi_ff", "c_phib_ff", "q_phi_net_fc", "q_phib_net_fc", "e_clock_fj", "e_vc_fj")
COLUMNS = (
    "arrangement", "stack", "tag", "source_vc_v", "corner_vc_v", "f_corner_mhz", "corner_pass_run", "corner_fail_run",
    "floor_vc_v", "f_floor_mhz", "floor_pass_run", "floor_fail_run", "allows_fpc_mhz", "clock_load_ff", "common_mhz",
    *(f"{corner}_{name}" for corner in COMMON_CORNERS for name in ("vc_v", "run", "passed") + FIGURES),
    "source",
)
NUMBERS = ("source_vc_v", "corner_vc_v", "f_corner_mhz", "floor_vc_v", "f_floor_mhz", "allows_fpc_mhz", "clock_load_ff",
           "common_mhz",
           *(f"{corner}_{name}" for corner in COMMON_CORNERS for name in ("vc_v",) + FIGURES))


def record_of(rows, conditions, point, freq):
    slow, floor = conditions.points(point.source_vc)
    item = rating.limits_of(rows, conditions, point, (0.0, 0.0))
    if not math.isfinite(item.charge_ff):
        raise ArrangementError(f"{point.stack} {point.set.tag}: no pass at the corner's V_C to take the clock load of")
    (corner_pass, corner_fail), (floor_pass, floor_fail) = (rating.runs_at(rows, point, vc) for vc in (slow, floor))
    by_id = {row["run_id"]: row for row in rows}
    common = {}
    for corner in COMMON_CORNERS:
        run = common_run(conditions, point, freq, corner)[0]
        found = by_id.get(run.run_id)
        if found is None:
            raise ArrangementError(f"{point.stack} {point.set.tag}: no run at the common frequency ({run.run_id})")
        common.update({f"{corner}_vc_v": found["vc_v"], f"{corner}_run": found["run_id"],
                       f"{corner}_passed": found["passed"]})
        common.update({f"{corner}_{name}": found[name] for name in FIGURES})
    return {
        "arrangement": ARRANGEMENTS[point.stack], "stack": point.stack, "tag": point.set.tag,
        "source_vc_v": f"{point.source_vc:.2f}", "corner_vc_v": f"{slow:.2f}", "f_corner_mhz": f"{item.corner_mhz:g}",
        "corner_pass_run": corner_pass["run_id"] if corner_pass else "",
        "corner_fail_run": corner_fail["run_id"] if corner_fail else "", "floor_vc_v": f"{floor:.2f}",
        "f_floor_mhz": f"{item.floor_mhz:g}", "floor_pass_run": floor_pass["run_id"] if floor_pass else "",
        "floor_fail_run": floor_fail["run_id"] if floor_fail else "", "allows_fpc_mhz": f"{item.rated_mhz:g}",
        "clock_load_ff": f"{item.charge_ff:.2f}", "common_mhz": f"{freq:g}", **common,
        "source": by_id[common["tt_run"]]["source"],
    }


def write_records(records, path):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {COMMAND}; do not edit.\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(records)


def checked(record, where):
    """A record with its numbers parsed, or ArrangementError."""
    if set(record) != set(COLUMNS) or any(value is None for value in record.values()):
        raise ArrangementError(f"{where}: the row does not have the file's columns")
    found = dict(record)
    for name in NUMBERS:
        try:
            found[name] = float(record[name])
        except ValueError:
            raise ArrangementError(f"{where}: {name} is not a number: {record[name]!r}") from None
        if not math.isfinite(found[name]):
            raise ArrangementError(f"{where}: {name} is not finite")
    if ARRANGEMENTS.get(record["stack"]) != record["arrangement"]:
        raise ArrangementError(f"{where}: stack {record['stack']!r} and arrangement {record['arrangement']!r} differ")
    for corner in COMMON_CORNERS:
        if record[f"{corner}_passed"] not in ("pass", "fail"):
            raise ArrangementError(f"{where}: {corner}_passed is {record[f'{corner}_passed']!r}")
    try:
        rating.set_of(record["tag"])
    except ValueError as error:
        raise ArrangementError(f"{where}: {error}") from None
    return found


def read_records(path):
    try:
        with open(path, newline="") as handle:
            if not handle.readline().startswith(f"# Generated by {COMMAND}"):
                raise ArrangementError(f"{path} does not start with its generator line")
            reader = csv.DictReader(handle)
            if tuple(reader.fieldnames or ()) != COLUMNS:
                raise ArrangementError(f"{path}: columns differ from {', '.join(COLUMNS)}")
            rows = list(reader)
    except OSError as error:
        raise ArrangementError(f"cannot read {path}: {error}") from None
    found = [checked(row, f"{path} line {index + 3}") for index, row in enumerate(rows)]
    keys = [(row["stack"], row["tag"]) for row in found]
    if len(set(keys)) != len(keys):
        raise ArrangementError(f"{path}: a set appears twice")
    for name in ARRANGEMENTS.values():
        if name not in {row["arrangement"] for row in found}:
            raise ArrangementError(f"{path}: no {name}-footer rows")
    if len({row["common_mhz"] for row in found}) != 1:
        raise ArrangementError(f"{path}: the sets are not at one common frequency")
    return found


# COMPARISON
def speed_key(record):
    return record["allows_fpc_mhz"], record["f_corner_mhz"], record["f_floor_mhz"]


def fastest(records):
    """The set with the highest allowed f_PC, then the higher limits, then the smaller typical V_C draw, then the
    tag."""
    if not records:
        raise ArrangementError("no sets to pick the fastest from")
    return min(records, key=lambda record: (tuple(-value for value in speed_key(record)), record["tt_e_vc_fj"],
                                            record["tag"]))


def least_draw(records, corner="tt"):
    """The set of least V_C draw at one corner among those whose chain passes there at the common frequency, then
    the tag."""
    passing = [record for record in records if record[f"{corner}_passed"] == "pass"]
    if not passing:
        raise ArrangementError(f"no set passes at the common frequency at {corner}")
    return min(passing, key=lambda record: (record[f"{corner}_e_vc_fj"], record["tag"]))


def of(records, arrangement):
    return [record for record in records if record["arrangement"] == arrangement]


@dataclass(frozen=True)
class Comparison:
    own: dict
    shared: dict
    faster: str  # own, shared or equal, by allowed f_PC and then the two limits
    less_draw: dict  # own, shared or equal at each corner, by the V_C draw at the common frequency


def compare(own, shared):
    def side(own_value, shared_value, larger_wins):
        if own_value == shared_value:
            return "equal"
        return "own" if (own_value > shared_value) == larger_wins else "shared"

    return Comparison(own, shared, side(speed_key(own), speed_key(shared), True),
                      {corner: side(own[f"{corner}_e_vc_fj"], shared[f"{corner}_e_vc_fj"], False)
                       for corner in COMMON_CORNERS})


def comparisons(records):
    """The fastest own-footer set against the fastest shared one, the same for the least draw, and each own set
    against the shared set of the same tag."""
    own, shared = of(records, "own"), of(records, "shared")
    found = [("fastest", compare(fastest(own), fastest(shared))),
             ("least typical V_C draw", compare(least_draw(own), least_draw(shared)))]
    by_tag = {record["tag"]: record for record in shared}
    for record in own:
        if record["tag"] in by_tag:
            found.append((f"same set {record['tag']}", compare(record, by_tag[record["tag"]])))
    return found


# SECOND SIMULATION
def kit_setup():
    """The kit's ngspice setup file, or ArrangementError."""
    if "PDK_ROOT" not in os.environ:
        raise ArrangementError("PDK_ROOT is not set")
    found = logic_stage.kit_models() / ".spiceinit"
    if not found.is_file():
        raise ArrangementError(f"no ngspice setup of {logic_stage.KIT} under PDK_ROOT")
    return found


def library_deck(run, corner):
    """The chain's deck with the library's generated boost_lat_1 in place of the own-footer bench."""
    text = chains.deck(run, corner)
    if f".include {OWN_FILE}" not in text or f" {OWN_SUBCKT}\n" not in text:
        raise ArrangementError(f"{run.run_id}: the deck has no own-footer latch to replace")
    text = text.replace(f".include {OWN_FILE}", f".include {LIBRARY_CELL.name}")
    return text.replace(f" {OWN_SUBCKT}\n", " boost_lat_1\n")


def library_cell(found):
    """The library generator's boost_lat_1 netlist at a set's own-footer sizes."""
    sizes = circuits.load_sizes()
    sizes["boost_lat_1"] = own_sizes(found)
    return schematic.netlist("boost_lat_1", sizes)


def library_check(run, conditions, build, found):
    """The own-footer run again with the library's cell at the set's sizes; its figures, or ArrangementError."""
    setup = kit_setup()
    corner = conditions.corners[run.corner]
    folder = Path(build) / f"library-{run.run_id}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(setup, folder / ".spiceinit")
    shutil.copyfile(logic_stage.BENCHES / chains.INVERTER_FILE, folder / chains.INVERTER_FILE)
    (folder / LIBRARY_CELL.name).write_text(library_cell(found))
    (folder / "chain.cir").write_text(library_deck(run, corner))
    log = folder / "ngspice.log"
    environment = dict(os.environ, PDK=logic_stage.KIT, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", "chain.cir"], cwd=folder, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if status != 0:
        raise ArrangementError(f"{folder.name}: ngspice exited with {status}, see {log}")
    try:
        return chains.figures(run, parse_measures(log.read_text(errors="replace"), chains.measure_names(run)), corner)
    except (MeasureError, ChainError) as error:
        raise ArrangementError(f"{folder.name}: {error}") from None


def agreement(bench, library):
    """Differences that break the agreement of the bench's row and the library cell's figures, empty when none."""
    found = []
    if (bench["passed"] == "pass") != library.passed:
        found.append(f"verdict {bench['passed']} against {'pass' if library.passed else 'fail'}")
    if abs(float(bench["level_margin_pct"]) - library.margin_pct) > CHECK_MARGIN_PCT:
        found.append(f"margin {bench['level_margin_pct']} against {library.margin_pct:.1f} percent")
    for name in ("c_phi_ff", "c_phib_ff", "e_vc_fj"):
        first, second = float(bench[name]), getattr(library, name)
        if abs(first - second) > CHECK_SHARE * max(abs(first), abs(second)):
            found.append(f"{name} {first:g} against {second:.3f}")
    return found


def check_sets(table, planned):
    """The committed set and, where it was run, the same set with a two-finger header."""
    base = own_set(table)
    found = [base]
    wider = dataclasses.replace(base, header=HEADERS[1])
    if any(point.stack == OWN and point.set == wider for point in planned):
        found.append(wider)
    return found


def check_runs(rows, conditions, found, freq):
    """The own-footer runs of a set that the library cell repeats: the highest pass and the lowest failure at the
    corner's V_C, and the common frequency."""
    point = rating.Point(OWN, conditions.source_vc, found)
    slow = conditions.points(conditions.source_vc)[0]
    wanted = [row for row in rating.runs_at(rows, point, slow) if row]
    wanted.append({row["run_id"]: row for row in rows}[common_run(conditions, point, freq, "tt")[0].run_id])
    runs = []
    for row in wanted:
        run = Run(row["part"], OWN, row["corner"], float(row["vc_v"]), float(row["freq_mhz"]), found.sizes(),
                  found.tag, conditions.swing_pct, conditions.skew_ps)
        if run.run_id != row["run_id"]:
            raise ArrangementError(f"{row['run_id']}: cannot rebuild the run")
        runs.append((row, run))
    return runs


def common_pair(rows, conditions, found, freq):
    """{stack: row} of the own-footer and shared-foot runs of one set at the common frequency and tt."""
    by_id = {row["run_id"]: row for row in rows}
    pair = {}
    for stack in (OWN, SHARED):
        run = common_run(conditions, rating.Point(stack, conditions.source_vc, found), freq, "tt")[0]
        if run.run_id not in by_id:
            raise ArrangementError(f"no common run {run.run_id}")
        pair[stack] = by_id[run.run_id]
    return pair


def footer_deck(conditions, corner_name, found):
    """One footer of one finger and one of the set's fingers, each gate taken from the clock's trough to its crest."""
    corner = conditions.corners[corner_name]
    vc = conditions.vc_at(corner_name, conditions.source_vc)
    swing = conditions.swing_pct / 100 * corner.vdd / 2
    low, high = corner.vdd / 2 - swing, corner.vdd / 2 + swing
    start, stop = RAMP_NS
    fingers = rating.FIXED["footer"]
    lines = [f"* footer gate charge, {corner_name}", *chains.model_lines(corner), "",
             f"VSSP vssp 0 {corner.vdd / 2 - vc / 2:.6f}"]
    for count in (1, fingers):
        lines += [f"VG{count} g{count} 0 pwl(0 {low:.6f} {start}n {low:.6f} {stop}n {high:.6f} {stop + 1}n {high:.6f})",
                  f"XF{count} vssp g{count} vssp 0 sg13_lv_nmos w={chains.microns(count * found.footer_finger)} "
                  f"l={chains.microns(found.lengths[1])} ng={count}",
                  f".meas tran q{count} integ i(vg{count}) from={start}n to={stop}n"]
    lines += ["", f".tran 1p {stop + 1}n", "", ".control", "set num_threads=1", ".endc", ".end", ""]
    return "\n".join(lines)


def footer_charge(conditions, corner_name, found, build):
    """Gate charge in fC of a one-finger footer and of a footer of the set's fingers, from the kit's models."""
    setup = kit_setup()
    folder = Path(build) / f"footer-{corner_name}-{found.tag}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(setup, folder / ".spiceinit")
    (folder / "footer.cir").write_text(footer_deck(conditions, corner_name, found))
    log = folder / "ngspice.log"
    environment = dict(os.environ, PDK=logic_stage.KIT, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", "footer.cir"], cwd=folder, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if status != 0:
        raise ArrangementError(f"{folder.name}: ngspice exited with {status}, see {log}")
    fingers = rating.FIXED["footer"]
    try:
        values = parse_measures(log.read_text(errors="replace"), ["q1", f"q{fingers}"])
    except MeasureError as error:
        raise ArrangementError(f"{folder.name}: {error}") from None
    # the source's current is counted into its + node
    return -1e15 * values["q1"], -1e15 * values[f"q{fingers}"]


def footer_difference(one, full, vdd):
    """Clock charge over VDD, in fF, that the shared latch's footers take beyond the own-footer latch's."""
    charge = {1: one, rating.FIXED["footer"]: full}
    found = {}
    for clock, (shared, own) in FOOTERS.items():
        found[clock] = (shared[0] * charge[shared[1]] - own[0] * charge[own[1]]) / vdd
    return found


def footer_problems(hand, own, shared):
    """Clocks whose chain difference, shared less own, is not within HAND_FACTOR of the hand figure."""
    found = []
    for clock, column in (("PHI", "c_phi_ff"), ("PHIB", "c_phib_ff")):
        simulated = float(shared[column]) - float(own[column])
        if hand[clock] <= 0 or simulated <= 0:
            found.append(f"{clock} hand {hand[clock]:.2f} fF and chain {simulated:.2f} fF are not both positive")
        elif not 1 / HAND_FACTOR <= hand[clock] / simulated <= HAND_FACTOR:
            found.append(f"{clock} hand {hand[clock]:.2f} fF against chain {simulated:.2f} fF")
    return found


# REPORT
def describe(record):
    text = (f"{record['arrangement']} {record['tag']}: {record['f_corner_mhz']:g} MHz at {record['corner_vc_v']:.2f} "
            f"V ({record['corner_pass_run'] or 'no pass'}; fails {record['corner_fail_run'] or 'nowhere'}), "
            f"{record['f_floor_mhz']:g} MHz at {record['floor_vc_v']:.2f} V ({record['floor_pass_run'] or 'no pass'}; "
            f"fails {record['floor_fail_run'] or 'nowhere'}), allows f_PC {record['allows_fpc_mhz']:g} MHz, clock load "
            f"{record['clock_load_ff']:.2f} fF at the corner limit")
    for corner in COMMON_CORNERS:
        text += (f"; at {record['common_mhz']:g} MHz and {corner} {record[f'{corner}_vc_v']:.2f} V "
                 f"{record[f'{corner}_passed']}, {record[f'{corner}_c_phi_ff']:.2f}/{record[f'{corner}_c_phib_ff']:.2f}"
                 f" fF on PHI/PHIB, net {record[f'{corner}_q_phi_net_fc']:.3f}/{record[f'{corner}_q_phib_net_fc']:.3f}"
                 f" fC, clock {record[f'{corner}_e_clock_fj']:.3f} fJ, V_C {record[f'{corner}_e_vc_fj']:.3f} fJ "
                 f"({record[f'{corner}_run']})")
    return text


def report(records):
    lines = [describe(record) for record in records]
    for name, item in comparisons(records):
        draws = ", ".join(f"at {corner} {item.less_draw[corner]} ({item.own[f'{corner}_e_vc_fj']:.3f} against "
                          f"{item.shared[f'{corner}_e_vc_fj']:.3f} fJ per cycle)" for corner in COMMON_CORNERS)
        lines.append(f"{name}: own {item.own['tag']} against shared {item.shared['tag']}, faster {item.faster}, "
                     f"less V_C draw {draws}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="The latch with each branch over a footer of its "
                                     "own against the study's shared foot, on the study's chain at the limits' V_C.")
    parser.add_argument("--jobs", type=int, default=2, help=f"ngspice processes at once (1 to {MAX_JOBS})")
    parser.add_argument("--build", default=str(BUILD), help="folder for the run folders")
    parser.add_argument("--results", default=str(RESULTS), help="CSV file to write")
    parser.add_argument("--report", action="store_true", help="run nothing, report from the CSV")
    parser.add_argument("--no-check", action="store_true", help="leave out the library cell's second simulation")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")

    try:
        if args.report:
            print("\n".join(report(read_records(args.results))))
            return 0
        conditions = chains.load_conditions()
        check_bench()
        register()
        table = circuits.load_sizes()["boost_lat_1"]
        planned, refused = points(conditions, table)
        build = Path(args.build)
        earlier = read_runs(build / "runs.csv")
        stale = stale_runs(earlier, build)
        if stale:
            raise ArrangementError(f"{len(stale)} earlier runs in {build} took another bench ({stale[0]} first); "
                                   "clear the folder")
        runner = Runner(conditions, earlier, args.jobs, build, logic_stage.head_commit())
        rating.bisect(runner, planned, "limit")
        rows = list(runner.rows.values())
        freq = common_mhz([rating.limits_of(rows, conditions, point, (0.0, 0.0)) for point in planned])
        runner.run([common_run(conditions, point, freq, corner) for point in planned for corner in COMMON_CORNERS])
        rows = list(runner.rows.values())
        records = [record_of(rows, conditions, point, freq) for point in planned]
        write_records(records, args.results)
        lines = report(read_records(args.results))
        lines += [f"refused by the latch template: {item.tag}: {reason}" for item, reason in refused]

        if not args.no_check:
            checks = [(found, item) for found in check_sets(table, planned)
                      for item in check_runs(rows, conditions, found, freq)]
            for found, (row, run) in checks:
                library = library_check(run, conditions, build, found)
                problems = agreement(row, library)
                lines.append(f"library cell against the bench at {row['run_id']}: {row['passed']}, margin "
                             f"{row['level_margin_pct']} against {library.margin_pct:.1f} percent, PHI "
                             f"{row['c_phi_ff']} against {library.c_phi_ff:.2f} fF, PHIB {row['c_phib_ff']} against "
                             f"{library.c_phib_ff:.2f} fF, V_C {row['e_vc_fj']} against {library.e_vc_fj:.3f} fJ"
                             + (f"; DISAGREE: {', '.join(problems)}" if problems else ", agree"))
                if problems:
                    (build / "summary.txt").write_text("\n".join(lines) + "\n")
                    raise ArrangementError(f"library-{row['run_id']}: {', '.join(problems)}")

            base = own_set(table)
            pair = common_pair(rows, conditions, base, freq)
            one, full = footer_charge(conditions, "tt", base, build)
            hand = footer_difference(one, full, conditions.corners["tt"].vdd)
            problems = footer_problems(hand, pair[OWN], pair[SHARED])
            lines.append(f"footer charge at tt, {base.tag}: one finger {one:.2f} fC, {rating.FIXED['footer']} fingers "
                         f"{full:.2f} fC; shared less own on PHI hand {hand['PHI']:.2f} fF against chain "
                         f"{float(pair[SHARED]['c_phi_ff']) - float(pair[OWN]['c_phi_ff']):.2f} fF, on PHIB hand "
                         f"{hand['PHIB']:.2f} fF against chain "
                         f"{float(pair[SHARED]['c_phib_ff']) - float(pair[OWN]['c_phib_ff']):.2f} fF ("
                         f"{pair[SHARED]['run_id']} less {pair[OWN]['run_id']})"
                         + (f"; DISAGREE: {', '.join(problems)}" if problems else f", within x{HAND_FACTOR}"))
            if problems:
                (build / "summary.txt").write_text("\n".join(lines) + "\n")
                raise ArrangementError(f"footer charge: {', '.join(problems)}")
    except (ArrangementError, rating.StudyError, ChainError, logic_stage.RunError, LimitError, ValueError,
            OSError) as error:
        print(f"lat_arrangement: {error}", file=sys.stderr)
        return 1

    text = "\n".join(lines)
    (Path(args.build) / "summary.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
