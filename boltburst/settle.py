"""Settling time of bias currents after an enable edge."""

import argparse
import sys

import numpy as np

from boltburst.devices import DEVICES
from boltburst.waveforms import WrdataError, read_text, read_wrdata, record_path

RECORD_FILE = "enable_currents.txt"
PIN = "v(tx_en)"


class SettleError(ValueError):
    """A record that can't give a settling time."""


def edge_time(time, pin, which="first"):
    """First or last rising crossing of half the pin's final level."""
    level = 0.5 * pin[-1]
    if level <= 0:
        raise SettleError("the enable pin ends low, so there is no rising edge")
    rising = np.nonzero((pin[1:] >= level) & (pin[:-1] < level))[0] + 1
    if rising.size == 0:
        raise SettleError("the enable pin never crosses half its final level from below")
    index = rising[0] if which == "first" else rising[-1]
    t0, t1, v0, v1 = time[index - 1], time[index], pin[index - 1], pin[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settling_time(time, current, start, band=0.02, final_ns=20.0):
    """Time from `start` until `current` stays within `band` of its final value."""
    window = time >= time[-1] - final_ns * 1e-9
    if np.count_nonzero(window) < 2 or time[-1] - start < 2 * final_ns * 1e-9:
        raise SettleError("the record is too short after the edge for a final value")
    final = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    if abs(final) < 1e-9:
        raise SettleError("the final current is zero, so a relative band has no meaning")
    outside = np.nonzero((time >= start) & (np.abs(current - final) > band * abs(final)))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        return time[-1] - start
    return time[last + 1] - start


def read_record(path, devices=DEVICES):
    """The enable pin and each device's current, found by name in the record's header."""
    header = read_text(path, SettleError).split("\n", 1)[0].split()
    names = [name.lower() for name in header[1:]]
    wanted = [PIN, *devices]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise SettleError(f"{path}: no {', '.join(missing)} in the header {header[1:]}")
    unknown = [name for name in names if name not in wanted]
    if unknown or len(names) != len(set(names)):
        raise SettleError(f"{path}: unexpected or repeated vectors {unknown or names} in the header")
    data = read_wrdata(path, names, scale="time", require_header=True)
    return data.scale, data[PIN], {name: data[name] for name in devices}


def settle_figures(time, pin, currents, band=0.02, which="first"):
    start = edge_time(time, pin, which)
    times = {name: settling_time(time, current, start, band) for name, current in currents.items()}
    worst = max(times, key=times.get)
    return times, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m boltburst.settle",
                                     description="Settling time of currents after enable.")
    parser.add_argument("file", nargs="?")
    parser.add_argument("--band", type=float, default=0.02, help="relative band (default 0.02)")
    parser.add_argument("--edge", choices=["first", "last"], default="first",
                        help="settle from the first or the last rising edge of the pin")
    arguments = parser.parse_args(argv)
    try:
        time, pin, currents = read_record(record_path(arguments.file, RECORD_FILE))
        times, worst = settle_figures(time, pin, currents, arguments.band, arguments.edge)
    except (WrdataError, SettleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in times.items():
        print(f"settle_{name}_ns = {value * 1e9:.4g}")
    print(f"settle_ns = {times[worst] * 1e9:.4g}")
    print(f"slowest device: {worst}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
