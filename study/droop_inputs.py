"""The droop bench's draw per gate against the rating study's droop rows, and the bench at the fast corner."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from ibel.char import corners as char_corners
from ibel.char.ngspice import ERROR
from study import chains, rating
from study.judge import MeasureError, parse_measures

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python3 -m study.droop_inputs"
CONFIG = ROOT / "signoff" / "boost.toml"
LIMITS = char_corners.LIMITS
DECK = ROOT / "benches" / "vc_droop.sp"
NETLISTS = ROOT / "build" / "extracted"
BUILD = ROOT / "build" / "droop_fast"
KIT = char_corners.KIT
BENCH = "vc_droop"
MONITOR = "boost_inv_1"
MINUTES = 10

# The kit's low-end extraction styles (lrhc, lrlc) give Metal3 73 mohm/sq.
# The bench's Via3 landings keep the tech LEF's 20 ohm per cut at the fast
# corner, which the same styles put at 5 ohm, so the fast droop is overstated.
FAST_METAL3_OHM_SQ = 0.073

FIGURES = ("vc_min_v", "vc_max_v", "vddp_drop_v", "vssp_rise_v")
ROUNDING = re.compile(r"rounded to ([0-9.]+) fC and ([0-9.]+) uA")


class InputError(RuntimeError):
    pass


# STUDY ROWS
def expected_runs():
    """{process: run id} of the droop rows that the study writes for the committed inverter."""
    try:
        requests = rating.droop_requests(chains.load_conditions())
    except (rating.StudyError, chains.ChainError, OSError, ValueError, KeyError) as error:
        raise InputError(f"cannot name the study's droop runs: {error}") from None
    return {run.corner: run.run_id for run, *_ in requests}


def study_number(row, column, run_id, path):
    text = row.get(column)
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError(f"{path}: {run_id} {column} is not a number: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise InputError(f"{path}: {run_id} {column} is not a positive number: {text!r}")
    return value


def droop_rows(path, run_ids):
    """{process: draw} with the charge in fC and the peak in uA, for every corner of run_ids.

    run_ids names each corner's chain at f_PC. Where that chain fails, the
    study also ran it down to its highest passing frequency, and the larger
    charge and the larger peak of the two runs are taken.
    """
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no results file {path}; run {rating.COMMAND} --part droop")
    try:
        rows = rating.read_results(path)
    except (rating.StudyError, csv.Error, UnicodeDecodeError, OSError) as error:
        raise InputError(f"cannot read {path}: {error}") from None

    by_id = {row["run_id"]: row for row in rows}
    found = {}
    for process, run_id in run_ids.items():
        row = by_id.get(run_id)
        if row is None:
            raise InputError(f"{path} holds no droop row {run_id} for corner {process}; "
                             f"run {rating.COMMAND} --part droop")
        # At the slow corner the reference's runs are the same chains as the droop part's
        same = [other for other in rows if other.get("stack") == row["stack"] and other.get("corner") == row["corner"]
                and other.get("vc_v") == row["vc_v"] and other.get("tag") == row["tag"]
                and other.get("mode") == row["mode"]]
        for other in same:
            if None in other or None in other.values():
                raise InputError(f"{path}: row {other['run_id']} does not hold one value per column")
        used = [row]
        if row["passed"] != "pass":
            lowest_fail = min(study_number(other, "freq_mhz", other["run_id"], path) for other in same
                              if other["passed"] != "pass")
            passing = [other for other in same if other["passed"] == "pass"
                       and study_number(other, "freq_mhz", other["run_id"], path) < lowest_fail]
            if not passing:
                raise InputError(f"{path}: {run_id} fails and no droop run of corner {process} passes below it; "
                                 f"run {rating.COMMAND} --part droop")
            used.append(max(passing, key=lambda other: float(other["freq_mhz"])))
        charges = [(study_number(other, "q_vddp_fc", other["run_id"], path), other["run_id"]) for other in used]
        peaks = [(study_number(other, "i_vddp_peak_ua", other["run_id"], path), other["run_id"]) for other in used]
        charge, charge_run = max(charges)
        peak, peak_run = max(peaks)
        found[process] = {
            "run_id": run_id,
            "charge_fc": charge,
            "charge_run": charge_run,
            "peak_ua": peak,
            "peak_run": peak_run,
            "passed": row["passed"],
            "logic_errors": row["logic_errors"],
        }
    return found


def triangle_base(charge, peak):
    """Base of a triangle of the given charge and peak current."""
    return 2 * charge / peak


# SIGNOFF CONFIGURATION
def limits_table(path=LIMITS):
    try:
        return chains.read_limits(path)
    except chains.ChainError as error:
        raise InputError(str(error)) from None


def signoff_corners(path=LIMITS):
    """{process: corner entry} of the specification's limits."""
    table = limits_table(path)
    found = {entry.get("process"): entry for entry in table.get("corner", [])}
    if "tt" not in found or "ss" not in found:
        raise InputError(f"{path} needs a typical (tt) and a slow (ss) corner")
    return found


