"""Continuous-mode Class-F-1 terminations at the power stage's collectors."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from boltburst.waveforms import WrdataError, cycle_average, phasor, read_wrdata, record_path

BANDS_HZ = (24e9, 28e9, 30e9)

# xi from Y1 and xi from Y2 count as agreeing when either lies inside this
# band around 0. At |xi| = 0.1 the susceptance is under 9% of Gopt at f0 and
# 17% at 2f0, so its sign there says little.
XI_DEAD_BAND = 0.1

AC_FILE = "terminations_ac.txt"
AC_VECTORS = ("vp_dm", "vn_dm", "vp_cm", "vn_cm")
TRAN_FILE = "terminations_tran.txt"
TRAN_VECTORS = ("vc_p", "vc_n", "ic_p", "ic_n")


class TerminationError(ValueError):
    """Terminations that cannot be read as a load."""


# defining waveforms

def _largest_fundamental(order):
    # Largest a with 1 - a cos(theta) + h cos(order theta) >= 0 everywhere,
    # over h. Only cos(theta) > 0 bounds a once h lies in [0, 1].
    theta = np.linspace(0.0, np.pi / 2, 200001, endpoint=False)
    cosine = np.cos(theta)
    harmonic = np.cos(order * theta)

    def fundamental(h):
        return np.min((1.0 + h * harmonic) / cosine)

    best = minimize_scalar(lambda h: -fundamental(h), bounds=(0.0, 1.0), method="bounded",
                           options={"xatol": 1e-12})
    return float(fundamental(best.x)), float(best.x)


CURRENT_FUNDAMENTAL, CURRENT_THIRD = _largest_fundamental(3)
VOLTAGE_FUNDAMENTAL, VOLTAGE_SECOND = _largest_fundamental(2)


def defining_waveforms(xi, samples=1024):
    """Device current and collector voltage over one cycle, per unit of I_DC and V_DC."""
    theta = 2 * np.pi * np.arange(samples) / samples
    square = 1 - CURRENT_FUNDAMENTAL * np.cos(theta) + CURRENT_THIRD * np.cos(3 * theta)
    current = square * (1 - xi * np.sin(theta))
    voltage = 1 + VOLTAGE_FUNDAMENTAL * np.cos(theta) + VOLTAGE_SECOND * np.cos(2 * theta)
    return theta, current, voltage


def defining_admittances(xi):
    """Y1 and Y2 per Gopt, by FFT of the defining waveforms."""
    _, current, voltage = defining_waveforms(xi)
    current_phasors = 2 * np.fft.fft(current) / current.size
    voltage_phasors = 2 * np.fft.fft(voltage) / voltage.size
    y1 = -current_phasors[1] / voltage_phasors[1]
    y2 = -current_phasors[2] / voltage_phasors[2]
    return y1 / y1.real, y2 / y1.real


def current_peak_ratio(xi):
    return float(defining_waveforms(xi)[1].max() / defining_waveforms(0.0)[1].max())


# Y1 and Y2 are linear in xi, so one point fixes each slope.
Y1_SLOPE = float(-defining_admittances(1.0)[0].imag)
Y2_SLOPE = float(defining_admittances(1.0)[1].imag)
PEAK_RATIO = current_peak_ratio(1.0)


def y1_reference(xi):
    return 1 - 1j * Y1_SLOPE * np.asarray(xi, dtype=float)


def y2_reference(xi):
    return 1j * Y2_SLOPE * np.asarray(xi, dtype=float)


# fitting xi

def _check_gopt(gopt):
    if not (np.isfinite(gopt) and gopt > 0):
        raise TerminationError(f"Gopt must be positive, got {gopt}")


def xi_from_y1(y1, gopt):
    """xi from the susceptance of a measured Y1, against the design's Gopt."""
    _check_gopt(gopt)
    return -complex(y1).imag / (gopt * Y1_SLOPE)


