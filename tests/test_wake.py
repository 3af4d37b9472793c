import sys

import numpy as np
import pytest

from boltburst import settle, wake
from boltburst.ngspice import BenchError

FINAL_NODES = {"vb_drv": 0.875, "vb_pa": 0.846, "vcas_drv": 1.860, "vcas_pa": 1.837}
FINAL_CURRENTS = {"stage_ce": 4.2e-3, "stage_cb": 4.2e-3, "driver_ce": 1.2e-3, "driver_cb": 1.2e-3}
SLOPES = {"stage": 0.2, "driver": 0.035}
STEP = 0.05e-9


def sensitivities(gain=None, phase=None):
    """Per-volt slopes; each main base drives only its own group's current."""
    current = {group: {node: (SLOPES[group] if node == base else 0.0) for node in wake.NODES}
               for group, base in wake.GROUPS.items()}
    return wake.Sensitivities({node: (gain or {}).get(node, 0.0) for node in wake.NODES},
                              {node: (phase or {}).get(node, 0.0) for node in wake.NODES}, current)


def enable_record(deviations=None, thermal=None, currents=None, stop=wake.ENABLE_STOP):
    """An enable record whose nodes sit at final plus `deviations` (functions of time from the edge).

    Each CE current follows its base node through SLOPES, plus `thermal` (a function of time
    from the edge, split over the two sides of the group). `currents` replaces every current.
    """
    time = np.arange(round(stop / STEP) + 1) * STEP
    pin = np.where(time >= 20e-9, 1.2, 0.0)
    since = np.clip(time - settle.edge_time(time, pin), 0, None)
    nodes = {node: FINAL_NODES[node] + (deviations or {}).get(node, lambda t: 0 * t)(since)
             for node in wake.NODES}
    record_currents = {}
    for device in wake.DEVICES:
        group, kind, _ = device.split("_")
        value = FINAL_CURRENTS[f"{group}_{kind}"] + 0 * time
        if kind == "ce":
            value = value + SLOPES[group] / 2 * (nodes[wake.GROUPS[group]] - FINAL_NODES[wake.GROUPS[group]])
            value = value + (thermal or {}).get(group, lambda t: 0 * t)(since) / 2
        record_currents[device] = value
    if currents is not None:
        record_currents = {device: currents(time) for device in wake.DEVICES}
    return wake.EnableRecord(time, pin, nodes, record_currents)


def exponential(amplitude, tau):
    return lambda t: amplitude * np.exp(-t / tau)


# settling of one node

def test_exponential_known_answer():
    record = enable_record({"vcas_pa": exponential(40e-3, 10e-9)})
    result = wake.settle_figures(record, sensitivities(gain={"vcas_pa": 50.0}))
    # |S dV0| = 2 dB into a 0.5 dB band
    assert result["gain_settle"] == pytest.approx(10e-9 * np.log(2 / 0.5), rel=0.01)
    assert result["phase_settle"] == 0
    assert result["settle"] == result["gain_settle"]


def test_factor_of_two_in_sensitivity_moves_it_by_tau_ln2():
    record = enable_record({"vcas_pa": exponential(40e-3, 10e-9)})
    single = wake.settle_figures(record, sensitivities(gain={"vcas_pa": 50.0}))["settle"]
    double = wake.settle_figures(record, sensitivities(gain={"vcas_pa": 100.0}))["settle"]
    assert double - single == pytest.approx(10e-9 * np.log(2), rel=0.01)


def test_negative_sensitivity_and_falling_node():
    record = enable_record({"vb_drv": exponential(-4e-3, 8e-9)})
    result = wake.settle_figures(record, sensitivities(phase={"vb_drv": -2500.0}))
    # |S dV0| = 10 deg into a 5 deg band
    assert result["phase_settle"] == pytest.approx(8e-9 * np.log(2), rel=0.01)
    gain, phase = wake.excursions(record, sensitivities(phase={"vb_drv": -2500.0}))
    start = np.searchsorted(record.time, 20.1e-9)
    assert phase[start] > 9.5


