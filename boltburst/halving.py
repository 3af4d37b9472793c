"""Command bench of the large-signal step: the carrier run at the bench's step, at half of it, and without the HBT epi charge."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

from boltburst import runlog
from boltburst.ngspice import BenchError, run_ngspice, signoff_paths
from boltburst.waveforms import print_figures

ROOT = Path(__file__).resolve().parents[1]
LARGE_DECK = ROOT / "tb" / "large.sp"
F0 = 28e9
BENCH_STEP = 1e-12

# The kit's card keeps moving below 0.5 ps, so the run without the epi charge is also
# made at 800 points a carrier cycle.
FINE_POINTS_PER_CYCLE = 800

FIGURES = ("vce_peak_v", "pae_pct")
KIT_ENCODING = "latin-1"
INCLUDE = re.compile(r"^[ \t]*\.include[ \t]+(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
HBT_LIB = re.compile(r"^[ \t]*\.lib[ \t]+(\S*cornerHBT\.lib)[ \t]+(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
EPI_CHARGE = re.compile(r"^(\+[ \t]*qco[ \t]*=[ \t]*)(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)


def large_deck(header, netlist, step, deck=LARGE_DECK):
    """The large-signal deck behind the corner's header and cells, at time step `step`.

    The deck's own includes are made absolute, and the step goes last, ahead of .end, so that it
    overrides the deck's default.
    """
    text = Path(deck).read_text()
    title, _, body = text.partition("\n")
    body, end, rest = body.rstrip().rpartition("\n")
    if end != "\n" or rest.strip().lower() != ".end":
        raise BenchError(f"{deck}: does not end with .end")
    folder = Path(deck).parent
    body = INCLUDE.sub(lambda match: f".include {(folder / match.group(1)).resolve()}", body)
    return (f"{title}, step {step:.4e} s\n.include {header}\n.include {netlist}\n"
            f"{body}\n.param tstep={step:.6e}\n.end\n")


def epi_free_header(header, folder):
    """A copy of the corner's header whose HBT library has the epi charge qco at zero.

    The kit's cornerHBT.lib is copied into `folder` with each include made absolute, and
    each included model file that sets qco is copied with qco = 0. The kit's files are
    read and written as Latin-1, which keeps every byte of their comments.
    """
    header = Path(header)
    folder = Path(folder)
    text = header.read_text()
    found = HBT_LIB.findall(text)
    if len(found) != 1:
        raise BenchError(f"{header}: {len(found)} cornerHBT.lib lines where one was expected")
    corner_lib = Path(found[0][0])
    if not corner_lib.is_file():
        raise BenchError(f"{corner_lib}: no such file")
    folder.mkdir(parents=True, exist_ok=True)

    # Several sections include the same model file, which is copied once.
    targets = {}

    def include(match):
        original = (corner_lib.parent / match.group(1)).resolve()
        if original not in targets:
            if not original.is_file():
                raise BenchError(f"{corner_lib}: includes {match.group(1)}, which is missing")
            model_text = original.read_text(encoding=KIT_ENCODING)
            copy_text, count = EPI_CHARGE.subn(lambda line: f"{line.group(1)}0", model_text)
            for value in EPI_CHARGE.findall(model_text):
                try:
                    float(value[1])
                except ValueError:
                    raise BenchError(f"{original}: qco = {value[1]} is not a number") from None
            targets[original] = folder / original.name if count else original
            if count:
                targets[original].write_text(copy_text, encoding=KIT_ENCODING)
        return f".include {targets[original]}"

    lib_copy = folder / corner_lib.name
    lib_copy.write_text(INCLUDE.sub(include, corner_lib.read_text(encoding=KIT_ENCODING)),
                        encoding=KIT_ENCODING)
    if all(target == original for original, target in targets.items()):
        raise BenchError(f"{corner_lib}: no included model file sets qco")

    copy_header = folder / header.name
    copy_header.write_text(HBT_LIB.sub(lambda match: f".lib {lib_copy} {match.group(2)}", text))
    return copy_header


def read_figures(log_path, names=FIGURES):
    """The named figures that a run printed as `name = value`, each once and finite."""
    try:
        printed = runlog.read_figures(log_path)
    except runlog.RunLogError as error:
        raise BenchError(str(error)) from None
    missing = [name for name in names if name not in printed]
    if missing:
        raise BenchError(f"{log_path}: no {', '.join(missing)} printed")
    return {name: printed[name] for name in names}


def change(first, second):
    """Size of the move of each figure between two runs."""
    if set(first) != set(second):
        raise BenchError(f"the runs printed {sorted(first)} and {sorted(second)}")
    return {name: abs(second[name] - first[name]) for name in first}


def run_deck(folder, name, text, output, names=FIGURES):
    """One deck in its own folder under `folder`; returns the named figures of its log."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = f"{name}.sp"
    (folder / deck).write_text(text)
    run_ngspice(folder, deck, output)
    return read_figures(folder / f"{name}.log", names)


def run_large(folder, name, header, netlist, step):
    """One run of the large-signal deck; returns its figures."""
    return run_deck(folder, name, large_deck(header, netlist, step), "terminations_tran.txt")


def bench_step():
    value = os.environ.get("SIGNOFF_TSTEP", str(BENCH_STEP))
    try:
        step = float(value)
    except ValueError:
        raise BenchError(f"SIGNOFF_TSTEP = {value} is not a number") from None
    if not step > 0:
        raise BenchError(f"SIGNOFF_TSTEP = {value} is not a positive step")
    return step


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m boltburst.halving",
        description="Run the large-signal deck at 28 GHz at signoff's corner at the bench's step "
                    "(SIGNOFF_TSTEP, 1 ps unless set) and at half of it, and again with the HBT epi "
                    f"charge at zero at the bench's step and at {FINE_POINTS_PER_CYCLE} points a cycle; "
                    "print the peak Vce, the PAE and their moves. "
                    "Needs SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST.")
    parser.parse_args(argv)
    try:
        folder, header, netlist = signoff_paths()
        step = bench_step()
        fine = 1 / (F0 * FINE_POINTS_PER_CYCLE)
        epi_free = epi_free_header(header, folder / "epi_free")

        at_step = run_large(folder, "step", header, netlist, step)
        at_half = run_large(folder, "half", header, netlist, step / 2)
        free_step = run_large(folder, "epi_free_step", epi_free, netlist, step)
        free_fine = run_large(folder, "epi_free_fine", epi_free, netlist, fine)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        moved = change(at_step, at_half)
        free_moved = change(free_step, free_fine)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    result = {
        "vce_peak_step_v": at_step["vce_peak_v"],
        "vce_peak_half_v": at_half["vce_peak_v"],
        "vce_peak_change_v": moved["vce_peak_v"],
        "pae_step_pct": at_step["pae_pct"],
        "pae_half_pct": at_half["pae_pct"],
        "pae_change_pct": moved["pae_pct"],
        "vce_peak_epi_free_v": free_fine["vce_peak_v"],
        "pae_epi_free_pct": free_fine["pae_pct"],
        "vce_peak_epi_free_change_v": free_moved["vce_peak_v"],
        "pae_epi_free_change_pct": free_moved["pae_pct"],
        "fine_step_fs": 1e15 * fine,
        "ngspice_cpu_s": usage.ru_utime + usage.ru_stime,
    }
    print_figures(result.items())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
