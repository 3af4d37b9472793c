"""Damping of the resonances seen in a node's driving-point impedance, from ngspice AC records.

A natural frequency of the circuit is a pole of the impedance at any node that it reaches, so it
shows as a peak of |Z|. Near the peak the admittance is nearly linear in s, and one Newton step from
the peak finds its zero s = sigma + j omega. A positive sigma is a growing mode, even where K and mu
at the ports, which assume a circuit that is stable with its terminations, see nothing.
"""

import sys

import numpy as np

from boltburst.stability import StabilityError, check_span, parse_span
from boltburst.waveforms import ScriptParser, WrdataError, print_figures, read_wrdata, record_path

RECORDS = ("z_emitter_dm.txt", "z_emitter_cm.txt", "z_base_dm.txt", "z_base_cm.txt")
VECTOR = "z"


def read_impedance(path):
    """Frequency in Hz and complex Z from a wrdata file of the one vector z."""
    data = read_wrdata(path, [VECTOR], complex_values=True, scale="frequency", require_header=True)
    frequency = data.scale
    if frequency.size < 3:
        raise StabilityError(f"{path}: fewer than three frequencies")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise StabilityError(f"{path}: frequencies must be positive and rising")
    impedance = data[VECTOR]
    if np.any(impedance == 0):
        raise StabilityError(f"{path}: Z is zero at some frequency")
    return frequency, impedance


def resonances(frequency, impedance):
    """(frequency in Hz, damping ratio) of each interior peak of |Z|; a negative ratio grows."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    admittance = 1 / np.asarray(impedance, dtype=complex)
    magnitude = np.abs(admittance)
    found = []
    for index in range(1, omega.size - 1):
        if not (magnitude[index] < magnitude[index - 1] and magnitude[index] <= magnitude[index + 1]):
            continue
        slope = (admittance[index + 1] - admittance[index - 1]) / (omega[index + 1] - omega[index - 1])
        # dY/ds = -j dY/domega, so the step from s = j omega is +j Y/(dY/domega)
        zero = 1j * omega[index] - 1j * admittance[index] / slope
        found.append((zero.imag / (2 * np.pi), float(-zero.real / abs(zero))))
    return found


def node_figures(records, span):
    """(name, value) pairs over every record: the resonance count, those that grow, the least damping."""
    every = []
    for path in records:
        frequency, impedance = read_impedance(path)
        check_span(frequency, span, band=None)
        every += resonances(frequency, impedance)
    figures = [("node_resonances", len(every)), ("node_modes_growing", sum(zeta < 0 for _, zeta in every))]
    if every:
        where, zeta = min(every, key=lambda resonance: resonance[1])
        figures += [("node_damping_min", zeta), ("node_damping_min_ghz", where / 1e9)]
    return figures


def main(argv=None):
    parser = ScriptParser(prog="python3 -m boltburst.node_modes")
    parser.add_argument("--span", nargs=2, metavar=("LOW", "HIGH"), required=True, help="judged span in Hz")
    parser.add_argument("files", nargs="*", help=f"impedance records (default {' '.join(RECORDS)} in $SIGNOFF_DIR)")
    try:
        arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    except SystemExit as stop:
        return stop.code
    try:
        span = parse_span(*arguments.span)
        paths = arguments.files or [record_path(None, name) for name in RECORDS]
        figures = node_figures(paths, span)
    except (WrdataError, StabilityError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
