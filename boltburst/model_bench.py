"""Command bench of the behavioural model: transistor runs at signoff's corner, fit, check, noise floor and EVM."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from boltburst import evm, model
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
NGSPICE_TIMEOUT_S = 2400


class BenchError(RuntimeError):
    """A simulation or its output that the bench cannot use."""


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

xdut rfin_p rfin_n rfout_p rfout_n iref cas_en cas_pre main_en main_pre vdd vddl 0 pa_top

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

xdut rfin_p rfin_n rfout_p rfout_n iref cas_en cas_pre main_en main_pre vdd vddl 0 pa_top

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


def run_ngspice(folder, deck_name, output_name):
    """Run one deck in batch mode and fail on an exit code, an error line or a missing output."""
    folder = Path(folder)
    log_path = folder / (Path(deck_name).stem + ".log")
    output = folder / output_name
    output.unlink(missing_ok=True)
    try:
        with open(log_path, "w") as log:
            completed = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck_name}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from None
    text = log_path.read_text(errors="replace")
    if completed.returncode != 0:
        raise BenchError(f"{deck_name}: ngspice exited with {completed.returncode} (see {log_path})")
    trouble = re.compile(r"\berror\b|timestep too small|aborted|unable to open", re.IGNORECASE)
    errors = [line for line in text.splitlines() if trouble.search(line)]
    if errors:
        raise BenchError(f"{deck_name}: {errors[0].strip()} (see {log_path})")
    if not output.is_file():
        raise BenchError(f"{deck_name}: ngspice wrote no {output_name} (see {log_path})")
    return output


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
    try:
        data = read_wrdata(path, ["onoise_spectrum"], scale="frequency", require_header=True)
    except WrdataError as error:
        raise BenchError(str(error)) from None
    frequency = data.scale
    if not frequency[0] <= F0 <= frequency[-1]:
        raise BenchError(f"{path}: the noise sweep does not reach {F0:.4g} Hz")
    return float(np.interp(F0, frequency, data["onoise_spectrum"]))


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
        "a_a": fitted.a_a,
        "b_a": fitted.b_a,
        "a_p": fitted.a_p,
        "b_p": fitted.b_p,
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
                    f"{', '.join(f'{level:+d}' for level in CHECK_LEVELS_DBM)} dBm and print its figures. "
                    "Needs SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST.")
    parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; signoff starts this bench")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        if not folder.is_dir():
            raise BenchError(f"{folder}: no such folder")
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")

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

    result["step_drift_db"] = drift_db
    result["step_drift_deg"] = drift_deg
    result["ngspice_cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
