"""Figures of the window benches: how far each logic output may move in its window."""

import os
import sys

import numpy as np

from model.capture import read_capture

PERIOD = 6.25e-9
HALF = PERIOD / 2
MSB_LSB = 256
SETTLED_LSB = 0.25
REFERENCE_OFFSET = 0.05e-9
MATCH = 0.01e-9
ARM_SHIFT_PS = 1.0
CEN_SHIFT_PS = 5.0
RUNT_FRACTION = 0.1

# win rises at a falling clk edge and the sampling edge is the fourth rising
# clk edge after it, 21.9 ns later
TRACK_RISES = 4

# A logic edge up to this far ahead of a falling clk edge belongs to that edge.
EARLY_SPAN = 1e-9

BENCHES = ("window_moves", "window_arm", "window_clock", "window_track")


class WindowError(Exception):
    pass


def corner_value(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise WindowError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def require(capture, names):
    missing = [name for name in names if name not in capture]
    if missing:
        raise WindowError("capture has no column " + ", ".join(missing))


def crossings(time, values, level, rising):
    """Times at which values cross level upwards or downwards, interpolated."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def pulses(time, values, level):
    """(start, end) of every whole pulse above level."""
    starts = crossings(time, values, level, True)
    ends = crossings(time, values, level, False)
    found = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            found.append((start, later[0]))
    return found


def outside_peak(time, values, spans, low, high, margin=0.1e-9):
    """Highest value in [low, high] away from the given pulses."""
    keep = (time >= low) & (time <= high)
    for start, end in spans:
        keep &= (time < start - margin) | (time > end + margin)
    return float(values[keep].max()) if keep.any() else 0.0


class Clock:
    """Half-supply edges of the bench clock at the clk pin."""

    def __init__(self, capture, vdd):
        require(capture, ["time", "clk"])
        time, clk = capture["time"], capture["clk"]
        self.rises = crossings(time, clk, vdd / 2, True)
        self.falls = crossings(time, clk, vdd / 2, False)
        if self.rises.size < 2 or self.falls.size < 2:
            raise WindowError("the capture holds too few clk edges")
        widths = [end - start for start, end in pulses(time, clk, vdd / 2)]
        self.high = float(np.median(widths))

    def fall_of(self, instant):
        """The falling edge that a logic edge at instant belongs to."""
        earlier = self.falls[self.falls <= instant + EARLY_SPAN]
        if not earlier.size:
            raise WindowError(f"no falling clk edge before {instant * 1e9:.3f} ns")
        return float(earlier[-1])

    def rise_after(self, instant, count=1):
        later = self.rises[self.rises > instant]
        if later.size < count:
            raise WindowError(f"the capture ends before rising clk edge {count} after {instant * 1e9:.3f} ns")
        return float(later[count - 1])


# DAC moves

def move_figures(capture, vdd):
    """Settling of each MSB move to a quarter LSB, from the move's half-supply crossing."""
    require(capture, ["time", "top", "m1_8", "m0_8"])
    time, top = capture["time"], capture["top"]
    edges = []
    for name in ("m1", "m0"):
        for rising, kind in ((True, "move"), (False, "reset")):
            for instant in crossings(time, capture[f"{name}_8"], vdd / 2, rising):
                edges.append((instant, f"{kind}_{name}"))
    edges.sort()
    kinds = [kind for _, kind in edges]
    if sorted(kinds) != ["move_m0", "move_m1", "reset_m0", "reset_m1"]:
        raise WindowError("the capture must hold one move and one reset of m1 and of m0")

    figures = {}
    for number, (start, kind) in enumerate(edges):
        end = edges[number + 1][0] if number + 1 < len(edges) else time[-1]
        # The next move's driver can start before its input's midpoint.
        end -= 0.2e-9
        tail = (time > end - 0.5e-9) & (time < end)
        if not tail.any() or end - start < 5e-9:
            raise WindowError(f"{kind} has too little time to settle in the capture")
        final = float(top[tail].mean())
        step = final - float(np.interp(start - 0.2e-9, time, top))
        lsb = abs(step) / MSB_LSB
        error = np.abs(top - final) - SETTLED_LSB * lsb
        inside = np.flatnonzero((time > start) & (time < end))
        late = inside[error[inside] > 0]
        settle = 0.0
        if late.size:
            last = late[-1]
            share = error[last] / (error[last] - error[last + 1])
            settle = time[last] + share * (time[last + 1] - time[last]) - start
        figures[f"{kind}_settle_ns"] = settle * 1e9
        if kind == "move_m1":
            figures["lsb_mv"] = lsb * 1e3
    figures["move_settle_ns"] = max(figures["move_m1_settle_ns"], figures["move_m0_settle_ns"])
    figures["reset_settle_ns"] = max(figures["reset_m1_settle_ns"], figures["reset_m0_settle_ns"])
    figures["move_late_limit_ns"] = HALF * 1e9 - figures["move_settle_ns"]
    return figures


# arm

def arm_figures(capture, vdd):
    """Early resets of the sampling latch, and the sampling instant's shift, for each arm offset."""
    require(capture, ["time", "clk", "input"] + [f"{name}_{channel}" for name in ("arm", "sample", "held")
                                                 for channel in "ab"])
    clock = Clock(capture, vdd)
    time = capture["time"]
    figures = {}
    early, clean = [], []
    for channel in "ab":
        drops = crossings(time, capture[f"sample_{channel}"], vdd / 2, False)
        trials = []
        for instant in crossings(time, capture[f"arm_{channel}"], vdd / 2, True):
            fall = clock.fall_of(instant)
            edge = clock.rise_after(fall)
            found = drops[(drops > fall - EARLY_SPAN) & (drops < edge + 2e-9)]
            if not found.size:
                raise WindowError(f"sample_{channel} does not fall after arm at {instant * 1e9:.3f} ns")
            # slope of the input while the switches still track, ahead of the edge
            slope = (np.interp(edge - 0.5e-9, time, capture["input"])
                     - np.interp(edge - 1.5e-9, time, capture["input"])) / 1e-9
            if abs(slope) < 1e7:
                raise WindowError(f"the input does not ramp through the edge at {edge * 1e9:.3f} ns")
            # the held value against the input at the edge, over the slope, is the instant
            held = float(np.interp(edge + 2.5e-9, time, capture[f"held_{channel}"]))
            held -= float(np.interp(edge, time, capture["input"]))
            trials.append((instant - fall, bool(found[0] < edge), held / slope))
        if not trials:
            raise WindowError(f"arm_{channel} never rises")

        references = [instant for offset, reset, instant in trials
                      if abs(offset - REFERENCE_OFFSET) < MATCH and not reset]
        if not references:
            raise WindowError(f"channel {channel} has no sample with arm at {REFERENCE_OFFSET * 1e9:g} ns")
        reference = float(np.mean(references))
        figures[f"arm_{channel}_reference_spread_ps"] = (max(references) - min(references)) * 1e12

        for index, (offset, reset, instant) in enumerate(trials):
            name = f"arm_{channel}{index}"
            figures[f"{name}_offset_ns"] = offset * 1e9
            figures[f"{name}_early"] = int(reset)
            if reset:
                early.append(offset)
            else:
                shift = (instant - reference) * 1e12
                figures[f"{name}_shift_ps"] = shift
                clean.append((offset, shift))

    passed = [offset for offset, _ in clean if not early or offset > max(early)]
    if early:
        figures["arm_early_fail_ns"] = max(early) * 1e9
    if passed:
        figures["arm_early_pass_ns"] = min(passed) * 1e9
    moved = [offset for offset, shift in clean if abs(shift) > ARM_SHIFT_PS and offset > REFERENCE_OFFSET]
    steady = [offset for offset, shift in clean if offset >= REFERENCE_OFFSET and (not moved or offset < min(moved))]
    if steady:
        figures["arm_late_pass_ns"] = max(steady) * 1e9
    if moved:
        figures["arm_late_fail_ns"] = min(moved) * 1e9
    return figures


# cen and run

def cen_figures(capture, vdd, clock):
    """Comparator clock pulses of every cen window against the clk pulses it should pass.

    A window glitches when it passes another number of pulses than clk has
    rising edges in it, leaves a runt on ckc, or cuts a pulse shorter than
    clk's high phase at the pin. extra marks the first two alone.
    """
    time = capture["time"]
    figures = {}
    early_fail, early_pass, early_extra, late_pass, late_fail = [], [], [], [], []
    for channel in "ab":
        ckc = capture[f"ckc_{channel}"]
        spans = pulses(time, ckc, vdd / 2)
        closes = crossings(time, capture[f"cen_{channel}"], vdd / 2, False)
        windows = []
        for opened in crossings(time, capture[f"cen_{channel}"], vdd / 2, True):
            later = closes[closes > opened]
            if not later.size:
                continue
            closed = later[0]
            start, stop = clock.fall_of(opened), clock.fall_of(closed)
            expected = int(np.count_nonzero((clock.rises > start) & (clock.rises < stop)))
            low, high = opened - 0.5e-9, closed + 1e-9
            inside = [(rise, fall) for rise, fall in spans if low <= rise <= high]
            narrowest = min((fall - rise for rise, fall in inside), default=0.0)
            runt = outside_peak(time, ckc, inside, low, high)
            extra = len(inside) != expected or runt > RUNT_FRACTION * vdd
            glitch = extra or narrowest < clock.high
            delay = inside[0][0] - clock.rise_after(start) if inside else float("nan")
            windows.append((opened - start, len(inside), expected, narrowest, runt, delay, glitch, extra))
        if not windows:
            raise WindowError(f"cen_{channel} opens no whole window")

        references = [delay for offset, *_, delay, glitch, _ in windows
                      if abs(offset - REFERENCE_OFFSET) < MATCH and not glitch]
        if not references:
            raise WindowError(f"channel {channel} has no clean window with cen at {REFERENCE_OFFSET * 1e9:g} ns")
        reference = float(np.mean(references))

        for index, (offset, count, expected, narrowest, runt, delay, glitch, extra) in enumerate(windows):
            name = f"cen_{channel}{index}"
            figures[f"{name}_offset_ns"] = offset * 1e9
            figures[f"{name}_pulses"] = count
            figures[f"{name}_expected"] = expected
            figures[f"{name}_narrowest_ns"] = narrowest * 1e9
            figures[f"{name}_runt_v"] = runt
            figures[f"{name}_glitch"] = int(glitch)
            if count:
                figures[f"{name}_shift_ps"] = (delay - reference) * 1e12
            if offset < EARLY_SPAN:
                (early_fail if glitch else early_pass).append(offset)
                if extra:
                    early_extra.append(offset)
            else:
                moved = glitch or abs(delay - reference) * 1e12 > CEN_SHIFT_PS
                (late_fail if moved else late_pass).append(offset)

    if early_fail:
        figures["cen_early_fail_ns"] = max(early_fail) * 1e9
    if early_extra:
        figures["cen_early_extra_ns"] = max(early_extra) * 1e9
    passed = [offset for offset in early_pass if not early_fail or offset > max(early_fail)]
    if passed:
        figures["cen_early_pass_ns"] = min(passed) * 1e9
    steady = [offset for offset in late_pass if not late_fail or offset < min(late_fail)]
    if steady:
        figures["cen_late_pass_ns"] = max(steady) * 1e9
    if late_fail:
        figures["cen_late_fail_ns"] = min(late_fail) * 1e9
    return figures


IDLE = ("ckc_a", "ckc_b", "sample_a", "sample_b", "strike_a", "strike_b")


def run_figures(capture, vdd, clock):
    """For each stop of run, the narrowest clk_int pulse around it and the idle channels' peak."""
    time = capture["time"]
    rises = crossings(time, capture["run"], vdd / 2, True)
    spans = pulses(time, capture["clk_int"], vdd / 2)
    figures = {}
    peaks = []
    for index, stopped in enumerate(crossings(time, capture["run"], vdd / 2, False)):
        later = rises[rises > stopped]
        if not later.size:
            raise WindowError(f"run does not rise again after {stopped * 1e9:.3f} ns")
        low, high = stopped - 4e-9, later[0] + 4e-9
        around = [end - start for start, end in spans if low <= start <= high]
        keep = (time >= low) & (time <= high)
        peak = max(float(capture[name][keep].max()) for name in IDLE)
        peaks.append(peak)
        name = f"run{index}"
        figures[f"{name}_offset_ns"] = (stopped - clock.fall_of(stopped)) * 1e9
        figures[f"{name}_clock_narrowest_ns"] = min(around, default=0.0) * 1e9
        figures[f"{name}_idle_peak_v"] = peak
    if not peaks:
        raise WindowError("run never falls")
    figures["run_idle_peak_v"] = max(peaks)
    return figures


def clock_figures(capture, vdd):
    require(capture, ["time", "clk", "run", "clk_int"] + [f"cen_{channel}" for channel in "ab"] + list(IDLE))
    clock = Clock(capture, vdd)
    figures = cen_figures(capture, vdd, clock)
    figures.update(run_figures(capture, vdd, clock))
    figures["clk_high_ns"] = clock.high * 1e9
    return figures


# win and pn

def win_figures(capture, vdd, lsb, clock):
    """Track settling of channel A from each win edge, and what a late win costs the held value."""
    time = capture["time"]
    error = capture["held_a"] - capture["source"]
    arms = crossings(time, capture["arm_a"], vdd / 2, True)
    figures = {}
    trials = []
    for index, instant in enumerate(crossings(time, capture["win_a"], vdd / 2, True)):
        fall = clock.fall_of(instant)
        edge = clock.rise_after(fall, TRACK_RISES)
        later = arms[(arms > instant) & (arms < edge)]
        if not later.size:
            raise WindowError(f"arm_a does not rise between win at {instant * 1e9:.3f} ns and its edge")
        # The kick's end at arm disturbs the plates by about a quarter LSB, so
        # the settling is taken up to arm.
        span = np.flatnonzero((time > instant) & (time < later[0] - 0.05e-9))
        excess = np.abs(error[span]) - SETTLED_LSB * lsb
        settle = 0.0
        if (excess > 0).any():
            last = span[np.flatnonzero(excess > 0)[-1]]
            over = abs(error[last]) - SETTLED_LSB * lsb
            under = abs(error[last + 1]) - SETTLED_LSB * lsb
            share = over / (over - under) if over != under else 0.0
            settle = time[last] + share * (time[last + 1] - time[last]) - instant
        name = f"win_a{index}"
        figures[f"{name}_offset_ns"] = (instant - fall) * 1e9
        figures[f"{name}_settle_ns"] = settle * 1e9
        figures[f"{name}_edge_error_lsb"] = float(np.interp(edge, time, error)) / lsb
        held = float(np.interp(edge + 2.5e-9, time, capture["held_a"]))
        source = float(np.interp(edge, time, capture["source"]))
        trials.append((instant - fall, settle, edge - fall, held, np.sign(source)))
    if not trials:
        raise WindowError("win_a never rises")

    figures["track_settle_ns"] = max(settle for _, settle, *_ in trials) * 1e9
    figures["win_late_limit_ns"] = min(span - settle for _, settle, span, *_ in trials) * 1e9
    shifts = []
    for polarity in (-1.0, 1.0):
        early = [held for offset, _, _, held, sign in trials if sign == polarity and offset < EARLY_SPAN]
        late = [held for offset, _, _, held, sign in trials if sign == polarity and offset >= EARLY_SPAN]
        if early and late:
            shifts.append((np.mean(late) - np.mean(early)) / lsb)
    if not shifts:
        raise WindowError("no input polarity is held after both an early and a late win")
    figures["win_held_shift_lsb"] = float(max(shifts, key=abs))
    return figures


GATES = ("gate_sp", "gate_sn", "gate_xp", "gate_xn")


def pn_figures(capture, vdd, clock):
    """Peak of channel B's deselected switch gates for each pn edge against win."""
    time = capture["time"]
    wins = crossings(time, capture["win_b"], vdd / 2, True)
    edges = [(instant, 1) for instant in crossings(time, capture["pn_b"], vdd / 2, True)]
    edges += [(instant, 0) for instant in crossings(time, capture["pn_b"], vdd / 2, False)]
    figures = {}
    ahead, off = [], []
    for index, (instant, value) in enumerate(sorted(edges)):
        near = wins[np.abs(wins - instant) < PERIOD]
        if not near.size:
            raise WindowError(f"no win_b rises within a clk period of pn at {instant * 1e9:.3f} ns")
        win = near[np.argmin(np.abs(near - instant))]
        edge = clock.rise_after(clock.fall_of(win), TRACK_RISES)
        deselected = ("gate_sp", "gate_sn") if value else ("gate_xp", "gate_xn")
        keep = (time > min(instant, win) - 0.2e-9) & (time < edge - 0.3e-9)
        peak = max(float(capture[name][keep].max()) for name in deselected)
        name = f"pn_b{index}"
        figures[f"{name}_lead_ns"] = (instant - win) * 1e9
        figures[f"{name}_deselected_v"] = peak
        if instant < win - 0.3e-9:
            ahead.append(peak)
            keep = (time > instant - 0.2e-9) & (time < min(instant + 3e-9, win - 0.1e-9))
            level = max(float(capture[gate][keep].max()) for gate in GATES)
            figures[f"{name}_off_v"] = level
            off.append(level)
    if not edges:
        raise WindowError("pn_b never moves")
    if ahead:
        figures["pn_ahead_deselected_v"] = max(ahead)
        figures["pn_off_v"] = max(off)
    return figures


def track_figures(capture, vdd, lsb):
    require(capture, ["time", "clk", "win_a", "arm_a", "win_b", "pn_b", "source", "held_a"] + list(GATES))
    clock = Clock(capture, vdd)
    figures = win_figures(capture, vdd, lsb, clock)
    figures.update(pn_figures(capture, vdd, clock))
    return figures


def figures_of(bench, capture, vdd):
    if bench == "window_moves":
        return move_figures(capture, vdd)
    if bench == "window_arm":
        return arm_figures(capture, vdd)
    if bench == "window_clock":
        return clock_figures(capture, vdd)
    if bench == "window_track":
        lsb = 2 * (corner_value("vrefp") - corner_value("vrefn")) / 1024
        return track_figures(capture, vdd, lsb)
    raise WindowError(f"unknown window bench {bench}")


def main(run_dir, bench):
    try:
        capture = read_capture(os.path.join(run_dir, f"{bench}.txt"))
        figures = figures_of(bench, capture, corner_value("vdd"))
    except (OSError, ValueError, WindowError) as error:
        sys.exit(f"{bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# record of `make window-edges`

CORNERS = ("slow", "fast")


def read_figures(path):
    """name = value lines of a post.log; an empty dict when the run left none."""
    figures = {}
    try:
        with open(path) as handle:
            for line in handle:
                name, equals, value = line.partition(" = ")
                if equals:
                    try:
                        figures[name.strip()] = float(value)
                    except ValueError:
                        pass
    except OSError:
        pass
    return figures


def shown(value, digits=2):
    return "none" if value is None else f"{value:.{digits}f}"


def record(out_dir):
    """The record's tables from the post.log of every window run under out_dir."""
    runs = {(bench, corner): read_figures(os.path.join(out_dir, "spec", bench, corner, "post.log"))
            for bench in BENCHES for corner in CORNERS}
    lines = []

    def figure(bench, corner, name):
        return runs[(bench, corner)].get(name)

    def either(bench, name):
        values = [figure(bench, corner, name) for corner in CORNERS]
        return next((value for value in values if value is not None), None)

    def both(bench, name, digits=2):
        return " | ".join(shown(figure(bench, corner, name), digits) for corner in CORNERS)

    def sample_rows(bench, samples, cells_of):
        """A row for each sample that the runs printed: its label, its offset and each corner's cells."""
        rows = []
        for label, name in samples:
            offset = either(bench, name + "_offset_ns")
            if offset is None:
                continue
            cells = [cell for corner in CORNERS for cell in cells_of(corner, name)]
            rows.append(f"| {label} | {offset:.3f} | " + " | ".join(cells) + " |")
        return rows

    def channel_samples(prefix, channels="ab", count=16):
        return [(f"{channel.upper()}{index}", f"{prefix}_{channel}{index}")
                for channel in channels for index in range(count)]

    def arm_cells(corner, name):
        early = figure("window_arm", corner, name + "_early")
        return ["none" if early is None else ("yes" if early else "no"),
                shown(figure("window_arm", corner, name + "_shift_ps"), 1)]

    def cen_cells(corner, name):
        count = figure("window_clock", corner, name + "_pulses")
        expected = figure("window_clock", corner, name + "_expected")
        return ["none" if count is None else f"{count:.0f} of {expected:.0f}",
                shown(figure("window_clock", corner, name + "_narrowest_ns"), 3),
                shown(figure("window_clock", corner, name + "_shift_ps"), 1)]

    def run_cells(corner, name):
        return [shown(figure("window_clock", corner, name + "_clock_narrowest_ns"), 3),
                shown(figure("window_clock", corner, name + "_idle_peak_v"), 4)]

    def win_cells(corner, name):
        return [shown(figure("window_track", corner, name + "_settle_ns")),
                shown(figure("window_track", corner, name + "_edge_error_lsb"), 4)]

    def arm_trial(offset, item):
        """Name of the figure of the arm sample nearest offset (ns), within 0.01 ns."""
        for channel in "ab":
            for index in range(16):
                found = either("window_arm", f"arm_{channel}{index}_offset_ns")
                if found is not None and abs(found - offset) < 0.01:
                    return f"arm_{channel}{index}_{item}"
        return f"arm_at_{offset:g}_{item}"

    missing = [f"{bench} at {corner}" for (bench, corner), figures in runs.items() if not figures]
    if missing:
        lines += ["These runs printed no figures: " + ", ".join(missing) + ".", ""]

    rows = [
        ("m1, m0", "0 to 1.5 ns", "MSB move settled to 0.25 LSB after", "window_moves", "move_settle_ns", 2),
        ("", "", "latest move settled by the next rising clk edge", "window_moves", "move_late_limit_ns", 2),
        ("arm", "0.05 to 1.5 ns", "latest arm that resets the sampling latch early", "window_arm",
         "arm_early_fail_ns", 3),
        ("", "", "earliest arm from which no latch is reset early", "window_arm", "arm_early_pass_ns", 3),
        ("", "", f"latest arm that keeps the sampling instant within {ARM_SHIFT_PS:g} ps", "window_arm",
         "arm_late_pass_ns", 2),
        ("", "", "sampling instant moved (ps) by arm at 1.5 ns", "window_arm", arm_trial(1.5, "shift_ps"), 1),
        ("", "", "by arm at 1.8 ns", "window_arm", arm_trial(1.8, "shift_ps"), 1),
        ("", "", "by arm at 2.2 ns", "window_arm", arm_trial(2.2, "shift_ps"), 1),
        ("cen", "0.05 to 2.5 ns", "latest cen with a comparator clock pulse cut short or added", "window_clock",
         "cen_early_fail_ns", 3),
        ("", "", "earliest clean cen", "window_clock", "cen_early_pass_ns", 3),
        ("", "", "latest cen with an added pulse or a runt", "window_clock", "cen_early_extra_ns", 3),
        ("", "", f"latest cen that keeps the first pulse within {CEN_SHIFT_PS:g} ps and every pulse whole",
         "window_clock", "cen_late_pass_ns", 2),
        ("", "", "earliest late cen that moves or adds a pulse", "window_clock", "cen_late_fail_ns", 2),
        ("win", "0 to 2 ns", "track settled to 0.25 LSB after", "window_track", "track_settle_ns", 2),
        ("", "", "latest win that still settles by the sampling edge", "window_track", "win_late_limit_ns", 2),
        ("", "", "held value moved (LSB) by win at 2 ns against 0 ns", "window_track", "win_held_shift_lsb", 3),
        ("pn", "a falling edge ahead of win", "both switch gates (V) while pn moves 2 ns after that edge",
         "window_track", "pn_off_v", 4),
        ("", "", "deselected switch gate (V) through the track that follows", "window_track",
         "pn_ahead_deselected_v", 4),
        ("run", "0 to 2.5 ns", "highest sample, strike or ckc (V) while run moves, both channels idle",
         "window_clock", "run_idle_peak_v", 4),
    ]
    lines += ["## Edges", "",
              "Each figure is counted from the falling edge at the clk pin, in ns unless the row says otherwise, "
              "and none means that no sample of the run showed it.",
              "", "| Output | Window | What the runs show | Bench | slow | fast |", "|---|---|---|---|---|---|"]
    for output, window, text, bench, name, digits in rows:
        lines.append(f"| {output} | {window} | {text} | {bench} | {both(bench, name, digits)} |")
    lines.append("")

    lines += ["## MSB moves", "", "| Move | Settled to 0.25 LSB after (ns), slow | fast |", "|---|---|---|"]
    for kind in ("move_m1", "move_m0", "reset_m1", "reset_m0"):
        lines.append(f"| {kind.replace('_', ' of ')} | {both('window_moves', kind + '_settle_ns', 3)} |")
    lines += ["", f"One LSB at the top plates is {both('window_moves', 'lsb_mv', 3).replace(' | ', ' mV at slow and ')} "
              "mV at fast, from the MSB move's own step.", ""]

    lines += ["## arm", "",
              "The shift is the sampling instant's move against the channel's reference sample (arm at 0.05 ns); "
              "a sample whose latch was reset early has none.", "",
              "| Sample | arm (ns) | reset early, slow | shift (ps), slow | reset early, fast | shift (ps), fast |",
              "|---|---|---|---|---|---|"]
    lines += sample_rows("window_arm", channel_samples("arm"), arm_cells)
    lines.append("")

    lines += ["## cen", "",
              "Each window should pass exactly its clk pulses to ckc, none narrower than clk's high phase at "
              "the pin. The shift is the first pulse's move against the channel's reference window "
              "(cen at 0.05 ns).", "",
              "| Window | cen (ns) | pulses, slow | narrowest (ns), slow | shift (ps), slow "
              "| pulses, fast | narrowest (ns), fast | shift (ps), fast |",
              "|---|---|---|---|---|---|---|---|"]
    lines += sample_rows("window_clock", channel_samples("cen"), cen_cells)
    lines += ["", "| run stop | run (ns) | narrowest clk_int pulse (ns), slow | idle peak (V), slow "
              "| narrowest clk_int pulse (ns), fast | idle peak (V), fast |", "|---|---|---|---|---|---|"]
    lines += sample_rows("window_clock", [(str(index), f"run{index}") for index in range(8)], run_cells)
    lines.append("")

    lines += ["## win and pn", "",
              "| Sample of A | win (ns) | settled after (ns), slow | error at the edge (LSB), slow "
              "| settled after (ns), fast | error at the edge (LSB), fast |", "|---|---|---|---|---|---|"]
    lines += sample_rows("window_track", channel_samples("win", channels="a"), win_cells)
    lines += ["", "pn against win on channel B, the lead negative where pn moves first:", "",
              "| Sample of B | pn less win (ns) | deselected gate (V), slow | deselected gate (V), fast |",
              "|---|---|---|---|"]
    for index in range(16):
        name = f"pn_b{index}"
        lead = either("window_track", name + "_lead_ns")
        if lead is None:
            continue
        lines.append(f"| B{index} | {lead:.2f} | {both('window_track', name + '_deselected_v', 3)} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] != "record":
        sys.exit("usage: python3 -m model.window_edges record RUN_FOLDER")
    sys.stdout.write(record(sys.argv[2]))