def configured(path, names):
    """{corner name: (vddp_charge, vddp_peak)} of signoff's configuration, and the rounding steps in fC and uA."""
    path = Path(path)
    try:
        text = path.read_text()
        table = tomllib.loads(text)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"cannot read {path}: {error}") from None

    # The steps are stated in a comment that may wrap over several lines
    comments = " ".join(line.strip().lstrip("#").strip() for line in text.splitlines() if line.strip().startswith("#"))
    match = ROUNDING.search(comments)
    if not match:
        raise InputError(f"{path} states no rounding of vddp_charge and vddp_peak ('rounded to X fC and Y uA')")
    try:
        steps = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise InputError(f"{path}: the rounding '{match.group(0)}' is not two numbers") from None

    entries = {entry.get("name"): entry.get("params", {}) for entry in table.get("corner", [])}
    found = {}
    for name in names:
        if name not in entries:
            raise InputError(f"{path} has no [[corner]] {name}")
        values = []
        for key in ("vddp_charge", "vddp_peak"):
            value = entries[name].get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError(f"{path}: corner {name} sets no number {key} in params (found {value!r})")
            values.append(float(value))
        found[name] = tuple(values)
    return found, steps


def compare(rows, settings, steps, names):
    """Messages for every figure that the configuration sets further from the study than its rounding allows."""
    messages = []
    for process, name in names.items():
        row = rows[process]
        pairs = (("vddp_charge", settings[name][0] * 1e15, row["charge_fc"], steps[0], "fC"),
                 ("vddp_peak", settings[name][1] * 1e6, row["peak_ua"], steps[1], "uA"))
        for key, set_value, study_value, step, unit in pairs:
            # Rounding to a step moves a figure by at most half of it
            if abs(set_value - study_value) > step / 2 * (1 + 1e-9):
                source = row["charge_run"] if key == "vddp_charge" else row["peak_run"]
                messages.append(f"corner {name}: {key} is {set_value:.6g} {unit} in the configuration and "
                                f"{study_value:.6g} {unit} in the study ({source}), more than the rounding "
                                f"to {step:g} {unit} allows")
    return messages


# FAST CORNER DECK
def deck_body(text):
    """The deck without its title, comments and .end, which the assembled deck supplies."""
    lines = []
    for line in text.splitlines()[1:]:
        line = re.sub(r"\s\$\s.*$", "", line).rstrip()
        if not line or line.startswith("*") or line.lower() == ".end":
            continue
        if line.lower().startswith((".lib", ".include", ".inc ")):
            raise InputError(f"the deck loads its own models or cells ({line}); the fast deck supplies them")
        lines.append(line)
    return lines


def fast_params(rows, limits):
    """The fast corner's parameters: the typical corner's conditions with the fast V_C, the low-end Metal3 and the study's ff draw."""
    params = dict(limits["tt"].get("params", {}))
    params["vc"] = char_corners.FAST["vc"]
    ordered = {"vdd": char_corners.FAST["vdd"], **params, "metal3_ohm_sq": FAST_METAL3_OHM_SQ,
               "vddp_charge": rows["ff"]["charge_fc"] * 1e-15, "vddp_peak": rows["ff"]["peak_ua"] * 1e-6}
    return [f".param {name}={value:.6g}" for name, value in ordered.items()]


def fast_deck(corner, models, params, body):
    header = [f"* {BENCH} at {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C"]
    # The corner's parameters come again after the body, because ngspice
    # keeps the last definition and the deck holds its own defaults.
    return "\n".join(header + models + params + [".include cells.spice"] + body + params + [".end"]) + "\n"


