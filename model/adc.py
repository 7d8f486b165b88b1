"""Behavioural model of the two chopped SAR channels, in volts and seconds at the top plates."""

from dataclasses import dataclass, field, replace

import numpy as np

from model.converter import LSB_PER_VOLT

BITS = 10
MOVES = 9
CODES = 1 << BITS
LSB_V = 1.0 / LSB_PER_VOLT
SAMPLE_RATE = 20e6


@dataclass(frozen=True)
class Channel:
    """One channel. Every pair is indexed by the pn value (0 straight, 1 crossed).

    nonlinearity[p] holds the coefficients of v^2, v^3, ... of the channel's
    transfer as seen after dechopping, so a pair whose second harmonic flips
    with the chopper has coefficients of opposite sign. reference_error_v[j]
    shortens the DAC move just before decision j (positive: the move fell
    short). Decision 0 has no move before it, so its entry simply adds.
    reference_span_error[j] is the relative error of the reference span at
    decision j, as the converter bench reads it at the pins, and scales
    everything the DAC has moved by then.
    dac_steps_v are the steps of the m1 moves, which lower the difference,
    and dac_up_steps_v those of the m0 moves, which raise it; the top plates'
    junctions make the two differ by a few tenths of a percent.
    comparator_noise_v is an estimate from .noise, because the devices are
    silent in a transient run.
    threshold_slope moves the comparator's threshold by that fraction of what
    the DAC has taken off the held difference so far. On the floating top
    plates the threshold depends on the DAC's state, which a threshold taken
    while the plates track the input does not show.
    """

    gain: tuple = (1.0, 1.0)
    offset_v: tuple = (0.0, 0.0)
    skew_s: tuple = (0.0, 0.0)
    nonlinearity: tuple = ((), ())
    ktc_noise_v: float = 0.0
    comparator_offset_v: float = 0.0
    comparator_noise_v: float = 0.0
    threshold_slope: float = 0.0
    dac_steps_v: tuple = field(default_factory=lambda: ideal_steps())
    dac_up_steps_v: tuple = ()
    reference_error_v: tuple = (0.0,) * BITS
    reference_span_error: tuple = (0.0,) * BITS

    def __post_init__(self):
        for name in ("gain", "offset_v", "skew_s", "nonlinearity"):
            if len(getattr(self, name)) != 2:
                raise ValueError(f"{name} needs one entry for each pn value")
        if len(self.dac_steps_v) != MOVES:
            raise ValueError(f"need {MOVES} DAC steps (bit 0 to 8), not {len(self.dac_steps_v)}")
        if len(self.dac_up_steps_v) not in (0, MOVES):
            raise ValueError(f"need {MOVES} upward DAC steps (bit 0 to 8), or none")
        if len(self.reference_error_v) != BITS or len(self.reference_span_error) != BITS:
            raise ValueError(f"need {BITS} reference errors of each kind, one a decision")
        numbers = [*self.gain, *self.offset_v, *self.skew_s, *self.dac_steps_v, *self.dac_up_steps_v,
                   *self.reference_error_v, *self.reference_span_error,
                   self.ktc_noise_v, self.comparator_offset_v, self.comparator_noise_v, self.threshold_slope,
                   *self.nonlinearity[0], *self.nonlinearity[1]]
        if not np.all(np.isfinite(numbers)):
            raise ValueError("a channel parameter is not finite")
        if self.ktc_noise_v < 0.0 or self.comparator_noise_v < 0.0:
            raise ValueError("noise rms cannot be negative")
        if min(self.dac_steps_v + self.dac_up_steps_v) <= 0.0:
            raise ValueError("every DAC step must be positive")

    @property
    def up_steps(self):
        """Steps of the m0 moves, which raise the difference; the m1 steps where none are given."""
        return self.dac_up_steps_v or self.dac_steps_v


@dataclass(frozen=True)
class Converter:
    a: Channel
    b: Channel
    sample_rate: float = SAMPLE_RATE

    @property
    def channels(self):
        return (self.a, self.b)


def ideal_steps():
    """Differential top-plate step of each move, bit 0 to 8, for 1.6 Vpp full scale."""
    return tuple(LSB_V * 2.0 ** bit for bit in range(MOVES))


def nominal_channel(**changes):
    return replace(Channel(), **changes)


def nominal_converter(a=None, b=None):
    return Converter(a or nominal_channel(), b or nominal_channel())


def tone(amplitude_vpp, frequency, phase=0.0):
    """Differential sine of the given peak-to-peak swing, as a function of time."""
    amplitude = amplitude_vpp / 2.0
    return lambda time: amplitude * np.sin(2.0 * np.pi * frequency * time + phase)


def pn_bits(count, rng):
    # Fixed-seed random bits stand in for the logic's LFSR, whose bits are
    # white enough over any record the model takes.
    return rng.integers(0, 2, count, dtype=np.int8)


def check_pn(pn, count):
    pn = np.asarray(pn)
    if pn.shape != (count,):
        raise ValueError(f"need {count} pn bits, got shape {pn.shape}")
    if not np.all((pn == 0) | (pn == 1)):
        raise ValueError("pn bits must be 0 or 1")
    return pn.astype(np.int8)


def chopper_sign(pn):
    return 1.0 - 2.0 * np.asarray(pn, dtype=float)


