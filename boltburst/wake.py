"""Bias settling of the behavioural model after enable, and its command bench."""

import argparse
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from boltburst import settle
from boltburst.devices import DEVICES
from boltburst.model_bench import F0, LOAD_OHM, SOURCE_OHM, TIME_STEP, cut, deck_head, source_amplitude
from boltburst.ngspice import BenchError, run_ngspice, signoff_paths
from boltburst.waveforms import WrdataError, phasor, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER_VVP = ROOT / "build" / "rtl" / "pa_seq.vvp"
SEQUENCER_ARGUMENT = "$ROOT/build/rtl/pa_seq.vvp"
SEQUENCER_LINK = "pa_seq.vvp"

# bias state
NODES = ("vb_drv", "vb_pa", "vcas_drv", "vcas_pa")
GROUPS = {"stage": "vb_pa", "driver": "vb_drv"}
SIGNAL_CELLS = {"xfmr_in", "pa_driver", "xfmr_mid", "pa_stage"}
PROBES = {"stage": "xpa", "driver": "xdrv"}

# Steps go down, the side from which the nodes rise during the wake. 5 mV on a main
# base moves its current by about 10%, inside the 20% band where the model holds.
STEP_V = {"vb_drv": -5e-3, "vb_pa": -5e-3, "vcas_drv": -20e-3, "vcas_pa": -20e-3}

# full-drive runs
DRIVE_DBM = 2
DRIVE_CYCLES = 84
WINDOW_CYCLES = 14

# enable run and criteria
# The record runs well past the row's 150 ns, so that a slow wake-up still reaches its
# operating point and gives a figure instead of an error.
ENABLE_STOP = 1e-6
GAIN_BAND_DB = 0.5
PHASE_BAND_DEG = 5.0
VALID_BAND = 0.2
FINAL_WINDOW = 20e-9
FINAL_TOLERANCE_V = 2e-3
ENABLE_DECK = "wake_enable.sp"
ENABLE_FILE = "wake_enable.txt"


class WakeError(ValueError):
    """A record or a set of runs that the settling model cannot use."""


@dataclass(frozen=True)
class DriveRun:
    """One full-drive run: its carrier response and its quiescent state before the carrier."""
    response: complex
    nodes: dict
    currents: dict
    drift_db: float
    drift_deg: float

    @property
    def gain_db(self):
        return 20 * np.log10(abs(self.response)) + 10 * np.log10(4 * SOURCE_OHM / LOAD_OHM)

    @property
    def phase_deg(self):
        return float(np.degrees(np.angle(self.response)))


@dataclass(frozen=True)
class Sensitivities:
    gain_db: dict
    phase_deg: dict
    current_a: dict


@dataclass(frozen=True)
class EnableRecord:
    time: np.ndarray
    pin: np.ndarray
    nodes: dict
    currents: dict

    def group_current(self, group):
        return self.currents[f"{group}_ce_p"] + self.currents[f"{group}_ce_n"]


# sensitivities

def extract_sensitivities(base, stepped):
    """Gain, phase and quiescent-current sensitivities to each bias node, per volt.

    Each stepped run moves its own node and, a little, the others (a bias block answers
    its changed load current). The measured shifts of all four nodes form a square
    system, which we solve, so the cross terms do not end up in the diagonal.
    """
    if set(stepped) != set(NODES):
        raise WakeError(f"stepped runs for {sorted(stepped)}, expected {sorted(NODES)}")
    shifts = np.array([[stepped[run].nodes[node] - base.nodes[node] for node in NODES] for run in NODES])
    gains = np.array([stepped[run].gain_db - base.gain_db for run in NODES])
    phases = np.array([np.degrees(np.angle(stepped[run].response / base.response)) for run in NODES])
    if not np.all(np.isfinite(shifts)) or not np.all(np.isfinite(gains)) or not np.all(np.isfinite(phases)):
        raise WakeError("a stepped run holds NaN")

    # conditioning
    own = np.abs(np.diag(shifts))
    if np.any(own < 0.25 * np.abs(np.array([STEP_V[node] for node in NODES]))):
        moved = ", ".join(f"{node} {1e3 * shifts[index, index]:.3f} mV" for index, node in enumerate(NODES))
        raise WakeError(f"a step did not move its own node ({moved})")
    if np.linalg.cond(shifts) > 1e3:
        raise WakeError("the node shifts of the stepped runs are nearly dependent")

    gain = np.linalg.solve(shifts, gains)
    phase = np.linalg.solve(shifts, phases)
    current = {}
    for group in GROUPS:
        deltas = np.array([stepped[run].currents[group] - base.currents[group] for run in NODES])
        current[group] = dict(zip(NODES, np.linalg.solve(shifts, deltas)))
    return Sensitivities(dict(zip(NODES, gain)), dict(zip(NODES, phase)), current)


