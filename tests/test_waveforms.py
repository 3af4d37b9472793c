import numpy as np
import pytest

from boltburst.waveforms import WrdataError, cycle_average, phasor, read_wrdata, record_path

F0 = 28e9
PERIOD = 1 / F0
AC_NAMES = ["vp_dm", "vn_dm", "vp_cm", "vn_cm"]


def uneven_time(cycles, points_per_cycle=400, seed=1):
    # Adaptive-looking steps, from 0.2 to 1.8 times the mean.
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.8, cycles * points_per_cycle)
    steps *= cycles * PERIOD / steps.sum()
    return np.concatenate(([0.0], np.cumsum(steps)))


# reading ngspice files

def test_reads_ngspice_ac_file(cases):
    data = read_wrdata(cases / "r3_terminations_ac.txt", AC_NAMES, complex_values=True, scale="frequency",
                       require_header=True)
    assert data.scale_name == "frequency"
    assert data.scale.size == 81
    assert data.scale[0] == 20e9 and data.scale[-1] == 100e9
    # first row as ngspice wrote it
    assert data["vp_dm"][0] == pytest.approx(118.053546 + 146.558603j, rel=1e-8)
    assert data["vn_dm"][0] == pytest.approx(-118.053546 - 146.558603j, rel=1e-8)
    assert data["vp_cm"][0].imag == pytest.approx(17.1582779, rel=1e-8)


def test_reads_ngspice_tran_file(cases):
    data = read_wrdata(cases / "tap_terminations_tran.txt", ["vc_p", "vc_n", "ic_p", "ic_n"], scale="time",
                       require_header=True)
    assert data.scale[0] == pytest.approx(7.5014e-10)
    assert data["vc_p"][0] == pytest.approx(1.36631564)
    assert data["ic_n"][0] == pytest.approx(9.93295632e-03)
    assert np.all(np.diff(data.scale) > 0)


def test_header_names_are_checked(cases):
    swapped = ["vn_dm", "vp_dm", "vp_cm", "vn_cm"]
    with pytest.raises(WrdataError, match="header"):
        read_wrdata(cases / "r3_terminations_ac.txt", swapped, complex_values=True)
    with pytest.raises(WrdataError, match="scale"):
        read_wrdata(cases / "r3_terminations_ac.txt", AC_NAMES, complex_values=True, scale="time")


def test_complex_file_read_as_real_fails(cases):
    with pytest.raises(WrdataError):
        read_wrdata(cases / "r3_terminations_ac.txt", AC_NAMES)


def test_file_without_header(tmp_path, write_wrdata):
    path = write_wrdata(tmp_path / "plain.txt", "time", [0.0, 1.0], {"a": [1.0, 2.0]}, header=False)
    assert read_wrdata(path, ["a"])["a"].tolist() == [1.0, 2.0]
    with pytest.raises(WrdataError, match="wr_vecnames"):
        read_wrdata(path, ["a"], require_header=True)


