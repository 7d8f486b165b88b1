"""Converter parameters from the model bench's transistor runs."""

import re

import numpy as np

from model.capture import decode_codes, read_figure

CLOCK_PERIOD = 6.25e-9
RAMP_SLOPE = 0.25e9
DAC_BITS = 9
SEARCH_DECISIONS = 10
SEARCH_RESOLUTION = 0.1e-3

# Near its threshold the comparator can decide a held difference the other
# way right after a decision that nearly went the other way: at typical,
# mismatch sample 3, it decided 1 and then 0 on -8.8 mV, 0.14 to 0.18 mV above
# the threshold that its later decisions bracket. Crossings up to this much
# are taken as the search's own error.
SEARCH_CROSSING = 0.3e-3

# The block runs' DC level. It is about one bit-8 step, so the search frames
# leave a few mV for the threshold search once bit 8 has moved.
HOLD_LEVEL = 0.3885

# block-run frames of each pn value: rising and falling ramps through 0 V, then +HOLD_LEVEL, -HOLD_LEVEL and 0 V
FRAMES = {0: (1, 2, 3, 4, 5), 1: (7, 8, 9, 10, 11)}
BLOCK_FRAMES = 11

# frames with a bit-8 move and a threshold search: down (m1) from +HOLD_LEVEL, up (m0) from -HOLD_LEVEL
SEARCH_FRAMES = (3, 6)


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

    The chopper inverts the held difference for pn 1. Each pn value has five
    frames: a rising and a falling ramp through 0 V, which give the instant,
    and three DC levels, which give the pedestal, the gain and the
    second-order term. On a ramp a picosecond of the run's own timing error
    moves the held value by 0.25 mV, so the DC terms come from DC levels.
    """
    result = {}
    for pn, (rise, fall, high, low, zero) in FRAMES.items():
        sign = 1.0 if pn == 0 else -1.0
        held = {name: values[f"held_{channel}{frame}"]
                for name, frame in (("rise", rise), ("fall", fall), ("high", high), ("low", low), ("zero", zero))}
        pedestal = held["zero"]
        gain = sign * (held["high"] - held["low"]) / (2.0 * HOLD_LEVEL)
        if not 0.8 < gain < 1.2:
            raise ValueError(f"channel {channel} pn {pn}: sampler gain {gain:.3f} is not a sampler's")
        second = sign * (held["high"] + held["low"] - 2.0 * pedestal) / (2.0 * HOLD_LEVEL ** 2)
        instant = sign * (held["rise"] - held["fall"]) / (2.0 * gain * RAMP_SLOPE)
        result[pn] = {"gain": gain, "offset_v": pedestal, "second": second, "skew_s": instant}
    return result


def decision_level(voltage, vdd):
    """A decision as the comparator's latch gave it: 1, 0, or an error when dec sits between the rails."""
    if voltage > 0.9 * vdd:
        return 1
    if voltage < 0.1 * vdd:
        return 0
    raise ValueError(f"dec read {voltage:.3f} V with vdd at {vdd:.3f} V, neither a 0 nor a 1")


def search_threshold(values, channel, frame, vdd):
    """Held difference at which the comparator turned in one search on the held plates.

    The threshold lies between the highest difference decided 0 and the
    lowest decided 1. A search that leaves them further apart than
    SEARCH_RESOLUTION fails, and so does one whose decisions cross by more
    than SEARCH_CROSSING. A smaller crossing lies within the search's own
    error, and the threshold is then taken between the two as well.
    """
    held = [values[f"search{frame}_{channel}{k}"] for k in range(SEARCH_DECISIONS)]
    decided = [decision_level(values[f"decision{frame}_{channel}{k}"], vdd) for k in range(SEARCH_DECISIONS)]
    lows = [level for level, decision in zip(held, decided) if decision == 0]
    highs = [level for level, decision in zip(held, decided) if decision == 1]
    if not lows or not highs:
        raise ValueError(f"comparator {channel} decided {decided[0]} all through the search of frame {frame}; "
                         "its threshold lies outside the search's range")
    below, above = max(lows), min(highs)
    if below - above > SEARCH_CROSSING:
        raise ValueError(f"comparator {channel} decided 0 at {below * 1e3:.3f} mV "
                         f"but 1 at {above * 1e3:.3f} mV in frame {frame}")
    if above - below > SEARCH_RESOLUTION:
        raise ValueError(f"comparator {channel}'s search of frame {frame} ended {(above - below) * 1e3:.3f} mV wide")
    return (below + above) / 2.0


def comparator_threshold(values, channel, vdd):
    """The comparator's threshold with the DAC at rest, and how it moves with the DAC.

    The threshold depends on the DAC's state: it moves by slope times the
    difference that the moves have taken off the held plates so far. The two
    searches, after a bit-8 move down and one up, give both.
    """
    moved = {}
    for frame in SEARCH_FRAMES:
        threshold = search_threshold(values, channel, frame, vdd)
        moved[frame] = (values[f"held_{channel}{frame}"] - threshold, threshold)
    (down, at_down), (up, at_up) = moved[SEARCH_FRAMES[0]], moved[SEARCH_FRAMES[1]]
    if not down > 0.0 > up:
        raise ValueError(f"channel {channel}: the searches' DAC moves were {down * 1e3:.1f} and {up * 1e3:.1f} mV, "
                         "not one down and one up")
    slope = (at_down - at_up) / (down - up)
    return at_down - slope * down, slope


def block_values(log_text):
    names = [f"held_{c}{k}" for c in "ab" for k in range(1, BLOCK_FRAMES + 1)]
    names += [f"{what}_{c}{k}" for c in "ab" for what in ("moved", "span") for k in SEARCH_FRAMES]
    names += [f"{what}{frame}_{c}{k}" for c in "ab" for what in ("search", "decision")
              for frame in SEARCH_FRAMES for k in range(SEARCH_DECISIONS)]
    values = {name: read_figure(log_text, name) for name in names}
    if not all(np.isfinite(list(values.values()))):
        raise ValueError("a block figure is not finite")
    return values


def channel_blocks(log_text, vdd, span):
    """Every channel's sampler, bit-8 steps, and comparator threshold and its slope.

    Each bit-8 step is scaled to the nominal reference span, because the
    model applies the span error at each decision itself.
    """
    values = block_values(log_text)
    result = {}
    for channel in "ab":
        steps = [(values[f"held_{channel}{frame}"] - values[f"moved_{channel}{frame}"])
                 * span / values[f"span_{channel}{frame}"] for frame in SEARCH_FRAMES]
        threshold, slope = comparator_threshold(values, channel, vdd)
        result[channel] = {
            "sampler": sampler(values, channel),
            "step8": steps[0],
            "step8_up": -steps[1],
            "threshold_v": threshold,
            "threshold_slope": slope,
        }
    return result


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