def held_voltage(channel, inputs, pn, rng=None):
    """Top-plate voltage after sampling. The crossed pair (pn 1) inverts the input."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size == 0:
        raise ValueError("need a one-dimensional record of at least one sample")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("input holds a value that is not finite")
    pn = check_pn(pn, inputs.size)

    crossed = pn == 1
    bent = np.where(crossed, channel.gain[1], channel.gain[0]) * inputs
    power = inputs
    orders = max(len(terms) for terms in channel.nonlinearity)
    for index in range(orders):
        power = power * inputs
        coefficients = [terms[index] if index < len(terms) else 0.0 for terms in channel.nonlinearity]
        bent += np.where(crossed, coefficients[1], coefficients[0]) * power

    held = np.where(crossed, channel.offset_v[1] - bent, channel.offset_v[0] + bent)
    if rng is not None and channel.ktc_noise_v > 0.0:
        held += channel.ktc_noise_v * rng.standard_normal(held.size)
    return held


def decide(channel, held, rng=None):
    """Raw code of ten decisions, MSB first, with the moves the logic makes.

    A decision of 1 (topp above topn) sets m1 of the bit, which lowers topp and
    raises topn, and a 0 sets m0, which does the reverse. The ninth move's decision
    is followed by the LSB decision, which moves nothing. Without rng there is
    no comparator noise.
    """
    held = np.asarray(held, dtype=float)
    residue = held.copy()
    count = residue.size
    code = np.zeros(count, dtype=np.int64)
    seen = np.empty(count)
    high = np.zeros(count, dtype=bool)
    sigma = channel.comparator_noise_v if rng is not None else 0.0
    up_steps = channel.up_steps

    for decision in range(BITS):
        np.add(residue, channel.comparator_offset_v, out=seen)

        # a short move leaves the residue on the side it came from
        error = channel.reference_error_v[decision]
        if decision == 0:
            seen += error
        elif error:
            seen += np.where(high, error, -error)
        if channel.reference_span_error[decision]:
            seen += channel.reference_span_error[decision] * (residue - held)
        if channel.threshold_slope:
            seen -= channel.threshold_slope * (held - residue)

        # Noise can only flip a decision near the threshold, so it is drawn
        # for those alone. Beyond 7 sigma a flip is rarer than 1e-11.
        if sigma > 0.0:
            close = np.flatnonzero(np.abs(seen) < 7.0 * sigma)
            seen[close] += sigma * rng.standard_normal(close.size)
        np.greater(seen, 0.0, out=high)
        code |= high.astype(np.int64) << (BITS - 1 - decision)

        if decision < MOVES:
            bit = MOVES - 1 - decision
            residue += np.where(high, -channel.dac_steps_v[bit], up_steps[bit])
    return code


def dechop(raw, pn):
    """dout as the logic sends it: the raw code inverted when pn was 1."""
    raw = np.asarray(raw, dtype=np.int64)
    return raw ^ ((CODES - 1) * check_pn(pn, raw.size).astype(np.int64))


def convert(channel, inputs, pn, rng=None):
    """dout of one channel for input samples in volts, without noise when rng is None."""
    return dechop(decide(channel, held_voltage(channel, inputs, pn, rng), rng), pn)


def dc_codes(channel, levels, pn, comparator_noise=False, seed=0):
    """dout for DC levels, to set beside the transistors' DC codes.

    The kT/C noise is always off, and the comparator noise is on only with
    comparator_noise.
    """
    levels = np.atleast_1d(np.asarray(levels, dtype=float))
    pn = np.broadcast_to(np.asarray(pn), levels.shape) if np.ndim(pn) == 0 else pn
    quiet = replace(channel, ktc_noise_v=0.0)
    rng = np.random.default_rng(seed) if comparator_noise else None
    return convert(quiet, levels, pn, rng)


def convert_samples(converter, signal, instants, channel, pn, rng=None):
    """dout of samples taken at nominal instants (seconds) by the given channels.

    signal is the differential input as a function of time. Each channel samples
    it at the nominal instant plus the skew of its own pn value, so skew is exact.
    """
    instants = np.asarray(instants, dtype=float)
    count = instants.size
    if instants.ndim != 1 or count == 0:
        raise ValueError("need a one-dimensional record of at least one sample")
    pn = check_pn(pn, count)
    channel = np.asarray(channel)
    if channel.shape != (count,) or not np.all((channel == 0) | (channel == 1)):
        raise ValueError("need a channel (0 for A, 1 for B) for every sample")
    codes = np.empty(count, dtype=np.int64)

    for index, parameters in enumerate(converter.channels):
        mine = channel == index
        if np.any(mine):
            shifted = instants[mine] + np.asarray(parameters.skew_s)[pn[mine]]
            codes[mine] = convert(parameters, signal(shifted), pn[mine], rng)
    return codes


def convert_stream(converter, signal, start, count, pn, rng=None):
    """Interleaved dout of stream samples start .. start + count - 1, with their channels."""
    if count < 1:
        raise ValueError("need at least one sample")
    index = np.arange(start, start + count)
    channel = (index % 2).astype(np.int8)
    codes = convert_samples(converter, signal, index / converter.sample_rate, channel, pn, rng)
    return codes, channel