def test_main_base_with_its_current_has_no_thermal_part():
    record = enable_record({"vb_pa": exponential(6e-3, 12e-9)})
    slopes = sensitivities(gain={"vb_pa": 250.0})
    offsets = wake.thermal_offsets(record, slopes)
    assert np.max(np.abs(offsets["stage"])) < 1e-9
    assert np.max(np.abs(offsets["driver"])) < 1e-9
    # |S dV0| = 1.5 dB
    assert wake.settle_figures(record, slopes)["settle"] == pytest.approx(12e-9 * np.log(3), rel=0.01)


# thermal part

def test_thermal_part_known_answer():
    # The stage runs 1.6 mA short at fixed bases, which is 8 mV of base at 0.2 A/V.
    record = enable_record(thermal={"stage": exponential(-1.6e-3, 5e-9)})
    slopes = sensitivities(gain={"vb_pa": 250.0})
    offsets = wake.thermal_offsets(record, slopes)
    start = np.searchsorted(record.time, settle.edge_time(record.time, record.pin))
    assert offsets["stage"][start + 1] == pytest.approx(-8e-3 * np.exp(-STEP / 5e-9), rel=0.02)
    result = wake.settle_figures(record, slopes)
    assert result["gain_settle"] == pytest.approx(5e-9 * np.log(2 / 0.5), rel=0.01)
    assert result["thermal_gain_db"] == pytest.approx(2.0, rel=0.02)


def test_cooler_device_reads_as_a_lower_base():
    record = enable_record(thermal={"driver": exponential(-0.35e-3, 5e-9)})
    gain, _ = wake.excursions(record, sensitivities(gain={"vb_drv": 100.0}))
    bare, _ = wake.excursions(record, sensitivities(gain={"vb_drv": 100.0}), thermal=False)
    start = np.searchsorted(record.time, 20.1e-9)
    assert gain[start] == pytest.approx(-1.0, rel=0.03)
    assert np.max(np.abs(bare)) == 0


# worst of two

@pytest.mark.parametrize("slow", ["gain", "phase"])
def test_later_of_gain_and_phase_in_both_orders(slow):
    taus = {"gain": 10e-9, "phase": 10e-9}
    taus[slow] = 25e-9
    deviations = {"vcas_drv": exponential(40e-3, taus["gain"]), "vcas_pa": exponential(40e-3, taus["phase"])}
    slopes = sensitivities(gain={"vcas_drv": 50.0}, phase={"vcas_pa": 500.0})
    result = wake.settle_figures(enable_record(deviations), slopes)
    assert result["gain_settle"] == pytest.approx(taus["gain"] * np.log(4), rel=0.01)
    assert result["phase_settle"] == pytest.approx(taus["phase"] * np.log(4), rel=0.01)
    assert result["settle"] == pytest.approx(25e-9 * np.log(4), rel=0.01)


@pytest.mark.parametrize("order", [("vcas_drv", "vcas_pa"), ("vcas_pa", "vcas_drv")])
def test_two_nodes_unequal_in_both_orders(order):
    fast, slow = order
    deviations = {fast: exponential(40e-3, 3e-9), slow: exponential(40e-3, 20e-9)}
    slopes = sensitivities(gain={fast: 50.0, slow: 50.0})
    result = wake.settle_figures(enable_record(deviations), slopes)
    # the fast node has gone long before the slow one reaches the band
    assert result["settle"] == pytest.approx(20e-9 * np.log(4), rel=0.01)


# validity window and failures

def test_settle_waits_for_the_validity_window():
    def currents(time):
        since = np.clip(time - 50e-9, 0, None)
        return 4e-3 * (1 - np.exp(-since / 5e-9))

    record = enable_record({"vcas_pa": exponential(40e-3, 10e-9)}, currents=currents)
    result = wake.settle_figures(record, sensitivities(gain={"vcas_pa": 50.0}))
    start = settle.edge_time(record.time, record.pin)
    # within 20% at 50 ns + 5 ns ln 5, well after the 13.9 ns that the node alone needs
    assert result["valid"] == pytest.approx(50e-9 + 5e-9 * np.log(5) - start, abs=2 * STEP)
    assert result["settle"] == result["valid"]
    assert result["gain_settle"] == result["phase_settle"] == result["valid"]


def test_never_settling_node_gives_the_record_end():
    def ringing(t):
        return 40e-3 * np.cos(2 * np.pi * t / 30e-9)

    record = enable_record({"vcas_pa": ringing})
    result = wake.settle_figures(record, sensitivities(gain={"vcas_pa": 50.0}))
    start = settle.edge_time(record.time, record.pin)
    assert result["settle"] == pytest.approx(record.time[-1] - start)
    assert 1e9 * result["settle"] > 150


