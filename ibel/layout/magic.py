"""Magic Tcl for a drawing, and Magic in batch to write .mag and GDS."""

import os
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

# Diffusion, poly and metal go down before the contacts and vias that join them
PAINT_ORDER = ("nwell", "psd", "nsd", "ndiff", "pdiff", "poly", "m1", "m2", "m3", "m4",
               "psc", "nsc", "ndc", "pdc", "pc", "via1", "via2", "via3")


def microns(value):
    return f"{value / 1000:.3f}um"


def box(rect):
    return f"box values {microns(rect.x0)} {microns(rect.y0)} {microns(rect.x1)} {microns(rect.y1)}"


def tcl(drawing, mag_dir, gds_dir):
    lines = [
        "tech lambda 1 2",
        "snap internal",
        f"cellname create {drawing.name}",
        f"load {drawing.name} -silent",
        "box values 0 0 0 0",
    ]
    unknown = {rect.layer for rect in drawing.rects} - set(PAINT_ORDER)
    if unknown:
        raise ValueError(f"{drawing.name}: no paint order for layers {sorted(unknown)}")
    for layer in PAINT_ORDER:
        for rect in drawing.rects:
            if rect.layer == layer:
                lines += [box(rect), f"paint {layer}"]

    # PORTS
    for index, (name, rect) in enumerate(drawing.labels, start=1):
        pin = next(pin for pin in drawing.pins if pin.name == name)
        lines += [
            box(rect),
            f"label {name} center {rect.layer}",
            f"port make {index}",
            f"port {name} class {pin.direction.lower() if pin.direction != 'INOUT' else 'bidirectional'}",
            f"port {name} use {pin.use.lower()}",
        ]

    lines += [
        f"box values 0 0 {microns(drawing.width)} {microns(drawing.height)}",
        "property FIXED_BBOX [box values]",
        f"cd {mag_dir}",
        f"save {drawing.name}",
        f"gds write {Path(gds_dir) / drawing.name}.gds",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def rcfile(pdk_root):
    return Path(pdk_root) / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"


def run(script, rc, workdir, log_dir):
    """Runs Magic on a script; a nonzero exit or an error line fails."""
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
        cwd=workdir, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL,
        env={**os.environ, "MAGIC_NOGUI": "1"},
    )
    log = result.stdout + result.stderr
    (Path(log_dir) / (Path(script).stem + ".log")).write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith(("error", "unknown", "unrecognized", "bad", "invalid"))]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"magic failed on {script} (exit {result.returncode}): {'; '.join(errors[:5]) or log[-400:]}")
    return log
