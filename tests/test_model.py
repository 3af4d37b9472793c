import sys

import numpy as np
import pytest

from boltburst import model
from boltburst import model_bench as bench

TRUTH = model.AmplifierModel(g=6.0, a_sat=4.4, s=1.2, a1=-0.12, a2=0.12, b=1.2, phase0=2.9)


def measured(truth, levels_dbm):
    """Amplitudes, gain and phase (wrapped to +-180 deg) of a model at available powers in dBm."""
    r = np.sqrt(10 ** (np.asarray(levels_dbm, dtype=float) / 10))
    gain = truth.gain_db(r)
    phase = model.wrap_deg(np.degrees(truth.phase0) + truth.phase_deg(r))
    return r, gain, phase


def parameters(fitted):
    return (fitted.g, fitted.a_sat, fitted.s, fitted.a1, fitted.a2, fitted.b)


FIT_LEVELS = [level for level in bench.LEVELS_DBM if level not in bench.CHECK_LEVELS_DBM]


# forms

def test_forms_read_as_their_equations():
    r, p = 1.3, 1.69
    amplitude = 6.0 * r / (1 + (6.0 * r / 4.4) ** 2.4) ** (1 / 2.4)
    assert TRUTH.amplitude(r) == pytest.approx(amplitude, rel=1e-12)
    assert TRUTH.gain_db(r) == pytest.approx(20 * np.log10(amplitude / r), rel=1e-12)
    assert TRUTH.phase(r) == pytest.approx((-0.12 * p + 0.12 * p**2) / (1 + 1.2 * p**2), rel=1e-12)
    output = TRUTH(np.array([r * np.exp(0.4j)]))[0]
    assert abs(output) == pytest.approx(TRUTH.amplitude(r))
    assert np.angle(output) == pytest.approx(0.4 + TRUTH.phase(r))


def test_small_signal_end_of_the_forms():
    assert TRUTH.gain_db(1e-6) == pytest.approx(20 * np.log10(6.0), abs=1e-12)
    assert TRUTH.phase_deg(1e-6) == pytest.approx(0.0, abs=1e-9)
    assert TRUTH(np.zeros(3, dtype=complex)) == pytest.approx(np.zeros(3))


def test_phase_dips_then_rises():
    # with these parameters the phase turns at p = 0.40 mW and crosses zero at p = 1 mW
    r = np.sqrt(np.array([0.2, 0.4, 1.0, 3.0]))
    phase = TRUTH.phase(r)
    assert phase[0] < 0 and phase[1] < phase[0]
    assert phase[2] == pytest.approx(0.0, abs=1e-12)
    assert phase[3] > 0


def test_psat_is_the_limit_of_the_am_am_curve():
    assert TRUTH.psat_mw() == pytest.approx(4.4**2)
    r = np.logspace(-2, 4, 2001)
    power = TRUTH.amplitude(r) ** 2
    assert np.all(power < TRUTH.psat_mw())
    assert power[-1] == pytest.approx(TRUTH.psat_mw(), rel=1e-6)


@pytest.mark.parametrize("a_sat", [0.0, -4.4, float("nan")])
def test_unusable_saturation_fails(a_sat):
    with pytest.raises(model.ModelError):
        model.AmplifierModel(6.0, a_sat, 1.2, 0.0, 0.0, 0.0).psat_mw()


# fit

def test_fit_gives_back_known_parameters():
    # phase0 near 180 deg, so the data wraps and the fit must unwrap it
    fitted = model.fit(*measured(TRUTH, FIT_LEVELS))
    assert parameters(fitted) == pytest.approx(parameters(TRUTH), rel=1e-5)
    assert fitted.phase0 == pytest.approx(2.9, abs=1e-7)


@pytest.mark.parametrize("truth", [
    model.AmplifierModel(g=3.1, a_sat=2.5, s=0.7, a1=0.25, a2=0.0, b=0.0, phase0=-1.0),
    model.AmplifierModel(g=9.0, a_sat=5.0, s=3.0, a1=0.05, a2=-0.4, b=4.0, phase0=0.3),
])
def test_fit_gives_back_other_shapes(truth):
    # a soft knee with a monotone phase, and a hard knee with a phase that falls after a rise
    fitted = model.fit(*measured(truth, FIT_LEVELS))
    assert parameters(fitted)[:3] == pytest.approx(parameters(truth)[:3], rel=1e-5)
    assert parameters(fitted)[3:] == pytest.approx(parameters(truth)[3:], rel=1e-4, abs=1e-6)


