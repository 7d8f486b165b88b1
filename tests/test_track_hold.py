import numpy as np
import pytest

from model import track_hold
from model.track_hold import held_samples

FIRST_EDGE = 327e-9
PERIOD = 100e-9
DELAY = 12e-9


def tone(spur_db=None, count=64, cycles=59, amplitude=0.7):
    n = np.arange(count)
    x = amplitude * np.sin(2 * np.pi * cycles * n / count + 0.4)
    if spur_db is not None:
        x += amplitude * 10 ** (spur_db / 20) * np.cos(2 * np.pi * 3 * cycles * n / count + 0.9)
    return x


def capture(held, first_edge=FIRST_EDGE, step=1e-9):
    """A 1 ns record that holds held[k] for 70 ns after each edge and swings wildly between."""
    count = len(held)
    time = np.arange(0.0, first_edge + count * PERIOD + 50e-9, step)
    vdiff = 0.9 * np.sin(2 * np.pi * 41e6 * time)
    for k, value in enumerate(held):
        edge = first_edge + k * PERIOD
        vdiff[(time >= edge) & (time < edge + 70e-9)] = value
    return time, vdiff


def write_run(folder, held_pn0, held_pn1, log="first_edge_ns = 327\nframe_ns = 100\n"):
    for pn, held in ((0, held_pn0), (1, held_pn1)):
        np.savetxt(folder / f"held_pn{pn}.txt", np.column_stack(capture(held)))
    (folder / "run.log").write_text(log)


def test_picks_each_frame_with_its_sign():
    expected = np.linspace(-0.7, 0.7, 64) * np.where(np.arange(64) % 2, 1.0, -1.0)
    time, vdiff = capture(expected)
    assert np.allclose(held_samples(time, vdiff, FIRST_EDGE, PERIOD, 64, DELAY), expected, atol=1e-12)


def test_reading_before_the_edge_would_be_caught():
    expected = np.arange(1.0, 65.0) / 100
    time, vdiff = capture(expected)
    late = held_samples(time, vdiff, FIRST_EDGE - PERIOD, PERIOD, 64, 90e-9)
    assert not np.allclose(late, expected)


@pytest.mark.parametrize("delay", [0.0, -1e-9, PERIOD, 2 * PERIOD])
def test_delay_outside_the_hold_is_refused(delay):
    time, vdiff = capture(tone())
    with pytest.raises(ValueError):
        held_samples(time, vdiff, FIRST_EDGE, PERIOD, 64, delay)


def test_short_record_is_refused():
    time, vdiff = capture(tone())
    cut = time < FIRST_EDGE + 63 * PERIOD
    with pytest.raises(ValueError):
        held_samples(time[cut], vdiff[cut], FIRST_EDGE, PERIOD, 64, DELAY)


@pytest.mark.parametrize("pn0_db, pn1_db", [(-70.0, -66.0), (-66.0, -70.0)])
def test_main_prints_the_worse_pn(tmp_path, capsys, pn0_db, pn1_db):
    write_run(tmp_path, tone(pn0_db), -tone(pn1_db))
    track_hold.main(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["sfdr_db"]) == pytest.approx(66.0, abs=0.05)
    assert float(printed["sfdr_pn0_db"]) == pytest.approx(-pn0_db, abs=0.05)
    assert float(printed["sfdr_pn1_db"]) == pytest.approx(-pn1_db, abs=0.05)


def test_missing_file_fails(tmp_path):
    write_run(tmp_path, tone(-70.0), tone(-70.0))
    (tmp_path / "held_pn1.txt").unlink()
    with pytest.raises(OSError):
        track_hold.main(str(tmp_path))


@pytest.mark.parametrize("tail", ["", "\n6.5e-06"])
def test_truncated_file_fails(tmp_path, tail):
    write_run(tmp_path, tone(-70.0), tone(-70.0))
    path = tmp_path / "held_pn0.txt"
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[: len(lines) // 2]) + tail)
    with pytest.raises(ValueError):
        track_hold.main(str(tmp_path))


def test_log_without_edge_fails(tmp_path):
    write_run(tmp_path, tone(-70.0), tone(-70.0), log="frame_ns = 100\n")
    with pytest.raises(ValueError):
        track_hold.main(str(tmp_path))