# settling model

def thermal_offsets(record, sensitivities):
    """Each group's collector-current thermal part, as an equivalent offset on its base node.

    The part of the current that the four node voltages do not explain, through the
    quiescent transconductances of the stepped runs, is the devices' own heating. A
    hotter HBT needs less Vbe for the same current, so that part acts like a shift of
    its base node, and we carry it on that node's sensitivities. The cascode devices'
    heating moves the mid node rather than a current and is left out. It would act
    through the cascode-base slopes, which the bench prints.
    """
    offsets = {}
    for group, node in GROUPS.items():
        slopes = sensitivities.current_a[group]
        if abs(slopes[node]) < 1e-6:
            raise WakeError(f"the {group} current does not follow {node} (dI/dV {slopes[node]:.3g} A/V)")
        current = record.group_current(group)
        explained = sum(slopes[name] * deviation(record.nodes[name]) for name in NODES)
        offsets[group] = (deviation(current) - explained) / slopes[node]
    return offsets


def deviation(values):
    return values - values[-1]


def excursions(record, sensitivities, thermal=True):
    """Gain (dB) and phase (deg) away from final over the enable record.

    gain(t) - G_final = sum over the nodes of dG/dV_i (V_i(t) - V_i(end)), plus the
    thermal part on the main bases, and the phase likewise.
    """
    gain = np.zeros_like(record.time)
    phase = np.zeros_like(record.time)
    for node in NODES:
        gain += sensitivities.gain_db[node] * deviation(record.nodes[node])
        phase += sensitivities.phase_deg[node] * deviation(record.nodes[node])
    if thermal:
        for group, offset in thermal_offsets(record, sensitivities).items():
            gain += sensitivities.gain_db[GROUPS[group]] * offset
            phase += sensitivities.phase_deg[GROUPS[group]] * offset
    return gain, phase


def validity_start(time, start, currents):
    """Time from `start` until every collector current stays within 20% of its final value."""
    try:
        return max(settle.settling_time(time, current, start, VALID_BAND, FINAL_WINDOW * 1e9)
                   for current in currents.values())
    except settle.SettleError as error:
        raise WakeError(str(error)) from None


def settled_time(time, start, excursion, band, valid_from=0.0):
    """Time from `start` after which |excursion| stays within `band`, never before `valid_from`.

    The crossing is interpolated between samples. An excursion still outside the band
    in the final window has not settled, and gives the record's end.
    """
    outside = np.nonzero((time >= start) & (np.abs(excursion) > band))[0]
    if outside.size == 0:
        return valid_from
    last = outside[-1]
    if time[last] >= time[-1] - FINAL_WINDOW:
        return time[-1] - start
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(excursion[last]), abs(excursion[last + 1])
    crossing = t0 + (e0 - band) * (t1 - t0) / (e0 - e1) if e0 != e1 else t1
    return max(crossing - start, valid_from)


