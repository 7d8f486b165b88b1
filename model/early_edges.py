"""Figures of the early edges bench: nothing in the analog core may fire early."""

import os
import sys

import numpy as np

from model.capture import read_capture
from model.window_edges import (RUNT_FRACTION, TRACK_RISES, Clock, WindowError, corner_value, crossings,
                                outside_peak, pulses, read_figures, require, shown)

GROUPS = {
    "moves": ["m1_a8", "m0_a8", "m1_a0", "m0_a0", "m1_b8", "m0_b8", "m1_b0", "m0_b0"],
    "arm": ["arm_a", "arm_b"],
    "win": ["win_a", "win_b"],
    "pn": ["pn_a", "pn_b"],
    "cen": ["cen_a", "cen_b"],
    "run": ["run"],
    "code": ["dout_valid"],
}
CHANNELS = "ab"


def arrivals(capture, clock, vdd):
    """Earliest and latest edge of each output group after the falling clk edge it belongs to."""
    time = capture["time"]
    figures = {}
    for group, names in GROUPS.items():
        offsets = []
        for name in names:
            for rising in (True, False):
                for instant in crossings(time, capture[name], vdd / 2, rising):
                    if instant > clock.falls[0]:
                        offsets.append(instant - clock.fall_of(instant))
        if not offsets:
            raise WindowError(f"no output of group {group} moves in the capture")
        figures[f"{group}_earliest_ns"] = min(offsets) * 1e9
        figures[f"{group}_latest_ns"] = max(offsets) * 1e9
    return figures


def sample_checks(capture, clock, vdd, channel):
    """Each fall of sample must come at the rising clk edge after arm, the fourth after win.

    early counts falls ahead of that edge, off_cycle falls at another edge than
    the fourth after win, missing the arms that no fall followed.
    """
    time = capture["time"]
    # the latches settle from the power-up state before the first clk fall
    drops = crossings(time, capture[f"sample_{channel}"], vdd / 2, False)
    drops = drops[drops > clock.falls[0]]
    arms = crossings(time, capture[f"arm_{channel}"], vdd / 2, True)
    wins = crossings(time, capture[f"win_{channel}"], vdd / 2, True)
    delays, early, off_cycle, taken = [], 0, 0, set()
    for drop in drops:
        armed = arms[arms < drop]
        if not armed.size:
            raise WindowError(f"sample_{channel} falls at {drop * 1e9:.3f} ns with no arm before it")
        edge = clock.rise_after(clock.fall_of(armed[-1]))
        taken.add(float(armed[-1]))
        delay = drop - edge
        delays.append(delay)
        early += delay < 0
        set_by = wins[wins < armed[-1]]
        if not set_by.size or abs(clock.rise_after(clock.fall_of(set_by[-1]), TRACK_RISES) - edge) > clock.high / 2:
            off_cycle += 1
    if not delays:
        raise WindowError(f"sample_{channel} never falls")
    # an arm too close to the end of the capture for its edge is not missed
    due = [instant for instant in arms if clock.fall_of(instant) + clock.high + 1e-9 < time[-1]]
    name = f"sample_{channel}"
    return {
        f"{name}_falls": len(delays),
        f"{name}_early": early,
        f"{name}_off_cycle": off_cycle,
        f"{name}_missing": len([instant for instant in due if float(instant) not in taken]),
        f"{name}_delay_min_ns": min(delays) * 1e9,
        f"{name}_delay_max_ns": max(delays) * 1e9,
    }


def ckc_checks(capture, clock, vdd, channel):
    """Comparator clock pulses of every whole cen window against clk's rising edges in it.

    short counts pulses narrower than clk's high phase at the pin, stray the
    pulses outside every window, and the runt is the highest level of ckc
    away from its pulses.
    """
    time = capture["time"]
    ckc = capture[f"ckc_{channel}"]
    spans = pulses(time, ckc, vdd / 2)
    closes = crossings(time, capture[f"cen_{channel}"], vdd / 2, False)
    counted, expected, windows = 0, 0, []
    for opened in crossings(time, capture[f"cen_{channel}"], vdd / 2, True):
        later = closes[closes > opened]
        if not later.size:
            continue
        start, stop = clock.fall_of(opened), clock.fall_of(later[0])
        expected += int(np.count_nonzero((clock.rises > start) & (clock.rises < stop)))
        windows.append((opened - 0.5e-9, later[0] + 1e-9))
    if not windows:
        raise WindowError(f"cen_{channel} opens no whole window")
    end = windows[-1][1]
    stray = 0
    for rise, _ in spans:
        if any(low <= rise <= high for low, high in windows):
            counted += 1
        elif rise < end:
            stray += 1
    settled = clock.falls[0]
    judged = [(rise, fall) for rise, fall in spans if rise < end]
    name = f"ckc_{channel}"
    return {
        f"{name}_pulses": counted,
        f"{name}_expected": expected,
        f"{name}_stray": stray,
        f"{name}_short": sum(fall - rise < clock.high for rise, fall in judged),
        f"{name}_narrowest_ns": min((fall - rise for rise, fall in judged), default=0.0) * 1e9,
        f"{name}_runt_v": outside_peak(time, ckc, spans, settled, end),
    }


