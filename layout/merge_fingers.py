"""Merge the parallel fingers of an extracted netlist's MOS devices into one device each.

Magic extracts every finger of a multi-finger PCell as a device of its own, so the
extracted core holds about 600 MOS devices against 344 in the schematic, and every
bench of the top pays for each of them at every Newton iteration. Fingers that share
gate, bulk, model, length and width, with the same two diffusion nets, become one
device of ng fingers with their junction areas and perimeters summed.
"""

import re
import sys
from collections import OrderedDict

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
    params = OrderedDict()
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


def merge(lines):
    """The netlist's lines with each group of parallel fingers as one line, in the order first met."""
    groups, out = OrderedDict(), []
    for line in lines:
        found = device(line)
        if found is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = found
        others = tuple((key, text) for key, text in params.items() if key not in SUMMED)
        key = (model, gate, bulk, frozenset((drain, source)), others)
        if key not in groups:
            groups[key] = [name, drain, source, model, gate, bulk, params, {k: 0.0 for k in SUMMED}, 0]
            out.append(key)
        group = groups[key]
        swapped = (drain, source) != (group[1], group[2])
        for own, theirs in (("ad", "as"), ("pd", "ps")) if swapped else ():
            params = {**params, own: params[theirs], theirs: params[own]}
        for summed in SUMMED:
            group[7][summed] += value(params[summed])
        group[8] += 1

    text = []
    for entry in out:
        if not isinstance(entry, tuple):
            text.append(entry)
            continue
        name, drain, source, model, gate, bulk, params, sums, fingers = groups[entry]
        words = [name, drain, gate, source, bulk, model]
        for key, text_value in params.items():
            if key == "w":
                words.append(f"w={value(text_value) * fingers:.6g}")
            elif key in SUMMED:
                words.append(f"{key}={sums[key]:.6g}")
            else:
                words.append(f"{key}={text_value}")
        if fingers > 1:
            words.append(f"ng={fingers}")
        text.append(" ".join(words))
    return text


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
