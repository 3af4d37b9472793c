"""Mixed-mode K and mu of the amplifier from ngspice four-port S-parameters."""

import sys

import numpy as np
import skrf

from boltburst.waveforms import ScriptParser, WrdataError, print_figures, read_wrdata, record_path

SPARAM_FILE = "sparams.txt"
SPARAM_NAMES = tuple(f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5))

# judged span and the amplifier's band, Hz
SPAN_HZ = (1e9, 90e9)
BAND_HZ = (20e9, 32e9)
SPAN_TOLERANCE = 1e-6


class StabilityError(ValueError):
    """S-parameters that cannot be judged."""


def read_sparams(path):
    """Four-port skrf.Network from a wrdata file of the sixteen S vectors."""
    data = read_wrdata(path, SPARAM_NAMES, complex_values=True, scale="frequency", require_header=True)
    frequency = data.scale
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise StabilityError(f"{path}: frequencies must be positive and rising")
    s = np.empty((frequency.size, 4, 4), dtype=complex)
    for name in SPARAM_NAMES:
        _, row, column = name.split("_")
        s[:, int(row) - 1, int(column) - 1] = data[name]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def mixed_mode(network):
    """Sdd and Scc two-ports of a four-port ordered in_p, in_n, out_p, out_n."""
    if network.nports != 4:
        raise StabilityError(f"expected a four-port, got {network.nports} ports")
    mixed = network.copy()
    mixed.se2gmm(p=2)
    differential = skrf.Network(frequency=mixed.frequency, s=mixed.s[:, 0:2, 0:2], z0=mixed.z0[:, 0:2])
    common = skrf.Network(frequency=mixed.frequency, s=mixed.s[:, 2:4, 2:4], z0=mixed.z0[:, 2:4])
    return differential, common


def rollett_k(two_port):
    return two_port.stability


def mu_factor(two_port):
    """Edwards-Sinsky mu, looking into port 1: above 1 is unconditionally stable."""
    s = two_port.s
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    numerator = 1 - np.abs(s[:, 0, 0]) ** 2
    denominator = np.abs(s[:, 1, 1] - delta * np.conj(s[:, 0, 0])) + np.abs(s[:, 0, 1] * s[:, 1, 0])
    with np.errstate(divide="ignore"):
        return numerator / denominator


def _worst(frequency, values, name):
    if np.any(np.isnan(values)):
        raise StabilityError(f"{name} is NaN at some frequency")
    index = int(np.argmin(values))
    return float(values[index]), float(frequency[index])


def check_span(frequency, span=SPAN_HZ, band=BAND_HZ):
    """Refuse a sweep that leaves out part of the judged span or, with a band, holds no point in it."""
    low, high = span
    if frequency[0] > low * (1 + SPAN_TOLERANCE) or frequency[-1] < high * (1 - SPAN_TOLERANCE):
        raise StabilityError(f"the sweep runs from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz, "
                             f"not over {low / 1e9:g} to {high / 1e9:g} GHz")
    if band is not None and not np.any(in_band(frequency, band)):
        raise StabilityError(f"no point of the sweep lies in {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")


def in_band(frequency, band=BAND_HZ):
    low, high = band
    return (frequency >= low * (1 - SPAN_TOLERANCE)) & (frequency <= high * (1 + SPAN_TOLERANCE))


def band_inside(span, band=BAND_HZ):
    return span[0] <= band[0] and band[1] <= span[1]


def stability_figures(network, span=SPAN_HZ):
    """(name, value) pairs: each minimum and the frequency in GHz where it falls.

    Every point of the record is judged, and the record must cover the span. The in-band mu is given
    when the span holds the band.
    """
    frequency = network.frequency.f
    band = BAND_HZ if band_inside(span) else None
    check_span(frequency, span, band)
    differential, common = mixed_mode(network)
    frequency_ghz = frequency / 1e9
    figures = []
    for name, values in (
        ("k_min", rollett_k(differential)),
        ("mu_min", mu_factor(differential)),
        ("kcm_min", rollett_k(common)),
        ("mucm_min", mu_factor(common)),
    ):
        value, where = _worst(frequency_ghz, values, name)
        figures += [(name, value), (f"{name}_ghz", where)]
    least = min(figures[0::2], key=lambda figure: figure[1])
    figures += [("k_mu_min", least[1]), ("k_mu_min_ghz", dict(figures)[f"{least[0]}_ghz"])]

    # The least mu over 1 to 90 GHz often falls far below the band, so the band's own is printed too.
    if band is not None:
        inside = in_band(frequency, band)
        value, where = _worst(frequency_ghz[inside], mu_factor(differential)[inside], "mu_inband_min")
        figures += [("mu_inband_min", value), ("mu_inband_min_ghz", where)]
    return figures


def parse_span(text_low, text_high):
    try:
        low, high = float(text_low), float(text_high)
    except ValueError:
        raise StabilityError(f"span {text_low} {text_high} is not two numbers in Hz") from None
    if not 0 < low < high or not np.isfinite(high):
        raise StabilityError(f"span {text_low} {text_high} must rise from above zero")
    return low, high


def main(argv=None):
    parser = ScriptParser(prog="python3 -m boltburst.stability")
    parser.add_argument("--span", nargs=2, metavar=("LOW", "HIGH"), default=None,
                        help="judged span in Hz (default 1e9 90e9, with the 20 to 32 GHz band)")
    parser.add_argument("file", nargs="?", help="wrdata file of the sixteen S vectors (default "
                        f"$SIGNOFF_DIR/{SPARAM_FILE})")
    try:
        arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    except SystemExit as stop:
        return stop.code
    try:
        span = SPAN_HZ if arguments.span is None else parse_span(*arguments.span)
        path = record_path(arguments.file, SPARAM_FILE)
        figures = stability_figures(read_sparams(path), span)
    except (WrdataError, StabilityError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
