import re
import sys

import pytest

from boltburst import epi_device, halving
from boltburst.ngspice import BenchError

# kit stand-in

MODEL_TEXT = (
    "* npn model card, \xb5m units\n"
    ".model npn_a npn\n+ is = 1e-17\n+ qco = 1.00E-18\n+ vo = 0.8\n"
    ".model npn_b npn\n+ is = 2e-17\n+ qco = 1.00E-18\n"
)
OTHER_TEXT = "* statistics, no epi charge\n.param spread = 1\n"
CORNER_TEXT = (
    ".LIB hbt_wcs\n.param vbic_is = 0.74\n.include model.lib\n.ENDL hbt_wcs\n"
    ".LIB hbt_stat\n.include other.lib\n.include model.lib\n.ENDL hbt_stat\n"
)


@pytest.fixture
def kit(tmp_path):
    folder = tmp_path / "kit"
    folder.mkdir()
    (folder / "model.lib").write_text(MODEL_TEXT, encoding="latin-1")
    (folder / "other.lib").write_text(OTHER_TEXT)
    (folder / "cornerHBT.lib").write_text(CORNER_TEXT)
    header = tmp_path / "header.spice"
    header.write_text(f"* ss_hot\n.lib {folder}/cornerRES.lib res_wcs\n.lib {folder}/cornerHBT.lib hbt_wcs\n"
                      ".temp 85\n.param vdd=1.9\n")
    return folder, header


# deck

def test_deck_takes_the_corner_cells_and_step_ahead_of_end(tmp_path):
    deck = tmp_path / "tb" / "large.sp"
    deck.parent.mkdir()
    deck.write_text("large bench\n.include ../spice/top.spice\n.param tstep=1e-12\nr1 a 0 1\n.end\n")
    text = halving.large_deck("/h/header.spice", "/h/cells.spice", 5e-13, deck=deck)
    lines = text.splitlines()
    assert lines[0].startswith("large bench")
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert f".include {(tmp_path / 'spice' / 'top.spice').resolve()}" in lines
    assert lines[-2:] == [".param tstep=5.000000e-13", ".end"]
    assert lines.index(".param tstep=1e-12") < lines.index(".param tstep=5.000000e-13")


def test_deck_of_the_project_reads(tmp_path):
    text = halving.large_deck("/h/header.spice", "/h/cells.spice", 1e-12)
    assert text.count(".end\n") == 1 and text.endswith(".param tstep=1.000000e-12\n.end\n")
    assert "../" not in "\n".join(line for line in text.splitlines() if line.startswith(".include"))


def test_deck_without_end_fails(tmp_path):
    deck = tmp_path / "large.sp"
    deck.write_text("large bench\nr1 a 0 1\n")
    with pytest.raises(BenchError, match="does not end"):
        halving.large_deck("h", "c", 1e-12, deck=deck)


# card without the epi charge

def test_epi_charge_is_zeroed_in_a_copy_only(kit, tmp_path):
    folder, header = kit
    copy_header = halving.epi_free_header(header, tmp_path / "run")
    copy_lib = tmp_path / "run" / "cornerHBT.lib"
    copy_model = tmp_path / "run" / "model.lib"

    header_text = copy_header.read_text()
    assert f".lib {copy_lib} hbt_wcs" in header_text
    assert f".lib {folder}/cornerRES.lib res_wcs" in header_text
    lib_text = copy_lib.read_text()
    assert lib_text.count(f".include {copy_model}") == 2
    assert f".include {(folder / 'other.lib').resolve()}" in lib_text

    model_text = copy_model.read_text(encoding="latin-1")
    assert re.findall(r"qco = (\S+)", model_text) == ["0", "0"]
    assert model_text.replace("qco = 0", "qco = 1.00E-18") == MODEL_TEXT
    assert (folder / "model.lib").read_text(encoding="latin-1") == MODEL_TEXT


@pytest.mark.parametrize("lines, message", [
    ("", "0 cornerHBT.lib lines"),
    ("{0}/cornerHBT.lib hbt_wcs\n.lib {0}/cornerHBT.lib hbt_bcs\n", "2 cornerHBT.lib lines"),
])
def test_header_without_one_hbt_library_fails(kit, tmp_path, lines, message):
    folder, _ = kit
    header = tmp_path / "odd.spice"
    header.write_text("* odd\n" + (".lib " + lines.format(folder) if lines else ""))
    with pytest.raises(BenchError, match=message):
        halving.epi_free_header(header, tmp_path / "run")


