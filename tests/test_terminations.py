import numpy as np
import pytest

from boltburst import terminations as term
from boltburst.terminations import (
    TerminationError,
    Terminations,
    signs_disagree,
    terminations_from_ac,
    terminations_from_waveforms,
    xi_from_y1,
    xi_from_y2,
)
from boltburst.waveforms import WrdataError, read_wrdata

GOPT = 1 / 300
AC_GRID = np.arange(20e9, 100.5e9, 1e9)


# derived coefficients

def test_truncated_waves_are_the_largest_non_negative_ones():
    assert term.VOLTAGE_FUNDAMENTAL == pytest.approx(np.sqrt(2), abs=1e-9)
    assert term.VOLTAGE_SECOND == pytest.approx(0.5, abs=1e-6)
    assert term.CURRENT_FUNDAMENTAL == pytest.approx(2 / np.sqrt(3), abs=1e-9)
    assert term.CURRENT_THIRD == pytest.approx(1 / (3 * np.sqrt(3)), abs=1e-6)
    for xi in (-1.0, 0.0, 1.0):
        _, current, voltage = term.defining_waveforms(xi, samples=8192)
        assert current.min() > -1e-6 and voltage.min() > -1e-6
    # The pair 1.162 and 0.162 read from the extracted text dips below zero.
    theta = np.linspace(0, 2 * np.pi, 8192)
    assert np.min(1 - 1.162 * np.cos(theta) + 0.162 * np.cos(3 * theta)) < -0.01


def test_family_constants():
    assert term.Y1_SLOPE == pytest.approx(np.sqrt(3) / 2, abs=1e-9)
    assert term.Y2_SLOPE == pytest.approx(7 * np.sqrt(2) / 6, abs=1e-6)
    assert term.PEAK_RATIO == pytest.approx(1.6868, abs=2e-4)
    assert term.current_peak_ratio(-1.0) == pytest.approx(term.PEAK_RATIO, abs=1e-6)


@pytest.mark.parametrize("xi", [-1.0, -0.8, -0.3, 0.0, 0.7, 1.0])
def test_references_match_the_fft_of_the_waveforms(xi):
    y1, y2 = term.defining_admittances(xi)
    assert y1 == pytest.approx(complex(term.y1_reference(xi)), abs=1e-9)
    assert y2 == pytest.approx(complex(term.y2_reference(xi)), abs=1e-9)


# known-answer networks

def reference_ac_columns(bands):
    """AC-file columns for a network that is exactly the family at the given xi per band."""
    z_dm = np.full(AC_GRID.size, 1e3 + 0j)
    z_cm = np.full(AC_GRID.size, 1e3 + 0j)
    def index(f):
        return int(np.argmin(abs(AC_GRID - f)))

    for f0, xi, z3_ratio in bands:
        z_dm[index(f0)] = 1 / (GOPT * term.y1_reference(xi))
        y2 = GOPT * term.y2_reference(xi)
        z_cm[index(2 * f0)] = 1 / y2 if y2 != 0 else 1e9
        z_dm[index(3 * f0)] = z3_ratio / GOPT * np.exp(0.4j)
    return {"vp_dm": z_dm, "vn_dm": -z_dm, "vp_cm": z_cm, "vn_cm": z_cm}


KNOWN_BANDS = [(24e9, -0.8, 0.05), (28e9, 0.0, 0.1), (30e9, 0.7, 0.2)]


def test_known_answer_from_reference_admittances():
    for f0, xi, _ in KNOWN_BANDS:
        y1 = GOPT * complex(term.y1_reference(xi))
        y2 = GOPT * complex(term.y2_reference(xi))
        assert xi_from_y1(y1, GOPT) == pytest.approx(xi, abs=0.02)
        assert xi_from_y2(y2, GOPT) == pytest.approx(xi, abs=0.02)
        assert complex(term.z1_reference(xi, 1 / GOPT)) == pytest.approx(1 / y1, rel=1e-12)


