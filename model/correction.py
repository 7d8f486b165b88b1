"""Background offset and gain correction of the dechopped codes, and the figures it gives."""

import time
from dataclasses import dataclass, field, replace

import numpy as np

from model import adc
from model.spectrum import tone_metrics

MID_CODE = (adc.CODES - 1) / 2.0
WINDOW = 1 << 24

# corrected codes carry two bits below the converter's LSB
FRACTION_BITS = 2
CORRECTED_CODES = adc.CODES << FRACTION_BITS
CHUNK = 1 << 18

RECORD = 4096
CYCLES = 1905
AMPLITUDE_VPP = 1.4

# noise of the known-limit cases, at the budget's lines (comparator noise an
# estimate from .noise)
KTC_NOISE_V = 67e-6
COMPARATOR_NOISE_V = 0.4e-3


@dataclass(frozen=True)
class Estimate:
    """One channel's running estimates, in LSB and LSB^2 of the centred code."""

    offset_lsb: float = 0.0
    power: float = 0.0
    count: int = 0


@dataclass(frozen=True)
class State:
    """Both channels' estimates. Sleep leaves this untouched, so a burst picks up where the last one ended."""

    a: Estimate = field(default_factory=Estimate)
    b: Estimate = field(default_factory=Estimate)
    window: int = WINDOW

    @property
    def estimates(self):
        return (self.a, self.b)


def gain_factor(state):
    """Factor on B's codes that gives it A's output power."""
    if state.a.count == 0 or state.b.count == 0 or state.b.power <= 0.0:
        return 1.0
    return float(np.sqrt(state.a.power / state.b.power))


def update(estimate, chopped, squares, window):
    # Each integrator steps by one over the samples seen, capped at the
    # window, so an estimate is a plain mean until the window fills and an
    # exponential average after it.
    seen = chopped.size
    if seen == 0:
        return estimate
    step = min(1.0, seen / min(estimate.count + seen, window))
    return Estimate(
        offset_lsb=estimate.offset_lsb + step * (float(chopped.mean()) - estimate.offset_lsb),
        power=estimate.power + step * (float(squares.mean()) - estimate.power),
        count=estimate.count + seen,
    )


def check_record(codes, pn, channel):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("need a one-dimensional record of at least one code")
    if not np.issubdtype(codes.dtype, np.number) or not np.all(np.isfinite(codes)):
        raise ValueError("record holds a code that is not a finite number")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > adc.CODES - 1:
        raise ValueError(f"codes must be whole numbers from 0 to {adc.CODES - 1}")
    pn = adc.check_pn(pn, codes.size)
    channel = np.asarray(channel)
    if channel.shape != codes.shape or not np.all((channel == 0) | (channel == 1)):
        raise ValueError("need a channel (0 for A, 1 for B) for every code")
    return codes.astype(float), pn, channel


def correct(state, codes, pn, channel, chunk=CHUNK):
    """Corrected codes of a record of dout, and the state after it.

    Offset: the running mean of the pn sign times the centred code, removed
    as pn sign times the estimate (the chopped offset calibration of "An
    Introduction to High Sample Rate Nyquist Analog-to-Digital Converters",
    Section V-A, lower half of Fig. 16). Gain: B's offset-corrected codes are
    scaled to A's running power, the blind power ratio of the same paper's
    Section V-B (upper half of Fig. 17) without its 1 + z^-1 filter; no PN is
    injected, so the LMS of its Eq. 10 does not apply. The record is taken in
    chunks, and each chunk is corrected with the estimates of the chunks
    before it. The corrected codes are integers of 12 bits, two below the
    converter's LSB (code 512.25 reads 2049).
    """
    codes, pn, channel = check_record(codes, pn, channel)
    if chunk < 1 or state.window < 1:
        raise ValueError("chunk and window must each hold at least one sample")
    centred = codes - MID_CODE
    sign = adc.chopper_sign(pn)
    corrected = np.empty_like(centred)

    for begin in range(0, codes.size, chunk):
        part = slice(begin, begin + chunk)
        factor = gain_factor(state)
        estimates = []
        for index, estimate in enumerate(state.estimates):
            mine = channel[part] == index
            own = centred[part][mine]
            own_sign = sign[part][mine]
            clean = own - own_sign * estimate.offset_lsb
            corrected[begin + np.flatnonzero(mine)] = clean * (factor if index == 1 else 1.0) + MID_CODE
            estimates.append(update(estimate, own_sign * own, clean ** 2, state.window))
        state = replace(state, a=estimates[0], b=estimates[1])
    return fine_codes(corrected), state


def fine_codes(codes):
    """Codes in LSB as integers of the corrected word, rounded and clipped to its range."""
    scaled = np.round(np.asarray(codes, dtype=float) * (1 << FRACTION_BITS))
    return np.clip(scaled, 0, CORRECTED_CODES - 1).astype(np.int64)


