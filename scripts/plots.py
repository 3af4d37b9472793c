#!/usr/bin/env python3
"""Datasheet plots from the run folders of a sign-off run."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from boltburst import model, model_bench, runlog, settle, wake
from boltburst.waveforms import WrdataError, read_text, read_wrdata

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:purple"}
COLLECTOR_CORNERS = ("tt", "ss_hot")
WAKE_CORNER = "tt"
CENTRE_GHZ = 28.0
COLLECTOR_CYCLES = 2
FIGURE_SIZE = (6, 4)
DPI = 100
RUN_FOLDER = re.compile(r"^(?P<corner>" + "|".join(CORNERS) + r")(?:_fc_(?P<fc>[0-9.eE+-]+))?$")
FC_PARAM = re.compile(r"\bfc\s*=\s*([^\s{}]+)", re.IGNORECASE)
READ_ERRORS = (OSError, WrdataError, model_bench.BenchError, model.ModelError, wake.WakeError,
               settle.SettleError)


class PlotError(ValueError):
    """A run folder or record that cannot give its plot."""


def failed(path, error):
    """PlotError for `error` met while reading `path`, with the file named once."""
    text = str(error)
    return PlotError(text if str(path) in text else f"{path}: {text}")


# figures and records

def read_figures(path):
    try:
        return runlog.read_figures(path)
    except runlog.RunLogError as error:
        raise PlotError(str(error)) from None


def figure_value(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path}: no {name} = value line")
    return figures[name]


def carrier_ghz(folder):
    """Carrier frequency of a large run, from the last `fc` on a `.param` line of its deck.

    signoff appends a swept parameter after the deck's own `.param` line, so the last
    assignment is the one ngspice used. A folder named for its fc must agree with it.
    """
    deck = Path(folder) / "run.sp"
    lines = read_text(deck, PlotError).splitlines()
    values = [value for line in lines if line.lower().startswith(".param")
              for value in FC_PARAM.findall(line)]
    if not values:
        raise PlotError(f"{deck}: no .param fc")
    try:
        frequency = float(values[-1])
    except ValueError:
        raise PlotError(f"{deck}: fc = {values[-1]} is not a number") from None
    named = RUN_FOLDER.match(Path(folder).name)
    if named and named["fc"] is not None and not np.isclose(float(named["fc"]), frequency, rtol=1e-9):
        raise PlotError(f"{deck}: fc = {values[-1]}, but the folder is named for {named['fc']}")
    return round(frequency / 1e9, 6)


def netlist_source(folder):
    """'extracted stage' or 'schematic', from the cell list that signoff wrote for the run."""
    cells = Path(folder) / "cells.spice"
    lines = read_text(cells, PlotError).splitlines()
    for line in lines:
        words = line.lstrip("*").strip().split(",", 1)
        if line.startswith("*") and words[0].strip() == "pa_stage":
            return "extracted stage" if "extracted" in line else "schematic"
    raise PlotError(f"{cells}: no pa_stage heading")


def common_source(folders):
    sources = {folder: netlist_source(folder) for folder in folders}
    if len(set(sources.values())) != 1:
        listed = ", ".join(f"{folder} {source}" for folder, source in sources.items())
        raise PlotError(f"runs of one plot mix netlists: {listed}")
    return next(iter(sources.values()))


def corner_folders(spec, bench):
    """Each corner's own run folder of BENCH, with no swept parameter."""
    folders = {}
    for corner in CORNERS:
        folder = Path(spec) / bench / corner
        if not folder.is_dir():
            raise PlotError(f"{folder}: no such folder")
        folders[corner] = folder
    return folders


def large_runs(spec):
    """Run folders of the large bench by corner and carrier (GHz).

    Mismatch samples and runs with other parameters are left out. Every corner must
    be there, with the same carriers as the others.
    """
    bench = Path(spec) / "large"
    if not bench.is_dir():
        raise PlotError(f"{bench}: no such folder")
    runs = {corner: {} for corner in CORNERS}
    for folder in sorted(bench.iterdir()):
        named = RUN_FOLDER.match(folder.name)
        if not (folder.is_dir() and named):
            continue
        ghz = carrier_ghz(folder)
        if ghz in runs[named["corner"]]:
            raise PlotError(f"{folder}: a second run at {ghz:g} GHz, beside {runs[named['corner']][ghz]}")
        runs[named["corner"]][ghz] = folder
    carriers = sorted(runs["tt"])
    for corner in CORNERS:
        if not runs[corner]:
            raise PlotError(f"{bench}: no run at {corner}")
        if sorted(runs[corner]) != carriers:
            raise PlotError(f"{bench}: {corner} ran at {sorted(runs[corner])} GHz, tt at {carriers} GHz")
    if len(carriers) < 2:
        raise PlotError(f"{bench}: one carrier only ({carriers} GHz), so there is no band to draw")
    return runs


