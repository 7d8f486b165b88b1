import numpy as np
import pytest

from model import post, window_edges
from model.window_edges import WindowError

from window_waves import VDD, clock, delayed, fall, grid, level, pulse_steps, rise

LSB = 1.6 / 1024


def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert window_edges.crossings(time, values, 0.25, True) == pytest.approx([0.25])
    assert window_edges.crossings(time, values, 0.25, False) == pytest.approx([2.75])


# MSB moves

def move_capture(tau_m1, tau_m0, step=0.4):
    time = grid(85e-9)
    top = np.zeros_like(time)
    segments = [(5.05e-9, 0.0, -step, tau_m1), (25.05e-9, -step, 0.0, tau_m1),
                (45.05e-9, 0.0, step, tau_m0), (65.05e-9, step, 0.0, tau_m0)]
    for start, before, after, tau in segments:
        later = time >= start
        top[later] = after + (before - after) * np.exp(-(time[later] - start) / tau)
    return {
        "time": time,
        "top": top,
        "m1_8": level(time, pulse_steps([(5.05e-9, 25.05e-9)])),
        "m0_8": level(time, pulse_steps([(45.05e-9, 65.05e-9)])),
    }


@pytest.mark.parametrize("tau_m1, tau_m0", [(0.2e-9, 0.1e-9), (0.1e-9, 0.2e-9)])
def test_moves_settle_as_their_time_constants_say(tau_m1, tau_m0):
    figures = window_edges.move_figures(move_capture(tau_m1, tau_m0), VDD)
    # an exponential step of 256 LSB falls to a quarter LSB in tau ln(1024)
    assert figures["move_m1_settle_ns"] == pytest.approx(tau_m1 * np.log(1024) * 1e9, abs=0.01)
    assert figures["move_m0_settle_ns"] == pytest.approx(tau_m0 * np.log(1024) * 1e9, abs=0.01)
    worst = max(tau_m1, tau_m0) * np.log(1024) * 1e9
    assert figures["move_settle_ns"] == pytest.approx(worst, abs=0.01)
    assert figures["move_late_limit_ns"] == pytest.approx(3.125 - worst, abs=0.01)
    assert figures["lsb_mv"] == pytest.approx(400 / 256, rel=1e-3)


def test_moves_need_both_moves_and_their_columns():
    capture = move_capture(0.2e-9, 0.1e-9)
    capture["m0_8"] = np.zeros_like(capture["time"])
    with pytest.raises(WindowError):
        window_edges.move_figures(capture, VDD)
    del capture["m0_8"]
    with pytest.raises(WindowError, match="m0_8"):
        window_edges.move_figures(capture, VDD)


# arm

def arm_capture(trials, slope=0.25e9):
    """trials[channel] holds (sampling edge index, arm offset, reset early, instant shift in s)."""
    time = grid(rise(max(edge for rows in trials.values() for edge, *_ in rows)) + 6e-9)
    capture = {"time": time, "clk": clock(time), "input": slope * (time - 40e-9)}
    for channel, rows in trials.items():
        arm, sample, held = [], [], []
        for edge, offset, early, shift in rows:
            arm.append((fall(edge - 1) + offset, fall(edge) + offset))
            drop = fall(edge - 1) + offset + 0.3e-9 if early else rise(edge) + 0.4e-9
            sample.append((fall(edge - 4), drop))
            held.append((rise(edge) + 1e-9, slope * (rise(edge) + 0.2e-9 + shift - 40e-9)))
        capture[f"arm_{channel}"] = level(time, pulse_steps(arm))
        capture[f"sample_{channel}"] = level(time, pulse_steps(sample))
        capture[f"held_{channel}"] = level(time, held)
    return capture


