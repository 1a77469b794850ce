"""One ngspice process on one thread, and the columns it writes."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from ibel.char.corners import KIT

ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|"
    r"unable to open|could not find|undefined parameter|too (few|many) parameters|singular matrix", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


def spiceinit(pdk_root):
    """One thread, and the kit's compiled device models."""
    models = sorted((Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not models:
        raise SpiceError(f"no OSDI models of {KIT} under {pdk_root}")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in models)]) + "\n"


def run(deck, folder, pdk_root, name="deck", minutes=20):
    """Runs a deck in its own folder; any error line, a non-zero exit or a time-out fails."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on the path")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT, SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment, stdin=subprocess.DEVNULL, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {minutes} minutes on {folder / name}.sp") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if result.returncode != 0 or found:
        where = found.group(0).strip() if found else f"exit code {result.returncode}"
        raise SpiceError(f"ngspice failed on {folder / name}.sp ({where}), see {folder / name}.log")
    return log


def columns(path, names, stop):
    """{name: column} of a wrdata file written with wr_singlescale; the run must reach stop."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}")
    try:
        values = np.array(path.read_text().split(), dtype=float)
    except ValueError as error:
        raise SpiceError(f"{path} holds something that is not a number ({error})") from None
    width = 1 + len(names)
    if values.size == 0 or values.size % width:
        raise SpiceError(f"{path} does not hold {width} columns")
    table = values.reshape(-1, width)
    if not np.isfinite(table).all():
        raise SpiceError(f"{path} holds a value that is not finite")
    time = table[:, 0]
    if time[-1] < stop * (1 - 1e-6) or (np.diff(time) <= 0).any():
        raise SpiceError(f"{path} stops at {time[-1] * 1e9:.4g} ns, short of {stop * 1e9:.4g} ns, or runs backwards")
    found = {"time": time}
    for at, name in enumerate(names):
        found[name] = table[:, at + 1]
    return found
