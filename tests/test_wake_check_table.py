import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("wake_check_table",
                                              Path(__file__).parents[1] / "scripts" / "wake_check_table.py")
wake_check_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wake_check_table)

MODEL = {"settle_ns": 46.2, "gain_settle_ns": 46.2, "phase_settle_ns": 31.0, "gain_final_db": 10.9,
         "phase_final_deg": 178.0, "valid_ns": 44.0}
TRANSISTORS = {"settle_ns": 58.0, "gain_settle_ns": 41.5, "phase_settle_ns": 58.0, "gain_final_db": 10.8,
               "phase_final_deg": -179.0}


def write_run(folder, corner, model=MODEL, transistors=TRANSISTORS, extra=""):
    for source, figures in (("model", model), ("transistors", transistors)):
        bench, log = wake_check_table.SOURCES[source]
        path = folder / f"wake_check.sim.{bench}" / "spec" / bench / corner / log
        path.parent.mkdir(parents=True, exist_ok=True)
        lines = [f"{name} = {value}" for name, value in figures.items()]
        path.write_text("Total analysis time (seconds) = 12.5\n" + "\n".join(lines) + "\n" + extra)


def rows(text):
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines()[2:]]


def test_figures_side_by_side(tmp_path, capsys):
    write_run(tmp_path, "tt")
    write_run(tmp_path, "ss_cold", transistors=dict(TRANSISTORS, settle_ns=61.0))
    assert wake_check_table.main(["x", str(tmp_path), "tt,ss_cold"]) == 0
    table = rows(capsys.readouterr().out)
    assert table[0] == ["tt", "settle_ns", "46.2", "58", "+11.8"]
    assert ["ss_cold", "settle_ns", "46.2", "61", "+14.8"] in table
    # the phase difference is taken across the wrap
    assert ["tt", "phase_final_deg", "178", "-179", "+3"] in table
    assert ["tt", "valid_ns", "44", "", ""] in table
    assert len(table) == 12


def test_difference_sign_follows_the_order(tmp_path, capsys):
    write_run(tmp_path, "tt", model=dict(TRANSISTORS, valid_ns=44.0), transistors=MODEL)
    assert wake_check_table.main(["x", str(tmp_path), "tt"]) == 0
    assert rows(capsys.readouterr().out)[0] == ["tt", "settle_ns", "58", "46.2", "-11.8"]


def test_missing_corner_fails(tmp_path, capsys):
    write_run(tmp_path, "tt")
    assert wake_check_table.main(["x", str(tmp_path), "tt,ss_cold"]) == 1
    assert "ss_cold" in capsys.readouterr().err


def test_missing_figure_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", transistors={name: 1.0 for name in TRANSISTORS if name != "phase_settle_ns"})
    assert wake_check_table.main(["x", str(tmp_path), "tt"]) == 1
    assert "no phase_settle_ns" in capsys.readouterr().err


def test_model_without_its_validity_start_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", model={name: value for name, value in MODEL.items() if name != "valid_ns"})
    assert wake_check_table.main(["x", str(tmp_path), "tt"]) == 1
    assert "no valid_ns" in capsys.readouterr().err


def test_garbled_and_repeated_figures_fail(tmp_path):
    write_run(tmp_path, "tt", extra="settle_ns = 4x.1\n")
    with pytest.raises(wake_check_table.TableError, match="not a number"):
        wake_check_table.corner_figures(tmp_path, "tt")
    write_run(tmp_path, "tt", extra="settle_ns = 41.0\n")
    with pytest.raises(wake_check_table.TableError, match="twice"):
        wake_check_table.corner_figures(tmp_path, "tt")
    write_run(tmp_path, "tt", extra="gain_final_db = nan\n")
    with pytest.raises(wake_check_table.TableError, match="nan is not finite"):
        wake_check_table.corner_figures(tmp_path, "tt")
