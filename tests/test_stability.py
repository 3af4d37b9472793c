import numpy as np
import pytest
import skrf

from boltburst.stability import (
    SPARAM_NAMES,
    StabilityError,
    mixed_mode,
    mu_factor,
    read_sparams,
    rollett_k,
    stability_figures,
)
from boltburst.waveforms import WrdataError

# Single-ended waves (in_p, in_n, out_p, out_n) to mixed-mode waves
# (d_in, d_out, c_in, c_out), written out here rather than taken from skrf.
TO_MIXED = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)


def single_ended(sdd, scc):
    """Four-port S over frequency from uncoupled Sdd and Scc, each (f, 2, 2)."""
    sdd = np.asarray(sdd, dtype=complex)
    scc = np.asarray(scc, dtype=complex)
    mixed = np.zeros((sdd.shape[0], 4, 4), dtype=complex)
    mixed[:, 0:2, 0:2] = sdd
    mixed[:, 2:4, 2:4] = scc
    return TO_MIXED.T @ mixed @ TO_MIXED


def network(frequency, s):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def write_sparams(path, frequency, s, write_wrdata, names=SPARAM_NAMES):
    vectors = {}
    for name in names:
        _, row, column = name.split("_")
        vectors[name] = s[:, int(row) - 1, int(column) - 1]
    return write_wrdata(path, "frequency", frequency, vectors)