def test_no_enable_edge_fails():
    record = enable_record()
    with pytest.raises(wake.WakeError):
        wake.settle_figures(wake.EnableRecord(record.time, 0 * record.pin, record.nodes, record.currents),
                            sensitivities())


def test_dead_amplifier_fails():
    record = enable_record(currents=lambda time: 0 * time)
    with pytest.raises(wake.WakeError):
        wake.settle_figures(record, sensitivities())


def test_main_base_that_moves_no_current_fails():
    slopes = sensitivities()
    slopes.current_a["stage"]["vb_pa"] = 0.0
    with pytest.raises(wake.WakeError):
        wake.thermal_offsets(enable_record(), slopes)


# enable record files

def write_enable(path, write_wrdata, record):
    vectors = {"v(tx_en)": record.pin, **record.nodes, **record.currents}
    return write_wrdata(path, "time", record.time, vectors)


def test_enable_record_reads_back(tmp_path, write_wrdata):
    record = enable_record({"vcas_pa": exponential(40e-3, 10e-9)})
    read = wake.read_enable(write_enable(tmp_path / "enable.txt", write_wrdata, record))
    assert np.allclose(read.nodes["vcas_pa"], record.nodes["vcas_pa"], rtol=1e-7)
    assert np.allclose(read.group_current("stage"), 8.4e-3, rtol=1e-7)


def test_missing_enable_record_fails(tmp_path):
    with pytest.raises(wake.WakeError):
        wake.read_enable(tmp_path / "absent.txt")


def test_garbled_enable_record_fails(tmp_path, write_wrdata):
    path = write_enable(tmp_path / "enable.txt", write_wrdata, enable_record())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-03", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(wake.WakeError):
        wake.read_enable(path)


def test_enable_record_with_a_missing_vector_fails(tmp_path, write_wrdata):
    record = enable_record()
    vectors = {"v(tx_en)": record.pin, **record.nodes, **record.currents}
    del vectors["driver_cb_n"]
    path = write_wrdata(tmp_path / "enable.txt", "time", record.time, vectors)
    with pytest.raises(wake.WakeError):
        wake.read_enable(path)


def test_short_enable_record_fails(tmp_path, write_wrdata):
    path = write_enable(tmp_path / "enable.txt", write_wrdata, enable_record(stop=0.75 * wake.ENABLE_STOP))
    with pytest.raises(wake.WakeError):
        wake.read_enable(path)


# sensitivities from phasors

TRUE_GAIN = {"vb_drv": 7.8, "vb_pa": 10.6, "vcas_drv": 0.45, "vcas_pa": -0.19}
TRUE_PHASE = {"vb_drv": -44.5, "vb_pa": -143.6, "vcas_drv": 6.2, "vcas_pa": -3.6}
TRUE_CURRENT = {"stage": {"vb_drv": 0.0, "vb_pa": 0.198, "vcas_drv": 0.0, "vcas_pa": 1.3e-3},
                "driver": {"vb_drv": 0.0355, "vb_pa": 0.0, "vcas_drv": 2.2e-4, "vcas_pa": 0.0}}
BASE_NODES = {"vb_drv": 0.8749, "vb_pa": 0.8456, "vcas_drv": 1.8605, "vcas_pa": 1.8371}
BASE_CURRENTS = {"stage": 8.475e-3, "driver": 2.42e-3}


def shift_matrix(cross=True):
    """Node shifts of each stepped run (rows) on every node (columns)."""
    shifts = np.diag([wake.STEP_V[node] for node in wake.NODES])
    if cross:
        # the cascode line answers a changed main-base current, as it does in the runs
        shifts[1, 2:] = [0.41e-3, 0.48e-3]
        shifts[0, 2:] = [0.08e-3, 0.08e-3]
        shifts[3, 2] = 8e-6
    return shifts


