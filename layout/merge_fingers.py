"""Merge the parallel fingers of an extracted netlist's MOS devices into one device each.

Magic extracts every finger of a multi-finger PCell as a device of its own, so the
extracted core holds about 600 MOS devices against 344 in the schematic, and every
bench of the top pays for each of them at every Newton iteration. Fingers that share
gate, bulk, model, length and width, with the same two diffusion nets, become one
device of ng fingers with their junction areas and perimeters summed.
"""

import re
import sys
from dataclasses import dataclass, field

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"can't read the value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def device(line):
    """(name, drain, gate, source, bulk, model, params) of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "xX" or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise NetlistError(f"{words[0]}: {word!r} is not a parameter")
        params[key.lower()] = text
    for key in ("w", "l", *SUMMED):
        if key not in params:
            raise NetlistError(f"{words[0]} has no {key}")
        value(params[key])
    if "ng" in params or "m" in params:
        raise NetlistError(f"{words[0]} is already merged (ng or m)")
    return words[0], *words[1:5], words[5], params


@dataclass
class Group:
    """Parallel fingers met so far, oriented as the first of them."""
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict
    sums: dict = field(default_factory=lambda: dict.fromkeys(SUMMED, 0.0))
    fingers: int = 0

    def add(self, drain, params):
        if drain != self.drain:
            params = {**params, "ad": params["as"], "as": params["ad"], "pd": params["ps"], "ps": params["pd"]}
        for key in SUMMED:
            self.sums[key] += value(params[key])
        self.fingers += 1

    def line(self):
        words = [self.name, self.drain, self.gate, self.source, self.bulk, self.model]
        for key, text in self.params.items():
            if key == "w":
                words.append(f"w={value(text) * self.fingers:.6g}")
            elif key in SUMMED:
                words.append(f"{key}={self.sums[key]:.6g}")
            else:
                words.append(f"{key}={text}")
        if self.fingers > 1:
            words.append(f"ng={self.fingers}")
        return " ".join(words)


def merge(lines):
    """The netlist's lines with each group of parallel fingers as one line, in the order first met."""
    groups, out = {}, []
    for line in lines:
        found = device(line)
        if found is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = found
        others = tuple((key, text) for key, text in params.items() if key not in SUMMED)
        key = (model, gate, bulk, frozenset((drain, source)), others)
        if key not in groups:
            groups[key] = Group(name, drain, gate, source, bulk, model, params)
            out.append(groups[key])
        groups[key].add(drain, params)
    return [entry.line() if isinstance(entry, Group) else entry for entry in out]


def main(source, target):
    try:
        with open(source) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"can't read {source}: {error.strerror}") from None
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source} holds no .subckt")
    if any(line.startswith("+") for line in lines):
        raise NetlistError(f"{source} has continuation lines, which this merge does not read")
    merged = merge(lines)
    before = sum(device(line) is not None for line in lines)
    after = sum(line.split()[5:6] in ([model] for model in MOS_MODELS) for line in merged)
    with open(target, "w") as handle:
        handle.write(f"* merged from {source}: {before} MOS fingers as {after} devices\n")
        handle.write("\n".join(merged) + "\n")
    print(f"{source}: {before} MOS fingers merged into {after} devices in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    try:
        main(*sys.argv[1:])
    except NetlistError as error:
        sys.exit(f"merge_fingers: {error}")
