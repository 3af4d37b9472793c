# Lead and return-loop inductance of the drawn stage, from partial self and mutual inductances
# Run: $PYTHON_EXE layout/return_inductance.py
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

MU0 = 4e-7 * math.pi
AXES = "xyz"

# bottom and thickness of each conductor, um (the kit's 2.5D stack)
STACK = {
    "Metal1": (1.04, 0.42), "Metal2": (2.0, 0.49), "Metal3": (3.03, 0.49), "Metal4": (4.06, 0.49),
    "Metal5": (5.09, 0.49), "TopMetal1": (6.43, 2.0), "TopMetal2": (11.23, 3.0),
}
# sheet resistance, ohm/sq, and resistance of one via, ohm (the kit's typical extraction corner)
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
VIA_OHM = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

# the device stack between the emitter strip and the collector strip, as one conductor
DEVICE_Z, DEVICE_T = 0.4, 1.6

# collection along the 18.5 um strips, in this many parallel paths a side
PICKUPS = 6

# filaments across each side of a cross-section, at most; geometric mean distance of a rectangle over w + t
FILAMENTS = 16
GMD_RECTANGLE = 0.2235


def centre(layer):
    bottom, thickness = STACK[layer]
    return bottom + thickness / 2


def span(lower, upper):
    """Centre and height of the metals from lower to upper, taken as one conductor."""
    bottom = STACK[lower][0]
    top = STACK[upper][0] + STACK[upper][1]
    return (bottom + top) / 2, top - bottom


def positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, got {value!r}")


def bar_self(length, width, thickness):
    """Partial self-inductance of a straight rectangular bar (Ruehli; Grover's GMD form), H, sizes in um.

    Good to about 1% where the bar is several times longer than its width plus thickness.
    """
    for name, value in (("length", length), ("width", width), ("thickness", thickness)):
        positive(name, value)
    length, size = length * 1e-6, (width + thickness) * 1e-6
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / size) + 0.5 + GMD_RECTANGLE * size / length)


def _primitive(u, d):
    return u * np.arcsinh(u / d) - np.sqrt(u * u + d * d)


def filament_mutual(start1, end1, start2, end2, distance):
    """Mutual inductance of two parallel filaments along one axis (Neumann's integral in closed form), H.

    Filament 1 runs from start1 to end1 and filament 2 from start2 to end2, both in um and in the
    same sense when end > start; they lie `distance` um apart. Arrays broadcast.
    """
    start1, end1, start2, end2, distance = (np.asarray(value, dtype=float) for value in (start1, end1, start2, end2, distance))
    if np.any(distance <= 0) or not np.all(np.isfinite(distance)):
        raise ValueError("filament distance must be positive")
    value = (_primitive(end1 - start2, distance) - _primitive(end1 - end2, distance)
             - _primitive(start1 - start2, distance) + _primitive(start1 - end2, distance))
    return MU0 / (4 * math.pi) * value * 1e-6


@dataclass(frozen=True)
class Bar:
    """A straight conductor carrying `current` (a fraction of the loop's) from start to end along `axis`.

    `across` is the centre of its cross-section in the two other axes (in xyz order) and `size` the
    cross-section's extent in those axes, all in um.
    """
    name: str
    axis: str
    start: float
    end: float
    across: tuple
    size: tuple
    current: float = 1.0

    def __post_init__(self):
        if self.axis not in AXES:
            raise ValueError(f"{self.name}: axis must be one of x, y, z, got {self.axis!r}")
        positive(f"{self.name}: length", abs(self.end - self.start))
        for value in self.size:
            positive(f"{self.name}: cross-section", value)

    @property
    def length(self):
        return abs(self.end - self.start)

    def filaments(self):
        """Cross-section split into nearly square parts: their centres and the size of one part."""
        base = min(self.size)
        counts = [max(1, min(FILAMENTS, round(2 * extent / base))) for extent in self.size]
        offsets = [(np.arange(count) + 0.5) / count - 0.5 for count in counts]
        first, second = np.meshgrid(self.across[0] + offsets[0] * self.size[0],
                                    self.across[1] + offsets[1] * self.size[1], indexing="ij")
        return first.ravel(), second.ravel(), (self.size[0] / counts[0], self.size[1] / counts[1])


