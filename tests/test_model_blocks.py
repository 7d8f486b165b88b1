import numpy as np
import pytest

from model import adc, bench, blocks

DAC = """
.subckt drytwin_dac top dn0 up0 vrefp vrefn vdda vss
{lines}
.ends drytwin_dac
"""


def dac_text(plates=None):
    plates = plates or {}
    lines = []
    for bit in range(9):
        for side in "pn":
            count = plates.get((side, bit), 2 ** bit)
            lines.append(f"xc{side}{bit} top bottom_{side}{bit} drytwin_dac_plates plates={count}")
    return DAC.format(lines="\n".join(lines))


def test_plates_are_read_per_half():
    plates = blocks.dac_plates(dac_text({("p", 7): 64}))
    assert plates[("p", 7)] == 64
    assert plates[("n", 7)] == 128
    assert plates[("n", 0)] == 1


def test_missing_or_doubled_plates_fail():
    with pytest.raises(ValueError):
        blocks.dac_plates("* no DAC here\n")
    text = dac_text().replace("xcn3 top bottom_n3 drytwin_dac_plates plates=8\n", "")
    with pytest.raises(ValueError):
        blocks.dac_plates(text)
    doubled = dac_text().replace(".ends", "xcp2 top b drytwin_dac_plates plates=4\n.ends")
    with pytest.raises(ValueError):
        blocks.dac_plates(doubled)


def test_steps_follow_the_plates_and_the_measured_step():
    steps = blocks.dac_steps(blocks.dac_plates(dac_text()), 0.39)
    assert steps[8] == pytest.approx(0.39)
    assert steps[0] == pytest.approx(0.39 / 256)
    short = blocks.dac_steps(blocks.dac_plates(dac_text({("p", 7): 64})), 0.39)
    assert short[7] == pytest.approx(0.39 * 192 / 512)
    with pytest.raises(ValueError):
        blocks.dac_steps(blocks.dac_plates(dac_text()), -0.39)


def held_values(channel, gain, pedestal, instant, second):
    """Held differences the block deck would measure for a known sampler."""
    values = {}
    slope, level = blocks.RAMP_SLOPE, blocks.HOLD_LEVEL
    for pn, frames in blocks.FRAMES.items():
        sign = 1.0 if pn == 0 else -1.0
        inputs = [slope * instant[pn], -slope * instant[pn], level, -level, 0.0]
        for frame, value in zip(frames, inputs):
            values[f"held_{channel}{frame}"] = sign * (gain[pn] * value + second[pn] * value ** 2) + pedestal[pn]
    return values


def test_sampler_recovers_a_known_sampler():
    values = held_values("a", gain=(0.99, 1.01), pedestal=(0.4e-3, -0.2e-3),
                         instant=(-225e-12, -240e-12), second=(2e-3, -1e-3))
    found = blocks.sampler(values, "a")
    assert found[0]["gain"] == pytest.approx(0.99, abs=1e-4)
    assert found[1]["gain"] == pytest.approx(1.01, abs=1e-4)
    assert found[0]["offset_v"] == pytest.approx(0.4e-3, abs=2e-5)
    assert found[1]["offset_v"] == pytest.approx(-0.2e-3, abs=2e-5)
    assert found[0]["skew_s"] == pytest.approx(-225e-12, abs=0.5e-12)
    assert found[1]["skew_s"] == pytest.approx(-240e-12, abs=0.5e-12)
    assert found[0]["second"] == pytest.approx(2e-3, abs=1e-4)
    assert found[1]["second"] == pytest.approx(-1e-3, abs=1e-4)


def test_pedestal_does_not_follow_the_ramps_timing():
    # the falling ramp sampled 4 ps later than the rising one
    values = held_values("b", gain=(1.0, 1.0), pedestal=(0.1e-3, 0.1e-3), instant=(-230e-12, -230e-12),
                        second=(0.0, 0.0))
    rise, fall = blocks.FRAMES[0][:2]
    values[f"held_b{fall}"] -= blocks.RAMP_SLOPE * 4e-12
    found = blocks.sampler(values, "b")
    assert found[0]["offset_v"] == pytest.approx(0.1e-3, abs=1e-9)
    assert found[0]["second"] == pytest.approx(0.0, abs=1e-9)
    assert found[0]["skew_s"] == pytest.approx(-228e-12, abs=0.01e-12)


def test_sampler_that_does_not_invert_for_pn_1_fails():
    values = held_values("b", gain=(1.0, 1.0), pedestal=(0.0, 0.0), instant=(0.0, 0.0), second=(0.0, 0.0))
    for frame in blocks.FRAMES[1]:
        values[f"held_b{frame}"] = -values[f"held_b{frame}"]
    with pytest.raises(ValueError):
        blocks.sampler(values, "b")


