import importlib.util
import math
from pathlib import Path
from types import SimpleNamespace

import pytest
from scipy import integrate

spec = importlib.util.spec_from_file_location(
    "return_inductance", Path(__file__).parents[1] / "layout" / "return_inductance.py")
return_inductance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(return_inductance)
Bar = return_inductance.Bar
MU0 = 4e-7 * math.pi


def test_bar_matches_the_handbook_value():
    # 1 mm bar, 9 um wide and 1 um thick: 0.002 l (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l) uH, l in cm
    assert return_inductance.bar_self(1000, 9, 1) == pytest.approx(1.1601e-9, rel=2e-3)


def test_bar_from_filaments_matches_the_handbook_value():
    # the filament sum must agree with the closed form where that holds (a long bar)
    for length, width, thickness in ((1000, 9, 1), (200, 6, 3), (100, 18.5, 0.49)):
        bar = Bar("bar", "x", 0, length, (0, 0), (width, thickness))
        assert return_inductance.partial(bar, bar) == pytest.approx(
            return_inductance.bar_self(length, width, thickness), rel=0.02)


def test_parallel_filaments_match_the_closed_form():
    # Grover: M = (mu0 l / 2 pi) (asinh(l/d) - sqrt(1 + d^2/l^2) + d/l), 1 mm filaments 10 um apart
    length, distance = 1000.0, 10.0
    expected = MU0 * length * 1e-6 / (2 * math.pi) * (
        math.asinh(length / distance) - math.sqrt(1 + (distance / length) ** 2) + distance / length)
    assert float(return_inductance.filament_mutual(0, length, 0, length, distance)) == pytest.approx(expected, rel=1e-9)
    # far shorter spacing than length: (mu0 l / 2 pi)(ln(2l/d) - 1 + d/l) = 0.8617 nH
    assert expected == pytest.approx(0.8617e-9, rel=1e-3)


@pytest.mark.parametrize("start2, end2", [(30.0, 180.0), (-50.0, 20.0), (150.0, 260.0)])
def test_offset_filaments_match_neumanns_integral(start2, end2):
    distance = 7.0

    def kernel(x2, x1):
        return 1.0 / math.hypot(x1 - x2, distance)

    value, _ = integrate.dblquad(kernel, 0.0, 100.0, start2, end2, epsabs=1e-10, epsrel=1e-10)
    expected = MU0 / (4 * math.pi) * value * 1e-6
    assert float(return_inductance.filament_mutual(0, 100, start2, end2, distance)) == pytest.approx(expected, rel=1e-6)


def test_filaments_in_opposite_senses_couple_negatively():
    forward = Bar("forward", "y", 0, 50, (0, 0), (2, 1))
    back = Bar("back", "y", 50, 0, (10, 0), (2, 1))
    same = Bar("same", "y", 0, 50, (10, 0), (2, 1))
    assert return_inductance.partial(forward, back) == pytest.approx(-return_inductance.partial(forward, same))
    assert return_inductance.partial(forward, same) > 0


def test_perpendicular_bars_do_not_couple():
    along_x = Bar("x", "x", 0, 50, (0, 0), (2, 1))
    along_y = Bar("y", "y", 0, 50, (0, 0), (2, 1))
    assert return_inductance.partial(along_x, along_y) == 0.0


@pytest.mark.parametrize("width, height", [(200.0, 200.0), (300.0, 100.0), (100.0, 300.0)])
def test_rectangular_loop_matches_the_rectangle_formula(width, height):
    # loop of wire with geometric mean distance g (Grover; Rosa):
    # (mu0/pi)(w ln(2w/g) + h ln(2h/g) + 2 sqrt(w^2+h^2) - w asinh(w/h) - h asinh(h/w) - 2(w+h))
    side = 2.0
    gmd = 0.2235 * 2 * side
    diagonal = math.hypot(width, height)
    expected = MU0 / math.pi * (width * math.log(2 * width / gmd) + height * math.log(2 * height / gmd)
                                + 2 * diagonal - width * math.asinh(width / height)
                                - height * math.asinh(height / width) - 2 * (width + height)) * 1e-6
    loop = return_inductance.rectangle_loop(width, height, side)
    assert return_inductance.inductance(loop) == pytest.approx(expected, rel=0.02)


def test_square_loop_matches_the_tabulated_form():
    # square of side a: (2 mu0 a / pi)(ln(a/g) - 0.774)
    side, length = 2.0, 200.0
    gmd = 0.2235 * 2 * side
    expected = 2 * MU0 * length * 1e-6 / math.pi * (math.log(length / gmd) - 0.774)
    loop = return_inductance.rectangle_loop(length, length, side)
    assert return_inductance.inductance(loop) == pytest.approx(expected, rel=0.02)


