import sys

import pytest

from boltburst import ngspice

# stand-in for ngspice: prints the log text it is given and writes the outputs it is told to
FAKE = """\
import os, sys, time
from pathlib import Path
Path("calls.txt").open("a").write(" ".join(sys.argv[1:]) + "\\n")
print(os.environ.get("FAKE_LOG", "Total analysis time (seconds) = 1.0"))
for name in filter(None, os.environ.get("FAKE_OUTPUTS", "").split(",")):
    Path(name).write_text("time v\\n0 1\\n")
time.sleep(float(os.environ.get("FAKE_SLEEP", "0")))
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    work = tmp_path / "run"
    tools.mkdir()
    work.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!{sys.executable}\n" + FAKE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    for name in ("FAKE_LOG", "FAKE_OUTPUTS", "FAKE_SLEEP", "FAKE_EXIT"):
        monkeypatch.delenv(name, raising=False)
    return work


def test_clean_run_returns_its_output(fake, monkeypatch):
    monkeypatch.setenv("FAKE_OUTPUTS", "out.txt,other.txt")
    output = ngspice.run_ngspice(fake, "deck.sp", "out.txt", "other.txt")
    assert output == fake / "out.txt"
    assert (fake / "calls.txt").read_text() == "-b deck.sp\n"
    assert "Total analysis time" in (fake / "deck.log").read_text()


def test_stale_output_does_not_pass(fake, monkeypatch):
    (fake / "out.txt").write_text("from an earlier run\n")
    with pytest.raises(ngspice.BenchError, match="wrote no out.txt"):
        ngspice.run_ngspice(fake, "deck.sp", "out.txt")


def test_missing_second_output_fails(fake, monkeypatch):
    monkeypatch.setenv("FAKE_OUTPUTS", "out.txt")
    with pytest.raises(ngspice.BenchError, match="wrote no other.txt"):
        ngspice.run_ngspice(fake, "deck.sp", "out.txt", "other.txt")


def test_exit_code_fails(fake, monkeypatch):
    monkeypatch.setenv("FAKE_OUTPUTS", "out.txt")
    monkeypatch.setenv("FAKE_EXIT", "3")
    with pytest.raises(ngspice.BenchError, match="exited with 3"):
        ngspice.run_ngspice(fake, "deck.sp", "out.txt")


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small",
                                  "simulation aborted", "Warning: unable to open reference.inc"])
def test_trouble_in_the_log_fails(fake, monkeypatch, line):
    monkeypatch.setenv("FAKE_OUTPUTS", "out.txt")
    monkeypatch.setenv("FAKE_LOG", line)
    with pytest.raises(ngspice.BenchError, match="deck.sp: "):
        ngspice.run_ngspice(fake, "deck.sp", "out.txt")


def test_time_out_fails(fake, monkeypatch):
    monkeypatch.setenv("FAKE_OUTPUTS", "out.txt")
    monkeypatch.setenv("FAKE_SLEEP", "5")
    with pytest.raises(ngspice.BenchError, match="ran past 0.5 s"):
        ngspice.run_ngspice(fake, "deck.sp", "out.txt", timeout_s=0.5)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.BenchError, match="not on the PATH"):
        ngspice.run_ngspice(tmp_path, "deck.sp", "out.txt")


def test_signoff_paths(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert ngspice.signoff_paths() == (tmp_path, header, netlist)

    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(ngspice.BenchError, match="no such file"):
        ngspice.signoff_paths()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(ngspice.BenchError, match="SIGNOFF_HEADER not set"):
        ngspice.signoff_paths()
