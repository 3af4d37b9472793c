import numpy as np
import pytest

from boltburst.node_modes import RECORDS, node_figures, resonances
from boltburst.stability import StabilityError
from boltburst.waveforms import WrdataError

SPAN = (90e9, 500e9)
FREQUENCY = np.arange(90e9, 500.25e9, 0.5e9)


def tank(conductance, f0, capacitance=40e-15, frequency=FREQUENCY):
    """Z of a parallel G, L, C tank resonating at f0."""
    inductance = 1 / ((2 * np.pi * f0) ** 2 * capacitance)
    s = 2j * np.pi * np.asarray(frequency)
    return 1 / (conductance + s * capacitance + 1 / (s * inductance))


def series(resistance, f0, capacitance=65e-15):
    inductance = 1 / ((2 * np.pi * f0) ** 2 * capacitance)
    s = 2j * np.pi * FREQUENCY
    return resistance + s * inductance + 1 / (s * capacitance)


def damping(conductance, f0, capacitance=40e-15):
    # G/(2 C omega_n) for the tank, exactly
    return conductance / (2 * capacitance * 2 * np.pi * f0)


def write_z(path, impedance, write_wrdata, frequency=FREQUENCY):
    return write_wrdata(path, "frequency", frequency, {"z": impedance})


@pytest.mark.parametrize("conductance", [4e-3, -4e-3], ids=["decaying", "growing"])
def test_tank(conductance):
    found = resonances(FREQUENCY, tank(conductance, 250e9))
    assert len(found) == 1
    where, zeta = found[0]
    assert where == pytest.approx(250e9, rel=2e-3)
    assert zeta == pytest.approx(damping(conductance, 250e9), rel=0.02)


def test_series_resonance_is_no_mode():
    # the bypass's series resonance is a dip of |Z|, a mode of the node shorted, not of the circuit
    assert resonances(FREQUENCY, series(1.2, 160e9)) == []


def test_tank_behind_a_resistor():
    # 10 ohm in series moves no pole
    found = resonances(FREQUENCY, 10 + tank(-2e-3, 300e9))
    assert len(found) == 1 and found[0][1] == pytest.approx(damping(-2e-3, 300e9), rel=0.05)


def test_peak_at_the_edge_is_not_counted():
    assert resonances(FREQUENCY, tank(4e-3, 520e9)) == []


@pytest.mark.parametrize("order", ["growing first", "growing last"])
def test_least_damping_over_records(tmp_path, write_wrdata, order):
    paths = []
    tanks = [tank(-2e-3, 200e9), tank(8e-3, 400e9), tank(3e-3, 300e9)]
    if order == "growing last":
        tanks.reverse()
    for index, impedance in enumerate(tanks):
        paths.append(write_z(tmp_path / f"z{index}.txt", impedance, write_wrdata))
    printed = dict(node_figures(paths, SPAN))
    assert printed["node_resonances"] == 3
    assert printed["node_modes_growing"] == 1
    assert printed["node_damping_min"] == pytest.approx(damping(-2e-3, 200e9), rel=0.02)
    assert printed["node_damping_min_ghz"] == pytest.approx(200, rel=2e-3)


def test_default_records_in_the_run_folder(tmp_path, write_wrdata, cli, figures):
    for name in RECORDS:
        write_z(tmp_path / name, tank(5e-3, 350e9) + series(2, 150e9), write_wrdata)
    result = cli("boltburst.node_modes", "--span", "90e9", "500e9", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["node_resonances"] == 4
    assert printed["node_modes_growing"] == 0
    assert printed["node_damping_min"] > 0


def test_no_resonance_prints_no_damping(tmp_path, write_wrdata, cli, figures):
    path = write_z(tmp_path / "flat.txt", np.full(FREQUENCY.size, 30 - 5j), write_wrdata)
    result = cli("boltburst.node_modes", "--span", "90e9", "500e9", path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"node_resonances": 0, "node_modes_growing": 0}


# missing or garbled input

def test_missing_record_fails(tmp_path, write_wrdata, cli):
    for name in RECORDS[:3]:
        write_z(tmp_path / name, tank(5e-3, 350e9), write_wrdata)
    result = cli("boltburst.node_modes", "--span", "90e9", "500e9", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0 and RECORDS[3] in result.stderr
    assert result.stdout == ""


def test_short_sweep_fails(tmp_path, write_wrdata):
    frequency = FREQUENCY[FREQUENCY <= 450e9]
    path = write_z(tmp_path / "short.txt", tank(5e-3, 350e9, frequency=frequency), write_wrdata, frequency)
    with pytest.raises(StabilityError, match="to 450 GHz"):
        node_figures([path], SPAN)


def test_span_is_required(tmp_path, write_wrdata, cli):
    path = write_z(tmp_path / "z.txt", tank(5e-3, 350e9), write_wrdata)
    result = cli("boltburst.node_modes", path)
    assert result.returncode != 0 and "--span" in result.stderr


@pytest.mark.parametrize(
    "edit",
    [
        lambda lines: [],
        lambda lines: lines[:1],
        lambda lines: lines[:2] + [lines[2].rsplit(None, 1)[0]] + lines[3:],
        lambda lines: [lines[0].replace(" z ", " y ")] + lines[1:],
        lambda lines: [lines[0], lines[2], lines[1]] + lines[3:],
        lambda lines: lines[1:],
    ],
    ids=["empty", "header only", "short row", "other vector", "frequency order", "no header"],
)
def test_garbled_record_fails(tmp_path, write_wrdata, cli, edit):
    lines = write_z(tmp_path / "z.txt", tank(5e-3, 350e9), write_wrdata).read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises((WrdataError, StabilityError)):
        node_figures([path], SPAN)
    result = cli("boltburst.node_modes", "--span", "90e9", "500e9", path)
    assert result.returncode != 0 and result.stderr.startswith("error:")
    assert result.stdout == ""
