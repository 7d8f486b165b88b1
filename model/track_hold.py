"""Held samples of the track_hold bench and their SFDR."""

import os

import numpy as np

from model.capture import read_figure
from model.spectrum import tone_metrics, worst

CYCLES = 59
COUNT = 64
HOLD_DELAY_NS = 12.0


def held_samples(time, vdiff, first_edge, period, count, delay):
    """Values of vdiff at first_edge + k * period + delay for k = 0 .. count - 1.

    Times are in one unit throughout. The delay must put each reading inside its
    own hold, after the sampling edge and before the next one.
    """
    time = np.asarray(time, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    if time.ndim != 1 or time.shape != vdiff.shape or time.size < 2:
        raise ValueError("time and vdiff must be one-dimensional records of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vdiff))):
        raise ValueError("record holds a value that is not finite")
    if np.any(np.diff(time) < 0.0):
        raise ValueError("time runs backwards")
    if count < 1 or period <= 0.0 or not 0.0 < delay < period:
        raise ValueError("need count >= 1 and a delay inside one period")

    instants = first_edge + delay + period * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError(f"record covers {time[0]:g} to {time[-1]:g}, not every reading "
                         f"({instants[0]:g} to {instants[-1]:g})")
    return np.interp(instants, time, vdiff)


def read_record(path):
    """Time and value columns of a wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2:
        raise ValueError(f"{path} has no value column")
    return data[:, 0], data[:, 1]


def main(run_dir):
    with open(os.path.join(run_dir, "run.log")) as log:
        text = log.read()
    first_edge = read_figure(text, "first_edge_ns") * 1e-9
    period = read_figure(text, "frame_ns") * 1e-9

    sfdr = {}
    for pn in (0, 1):
        time, vdiff = read_record(os.path.join(run_dir, f"held_pn{pn}.txt"))
        samples = held_samples(time, vdiff, first_edge, period, COUNT, HOLD_DELAY_NS * 1e-9)
        sfdr[pn] = tone_metrics(samples, cycles=CYCLES)["sfdr_db"]

    _, lowest = worst({f"pn{pn}": value for pn, value in sfdr.items()})
    print(f"sfdr_db = {lowest:.3f}")
    for pn, value in sfdr.items():
        print(f"sfdr_pn{pn}_db = {value:.3f}")