def warm_up(converter, signal, samples, rng, state=None, chunk=CHUNK):
    """State after samples interleaved conversions of signal, and the stream index reached."""
    state = state or State()
    start = 0
    while start < samples:
        count = min(chunk, samples - start)
        pn = adc.pn_bits(count, rng)
        codes, channel = adc.convert_stream(converter, signal, start, count, pn, rng)
        _, state = correct(state, codes, pn, channel, chunk)
        start += count
    return state, start


def tone_record(converter, state, rng, start=0, cycles=CYCLES, amplitude_vpp=AMPLITUDE_VPP):
    """Figures of one coherent record before and after correction with state's estimates."""
    frequency = cycles / RECORD * converter.sample_rate
    pn = adc.pn_bits(RECORD, rng)
    codes, channel = adc.convert_stream(converter, adc.tone(amplitude_vpp, frequency), start,
                                        RECORD, pn, rng)
    corrected, _ = correct(state, codes, pn, channel, chunk=RECORD)
    before = tone_metrics(codes, cycles=cycles)
    after = tone_metrics(corrected, cycles=cycles)
    return {
        "sndr_db": after["sndr_db"],
        "sfdr_db": after["sfdr_db"],
        "sndr_before_db": before["sndr_db"],
        "sfdr_before_db": before["sfdr_db"],
    }


def measure(channel_a, channel_b, seed, warmup=WINDOW):
    """SNDR and SFDR at 1.4 Vpp near 9.3 MHz after warmup samples a channel, with the CPU time.

    The tone is coherent with the record (1905 cycles in 4096 samples at
    20 MS/s, 9.30 MHz), so the warm-up runs on the same tone.
    """
    started = time.process_time()
    converter = adc.Converter(channel_a, channel_b)
    rng = np.random.default_rng(seed)
    frequency = CYCLES / RECORD * converter.sample_rate
    state, reached = warm_up(converter, adc.tone(AMPLITUDE_VPP, frequency), 2 * warmup, rng)
    figures = tone_record(converter, state, rng, start=reached)
    figures.update(
        offset_a_lsb=state.a.offset_lsb,
        offset_b_lsb=state.b.offset_lsb,
        gain_factor=gain_factor(state),
        warmup_samples=warmup,
        cpu_s=time.process_time() - started,
    )
    return figures


def gain_image_sndr_db(error):
    """SNDR that a relative gain error between the channels leaves, its image alone."""
    return float(-20.0 * np.log10(abs(error) / 2.0)) if error else float("inf")


def budget_converter():
    """Nominal channels with the budget's kT/C and comparator noise (the latter an estimate from .noise)."""
    channel = adc.nominal_channel(ktc_noise_v=KTC_NOISE_V, comparator_noise_v=COMPARATOR_NOISE_V)
    return adc.nominal_converter(channel, channel)


def noise_power(converter):
    """Power of quantisation and noise in a code, in LSB^2, each channel."""
    return [1.0 / 12.0 + (channel.ktc_noise_v ** 2 + channel.comparator_noise_v ** 2) / adc.LSB_V ** 2
            for channel in converter.channels]


def echo(amplitude_vpp, delay, width):
    """Gaussian return pulse at a fixed delay after the first sampling edge of a burst."""
    peak = amplitude_vpp / 2.0
    return lambda time: peak * np.exp(-0.5 * ((time - delay) / width) ** 2)