# data of each plot

@dataclass
class Band:
    source: str
    ghz: dict
    pout_dbm: dict
    pae_pct: dict


@dataclass
class Compression:
    source: str
    available_dbm: dict
    gain_db: dict
    phase_deg: dict
    checked: np.ndarray
    line_dbm: np.ndarray
    line_gain_db: dict
    line_phase_deg: dict


@dataclass
class Wake:
    source: str
    time_ns: np.ndarray
    currents_ma: dict
    gain_db: np.ndarray
    phase_deg: np.ndarray
    valid_ns: float
    settle_ns: float


@dataclass
class Collector:
    source: str
    time_ps: dict
    voltage_v: dict
    current_ma: dict


def band_data(spec):
    runs = large_runs(spec)
    band = Band(common_source([folder for corner in runs.values() for folder in corner.values()]), {}, {}, {})
    for corner in CORNERS:
        carriers = sorted(runs[corner])
        pout, pae = [], []
        for ghz in carriers:
            log = runs[corner][ghz] / "run.log"
            values = read_figures(log)
            pout.append(figure_value(values, "pout_dbm", log))
            pae.append(figure_value(values, "pae_pct", log))
        band.ghz[corner] = np.array(carriers)
        band.pout_dbm[corner] = np.array(pout)
        band.pae_pct[corner] = np.array(pae)
    return band


def relative_phase(fitted, phase_deg):
    """Phase from the model's small-signal phase, wrapped to +-180 deg."""
    reference = np.degrees(fitted.phase0) + fitted.phase_deg(0.0)
    return model.wrap_deg(np.asarray(phase_deg) - reference)


def compression_data(spec):
    folders = corner_folders(spec, "model")
    levels = np.array(model_bench.LEVELS_DBM, dtype=float)
    checked = np.isin(levels, model_bench.CHECK_LEVELS_DBM)
    if np.count_nonzero(checked) != len(model_bench.CHECK_LEVELS_DBM):
        raise PlotError("a check level of the model bench is not among its stepped levels")
    line_dbm = np.linspace(levels.min(), levels.max(), 200)
    data = Compression(common_source(folders.values()), {}, {}, {}, checked, line_dbm, {}, {})
    for corner, folder in folders.items():
        path = folder / model_bench.STEPPED_FILE
        try:
            available_mw, gain_db, phase_deg, _, _ = model_bench.read_stepped(path)
            r = np.sqrt(available_mw)
            fitted = model.fit(r[~checked], gain_db[~checked], phase_deg[~checked])
            line_r = np.sqrt(10 ** (line_dbm / 10))
            data.line_gain_db[corner] = np.asarray(fitted.gain_db(line_r), dtype=float)
            data.line_phase_deg[corner] = relative_phase(fitted, np.degrees(fitted.phase0) + fitted.phase_deg(line_r))
        except READ_ERRORS as error:
            raise failed(path, error) from None
        data.available_dbm[corner] = 10 * np.log10(available_mw)
        data.gain_db[corner] = gain_db
        data.phase_deg[corner] = relative_phase(fitted, phase_deg)
    return data


def wake_data(spec):
    folder = Path(spec) / "wake" / WAKE_CORNER
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder")
    log = folder / "command.log"
    values = read_figures(log)
    path = folder / wake.ENABLE_FILE
    try:
        record = wake.read_enable(path)
        edge = settle.edge_time(record.time, record.pin)
        path = folder / "wake_drive_base.txt"
        base = wake.read_drive(path)
        stepped = {}
        for node in wake.NODES:
            path = folder / f"wake_drive_{node}.txt"
            stepped[node] = wake.read_drive(path)
        gain, phase = wake.excursions(record, wake.extract_sensitivities(base, stepped))
    except READ_ERRORS as error:
        raise failed(path, error) from None
    return Wake(netlist_source(folder), 1e9 * (record.time - edge),
                {device: 1e3 * current for device, current in record.currents.items()}, gain, phase,
                figure_value(values, "valid_ns", log), figure_value(values, "settle_ns", log))