def partial(bar1, bar2):
    """Partial mutual inductance of two bars for unit currents in their own senses, H (self when equal).

    Each cross-section is split into filaments carrying equal current. A filament's own term, and
    a pair of filaments on one line (bars that continue or overlap each other), take the part's
    geometric mean distance instead of zero.
    """
    if bar1.axis != bar2.axis:
        return 0.0
    direction = math.copysign(1, bar1.end - bar1.start) * math.copysign(1, bar2.end - bar2.start)
    a1, b1 = sorted((bar1.start, bar1.end))
    a2, b2 = sorted((bar2.start, bar2.end))
    first1, second1, part1 = bar1.filaments()
    first2, second2, part2 = bar2.filaments()
    distance = np.hypot(first1[:, None] - first2[None, :], second1[:, None] - second2[None, :])
    floor = GMD_RECTANGLE * (max(part1) + min(part1) + max(part2) + min(part2)) / 2
    mutual = filament_mutual(a1, b1, a2, b2, np.maximum(distance, floor))
    if bar1 is bar2:
        np.fill_diagonal(mutual, bar_self(bar1.length, *part1))
    return direction * float(mutual.mean())


def inductance(bars, others=None):
    """Sum of the partial inductances of bars weighted by their currents, H.

    With `others`, the mutual inductance between the two sets, each bar still weighted by its current.
    """
    if others is None:
        return sum(first.current * second.current * partial(first, second) for first in bars for second in bars)
    return sum(first.current * second.current * partial(first, second) for first in bars for second in others)


def rectangle_loop(width, height, side):
    """Four bars of square cross-section `side` around a width x height rectangle (centre lines), um."""
    return [
        Bar("bottom", "x", 0, width, (0, 0), (side, side)),
        Bar("right", "y", 0, height, (width, 0), (side, side)),
        Bar("top", "x", width, 0, (height, 0), (side, side)),
        Bar("left", "y", height, 0, (0, 0), (side, side)),
    ]


def mirrored(bars):
    """The same path in the left half: x turned about the axis."""
    result = []
    for bar in bars:
        if bar.axis == "x":
            result.append(Bar(bar.name, "x", -bar.start, -bar.end, bar.across, bar.size, bar.current))
        else:
            result.append(Bar(bar.name, bar.axis, bar.start, bar.end, (-bar.across[0], bar.across[1]), bar.size, bar.current))
    return result