def search(threshold, start, vdd=1.2, steps=tuple(8e-3 / 1.9 ** k for k in range(9))):
    """Held differences and dec voltages of a search whose step shrinks 1.9 times after each decision."""
    held, decided = [start], []
    for step in steps + (None,):
        decided.append(held[-1] > threshold)
        if step is not None:
            held.append(held[-1] - step if decided[-1] else held[-1] + step)
    return held, [vdd if decision else 0.0 for decision in decided]


def search_values(channel, frame, threshold, start):
    held, dec = search(threshold, start)
    values = {f"search{frame}_{channel}{k}": level for k, level in enumerate(held)}
    values.update({f"decision{frame}_{channel}{k}": level for k, level in enumerate(dec)})
    return values


@pytest.mark.parametrize("threshold, start", [(1.234e-3, -0.7e-3), (-4.321e-3, 2.5e-3), (9.87e-3, 0.3e-3)])
def test_search_finds_the_threshold(threshold, start):
    values = search_values("a", 3, threshold, start)
    assert blocks.search_threshold(values, "a", 3, 1.2) == pytest.approx(threshold, abs=0.04e-3)


def test_search_takes_the_closest_decisions_whatever_their_order():
    # 0 at -1.0 and 1 at -0.94 bound the turn, wherever they come in the search
    held = [-0.7e-3, -15e-3, -0.94e-3, -1.0e-3, -3e-3, 5e-3, -0.97e-3, -0.95e-3, -2e-3, -0.99e-3]
    dec = [1, 0, 1, 0, 0, 1, 0, 1, 0, 0]
    values = {f"search3_b{k}": level for k, level in enumerate(held)}
    values.update({f"decision3_b{k}": 1.2 * level for k, level in enumerate(dec)})
    assert blocks.search_threshold(values, "b", 3, 1.2) == pytest.approx(-0.96e-3)
    reordered = {f"search3_b{k}": level for k, level in enumerate(reversed(held))}
    reordered.update({f"decision3_b{k}": 1.2 * level for k, level in enumerate(reversed(dec))})
    assert blocks.search_threshold(reordered, "b", 3, 1.2) == pytest.approx(-0.96e-3)


def test_search_whose_closest_decisions_cross_slightly_takes_their_middle():
    values = search_values("a", 5, 0.93e-3, 0.9e-3)
    values.update({"search5_a8": 0.928e-3, "decision5_a8": 0.0, "search5_a9": 0.902e-3, "decision5_a9": 1.2})
    assert blocks.search_threshold(values, "a", 5, 1.2) == pytest.approx(0.915e-3, abs=1e-6)


@pytest.mark.parametrize("crossing, passes", [(0.25e-3, True), (0.35e-3, False)])
def test_search_crossing_is_held_to_its_tolerance(crossing, passes):
    # an early decision of 0 lies crossing above a late decision of 1
    values = search_values("a", 3, -8.96e-3, -0.9e-3)
    values.update({"search3_a1": -8.95e-3 + crossing, "decision3_a1": 0.0,
                   "search3_a9": -8.95e-3, "decision3_a9": 1.2})
    if passes:
        assert blocks.search_threshold(values, "a", 3, 1.2) == pytest.approx(-8.95e-3 + crossing / 2, abs=1e-6)
    else:
        with pytest.raises(ValueError, match="decided 0"):
            blocks.search_threshold(values, "a", 3, 1.2)


def test_search_that_does_not_bracket_fails():
    values = search_values("a", 5, 30e-3, 0.0)
    with pytest.raises(ValueError):
        blocks.search_threshold(values, "a", 5, 1.2)
    crossed = search_values("a", 5, 1e-3, 0.0)
    crossed["search5_a8"], crossed["decision5_a8"] = 5e-3, 0.0
    with pytest.raises(ValueError):
        blocks.search_threshold(crossed, "a", 5, 1.2)
    wide = search_values("a", 5, 1e-3, 0.0)
    for k in range(5, blocks.SEARCH_DECISIONS):
        wide[f"search5_a{k}"], wide[f"decision5_a{k}"] = 3e-3, 1.2
    with pytest.raises(ValueError):
        blocks.search_threshold(wide, "a", 5, 1.2)
    between = search_values("a", 5, 1e-3, 0.0)
    between["decision5_a6"] = 0.6
    with pytest.raises(ValueError):
        blocks.search_threshold(between, "a", 5, 1.2)