def drive_runs(shifts, gain=TRUE_GAIN, phase=TRUE_PHASE, base_phase_deg=-113.75):
    base = wake.DriveRun(0.8 * np.exp(1j * np.radians(base_phase_deg)), dict(BASE_NODES), dict(BASE_CURRENTS), 0, 0)
    stepped = {}
    for row, run in enumerate(wake.NODES):
        shift = dict(zip(wake.NODES, shifts[row]))
        gain_db = sum(gain[node] * shift[node] for node in wake.NODES)
        phase_deg = sum(phase[node] * shift[node] for node in wake.NODES)
        currents = {group: BASE_CURRENTS[group] + sum(TRUE_CURRENT[group][node] * shift[node] for node in wake.NODES)
                    for group in wake.GROUPS}
        response = base.response * 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))
        stepped[run] = wake.DriveRun(response, {node: BASE_NODES[node] + shift[node] for node in wake.NODES},
                                     currents, 0, 0)
    return base, stepped


@pytest.mark.parametrize("cross", [False, True])
def test_known_sensitivities_come_back(cross):
    result = wake.extract_sensitivities(*drive_runs(shift_matrix(cross)))
    for node in wake.NODES:
        assert result.gain_db[node] == pytest.approx(TRUE_GAIN[node], rel=1e-6)
        assert result.phase_deg[node] == pytest.approx(TRUE_PHASE[node], rel=1e-6)
        for group in wake.GROUPS:
            assert result.current_a[group][node] == pytest.approx(TRUE_CURRENT[group][node], rel=1e-6, abs=1e-9)


def test_cross_shifts_stay_off_the_diagonal():
    # Taking each run's gain change over its own step alone puts the cascode's share on vb_pa.
    base, stepped = drive_runs(shift_matrix())
    naive = (stepped["vb_pa"].gain_db - base.gain_db) / wake.STEP_V["vb_pa"]
    result = wake.extract_sensitivities(base, stepped)
    assert abs(naive - TRUE_GAIN["vb_pa"]) > 1e-3
    assert result.gain_db["vb_pa"] == pytest.approx(TRUE_GAIN["vb_pa"], rel=1e-6)


def test_swapped_sign_is_seen():
    flipped = dict(TRUE_GAIN, vb_pa=-TRUE_GAIN["vb_pa"])
    result = wake.extract_sensitivities(*drive_runs(shift_matrix(False), gain=flipped))
    assert result.gain_db["vb_pa"] == pytest.approx(-10.6, rel=1e-6)
    assert result.gain_db["vb_drv"] == pytest.approx(7.8, rel=1e-6)

    # a node recorded as moving the other way turns its slope over
    shifts = shift_matrix(False)
    base, stepped = drive_runs(shifts)
    run = stepped["vb_drv"]
    moved = dict(run.nodes, vb_drv=BASE_NODES["vb_drv"] - shifts[0, 0])
    stepped["vb_drv"] = wake.DriveRun(run.response, moved, run.currents, 0, 0)
    assert wake.extract_sensitivities(base, stepped).gain_db["vb_drv"] == pytest.approx(-7.8, rel=1e-6)


def test_phase_across_the_wrap():
    result = wake.extract_sensitivities(*drive_runs(shift_matrix(), base_phase_deg=179.8))
    assert result.phase_deg["vb_pa"] == pytest.approx(TRUE_PHASE["vb_pa"], rel=1e-6)


def test_step_that_moves_nothing_fails():
    shifts = shift_matrix()
    shifts[2, 2] = 0.0
    with pytest.raises(wake.WakeError):
        wake.extract_sensitivities(*drive_runs(shifts))


def test_missing_stepped_run_fails():
    base, stepped = drive_runs(shift_matrix())
    del stepped["vcas_pa"]
    with pytest.raises(wake.WakeError):
        wake.extract_sensitivities(base, stepped)


# full-drive records

def drive_waveforms(gain=2.0, phase_deg=-30.0, stop=None, nodes=BASE_NODES, currents=BASE_CURRENTS):
    stop = wake.drive_stop() if stop is None else stop
    time = np.arange(round(stop / 1e-12) + 1) * 1e-12
    carrier = 2 * np.pi * wake.F0 * time
    vectors = {"vin": 1.126 * np.sin(carrier), "vout": 1.126 * gain * np.sin(carrier + np.radians(phase_deg))}
    for node in wake.NODES:
        # The carrier moves the bias nodes, which must not reach the quiescent values.
        vectors[node] = nodes[node] + 0.01 * np.sin(carrier) ** 2
    for group in wake.GROUPS:
        vectors[f"i_{group}"] = currents[group] * (1 + 0.5 * np.sin(carrier) ** 2)
    return time, vectors


