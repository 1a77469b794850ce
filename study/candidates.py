"""Drawable size sets of the Boost inverter or latch at the V_C source setting, their evaluate current and fast clock
charge."""

import argparse
import copy
import csv
import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ibel import benches, circuits, schematic
from ibel.char import corners as char_corners
from ibel.char import ngspice
from ibel.char.measure import MeasureError, parse_measures
from ibel.layout import inverter, latch
from ibel.layout.shapes import GeometryError
from study import chains, lat_arrangement, rating
from study.chains import ChainError, Run

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "candidates"
RESULTS = ROOT / "study" / "candidates.csv"
COMMAND = "python3 -m study.candidates"
LIMITS = chains.LIMITS
CELL = "boost_inv_1"
STACK = "inv"
POOL_SIZE = 4
MAX_JOBS = rating.MAX_JOBS
PART = "candidates"
LATCH_PART = "lat_candidates"

# EVALUATE CURRENT
BENCH = "inv_evaluate_current"
ROWS = {"evaluate_current": "phi_ua_per_um", "evaluate_current_phib": "phib_ua_per_um"}  # spec row and its figure
CORNER_ORDER = ("tt", "ss", "ff")
CHAIN_FIGURES = ("q_phi_net_fc", "q_phib_net_fc", "e_vc_fj")


class CandidateError(RuntimeError):
    pass


class NoChoice(CandidateError):
    pass


# CELLS
@dataclass(frozen=True)
class Target:
    name: str  # for the report
    stack: str  # the rating study's stack
    cell: str  # library cell and its sizes family
    bench: str  # evaluate-current bench, a function of ibel.benches of the same name
    results: Path
    build: Path
    command: str
    part: str  # of the fast chain's run
    pool: str  # where the pool's limits come from, for the report

    def bench_text(self, sizes):
        write = getattr(benches, self.bench, None)
        if write is None:
            raise CandidateError(f"ibel.benches has no {self.bench}")
        return write(sizes)


INVERTER = Target("inverter", STACK, CELL, BENCH, RESULTS, BUILD, COMMAND, PART, "the sweep's points")
LATCH = Target("latch", lat_arrangement.OWN, "boost_lat_1", "lat_evaluate_current",
               ROOT / "study" / "lat_candidates.csv", ROOT / "build" / "lat_candidates", f"{COMMAND} --stack lat",
               LATCH_PART,
               "the own-footer sets of the latch arrangement study")
TARGETS = {"inv": INVERTER, "lat": LATCH}


# POOL
@dataclass(frozen=True)
class Entry:
    rank: int  # place in the study's order, from 1
    limits: rating.Limits
    sites: int = 0  # 0 where the generator refused the set
    reason: str = ""

    @property
    def tag(self):
        return self.limits.point.set.tag


@dataclass(frozen=True)
class Pool:
    candidates: tuple
    refused: tuple  # the sets before the last candidate that the generator cannot draw


def sweep_limits(rows, conditions):
    """Limits of every schematic inverter point of the sweep at the limits' V_C source setting."""
    points = rating.sweep_points(rows, conditions, STACK, conditions.source_vc)
    if not points:
        raise CandidateError(f"the rating study has no inverter points at V_C {conditions.source_vc:.2f} V")
    try:
        loss = rating.extraction_loss(rows, conditions)
    except rating.StudyError as error:
        raise CandidateError(f"the rating study gives no extraction loss for the inverter in cells/sizes.toml: "
                             f"{error}") from None
    return [rating.limits_of(rows, conditions, point, loss) for point in points]


def latch_limits(records, rows, conditions):
    """Limits of the own-footer sets of the arrangement study, with the inverter's extraction loss.

    records: rows of study/lat_arrangement.csv as lat_arrangement.read_records
    gives them; rows: the rating study's rows, for the loss.
    """
    own = [record for record in records if record["arrangement"] == lat_arrangement.ARRANGEMENTS[LATCH.stack]]
    if not own:
        raise CandidateError("the arrangement study has no own-footer sets")
    slow, floor = conditions.points(conditions.source_vc)
    wanted = {"source_vc_v": conditions.source_vc, "corner_vc_v": slow, "floor_vc_v": floor}
    for record in own:
        for name, value in wanted.items():
            if abs(record[name] - value) > 1e-6:
                raise CandidateError(f"{record['tag']}: the arrangement study ran at {name} {record[name]:g} V, the "
                                     f"limits give {value:g} V; run python3 -m study.lat_arrangement again")
    try:
        loss = rating.extraction_loss(rows, conditions)
    except rating.StudyError as error:
        raise CandidateError(f"the rating study gives no extraction loss for the inverter in cells/sizes.toml: "
                             f"{error}") from None
    found = []
    for record in own:
        point = rating.Point(LATCH.stack, conditions.source_vc, rating.set_of(record["tag"]))
        corner, floor_mhz = record["f_corner_mhz"], record["f_floor_mhz"]
        found.append(rating.Limits(point, corner, floor_mhz, rating.rated_mhz(corner, floor_mhz, loss),
                                   record["clock_load_ff"]))
    return found


