import numpy as np
import pytest

from boltburst import peaks
from boltburst.peaks import PeakError, parse_nx, peaks_per_nx

SIZES = {"stage": 10, "driver": 4}


def half_sine_currents(scale=None):
    """Half-sine collector currents; the stage CE peaks at 30 mA, the driver CE at 5 mA."""
    time = np.linspace(0, 5 / 28e9, 2001)
    wave = np.maximum(np.cos(2 * np.pi * 28e9 * time), 0)
    amplitudes = {"stage_ce_p": 30e-3, "stage_ce_n": 29e-3, "stage_cb_p": 28e-3, "stage_cb_n": 27e-3,
                  "driver_ce_p": 5e-3, "driver_ce_n": 4.9e-3, "driver_cb_p": 4.8e-3, "driver_cb_n": 4.7e-3}
    amplitudes.update(scale or {})
    return time, {device: 1e-3 + amplitude * wave for device, amplitude in amplitudes.items()}


def test_known_peaks_per_nx():
    _, currents = half_sine_currents()
    found = peaks_per_nx(currents, SIZES)
    assert found["stage_ce_p"] == pytest.approx(3.1, rel=1e-3)
    assert found["driver_ce_p"] == pytest.approx(1.5, rel=1e-3)
    assert found["stage_cb_n"] == pytest.approx(2.8, rel=1e-3)


@pytest.mark.parametrize("worst", ["stage_cb_n", "driver_ce_n"])
def test_worst_device_wins_wherever_it_sits(tmp_path, write_wrdata, cli, figures, worst):
    # 16 mA in a driver device is 4 mA per Nx, above every stage device.
    time, currents = half_sine_currents({worst: 40e-3 if worst.startswith("stage") else 15e-3})
    path = write_wrdata(tmp_path / "collector_currents.txt", "time", time,
                        {f"ic_{device}": currents[device] for device in peaks.DEVICES})
    result = cli("boltburst.peaks", path, "--nx", "stage=10", "--nx", "driver=4")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["ic_peak_ma_per_nx"] == pytest.approx(4.1 if worst.startswith("stage") else 4.0, rel=1e-3)
    assert printed["ic_peak_ma_per_nx"] == printed[f"ic_peak_ma_per_nx_{worst}"]


def test_sizes_swapped_give_another_answer(tmp_path, write_wrdata, cli, figures):
    time, currents = half_sine_currents()
    path = write_wrdata(tmp_path / "collector_currents.txt", "time", time,
                        {f"ic_{device}": currents[device] for device in peaks.DEVICES})
    printed = figures(cli("boltburst.peaks", path, "--nx", "stage=4", "--nx", "driver=10").stdout)
    assert printed["ic_peak_ma_per_nx"] == pytest.approx(7.75, rel=1e-3)


def test_current_of_the_wrong_sign_fails():
    _, currents = half_sine_currents()
    currents["stage_ce_p"] = -currents["stage_ce_p"]
    with pytest.raises(PeakError, match="stage_ce_p"):
        peaks_per_nx(currents, SIZES)


def test_group_without_nx_fails():
    _, currents = half_sine_currents()
    with pytest.raises(PeakError, match="driver"):
        peaks_per_nx(currents, {"stage": 10})


@pytest.mark.parametrize("items", [["stage"], ["stage=ten"], ["stage=0"], ["=4"], ["stage=10", "stage=4"]])
def test_bad_nx_fails(items):
    with pytest.raises(PeakError):
        parse_nx(items)


@pytest.mark.parametrize(
    "edit",
    [lambda lines: [], lambda lines: lines[:1], lambda lines: [lines[0].replace("ic_driver_cb_n", "ic_x")] + lines[1:],
     lambda lines: lines[:3] + [lines[3].rsplit(None, 1)[0]] + lines[4:], lambda lines: lines[1:]],
    ids=["empty", "header only", "wrong name", "short row", "no header"],
)
def test_garbled_record_fails(tmp_path, write_wrdata, cli, edit):
    time, currents = half_sine_currents()
    path = write_wrdata(tmp_path / "good.txt", "time", time,
                        {f"ic_{device}": currents[device] for device in peaks.DEVICES})
    garbled = tmp_path / "collector_currents.txt"
    garbled.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    result = cli("boltburst.peaks", garbled, "--nx", "stage=10", "--nx", "driver=4")
    assert result.returncode != 0
    assert result.stderr.startswith("error:") and result.stdout == ""


def test_missing_record_fails(tmp_path, cli):
    result = cli("boltburst.peaks", "--nx", "stage=10", "--nx", "driver=4", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0 and "collector_currents.txt" in result.stderr
