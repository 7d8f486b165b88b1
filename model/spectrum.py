"""Coherent single-tone spectrum figures."""

import numpy as np


def tone_metrics(samples, cycles=None, harmonics=5):
    """SNDR, SFDR, SNR and THD of a coherently sampled tone.

    The record must hold a whole number of tone periods, so no window is
    used and every bin but DC, the tone and its aliases is noise or spur.
    """
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size < 16:
        raise ValueError("need a one-dimensional record of at least 16 samples")
    if not np.all(np.isfinite(x)):
        raise ValueError("record holds a value that is not finite")
    count = x.size
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2
    power[1:] *= 2.0
    if count % 2 == 0:
        power[-1] /= 2.0
    power[0] = 0.0

    if cycles is None:
        signal_bin = int(np.argmax(power))
    else:
        signal_bin = alias_bin(cycles, count)
    if signal_bin == 0 or power[signal_bin] <= 0.0:
        raise ValueError("no tone in the record")

    signal = power[signal_bin]
    rest = power.copy()
    rest[signal_bin] = 0.0
    if not np.any(rest > 0.0):
        raise ValueError("record has no noise or spur at all; it cannot be a capture")

    harmonic_bins = {alias_bin(signal_bin * order, count) for order in range(2, harmonics + 1)}
    harmonic_bins.discard(signal_bin)
    harmonic_bins.discard(0)
    distortion = sum(rest[b] for b in harmonic_bins)
    noise = rest.sum() - distortion
    spur_bin = int(np.argmax(rest))

    return {
        "sndr_db": 10.0 * np.log10(signal / rest.sum()),
        "sfdr_db": 10.0 * np.log10(signal / rest[spur_bin]),
        "snr_db": 10.0 * np.log10(signal / noise) if noise > 0.0 else float("inf"),
        "thd_db": 10.0 * np.log10(distortion / signal) if distortion > 0.0 else float("-inf"),
        "signal_bin": signal_bin,
        "spur_bin": spur_bin,
        "amplitude": float(np.sqrt(2.0 * signal) / count),
    }


def alias_bin(frequency_bin, count):
    """Bin at which a tone of frequency_bin cycles per record lands after sampling."""
    folded = int(frequency_bin) % count
    return count - folded if folded > count // 2 else folded


def worst(figures, lowest=True):
    """Name and value of the worst entry of a {name: figure} mapping."""
    if not figures:
        raise ValueError("nothing to pick from")
    pick = min if lowest else max
    name = pick(figures, key=figures.get)
    return name, figures[name]