@pytest.mark.parametrize("slope", [-2.5e-3, 1.5e-3])
def test_threshold_and_slope_from_the_two_searches(slope):
    # held +0.3876 V and -0.3877 V, threshold 0.2 mV at rest
    down, up = blocks.SEARCH_FRAMES
    values = {f"held_a{down}": 0.3876, f"held_a{up}": -0.3877}
    for frame, held in ((down, 0.3876), (up, -0.3877)):
        moved = held / (1.0 + slope)
        values.update(search_values("a", frame, 0.2e-3 + slope * moved, 0.0))
    threshold, found = blocks.comparator_threshold(values, "a", 1.2)
    assert threshold == pytest.approx(0.2e-3, abs=0.05e-3)
    assert found == pytest.approx(slope, abs=0.1e-3)
    values[f"held_a{up}"] = 0.3877
    with pytest.raises(ValueError):
        blocks.comparator_threshold(values, "a", 1.2)


def block_log(**changes):
    values = {f"held_{c}{k}": 0.1 for c in "ab" for k in range(1, blocks.BLOCK_FRAMES + 1)}
    values.update({f"{what}_{c}{k}": 0.0 for c in "ab" for what in ("moved", "span") for k in blocks.SEARCH_FRAMES})
    for channel in "ab":
        for frame in blocks.SEARCH_FRAMES:
            values.update(search_values(channel, frame, 0.0, 0.0))
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items() if value is not None)


def test_block_log_without_a_figure_fails():
    name = f"search{blocks.SEARCH_FRAMES[1]}_b8"
    with pytest.raises(ValueError):
        blocks.block_values(block_log(**{name: None}))
    assert blocks.block_values(block_log(**{name: 60}))[name] == 60.0


def test_steps_are_scaled_to_the_nominal_span():
    # the span 1% short where A's step down is read, so that step is 1% longer at the full span
    values = {}
    for channel in "ab":
        values.update(held_values(channel, gain=(0.998, 0.998), pedestal=(0.0, 0.0), instant=(-230e-12, -230e-12),
                                  second=(0.0, 0.0)))
    down, up = blocks.SEARCH_FRAMES
    for channel in "ab":
        values[f"held_{channel}{down}"], values[f"held_{channel}{up}"] = 0.3876, -0.3876
        values[f"moved_{channel}{down}"], values[f"moved_{channel}{up}"] = 0.3876 - 0.3886, -0.3876 + 0.3886
        values[f"span_{channel}{down}"] = values[f"span_{channel}{up}"] = 0.8
    values[f"span_a{down}"] = 0.792
    found = blocks.channel_blocks(block_log(**values), 1.2, 0.8)
    assert found["a"]["step8"] == pytest.approx(0.3886 / 0.99)
    assert found["a"]["step8_up"] == pytest.approx(0.3886)
    assert found["b"]["step8"] == pytest.approx(0.3886)


# pn of each channel's codes after reset, as the logic gives them
POLARITIES = {"a": (1, 0, 0, 1), "b": (1, 0, 1, 0)}


def model_codes(channel):
    codes = {}
    for index, name in enumerate("ab"):
        levels = bench.LEVELS[index::2]
        codes[name] = [(int(adc.dc_codes(channel, level, pn)[0]), pn) for level, pn in zip(levels, POLARITIES[name])]
    return codes


@pytest.mark.parametrize("worse", ["a", "b"])
def test_dc_error_is_the_worst_of_either_channel(worse):
    channel = adc.nominal_channel()
    codes = model_codes(channel)
    code, pn = codes[worse][-1]
    codes[worse][-1] = (code + 3, pn)
    other = "b" if worse == "a" else "a"
    code, pn = codes[other][0]
    codes[other][0] = (code - 1, pn)
    error, rows = bench.dc_error({"a": channel, "b": channel}, codes)
    assert error == 3
    assert len(rows) == len(bench.LEVELS)


def test_dc_error_needs_every_code():
    channel = adc.nominal_channel()
    with pytest.raises(ValueError):
        bench.dc_error({"a": channel, "b": channel}, {"a": [(700, 0)], "b": []})


@pytest.mark.parametrize("name", ["a", "b"])
def test_dc_error_needs_two_codes_of_each_pn(name):
    channel = adc.nominal_channel()
    codes = model_codes(channel)
    codes[name] = [(code, 0) for code, _ in codes[name]]
    with pytest.raises(ValueError):
        bench.dc_error({"a": channel, "b": channel}, codes)


def test_drawn_steps_follow_the_plate_counts():
    steps = blocks.drawn_dac_steps(blocks.dac_plates(dac_text()), 0.8)
    assert steps[8] == pytest.approx(0.8 * 512 / 1022)
    assert steps[0] == pytest.approx(0.8 * 2 / 1022)
    short = blocks.drawn_dac_steps(blocks.dac_plates(dac_text({("p", 7): 64})), 0.8)
    assert short[7] == pytest.approx(0.8 * 192 / 958)
