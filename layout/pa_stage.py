# pa_stage: cascode npn13G2 differential power stage, drawn with the SG13_dev PCells
# Run: klayout -zz -r layout/pa_stage.py [-rd output=FILE], or $PYTHON_EXE layout/pa_stage.py [FILE]; the stage's
# current paths for the current-density check go beside FILE as .paths.json
import json
import os
import sys
import types

import klayout.db as db

# device sizes, as in the schematic
HBT_NX = 10
BASE_RES_W, BASE_RES_L = 8.0, 0.5
FEED_RES_W, FEED_RES_L = 1.0, 4.0
# The schematic's 5 ohm w=40u l=0.5u bypass resistor is drawn as two w=20u halves in parallel,
# which LVS merges back (w adds); rppd's resistance goes as 1/w at a fixed l, so the halves give the same 5 ohm.
DAMP_RES_W, DAMP_RES_L = 20.0, 0.5
BYPASS_W, BYPASS_L = 6.5, 6.5
DECAP_W, DECAP_L = 32.0, 25.0

# spacings and strap sizes, um
CLEAR = 0.5
BASE_BUS = 1.0
CB_STUB = 0.5
SPLIT_GAP = 0.5
DAMP_GAP = 0.4
DAMP_PAIR = 2.0
HEAD_WIDEN = 0.5
CROSS_STRAP = 1.0
PLANE_OVER = 1.0
TOP_ENCLOSURE = 0.3
COLLECTOR_SHEET = 3.0
COLLECTOR_STACK_W, COLLECTOR_STACK_H = 6.0, 3.0
AXIS_GAP = 2.0
DECAP_GAP = 1.6
DECAP_CLEAR = 0.6
TIE_GAP = 0.3
PORT_STUB = 0.5
INPUT_STUB = 2.0
INPUT_FEED_W = 4.0
VDD_STRAP = 12.0
VDD_PAD_W, VDD_PAD_H = 16.0, 3.5
VCAS_BUS = 1.0
VSS_PAD = 2.0
GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# via between each metal and the next: name, size, space, enclosure by the lower and by the upper metal
# Via1 to Via4 take the array space (V1.b1), since most of them sit in arrays of more than three by three.
VIAS = [("Via1", 0.19, 0.29, 0.05, 0.05), ("Via2", 0.19, 0.29, 0.05, 0.05), ("Via3", 0.19, 0.29, 0.05, 0.05),
        ("Via4", 0.19, 0.29, 0.05, 0.05), ("TopVia1", 0.42, 0.42, 0.1, 0.42), ("TopVia2", 0.9, 1.06, 0.5, 0.5)]
# A single row may take the plain space (V1.b), which fits more cuts on a collector strip.
VIA1_ROW = ("Via1", 0.19, 0.22, 0.05, 0.05)
CONTACT = ("Cont", 0.16, 0.18, 0.07, 0.07)


def snap(value):
    return round(value / GRID) * GRID