def test_library_without_epi_charge_fails(kit, tmp_path):
    folder, header = kit
    (folder / "model.lib").write_text(OTHER_TEXT)
    with pytest.raises(BenchError, match="sets qco"):
        halving.epi_free_header(header, tmp_path / "run")


def test_garbled_epi_charge_fails(kit, tmp_path):
    folder, header = kit
    (folder / "model.lib").write_text(MODEL_TEXT.replace("qco = 1.00E-18\n+ vo", "qco = one\n+ vo"),
                                      encoding="latin-1")
    with pytest.raises(BenchError, match="not a number"):
        halving.epi_free_header(header, tmp_path / "run")


def test_missing_included_file_fails(kit, tmp_path):
    folder, header = kit
    (folder / "other.lib").unlink()
    with pytest.raises(BenchError, match="other.lib, which is missing"):
        halving.epi_free_header(header, tmp_path / "run")


# figures

LOG = "Circuit: large\npout_dbm = 10.36\npae_pct = 21.1736\nvce_peak_v = 2.36304\nvce_min_v = 0.218\n"


def test_figures_read_by_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert halving.read_figures(log) == {"vce_peak_v": 2.36304, "pae_pct": 21.1736}


@pytest.mark.parametrize("text, message", [
    (LOG.replace("pae_pct = 21.1736\n", ""), "no pae_pct printed"),
    (LOG + "pae_pct = 20.5\n", "pae_pct is printed twice"),
    (LOG.replace("2.36304", "nan"), "not finite"),
    (LOG.replace("2.36304", "2.3.6"), "not a number"),
])
def test_missing_or_garbled_figure_fails(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(BenchError, match=message):
        halving.read_figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        halving.read_figures(tmp_path / "none.log")


def test_change_is_the_size_of_the_move_in_either_order():
    coarse = {"vce_peak_v": 3.28, "pae_pct": 21.20}
    fine = {"vce_peak_v": 3.30, "pae_pct": 20.70}
    for first, second in ((coarse, fine), (fine, coarse)):
        moved = halving.change(first, second)
        assert moved["vce_peak_v"] == pytest.approx(0.02)
        assert moved["pae_pct"] == pytest.approx(0.5)


def test_change_of_unlike_runs_fails():
    with pytest.raises(BenchError):
        halving.change({"pae_pct": 1.0}, {"vce_peak_v": 1.0})


# whole bench on a stand-in ngspice

FAKE_NGSPICE = """\
import os, re, sys
from pathlib import Path
deck = Path(sys.argv[-1])
text = deck.read_text()
step = float(re.findall(r"^\\.param tstep=(\\S+)$", text, re.MULTILINE)[-1])
header = re.search(r"^\\.include (\\S*header\\.spice)$", text, re.MULTILINE).group(1)
epi_free = "qco = 0" in open(re.search(r"^\\.lib (\\S+cornerHBT\\.lib) ", open(header).read(), re.MULTILINE).group(1)
                                     .replace("cornerHBT.lib", "model.lib"), encoding="latin-1").read()
with open(Path(os.environ["FAKE_NGSPICE_DIR"]) / "calls.txt", "a") as calls:
    calls.write(f"{deck.stem} {step:.6e} {epi_free}\\n")
figures = {"step": (3.278, 29.14), "half": (3.287, 29.19),
           "epi_free_step": (3.146, 28.04), "epi_free_fine": (3.164, 28.17)}[deck.stem]
if os.environ.get("FAKE_BROKEN") == deck.stem:
    print("error: the transient stopped early, at 1e-9 s")
else:
    print(f"vce_peak_v = {figures[0]}")
    if os.environ.get("FAKE_SILENT") != deck.stem:
        print(f"pae_pct = {figures[1]}")
Path("terminations_tran.txt").write_text("time vc_p\\n")
"""


def stand_in(tmp_path, header, script_text):
    """A stand-in ngspice on the PATH, a run folder and cells; returns the bench's environment."""
    tools = tmp_path / "bin"
    work = tmp_path / "work"
    for folder in (tools, work):
        folder.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!{sys.executable}\n" + script_text)
    script.chmod(0o755)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return {"PATH": f"{tools}:/usr/bin:/bin", "SIGNOFF_DIR": str(work), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist)}


@pytest.fixture
def bench_run(tmp_path, kit, cli):
    fake = tmp_path / "fake"
    fake.mkdir()
    environment = {**stand_in(tmp_path, kit[1], FAKE_NGSPICE), "FAKE_NGSPICE_DIR": str(fake)}

    def run(env=None):
        result = cli("boltburst.halving", env={**environment, **(env or {})})
        calls = fake / "calls.txt"
        result.calls = calls.read_text().splitlines() if calls.exists() else []
        return result

    return run


