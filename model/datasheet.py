"""Datasheet curves and tables from named run folders: python3 -m model.datasheet WHAT RUN_DIR OUTPUT

spectra, convergence and limits take a model bench run (its
model_parameters.json), wake takes a wake bench run (its wake_capture.txt and
run.log).
"""

import json
import os
import sys

import numpy as np

from model import adc, correction
from model.capture import decode_codes, read_capture
from model.spectrum import tone_metrics
from model.wake import wake_edges


def load_converter(run_dir):
    with open(os.path.join(run_dir, "model_parameters.json")) as handle:
        record = json.load(handle)
    channels = []
    for name in "ab":
        fields = record["channels"][name]
        fields = {key: tuple(tuple(item) if isinstance(item, list) else item for item in value)
                  if isinstance(value, list) else value for key, value in fields.items()}
        channels.append(adc.Channel(**fields))
    return adc.Converter(*channels), record


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def spectra(run_dir, output, seed=1):
    """One record's spectrum before and after the background correction."""
    converter, record = load_converter(run_dir)
    rng = np.random.default_rng(seed)
    frequency = correction.CYCLES / correction.RECORD * converter.sample_rate
    signal = adc.tone(correction.AMPLITUDE_VPP, frequency)
    state, reached = correction.warm_up(converter, signal, 2 * correction.WINDOW, rng)
    pn = adc.pn_bits(correction.RECORD, rng)
    codes, channel = adc.convert_stream(converter, signal, reached, correction.RECORD, pn, rng)
    corrected, _ = correction.correct(state, codes, pn, channel, chunk=correction.RECORD)

    plt = pyplot()
    figure, axes = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for axis, values, label in ((axes[0], codes, "before correction"), (axes[1], corrected, "after correction")):
        figures = tone_metrics(values, cycles=correction.CYCLES)
        power = np.abs(np.fft.rfft(values - np.mean(values))) ** 2
        power_db = 10 * np.log10(np.maximum(power / power.max(), 1e-14))
        frequency_mhz = np.arange(power.size) * converter.sample_rate / 1e6 / values.size
        axis.plot(frequency_mhz[1:], power_db[1:], linewidth=0.6)
        axis.set_ylim(-120, 5)
        axis.set_ylabel("power (dBc)")
        axis.grid(True, linewidth=0.3)
        axis.set_title(f"{label}: SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB", fontsize=8)
    axes[1].set_xlabel("frequency (MHz)")
    figure.suptitle(f"model at {record['corner']}, sample {record['seed']}: 4096 codes, 9.30 MHz, 1.4 Vpp",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def convergence(run_dir, output, seed=1, chunk=1 << 16):
    """Offset and gain estimates against the samples converted, on the model bench's tone."""
    converter, record = load_converter(run_dir)
    rng = np.random.default_rng(seed)
    frequency = correction.CYCLES / correction.RECORD * converter.sample_rate
    signal = adc.tone(correction.AMPLITUDE_VPP, frequency)
    state = correction.State()
    seen, offsets, gains = [], [], []
    for start in range(0, 2 * correction.WINDOW, chunk):
        pn = adc.pn_bits(chunk, rng)
        codes, channel = adc.convert_stream(converter, signal, start, chunk, pn, rng)
        _, state = correction.correct(state, codes, pn, channel, chunk=chunk)
        seen.append(state.a.count)
        offsets.append((state.a.offset_lsb, state.b.offset_lsb))
        gains.append(correction.gain_factor(state))
    offsets = np.array(offsets)
    gain_error = np.array(gains) / correction.gain_ratio(converter) - 1.0

    plt = pyplot()
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    axes[0].semilogx(seen, offsets[:, 0], label="A")
    axes[0].semilogx(seen, offsets[:, 1], label="B")
    axes[0].set_ylabel("offset estimate (LSB)")
    axes[0].legend(fontsize=8)
    axes[1].semilogx(seen, 100 * gain_error)
    axes[1].set_ylabel("gain error of B (%)")
    axes[1].set_xlabel("samples a channel")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"model at {record['corner']}, sample {record['seed']}: correction on a 9.30 MHz tone",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def wake(run_dir, output, vdd=1.2):
    """Codes of both channels around the wake bench's two wakes."""
    capture = read_capture(os.path.join(run_dir, "wake_capture.txt"))
    with open(os.path.join(run_dir, "run.log")) as handle:
        wakes = wake_edges(handle.read())
    codes = decode_codes(capture, vdd)
    if not codes:
        raise ValueError(f"{run_dir}: no codes in the wake capture")

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6, 3))
    for channel, marker in ((0, "o"), (1, "s")):
        chosen = [(time, code) for time, code, own, _ in codes if own == channel]
        axis.plot([1e9 * time for time, _ in chosen], [code for _, code in chosen], marker, label="AB"[channel])
    for edge in wakes:
        axis.axvline(1e9 * edge, color="gray", linewidth=0.8)
    sleep = capture["sleep"] > vdd / 2
    axis.fill_between(1e9 * capture["time"], 0, 1, where=sleep, transform=axis.get_xaxis_transform(),
                      color="gray", alpha=0.15, linewidth=0)
    axis.set_xlabel("time (ns); shaded: sleep requested, lines: wake edges")
    axis.set_ylabel("code")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def limits(run_dir, output):
    """The blind gain matching's known limits, as a Markdown table."""
    converter, record = load_converter(run_dir)
    cases = [
        ("echo locked to the wake, lead drawn at random, 524,288 bursts of 64",
         correction.wake_locked_echo(converter, lead="random")),
        ("echo locked to the wake, A always leading, 4,000 bursts of 64",
         correction.wake_locked_echo(converter, lead="a", bursts=4000)),
        ("tone at fs/4, phase 60 degrees", correction.quarter_rate_tone(converter, phase=np.pi / 3)),
    ]
    rows = [f"Model at {record['corner']}, sample {record['seed']}; SNDR and SFDR of a 9.30 MHz, 1.4 Vpp "
            "tone converted after the case, with the estimates it left.", "",
            "| Case | Gain factor on B | Factor that matches | SNDR after | SFDR after |", "|---|---|---|---|---|"]
    for name, figures in cases:
        true = figures.get("true_gain_factor", correction.gain_ratio(converter))
        rows.append(f"| {name} | {figures['gain_factor']:.4f} | {true:.4f} | "
                    f"{figures['sndr_db']:.1f} dB | {figures['sfdr_db']:.1f} dB |")
    quarter = cases[-1][1]
    rows += ["", f"Through the 1 + z^-1 filter of Fig. 17, which the correction does not use, the codes of the "
                 f"fs/4 case give {quarter['notched_gain_factor']:.4f} against {quarter['true_gain_factor']:.4f}."]
    with open(output, "w") as handle:
        handle.write("\n".join(rows) + "\n")


KINDS = {"spectra": spectra, "convergence": convergence, "wake": wake, "limits": limits}

if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in KINDS:
        sys.exit(f"usage: python3 -m model.datasheet {'|'.join(KINDS)} RUN_DIR OUTPUT")
    KINDS[sys.argv[1]](sys.argv[2], sys.argv[3])