def test_drive_record_known_answer(tmp_path, write_wrdata):
    time, vectors = drive_waveforms(gain=2.0, phase_deg=-30.0)
    run = wake.read_drive(write_wrdata(tmp_path / "drive.txt", "time", time, vectors))
    # twice the open-circuit source into the 100 ohm load: 6.02 dB plus 6.02 dB of mismatch
    assert run.gain_db == pytest.approx(20 * np.log10(2) + 10 * np.log10(4), abs=1e-3)
    assert run.phase_deg == pytest.approx(-30.0, abs=0.01)
    assert run.nodes == pytest.approx(BASE_NODES, abs=1e-12)
    assert run.currents == pytest.approx(BASE_CURRENTS, rel=1e-9)
    assert abs(run.drift_db) < 1e-4 and abs(run.drift_deg) < 1e-3


def test_drive_record_that_stops_early_fails(tmp_path, write_wrdata):
    time, vectors = drive_waveforms(stop=2e-9)
    with pytest.raises(wake.WakeError):
        wake.read_drive(write_wrdata(tmp_path / "drive.txt", "time", time, vectors))


def test_garbled_drive_record_fails(tmp_path, write_wrdata):
    time, vectors = drive_waveforms()
    path = write_wrdata(tmp_path / "drive.txt", "time", time, vectors)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 2)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(wake.WakeError):
        wake.read_drive(path)


def test_drive_record_without_carrier_fails(tmp_path, write_wrdata):
    time, vectors = drive_waveforms(gain=0.0)
    with pytest.raises(wake.WakeError):
        wake.read_drive(write_wrdata(tmp_path / "drive.txt", "time", time, vectors))


# bench wiring

def test_each_signal_block_takes_the_stepped_node():
    wiring = wake.stepped_wiring({"vb_pa": -5e-3})
    lines = {line.split()[0]: line.split() for line in wiring.splitlines() if line and line[0] in "xv"}
    subckts = [line.split()[1] for line in wiring.splitlines() if line.startswith(".subckt")]
    ends = [line.split()[1] for line in wiring.splitlines() if line.startswith(".ends")]
    assert subckts == ends == ["pa_top_wake", "stage_paths"]
    assert "vb_drv_load" in lines["xin"] and "vcas_drv_load" in lines["xdrv"]
    assert "vb_pa_load" in lines["xmid"] and "vcas_pa_load" in lines["xpa"]
    assert lines["xbias"][2:4] == ["vb_drv", "vb_pa"] and lines["xcas"][1:3] == ["vcas_drv", "vcas_pa"]
    assert lines["vstep_vb_pa"][1:] == ["vb_pa_load", "vb_pa", "dc", "-5.000000e-03"]
    assert float(lines["vstep_vcas_pa"][-1]) == 0


def test_wiring_without_a_fed_node_fails(tmp_path):
    source = (wake.ROOT / "spice" / "pa_top.spice").read_text()
    changed = tmp_path / "pa_top.spice"
    changed.write_text(source.replace("pa_outn vcas_pa vdd vss", "pa_outn vcas_drv vdd vss"))
    with pytest.raises(BenchError):
        wake.stepped_wiring({}, changed)


# command bench with a stand-in for ngspice

FAKE_NGSPICE = """\
import os, shutil, sys
from pathlib import Path
folder = Path(os.environ["FAKE_NGSPICE_DIR"])
stem = Path(sys.argv[-1]).stem
if (folder / (stem + ".log")).exists():
    print((folder / (stem + ".log")).read_text())
if (folder / (stem + ".txt")).exists():
    shutil.copy(folder / (stem + ".txt"), stem + ".txt")
code = folder / (stem + ".exit")
sys.exit(int(code.read_text()) if code.exists() else 0)
"""