def stage_paths(g, stack_w, stack_h):
    """Lead and return paths of the right half of the stage for a unit common-mode current a side.

    The loop runs from the primary's terminal down into the collector, through the devices to the
    emitters, along the ground band into the decoupling and up to the centre-tap landing.
    """
    strip = g.strip[1] - g.strip[0]
    part = strip / PICKUPS
    pickups = [g.strip[0] + (index + 0.5) * part for index in range(PICKUPS)]
    stack_y = (g.stack_y[0] + g.stack_y[1]) / 2
    sheet_y = (g.sheet[0] + g.sheet[1]) / 2
    row_y = (g.landing[0] + g.landing[1]) / 2
    tm2_z, tm2_t = centre("TopMetal2"), STACK["TopMetal2"][1]
    m2_z, m2_t = centre("Metal2"), STACK["Metal2"][1]
    m1_z = centre("Metal1")

    # lead: port at the top edge, down the stack, out along the Metal2 sheet to the via row
    lead = [
        Bar("lead TopMetal2", "y", g.top, stack_y, (g.centre, tm2_z), (stack_w, tm2_t)),
        Bar("lead stack", "z", tm2_z, m2_z, (g.centre, stack_y), (stack_w, stack_h)),
    ]
    for index, x in enumerate(pickups):
        if abs(x - g.centre) > 1e-6:
            lead.append(Bar(f"lead sheet {index}", "x", g.centre, x, (sheet_y, m2_z),
                            (g.sheet[1] - g.sheet[0], m2_t), 1 / PICKUPS))
        lead.append(Bar(f"lead Via1 {index}", "z", m2_z, m1_z, (x, row_y), (part, g.landing[1] - g.landing[0]), 1 / PICKUPS))

    # devices: collector strip down through the CB, the mid strap and the CE to the emitter strip
    collector_y = g.cb_y + (g.collector_strip.bottom + g.collector_strip.top) / 2
    emitter_y = g.ce_y + (g.emitter_strip.bottom + g.emitter_strip.top) / 2
    device = [Bar(f"device {index}", "y", collector_y, emitter_y, (x, DEVICE_Z), (part, DEVICE_T), 1 / PICKUPS)
              for index, x in enumerate(pickups)]

    # emitters up into the ground band, along it to the nearer neck and down into the bottom plate
    band_z, band_t = span("Metal3", "Metal5")
    band_y, band_w = (g.ground[0] + g.ground[1]) / 2, g.ground[1] - g.ground[0]
    plates_z, plates_t = span("Metal5", "TopMetal1")
    tm1_z = centre("TopMetal1")
    via_x0 = g.decap_x + g.decap_plate.left
    via_x1 = min(g.decap_x + g.decap_plate.right, g.vdd_pad_w / 2)
    via_x, via_y = (via_x0 + via_x1) / 2, g.plate_top - g.vdd_pad_h / 2
    neck_y = g.decap_top - g.decap_clear
    ground = []
    for index, x in enumerate(pickups):
        neck = g.necks[0] if x < g.centre else g.necks[1]
        neck_x, neck_w = (neck[0] + neck[1]) / 2, neck[1] - neck[0]
        share = 1 / PICKUPS
        ground.append(Bar(f"emitter stack {index}", "z", m2_z, band_z, (x, emitter_y), (part, g.emitter_strip.height()),
                          share))
        if abs(x - neck_x) > 0.1:
            ground.append(Bar(f"ground band {index}", "x", x, neck_x, (band_y, band_z), (band_w, band_t), share))
        ground += [
            Bar(f"ground neck {index}", "y", band_y, neck_y, (neck_x, band_z), (neck_w, band_t), share),
            Bar(f"decoupling plates {index}", "y", neck_y, via_y, (neck_x, plates_z), (neck_w, plates_t), share),
        ]
        if abs(neck_x - via_x) > 1.0:
            ground.append(Bar(f"plates to the pad vias {index}", "x", neck_x, via_x, (via_y, plates_z),
                              (g.vdd_pad_h, plates_t), share))

    # pad vias onto TopMetal2, and the strap up the axis to the centre-tap landing
    # Both halves share the strap, so each half's copy carries only that half's current.
    strap_z, strap_t = centre("TopMetal2"), STACK["TopMetal2"][1]
    decoupling = [
        Bar("pad TopVia2", "z", tm1_z, strap_z, (via_x, via_y), (via_x1 - via_x0, g.vdd_pad_h)),
        Bar("pad to the strap", "x", via_x, g.vdd_strap / 4, (via_y, strap_z), (g.vdd_pad_h, strap_t)),
        Bar("strap to the centre tap", "y", via_y, g.top, (0.0, strap_z), (g.vdd_strap, strap_t)),
    ]
    return lead, device + ground + decoupling


def mean(pair):
    return (pair[0] + pair[1]) / 2


def rising(name, *values):
    """Refuse a plan whose coordinates along a path do not rise in the order given."""
    for value in values:
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"{name}: {value!r} is not a coordinate")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ValueError(f"{name}: expected rising coordinates, got {values}")