# LATCH SIZES
def latch_table(found):
    """boost_lat_1 sizes for a set of the study's latch stack, one finger of the set's footer finger width a footer."""
    table = lat_arrangement.own_sizes(found)
    circuits.check_lengths(LATCH.cell, table)
    return table


def ordered(found):
    """The points in the order of study.rating.best, each the best of itself and those after it."""
    remaining, order = list(found), []
    while remaining:
        top = rating.best(remaining)
        order.append(top)
        remaining = [item for item in remaining if item is not top]
    return order


def pool(found, cell_sites=inverter.cell_sites, size=POOL_SIZE, table=rating.Set.sizes):
    """The first `size` sets in the study's order that the layout generator draws, and those it refused before them.

    table gives the cell's sizes table for a set.
    """
    candidates, refused = [], []
    for rank, item in enumerate(ordered(found), start=1):
        if len(candidates) == size:
            break
        try:
            sites = cell_sites(table(item.point.set))
        except GeometryError as error:
            refused.append(Entry(rank, item, reason=str(error)))
            continue
        if isinstance(sites, bool) or not isinstance(sites, int) or sites <= 0:
            raise CandidateError(f"{item.point.set.tag}: the layout generator gives {sites!r} sites")
        candidates.append(Entry(rank, item, sites))
    if not candidates:
        raise CandidateError(f"the layout generator draws none of the {len(found)} sets of the pool")
    return Pool(tuple(candidates), tuple(refused))


# OPERATING CONDITIONS
@dataclass(frozen=True)
class BenchCorner:
    key: str  # tt, ss or ff
    corner: char_corners.Corner
    params: tuple  # (name, value) for .param lines
    judged: bool


@dataclass(frozen=True)
class Operating:
    conditions: chains.Conditions
    corners: tuple  # BenchCorner in CORNER_ORDER
    bounds: dict = field(hash=False, compare=False)  # figure: max


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CandidateError(f"{what} is not a number: {value!r}")
    return float(value)


def spec_bounds(table, path):
    """{figure: max} of the evaluate-current rows, and the corner names that they judge (None for every corner)."""
    bounds, judged = {}, {}
    entries = {entry.get("name"): entry for entry in table.get("spec", [])}
    for name, figure in ROWS.items():
        entry = entries.get(name)
        if entry is None:
            raise CandidateError(f"{path} has no [[spec]] row {name}")
        if entry.get("figure") != f"{BENCH}.{figure}":
            raise CandidateError(f"{path}: row {name} judges {entry.get('figure')!r}, not {BENCH}.{figure}")
        if "max" not in entry:
            raise CandidateError(f"{path}: row {name} has no max")
        bounds[figure] = number(entry["max"], f"{path}: row {name} max")
        judged[name] = entry.get("corners")
    if len({str(names) for names in judged.values()}) != 1:
        raise CandidateError(f"{path}: the rows {', '.join(ROWS)} judge different corners")
    return bounds, next(iter(judged.values()))


def operating(path=LIMITS):
    """Conditions, bench corners and evaluate-current bounds, every one read from the limits."""
    try:
        conditions = chains.load_conditions(path)
        table = chains.read_limits(path)
        found = char_corners.load(path)
    except ChainError as error:
        raise CandidateError(str(error)) from None
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise CandidateError(f"{path}: cannot read the corners ({error!r})") from None

    entries = {entry.get("process"): entry for entry in table.get("corner", [])}
    bounds, names = spec_bounds(table, path)
    if names is None:
        names = [entry.get("name") for entry in table.get("corner", [])]
    corners = []
    for key in CORNER_ORDER:
        if key == "ff":
            corner = found[char_corners.FAST["name"]]
            params = {"vdd": corner.vdd, **entries["tt"]["params"], "vc": corner.vc}
        else:
            corner = found[entries[key]["name"]]
            params = {"vdd": entries[key]["vdd"], **entries[key]["params"]}
        values = tuple((name, number(value, f"{path}: {corner.name} {name}")) for name, value in params.items())
        corners.append(BenchCorner(key, corner, values, corner.name in names))
    return Operating(conditions, tuple(corners), bounds)


