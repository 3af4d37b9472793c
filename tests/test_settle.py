import numpy as np
import pytest

from boltburst import settle


def record(tau_ns=10.0, delay_ns=0.0, start_ns=20.0, stop_ns=400.0, final=1e-3):
    time = np.linspace(0, stop_ns * 1e-9, 40001)
    pin = np.where(time >= start_ns * 1e-9, 1.2, 0.0)
    since = np.clip(time - (start_ns + delay_ns) * 1e-9, 0, None)
    current = final * (1 - np.exp(-since / (tau_ns * 1e-9)))
    return time, pin, current


def write(path, time, pin, currents, pin_column=0):
    columns = dict(currents)
    names = list(columns)
    names.insert(pin_column, "v(tx_en)")
    columns["v(tx_en)"] = pin
    lines = ["time " + " ".join(names)]
    for index, t in enumerate(time):
        values = [columns[name][index] for name in names]
        lines.append(" ".join(f"{value:.12e}" for value in [t] + values))
    path.write_text("\n".join(lines) + "\n")


def every_device(time, pin, slow_device=None, slow_tau_ns=30.0):
    """Every device at a 5 ns settle, one of them slower."""
    _, _, fast = record(tau_ns=5.0)
    _, _, slow = record(tau_ns=slow_tau_ns, final=2e-3)
    return {name: slow if name == slow_device else fast for name in settle.DEVICES}


def test_exponential_known_answer():
    time, pin, current = record(tau_ns=10.0)
    start = settle.edge_time(time, pin)
    assert start == pytest.approx(20e-9, abs=0.02e-9)
    # 2% of an exponential: tau ln 50
    expected = 10e-9 * np.log(50)
    assert settle.settling_time(time, current, start) == pytest.approx(expected, rel=0.01)


def test_factor_of_two_in_tau_is_seen():
    time, pin, slow = record(tau_ns=20.0)
    start = settle.edge_time(time, pin)
    assert settle.settling_time(time, slow, start) == pytest.approx(20e-9 * np.log(50), rel=0.01)


def test_falling_current_settles_too():
    time, pin, current = record(tau_ns=10.0)
    falling = 2e-3 - current
    start = settle.edge_time(time, pin)
    # from 2 mA to 1 mA: the band is 2% of 1 mA, reached at tau ln 50
    assert settle.settling_time(time, falling, start) == pytest.approx(10e-9 * np.log(50), rel=0.01)


def test_worst_device_in_both_orders(tmp_path):
    time, pin, _ = record()
    for slow_device in (settle.DEVICES[0], settle.DEVICES[-1]):
        path = tmp_path / f"{slow_device}.txt"
        write(path, time, pin, every_device(time, pin, slow_device, slow_tau_ns=15.0))
        read_time, read_pin, read_currents = settle.read_record(path)
        times, worst = settle.settle_figures(read_time, read_pin, read_currents)
        assert worst == slow_device
        assert times[slow_device] == pytest.approx(15e-9 * np.log(50), rel=0.01)


def test_moved_pin_column_is_read_by_name(tmp_path, capsys):
    time, pin, _ = record()
    path = tmp_path / "enable_currents.txt"
    write(path, time, pin, every_device(time, pin, "stage_cb_n"), pin_column=5)
    assert settle.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert float(out.split("\nsettle_ns = ")[1].split()[0]) == pytest.approx(30 * np.log(50), rel=0.01)


def test_missing_slow_device_fails(tmp_path):
    time, pin, _ = record()
    currents = every_device(time, pin, "driver_cb_p")
    del currents["driver_cb_p"]
    path = tmp_path / "enable_currents.txt"
    write(path, time, pin, currents)
    assert settle.main([str(path)]) == 1


def test_unknown_vector_fails(tmp_path):
    time, pin, _ = record()
    currents = every_device(time, pin)
    currents["ic_q1"] = currents["stage_ce_p"]
    path = tmp_path / "enable_currents.txt"
    write(path, time, pin, currents)
    assert settle.main([str(path)]) == 1


def test_late_edge_counts_from_the_edge():
    time, pin, current = record(tau_ns=10.0, start_ns=50.0)
    times, _ = settle.settle_figures(time, pin, {"q": current})
    assert times["q"] == pytest.approx(10e-9 * np.log(50), rel=0.01)


def test_command_prints_figures(tmp_path, capsys):
    time, pin, current = record(tau_ns=10.0)
    path = tmp_path / "enable_currents.txt"
    write(path, time, pin, {name: current for name in settle.DEVICES})
    assert settle.main([str(path)]) == 0
    out = capsys.readouterr().out
    value = float(out.split("\nsettle_ns = ")[1].split()[0])
    assert value == pytest.approx(10 * np.log(50), rel=0.01)


def test_missing_file_fails(tmp_path):
    assert settle.main([str(tmp_path / "none.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.txt"
    header = "time v(tx_en) " + " ".join(settle.DEVICES)
    path.write_text(f"{header}\n" + " ".join(["0"] * 10) + "\n1e-9 zero" + " 1e-3" * 8 + "\n")
    assert settle.main([str(path)]) == 1


def test_pin_that_never_rises_fails():
    time, pin, current = record()
    with pytest.raises(settle.SettleError):
        settle.settle_figures(time, np.zeros_like(pin), {"q": current})


def test_zero_final_current_fails():
    time, pin, current = record()
    with pytest.raises(settle.SettleError):
        settle.settle_figures(time, pin, {"q": current * 0})


def test_last_edge_of_a_re_enable():
    time, pin, current = record(tau_ns=10.0, start_ns=200.0)
    # an earlier enable at 20 ns that was dropped at 100 ns
    pin = np.where((time >= 20e-9) & (time < 100e-9), 1.2, pin)
    assert settle.edge_time(time, pin, "first") == pytest.approx(20e-9, abs=0.02e-9)
    assert settle.edge_time(time, pin, "last") == pytest.approx(200e-9, abs=0.02e-9)
    times, _ = settle.settle_figures(time, pin, {"q": current}, which="last")
    assert times["q"] == pytest.approx(10e-9 * np.log(50), rel=0.01)
