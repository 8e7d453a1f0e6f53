import argparse
import sys
from pathlib import Path

import klayout.db as db


def stream(definition, lefs, layer_map, cells_gds, top, output):
    """The routed DEF as GDS, with each cell's abstract replaced by its own layout."""
    for path in (definition, layer_map, cells_gds, *lefs):
        if not Path(path).is_file():
            raise SystemExit(f"stream: no file {path}")
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map)
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2  # macros as empty cells, filled from the cell GDS below

    layout = db.Layout()
    layout.read(str(definition), options)
    if layout.cell(top) is None:
        raise SystemExit(f"stream: {definition} holds no cell {top}")
    layout.read(str(cells_gds))

    # EVERY PLACED CELL DRAWN
    block = layout.cell(top)
    empty = sorted(layout.cell(index).name for index in block.called_cells() if layout.cell(index).is_empty())
    if empty:
        raise SystemExit(f"stream: no layout for {', '.join(empty)}")

    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(top).copy_tree(block)
    result.write(str(output))


def main(argv=None):
    parser = argparse.ArgumentParser(description="stream a routed DEF to GDS with the cells' own layout")
    parser.add_argument("definition", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--map", required=True, type=Path)
    parser.add_argument("--cells", required=True, type=Path, help="GDS holding every cell of the block")
    parser.add_argument("--lef", nargs="+", required=True, type=Path)
    args = parser.parse_args(argv)
    stream(args.definition, args.lef, args.map, args.cells, args.top, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
