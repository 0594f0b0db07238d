"""Layout reading for the rule scripts"""

import argparse
import os
import sys

import klayout.db as db


class CannotRun(Exception):
    """The check cannot run on this input."""


def cannot_run(check, message):
    """Report why the check cannot run and exit 2."""
    print(f"{check}: cannot run: {message}", file=sys.stderr)
    sys.exit(2)


def open_from_command_line(check, description):
    """Read the layout and cell named on the command line, or exit 2."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args()

    print(f"reading {args.gds}", flush=True)
    try:
        return load(args.gds, args.cell)
    except CannotRun as error:
        cannot_run(check, str(error))


def load(path, cell_name):
    """Read a layout file and return it with the cell to check."""
    if not os.path.isfile(path):
        raise CannotRun(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CannotRun(f"cannot read {path}: {error}") from error

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CannotRun(f"no cell {cell_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise CannotRun(f"no cell in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CannotRun(f"several top cells in {path} ({names}), name one with --cell")
    return layout, tops[0]


def region(layout, cell, layer):
    """Flatten one layer of the cell into a region."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))
