import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from boltburst import model

SPEC = Path(__file__).parent / "cases" / "plots" / "spec"
spec = importlib.util.spec_from_file_location("plots", Path(__file__).parents[1] / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


@pytest.fixture
def run(tmp_path):
    """A copy of the case spec folder that a test may spoil."""
    return Path(shutil.copytree(SPEC, tmp_path / "spec"))


def replace_in(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# figures of a run.log

def test_figures_of_a_run_log():
    figures = plots.read_figures(SPEC / "large" / "ss_hot" / "run.log")
    assert figures["pout_dbm"] == 10.3
    assert figures["pae_pct"] == 21.0
    assert figures["mid_dc_v"] == pytest.approx(0.994276)


def test_measure_reports_are_not_figures():
    # pout_w and vce_hi carry from=/at= after the value, and vce_hi is reported twice
    figures = plots.read_figures(SPEC / "large" / "tt" / "run.log")
    assert "pout_w" not in figures and "vce_hi" not in figures


def test_missing_log_fails_naming_it(run):
    log = run / "large" / "ss_cold_fc_24000000000.0" / "run.log"
    log.unlink()
    with pytest.raises(plots.PlotError, match=str(log)):
        plots.band_data(run)


def test_missing_figure_fails(run):
    log = run / "large" / "ff_cold" / "run.log"
    replace_in(log, "pae_pct = 29.0\n", "")
    with pytest.raises(plots.PlotError, match=f"{log}: no pae_pct"):
        plots.band_data(run)


@pytest.mark.parametrize("garbled", ["pae_pct = 2O.1", "pae_pct = nan", "pae_pct = "])
def test_garbled_figure_fails(run, garbled):
    log = run / "large" / "ss_hot_fc_24000000000.0" / "run.log"
    replace_in(log, "pae_pct = 20.1", garbled)
    with pytest.raises(plots.PlotError, match=str(log)):
        plots.band_data(run)


def test_figure_printed_twice_fails(run):
    log = run / "large" / "tt" / "run.log"
    replace_in(log, "gain_db = 9.96361", "pout_dbm = 11.5")
    with pytest.raises(plots.PlotError, match="printed twice"):
        plots.read_figures(log)


def test_error_line_fails(run):
    log = run / "large" / "tt" / "run.log"
    replace_in(log, "mid_dc_v = 0.994276", "error: the transient stopped early, at 2e-09 s")
    with pytest.raises(plots.PlotError, match="reports an error"):
        plots.read_figures(log)


# picking the runs

def test_runs_by_corner_and_carrier():
    runs = plots.large_runs(SPEC)
    assert set(runs) == set(plots.CORNERS)
    for corner in plots.CORNERS:
        assert sorted(runs[corner]) == [24.0, 28.0]
        assert runs[corner][28.0].name == corner
        assert runs[corner][24.0].name == f"{corner}_fc_24000000000.0"


def test_band_keeps_each_corner_and_carrier_apart():
    band = plots.band_data(SPEC)
    assert band.source == "extracted stage"
    assert list(band.ghz["tt"]) == [24.0, 28.0]
    assert list(band.pout_dbm["ss_hot"]) == [9.8, 10.3]
    assert list(band.pae_pct["ff_cold"]) == [23.9, 29.0]
    assert list(band.pae_pct["ss_cold"]) == [21.9, 24.3]
    # the sample folder's 99s stay out
    assert max(np.max(values) for values in band.pae_pct.values()) == 29.0


def test_carrier_is_the_last_fc_of_the_deck(run):
    folder = run / "large" / "tt"
    assert plots.carrier_ghz(folder) == 28.0
    replace_in(folder / "run.sp", ".control", ".param fc=26e9\n.control")
    assert plots.carrier_ghz(folder) == 26.0


def test_folder_and_deck_disagree(run):
    folder = run / "large" / "tt_fc_24000000000.0"
    (folder / "run.sp").write_text((folder / "run.sp").read_text().replace("24000000000.0", "25000000000.0"))
    with pytest.raises(plots.PlotError, match="named for"):
        plots.carrier_ghz(folder)


def test_missing_corner_fails(run):
    shutil.rmtree(run / "large" / "ss_hot")
    shutil.rmtree(run / "large" / "ss_hot_fc_24000000000.0")
    with pytest.raises(plots.PlotError, match="no run at ss_hot"):
        plots.large_runs(run)


def test_a_corner_missing_one_carrier_fails(run):
    shutil.rmtree(run / "large" / "ff_cold_fc_24000000000.0")
    with pytest.raises(plots.PlotError, match="ff_cold ran at"):
        plots.large_runs(run)


def test_schematic_and_extracted_are_told_apart(run):
    cells = run / "large" / "ss_cold" / "cells.spice"
    replace_in(cells, "* pa_stage, extracted by Magic", "* pa_stage")
    assert plots.netlist_source(cells.parent) == "schematic"
    assert plots.netlist_source(run / "large" / "tt") == "extracted stage"
    with pytest.raises(plots.PlotError, match="mix netlists"):
        plots.band_data(run)


def test_cells_without_the_stage_fail(run):
    cells = run / "large" / "tt" / "cells.spice"
    replace_in(cells, "* pa_stage, extracted by Magic", "* something else")
    with pytest.raises(plots.PlotError, match=f"{cells}: no pa_stage"):
        plots.netlist_source(cells.parent)


# records of the other plots

def test_phase_is_read_from_the_small_signal_phase():
    fitted = model.AmplifierModel(g=6.0, a_sat=4.0, s=1.2, a1=0.02, a2=0.0, b=0.0, phase0=np.radians(-170.0))
    # 20 deg beyond -170 wraps to +170, and must still read +20 and -20 either side
    assert plots.relative_phase(fitted, [170.0, -150.0]) == pytest.approx([-20.0, 20.0])


def test_collector_takes_two_cycles_of_the_p_side(run, write_wrdata):
    period = 1 / 28e9
    time = np.linspace(0, 14 * period, 14 * 200 + 1)
    for corner, peak in (("tt", 20e-3), ("ss_hot", 15e-3)):
        write_wrdata(run / "large" / corner / "terminations_tran.txt", "time", time,
                     {"vc_p": 2 + np.sin(2 * np.pi * 28e9 * time), "vc_n": 2 - np.sin(2 * np.pi * 28e9 * time),
                      "ic_p": peak * np.cos(2 * np.pi * 28e9 * time), "ic_n": -peak * np.cos(2 * np.pi * 28e9 * time)})
    data = plots.collector_data(run)
    assert data.time_ps["tt"][0] == pytest.approx(0, abs=0.01)
    assert data.time_ps["tt"][-1] == pytest.approx(2e12 * period)
    assert np.max(data.current_ma["tt"]) == pytest.approx(20, rel=1e-3)
    assert np.max(data.current_ma["ss_hot"]) == pytest.approx(15, rel=1e-3)
    # the p side rises from 2 V over the first quarter cycle
    quarter = np.argmin(np.abs(data.time_ps["tt"] - 0.25e12 * period))
    assert data.voltage_v["tt"][quarter] == pytest.approx(3, abs=1e-3)


def test_collector_record_missing_fails(run):
    with pytest.raises(plots.PlotError, match="terminations_tran.txt: no such file"):
        plots.collector_data(run)


def test_no_plot_is_written_when_a_record_is_missing(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    assert plots.main([str(SPEC), str(out), "--name", "test run"]) == 1
    assert "model" in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_band_plot_is_small(tmp_path):
    path = tmp_path / "pout_pae.png"
    plots.draw_band(plots.band_data(SPEC), path, "sign-off carriers", "test run")
    assert 5_000 < path.stat().st_size < 120_000


def test_garbled_stepped_record_fails_naming_it(run):
    for corner in plots.CORNERS:
        folder = run / "model" / corner
        folder.mkdir(parents=True)
        shutil.copy(run / "large" / "tt" / "cells.spice", folder)
        shutil.copy(SPEC.parent.parent / "model" / "stepped_garbled.txt", folder / "stepped.txt")
    with pytest.raises(plots.PlotError, match=str(run / "model" / "tt" / "stepped.txt")):
        plots.compression_data(run)