def test_fit_and_check_agree_on_clean_data():
    fitted = model.fit(*measured(TRUTH, FIT_LEVELS))
    *_, gain_err, phase_err = model.compare(fitted, *measured(TRUTH, bench.CHECK_LEVELS_DBM))
    assert gain_err < 1e-6
    assert phase_err < 1e-5


def test_transistor_knee_is_followed(cases):
    # The ff_cold record has the early knee that the two-parameter Saleh form missed by 0.73 dB.
    table = np.loadtxt(cases / "model" / "levels_ff_cold.txt")
    levels, gain, phase = table.T
    r = np.sqrt(10 ** (levels / 10))
    checked = np.isin(levels, bench.CHECK_LEVELS_DBM)
    fitted = model.fit(r[~checked], gain[~checked], phase[~checked])
    *_, gain_err, phase_err = model.compare(fitted, r[checked], gain[checked], phase[checked])
    assert gain_err < 0.35
    assert phase_err < 0.35


def test_factor_of_two_in_gain_is_seen():
    fitted = model.fit(*measured(TRUTH, FIT_LEVELS))
    r, gain, phase = measured(TRUTH, bench.CHECK_LEVELS_DBM)
    *_, gain_err, phase_err = model.compare(fitted, r, gain + 20 * np.log10(2), phase)
    assert gain_err == pytest.approx(6.02, abs=0.01)
    assert phase_err < 1e-5


def test_factor_of_two_in_fitted_gain_is_seen():
    r, gain, phase = measured(TRUTH, FIT_LEVELS)
    fitted = model.fit(r, gain - 20 * np.log10(2), phase)
    assert fitted.g == pytest.approx(3.0, rel=1e-5)
    assert fitted.a_sat == pytest.approx(2.2, rel=1e-5)
    *_, gain_err, _ = model.compare(fitted, *measured(TRUTH, bench.CHECK_LEVELS_DBM))
    assert gain_err == pytest.approx(6.02, abs=0.01)


def test_reversed_am_pm_is_seen():
    fitted = model.fit(*measured(TRUTH, FIT_LEVELS))
    reversed_truth = model.AmplifierModel(6.0, 4.4, 1.2, 0.12, -0.12, 1.2, 2.9)
    r, gain, phase = measured(reversed_truth, bench.CHECK_LEVELS_DBM)
    *_, phase_err = model.compare(fitted, r, gain, phase)
    expected = 2 * np.max(np.abs(TRUTH.phase_deg(r)))
    assert phase_err == pytest.approx(expected, rel=1e-4)
    assert phase_err > 3


@pytest.mark.parametrize("errors", [(0.4, 0.1, -0.2), (0.1, -0.2, 0.4), (-0.4, 0.1, 0.2), (0.2, 0.1, -0.4)])
def test_worst_level_in_either_place(errors):
    r, gain, phase = measured(TRUTH, bench.CHECK_LEVELS_DBM)
    gain_error, phase_error, gain_err, phase_err = model.compare(TRUTH, r, gain - np.array(errors),
                                                                 phase - 10 * np.array(errors))
    assert gain_error == pytest.approx(errors, abs=1e-9)
    assert gain_err == pytest.approx(0.4, abs=1e-9)
    assert phase_err == pytest.approx(4.0, abs=1e-7)


def test_phase_error_across_the_wrap():
    r, gain, phase = measured(TRUTH, [-6])
    *_, phase_err = model.compare(TRUTH, r, gain, phase + 358.0)
    assert phase_err == pytest.approx(2.0, abs=1e-7)


@pytest.mark.parametrize("damage", ["nan", "short", "length", "negative"])
def test_unusable_fit_data_fails(damage):
    r, gain, phase = measured(TRUTH, FIT_LEVELS)
    if damage == "nan":
        gain[2] = np.nan
    elif damage == "short":
        r, gain, phase = r[:4], gain[:4], phase[:4]
    elif damage == "length":
        phase = phase[:-1]
    else:
        r[0] = -r[0]
    with pytest.raises(model.ModelError):
        model.fit(r, gain, phase)