def test_arm_flags_early_resets_and_reads_shifts():
    trials = {"a": [(4, -0.3e-9, True, 0.0), (12, 0.05e-9, False, 0.0)],
              "b": [(8, 0.05e-9, False, 0.0), (16, 1.8e-9, False, 40e-12)]}
    figures = window_edges.arm_figures(arm_capture(trials), VDD)
    assert figures["arm_a0_early"] == 1 and figures["arm_a1_early"] == 0
    assert figures["arm_a0_offset_ns"] == pytest.approx(-0.3, abs=1e-3)
    assert "arm_a0_shift_ps" not in figures
    assert figures["arm_b1_shift_ps"] == pytest.approx(40, abs=0.5)
    assert figures["arm_b0_shift_ps"] == pytest.approx(0, abs=0.5)
    assert figures["arm_early_fail_ns"] == pytest.approx(-0.3, abs=1e-3)
    assert figures["arm_early_pass_ns"] == pytest.approx(0.05, abs=1e-3)
    assert figures["arm_late_pass_ns"] == pytest.approx(0.05, abs=1e-3)
    assert figures["arm_late_fail_ns"] == pytest.approx(1.8, abs=1e-3)


def test_arm_shift_keeps_its_sign_on_a_falling_input():
    trials = {"a": [(4, 0.05e-9, False, 0.0), (12, 1.0e-9, False, -20e-12)],
              "b": [(8, 0.05e-9, False, 0.0)]}
    figures = window_edges.arm_figures(arm_capture(trials, slope=-0.25e9), VDD)
    assert figures["arm_a1_shift_ps"] == pytest.approx(-20, abs=0.5)


@pytest.mark.parametrize("first, second", [(-0.3e-9, -0.25e-9), (-0.25e-9, -0.3e-9)])
def test_arm_takes_the_latest_early_reset_from_either_channel(first, second):
    trials = {"a": [(4, first, True, 0.0), (12, 0.05e-9, False, 0.0)],
              "b": [(8, second, True, 0.0), (16, 0.05e-9, False, 0.0)]}
    figures = window_edges.arm_figures(arm_capture(trials), VDD)
    assert figures["arm_early_fail_ns"] == pytest.approx(-0.25, abs=1e-3)


def test_arm_needs_a_ramp_and_a_reference():
    trials = {"a": [(4, 0.05e-9, False, 0.0)], "b": [(8, 0.05e-9, False, 0.0)]}
    with pytest.raises(WindowError, match="ramp"):
        window_edges.arm_figures(arm_capture(trials, slope=0.0), VDD)
    trials["b"] = [(8, 0.5e-9, False, 0.0)]
    with pytest.raises(WindowError, match="no sample with arm"):
        window_edges.arm_figures(arm_capture(trials), VDD)


# cen and run

def clock_capture(cen, runs=(), spike=None):
    """cen[channel] holds (falling edge index, offset) of two-cycle windows; runs (edge index, offset)."""
    last = max([start + 3 for rows in cen.values() for start, _ in rows] + [start + 3 for start, _ in runs])
    time = grid(fall(last) + 4e-9)
    clk = clock(time)
    stops = pulse_steps((fall(start) + offset, fall(start + 2) + offset) for start, offset in runs)
    run = VDD - level(time, stops)
    # clk_int is clk gated by run 0.1 ns later; ckc is high from clk_int's rise
    # to 20 ps after its fall while cen, 0.2 ns later, is high
    clk_int = VDD * ((delayed(time, clk, 0.1e-9) > 0) & (delayed(time, run, 0.1e-9) > 0))
    stretched = VDD * ((clk_int > 0) | (delayed(time, clk_int, 20e-12) > 0))
    capture = {"time": time, "clk": clk, "run": run, "clk_int": clk_int}
    for channel in "ab":
        rows = cen.get(channel, [])
        capture[f"cen_{channel}"] = level(time, pulse_steps((fall(start) + offset, fall(start + 2) + offset)
                                                            for start, offset in rows))
        enabled = delayed(time, capture[f"cen_{channel}"], 0.2e-9) > 0
        capture[f"ckc_{channel}"] = VDD * ((stretched > 0) & enabled)
    for name in window_edges.IDLE:
        capture.setdefault(name, np.zeros_like(time))
    if spike is not None:
        capture["strike_a"] = level(time, pulse_steps([spike]), ramp=20e-12) * 0.5
    return capture


