"""ngspice wrdata files and harmonic phasors of transient records."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    """A wrdata file or record that cannot be used as it stands."""


def read_text(path, error=WrdataError):
    """A file's text; a missing or unreadable file raises `error` naming it."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{path}: cannot read ({problem})") from None


def record_path(file, default_name):
    """FILE when given, else `default_name` in $SIGNOFF_DIR, where signoff runs a bench's script."""
    if file:
        return Path(file)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WrdataError(f"no FILE given and SIGNOFF_DIR is not set (expected {default_name})")
    return Path(folder) / default_name


class ScriptParser(argparse.ArgumentParser):
    """Arguments of a bench script: a bad one prints the usage and "error: ..." and exits with 2."""

    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"error: {message}", file=sys.stderr)
        raise SystemExit(2)


def print_figures(figures):
    """Each (name, value) as signoff reads a bench's figures."""
    for name, value in figures:
        print(f"{name} = {value:.6g}")


@dataclass(frozen=True)
class WrData:
    scale_name: str | None
    scale: np.ndarray
    vectors: dict[str, np.ndarray]

    def __getitem__(self, name: str) -> np.ndarray:
        return self.vectors[name]


def read_wrdata(path, names, complex_values=False, scale=None, require_header=False):
    """Read a wr_singlescale file holding exactly the vectors in `names`, in order."""
    path = Path(path)
    names = [str(name) for name in names]
    if not names:
        raise WrdataError("no vector names given")
    width = 2 if complex_values else 1
    columns = 1 + width * len(names)

    lines = read_text(path).splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise WrdataError(f"{path}: empty file")

    # header
    first = lines[0].split()
    scale_name = None
    if first and not _is_number(first[0]):
        scale_name = first[0]
        expected = [name.lower() for name in names for _ in range(width)]
        found = [token.lower() for token in first[1:]]
        if scale_name.lower() in found:
            raise WrdataError(f"{path}: the scale repeats in the header, so wr_singlescale was not set")
        if found != expected:
            raise WrdataError(f"{path}: header names {first[1:]}, expected {expected}")
        if scale is not None and scale_name.lower() != scale.lower():
            raise WrdataError(f"{path}: scale is {scale_name}, expected {scale}")
        lines = lines[1:]
    elif require_header:
        raise WrdataError(f"{path}: no header line (set wr_vecnames before wrdata)")
    if not lines:
        raise WrdataError(f"{path}: header but no data")

    # data rows
    first_line = 2 if scale_name is not None else 1
    rows = np.empty((len(lines), columns))
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) != columns:
            raise WrdataError(f"{path}: line {first_line + index} has {len(tokens)} columns, expected {columns}")
        try:
            rows[index] = [float(token) for token in tokens]
        except ValueError:
            raise WrdataError(f"{path}: line {first_line + index} is not all numbers") from None
    if not np.all(np.isfinite(rows)):
        raise WrdataError(f"{path}: holds NaN or infinite values")
    scale_values = rows[:, 0]
    if np.any(np.diff(scale_values) < 0):
        raise WrdataError(f"{path}: scale goes backwards (more than one run in one file?)")

    vectors = {}
    for position, name in enumerate(names):
        start = 1 + width * position
        if complex_values:
            vectors[name] = rows[:, start] + 1j * rows[:, start + 1]
        else:
            vectors[name] = rows[:, start].copy()
    return WrData(scale_name, scale_values, vectors)


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _window(time, values, f0, cycles):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise WrdataError("time and values must be one-dimensional and of equal length")
    if time.size < 2:
        raise WrdataError("record has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WrdataError("record holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise WrdataError("time goes backwards")
    if not f0 > 0:
        raise WrdataError(f"f0 must be positive, got {f0}")
    if int(cycles) != cycles or cycles < 1:
        raise WrdataError(f"cycles must be a whole number of at least 1, got {cycles}")

    period = 1.0 / f0
    end = time[-1]
    start = end - cycles * period
    # Allow a part-per-million of a period for the rounding in ngspice's time points.
    if time[0] > start + 1e-6 * period:
        held = (end - time[0]) / period
        raise WrdataError(f"record holds {held:.3f} cycles of {f0:g} Hz, {cycles} asked")

    inside = time > start
    window_time = np.concatenate(([start], time[inside]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[inside]))
    return window_time, window_values, cycles * period


def _segment_weights(c):
    # Integrals over s in [0, 1] of exp(c s) and of s exp(c s), series near zero.
    c = np.asarray(c, dtype=complex)
    whole = np.empty_like(c)
    ramp = np.empty_like(c)
    small = np.abs(c) < 0.05
    large = ~small
    cl = c[large]
    whole[large] = np.expm1(cl) / cl
    ramp[large] = (np.exp(cl) * (cl - 1) + 1) / cl**2
    cs = c[small]
    term = np.ones_like(cs)
    whole_sum = np.zeros_like(cs)
    ramp_sum = np.zeros_like(cs)
    factorial = 1.0
    for n in range(10):
        if n:
            term = term * cs
            factorial *= n
        whole_sum += term / (factorial * (n + 1))
        ramp_sum += term / (factorial * (n + 2))
    whole[small] = whole_sum
    ramp[small] = ramp_sum
    return whole, ramp


def phasor(time, values, f0, harmonic, cycles=2):
    """Phasor at harmonic k of f0 over the last `cycles` whole periods.

    The samples are joined by straight lines and the Fourier integral of that
    piecewise-linear signal is taken exactly, so ngspice's uneven time steps
    need no resampling.
    """
    if int(harmonic) != harmonic or harmonic < 1:
        raise WrdataError(f"harmonic must be a whole number of at least 1, got {harmonic}")
    window_time, window_values, span = _window(time, values, f0, cycles)
    beta = 2 * np.pi * harmonic * f0
    step = np.diff(window_time)
    left = window_values[:-1]
    right = window_values[1:]
    whole, ramp = _segment_weights(-1j * beta * step)
    start_phase = np.exp(-1j * beta * window_time[:-1])
    integral = np.sum(step * start_phase * (left * (whole - ramp) + right * ramp))
    return complex(2.0 * integral / span)


def cycle_average(time, values, f0, cycles=2):
    """Mean over the last `cycles` whole periods (for DC power)."""
    window_time, window_values, span = _window(time, values, f0, cycles)
    step = np.diff(window_time)
    return float(np.sum(step * (window_values[:-1] + window_values[1:])) / (2.0 * span))
