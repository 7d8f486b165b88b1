import numpy as np
import pytest

from model import wake
from model.capture import read_capture
from tests.printed import printed

VDD = 1.2
STEP = 0.390625e-9
PULSE = 16
RESET = 64
SETTLE = 256
RESTART = 32


def synthetic_run(folder, codes, sleeps, end, settle=SETTLE, restart=RESTART, skip=()):
    """A capture and log as the wake bench writes them.

    codes holds (rise time, code, channel, pn); sleeps holds (request, wake)
    pairs. run falls settle grid steps after each request (never, if None) and
    rises again restart steps after the wake. Columns named in skip are left out.
    """
    time = np.arange(int(round(end / STEP))) * STEP
    columns = {name: np.zeros_like(time) for name in
               ["sleep", "run", "dout_valid", "dout_ch", "dout_pn"] + [f"dout{k}" for k in range(10)]}
    columns["run"][RESET:] = VDD
    for request, edge in sleeps:
        start, stop = int(round(request / STEP)), int(round(edge / STEP))
        columns["sleep"][start:stop] = VDD
        if settle is not None:
            columns["run"][start + settle:stop + restart] = 0
    for rise, code, channel, pn in codes:
        start = int(round(rise / STEP))
        held = slice(start, start + PULSE)
        columns["dout_valid"][held] = VDD
        columns["dout_ch"][held] = VDD * channel
        columns["dout_pn"][held] = VDD * pn
        for k in range(10):
            columns[f"dout{k}"][held] = VDD * ((code >> k) & 1)
    names = ["time"] + [name for name in columns if name not in skip]
    with open(folder / "wake_capture.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([time] + [columns[name] for name in names[1:]]))
    with open(folder / "run.log", "w") as handle:
        for number, (_, edge) in enumerate(sleeps, 1):
            handle.write(f"wake{number}_ns = {edge * 1e9:.6g}\n")


def burst(wake_edge, lead, first, follow, pn=(0, 0), lead_delay=512 * STEP):
    """First codes after a wake: lead channel at lead_delay, the other 50 ns later.

    first and follow are the codes of the lead and the other channel.
    """
    other = 1 - lead
    return [(wake_edge + lead_delay, first, lead, pn[lead]),
            (wake_edge + lead_delay + 50e-9, follow, other, pn[other])]


def figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    wake.main(str(tmp_path))
    return printed(capsys)


def before_sleep(a=700, b=705, pn=(0, 1)):
    return [(100e-9, a, 0, pn[0]), (150e-9, b, 1, pn[1])]


EDGE = 2048 * STEP


def one_wake(tmp_path, monkeypatch, request=200e-9, **options):
    """A run of one sleep and one wake at EDGE, where A leads with code 700."""
    codes = before_sleep() + burst(EDGE, lead=0, first=700, follow=705)
    synthetic_run(tmp_path, codes, [(request, EDGE)], EDGE + 300e-9, **options)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_known_answer(tmp_path, monkeypatch, capsys):
    request, edge = 512 * STEP, 2048 * STEP
    codes = before_sleep(pn=(1, 1)) + burst(edge, lead=1, first=708, follow=698, pn=(1, 1), lead_delay=300 * STEP)
    synthetic_run(tmp_path, codes, [(request, edge)], edge + 300e-9)
    result = figures(tmp_path, monkeypatch, capsys)
    assert result["code_error_lsb"] == 3
    assert result["first_code_ns"] == pytest.approx(300 * STEP * 1e9 + 50, abs=1e-6)
    assert result["pn_match"] == 1
    assert (result["wakes"], result["leads_a"], result["leads_b"]) == (1, 0, 1)
    assert (result["reused_pn0"], result["reused_pn1"]) == (0, 2)
    assert result["asleep_ns"] == pytest.approx((2048 - 512 - SETTLE) * STEP * 1e9, abs=1e-6)

    # each channel on its own, signed as after less before
    assert [result[f"wake1_a_{name}"] for name in ["code_before", "pn_before", "code_after", "pn_after"]] == [700, 1, 698, 1]
    assert [result[f"wake1_b_{name}"] for name in ["code_before", "pn_before", "code_after", "pn_after"]] == [705, 1, 708, 1]
    assert (result["wake1_a_error_lsb"], result["wake1_b_error_lsb"]) == (-2, 3)
    assert result["wake1_a_delay_ns"] == pytest.approx(300 * STEP * 1e9 + 50, abs=1e-6)
    assert result["wake1_b_delay_ns"] == pytest.approx(300 * STEP * 1e9, abs=1e-6)


@pytest.mark.parametrize("worst_first", [True, False])
@pytest.mark.parametrize("worst_channel", [0, 1])
def test_worst_wake_and_channel_win(tmp_path, monkeypatch, capsys, worst_first, worst_channel):
    one, two = 2048 * STEP, 8192 * STEP
    base = (700, 705)
    large = dict(lead=worst_channel, first=base[worst_channel] + 6, follow=base[1 - worst_channel] + 1,
                 pn=(0, 1), lead_delay=320 * STEP)
    small = dict(lead=1 - worst_channel, first=base[1 - worst_channel] - 2, follow=base[worst_channel] + 2,
                 pn=(0, 1), lead_delay=330 * STEP)
    first, second = (large, small) if worst_first else (small, large)
    codes = before_sleep()
    codes += burst(one, **first)
    codes += [(one + 300e-9, base[0], 0, 0), (one + 350e-9, base[1], 1, 1)]
    codes += burst(two, **second)
    synthetic_run(tmp_path, codes, [(200e-9, one), (one + 320e-9, two)], two + 300e-9)
    result = figures(tmp_path, monkeypatch, capsys)
    assert result["code_error_lsb"] == 6
    assert result["first_code_ns"] == pytest.approx(330 * STEP * 1e9 + 50, abs=1e-6)
    assert result["pn_match"] == 1
    assert (result["wakes"], result["leads_a"], result["leads_b"]) == (2, 1, 1)


def test_pn_mismatch(tmp_path, monkeypatch, capsys):
    edge = 2048 * STEP
    codes = before_sleep(pn=(0, 1)) + burst(edge, lead=0, first=700, follow=705, pn=(0, 0))
    synthetic_run(tmp_path, codes, [(200e-9, edge)], edge + 300e-9)
    assert figures(tmp_path, monkeypatch, capsys)["pn_match"] == 0


def test_missing_code_after_wake(tmp_path, monkeypatch):
    edge = 2048 * STEP
    codes = before_sleep() + burst(edge, lead=0, first=700, follow=705)[:1]
    synthetic_run(tmp_path, codes, [(200e-9, edge)], edge + 300e-9)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError, match="no code after wake"):
        wake.main(str(tmp_path))


