"""Single-carrier 64-QAM EVM through a memoryless amplifier model."""

import numpy as np
from scipy.optimize import brentq

SEED = 64
ROLLOFF = 0.35
BACKOFF_DB = 6.0
SYMBOLS = 4096
OVERSAMPLE = 8
SPAN_SYMBOLS = 32


class EvmError(ValueError):
    """An EVM record that cannot be made as asked."""


def rrc_taps(rolloff, oversample=OVERSAMPLE, span=SPAN_SYMBOLS):
    """Root-raised-cosine impulse response over `span` symbols, unit energy."""
    if not 0 < rolloff <= 1:
        raise EvmError(f"roll-off must lie in (0, 1], got {rolloff}")
    if int(oversample) != oversample or oversample < 2:
        raise EvmError(f"oversampling must be a whole number of at least 2, got {oversample}")
    if int(span) != span or span < 2 or span % 2:
        raise EvmError(f"span must be an even number of symbols, got {span}")
    t = np.arange(-span * oversample // 2, span * oversample // 2 + 1) / oversample
    beta = rolloff
    taps = np.empty(t.size)
    centre = t == 0
    # At t = +-1/(4 beta) the general form is 0/0, so we use its limit there.
    edge = np.isclose(np.abs(t), 1 / (4 * beta))
    general = ~(centre | edge)
    tg = t[general]
    taps[general] = ((np.sin(np.pi * tg * (1 - beta)) + 4 * beta * tg * np.cos(np.pi * tg * (1 + beta)))
                     / (np.pi * tg * (1 - (4 * beta * tg) ** 2)))
    taps[centre] = 1 + beta * (4 / np.pi - 1)
    taps[edge] = beta / np.sqrt(2) * ((1 + 2 / np.pi) * np.sin(np.pi / (4 * beta))
                                      + (1 - 2 / np.pi) * np.cos(np.pi / (4 * beta)))
    return taps / np.sqrt(np.sum(taps**2))


def qam64(count, rng):
    """Random 64-QAM symbols with unit average power."""
    levels = np.arange(-7, 8, 2)
    in_phase = rng.choice(levels, count)
    quadrature = rng.choice(levels, count)
    return (in_phase + 1j * quadrature) / np.sqrt(42)


def shape(symbols, taps, oversample=OVERSAMPLE):
    upsampled = np.zeros(symbols.size * oversample, dtype=complex)
    upsampled[::oversample] = symbols
    return np.convolve(upsampled, taps)


def receive(waveform, taps, count, oversample=OVERSAMPLE):
    """Matched filter and symbol-centre samples of a shaped record of `count` symbols."""
    filtered = np.convolve(waveform, taps)
    delay = taps.size - 1
    return filtered[delay:delay + count * oversample:oversample]


def evm_of(received, sent):
    """RMS error over RMS reference after the best complex gain."""
    gain = np.vdot(sent, received) / np.vdot(sent, sent)
    error = received - gain * sent
    return np.sqrt(np.sum(np.abs(error) ** 2) / np.sum(np.abs(gain * sent) ** 2))


def drive_for_backoff(amplifier, waveform, target_mw):
    """Input scale that brings the average output power to `target_mw`."""

    def output_mw(scale):
        return np.mean(np.abs(amplifier(scale * waveform)) ** 2)

    # small-signal gain first, then a scan up to the first scale past the target
    probe = 1e-6 / np.sqrt(np.mean(np.abs(waveform) ** 2))
    small_gain = output_mw(probe) / probe**2
    if not (np.isfinite(small_gain) and small_gain > 0):
        raise EvmError("the amplifier has no small-signal gain")
    linear_scale = np.sqrt(target_mw / small_gain)
    scales = linear_scale * np.logspace(-2, 2, 81)
    powers = np.array([output_mw(scale) for scale in scales])
    above = np.nonzero(powers >= target_mw)[0]
    if above.size == 0 or above[0] == 0:
        raise EvmError(f"the amplifier never brings {target_mw:.4g} mW on average to its output")
    low, high = scales[above[0] - 1], scales[above[0]]
    return brentq(lambda scale: output_mw(scale) - target_mw, low, high, xtol=1e-12 * high)


def evm_db(amplifier, psat_mw, backoff_db=BACKOFF_DB, rolloff=ROLLOFF, seed=SEED,
           symbols=SYMBOLS, receive_rolloff=None):
    """EVM in dB of 64-QAM at `backoff_db` below `psat_mw`, through `amplifier`.

    `receive_rolloff` defaults to the transmit roll-off, as in a matched receiver.
    """
    if amplifier is None or not callable(amplifier):
        raise EvmError("no amplifier model given")
    if psat_mw is None or not np.isfinite(psat_mw) or psat_mw <= 0:
        raise EvmError(f"saturated output power must be a positive number of mW, got {psat_mw}")
    if seed is None:
        raise EvmError("the EVM record needs a fixed seed")
    if int(symbols) != symbols or symbols < 4 * SPAN_SYMBOLS:
        raise EvmError(f"too few symbols for the filter span: {symbols}")

    transmit_taps = rrc_taps(rolloff)
    receive_taps = rrc_taps(rolloff if receive_rolloff is None else receive_rolloff)
    sent = qam64(symbols, np.random.default_rng(seed))
    waveform = shape(sent, transmit_taps)

    # power is set over the record's middle, away from the filter's ramps
    middle = slice(SPAN_SYMBOLS * OVERSAMPLE, (symbols - SPAN_SYMBOLS) * OVERSAMPLE)
    target_mw = psat_mw * 10 ** (-backoff_db / 10)
    scale = drive_for_backoff(lambda x: amplifier(x)[middle], waveform, target_mw)
    output = amplifier(scale * waveform)
    if output.shape != waveform.shape or not np.all(np.isfinite(output)):
        raise EvmError("the amplifier returned a record of another length or with NaN")

    received = receive(output, receive_taps, symbols)
    inner = slice(SPAN_SYMBOLS, symbols - SPAN_SYMBOLS)
    return float(20 * np.log10(evm_of(received[inner], sent[inner])))
