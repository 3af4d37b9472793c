"""Memoryless AM-AM and AM-PM model of the amplifier at 28 GHz, with its output noise floor."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

# fit bounds
SMOOTHNESS_RANGE = (0.25, 10.0)
SATURATION_RANGE = (0.5, 1e3)
COMPRESSION_MIN_DB = 1.0


class ModelError(ValueError):
    """Data that cannot give or check a model."""


@dataclass(frozen=True)
class AmplifierModel:
    g: float
    a_sat: float
    s: float
    a1: float
    a2: float
    b: float
    phase0: float = 0.0
    noise_dbm_hz: float | None = None

    def voltage_gain(self, r):
        """A(r) / r, finite at r = 0."""
        r = np.asarray(r, dtype=float)
        return self.g / (1 + (self.g * r / self.a_sat) ** (2 * self.s)) ** (1 / (2 * self.s))

    def amplitude(self, r):
        """Rapp: A(r) = g r / (1 + (g r / A_sat)^(2s))^(1/(2s))."""
        return np.asarray(r, dtype=float) * self.voltage_gain(r)

    def phase(self, r):
        """Phi(p) = (a1 p + a2 p^2) / (1 + b p^2) in radians, with p = r^2."""
        p = np.asarray(r, dtype=float) ** 2
        return (self.a1 * p + self.a2 * p**2) / (1 + self.b * p**2)

    def gain_db(self, r):
        return 20 * np.log10(self.voltage_gain(r))

    def phase_deg(self, r):
        """Phase shift from small signal, Phi(r), in degrees."""
        return np.degrees(self.phase(r))

    def psat_mw(self):
        """A_sat^2, which A(r)^2 approaches from below."""
        if not (np.isfinite(self.a_sat) and self.a_sat > 0):
            raise ModelError(f"A_sat must be a positive number, got {self.a_sat}")
        return self.a_sat**2

    def __call__(self, envelope):
        """Output envelope of a complex input envelope, without phase0."""
        r = np.abs(envelope)
        return envelope * self.voltage_gain(r) * np.exp(1j * self.phase(r))


def _levels(r, *series):
    r = np.asarray(r, dtype=float)
    arrays = [np.asarray(values, dtype=float) for values in series]
    if r.ndim != 1 or any(values.shape != r.shape for values in arrays):
        raise ModelError("drive levels and measurements must be one-dimensional and of equal length")
    if not all(np.all(np.isfinite(values)) for values in (r, *arrays)):
        raise ModelError("drive levels or measurements hold NaN or infinite values")
    if np.any(r <= 0):
        raise ModelError("drive amplitudes must be positive")
    return (r, *arrays)


def fit_am_am(r, gain_db):
    """g, A_sat and s from the gain in dB at amplitudes r, least squares in dB."""
    r, gain_db = _levels(r, gain_db)
    if r.size < 4:
        raise ModelError(f"{r.size} levels cannot fit three parameters with a check on the residue")
    compression = gain_db[np.argmin(r)] - gain_db[np.argmax(r)]
    if compression < COMPRESSION_MIN_DB:
        raise ModelError(f"the fit levels show {compression:.2f} dB of compression, too little to place A_sat")
    output = r * 10 ** (gain_db / 20)
    peak = np.max(output)

    def residue(parameters):
        log_g, log_a_sat, s = parameters
        g, a_sat = np.exp(log_g), np.exp(log_a_sat)
        return 20 * np.log10(g) - 10 / s * np.log10(1 + (g * r / a_sat) ** (2 * s)) - gain_db

    # starts
    # s trades against A_sat, so one start can settle on the wrong knee. We start from
    # four knees and keep the best.
    lower = [-np.inf, np.log(SATURATION_RANGE[0] * peak), SMOOTHNESS_RANGE[0]]
    upper = [np.inf, np.log(SATURATION_RANGE[1] * peak), SMOOTHNESS_RANGE[1]]
    log_g_start = gain_db[np.argmin(r)] * np.log(10) / 20
    best = None
    for s_start in (0.5, 1.0, 2.0, 4.0):
        result = least_squares(residue, [log_g_start, np.log(1.2 * peak), s_start], bounds=(lower, upper),
                               xtol=1e-14, ftol=1e-14)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise ModelError("AM-AM fit did not converge from any start")

    log_g, log_a_sat, s = best.x
    return float(np.exp(log_g)), float(np.exp(log_a_sat)), float(s)


def fit_am_pm(r, phase_deg):
    """phase0, a1, a2 and b from the phase in degrees at amplitudes r, least squares in degrees."""
    r, phase_deg = _levels(r, phase_deg)
    if r.size < 5:
        raise ModelError(f"{r.size} levels cannot fit four parameters with a check on the residue")
    order = np.argsort(r)
    p = r[order] ** 2
    phase = np.unwrap(np.radians(phase_deg[order]))
    reference = phase[0]
    phase = phase - reference

    def curve(parameters):
        offset, a1, a2, b = parameters
        return offset + (a1 * p + a2 * p**2) / (1 + b * p**2)

    # start: scan b
    # For a fixed b the form is linear in the offset, a1 and a2, so we solve those
    # on a grid of b and refine all four from the best point.
    best_cost, start = np.inf, None
    for b in np.concatenate([[0.0], np.logspace(-3, 3, 61) / np.max(p) ** 2]):
        denominator = 1 + b * p**2
        design = np.column_stack([np.ones_like(p), p / denominator, p**2 / denominator])
        coefficients = np.linalg.lstsq(design, phase, rcond=None)[0]
        cost = np.sum((design @ coefficients - phase) ** 2)
        if cost < best_cost:
            best_cost, start = cost, [*coefficients, b]

    result = least_squares(lambda parameters: np.degrees(curve(parameters) - phase), start,
                           bounds=([-np.inf, -np.inf, -np.inf, 0.0], np.inf), xtol=1e-14, ftol=1e-14)
    if not result.success:
        raise ModelError(f"AM-PM fit did not converge: {result.message}")
    offset, a1, a2, b = result.x
    return float(np.angle(np.exp(1j * (reference + offset)))), float(a1), float(a2), float(b)


def fit(r, gain_db, phase_deg, noise_dbm_hz=None):
    g, a_sat, s = fit_am_am(r, gain_db)
    phase0, a1, a2, b = fit_am_pm(r, phase_deg)
    return AmplifierModel(g, a_sat, s, a1, a2, b, phase0, noise_dbm_hz)


def wrap_deg(angle):
    return (np.asarray(angle) + 180.0) % 360.0 - 180.0


def compare(model, r, gain_db, phase_deg):
    """Gain and phase errors of the model against measurements at amplitudes r.

    Returns the error at each level (dB and degrees, model less measurement)
    and the largest magnitude of each.
    """
    r, gain_db, phase_deg = _levels(r, gain_db, phase_deg)
    if r.size == 0:
        raise ModelError("no check levels")
    gain_error = model.gain_db(r) - gain_db
    phase_error = wrap_deg(np.degrees(model.phase0) + model.phase_deg(r) - phase_deg)
    return gain_error, phase_error, float(np.max(np.abs(gain_error))), float(np.max(np.abs(phase_error)))


def noise_dbm_hz(onoise_v, load_ohm=100.0):
    """Noise power density delivered to the load, from the output noise voltage density in V/sqrt(Hz)."""
    if not (np.isfinite(onoise_v) and onoise_v > 0):
        raise ModelError(f"output noise density must be a positive number, got {onoise_v}")
    return float(10 * np.log10(onoise_v**2 / load_ohm / 1e-3))
