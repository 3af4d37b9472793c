import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("bench_cpu", Path(__file__).parents[1] / "scripts" / "bench_cpu.py")
bench_cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_cpu)


def log(folder, bench, run, seconds):
    path = folder / bench / run
    path.mkdir(parents=True)
    (path / "run.log").write_text(f"pout_dbm = 10\nTotal analysis time (seconds) = {seconds}\n")


def test_sums_by_bench(tmp_path):
    log(tmp_path, "large", "tt", 50.5)
    log(tmp_path, "large", "ss_hot", 70.0)
    log(tmp_path, "ampm", "tt", 12.0)
    totals = bench_cpu.bench_seconds(tmp_path)
    assert totals["large"] == (2, pytest.approx(120.5), 0)
    assert totals["ampm"] == (1, pytest.approx(12.0), 0)


def test_aborted_run_is_counted_apart(tmp_path, capsys):
    log(tmp_path, "large", "tt", 50.5)
    path = tmp_path / "large" / "ss_hot"
    path.mkdir(parents=True)
    (path / "run.log").write_text("tran simulation(s) aborted\n")
    assert bench_cpu.main(["x", str(tmp_path)]) == 0
    assert "large: 2 runs, 50 s of analysis, 1 with no cost line" in capsys.readouterr().out


def test_folder_without_logs_fails(tmp_path):
    (tmp_path / "large").mkdir()
    assert bench_cpu.main(["x", str(tmp_path)]) == 1


def test_missing_folder_fails(tmp_path):
    assert bench_cpu.main(["x", str(tmp_path / "none")]) == 1


def test_command_bench_counts_its_ngspice_time(tmp_path):
    log(tmp_path, "large", "tt", 50.5)
    for run, text in (("tt", "settle_ns = 46\nngspice_cpu_s = 242.5\n"), ("ss_hot", "settle_ns = 50\nngspice_cpu_s = 300\n"),
                      ("ff_cold", "error: ngspice exited with 1\n")):
        path = tmp_path / "wake" / run
        path.mkdir(parents=True)
        (path / "command.log").write_text(text)
    totals = bench_cpu.bench_seconds(tmp_path)
    assert totals["wake"] == (3, pytest.approx(542.5), 1)
    assert totals["large"] == (1, pytest.approx(50.5), 0)
