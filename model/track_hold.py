"""SFDR of the track_hold bench's held samples, for each pn value on its own."""

import os

import numpy as np

from model.capture import read_capture, read_figure
from model.spectrum import alias_bin, tone_metrics, worst

HOLD_DELAY_NS = 12.0
HARMONICS = 5


def held_samples(time, values, first_edge, period, count, delay):
    """Values at first_edge + k * period + delay for k = 0 .. count - 1.

    Times are in one unit throughout. The delay must put each reading inside its
    own hold, after the sampling edge and before the next one.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be one-dimensional records of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("record holds a value that is not finite")
    if np.any(np.diff(time) < 0.0):
        raise ValueError("time runs backwards")
    if count < 1 or period <= 0.0 or not 0.0 < delay < period:
        raise ValueError("need count >= 1 and a delay inside one period")

    instants = first_edge + delay + period * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError(f"record covers {time[0]:g} to {time[-1]:g}, not every reading "
                         f"({instants[0]:g} to {instants[-1]:g})")
    return np.interp(instants, time, values)


def pn_bits(levels):
    """pn of each sample from pn_a over vdda, which must sit near 0 or 1."""
    levels = np.asarray(levels, dtype=float)
    if np.any((levels > 0.1) & (levels < 0.9)):
        raise ValueError("pn_a is between its levels at a reading")
    bits = (levels > 0.5).astype(int)
    if np.any(np.diff(bits) == 0):
        raise ValueError("pn does not alternate from sample to sample")
    return bits


def check_shape(count, cycles):
    """Each pn value's half of the record must be coherent with clean harmonic bins."""
    if count != int(count) or cycles != int(cycles) or count < 32 or count % 2:
        raise ValueError(f"need an even record of at least 32 samples, not {count:g}")
    half = int(count) // 2
    tone = alias_bin(int(cycles), half)
    bins = [alias_bin(order * tone, half) for order in range(2, HARMONICS + 1)]
    if tone in (0, half // 2) or len(set(bins)) < len(bins) or {0, tone} & set(bins):
        raise ValueError(f"{cycles:g} cycles in {half} samples put the tone or a harmonic "
                         "on another's bin")
    return int(count), int(cycles)


def figures(held, pn, cycles):
    """SFDR of each pn value's samples, the worst, and that of the whole record.

    pn 1 takes the crossed pair, so its held value is the negative of the input
    and is inverted before the FFT. With the wrong sign the whole record would
    show the tone at fs/2 less its frequency, so its tone must keep about the
    amplitude of the two halves. The whole record also shows what differs
    between the two pairs (an offset at fs/2, a gain or timing difference at
    fs/2 less the tone), so no row reads its SFDR.
    """
    held = np.asarray(held, dtype=float)
    pn = np.asarray(pn, dtype=int)
    signed = np.where(pn == 1, -held, held)

    halves = {value: tone_metrics(signed[pn == value], cycles=cycles) for value in (0, 1)}
    whole = tone_metrics(signed, cycles=cycles)
    amplitude = 0.5 * (halves[0]["amplitude"] + halves[1]["amplitude"])
    if whole["amplitude"] < 0.5 * amplitude:
        raise ValueError("the dechopped pn 1 samples do not follow the input: "
                         "the held value of pn 1 is not the negative of that of pn 0")

    _, lowest = worst({value: result["sfdr_db"] for value, result in halves.items()})
    return {
        "sfdr_db": lowest,
        "sfdr_pn0_db": halves[0]["sfdr_db"],
        "sfdr_pn1_db": halves[1]["sfdr_db"],
        "sfdr_all_db": whole["sfdr_db"],
        "spur_bin_all": whole["spur_bin"],
        "held_amplitude_mv": whole["amplitude"] * 1e3,
    }


def main(run_dir):
    with open(os.path.join(run_dir, "run.log")) as log:
        text = log.read()
    first_edge = read_figure(text, "first_edge_ns") * 1e-9
    period = read_figure(text, "frame_ns") * 1e-9
    count, cycles = check_shape(read_figure(text, "record_samples"), read_figure(text, "tone_cycles"))

    capture = read_capture(os.path.join(run_dir, "held.txt"))
    for name in ("time", "held", "pn_level"):
        if name not in capture:
            raise ValueError(f"held.txt has no column {name}")
    delay = HOLD_DELAY_NS * 1e-9
    held = held_samples(capture["time"], capture["held"], first_edge, period, count, delay)
    levels = held_samples(capture["time"], capture["pn_level"], first_edge, period, count, delay)

    for name, value in figures(held, pn_bits(levels), cycles).items():
        print(f"{name} = {value:.6g}")