def collector_data(spec):
    runs = large_runs(spec)
    folders = {}
    for corner in COLLECTOR_CORNERS:
        if CENTRE_GHZ not in runs[corner]:
            raise PlotError(f"{Path(spec) / 'large'}: no {corner} run at {CENTRE_GHZ:g} GHz")
        folders[corner] = runs[corner][CENTRE_GHZ]
    data = Collector(common_source(folders.values()), {}, {}, {})
    for corner, folder in folders.items():
        path = folder / "terminations_tran.txt"
        try:
            record = read_wrdata(path, ["vc_p", "vc_n", "ic_p", "ic_n"], scale="time", require_header=True)
        except READ_ERRORS as error:
            raise failed(path, error) from None
        period = 1 / (CENTRE_GHZ * 1e9)
        if record.scale[-1] - record.scale[0] < COLLECTOR_CYCLES * period * (1 - 1e-6):
            raise PlotError(f"{path}: holds less than {COLLECTOR_CYCLES} cycles")
        start = record.scale[-1] - COLLECTOR_CYCLES * period
        inside = record.scale >= start
        data.time_ps[corner] = 1e12 * (record.scale[inside] - start)
        data.voltage_v[corner] = record["vc_p"][inside]
        data.current_ma[corner] = 1e3 * record["ic_p"][inside]
    return data


# drawing

def title(axes, text, source, run_name):
    axes.set_title(f"{text}, {source}\n{run_name}", fontsize=8)


def new_figure():
    """A figure of two panels on one time or frequency axis, drawn by Agg with no display."""
    figure = Figure(figsize=FIGURE_SIZE)
    return figure, figure.subplots(2, 1, sharex=True)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def draw_band(band, path, label, run_name):
    figure, (power_axes, pae_axes) = new_figure()
    for corner in CORNERS:
        power_axes.plot(band.ghz[corner], band.pout_dbm[corner], "o-", color=COLOURS[corner], label=corner)
        pae_axes.plot(band.ghz[corner], band.pae_pct[corner], "o-", color=COLOURS[corner], label=corner)
    power_axes.set_ylabel("Pout (dBm)")
    pae_axes.set_ylabel("PAE (%)")
    pae_axes.set_xlabel("Carrier frequency (GHz)")
    power_axes.legend(fontsize=7, ncol=4)
    for axes in (power_axes, pae_axes):
        axes.grid(True, alpha=0.3)
    title(power_axes, f"Output power and PAE at 2 dBm available, {label}", band.source, run_name)
    save(figure, path)


def draw_compression(data, path, run_name):
    figure, (gain_axes, phase_axes) = new_figure()
    fit = ~data.checked
    for corner in CORNERS:
        colour = COLOURS[corner]
        for axes, points, line in ((gain_axes, data.gain_db, data.line_gain_db),
                                   (phase_axes, data.phase_deg, data.line_phase_deg)):
            axes.plot(data.line_dbm, line[corner], "-", color=colour, linewidth=1)
            axes.plot(data.available_dbm[corner][fit], points[corner][fit], "o", color=colour, markersize=4)
            axes.plot(data.available_dbm[corner][data.checked], points[corner][data.checked], "o",
                      markerfacecolor="none", color=colour, markersize=7)
    gain_axes.set_ylabel("Gain (dB)")
    phase_axes.set_ylabel("Phase from small signal (deg)")
    phase_axes.set_xlabel("Available input power (dBm)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, alpha=0.3)
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="grey", marker="o", linestyle="none", markersize=4, label="fit level"),
                Line2D([], [], color="grey", marker="o", markerfacecolor="none", linestyle="none",
                       markersize=7, label="check level"),
                Line2D([], [], color="grey", label="model")]
    gain_axes.legend(handles=handles, fontsize=6, ncol=4, loc="lower left")
    title(gain_axes, f"AM-AM and AM-PM at {CENTRE_GHZ:g} GHz, transistors and fitted model", data.source, run_name)
    save(figure, path)


