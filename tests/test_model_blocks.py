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
    slope, level = blocks.RAMP_SLOPE, blocks.RAMP_LEVEL
    for pn, frames in blocks.FRAMES.items():
        sign = 1.0 if pn == 0 else -1.0
        inputs = [slope * instant[pn], -slope * instant[pn],
                  level + slope * instant[pn], -level - slope * instant[pn]]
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


def test_sampler_that_does_not_invert_for_pn_1_fails():
    values = held_values("b", gain=(1.0, 1.0), pedestal=(0.0, 0.0), instant=(0.0, 0.0), second=(0.0, 0.0))
    for frame in blocks.FRAMES[1]:
        values[f"held_b{frame}"] = -values[f"held_b{frame}"]
    with pytest.raises(ValueError):
        blocks.sampler(values, "b")


def test_threshold_lies_between_the_edges_around_the_turn():
    values = {"first_edge_a_ns": 81.25, "above_a": 4.4e-3, "below_a": 2.9e-3}
    assert blocks.comparator_threshold(values, "a") == pytest.approx(3.65e-3)
    values["first_edge_a_ns"] = 12.5
    with pytest.raises(ValueError):
        blocks.comparator_threshold(values, "a")


def test_block_log_without_a_figure_fails():
    lines = [f"held_{c}{k} = 0.1" for c in "ab" for k in range(1, 9)]
    lines += ["moved_a3 = 0.0", "moved_b3 = 0.0", "moved_a7 = 0.0", "moved_b7 = 0.0"]
    lines += [f"{what}_{c} = 1e-3" for c in "ab" for what in ("above", "below")]
    lines += ["first_edge_a_ns = 50"]
    with pytest.raises(ValueError):
        blocks.block_values("\n".join(lines))
    assert blocks.block_values("\n".join(lines + ["first_edge_b_ns = 60"]))["first_edge_b_ns"] == 60.0


def synthetic_capture(span_errors, channel="a", conversions=2, vdd=1.2, nominal=0.8):
    step = blocks.CLOCK_PERIOD / 8
    time = np.arange(0, 300e-9, step)
    capture = {"time": time}
    for name in "ab":
        capture[f"cen_{name}"] = np.zeros_like(time)
        capture[f"refp_{name}"] = np.full_like(time, 1.0)
        capture[f"refn_{name}"] = np.full_like(time, 0.2)
    phase = np.mod(time + step / 2, blocks.CLOCK_PERIOD) - step / 2
    edges = np.flatnonzero(np.isclose(phase, 0.0, atol=step / 4))
    starts = [2, 18][:conversions]
    for start in starts:
        for decision in range(10):
            index = edges[start + decision]
            capture[f"cen_{channel}"][index - 2:index + 3] = vdd
            capture[f"refp_{channel}"][index + 1] = 1.0 + span_errors[decision] * nominal
    return capture


def test_reference_errors_per_decision():
    errors = np.linspace(-2e-3, 3e-3, 10)
    found = blocks.reference_errors(synthetic_capture(errors), "a", 1.2, 0.8)
    assert found == pytest.approx(errors, abs=1e-9)
    with pytest.raises(ValueError):
        blocks.reference_errors(synthetic_capture(errors), "b", 1.2, 0.8)


@pytest.mark.parametrize("worse", ["a", "b"])
def test_dc_error_is_the_worst_of_either_channel(worse):
    channel = adc.nominal_channel()
    codes = {}
    for index, name in enumerate("ab"):
        levels = bench.LEVELS[index::2]
        codes[name] = [(int(adc.dc_codes(channel, level, 0)[0]), 0) for level in levels]
    codes[worse][-1] = (codes[worse][-1][0] + 3, 0)
    other = "b" if worse == "a" else "a"
    codes[other][0] = (codes[other][0][0] - 1, 0)
    error, rows = bench.dc_error({"a": channel, "b": channel}, codes)
    assert error == 3
    assert len(rows) == len(bench.LEVELS)


def test_dc_error_needs_every_code():
    channel = adc.nominal_channel()
    with pytest.raises(ValueError):
        bench.dc_error({"a": channel, "b": channel}, {"a": [(700, 0)], "b": []})


def test_drawn_steps_follow_the_plate_counts():
    steps = blocks.drawn_dac_steps(blocks.dac_plates(dac_text()), 0.8)
    assert steps[8] == pytest.approx(0.8 * 512 / 1022)
    assert steps[0] == pytest.approx(0.8 * 2 / 1022)
    short = blocks.drawn_dac_steps(blocks.dac_plates(dac_text({("p", 7): 64})), 0.8)
    assert short[7] == pytest.approx(0.8 * 192 / 958)
