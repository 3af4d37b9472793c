"""Settling of gain and phase after enable, measured on a transistor run with the carrier on."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from boltburst import settle
from boltburst.waveforms import WrdataError, phasor, read_wrdata, record_path

F0 = 28e9
SOURCE_OHM = 100.0
LOAD_OHM = 100.0
GAIN_BAND_DB = 0.5
PHASE_BAND_DEG = 5.0
FINAL_WINDOW = 20e-9
RECORD_FILE = "wake_carrier.txt"
NAMES = ("v(tx_en)", "vin", "vout")

# record checks
CARRIER_TOLERANCE = 0.01
MIN_CARRIER_V = 1e-3
MIN_OUTPUT_V = 1e-6
STEPS_PER_CYCLE = 10


class WakeCheckError(ValueError):
    """A record that cannot give a settling time."""


@dataclass(frozen=True)
class Record:
    time: np.ndarray
    pin: np.ndarray
    vin: np.ndarray
    vout: np.ndarray


def read_record(path):
    try:
        data = read_wrdata(path, NAMES, scale="time", require_header=True)
    except WrdataError as error:
        raise WakeCheckError(str(error)) from None
    return Record(data.scale, data["v(tx_en)"], data["vin"], data["vout"])


# phasors

def window_phasor(time, values, end, cycles, f0=F0):
    """Phasor at f0 over the `cycles` whole periods that end at `end`."""
    first = max(np.searchsorted(time, end - cycles / f0, side="right") - 1, 0)
    last = np.searchsorted(time, end, side="left")
    window_time = np.append(time[first:last], end)
    window_values = np.append(values[first:last], np.interp(end, time, values))
    try:
        return phasor(window_time, window_values, f0, 1, cycles)
    except WrdataError as error:
        raise WakeCheckError(str(error)) from None


def sliding_phasors(record, f0=F0):
    """vin and vout phasors over consecutive one-cycle windows from the record's start, at each window's centre."""
    period = 1 / f0
    count = int(np.floor((record.time[-1] - record.time[0]) / period * (1 + 1e-9)))
    ends = record.time[0] + period * np.arange(1, count + 1)
    source = np.array([window_phasor(record.time, record.vin, end, 1, f0) for end in ends])
    load = np.array([window_phasor(record.time, record.vout, end, 1, f0) for end in ends])
    return ends - period / 2, source, load


def final_response(record, end, f0=F0):
    cycles = int(round(FINAL_WINDOW * f0))
    source = window_phasor(record.time, record.vin, end, cycles, f0)
    load = window_phasor(record.time, record.vout, end, cycles, f0)
    return source, load


# settling

def settled_time(times, start, excursion, band):
    """Time from `start` after which |excursion| stays within `band`, interpolated between windows.

    An excursion still outside the band in the final window has not settled, and gives infinity.
    """
    magnitude = np.abs(excursion)
    outside = np.nonzero((times >= start) & ~(magnitude <= band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if times[last] >= times[-1] - FINAL_WINDOW:
        return np.inf
    t0, t1 = times[last], times[last + 1]
    e0, e1 = magnitude[last], magnitude[last + 1]
    if not np.isfinite(e0) or e0 == e1:
        return t1 - start
    return max(t0 + (e0 - band) * (t1 - t0) / (e0 - e1) - start, 0.0)


def check_record(record, f0=F0):
    period = 1 / f0
    time = record.time
    if time.size < 2:
        raise WakeCheckError("the record holds fewer than two points")
    try:
        start = settle.edge_time(time, record.pin)
    except settle.SettleError as error:
        raise WakeCheckError(str(error)) from None
    if time[-1] - start < 2 * FINAL_WINDOW:
        raise WakeCheckError(f"the record ends {1e9 * (time[-1] - start):.1f} ns after the edge, "
                             f"short of {2e9 * FINAL_WINDOW:.0f} ns")
    widest = np.max(np.diff(time))
    if widest > period / STEPS_PER_CYCLE:
        raise WakeCheckError(f"the record's steps reach {1e12 * widest:.2f} ps, "
                             f"coarser than a tenth of the carrier period")
    return start


def figures(record, f0=F0):
    """Settling times (s) of gain and phase from the tx_en edge, and the final response."""
    start = check_record(record, f0)
    end = record.time[-1]
    source, load = final_response(record, end, f0)
    if abs(source) < MIN_CARRIER_V:
        raise WakeCheckError(f"no carrier at the input ({abs(source):.3g} V at {f0 / 1e9:g} GHz)")
    if abs(load) < MIN_OUTPUT_V:
        raise WakeCheckError(f"no carrier at the output ({abs(load):.3g} V), so the amplifier did not wake")
    final = load / source
    times, sources, loads = sliding_phasors(record, f0)
    unsteady = np.abs(np.abs(sources) / abs(source) - 1) > CARRIER_TOLERANCE
    if np.any(unsteady):
        first = times[np.argmax(unsteady)]
        raise WakeCheckError(f"the input carrier is not steady from the record's start "
                             f"({1e9 * first:.2f} ns off by more than {100 * CARRIER_TOLERANCE:g}%)")

    # excursions from final
    ratio = loads / sources / final
    with np.errstate(divide="ignore"):
        gain = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.angle(ratio))
    gain_settle = settled_time(times, start, gain, GAIN_BAND_DB)
    phase_settle = settled_time(times, start, phase, PHASE_BAND_DEG)
    unsettled = not np.isfinite(max(gain_settle, phase_settle))
    gain_settle, phase_settle = (min(value, end - start) for value in (gain_settle, phase_settle))

    # drift of the final window against the one before it
    previous_source, previous_load = final_response(record, end - FINAL_WINDOW, f0)
    drift = (previous_load / previous_source) / final
    return {
        "settle": max(gain_settle, phase_settle),
        "gain_settle": gain_settle,
        "phase_settle": phase_settle,
        "gain_final_db": 20 * np.log10(abs(final)) + 10 * np.log10(4 * SOURCE_OHM / LOAD_OHM),
        "phase_final_deg": float(np.degrees(np.angle(final))),
        "final_drift_db": float(20 * np.log10(abs(drift))),
        "final_drift_deg": float(np.degrees(np.angle(drift))),
        "unsettled": unsettled,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m boltburst.wake_check",
        description="Settling of gain and phase after enable from a carrier-on wake-up record "
                    f"(default {RECORD_FILE} in $SIGNOFF_DIR).")
    parser.add_argument("file", nargs="?")
    arguments = parser.parse_args(argv)
    try:
        result = figures(read_record(record_path(arguments.file, RECORD_FILE)))
    except (WrdataError, WakeCheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in ("settle", "gain_settle", "phase_settle"):
        print(f"{name}_ns = {1e9 * result[name]:.6g}")
    for name in ("gain_final_db", "phase_final_deg", "final_drift_db", "final_drift_deg"):
        print(f"{name} = {result[name]:.6g}")
    if result["unsettled"]:
        print("gain or phase is still outside its band in the final window, "
              "so its settling time reads the record's end", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
