"""Figures of the converter bench from its capture."""

import os

import numpy as np

from model.capture import check_interleaving, decode_codes, read_capture, read_figure
from model.spectrum import tone_metrics

SKIPPED = 2
CLOCK_PERIOD = 6.25e-9
LSB_PER_VOLT = 512 / 0.8


def reference_errors(capture, nominal, channel, vdd):
    """Largest error of each reference of a channel at the DAC, at that channel's decisions.

    A decision is a rising clk edge while the channel's comparator clock is
    enabled; the references are read one grid step later, when the comparator
    is resolving.
    """
    time = capture["time"]
    step = np.median(np.diff(time))
    phase = np.mod(time + step / 2, CLOCK_PERIOD) - step / 2
    edge_after = np.isclose(phase, step, atol=step / 4)
    deciding = edge_after & (capture[f"cen_{channel}"] > vdd / 2)
    if not np.any(deciding):
        raise ValueError(f"no decision of channel {channel} in the capture")
    positive = capture[f"refp_{channel}"][deciding]
    negative = capture[f"refn_{channel}"][deciding]
    errors = {
        "vrefp": float(np.max(np.abs(positive - nominal["vrefp"]))),
        "vrefn": float(np.max(np.abs(negative - nominal["vrefn"]))),
    }
    span = positive - negative
    errors["span"] = float(np.max(np.abs(span - (nominal["vrefp"] - nominal["vrefn"]))))
    return errors


def kept_codes(capture, vdd, count):
    """The count interleaved codes after the first SKIPPED, as (time, code, channel, pn)."""
    codes = decode_codes(capture, vdd)
    if len(codes) < SKIPPED + count:
        raise ValueError(f"only {len(codes)} codes, need {SKIPPED + count}")
    kept = codes[SKIPPED:SKIPPED + count]
    check_interleaving(kept)
    return kept


def record(capture, vdd, count):
    """The count interleaved codes after the first SKIPPED, as floats."""
    return np.array([code for _, code, _, _ in kept_codes(capture, vdd, count)], dtype=float)


def figures(capture, vdd, nominal, count, cycles):
    values = record(capture, vdd, count)
    tone = tone_metrics(values, cycles=cycles)

    result = {
        "sndr_db": tone["sndr_db"],
        "sfdr_db": tone["sfdr_db"],
        "codes": values.size,
        "code_min": values.min(),
        "code_max": values.max(),
    }
    worst_span = 0.0
    for channel in "ab":
        errors = reference_errors(capture, nominal, channel, vdd)
        result[f"vrefp_error_{channel}_mv"] = errors["vrefp"] * 1e3
        result[f"vrefn_error_{channel}_mv"] = errors["vrefn"] * 1e3
        worst_span = max(worst_span, errors["span"])
    result["reference_error_lsb"] = worst_span * LSB_PER_VOLT
    return result


def record_shape(run_dir):
    """Codes kept and tone cycles in them, as the deck printed them."""
    with open(os.path.join(run_dir, "run.log")) as log:
        text = log.read()
    count = read_figure(text, "record_codes")
    cycles = read_figure(text, "tone_cycles")
    if count != int(count) or cycles != int(cycles) or not 0 < cycles < count / 2:
        raise ValueError(f"no coherent record of {count:g} codes and {cycles:g} cycles")
    return int(count), int(cycles)


def main(run_dir):
    vdd = float(os.environ["SIGNOFF_VDD"])
    nominal = {"vrefp": float(os.environ["SIGNOFF_VREFP"]), "vrefn": float(os.environ["SIGNOFF_VREFN"])}
    count, cycles = record_shape(run_dir)
    capture = read_capture(os.path.join(run_dir, "converter_capture.txt"))
    for name, value in figures(capture, vdd, nominal, count, cycles).items():
        print(f"{name} = {value:.6g}")
