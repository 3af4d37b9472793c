"""Batch ngspice runs for the command benches, in the run folder that signoff hands them."""

import os
import re
import subprocess
from pathlib import Path

TIMEOUT_S = 2400
TROUBLE = re.compile(r"\berror\b|timestep too small|aborted|unable to open", re.IGNORECASE)


class BenchError(RuntimeError):
    """A simulation or its output that the bench cannot use."""


def signoff_paths():
    """Run folder, corner header and cell netlist that signoff hands a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff starts this bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    if not folder.is_dir():
        raise BenchError(f"{folder}: no such folder")
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    return folder, header, netlist


def run_ngspice(folder, deck_name, output_name, *other_outputs, timeout_s=TIMEOUT_S):
    """Run one deck in batch mode and fail on an exit code, an error line or a missing output."""
    folder = Path(folder)
    log_path = folder / (Path(deck_name).stem + ".log")
    output = folder / output_name

    # stale outputs of an earlier run must not pass for this one's
    for name in (output_name, *other_outputs):
        (folder / name).unlink(missing_ok=True)

    try:
        with open(log_path, "w") as log:
            completed = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, timeout=timeout_s)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck_name}: ngspice ran past {timeout_s} s") from None

    text = log_path.read_text(errors="replace")
    if completed.returncode != 0:
        raise BenchError(f"{deck_name}: ngspice exited with {completed.returncode} (see {log_path})")
    errors = [line for line in text.splitlines() if TROUBLE.search(line)]
    if errors:
        raise BenchError(f"{deck_name}: {errors[0].strip()} (see {log_path})")
    for name in (output_name, *other_outputs):
        if not (folder / name).is_file():
            raise BenchError(f"{deck_name}: ngspice wrote no {name} (see {log_path})")
    return output