def printed(result):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def test_bench_prints_the_moves_of_both_cards(bench_run):
    result = bench_run()
    assert result.returncode == 0, result.stderr
    fine = 1 / (28e9 * 800)
    assert result.calls == ["step 1.000000e-12 False", "half 5.000000e-13 False",
                            "epi_free_step 1.000000e-12 True", f"epi_free_fine {fine:.6e} True"]
    figures = printed(result)
    assert figures["vce_peak_change_v"] == pytest.approx(0.009, abs=1e-6)
    assert figures["pae_change_pct"] == pytest.approx(0.05, abs=1e-6)
    assert figures["vce_peak_epi_free_v"] == pytest.approx(3.164)
    assert figures["pae_epi_free_pct"] == pytest.approx(28.17)
    assert figures["vce_peak_epi_free_change_v"] == pytest.approx(0.018, abs=1e-6)
    assert figures["pae_epi_free_change_pct"] == pytest.approx(0.13, abs=1e-6)
    assert figures["fine_step_fs"] == pytest.approx(44.643, abs=1e-3)


def test_bench_step_follows_signoff(bench_run):
    result = bench_run(env={"SIGNOFF_TSTEP": "2e-12"})
    assert result.returncode == 0, result.stderr
    assert result.calls[:2] == ["step 2.000000e-12 False", "half 1.000000e-12 False"]


@pytest.mark.parametrize("env, message", [
    ({"SIGNOFF_TSTEP": "fast"}, "not a number"),
    ({"SIGNOFF_TSTEP": "-1e-12"}, "not a positive step"),
    ({"FAKE_BROKEN": "half"}, "stopped early"),
    ({"FAKE_SILENT": "epi_free_fine"}, "no pae_pct printed"),
    ({"SIGNOFF_NETLIST": "/none/cells.spice"}, "no such file"),
])
def test_bench_fails_on_what_it_cannot_use(bench_run, env, message):
    result = bench_run(env=env)
    assert result.returncode == 1
    assert message in result.stderr
    assert "vce_peak_change_v" not in result.stdout


# one device at many steps


def test_device_deck_runs_at_its_step(kit):
    _, header = kit
    text = epi_device.device_deck(header, 5.58e-15)
    assert f".include {header}" in text
    assert "tran 5.580000e-15 1.0000e-09 0 5.580000e-15" in text
    assert "meas tran icc avg i(vcc) from=5.0000e-10 to=1.0000e-09" in text
    assert "npn13G2 Nx=10" in text


def test_device_steps_run_down_by_quarters_from_22_fs():
    steps = epi_device.STEPS
    assert steps[0] == 1e-12 and steps[1] == 1e-13
    assert all(later / earlier == pytest.approx(0.25, rel=0.01) for earlier, later in zip(steps[2:], steps[3:]))


DEVICE_NGSPICE = """\
import os, re, sys
from pathlib import Path
deck = Path(sys.argv[-1])
step = float(re.search(r"^tran (\\S+) ", deck.read_text(), re.MULTILINE).group(1))
epi_free = "epi_free" in deck.stem
current = 10.76 if epi_free else 10.81 + 0.1 * (12 + __import__("math").log10(step))
if os.environ.get("FAKE_GARBLED") == deck.stem:
    print("icc_ma = 1.0.0")
else:
    print(f"icc_ma = {current}")
print("vce_min_v = 0.22")
Path("collector.txt").write_text("0 1\\n")
"""


@pytest.fixture
def device_run(tmp_path, kit, cli):
    environment = stand_in(tmp_path, kit[1], DEVICE_NGSPICE)

    def run(env=None):
        return cli("boltburst.epi_device", env={**environment, **(env or {})})

    return run


def test_device_bench_prints_each_step_with_both_cards(device_run):
    result = device_run()
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["step_0_fs"] == pytest.approx(1000)
    assert figures["icc_kit_0_ma"] == pytest.approx(10.81)
    assert figures["icc_kit_1_ma"] == pytest.approx(10.71)
    assert figures["icc_epi_free_5_ma"] == pytest.approx(10.76)
    assert figures["step_5_fs"] == pytest.approx(0.349)


def test_device_bench_fails_on_a_garbled_figure(device_run):
    result = device_run(env={"FAKE_GARBLED": "epi_free_3"})
    assert result.returncode == 1
    assert "not a number" in result.stderr
    assert "icc_kit_0_ma" not in result.stdout
