#!/usr/bin/env python3
"""Check that every bench run of a sign-off simulated the drawn cells from their extraction."""

import argparse
import sys
from pathlib import Path


def runs(folder):
    """The cells file of each bench run under a sign-off folder."""
    return sorted((folder / "spec").glob("*/*/cells.spice"))


def holds_cells(cells_file):
    """False for a run that simulates no cell at all, such as a logic bench."""
    with open(cells_file) as lines:
        return any(line.split()[:1] == [".subckt"] for line in lines)


def extracted(cells_file, cell):
    """True when the run's cells file carries the cell as extracted by Magic."""
    heading = f"* {cell}, extracted by Magic"
    with open(cells_file) as lines:
        return any(line.strip() == heading for line in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="sign-off folder, such as build/signoff/nowel")
    parser.add_argument("cells", nargs="+", help="cells that must be extracted in every run")
    args = parser.parse_args(argv)

    every = runs(args.folder)
    found = [path for path in every if holds_cells(path)]
    if not found:
        print(f"check_extracted: no bench runs with cells under {args.folder}", file=sys.stderr)
        return 1
    if len(found) < len(every):
        print(f"{args.folder.name}: {len(every) - len(found)} runs simulate no cells")

    status = 0
    for cell in args.cells:
        schematic = [path for path in found if not extracted(path, cell)]
        print(f"{args.folder.name}: {cell} extracted in {len(found) - len(schematic)} of {len(found)} runs")
        for path in schematic:
            print(f"  from its schematic: {path.parent}", file=sys.stderr)
        status |= bool(schematic)
    return status


if __name__ == "__main__":
    sys.exit(main())
