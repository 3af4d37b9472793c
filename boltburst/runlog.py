"""Figures that a bench printed as `name = value` lines in its log."""

import re
from pathlib import Path

import numpy as np

from boltburst.waveforms import read_text

NAME = re.compile(r"[A-Za-z_]\w*")


class RunLogError(ValueError):
    """A log whose figures can't be read."""


def read_figures(path):
    """Every `name = value` line of a log, by name.

    Lines with more after the value (ngspice's measure reports) are not figures. A name
    printed twice, a value that is not a finite number, or an error line stops the read.
    """
    path = Path(path)
    text = read_text(path, RunLogError)

    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if tokens and tokens[0].lower().rstrip(":") == "error":
            raise RunLogError(f"{path}: line {number} reports an error: {line.strip()}")
        if len(tokens) != 3 or tokens[1] != "=" or not NAME.fullmatch(tokens[0]):
            continue
        name, value = tokens[0], tokens[2]
        try:
            number_value = float(value)
        except ValueError:
            raise RunLogError(f"{path}: line {number}: {name} = {value} is not a number") from None
        if not np.isfinite(number_value):
            raise RunLogError(f"{path}: line {number}: {name} = {value} is not finite")
        if name in figures:
            raise RunLogError(f"{path}: line {number}: {name} is printed twice")
        figures[name] = number_value
    return figures