def bypass_loop(g):
    """Loop of the right half's CB base current through its bypass, for a unit current.

    Out along the base bus from even pickups on the base strip, across the split between the cb
    and byp ports, through the two damping halves into the cap_p column, up its stack and back
    along TopMetal1 into the bypass, which sits over the devices' outer end, through the
    capacitor, back along the Metal5 plane over the base bus, down the plane to the CE emitters
    and up through the devices to the CB base.
    """
    plate_left, plate_right = g.bypass_x + g.bypass_plate.left, g.bypass_x + g.bypass_plate.right
    plate_bottom, plate_top = g.bypass_y + g.bypass_plate.bottom, g.bypass_y + g.bypass_plate.top
    rising("bypass path along x", g.strip[0], g.strip[1], g.cb_end, g.byp_start, g.byp_inner[1], g.column[0],
           g.column[1], g.byp_outer[0], g.byp_outer[1])
    rising("bypass plate along x", g.strip[0], plate_left, plate_right, g.column[0])
    rising("bypass path along y", g.ground[0], g.plane[0], g.ground[1], g.cb_bus[0], g.cb_bus[1], g.plane[1])
    rising("damping heads", g.heads_y[0], g.cap_stack[0], g.cap_stack[1], g.heads_y[1])
    rising("bypass plate", plate_bottom, plate_top)

    part = (g.strip[1] - g.strip[0]) / PICKUPS
    pickups = [g.strip[0] + (index + 0.5) * part for index in range(PICKUPS)]
    share = 1 / PICKUPS
    m1_z, m1_t = centre("Metal1"), STACK["Metal1"][1]
    m2_z, m2_t = centre("Metal2"), STACK["Metal2"][1]
    m5_z, m5_t = centre("Metal5"), STACK["Metal5"][1]
    tm1_z, tm1_t = centre("TopMetal1"), STACK["TopMetal1"][1]
    heads_z, heads_t = span("Metal1", "Metal2")
    bus_y, bus_w = mean(g.cb_bus), g.cb_bus[1] - g.cb_bus[0]
    base_y = g.cb_y + mean((g.base_strip.bottom, g.base_strip.top))
    emitter_y = g.ce_y + mean((g.emitter_strip.bottom, g.emitter_strip.top))
    inner_x, outer_x, column_x = mean(g.byp_inner), mean(g.byp_outer), mean(g.column)
    height = g.heads_y[1] - g.heads_y[0]
    strap_w = g.strap
    straps = (g.heads_y[0] + strap_w / 2, g.heads_y[1] - strap_w / 2)
    stack_y, stack_h = mean(g.cap_stack), g.cap_stack[1] - g.cap_stack[0]
    plate_x, plate_y = mean((plate_left, plate_right)), mean((plate_bottom, plate_top))
    plate_w, plate_h = plate_right - plate_left, plate_top - plate_bottom
    # The plane's return is taken as a strip centred over the bus, as wide as the plane reaches above it.
    return_w = 2 * (g.plane[1] - bus_y)

    # base bus out to the inner head, the split taken as bridged on Metal1 above the cell
    bars = [Bar(f"base bus {index}", "x", x, inner_x, (bus_y, m1_z), (bus_w, m1_t), share)
            for index, x in enumerate(pickups)]

    # the inner half straight into the column; the outer half's current round through the
    # heads and the Metal2 straps at both ends
    bars.append(Bar("inner damping half", "x", inner_x, column_x, (bus_y, m1_z), (height, m1_t), 0.5))
    for end, strap_y in zip(("lower", "upper"), straps):
        head_w = g.byp_inner[1] - g.byp_inner[0]
        bars += [
            Bar(f"inner head to the {end} strap", "y", bus_y, strap_y, (inner_x, heads_z), (head_w, heads_t), 0.25),
            Bar(f"{end} strap", "x", inner_x, outer_x, (strap_y, m2_z), (strap_w, m2_t), 0.25),
            Bar(f"outer head from the {end} strap", "y", strap_y, bus_y, (outer_x, heads_z),
                (g.byp_outer[1] - g.byp_outer[0], heads_t), 0.25),
        ]
    bars.append(Bar("outer damping half", "x", outer_x, column_x, (bus_y, m1_z), (height, m1_t), 0.5))

    # cap_p column up to TopMetal1 and back into the bypass
    if abs(stack_y - bus_y) > 0.1:
        bars.append(Bar("column", "y", bus_y, stack_y, (column_x, m1_z), (g.column[1] - g.column[0], m1_t)))
    bars += [
        Bar("cap_p stack", "z", m1_z, tm1_z, (column_x, stack_y), (g.column[1] - g.column[0], stack_h)),
        Bar("TopMetal1 to the bypass", "x", column_x, plate_right, (stack_y, tm1_z), (stack_h, tm1_t)),
        Bar("bypass top plate", "x", plate_right, plate_x, (plate_y, tm1_z), (plate_h, tm1_t)),
        Bar("bypass", "z", tm1_z, m5_z, (plate_x, plate_y), (plate_w, plate_h)),
    ]
    if abs(plate_y - bus_y) > 0.1:
        bars.append(Bar("bypass bottom plate", "y", plate_y, bus_y, (plate_x, m5_z), (plate_w, m5_t)))

    # back along the plane over the bus, down it to the CE emitters, up through the devices
    for index, x in enumerate(pickups):
        if abs(plate_x - x) > 0.1:
            bars.append(Bar(f"plane over the bus {index}", "x", plate_x, x, (bus_y, m5_z), (return_w, m5_t), share))
        bars += [
            Bar(f"plane down to the band {index}", "y", bus_y, emitter_y, (x, m5_z), (part, m5_t), share),
            Bar(f"emitter stack {index}", "z", m5_z, m2_z, (x, emitter_y), (part, g.emitter_strip.height()), share),
            Bar(f"devices {index}", "y", emitter_y, base_y, (x, DEVICE_Z), (part, DEVICE_T), share),
        ]
    return bars


