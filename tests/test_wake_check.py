import numpy as np
import pytest

from boltburst import wake_check

F0 = wake_check.F0
FINAL_GAIN = 0.8
FINAL_PHASE_DEG = -113.75
SOURCE_V = 1.126


def none(since):
    return 0 * since


def carrier(gain_db=none, phase_deg=none, edge=10e-9, stop=70e-9, step=2e-12, final_phase_deg=FINAL_PHASE_DEG,
            source_v=SOURCE_V, carrier_from=0.0, off_db=-60.0):
    """Source EMF and load voltage of a wake-up whose gain and phase move by known functions of the time since the edge.

    tx_en crosses half its level at `edge`, and before that the amplifier sits `off_db` below its final gain.
    """
    time = np.arange(round(stop / step) + 1) * step
    pin = np.interp(time, [0, edge - 25e-12, edge + 25e-12, stop], [0, 0, 1.2, 1.2])
    since = np.clip(time - edge, 0, None)
    gain = np.where(time < edge, off_db, gain_db(since))
    phase = np.radians(final_phase_deg + phase_deg(since))
    omega = 2 * np.pi * F0
    vin = np.where(time >= carrier_from, source_v * np.cos(omega * time), 0.0)
    vout = source_v * FINAL_GAIN * 10 ** (gain / 20) * np.cos(omega * time + phase)
    return wake_check.Record(time, pin, vin, vout)


def exponential(amplitude, tau):
    return lambda since: amplitude * np.exp(-since / tau)


# known answers

def test_final_response():
    result = wake_check.figures(carrier())
    assert result["gain_final_db"] == pytest.approx(20 * np.log10(FINAL_GAIN) + 10 * np.log10(4), abs=1e-4)
    assert result["phase_final_deg"] == pytest.approx(FINAL_PHASE_DEG, abs=1e-3)
    assert abs(result["final_drift_db"]) < 1e-6
    assert abs(result["final_drift_deg"]) < 1e-5


def test_gain_rising_exponentially():
    result = wake_check.figures(carrier(gain_db=exponential(-3.0, 4e-9)))
    # 3 dB into a 0.5 dB band: tau ln 6 (a band of 1 dB or 0.25 dB gives tau ln 3 or tau ln 12)
    assert result["gain_settle"] == pytest.approx(4e-9 * np.log(6), rel=0.005)
    assert result["phase_settle"] == 0
    assert result["settle"] == result["gain_settle"]
    assert not result["unsettled"]


def test_gain_overshoot_settles_from_above():
    result = wake_check.figures(carrier(gain_db=exponential(2.0, 4e-9)))
    assert result["gain_settle"] == pytest.approx(4e-9 * np.log(4), rel=0.005)


def test_phase_moving_exponentially():
    result = wake_check.figures(carrier(phase_deg=exponential(-20.0, 4e-9)))
    # 20 deg into a 5 deg band: tau ln 4 (a 10 deg band gives tau ln 2)
    assert result["phase_settle"] == pytest.approx(4e-9 * np.log(4), rel=0.005)
    assert result["gain_settle"] == 0


def test_phase_across_the_wrap():
    result = wake_check.figures(carrier(phase_deg=exponential(20.0, 4e-9), final_phase_deg=178.0))
    assert result["phase_final_deg"] == pytest.approx(178.0, abs=1e-3)
    assert result["phase_settle"] == pytest.approx(4e-9 * np.log(4), rel=0.005)


def test_gain_step():
    def step(since):
        return np.where(since < 15e-9, -3.0, 0.0)

    result = wake_check.figures(carrier(gain_db=step))
    assert result["gain_settle"] == pytest.approx(15e-9, abs=1 / F0)


def test_counted_from_the_edge():
    early = wake_check.figures(carrier(gain_db=exponential(-3.0, 4e-9)))
    late = wake_check.figures(carrier(gain_db=exponential(-3.0, 4e-9), edge=25e-9, stop=85e-9))
    assert early["settle"] == pytest.approx(4e-9 * np.log(6), rel=0.005)
    assert late["settle"] == pytest.approx(early["settle"], abs=0.05e-9)


@pytest.mark.parametrize("slow", ["gain", "phase"])
def test_later_of_gain_and_phase_in_both_orders(slow):
    taus = {"gain": 2e-9, "phase": 2e-9}
    taus[slow] = 4e-9
    result = wake_check.figures(carrier(gain_db=exponential(-2.0, taus["gain"]),
                                        phase_deg=exponential(20.0, taus["phase"])))
    assert result["gain_settle"] == pytest.approx(taus["gain"] * np.log(4), rel=0.005)
    assert result["phase_settle"] == pytest.approx(taus["phase"] * np.log(4), rel=0.005)
    assert result["settle"] == pytest.approx(4e-9 * np.log(4), rel=0.005)