def settle_figures(record, sensitivities):
    """Settling of gain and phase after the tx_en edge, in seconds from the edge.

    The sensitivities are slopes at the final operating point. Until the main devices
    conduct, the amplifier has no gain at all and a linear model says nothing, so the
    model holds only from the moment every collector current has come within 20% of its
    final value and stays there. Everything before that moment counts as unsettled:
    neither figure can come out earlier than the validity start.
    """
    try:
        start = settle.edge_time(record.time, record.pin)
    except settle.SettleError as error:
        raise WakeError(str(error)) from None
    if record.time[-1] - start < 2 * FINAL_WINDOW:
        raise WakeError("the record is too short after the edge")
    valid = validity_start(record.time, start, record.currents)
    gain, phase = excursions(record, sensitivities)
    gain_settle = settled_time(record.time, start, gain, GAIN_BAND_DB, valid)
    phase_settle = settled_time(record.time, start, phase, PHASE_BAND_DEG, valid)

    # largest excursions where the model holds
    bare_gain, bare_phase = excursions(record, sensitivities, thermal=False)
    inside = record.time >= start + valid
    return {
        "settle": max(gain_settle, phase_settle),
        "gain_settle": gain_settle,
        "phase_settle": phase_settle,
        "valid": valid,
        "gain_excursion_db": float(np.max(np.abs(gain[inside]))),
        "phase_excursion_deg": float(np.max(np.abs(phase[inside]))),
        "thermal_gain_db": float(np.max(np.abs(gain[inside] - bare_gain[inside]))),
        "thermal_phase_deg": float(np.max(np.abs(phase[inside] - bare_phase[inside]))),
    }


# decks

def stepped_wiring(steps, path=ROOT / "spice" / "pa_top.spice"):
    """pa_top with a series source between each bias block and the signal-path block it feeds.

    The source moves the consumer's side of the node by `steps[node]` while the bias
    block, its decoupling and the routing stay as they are, so the consumer sees the
    same RF and common-mode impedance and only its DC point moves. The slopes are
    taken over the node shifts measured at the operating point, not over the nominal
    steps, so the bias block's answer to its changed load current is counted.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    lines = ["* pa_top with a series step on each bias node"]
    fed = dict.fromkeys(NODES, 0)
    inside = False
    for line in text.splitlines():
        tokens = line.split()
        if not lines[1:] and tokens[:1] != [".subckt"]:
            continue

        # the other subcircuits of the file, which pa_top uses, go through as they are
        if tokens[:2] == [".subckt", "pa_top"]:
            inside = True
            line = " ".join([".subckt", "pa_top_wake", *tokens[2:]])
        elif not inside:
            pass
        elif tokens[:1] == [".ends"]:
            inside = False
            lines.append("* bias steps")
            lines += [f"vstep_{node} {node}_load {node} dc {steps.get(node, 0.0):.6e}" for node in NODES]
            line = ".ends pa_top_wake"
        elif tokens and tokens[0][0] in "xX" and tokens[-1] in SIGNAL_CELLS:
            for node in NODES:
                fed[node] += tokens.count(node)
            line = " ".join(f"{token}_load" if token in NODES else token for token in tokens)
        lines.append(line)
    unfed = [node for node, count in fed.items() if count == 0]
    if unfed:
        raise BenchError(f"{path}: no signal-path block takes {', '.join(unfed)}")
    return "\n".join(lines) + "\n"


def drive_stop():
    return DRIVE_CYCLES / F0


def current_probe(group, side):
    return device_probe(f"{group}_ce_{side}")


def device_probe(device):
    group, name = device.split("_", 1)
    return f"@q.xdut.{PROBES[group]}.xq_{name}.qnpn13g2[ic]"


def drive_deck(header, netlist, steps, record):
    currents = " ".join(current_probe(group, side) for group in GROUPS for side in "pn")
    sums = "\n".join(f"let i_{group} = {current_probe(group, 'p')} + {current_probe(group, 'n')}"
                     for group in GROUPS)
    nodes = " ".join(f"v(xdut.{node}_load)" for node in NODES)
    lets = "\n".join(f"let {node} = v(xdut.{node}_load)" for node in NODES)
    amplitude = source_amplitude(DRIVE_DBM)
    return deck_head(f"boltburst-pa wake bench, {DRIVE_DBM:+d} dBm at 28 GHz with stepped bias",
                     header, netlist) + stepped_wiring(steps) + f"""
* source, two 50 ohm halves
vsp sp 0 dc 0 sin(0 {amplitude:.9e} {F0:.6e} 0 0 0)
vsn sn 0 dc 0 sin(0 {amplitude:.9e} {F0:.6e} 0 0 180)
rsp sp rfin_p 50
rsn sn rfin_n 50

