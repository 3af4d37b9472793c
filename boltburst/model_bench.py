"""Command bench of the behavioural model: transistor runs at signoff's corner, fit, check, noise floor and EVM."""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

from boltburst import evm, model
from boltburst.ngspice import BenchError, run_ngspice, signoff_paths
from boltburst.waveforms import WrdataError, phasor, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
F0 = 28e9

# stepped drive
# Each level is held 42 cycles (1.5 ns) and read over its last 14 (0.5 ns). The
# check levels sit in the same run and are kept out of the fit.
LEVELS_DBM = (-24, -21, -18, -14, -10, -6, -3, 0, 2, 4)
CHECK_LEVELS_DBM = (-18, -6, 2)
STEP_CYCLES = 42
WINDOW_CYCLES = 14
TIME_STEP = 1e-12
LEVEL_TOLERANCE_DB = 0.05
SOURCE_OHM = 100.0
LOAD_OHM = 100.0

# decks and records
STEPPED_DECK = "stepped.sp"
STEPPED_FILE = "stepped.txt"
NOISE_DECK = "noise.sp"
NOISE_FILE = "noise.txt"
RPPD_DECK = "rppd.sp"
RPPD_NOISE_FILE = "rppd_noise.txt"
RPPD_AC_FILE = "rppd_ac.txt"

# rppd noise check
BOLTZMANN = 1.380649e-23
RPPD_RATIO_RANGE = (0.5, 2.0)


def step_time():
    return STEP_CYCLES / F0


def stop_time():
    return len(LEVELS_DBM) * step_time()


def source_amplitude(level_dbm):
    """Peak voltage of each half's open-circuit sine for an available power."""
    power = 1e-3 * 10 ** (level_dbm / 10)
    return np.sqrt(8 * SOURCE_OHM * power) / 2


def envelope_pwl():
    # Each level starts at a zero crossing of the carrier and takes 1 ps to reach.
    points = [(0.0, source_amplitude(LEVELS_DBM[0]))]
    for index in range(1, len(LEVELS_DBM)):
        start = index * step_time()
        points.append((start, source_amplitude(LEVELS_DBM[index - 1])))
        points.append((start + 1e-12, source_amplitude(LEVELS_DBM[index])))
    points.append((stop_time(), source_amplitude(LEVELS_DBM[-1])))
    return " ".join(f"{time:.6e} {value:.9e}" for time, value in points)


def deck_head(title, header, netlist):
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'pa_top.spice'}
.include {ROOT / 'tb' / 'reference.inc'}

* supplies
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}

* reference current, real source with compliance to vdd
vbench vdd_bench 0 {{vdd}}
xref vdd vdd_bench iref reference

* static enables through a standard cell's drive
ven en_src 0 {{vddl}}
rcas_en en_src cas_en 2k
rmain_en en_src main_en 2k
rcas_pre cas_pre 0 2k
rmain_pre main_pre 0 2k
"""


def stepped_deck(header, netlist):
    return deck_head("boltburst-pa model bench, stepped drive at 28 GHz", header, netlist) + f"""
* source, two 50 ohm halves, amplitude stepped at whole cycles
venvelope envelope 0 pwl({envelope_pwl()})
bsp sp 0 v = v(envelope)*sin({2 * np.pi * F0:.12e}*time)
bsn sn 0 v = -v(envelope)*sin({2 * np.pi * F0:.12e}*time)
rsp sp rfin_p 50
rsn sn rfin_n 50

* 100 ohm differential load
rlp rfout_p 0 50
rln rfout_n 0 50

xdut rfin_p rfin_n rfout_p rfout_n iref cas_en cas_pre main_en main_pre vdd vddl 0 bias_loop bias_loop pa_top

.save v(sp) v(sn) v(rfout_p) v(rfout_n)

.control
set num_threads=1
tran {TIME_STEP:.4e} {stop_time():.6e} 0 {TIME_STEP:.4e}
let vin = v(sp) - v(sn)
let vout = v(rfout_p) - v(rfout_n)
set wr_singlescale
set wr_vecnames
wrdata {STEPPED_FILE} vin vout
.endc
.end
"""


def noise_deck(header, netlist):
    # The load resistors are noiseless, so the figure is what the amplifier and
    # its 50 ohm source halves deliver to the load.
    return deck_head("boltburst-pa model bench, output noise at 28 GHz", header, netlist) + f"""
* source, two 50 ohm halves, no carrier
vsp sp 0 dc 0 ac 1
vsn sn 0 dc 0 ac 1 180
rsp sp rfin_p 50
rsn sn rfin_n 50

* 100 ohm differential load, noiseless
rlp rfout_p 0 50 noisy=0
rln rfout_n 0 50 noisy=0

xdut rfin_p rfin_n rfout_p rfout_n iref cas_en cas_pre main_en main_pre vdd vddl 0 bias_loop bias_loop pa_top

