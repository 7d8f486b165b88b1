import numpy as np
import pytest

from model import adc
from model.spectrum import alias_bin, tone_metrics

LSB = adc.LSB_V
RECORD = 4096
CYCLES = 1905
FREQUENCY = CYCLES / RECORD * adc.SAMPLE_RATE


def ideal(levels):
    return np.clip(np.floor(np.asarray(levels) / LSB + 512), 0, 1023)


def stream_metrics(converter, amplitude_vpp=1.4, seed=3):
    rng = np.random.default_rng(seed)
    pn = adc.pn_bits(RECORD, rng)
    codes, _ = adc.convert_stream(converter, adc.tone(amplitude_vpp, FREQUENCY), 0, RECORD, pn, rng)
    return tone_metrics(codes, cycles=CYCLES)


@pytest.mark.parametrize("pn", [0, 1])
def test_nominal_codes_are_the_ideal_quantiser(pn):
    levels = (np.arange(-520, 520) + 0.5) * LSB
    assert np.array_equal(adc.dc_codes(adc.nominal_channel(), levels, pn), ideal(levels))


def test_crossed_pair_inverts_the_raw_code():
    channel = adc.nominal_channel()
    levels = np.array([-0.3, 0.0501, 0.61])
    pn = np.ones(3, dtype=int)
    raw = adc.decide(channel, adc.held_voltage(channel, levels, pn))
    assert np.array_equal(raw, 1023 - ideal(levels))
    assert np.array_equal(adc.dechop(raw, pn), ideal(levels))


@pytest.mark.parametrize("name", ["offset_v", "comparator_offset_v"])
def test_offset_follows_the_chopper(name):
    # two LSB up with the straight pair, two down with the crossed one
    value = (2 * LSB, 2 * LSB) if name == "offset_v" else 2 * LSB
    channel = adc.nominal_channel(**{name: value})
    level = 100.25 * LSB
    assert adc.dc_codes(channel, level, 0)[0] == 614
    assert adc.dc_codes(channel, level, 1)[0] == 610


def test_reference_error_moves_the_transition_its_own_way():
    # decision 1 follows the bit-8 move, and a short move keeps the residue high
    levels = np.array([255.75, 256.25]) * LSB
    errors = np.zeros(10)
    assert list(adc.dc_codes(adc.nominal_channel(), levels, 0)) == [767, 768]
    errors[1] = 0.5 * LSB
    assert list(adc.dc_codes(adc.nominal_channel(reference_error_v=tuple(errors)), levels, 0)) == [768, 768]
    errors[1] = -0.5 * LSB
    assert list(adc.dc_codes(adc.nominal_channel(reference_error_v=tuple(errors)), levels, 0)) == [767, 767]


def test_reference_span_error_scales_the_moves():
    # after the bit-8 move a 1% wider span moves the residue 2.56 LSB further
    levels = np.array([255.75, 256.25]) * LSB
    errors = np.zeros(10)
    errors[1] = 0.01
    assert list(adc.dc_codes(adc.nominal_channel(reference_span_error=tuple(errors)), levels, 0)) == [767, 767]
    errors[1] = -0.01
    assert list(adc.dc_codes(adc.nominal_channel(reference_span_error=tuple(errors)), levels, 0)) == [768, 768]
    # nothing has moved at the first decision
    assert list(adc.dc_codes(adc.nominal_channel(reference_span_error=(0.5,) + (0.0,) * 9), levels, 0)) == [767, 768]


def test_threshold_slope_follows_the_dac_move():
    # At 100.3 and 99.8 LSB the DAC has moved about +100 LSB by the last
    # decision, so a slope of 0.004 lifts the threshold by 0.4 LSB there.
    levels = np.array([100.3, 99.8]) * LSB
    assert list(adc.dc_codes(adc.nominal_channel(), levels, 0)) == [612, 611]
    assert list(adc.dc_codes(adc.nominal_channel(threshold_slope=0.004), levels, 0)) == [611, 611]
    assert list(adc.dc_codes(adc.nominal_channel(threshold_slope=-0.004), levels, 0)) == [612, 612]
    assert list(adc.dc_codes(adc.nominal_channel(threshold_slope=0.002), levels, 0)) == [612, 611]
    # the crossed pair moves the DAC the other way and dechopping turns the code back
    assert list(adc.dc_codes(adc.nominal_channel(threshold_slope=0.004), levels, 1)) == [611, 611]


def test_doubled_msb_step_breaks_the_codes():
    steps = list(adc.ideal_steps())
    steps[8] *= 2
    bent = adc.nominal_channel(dac_steps_v=tuple(steps))
    levels = np.linspace(-0.79, 0.79, 2001)
    assert np.max(np.abs(adc.dc_codes(bent, levels, 0) - ideal(levels))) > 100


