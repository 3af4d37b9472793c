#!/usr/bin/env python3
"""Merge the spec tables of `signoff sim` runs into one results table."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class TableError(ValueError):
    """A table or configuration that can't be read as signoff writes it."""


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
    """Rows of every CONFIG.sim.BENCH run under folder, bench by bench."""
    tables = sorted(Path(folder).glob(f"{config}.sim.*/spec/table.md"))
    if not tables:
        raise TableError(f"{folder}: no {config}.sim.*/spec/table.md")
    rows = []
    for table in tables:
        bench = table.parent.parent.name.split(".sim.", 1)[1]
        rows.extend([bench] + cells for cells in read_table(table))
    return rows


def config_rows(path, root):
    """[[spec]] entries of a configuration and of the files it includes, in signoff's order."""
    try:
        settings = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    included = settings.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += config_rows(Path(root) / name, root)
    return rows + settings.get("spec", [])


def bench_by_row(config, root="."):
    """{row text as the table prints it: bench} over a configuration's rows."""
    benches = {}
    for row in config_rows(config, root):
        if "name" not in row or "." not in row.get("figure", ""):
            raise TableError(f"{config}: a [[spec]] row lacks a name or a BENCH.NAME figure")
        text = (row.get("about") or row["name"]).replace("|", r"\|")
        bench = row["figure"].split(".", 1)[0]
        if benches.setdefault(text, bench) != bench:
            raise TableError(f"{config}: rows of {benches[text]} and {bench} print the same text {text!r}")
    return benches


def split_run(folder, config, root="."):
    """Rows of one `signoff sim` run of several benches, bench by bench as `merged` gives them."""
    benches = bench_by_row(config, root)
    rows = []
    for cells in read_table(Path(folder) / "spec" / "table.md"):
        if cells[0] not in benches:
            raise TableError(f"{folder}: no row of {config} prints {cells[0]!r}")
        rows.append([benches[cells[0]]] + cells)
    if not rows:
        raise TableError(f"{folder}: the table holds no row")
    return sorted(rows, key=lambda row: row[0])


def main(argv):
    parser = argparse.ArgumentParser(prog="results_table.py", description=__doc__)
    parser.add_argument("folder", help="build/signoff, or with --config one run's folder")
    parser.add_argument("name", nargs="?", default="boltburst", help="configuration whose runs are merged")
    parser.add_argument("--config", help="split one run of several benches by this configuration's rows")
    arguments = parser.parse_args(argv[1:])
    try:
        if arguments.config:
            rows = split_run(arguments.folder, arguments.config)
        else:
            rows = merged(arguments.folder, arguments.name)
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
