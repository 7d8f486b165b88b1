"""Reading the benches' captures and decoding the logic's output codes."""

import re

import numpy as np

CODE_BITS = [f"dout{k}" for k in range(10)]


def read_capture(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise ValueError(f"{path}: empty capture")
    width = len(header)
    if any(len(row) != width for row in rows):
        raise ValueError(f"{path}: ragged rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number") from error
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: value that is not finite")
    names = [name.replace("v(", "").replace(")", "") for name in header]
    return {name: table[:, column] for column, name in enumerate(names)}


def decode_codes(capture, vdd):
    """Every code the logic sent: (time, code, channel, pn), one per dout_valid pulse.

    Each pulse is read at its middle grid point, well away from both edges.
    """
    for name in ["time", "dout_valid", "dout_ch", "dout_pn"] + CODE_BITS:
        if name not in capture:
            raise ValueError(f"capture has no column {name}")
    time = capture["time"]
    high = capture["dout_valid"] > vdd / 2
    edges = np.flatnonzero(np.diff(high.astype(int)))
    starts = [e + 1 for e in edges if high[e + 1]]
    ends = [e for e in edges if not high[e + 1]]
    if high[0]:
        raise ValueError("dout_valid is high at the start of the capture")
    codes = []
    for start in starts:
        later = [end for end in ends if end >= start]
        if not later:
            break
        middle = (start + later[0]) // 2
        bits = [capture[name][middle] > vdd / 2 for name in CODE_BITS]
        code = sum(int(bit) << k for k, bit in enumerate(bits))
        codes.append((time[middle], code, int(capture["dout_ch"][middle] > vdd / 2),
                      int(capture["dout_pn"][middle] > vdd / 2)))
    return codes


def check_interleaving(codes):
    """The channels must alternate, one code every 50 ns."""
    channels = [channel for _, _, channel, _ in codes]
    if any(a == b for a, b in zip(channels, channels[1:])):
        raise ValueError("two codes in a row from one channel")
    spacing = np.diff([time for time, _, _, _ in codes])
    if spacing.size and np.max(np.abs(spacing - 50e-9)) > 1e-9:
        raise ValueError("codes are not 50 ns apart")


def read_figure(log_text, name):
    """The last value that a run log prints as 'name = value'."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log_text)
    if not found:
        raise ValueError(f"the run log prints no {name}")
    return float(found[-1])
