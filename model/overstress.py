"""Largest terminal voltage of every sampler device in an overstress run."""

import argparse
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

SAMPLER = "drytwin_boot"
RAW_NAME = "overstress.raw"
MARGIN_V = 0.1
THRESHOLD_V = 0.5
PAIRS = (
    ("gate to source", "g", "s"),
    ("gate to drain", "g", "d"),
    ("drain to source", "d", "s"),
    ("gate to bulk", "g", "b"),
)


class OverstressError(Exception):
    pass


@dataclass
class Device:
    path: str
    model: str
    polarity: str
    nets: dict
    sampler: str


@dataclass
class Stress:
    volts: float
    device: Device
    pair: str
    time: float


# netlist

def logical_lines(path, seen=None, title=True):
    """Lines of a deck with continuations joined, comments dropped and .include followed."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise OverstressError(f"can't read the netlist {path}: {error.strerror}")

    joined = []
    for line in text.splitlines()[1 if title else 0:]:
        line = re.sub(r"\s[$;].*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise OverstressError(f"{path} starts with a continuation line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    lines, control = [], False
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif control:
            continue
        elif keyword == ".include" and len(words) > 1:
            name = words[1].strip("'\"")
            if not os.path.isabs(name):
                name = os.path.join(os.path.dirname(path), name)
            lines += logical_lines(name, seen, title=False)
        else:
            lines.append(line)
    return lines


def tokens(line):
    """Words of an element line; braces and key=value stay whole."""
    line = re.sub(r"\s*=\s*", "=", line.lower())
    words, depth, word = [], 0, ""
    for char in line:
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        if char.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if word:
        words.append(word)
    return words


def parse_netlist(lines):
    """Subcircuits by name (ports, element lines) and the top-level element lines."""
    subcircuits, top, current = {}, [], None
    for line in lines:
        words = tokens(line)
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None:
                raise OverstressError(f"nested .subckt {words[1]} inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise OverstressError(".ends without .subckt")
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            subcircuits[current][1].append(words)
        else:
            top.append(words)
    if current is not None:
        raise OverstressError(f".subckt {current} has no .ends")
    return subcircuits, top


def flat_net(net, prefix, ports):
    if net in ("0", "gnd"):
        return "0"
    if net in ports:
        return ports[net]
    return f"{prefix}.{net}" if prefix else net


def mos_polarity(model):
    if "pmos" in model or "pfet" in model:
        return "p"
    if "nmos" in model or "nfet" in model:
        return "n"
    return None


def find_devices(subcircuits, top):
    """Every MOS under an instance of the sampler, with its nets named as ngspice names them."""
    devices = []

    def walk(elements, prefix, ports, sampler, depth):
        if depth > 50:
            raise OverstressError(f"the subcircuits below {prefix} nest without end")
        for words in elements:
            name = words[0]
            path = f"{prefix}.{name}" if prefix else name
            if name.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                if len(nodes) < 2:
                    raise OverstressError(f"instance {path} names no subcircuit")
                model, nodes = nodes[-1], nodes[:-1]
                nets = [flat_net(node, prefix, ports) for node in nodes]
                if model in subcircuits:
                    inner_ports, body = subcircuits[model]
                    if len(inner_ports) != len(nets):
                        raise OverstressError(
                            f"{path} has {len(nets)} nodes for the {len(inner_ports)} ports of {model}")
                    inner_sampler = sampler or (path if model == SAMPLER else None)
                    walk(body, path, dict(zip(inner_ports, nets)), inner_sampler, depth + 1)
                elif sampler and mos_polarity(model) and len(nets) == 4:
                    devices.append(Device(path, model, mos_polarity(model),
                                          dict(zip("dgsb", nets)), sampler))
            elif name.startswith("m") and sampler:
                nodes = [word for word in words[1:] if "=" not in word]
                if len(nodes) >= 5 and mos_polarity(nodes[4]):
                    nets = [flat_net(node, prefix, ports) for node in nodes[:4]]
                    devices.append(Device(path, nodes[4], mos_polarity(nodes[4]),
                                          dict(zip("dgsb", nets)), sampler))

    walk(top, "", {}, None, 0)
    return devices


def sampler_supplies(subcircuits, top):
    """The flat vdda net of each sampler instance."""
    if SAMPLER not in subcircuits:
        raise OverstressError(f"the netlist has no subcircuit {SAMPLER}")
    sampler_ports = subcircuits[SAMPLER][0]
    if "vdda" not in sampler_ports:
        raise OverstressError(f"{SAMPLER} has no vdda port")
    supplies = {}

    def walk(elements, prefix, ports):
        for words in elements:
            if not words[0].startswith("x"):
                continue
            path = f"{prefix}.{words[0]}" if prefix else words[0]
            nodes = [word for word in words[1:] if "=" not in word]
            model, nodes = nodes[-1], nodes[:-1]
            if model not in subcircuits:
                continue
            inner_ports, body = subcircuits[model]
            nets = dict(zip(inner_ports, (flat_net(node, prefix, ports) for node in nodes)))
            if model == SAMPLER:
                supplies[path] = nets["vdda"]
            else:
                walk(body, path, nets)

    walk(top, "", {})
    return supplies


# waveforms

def read_raw(path):
    """Time and every vector of an ngspice raw file (binary or ASCII, real) by lower-case name."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise OverstressError(f"can't read the waveforms {path}: {error.strerror}")

    names, count, points, flags = [], None, None, ""
    position = 0
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise OverstressError(f"{path} ends inside its header")
        line = content[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = value.strip().lower()
        elif key in ("no. variables", "no. points"):
            try:
                number = int(value)
            except ValueError:
                raise OverstressError(f"{path} has a garbled header line: {line}")
            if key == "no. variables":
                count = number
            else:
                points = number
        elif key == "variables":
            if count is None:
                raise OverstressError(f"{path} lists variables before their number")
            for _ in range(count):
                end = content.find(b"\n", position)
                if end < 0:
                    raise OverstressError(f"{path} ends inside its variables")
                fields = content[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 2:
                    raise OverstressError(f"{path} has a garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break

    if not count or points is None or len(names) != count:
        raise OverstressError(f"{path} has no complete header")
    if "complex" in flags:
        raise OverstressError(f"{path} holds complex data, not a transient")

    if key == "binary":
        data = np.frombuffer(content, dtype="<f8", offset=position)
        if data.size < points * count:
            raise OverstressError(f"{path} holds {data.size // count} of its {points} points")
        data = data[:points * count].reshape(points, count)
    else:
        words = content[position:].decode("latin-1").split()
        rows = len(words) // (count + 1)
        try:
            table = np.array(words[:rows * (count + 1)], dtype=float).reshape(rows, count + 1)
        except ValueError:
            raise OverstressError(f"{path} has a garbled value")
        data = table[:, 1:]
    if data.shape[0] < 2:
        raise OverstressError(f"{path} holds fewer than two time points")
    if not np.all(np.isfinite(data)):
        raise OverstressError(f"{path} holds values that are not finite")

    waves = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        waves[match.group(1) if match else name] = data[:, index]
    if "time" not in waves:
        raise OverstressError(f"{path} has no time vector")
    return waves


def voltage(waves, net):
    if net == "0":
        return np.zeros_like(waves["time"])
    if net not in waves:
        raise OverstressError(f"the waveforms lack net {net}")
    return waves[net]


# stress

# An NMOS channel is inverted while the gate is above the lower of source and
# drain by more than the threshold, a PMOS channel while the gate is below the
# higher of the two by more than it. Gate to bulk counts only outside those
# times, because the inverted channel then stands between gate and bulk.
def inverted(polarity, gate, drain, source, threshold):
    if polarity == "n":
        return gate - np.minimum(drain, source) > threshold
    return np.maximum(drain, source) - gate > threshold


def device_stress(device, waves, keep, threshold=THRESHOLD_V):
    """The largest voltage of each terminal pair of one device over the kept points."""
    time = waves["time"][keep]
    volts = {terminal: voltage(waves, net)[keep] for terminal, net in device.nets.items()}
    channel = inverted(device.polarity, volts["g"], volts["d"], volts["s"], threshold)

    result = []
    for pair, first, second in PAIRS:
        across = np.abs(volts[first] - volts[second])
        if first == "g" and second == "b":
            across = np.where(channel, 0.0, across)
        index = int(np.argmax(across))
        result.append(Stress(float(across[index]), device, pair, float(time[index])))
    return result


def worst(stresses):
    if not stresses:
        raise OverstressError("no stress to judge")
    return max(stresses, key=lambda stress: stress.volts)


@dataclass
class Result:
    overall: Stress
    worst_by_sampler: dict
    limit: float
    devices: int
    devices_over: int
    close_pairs: int


def measure(run_dir, start_ns=0.0, threshold=THRESHOLD_V):
    """Worst stress overall and for each sampler, judged against vdda + 0.1 V."""
    deck = os.path.join(run_dir, "run.sp")
    subcircuits, top = parse_netlist(logical_lines(deck))
    devices = find_devices(subcircuits, top)
    if not devices:
        raise OverstressError(f"no MOS device found inside {SAMPLER} in {deck}")
    supplies = sampler_supplies(subcircuits, top)

    waves = read_raw(os.path.join(run_dir, RAW_NAME))
    keep = waves["time"] >= start_ns * 1e-9
    if np.count_nonzero(keep) < 2:
        raise OverstressError(f"the waveforms end before {start_ns} ns")

    supply = max(float(np.mean(voltage(waves, net)[keep])) for net in set(supplies.values()))
    limit = supply + MARGIN_V

    stresses = []
    for device in devices:
        stresses += device_stress(device, waves, keep, threshold)
    worst_by_sampler = {}
    for stress in stresses:
        held = worst_by_sampler.get(stress.device.sampler)
        if held is None or stress.volts > held.volts:
            worst_by_sampler[stress.device.sampler] = stress
    overall = worst(list(worst_by_sampler.values()))

    devices_over = len({stress.device.path for stress in stresses if stress.volts > limit})
    close_pairs = sum(1 for stress in stresses if overall.volts - stress.volts < 1e-3) - 1
    return Result(overall, worst_by_sampler, limit, len(devices), devices_over, close_pairs)


def figure_name(sampler):
    name = re.sub(r"^x", "", sampler.split(".")[-1])
    return "overstress_" + re.sub(r"[^a-z0-9]+", "_", name).strip("_") + "_v"


def report(result):
    overall, limit = result.overall, result.limit
    lines = [f"overstress_v = {overall.volts:.4f}",
             f"overstress_limit_v = {limit:.4f}",
             f"overstress_devices = {result.devices}",
             f"overstress_devices_over = {result.devices_over}"]
    for sampler, stress in sorted(result.worst_by_sampler.items()):
        lines.append(f"{figure_name(sampler)} = {stress.volts:.4f}")

    device = overall.device
    verdict = "over" if overall.volts > limit else "within"
    lines.append(f"Worst sampler device {device.path} ({device.model}), {overall.pair}, "
                 f"{overall.volts:.3f} V at {overall.time * 1e9:.2f} ns, {verdict} the limit of "
                 f"vdda + 0.1 V ({limit:.3f} V) by {abs(overall.volts - limit):.3f} V. "
                 f"{result.close_pairs} other device pairs lie within 1 mV of it.")
    for sampler, stress in sorted(result.worst_by_sampler.items()):
        lines.append(f"Worst in {sampler}: {stress.device.path}, {stress.pair}, "
                     f"{stress.volts:.3f} V at {stress.time * 1e9:.2f} ns.")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.overstress")
    parser.add_argument("--from-ns", type=float, default=0.0,
                        help="start of the judged window; earlier points are the power-up")
    parser.add_argument("--threshold", type=float, default=THRESHOLD_V,
                        help="gate drive in V beyond which the channel counts as inverted")
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not arguments.run_dir or not os.path.isdir(arguments.run_dir):
        print("overstress: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        result = measure(arguments.run_dir, arguments.from_ns, arguments.threshold)
    except OverstressError as error:
        print(f"overstress: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
