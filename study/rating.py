"""Rating and energy study over the inverter, AND2 and latch stacks: V_C, device lengths and strengths."""

import argparse
import csv
import itertools
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ibel import circuits, schematic
from study import chains, energy, logic_stage
from study.chains import ChainError, Run
from study.judge import LimitError, slow_limit

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rating"
RESULTS = ROOT / "study" / "rating.csv"
COMMAND = "python3 -m study.rating"
MAX_JOBS = 6

# SWEEP
GRID_MHZ = tuple(range(100, 1501, 50))
SOURCE_VC = (0.38, 0.42, 0.46, 0.50)  # V_C source settings; the slow corner and the floor follow the limits
LENGTHS = (0.13, 0.18, 0.24)  # tree, footer and boost_n
LONGER = 0.30  # tried last for each length that ends at the top of LENGTHS
HEADERS = ((1, 0.40), (1, 0.80), (2, 0.80), (3, 0.80))  # fingers and width per finger, weakest first
FOOTER_FINGER = (0.80, 1.00)  # width per finger of the three-finger footer
BOOST_P_FINGERS = (2, 3)
TREE_FINGERS = (1, 2, 3)  # of 0.40 um each, tried last at each stack's best set
FIXED = {"tree": 0.40, "footer": 3, "boost_n": (2, 0.80), "boost_p": 0.80}  # fingers and widths kept
START_MHZ = {"corner": 400, "floor": 350}  # first probe of each bisection
PROBE_STEP_MHZ = 200  # upward or downward step until a pass and a failure bracket the limit
MAX_ROUNDS = 12
ENERGY_POINTS = 12  # tt runs per stack, V_C and f_PC, cheapest by the slow corner's clock load first
MIN_FPC_MHZ = 100  # lowest f_PC of the energy table, the bottom of the grid

STACK_ORDER = ("inv", "and2", "lat")
DROOP_CORNERS = ("tt", "ss", "ff")
PARTS = ("reference", "strengths", "lengths", "retune", "trees", "longer", "energy", "fast", "droop", "committed",
         "latch", "load", "latch_ext")
SWEEP_PARTS = ("strengths", "lengths", "retune", "trees", "longer")
ALL_PARTS = ("reference", "sweep", "energy", "fast", "droop", "committed", "latch", "load",
             "latch_ext")  # as --part takes them


class StudyError(RuntimeError):
    pass


# SIZE SETS
@dataclass(frozen=True)
class Set:
    header: tuple  # fingers, width per finger
    footer_finger: float
    boost_p: int
    lengths: tuple  # tree, footer, boost_n
    tree: int = 2  # fingers

    @property
    def tag(self):
        header = f"h{self.header[0]}x{round(100 * self.header[1])}"
        lengths = "".join(f"{round(100 * length)}" for length in self.lengths)
        tree = "" if self.tree == 2 else f"-t{self.tree}"
        return f"{header}-f3x{round(100 * self.footer_finger)}-p{self.boost_p}{tree}-L{lengths}"

    def sizes(self):
        tree, footer, boost_n = self.lengths
        table = {
            "header": {"w": round(self.header[0] * self.header[1], 3), "l": 0.13, "fingers": self.header[0]},
            "tree": {"w": round(self.tree * FIXED["tree"], 3), "l": tree, "fingers": self.tree},
            "footer": {"w": round(FIXED["footer"] * self.footer_finger, 3), "l": footer, "fingers": FIXED["footer"]},
            "boost_n": {"w": round(FIXED["boost_n"][0] * FIXED["boost_n"][1], 3), "l": boost_n,
                        "fingers": FIXED["boost_n"][0]},
            "boost_p": {"w": round(self.boost_p * FIXED["boost_p"], 3), "l": 0.13, "fingers": self.boost_p},
        }
        circuits.check_lengths("boost_inv_1", table)
        return table


def committed_set(path=circuits.SIZES):
    """The committed boost_inv_1 sizes as a set of the sweep, which they must be."""
    table = circuits.load_sizes(path)["boost_inv_1"]
    circuits.check_lengths("boost_inv_1", table)
    header = table["header"]
    found = Set((header["fingers"], round(header["w"] / header["fingers"], 3)),
                round(table["footer"]["w"] / table["footer"]["fingers"], 3), table["boost_p"]["fingers"],
                (table["tree"]["l"], table["footer"]["l"], table["boost_n"]["l"]), table["tree"]["fingers"])
    if found.sizes() != {group: dict(table[group]) for group in chains.DEVICES}:
        raise StudyError(f"{path}: the committed inverter is not a set of the sweep's fixed widths and fingers")
    return found


def strength_sets(lengths):
    return [Set(header, footer, boost_p, lengths)
            for header, footer, boost_p in itertools.product(HEADERS, FOOTER_FINGER, BOOST_P_FINGERS)]


def length_sets(base):
    return [Set(base.header, base.footer_finger, base.boost_p, lengths)
            for lengths in itertools.product(LENGTHS, repeat=3)]


def tree_sets(base):
    return [Set(base.header, base.footer_finger, base.boost_p, base.lengths, fingers) for fingers in TREE_FINGERS]


def longer_sets(base):
    """Each length that sits at the top of the swept range taken to LONGER alone, and all of them together."""
    top = [index for index, length in enumerate(base.lengths) if length == LENGTHS[-1]]
    choices = [[index] for index in top] + ([top] if len(top) > 1 else [])
    found = []
    for indices in choices:
        lengths = tuple(LONGER if index in indices else length for index, length in enumerate(base.lengths))
        found.append(Set(base.header, base.footer_finger, base.boost_p, lengths, base.tree))
    return found


def set_of(tag):
    """The set that a tag names, or ValueError."""
    try:
        words = tag.split("-")
        tree = int(words.pop(3)[1:]) if len(words) == 5 and words[3].startswith("t") else 2
        header, footer, boost_p, lengths = words
        fingers, width = header[1:].split("x")
        digits = lengths[1:]
        found = Set((int(fingers), int(width) / 100), int(footer[3:]) / 100, int(boost_p[1:]),
                    tuple(int(digits[index:index + 2]) / 100 for index in range(0, len(digits), 2)), tree)
    except (ValueError, IndexError):
        raise ValueError(f"'{tag}' is not a set tag such as h2x80-f3x80-p2-L131313") from None
    if found.tag != tag or len(found.lengths) != 3 or not header.startswith("h") or not footer.startswith("f3x") \
            or not boost_p.startswith("p") or not lengths.startswith("L"):
        raise ValueError(f"'{tag}' is not a set tag such as h2x80-f3x80-p2-L131313")
    return found


# RESULTS FILE
COLUMNS = (
    "run_id", "part", "stack", "mode", "tag", "source_vc_v", "point", "corner", "vdd_v", "temp_c", "vc_v", "freq_mhz",
    "swing_pct", "skew_ps", "passed", "high_min_pct", "high_min_at", "low_max_pct", "low_max_at", "level_margin_pct",
    "logic_errors", "samples", "c_phi_ff", "c_phib_ff", "q_phi_net_fc", "q_phib_net_fc", "e_clock_fj", "e_vc_fj",
    "q_vddp_fc", "q_vssp_fc", "i_vddp_peak_ua", "first_step_ps", "source",
)
# Rows written before the first step had a column of their own all ran at the
# standard one, which follows from their frequency alone.
EARLIER_COLUMNS = tuple(name for name in COLUMNS if name != "first_step_ps")