.control
set num_threads=1
noise v(rfout_p,rfout_n) vsp lin 3 {F0 - 1e9:.6e} {F0 + 1e9:.6e}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {NOISE_FILE} onoise_spectrum
.endc
.end
"""


def rppd_deck(header):
    # The current source is noiseless and open, so the node sees the resistor alone.
    return f"""boltburst-pa model bench, thermal noise of one rppd
.include {header}

iprobe 0 nr dc 0 ac 1
xr nr 0 0 rppd w=1u l=10u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(nr) iprobe lin 3 {F0 - 1e9:.6e} {F0 + 1e9:.6e}
setplot noise1
wrdata {RPPD_NOISE_FILE} onoise_spectrum
ac lin 3 {F0 - 1e9:.6e} {F0 + 1e9:.6e}
let z_real = real(v(nr))
wrdata {RPPD_AC_FILE} z_real
.endc
.end
"""


def cut(time, values, end):
    """The record up to `end`, with a point interpolated exactly there."""
    inside = time < end
    return (np.append(time[inside], end), np.append(values[inside], np.interp(end, time, values)))


def read_stepped(path):
    """Available power (mW), gain (dB) and phase (deg) at each level, and each level's drift.

    The drift is the change of gain and phase from the window before the last
    one, and shows whether the level had settled.
    """
    try:
        data = read_wrdata(path, ["vin", "vout"], scale="time", require_header=True)
    except WrdataError as error:
        raise BenchError(str(error)) from None
    time = data.scale
    if time[-1] < stop_time() * (1 - 1e-6):
        raise BenchError(f"{path}: the transient stopped at {time[-1]:.4e} s, before {stop_time():.4e} s")

    window = WINDOW_CYCLES / F0
    available, gain, phase, drift_db, drift_deg = [], [], [], [], []
    for index, level in enumerate(LEVELS_DBM):
        end = (index + 1) * step_time()
        responses = []
        for window_end in (end, end - window):
            record_time, vin = cut(time, data["vin"], window_end)
            _, vout = cut(time, data["vout"], window_end)
            source = phasor(record_time, vin, F0, 1, WINDOW_CYCLES)
            load = phasor(record_time, vout, F0, 1, WINDOW_CYCLES)
            if abs(source) == 0 or abs(load) == 0:
                raise BenchError(f"{path}: no carrier at {level} dBm")
            responses.append((source, load))
        (source, load), (source_before, load_before) = responses

        # The phasors of a sine sampled at 1 ps read about 0.02 dB low, alike at source
        # and load, so we take the gain from their ratio and the drive from the schedule.
        source_dbm = 10 * np.log10(1e3 * abs(source) ** 2 / (8 * SOURCE_OHM))
        if abs(source_dbm - level) > LEVEL_TOLERANCE_DB:
            raise BenchError(f"{path}: the source gives {source_dbm:.3f} dBm where {level} dBm was asked")
        available.append(10 ** (level / 10))
        gain.append(20 * np.log10(abs(load / source)) + 10 * np.log10(4 * SOURCE_OHM / LOAD_OHM))
        phase.append(np.degrees(np.angle(load / source)))
        drift_db.append(20 * np.log10(abs(load / source) / abs(load_before / source_before)))
        drift_deg.append(np.degrees(np.angle((load / source) / (load_before / source_before))))
    return (np.array(available), np.array(gain), np.array(phase),
            float(np.max(np.abs(drift_db))), float(np.max(np.abs(drift_deg))))


def read_noise(path):
    """Output noise voltage density at F0, interpolated from the `.noise` sweep."""
    return at_f0(path, "onoise_spectrum")


def at_f0(path, name):
    """One vector of a frequency sweep, interpolated at F0."""
    try:
        data = read_wrdata(path, [name], scale="frequency", require_header=True)
    except WrdataError as error:
        raise BenchError(str(error)) from None
    frequency = data.scale
    if not frequency[0] <= F0 <= frequency[-1]:
        raise BenchError(f"{path}: the sweep does not reach {F0:.4g} Hz")
    return float(np.interp(F0, frequency, data[name]))


def log_temperature(log_path):
    """Temperature in degrees C of every analysis in an ngspice log, which must agree."""
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"{log_path}: cannot read ({error})") from None
    try:
        values = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    except ValueError:
        raise BenchError(f"{log_path}: an analysis temperature is not a number") from None
    if len(values) != 1:
        raise BenchError(f"{log_path}: {len(values)} analysis temperatures where one was expected")
    return values.pop()


def rppd_noise_ratio(onoise_v, resistance_ohm, temperature_c):
    """Simulated over expected noise power, with the expected one 4kT Re(Z)."""
    if not (np.isfinite(onoise_v) and onoise_v >= 0):
        raise BenchError(f"rppd noise density must be a number of at least 0, got {onoise_v}")
    if not (np.isfinite(resistance_ohm) and resistance_ohm > 0):
        raise BenchError(f"rppd resistance must be a positive number, got {resistance_ohm}")
    kelvin = temperature_c + 273.15
    if not (np.isfinite(kelvin) and kelvin > 0):
        raise BenchError(f"temperature must lie above absolute zero, got {temperature_c} C")
    return float(onoise_v**2 / (4 * BOLTZMANN * kelvin * resistance_ohm))


def check_rppd(folder):
    """rppd's resistance at F0 and its noise ratio, from the rppd deck's records and log."""
    folder = Path(folder)
    resistance = at_f0(folder / RPPD_AC_FILE, "z_real")
    onoise = at_f0(folder / RPPD_NOISE_FILE, "onoise_spectrum")
    temperature = log_temperature(folder / (Path(RPPD_DECK).stem + ".log"))
    return resistance, rppd_noise_ratio(onoise, resistance, temperature)


def level_name(level):
    return f"m{-level}" if level < 0 else f"p{level}"


def figures(available_mw, gain_db, phase_deg, onoise_v):
    """Fit, check and EVM; returns the figures in print order."""
    levels = np.array(LEVELS_DBM)
    checked = np.isin(levels, CHECK_LEVELS_DBM)
    if np.count_nonzero(checked) != len(CHECK_LEVELS_DBM):
        raise BenchError("a check level is missing from the stepped levels")
    r = np.sqrt(available_mw)

    fitted = model.fit(r[~checked], gain_db[~checked], phase_deg[~checked], model.noise_dbm_hz(onoise_v))
    _, _, fit_gain_residue, fit_phase_residue = model.compare(fitted, r[~checked], gain_db[~checked],
                                                              phase_deg[~checked])
    gain_error, phase_error, gain_err_db, phase_err_deg = model.compare(fitted, r[checked], gain_db[checked],
                                                                        phase_deg[checked])
    psat_mw = fitted.psat_mw()

    result = {
        "gain_err_db": gain_err_db,
        "phase_err_deg": phase_err_deg,
        "evm_db": evm.evm_db(fitted, psat_mw),
        "noise_dbm_hz": fitted.noise_dbm_hz,
        "g": fitted.g,
        "a_sat": fitted.a_sat,
        "s": fitted.s,
        "a1": fitted.a1,
        "a2": fitted.a2,
        "b": fitted.b,
        "phase0_deg": float(np.degrees(fitted.phase0)),
        "psat_dbm": float(10 * np.log10(psat_mw)),
        "fit_gain_residue_db": fit_gain_residue,
        "fit_phase_residue_deg": fit_phase_residue,
    }
    for position, index in enumerate(np.nonzero(checked)[0]):
        name = level_name(LEVELS_DBM[index])
        model_gain = float(fitted.gain_db(r[index]))
        model_phase = float(fitted.phase_deg(r[index]))
        result[f"gain_{name}_model_db"] = model_gain
        result[f"gain_{name}_transistor_db"] = model_gain - gain_error[position]
        result[f"phase_{name}_model_deg"] = model_phase
        result[f"phase_{name}_transistor_deg"] = model_phase - phase_error[position]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m boltburst.model_bench",
        description="Fit the AM-AM and AM-PM model at signoff's corner, check it at "
                    f"{', '.join(f'{level:+d}' for level in CHECK_LEVELS_DBM)} dBm and print its figures, "
                    "after checking that the kit's rppd resistor makes thermal noise in .noise. "
                    "Needs SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST.")
    parser.parse_args(argv)
    try:
        folder, header, netlist = signoff_paths()

        # kit noise check
        (folder / RPPD_DECK).write_text(rppd_deck(header))
        run_ngspice(folder, RPPD_DECK, RPPD_NOISE_FILE, RPPD_AC_FILE)
        rppd_ohm, rppd_ratio = check_rppd(folder)

        # transistor runs
        (folder / STEPPED_DECK).write_text(stepped_deck(header, netlist))
        (folder / NOISE_DECK).write_text(noise_deck(header, netlist))
        stepped = run_ngspice(folder, STEPPED_DECK, STEPPED_FILE)
        noise = run_ngspice(folder, NOISE_DECK, NOISE_FILE)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)

        # fit, check and records
        available_mw, gain_db, phase_deg, drift_db, drift_deg = read_stepped(stepped)
        result = figures(available_mw, gain_db, phase_deg, read_noise(noise))
    except (BenchError, model.ModelError, evm.EvmError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    result["rppd_ohm"] = rppd_ohm
    result["rppd_noise_ratio"] = rppd_ratio
    result["step_drift_db"] = drift_db
    result["step_drift_deg"] = drift_deg
    result["ngspice_cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in result.items():
        print(f"{name} = {value:.6g}")

    # The figures are printed first so that a failed check still shows its ratio.
    low, high = RPPD_RATIO_RANGE
    if not low <= rppd_ratio <= high:
        print(f"error: rppd noise is {rppd_ratio:.3g} times 4kTR, outside {low} to {high}, "
              "so the kit's resistors do not make their thermal noise in .noise", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
