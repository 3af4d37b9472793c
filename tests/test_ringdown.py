import numpy as np
import pytest

from boltburst.ringdown import RingdownError, ringdown, ringdown_figures
from boltburst.waveforms import WrdataError

KICK = 2e-12
# 180 GHz passes the average over 2/90 GHz untouched, and the windows lie seven of its periods apart
EARLY, WINDOW, SMOOTH, FLOOR = 2.2e-12, 20e-12, 2 / 90e9, 100e9
LATE = EARLY + 7 / 180e9
TIME = np.arange(0, 80e-12, 0.013e-12)  # off the reader's own 0.01 ps grid on purpose


def ring(frequency, tau, amplitude=10e-3, time=TIME, slow=True):
    """A kicked node: a ringing that decays (tau > 0) or grows (tau < 0), on a slow recovery."""
    after = np.clip(time - KICK, 0, None)
    values = amplitude * np.exp(-after / tau) * np.sin(2 * np.pi * frequency * after)
    if slow:
        values = values + 5e-3 * np.exp(-after / 70e-12) * (time > KICK)
    return values


def judge(values, time=TIME):
    return ringdown(time, values, EARLY, LATE, WINDOW, SMOOTH, FLOOR)


@pytest.mark.parametrize("tau", [30e-12, -60e-12], ids=["decaying", "growing"])
def test_ratio_and_frequency(tau):
    # the late window is the early one shifted by 7/180 GHz, so the ratio is exp(-(LATE - EARLY)/tau)
    values = ring(180e9, tau, slow=False)
    early_pp, ratio, frequency = judge(values)
    assert ratio == pytest.approx(np.exp(-(LATE - EARLY) / tau), rel=0.03)
    assert frequency == pytest.approx(180e9, abs=0.5e9)
    early = (TIME >= EARLY) & (TIME <= EARLY + WINDOW)
    assert early_pp == pytest.approx(np.ptp(values[early]), rel=0.01)


def test_slow_recovery_is_taken_out():
    # Read as it stands, the 5 mV recovery alone would leave about 0.7 mV in the late window, a
    # ratio near 0.05; the ringing itself is gone by then.
    _, ratio, frequency = judge(ring(200e9, 5e-12))
    assert ratio < 5e-3
    assert frequency == pytest.approx(200e9, rel=0.05)


def test_two_modes_read_apart(tmp_path, write_wrdata):
    # differential rings at 250 GHz and decays, common mode at 150 GHz and grows
    path = write_wrdata(tmp_path / "kick.txt", "time", TIME,
                        {"vdm": ring(250e9, 20e-12), "vcm": ring(150e9, -80e-12)})
    printed = dict(ringdown_figures(path, EARLY, LATE, WINDOW, SMOOTH, FLOOR))
    assert printed["ring_dm_ghz"] == pytest.approx(250, abs=0.5)
    assert printed["ring_cm_ghz"] == pytest.approx(150, abs=0.5)
    assert printed["ring_dm_decay"] < 0.2
    assert printed["ring_cm_decay"] > 1


def test_through_the_command(tmp_path, write_wrdata, cli, figures):
    write_wrdata(tmp_path / "kick.txt", "time", TIME, {"vdm": ring(300e9, 25e-12), "vcm": ring(120e9, 40e-12)})
    result = cli("boltburst.ringdown", "--early", "2.2e-12", "--late", "40.2e-12", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["ring_dm_ghz"] == pytest.approx(300, abs=0.5)
    assert printed["ring_cm_ghz"] == pytest.approx(120, abs=0.5)
    assert printed["ring_dm_decay"] < printed["ring_cm_decay"] < 1


# records that cannot be judged

def test_kick_that_missed_fails():
    with pytest.raises(RingdownError, match="only"):
        judge(ring(200e9, 30e-12, amplitude=0.1e-3, slow=False))


def test_short_record_fails():
    time = TIME[TIME < 70e-12]
    with pytest.raises(RingdownError, match="not from 0 to"):
        judge(ring(200e9, 30e-12, time=time), time)


def test_overlapping_windows_fail():
    with pytest.raises(RingdownError, match="late window"):
        ringdown(TIME, ring(200e9, 30e-12), EARLY, 10e-12, WINDOW, SMOOTH, FLOOR)


def test_missing_file(tmp_path, cli):
    result = cli("boltburst.ringdown", "--early", "2.2e-12", "--late", "40e-12", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0 and "kick.txt" in result.stderr


def test_missing_window_argument(tmp_path, cli):
    result = cli("boltburst.ringdown", "--early", "2.2e-12", tmp_path / "kick.txt")
    assert result.returncode != 0 and "--late" in result.stderr


@pytest.mark.parametrize(
    "edit",
    [
        lambda lines: [],
        lambda lines: lines[:1],
        lambda lines: [lines[0].replace("vcm", "vxx")] + lines[1:],
        lambda lines: lines[:2] + [lines[2].rsplit(None, 1)[0]] + lines[3:],
        lambda lines: [lines[0], lines[2], lines[1]] + lines[3:],
        lambda lines: lines[:1] + lines[1:3] + lines[2:],
    ],
    ids=["empty", "header only", "other vector", "short row", "time order", "repeated time"],
)
def test_garbled_file_fails(tmp_path, write_wrdata, cli, edit):
    lines = write_wrdata(tmp_path / "kick.txt", "time", TIME,
                         {"vdm": ring(200e9, 30e-12), "vcm": ring(150e9, 30e-12)}).read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises((WrdataError, RingdownError)):
        ringdown_figures(path, EARLY, LATE, WINDOW, SMOOTH, FLOOR)
    result = cli("boltburst.ringdown", "--early", "2.2e-12", "--late", "40.2e-12", path)
    assert result.returncode != 0 and result.stderr.startswith("error:")
    assert result.stdout == ""


def test_overdamped_response_has_no_frequency(tmp_path, write_wrdata):
    # a spike that relaxes with no swing back gives no spectral peak, so no frequency is printed
    after = np.clip(TIME - KICK, 0, None)
    spike = 10e-3 * np.exp(-after / 0.3e-12) * (TIME > KICK)
    path = write_wrdata(tmp_path / "kick.txt", "time", TIME, {"vdm": spike, "vcm": ring(200e9, 10e-12)})
    printed = dict(ringdown_figures(path, EARLY, LATE, WINDOW, SMOOTH, FLOOR))
    assert "ring_dm_ghz" not in printed and printed["ring_dm_decay"] < 1e-3
    assert printed["ring_cm_ghz"] == pytest.approx(200, rel=0.05)