def test_known_answer_through_the_ac_file(tmp_path, write_wrdata, cli, figures):
    path = write_wrdata(tmp_path / "terminations_ac.txt", "frequency", AC_GRID, reference_ac_columns(KNOWN_BANDS))
    results = term.read_ac(path, GOPT)
    for item, (f0, xi, z3_ratio) in zip(results, KNOWN_BANDS):
        assert item.f0 == f0
        assert item.xi_y1 == pytest.approx(xi, abs=0.02)
        assert item.xi_y2 == pytest.approx(xi, abs=0.02)
        assert item.g1_ratio == pytest.approx(1, rel=1e-6)
        assert item.z3_ratio == pytest.approx(z3_ratio, rel=1e-6)
        assert not item.disagree

    result = cli("boltburst.terminations", "ac", path, "--ropt", "300")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["xi_y1_24"] == pytest.approx(-0.8, abs=0.02)
    assert printed["xi_y2_30"] == pytest.approx(0.7, abs=0.02)
    assert printed["z3_ratio_28"] == pytest.approx(0.1, rel=1e-4)
    assert printed["g1_ratio_30"] == pytest.approx(1, rel=1e-4)
    assert printed["xi_disagree"] == 0

    # the same file against half the load line
    halved = figures(cli("boltburst.terminations", "ac", path, "--ropt", "150").stdout)
    assert halved["g1_ratio_28"] == pytest.approx(0.5, rel=1e-4)
    assert halved["xi_y1_24"] == pytest.approx(-0.4, abs=0.01)


def test_modes_swapped_give_a_different_answer(tmp_path, write_wrdata):
    columns = reference_ac_columns(KNOWN_BANDS)
    swapped = {"vp_dm": columns["vp_cm"], "vn_dm": -columns["vp_cm"], "vp_cm": columns["vp_dm"],
               "vn_cm": columns["vp_dm"]}
    path = write_wrdata(tmp_path / "swapped.txt", "frequency", AC_GRID, swapped)
    try:
        results = term.read_ac(path, GOPT)
    except TerminationError:
        return
    assert any(abs(item.xi_y1 - xi) > 0.2 for item, (_, xi, _) in zip(results, KNOWN_BANDS))


def test_injection_of_the_wrong_sign_fails(tmp_path, write_wrdata):
    columns = {name: -values for name, values in reference_ac_columns(KNOWN_BANDS).items()}
    path = write_wrdata(tmp_path / "negative.txt", "frequency", AC_GRID, columns)
    with pytest.raises(TerminationError, match="positive conductance"):
        term.read_ac(path, GOPT)


def test_frequency_missing_from_sweep_fails():
    grid = np.arange(20e9, 100e9, 1.5e9)
    ones = np.ones(grid.size, dtype=complex)
    with pytest.raises(TerminationError, match="no AC point"):
        terminations_from_ac(grid, ones, -ones, ones, ones, 28e9, GOPT)


# the R3 case: a bare centre tap with a single-tuned fundamental

COLLECTOR_C = 40e-15
HALF_L = 457e-12
COUPLING = 0.9
LOAD_PER_SIDE = 300.0


def r3_network(f, tap_l):
    """Per-collector admittances of the R3 network, as in tests/cases/r3_network.cir."""
    omega = 2 * np.pi * f
    y_dm = 1 / LOAD_PER_SIDE + 1j * omega * COLLECTOR_C + 1 / (1j * omega * HALF_L * (1 + COUPLING))
    y_cm = 1j * omega * COLLECTOR_C + 1 / (1j * omega * (HALF_L * (1 - COUPLING) + 2 * tap_l))
    return y_dm, y_cm


def r3_terminations(tap_l):
    return [Terminations(f0, r3_network(f0, tap_l)[0], r3_network(2 * f0, tap_l)[1], 1 / r3_network(3 * f0, tap_l)[0],
                         1 / LOAD_PER_SIDE)
            for f0 in term.BANDS_HZ]


