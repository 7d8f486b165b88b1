import numpy as np
import pytest

from model import track_hold
from model.track_hold import check_shape, held_samples
from tests.printed import printed

FIRST_EDGE = 77e-9
PERIOD = 100e-9
DELAY = 12e-9
COUNT = 32
CYCLES = 29
AMPLITUDE = 0.7
LOG = "first_edge_ns = 77\nframe_ns = 100\nrecord_samples = 32\ntone_cycles = 29\n"


def dechopped(pn0_spur_db=-80.0, pn1_spur_db=-80.0, pn=None):
    """The input as the channel sees it, with a spur in one pn value's samples each.

    The spur of pn 0 lies on bin 6 of its own 16 samples and that of pn 1 on
    bin 5, so in the whole record they land on bins 6 and 10, and 5 and 11,
    each at half its amplitude.
    """
    k = np.arange(COUNT)
    pn = alternating() if pn is None else pn
    x = AMPLITUDE * np.sin(2 * np.pi * CYCLES * k / COUNT + 0.4)
    for value, spur_db, spur_bin in ((0, pn0_spur_db, 6), (1, pn1_spur_db, 5)):
        own = pn == value
        j = k[own] // 2
        x[own] += AMPLITUDE * 10 ** (spur_db / 20) * np.cos(2 * np.pi * spur_bin * j / (COUNT // 2) + 0.9)
    return x


def alternating():
    return np.arange(COUNT) % 2


def chopped(x, pn):
    return np.where(pn == 1, -x, x)


def capture(held, pn, step=1e-9):
    """A 1 ns record that holds held[k] for 70 ns after each edge and swings wildly between.

    pn_level changes 28 ns after each edge, as in the bench.
    """
    time = np.arange(0.0, FIRST_EDGE + len(held) * PERIOD + 50e-9, step)
    values = 0.9 * np.sin(2 * np.pi * 41e6 * time)
    levels = np.full(time.shape, float(pn[0]))
    for k, value in enumerate(held):
        edge = FIRST_EDGE + k * PERIOD
        values[(time >= edge) & (time < edge + 70e-9)] = value
        levels[time >= edge - 72e-9] = pn[k]
    return time, values, levels


def write_run(folder, held, pn, log=LOG):
    time, values, levels = capture(held, pn)
    np.savetxt(folder / "held.txt", np.column_stack([time, values, levels]),
               header="time held pn_level", comments="")
    (folder / "run.log").write_text(log)


def test_picks_each_frame_with_its_sign():
    expected = np.linspace(-0.7, 0.7, COUNT) * np.where(np.arange(COUNT) % 2, 1.0, -1.0)
    time, values, _ = capture(expected, alternating())
    assert np.allclose(held_samples(time, values, FIRST_EDGE, PERIOD, COUNT, DELAY), expected, atol=1e-12)


def test_reading_before_the_edge_would_be_caught():
    expected = np.arange(1.0, COUNT + 1) / 100
    time, values, _ = capture(expected, alternating())
    late = held_samples(time, values, FIRST_EDGE - PERIOD, PERIOD, COUNT, 90e-9)
    assert not np.allclose(late, expected)


@pytest.mark.parametrize("delay", [0.0, -1e-9, PERIOD, 2 * PERIOD])
def test_delay_outside_the_hold_is_refused(delay):
    time, values, _ = capture(dechopped(), alternating())
    with pytest.raises(ValueError):
        held_samples(time, values, FIRST_EDGE, PERIOD, COUNT, delay)


def test_short_record_is_refused():
    time, values, _ = capture(dechopped(), alternating())
    cut = time < FIRST_EDGE + (COUNT - 1) * PERIOD
    with pytest.raises(ValueError):
        held_samples(time[cut], values[cut], FIRST_EDGE, PERIOD, COUNT, DELAY)


def test_known_spur_in_one_pn_only(tmp_path, capsys):
    pn = alternating()
    write_run(tmp_path, chopped(dechopped(-90.0, -66.0), pn), pn)
    track_hold.main(str(tmp_path))
    figures = printed(capsys)
    assert figures["sfdr_pn0_db"] == pytest.approx(90.0, abs=0.05)
    assert figures["sfdr_pn1_db"] == pytest.approx(66.0, abs=0.05)
    assert figures["sfdr_db"] == pytest.approx(66.0, abs=0.05)
    # the spur fills every second sample of the whole record, so it splits into two of half amplitude
    assert figures["sfdr_all_db"] == pytest.approx(66.0 + 20 * np.log10(2), abs=0.05)
    assert figures["spur_bin_all"] in (5, 11)
    assert figures["held_amplitude_mv"] == pytest.approx(1e3 * AMPLITUDE, rel=1e-3)


@pytest.mark.parametrize("pn0_db, pn1_db", [(-70.0, -66.0), (-66.0, -70.0)])
def test_main_prints_the_worse_pn(tmp_path, capsys, pn0_db, pn1_db):
    pn = alternating()
    write_run(tmp_path, chopped(dechopped(pn0_db, pn1_db), pn), pn)
    track_hold.main(str(tmp_path))
    figures = printed(capsys)
    assert figures["sfdr_db"] == pytest.approx(66.0, abs=0.05)
    assert figures["sfdr_pn0_db"] == pytest.approx(-pn0_db, abs=0.05)
    assert figures["sfdr_pn1_db"] == pytest.approx(-pn1_db, abs=0.05)


def test_pn1_not_inverted_is_caught(tmp_path):
    write_run(tmp_path, dechopped(-90.0, -66.0), alternating())
    with pytest.raises(ValueError, match="negative"):
        track_hold.main(str(tmp_path))


def test_pn_read_in_either_order(tmp_path, capsys):
    pn = 1 - alternating()
    write_run(tmp_path, chopped(dechopped(-66.0, -90.0, pn), pn), pn)
    track_hold.main(str(tmp_path))
    figures = printed(capsys)
    assert figures["sfdr_pn0_db"] == pytest.approx(66.0, abs=0.05)
    assert figures["sfdr_pn1_db"] == pytest.approx(90.0, abs=0.05)


def test_pn_held_is_refused(tmp_path):
    write_run(tmp_path, dechopped(), np.zeros(COUNT, dtype=int))
    with pytest.raises(ValueError, match="alternate"):
        track_hold.main(str(tmp_path))


def test_pn_between_levels_is_refused(tmp_path):
    pn = alternating().astype(float)
    pn[5] = 0.5
    write_run(tmp_path, chopped(dechopped(), alternating()), pn)
    with pytest.raises(ValueError, match="between"):
        track_hold.main(str(tmp_path))


def test_missing_file_fails(tmp_path):
    write_run(tmp_path, chopped(dechopped(), alternating()), alternating())
    (tmp_path / "held.txt").unlink()
    with pytest.raises(OSError):
        track_hold.main(str(tmp_path))


@pytest.mark.parametrize("tail", ["", "\n6.5e-06 0.1", "\n6.5e-06 0.1 abc"])
def test_truncated_or_garbled_file_fails(tmp_path, tail):
    write_run(tmp_path, chopped(dechopped(), alternating()), alternating())
    path = tmp_path / "held.txt"
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[: len(lines) // 2]) + tail)
    with pytest.raises(ValueError):
        track_hold.main(str(tmp_path))


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, chopped(dechopped(), alternating()), alternating())
    path = tmp_path / "held.txt"
    path.write_text(path.read_text().replace("pn_level", "pn_b", 1))
    with pytest.raises(ValueError, match="pn_level"):
        track_hold.main(str(tmp_path))


@pytest.mark.parametrize("missing", ["first_edge_ns", "frame_ns", "record_samples", "tone_cycles"])
def test_log_without_a_figure_fails(tmp_path, missing):
    log = "".join(line + "\n" for line in LOG.splitlines() if not line.startswith(missing))
    write_run(tmp_path, chopped(dechopped(), alternating()), alternating(), log=log)
    with pytest.raises(ValueError, match=missing):
        track_hold.main(str(tmp_path))


def test_record_shape():
    assert check_shape(32, 29) == (32, 29)
    assert check_shape(64, 59) == (64, 59)


@pytest.mark.parametrize("count, cycles", [(16, 13), (33, 29), (32, 8), (32, 16), (32, 4), (32, 29.5)])
def test_record_shape_without_clean_bins_is_refused(count, cycles):
    with pytest.raises(ValueError):
        check_shape(count, cycles)