def judged_corners(operating):
    return tuple(item.key for item in operating.corners if item.judged)


# RUN PLAN
@dataclass(frozen=True)
class Evaluation:
    tag: str
    bench: BenchCorner
    sizes: dict = field(hash=False, compare=False)  # the whole sizes table with the candidate's cell
    target: Target = INVERTER

    @property
    def run_id(self):
        return f"{self.tag}/{self.bench.corner.name}"


def candidate_sizes(table, cell=CELL):
    sizes = copy.deepcopy(circuits.load_sizes())
    sizes[cell] = copy.deepcopy(table)
    return sizes


def chain_run(entry, conditions, target=INVERTER):
    """The fast chain of the rating study's stack at the set's own sizes."""
    source = conditions.source_vc
    return Run(target.part, target.stack, "ff", conditions.vc_at("ff", source), conditions.fpc_mhz,
               entry.limits.point.set.sizes(), entry.tag, conditions.swing_pct, conditions.skew_ps)


def plan(candidates, operating, target=INVERTER, table=rating.Set.sizes):
    """Evaluate-current runs at each bench corner and one fast chain per candidate."""
    evaluations, runs = [], []
    for entry in candidates:
        sizes = candidate_sizes(table(entry.limits.point.set), target.cell)
        evaluations += [Evaluation(entry.tag, bench, sizes, target) for bench in operating.corners]
        runs.append(chain_run(entry, operating.conditions, target))
    return evaluations, runs


# EVALUATE-CURRENT DECK
BRACED = re.compile(r"\{([^{}]*)\}")
NAME = re.compile(r"(?<![\w.])([A-Za-z_]\w*)\b(?!\s*\()")
DEFINED = re.compile(r"^\s*\.(?:param|csparam)\s+(.*)$", re.IGNORECASE | re.MULTILINE)


def deck_names(text):
    """Parameters that the deck's expressions use and do not define themselves."""
    used = {name.lower() for expression in BRACED.findall(text) for name in NAME.findall(expression)}
    defined = {name.lower() for line in DEFINED.findall(text) for name in re.findall(r"(\w+)\s*=", line)}
    return used - defined


def evaluation_deck(evaluation, model_lines):
    """Models, the corner's parameters, the candidate's cell and the bench, in the order that signoff writes them."""
    target = evaluation.target
    bench = target.bench_text(evaluation.sizes)
    params = dict(evaluation.bench.params)
    missing = sorted(deck_names(bench) - set(params))
    if missing:
        raise CandidateError(f"{evaluation.run_id}: the deck uses {', '.join(missing)}, which the limits do not set")
    corner = evaluation.bench.corner
    lines = [f"* {target.bench} of {target.cell} {evaluation.tag} at {corner.name}", *model_lines]
    lines += [f".param {name}={value:.10g}" for name, value in params.items()]
    lines += [".include cells.spice", bench]
    return "\n".join(lines)


def evaluate(evaluation, build, pdk_root):
    """One evaluate-current run in its own folder; {figure: value} or CandidateError."""
    folder = Path(build) / "evaluate" / evaluation.tag / evaluation.bench.corner.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        (folder / "cells.spice").write_text(schematic.netlist(evaluation.target.cell, evaluation.sizes))
        text = evaluation_deck(evaluation, evaluation.bench.corner.model_lines(pdk_root))
        log = ngspice.run(text, folder, pdk_root, name="run")
        return parse_measures(log, ROWS.values())
    except (ngspice.SpiceError, MeasureError, OSError, ValueError) as error:
        raise CandidateError(f"{evaluation.run_id}: {error}") from None


