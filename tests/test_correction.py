import numpy as np
import pytest

from model import adc, correction
from model.spectrum import tone_metrics

LSB = adc.LSB_V
FREQUENCY = correction.CYCLES / correction.RECORD * adc.SAMPLE_RATE


def run(converter, samples, amplitude_vpp, seed=5, pn_of=lambda pn: pn):
    """Warm-up on the test tone. pn_of changes the pn bits that the correction is handed."""
    rng = np.random.default_rng(seed)
    pn = adc.pn_bits(samples, rng)
    codes, channel = adc.convert_stream(converter, adc.tone(amplitude_vpp, FREQUENCY), 0, samples, pn, rng)
    return correction.correct(correction.State(), codes, pn_of(pn), channel, chunk=1 << 15)


def record(converter, state, seed=6):
    rng = np.random.default_rng(seed)
    pn = adc.pn_bits(correction.RECORD, rng)
    codes, channel = adc.convert_stream(converter, adc.tone(1.4, FREQUENCY), 0, correction.RECORD, pn, rng)
    corrected, _ = correction.correct(state, codes, pn, channel, chunk=correction.RECORD)
    return tone_metrics(codes, cycles=correction.CYCLES), tone_metrics(corrected, cycles=correction.CYCLES)


def offsets(a_mv, b_mv):
    return adc.Converter(adc.nominal_channel(offset_v=(a_mv * 1e-3,) * 2),
                         adc.nominal_channel(offset_v=(b_mv * 1e-3,) * 2))


@pytest.mark.parametrize("a_mv, b_mv", [(8.0, -3.0), (-3.0, 8.0)])
def test_offsets_removed_in_either_order(a_mv, b_mv):
    # the estimate errs by the code's rms over sqrt(samples): 45 LSB / 362
    samples = 1 << 18
    _, state = run(offsets(a_mv, b_mv), samples, 0.2)
    residual = 0.2 / 2 / np.sqrt(2) / LSB / np.sqrt(samples / 2)
    assert state.a.offset_lsb == pytest.approx(a_mv * 1e-3 / LSB, abs=4 * residual)
    assert state.b.offset_lsb == pytest.approx(b_mv * 1e-3 / LSB, abs=4 * residual)

    before, after = record(offsets(a_mv, b_mv), state)
    assert before["sndr_db"] < 45.0
    assert after["sndr_db"] > 58.0


@pytest.mark.parametrize("gain_a, gain_b", [(1.02, 1.0), (0.98, 1.01)])
def test_gain_matched_in_either_order(gain_a, gain_b):
    converter = adc.Converter(adc.nominal_channel(gain=(gain_a,) * 2), adc.nominal_channel(gain=(gain_b,) * 2))
    _, state = run(converter, 1 << 16, 1.4)
    assert correction.gain_factor(state) == pytest.approx(gain_a / gain_b, rel=2e-3)

    before, after = record(converter, state)
    assert before["sfdr_db"] == pytest.approx(-20 * np.log10(abs(gain_a - gain_b) / (gain_a + gain_b)), abs=0.5)
    assert after["sfdr_db"] > 70.0


def inverted(pn):
    return 1 - pn


def test_inverted_pn_doubles_the_offset():
    converter = offsets(5.0, -5.0)
    _, right = run(converter, 1 << 18, 0.2)
    _, wrong = run(converter, 1 << 18, 0.2, pn_of=inverted)
    assert wrong.a.offset_lsb == pytest.approx(-right.a.offset_lsb, rel=0.05)

    before, after = record(converter, right)
    _, worse = record(converter, wrong)
    assert after["sndr_db"] - before["sndr_db"] > 10.0
    assert before["sndr_db"] - worse["sndr_db"] == pytest.approx(6.0, abs=1.0)


def test_doubled_mismatch_costs_six_db():
    single = record(offsets(2.0, -2.0), correction.State())[0]["sndr_db"]
    double = record(offsets(4.0, -4.0), correction.State())[0]["sndr_db"]
    assert single - double == pytest.approx(6.0, abs=1.0)


