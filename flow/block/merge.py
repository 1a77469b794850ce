import os
import sys

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech")


def fail(message):
    print(f"merge: {message}")
    sys.exit(1)


def main():
    for name in ("routed", "top", "lefs", "gds", "out"):
        if name not in globals():
            fail(f"-rd {name}=... is missing")
    technology = pya.Technology()
    technology.load(os.path.join(KIT, "sg13g2.lyt"))
    options = technology.load_layout_options
    options.lefdef_config.map_file = os.path.join(KIT, "sg13g2.map")
    options.lefdef_config.lef_files = [os.path.abspath(path) for path in lefs.split()]
    options.lefdef_config.read_lef_with_def = False

    layout = pya.Layout()
    layout.read(routed, options)
    if not layout.has_cell(top):
        fail(f"{routed} has no design {top}")
    main_index = layout.cell(top).cell_index()

    # DEF vias stay; every macro is emptied and filled from the GDS files
    for cell in layout.each_cell():
        if cell.cell_index() != main_index and not cell.name.startswith("VIA_"):
            cell.clear()
    for path in gds.split():
        if not os.path.isfile(path):
            fail(f"{path} does not exist")
        layout.read(path)

    result = pya.Layout()
    result.dbu = layout.dbu
    result.create_cell(top).copy_tree(layout.cell(main_index))
    empty = sorted(cell.name for cell in result.each_cell() if cell.is_empty() and not cell.name.startswith("VIA_"))
    if empty:
        fail(f"no layout for {', '.join(empty)}")
    result.write(out)
    print(f"merge: wrote {out} with {sum(1 for _ in result.each_cell())} cells")


main()