def test_mutual_between_sets_is_symmetric_and_scales_with_current():
    first = [Bar("a", "y", 0, 30, (0, 5), (6, 3))]
    second = [Bar("b", "y", 0, 30, (20, 5), (6, 3), 0.5)]
    one_way = return_inductance.inductance(first, second)
    assert one_way == pytest.approx(return_inductance.inductance(second, first))
    doubled = [Bar("b", "y", 0, 30, (20, 5), (6, 3), 1.0)]
    assert return_inductance.inductance(first, doubled) == pytest.approx(2 * one_way)


@pytest.mark.parametrize("length", [0, -10, float("nan")])
def test_bar_refuses_a_length_that_is_not_positive(length):
    with pytest.raises(ValueError):
        return_inductance.bar_self(length, 5, 1)


@pytest.mark.parametrize("width", [0, -1])
def test_bar_refuses_a_cross_section_that_is_not_positive(width):
    with pytest.raises(ValueError):
        return_inductance.bar_self(100, width, 1)
    with pytest.raises(ValueError):
        Bar("flat", "x", 0, 100, (0, 0), (width, 1))


def test_bar_refuses_zero_length_and_an_unknown_axis():
    with pytest.raises(ValueError):
        Bar("point", "x", 5, 5, (0, 0), (2, 1))
    with pytest.raises(ValueError):
        Bar("skew", "w", 0, 5, (0, 0), (2, 1))


def test_filaments_refuse_zero_distance():
    with pytest.raises(ValueError):
        return_inductance.filament_mutual(0, 10, 0, 10, 0)


def test_mirror_turns_x_about_the_axis():
    bars = [Bar("along", "x", 2, 10, (1, 5), (2, 1)), Bar("up", "y", 0, 8, (6, 5), (2, 1))]
    along, up = return_inductance.mirrored(bars)
    assert (along.start, along.end, along.across) == (-2, -10, (1, 5))
    assert (up.start, up.end, up.across) == (0, 8, (-6, 5))
    # a mirrored pair of x bars carries its currents in opposite senses
    assert return_inductance.partial(bars[0], along) < 0


def test_two_halves_of_one_strap_add_up_to_the_strap():
    whole = Bar("strap", "y", 0, 20, (0, 12), (12, 3))
    halves = [Bar("strap", "y", 0, 20, (0, 12), (12, 3), 0.5), Bar("strap", "y", 0, 20, (0, 12), (12, 3), 0.5)]
    assert return_inductance.inductance(halves) == pytest.approx(return_inductance.inductance([whole]), rel=0.01)


class Box:
    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    def height(self):
        return self.top - self.bottom


def long_bypass_plan(run=1000.0):
    """A stage plan whose damping resistor sits `run` um out along the base bus, with the bypass just
    inside it, so the loop is two long bars."""
    return SimpleNamespace(
        strip=(0.0, 1.0), cb_end=2.0, byp_start=2.5, byp_inner=(run - 1, run), column=(run + 1, run + 2),
        byp_outer=(run + 3, run + 4), bypass_x=run - 6.5, bypass_y=1.5, bypass_plate=Box(0.0, 0.0, 6.0, 6.0),
        cb_bus=(4.0, 5.0), ground=(-3.0, 1.0), plane=(0.9, 6.0), cb_y=6.0, base_strip=Box(0.0, -1.2, 1.0, -1.0),
        ce_y=0.0, emitter_strip=Box(0.0, -0.8, 1.0, 0.8), heads_y=(-0.5, 9.5), cap_stack=(1.0, 8.0), strap=1.0,
        ring_in=-0.5, ring_out=1.5, tie_gap=0.3)


def feed_plan(bottom=-100.0, centre=10.0):
    return SimpleNamespace(bottom=bottom, input_stack=(-3.0, -1.0), input_x=(centre - 2, centre + 2))


def test_long_bypass_loop_is_the_bus_against_the_plane():
    # out along the 1 um Metal1 bus, back along a 3 um strip of the Metal5 plane straight above it
    g = long_bypass_plan()
    m1_z, m1_t = return_inductance.centre("Metal1"), return_inductance.STACK["Metal1"][1]
    m5_z, m5_t = return_inductance.centre("Metal5"), return_inductance.STACK["Metal5"][1]
    bus, plane = (0.5, 999.5), (0.5, 996.5)
    expected = (return_inductance.bar_self(bus[1] - bus[0], 1.0, m1_t)
                + return_inductance.bar_self(plane[1] - plane[0], 3.0, m5_t)
                - 2 * float(return_inductance.filament_mutual(*bus, *plane, m5_z - m1_z)))
    assert return_inductance.inductance(return_inductance.bypass_loop(g)) == pytest.approx(expected, rel=0.03)
    # about 0.85 nH for the millimetre, far from either bar alone
    assert 0.7e-9 < expected < 1.0e-9