def test_cen_windows_pass_two_pulses_and_flag_glitches():
    cen = {"a": [(4, -0.15e-9), (8, 0.05e-9), (12, -0.05e-9)],
           "b": [(6, 0.05e-9), (10, 2.5e-9), (14, 3.1e-9), (18, 3.2e-9)]}
    capture = clock_capture(cen)
    figures = window_edges.cen_figures(capture, VDD, window_edges.Clock(capture, VDD))
    assert figures["cen_a1_pulses"] == 2 and figures["cen_a1_expected"] == 2
    assert figures["cen_a1_narrowest_ns"] == pytest.approx(3.145, abs=0.01)
    assert figures["cen_a0_glitch"] == 1 and figures["cen_a0_pulses"] == 3
    assert figures["cen_a2_glitch"] == 0
    assert figures["cen_b1_shift_ps"] == pytest.approx(0, abs=6)
    # cen at 3.1 ns reaches the gate 75 ps after clk_int rises
    assert figures["cen_b2_shift_ps"] == pytest.approx(75, abs=6)
    assert figures["cen_b3_pulses"] == 3
    assert figures["cen_early_fail_ns"] == pytest.approx(-0.15, abs=1e-3)
    assert figures["cen_early_extra_ns"] == pytest.approx(-0.15, abs=1e-3)
    assert figures["cen_early_pass_ns"] == pytest.approx(-0.05, abs=1e-3)
    assert figures["cen_late_pass_ns"] == pytest.approx(2.5, abs=1e-3)
    assert figures["cen_late_fail_ns"] == pytest.approx(3.1, abs=1e-3)


@pytest.mark.parametrize("first, second", [(-0.15e-9, -0.12e-9), (-0.12e-9, -0.15e-9)])
def test_cen_takes_the_latest_glitch_from_either_channel(first, second):
    cen = {"a": [(4, first), (8, 0.05e-9)], "b": [(6, second), (10, 0.05e-9)]}
    capture = clock_capture(cen)
    figures = window_edges.cen_figures(capture, VDD, window_edges.Clock(capture, VDD))
    assert figures["cen_early_fail_ns"] == pytest.approx(-0.12, abs=1e-3)


def test_run_stops_report_the_clock_and_the_idle_channels():
    cen = {"a": [(4, 0.05e-9)], "b": [(6, 0.05e-9)]}
    runs = [(12, 0.0), (16, 2.5e-9), (20, 3.3e-9)]
    figures = window_edges.clock_figures(clock_capture(cen, runs, spike=(fall(17), fall(17) + 0.2e-9)), VDD)
    assert figures["run0_clock_narrowest_ns"] > 3.0
    assert figures["run1_clock_narrowest_ns"] > 3.0
    # run at 3.3 ns cuts the pulse that started at 3.125 ns
    assert figures["run2_clock_narrowest_ns"] == pytest.approx(0.175, abs=0.01)
    assert figures["run0_idle_peak_v"] < 0.01
    assert figures["run1_idle_peak_v"] == pytest.approx(0.6, abs=0.01)
    assert figures["run_idle_peak_v"] == pytest.approx(0.6, abs=0.01)


# win and pn

def track_capture(shifts=(0.1, -0.3), tau=0.5e-9, error=1.4):
    """A tracks with win at 0 and 2 ns, its held value moved by shifts (LSB, + and - input) when late."""
    trials = [(8, 0.0, 0.7), (16, 0.0, -0.7), (24, 2e-9, 0.7), (32, 2e-9, -0.7)]
    time = grid(rise(44) + 6e-9)
    source = level(time, [(rise(edge - 8) + 2e-9, value) for edge, _, value in trials])
    held = np.zeros_like(time)
    for edge, offset, value in trials:
        start, stop = fall(edge - 4) + offset, rise(edge)
        span = (time >= start) & (time < stop)
        previous = -value
        settling = np.clip(time[span] - start - 1e-9, 0.0, None)
        held[span] = value + (previous - value) * np.exp(-settling / tau) * (time[span] >= start + 1e-9) + \
            (previous - value) * (time[span] < start + 1e-9)
        late = {0.7: shifts[0], -0.7: shifts[1]}[value] * LSB if offset else 0.0
        after = (time >= stop) & (time < fall(edge + 4))
        held[after] = value + late
    before = time < fall(4)
    held[before] = -0.7
    capture = {"time": time, "clk": clock(time), "source": source, "held_a": held}
    capture["win_a"] = level(time, pulse_steps((fall(edge - 4) + offset, fall(edge - 3) + offset)
                                               for edge, offset, _ in trials))
    capture["arm_a"] = level(time, pulse_steps((fall(edge - 1) + 0.5e-9, fall(edge) + 0.5e-9)
                                               for edge, *_ in trials))
    # B: pn to 1 ahead of win, then to 0 half a ns after win
    capture["win_b"] = level(time, pulse_steps([(fall(8), fall(9)), (fall(16), fall(17))]))
    capture["pn_b"] = level(time, [(fall(7) + 2e-9, VDD), (fall(16) + 0.5e-9, 0.0)])
    for name in window_edges.GATES:
        capture[name] = np.zeros_like(time)
    capture["gate_sp"] = level(time, pulse_steps([(fall(8) + 1e-9, rise(12))]), ramp=0.2e-9) * 0.02 / VDD
    capture["gate_xp"] = level(time, pulse_steps([(fall(16) + 0.3e-9, fall(16) + 1e-9)]), ramp=0.2e-9)
    return capture