def simulate(evaluations, runs, conditions, build, pdk_root, jobs):
    """Every run, at most `jobs` ngspice processes at once. Any failure stops the study once all have ended."""
    def chain(run):
        return chains.simulate(run, conditions, Path(build) / "chains")

    currents, figures, failures = {}, {}, []
    with ThreadPoolExecutor(max_workers=jobs) as workers:
        # Chains first, since they take longest
        pending = [(("chain", run.tag), workers.submit(chain, run)) for run in runs]
        pending += [(("evaluate", item.tag, item.bench.key), workers.submit(evaluate, item, build, pdk_root))
                    for item in evaluations]
        for key, future in pending:
            try:
                found = future.result()
            except (CandidateError, ChainError) as error:
                failures.append(str(error))
                continue
            if key[0] == "chain":
                figures[key[1]] = found
            else:
                currents[key[1:]] = found
    if failures:
        raise CandidateError(f"{len(failures)} runs failed, first {failures[0]}")
    return currents, figures


# RESULTS FILE
COLUMNS = (
    "entry", "rank", "tag", "rated_mhz", "corner_mhz", "floor_mhz", "clock_load_ff", "sites", "reason", "corner",
    "corner_name", "vdd_v", "vc_v", "fpc_mhz", "judged", "phi_ua_per_um", "evaluate_current", "phib_ua_per_um",
    "evaluate_current_phib", "chain_run_id", "chain_passed", "q_phi_net_fc", "q_phib_net_fc", "e_vc_fj",
)


def within(value, bound):
    return "pass" if value <= bound else "fail"


def pool_columns(entry):
    item = entry.limits
    return {"rank": entry.rank, "tag": entry.tag, "rated_mhz": f"{item.rated_mhz:g}",
            "corner_mhz": f"{item.corner_mhz:g}", "floor_mhz": f"{item.floor_mhz:g}",
            "clock_load_ff": f"{item.charge_ff:.2f}"}


def result_rows(found, operating, currents, figures, runs):
    """One row per candidate and bench corner, the fast chain's figures on its ff row, and one per refused set."""
    rows = []
    run_ids = {run.tag: run.run_id for run in runs}
    for entry in found.candidates:
        for bench in operating.corners:
            params = dict(bench.params)
            row = dict.fromkeys(COLUMNS, "")
            row.update(pool_columns(entry), entry="candidate", sites=entry.sites, corner=bench.key,
                       corner_name=bench.corner.name, vdd_v=f"{params['vdd']:g}", vc_v=f"{params['vc']:g}",
                       fpc_mhz=f"{params['fpc'] / 1e6:g}", judged="yes" if bench.judged else "no")
            for name, figure in ROWS.items():
                text = f"{currents[(entry.tag, bench.key)][figure]:.4f}"
                row[figure] = text
                row[name] = within(float(text), operating.bounds[figure])
            if bench.key == "ff":
                chain = figures[entry.tag]
                row.update(chain_run_id=run_ids[entry.tag], chain_passed="pass" if chain.passed else "fail",
                           q_phi_net_fc=f"{chain.q_phi_net_fc:.3f}", q_phib_net_fc=f"{chain.q_phib_net_fc:.3f}",
                           e_vc_fj=f"{chain.e_vc_fj:.3f}")
            rows.append(row)
    for entry in found.refused:
        row = dict.fromkeys(COLUMNS, "")
        row.update(pool_columns(entry), entry="refused", reason=entry.reason)
        rows.append(row)
    return sorted(rows, key=lambda row: (int(row["rank"]), CORNER_ORDER.index(row["corner"]) if row["corner"] else 0))


def write_results(rows, path, command=COMMAND):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {command}; do not edit.\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def read_results(path):
    try:
        with open(path, newline="") as handle:
            if not handle.readline().startswith("# Generated by"):
                raise CandidateError(f"{path} does not start with the generator line")
            reader = csv.DictReader(handle)
            if tuple(reader.fieldnames or ()) != COLUMNS:
                raise CandidateError(f"{path}: columns differ from the study's")
            rows = list(reader)
    except OSError as error:
        raise CandidateError(f"cannot read {path}: {error}") from None
    if any(None in row or None in row.values() for row in rows):
        raise CandidateError(f"{path}: a row has more or fewer fields than the header")
    if not rows:
        raise CandidateError(f"{path} has no rows")
    return rows


# CHOICE
def figure_of(record, name, where):
    if name not in record:
        raise CandidateError(f"{where} has no {name}")
    value = record[name]
    try:
        found = float(value)
    except (TypeError, ValueError):
        raise CandidateError(f"{where} {name} is not a number: {value!r}") from None
    if isinstance(value, bool) or not math.isfinite(found) or found < 0:
        raise CandidateError(f"{where} {name} is not a current magnitude: {value!r}")
    return found