def test_comparator_noise_only_when_asked():
    channel = adc.nominal_channel(comparator_noise_v=2 * LSB)
    levels = np.full(4000, 10.5 * LSB)
    assert np.all(adc.dc_codes(channel, levels, 0) == 522)
    noisy = adc.dc_codes(channel, levels, 0, comparator_noise=True)
    assert 1.0 < np.std(noisy) < 3.0


def test_nominal_stream_meets_ten_bits():
    assert stream_metrics(adc.nominal_converter())["sndr_db"] == pytest.approx(60.8, abs=0.3)


def test_third_order_gives_its_harmonic():
    # HD3 of c3 v^3 is c3 A^2 / 4 of the tone, -52.2 dB here
    bent = adc.nominal_channel(nonlinearity=((0.0, 0.02), (0.0, 0.02)))
    result = stream_metrics(adc.nominal_converter(bent, bent))
    assert result["spur_bin"] == alias_bin(3 * CYCLES, RECORD)
    assert result["thd_db"] == pytest.approx(20 * np.log10(0.02 * 0.7 ** 2 / 4), abs=0.5)


@pytest.mark.parametrize("late", ["a", "b"])
def test_skew_image_at_its_level(late):
    # image of a 100 ps skew is pi f dt of the tone, -50.7 dB
    skewed = adc.nominal_channel(skew_s=(100e-12, 100e-12))
    a, b = (skewed, adc.nominal_channel()) if late == "a" else (adc.nominal_channel(), skewed)
    result = stream_metrics(adc.Converter(a, b))
    assert result["spur_bin"] == RECORD // 2 - CYCLES
    assert result["sfdr_db"] == pytest.approx(-20 * np.log10(np.pi * FREQUENCY * 100e-12), abs=0.5)


def test_channel_a_takes_even_samples():
    converter = adc.nominal_converter(b=adc.nominal_channel(gain=(0.5, 0.5)))
    pn = np.array([0, 1, 1, 0, 0, 1])
    codes, channel = adc.convert_stream(converter, lambda time: np.full_like(time, 0.2001), 0, 6, pn)
    assert list(channel) == [0, 1, 0, 1, 0, 1]
    assert list(codes) == [640, 576, 640, 576, 640, 576]


def test_garbled_inputs_fail():
    converter = adc.nominal_converter()
    with pytest.raises(ValueError):
        adc.convert_stream(converter, lambda time: np.where(time > 1e-7, np.nan, 0.1), 0, 8, np.zeros(8, int))
    with pytest.raises(ValueError):
        adc.convert_stream(converter, adc.tone(1.4, FREQUENCY), 0, 8, np.zeros(7, int))
    with pytest.raises(ValueError):
        adc.convert_stream(converter, adc.tone(1.4, FREQUENCY), 0, 0, np.zeros(0, int))
    with pytest.raises(ValueError):
        adc.dc_codes(adc.nominal_channel(), [], 0)
    with pytest.raises(ValueError):
        adc.dc_codes(adc.nominal_channel(), [0.1, 0.2], [0, 2])
    with pytest.raises(ValueError):
        adc.nominal_channel(dac_steps_v=adc.ideal_steps()[:8])
    with pytest.raises(ValueError):
        adc.nominal_channel(gain=(1.0, float("nan")))


def ramp(time):
    return 2e-4 + 1e6 * time


def test_positive_skew_samples_late():
    late = adc.nominal_converter(a=adc.nominal_channel(skew_s=(10e-9, 20e-9)))
    codes, _ = adc.convert_stream(late, ramp, 0, 4, np.array([0, 0, 1, 0]))
    # A's samples at 0 and 100 ns come 10 and 20 ns late, B's at 50 and 150 ns on time
    assert list(codes) == list(ideal(2e-4 + np.array([0.01, 0.05, 0.12, 0.15])))


def test_each_pn_value_takes_its_own_sampler():
    channel = adc.nominal_channel(gain=(1.0, 0.5), offset_v=(3 * LSB, -1 * LSB),
                                  nonlinearity=((0.0,), (0.25,)))
    level = 100.25 * LSB
    # straight 100.25 + 3 LSB, crossed 50.125 + 3.93 (v^2 term) + 1 (offset, inverted)
    assert adc.dc_codes(channel, level, 0)[0] == 512 + 103
    assert adc.dc_codes(channel, level, 1)[0] == 512 + 55


def test_longer_upward_steps_shorten_negative_codes():
    from model import adc as model_adc
    plain = model_adc.nominal_channel()
    longer = model_adc.nominal_channel(dac_up_steps_v=tuple(1.01 * step for step in model_adc.ideal_steps()))
    # -0.6 V is 384 LSB below mid-scale; m0 moves 1% longer cover it in about 380
    shift = int(model_adc.dc_codes(longer, -0.6, 0)[0]) - int(model_adc.dc_codes(plain, -0.6, 0)[0])
    assert 3 <= shift <= 5
