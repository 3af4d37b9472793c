import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "return_inductance", Path(__file__).parents[1] / "layout" / "return_inductance.py")
return_inductance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(return_inductance)


def test_bar_matches_the_handbook_value():
    # 1 mm bar, 9 um wide and 1 um thick: 0.002 l (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l) uH, l in cm
    assert return_inductance.bar(1000, 9, 1) == pytest.approx(1.1601e-9, rel=2e-3)


def test_bar_grows_with_length_and_falls_with_width():
    assert return_inductance.bar(200, 5, 1) > return_inductance.bar(100, 5, 1)
    assert return_inductance.bar(100, 20, 1) < return_inductance.bar(100, 5, 1)


def test_plates_follow_length_over_width():
    assert return_inductance.plates(20, 40, 2) == pytest.approx(1.2566e-12, rel=1e-3)
    assert return_inductance.plates(40, 20, 2) == pytest.approx(5.0265e-12, rel=1e-3)


@pytest.mark.parametrize("length", [0, -10])
def test_bar_refuses_a_length_that_is_not_positive(length):
    with pytest.raises(ValueError):
        return_inductance.bar(length, 5, 1)


def test_plates_refuse_zero_width():
    with pytest.raises(ZeroDivisionError):
        return_inductance.plates(20, 0, 2)