def choose(records, bounds, corners):
    """Tag of the first candidate by rank that meets every bound at every judged corner.

    records: mappings with tag, rank, corner and each figure of bounds, one for
    each candidate and judged corner (others are ignored).
    """
    if not bounds or not corners:
        raise CandidateError("no evaluate-current bound or judged corner to choose by")
    ranks, found = {}, {}
    for index, record in enumerate(records, start=1):
        where = f"record {index}"
        for name in ("tag", "rank", "corner"):
            if name not in record or record[name] in (None, ""):
                raise CandidateError(f"{where} has no {name}")
        tag, corner = str(record["tag"]), str(record["corner"])
        where = f"{tag} at {corner}"
        try:
            rank = int(record["rank"])
        except (TypeError, ValueError):
            raise CandidateError(f"{where}: rank is not a whole number: {record['rank']!r}") from None
        if ranks.setdefault(tag, rank) != rank:
            raise CandidateError(f"{tag} has ranks {ranks[tag]} and {rank}")
        if corner not in corners:
            continue
        if (tag, corner) in found:
            raise CandidateError(f"{where} appears twice")
        found[(tag, corner)] = {name: figure_of(record, name, where) for name in bounds}
    if not ranks:
        raise NoChoice("no candidate records to choose from")
    if len(set(ranks.values())) != len(ranks):
        raise CandidateError("two candidates share a rank")

    for tag in sorted(ranks, key=ranks.get):
        missing = [corner for corner in corners if (tag, corner) not in found]
        if missing:
            raise CandidateError(f"{tag} has no record at {missing[0]}")
        if all(found[(tag, corner)][name] <= bound for corner in corners for name, bound in bounds.items()):
            return tag
    raise NoChoice(f"no candidate meets {', '.join(bounds)} at {', '.join(corners)}")


# REPORT
def check_verdicts(rows, operating):
    """The file's verdicts must follow from its figures and the limits as they stand."""
    judged = {item.key: "yes" if item.judged else "no" for item in operating.corners}
    for row in rows:
        if row["entry"] != "candidate":
            continue
        where = f"{row['tag']} at {row['corner']}"
        if judged.get(row["corner"]) != row["judged"]:
            raise CandidateError(f"{where}: judged '{row['judged']}' does not follow from the limits")
        for name, figure in ROWS.items():
            if row[name] != within(figure_of(row, figure, where), operating.bounds[figure]):
                raise CandidateError(f"{where}: {name} '{row[name]}' does not follow from the limits; run again")


def check_chain(row):
    if not row["chain_run_id"] or row["chain_passed"] not in ("pass", "fail"):
        raise CandidateError(f"{row['tag']}: the fast chain has no run id or verdict")
    for name in CHAIN_FIGURES:
        try:
            value = float(row[name])
        except ValueError:
            raise CandidateError(f"{row['tag']}: the fast chain's {name} is not a number: {row[name]!r}") from None
        if not math.isfinite(value):
            raise CandidateError(f"{row['tag']}: the fast chain's {name} is not finite: {row[name]!r}")


