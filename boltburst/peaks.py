"""Peak collector current per Nx of every HBT, from the large-signal record."""

import argparse
import sys

import numpy as np

from boltburst.devices import DEVICES
from boltburst.waveforms import WrdataError, read_wrdata, record_path

PEAKS_FILE = "collector_currents.txt"
VECTORS = tuple(f"ic_{device}" for device in DEVICES)


class PeakError(ValueError):
    """A current record or device size that cannot be judged."""


def parse_nx(items):
    """{'stage': 10, ...} from ['stage=10', ...]."""
    sizes = {}
    for item in items:
        group, separator, text = item.partition("=")
        if not separator or not group:
            raise PeakError(f"--nx {item!r} is not GROUP=NX")
        try:
            value = int(text)
        except ValueError:
            raise PeakError(f"--nx {item!r}: Nx must be a whole number") from None
        if value < 1:
            raise PeakError(f"--nx {item!r}: Nx must be at least 1")
        if group in sizes:
            raise PeakError(f"--nx gives {group} twice")
        sizes[group] = value
    return sizes


def peaks_per_nx(currents, sizes):
    """Peak current per Nx in mA for each device, keyed by device name."""
    peaks = {}
    for device, values in currents.items():
        group = device.split("_", 1)[0]
        if group not in sizes:
            raise PeakError(f"no Nx given for {device} (--nx {group}=N)")
        peak = float(np.max(values))
        if not peak > 0:
            raise PeakError(f"{device} never carries a positive collector current (sign or probe wrong?)")
        peaks[device] = 1e3 * peak / sizes[group]
    if not peaks:
        raise PeakError("no device in the record")
    return peaks


def read_peaks(path, sizes):
    data = read_wrdata(path, VECTORS, scale="time", require_header=True)
    return peaks_per_nx({device: data[f"ic_{device}"] for device in DEVICES}, sizes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m boltburst.peaks",
                                     description="Peak collector current per Nx of every HBT.")
    parser.add_argument("file", nargs="?")
    parser.add_argument("--nx", action="append", required=True, help="GROUP=NX, for example stage=10")
    arguments = parser.parse_args(argv)

    try:
        sizes = parse_nx(arguments.nx)
        peaks = read_peaks(record_path(arguments.file, PEAKS_FILE), sizes)
    except (WrdataError, PeakError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for device, value in peaks.items():
        print(f"ic_peak_ma_per_nx_{device} = {value:.6g}")
    print(f"ic_peak_ma_per_nx = {max(peaks.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
