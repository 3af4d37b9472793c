import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "results"
spec = importlib.util.spec_from_file_location("results_table", Path(__file__).parents[1] / "scripts" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


def copied_case(folder, bench, old="", new="", config="boltburst"):
    """The case table of BENCH under FOLDER as CONFIG's, with OLD replaced by NEW."""
    spec_folder = folder / f"{config}.sim.{bench}" / "spec"
    spec_folder.mkdir(parents=True)
    text = (CASES / f"boltburst.sim.{bench}" / "spec" / "table.md").read_text()
    (spec_folder / "table.md").write_text(text.replace(old, new))


def test_rows_of_every_bench_in_order():
    rows = results_table.merged(CASES)
    assert [row[0] for row in rows] == ["ampm", "large", "large", "stability"]
    assert rows[1][3] == "9.1" and rows[1][8] == "met"
    assert rows[2][8] == "failed"


def test_command_prints_one_table(capsys):
    assert results_table.main(["results_table.py", str(CASES)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("| Bench | Row |")
    assert len(out) == 6


def test_escaped_pipe_stays_in_its_cell():
    rows = results_table.merged(CASES)
    assert rows[3][1].endswith("(K above 1 with \\|delta\\| below 1)")
    assert rows[3][3] == "1.0543" and rows[3][8] == "met"


def test_unescaped_pipe_in_a_cell_fails(tmp_path):
    copied_case(tmp_path, "stability", "\\|delta\\|", "|delta|")
    with pytest.raises(results_table.TableError):
        results_table.merged(tmp_path)


def test_other_configuration_by_name(tmp_path, capsys):
    copied_case(tmp_path, "large", config="crossed")
    assert results_table.main(["results_table.py", str(tmp_path), "crossed"]) == 0
    assert len(capsys.readouterr().out.splitlines()) == 4
    assert results_table.main(["results_table.py", str(tmp_path)]) == 1


def test_missing_folder_fails(tmp_path):
    assert results_table.main(["results_table.py", str(tmp_path)]) == 1


def test_garbled_row_fails(tmp_path):
    copied_case(tmp_path, "large", "| 9.1 | dBm |", "| 9.1 dBm |")
    with pytest.raises(results_table.TableError):
        results_table.merged(tmp_path)


# one run of several benches, split by the configuration's rows

def test_one_run_split_by_bench_as_separate_runs_give_it():
    rows = results_table.split_run(CASES / "typical", CASES / "typical.toml", CASES)
    assert [row[0] for row in rows] == ["ampm", "large", "large", "large", "stability"]
    assert [row[1][:6] for row in rows[1:4]] == ["Output", "PAE at", "Lowest"]
    assert rows[0][3] == "17.8" and rows[3][8] == "failed"
    assert rows[4][1].endswith("(K above 1 with \\|delta\\| below 1)")
    separate = results_table.merged(CASES)
    assert [row for row in rows if row[1][:6] != "Lowest"] == separate


def test_row_of_no_bench_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    text = (CASES / "typical" / "spec" / "table.md").read_text()
    (tmp_path / "spec" / "table.md").write_text(text.replace("PAE at 28 GHz", "PAE at 29 GHz"))
    with pytest.raises(results_table.TableError, match="no row"):
        results_table.split_run(tmp_path, CASES / "typical.toml", CASES)


def test_same_text_on_two_benches_fails(tmp_path):
    limits = (CASES / "typical.limits.toml").read_text()
    (tmp_path / "typical.limits.toml").write_text(limits + '\n[[spec]]\nname = "again"\nabout = "PAE at 28 GHz, 2 dBm '
                                                    'available drive"\nfigure = "system.pae_pct"\nmin = 1\n')
    (tmp_path / "typical.toml").write_text((CASES / "typical.toml").read_text())
    with pytest.raises(results_table.TableError, match="same text"):
        results_table.bench_by_row(tmp_path / "typical.toml", tmp_path)


def test_missing_include_or_table_fails(tmp_path, capsys):
    (tmp_path / "typical.toml").write_text((CASES / "typical.toml").read_text())
    with pytest.raises(results_table.TableError):
        results_table.bench_by_row(tmp_path / "typical.toml", tmp_path)
    assert results_table.main(["results_table.py", str(tmp_path), "--config", str(CASES / "typical.toml")]) == 1
    assert "error:" in capsys.readouterr().err
