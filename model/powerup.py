"""Figures of the power-up bench: each channel's first code against its later codes of the same pn."""

import os

from model.capture import check_interleaving, decode_codes, read_capture, read_figure

CHANNELS = "ab"


def check_start(log_text, vdd):
    """Both sampling latches must have started in the state that the run asked for.

    The run's first point is already a solution, so a latch's node is read as
    a logic level rather than as the voltage it was set to.
    """
    wanted = read_figure(log_text, "latch_q")
    if wanted not in (0.0, 1.0):
        raise ValueError(f"latch_q is {wanted:g}, not 0 or 1")
    for channel in CHANNELS:
        start = read_figure(log_text, f"start_q_{channel}")
        if (start > vdd / 2) != bool(wanted):
            raise ValueError(f"the latch of channel {channel.upper()} started at {start:g} V, "
                             f"not at latch_q = {wanted:g}")
    return int(wanted)


def first_codes(codes):
    """Each channel's first code and its later codes of the same pn.

    The error is the largest difference, signed as first less later.
    """
    rows = {}
    for index, channel in enumerate(CHANNELS):
        own = [code for code in codes if code[2] == index]
        if not own:
            raise ValueError(f"channel {channel.upper()} sent no code")
        _, first, _, pn = own[0]
        later = [code for _, code, _, code_pn in own[1:] if code_pn == pn]
        if not later:
            raise ValueError(f"channel {channel.upper()} sent no later code with pn {pn}")
        error = max((first - code for code in later), key=abs)
        rows[channel] = {"first": first, "later": later[0], "pn": pn, "error": error}
    return rows


def figures(capture, log_text, vdd):
    latch_q = check_start(log_text, vdd)
    codes = decode_codes(capture, vdd)
    check_interleaving(codes)
    rows = first_codes(codes)
    result = {
        "code_error_lsb": max(abs(row["error"]) for row in rows.values()),
        "start_state": latch_q,
    }
    for channel, row in rows.items():
        for name, value in row.items():
            result[f"{name}_{channel}" + ("_lsb" if name == "error" else "")] = value
    return result


def main(run_dir):
    vdd = float(os.environ["SIGNOFF_VDD"])
    capture = read_capture(os.path.join(run_dir, "powerup_capture.txt"))
    with open(os.path.join(run_dir, "run.log")) as handle:
        log_text = handle.read()
    for name, value in figures(capture, log_text, vdd).items():
        print(f"{name} = {value:.10g}")
