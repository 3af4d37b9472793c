"""Ring-down after a short kick: late over early peak-to-peak swing and the ringing frequency."""

import argparse
import sys

import numpy as np

from boltburst.waveforms import WrdataError, read_wrdata, record_path

RECORD = "kick.txt"
MODES = ("dm", "cm")
STEP = 0.01e-12

# A swing under this after the kick means the kick missed the node.
EARLY_FLOOR_V = 0.5e-3


class RingdownError(ValueError):
    """A record whose ring-down cannot be judged."""


def high_pass(values, smooth_points):
    """Values less their centred moving average, which takes out the slow recovery of the kicked node."""
    kernel = np.ones(smooth_points) / smooth_points
    return values - np.convolve(values, kernel, mode="same")


def ringing_frequency(values, floor_hz):
    """Frequency of the largest spectral peak of the slope above floor_hz, to 0.1 GHz.

    The slope turns the kick's step into a flat spectrum, on which the ringing is the peak. No taper
    is applied, because a well-damped ring is over within the first picoseconds of the record.
    """
    points = max(values.size, int(round(1 / (STEP * 0.1e9))))
    spectrum = np.abs(np.fft.rfft(np.gradient(values, STEP), n=points))
    frequency = np.fft.rfftfreq(points, STEP)
    above = frequency >= floor_hz
    if not np.any(above):
        raise RingdownError(f"no frequency above {floor_hz / 1e9:g} GHz in the record")
    return float(frequency[above][np.argmax(spectrum[above])])


def ringdown(time, values, early, late, window, smooth, floor_hz):
    """(early peak-to-peak in V, late over early, ringing frequency in Hz) of one record.

    The early swing is read as it stands, the kick's own step included. The late swing is read after
    the moving average is taken out, so the node's slow recovery from the kick's charge is not
    counted as ringing.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not early + window <= late:
        raise RingdownError("the late window must start after the early one ends")
    if time[0] > 0 or time[-1] < late + window + smooth / 2:
        raise RingdownError(f"the record runs from {time[0] * 1e12:g} to {time[-1] * 1e12:g} ps, "
                            f"not from 0 to {(late + window + smooth / 2) * 1e12:g} ps")
    uniform = np.arange(0.0, time[-1], STEP)
    raw = np.interp(uniform, time, values)
    ringing = high_pass(raw, int(round(smooth / STEP)))

    def inside(start):
        return (uniform >= start) & (uniform <= start + window)

    early_pp = float(np.ptp(raw[inside(early)]))
    if early_pp < EARLY_FLOOR_V:
        raise RingdownError(f"the kick moved the node by only {early_pp * 1e3:.3g} mV")
    late_pp = float(np.ptp(ringing[inside(late)]))
    span = (uniform >= early) & (uniform <= late + window)
    return early_pp, late_pp / early_pp, ringing_frequency(raw[span], floor_hz)


def ringdown_figures(path, early, late, window, smooth, floor_hz):
    data = read_wrdata(path, [f"v{mode}" for mode in MODES], scale="time", require_header=True)
    if np.any(np.diff(data.scale) <= 0):
        raise RingdownError(f"{path}: time must rise")
    figures = []
    for mode in MODES:
        early_pp, ratio, frequency = ringdown(data.scale, data[f"v{mode}"], early, late, window, smooth, floor_hz)
        figures += [(f"ring_{mode}_early_mv", early_pp * 1e3), (f"ring_{mode}_decay", ratio),
                    (f"ring_{mode}_ghz", frequency / 1e9)]
    return figures


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"error: {message}", file=sys.stderr)
        raise SystemExit(2)


def main(argv=None):
    parser = _Parser(prog="python3 -m boltburst.ringdown")
    parser.add_argument("--early", type=float, required=True, help="start of the early window, s")
    parser.add_argument("--late", type=float, required=True, help="start of the late window, s")
    parser.add_argument("--window", type=float, default=20e-12, help="length of each window, s")
    parser.add_argument("--smooth", type=float, default=1 / 90e9,
                        help="moving average taken out before the swing is read, s (default one period of 90 GHz)")
    parser.add_argument("--floor", type=float, default=45e9, help="lowest ringing frequency looked for, Hz")
    parser.add_argument("file", nargs="?", help=f"wrdata file of vdm and vcm (default $SIGNOFF_DIR/{RECORD})")
    try:
        arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    except SystemExit as stop:
        return stop.code
    try:
        for name in ("early", "late", "window", "smooth", "floor"):
            if not getattr(arguments, name) > 0:
                raise RingdownError(f"--{name} must be positive")
        path = record_path(arguments.file, RECORD)
        figures = ringdown_figures(path, arguments.early, arguments.late, arguments.window, arguments.smooth,
                                   arguments.floor)
    except (WrdataError, RingdownError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