@pytest.fixture
def bench_run(tmp_path, cli, write_wrdata, monkeypatch):
    """Write the records of a known amplifier for the stand-in, run the bench, return its result."""
    fake, tools, work = tmp_path / "fake", tmp_path / "bin", tmp_path / "run"
    for folder in (fake, tools, work):
        folder.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!{sys.executable}\n" + FAKE_NGSPICE)
    script.chmod(0o755)
    for name in ("header.spice", "cells.spice", "pa_seq.vvp"):
        (tmp_path / name).write_text("* stand-in\n")
    monkeypatch.setattr(wake, "SEQUENCER_VVP", tmp_path / "pa_seq.vvp")

    record = enable_record({"vcas_pa": exponential(40e-3, 10e-9)})
    write_enable(fake / wake.ENABLE_FILE, write_wrdata, record)
    base, stepped = drive_runs(shift_matrix(), gain=dict(TRUE_GAIN, vcas_pa=50.0))
    for name, run in {"base": base, **stepped}.items():
        # the stand-in's drive level sits in the nodes' final values
        nodes = {node: run.nodes[node] - BASE_NODES[node] + FINAL_NODES[node] for node in wake.NODES}
        time, vectors = drive_waveforms(gain=abs(run.response), phase_deg=np.degrees(np.angle(run.response)),
                                        nodes=nodes, currents=run.currents)
        write_wrdata(fake / f"wake_drive_{name}.txt", "time", time, vectors)

    def run(logs=None, exits=None, remove=()):
        for stem, text in (logs or {}).items():
            (fake / (stem + ".log")).write_text(text)
        for stem, code in (exits or {}).items():
            (fake / (stem + ".exit")).write_text(str(code))
        for name in remove:
            (fake / name).unlink()
        environment = {"PATH": f"{tools}:/usr/bin:/bin", "FAKE_NGSPICE_DIR": str(fake), "SIGNOFF_DIR": str(work),
                       "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                       "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
        result = cli("boltburst.wake", env=environment)
        result.work = work
        return result

    return run


def test_bench_on_a_known_amplifier(bench_run, figures):
    result = bench_run()
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_ns"] == pytest.approx(10 * np.log(4), rel=0.01)
    assert values["gain_settle_ns"] == values["settle_ns"]
    assert values["phase_settle_ns"] < values["settle_ns"]
    assert values["dgain_vcas_pa_db_per_mv"] == pytest.approx(0.05, rel=1e-3)
    assert values["dphase_vb_pa_deg_per_mv"] == pytest.approx(-0.1436, rel=1e-3)
    assert values["dic_stage_vb_pa_ma_per_mv"] == pytest.approx(0.198, rel=1e-3)
    assert "include" in (result.work / "wake_drive_vb_pa.sp").read_text()
    assert "vstep_vb_pa vb_pa_load vb_pa dc -5.000000e-03" in (result.work / "wake_drive_vb_pa.sp").read_text()
    assert str(wake.ROOT) in (result.work / wake.ENABLE_DECK).read_text()
    assert "$ROOT" not in (result.work / wake.ENABLE_DECK).read_text()
    assert 'sim_args=["./pa_seq.vvp"]' in (result.work / wake.ENABLE_DECK).read_text()
    assert (result.work / "pa_seq.vvp").resolve() == wake.SEQUENCER_VVP.resolve()


def test_failed_ngspice_run_fails(bench_run):
    result = bench_run(exits={"wake_drive_vcas_drv": 1})
    assert result.returncode == 1
    assert "exited with 1" in result.stderr


def test_error_in_a_log_fails(bench_run, cases):
    result = bench_run(logs={"wake_enable": (cases / "model" / "stepped_timestep.log").read_text()})
    assert result.returncode == 1
    assert "timestep too small" in result.stderr.lower()


def test_missing_output_fails(bench_run):
    assert bench_run(remove=["wake_drive_base.txt"]).returncode == 1


def test_enable_run_away_from_the_operating_point_fails(bench_run, tmp_path, write_wrdata):
    record = enable_record({"vb_pa": lambda t: 5e-3 + 0 * t})
    write_enable(tmp_path / "fake" / wake.ENABLE_FILE, write_wrdata, record)
    result = bench_run()
    assert result.returncode == 1
    assert "operating point" in result.stderr


def test_missing_environment_fails(cli):
    result = cli("boltburst.wake")
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr


def test_sequencer_that_cannot_be_opened_fails(bench_run, cases):
    result = bench_run(logs={"wake_enable": (cases / "model" / "enable_no_sequencer.log").read_text()})
    assert result.returncode == 1
    assert "unable to open input file" in result.stderr.lower()
