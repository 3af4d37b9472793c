#!/usr/bin/env python3
"""Settling after enable, model against transistors, per corner, from the wake-check run folders."""

import sys
from pathlib import Path

from boltburst import runlog

CONFIG = "wake_check"
FIGURES = ("settle_ns", "gain_settle_ns", "phase_settle_ns", "gain_final_db", "phase_final_deg")

# The model holds only once every collector current is within 20% of final, and counts
# nothing as settled before that, so its validity start is printed beside the figures.
MODEL_ONLY = ("valid_ns",)

# bench and the log in each run folder that holds its figures
SOURCES = {"model": ("wake", "command.log"), "transistors": ("wake_carrier", "post.log")}


class TableError(ValueError):
    """A run folder without the figures the table needs."""


def read_figures(path):
    try:
        return runlog.read_figures(path)
    except runlog.RunLogError as error:
        raise TableError(str(error)) from None


def corner_figures(folder, corner):
    """{figure: {source: value}} for one corner, every figure from both benches and the model's own."""
    table = {name: {} for name in FIGURES + MODEL_ONLY}
    for source, (bench, log) in SOURCES.items():
        path = Path(folder) / f"{CONFIG}.sim.{bench}" / "spec" / bench / corner / log
        figures = read_figures(path)
        names = FIGURES + (MODEL_ONLY if source == "model" else ())
        missing = [name for name in names if name not in figures]
        if missing:
            raise TableError(f"{path}: no {', '.join(missing)}")
        for name in names:
            table[name][source] = figures[name]
    return table


def main(argv):
    if len(argv) != 3:
        print("usage: wake_check_table.py BUILD_SIGNOFF_FOLDER CORNER[,CORNER...]", file=sys.stderr)
        return 2
    folder, corners = argv[1], [corner for corner in argv[2].split(",") if corner]
    if not corners:
        print("error: no corner given", file=sys.stderr)
        return 2
    rows = []
    failed = False
    for corner in corners:
        try:
            table = corner_figures(folder, corner)
        except TableError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        for name in FIGURES:
            model, transistors = table[name]["model"], table[name]["transistors"]
            difference = transistors - model
            if name.endswith("_deg"):
                difference = (difference + 180) % 360 - 180
            rows.append((corner, name, f"{model:.4g}", f"{transistors:.4g}", f"{difference:+.3g}"))
        for name in MODEL_ONLY:
            rows.append((corner, name, f"{table[name]['model']:.4g}", "", ""))

    print("| Corner | Figure | Model | Transistors | Difference |")
    print("|---|---|---|---|---|")
    for row in rows:
        print("| " + " | ".join(row) + " |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