def input_feed(g):
    """Right half's input feed for a unit current: from the secondary's terminal at the bottom edge up
    the TopMetal2 strip, then down the stack onto the base resistor's outer end."""
    rising("input feed along y", g.bottom, g.input_stack[0], g.input_stack[1])
    rising("input feed along x", g.input_x[0], g.input_x[1])
    tm2_z, tm2_t = centre("TopMetal2"), STACK["TopMetal2"][1]
    m1_z = centre("Metal1")
    x, width = mean(g.input_x), g.input_x[1] - g.input_x[0]
    stack_y, stack_h = mean(g.input_stack), g.input_stack[1] - g.input_stack[0]
    return [
        Bar("feed on TopMetal2", "y", g.bottom, stack_y, (x, tm2_z), (width, tm2_t)),
        Bar("input stack", "z", tm2_z, m1_z, (x, stack_y), (width, stack_h)),
    ]


def via_array_ohm(cuts, via, *area):
    """Resistance of one via array, with `cuts(via, x0, y0, x1, y1)` giving its drawn cut count."""
    count = cuts(via, *area)
    if not (isinstance(count, int) and count > 0):
        raise ValueError(f"{via}: {count!r} cuts in {area}")
    return VIA_OHM[via] / count


def bypass_resistance(g, cuts):
    """DC resistance of the bypass loop outside the damping resistor and the capacitor, ohm.

    `cuts(via, x0, y0, x1, y1)` gives the number of cuts of one via array in a box, as drawn.
    """
    bus_w = g.cb_bus[1] - g.cb_bus[0]
    strip = g.strip[1] - g.strip[0]
    # a strip that collects evenly along its length has a third of its end-to-end resistance
    bus = SHEET["Metal1"] * (strip / 3 + g.byp_inner[0] - g.strip[1]) / bus_w
    # The outer half's current also runs up a head, along a strap and down the other head; with
    # two equal halves that adds a quarter of the detour.
    heads = 1 / (1 / SHEET["Metal1"] + 1 / SHEET["Metal2"])
    half_height = (g.heads_y[1] - g.heads_y[0]) / 2
    detour = (heads * half_height / (g.byp_inner[1] - g.byp_inner[0])
              + SHEET["Metal2"] * (mean(g.byp_outer) - mean(g.byp_inner)) / g.strap
              + heads * half_height / (g.byp_outer[1] - g.byp_outer[0])) / 2
    column = (g.column[0], g.cap_stack[0], g.column[1], g.cap_stack[1])
    stack = sum(via_array_ohm(cuts, via, *column) for via in ("Via1", "Via2", "Via3", "Via4", "TopVia1"))
    plate_right = g.bypass_x + g.bypass_plate.right
    link = SHEET["TopMetal1"] * (mean(g.column) - plate_right) / (g.cap_stack[1] - g.cap_stack[0])
    # the plane back over the bus, then down across the whole strip's width into the band
    plate_x = g.bypass_x + mean((g.bypass_plate.left, g.bypass_plate.right))
    plane = SHEET["Metal5"] * ((plate_x - g.strip[1] + strip / 3) / (g.plane[1] - g.plane[0])
                               + (mean(g.cb_bus) - g.ground[1]) / strip)
    band = via_array_ohm(cuts, "Via4", g.ring_in + g.tie_gap, g.ground[0], g.ring_out, g.ground[1])
    emitter = (g.strip[0], g.ce_y + g.emitter_strip.bottom, g.strip[1], g.ce_y + g.emitter_strip.top)
    emitters = sum(via_array_ohm(cuts, via, *emitter) for via in ("Via2", "Via3"))
    return bus + detour / 4 + stack + link + plane + band + emitters