def xi_from_y2(y2, gopt):
    """xi from the susceptance of a measured Y2, against the design's Gopt."""
    _check_gopt(gopt)
    return complex(y2).imag / (gopt * Y2_SLOPE)


def z1_reference(xi, ropt):
    """The family's fundamental impedance, Ropt (1 + j 0.866 xi) / (1 + 0.75 xi^2)."""
    return ropt / y1_reference(xi)


def signs_disagree(xi_y1, xi_y2, dead_band=XI_DEAD_BAND):
    if abs(xi_y1) < dead_band or abs(xi_y2) < dead_band:
        return False
    return (xi_y1 > 0) != (xi_y2 > 0)


@dataclass(frozen=True)
class Terminations:
    """Per-collector terminations: y1 and z3 differential, y2 common mode."""

    f0: float
    y1: complex
    y2: complex
    z3: complex
    gopt: float

    def __post_init__(self):
        _check_gopt(self.gopt)
        for name in ("y1", "y2", "z3"):
            if not np.isfinite(getattr(self, name)):
                raise TerminationError(f"{name} at f0 = {self.f0:g} Hz is not finite")
        if self.y1.real <= 0:
            raise TerminationError(
                f"Y1 = {self.y1:.4g} S at {self.f0:g} Hz has no positive conductance "
                "(injected or device current of the wrong sign?)"
            )

    @property
    def xi_y1(self):
        return xi_from_y1(self.y1, self.gopt)

    @property
    def xi_y2(self):
        return xi_from_y2(self.y2, self.gopt)

    @property
    def g1_ratio(self):
        return self.y1.real / self.gopt

    @property
    def z3_ratio(self):
        return abs(self.z3) * self.gopt

    @property
    def disagree(self):
        return signs_disagree(self.xi_y1, self.xi_y2)


@dataclass(frozen=True)
class Swing:
    """Collector swing per collector: phasors of differential f0 and common-mode 2f0, and DC."""

    f0: float
    v1: complex
    v2: complex
    vdc: float
    i1: complex
    i2: complex
    idc: float

    def __post_init__(self):
        if not self.vdc > 0:
            raise TerminationError(f"collector DC voltage {self.vdc:.4g} V is not positive")
        if not self.idc > 0:
            raise TerminationError(f"collector DC current {self.idc:.4g} A is not positive "
                                   "(device current of the wrong sign?)")
        if not abs(self.v1) > 0:
            raise TerminationError(f"no differential voltage at {self.f0:g} Hz")
        if not abs(self.i1) > 0:
            raise TerminationError(f"no differential current at {self.f0:g} Hz")

    @property
    def v2_v1(self):
        return abs(self.v2) / abs(self.v1)

    @property
    def v2_phase_deg(self):
        """Phase of V2 against the fundamental's second harmonic, arg V2 - 2 arg V1.

        At 0 the 2f0 term peaks with the fundamental's peaks and troughs, so it lifts the
        trough, as in the half-sine voltage of the Class-F-1 family.
        """
        relative = self.v2 * np.conj(self.v1) ** 2
        if relative == 0:
            return 0.0
        return float(np.degrees(np.angle(relative)))

    @property
    def v2_v1_in_phase(self):
        return self.v2_v1 * float(np.cos(np.radians(self.v2_phase_deg)))

    @property
    def v1_vdc(self):
        return abs(self.v1) / self.vdc

    @property
    def i1_i0(self):
        return abs(self.i1) / self.idc

    @property
    def i2_i1(self):
        return abs(self.i2) / abs(self.i1)


# extraction

