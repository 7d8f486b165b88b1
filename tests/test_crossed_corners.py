import pytest

from model import crossed_corners

LIMITS = """
[[spec]]
name = "comparator_decision"
figure = "comparator.t_decision_ns"
max = 2
unit = "ns"

[[spec]]
name = "track_hold_sfdr"
figure = "track_hold.sfdr_db"
min = 64
unit = "dB"

[[spec]]
name = "sleep_current"
figure = "sleep.idle_current_ua"
max = 1
unit = "uA"
stretch = true
"""


@pytest.fixture
def files(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    return tmp_path / "runs", str(limits)


def write_run(runs, output, bench, folder, run_log="", post_log=None):
    path = runs / output / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / "run.log").write_text(run_log)
    if post_log is not None:
        (path / "post.log").write_text(post_log)


def table(runs, limits, plan):
    return {(entry.crossing, entry.bench, entry.figure): entry
            for entry in crossed_corners.entries(plan, str(runs), crossed_corners.figure_limits(limits))}


def test_known_answer(files):
    runs, limits = files
    write_run(runs, "ss_hot-ff_cold", "comparator", "ss_hot",
              "Circuit: x\nt_decision_ns = 1.234\nkickback_mv = 4.3\n")
    write_run(runs, "ss_hot-ff_cold", "track_hold", "ss_hot", "", "sfdr_db = 66.5\n")
    write_run(runs, "ss_hot-ff_cold", "sleep", "ss_hot_temp_85", "idle_current_ua = 14.1\n")
    result = table(runs, limits, {"ss_hot": ("comparator", "track_hold", "sleep")})

    decision = result["ss_hot", "comparator", "t_decision_ns"]
    assert decision.value == pytest.approx(1.234)
    assert (decision.result, decision.failed) == ("pass", False)
    assert decision.limit == "at most 2 ns"
    sfdr = result["ss_hot", "track_hold", "sfdr_db"]
    assert sfdr.value == pytest.approx(66.5)
    assert (sfdr.result, sfdr.limit) == ("pass", "at least 64 dB")
    sleep = result["ss_hot", "sleep", "idle_current_ua"]
    assert (sleep.result, sleep.failed) == ("printed, missed", False)
    assert sleep.limit == "at most 1 uA (stretch)"


@pytest.mark.parametrize("first, second", [(1.5, 2.5), (2.5, 1.5)])
def test_max_limit_in_both_orders(files, first, second):
    runs, limits = files
    write_run(runs, "a", "comparator", "sf", f"t_decision_ns = {first}\n")
    write_run(runs, "a", "comparator", "fs", f"t_decision_ns = {second}\n")
    result = table(runs, limits, {"sf": ("comparator",), "fs": ("comparator",)})
    for crossing, value in (("sf", first), ("fs", second)):
        entry = result[crossing, "comparator", "t_decision_ns"]
        assert entry.failed == (value > 2)
        assert entry.result == ("fail" if value > 2 else "pass")


@pytest.mark.parametrize("first, second", [(63.9, 64.1), (64.1, 63.9)])
def test_min_limit_in_both_orders(files, first, second):
    runs, limits = files
    write_run(runs, "a", "track_hold", "sf", "", f"sfdr_db = {first}\n")
    write_run(runs, "a", "track_hold", "fs", "", f"sfdr_db = {second}\n")
    result = table(runs, limits, {"sf": ("track_hold",), "fs": ("track_hold",)})
    for crossing, value in (("sf", first), ("fs", second)):
        assert result[crossing, "track_hold", "sfdr_db"].failed == (value < 64)


def test_stretch_met_is_printed(files):
    runs, limits = files
    write_run(runs, "a", "sleep", "tt_bcs_temp_85", "idle_current_ua = 0.4\n")
    entry = table(runs, limits, {"tt_bcs": ("sleep",)})["tt_bcs", "sleep", "idle_current_ua"]
    assert (entry.result, entry.failed) == ("printed, met", False)


def test_missing_run_fails(files):
    runs, limits = files
    write_run(runs, "a", "comparator", "sf", "t_decision_ns = 1\n")
    text, failed = crossed_corners.record({"sf": ("comparator",), "fs": ("comparator",)},
                                          str(runs), limits_path=limits)
    assert failed
    assert "- fs, comparator.t_decision_ns: fail (no run)" in text
    assert "| sf | comparator | t_decision_ns | 1 | at most 2 ns | pass |" in text


def test_run_that_printed_nothing_fails(files):
    runs, limits = files
    write_run(runs, "a", "comparator", "sf", "Error: timestep too small\n")
    entry = table(runs, limits, {"sf": ("comparator",)})["sf", "comparator", "t_decision_ns"]
    assert entry.failed and entry.result == "fail (printed nothing)"


@pytest.mark.parametrize("printed", ["abc", "nan", "1.2.3", ""])
def test_garbled_figure_fails(files, printed):
    runs, limits = files
    write_run(runs, "a", "comparator", "sf", f"t_decision_ns = {printed}\n")
    entry = table(runs, limits, {"sf": ("comparator",)})["sf", "comparator", "t_decision_ns"]
    assert entry.failed and entry.value is None
    assert entry.result.startswith("fail")


def test_post_log_overrides_deck(files):
    runs, limits = files
    write_run(runs, "a", "track_hold", "sf", "sfdr_db = 10\n", "sfdr_db = 70\n")
    entry = table(runs, limits, {"sf": ("track_hold",)})["sf", "track_hold", "sfdr_db"]
    assert entry.value == pytest.approx(70)


def test_prefix_of_another_crossing_is_not_its_run(files):
    runs, limits = files
    write_run(runs, "a", "comparator", "ss_hot", "t_decision_ns = 1\n")
    entry = table(runs, limits, {"ss": ("comparator",)})["ss", "comparator", "t_decision_ns"]
    assert entry.result == "fail (no run)"


def test_figure_without_limit_fails(files):
    runs, limits = files
    write_run(runs, "a", "skew", "sf", "skew_ps = 3\n")
    entry = table(runs, limits, {"sf": ("skew",)})["sf", "skew", "skew_ps"]
    assert entry.failed


def test_narrowing_and_groups():
    plan = crossed_corners.narrowed(["ss_hot", "sf"], ["comparator", "sleep"])
    assert plan == {"ss_hot": ("comparator", "sleep"), "sf": ("comparator",)}
    assert crossed_corners.groups(plan) == [("ss_hot", ["ss_hot"], ("comparator", "sleep")),
                                            ("sf", ["sf"], ("comparator",))]
    whole = crossed_corners.narrowed()
    assert "sleep" not in whole["sf"] and "sleep" in whole["ss_hot"]
    with pytest.raises(crossed_corners.PlanError):
        crossed_corners.narrowed(["nowhere"])
    with pytest.raises(crossed_corners.PlanError):
        crossed_corners.narrowed(["sf"], ["sleep"])


def test_project_configuration_has_every_crossing():
    corners = crossed_corners.crossing_corners(crossed_corners.CONFIG)
    assert set(crossed_corners.PLAN) <= set(corners)
    limits = crossed_corners.figure_limits(crossed_corners.LIMITS)
    for bench, figures in crossed_corners.FIGURES.items():
        for figure in figures:
            assert f"{bench}.{figure}" in limits
