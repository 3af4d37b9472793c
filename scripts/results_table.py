#!/usr/bin/env python3
"""Merge the spec tables of `signoff sim` runs into one results table."""

import re
import sys
from pathlib import Path

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class TableError(ValueError):
    """A table that can't be read as signoff writes it."""


def split_cells(line):
    # An escaped pipe is text inside a cell, as in Markdown, and stays escaped for the merged table.
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path):
    rows = []
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no header")
    for number, line in enumerate(lines, start=1):
        if not (line.startswith("|") and line.endswith("|")):
            raise TableError(f"{path}: line {number} is not a table row")
        cells = split_cells(line)
        if len(cells) != len(HEADER):
            raise TableError(f"{path}: line {number} has {len(cells)} cells, expected {len(HEADER)}")
        if number == 1:
            if cells != HEADER:
                raise TableError(f"{path}: header {cells}")
        elif number == 2:
            if not all(set(cell) <= {"-", ":"} and cell for cell in cells):
                raise TableError(f"{path}: line 2 is not a rule")
        else:
            rows.append(cells)
    return rows


def merged(folder, config="boltburst"):
    tables = sorted(Path(folder).glob(f"{config}.sim.*/spec/table.md"))
    if not tables:
        raise TableError(f"{folder}: no {config}.sim.*/spec/table.md")
    rows = []
    for table in tables:
        bench = table.parent.parent.name.split(".sim.", 1)[1]
        rows.extend([bench] + cells for cells in read_table(table))
    return rows


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: results_table.py BUILD_SIGNOFF_FOLDER [CONFIG]", file=sys.stderr)
        return 2
    try:
        rows = merged(*argv[1:])
    except (OSError, TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("| Bench | " + " | ".join(HEADER) + " |")
    print("|" + "---|" * (len(HEADER) + 1))
    for row in rows:
        print("| " + " | ".join(row) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