def row_of(run, part, source_vc, point, found, corner, source):
    return {
        "run_id": run.run_id, "part": part, "stack": run.stack, "mode": run.mode, "tag": run.tag,
        "source_vc_v": f"{source_vc:.2f}", "point": point, "corner": run.corner, "vdd_v": f"{corner.vdd:.2f}",
        "temp_c": f"{corner.temp:g}", "vc_v": f"{run.vc:.2f}", "freq_mhz": f"{run.freq_mhz:g}",
        "swing_pct": f"{run.swing_pct:g}", "skew_ps": f"{run.skew_ps:g}", "passed": "pass" if found.passed else "fail",
        "high_min_pct": f"{found.high_min_pct:.1f}", "high_min_at": "s{}c{}".format(*found.high_min_at),
        "low_max_pct": f"{found.low_max_pct:.1f}", "low_max_at": "s{}c{}".format(*found.low_max_at),
        "level_margin_pct": f"{found.margin_pct:.1f}", "logic_errors": found.logic_errors, "samples": found.samples,
        "c_phi_ff": f"{found.c_phi_ff:.2f}", "c_phib_ff": f"{found.c_phib_ff:.2f}",
        "q_phi_net_fc": f"{found.q_phi_net_fc:.3f}", "q_phib_net_fc": f"{found.q_phib_net_fc:.3f}",
        "e_clock_fj": f"{found.e_clock_fj:.3f}", "e_vc_fj": f"{found.e_vc_fj:.3f}",
        "q_vddp_fc": f"{found.q_vddp_fc:.3f}", "q_vssp_fc": f"{found.q_vssp_fc:.3f}",
        "i_vddp_peak_ua": f"{found.i_vddp_peak_ua:.2f}", "first_step_ps": f"{found.first_step_ps:g}",
        "source": source,
    }


def read_results(path):
    with open(path, newline="") as handle:
        first = handle.readline()
        if not first.startswith("# Generated by"):
            raise StudyError(f"{path} does not start with the generator line")
        reader = csv.DictReader(handle)
        fields = tuple(reader.fieldnames or ())
        if fields not in (COLUMNS, EARLIER_COLUMNS):
            raise StudyError(f"{path}: columns differ from the study's")
        rows = list(reader)
    if fields == EARLIER_COLUMNS:
        for row in rows:
            try:
                period = 1e-6 / float(row["freq_mhz"])
            except (TypeError, ValueError):
                raise StudyError(f"{path}: {row.get('run_id')} has no frequency") from None
            row["first_step_ps"] = f"{1e12 * period / chains.STEPS_PER_CYCLE * chains.FIRST_STEP_SHARE:g}"
    ids = [row["run_id"] for row in rows]
    if len(set(ids)) != len(ids):
        raise StudyError(f"{path}: a run id appears twice")
    return rows


def write_results(rows, path):
    order = {part: index for index, part in enumerate(PARTS)}
    rows = sorted(rows, key=lambda row: (order[row["part"]], row["stack"], row["source_vc_v"], row["tag"],
                                         row["point"], row["corner"], float(row["freq_mhz"])))
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {COMMAND}; do not edit.\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


# RUNNER
class Runner:
    """Runs chains at most once each, keeping every row in the results file as it goes."""

    def __init__(self, conditions, rows, jobs, build, results, source):
        self.conditions = conditions
        self.rows = {row["run_id"]: row for row in rows}
        self.jobs = jobs
        self.build = Path(build)
        self.results = Path(results)
        self.source = source

    def run(self, requests):
        """requests: (Run, part, source V_C, point). Rows already made are reused."""
        fresh, seen = [], set()
        for run, part, source_vc, point in requests:
            if run.run_id not in self.rows and run.run_id not in seen:
                fresh.append((run, part, source_vc, point))
                seen.add(run.run_id)

        def one(request):
            run, part, source_vc, point = request
            found = chains.simulate(run, self.conditions, self.build)
            return row_of(run, part, source_vc, point, found, self.conditions.corners[run.corner], self.source)

        # Rows of the runs that worked are kept even when another run fails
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
            write_results(list(self.rows.values()), self.results)
        if failure:
            raise failure
        return [self.rows[run.run_id] for run, *_ in requests]


