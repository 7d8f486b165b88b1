import pytest

from model import powerup
from tests.converter_captures import VDD, synthetic_capture, write
from tests.printed import printed


def synthetic_run(folder, codes, latch_q=1, start=None):
    """A capture and log as the power-up bench writes them.

    codes holds (code, pn) in the order sent, A first, one every 50 ns.
    start gives the latches' printed start voltages (a, b).
    """
    capture = synthetic_capture([code for code, _ in codes], [index % 2 for index in range(len(codes))],
                                pns=[pn for _, pn in codes])
    write(folder / "powerup_capture.txt", capture)
    start = (latch_q * VDD, latch_q * VDD) if start is None else start
    (folder / "run.log").write_text(f"latch_q = {latch_q}\nstart_q_a = {start[0]}\nstart_q_b = {start[1]}\n")


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    powerup.main(str(folder))
    return printed(capsys)


def test_known_answer(tmp_path, monkeypatch, capsys):
    # A: first 300 against 238 and 237 with pn 0; B: first 236 against 238 with pn 0
    codes = [(300, 0), (236, 0), (250, 1), (251, 1), (238, 0), (238, 0), (237, 0)]
    synthetic_run(tmp_path, codes)
    result = figures(tmp_path, monkeypatch, capsys)
    assert result["code_error_lsb"] == 63
    assert (result["first_a"], result["later_a"], result["pn_a"], result["error_a_lsb"]) == (300, 238, 0, 63)
    assert (result["first_b"], result["later_b"], result["pn_b"], result["error_b_lsb"]) == (236, 238, 0, -2)
    assert result["start_state"] == 1


def test_codes_of_the_other_pn_are_not_compared(tmp_path, monkeypatch, capsys):
    codes = [(240, 1), (236, 1), (200, 0), (300, 0), (241, 1), (236, 1)]
    synthetic_run(tmp_path, codes, latch_q=0)
    result = figures(tmp_path, monkeypatch, capsys)
    assert result["code_error_lsb"] == 1
    assert (result["error_a_lsb"], result["error_b_lsb"]) == (-1, 0)
    assert result["start_state"] == 0


@pytest.mark.parametrize("worst", ["a", "b"])
def test_worse_channel_wins(tmp_path, monkeypatch, capsys, worst):
    large, small = (245, -3) if worst == "a" else (-3, 245)
    codes = [(240 + large, 0), (240 + small, 0), (240, 1), (240, 1), (240, 0), (240, 0)]
    synthetic_run(tmp_path, codes)
    assert figures(tmp_path, monkeypatch, capsys)["code_error_lsb"] == 245


def test_no_later_code_of_the_same_pn_fails(tmp_path, monkeypatch):
    synthetic_run(tmp_path, [(240, 0), (240, 0), (240, 1), (240, 1), (240, 0)])
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError, match="channel B sent no later code with pn 0"):
        powerup.main(str(tmp_path))


def test_latch_not_in_the_state_asked_for_fails(tmp_path, monkeypatch):
    codes = [(240, 0), (240, 0), (240, 0), (240, 0)]
    synthetic_run(tmp_path, codes, latch_q=1, start=(VDD, 0.0))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError, match="latch of channel B started at 0 V"):
        powerup.main(str(tmp_path))


def test_missing_or_garbled_input_fails(tmp_path, monkeypatch):
    synthetic_run(tmp_path, [(240, 0), (240, 0), (240, 0), (240, 0)])
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    log = tmp_path / "run.log"
    text = log.read_text()
    log.write_text(text.replace("start_q_b", "start_q_c"))
    with pytest.raises(ValueError, match="start_q_b"):
        powerup.main(str(tmp_path))

    log.write_text(text)
    capture = tmp_path / "powerup_capture.txt"
    lines = capture.read_text().splitlines()
    capture.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 1)[0]]) + "\n")
    with pytest.raises(ValueError, match="ragged"):
        powerup.main(str(tmp_path))

    capture.unlink()
    with pytest.raises(OSError):
        powerup.main(str(tmp_path))