def test_state_carries_across_sleep():
    rng = np.random.default_rng(7)
    samples = 1 << 14
    cut = 3 << 12
    pn = adc.pn_bits(samples, rng)

    # each channel's first sample after the wake reuses its last pn
    pn[cut - 2:cut] = [0, 1]
    pn[cut:cut + 2] = pn[cut - 2:cut]
    codes, channel = adc.convert_stream(offsets(3.0, -1.0), adc.tone(1.0, FREQUENCY), 0, samples, pn, rng)
    assert channel[cut] == 0 and list(pn[cut:cut + 2]) == [0, 1]
    whole, end = correction.correct(correction.State(), codes, pn, channel, chunk=1 << 12)
    first, middle = correction.correct(correction.State(), codes[:cut], pn[:cut], channel[:cut], chunk=1 << 12)
    second, after_sleep = correction.correct(middle, codes[cut:], pn[cut:], channel[cut:], chunk=1 << 12)
    assert np.array_equal(whole, np.concatenate([first, second]))
    assert after_sleep == end
    assert end.a.count == end.b.count == samples // 2


@pytest.mark.parametrize("lead", ["a", "random"])
def test_wake_locked_echo_bias(lead):
    result = correction.wake_locked_echo(bursts=2048, lead=lead)
    assert result["gain_factor"] == pytest.approx(result["claimed_gain_factor"], rel=0.02)
    if lead == "a":
        assert result["a_leads"] == 2048
        assert result["gain_factor"] > 10.0
    else:
        assert 900 < result["a_leads"] < 1150
        assert abs(result["gain_error"]) < 4 * result["rms_error_bound"]


def test_quarter_rate_tone_fools_blind_matching():
    result = correction.quarter_rate_tone(samples=1 << 14)
    assert result["true_gain_factor"] == 1.0
    assert result["gain_factor"] == pytest.approx(np.sqrt(3.0), rel=0.01)
    assert result["gain_factor"] == pytest.approx(result["claimed_gain_factor"], rel=0.01)
    assert result["sndr_db"] < 20.0


def test_measure_improves_on_mismatch():
    a = adc.nominal_channel(gain=(1.01, 1.01), offset_v=(2.5e-3, 2.5e-3))
    b = adc.nominal_channel(gain=(0.99, 0.99), offset_v=(-2.5e-3, -2.5e-3))
    result = correction.measure(a, b, seed=1, warmup=1 << 15)
    assert result["sfdr_before_db"] < 42.0
    assert result["sfdr_db"] > 60.0
    assert result["gain_factor"] == pytest.approx(1.01 / 0.99, rel=3e-3)


@pytest.mark.parametrize("codes, pn, channel", [
    ([511, np.nan, 512, 510], [0, 1, 0, 1], [0, 1, 0, 1]),
    ([511, 1024, 512, 510], [0, 1, 0, 1], [0, 1, 0, 1]),
    ([511, -1, 512, 510], [0, 1, 0, 1], [0, 1, 0, 1]),
    ([511, 511.5, 512, 510], [0, 1, 0, 1], [0, 1, 0, 1]),
    ([511, 513, 512, 510], [0, 1, 0], [0, 1, 0, 1]),
    ([511, 513, 512, 510], [0, 1, 0, 1], [0, 1, 2, 1]),
    ([], [], []),
])
def test_garbled_record_fails(codes, pn, channel):
    with pytest.raises(ValueError):
        correction.correct(correction.State(), np.array(codes), np.array(pn), np.array(channel))


