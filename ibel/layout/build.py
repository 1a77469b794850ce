"""Generates the layout, GDS and LEF of each cell: python3 -m ibel.layout.build."""

import argparse
import os
import sys
from pathlib import Path

from ibel import circuits
from ibel.layout import inverter, latch, lef, magic, vctap
from ibel.layout.shapes import GeometryError

KITS = ("ihp-sg13g2",)

DRAWERS = {**{cell: inverter.draw for cell in inverter.MASTERS}, **{cell: latch.draw for cell in latch.MASTERS},
           **{cell: vctap.draw for cell in vctap.CELLS}}


def generate(cells, out, pdk_root, run_magic=True, sizes=None):
    out = Path(out)
    folders = {name: out / name for name in ("tcl", "mag", "gds", "lef")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    rc = magic.rcfile(pdk_root)
    for cell in cells:
        drawing = DRAWERS[cell](cell, sizes)
        script = folders["tcl"] / f"{cell}.tcl"
        script.write_text(magic.tcl(drawing, folders["mag"].resolve(), folders["gds"].resolve()))
        (folders["lef"] / f"{cell}.lef").write_text(lef.write(drawing))
        if run_magic:
            magic.run(script.resolve(), rc, folders["mag"], folders["tcl"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ibel.layout.build", description=__doc__)
    parser.add_argument("cells", nargs="*", default=sorted(DRAWERS))
    parser.add_argument("--out", default="build")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    parser.add_argument("--sizes", help="sizes table in place of cells/sizes.toml")
    parser.add_argument("--tcl-only", action="store_true", help="write Magic Tcl and LEF without running Magic")
    args = parser.parse_args(argv)

    if args.kit not in KITS:
        parser.exit(2, f"error: unknown kit '{args.kit}'; this generator draws for {', '.join(KITS)}\n")
    unknown = [cell for cell in args.cells if cell not in DRAWERS]
    if unknown:
        parser.exit(2, f"error: unknown cell '{unknown[0]}'; known cells: {', '.join(sorted(DRAWERS))}\n")
    if not args.pdk_root:
        parser.exit(2, "error: PDK_ROOT is not set and --pdk-root was not given\n")
    rc = magic.rcfile(args.pdk_root)
    if not rc.is_file():
        parser.exit(2, f"error: PDK path not found: {rc} (is PDK_ROOT right?)\n")

    try:
        sizes = circuits.load_sizes(args.sizes) if args.sizes else None
        generate(args.cells, args.out, args.pdk_root, run_magic=not args.tcl_only, sizes=sizes)
    except (GeometryError, RuntimeError, OSError) as error:
        parser.exit(1, f"error: {error}\n")


if __name__ == "__main__":
    sys.exit(main())
