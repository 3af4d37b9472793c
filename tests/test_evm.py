import numpy as np
import pytest

from boltburst import evm, model


def linear(gain=3.0):
    return lambda envelope: gain * envelope


def am_pm(degrees_at_mean, psat_mw=10.0, gain=3.0, backoff_db=6.0):
    """Linear amplitude with a phase of k p, k set so that the phase is `degrees_at_mean` at the mean input power."""
    mean_input_mw = psat_mw * 10 ** (-backoff_db / 10) / gain**2
    k = np.radians(degrees_at_mean) / mean_input_mw
    return lambda envelope: gain * envelope * np.exp(1j * k * np.abs(envelope) ** 2)


def test_rrc_pair_is_nyquist():
    taps = evm.rrc_taps(0.35)
    assert np.sum(taps**2) == pytest.approx(1.0)
    pulse = np.convolve(taps, taps)
    centre = taps.size - 1
    others = np.concatenate([pulse[centre - evm.OVERSAMPLE::-evm.OVERSAMPLE],
                             pulse[centre + evm.OVERSAMPLE::evm.OVERSAMPLE]])
    assert pulse[centre] == pytest.approx(1.0, abs=1e-3)
    assert np.max(np.abs(others)) < 3e-3


def test_ideal_amplifier_is_limited_by_filter_truncation_only():
    assert evm.evm_db(linear(), psat_mw=10.0) < -40


def test_drive_lands_on_the_backoff_power():
    waveform = evm.shape(evm.qam64(512, np.random.default_rng(1)), evm.rrc_taps(0.35))
    scale = evm.drive_for_backoff(linear(2.0), waveform, 2.5)
    assert np.mean(np.abs(2.0 * scale * waveform) ** 2) == pytest.approx(2.5, rel=1e-9)


def test_am_pm_of_ten_degrees_matches_hand_estimate():
    # The phase error acts like j k (p - c) on each 64-QAM symbol, with c the
    # rotation that the best complex gain takes out. For 64-QAM,
    # E[p^2]/E[p]^2 = 1.381 and E[p^3]/E[p]^3 = 2.226, so
    # EVM^2 = (10 deg in rad)^2 (2.226 - 1.381^2) and EVM = -20.1 dB.
    assert evm.evm_db(am_pm(10.0), psat_mw=10.0) == pytest.approx(-20.1, abs=1.0)


def test_doubled_am_pm_costs_six_db():
    single = evm.evm_db(am_pm(10.0), psat_mw=10.0)
    double = evm.evm_db(am_pm(20.0), psat_mw=10.0)
    assert double - single == pytest.approx(6.0, abs=0.6)


def test_sign_of_am_pm_does_not_matter():
    assert evm.evm_db(am_pm(-10.0), psat_mw=10.0) == pytest.approx(evm.evm_db(am_pm(10.0), psat_mw=10.0),
                                                                    abs=0.1)


def test_fixed_seed_repeats():
    first = evm.evm_db(am_pm(10.0), psat_mw=10.0)
    second = evm.evm_db(am_pm(10.0), psat_mw=10.0)
    assert first == second
    other = evm.evm_db(am_pm(10.0), psat_mw=10.0, seed=evm.SEED + 1)
    assert other != first
    assert other == pytest.approx(first, abs=0.5)


@pytest.mark.parametrize("rolloff", [0.0, -0.35, 1.35, 35.0])
def test_wrong_rolloff_fails(rolloff):
    with pytest.raises(evm.EvmError):
        evm.evm_db(linear(), psat_mw=10.0, rolloff=rolloff)


def test_mismatched_receive_filter_is_seen():
    matched = evm.evm_db(linear(), psat_mw=10.0)
    mismatched = evm.evm_db(linear(), psat_mw=10.0, receive_rolloff=0.5)
    assert mismatched > matched + 10


@pytest.mark.parametrize("amplifier, psat_mw", [(None, 10.0), (linear(), None), (linear(), float("nan")),
                                                 (linear(), 0.0), (linear(), -3.0)])
def test_missing_input_fails(amplifier, psat_mw):
    with pytest.raises(evm.EvmError):
        evm.evm_db(amplifier, psat_mw)


def test_missing_seed_fails():
    with pytest.raises(evm.EvmError):
        evm.evm_db(linear(), psat_mw=10.0, seed=None)


def test_amplifier_below_the_backoff_power_fails():
    # a hard limit at 1 mW never gives 2.5 mW on average
    def limiter(envelope):
        magnitude = np.abs(envelope)
        return envelope * np.minimum(1.0, 1.0 / np.maximum(magnitude, 1e-30))

    with pytest.raises(evm.EvmError):
        evm.evm_db(limiter, psat_mw=10.0)


def test_amplifier_returning_nan_fails():
    with pytest.raises(evm.EvmError):
        evm.evm_db(lambda envelope: np.where(np.abs(envelope) > 0.3, np.nan, 1.0) * envelope, psat_mw=10.0)


def test_rapp_backoff_depends_on_the_knee_alone():
    # Backed off from A_sat^2, a Rapp curve's EVM does not depend on its gain or its A_sat.
    soft = model.AmplifierModel(g=6.0, a_sat=4.4, s=1.2, a1=0.0, a2=0.0, b=0.0)
    scaled = model.AmplifierModel(g=3.0, a_sat=2.0, s=1.2, a1=0.0, a2=0.0, b=0.0)
    hard = model.AmplifierModel(g=6.0, a_sat=4.4, s=2.0, a1=0.0, a2=0.0, b=0.0)
    reference = evm.evm_db(soft, soft.psat_mw())
    assert evm.evm_db(scaled, scaled.psat_mw()) == pytest.approx(reference, abs=1e-6)
    assert evm.evm_db(hard, hard.psat_mw()) < reference - 5
    # 3 dB less back-off is seen
    assert evm.evm_db(soft, 2 * soft.psat_mw()) > reference + 3