def test_linear_data_fails():
    r, _, phase = measured(TRUTH, FIT_LEVELS)
    with pytest.raises(model.ModelError, match="compression"):
        model.fit(r, np.full(r.size, 15.6), phase)


# noise floor

def test_noise_floor_known_answer():
    # 10 nV/sqrt(Hz) across 100 ohm is 1e-18 W/Hz, -150 dBm/Hz
    assert model.noise_dbm_hz(1e-8) == pytest.approx(-150.0)
    assert model.noise_dbm_hz(2e-8) == pytest.approx(-150.0 + 20 * np.log10(2))


@pytest.mark.parametrize("value", [0.0, -1e-8, float("nan")])
def test_unusable_noise_fails(value):
    with pytest.raises(model.ModelError):
        model.noise_dbm_hz(value)


# drive schedule

def test_source_amplitude_known_answer():
    # 0 dBm available from 100 ohm is 0.894 V peak open-circuit across both halves
    assert 2 * bench.source_amplitude(0) == pytest.approx(np.sqrt(0.8), rel=1e-12)
    assert bench.source_amplitude(-20) == pytest.approx(bench.source_amplitude(0) / 10, rel=1e-12)


def test_envelope_holds_each_level_over_its_window():
    values = [float(token) for token in bench.envelope_pwl().split()]
    times, amplitudes = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    assert times[-1] == pytest.approx(bench.stop_time())
    for index, level in enumerate(bench.LEVELS_DBM):
        end = (index + 1) * bench.step_time()
        inside = np.linspace(end - bench.WINDOW_CYCLES / bench.F0, end, 50)
        assert np.interp(inside, times, amplitudes) == pytest.approx(bench.source_amplitude(level), rel=1e-9)
    # every level starts on a whole carrier cycle
    starts = times[1:-1:2] * bench.F0
    assert starts == pytest.approx(np.round(starts), abs=1e-6)


def test_check_levels_stay_out_of_the_fit():
    assert set(bench.CHECK_LEVELS_DBM) == {-18, -6, 2}
    assert set(bench.CHECK_LEVELS_DBM) <= set(bench.LEVELS_DBM)
    assert len(FIT_LEVELS) >= 4


# command bench, with a stand-in for ngspice that hands back prepared files

FAKE_NGSPICE = """\
import os, shutil, sys
from pathlib import Path
folder = Path(os.environ["FAKE_NGSPICE_DIR"])
with open(folder / "calls.txt", "a") as calls:
    calls.write(" ".join(sys.argv[1:]) + "\\n")
stem = Path(sys.argv[-1]).stem
if (folder / (stem + ".log")).exists():
    print((folder / (stem + ".log")).read_text())
for output in folder.glob(stem + "*.txt"):
    shutil.copy(output, output.name)
code = folder / (stem + ".exit")
sys.exit(int(code.read_text()) if code.exists() else 0)
"""


def stepped_waveforms(truth, stop=None, source_scale=1.0):
    """Source and load voltages of the stepped run for an amplifier that follows `truth` exactly."""
    step = 1e-12
    stop = bench.stop_time() if stop is None else stop
    time = np.arange(round(stop / step) + 1) * step
    # a sample on a boundary belongs to the level that ends there
    index = np.clip(np.ceil(time / bench.step_time() - 1e-6).astype(int) - 1, 0, len(bench.LEVELS_DBM) - 1)
    levels = np.array(bench.LEVELS_DBM, dtype=float)[index]
    r = np.sqrt(10 ** (levels / 10))
    carrier = 2 * np.pi * bench.F0 * time
    vin = 2 * source_scale * bench.source_amplitude(levels) * np.sin(carrier)
    vout = np.sqrt(2 * bench.LOAD_OHM * 1e-3) * truth.amplitude(r) * np.sin(carrier + truth.phase0
                                                                              + truth.phase(r))
    return time, vin, vout


@pytest.fixture(scope="module")
def clean_waveforms():
    return stepped_waveforms(TRUTH)


# a 2.34 kohm rppd at 27 C, with the same real part at all three frequencies
RPPD_OHM = 2340.0
SS_HOT_C = 85.0
RPPD_STEM = bench.RPPD_DECK.removesuffix(".sp")
RPPD_LOG = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" * 2


