import pytest

from boltburst import runlog


def test_figures_read_back_and_measure_reports_are_skipped(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("pout_dbm = 11.96\nvout_peak              =  1.2e+00 at=  3.4e-10\npae_pct = 26.04\n")
    assert runlog.read_figures(log) == {"pout_dbm": 11.96, "pae_pct": 26.04}


@pytest.mark.parametrize("text, message", [
    ("pae_pct = 2x.0\n", "is not a number"),
    ("pae_pct = nan\n", "is not finite"),
    ("pae_pct = 26\npae_pct = 27\n", "printed twice"),
    ("Error: no such vector\n", "reports an error"),
])
def test_garbled_logs_fail(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(runlog.RunLogError, match=message):
        runlog.read_figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(runlog.RunLogError, match="no such file"):
        runlog.read_figures(tmp_path / "run.log")
