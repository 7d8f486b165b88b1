import numpy as np
import pytest

from model.capture import check_interleaving, decode_codes, read_capture
from model.converter import CLOCK_PERIOD, figures, record_shape

from converter_captures import NOMINAL, STEP, VDD, sine_codes, synthetic_capture, write


def test_codes_come_back_in_order(tmp_path):
    codes = [3, 1020, 512, 0, 1023, 77]
    write(tmp_path / "c.txt", synthetic_capture(codes, [0, 1, 0, 1, 0, 1]))
    decoded = decode_codes(read_capture(tmp_path / "c.txt"), VDD)
    assert [code for _, code, _, _ in decoded] == codes
    assert [channel for _, _, channel, _ in decoded] == [0, 1, 0, 1, 0, 1]
    check_interleaving(decoded)


def test_full_record_gives_quantisation_limited_sndr(tmp_path):
    codes = sine_codes()
    write(tmp_path / "c.txt", synthetic_capture(codes, [k % 2 for k in range(len(codes))]))
    result = figures(read_capture(tmp_path / "c.txt"), VDD, NOMINAL, 64, 29)
    assert result["codes"] == 64
    assert 60.0 < result["sndr_db"] < 64.0
    assert result["reference_error_lsb"] == 0.0


def test_reference_error_is_read_at_a_decision(tmp_path):
    codes = sine_codes()
    capture = synthetic_capture(codes, [k % 2 for k in range(len(codes))])
    # one grid step after the rising edge of A's cycle 6, 2 mV low on vrefp_a
    index = int(round((6 * CLOCK_PERIOD + STEP) / STEP))
    capture["refp_a"][index] -= 2e-3
    write(tmp_path / "c.txt", capture)
    result = figures(read_capture(tmp_path / "c.txt"), VDD, NOMINAL, 64, 29)
    assert result["vrefp_error_a_mv"] == pytest.approx(2.0, abs=1e-6)
    assert result["vrefp_error_b_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["reference_error_lsb"] == pytest.approx(2e-3 * 640, rel=1e-6)


def test_reference_bump_outside_decisions_is_ignored(tmp_path):
    codes = sine_codes()
    capture = synthetic_capture(codes, [k % 2 for k in range(len(codes))])
    index = int(round((2 * CLOCK_PERIOD + STEP) / STEP))
    capture["refn_a"][index] += 5e-3
    write(tmp_path / "c.txt", capture)
    assert figures(read_capture(tmp_path / "c.txt"), VDD, NOMINAL, 64, 29)["vrefn_error_a_mv"] == pytest.approx(0.0, abs=1e-6)


def test_repeated_channel_fails(tmp_path):
    write(tmp_path / "c.txt", synthetic_capture([1, 2, 3], [0, 0, 1]))
    with pytest.raises(ValueError):
        check_interleaving(decode_codes(read_capture(tmp_path / "c.txt"), VDD))


def test_short_record_fails(tmp_path):
    write(tmp_path / "c.txt", synthetic_capture(sine_codes(40), [k % 2 for k in range(40)]))
    with pytest.raises(ValueError):
        figures(read_capture(tmp_path / "c.txt"), VDD, NOMINAL, 64, 29)


def test_missing_and_garbled_captures_fail(tmp_path):
    with pytest.raises(OSError):
        read_capture(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError):
        read_capture(tmp_path / "empty.txt")
    (tmp_path / "ragged.txt").write_text("time dout_valid\n0 0\n1e-9\n")
    with pytest.raises(ValueError):
        read_capture(tmp_path / "ragged.txt")
    (tmp_path / "text.txt").write_text("time dout_valid\n0 nan\n")
    with pytest.raises(ValueError):
        read_capture(tmp_path / "text.txt")
    (tmp_path / "cols.txt").write_text("time dout_valid\n0 0\n1e-9 1.2\n")
    with pytest.raises(ValueError):
        decode_codes(read_capture(tmp_path / "cols.txt"), VDD)


def test_long_record_and_wrong_cycles(tmp_path):
    codes = sine_codes(132, 59, 128)
    write(tmp_path / "c.txt", synthetic_capture(codes, [k % 2 for k in range(len(codes))]))
    capture = read_capture(tmp_path / "c.txt")
    assert figures(capture, VDD, NOMINAL, 128, 59)["codes"] == 128
    # the same codes judged with the tone in the wrong bin read as noise
    assert figures(capture, VDD, NOMINAL, 128, 29)["sndr_db"] < 0.0


def test_record_shape_from_the_run_log(tmp_path):
    (tmp_path / "run.log").write_text("power_uw = 250\nrecord_codes = 64\ntone_cycles = 29\n")
    assert record_shape(tmp_path) == (64, 29)
    (tmp_path / "run.log").write_text("record_codes = 64\n")
    with pytest.raises(ValueError):
        record_shape(tmp_path)
    (tmp_path / "run.log").write_text("record_codes = 64\ntone_cycles = 40\n")
    with pytest.raises(ValueError):
        record_shape(tmp_path)