# BISECTION
def next_probe(points, start, grid=GRID_MHZ):
    """Next grid frequency towards the highest pass, or None once a pass and a failure one grid step apart
    bracket it, or the bottom of the grid fails, or the top passes."""
    if not points:
        return start
    fails = sorted(freq for freq, passed in points.items() if not passed)
    passes = sorted(freq for freq, passed in points.items() if passed and (not fails or freq < fails[0]))
    if not fails:
        top = passes[-1]
        if top >= grid[-1]:
            return None
        return min((freq for freq in grid if freq >= top + PROBE_STEP_MHZ), default=grid[-1])
    if not passes:
        low = fails[0]
        if low <= grid[0]:
            return None
        return max((freq for freq in grid if freq <= low - PROBE_STEP_MHZ), default=grid[0])
    index_low, index_high = grid.index(passes[-1]), grid.index(fails[0])
    if index_high - index_low <= 1:
        return None
    return grid[(index_low + index_high) // 2]


@dataclass(frozen=True)
class Point:
    stack: str
    source_vc: float
    set: Set
    mode: str = "schematic"
    netlists: str = field(default="", compare=False)  # the masters' folder, where not the committed extraction


def rating_run(conditions, point, which, freq, part):
    slow, floor = conditions.points(point.source_vc)
    vc = slow if which == "corner" else floor
    netlists = point.netlists or (str(chains.EXTRACTED) if point.mode == "extracted" else "")
    run = Run(part, point.stack, "ss", vc, freq, point.set.sizes(), point.set.tag, conditions.swing_pct,
              conditions.skew_ps, point.mode, netlists)
    return run, part, point.source_vc, which


def verdicts(rows, stack, tag, mode, vc):
    found = {}
    for row in rows:
        if row["stack"] == stack and row["tag"] == tag and row["mode"] == mode and row["corner"] == "ss" \
                and row["vc_v"] == f"{vc:.2f}" and row["point"] in ("corner", "floor"):
            found[float(row["freq_mhz"])] = row["passed"] == "pass"
    return found


def bisect(runner, points, part):
    """f_slow_max of every point at the slow corner's V_C and at the floor."""
    for _ in range(MAX_ROUNDS):
        requests = []
        rows = list(runner.rows.values())
        for point in points:
            for which, vc in zip(("corner", "floor"), runner.conditions.points(point.source_vc)):
                probe = next_probe(verdicts(rows, point.stack, point.set.tag, point.mode, vc), START_MHZ[which])
                if probe is not None:
                    requests.append(rating_run(runner.conditions, point, which, probe, part))
        if not requests:
            return
        runner.run(requests)
    raise StudyError(f"{part}: limits not bracketed within {MAX_ROUNDS} rounds")


def limit(rows, point, vc):
    """Highest passing grid frequency below the lowest failure, 0 when the grid's bottom fails."""
    found = {freq: "pass" if passed else "fail" for freq, passed in
             verdicts(rows, point.stack, point.set.tag, point.mode, vc).items()}
    if found and all(verdict == "pass" for verdict in found.values()) and max(found) >= GRID_MHZ[-1]:
        return float(GRID_MHZ[-1])
    try:
        value = slow_limit(found, GRID_MHZ).f_max
    except LimitError as error:
        raise StudyError(f"{point.stack} {point.set.tag} {point.mode} at V_C={vc:.2f}: {error}") from None
    return value or 0.0


def rated_mhz(corner_max, floor_max, loss=(0.0, 0.0)):
    """Highest grid f_PC with 1.2 f_PC within the corner limit and f_PC within the floor limit, less the losses."""
    corner_room, floor_room = corner_max - loss[0], floor_max - loss[1]
    passing = [freq for freq in GRID_MHZ if 1.2 * freq <= corner_room + 1e-9 and freq <= floor_room + 1e-9]
    return max(passing, default=0.0)


@dataclass(frozen=True)
class Limits:
    point: Point
    corner_mhz: float
    floor_mhz: float
    rated_mhz: float  # with the extraction loss taken off
    charge_ff: float  # clock load at the corner limit, the tie-break


def limits_of(rows, conditions, point, loss):
    slow, floor = conditions.points(point.source_vc)
    corner_max, floor_max = limit(rows, point, slow), limit(rows, point, floor)
    charge = float("inf")
    for row in rows:
        if row["stack"] == point.stack and row["tag"] == point.set.tag and row["mode"] == point.mode \
                and row["corner"] == "ss" and row["vc_v"] == f"{slow:.2f}" and float(row["freq_mhz"]) == corner_max:
            charge = float(row["c_phi_ff"]) + float(row["c_phib_ff"])
    return Limits(point, corner_max, floor_max, rated_mhz(corner_max, floor_max, loss), charge)


def study_order(item):
    return -item.rated_mhz, -item.corner_mhz, -item.floor_mhz, item.charge_ff, item.point.set.tag


def best(found):
    """The fastest point once the extraction loss is taken off, then the lighter clock load, then the tag."""
    if not found:
        raise StudyError("no points to choose from")
    return min(found, key=study_order)


# PARTS
def reference(runner):
    """The committed inverter rated under the benches' conditions, on schematics and extracted."""
    base = committed_set()
    points = [Point("inv", runner.conditions.source_vc, base, mode) for mode in ("schematic", "extracted")]
    bisect(runner, points, "reference")
    return points


def extraction_loss(rows, conditions):
    """MHz that extraction costs the committed inverter at the slow corner's V_C and at the floor."""
    base = committed_set()
    slow, floor = conditions.points(conditions.source_vc)
    found = []
    for vc in (slow, floor):
        schematic = limit(rows, Point("inv", conditions.source_vc, base), vc)
        extracted = limit(rows, Point("inv", conditions.source_vc, base, "extracted"), vc)
        found.append(schematic - extracted)
    return tuple(found)


def groups(stacks, source_vcs):
    return [(stack, source_vc) for stack in stacks for source_vc in source_vcs]


def sweep_points(rows, conditions, stack, source_vc):
    """Every schematic point of the sweep that has rows. The committed set's rows are the reference's."""
    tags = sorted({row["tag"] for row in rows if row["stack"] == stack and row["source_vc_v"] == f"{source_vc:.2f}"
                   and row["part"] in SWEEP_PARTS + ("reference",) and row["mode"] == "schematic"})
    return [Point(stack, source_vc, set_of(tag)) for tag in tags]


def sweep(runner, stacks, source_vcs, loss):
    """Strengths at the committed lengths, then every length at the best strengths, then the strengths again at the
    best lengths, the tree's finger count, and last the lengths at the top of the range taken longer, for each
    stack and V_C.

    Each step picks its best point from the points that the steps before it
    planned, so that a run made again from the results file plans the same.
    """
    base = committed_set()
    plan = groups(stacks, source_vcs)
    planned = {key: [] for key in plan}

    def step(sets_of, part):
        points = []
        for key in plan:
            new = [Point(*key, item) for item in sets_of(key)]
            planned[key] += [point for point in new if point not in planned[key]]
            points += new
        bisect(runner, points, part)

    def chosen(key):
        rows = list(runner.rows.values())
        return best([limits_of(rows, runner.conditions, point, loss) for point in planned[key]]).point.set

    step(lambda key: strength_sets(base.lengths), "strengths")
    step(lambda key: length_sets(chosen(key)), "lengths")
    step(lambda key: strength_sets(chosen(key).lengths), "retune")
    step(lambda key: tree_sets(chosen(key)), "trees")
    step(lambda key: longer_sets(chosen(key)), "longer")


def energy_requests(rows, conditions, stacks, source_vcs, loss):
    """tt runs at each f_PC for the points rated at it, lightest clock load first, bounded by count."""
    requests = []
    for stack, source_vc in groups(stacks, source_vcs):
        found = [limits_of(rows, conditions, point, loss) for point in sweep_points(rows, conditions, stack, source_vc)]
        for fpc in (freq for freq in GRID_MHZ if freq >= MIN_FPC_MHZ):
            candidates = sorted((item for item in found if item.rated_mhz >= fpc),
                                key=lambda item: (item.charge_ff, item.point.set.tag))[:ENERGY_POINTS]
            for item in candidates:
                run = Run("energy", stack, "tt", conditions.vc_at("tt", source_vc), fpc, item.point.set.sizes(),
                          item.point.set.tag, conditions.swing_pct, conditions.skew_ps)
                requests.append((run, "energy", source_vc, "energy"))
    return requests


def energy_records(rows, conditions, loss):
    """One record per tt energy run, with the rating of its point."""
    records, ratings = [], {}
    for row in rows:
        if row["part"] != "energy" or row["passed"] != "pass":
            continue
        key = (row["stack"], float(row["source_vc_v"]), row["tag"])
        if key not in ratings:
            ratings[key] = limits_of(rows, conditions, Point(key[0], key[1], set_of(key[2])), loss).rated_mhz
        records.append({
            "stack": row["stack"], "source_vc": row["source_vc_v"], "tag": row["tag"], "run_id": row["run_id"],
            "freq_mhz": row["freq_mhz"], "rated_mhz": f"{ratings[key]:g}", "e_clock_fj": row["e_clock_fj"],
            "e_vc_fj": row["e_vc_fj"], "c_phi_ff": row["c_phi_ff"], "c_phib_ff": row["c_phib_ff"],
        })
    return records


def trade(records, conditions):
    """The least block energy at each f_PC on the grid, Q = 4 first, and None where no V_C serves every stack."""
    vdd = conditions.corners["tt"].vdd
    table = []
    for fpc in (freq for freq in GRID_MHZ if freq >= MIN_FPC_MHZ):
        try:
            choice = energy.least_energy(records, fpc, energy.Q_VALUES[0], vdd=vdd)
        except energy.NoChoice:
            continue
        table.append(choice)
    return table


def fast_requests(table, conditions):
    requests = []
    for choice in table:
        for stack, record in choice.cells.items():
            run = Run("fast", stack, "ff", conditions.vc_at("ff", choice.source_vc), choice.fpc_mhz,
                      set_of(record["tag"]).sizes(), record["tag"], conditions.swing_pct, conditions.skew_ps)
            requests.append((run, "fast", choice.source_vc, "fast"))
    return requests


def droop_run(conditions, corner, freq):
    base = committed_set()
    run = Run("droop", "inv", corner, conditions.vc_at(corner, conditions.source_vc), freq, base.sizes(), base.tag,
              conditions.swing_pct, conditions.skew_ps, "extracted", str(chains.EXTRACTED))
    return run, "droop", conditions.source_vc, "droop"


def droop_requests(conditions):
    """The committed inverter's extracted chain at f_PC and each corner's V_C, for the droop bench's draw."""
    return [droop_run(conditions, corner, conditions.fpc_mhz) for corner in DROOP_CORNERS]


def droop_verdicts(rows, corner, vc):
    """Verdicts of the committed inverter's extracted chain at one corner and V_C, whichever part ran them: at the
    slow corner the reference's runs are the same chains."""
    tag = committed_set().tag
    return {float(row["freq_mhz"]): row["passed"] == "pass" for row in rows
            if row["stack"] == "inv" and row["mode"] == "extracted" and row["tag"] == tag and row["corner"] == corner
            and row["vc_v"] == f"{vc:.2f}"}


def droop(runner):
    """The draw at f_PC and, where the chain fails there, down to its highest passing frequency.

    A chain that fails does not switch every gate every cycle, so its draw
    understates a working block. The bench takes the larger charge and the
    larger peak of the run at f_PC and the highest passing run.
    """
    conditions = runner.conditions
    runner.run(droop_requests(conditions))
    for _ in range(MAX_ROUNDS):
        requests = []
        for corner in DROOP_CORNERS:
            found = droop_verdicts(list(runner.rows.values()), corner, conditions.vc_at(corner, conditions.source_vc))
            if found.get(conditions.fpc_mhz):
                continue
            probe = next_probe(found, conditions.fpc_mhz)
            if probe is not None:
                requests.append(droop_run(conditions, corner, probe))
        if not requests:
            return
        runner.run(requests)
    raise StudyError(f"droop: limits not bracketed within {MAX_ROUNDS} rounds")


# DRAWABLE LATCH SETS
# The latch's layout template draws one 0.40 um tree finger (each node between
# two series gates on one diffusion column), footer fingers of 0.80 um, a
# two-finger boost pair and a header of one or two 0.80 um fingers.
DRAWN_HEADERS = ((1, 0.80), (2, 0.80))
DRAWN_FOOTER_FINGER = 0.80
DRAWN_BOOST_P = 2
DRAWN_TREE = 1
LATCH_LENGTH_SETS = 5  # distinct tree, footer and boost_n lengths taken from the study's best latch points


def drawn_sets(lengths):
    return [Set(header, DRAWN_FOOTER_FINGER, DRAWN_BOOST_P, lengths, DRAWN_TREE) for header in DRAWN_HEADERS]


def latch_sets(rows, conditions, loss, count=LATCH_LENGTH_SETS):
    """Both drawn headers at the lengths of the study's best latch points at the limits' V_C, in the study's order."""
    points = sweep_points(rows, conditions, "lat", conditions.source_vc)
    if not points:
        raise StudyError(f"latch: the sweep has no latch points at V_C {conditions.source_vc:.2f} V")
    ranked = sorted((limits_of(rows, conditions, point, loss) for point in points), key=study_order)
    lengths = []
    for item in ranked:
        if item.point.set.lengths not in lengths:
            lengths.append(item.point.set.lengths)
    if len(lengths) < count:
        raise StudyError(f"latch: the sweep has {len(lengths)} length sets, {count} are asked for")
    return [found for value in lengths[:count] for found in drawn_sets(value)]


def latch_points(rows, conditions):
    """Every drawn latch point that the latch part has rows of, at the limits' V_C."""
    tags = sorted({row["tag"] for row in rows if row["part"] == "latch" and row["stack"] == "lat"
                   and row["source_vc_v"] == f"{conditions.source_vc:.2f}"})
    return [Point("lat", conditions.source_vc, set_of(tag)) for tag in tags]


def latch(runner, loss):
    """f_slow_max of the drawable latch sets at the limits' V_C, bisected as in the sweep."""
    conditions = runner.conditions
    sets = latch_sets(list(runner.rows.values()), conditions, loss)
    points = [Point("lat", conditions.source_vc, found) for found in sets]
    bisect(runner, points, "latch")
    return points


# INVERTER WITH LATCH INPUTS AS ITS LOAD
def table_tag(table):
    """A tag for one cell's sizes table: fingers and finger width of header and footer, boost PMOS and tree
    fingers, and the tree, footer and boost NMOS lengths (h1x80-f1x80-p2-t1-L241818)."""
    def finger(group):
        return round(100 * table[group]["w"] / table[group]["fingers"])

    lengths = "".join(f"{round(100 * table[group]['l'])}" for group in ("tree", "footer", "boost_n"))
    return (f"h{table['header']['fingers']}x{finger('header')}-f{table['footer']['fingers']}x{finger('footer')}"
            f"-p{table['boost_p']['fingers']}-t{table['tree']['fingers']}-L{lengths}")


def latch_load(path=circuits.SIZES):
    """The sizes table with the latch of cells/sizes.toml, and its tag."""
    sizes = circuits.load_sizes(path)
    table = sizes.get("boost_lat_1")
    if not isinstance(table, dict):
        raise StudyError(f"{path} has no boost_lat_1 sizes")
    try:
        circuits.check_lengths("boost_lat_1", table)
        return sizes, table_tag(table)
    except (ValueError, KeyError, TypeError, ZeroDivisionError) as error:
        raise StudyError(f"{path}: boost_lat_1 sizes: {error!r}") from None


def load_tag(base, load):
    return f"{base.tag}-lat-{load}"


# The latches that hold one value (invlat) on schematics and extracted, and the
# latches that load and hold from ideal streams (invlatsw) on the extracted
# chain, which the rating is taken from
LOAD_POINTS = (("invlat", "schematic"), ("invlat", "extracted"), ("invlatsw", "extracted"))


def load_run(conditions, mode, which, freq, extracted=chains.EXTRACTED, stack="invlat"):
    base = committed_set()
    sizes, load = latch_load()
    slow, floor = conditions.points(conditions.source_vc)
    netlists = str(extracted) if mode == "extracted" else ""
    run = Run("load", stack, "ss", slow if which == "corner" else floor, freq, base.sizes(), load_tag(base, load),
              conditions.swing_pct, conditions.skew_ps, mode, netlists, sizes)
    return run, "load", conditions.source_vc, which


def load_rating(runner, points=LOAD_POINTS, extracted=chains.EXTRACTED):
    """The committed inverter's limits with latch inputs in place of its load inverters, bisected as the reference."""
    conditions = runner.conditions
    tag = load_tag(committed_set(), latch_load()[1])
    for _ in range(MAX_ROUNDS):
        requests = []
        rows = list(runner.rows.values())
        for stack, mode in points:
            for which, vc in zip(("corner", "floor"), conditions.points(conditions.source_vc)):
                probe = next_probe(verdicts(rows, stack, tag, mode, vc), START_MHZ[which])
                if probe is not None:
                    requests.append(load_run(conditions, mode, which, probe, extracted, stack))
        if not requests:
            return
        runner.run(requests)
    raise StudyError(f"load: limits not bracketed within {MAX_ROUNDS} rounds")


def load_limits(rows, conditions, mode, stack="invlat"):
    """Highest pass below the lowest failure at the slow corner's V_C and at the floor, with the allowed f_PC."""
    tag = load_tag(committed_set(), latch_load()[1])
    found = []
    for vc in conditions.points(conditions.source_vc):
        verdict = {freq: "pass" if passed else "fail" for freq, passed in
                   verdicts(rows, stack, tag, mode, vc).items()}
        try:
            found.append(slow_limit(verdict, GRID_MHZ).f_max or 0.0)
        except LimitError as error:
            raise StudyError(f"load {stack} {tag} {mode} at V_C={vc:.2f}: {error}") from None
    return found[0], found[1], rated_mhz(*found)


# COMMITTED INVERTER AT THE SPECIFICATION'S V_C
def committed_rating(rows, conditions):
    """f_PC that the committed inverter allows: the lower of its schematic and extracted ratings, no loss taken off."""
    base = committed_set()
    return min(limits_of(rows, conditions, Point("inv", conditions.source_vc, base, mode), (0.0, 0.0)).rated_mhz
               for mode in ("schematic", "extracted"))


def committed_requests(rows, conditions):
    """tt runs of the committed inverter at the limits' V_C, on schematics and extracted, at each f_PC it allows."""
    base = committed_set()
    rated = committed_rating(rows, conditions)
    requests = []
    for fpc in (freq for freq in GRID_MHZ if MIN_FPC_MHZ <= freq <= rated):
        for mode in ("schematic", "extracted"):
            netlists = str(chains.EXTRACTED) if mode == "extracted" else ""
            run = Run("committed", "inv", "tt", conditions.vc_at("tt", conditions.source_vc), fpc, base.sizes(),
                      base.tag, conditions.swing_pct, conditions.skew_ps, mode, netlists)
            requests.append((run, "committed", conditions.source_vc, mode))
    return requests


@dataclass(frozen=True)
class CommittedEnergy:
    fpc_mhz: float
    schematic: dict  # energy record of the committed inverter on schematics
    extracted: dict
    load_ratio: float  # extracted over schematic clock load of the committed inverter
    block: energy.BlockChoice | None  # None where a stack has no point rated at f_PC at the limits' V_C
    latch: dict | None = None  # energy record of the extracted latch where it stands in for the scaled point
    latch_rated: bool = False  # whether the extracted latch passes at tt and its rating reaches f_PC


def latch_record(row, source):
    """The extracted latch's tt run as an energy record. It is rated at its own frequency, because the block
    row is an estimate at every f_PC, and latch_rated of the row says whether it passes there."""
    record = {"stack": "lat", "source_vc": source, "tag": row["tag"], "run_id": row["run_id"],
              "freq_mhz": row["freq_mhz"], "rated_mhz": row["freq_mhz"], "e_clock_fj": row["e_clock_fj"],
              "e_vc_fj": row["e_vc_fj"], "c_phi_ff": row["c_phi_ff"], "c_phib_ff": row["c_phib_ff"]}
    energy.energy_record(record)
    return record


def committed_energy(rows, conditions, loss, latch=None):
    """The block's energy per bit at the limits' V_C with the committed inverter extracted.

    AND2 is not drawn, so it takes its least-energy schematic point with its
    clock load and net clock energy scaled by the inverter's measured ratio of
    extracted to schematic clock load. So does the latch, unless its
    extraction loss is given (latch), in which case its figures are those of
    its extracted chain at tt, unscaled, at every f_PC.
    """
    base = committed_set()
    rated = committed_rating(rows, conditions)
    source = f"{conditions.source_vc:.2f}"
    found = {}
    for row in rows:
        # a schematic run may have been made by the energy part already
        if row["stack"] == "inv" and row["corner"] == "tt" and row["tag"] == base.tag \
                and row["vc_v"] == f"{conditions.vc_at('tt', conditions.source_vc):.2f}" and row["passed"] == "pass":
            found[(float(row["freq_mhz"]), row["mode"])] = row
    others = [record for record in energy_records(rows, conditions, loss)
              if record["source_vc"] == source and record["stack"] != "inv"
              and (latch is None or record["stack"] != "lat")]
    latch_rows = {} if latch is None else latch_tt_rows(rows, conditions, latch.tag)
    table = []
    for fpc in (freq for freq in GRID_MHZ if MIN_FPC_MHZ <= freq <= rated):
        pair = [found.get((float(fpc), mode)) for mode in ("schematic", "extracted")]
        if None in pair:
            raise StudyError(f"committed: no passing {' and '.join(mode for mode, row in zip(('schematic', 'extracted'), pair) if row is None)} "
                             f"run of {base.tag} at {fpc:g} MHz and V_C {source} V at tt")
        schematic, extracted = ({"stack": "inv", "source_vc": source, "tag": row["tag"], "run_id": row["run_id"],
                                 "freq_mhz": row["freq_mhz"], "rated_mhz": f"{rated:g}", "e_clock_fj": row["e_clock_fj"],
                                 "e_vc_fj": row["e_vc_fj"], "c_phi_ff": row["c_phi_ff"], "c_phib_ff": row["c_phib_ff"]}
                                for row in pair)
        parsed = [energy.energy_record(record) for record in (schematic, extracted)]
        ratio = (parsed[1]["c_phi_ff"] + parsed[1]["c_phib_ff"]) / (parsed[0]["c_phi_ff"] + parsed[0]["c_phib_ff"])
        scaled = [dict(record, c_phi_ff=f"{float(record['c_phi_ff']) * ratio:.4f}",
                       c_phib_ff=f"{float(record['c_phib_ff']) * ratio:.4f}",
                       e_clock_fj=f"{float(record['e_clock_fj']) * ratio:.4f}") for record in others]
        drawn, passed = None, False
        if latch is not None:
            row = latch_rows.get(float(fpc))
            if row is None:
                raise StudyError(f"committed: no extracted tt run of the latch {latch.tag} at {fpc:g} MHz and V_C "
                                 f"{source} V (part latch_ext)")
            drawn = latch_record(row, source)
            passed = row["passed"] == "pass" and latch.rated_mhz >= fpc
        try:
            block = energy.least_energy([extracted] + scaled + ([drawn] if drawn else []), fpc, energy.Q_VALUES[0],
                                        vdd=conditions.corners["tt"].vdd)
        except energy.NoChoice:
            block = None
        table.append(CommittedEnergy(fpc, schematic, extracted, ratio, block, drawn, passed))
    return table


# EXTRACTED LATCH
# The library latch drawn at a set's sizes and extracted with signoff, on the
# study's latch chain between the committed inverter's masters, and the same
# chain on the masters' schematics, which takes the extraction apart from the
# change of inverters around the latch.
LATCH_STACK = "latlib"
LATCH_BUILD = ROOT / "build" / "rating_latext"
LATCH_MASTERS = ("boost_inv_1", "boost_inv_1_r", "boost_lat_1", "boost_lat_1_r")
LATCH_MODES = ("extracted", "masters")
CONFIG = ROOT / "signoff" / "boost.toml"
ARRANGEMENT = ROOT / "study" / "lat_arrangement.csv"


def latch_set(table):
    """The study set that a boost_lat_1 sizes table draws, every footer one finger of the set's footer finger."""
    from study import lat_arrangement  # it imports this module

    try:
        return set_of(lat_arrangement.own_set(table).tag)
    except lat_arrangement.ArrangementError as error:
        raise StudyError(str(error)) from None


def latch_table(found):
    """The boost_lat_1 sizes table of a study set."""
    from study import lat_arrangement

    table = lat_arrangement.own_sizes(found)
    if latch_set(table) != found:
        raise StudyError(f"{found.tag} is not a set that boost_lat_1 draws")
    return table


def sizes_text(sizes):
    lines = ["# Written by python3 -m study.rating for the extracted latch. Widths in um, totals over all fingers."]
    for name, table in sizes.items():
        lines += ["", f"[{name}]"] + [f"{key} = {logic_stage.toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def extract_config(text, layout, schematics):
    """signoff's configuration with the library's layout and schematic files in a scratch folder."""
    lines, moved = [], []
    for line in text.splitlines():
        if line.startswith("layout = "):
            line = f'layout = "{layout}/{{cell}}.gds"'
            moved.append("layout")
        elif line.startswith("schematic = "):
            line = f'schematic = "{schematics}/{{cell}}.spice"'
            moved.append("schematic")
        lines.append(line)
    if sorted(moved) != ["layout", "schematic"]:
        raise StudyError(f"{CONFIG.name} has not exactly one layout and one schematic line "
                         f"({', '.join(moved) or 'none'})")
    return "\n".join(lines) + "\n"


def run_logged(command, log, what):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=ROOT, env=environment, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    if status != 0:
        raise StudyError(f"{what} failed with {status}, see {log}")


def latch_netlists(table, folder, extracted=None):
    """The schematics of the masters at the latch's sizes and the committed inverter's, and their extraction.

    Without a folder of extracted netlists the masters are drawn by the
    layout generator and extracted by signoff extract, which holds each
    layout to these schematics. Returns the extracted and schematic folders.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    schematics = folder / "schematic"
    schematics.mkdir(parents=True)
    sizes = circuits.load_sizes()
    sizes["boost_lat_1"] = table
    (folder / "sizes.toml").write_text(sizes_text(sizes))
    try:
        for cell in LATCH_MASTERS:
            (schematics / f"{cell}.spice").write_text(schematic.netlist(cell, sizes))
    except (KeyError, ValueError) as error:
        raise StudyError(f"no schematic at these sizes: {error}") from None
    if extracted is not None:
        return Path(extracted), schematics

    layout = folder / "layout"
    run_logged([sys.executable, "-m", "ibel.layout.build", "--out", str(layout), "--sizes", str(folder / "sizes.toml"),
                *LATCH_MASTERS], folder / "layout.log", "the layout generator")
    config = folder / "extract.toml"
    config.write_text(extract_config(CONFIG.read_text(), (layout / "gds").resolve(), schematics.resolve()))
    found = folder / "extracted"
    run_logged(["signoff", "extract", str(config), *LATCH_MASTERS, "-j", "1", "--to", str(found), "--out",
                str(folder / "signoff")], folder / "extract.log", "signoff extract")
    missing = [cell for cell in LATCH_MASTERS if not (found / f"{cell}.spice").is_file()]
    if missing:
        raise StudyError(f"signoff extract wrote no {', '.join(missing)} in {found}")
    return found, schematics


def latch_ext_points(conditions, found, extracted, schematics):
    return [Point(LATCH_STACK, conditions.source_vc, found, "extracted", str(extracted)),
            Point(LATCH_STACK, conditions.source_vc, found, "masters", str(schematics))]


def latch_ext_requests(rows, conditions, points):
    """tt runs of both chains at the limits' V_C, at each f_PC that the committed inverter allows."""
    rated = committed_rating(rows, conditions)
    requests = []
    for fpc in (freq for freq in GRID_MHZ if MIN_FPC_MHZ <= freq <= rated):
        for point in points:
            run = Run("latch_ext", point.stack, "tt", conditions.vc_at("tt", point.source_vc), fpc, point.set.sizes(),
                      point.set.tag, conditions.swing_pct, conditions.skew_ps, point.mode, point.netlists)
            requests.append((run, "latch_ext", point.source_vc, "tt"))
    return requests


def latch_ext(runner, points):
    """Both chains bisected at the slow corner, then run at tt for the energy."""
    bisect(runner, points, "latch_ext")
    runner.run(latch_ext_requests(list(runner.rows.values()), runner.conditions, points))
    return points


def lost(first, second):
    """Schematic limit less the extracted one, and whether that is only a lower bound. An extracted chain that
    fails at the grid's bottom loses more than the schematic limit less that frequency. Where the schematic
    chain fails there too the loss is unknown (None)."""
    if not first:
        return None, True
    return first - (second or GRID_MHZ[0]), not second


@dataclass(frozen=True)
class LatchLoss:
    tag: str
    schematic: tuple  # own-footer limits of the arrangement study at the corner's V_C and the floor, MHz
    masters: tuple  # this chain on the masters' schematics; 0 where it fails at the grid's bottom
    extracted: tuple

    @property
    def loss(self):
        """The measured extraction loss against the arrangement study's schematic chain, each with whether it is
        only a lower bound."""
        return tuple(lost(first, second) for first, second in zip(self.schematic, self.extracted))

    @property
    def chain_loss(self):
        """The loss in this chain alone, with the committed inverter's masters around the latch either way."""
        return tuple(lost(first, second) for first, second in zip(self.masters, self.extracted))

    @property
    def rated_mhz(self):
        return rated_mhz(*self.extracted)


def arrangement_limits(records, tag, conditions):
    """Own-footer limits of one set from the arrangement study's records, at the limits' V_C."""
    found = [record for record in records if record["arrangement"] == "own" and record["tag"] == tag]
    if len(found) != 1:
        raise StudyError(f"the arrangement study has {len(found)} own-footer rows of {tag}, one is needed")
    record = found[0]
    wanted = (conditions.source_vc, *conditions.points(conditions.source_vc))
    held = (record["source_vc_v"], record["corner_vc_v"], record["floor_vc_v"])
    if any(abs(first - second) > 1e-6 for first, second in zip(wanted, held)):
        raise StudyError(f"the arrangement study rated {tag} at V_C {held}, not {wanted}")
    return record["f_corner_mhz"], record["f_floor_mhz"]


def read_arrangement(path=ARRANGEMENT):
    from study import lat_arrangement

    try:
        return lat_arrangement.read_records(path)
    except lat_arrangement.ArrangementError as error:
        raise StudyError(str(error)) from None


def latch_ext_tags(rows):
    return sorted({row["tag"] for row in rows if row["part"] == "latch_ext" and row["stack"] == LATCH_STACK})


def latch_extraction_loss(rows, conditions, tag, records):
    """Schematic, masters' and extracted limits of one drawn latch set."""
    found = set_of(tag)
    limits = {}
    for mode in LATCH_MODES:
        item = limits_of(rows, conditions, Point(LATCH_STACK, conditions.source_vc, found, mode), (0.0, 0.0))
        limits[mode] = (item.corner_mhz, item.floor_mhz)
    return LatchLoss(tag, arrangement_limits(records, tag, conditions), limits["masters"], limits["extracted"])


def latch_tt_rows(rows, conditions, tag, mode="extracted"):
    """{f_PC: row} of the latch chain's tt runs at the limits' V_C."""
    vc = f"{conditions.vc_at('tt', conditions.source_vc):.2f}"
    found = {}
    for row in rows:
        if row["part"] == "latch_ext" and row["stack"] == LATCH_STACK and row["mode"] == mode \
                and row["corner"] == "tt" and row["tag"] == tag and row["vc_v"] == vc:
            fpc = float(row["freq_mhz"])
            if fpc in found:
                raise StudyError(f"latch_ext: two tt runs of {tag} {mode} at {fpc:g} MHz")
            found[fpc] = row
    return found


# CLOCK COUPLING OF THE EXTRACTED LATCH
# Extraction adds the wiring capacitance of each clock net to the clock load.
# The hand figure takes every capacitor on the clock over the clock's swing,
# the one between PHI and PHIB twice because the other end falls as the clock
# rises, and the other ends as still, which the outputs are on average over a
# pair. It must account for the extracted less the schematic chain's load
# within the clock-charge check's factor of 1.4, which refuses half or double.
COUPLING_FACTOR = 1.4
CLOCK_PINS = ("PHI", "PHIB")


def clock_capacitance(text, clock, where="netlist"):
    """Capacitance in fF on one clock net of an extracted netlist, weighted as above."""
    other = CLOCK_PINS[1 - CLOCK_PINS.index(clock)]
    total, found = 0.0, 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1].upper() == "C":
            continue
        words = line.split()
        if len(words) != 4:
            raise StudyError(f"{where} line {number}: not a capacitor of two nets and a value: {line}")
        try:
            value = float(words[3])
        except ValueError:
            raise StudyError(f"{where} line {number}: capacitance {words[3]!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise StudyError(f"{where} line {number}: capacitance {words[3]!r} is not a positive number")
        if clock in words[1:3]:
            total += value * (2 if other in words[1:3] else 1)
            found += 1
    if not found:
        raise StudyError(f"{where} has no capacitor on {clock}")
    return 1e15 * total


def coupling_hand(texts, conditions, corner="tt"):
    """Clock load per latch cell that the clocks' wiring adds, in fF, as the mean over the chain's masters."""
    swing = conditions.swing_pct / 100
    return {clock: swing * sum(clock_capacitance(text, clock, name) for name, text in texts.items()) / len(texts)
            for clock in CLOCK_PINS}


def coupling_check(rows, conditions, tag, extracted):
    """The hand figure against the chains' tt runs at the lowest f_PC: a report line and the problems."""
    texts = {}
    for _, cell in chains.STACKS[LATCH_STACK].masters:
        path = Path(extracted) / f"{cell}.spice"
        try:
            texts[cell] = path.read_text()
        except OSError as error:
            raise StudyError(f"cannot read {path}: {error}") from None
    hand = coupling_hand(texts, conditions)
    pair = [latch_tt_rows(rows, conditions, tag, mode).get(float(MIN_FPC_MHZ)) for mode in LATCH_MODES]
    if None in pair:
        raise StudyError(f"latch_ext: no tt runs of {tag} at {MIN_FPC_MHZ} MHz on both chains")
    problems = coupling_problems(hand, *pair)
    parts = [f"{clock} hand {hand[clock]:.2f} fF against chain "
             f"{float(pair[0][column]) - float(pair[1][column]):.2f} fF"
             for clock, column in zip(CLOCK_PINS, ("c_phi_ff", "c_phib_ff"))]
    line = (f"clock wiring of the extracted latch {tag}: {', '.join(parts)} ({pair[0]['run_id']} less "
            f"{pair[1]['run_id']})" + (f"; DISAGREE: {', '.join(problems)}" if problems else
                                       f", within x{COUPLING_FACTOR}"))
    return line, problems


def coupling_problems(hand, extracted, masters):
    """Clocks whose extracted less schematic load is not within COUPLING_FACTOR of the hand figure."""
    found = []
    for clock, column in zip(CLOCK_PINS, ("c_phi_ff", "c_phib_ff")):
        simulated = float(extracted[column]) - float(masters[column])
        if hand[clock] <= 0 or simulated <= 0:
            found.append(f"{clock} hand {hand[clock]:.2f} fF and chain {simulated:.2f} fF are not both positive")
        elif not 1 / COUPLING_FACTOR <= hand[clock] / simulated <= COUPLING_FACTOR:
            found.append(f"{clock} hand {hand[clock]:.2f} fF against chain {simulated:.2f} fF")
    return found


# REPORT
def runs_at(rows, point, vc, tag=None):
    """Run ids of the highest pass and the lowest failure of a point at one V_C."""
    passes, fails = [], []
    tag = tag or point.set.tag
    for row in rows:
        if row["stack"] == point.stack and row["tag"] == tag and row["mode"] == point.mode \
                and row["corner"] == "ss" and row["vc_v"] == f"{vc:.2f}" and row["point"] in ("corner", "floor"):
            (passes if row["passed"] == "pass" else fails).append((float(row["freq_mhz"]), row))
    fails.sort(key=lambda item: item[0])
    passes = [item for item in passes if not fails or item[0] < fails[0][0]]
    high = max(passes, key=lambda item: item[0])[1] if passes else None
    low = fails[0][1] if fails else None
    return high, low


def describe(rows, item, conditions):
    slow, floor = conditions.points(item.point.source_vc)
    parts = []
    for vc, value in ((slow, item.corner_mhz), (floor, item.floor_mhz)):
        high, low = runs_at(rows, item.point, vc)
        text = f"{value:g} MHz at V_C={vc:.2f}"
        if high:
            text += f" (margin {high['level_margin_pct']} %, {high['run_id']}"
            text += f"; fails {low['run_id']})" if low else ")"
        elif low:
            text += f" (fails {low['run_id']})"
        parts.append(text)
    return ", ".join(parts)


def latch_report(rows, conditions, loss):
    points = latch_points(rows, conditions)
    if not points:
        return []
    found = sorted((limits_of(rows, conditions, point, loss) for point in points), key=study_order)
    lines = [f"latch part, drawn sets of the study's latch stack at V_C {conditions.source_vc:.2f}, in the study's "
             f"order:"]
    lines += [f"  {item.point.set.tag}: {describe(rows, item, conditions)}, allows f_PC {item.rated_mhz:g} MHz "
              f"after the extraction loss, {rated_mhz(item.corner_mhz, item.floor_mhz):g} MHz on schematics, clock "
              f"load {item.charge_ff:.2f} fF" for item in found]
    return lines


def bound_text(value):
    amount, bounded = value
    if amount is None:
        return "unknown"
    return f"more than {amount:g} MHz" if bounded else f"{amount:g} MHz"


def latch_ext_report(rows, conditions, loss):
    tags = latch_ext_tags(rows)
    if not tags:
        return []
    lines = []
    records = read_arrangement()
    for tag in tags:
        item = latch_extraction_loss(rows, conditions, tag, records)
        found = set_of(tag)
        parts = []
        for mode in LATCH_MODES:
            point = Point(LATCH_STACK, conditions.source_vc, found, mode)
            texts = []
            for vc in conditions.points(conditions.source_vc):
                high, low = runs_at(rows, point, vc)
                texts.append(f"V_C={vc:.2f} {high['run_id'] if high else 'no pass'} (fails "
                             f"{low['run_id'] if low else 'nowhere'})")
            parts.append(f"{mode} {', '.join(texts)}")
        lines.append(f"latch_ext {tag} between the committed inverter's masters: {'; '.join(parts)}")
        lines.append(f"  limits at the corner's V_C and the floor: own-footer schematic chain of the arrangement study "
                     f"{item.schematic[0]:g} and {item.schematic[1]:g} MHz, masters' schematics {item.masters[0]:g} and "
                     f"{item.masters[1]:g} MHz, extracted {item.extracted[0]:g} and {item.extracted[1]:g} MHz (0 where "
                     f"{GRID_MHZ[0]} MHz fails); allows f_PC {item.rated_mhz:g} MHz extracted")
        lines.append(f"  measured extraction loss {bound_text(item.loss[0])} and {bound_text(item.loss[1])}, "
                     f"{bound_text(item.chain_loss[0])} and {bound_text(item.chain_loss[1])} in this chain alone, "
                     f"against the inverter's {loss[0]:g} and {loss[1]:g} MHz")
        for fpc, row in sorted(latch_tt_rows(rows, conditions, tag).items()):
            other = latch_tt_rows(rows, conditions, tag, "masters").get(fpc)
            text = (f"  tt {fpc:g} MHz extracted {row['passed']}, load {row['c_phi_ff']}/{row['c_phib_ff']} fF, clock "
                    f"{row['e_clock_fj']} fJ, V_C {row['e_vc_fj']} fJ ({row['run_id']})")
            if other:
                text += (f"; masters {other['passed']}, load {other['c_phi_ff']}/{other['c_phib_ff']} fF, clock "
                         f"{other['e_clock_fj']} fJ, V_C {other['e_vc_fj']} fJ")
            lines.append(text)
        for energy_row in committed_energy(rows, conditions, loss, item):
            if energy_row.block is None:
                lines.append(f"  block at f_PC {energy_row.fpc_mhz:g} MHz: no AND2 point rated here")
                continue
            block = energy_row.block
            lines.append(f"  block at f_PC {energy_row.fpc_mhz:g} MHz with the extracted latch: "
                         f"{block.total_pj[4]:.3f} pJ at Q=4, {block.total_pj[10]:.3f} pJ at Q=10, C_ph "
                         f"{block.c_ph_pf:.3f} pF; per cell at Q=4 "
                         + ", ".join(f"{stack} {block.cell_fj[stack]:.2f} fJ" for stack in block.cells)
                         + ("" if energy_row.latch_rated else "; the drawn latch is not rated at this f_PC"))
    return lines


def load_report(rows, conditions):
    if not any(row["part"] == "load" for row in rows):
        return []
    base, (_, load) = committed_set(), latch_load()
    lines = [f"committed inverter {base.tag} with latch inputs ({load}) in place of its load inverters:"]
    for stack, mode in LOAD_POINTS:
        if not any(row["part"] == "load" and row["stack"] == stack and row["mode"] == mode for row in rows):
            continue
        corner_max, floor_max, rated = load_limits(rows, conditions, mode, stack)
        reference = limits_of(rows, conditions, Point("inv", conditions.source_vc, base, mode), (0.0, 0.0))
        parts = []
        for vc, value in zip(conditions.points(conditions.source_vc), (corner_max, floor_max)):
            high, low = runs_at(rows, Point(stack, conditions.source_vc, base, mode), vc, load_tag(base, load))
            parts.append(f"{value:g} MHz at V_C={vc:.2f} ({high['run_id'] if high else 'no pass'}; fails "
                         f"{low['run_id'] if low else 'nowhere'})")
        drive = "held" if chains.STACKS[stack].load_drive == "net" else "loading from ideal streams"
        lines.append(f"  {mode}, latches {drive}: {', '.join(parts)}, allows f_PC {rated:g} MHz, against "
                     f"{reference.corner_mhz:g} and {reference.floor_mhz:g} MHz and {reference.rated_mhz:g} MHz with "
                     f"the load inverters")
    return lines


def report(rows, conditions, stacks, source_vcs):
    lines = [f"conditions: slow corner V_C = source less {conditions.source_vc - conditions.slow_vc:.2f} V, floor "
             f"{conditions.slow_vc - conditions.vc_floor:.2f} V below it, clocks at {conditions.swing_pct:g} percent "
             f"of VDD, phib {conditions.skew_ps:g} ps late, rating 1.2 f_PC at the corner's V_C and f_PC at the floor "
             f"(signoff/boost.limits.toml)"]
    base = committed_set()
    loss = None
    if any(row["part"] == "reference" for row in rows):
        for mode in ("schematic", "extracted"):
            item = limits_of(rows, conditions, Point("inv", conditions.source_vc, base, mode), (0.0, 0.0))
            lines.append(f"reference {base.tag} {mode}: {describe(rows, item, conditions)}, allows f_PC "
                         f"{item.rated_mhz:g} MHz")
        loss = extraction_loss(rows, conditions)
        lines.append(f"extraction loss of the reference: {loss[0]:g} MHz at the corner's V_C, {loss[1]:g} MHz at the "
                     f"floor")
    lines += [f"{row['part']} {row['run_id']}: {row['passed']}, PHI net {row['q_phi_net_fc']} fC, PHIB net "
              f"{row['q_phib_net_fc']} fC, VDDP {row['q_vddp_fc']} fC, VSSP {row['q_vssp_fc']} fC, peak "
              f"{row['i_vddp_peak_ua']} uA per cell" for row in rows if row["part"] in ("fast", "droop")]
    if loss is None:
        return lines

    for stack, source_vc in groups(stacks, source_vcs):
        points = sweep_points(rows, conditions, stack, source_vc)
        if not points:
            continue
        found = [limits_of(rows, conditions, point, loss) for point in points]
        top = best(found)
        fastest = max(found, key=lambda item: (item.corner_mhz, item.floor_mhz))
        slow = conditions.points(source_vc)[0]
        high, _ = runs_at(rows, top.point, slow)
        charge = (f"; at its corner limit {high['c_phi_ff']}/{high['c_phib_ff']} fF on PHI/PHIB, V_C "
                  f"{high['e_vc_fj']} fJ per cycle") if high else ""
        lines.append(f"{stack} V_C={source_vc:.2f}: {len(found)} points, f_slow_max {fastest.corner_mhz:g} MHz "
                     f"({fastest.point.set.tag}); best rated {top.point.set.tag}: {describe(rows, top, conditions)}, "
                     f"allows f_PC {top.rated_mhz:g} MHz after the extraction loss{charge}")

    lines += latch_report(rows, conditions, loss)
    lines += load_report(rows, conditions)
    lines += latch_ext_report(rows, conditions, loss)

    records = energy_records(rows, conditions, loss)
    if records:
        lines.append(f"energy per bit at tt, block of {', '.join(f'{count} {stack}' for stack, count in energy.BLOCK_CELLS.items())} "
                     f"cells, kit-cell block {energy.KIT_BLOCK_PJ} pJ")
        table = trade(records, conditions)
        for choice in table:
            cells = "; ".join(f"{stack} {record['tag']} {choice.cell_fj[stack]:.2f} fJ (clock {record['e_clock_fj']}, "
                              f"V_C {record['e_vc_fj']}, load {record['c_phi_ff']}/{record['c_phib_ff']} fF, "
                              f"{record['run_id']})" for stack, record in choice.cells.items())
            lines.append(f"  f_PC {choice.fpc_mhz:g} MHz: V_C {choice.source_vc:.2f}, {choice.total_pj[4]:.3f} pJ at "
                         f"Q=4, {choice.total_pj[10]:.3f} pJ at Q=10, C_ph {choice.c_ph_pf:.3f} pF; {cells}")
        if any(row["part"] == "committed" for row in rows):
            lines.append(f"committed inverter {base.tag} at V_C {conditions.source_vc:.2f} and tt, allows f_PC "
                         f"{committed_rating(rows, conditions):g} MHz; AND2 and latch on schematics with the inverter's "
                         f"extracted to schematic load ratio")
            for item in committed_energy(rows, conditions, loss):
                parts = []
                for mode, record in (("schematic", item.schematic), ("extracted", item.extracted)):
                    parts.append(f"{mode} load {record['c_phi_ff']}/{record['c_phib_ff']} fF, clock "
                                 f"{record['e_clock_fj']} fJ, V_C {record['e_vc_fj']} fJ ({record['run_id']})")
                block = "no AND2 or latch point rated here" if item.block is None else \
                    (f"block {item.block.total_pj[4]:.3f} pJ at Q=4, {item.block.total_pj[10]:.3f} pJ at Q=10, C_ph "
                     f"{item.block.c_ph_pf:.3f} pF, and2 {item.block.cells['and2']['tag']}, lat "
                     f"{item.block.cells['lat']['tag']}")
                lines.append(f"  f_PC {item.fpc_mhz:g} MHz: {'; '.join(parts)}; load ratio {item.load_ratio:.3f}; "
                             f"{block}")
        else:
            lines.append(f"committed inverter {base.tag} at V_C {conditions.source_vc:.2f} and tt: not run")
        if table:
            found, met = energy.recommend(table, conditions.fpc_mhz)
            lines.append(f"recommendation: f_PC {found.fpc_mhz:g} MHz at V_C {found.source_vc:.2f} "
                         + ("(meets" if met else "(short of") + f" {conditions.fpc_mhz:g} MHz), "
                         + ", ".join(f"{stack} {record['tag']}" for stack, record in found.cells.items()))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help=f"ngspice processes at once (1 to {MAX_JOBS})")
    parser.add_argument("--build", default=str(BUILD), help="folder for the run folders")
    parser.add_argument("--results", default=str(RESULTS), help="CSV file to read and extend")
    parser.add_argument("--part", action="append", choices=ALL_PARTS,
                        help="run this part (repeatable); all parts in order by default")
    parser.add_argument("--stacks", default=",".join(STACK_ORDER))
    parser.add_argument("--vc", default=",".join(f"{value:.2f}" for value in SOURCE_VC),
                        help="V_C source settings to sweep")
    parser.add_argument("--extracted", default=str(chains.EXTRACTED),
                        help="folder of the extracted inverter masters for the load part")
    parser.add_argument("--latch-set", help="set tag of the latch for latch_ext (default: the sizes of "
                        "cells/sizes.toml)")
    parser.add_argument("--latch-netlists", help="folder of the four extracted masters for latch_ext, in place of "
                        "drawing and extracting them")
    parser.add_argument("--latch-build", default=str(LATCH_BUILD), help="folder for latch_ext's cells and runs")
    parser.add_argument("--report", action="store_true", help="run nothing, report from the CSV")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    stacks = [name for name in args.stacks.split(",") if name]
    if not stacks or any(name not in chains.STACKS for name in stacks):
        parser.error(f"--stacks takes {', '.join(STACK_ORDER)}")
    try:
        source_vcs = [float(value) for value in args.vc.split(",") if value]
    except ValueError:
        parser.error("--vc takes numbers such as 0.38,0.42")
    parts = [] if args.report else (args.part or list(ALL_PARTS))

    try:
        conditions = chains.load_conditions()
        results = Path(args.results)
        rows = read_results(results) if results.exists() else []
        if args.report and not rows:
            raise StudyError(f"{results} has no rows to report")
        runner = Runner(conditions, rows, args.jobs, args.build, results, logic_stage.head_commit())
        checks = []
        for part in parts:
            if part == "reference":
                reference(runner)
            elif part == "sweep":
                sweep(runner, stacks, source_vcs, extraction_loss(list(runner.rows.values()), conditions))
            elif part == "energy":
                current = list(runner.rows.values())
                runner.run(energy_requests(current, conditions, stacks, source_vcs,
                                           extraction_loss(current, conditions)))
            elif part == "committed":
                runner.run(committed_requests(list(runner.rows.values()), conditions))
            elif part == "latch":
                latch(runner, extraction_loss(list(runner.rows.values()), conditions))
            elif part == "load":
                load_rating(runner, extracted=args.extracted)
            elif part == "latch_ext":
                table = latch_table(set_of(args.latch_set)) if args.latch_set else circuits.load_sizes()["boost_lat_1"]
                found = latch_set(table)
                build = Path(args.latch_build)
                extracted, schematics = latch_netlists(table, build / "cells" / found.tag, args.latch_netlists)
                latch_runner = Runner(conditions, list(runner.rows.values()), args.jobs, build, results, runner.source)
                latch_ext(latch_runner, latch_ext_points(conditions, found, extracted, schematics))
                runner.rows.update(latch_runner.rows)
                line, problems = coupling_check(list(runner.rows.values()), conditions, found.tag, extracted)
                checks.append(line)
                if problems:
                    raise StudyError(f"latch_ext: {line}")
            elif part == "fast":
                current = list(runner.rows.values())
                table = trade(energy_records(current, conditions, extraction_loss(current, conditions)), conditions)
                runner.run(fast_requests(table, conditions))
            else:
                droop(runner)
        text = "\n".join(report(list(runner.rows.values()), conditions, stacks, source_vcs) + checks)
    except (StudyError, ChainError, logic_stage.RunError, LimitError, energy.RankError, ValueError, OSError) as error:
        print(f"rating: {error}", file=sys.stderr)
        return 1

    Path(args.build).mkdir(parents=True, exist_ok=True)
    (Path(args.build) / "summary.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
