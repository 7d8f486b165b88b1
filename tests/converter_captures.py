"""Synthetic captures of the converter bench for the tests."""

import numpy as np

from model.converter import CLOCK_PERIOD

VDD = 1.2
NOMINAL = {"vrefp": 1.0, "vrefn": 0.2}
STEP = CLOCK_PERIOD / 8


def synthetic_capture(codes, channels, bump=None, pns=None):
    """A capture as the converter bench writes it: one code every 50 ns, with pn 0 unless pns gives it."""
    count = len(codes)
    time = np.arange(int((count + 2) * 50e-9 / STEP)) * STEP
    columns = {name: np.zeros_like(time) for name in
               ["dout_valid", "dout_ch", "dout_pn", "cen_a", "cen_b"] + [f"dout{k}" for k in range(10)]}
    for index, (code, channel) in enumerate(zip(codes, channels)):
        start = int(round((index + 1) * 50e-9 / STEP))
        held = slice(start, start + 8)
        columns["dout_valid"][held] = VDD
        columns["dout_ch"][held] = VDD * channel
        columns["dout_pn"][held] = VDD * (pns[index] if pns else 0)
        for k in range(10):
            columns[f"dout{k}"][held] = VDD * ((code >> k) & 1)
    cycle = np.floor(time / CLOCK_PERIOD + 1e-9).astype(int) % 16
    columns["cen_a"][(cycle >= 4) & (cycle <= 13)] = VDD
    columns["cen_b"][((cycle + 8) % 16 >= 4) & ((cycle + 8) % 16 <= 13)] = VDD
    for channel in "ab":
        columns[f"refp_{channel}"] = np.full_like(time, 1.0)
        columns[f"refn_{channel}"] = np.full_like(time, 0.2)
    if bump is not None:
        pin, index, volts = bump
        columns[pin][index] += volts
    columns["time"] = time
    return columns


def write(path, capture):
    names = ["time"] + [name for name in capture if name != "time"]
    table = np.column_stack([capture[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table)


def sine_codes(count=68, cycles=29, record=64):
    n = np.arange(count) - 4
    return list(np.round(511.5 + 500 * np.sin(2 * np.pi * cycles * n / record + 0.2)).astype(int))
