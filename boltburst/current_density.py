"""Current density of the drawn stage: drawn widths and via counts against the average currents at signoff's corner."""

import argparse
import json
import math
import re
import resource
import sys
from pathlib import Path

from boltburst.ngspice import BenchError, run_ngspice, signoff_paths
from boltburst.waveforms import read_text

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "pa_stage.gds"
PATHS = ROOT / "build" / "gds" / "pa_stage.paths.json"

# SG13G2 Process Specification, section 2.15, Maximum Current Densities
WIDTH_LIMIT_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
                         "TopMetal1": 15.0, "TopMetal2": 16.0}
VIA_LIMIT_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}

GDS_LAYERS = {
    "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}

# full drive, as the large-signal bench
FC = 28e9
PAVS_DBM = 2.0
TIME_STEP = 1e-12
STOP_TIME = 4e-9
WINDOW_CYCLES = 14
DECK = "current_density.sp"
CURRENTS_FILE = "currents.txt"
BLOCKS = ("xfmr_in", "pa_driver", "xfmr_mid", "xfmr_out", "bias_mirror", "cas_divider", "pa_top")
DEVICES = ("cb_p", "cb_n", "ce_p", "ce_n")


class CheckError(RuntimeError):
    """A layout, path list or current that the check cannot use."""


class Drawing:
    """Merged shapes of each layer of a GDS's top cell, read once a layer."""

    def __init__(self, path, cell=None):
        import klayout.db as db

        self.db = db
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"{path}: no such layout")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{path}: cannot read ({error})") from None
        tops = [top for top in self.layout.top_cells() if cell is None or top.name == cell]
        if len(tops) != 1:
            raise CheckError(f"{path}: {len(tops)} top cells{'' if cell is None else ' named ' + cell}, one expected")
        self.top = tops[0]
        self.regions = {}

    def region(self, layer):
        if layer not in GDS_LAYERS:
            raise CheckError(f"unknown layer {layer!r}")
        if layer not in self.regions:
            index = self.layout.find_layer(*GDS_LAYERS[layer])
            shapes = self.top.begin_shapes_rec(index) if index is not None else None
            self.regions[layer] = self.db.Region(shapes).merged() if shapes is not None else self.db.Region()
        return self.regions[layer]

    def box(self, x0, y0, x1, y1):
        return self.db.Region(self.db.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu))

    def via_count(self, layer, area):
        """Cuts of one via layer that lie in a box (um)."""
        return self.region(layer).interacting(self.box(*area)).count()

    def width(self, layer, line):
        """Drawn width of one metal along a horizontal or vertical line (um), summed over its pieces."""
        x0, y0, x1, y1 = line
        half = self.layout.dbu
        if y0 == y1 and x1 > x0:
            pieces = self.region(layer) & self.box(x0, y0 - half, x1, y0 + half)
            return sum(piece.bbox().width() for piece in pieces.each()) * self.layout.dbu
        if x0 == x1 and y1 > y0:
            pieces = self.region(layer) & self.box(x0 - half, y0, x0 + half, y1)
            return sum(piece.bbox().height() for piece in pieces.each()) * self.layout.dbu
        raise CheckError(f"line {line} is neither horizontal nor vertical, or runs backwards")


def capacity_ma(drawing, item):
    """Largest average current (mA) that an item's drawn metal or vias may carry."""
    if item["kind"] == "vias":
        layer = item["layer"]
        if layer not in VIA_LIMIT_MA:
            raise CheckError(f"{item['name']}: {layer} is not a via layer")
        count = drawing.via_count(layer, item["box"])
        if count == 0:
            raise CheckError(f"{item['name']}: no {layer} in {item['box']}")
        return count * VIA_LIMIT_MA[layer], f"{count} x {layer}"
    if item["kind"] == "cut":
        total, parts = 0.0, []
        for layer in item["layers"]:
            if layer not in WIDTH_LIMIT_MA_PER_UM:
                raise CheckError(f"{item['name']}: {layer} is not a metal layer")
            width = drawing.width(layer, item["line"])
            total += width * WIDTH_LIMIT_MA_PER_UM[layer]
            parts.append(f"{width:.2f} um {layer}")
        if total == 0:
            raise CheckError(f"{item['name']}: no {' or '.join(item['layers'])} across {item['line']}")
        return total, " + ".join(parts)
    raise CheckError(f"{item['name']}: unknown kind {item['kind']!r}")


def current_ma(item, currents):
    """Average current (mA) of an item from the named device currents."""
    missing = [name for name in item["current"] if name not in currents]
    if missing:
        raise CheckError(f"{item['name']}: no current {', '.join(missing)}")
    share = item["share"]
    if not (isinstance(share, (int, float)) and 0 < share <= 1):
        raise CheckError(f"{item['name']}: share must lie in (0, 1], got {share!r}")
    value = share * sum(currents[name] for name in item["current"])
    if not math.isfinite(value):
        raise CheckError(f"{item['name']}: current is not a number")
    return abs(value)


