"""Figures of the wake bench from its capture and the wake edges it printed."""

import os
import re

import numpy as np

from model.capture import decode_codes, read_capture

WAKE_LINE = re.compile(r"^wake(\d+)_ns\s*=\s*(\S+)\s*$", re.MULTILINE)
CHANNELS = "ab"


def wake_edges(log_text):
    """Wake edge times in seconds, in the order the bench numbered them."""
    found = sorted((int(index), float(value)) for index, value in WAKE_LINE.findall(log_text))
    if not found:
        raise ValueError("the log holds no wake edge")
    if [index for index, _ in found] != list(range(1, len(found) + 1)):
        raise ValueError("the wake edges in the log are not numbered 1 to N")
    return [value * 1e-9 for _, value in found]


def check_edges(capture, wakes, vdd):
    """Each printed wake edge must be a falling edge of the sleep pin in the capture."""
    if "sleep" not in capture:
        raise ValueError("capture has no column sleep")
    time = capture["time"]
    step = np.median(np.diff(time))
    asleep = capture["sleep"] > vdd / 2
    for number, wake in enumerate(wakes, 1):
        before = time <= wake - step
        after = time >= wake + step
        if not before.any() or not after.any():
            raise ValueError(f"wake {number} lies outside the capture")
        if not asleep[np.flatnonzero(before)[-1]] or asleep[np.flatnonzero(after)[0]]:
            raise ValueError(f"sleep does not fall at wake {number}")


def rising_times(capture, codes, vdd):
    """Time of each code's dout_valid pulse: its first grid point above vdd/2.

    This is never early, and late by less than one grid step.
    """
    time = capture["time"]
    high = capture["dout_valid"] > vdd / 2
    times = []
    for middle, *_ in codes:
        index = int(np.searchsorted(time, middle))
        while index > 0 and high[index - 1]:
            index -= 1
        times.append(time[index])
    return times


def figures(capture, wakes, vdd):
    check_edges(capture, wakes, vdd)
    codes = decode_codes(capture, vdd)
    starts = rising_times(capture, codes, vdd)

    delays = []
    errors = []
    matches = []
    leads = {channel: 0 for channel in CHANNELS}
    reused = {0: 0, 1: 0}
    bounds = list(wakes[1:]) + [np.inf]
    for number, (wake, following) in enumerate(zip(wakes, bounds), 1):
        firsts = {}
        for index, channel in enumerate(CHANNELS):
            before = [k for k, code in enumerate(codes) if code[2] == index and starts[k] < wake]
            after = [k for k, code in enumerate(codes) if code[2] == index and wake < starts[k] < following]
            if not before:
                raise ValueError(f"wake {number}: channel {channel.upper()} has no code before sleep")
            if not after:
                raise ValueError(f"wake {number}: channel {channel.upper()} has no code after wake")
            last, first = codes[before[-1]], codes[after[0]]
            firsts[channel] = starts[after[0]]
            delays.append(starts[after[0]] - wake)
            errors.append(abs(first[1] - last[1]))
            matches.append(first[3] == last[3])
            reused[last[3]] += 1
        leads[min(CHANNELS, key=firsts.get)] += 1

    return {
        "first_code_ns": max(delays) * 1e9,
        "code_error_lsb": max(errors),
        "pn_match": int(all(matches)),
        "wakes": len(wakes),
        "leads_a": leads["a"],
        "leads_b": leads["b"],
        "reused_pn0": reused[0],
        "reused_pn1": reused[1],
    }


def main(run_dir):
    vdd = float(os.environ["SIGNOFF_VDD"])
    capture = read_capture(os.path.join(run_dir, "wake_capture.txt"))
    with open(os.path.join(run_dir, "run.log")) as handle:
        wakes = wake_edges(handle.read())
    for name, value in figures(capture, wakes, vdd).items():
        print(f"{name} = {value:.10g}")
