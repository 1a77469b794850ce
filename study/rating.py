"""Rating and energy study over the inverter, AND2 and latch stacks: V_C, device lengths and strengths."""

import argparse
import csv
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ibel import circuits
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
         "latch", "load")
SWEEP_PARTS = ("strengths", "lengths", "retune", "trees", "longer")
ALL_PARTS = ("reference", "sweep", "energy", "fast", "droop", "committed", "latch", "load")  # as --part takes them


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


def rating_run(conditions, point, which, freq, part):
    slow, floor = conditions.points(point.source_vc)
    vc = slow if which == "corner" else floor
    netlists = str(chains.EXTRACTED) if point.mode == "extracted" else ""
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


def committed_energy(rows, conditions, loss):
    """The block's energy per bit at the limits' V_C with the committed inverter extracted.

    The two-high stacks are not drawn, so each takes its least-energy schematic
    point with its clock load and net clock energy scaled by the inverter's
    measured ratio of extracted to schematic clock load.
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
              if record["source_vc"] == source and record["stack"] != "inv"]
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
        try:
            block = energy.least_energy([extracted] + scaled, fpc, energy.Q_VALUES[0], vdd=conditions.corners["tt"].vdd)
        except energy.NoChoice:
            block = None
        table.append(CommittedEnergy(fpc, schematic, extracted, ratio, block))
    return table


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
            elif part == "fast":
                current = list(runner.rows.values())
                table = trade(energy_records(current, conditions, extraction_loss(current, conditions)), conditions)
                runner.run(fast_requests(table, conditions))
            else:
                droop(runner)
        text = "\n".join(report(list(runner.rows.values()), conditions, stacks, source_vcs))
    except (StudyError, ChainError, logic_stage.RunError, LimitError, energy.RankError, ValueError, OSError) as error:
        print(f"rating: {error}", file=sys.stderr)
        return 1

    Path(args.build).mkdir(parents=True, exist_ok=True)
    (Path(args.build) / "summary.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