def wake_locked_echo(converter=None, bursts=None, burst_length=64, delay=100e-9, width=20e-9,
                     amplitude_vpp=1.0, lead="random", seed=1):
    """Gain estimate after bursts whose echo sits at the same samples of every burst.

    This is case 1 of the second review in the design review. Every burst
    starts at a wake, and its first sample is the lead channel's, so the
    echo's even samples go to the lead and its odd ones to the other channel.
    With lead "a" every burst starts on A, and the estimate settles
    at the two positions' power ratio. With lead "random" (the logic draws
    the lead from its LFSR) the two powers are equal on average and the
    estimate only wanders. Its rms error is the positions' power asymmetry
    over the square root of the bursts averaged. That asymmetry is at most 1,
    so a window of W samples a channel bounds the rms gain error by
    sqrt(burst_length / (2 W)) for any wake-locked signal. By default the
    bursts fill the window once.
    """
    if lead not in ("a", "random"):
        raise ValueError("lead is 'a' or 'random'")
    if burst_length < 2 or burst_length % 2:
        raise ValueError("a burst must hold an even number of samples")
    converter = converter or budget_converter()
    rng = np.random.default_rng(seed)
    signal = echo(amplitude_vpp, delay, width)
    state = State()
    bursts = bursts or state.window // (burst_length // 2)
    if bursts < 1:
        raise ValueError("need at least one burst")

    # bursts, a chunk at a time
    a_leads = 0
    group = max(1, CHUNK // burst_length)
    for first in range(0, bursts, group):
        count = min(group, bursts - first)
        leads = np.zeros(count, dtype=np.int8) if lead == "a" else adc.pn_bits(count, rng)
        position = np.tile(np.arange(burst_length), count)
        channel = ((position + np.repeat(leads, burst_length)) % 2).astype(np.int8)
        pn = adc.pn_bits(position.size, rng)
        codes = adc.convert_samples(converter, signal, position / converter.sample_rate, channel, pn, rng)
        _, state = correct(state, codes, pn, channel)
        a_leads += int(np.sum(leads == 0))
    estimate = gain_factor(state)

    # claimed from the pulse itself
    squares = (signal(np.arange(burst_length) / converter.sample_rate) / adc.LSB_V) ** 2
    lead_energy = float(np.sum(squares[0::2]))
    other_energy = float(np.sum(squares[1::2]))
    half = bursts * burst_length / 2
    floor_a, floor_b = noise_power(converter)
    scale_a, scale_b = (channel_scale(channel) ** 2 for channel in converter.channels)
    power_a = (a_leads * lead_energy + (bursts - a_leads) * other_energy) / half * scale_a + floor_a
    power_b = (a_leads * other_energy + (bursts - a_leads) * lead_energy) / half * scale_b + floor_b
    asymmetry = abs(lead_energy - other_energy) / (lead_energy + other_energy + burst_length / 2 * (floor_a + floor_b))
    averaged = min(bursts, state.window // (burst_length // 2))
    bound = asymmetry / np.sqrt(averaged)

    true_ratio = gain_ratio(converter)
    figures = tone_record(converter, state, rng)
    return {
        "bursts": bursts,
        "a_leads": a_leads,
        "gain_factor": estimate,
        "gain_error": estimate / true_ratio - 1.0,
        "claimed_gain_factor": float(np.sqrt(power_a / power_b)),
        "rms_error_bound": float(bound),
        "window_bound": float(np.sqrt(burst_length / (2.0 * state.window))),
        "sndr_db": figures["sndr_db"],
        "sfdr_db": figures["sfdr_db"],
        "image_sndr_db": gain_image_sndr_db(estimate / true_ratio - 1.0),
        "bound_image_sndr_db": gain_image_sndr_db(bound),
    }


def quarter_rate_tone(converter=None, phase=np.pi / 3, samples=1 << 16, amplitude_vpp=AMPLITUDE_VPP, seed=2):
    """Gain estimate after a tone at fs/4 of fixed phase, which is not quasi-stationary modulo 2.

    A sees amplitude * sin(phase) with alternating sign and B amplitude *
    cos(phase), so blind matching reads the power ratio tan^2 as gain and
    scales B by |tan(phase)| on top of the channels' true ratio (such inputs
    are the paper's non-modulo-N quasi-stationary case, Section V-F). The
    figures of a 9.3 MHz record converted afterwards with that estimate show
    what it costs. notched_gain_factor is what the same codes give through
    the 1 + z^-1 filter of Fig. 17, which the correction does not use.
    """
    if samples < 2:
        raise ValueError("need at least two samples")
    converter = converter or budget_converter()
    rng = np.random.default_rng(seed)
    signal = adc.tone(amplitude_vpp, converter.sample_rate / 4.0, phase)
    state, _ = warm_up(converter, signal, samples, rng)
    estimate = gain_factor(state)

    pn = adc.pn_bits(samples, rng)
    codes, channel = adc.convert_stream(converter, signal, 0, samples, pn, rng)
    notched = notched_gain_factor(state, codes, pn, channel)

    seen = (signal(np.arange(2) / converter.sample_rate) / adc.LSB_V) ** 2
    floor_a, floor_b = noise_power(converter)
    scale_a, scale_b = (channel_scale(channel) ** 2 for channel in converter.channels)
    claimed = np.sqrt((seen[0] * scale_a + floor_a) / (seen[1] * scale_b + floor_b))

    figures = tone_record(converter, state, rng)
    return {
        "gain_factor": estimate,
        "notched_gain_factor": notched,
        "true_gain_factor": gain_ratio(converter),
        "claimed_gain_factor": float(claimed),
        "sndr_db": figures["sndr_db"],
        "sfdr_db": figures["sfdr_db"],
    }


def notched_gain_factor(state, codes, pn, channel):
    """Gain factor from each channel's offset-corrected codes after 1 + z^-1, which nulls its own Nyquist rate."""
    codes, pn, channel = check_record(codes, pn, channel)
    powers = []
    for index, estimate in enumerate(state.estimates):
        mine = channel == index
        clean = codes[mine] - MID_CODE - adc.chopper_sign(pn[mine]) * estimate.offset_lsb
        if clean.size < 2:
            raise ValueError("each channel needs two codes for the filter")
        powers.append(float(np.mean((clean[1:] + clean[:-1]) ** 2)))
    if powers[1] <= 0.0:
        raise ValueError("channel B's filtered codes carry no power")
    return float(np.sqrt(powers[0] / powers[1]))


def channel_scale(channel):
    """Codes per ideal code of a channel: its mean sampler gain over its DAC's relative size."""
    return float(np.mean(channel.gain) / (sum(channel.dac_steps_v) / sum(adc.ideal_steps())))


def gain_ratio(converter):
    """The factor on B that would match A exactly."""
    return channel_scale(converter.a) / channel_scale(converter.b)