def test_r3_file_matches_the_network(cases):
    # The ngspice file and the per-collector algebra must agree, which pins
    # the halving of the differential voltage and the per-side load.
    for item in term.read_ac(cases / "r3_terminations_ac.txt", 1 / LOAD_PER_SIDE):
        assert item.y1 == pytest.approx(r3_network(item.f0, 40e-12)[0], rel=1e-6)
        assert item.y2 == pytest.approx(r3_network(2 * item.f0, 40e-12)[1], rel=1e-6)
        assert item.z3 == pytest.approx(1 / r3_network(3 * item.f0, 40e-12)[0], rel=1e-6)


def test_r3_bare_tap_flags_the_low_band_edge(cases, cli, figures):
    # The 40 pH tap leaves the common-mode resonance near 71 GHz, above every
    # 2f0, so Y2 is inductive and xi from Y2 is negative across the band. The
    # single-tuned fundamental is capacitive above 27 GHz and inductive below,
    # so xi from Y1 falls through zero. They disagree at 24 GHz only.
    results = term.read_ac(cases / "r3_terminations_ac.txt", 1 / LOAD_PER_SIDE)
    assert [item.disagree for item in results] == [True, False, False]
    low = results[0]
    assert low.xi_y1 > 0.1 and low.xi_y2 < -0.1
    assert all(item.xi_y2 < 0 for item in results)

    result = cli("boltburst.terminations", "ac", cases / "r3_terminations_ac.txt", "--ropt", "300")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["xi_disagree"] == 1
    assert printed["xi_y1_24"] == pytest.approx(0.556, abs=0.005)
    assert printed["xi_y2_24"] == pytest.approx(-2.603, abs=0.005)
    assert printed["g1_ratio_28"] == pytest.approx(1, rel=1e-6)
    assert "24 GHz" in result.stderr


def test_r3_tap_tuned_for_the_low_edge_flags_the_upper_band():
    # A 230 pH tap puts the common-mode resonance near 35 GHz and xi from Y2
    # near +1 at 24 GHz. Its susceptance then stays capacitive up to 60 GHz,
    # against a fundamental that has turned inductive.
    results = r3_terminations(230e-12)
    assert results[0].xi_y2 == pytest.approx(1.0, abs=0.05)
    assert [item.disagree for item in results] == [False, True, True]


# E2: a plain series load is not the family

SERIES_R = 300.0
SERIES_L = 1.4767e-9


def test_series_load_reads_low_conductance(cases, cli, figures):
    # Ropt (1 + j 0.866) at 28 GHz: B1/G1 would read xi = 1, but against the
    # fixed Gopt it is xi = 0.57 with G1 at 0.57 Gopt.
    results = term.read_ac(cases / "series_load_ac.txt", 1 / SERIES_R)
    for item in results:
        z = SERIES_R + 2j * np.pi * item.f0 * SERIES_L
        assert item.y1 == pytest.approx(1 / z, rel=1e-6)
        assert item.g1_ratio == pytest.approx(SERIES_R * (1 / z).real, rel=1e-6)
    middle = results[1]
    assert middle.g1_ratio == pytest.approx(1 / 1.75, abs=0.002)
    assert middle.xi_y1 == pytest.approx(1 / 1.75, abs=0.002)
    assert -middle.y1.imag / middle.y1.real / term.Y1_SLOPE == pytest.approx(1.0, abs=0.002)

    result = cli("boltburst.terminations", "ac", cases / "series_load_ac.txt", "--ropt", "300")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["g1_ratio_28"] == pytest.approx(0.5714, abs=0.002)
    assert printed["g1_ratio_30"] < printed["g1_ratio_28"] < printed["g1_ratio_24"]
    assert printed["g1_ratio_min"] == printed["g1_ratio_30"]