def early_figures(capture, vdd):
    names = ["time", "clk"] + [name for group in GROUPS.values() for name in group]
    require(capture, names + [f"{kind}_{channel}" for kind in ("sample", "ckc") for channel in CHANNELS])
    clock = Clock(capture, vdd)
    figures = arrivals(capture, clock, vdd)
    fires = 0
    for channel in CHANNELS:
        checks = sample_checks(capture, clock, vdd, channel)
        fires += checks[f"sample_{channel}_early"] + checks[f"sample_{channel}_off_cycle"]
        fires += checks[f"sample_{channel}_missing"]
        figures.update(checks)
    for channel in CHANNELS:
        checks = ckc_checks(capture, clock, vdd, channel)
        fires += abs(checks[f"ckc_{channel}_pulses"] - checks[f"ckc_{channel}_expected"])
        fires += checks[f"ckc_{channel}_stray"] + checks[f"ckc_{channel}_short"]
        fires += checks[f"ckc_{channel}_runt_v"] > RUNT_FRACTION * vdd
        figures.update(checks)
    figures["clk_high_ns"] = clock.high * 1e9
    figures["early_fires"] = int(fires)
    return figures


def main(run_dir):
    try:
        capture = read_capture(os.path.join(run_dir, "early_edges.txt"))
        figures = early_figures(capture, corner_value("vdd"))
    except (OSError, ValueError, WindowError) as error:
        sys.exit(f"early_edges: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# record of `make early-edges`

LABELS = {
    "moves": "moves (m1, m0 of bits 8 and 0)",
    "arm": "arm",
    "win": "win",
    "pn": "pn",
    "cen": "cen",
    "run": "run",
    "code": "code (dout_valid)",
}


def record(run_dir):
    """The record's tables from the run's post.log."""
    figures = read_figures(os.path.join(run_dir, "post.log"))
    if not figures:
        return "The run printed no figures.\n"
    lines = ["## Edges at the analog inputs", "",
             "Every edge of each group, counted from the falling edge at the clk pin that it follows.", "",
             "| Group | Earliest (ns) | Latest (ns) |", "|---|---|---|"]
    for group, label in LABELS.items():
        lines.append(f"| {label} | {shown(figures.get(group + '_earliest_ns'), 4)} "
                     f"| {shown(figures.get(group + '_latest_ns'), 4)} |")
    lines += ["", "## Sampling latches", "",
              "Each fall of sample_X should come at the rising clk edge after arm_X, the fourth after win_X.", "",
              "| Channel | Falls | Early | At another edge | Arms without a fall | Delay from the edge (ns) |",
              "|---|---|---|---|---|---|"]
    for channel in CHANNELS:
        name = f"sample_{channel}"
        delay = f"{shown(figures.get(name + '_delay_min_ns'), 3)} to {shown(figures.get(name + '_delay_max_ns'), 3)}"
        lines.append(f"| {channel.upper()} | " + " | ".join(
            shown(figures.get(f"{name}_{item}"), 0) for item in ("falls", "early", "off_cycle", "missing"))
            + f" | {delay} |")
    lines += ["", "## Comparator clocks", "",
              f"A pulse is short when it is narrower than clk's high phase at the pin, "
              f"{shown(figures.get('clk_high_ns'), 3)} ns in this run.", "",
              "| Channel | Pulses in cen windows | Expected | Outside the windows | Short | Narrowest (ns) "
              "| Highest level between pulses (V) |", "|---|---|---|---|---|---|---|"]
    for channel in CHANNELS:
        name = f"ckc_{channel}"
        lines.append(f"| {channel.upper()} | " + " | ".join(
            shown(figures.get(f"{name}_{item}"), 0) for item in ("pulses", "expected", "stray", "short"))
            + f" | {shown(figures.get(name + '_narrowest_ns'), 3)} | {shown(figures.get(name + '_runt_v'), 4)} |")
    lines += ["", f"early_fires, the sum of every count above that should be zero and of every pulse count "
              f"that misses its expected number, is {shown(figures.get('early_fires'), 0)}."]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] != "record":
        sys.exit("usage: python3 -m model.early_edges record RUN_FOLDER")
    sys.stdout.write(record(sys.argv[2]))