def feed_resistance(g, head, cuts):
    """DC resistance of the input feed, ohm: the TopMetal2 strip and the stack's via arrays.

    `head` is the base resistor's outer end (x0, x1), which the stack covers up to TopMetal1.
    """
    width = g.input_x[1] - g.input_x[0]
    strip = SHEET["TopMetal2"] * (mean(g.input_stack) - g.bottom) / width
    lower = (head[0], g.input_stack[0], head[1], g.input_stack[1])
    upper = (g.input_x[0], g.input_stack[0], g.input_x[1], g.input_stack[1])
    return (strip + sum(via_array_ohm(cuts, via, *lower) for via in ("Via1", "Via2", "Via3", "Via4", "TopVia1"))
            + via_array_ohm(cuts, "TopVia2", *upper))


def estimate():
    # KLayout is only needed for the drawn geometry, so the formulas above import without it.
    import klayout.db as db

    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import pa_stage

    pa_stage.load_library()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    g = pa_stage.plan(layout)
    g.vdd_pad_w, g.vdd_pad_h, g.vdd_strap = pa_stage.VDD_PAD_W, pa_stage.VDD_PAD_H, pa_stage.VDD_STRAP
    g.decap_clear = pa_stage.DECAP_CLEAR
    g.strap, g.tie_gap = pa_stage.CROSS_STRAP, pa_stage.TIE_GAP
    lead_n, rest_n = stage_paths(g, pa_stage.COLLECTOR_STACK_W, pa_stage.COLLECTOR_STACK_H)
    lead_p, rest_p = mirrored(lead_n), mirrored(rest_n)

    l_lead = inductance(lead_n)
    m_lead = inductance(lead_n, lead_p)
    k_lead = m_lead / l_lead

    # Common mode: half the loop current in each side. The leads are in the netlist with their
    # coupling, so their share comes off the loop and the rest is the centre-tap path's l_ret.
    half = [Bar(bar.name, bar.axis, bar.start, bar.end, bar.across, bar.size, bar.current / 2)
            for bar in lead_n + rest_n + lead_p + rest_p]
    l_loop = inductance(half)
    l_ret = l_loop - (l_lead + m_lead) / 2

    # differential current from one emitter strip to the other through the ground band alone
    band_z, band_t = span("Metal3", "Metal5")
    band_y, band_w = (g.ground[0] + g.ground[1]) / 2, g.ground[1] - g.ground[0]
    strip = g.strip[1] - g.strip[0]
    band_n = [Bar(f"band {index}", "x", g.strip[0] + (index + 0.5) * strip / PICKUPS, 0.0, (band_y, band_z),
                  (band_w, band_t), 1 / PICKUPS) for index in range(PICKUPS)]
    band_p = [Bar(bar.name, "x", -bar.end, -bar.start, bar.across, bar.size, bar.current) for bar in band_n]
    l_band = inductance(band_n + band_p)

    # DC resistances of the same paths, from sheet resistances and via counts
    def array(via, x0, y0, x1, y1):
        columns, rows = pa_stage.via_grid(via, x0, y0, x1, y1)
        return VIA_OHM[via[0]] / (columns * rows)

    stack_box = (g.stack_x[0], g.stack_y[0], g.stack_x[1], g.stack_y[1])
    arm = (g.strip[1] - g.strip[0] - pa_stage.COLLECTOR_STACK_W) / 2
    r_lead = (SHEET["TopMetal2"] * (g.top - (g.stack_y[0] + g.stack_y[1]) / 2) / pa_stage.COLLECTOR_STACK_W
              + sum(array(via, *stack_box) for via in pa_stage.VIAS[1:])
              # an arm that collects evenly along its length has a third of its end-to-end resistance
              + SHEET["Metal2"] * arm / (3 * (g.sheet[1] - g.sheet[0])) / 2
              + array(pa_stage.VIA1_ROW, g.strip[0], g.landing[0], g.strip[1], g.landing[1]))
    plate = g.decap_x + g.decap_plate.left, min(g.decap_x + g.decap_plate.right, pa_stage.VDD_PAD_W / 2)
    band = SHEET["Metal3"] / 3
    necks = sum(neck[1] - neck[0] for neck in g.necks)
    via_y = g.plate_top - pa_stage.VDD_PAD_H / 2
    r_strap = SHEET["TopMetal2"] * (g.top - via_y) / pa_stage.VDD_STRAP
    r_side = (array(pa_stage.VIAS[5], plate[0], g.plate_top - pa_stage.VDD_PAD_H, plate[1], g.plate_top)
              + band * ((g.ground[0] + g.ground[1]) / 2 - (g.decap_top - pa_stage.DECAP_CLEAR)) / necks
              + array(pa_stage.VIAS[3], g.ring_in, g.ground[0], g.ring_out, g.ground[1])
              + sum(array(via, g.strip[0], g.emitter_strip.bottom, g.strip[1], g.emitter_strip.top)
                    for via in pa_stage.VIAS[1:3]))
    r_ret = r_strap + r_side / 2

    # cascode-base loop through the bypass, and the input feed
    loop_n = bypass_loop(g)
    l_cb = inductance(loop_n)
    m_cb = inductance(loop_n, mirrored(loop_n))
    feed_n = input_feed(g)
    l_feed = inductance(feed_n)
    m_feed = inductance(feed_n, mirrored(feed_n))

    def cuts(via, x0, y0, x1, y1):
        found = [item for item in pa_stage.VIAS if item[0] == via]
        columns, rows = pa_stage.via_grid(found[0], x0, y0, x1, y1)
        return columns * rows

    r_cb = bypass_resistance(g, cuts)
    head = (g.res_x + g.base_ends[0].left, g.res_x + g.base_ends[0].right)
    r_feed = feed_resistance(g, head, cuts)

    print(f"collector at x = +-{g.centre:.2f} um, top edge at y = {g.top:.2f} um, centre-tap landing at (0, {g.top:.2f}) um")
    print(f"l_lead_ph = {l_lead * 1e12:.2f}")
    print(f"m_lead_ph = {m_lead * 1e12:.3f}")
    print(f"k_lead = {k_lead:.4f}")
    print(f"l_loop_cm_ph = {l_loop * 1e12:.2f}")
    print(f"l_ret_ph = {l_ret * 1e12:.2f}")
    print(f"l_emitter_band_dm_ph = {l_band * 1e12:.2f}")
    print(f"r_lead_ohm = {r_lead:.3f}")
    print(f"r_ret_ohm = {r_ret:.3f}")
    print(f"secondary's terminals at x = +-{mean(g.input_x):.2f} um on the bottom edge, y = {g.bottom:.2f} um")
    print(f"l_cb_ph = {l_cb * 1e12:.2f}")
    print(f"k_cb = {m_cb / l_cb:.4f}")
    print(f"r_cb_ohm = {r_cb:.3f}")
    print(f"l_feed_ph = {l_feed * 1e12:.2f}")
    print(f"m_feed_ph = {m_feed * 1e12:.3f}")
    print(f"k_feed = {m_feed / l_feed:.4f}")
    print(f"r_feed_ohm = {r_feed:.3f}")
    return {"l_lead": l_lead, "m_lead": m_lead, "k_lead": k_lead, "l_loop": l_loop, "l_ret": l_ret, "l_band": l_band,
            "r_lead": r_lead, "r_ret": r_ret, "l_cb": l_cb, "m_cb": m_cb, "r_cb": r_cb, "l_feed": l_feed,
            "m_feed": m_feed, "k_feed": m_feed / l_feed, "r_feed": r_feed}


if __name__ == "__main__":
    estimate()