@pytest.mark.parametrize("shifts, worst", [((0.1, -0.3), -0.3), ((0.3, -0.1), 0.3)])
def test_track_settles_and_reports_the_larger_held_shift(shifts, worst):
    figures = window_edges.track_figures(track_capture(shifts), VDD, LSB)
    # 1.4 V settles to a quarter LSB 1 ns + tau ln(1.4 V / 0.25 LSB) after win
    expected = 1.0 + 0.5 * np.log(1.4 / (0.25 * LSB))
    assert figures["win_a0_settle_ns"] == pytest.approx(expected, abs=0.02)
    assert figures["win_a2_offset_ns"] == pytest.approx(2.0, abs=1e-3)
    assert figures["track_settle_ns"] == pytest.approx(expected, abs=0.02)
    assert figures["win_late_limit_ns"] == pytest.approx(21.875 - expected, abs=0.02)
    assert figures["win_held_shift_lsb"] == pytest.approx(worst, abs=0.01)


def test_pn_against_win_reads_the_deselected_gate():
    figures = window_edges.track_figures(track_capture(), VDD, LSB)
    assert figures["pn_b0_lead_ns"] == pytest.approx(-4.25, abs=1e-3)
    assert figures["pn_b0_deselected_v"] == pytest.approx(0.02, abs=1e-3)
    assert figures["pn_b0_off_v"] == pytest.approx(0.0, abs=1e-3)
    assert figures["pn_b1_lead_ns"] == pytest.approx(0.5, abs=1e-3)
    # pn falls to 0 after win, so the crossed gates are deselected, and one of them was lifted
    assert figures["pn_b1_deselected_v"] == pytest.approx(VDD, abs=1e-3)
    assert figures["pn_ahead_deselected_v"] == pytest.approx(0.02, abs=1e-3)


def test_track_needs_every_column():
    capture = track_capture()
    del capture["gate_xn"]
    with pytest.raises(WindowError, match="gate_xn"):
        window_edges.track_figures(capture, VDD, LSB)


# the post hook

def test_post_prints_figures_and_fails_on_a_garbled_capture(tmp_path, monkeypatch, capsys):
    capture = move_capture(0.2e-9, 0.1e-9)
    names = list(capture)
    with open(tmp_path / "window_moves.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([capture[name] for name in names]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    post.main(["post", "window_moves"])
    assert "move_settle_ns = 1.38" in capsys.readouterr().out

    with open(tmp_path / "window_moves.txt", "a") as handle:
        handle.write("1 2\n")
    with pytest.raises(SystemExit, match="ragged"):
        post.main(["post", "window_moves"])


def test_record_marks_runs_without_figures(tmp_path):
    folder = tmp_path / "spec" / "window_moves" / "slow"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("move_settle_ns = 1.5\nmove_late_limit_ns = 1.625\n")
    text = window_edges.record(str(tmp_path))
    assert "| MSB move settled to 0.25 LSB after | window_moves | 1.50 | none |" in text
    assert "window_arm at slow" in text
