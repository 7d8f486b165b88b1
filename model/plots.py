"""Datasheet plots from bench run folders: python3 -m model.plots spectrum RUN_DIR OUT.png"""

import os
import sys

import numpy as np

from model.capture import read_capture
from model.converter import record, record_shape
from model.spectrum import tone_metrics


def spectrum(run_dir, output, vdd=1.2):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    count, cycles = record_shape(run_dir)
    values = record(read_capture(os.path.join(run_dir, "converter_capture.txt")), vdd, count)
    figures = tone_metrics(values, cycles=cycles)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power_db = 10 * np.log10(np.maximum(power / power.max(), 1e-12))
    frequency_mhz = np.arange(power.size) * 20.0 / count

    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(frequency_mhz[1:], power_db[1:], marker=".", linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-100, 5)
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"{count} codes, 20 MS/s, {20.0 * cycles / count:g} MHz: SNDR {figures['sndr_db']:.1f} dB, "
                   f"SFDR {figures['sfdr_db']:.1f} dB", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "spectrum":
        sys.exit("usage: python3 -m model.plots spectrum RUN_DIR OUT.png")
    spectrum(sys.argv[2], sys.argv[3])