@pytest.mark.parametrize("xi", [-1.0, -0.5, 0.5, 1.0])
def test_family_impedance_holds_the_conductance(xi):
    z1 = complex(term.z1_reference(xi, 300.0))
    item = Terminations(28e9, 1 / z1, GOPT * complex(term.y2_reference(xi)), 1.0, GOPT)
    assert item.g1_ratio == pytest.approx(1, rel=1e-9)
    assert item.xi_y1 == pytest.approx(xi, abs=1e-9)
    assert abs(z1) < 300
    assert z1.real == pytest.approx(300 / (1 + 0.75 * xi**2), rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_conductance_extremes_are_reported(order):
    bands = [Terminations(f0, GOPT * g, 0.5j * GOPT, 1.0, GOPT) for f0, g in ((24e9, 0.8), (28e9, 1.1), (30e9, 0.95))]
    printed = dict(term.band_figures(bands[::order]))
    assert printed["g1_ratio_min"] == pytest.approx(0.8)
    assert printed["g1_ratio_max"] == pytest.approx(1.1)
    assert printed["g1_ratio_28"] == pytest.approx(1.1)


def test_gopt_must_be_given_and_positive():
    with pytest.raises(TerminationError, match="Gopt"):
        Terminations(28e9, GOPT, 0j, 1.0, 0.0)
    with pytest.raises(TerminationError, match="Gopt"):
        xi_from_y1(GOPT, -GOPT)
    with pytest.raises(TerminationError, match="Gopt"):
        xi_from_y2(GOPT, float("nan"))


def test_dead_band():
    assert not signs_disagree(0.09, -0.8)
    assert not signs_disagree(-0.8, 0.09)
    assert signs_disagree(0.11, -0.8)
    assert signs_disagree(-0.8, 0.11)
    assert not signs_disagree(0.3, 0.9)
    assert not signs_disagree(-0.3, -0.9)


# large-signal route

def defining_record(xi, idc=6.45e-3, vdc=2.0, z3_ratio=0.1, f0=28e9, cycles=5, seed=3):
    """Collector waveforms of both sides running the family at xi, on uneven steps."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.8, cycles * 500)
    time = np.concatenate(([0.0], np.cumsum(steps * cycles / (f0 * steps.sum()))))
    theta = 2 * np.pi * f0 * time
    a1, a3 = term.CURRENT_FUNDAMENTAL, term.CURRENT_THIRD
    b1, b2 = term.VOLTAGE_FUNDAMENTAL, term.VOLTAGE_SECOND
    ropt = b1 * vdc / (a1 * idc)
    # third-harmonic voltage from Z3 = z3_ratio * Ropt at 0.4 rad, V3 = -Z3 I3
    v3 = -z3_ratio * ropt * np.exp(0.4j) * a3 * idc

    def side(shift):
        angle = theta + shift
        current = idc * (1 - a1 * np.cos(angle) + a3 * np.cos(3 * angle)) * (1 - xi * np.sin(angle))
        voltage = vdc * (1 + b1 * np.cos(angle) + b2 * np.cos(2 * angle)) + np.real(v3 * np.exp(3j * angle))
        return voltage, current

    vc_p, ic_p = side(0.0)
    vc_n, ic_n = side(np.pi)
    return time, vc_p, vc_n, ic_p, ic_n, ropt


def family_current_ratio(xi):
    _, current, _ = term.defining_waveforms(xi)
    return abs(2 * np.fft.fft(current)[1] / current.size) / current.mean()


@pytest.mark.parametrize("xi", [-0.8, 0.0, 0.7])
def test_defining_record_gives_its_swing(xi):
    # The half-sine voltage has V1 = sqrt(2) Vdc and V2 = Vdc / 2 at every xi.
    time, vc_p, vc_n, ic_p, ic_n, _ = defining_record(xi, vdc=1.9, idc=8e-3)
    swing = term.swing_from_waveforms(time, vc_p, vc_n, ic_p, ic_n, 28e9)
    assert swing.vdc == pytest.approx(1.9, rel=1e-3)
    assert swing.idc == pytest.approx(8e-3, rel=1e-3)
    assert swing.v1_vdc == pytest.approx(np.sqrt(2), rel=0.005)
    assert swing.v2_v1 == pytest.approx(0.5 / np.sqrt(2), rel=0.005)
    assert swing.i1_i0 == pytest.approx(family_current_ratio(xi), rel=0.005)
    assert family_current_ratio(0.0) == pytest.approx(2 / np.sqrt(3), rel=1e-6)


def test_swing_without_second_harmonic():
    # a sinusoidal collector swing with no 2f0 at all, and half the current
    time, vc_p, vc_n, ic_p, ic_n, _ = defining_record(0.0)
    theta = 2 * np.pi * 28e9 * time
    vc_p, vc_n = 2.0 + 1.5 * np.cos(theta), 2.0 - 1.5 * np.cos(theta)
    swing = term.swing_from_waveforms(time, vc_p, vc_n, ic_p / 2, ic_n / 2, 28e9)
    assert swing.v2_v1 < 1e-3
    assert swing.v1_vdc == pytest.approx(0.75, rel=1e-3)
    assert swing.i1_i0 == pytest.approx(2 / np.sqrt(3), rel=0.005)


def test_swing_sides_in_phase_fails():
    # Both vectors from one side: no differential swing is left.
    time, vc_p, vc_n, ic_p, ic_n, _ = defining_record(0.7)
    with pytest.raises(TerminationError, match="differential voltage"):
        term.swing_from_waveforms(time, vc_p, vc_p, ic_p, ic_n, 28e9)


@pytest.mark.parametrize("what", ["current", "voltage"])
def test_swing_with_negative_dc_fails(what):
    time, vc_p, vc_n, ic_p, ic_n, _ = defining_record(0.7)
    if what == "current":
        ic_p, ic_n = -ic_p, -ic_n
    else:
        vc_p, vc_n = -vc_p, -vc_n
    with pytest.raises(TerminationError, match="DC"):
        term.swing_from_waveforms(time, vc_p, vc_n, ic_p, ic_n, 28e9)


@pytest.mark.parametrize("xi", [-0.8, 0.0, 0.7])
def test_defining_record_gives_xi_back(xi):
    time, vc_p, vc_n, ic_p, ic_n, ropt = defining_record(xi)
    item = terminations_from_waveforms(time, vc_p, vc_n, ic_p, ic_n, 28e9, 1 / ropt)
    assert item.xi_y1 == pytest.approx(xi, abs=0.02)
    assert item.xi_y2 == pytest.approx(xi, abs=0.02)
    assert item.g1_ratio == pytest.approx(1, rel=0.01)
    assert item.z3_ratio == pytest.approx(0.1, rel=0.02)


def test_defining_record_through_the_file(tmp_path, write_wrdata, cli, figures):
    time, vc_p, vc_n, ic_p, ic_n, ropt = defining_record(0.7)
    path = write_wrdata(tmp_path / "terminations_tran.txt", "time", time,
                        {"vc_p": vc_p, "vc_n": vc_n, "ic_p": ic_p, "ic_n": ic_n})
    result = cli("boltburst.terminations", "tran", "--f0", "28e9", "--ropt", str(ropt), env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["xi_y1_28"] == pytest.approx(0.7, abs=0.02)
    assert printed["xi_y2_28"] == pytest.approx(0.7, abs=0.02)
    assert printed["g1_ratio_28"] == pytest.approx(1, rel=0.01)
    assert printed["v2_v1_28"] == pytest.approx(0.5 / np.sqrt(2), rel=0.01)
    assert printed["v1_vdc_28"] == pytest.approx(np.sqrt(2), rel=0.01)
    assert printed["i1_i0_28"] == pytest.approx(family_current_ratio(0.7), rel=0.01)
    assert printed["xi_disagree"] == 0

    from_environment = cli("boltburst.terminations", "tran", path, "--ropt", str(ropt), env={"SIGNOFF_FC": "28e9"})
    assert from_environment.returncode == 0, from_environment.stderr
    assert figures(from_environment.stdout)["xi_y1_28"] == printed["xi_y1_28"]


def test_sign_flipped_current_fails():
    time, vc_p, vc_n, ic_p, ic_n, _ = defining_record(0.7)
    with pytest.raises(TerminationError, match="positive conductance"):
        terminations_from_waveforms(time, vc_p, vc_n, -ic_p, -ic_n, 28e9, GOPT)


def test_doubled_current_doubles_g1_and_xi():
    # Against a fixed Gopt a scale error shows in G1/Gopt and in xi alike.
    time, vc_p, vc_n, ic_p, ic_n, ropt = defining_record(0.7)
    item = terminations_from_waveforms(time, vc_p, vc_n, 2 * ic_p, 2 * ic_n, 28e9, 1 / ropt)
    assert item.g1_ratio == pytest.approx(2, rel=0.01)
    assert item.xi_y1 == pytest.approx(1.4, abs=0.03)
    swing = term.swing_from_waveforms(time, vc_p, vc_n, 2 * ic_p, 2 * ic_n, 28e9)
    assert swing.i1_i0 == pytest.approx(family_current_ratio(0.7), rel=0.01)


def test_sides_swapped_in_one_vector_gives_a_different_answer():
    time, vc_p, vc_n, ic_p, ic_n, _ = defining_record(0.7)
    try:
        item = terminations_from_waveforms(time, vc_p, vc_n, ic_n, ic_p, 28e9, GOPT)
    except TerminationError:
        return
    pytest.fail(f"currents of the wrong side read as xi = {item.xi_y1:.3f}")


@pytest.mark.parametrize("f0", [14e9, 56e9])
def test_wrong_carrier_frequency_fails(f0):
    time, vc_p, vc_n, ic_p, ic_n, _ = defining_record(0.7)
    with pytest.raises(TerminationError):
        terminations_from_waveforms(time, vc_p, vc_n, ic_p, ic_n, f0, GOPT)


def test_short_record_fails():
    time, vc_p, vc_n, ic_p, ic_n, _ = defining_record(0.7, cycles=1)
    with pytest.raises(WrdataError, match="cycles"):
        terminations_from_waveforms(time, vc_p, vc_n, ic_p, ic_n, 28e9, GOPT, cycles=2)


def test_tran_route_agrees_with_ac_route(cases):
    # Same damped network, driven by the family's current in a transient and
    # by 1 A injections in AC. With the transient's 0.5 ps step the two differ
    # by 0.3% at f0, 1.1% at 2f0 and 0.7% at 3f0.
    data = read_wrdata(cases / "tap_terminations_tran.txt", term.TRAN_VECTORS, scale="time")
    tran = terminations_from_waveforms(data.scale, *(data[name] for name in term.TRAN_VECTORS), 28e9,
                                       1 / LOAD_PER_SIDE)
    ac = term.read_ac(cases / "tap_terminations_ac.txt", 1 / LOAD_PER_SIDE, bands=[28e9])[0]
    for name in ("y1", "y2", "z3"):
        assert abs(getattr(tran, name) / getattr(ac, name) - 1) < 0.03, name
    assert tran.xi_y1 == pytest.approx(ac.xi_y1, abs=0.01)
    assert tran.xi_y2 == pytest.approx(ac.xi_y2, abs=0.03)


# missing or garbled input

def test_cli_missing_file(tmp_path, cli):
    result = cli("boltburst.terminations", "ac", tmp_path / "absent.txt", "--ropt", "300")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_cli_default_folder(tmp_path, write_wrdata, cli):
    empty = cli("boltburst.terminations", "ac", "--ropt", "300", env={"SIGNOFF_DIR": str(tmp_path)})
    assert empty.returncode != 0 and "terminations_ac.txt" in empty.stderr
    write_wrdata(tmp_path / "terminations_ac.txt", "frequency", AC_GRID, reference_ac_columns(KNOWN_BANDS))
    found = cli("boltburst.terminations", "ac", "--ropt", "300", env={"SIGNOFF_DIR": str(tmp_path)})
    assert found.returncode == 0, found.stderr
    unset = cli("boltburst.terminations", "ac", "--ropt", "300")
    assert unset.returncode != 0 and "SIGNOFF_DIR" in unset.stderr


@pytest.mark.parametrize(
    "edit",
    [
        lambda lines: [],
        lambda lines: lines[:1],
        lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:],
        lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:],
        lambda lines: [lines[0].replace("vp_cm", "vp_xx")] + lines[1:],
        lambda lines: lines[1:],
    ],
    ids=["empty", "header only", "short row", "not a number", "wrong name", "no header"],
)
def test_cli_garbled_ac_file(tmp_path, cases, cli, edit):
    lines = (cases / "r3_terminations_ac.txt").read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    result = cli("boltburst.terminations", "ac", path, "--ropt", "300")
    assert result.returncode != 0
    assert result.stderr.startswith("error:")


def test_tran_record_without_supply_fails(cases):
    # The tap case returns to ground, so its collectors have no DC voltage
    # and the swing ratios mean nothing.
    with pytest.raises(TerminationError, match="DC voltage"):
        term.read_tran(cases / "tap_terminations_tran.txt", 28e9, 1 / LOAD_PER_SIDE)


def test_cli_tran_needs_f0(cases, cli):
    result = cli("boltburst.terminations", "tran", cases / "tap_terminations_tran.txt", "--ropt", "300")
    assert result.returncode != 0 and "f0" in result.stderr
    garbled = cli("boltburst.terminations", "tran", cases / "tap_terminations_tran.txt", "--f0", "28G", "--ropt", "300")
    assert garbled.returncode != 0


@pytest.mark.parametrize("ropt", ["0", "-300", "300x", "nan"])
def test_cli_bad_ropt_fails(cases, cli, ropt):
    result = cli("boltburst.terminations", "ac", cases / "r3_terminations_ac.txt", "--ropt", ropt)
    assert result.returncode != 0
    assert result.stderr.startswith("error:") and result.stdout == ""


def test_cli_without_ropt_fails(cases, run_module):
    for route in ("ac", "tran"):
        result = run_module("boltburst.terminations", route, cases / "r3_terminations_ac.txt", "--f0", "28e9")
        assert result.returncode != 0
        assert "--ropt" in result.stderr


def test_cli_tran_file_read_as_ac_fails(cases, cli):
    result = cli("boltburst.terminations", "ac", cases / "tap_terminations_tran.txt", "--ropt", "300")
    assert result.returncode != 0


def test_module_entry_point(cases, tmp_path, run_module, figures):
    good = run_module("boltburst.terminations", "ac", cases / "r3_terminations_ac.txt", "--ropt", "300")
    assert good.returncode == 0, good.stderr
    assert figures(good.stdout)["xi_disagree"] == 1
    missing = run_module("boltburst.terminations", "ac", "--ropt", "300", env={"SIGNOFF_DIR": str(tmp_path)})
    assert missing.returncode != 0
    assert "terminations_ac.txt" in missing.stderr


# second harmonic of the swing

def swing_record(v1=1.7, v2_ratio=0.3, phase_deg=40.0, shift=0.0, current=None, vdc=1.85, f0=28e9, cycles=4):
    """Both collectors running Vdc + V1 cos + V2 cos(2 theta + phase), the whole wave delayed by `shift` rad."""
    time = np.linspace(0, cycles / f0, cycles * 400 + 1)
    theta = 2 * np.pi * f0 * time + shift
    phase = np.radians(phase_deg)

    def side(angle):
        voltage = vdc + v1 * np.cos(angle) + v2_ratio * v1 * np.cos(2 * angle + phase)
        wave = current(angle) if current else 8e-3 * (1 - np.cos(angle))
        return voltage, wave

    vc_p, ic_p = side(theta)
    vc_n, ic_n = side(theta + np.pi)
    return time, vc_p, vc_n, ic_p, ic_n


def half_wave(angle):
    # class-B current, peaking at the voltage trough
    return 20e-3 * np.maximum(-np.cos(angle), 0)


@pytest.mark.parametrize("phase_deg", [40.0, -40.0, 150.0])
@pytest.mark.parametrize("shift", [0.0, 0.9])
def test_v2_phase_against_the_fundamental(phase_deg, shift):
    swing = term.swing_from_waveforms(*swing_record(phase_deg=phase_deg, shift=shift), 28e9)
    assert swing.v2_v1 == pytest.approx(0.3, rel=1e-3)
    assert swing.v2_phase_deg == pytest.approx(phase_deg, abs=0.2)
    assert swing.v2_v1_in_phase == pytest.approx(0.3 * np.cos(np.radians(phase_deg)), abs=1e-3)
    assert swing.v1_vdc == pytest.approx(1.7 / 1.85, rel=1e-3)


def test_half_sine_voltage_is_in_phase():
    # The family's half-sine voltage lifts its trough with V2 at 0 deg.
    time, vc_p, vc_n, ic_p, ic_n, _ = defining_record(-0.5)
    swing = term.swing_from_waveforms(time, vc_p, vc_n, ic_p, ic_n, 28e9)
    assert swing.v2_phase_deg == pytest.approx(0, abs=0.5)
    assert swing.v2_v1_in_phase == pytest.approx(0.5 / np.sqrt(2), rel=0.005)


def test_half_wave_current_second_harmonic():
    # A half-wave current has I1 = Ipk / 2 and I2 = 2 Ipk / (3 pi), so I2/I1 = 4 / (3 pi).
    swing = term.swing_from_waveforms(*swing_record(current=half_wave), 28e9)
    assert swing.i2_i1 == pytest.approx(4 / (3 * np.pi), rel=0.005)
    assert swing.i1_i0 == pytest.approx(np.pi / 2, rel=0.005)


def test_sinusoidal_current_has_no_second_harmonic():
    swing = term.swing_from_waveforms(*swing_record(), 28e9)
    assert swing.i2_i1 < 1e-3


def test_swing_figures_through_the_file(tmp_path, write_wrdata, cli, figures):
    # a little 3f0 current, which the terminations need and I2/I1 does not see
    time, vc_p, vc_n, ic_p, ic_n = swing_record(
        phase_deg=-60.0, current=lambda angle: half_wave(angle) + 1e-3 * np.cos(3 * angle), cycles=16)
    path = write_wrdata(tmp_path / "terminations_tran.txt", "time", time,
                        {"vc_p": vc_p, "vc_n": vc_n, "ic_p": ic_p, "ic_n": ic_n})
    result = cli("boltburst.terminations", "tran", path, "--f0", "28e9", "--ropt", "135")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["v2_phase_deg_28"] == pytest.approx(-60, abs=0.2)
    assert printed["v2_v1_in_phase_28"] == pytest.approx(0.15, abs=1e-3)
    assert printed["v2_v1_28"] == pytest.approx(0.3, rel=1e-3)
    assert printed["i2_i1_28"] == pytest.approx(4 / (3 * np.pi), rel=0.005)


def test_currents_in_phase_on_both_sides_fail():
    time, vc_p, vc_n, ic_p, _ = swing_record(current=half_wave)
    with pytest.raises(TerminationError, match="differential current"):
        term.swing_from_waveforms(time, vc_p, vc_n, ic_p, ic_p, 28e9)