def evaluate(drawing, items, currents):
    """Each item's current, capacity and their ratio, in the items' order."""
    if not items:
        raise CheckError("no items to check")
    rows = []
    for item in items:
        capacity, drawn = capacity_ma(drawing, item)
        current = current_ma(item, currents)
        rows.append({"name": item["name"], "current_ma": current, "capacity_ma": capacity, "drawn": drawn,
                     "ratio": current / capacity})
    return rows


def worst(rows):
    if not rows:
        raise CheckError("no rows")
    return max(rows, key=lambda row: row["ratio"])


def read_paths(path):
    path = Path(path)
    try:
        data = json.loads(read_text(path, CheckError))
    except json.JSONDecodeError as error:
        raise CheckError(f"{path}: not JSON ({error})") from None
    items = data.get("items") if isinstance(data, dict) else None
    if not isinstance(items, list):
        raise CheckError(f"{path}: no item list")
    for item in items:
        needed = {"name", "kind", "current", "share"} | ({"layer", "box"} if item.get("kind") == "vias" else {"layers", "line"})
        absent = needed - set(item)
        if absent:
            raise CheckError(f"{path}: item {item.get('name', '?')} lacks {', '.join(sorted(absent))}")
    return data.get("cell"), items


def read_currents(path):
    """Average device currents in mA from the deck's record, one `name value_in_A` a line."""
    currents = {}
    text = read_text(path, CheckError)
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"\s*(\w+)\s+(\S+)\s*", line)
        if not match:
            raise CheckError(f"{path}:{number}: cannot read {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise CheckError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise CheckError(f"{path}:{number}: {match.group(1)} is not finite")
        currents[match.group(1)] = 1e3 * value
    for device in DEVICES:
        for terminal in ("ic", "ib"):
            if f"{terminal}_{device}" not in currents:
                raise CheckError(f"{path}: no {terminal}_{device}")
    for side in ("p", "n"):
        currents[f"ie_ce_{side}"] = currents[f"ic_ce_{side}"] + currents[f"ib_ce_{side}"]
    return currents


def deck(header, netlist):
    includes = "\n".join(f".include {ROOT / 'spice' / (block + '.spice')}" for block in BLOCKS)
    probes = " ".join(f"@q.xdut.xpa.xq_{device}.qnpn13g2[{terminal}]" for device in DEVICES for terminal in ("ic", "ib"))
    measures, records = [], []
    for device in DEVICES:
        for terminal in ("ic", "ib"):
            name = f"{terminal}_{device}"
            measures.append(f"meas tran {name} avg @q.xdut.xpa.xq_{device}.qnpn13g2[{terminal}] from=$&t1 to=$&t2")
            records.append(f'echo "{name} $&{name}" >> {CURRENTS_FILE}')
    measures, records = "\n".join(measures), "\n".join(records)
    return f"""boltburst-pa current-density bench, stage currents at full drive
.include {header}
.include {netlist}
{includes}
.include {ROOT / 'tb' / 'reference.inc'}

.param fc={FC:g} pavs_dbm={PAVS_DBM:g}
.param vs={{sqrt(8*100*1e-3*10**(pavs_dbm/10))/2}}
.include {ROOT / 'tb' / 'rf_drive.inc'}

.save {probes}

.control
op
tran {TIME_STEP:g} {STOP_TIME:g} 0 {TIME_STEP:g}
let t_last = time[length(time)-1]
if t_last < {0.9999 * STOP_TIME:g}
  echo "error: the transient stopped early, at $&t_last s"
end

* average over the last {WINDOW_CYCLES} whole cycles
let t2 = {STOP_TIME:g}
let t1 = t2 - {WINDOW_CYCLES}/{FC:g}
{measures}
echo "# average device currents, A" > {CURRENTS_FILE}
{records}
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m boltburst.current_density",
        description="Run the amplifier at full drive at signoff's corner, with the stage extracted, and check "
                    "every strap, via array and pin listed beside the stage's layout against the kit's "
                    "current-density limits. Needs SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST.")
    parser.add_argument("--gds", default=str(GDS), help=f"stage layout (default {GDS.relative_to(ROOT)})")
    parser.add_argument("--paths", default=str(PATHS), help=f"path list (default {PATHS.relative_to(ROOT)})")
    args = parser.parse_args(argv)
    try:
        cell, items = read_paths(args.paths)
        drawing = Drawing(args.gds, cell)
        folder, header, netlist = signoff_paths()
        (folder / DECK).write_text(deck(header, netlist))
        record = run_ngspice(folder, DECK, CURRENTS_FILE)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        currents = read_currents(record)
        rows = evaluate(drawing, items, currents)
    except (BenchError, CheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in sorted(currents.items()):
        print(f"{name}_ma = {value:.6g}")
    for row in rows:
        print(f"check: {row['ratio']:6.3f}  {row['current_ma']:7.3f} mA of {row['capacity_ma']:7.2f} mA  "
              f"{row['name']} ({row['drawn']})")
    highest = worst(rows)
    print(f"worst: {highest['name']}")
    print(f"cd_ratio = {highest['ratio']:.6g}")
    print(f"ngspice_cpu_s = {usage.ru_utime + usage.ru_stime:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