def _point(frequency, values, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise TerminationError(f"no AC point at {target / 1e9:g} GHz (the sweep must hold f0, 2f0 and 3f0)")
    return complex(values[index])


def _inverse(value, what):
    if value == 0:
        raise TerminationError(f"{what} is zero")
    return 1 / value


def terminations_from_ac(frequency, vp_dm, vn_dm, vp_cm, vn_cm, f0, gopt):
    """From 1 A differential and 1 A in-phase injections, as the AC deck writes them."""
    frequency = np.asarray(frequency, dtype=float)
    z_dm = (np.asarray(vp_dm) - np.asarray(vn_dm)) / 2
    z_cm = (np.asarray(vp_cm) + np.asarray(vn_cm)) / 2
    return Terminations(
        f0,
        _inverse(_point(frequency, z_dm, f0), f"differential Z at {f0:g} Hz"),
        _inverse(_point(frequency, z_cm, 2 * f0), f"common-mode Z at {2 * f0:g} Hz"),
        _point(frequency, z_dm, 3 * f0),
        gopt,
    )


def _mode(time, positive, negative, f0, harmonic, sign, cycles):
    """Phasor of one harmonic in the differential (sign -1) or common (sign +1) mode."""
    return phasor(time, positive, f0, harmonic, cycles) + sign * phasor(time, negative, f0, harmonic, cycles)


def _floor(positive, negative):
    # A component under 0.1% of the peak is interpolation noise, not a
    # termination, and usually means a wrong f0.
    return 1e-3 * max(np.max(np.abs(positive)), np.max(np.abs(negative)))


def _differential_voltage(time, vc_p, vc_n, f0, cycles):
    v1 = _mode(time, vc_p, vc_n, f0, 1, -1, cycles)
    if not abs(v1) > _floor(vc_p, vc_n):
        raise TerminationError(f"no differential voltage at {f0:g} Hz")
    return v1


def terminations_from_waveforms(time, vc_p, vc_n, ic_p, ic_n, f0, gopt, cycles=2):
    """From collector voltages and device collector currents over the last whole cycles."""

    def mode(harmonic, sign):
        return (_mode(time, vc_p, vc_n, f0, harmonic, sign, cycles),
                _mode(time, ic_p, ic_n, f0, harmonic, sign, cycles))

    # Y1 and Y2 divide by the voltage, since the family asks for no 2f0
    # current at xi = 0. Z3 divides by the current, since V3 is near zero.
    v1 = _differential_voltage(time, vc_p, vc_n, f0, cycles)
    i1 = _mode(time, ic_p, ic_n, f0, 1, -1, cycles)
    v2, i2 = mode(2, 1)
    v3, i3 = mode(3, -1)
    if not abs(v2) > _floor(vc_p, vc_n):
        raise TerminationError(f"no common-mode voltage at {2 * f0:g} Hz")
    if not abs(i3) > _floor(ic_p, ic_n):
        raise TerminationError(f"no differential current at {3 * f0:g} Hz")
    return Terminations(f0, -i1 / v1, -i2 / v2, -v3 / i3, gopt)


def swing_from_waveforms(time, vc_p, vc_n, ic_p, ic_n, f0, cycles=2):
    """V1, V2, I1 and I2 per collector in their modes, with the DC values, over the last whole cycles."""
    v1 = _differential_voltage(time, vc_p, vc_n, f0, cycles)
    v2 = _mode(time, vc_p, vc_n, f0, 2, 1, cycles)
    i1 = _mode(time, ic_p, ic_n, f0, 1, -1, cycles)
    i2 = _mode(time, ic_p, ic_n, f0, 2, 1, cycles)
    vdc = cycle_average(time, vc_p, f0, cycles) + cycle_average(time, vc_n, f0, cycles)
    idc = cycle_average(time, ic_p, f0, cycles) + cycle_average(time, ic_n, f0, cycles)
    return Swing(f0, v1 / 2, v2 / 2, vdc / 2, i1 / 2, i2 / 2, idc / 2)


# report

def band_label(f0):
    return f"{f0 / 1e9:g}".replace(".", "p")


def band_figures(terminations, swings=()):
    """name = value pairs for each band, then the extremes of G1/Gopt and the count of sign disagreements."""
    figures = []
    disagreements = 0
    for item in terminations:
        label = band_label(item.f0)
        figures += [
            (f"xi_y1_{label}", item.xi_y1),
            (f"xi_y2_{label}", item.xi_y2),
            (f"g1_ratio_{label}", item.g1_ratio),
            (f"z3_ratio_{label}", item.z3_ratio),
        ]
        disagreements += item.disagree
    for swing in swings:
        label = band_label(swing.f0)
        figures += [
            (f"v1_vdc_{label}", swing.v1_vdc),
            (f"v2_v1_{label}", swing.v2_v1),
            (f"v2_phase_deg_{label}", swing.v2_phase_deg),
            (f"v2_v1_in_phase_{label}", swing.v2_v1_in_phase),
            (f"i1_i0_{label}", swing.i1_i0),
            (f"i2_i1_{label}", swing.i2_i1),
        ]
    if not terminations:
        raise TerminationError("no band to report")
    figures.append(("g1_ratio_min", min(item.g1_ratio for item in terminations)))
    figures.append(("g1_ratio_max", max(item.g1_ratio for item in terminations)))
    figures.append(("xi_disagree", disagreements))
    return figures


def read_ac(path, gopt, bands=BANDS_HZ):
    data = read_wrdata(path, AC_VECTORS, complex_values=True, scale="frequency", require_header=True)
    return [terminations_from_ac(data.scale, *(data[name] for name in AC_VECTORS), f0, gopt) for f0 in bands]


def read_tran(path, f0, gopt, cycles=2):
    """Terminations and collector swing from the large-signal record."""
    data = read_wrdata(path, TRAN_VECTORS, scale="time", require_header=True)
    vectors = [data[name] for name in TRAN_VECTORS]
    return (terminations_from_waveforms(data.scale, *vectors, f0, gopt, cycles),
            swing_from_waveforms(data.scale, *vectors, f0, cycles))


def _positive_number(text, what, unit):
    try:
        value = float(text)
    except ValueError:
        raise TerminationError(f"{what} {text!r} is not a number in {unit}") from None
    if not (np.isfinite(value) and value > 0):
        raise TerminationError(f"{what} must be positive, got {text}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m boltburst.terminations",
                                     description="Fit xi from the collector terminations.")
    routes = parser.add_subparsers(dest="route", required=True)
    ac = routes.add_parser("ac", help=f"AC run ({AC_FILE})")
    ac.add_argument("file", nargs="?")
    ac.add_argument("--ropt", required=True, help="design load line per collector, ohm")
    tran = routes.add_parser("tran", help=f"large-signal run ({TRAN_FILE})")
    tran.add_argument("file", nargs="?")
    tran.add_argument("--ropt", required=True, help="design load line per collector, ohm")
    tran.add_argument("--f0", help="carrier frequency in Hz (default $SIGNOFF_FC)")
    tran.add_argument("--cycles", type=int, default=2, help="whole carrier cycles analysed at the end")
    arguments = parser.parse_args(argv)

    try:
        gopt = 1 / _positive_number(arguments.ropt, "Ropt", "ohm")
        swings = []
        if arguments.route == "ac":
            results = read_ac(record_path(arguments.file, AC_FILE), gopt)
        else:
            text = arguments.f0 or os.environ.get("SIGNOFF_FC")
            if not text:
                raise TerminationError("no --f0 given and SIGNOFF_FC is not set")
            f0 = _positive_number(text, "f0", "Hz")
            item, swing = read_tran(record_path(arguments.file, TRAN_FILE), f0, gopt, arguments.cycles)
            results, swings = [item], [swing]
        figures = band_figures(results, swings)
    except (WrdataError, TerminationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    for item in results:
        if item.disagree:
            print(f"xi from Y1 ({item.xi_y1:.3f}) and from Y2 ({item.xi_y2:.3f}) disagree in sign "
                  f"at {item.f0 / 1e9:g} GHz", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