def test_drift_in_the_final_window():
    # 0.1 dB and 1 deg per 20 ns, so the window before the final one reads 0.1 dB and 1 deg less
    result = wake_check.figures(carrier(gain_db=lambda since: 0.1 * since / 20e-9,
                                        phase_deg=lambda since: since / 20e-9))
    assert result["final_drift_db"] == pytest.approx(-0.1, rel=0.01)
    assert result["final_drift_deg"] == pytest.approx(-1.0, rel=0.01)


def test_never_settling_gives_the_record_end():
    def ringing(since):
        return np.cos(2 * np.pi * since / 30e-9)

    record = carrier(gain_db=ringing)
    result = wake_check.figures(record)
    assert result["unsettled"]
    assert result["gain_settle"] == pytest.approx(record.time[-1] - 10e-9, abs=0.1e-9)


# records that cannot give a figure

def test_no_edge_fails():
    record = carrier()
    with pytest.raises(wake_check.WakeCheckError, match="edge"):
        wake_check.figures(wake_check.Record(record.time, 0 * record.pin, record.vin, record.vout))


def test_short_record_fails():
    with pytest.raises(wake_check.WakeCheckError, match="short"):
        wake_check.figures(carrier(stop=45e-9))


def test_no_carrier_fails():
    with pytest.raises(wake_check.WakeCheckError, match="no carrier at the input"):
        wake_check.figures(carrier(source_v=0.0))


def test_late_carrier_fails():
    with pytest.raises(wake_check.WakeCheckError, match="not steady"):
        wake_check.figures(carrier(carrier_from=5e-9))


def test_dead_amplifier_fails():
    record = carrier()
    with pytest.raises(wake_check.WakeCheckError, match="did not wake"):
        wake_check.figures(wake_check.Record(record.time, record.pin, record.vin, 0 * record.vout))


def test_coarse_steps_fail():
    with pytest.raises(wake_check.WakeCheckError, match="coarser"):
        wake_check.figures(carrier(step=5e-12))


# files

def write_record(path, write_wrdata, record, names=wake_check.NAMES):
    vectors = dict(zip(names, (record.pin, record.vin, record.vout)))
    return write_wrdata(path, "time", record.time, vectors)


def test_file_known_answer(tmp_path, write_wrdata, cli, figures):
    record = carrier(gain_db=exponential(-3.0, 4e-9), phase_deg=exponential(20.0, 3e-9))
    write_record(tmp_path / wake_check.RECORD_FILE, write_wrdata, record)
    result = cli("boltburst.wake_check", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["gain_settle_ns"] == pytest.approx(4 * np.log(6), rel=0.005)
    assert printed["phase_settle_ns"] == pytest.approx(3 * np.log(4), rel=0.005)
    assert printed["settle_ns"] == printed["gain_settle_ns"]
    assert printed["gain_final_db"] == pytest.approx(20 * np.log10(FINAL_GAIN) + 10 * np.log10(4), abs=1e-4)
    assert printed["phase_final_deg"] == pytest.approx(FINAL_PHASE_DEG, abs=1e-3)


def test_missing_file_fails(tmp_path, cli):
    result = cli("boltburst.wake_check", tmp_path / "absent.txt")
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_no_folder_fails(cli):
    result = cli("boltburst.wake_check")
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr


def test_garbled_file_fails(tmp_path, write_wrdata, cli):
    path = write_record(tmp_path / "record.txt", write_wrdata, carrier())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "e-x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = cli("boltburst.wake_check", path)
    assert result.returncode == 1
    assert "not all numbers" in result.stderr


def test_missing_vector_fails(tmp_path, write_wrdata, cli):
    record = carrier()
    path = write_wrdata(tmp_path / "record.txt", "time", record.time, {"v(tx_en)": record.pin, "vout": record.vout})
    result = cli("boltburst.wake_check", path)
    assert result.returncode == 1
    assert "header names" in result.stderr


def test_swapped_vectors_fail(tmp_path, write_wrdata, cli):
    path = write_record(tmp_path / "record.txt", write_wrdata, carrier(), names=("v(tx_en)", "vout", "vin"))
    result = cli("boltburst.wake_check", path)
    assert result.returncode == 1
