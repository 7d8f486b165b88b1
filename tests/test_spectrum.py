import numpy as np
import pytest

from model.spectrum import alias_bin, tone_metrics, worst


def tone(count=64, cycles=59, amplitude=0.7, spurs=()):
    n = np.arange(count)
    x = amplitude * np.sin(2 * np.pi * cycles * n / count + 0.3)
    for spur_cycles, spur_amplitude in spurs:
        x += spur_amplitude * np.cos(2 * np.pi * spur_cycles * n / count + 1.1)
    return x


def test_alias_bin_folds_above_nyquist():
    assert alias_bin(59, 64) == 5
    assert alias_bin(5, 64) == 5
    assert alias_bin(118, 64) == 10
    assert alias_bin(32, 64) == 32


def test_known_spur_gives_its_level():
    # -66 dB spur at bin 13 and a -80 dB third harmonic
    x = tone(spurs=[(13, 0.7 * 10 ** (-66 / 20)), (3 * 59, 0.7 * 10 ** (-80 / 20))])
    result = tone_metrics(x, cycles=59)
    assert result["signal_bin"] == 5
    assert result["spur_bin"] == 13
    assert result["sfdr_db"] == pytest.approx(66.0, abs=0.05)
    assert result["thd_db"] == pytest.approx(-80.0, abs=0.05)
    expected_sndr = -10 * np.log10(10 ** (-6.6) + 10 ** (-8.0))
    assert result["sndr_db"] == pytest.approx(expected_sndr, abs=0.05)
    assert result["amplitude"] == pytest.approx(0.7, rel=1e-6)


def test_half_amplitude_spur_moves_sfdr_by_six_db():
    strong = tone_metrics(tone(spurs=[(13, 1e-3)]), cycles=59)["sfdr_db"]
    weak = tone_metrics(tone(spurs=[(13, 5e-4)]), cycles=59)["sfdr_db"]
    assert weak - strong == pytest.approx(6.02, abs=0.05)


def test_quantised_tone_meets_textbook_sndr():
    count = 4096
    x = tone(count=count, cycles=1901, amplitude=511.5)
    codes = np.round(x)
    assert tone_metrics(codes, cycles=1901)["sndr_db"] == pytest.approx(61.96, abs=0.3)


def test_worst_picks_either_order():
    assert worst({"pn0": 70.0, "pn1": 65.0}) == ("pn1", 65.0)
    assert worst({"pn1": 65.0, "pn0": 70.0}) == ("pn1", 65.0)
    assert worst({"a": 3.0, "b": 5.0}, lowest=False) == ("b", 5.0)
    assert worst({"b": 5.0, "a": 3.0}, lowest=False) == ("b", 5.0)


@pytest.mark.parametrize(
    "bad",
    [np.array([]), np.zeros(8), np.full(64, 0.5), np.array([0.1] * 63 + [np.nan]), np.zeros((8, 8))],
)
def test_garbled_record_fails(bad):
    with pytest.raises(ValueError):
        tone_metrics(bad, cycles=59)


def test_pure_tone_without_any_residue_is_not_a_capture():
    count = 64
    x = np.zeros(count)
    x[::2], x[1::2] = 1.0, -1.0
    with pytest.raises(ValueError):
        tone_metrics(x, cycles=32)
