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


def sleep_lengths(capture, wakes, vdd):
    """How long run had been low at each wake edge.

    A wake only counts if the logic really slept: run must have fallen after
    the previous wake and still be low at the edge.
    """
    if "run" not in capture:
        raise ValueError("capture has no column run")
    time = capture["time"]
    high = capture["run"] > vdd / 2
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    lengths = []
    previous = -np.inf
    for number, wake in enumerate(wakes, 1):
        edge = int(np.searchsorted(time, wake))
        fall = falls[(falls <= edge) & (time[falls] > previous)]
        if not fall.size or high[fall[-1]:edge + 1].any():
            raise ValueError(f"the logic does not sleep before wake {number}")
        lengths.append(wake - time[fall[-1]])
        previous = wake
    return lengths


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


def wake_table(capture, wakes, vdd):
    """Each channel's last code before sleep and first code after each wake."""
    codes = decode_codes(capture, vdd)
    starts = rising_times(capture, codes, vdd)
    rows = []
    bounds = list(wakes[1:]) + [np.inf]
    for number, (wake, following) in enumerate(zip(wakes, bounds), 1):
        for index, channel in enumerate(CHANNELS):
            before = [k for k, code in enumerate(codes) if code[2] == index and starts[k] < wake]
            after = [k for k, code in enumerate(codes) if code[2] == index and wake < starts[k] < following]
            if not before:
                raise ValueError(f"wake {number}: channel {channel.upper()} has no code before sleep")
            if not after:
                raise ValueError(f"wake {number}: channel {channel.upper()} has no code after wake")
            last, first = codes[before[-1]], codes[after[0]]
            rows.append({
                "wake": number,
                "channel": channel,
                "code_before": last[1],
                "pn_before": last[3],
                "code_after": first[1],
                "pn_after": first[3],
                "error_lsb": first[1] - last[1],
                "delay_ns": (starts[after[0]] - wake) * 1e9,
            })
    return rows


def figures(capture, wakes, vdd):
    check_edges(capture, wakes, vdd)
    asleep = sleep_lengths(capture, wakes, vdd)
    rows = wake_table(capture, wakes, vdd)

    leads = {channel: 0 for channel in CHANNELS}
    for number in range(1, len(wakes) + 1):
        delays = {row["channel"]: row["delay_ns"] for row in rows if row["wake"] == number}
        leads[min(CHANNELS, key=delays.get)] += 1

    result = {
        "first_code_ns": max(row["delay_ns"] for row in rows),
        "code_error_lsb": max(abs(row["error_lsb"]) for row in rows),
        "pn_match": int(all(row["pn_after"] == row["pn_before"] for row in rows)),
        "wakes": len(wakes),
        "leads_a": leads["a"],
        "leads_b": leads["b"],
        "reused_pn0": sum(row["pn_before"] == 0 for row in rows),
        "reused_pn1": sum(row["pn_before"] == 1 for row in rows),
        "asleep_ns": min(asleep) * 1e9,
    }

    # Each wake and channel, for the mismatch record
    for row in rows:
        prefix = f"wake{row['wake']}_{row['channel']}_"
        for name in ["code_before", "pn_before", "code_after", "pn_after", "error_lsb", "delay_ns"]:
            result[prefix + name] = row[name]
    return result


def main(run_dir):
    vdd = float(os.environ["SIGNOFF_VDD"])
    capture = read_capture(os.path.join(run_dir, "wake_capture.txt"))
    with open(os.path.join(run_dir, "run.log")) as handle:
        wakes = wake_edges(handle.read())
    for name, value in figures(capture, wakes, vdd).items():
        print(f"{name} = {value:.10g}")