def test_missing_code_before_sleep(tmp_path, monkeypatch):
    edge = 2048 * STEP
    codes = before_sleep()[1:] + burst(edge, lead=0, first=700, follow=705)
    synthetic_run(tmp_path, codes, [(200e-9, edge)], edge + 300e-9)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError, match="no code before sleep"):
        wake.main(str(tmp_path))


def test_truncated_or_missing_capture(tmp_path, monkeypatch):
    one_wake(tmp_path, monkeypatch)
    path = tmp_path / "wake_capture.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        wake.main(str(tmp_path))

    path.write_text(text[: len(text) // 10].rsplit("\n", 1)[0] + "\n")
    assert len(read_capture(path)["time"]) > 0
    with pytest.raises(ValueError):
        wake.main(str(tmp_path))

    path.unlink()
    with pytest.raises(OSError):
        wake.main(str(tmp_path))


def test_wake_edge_must_match_sleep_pin(tmp_path, monkeypatch):
    one_wake(tmp_path, monkeypatch)
    (tmp_path / "run.log").write_text(f"wake1_ns = {EDGE * 1e9 - 100:.6g}\n")
    with pytest.raises(ValueError, match="sleep does not fall"):
        wake.main(str(tmp_path))


@pytest.mark.parametrize("short_first", [True, False])
def test_shortest_sleep_wins(tmp_path, monkeypatch, capsys, short_first):
    one = 2048 * STEP
    second_request = one + 1024 * STEP
    first_length = 2048 - 512 - SETTLE
    second_length = 400 if short_first else 2000
    two = second_request + (SETTLE + second_length) * STEP
    codes = before_sleep(pn=(0, 0))
    codes += burst(one, lead=0, first=700, follow=705, pn=(0, 0))
    codes += [(one + 300e-9, 700, 0, 0), (one + 350e-9, 705, 1, 0)]
    codes += burst(two, lead=1, first=701, follow=704, pn=(0, 0))
    synthetic_run(tmp_path, codes, [(512 * STEP, one), (second_request, two)], two + 300e-9)
    result = figures(tmp_path, monkeypatch, capsys)
    assert result["asleep_ns"] == pytest.approx(min(first_length, second_length) * STEP * 1e9, abs=1e-6)
    assert (result["wakes"], result["reused_pn0"], result["reused_pn1"]) == (2, 4, 0)


def test_logic_that_never_sleeps_fails(tmp_path, monkeypatch):
    one_wake(tmp_path, monkeypatch, request=512 * STEP, settle=None)
    with pytest.raises(ValueError, match="does not sleep before wake 1"):
        wake.main(str(tmp_path))


def test_sleep_after_the_wake_edge_fails(tmp_path, monkeypatch):
    one_wake(tmp_path, monkeypatch, request=512 * STEP, settle=2048 - 512 + 8)
    with pytest.raises(ValueError, match="does not sleep before wake 1"):
        wake.main(str(tmp_path))


def test_logic_awake_at_the_wake_edge_fails(tmp_path, monkeypatch):
    one_wake(tmp_path, monkeypatch, request=512 * STEP, restart=-100)
    with pytest.raises(ValueError, match="does not sleep before wake 1"):
        wake.main(str(tmp_path))


def test_missing_run_column(tmp_path, monkeypatch):
    one_wake(tmp_path, monkeypatch, request=512 * STEP, skip=("run",))
    with pytest.raises(ValueError, match="no column run"):
        wake.main(str(tmp_path))