def write_rppd(folder, write_wrdata, resistance_ohm, ratio):
    """The rppd deck's two records, for noise `ratio` times 4kTR at 27 C."""
    onoise = np.sqrt(ratio * 4 * bench.BOLTZMANN * 300.15 * resistance_ohm)
    frequency = [27e9, 28e9, 29e9]
    write_wrdata(folder / bench.RPPD_NOISE_FILE, "frequency", frequency, {"onoise_spectrum": [onoise] * 3})
    write_wrdata(folder / bench.RPPD_AC_FILE, "frequency", frequency, {"z_real": [resistance_ohm] * 3})


@pytest.fixture
def bench_run(tmp_path, cli, write_wrdata, clean_waveforms):
    """Prepare the stand-in's files, run the bench and return its result."""
    fake = tmp_path / "fake"
    tools = tmp_path / "bin"
    work = tmp_path / "run"
    for folder in (fake, tools, work):
        folder.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!{sys.executable}\n" + FAKE_NGSPICE)
    script.chmod(0o755)
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    stepped_stem = bench.STEPPED_DECK.removesuffix(".sp")
    noise_stem = bench.NOISE_DECK.removesuffix(".sp")

    def run(waveforms=None, stepped=True, noise=True, stepped_text=None, logs=None, exits=None, env=None,
            rppd=(RPPD_OHM, 1.0)):
        if stepped_text is not None:
            (fake / (stepped_stem + ".txt")).write_text(stepped_text)
        elif stepped:
            time, vin, vout = clean_waveforms if waveforms is None else waveforms
            write_wrdata(fake / (stepped_stem + ".txt"), "time", time, {"vin": vin, "vout": vout})
        if noise:
            write_wrdata(fake / (noise_stem + ".txt"), "frequency", [27e9, 28e9, 29e9],
                         {"onoise_spectrum": [1.2e-8, 1e-8, 0.8e-8]})
        if rppd is not None:
            write_rppd(fake, write_wrdata, *rppd)
        for stem, text in {RPPD_STEM: RPPD_LOG, **(logs or {})}.items():
            (fake / (stem + ".log")).write_text(text)
        for stem, code in (exits or {}).items():
            (fake / (stem + ".exit")).write_text(str(code))
        environment = {"PATH": f"{tools}:/usr/bin:/bin", "FAKE_NGSPICE_DIR": str(fake),
                       "SIGNOFF_DIR": str(work), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
        environment.update(env or {})
        result = cli("boltburst.model_bench", env=environment)
        result.calls = (fake / "calls.txt").read_text() if (fake / "calls.txt").exists() else ""
        result.work = work
        return result

    return run


def test_bench_on_a_known_amplifier(bench_run, figures):
    result = bench_run()
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_err_db"] < 1e-3
    assert values["phase_err_deg"] < 1e-2
    for name in ("g", "a_sat", "s"):
        assert values[name] == pytest.approx(getattr(TRUTH, name), rel=1e-3)
    for name in ("a1", "a2", "b"):
        assert values[name] == pytest.approx(getattr(TRUTH, name), rel=2e-2)
    assert values["phase0_deg"] == pytest.approx(np.degrees(TRUTH.phase0), abs=1e-2)
    assert values["psat_dbm"] == pytest.approx(10 * np.log10(TRUTH.psat_mw()), abs=1e-3)
    assert values["noise_dbm_hz"] == pytest.approx(-150.0, abs=1e-6)
    assert values["rppd_ohm"] == pytest.approx(RPPD_OHM)
    assert values["rppd_noise_ratio"] == pytest.approx(1.0, rel=1e-5)
    assert values["step_drift_db"] < 1e-3
    r = np.sqrt(10 ** (-0.6))
    assert values["gain_m6_model_db"] == pytest.approx(TRUTH.gain_db(r), abs=1e-3)
    assert values["gain_m6_transistor_db"] == pytest.approx(TRUTH.gain_db(r), abs=1e-3)
    assert values["phase_p2_transistor_deg"] == pytest.approx(TRUTH.phase_deg(np.sqrt(10 ** 0.2)), abs=1e-2)
    assert -40 < values["evm_db"] < -20

    # each deck ran in batch mode, and names the corner's header and cells
    assert result.calls.splitlines() == [f"-b {bench.RPPD_DECK}", f"-b {bench.STEPPED_DECK}", f"-b {bench.NOISE_DECK}"]
    deck = (result.work / bench.STEPPED_DECK).read_text()
    assert ".include " + str(result.work.parent / "header.spice") in deck
    assert ".include " + str(result.work.parent / "cells.spice") in deck
    assert "pa_top.spice" in deck
    assert "set num_threads=1" in deck
    rppd_deck = (result.work / bench.RPPD_DECK).read_text()
    assert ".include " + str(result.work.parent / "header.spice") in rppd_deck
    assert "rppd w=1u l=10u" in rppd_deck
    assert "set num_threads=1" in rppd_deck


def test_gain_error_in_the_transistors_is_seen(bench_run, figures):
    # the transistors' record has a factor of 2 at +2 dBm only
    time, vin, vout = stepped_waveforms(TRUTH)
    index = bench.LEVELS_DBM.index(2)
    inside = (time > index * bench.step_time()) & (time <= (index + 1) * bench.step_time())
    vout = np.where(inside, 2 * vout, vout)
    result = bench_run(waveforms=(time, vin, vout))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_err_db"] == pytest.approx(6.02, abs=0.01)
    assert values["gain_p2_transistor_db"] - values["gain_p2_model_db"] == pytest.approx(6.02, abs=0.01)


def test_missing_stepped_output_fails(bench_run):
    result = bench_run(stepped=False)
    assert result.returncode == 1
    assert "wrote no" in result.stderr


def test_empty_stepped_output_fails(bench_run):
    result = bench_run(stepped_text="")
    assert result.returncode == 1
    assert "empty" in result.stderr


def test_garbled_stepped_output_fails(bench_run, cases):
    result = bench_run(stepped_text=(cases / "model" / "stepped_garbled.txt").read_text())
    assert result.returncode == 1
    assert "not all numbers" in result.stderr


def test_early_stop_fails(bench_run):
    result = bench_run(waveforms=stepped_waveforms(TRUTH, stop=0.6 * bench.stop_time()))
    assert result.returncode == 1
    assert "stopped" in result.stderr


def test_wrong_source_level_fails(bench_run):
    result = bench_run(waveforms=stepped_waveforms(TRUTH, source_scale=2.0))
    assert result.returncode == 1
    assert "dBm was asked" in result.stderr


def test_ngspice_exit_code_fails(bench_run):
    result = bench_run(exits={bench.NOISE_DECK.removesuffix(".sp"): 1})
    assert result.returncode == 1
    assert "exited with 1" in result.stderr


def test_error_in_the_log_fails(bench_run, cases):
    log = (cases / "model" / "stepped_timestep.log").read_text()
    result = bench_run(logs={bench.STEPPED_DECK.removesuffix(".sp"): log})
    assert result.returncode == 1
    assert "timestep too small" in result.stderr.lower()


def test_missing_noise_output_fails(bench_run):
    result = bench_run(noise=False)
    assert result.returncode == 1
    assert "wrote no" in result.stderr


def test_noise_sweep_off_the_carrier_fails(bench_run, tmp_path, write_wrdata):
    result = bench_run()
    assert result.returncode == 0
    write_wrdata(tmp_path / "fake" / bench.NOISE_FILE, "frequency", [1e9, 2e9], {"onoise_spectrum": [1e-8, 1e-8]})
    result = bench_run(noise=False)
    assert result.returncode == 1
    assert "does not reach" in result.stderr


def test_missing_environment_fails(bench_run):
    result = bench_run(env={"SIGNOFF_NETLIST": ""})
    assert result.returncode == 1
    assert "SIGNOFF_NETLIST" in result.stderr


def test_missing_header_fails(bench_run, tmp_path):
    result = bench_run(env={"SIGNOFF_HEADER": str(tmp_path / "none.spice")})
    assert result.returncode == 1
    assert "no such file" in result.stderr
    assert result.calls == ""


def test_missing_folder_fails(bench_run, tmp_path):
    result = bench_run(env={"SIGNOFF_DIR": str(tmp_path / "none")})
    assert result.returncode == 1
    assert "no such folder" in result.stderr
    assert result.calls == ""


# rppd noise check

def test_rppd_ratio_known_answer():
    # 4kTR of 1 kohm at 27 C is 1.6576e-17 V^2/Hz, 4.0714 nV/sqrt(Hz)
    assert bench.rppd_noise_ratio(4.0714e-9, 1000.0, 27.0) == pytest.approx(1.0, abs=1e-4)
    assert bench.rppd_noise_ratio(4.0714e-9, 1000.0, 125.0) == pytest.approx(300.15 / 398.15, abs=1e-4)


def test_rppd_ratio_sees_a_factor_of_two():
    onoise = np.sqrt(4 * bench.BOLTZMANN * 300.15 * 2340.0)
    assert bench.rppd_noise_ratio(np.sqrt(2) * onoise, 2340.0, 27.0) == pytest.approx(2.0, rel=1e-9)
    assert bench.rppd_noise_ratio(onoise, 2 * 2340.0, 27.0) == pytest.approx(0.5, rel=1e-9)
    assert bench.rppd_noise_ratio(0.0, 2340.0, 27.0) == 0.0


@pytest.mark.parametrize("onoise, resistance, temperature", [
    (float("nan"), 2340.0, 27.0), (-1e-9, 2340.0, 27.0), (6e-9, 0.0, 27.0), (6e-9, -2340.0, 27.0),
    (6e-9, float("inf"), 27.0), (6e-9, 2340.0, -300.0), (6e-9, 2340.0, float("nan"))])
def test_unusable_rppd_values_fail(onoise, resistance, temperature):
    with pytest.raises(bench.BenchError):
        bench.rppd_noise_ratio(onoise, resistance, temperature)


def test_temperature_from_an_ngspice_log(cases):
    assert bench.log_temperature(cases / "model" / "rppd_ss_hot.log") == pytest.approx(SS_HOT_C)


@pytest.mark.parametrize("text", ["Note: No compatibility mode selected!\n",
                                  "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                                  "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n",
                                  "Doing analysis at TEMP = hot and TNOM = 27.000000\n"])
def test_missing_or_mixed_temperature_fails(tmp_path, text):
    log = tmp_path / "rppd.log"
    log.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.log_temperature(log)
    with pytest.raises(bench.BenchError):
        bench.log_temperature(tmp_path / "none.log")


@pytest.mark.parametrize("ratio", [0.7, 1.4])
def test_bench_passes_a_fair_rppd(bench_run, figures, ratio):
    result = bench_run(rppd=(RPPD_OHM, ratio))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["rppd_noise_ratio"] == pytest.approx(ratio, rel=1e-5)


@pytest.mark.parametrize("ratio", [0.0, 0.25, 4.0])
def test_rppd_without_its_noise_fails(bench_run, figures, ratio):
    result = bench_run(rppd=(RPPD_OHM, ratio))
    assert result.returncode == 1
    assert "rppd noise" in result.stderr
    assert figures(result.stdout)["rppd_noise_ratio"] == pytest.approx(ratio, rel=1e-5)


def test_missing_rppd_output_fails(bench_run):
    result = bench_run(rppd=None)
    assert result.returncode == 1
    assert f"wrote no {bench.RPPD_NOISE_FILE}" in result.stderr


def test_missing_rppd_resistance_fails(bench_run, tmp_path):
    result = bench_run()
    assert result.returncode == 0
    (tmp_path / "fake" / bench.RPPD_AC_FILE).unlink()
    result = bench_run(rppd=None)
    assert result.returncode == 1
    assert f"wrote no {bench.RPPD_AC_FILE}" in result.stderr


def test_garbled_rppd_output_fails(bench_run, tmp_path):
    result = bench_run()
    assert result.returncode == 0
    (tmp_path / "fake" / bench.RPPD_NOISE_FILE).write_text(
        " frequency        onoise_spectrum\n 2.7e+10  6.25e-09\n 2.8e+10  overflow\n 2.9e+10  6.20e-09\n")
    result = bench_run(rppd=None)
    assert result.returncode == 1
    assert "not all numbers" in result.stderr


def test_rppd_log_without_temperature_fails(bench_run):
    result = bench_run(logs={RPPD_STEM: "Note: No compatibility mode selected!\n"})
    assert result.returncode == 1
    assert "analysis temperatures" in result.stderr