def two_port_k_and_mu(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    return k, mu


def figure_dict(net):
    return dict(stability_figures(net))


# matched amplifier with feedback: K = (1 + x^2) / (2 x), mu = 1 / x with x = |S12 S21|
def matched(gain, reverse):
    return [[0, reverse], [gain, 0]]


# K = 2.8081 / 3 and mu = 0.91 / 2.223 by hand
UNSTABLE = [[0.3, 0.5], [3.0, 0.3]]


# ngspice files

def test_passive_pads_from_ngspice(cases, cli, figures):
    # Differential mode sees a matched 6 dB pad (S21 = 1/2), so K = 2.125 and
    # mu = 4. The common mode adds 2 x 50 ohm to the shunt arm, which by hand
    # gives S11 = 1/8, S21 = 5/8, K = 1.42 and mu = 1.75.
    result = cli("boltburst.stability", cases / "passive_4port_sparams.txt")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["k_min"] == pytest.approx(2.125, rel=1e-6)
    assert printed["mu_min"] == pytest.approx(4.0, rel=1e-6)
    assert printed["kcm_min"] == pytest.approx(1.42, rel=1e-6)
    assert printed["mucm_min"] == pytest.approx(1.75, rel=1e-6)
    assert printed["mu_inband_min"] == pytest.approx(4.0, rel=1e-6)
    assert printed["mu_inband_min_ghz"] == pytest.approx(30.6667, rel=1e-5)
    assert printed["k_mu_min"] == pytest.approx(1.42, rel=1e-6)
    assert set(printed) == {"k_min", "k_min_ghz", "mu_min", "mu_min_ghz", "kcm_min", "kcm_min_ghz",
                            "mucm_min", "mucm_min_ghz", "k_mu_min", "k_mu_min_ghz", "mu_inband_min",
                            "mu_inband_min_ghz"}


def test_ngspice_port_order(cases):
    # Each half has S11 = 1/3, S33 = 1/2 and a forward gain of 2 from the
    # input pin to the output pin of its own side, none backward.
    net = read_sparams(cases / "gain_4port_sparams.txt")
    s = net.s[0]
    assert s[2, 0] == pytest.approx(2.0) and s[3, 1] == pytest.approx(2.0)
    assert abs(s[0, 2]) < 1e-12 and abs(s[1, 3]) < 1e-12
    assert s[0, 0] == pytest.approx(1 / 3) and s[2, 2] == pytest.approx(0.5)
    differential, common = mixed_mode(net)
    assert differential.s[0] == pytest.approx(np.array([[1 / 3, 0], [2, 0.5]]))
    assert common.s[0] == pytest.approx(np.array([[1 / 3, 0], [2, 0.5]]))
    # unilateral, so mu = 1 / |S22| and K is unbounded
    assert mu_factor(differential) == pytest.approx(2.0)
    assert np.all(np.isinf(rollett_k(differential)))


# known answers

# the judged span with one point in band
SPAN = [1e9, 28e9, 90e9]


def test_matched_halves():
    s = single_ended([matched(4, 0.05)] * 3, [matched(4, 0.05)] * 3)
    printed = figure_dict(network(SPAN, s))
    assert printed["k_min"] == pytest.approx(1.04 / 0.4, rel=1e-9)
    assert printed["mu_min"] == pytest.approx(5.0, rel=1e-9)
    assert printed["kcm_min"] == pytest.approx(1.04 / 0.4, rel=1e-9)
    assert printed["mucm_min"] == pytest.approx(5.0, rel=1e-9)


def test_identical_unilateral_halves_side_by_side():
    # Built per side, with no mixed-mode algebra: in_p to out_p and in_n to out_n.
    s11, s21, s22 = 0.3, 4.0, 0.5
    s = np.zeros((3, 4, 4), dtype=complex)
    for side in (0, 1):
        s[:, side, side] = s11
        s[:, side + 2, side] = s21
        s[:, side + 2, side + 2] = s22
    printed = figure_dict(network(SPAN, s))
    assert printed["mu_min"] == pytest.approx(1 / s22, rel=1e-9)
    assert printed["mucm_min"] == pytest.approx(1 / s22, rel=1e-9)


def test_common_mode_unstable_differential_stable():
    s = single_ended([matched(4, 0.05)] * 3, [UNSTABLE] * 3)
    printed = figure_dict(network(SPAN, s))
    assert printed["k_min"] == pytest.approx(2.6, rel=1e-9)
    assert printed["mu_min"] == pytest.approx(5.0, rel=1e-9)
    assert printed["kcm_min"] == pytest.approx(2.8081 / 3, rel=1e-9)
    assert printed["mucm_min"] == pytest.approx(0.91 / 2.223, rel=1e-9)
    assert printed["kcm_min"] < 1 < printed["k_min"]


def test_differential_unstable_common_mode_stable():
    s = single_ended([UNSTABLE] * 3, [matched(4, 0.05)] * 3)
    printed = figure_dict(network(SPAN, s))
    assert printed["k_min"] == pytest.approx(2.8081 / 3, rel=1e-9)
    assert printed["mu_min"] == pytest.approx(0.91 / 2.223, rel=1e-9)
    assert printed["kcm_min"] == pytest.approx(2.6, rel=1e-9)
    assert printed["k_min"] < 1 < printed["kcm_min"]


def test_formulas_against_hand_values():
    s = np.array([[[0.2 + 0.1j, 0.05j], [2.5 - 1j, -0.3 + 0.2j]]])
    two_port = skrf.Network(frequency=skrf.Frequency.from_f([1e9], unit="hz"), s=s, z0=50)
    k, mu = two_port_k_and_mu(*s[0].ravel())
    assert rollett_k(two_port)[0] == pytest.approx(k, rel=1e-12)
    assert mu_factor(two_port)[0] == pytest.approx(mu, rel=1e-12)


# worst frequency in either order

FREQUENCY = [1e9, 30e9, 60e9, 90e9]
# |S12 S21| of 0.4, 0.2, 0.1, 0.05 gives K of 1.45, 2.6, 5.05, 10.0125
GAINS = [8, 4, 2, 1]


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_frequency_is_found(order):
    gains = GAINS if order == "worst first" else GAINS[::-1]
    # The common mode runs the other way, so a mode mix-up moves the frequency.
    sdd = [matched(gain, 0.05) for gain in gains]
    scc = [matched(gain / 2, 0.05) for gain in gains[::-1]]
    printed = figure_dict(network(FREQUENCY, single_ended(sdd, scc)))
    worst = 1 if order == "worst first" else 90
    other = 90 if order == "worst first" else 1
    assert printed["k_min"] == pytest.approx(1.45, rel=1e-9)
    assert printed["k_min_ghz"] == worst
    assert printed["mu_min"] == pytest.approx(2.5, rel=1e-9)
    assert printed["mu_min_ghz"] == worst
    assert printed["kcm_min"] == pytest.approx(2.6, rel=1e-9)
    assert printed["kcm_min_ghz"] == other
    assert printed["mucm_min_ghz"] == other


def test_through_the_file(tmp_path, write_wrdata, cli, figures):
    s = single_ended([matched(gain, 0.05) for gain in GAINS], [UNSTABLE] * 4)
    write_sparams(tmp_path / "sparams.txt", FREQUENCY, s, write_wrdata)
    result = cli("boltburst.stability", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["k_min"] == pytest.approx(1.45, rel=1e-6)
    assert printed["k_min_ghz"] == 1
    assert printed["kcm_min"] == pytest.approx(2.8081 / 3, rel=1e-6)


# in-band mu

@pytest.mark.parametrize("order", ["low edge worst", "high edge worst"])
def test_inband_worst_in_either_order(order):
    # 1 GHz is the worst of all (mu = 1.25); in band, 22 and 30 GHz give 2.5 and 10.
    band_gains = [8, 2] if order == "low edge worst" else [2, 8]
    gains = [16, *band_gains, 1, 1]
    frequency = [1e9, 22e9, 30e9, 60e9, 90e9]
    sdd = [matched(gain, 0.05) for gain in gains]
    printed = figure_dict(network(frequency, single_ended(sdd, sdd)))
    assert printed["mu_min"] == pytest.approx(1.25, rel=1e-9)
    assert printed["mu_min_ghz"] == 1
    assert printed["mu_inband_min"] == pytest.approx(2.5, rel=1e-9)
    assert printed["mu_inband_min_ghz"] == (22 if order == "low edge worst" else 30)


def test_band_edges_are_inside():
    # 19.75 and 32.25 GHz lie outside the band and are worse than its edges.
    frequency = [1e9, 19.75e9, 20e9, 32e9, 32.25e9, 90e9]
    gains = [1, 16, 4, 8, 16, 1]
    sdd = [matched(gain, 0.05) for gain in gains]
    printed = figure_dict(network(frequency, single_ended(sdd, sdd)))
    assert printed["mu_min"] == pytest.approx(1.25, rel=1e-9)
    assert printed["mu_inband_min"] == pytest.approx(2.5, rel=1e-9)
    assert printed["mu_inband_min_ghz"] == 32


# sweeps that do not cover the judged span

@pytest.mark.parametrize(
    "frequency, message",
    [
        ([1e9, 28e9, 45e9], "to 45 GHz"),
        ([2e9, 28e9, 90e9], "from 2 to"),
        ([1e9, 28e9, 89e9], "to 89 GHz"),
        ([1e9, 10e9, 50e9, 90e9], "no point"),
    ],
    ids=["cut at 45 GHz", "starts at 2 GHz", "stops at 89 GHz", "nothing in band"],
)
def test_short_sweep_fails(tmp_path, write_wrdata, cli, frequency, message):
    s = single_ended([matched(4, 0.05)] * len(frequency), [matched(4, 0.05)] * len(frequency))
    path = write_sparams(tmp_path / "sparams.txt", frequency, s, write_wrdata)
    with pytest.raises(StabilityError, match=message):
        stability_figures(read_sparams(path))
    result = cli("boltburst.stability", path)
    assert result.returncode != 0
    assert result.stderr.startswith("error:") and message in result.stderr
    assert result.stdout == ""


def test_hidden_instability_past_the_cut_fails(tmp_path, write_wrdata, cli):
    # K < 1 at 61 GHz: the whole record fails the row, the record cut at 45 GHz must not pass.
    frequency = [1e9, 28e9, 45e9, 61e9, 90e9]
    sdd = [matched(4, 0.05)] * 3 + [UNSTABLE] + [matched(4, 0.05)]
    s = single_ended(sdd, [matched(4, 0.05)] * 5)
    whole = figure_dict(network(frequency, s))
    assert whole["k_min"] < 1 and whole["k_min_ghz"] == 61
    path = write_sparams(tmp_path / "cut.txt", frequency[:3], s[:3], write_wrdata)
    assert cli("boltburst.stability", path).returncode != 0


# missing or garbled input

def test_missing_file(tmp_path, cli):
    result = cli("boltburst.stability", tmp_path / "absent.txt")
    assert result.returncode != 0 and "no such file" in result.stderr
    result = cli("boltburst.stability", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0 and "sparams.txt" in result.stderr
    result = cli("boltburst.stability")
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


def test_fifteen_vectors_fail(tmp_path, write_wrdata, cli):
    s = single_ended([matched(4, 0.05)] * 2, [matched(4, 0.05)] * 2)
    path = write_sparams(tmp_path / "short.txt", [1e9, 2e9], s, write_wrdata, names=SPARAM_NAMES[:15])
    with pytest.raises(WrdataError):
        read_sparams(path)
    assert cli("boltburst.stability", path).returncode != 0


def test_vectors_out_of_order_fail(tmp_path, write_wrdata):
    s = single_ended([matched(4, 0.05)] * 2, [matched(4, 0.05)] * 2)
    names = list(SPARAM_NAMES)
    names[8], names[2] = names[2], names[8]
    path = write_sparams(tmp_path / "swapped.txt", [1e9, 2e9], s, write_wrdata, names=names)
    with pytest.raises(WrdataError, match="header"):
        read_sparams(path)


@pytest.mark.parametrize(
    "edit",
    [
        lambda lines: [],
        lambda lines: lines[:1],
        lambda lines: lines[:2] + [lines[2].rsplit(None, 1)[0]] + lines[3:],
        lambda lines: lines[:2] + [lines[2].replace("e", "#", 1)] + lines[3:],
        lambda lines: lines[:2] + [lines[2].replace(lines[2].split()[5], "nan")] + lines[3:],
        lambda lines: [lines[0], lines[2], lines[1]] + lines[3:],
        lambda lines: lines[1:],
    ],
    ids=["empty", "header only", "short row", "not a number", "nan", "frequency order", "no header"],
)
def test_garbled_file_fails(tmp_path, cases, cli, edit):
    lines = (cases / "passive_4port_sparams.txt").read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    result = cli("boltburst.stability", path)
    assert result.returncode != 0
    assert result.stderr.startswith("error:")
    assert result.stdout == ""


def test_duplicate_frequency_fails(tmp_path, write_wrdata):
    s = single_ended([matched(4, 0.05)] * 2, [matched(4, 0.05)] * 2)
    path = write_sparams(tmp_path / "repeat.txt", [1e9, 1e9], s, write_wrdata)
    with pytest.raises(StabilityError, match="rising"):
        read_sparams(path)


def test_module_entry_point(cases, tmp_path, run_module, figures):
    good = run_module("boltburst.stability", cases / "passive_4port_sparams.txt")
    assert good.returncode == 0, good.stderr
    assert figures(good.stdout)["k_min"] == pytest.approx(2.125, rel=1e-6)
    missing = run_module("boltburst.stability", env={"SIGNOFF_DIR": str(tmp_path)})
    assert missing.returncode != 0
    assert "sparams.txt" in missing.stderr


# a span of one's own, as the stage's bench uses

STAGE_SPAN = (90e9, 500e9)
STAGE_FREQUENCY = [90e9, 200e9, 350e9, 500e9]


@pytest.mark.parametrize("order", ["differential worst", "common mode worst"])
def test_least_of_the_four_over_a_span(order):
    # K of the matched amplifier is 1.45 at |S12 S21| = 0.4 and its mu 2.5; the unstable one gives
    # K = 0.936 and mu = 0.409, so the least of the four is the unstable mode's mu in either order.
    good = [matched(8, 0.05)] * 4
    bad = [matched(8, 0.05), UNSTABLE, matched(8, 0.05), matched(8, 0.05)]
    sdd, scc = (bad, good) if order == "differential worst" else (good, bad)
    printed = dict(stability_figures(network(STAGE_FREQUENCY, single_ended(sdd, scc)), STAGE_SPAN))
    assert printed["k_mu_min"] == pytest.approx(0.91 / 2.223, rel=1e-9)
    assert printed["k_mu_min_ghz"] == 200
    assert "mu_inband_min" not in printed


def test_least_is_k_when_k_is_lower():
    # |S12 S21| = 0.4 gives K = 1.45 against mu = 2.5
    s = single_ended([matched(8, 0.05)] * 4, [matched(4, 0.05)] * 4)
    printed = dict(stability_figures(network(STAGE_FREQUENCY, s), STAGE_SPAN))
    assert printed["k_mu_min"] == pytest.approx(1.45, rel=1e-9)


def test_span_through_the_command(tmp_path, write_wrdata, cli, figures):
    s = single_ended([matched(8, 0.05)] * 4, [matched(8, 0.05)] * 4)
    path = write_sparams(tmp_path / "sparams.txt", STAGE_FREQUENCY, s, write_wrdata)
    result = cli("boltburst.stability", "--span", "90e9", "500e9", path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["k_mu_min"] == pytest.approx(1.45, rel=1e-6)
    assert "mu_inband_min" not in printed
    # the default span wants 1 GHz and a point in band
    result = cli("boltburst.stability", path)
    assert result.returncode != 0 and "from 90 to 500 GHz, not over 1 to 90 GHz" in result.stderr


@pytest.mark.parametrize("frequency, message", [([90e9, 200e9, 450e9], "to 450 GHz"),
                                                ([95e9, 200e9, 500e9], "from 95 to")],
                         ids=["stops at 450 GHz", "starts at 95 GHz"])
def test_stage_span_not_covered_fails(tmp_path, write_wrdata, cli, frequency, message):
    s = single_ended([matched(4, 0.05)] * len(frequency), [matched(4, 0.05)] * len(frequency))
    path = write_sparams(tmp_path / "sparams.txt", frequency, s, write_wrdata)
    result = cli("boltburst.stability", "--span", "90e9", "500e9", path)
    assert result.returncode != 0 and message in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("span", [["500e9", "90e9"], ["0", "90e9"], ["90e9", "lots"], ["90e9"]],
                         ids=["falling", "from zero", "not a number", "one value"])
def test_bad_span_fails(cases, cli, span):
    result = cli("boltburst.stability", "--span", *span, cases / "passive_4port_sparams.txt")
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert result.stdout == ""
