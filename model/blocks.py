"""Converter parameters from the model bench's transistor runs."""

import re

import numpy as np

from model.capture import decode_codes, read_figure

CLOCK_PERIOD = 6.25e-9
RAMP_SLOPE = 0.25e9
RAMP_LEVEL = 0.5
DAC_BITS = 9
RAMP_FIRST_EDGE = 12.5e-9

# block-run frames of each pn value: rising and falling through 0 V, rising through +0.5 V, falling through -0.5 V
FRAMES = {0: (1, 2, 3, 4), 1: (5, 6, 7, 8)}


def dac_plates(netlist_text):
    """Plates of the vrefp and vrefn halves of each bit, from drytwin_dac in the netlist."""
    match = re.search(r"(?ims)^\.subckt\s+drytwin_dac\s.*?^\.ends", netlist_text)
    if not match:
        raise ValueError("the netlist has no drytwin_dac")
    body = match.group(0)
    plates = {}
    for name, side, bit, count in re.findall(
            r"(?im)^(xc([pn])(\d+))\s+\S+\s+\S+\s+drytwin_dac_plates\s+plates\s*=\s*(\d+)", body):
        key = (side.lower(), int(bit))
        if key in plates:
            raise ValueError(f"two plate groups for {name}")
        plates[key] = int(count)
    missing = [(side, bit) for side in "pn" for bit in range(DAC_BITS) if (side, bit) not in plates]
    if missing:
        raise ValueError(f"drytwin_dac lacks plate groups {missing}")
    return plates


def bit_weights(plates):
    """Plates each bit's move switches.

    An m1 move switches one side's vrefp half and the other side's vrefn half,
    and an m0 move the two others, so either way a bit weighs both its halves.
    """
    return np.array([plates[("p", bit)] + plates[("n", bit)] for bit in range(DAC_BITS)], float)


def dac_steps(plates, step8):
    """Differential top-plate step of each bit's move, scaled to the measured bit-8 step."""
    weights = bit_weights(plates)
    if step8 <= 0.0:
        raise ValueError(f"bit 8 moved the held difference the wrong way ({step8:.4g} V)")
    return step8 * weights / weights[8]


def drawn_dac_steps(plates, span):
    """Differential steps of the drawn plate counts alone, with no parasitic on the top plates."""
    weights = bit_weights(plates)
    return span * weights / weights.sum()


def sampler(values, channel):
    """Gain, pedestal, second-order term and instant of a channel's sampler, per pn value.

    The chopper inverts the held difference for pn 1. Each pn value has four
    frames: a rising and a falling ramp through 0 V, which give the pedestal
    and the instant, and a rising ramp through +0.5 V and a falling one through
    -0.5 V, which give the gain and the second-order term.
    """
    result = {}
    for pn, (rise0, fall0, rise1, fall1) in FRAMES.items():
        sign = 1.0 if pn == 0 else -1.0
        held = [values[f"held_{channel}{frame}"] for frame in (rise0, fall0, rise1, fall1)]
        pedestal = (held[0] + held[1]) / 2.0
        gain = 1.0
        for _ in range(3):
            instant = sign * (held[0] - held[1]) / (2.0 * gain * RAMP_SLOPE)
            reach = RAMP_LEVEL + RAMP_SLOPE * instant
            gain = sign * (held[2] - held[3]) / (2.0 * reach)
        second = sign * (held[2] + held[3] - 2.0 * pedestal) / (2.0 * reach ** 2)
        if not 0.8 < gain < 1.2:
            raise ValueError(f"channel {channel} pn {pn}: sampler gain {gain:.3f} is not a sampler's")
        result[pn] = {"gain": gain, "offset_v": pedestal, "second": second, "skew_s": instant}
    return result


def comparator_threshold(values, channel):
    """Input at which the channel's comparator turns, from the tracking ramp."""
    edge = values[f"first_edge_{channel}_ns"] * 1e-9
    if edge < RAMP_FIRST_EDGE + CLOCK_PERIOD / 2:
        raise ValueError(f"comparator {channel} decided 1 at the ramp's first edge; its threshold is below the ramp")
    return (values[f"above_{channel}"] + values[f"below_{channel}"]) / 2.0


def block_values(log_text):
    names = [f"held_{c}{k}" for c in "ab" for k in range(1, 9)]
    names += [f"moved_{c}{k}" for c in "ab" for k in (3, 7)]
    names += [f"{what}_{c}" for c in "ab" for what in ("above", "below")]
    names += [f"first_edge_{c}_ns" for c in "ab"]
    values = {name: read_figure(log_text, name) for name in names}
    if not all(np.isfinite(list(values.values()))):
        raise ValueError("a block figure is not finite")
    return values


def channel_blocks(log_text):
    """Every channel's sampler, bit-8 step and comparator threshold."""
    values = block_values(log_text)
    return {
        channel: {
            "sampler": sampler(values, channel),
            "step8": values[f"held_{channel}3"] - values[f"moved_{channel}3"],
            "step8_up": values[f"moved_{channel}7"] - values[f"held_{channel}7"],
            "threshold_v": comparator_threshold(values, channel),
        }
        for channel in "ab"
    }


def decision_times(capture, channel, vdd):
    """Rising clk edges while the channel's comparator clock is enabled, on the capture grid."""
    time = capture["time"]
    step = np.median(np.diff(time))
    phase = np.mod(time + step / 2, CLOCK_PERIOD) - step / 2
    at_edge = np.isclose(phase, 0.0, atol=step / 4)
    enabled = capture[f"cen_{channel}"] > vdd / 2
    return np.flatnonzero(at_edge & enabled)


def reference_errors(capture, channel, vdd, nominal_span):
    """Relative error of the reference span at each of a conversion's 10 decisions.

    The span is read one grid step after each decision's clk edge, while the
    comparator resolves, and averaged over the channel's conversions.
    """
    indices = decision_times(capture, channel, vdd)
    if indices.size < 10:
        raise ValueError(f"channel {channel} made fewer than 10 decisions")
    groups = np.split(indices, np.flatnonzero(np.diff(indices) > 2 * CLOCK_PERIOD / np.median(np.diff(capture["time"]))) + 1)
    groups = [group for group in groups if group.size == 10]
    if not groups:
        raise ValueError(f"no whole conversion of channel {channel}")
    span = capture[f"refp_{channel}"] - capture[f"refn_{channel}"]
    errors = np.array([span[group + 1] / nominal_span - 1.0 for group in groups])
    return errors.mean(axis=0)


def transistor_codes(capture, vdd, skipped=0):
    """DC codes of each channel, with their pn, in order; the first `skipped` of each are dropped."""
    codes = {"a": [], "b": []}
    for _, code, channel, pn in decode_codes(capture, vdd):
        codes["ab"[channel]].append((code, pn))
    for channel in "ab":
        codes[channel] = codes[channel][skipped:]
        if not codes[channel]:
            raise ValueError(f"no code of channel {channel} in the capture")
    return codes
