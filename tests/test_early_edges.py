import numpy as np
import pytest

from model import early_edges
from model.window_edges import WindowError

from window_waves import VDD, clock, fall, grid, level, pulse_steps, rise

FRAMES = {"a": 2, "b": 10}


def early_capture(moves=(("m1_a8", 0.0), ("m0_b0", 0.0)), win_frame=None, drop=None, extra_ckc=(), runt=None):
    """Both channels' first frame, every group at its early edge.

    Each channel's frame k starts with win at fall(k); arm follows at
    fall(k + 3), the sample falls 0.4 ns after rise(k + 4), and cen passes
    the ten clk pulses from rise(k + 5). drop moves channel A's fall of
    sample, win_frame its win, extra_ckc adds (start, end) pulses to ckc_a
    and runt a bump of that height on it.
    """
    time = grid(fall(26))
    capture = {"time": time, "clk": clock(time)}
    for name in early_edges.GROUPS["moves"]:
        capture[name] = np.zeros_like(time)
    for number, (name, offset) in enumerate(moves):
        capture[name] = level(time, [(fall(6 + number) + offset, VDD)])
    capture["run"] = level(time, [(fall(1), VDD)])
    capture["dout_valid"] = level(time, pulse_steps([(fall(17), fall(18))]))
    for channel, start in FRAMES.items():
        win = win_frame if channel == "a" and win_frame is not None else start
        capture[f"win_{channel}"] = level(time, pulse_steps([(fall(win), fall(win + 1))]))
        capture[f"arm_{channel}"] = level(time, pulse_steps([(fall(start + 3), fall(start + 4))]))
        capture[f"pn_{channel}"] = level(time, [(fall(start - 1), VDD)])
        capture[f"cen_{channel}"] = level(time, pulse_steps([(fall(start + 4) + 0.05e-9, fall(start + 14) + 0.05e-9)]))
        end = drop if channel == "a" and drop is not None else rise(start + 4) + 0.4e-9
        capture[f"sample_{channel}"] = level(time, pulse_steps([(fall(start) + 0.3e-9, end)]))
        pulses = [(rise(k) + 0.15e-9, fall(k) + 0.17e-9) for k in range(start + 5, start + 15)]
        if channel == "a":
            pulses += list(extra_ckc)
        capture[f"ckc_{channel}"] = level(time, pulse_steps(pulses), ramp=50e-12)
    if runt is not None:
        capture["ckc_a"] += level(time, pulse_steps([(fall(12) + 0.5e-9, fall(12) + 0.7e-9)], high=runt), ramp=50e-12)
    return capture


def test_clean_frames_fire_nothing():
    figures = early_edges.early_figures(early_capture(), VDD)
    assert figures["early_fires"] == 0
    assert figures["ckc_a_pulses"] == 10 and figures["ckc_a_expected"] == 10
    assert figures["ckc_b_narrowest_ns"] == pytest.approx(3.145, abs=0.005)
    assert figures["sample_a_falls"] == 1 and figures["sample_b_falls"] == 1
    assert figures["sample_a_delay_min_ns"] == pytest.approx(0.4, abs=1e-3)
    assert figures["cen_earliest_ns"] == pytest.approx(0.05, abs=1e-3)
    assert figures["win_latest_ns"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("moves", [(("m1_a8", 0.02e-9), ("m0_b0", 0.01e-9)),
                                   (("m1_a8", 0.01e-9), ("m0_b0", 0.02e-9))])
def test_arrivals_take_the_extremes_of_a_group(moves):
    figures = early_edges.early_figures(early_capture(moves=moves), VDD)
    assert figures["moves_earliest_ns"] == pytest.approx(0.01, abs=1e-3)
    assert figures["moves_latest_ns"] == pytest.approx(0.02, abs=1e-3)


def test_an_early_reset_is_counted():
    figures = early_edges.early_figures(early_capture(drop=fall(5) + 0.3e-9), VDD)
    assert figures["sample_a_early"] == 1
    assert figures["sample_a_delay_min_ns"] == pytest.approx(-2.825, abs=1e-3)
    assert figures["early_fires"] == 1


def test_a_sample_at_the_wrong_edge_after_win_is_counted():
    figures = early_edges.early_figures(early_capture(win_frame=1), VDD)
    assert figures["sample_a_off_cycle"] == 1
    assert figures["early_fires"] == 1


def test_a_comparator_clock_glitch_is_counted():
    glitch = (fall(6) + 0.1e-9, fall(6) + 0.15e-9)
    figures = early_edges.early_figures(early_capture(extra_ckc=[glitch]), VDD)
    assert figures["ckc_a_pulses"] == 11
    assert figures["ckc_a_short"] == 1
    assert figures["ckc_a_narrowest_ns"] == pytest.approx(0.05, abs=0.01)
    assert figures["early_fires"] == 2


def test_a_stray_pulse_and_a_runt_are_counted():
    stray = (rise(4) + 0.15e-9, fall(4) + 0.17e-9)
    figures = early_edges.early_figures(early_capture(extra_ckc=[stray], runt=0.3), VDD)
    assert figures["ckc_a_stray"] == 1
    assert figures["ckc_a_runt_v"] == pytest.approx(0.3, abs=1e-3)
    assert figures["early_fires"] == 2


def test_missing_columns_and_silent_groups_fail():
    capture = early_capture()
    capture["pn_b"] = np.zeros_like(capture["time"])
    capture["pn_a"] = np.zeros_like(capture["time"])
    with pytest.raises(WindowError, match="pn"):
        early_edges.early_figures(capture, VDD)
    capture = early_capture()
    del capture["ckc_b"]
    with pytest.raises(WindowError, match="ckc_b"):
        early_edges.early_figures(capture, VDD)