* 100 ohm differential load
rlp rfout_p 0 50
rln rfout_n 0 50

xdut rfin_p rfin_n rfout_p rfout_n iref cas_en cas_pre main_en main_pre vdd vddl 0 bias_loop bias_loop pa_top_wake

.save v(sp) v(sn) v(rfout_p) v(rfout_n) {nodes} {currents}

.control
set num_threads=1
tran {TIME_STEP:.4e} {drive_stop():.6e} 0 {TIME_STEP:.4e}
let vin = v(sp) - v(sn)
let vout = v(rfout_p) - v(rfout_n)
{lets}
{sums}
set wr_singlescale
set wr_vecnames
wrdata {record} vin vout {' '.join(NODES)} {' '.join('i_' + group for group in GROUPS)}
.endc
.end
"""


def sequencer_include(folder):
    """tb/pa_seq.inc with the compiled sequencer linked into the run folder.

    ngspice lowers the case of every path in sim_args, and Icarus then finds no file in a
    project whose path holds a capital letter: the sequencer stays dead, and the run hangs
    or never wakes the amplifier. A link in the run folder with a lower-case name avoids it.
    """
    if not SEQUENCER_VVP.is_file():
        raise BenchError(f"{SEQUENCER_VVP}: no compiled sequencer (make rtl builds it)")
    path = ROOT / "tb" / "pa_seq.inc"
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    if SEQUENCER_ARGUMENT not in text:
        raise BenchError(f"{path}: no sim_args entry {SEQUENCER_ARGUMENT}")
    link = Path(folder) / SEQUENCER_LINK
    link.unlink(missing_ok=True)
    link.symlink_to(SEQUENCER_VVP.resolve())
    return text.replace(SEQUENCER_ARGUMENT, f"./{SEQUENCER_LINK}")


def enable_deck(header, netlist, folder):
    probes = "\n".join(f"let {device} = {device_probe(device)}" for device in DEVICES)
    saves = " ".join(device_probe(device) for device in DEVICES)
    nodes = "\n".join(f"let {node} = v(xdut.{node})" for node in NODES)
    return f"""boltburst-pa wake bench, sequencer wakes the amplifier from power-down, no carrier
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'pa_top.spice'}
.include {ROOT / 'tb' / 'reference.inc'}
{sequencer_include(folder)}
* supplies and reference
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
vbench vdd_bench 0 {{vdd}}
xref vdd vdd_bench iref reference

.include {ROOT / 'tb' / 'seq_drive.inc'}
vtx tx_src 0 pwl(0 0 20n 0 20.05n {{vddl}})

* RF ports terminated, no carrier
rsp rfin_p 0 50
rsn rfin_n 0 50
rlp rfout_p 0 50
rln rfout_n 0 50

xdut rfin_p rfin_n rfout_p rfout_n iref cas_en cas_pre main_en main_pre vdd vddl 0 bias_loop bias_loop pa_top

.save v(tx_en) {' '.join(f'v(xdut.{node})' for node in NODES)} {saves}