def draw_wake(data, path, run_name):
    figure, (current_axes, gain_axes) = new_figure()
    styles = {"p": "-", "n": "--"}
    colours = {"stage_ce": "tab:blue", "stage_cb": "tab:orange", "driver_ce": "tab:green", "driver_cb": "tab:red"}
    for device, current in data.currents_ma.items():
        group, side = device.rsplit("_", 1)
        current_axes.plot(data.time_ns, current, styles[side], color=colours[group], linewidth=1,
                          label=device.replace("_", " "))
    current_axes.set_ylabel("Collector current (mA)")
    current_axes.legend(fontsize=6, ncol=4)

    # The two axes share one band: 0.5 dB on the left lines up with 5 deg on the right.
    span = 2
    phase_axes = gain_axes.twinx()
    gain_axes.axhspan(-wake.GAIN_BAND_DB, wake.GAIN_BAND_DB, color="grey", alpha=0.2,
                      label=f"{wake.GAIN_BAND_DB:g} dB / {wake.PHASE_BAND_DEG:g} deg")
    valid = data.time_ns >= data.valid_ns
    gain_axes.plot(data.time_ns[valid], data.gain_db[valid], color="tab:blue", label="gain")
    phase_axes.plot(data.time_ns[valid], data.phase_deg[valid], color="tab:red", label="phase")
    gain_axes.set_ylim(-span * wake.GAIN_BAND_DB, span * wake.GAIN_BAND_DB)
    phase_axes.set_ylim(-span * wake.PHASE_BAND_DEG, span * wake.PHASE_BAND_DEG)
    gain_axes.set_ylabel("Gain from final (dB)", color="tab:blue")
    phase_axes.set_ylabel("Phase from final (deg)", color="tab:red")
    gain_axes.axvline(data.settle_ns, color="black", linestyle=":", linewidth=1)
    gain_axes.text(data.settle_ns, 0.9 * span * wake.GAIN_BAND_DB, f" settled {data.settle_ns:.0f} ns",
                   fontsize=7, va="top")
    gain_axes.set_xlabel("Time from the tx_en edge (ns)")
    handles = gain_axes.get_legend_handles_labels()[0] + phase_axes.get_legend_handles_labels()[0]
    gain_axes.legend(handles=handles, fontsize=6, loc="lower right")
    for axes in (current_axes, gain_axes):
        axes.grid(True, alpha=0.3)
    gain_axes.set_xlim(data.time_ns[0], min(data.time_ns[-1], 2.5 * data.settle_ns + 20))
    title(current_axes, f"Wake-up at {WAKE_CORNER}, transistors (top) and model from {data.valid_ns:.0f} ns (bottom)",
          data.source, run_name)
    save(figure, path)


def draw_collector(data, path, run_name):
    figure, (voltage_axes, current_axes) = new_figure()
    for corner in COLLECTOR_CORNERS:
        voltage_axes.plot(data.time_ps[corner], data.voltage_v[corner], color=COLOURS[corner], label=corner)
        current_axes.plot(data.time_ps[corner], data.current_ma[corner], color=COLOURS[corner], label=corner)
    voltage_axes.set_ylabel("Voltage (V)")
    current_axes.set_ylabel("Current in (mA)")
    current_axes.set_xlabel(f"Time over the last {COLLECTOR_CYCLES} cycles (ps)")
    voltage_axes.legend(fontsize=7)
    for axes in (voltage_axes, current_axes):
        axes.grid(True, alpha=0.3)
    title(voltage_axes, f"Stage collector, p side (cascode), {CENTRE_GHZ:g} GHz, 2 dBm available", data.source, run_name)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run's spec folder.")
    parser.add_argument("run", help="spec folder of the run (build/signoff/boltburst/spec)")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--name", required=True,
                        help="the run's name for the titles, for example 'clean-clone CI run of 1234abc'")
    parser.add_argument("--sweep", help="spec folder of `make sweep`, for output power and PAE across the band")
    parser.add_argument("--sweep-name", help="the sweep's name for the band plot's title")
    arguments = parser.parse_args(argv)
    if arguments.sweep and not arguments.sweep_name:
        parser.error("--sweep needs --sweep-name")
    run = Path(arguments.run)
    out = Path(arguments.out)

    # every record read before any file is written
    try:
        if not run.is_dir():
            raise PlotError(f"{run}: no such folder")
        if not out.is_dir():
            raise PlotError(f"{out}: no such folder")
        if arguments.sweep:
            band, band_label, band_name = band_data(arguments.sweep), "band sweep", arguments.sweep_name
        else:
            band, band_label, band_name = band_data(run), "sign-off carriers", arguments.name
        compression = compression_data(run)
        wake_record = wake_data(run)
        collector = collector_data(run)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    draw_band(band, out / "pout_pae.png", band_label, band_name)
    draw_compression(compression, out / "am_am_pm.png", arguments.name)
    draw_wake(wake_record, out / "wake.png", arguments.name)
    draw_collector(collector, out / "collector.png", arguments.name)
    for name in ("pout_pae.png", "am_am_pm.png", "wake.png", "collector.png"):
        print(f"{out / name}: {(out / name).stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