def run_fast(rows, limits, netlists, build, pdk_root):
    """Runs the droop deck once at the fast corner; its figures, or InputError."""
    if not pdk_root:
        raise InputError("PDK_ROOT is not set and --pdk-root was not given")
    if shutil.which("ngspice") is None:
        raise InputError("ngspice is not on the path")
    kit_init = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit_init.is_file():
        raise InputError(f"no ngspice setup of {KIT} under {pdk_root}")
    monitor = Path(netlists) / f"{MONITOR}.spice"
    if not monitor.is_file() or f".subckt {MONITOR} " not in monitor.read_text(errors="replace"):
        raise InputError(f"no extracted {MONITOR} in {monitor}; run make extract")
    try:
        corner = char_corners.load(LIMITS)[char_corners.FAST["name"]]
        models = corner.model_lines(pdk_root)
    except (OSError, KeyError, ValueError) as error:
        raise InputError(f"cannot set up the fast corner: {error}") from None
    period = 1 / float(limits["tt"]["params"]["fpc"])
    base = triangle_base(rows["ff"]["charge_fc"] * 1e-15, rows["ff"]["peak_ua"] * 1e-6)
    if not base < period:
        raise InputError(f"the fast draw's triangle of {base * 1e12:.4g} ps does not fit in the period")

    # Run folder
    folder = Path(build) / corner.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(kit_init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    (folder / "cells.spice").write_text(f"* The cells of bench {BENCH}\n" + monitor.read_text())
    (folder / "run.sp").write_text(fast_deck(corner, models, fast_params(rows, limits), deck_body(DECK.read_text())))

    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")
    log = folder / "run.log"
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise InputError(f"ngspice ran past {MINUTES} minutes on {folder / 'run.sp'}") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    found = ERROR.search(text)
    if result.returncode != 0 or found:
        where = found.group(0).strip() if found else f"exit code {result.returncode}"
        raise InputError(f"ngspice failed on {folder / 'run.sp'} ({where}), see {log}")
    try:
        return parse_measures(text, FIGURES)
    except MeasureError as error:
        raise InputError(f"{log}: {error}") from None


def droop_rows_of_limits(path=LIMITS):
    """[(row name, figure, bound, sense)] of the specification rows on the droop bench."""
    table = limits_table(path)
    found = []
    for row in table.get("spec", []):
        bench, _, figure = row.get("figure", "").partition(".")
        if bench != BENCH:
            continue
        for sense in ("min", "max"):
            if sense in row:
                found.append((row["name"], figure, float(row[sense]), sense))
    if not found:
        raise InputError(f"{path} holds no row on {BENCH}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--results", default=str(rating.RESULTS), help="the study's results file")
    parser.add_argument("--config", default=str(CONFIG), help="signoff's configuration")
    parser.add_argument("--check", action="store_true", help="compare the typical and slow params with the study")
    parser.add_argument("--fast", action="store_true", help="run the droop deck at the fast corner")
    parser.add_argument("--netlists", default=str(NETLISTS))
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    args = parser.parse_args(argv)

    failed = False
    try:
        limits = signoff_corners()
        names = {process: limits[process]["name"] for process in ("tt", "ss")}
        rows = droop_rows(args.results, expected_runs())
        for process, row in rows.items():
            name = names.get(process, char_corners.FAST["name"])
            base = triangle_base(row["charge_fc"], row["peak_ua"]) * 1e3
            print(f"{name}: q_vddp {row['charge_fc']:.3f} fC ({row['charge_run']}), peak {row['peak_ua']:.2f} uA "
                  f"({row['peak_run']}), base {base:.1f} ps (chain at f_PC {row['run_id']} {row['passed']}, "
                  f"{row['logic_errors']} logic errors)")

        if args.check:
            settings, steps = configured(args.config, names.values())
            messages = compare(rows, settings, steps, names)
            for message in messages:
                print(f"FAIL {message}")
            print(f"check: {2 * len(names) - len(messages)} of {2 * len(names)} params follow the study")
            failed |= bool(messages)

        if args.fast:
            figures = run_fast(rows, limits, args.netlists, args.build, args.pdk_root)
            print(f"{char_corners.FAST['name']}: " + ", ".join(f"{name} = {figures[name]:.5g}" for name in FIGURES))
            for row, figure, bound, sense in droop_rows_of_limits():
                met = figures[figure] >= bound if sense == "min" else figures[figure] <= bound
                word = "at least" if sense == "min" else "at most"
                print(f"{'met' if met else 'NOT met'} {row} at {char_corners.FAST['name']}: "
                      f"{figure} {figures[figure]:.5g} ({word} {bound:g})")
                failed |= not met
    except InputError as error:
        print(f"droop_inputs: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