def test_missing_file(tmp_path):
    with pytest.raises(WrdataError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["a"])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n  \n", "empty"),
        (" time a \n", "no data"),
        (" time a \n 0 1\n 1\n", "columns"),
        (" time a \n 0 1\n 1 2 3\n", "columns"),
        (" time a \n 0 1\n 1 2x\n", "not all numbers"),
        (" time a \n 0 1\n 1 nan\n", "NaN"),
        (" time a \n 0 1\n\n 1 2\n", "columns"),
        (" time a \n 1 1\n 0 2\n", "backwards"),
        (" time a \n 0 1 0 2\n", "columns"),
    ],
)
def test_garbled_files_fail(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(WrdataError, match=message):
        read_wrdata(path, ["a"])


def test_multiscale_file_fails(tmp_path):
    path = tmp_path / "multiscale.txt"
    path.write_text(" time a time b \n 0 1 0 2\n")
    with pytest.raises(WrdataError, match="wr_singlescale"):
        read_wrdata(path, ["a", "b"])


# phasors

def test_cosine_gives_its_amplitude():
    time = uneven_time(5)
    values = 0.7 * np.cos(2 * np.pi * F0 * time)
    assert phasor(time, values, F0, 1) == pytest.approx(0.7, abs=1e-4)


def test_sine_and_phase():
    time = uneven_time(5)
    omega = 2 * np.pi * F0
    assert phasor(time, 1.3 * np.sin(omega * time), F0, 1) == pytest.approx(-1.3j, abs=1e-4)
    shifted = 0.5 * np.cos(omega * time + 0.6)
    assert phasor(time, shifted, F0, 1) == pytest.approx(0.5 * np.exp(0.6j), abs=1e-4)


def test_harmonics_are_separated():
    time = uneven_time(6)
    omega = 2 * np.pi * F0
    values = 2.0 + 1.0 * np.cos(omega * time) - 0.25 * np.sin(2 * omega * time) + 0.1 * np.cos(3 * omega * time + 1)
    assert phasor(time, values, F0, 1) == pytest.approx(1.0, abs=1e-3)
    assert phasor(time, values, F0, 2) == pytest.approx(0.25j, abs=1e-3)
    assert phasor(time, values, F0, 3) == pytest.approx(0.1 * np.exp(1j), abs=1e-3)
    assert cycle_average(time, values, F0) == pytest.approx(2.0, abs=1e-4)


def test_piecewise_linear_is_integrated_exactly():
    # A triangle wave sampled only at its corners and at a few uneven points
    # on its edges is exactly its own linear interpolation.
    peaks = np.arange(0, 7) * PERIOD / 2
    levels = np.where(np.arange(7) % 2 == 0, 1.0, -1.0)
    extra = np.array([0.13, 0.71, 1.44, 2.05, 2.9]) * PERIOD
    time = np.sort(np.concatenate((peaks, extra)))
    values = np.interp(time, peaks, levels)
    assert phasor(time, values, F0, 1, cycles=3) == pytest.approx(8 / np.pi**2, rel=1e-12)
    assert phasor(time, values, F0, 3, cycles=3) == pytest.approx(8 / (9 * np.pi**2), rel=1e-10)
    assert abs(phasor(time, values, F0, 2, cycles=3)) < 1e-12
    assert cycle_average(time, values, F0, cycles=3) == pytest.approx(0.0, abs=1e-12)


def test_only_the_last_cycles_count():
    time = uneven_time(6)
    omega = 2 * np.pi * F0
    values = np.cos(omega * time) + np.where(time < 3.9 * PERIOD, 5.0 * np.exp(-time / PERIOD), 0.0)
    assert phasor(time, values, F0, 1, cycles=2) == pytest.approx(1.0, abs=1e-3)
    assert cycle_average(time, values, F0, cycles=2) == pytest.approx(0.0, abs=1e-3)


def test_short_record_is_refused():
    time = np.linspace(0, 1.5 * PERIOD, 300)
    values = np.cos(2 * np.pi * F0 * time)
    with pytest.raises(WrdataError, match="1.500 cycles"):
        phasor(time, values, F0, 1, cycles=2)
    with pytest.raises(WrdataError):
        cycle_average(time, values, F0, cycles=2)
    assert phasor(time, values, F0, 1, cycles=1) == pytest.approx(1.0, abs=1e-3)


def test_exactly_the_cycles_asked():
    time = np.linspace(0, 2 * PERIOD, 801)
    assert phasor(time, np.cos(2 * np.pi * F0 * time), F0, 1, cycles=2) == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize(
    "time, values, f0, cycles",
    [
        ([0.0, 1e-9, 0.5e-9], [0.0, 1.0, 2.0], F0, 1),
        ([0.0, 1e-9], [0.0, np.nan], F0, 1),
        ([0.0, 1e-9], [0.0, 1.0, 2.0], F0, 1),
        ([0.0, 1e-9], [0.0, 1.0], 0.0, 1),
        ([0.0, 1e-9], [0.0, 1.0], F0, 1.5),
        ([0.0], [0.0], F0, 1),
    ],
)
def test_bad_records_fail(time, values, f0, cycles):
    with pytest.raises(WrdataError):
        phasor(time, values, f0, 1, cycles)


def test_record_path_prefers_the_given_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert record_path(tmp_path / "given.txt", "default.txt") == tmp_path / "given.txt"
    assert record_path(None, "default.txt") == tmp_path / "run" / "default.txt"


def test_record_path_without_file_or_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(WrdataError, match="default.txt"):
        record_path(None, "default.txt")
