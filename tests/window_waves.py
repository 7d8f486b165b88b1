"""Synthetic captures for the tests of the window and early edges post scripts."""

import numpy as np

VDD = 1.2
PERIOD = 6.25e-9
STEP = 5e-12


def grid(end):
    return np.arange(0.0, end, STEP)


def rise(k):
    return k * PERIOD + 0.05e-9


def fall(k):
    return k * PERIOD + 3.175e-9


def level(time, steps, start=0.0, ramp=100e-12):
    """A signal from start to each (instant, value) in turn, on ramps centred on the instants."""
    knots_time, knots_value = [time[0]], [start]
    current = start
    for instant, value in sorted(steps):
        for point, target in ((instant - ramp / 2, current), (instant + ramp / 2, value)):
            if point > knots_time[-1]:
                knots_time.append(point)
                knots_value.append(target)
        current = value
    knots_time.append(time[-1] + ramp)
    knots_value.append(current)
    return np.interp(time, knots_time, knots_value)


def pulse_steps(pairs, high=VDD):
    """Steps of a logic signal that is high from each start to each end."""
    steps = []
    for start, end in pairs:
        steps += [(start, high), (end, 0.0)]
    return steps


def clock(time):
    edges = int(time[-1] / PERIOD) + 1
    return level(time, pulse_steps((rise(k), fall(k)) for k in range(edges) if fall(k) < time[-1]))


def delayed(time, values, delay):
    """values later by delay, as a logic level (0 or VDD) with a sharp edge."""
    return VDD * (np.interp(time - delay, time, values, left=0.0) > VDD / 2)