def test_window_forgets_an_old_offset():
    # codes of a bare channel offset of 4 LSB, which then drops to nothing
    rng = np.random.default_rng(8)
    pn = adc.pn_bits(1 << 14, rng)
    offset = np.where(np.arange(pn.size) < pn.size // 2, 4, 0)
    codes = 512 + adc.chopper_sign(pn).astype(int) * offset
    channel = np.zeros(pn.size, dtype=int)
    _, state = correction.correct(correction.State(window=1024), codes, pn, channel, chunk=256)
    assert state.a.offset_lsb == pytest.approx(0.0, abs=0.1)
    _, state = correction.correct(correction.State(), codes, pn, channel, chunk=256)
    assert state.a.offset_lsb == pytest.approx(2.0, abs=0.1)


def test_quarter_rate_claim_follows_a_true_mismatch():
    converter = adc.Converter(adc.nominal_channel(gain=(1.05, 1.05)), adc.nominal_channel())
    result = correction.quarter_rate_tone(converter, phase=np.pi / 4, samples=1 << 14)
    assert result["true_gain_factor"] == pytest.approx(1.05)
    assert result["gain_factor"] == pytest.approx(1.05, rel=0.01)
    assert result["claimed_gain_factor"] == pytest.approx(1.05, rel=0.01)


def test_corrected_codes_carry_two_fraction_bits():
    assert correction.CORRECTED_CODES == 4096
    assert list(correction.fine_codes([512.25, 511.5, 0.1, -1.0, 1023.9])) == [2049, 2046, 0, 0, 4095]

    rng = np.random.default_rng(9)
    pn = adc.pn_bits(1024, rng)
    codes, channel = adc.convert_stream(adc.nominal_converter(), adc.tone(1.0, FREQUENCY), 0, 1024, pn, rng)
    corrected, _ = correction.correct(correction.State(), codes, pn, channel, chunk=1024)
    assert corrected.dtype == np.int64
    assert np.array_equal(corrected, 4 * codes)


def alternating_pair(amplitude_a, amplitude_b, count=2048):
    # each channel's own Nyquist rate plus the same small slow wander on both
    index = np.arange(count)
    wander = np.round(3.0 * np.sin(2 * np.pi * index / 97.0))
    a = 512 + amplitude_a * (-1) ** (index // 2) + wander
    b = 512 + amplitude_b * (-1) ** (index // 2) + wander
    codes = np.where(index % 2 == 0, a, b).astype(int)
    return codes, np.zeros(count, dtype=int), (index % 2).astype(int)


@pytest.mark.parametrize("amplitude_a, amplitude_b", [(100, 50), (50, 100)])
def test_notch_ignores_each_channel_nyquist_rate(amplitude_a, amplitude_b):
    codes, pn, channel = alternating_pair(amplitude_a, amplitude_b)
    assert correction.notched_gain_factor(correction.State(), codes, pn, channel) == pytest.approx(1.0, rel=0.02)


@pytest.mark.parametrize("amplitude_a, amplitude_b", [(100, 50), (50, 100)])
def test_notch_passes_slow_content(amplitude_a, amplitude_b):
    index = np.arange(4096)
    slow = np.sin(2 * np.pi * 7 * index / 4096)
    codes = np.round(512 + np.where(index % 2 == 0, amplitude_a, amplitude_b) * slow).astype(int)
    factor = correction.notched_gain_factor(correction.State(), codes, np.zeros(4096, dtype=int), index % 2)
    assert factor == pytest.approx(amplitude_a / amplitude_b, rel=0.01)


def test_notch_needs_power_and_codes():
    codes = np.full(8, 512)
    channel = np.arange(8) % 2
    with pytest.raises(ValueError):
        # B alternates about the mid code, so the filter leaves it nothing
        silent = np.where(channel == 0, 600, 511 + (np.arange(8) // 2) % 2)
        correction.notched_gain_factor(correction.State(), silent, np.zeros(8, dtype=int), channel)
    with pytest.raises(ValueError):
        correction.notched_gain_factor(correction.State(), codes[:3], np.zeros(3, dtype=int), np.array([0, 1, 1]))


def test_quarter_rate_tone_through_the_notch():
    # the filter takes the tone out of both channels' powers, so the estimate
    # no longer reads tan(60 degrees); what is left sets it
    result = correction.quarter_rate_tone()
    assert result["gain_factor"] == pytest.approx(np.sqrt(3.0), rel=0.01)
    assert result["notched_gain_factor"] == pytest.approx(1.0, abs=0.1)