.control
set num_threads=1
tran 0.1n {ENABLE_STOP:.4e} 0 0.5n
{nodes}
{probes}
set wr_singlescale
set wr_vecnames
wrdata {ENABLE_FILE} v(tx_en) {' '.join(NODES)} {' '.join(DEVICES)}
.endc
.end
"""


# records

def read_drive(path):
    """Carrier response over the last whole cycles, its drift, and the quiescent state at t = 0."""
    names = ["vin", "vout", *NODES, *(f"i_{group}" for group in GROUPS)]
    try:
        data = read_wrdata(path, names, scale="time", require_header=True)
    except WrdataError as error:
        raise WakeError(str(error)) from None
    time = data.scale
    if time[0] != 0 or time[-1] < drive_stop() * (1 - 1e-6):
        raise WakeError(f"{path}: the transient runs from {time[0]:.4e} to {time[-1]:.4e} s, "
                        f"not from 0 to {drive_stop():.4e} s")

    window = WINDOW_CYCLES / F0
    responses = []
    for end in (time[-1], time[-1] - window):
        window_time, vin = cut(time, data["vin"], end)
        _, vout = cut(time, data["vout"], end)
        try:
            source = phasor(window_time, vin, F0, 1, WINDOW_CYCLES)
            load = phasor(window_time, vout, F0, 1, WINDOW_CYCLES)
        except WrdataError as error:
            raise WakeError(f"{path}: {error}") from None
        if abs(source) == 0 or abs(load) == 0:
            raise WakeError(f"{path}: no carrier")
        responses.append(load / source)
    response, before = responses

    # The first point of a transient without uic is the operating point, before the carrier.
    return DriveRun(response=response,
                    nodes={node: float(data[node][0]) for node in NODES},
                    currents={group: float(data[f"i_{group}"][0]) for group in GROUPS},
                    drift_db=float(20 * np.log10(abs(response / before))),
                    drift_deg=float(np.degrees(np.angle(response / before))))


def read_enable(path):
    try:
        data = read_wrdata(path, ["v(tx_en)", *NODES, *DEVICES], scale="time", require_header=True)
    except WrdataError as error:
        raise WakeError(str(error)) from None
    time = data.scale
    if time[-1] < ENABLE_STOP * (1 - 1e-6):
        raise WakeError(f"{path}: the transient stopped at {time[-1]:.4e} s, before {ENABLE_STOP:.4e} s")
    return EnableRecord(time, data["v(tx_en)"], {node: data[node] for node in NODES},
                        {device: data[device] for device in DEVICES})


# bench

def run_bench(folder, header, netlist):
    (folder / ENABLE_DECK).write_text(enable_deck(header, netlist, folder))
    record = read_enable(run_ngspice(folder, ENABLE_DECK, ENABLE_FILE))
    runs = {}
    for name in ("base", *NODES):
        steps = {} if name == "base" else {name: STEP_V[name]}
        deck = f"wake_drive_{name}.sp"
        output = f"wake_drive_{name}.txt"
        (folder / deck).write_text(drive_deck(header, netlist, steps, output))
        runs[name] = read_drive(run_ngspice(folder, deck, output))
    return runs, record


def figures(runs, record):
    """The bench's figures from the full-drive runs (base and one per node) and the enable record."""
    base = runs["base"]
    final = {node: record.nodes[node][-1] for node in NODES}
    offset = max(abs(final[node] - base.nodes[node]) for node in NODES)
    if offset > FINAL_TOLERANCE_V:
        raise WakeError(f"the enable run ends {1e3 * offset:.2f} mV away from the full-drive runs' "
                        "operating point, so the slopes were taken elsewhere")
    sensitivities = extract_sensitivities(base, {node: runs[node] for node in NODES})
    settled = settle_figures(record, sensitivities)

    result = {
        "settle_ns": 1e9 * settled["settle"],
        "gain_settle_ns": 1e9 * settled["gain_settle"],
        "phase_settle_ns": 1e9 * settled["phase_settle"],
        "valid_ns": 1e9 * settled["valid"],
        "gain_final_db": base.gain_db,
        "phase_final_deg": base.phase_deg,
    }
    for node in NODES:
        result[f"dgain_{node}_db_per_mv"] = 1e-3 * sensitivities.gain_db[node]
        result[f"dphase_{node}_deg_per_mv"] = 1e-3 * sensitivities.phase_deg[node]
    for group, node in GROUPS.items():
        result[f"dic_{group}_{node}_ma_per_mv"] = sensitivities.current_a[group][node]
    for name in ("gain_excursion_db", "phase_excursion_deg", "thermal_gain_db", "thermal_phase_deg"):
        result[name] = settled[name]
    result["final_offset_mv"] = 1e3 * offset
    result["drive_drift_db"] = max(abs(run.drift_db) for run in runs.values())
    result["drive_drift_deg"] = max(abs(run.drift_deg) for run in runs.values())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m boltburst.wake",
        description="Settling of gain and phase after enable, from the enable transient's bias nodes "
                    "and full-drive sensitivities at signoff's corner. "
                    "Needs SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST.")
    parser.parse_args(argv)
    try:
        folder, header, netlist = signoff_paths()

        runs, record = run_bench(folder, header, netlist)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = figures(runs, record)
    except (BenchError, WakeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    result["ngspice_cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
