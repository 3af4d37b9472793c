"""Ring-down after a short kick: late over early peak-to-peak swing and the ringing frequency."""

import sys

import numpy as np

from boltburst.waveforms import ScriptParser, WrdataError, print_figures, read_wrdata, record_path

RECORD = "kick.txt"
MODES = ("dm", "cm")
STEP = 0.01e-12

# A swing under this after the kick means the kick missed the node.
EARLY_FLOOR_V = 0.5e-3


class RingdownError(ValueError):
    """A record whose ring-down cannot be judged."""


def high_pass(values, smooth_points):
    """Values less their centred Hann-weighted average, which takes out the slow recovery of the kicked node.

    A Hann average over T passes nothing from 2/T up to within 3%, and it leaves no ripple that the
    peak search could take for a ring, as a plain moving average would.
    """
    kernel = np.hanning(smooth_points + 2)[1:-1]
    return values - np.convolve(values, kernel / kernel.sum(), mode="same")


def ringing_frequency(values, floor_hz, ceiling_hz):
    """Frequency of the largest spectral peak between floor_hz and ceiling_hz, to 0.1 GHz, or None.

    Only a local maximum counts, since a response with none there does not ring. No taper is applied,
    because a well-damped ring is over within the first picoseconds of the record.
    """
    points = max(values.size, int(round(1 / (STEP * 0.1e9))))
    spectrum = np.abs(np.fft.rfft(values, n=points))
    frequency = np.fft.rfftfreq(points, STEP)
    inside = np.flatnonzero((frequency >= floor_hz) & (frequency <= ceiling_hz))
    if inside.size < 3:
        raise RingdownError(f"no frequency from {floor_hz / 1e9:g} to {ceiling_hz / 1e9:g} GHz in the record")
    peaks = [index for index in inside[1:-1]
             if spectrum[index] > spectrum[index - 1] and spectrum[index] >= spectrum[index + 1]]
    if not peaks:
        return None
    return float(frequency[max(peaks, key=lambda index: spectrum[index])])


def ringdown(time, values, early, late, window, smooth, floor_hz, ceiling_hz=1e12):
    """(early peak-to-peak in V, late over early, ringing frequency in Hz or None) of one record.

    The early swing is read as it stands, the kick's own spike included. The late swing and the
    frequency are read after the moving average is taken out, so the node's slow recovery from the
    kick's charge is not counted as ringing.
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
    return early_pp, late_pp / early_pp, ringing_frequency(ringing[span], floor_hz, ceiling_hz)


def ringdown_figures(path, early, late, window, smooth, floor_hz, ceiling_hz=1e12):
    data = read_wrdata(path, [f"v{mode}" for mode in MODES], scale="time", require_header=True)
    if np.any(np.diff(data.scale) <= 0):
        raise RingdownError(f"{path}: time must rise")
    figures = []
    for mode in MODES:
        early_pp, ratio, frequency = ringdown(data.scale, data[f"v{mode}"], early, late, window, smooth, floor_hz,
                                              ceiling_hz)
        figures += [(f"ring_{mode}_early_mv", early_pp * 1e3), (f"ring_{mode}_decay", ratio)]
        if frequency is not None:
            figures.append((f"ring_{mode}_ghz", frequency / 1e9))
    return figures


def main(argv=None):
    parser = ScriptParser(prog="python3 -m boltburst.ringdown")
    parser.add_argument("--early", type=float, required=True, help="start of the early window, s")
    parser.add_argument("--late", type=float, required=True, help="start of the late window, s")
    parser.add_argument("--window", type=float, default=20e-12, help="length of each window, s")
    parser.add_argument("--smooth", type=float, default=2 / 90e9,
                        help="length of the average taken out before the late swing and the frequency are read, "
                        "s (default 2/90 GHz, which passes 90 GHz and up)")
    parser.add_argument("--floor", type=float, default=100e9, help="lowest ringing frequency looked for, Hz")
    parser.add_argument("--ceiling", type=float, default=1e12, help="highest ringing frequency looked for, Hz")
    parser.add_argument("file", nargs="?", help=f"wrdata file of vdm and vcm (default $SIGNOFF_DIR/{RECORD})")
    try:
        arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    except SystemExit as stop:
        return stop.code
    try:
        for name in ("early", "late", "window", "smooth", "floor", "ceiling"):
            if not getattr(arguments, name) > 0:
                raise RingdownError(f"--{name} must be positive")
        path = record_path(arguments.file, RECORD)
        if not arguments.floor < arguments.ceiling:
            raise RingdownError("--floor must lie below --ceiling")
        figures = ringdown_figures(path, arguments.early, arguments.late, arguments.window, arguments.smooth,
                                   arguments.floor, arguments.ceiling)
    except (WrdataError, RingdownError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
