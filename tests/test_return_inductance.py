import importlib.util
import math
from pathlib import Path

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