def test_bypass_loop_grows_with_the_run_out_to_the_bypass():
    short = return_inductance.inductance(return_inductance.bypass_loop(long_bypass_plan(100.0)))
    long = return_inductance.inductance(return_inductance.bypass_loop(long_bypass_plan(200.0)))
    assert 1.8 < long / short < 2.2


def test_plane_closer_to_the_bus_lowers_the_loop():
    # a plane reaching further over the bus spreads the return, which must lower the loop
    narrow = long_bypass_plan(100.0)
    wide = long_bypass_plan(100.0)
    narrow.plane, wide.plane = (0.9, 5.5), (0.9, 7.0)
    narrow_l = return_inductance.inductance(return_inductance.bypass_loop(narrow))
    wide_l = return_inductance.inductance(return_inductance.bypass_loop(wide))
    assert wide_l < narrow_l


def test_bypass_loop_refuses_a_bypass_over_the_column():
    g = long_bypass_plan()
    g.bypass_x = g.column[0] - 2
    with pytest.raises(ValueError):
        return_inductance.bypass_loop(g)


def test_bypass_loop_refuses_a_split_inside_the_strip():
    g = long_bypass_plan()
    g.cb_end = 0.5
    with pytest.raises(ValueError):
        return_inductance.bypass_loop(g)


def test_bypass_loop_refuses_a_plane_that_stops_short_of_the_bus():
    g = long_bypass_plan()
    g.plane = (0.9, 4.8)
    with pytest.raises(ValueError):
        return_inductance.bypass_loop(g)


def test_input_feed_is_its_strip_and_its_stack():
    # strip and stack are perpendicular, so the feed is the sum of their bar inductances
    g = feed_plan()
    tm2_z, tm2_t = return_inductance.centre("TopMetal2"), return_inductance.STACK["TopMetal2"][1]
    stack = tm2_z - return_inductance.centre("Metal1")
    expected = return_inductance.bar_self(98.0, 4.0, tm2_t) + return_inductance.bar_self(stack, 4.0, 2.0)
    assert return_inductance.inductance(return_inductance.input_feed(g)) == pytest.approx(expected, rel=0.03)


def test_input_feeds_couple_as_parallel_filaments():
    # strips 1 mm long and 100 um apart, both running up from the bottom edge
    g = feed_plan(bottom=-1002.0, centre=50.0)
    feed = return_inductance.input_feed(g)
    mutual = return_inductance.inductance(feed, return_inductance.mirrored(feed))
    expected = float(return_inductance.filament_mutual(0, 1000, 0, 1000, 100.0))
    assert mutual == pytest.approx(expected, rel=0.02)
    assert mutual > 0


@pytest.mark.parametrize("change", [{"bottom": -2.0}, {"input_x": (12.0, 8.0)}, {"input_stack": (-1.0, -3.0)},
                                    {"bottom": float("nan")}])
def test_input_feed_refuses_a_plan_out_of_order(change):
    g = feed_plan()
    for key, value in change.items():
        setattr(g, key, value)
    with pytest.raises(ValueError):
        return_inductance.input_feed(g)


def test_feed_resistance_adds_the_strip_and_each_via_array():
    g = feed_plan()
    # ten cuts of every array: four 9 ohm layers, TopVia1 2.2 ohm and TopVia2 1.1 ohm
    expected = 0.011 * 98.0 / 4.0 + 4 * 0.9 + 0.22 + 0.11
    assert return_inductance.feed_resistance(g, (6.0, 14.0), lambda *args: 10) == pytest.approx(expected, rel=1e-9)


def test_bypass_resistance_adds_its_parts():
    g = long_bypass_plan(run=20.0)
    sheet_m1, sheet_m2, sheet_m5 = 0.110, 0.088, 0.088
    heads = 1 / (1 / sheet_m1 + 1 / sheet_m2)
    bus = sheet_m1 * (1.0 / 3 + 19.0 - 1.0) / 1.0
    detour = (heads * 5.0 / 1.0 + sheet_m2 * 4.0 / 1.0 + heads * 5.0 / 1.0) / 2
    stack = 4 * 0.9 + 0.22
    link = 0.018 * (21.5 - 19.5) / 7.0
    plane = sheet_m5 * ((16.5 - 1.0 + 1.0 / 3) / 5.1 + (4.5 - 1.0) / 1.0)
    band = 0.9
    emitters = 2 * 0.9
    expected = bus + detour / 4 + stack + link + plane + band + emitters
    assert return_inductance.bypass_resistance(g, lambda *args: 10) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("count", [0, -3, 2.5, None])
def test_resistances_refuse_a_via_array_without_cuts(count):
    with pytest.raises(ValueError):
        return_inductance.bypass_resistance(long_bypass_plan(run=20.0), lambda *args: count)
    with pytest.raises(ValueError):
        return_inductance.feed_resistance(feed_plan(), (6.0, 14.0), lambda *args: count)
