import pytest

from model.settings_check import compare, power

from converter_captures import VDD, sine_codes, synthetic_capture, write

LOG = "power_uw = {power}\nrecord_codes = 64\ntone_cycles = 29\n"


def run(folder, codes, power_uw=250.0, log=LOG, channels=None):
    folder.mkdir()
    channels = channels or [k % 2 for k in range(len(codes))]
    write(folder / "converter_capture.txt", synthetic_capture(codes, channels))
    (folder / "run.log").write_text(log.format(power=power_uw))
    return folder


def test_equal_records_agree(tmp_path):
    codes = sine_codes()
    result = compare(run(tmp_path / "chosen", codes), run(tmp_path / "reference", codes), VDD)
    assert result["largest_code_difference"] == 0
    assert result["codes_that_differ"] == 0
    assert result["sndr_chosen_db"] == pytest.approx(result["sndr_reference_db"])


def test_code_difference_in_both_orders(tmp_path):
    codes = sine_codes()
    moved = list(codes)
    moved[10] += 3
    moved[30] -= 1
    forward = compare(run(tmp_path / "a", codes), run(tmp_path / "b", moved), VDD)
    backward = compare(run(tmp_path / "c", moved), run(tmp_path / "d", codes), VDD)
    for result in (forward, backward):
        assert result["largest_code_difference"] == 3
        assert result["codes_that_differ"] == 2
    assert forward["sndr_chosen_db"] == pytest.approx(backward["sndr_reference_db"])
    assert forward["sndr_chosen_db"] > forward["sndr_reference_db"]


def test_dropped_code_does_not_compare(tmp_path):
    codes = sine_codes()
    channels = [k % 2 for k in range(len(codes))]
    channels[20] = 1 - channels[20]
    with pytest.raises(ValueError):
        compare(run(tmp_path / "a", codes), run(tmp_path / "b", codes, channels=channels), VDD)


def test_records_of_other_shapes_do_not_compare(tmp_path):
    long_log = "power_uw = {power}\nrecord_codes = 128\ntone_cycles = 59\n"
    with pytest.raises(ValueError):
        compare(run(tmp_path / "a", sine_codes()), run(tmp_path / "b", sine_codes(132, 59, 128), log=long_log), VDD)


def test_power_and_missing_runs(tmp_path):
    folder = run(tmp_path / "a", sine_codes(), power_uw=312.5)
    assert power(folder) == pytest.approx(312.5)
    with pytest.raises(OSError):
        compare(folder, tmp_path / "absent", VDD)
    (folder / "run.log").write_text("record_codes = 64\n")
    with pytest.raises(ValueError):
        power(folder)