def report(rows, operating, target=INVERTER):
    """Lines that give the pool, the refused sets, each candidate's figures and the choice, and the chosen tag."""
    if any(row["entry"] not in ("candidate", "refused") for row in rows):
        raise CandidateError("a row is neither a candidate nor a refused set")
    check_verdicts(rows, operating)
    conditions = operating.conditions
    candidates = [row for row in rows if row["entry"] == "candidate"]
    refused = [row for row in rows if row["entry"] == "refused"]
    if any(not row["reason"] for row in refused):
        raise CandidateError("a refused set has no reason")
    if any(not str(row["sites"]).isdigit() or int(row["sites"]) <= 0 for row in candidates):
        raise CandidateError("a candidate has no site count")
    bounds = ", ".join(f"{name} {figure} at most {operating.bounds[figure]:g}" for name, figure in ROWS.items())
    lines = [f"{target.name} at V_C source {conditions.source_vc:.2f} V, f_PC {conditions.fpc_mhz:g} MHz; {bounds} "
             f"at {', '.join(judged_corners(operating))}, all from the limits"]
    if target.bench != BENCH:
        lines.append(f"the bounds of the rows on {BENCH} are held on {target.bench}")

    lines.append(f"pool, {target.pool}, in the rating study's order:")
    seen = set()
    for row in candidates:
        if row["tag"] in seen:
            continue
        seen.add(row["tag"])
        allows = "no f_PC on the grid" if float(row["rated_mhz"]) == 0 else f"f_PC {row['rated_mhz']} MHz"
        lines.append(f"  {row['rank']} {row['tag']}: allows {allows}, limits {row['corner_mhz']} "
                     f"MHz at the corner's V_C and {row['floor_mhz']} MHz at the floor, clock load "
                     f"{row['clock_load_ff']} fF, {row['sites']} sites")
    lines.append("refused by the layout generator:" if refused else "refused by the layout generator: none")
    lines += [f"  {row['rank']} {row['tag']}: {row['reason']}" for row in refused]

    lines.append("evaluate current (uA per um) and fast chain:")
    for row in candidates:
        note = "" if row["judged"] == "yes" else ", reported only"
        lines.append(f"  {row['tag']} {row['corner']} ({row['corner_name']}, V_C {row['vc_v']} V): PHI "
                     f"{row['phi_ua_per_um']} {row['evaluate_current']}, PHIB {row['phib_ua_per_um']} "
                     f"{row['evaluate_current_phib']}{note}")
        if row["corner"] == "ff":
            check_chain(row)
            lines.append(f"  {row['tag']} fast chain {row['chain_run_id']}: {row['chain_passed']}, PHI net "
                         f"{row['q_phi_net_fc']} fC, PHIB net {row['q_phib_net_fc']} fC, V_C {row['e_vc_fj']} fJ "
                         f"per cycle")
    if {row["tag"] for row in candidates} != {row["tag"] for row in candidates if row["corner"] == "ff"}:
        raise CandidateError("a candidate has no fast chain")

    try:
        chosen = choose(candidates, operating.bounds, judged_corners(operating))
    except NoChoice as error:
        lines.append(f"chosen: none, {error}")
        return lines, None
    lines.append(f"chosen: {chosen}")
    return lines, chosen


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--stack", choices=sorted(TARGETS), default="inv", help="the inverter or the latch")
    parser.add_argument("--jobs", type=int, default=2, help=f"ngspice processes at once (1 to {MAX_JOBS})")
    parser.add_argument("--build", help="folder for the run folders (default build/candidates or build/lat_candidates)")
    parser.add_argument("--results", help="CSV file to write, or to read with --report (default study/candidates.csv "
                                          "or study/lat_candidates.csv)")
    parser.add_argument("--rating", default=str(rating.RESULTS), help="the rating study's results")
    parser.add_argument("--arrangement", default=str(lat_arrangement.RESULTS),
                        help="the latch arrangement study's results, the latch's pool")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--report", action="store_true", help="run nothing, report from the CSV")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    target = TARGETS[args.stack]
    build = Path(args.build or target.build)
    results_path = Path(args.results or target.results)

    try:
        found = operating(args.limits)
        if args.report:
            lines, chosen = report(read_results(results_path), found, target)
        else:
            pdk_root = os.environ.get("PDK_ROOT", "")
            if not pdk_root:
                raise CandidateError("PDK_ROOT is not set")
            rows = rating.read_results(args.rating)
            if target is LATCH:
                lat_arrangement.register()
                records = lat_arrangement.read_records(args.arrangement)
                entries = pool(latch_limits(records, rows, found.conditions), latch.cell_sites, table=latch_table)
                evaluations, runs = plan(entries.candidates, found, target, latch_table)
            else:
                entries = pool(sweep_limits(rows, found.conditions))
                evaluations, runs = plan(entries.candidates, found)
            currents, figures = simulate(evaluations, runs, found.conditions, build, pdk_root, args.jobs)
            results = result_rows(entries, found, currents, figures, runs)
            write_results(results, results_path, target.command)
            lines, chosen = report(read_results(results_path), found, target)
            build.mkdir(parents=True, exist_ok=True)
            (build / "summary.txt").write_text("\n".join(lines) + "\n")
    except (CandidateError, lat_arrangement.ArrangementError, rating.StudyError, ChainError, GeometryError, ValueError,
            OSError) as error:
        print(f"candidates: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if chosen is None:
        print("candidates: no candidate meets the evaluate-current rows", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