def load_library():
    if db.Library.library_by_name("SG13_dev"):
        return
    import pya  # noqa: F401  the kit's PCell code imports it
    kit = os.environ.get("KLAYOUT_PATH") or os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    python = os.path.join(kit.split(":")[0], "python")
    sys.path += [python, os.path.join(python, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401


def via_grid(via, x0, y0, x1, y1):
    """Columns and rows of a via array that fills a box with the via's enclosures."""
    name, size, space, below, above = via
    inset = max(below, above)
    pitch = size + space
    for lo, hi in ((x0, x1), (y0, y1)):
        if hi - lo < size + 2 * inset - 1e-9:
            raise ValueError(f"{name} does not fit in ({x0:g},{y0:g};{x1:g},{y1:g})")
    return (int((x1 - x0 - 2 * inset - size) / pitch + 1e-9) + 1,
            int((y1 - y0 - 2 * inset - size) / pitch + 1e-9) + 1)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("pa_stage")

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def box(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer(name)).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def vias(self, via, x0, y0, x1, y1):
        name, size, space, below, above = via
        pitch = size + space
        nx, ny = via_grid(via, x0, y0, x1, y1)
        left = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * pitch, bottom + j * pitch
                self.box(name, x, y, x + size, y + size)

    def stack(self, lower, upper, x0, y0, x1, y1):
        """Metal from lower to upper on one box, with every via between."""
        first, last = METALS.index(lower), METALS.index(upper)
        for metal in METALS[first:last + 1]:
            self.box(metal, x0, y0, x1, y1)
        for via in VIAS[first:last]:
            self.vias(via, x0, y0, x1, y1)

    def pcell(self, name, params, x, y, mirror=False):
        """Place a PCell with its origin at (x, y); a mirrored one turns about the vertical axis."""
        return self.place(name, params, db.DCplxTrans(1, 180 if mirror else 0, mirror, snap(x), snap(y)))

    def place(self, name, params, trans):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def label(self, text, metal, x, y, x0, y0, x1, y1):
        self.top.shapes(self.layer(metal, 2)).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
        self.top.shapes(self.layer(metal, 25)).insert(db.DText(text, snap(x), snap(y)))


def shapes_of(layout, cell, name):
    """Boxes of one layer of a PCell, in um, lowest first."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    return sorted((box.to_dtype(layout.dbu) for box in (polygon.bbox() for polygon in region.each())),
                  key=lambda box: (box.bottom, box.left))


def plan(layout):
    """Kit geometry of each PCell and the placement derived from it, in um."""
    g = types.SimpleNamespace()
    hbt = layout.create_cell("npn13G2", "SG13_dev", {"Nx": str(HBT_NX)})
    ring = db.Region(hbt.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).merged()
    ring = max(ring.each(), key=lambda polygon: polygon.area()).to_dtype(layout.dbu)
    outer, g.inner = ring.bbox(), db.DPolygon(list(ring.each_point_hole(0))).bbox()
    g.ring_width = g.inner.left - outer.left
    strips = [box for box in shapes_of(layout, hbt, "Metal1") if box.width() > 10]
    g.base_strip = min(strips, key=lambda box: box.bottom)
    g.collector_strip = max(strips, key=lambda box: box.top)
    g.emitter_strip = shapes_of(layout, hbt, "Metal2")[0]
    implant = hbt.dbbox()
    base_res = layout.create_cell("rppd", "SG13_dev", {"w": f"{BASE_RES_W}u", "l": f"{BASE_RES_L}u", "b": "0"})
    feed_res = layout.create_cell("rppd", "SG13_dev", {"w": f"{FEED_RES_W}u", "l": f"{FEED_RES_L}u", "b": "0"})
    g.base_ends, g.feed_ends = shapes_of(layout, base_res, "Metal1"), shapes_of(layout, feed_res, "Metal1")
    bypass = layout.create_cell("cmim", "SG13_dev", {"w": f"{BYPASS_W}u", "l": f"{BYPASS_L}u"})
    decap = layout.create_cell("cmim", "SG13_dev", {"w": f"{DECAP_W}u", "l": f"{DECAP_L}u"})
    g.bypass_box, g.decap_box = bypass.dbbox(), decap.dbbox()
    g.bypass_plate, g.decap_plate = shapes_of(layout, bypass, "TopMetal1")[0], shapes_of(layout, decap, "TopMetal1")[0]

    # vertical plan, CE origin at y = 0; the CB shares the CE's top ring row
    g.ce_y, g.cb_y = 0.0, outer.height() - g.ring_width
    g.base_bus = (g.ce_y + g.base_strip.top - BASE_BUS, g.ce_y + g.base_strip.top)
    g.cb_bus = (g.cb_y + g.base_strip.top - BASE_BUS, g.cb_y + g.base_strip.top)
    g.ground = (g.ce_y + outer.bottom, g.ce_y + g.emitter_strip.top + 0.13)
    g.res_y = g.ce_y + implant.bottom - CLEAR - base_res.dbbox().top

    # collector: one via row at the strip's upper edge, away from the CB emitter's Metal2, then a
    # Metal2 sheet over the strip that carries the ends' current to a stack in its middle
    via_top = g.cb_y + g.collector_strip.top - VIA1_ROW[3]
    g.landing = (via_top - VIA1_ROW[1] - VIA1_ROW[4], via_top + VIA1_ROW[4])
    g.sheet = (g.landing[0], g.landing[0] + COLLECTOR_SHEET)
    g.stack_y = (g.landing[0], g.landing[0] + COLLECTOR_STACK_H)
    g.top = g.stack_y[1] + PORT_STUB

    # horizontal plan for the right half, the left half its mirror image: the devices at the axis,
    # then the damping resistor right beside the split and the cascode-base feed outside it
    g.hbt_x = AXIS_GAP / 2 - outer.left
    g.ring_in, g.ring_out = g.hbt_x + outer.left, g.hbt_x + outer.right
    g.strip = (g.hbt_x + g.emitter_strip.left, g.hbt_x + g.emitter_strip.right)
    g.centre = (g.strip[0] + g.strip[1]) / 2
    g.stack_x = (g.centre - COLLECTOR_STACK_W / 2, g.centre + COLLECTOR_STACK_W / 2)
    g.cb_end = g.ring_out + CB_STUB
    g.byp_start = g.cb_end + SPLIT_GAP
    g.res_x = g.centre - BASE_RES_W / 2

    # damping resistor: two halves turned upright on each side of a shared cap_p column, the one
    # nearer the devices turned by 90 degrees and the outer one its mirror image
    damp = layout.create_cell("rppd", "SG13_dev", {"w": f"{DAMP_RES_W}u", "l": f"{DAMP_RES_L}u", "b": "0"})
    g.damp_box = damp.dbbox()
    low, high = shapes_of(layout, damp, "Metal1")
    first = g.byp_start + high.top + HEAD_WIDEN
    g.damp_x = (first, first + DAMP_PAIR)
    g.damp_y = (g.cb_bus[0] + g.cb_bus[1]) / 2 - DAMP_RES_W / 2
    g.heads_y = (g.damp_y + low.left, g.damp_y + low.right)
    g.byp_inner = (g.byp_start, g.damp_x[0] - high.bottom)
    g.column = (g.damp_x[0] - low.top, g.damp_x[1] + low.top)
    g.byp_outer = (g.damp_x[1] + high.bottom, g.damp_x[1] + high.top + HEAD_WIDEN)
    g.damp_right = max(g.byp_outer[1], g.damp_x[1] + g.damp_box.top)
    middle = (g.cb_bus[0] + g.cb_bus[1]) / 2
    g.cap_stack = (g.heads_y[0] + CROSS_STRAP + CLEAR, g.heads_y[1] - CROSS_STRAP - CLEAR)
    g.feed_x = g.damp_right + DAMP_GAP - feed_res.dbbox().left
    g.feed_right = g.feed_x + feed_res.dbbox().right
    g.feed_y = g.cb_bus[1] - g.feed_ends[-1].top

    # bypass over the devices' outer end and the split, its bottom plate clear of the cap_p column
    # on Metal5; a Metal5 plane over the base bus joins the plate to the ground band, so the loop
    # returns right above the bus
    g.bypass_x = g.column[0] - CLEAR - g.bypass_box.right
    g.bypass_y = middle - (g.bypass_box.top + g.bypass_box.bottom) / 2
    g.plane = (g.ground[1] - 0.1, g.cb_bus[1] + PLANE_OVER)

    # supply decoupling below the devices, one capacitor each side of the axis, fed from the
    # centre-tap landing by a strap down the axis; ground necks beside the base resistors
    g.port_bottom = g.res_y + g.base_ends[0].bottom - INPUT_STUB
    g.decap_x = DECAP_GAP / 2
    g.decap_y = g.port_bottom - DECAP_CLEAR - g.decap_box.top
    g.decap_top = g.decap_y + g.decap_box.top
    g.plate_top = g.decap_y + g.decap_plate.top
    g.bottom = g.decap_y + g.decap_box.bottom
    g.decap_edge = g.decap_x + g.decap_box.right
    g.necks = ((0.0, g.res_x - CLEAR), (g.res_x + BASE_RES_W + CLEAR, g.ring_out))

    # input: a stack on the base resistor's outer end up to TopMetal2, then down over the
    # decoupling to the bottom edge, where the interstage secondary's terminals are taken to sit
    g.input_x = (g.centre - INPUT_FEED_W / 2, g.centre + INPUT_FEED_W / 2)
    g.input_stack = (g.port_bottom, g.res_y + g.base_ends[0].top)

    # substrate ring rows: the CE's bottom row, the row the two devices share, the CB's top row
    g.rows = ((g.ce_y + outer.bottom, g.ce_y + g.inner.bottom), (g.ce_y + g.inner.top, g.cb_y + g.inner.bottom),
              (g.cb_y + g.inner.top, g.cb_y + outer.top))
    return g


def current_paths(g):
    """Where the current-density check reads each strap, via array and pin, with the current it carries.

    A "vias" item counts the cuts of one via layer inside a box; a "cut" item measures the drawn
    width of its metals along a line across the current. "current" names the average device
    currents (mA) that flow there and "share" the part of their sum that does.
    """
    items = []
    strip = g.strip[1] - g.strip[0]
    for side, sign in (("p", -1), ("n", 1)):
        def box(x0, y0, x1, y1):
            return [min(sign * x0, sign * x1), y0, max(sign * x0, sign * x1), y1]

        def line(x0, y0, x1, y1):
            return [sign * x0, y0, sign * x1, y1] if sign > 0 else [sign * x1, y0, sign * x0, y1]

        def vias(name, layer, area, current, share=1.0):
            items.append({"name": name, "kind": "vias", "layer": layer, "box": area, "current": current, "share": share})

        def cut(name, layers, across, current, share=1.0):
            items.append({"name": name, "kind": "cut", "layers": layers, "line": across, "current": current, "share": share})

        collector, mid, emitter = [f"ic_cb_{side}"], [f"ic_ce_{side}"], [f"ie_ce_{side}"]

        # collector feed, from the CB collector strip to the output port
        vias(f"out{side} Via1 row on the CB collector strip", "Via1",
             box(g.strip[0], g.landing[0], g.strip[1], g.landing[1]), collector)
        for end, edge in (("inner", g.stack_x[0] - 0.05), ("outer", g.stack_x[1] + 0.05)):
            arm = (edge - g.strip[0]) if end == "inner" else (g.strip[1] - edge)
            cut(f"out{side} Metal2 sheet at the stack's {end} side", ["Metal2"],
                line(edge, g.sheet[0] - 0.1, edge, g.sheet[1] + 0.1), collector, arm / strip)
        for via in ("Via2", "Via3", "Via4", "TopVia1", "TopVia2"):
            vias(f"out{side} {via} in the collector stack", via, box(g.stack_x[0], g.stack_y[0], g.stack_x[1], g.stack_y[1]),
                 collector)
        cut(f"out{side} port on TopMetal2", ["TopMetal2"], line(g.stack_x[0] - 1, g.top - 0.1, g.stack_x[1] + 1, g.top - 0.1),
            collector)

        # mid node, CE collector strip up to the CB emitter
        vias(f"mid{side} Via1 row on the CE collector strip", "Via1",
             box(g.strip[0], g.ce_y + g.collector_strip.bottom, g.strip[1], g.ce_y + g.collector_strip.top), mid)
        halfway = (g.ce_y + g.collector_strip.top + g.cb_y + g.emitter_strip.bottom) / 2
        cut(f"mid{side} Metal2 strap", ["Metal2"], line(g.strip[0] - 0.1, halfway, g.strip[1] + 0.1, halfway), mid)

        # CE emitters to the ground band and into the decoupling's bottom plate
        emitter_box = box(g.strip[0], g.ce_y + g.emitter_strip.bottom, g.strip[1], g.ce_y + g.emitter_strip.top)
        vias(f"gnd{side} Via2 on the CE emitter strip", "Via2", emitter_box, emitter)
        vias(f"gnd{side} Via3 on the CE emitter strip", "Via3", emitter_box, emitter)
        vias(f"gnd{side} Via4 from the band to Metal5", "Via4", box(g.ring_in, g.ground[0], g.ring_out, g.ground[1]), emitter)

        # bias feeds: the CE base current up the input stack, the CB base current along the
        # bypass node's strip and the base bus
        base = [f"ib_ce_{side}"]
        middle = (g.input_stack[0] + g.input_stack[1]) / 2
        cut(f"in{side} feed on TopMetal2", ["TopMetal2"], line(g.input_x[0] - 1, middle, g.input_x[1] + 1, middle), base)
        end = g.base_ends[0]
        for via in ("Via1", "Via2", "Via3", "Via4", "TopVia1"):
            vias(f"in{side} {via} in the input stack", via,
                 box(g.res_x + end.left, g.input_stack[0], g.res_x + end.right, g.input_stack[1]), base)
        vias(f"in{side} TopVia2 in the input stack", "TopVia2",
             box(g.input_x[0], g.input_stack[0], g.input_x[1], g.input_stack[1]), base)
        base = [f"ib_cb_{side}"]
        across = (g.cb_bus[0] - 0.1, g.cb_bus[1] + 0.1)
        split = (g.ring_out + g.cb_end) / 2
        cut(f"cb{side} Metal1 base bus at the cb port", ["Metal1"], line(split, across[0], split, across[1]), base)
        beside = (g.byp_outer[1] + g.feed_x + g.feed_ends[-1].left) / 2
        cut(f"byp{side} Metal1 strip from the feed", ["Metal1"], line(beside, across[0], beside, across[1]), base)

    # supply and ground pins of the whole stage
    # The centre tap lands on the vdd pad, and the chip's supply is taken to arrive there too, so
    # the pad, its strap and its vias into each plate are checked for the whole collector current.
    supply = ["ic_cb_p", "ic_cb_n"]
    ground = ["ie_ce_p", "ie_ce_n"]
    items.append({"name": "vdd pin and strap on TopMetal2", "kind": "cut", "layers": ["TopMetal2"],
                  "line": [-VDD_STRAP / 2 - 1, g.top - 0.1, VDD_STRAP / 2 + 1, g.top - 0.1], "current": supply, "share": 1.0})
    for side, sign in (("p", -1), ("n", 1)):
        plate = (g.decap_x + g.decap_plate.left, min(g.decap_x + g.decap_plate.right, VDD_PAD_W / 2))
        area = [min(sign * plate[0], sign * plate[1]), g.plate_top - VDD_PAD_H, max(sign * plate[0], sign * plate[1]),
                g.plate_top]
        items.append({"name": f"vdd TopVia2 onto the {side} plate", "kind": "vias", "layer": "TopVia2", "box": area,
                      "current": supply, "share": 0.5})
    necks = g.ground[0] - 0.5
    items.append({"name": "vss necks from the ground band down to the decoupling", "kind": "cut",
                  "layers": ["Metal3", "Metal4", "Metal5"], "line": [-g.ring_out - 1, necks, g.ring_out + 1, necks],
                  "current": ground, "share": 1.0})
    items.append({"name": "vss Via4 in the necks", "kind": "vias", "layer": "Via4",
                  "box": [-g.ring_out, g.decap_top - DECAP_CLEAR, g.ring_out, g.ground[0]], "current": ground, "share": 1.0})
    below = g.decap_top - 3.0
    items.append({"name": "vss down the decoupling's bottom plates", "kind": "cut", "layers": ["Metal5"],
                  "line": [-g.decap_edge - 1, below, g.decap_edge + 1, below], "current": ground, "share": 1.0})
    pin = g.bottom + VSS_PAD / 2
    items.append({"name": "vss pin on Metal5", "kind": "cut", "layers": ["Metal5"],
                  "line": [-g.decap_edge - 1, pin, g.decap_edge + 1, pin], "current": ground, "share": 1.0})
    items.append({"name": "vcas pin on Metal2", "kind": "cut", "layers": ["Metal2"],
                  "line": [0.0, g.bottom, 0.0, g.bottom + 2 * VCAS_BUS], "current": ["ib_cb_p", "ib_cb_n"], "share": 1.0})
    return items


def draw(output):
    load_library()
    d = Drawing()
    g = plan(d.layout)

    for side, sign in (("p", -1), ("n", 1)):
        def x(value):
            return sign * value

        def span(a, b):
            return min(x(a), x(b)), max(x(a), x(b))

        def box(name, x0, y0, x1, y1):
            left, right = span(x0, x1)
            d.box(name, left, y0, right, y1)

        def vias(via, x0, y0, x1, y1):
            left, right = span(x0, x1)
            d.vias(via, left, y0, right, y1)

        def stack(lower, upper, x0, y0, x1, y1):
            left, right = span(x0, x1)
            d.stack(lower, upper, left, y0, right, y1)

        mirror = sign < 0
        d.pcell("npn13G2", {"Nx": HBT_NX}, x(g.hbt_x), g.ce_y, mirror)
        d.pcell("npn13G2", {"Nx": HBT_NX}, x(g.hbt_x), g.cb_y, mirror)
        d.pcell("rppd", {"w": f"{BASE_RES_W}u", "l": f"{BASE_RES_L}u", "b": 0}, x(g.res_x), g.res_y, mirror)
        d.pcell("rppd", {"w": f"{FEED_RES_W}u", "l": f"{FEED_RES_L}u", "b": 0},
                x(g.feed_x), g.feed_y, mirror)
        d.pcell("cmim", {"w": f"{BYPASS_W}u", "l": f"{BYPASS_L}u"}, x(g.bypass_x), g.bypass_y, mirror)
        d.pcell("cmim", {"w": f"{DECAP_W}u", "l": f"{DECAP_L}u"}, x(g.decap_x), g.decap_y, mirror)
        damp = {"w": f"{DAMP_RES_W}u", "l": f"{DAMP_RES_L}u", "b": 0}
        d.place("rppd", damp, db.DCplxTrans(1, 90, mirror, x(g.damp_x[0]), g.damp_y))
        d.place("rppd", damp, db.DCplxTrans(1, 90, not mirror, x(g.damp_x[1]), g.damp_y))

        # CE base bus down to the series resistor
        box("Metal1", g.strip[0], g.base_bus[0], g.strip[1], g.base_bus[1])
        end = g.base_ends[-1]
        box("Metal1", g.res_x + end.left, g.res_y + end.bottom, g.res_x + end.right, g.base_bus[0] + 0.1)

        # input: stack on the resistor's outer end, then TopMetal2 down to the bottom edge
        end = g.base_ends[0]
        stack("Metal1", "TopMetal1", g.res_x + end.left, g.input_stack[0], g.res_x + end.right, g.input_stack[1])
        stack("TopMetal1", "TopMetal2", g.input_x[0], g.input_stack[0], g.input_x[1], g.input_stack[1])
        box("TopMetal2", g.input_x[0], g.bottom, g.input_x[1], g.input_stack[1])
        left, right = span(*g.input_x)
        d.label("in" + side, "TopMetal2", (left + right) / 2, g.bottom + 1.0, left, g.bottom, right, g.bottom + 2.0)

        # mid node: CE collector up to the CB emitter on Metal2
        via_row = (g.ce_y + g.collector_strip.bottom, g.ce_y + g.collector_strip.top)
        vias(VIA1_ROW, g.strip[0], via_row[0], g.strip[1], via_row[1])
        box("Metal2", g.strip[0], via_row[0] + 0.045, g.strip[1], g.cb_y + g.emitter_strip.bottom + 0.1)

        # CE emitters to the ground band
        stack("Metal2", "Metal4", g.strip[0], g.ce_y + g.emitter_strip.bottom, g.strip[1], g.ce_y + g.emitter_strip.top)
        # Via3 comes from the emitter stack; a second array over it would break the via spacing.
        for metal in ("Metal3", "Metal4", "Metal5"):
            box(metal, g.ring_in, g.ground[0], g.ring_out, g.ground[1])
        vias(VIAS[3], g.ring_in + TIE_GAP, g.ground[0], g.ring_out, g.ground[1])

        # substrate ring ties on the sides, below and above the CB base crossing
        for edge in (g.ring_in, g.ring_out - g.ring_width):
            for y0, y1 in ((g.ce_y + g.inner.bottom, g.cb_bus[0] - 0.3), (g.cb_bus[1] + 0.3, g.cb_y + g.inner.top)):
                box("Metal1", edge, y0, edge + g.ring_width, y1)
                vias(CONTACT, edge, y0, edge + g.ring_width, y1)
                vias(VIAS[0], edge, y0, edge + g.ring_width, y1)
            box("Metal2", edge, g.ce_y + g.inner.bottom, edge + g.ring_width, g.cb_y + g.inner.top)
            vias(VIAS[1], edge, g.ground[0] + 0.6, edge + g.ring_width, g.ground[1])

        # ties along the rows, joined to the side ties on Metal1
        # The bottom row stops short of the CE base feed, which crosses it on Metal1, and also
        # goes straight up into the ground band; the Metal2 mid strap and collector sheet cover
        # the other two rows, so these reach ground through the sides only.
        inner = (g.ring_in + g.ring_width, g.ring_out - g.ring_width)
        crossing = (g.res_x + g.base_ends[-1].left - TIE_GAP, g.res_x + g.base_ends[-1].right + TIE_GAP)
        bottom_row = g.rows[0]
        for x0, x1, start, stop in ((g.ring_in, crossing[0], inner[0], crossing[0]),
                                    (crossing[1], g.ring_out, crossing[1], inner[1])):
            box("Metal1", x0, bottom_row[0], x1, bottom_row[1])
            box("Metal2", x0, bottom_row[0], x1, bottom_row[1])
            vias(CONTACT, start, bottom_row[0], stop, bottom_row[1])
            vias(VIAS[0], start + TIE_GAP, bottom_row[0], stop - TIE_GAP, bottom_row[1])
            vias(VIAS[1], start + TIE_GAP, bottom_row[0], stop - TIE_GAP, bottom_row[1])
        for row in g.rows[1:]:
            box("Metal1", g.ring_in, row[0], g.ring_out, row[1])
            vias(CONTACT, inner[0], row[0], inner[1], row[1])

        # CB base bus, ending in the cb port just outside the ring
        box("Metal1", g.hbt_x + g.base_strip.left, g.cb_bus[0], g.cb_end, g.cb_bus[1])
        left, right = span(g.strip[1], g.cb_end)
        d.label("cb_" + side, "Metal1", (left + right) / 2, (g.cb_bus[0] + g.cb_bus[1]) / 2, left, g.cb_bus[0], right,
                g.cb_bus[1])

        # bypass node: the byp port on the inner head, the damping resistor's two outer heads and
        # the feed's top end
        # The gap to the cb port is left for the level above, which joins the two through the
        # path's estimate, so that extraction keeps the bus and the stack apart from the bypass.
        box("Metal1", g.byp_start, g.cb_bus[0], g.byp_inner[1], g.cb_bus[1])
        end = g.feed_ends[-1]
        box("Metal1", g.byp_outer[0], g.cb_bus[0], g.feed_x + end.right, g.cb_bus[1])
        left, right = span(*g.byp_inner)
        d.label("byp_" + side, "Metal1", (left + right) / 2, g.heads_y[1] - 0.5, left, g.heads_y[1] - 1.0, right,
                g.heads_y[1])
        for head in (g.byp_inner, g.byp_outer):
            box("Metal1", head[0], g.heads_y[0], head[1], g.heads_y[1])
            box("Metal2", head[0], g.heads_y[0], head[1], g.heads_y[1])
            vias(VIAS[0], head[0], g.heads_y[0], head[1], g.heads_y[1])
        for y0, y1 in ((g.heads_y[0], g.heads_y[0] + CROSS_STRAP), (g.heads_y[1] - CROSS_STRAP, g.heads_y[1])):
            box("Metal2", g.byp_inner[0], y0, g.byp_outer[1], y1)

        # cap_p: the shared inner heads, a stack up to TopMetal1 and on to the bypass's top plate
        box("Metal1", g.column[0], g.heads_y[0], g.column[1], g.heads_y[1])
        for metal in METALS[1:5]:
            box(metal, g.column[0], g.cap_stack[0], g.column[1], g.cap_stack[1])
        for via in VIAS[:4]:
            vias(via, g.column[0], g.cap_stack[0], g.column[1], g.cap_stack[1])
        vias(VIAS[4], g.column[0], g.cap_stack[0], g.column[1], g.cap_stack[1])
        box("TopMetal1", g.bypass_x + g.bypass_plate.right - 1.0, g.cap_stack[0], g.column[1] + TOP_ENCLOSURE,
            g.cap_stack[1])

        # bypass ground: a Metal5 plane from the band up over the base bus and out to the plate
        # Metal5 keeps the plane 2.6 um above the mid node's Metal2 strap, which it covers.
        box("Metal5", g.ring_in, g.plane[0], g.bypass_x + g.bypass_box.left + 0.1, g.plane[1])

        # feed down to the vcas bus on Metal2
        end = g.feed_ends[0]
        box("Metal1", g.feed_x + end.left, g.feed_y + end.bottom - 0.8, g.feed_x + end.right, g.feed_y + end.top)
        vias(VIAS[0], g.feed_x + end.left, g.feed_y + end.bottom - 0.8, g.feed_x + end.right, g.feed_y + end.bottom - 0.1)
        box("Metal2", g.feed_x + end.left, g.bottom + VCAS_BUS / 2, g.feed_x + end.right, g.feed_y + end.bottom - 0.1)
        box("Metal2", 0, g.bottom + VCAS_BUS / 2, g.feed_x + end.right, g.bottom + 1.5 * VCAS_BUS)

        # ground band across the axis, and the outer neck down into the decoupling's bottom plate
        for metal in ("Metal3", "Metal4", "Metal5"):
            box(metal, 0, g.ground[0], g.ring_in + g.ring_width, g.ground[1])
            box(metal, g.necks[1][0], g.decap_top - DECAP_CLEAR, g.necks[1][1], g.ground[0] + 0.1)
        vias(VIAS[2], g.necks[1][0], g.decap_top - DECAP_CLEAR, g.necks[1][1], g.ground[0] - TIE_GAP)
        vias(VIAS[3], g.necks[1][0], g.decap_top - DECAP_CLEAR, g.necks[1][1], g.ground[0] - TIE_GAP)

        # collector: Via1 along the whole strip, so no current runs along the narrow Metal1 strip
        # A stack over the whole strip doubled the collector's wiring capacitance, so the sheet
        # carries the ends' current to a stack in the middle instead.
        vias(VIA1_ROW, g.strip[0], g.landing[0], g.strip[1], g.landing[1])
        box("Metal2", g.strip[0], g.sheet[0], g.strip[1], g.sheet[1])
        stack("Metal2", "TopMetal2", g.stack_x[0], g.stack_y[0], g.stack_x[1], g.stack_y[1])
        box("TopMetal2", g.stack_x[0], g.stack_y[1], g.stack_x[1], g.top)
        left, right = span(*g.stack_x)
        d.label("out" + side, "TopMetal2", (left + right) / 2, g.top - 1.0, left, g.top - 2.0, right, g.top)

        # supply pad onto the decoupling's top plate
        plate = (g.decap_x + g.decap_plate.left, g.decap_x + g.decap_plate.right)
        vias(VIAS[5], plate[0], g.plate_top - VDD_PAD_H, min(plate[1], VDD_PAD_W / 2), g.plate_top)

    # the two bottom plates joined across the axis, and the inner neck from the ground band
    d.box("Metal5", -g.decap_x - 0.1, g.bottom, g.decap_x + 0.1, g.decap_top)
    neck = g.necks[0][1]
    for metal in ("Metal3", "Metal4", "Metal5"):
        d.box(metal, -neck, g.decap_top - DECAP_CLEAR, neck, g.ground[0] + 0.1)
    d.vias(VIAS[2], -neck, g.decap_top - DECAP_CLEAR, neck, g.ground[0] - TIE_GAP)
    d.vias(VIAS[3], -neck, g.decap_top - DECAP_CLEAR, neck, g.ground[0] - TIE_GAP)

    # vdd pad at the top edge, the centre-tap landing, and its strap down the axis to both top plates
    d.box("TopMetal2", -VDD_STRAP / 2, g.plate_top - VDD_PAD_H, VDD_STRAP / 2, g.top)
    d.box("TopMetal2", -VDD_PAD_W / 2, g.plate_top - VDD_PAD_H, VDD_PAD_W / 2, g.plate_top)
    d.label("vdd", "TopMetal2", 0, g.top - 1.0, -VDD_STRAP / 2, g.top - 2.0, VDD_STRAP / 2, g.top)

    # vcas and vss ports at the bottom edge
    d.label("vcas", "Metal2", 0, g.bottom + VCAS_BUS, -0.5, g.bottom + VCAS_BUS / 2, 0.5, g.bottom + 1.5 * VCAS_BUS)
    edge = g.decap_edge
    d.label("vss", "Metal5", VDD_PAD_W, g.bottom + VSS_PAD / 2, -edge, g.bottom, edge, g.bottom + VSS_PAD)

    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    d.layout.write(output)
    with open(os.path.splitext(output)[0] + ".paths.json", "w") as paths:
        json.dump({"cell": "pa_stage", "items": current_paths(g)}, paths, indent=1)
    print(f"pa_stage: {d.top.dbbox().width():.2f} x {d.top.dbbox().height():.2f} um -> {output}")


# klayout -rd output=FILE sets output; plain Python takes it as the first argument
if __name__ == "__main__":
    if "output" not in globals():
        output = sys.argv[1] if len(sys.argv) > 1 and "klayout" not in os.path.basename(sys.argv[0]) else "build/gds/pa_stage.gds"
    draw(output)
