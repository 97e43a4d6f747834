#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stream.py : block GDS from the DEF with the cells' own GDS
# ---------------------------------------------------------------------------
import argparse
import os
import sys

import klayout.db as kdb


def fail(message):
    print(f"stream: {message}", file=sys.stderr)
    sys.exit(1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="block GDS from DEF and cell GDS")
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--lef", nargs="+", required=True, help="technology LEF first")
    parser.add_argument("--map", required=True, help="the kit's DEF layer map")
    parser.add_argument("--gds", nargs="+", required=True, help="GDS of every placed cell")
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    for path in [args.def_file, args.map, *args.lef, *args.gds]:
        if not os.path.isfile(path):
            fail(f"{path}: no such file")

    # DEF through the LEF abstracts, then every macro replaced by its GDS
    options = kdb.LoadLayoutOptions()
    lefdef = options.lefdef_config
    lefdef.map_file = os.path.abspath(args.map)
    lefdef.lef_files = [os.path.abspath(path) for path in args.lef]
    lefdef.read_lef_with_def = False
    lefdef.macro_resolution_mode = 2
    lefdef.macro_layout_files = [os.path.abspath(path) for path in args.gds]

    layout = kdb.Layout()
    layout.read(args.def_file, options)

    top = layout.cell(args.top)
    if top is None:
        fail(f"{args.def_file}: no top cell {args.top}")
    masters = {layout.cell(index).name for index in top.each_child_cell()}
    empty = sorted(name for name in masters
                   if layout.cell(name).bbox().empty())
    if empty:
        fail(f"cells with no layout: {', '.join(empty)}")

    layout.write(args.out)
    print(f"stream: {args.out}, {top.child_instances()} placements of {len(masters)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
