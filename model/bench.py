"""The model bench: block runs and DC codes on the transistors, then the model at the same corner and sample."""

import ast
import json
import operator
import os
import re
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from model import adc, blocks, correction
from model.capture import read_capture, read_figure

ROOT = Path(__file__).resolve().parents[1]
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
BOLTZMANN = 1.380649e-23

# side of one DAC plate, as spice/drytwin_dac.spice draws it
PLATE_SIDE_UM = 1.15

# DC levels of the codes deck's samples after each channel's first, in order
# (differential volts). Samples of A and B alternate, and after reset the
# logic gives A pn 1, 0, 0, 1 and B pn 1, 0, 1, 0, so each channel has a level
# of either sign at each pn value, between 0.18 and 0.70 V.
LEVELS = (0.6137, -0.4211, -0.5329, 0.2468, 0.1852, 0.6644, -0.2785, -0.6958)


class SimulationError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
             "SIGNOFF_VREFP", "SIGNOFF_VREFN", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def inline(path):
    """A project deck's text with $ROOT resolved and the project's own includes inlined.

    ngspice does not expand $ROOT; the kit's includes stay as they are.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        include = re.match(r"(?i)^\.include\s+\$ROOT/(\S+)", line)
        if include:
            lines.append(inline(ROOT / include.group(1)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def write_deck(deck, run_dir, header, netlist, parameters=None):
    text = inline(ROOT / deck).split("\n", 1)
    lines = [text[0], f".include {header}", f".include {netlist}"]
    for name, value in (parameters or {}).items():
        lines.append(f".param {name}={value:.6g}")
    lines.append(text[1])
    path = Path(run_dir) / Path(deck).name
    path.write_text("\n".join(lines) + "\n")
    return path


def write_spiceinit(run_dir):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    missing = [name for name in OSDI if not (kit / f"{name}.osdi").is_file()]
    if missing:
        raise SimulationError(f"the kit's OSDI models are missing under {kit}: {missing}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / name}.osdi" for name in OSDI]
    (Path(run_dir) / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(deck_path, run_dir):
    """Run one deck in batch; any ngspice error or a short run fails."""
    log_path = Path(run_dir) / (deck_path.stem + ".log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = log_path.read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"{deck_path.name}: ngspice exited with {status}")
    for pattern in (r"(?im)^\s*error", r"(?i)timestep too small", r"(?i)failed", r"(?i)simulation interrupted"):
        found = re.search(pattern, text)
        if found:
            raise SimulationError(f"{deck_path.name}: '{found.group(0).strip()}' in its log")
    return text


def schematic_subckt(path, name):
    """One subcircuit's text from a schematic file."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", Path(path).read_text())
    if not match:
        raise ValueError(f"{path} has no subcircuit {name}")
    return match.group(0)


def comparator_noise(run_dir, header, netlist):
    """Input-referred comparator noise, an estimate from .noise on the input pair's schematic."""
    deck = write_deck("benches/comparator_noise.sp", run_dir, header, netlist)
    text = deck.read_text().split("\n", 1)
    front = schematic_subckt(ROOT / "spice/drytwin_cmp.spice", "drytwin_cmp_input")
    deck.write_text(text[0] + "\n" + front + "\n" + text[1])
    return read_figure(simulate(deck, run_dir), "noise_uv") * 1e-6


ARITHMETIC = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def arithmetic(text):
    """The value of a kit parameter written as numbers and + - * /."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in ARITHMETIC:
            return ARITHMETIC[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise ValueError(f"'{text}' is not plain arithmetic")
    try:
        return value(ast.parse(text.strip().strip("'{}"), mode="eval").body)
    except SyntaxError as error:
        raise ValueError(f"'{text}' is not plain arithmetic") from error


def mim_capacitance(header_text):
    """Area (F/um2) and edge (F/um) capacitance of cap_cmim in the corner that the run's header selects."""
    found = re.search(r"(?im)^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", header_text)
    if not found:
        raise ValueError("the run's header selects no corner of cornerCAP.lib")
    library, section = Path(found.group(1)), found.group(2)
    body = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", library.read_text())
    if not body:
        raise ValueError(f"{library} has no section {section}")
    area = re.search(r"(?im)^\.param\s+cap_carea\s*=\s*(.+?)\s*$", body.group(1))
    if not area:
        raise ValueError(f"section {section} of {library} sets no cap_carea")
    for include in re.findall(r"(?im)^\.include\s+(\S+)", body.group(1)):
        model = re.search(r"(?ims)^\.model\s+cmim_core\s+c\s*\((.*?)\)", (library.parent / include).read_text())
        if model:
            edge = re.search(r"(?i)\bcjsw\s*=\s*(\S+)", model.group(1))
            if not edge:
                raise ValueError(f"cmim_core in {include} has no CJSW")
            return arithmetic(area.group(1)), arithmetic(edge.group(1))
    raise ValueError(f"section {section} of {library} includes no cmim_core model")


def plate_farad(header_text):
    area, edge = mim_capacitance(header_text)
    return area * PLATE_SIDE_UM ** 2 + edge * 4.0 * PLATE_SIDE_UM


def ktc_noise(plates, temperature, plate):
    """Differential kT/C of one channel, whose two sides each hold one DAC's plates; routes left out."""
    side = sum(plates.values()) * plate
    return float(np.sqrt(2.0 * BOLTZMANN * (temperature + 273.15) / side))


def channel(measured, steps, up_steps, references, ktc, noise):
    sampler = measured["sampler"]
    return adc.Channel(
        gain=tuple(sampler[pn]["gain"] for pn in (0, 1)),
        offset_v=tuple(sampler[pn]["offset_v"] for pn in (0, 1)),
        skew_s=tuple(sampler[pn]["skew_s"] for pn in (0, 1)),
        nonlinearity=tuple((sampler[pn]["second"],) for pn in (0, 1)),
        ktc_noise_v=ktc,
        comparator_offset_v=-measured["threshold_v"],
        comparator_noise_v=noise,
        threshold_slope=measured["threshold_slope"],
        dac_steps_v=tuple(steps),
        dac_up_steps_v=tuple(up_steps),
        reference_span_error=tuple(references),
    )


def dc_error(channels, codes):
    """Largest difference between the model's and the transistors' DC codes, and the table of them.

    Each channel must have sent as many codes as it has levels, half of them
    with each pn value.
    """
    rows = []
    for index, name in enumerate("ab"):
        levels = LEVELS[index::2]
        if len(codes[name]) < len(levels):
            raise ValueError(f"channel {name} sent {len(codes[name])} codes, {len(levels)} expected")
        polarities = [pn for _, pn in codes[name][:len(levels)]]
        if sorted(polarities) != [0] * (len(levels) // 2) + [1] * (len(levels) // 2):
            raise ValueError(f"channel {name}'s codes came with pn {polarities}; "
                             f"{len(levels) // 2} of each value are needed")
        for level, (code, pn) in zip(levels, codes[name]):
            model = int(adc.dc_codes(channels[name], level, pn)[0])
            rows.append((name, level, pn, code, model))
    return max(abs(code - model) for *_, code, model in rows), rows


def common_parts(settings):
    """Run folder, the DAC's plates, and the comparator's and sampling noise, as both benches take them."""
    run_dir = Path(settings["SIGNOFF_DIR"])
    write_spiceinit(run_dir)
    plates = blocks.dac_plates(Path(settings["SIGNOFF_NETLIST"]).read_text())
    noise = comparator_noise(run_dir, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])
    plate = plate_farad(Path(settings["SIGNOFF_HEADER"]).read_text())
    ktc = ktc_noise(plates, float(settings["SIGNOFF_TEMP"]), plate)
    print(f"MIM plate {plate * 1e15:.4f} fF in this corner")
    print(f"comparator noise {noise * 1e6:.0f} uV rms (an estimate from .noise), kT/C {ktc * 1e6:.0f} uV rms")
    return run_dir, plates, noise, ktc


def dac_main():
    """The model with the netlist's DAC and otherwise nominal blocks, without transistor runs."""
    settings = environment()
    span = float(settings["SIGNOFF_VREFP"]) - float(settings["SIGNOFF_VREFN"])
    run_dir, plates, noise, ktc = common_parts(settings)
    print("plates of each bit (vrefp half, vrefn half): "
          + ", ".join(f"{bit}: {plates[('p', bit)]}/{plates[('n', bit)]}" for bit in range(blocks.DAC_BITS)))

    steps = blocks.drawn_dac_steps(plates, span)
    nominal = adc.nominal_channel(dac_steps_v=tuple(steps), ktc_noise_v=ktc, comparator_noise_v=noise)
    figures = correction.measure(nominal, nominal, seed=int(os.environ.get("SIGNOFF_SEED") or 0))
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    return 0


def main():
    settings = environment()
    vdd = float(settings["SIGNOFF_VDD"])
    span = float(settings["SIGNOFF_VREFP"]) - float(settings["SIGNOFF_VREFN"])
    run_dir, plates, noise, ktc = common_parts(settings)

    block_log = simulate(write_deck("benches/model_blocks.sp", run_dir, settings["SIGNOFF_HEADER"],
                                    settings["SIGNOFF_NETLIST"], {"hold_level": blocks.HOLD_LEVEL}), run_dir)
    measured = blocks.channel_blocks(block_log, vdd, span)

    levels = {f"level{k + 1}": level for k, level in enumerate(LEVELS)}
    simulate(write_deck("benches/model_codes.sp", run_dir,
                        settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], levels), run_dir)
    capture = read_capture(run_dir / "codes_capture.txt")
    codes = blocks.transistor_codes(capture, vdd, skipped=1)
    references = {channel: blocks.reference_errors(capture, channel, vdd, span) for channel in "ab"}

    channels = {name: channel(measured[name], blocks.dac_steps(plates, measured[name]["step8"]),
                              blocks.dac_steps(plates, measured[name]["step8_up"]),
                              references[name], ktc, noise) for name in "ab"}

    error, rows = dc_error(channels, codes)
    for name, level, pn, code, model in rows:
        print(f"dc code {name} at {level:+.4f} V, pn {pn}: transistors {code}, model {model}")
    for name in "ab":
        sampler = measured[name]["sampler"]
        print(f"channel {name}: threshold {measured[name]['threshold_v'] * 1e3:.3f} mV "
              f"and {measured[name]['threshold_slope'] * 1e3:+.2f} mV a volt of DAC move, "
              f"bit 8 steps {measured[name]['step8'] * 1e3:.2f} mV down, "
              f"{measured[name]['step8_up'] * 1e3:.2f} mV up, "
              + ", ".join(f"pn {pn} gain {sampler[pn]['gain']:.4f} pedestal {sampler[pn]['offset_v'] * 1e3:.3f} mV "
                          f"skew {sampler[pn]['skew_s'] * 1e12:.1f} ps" for pn in (0, 1)))

    figures = correction.measure(channels["a"], channels["b"], seed=int(os.environ.get("SIGNOFF_SEED") or 0))
    print(f"before correction: sndr {figures['sndr_before_db']:.2f} dB, sfdr {figures['sfdr_before_db']:.2f} dB")
    record = {"corner": settings["SIGNOFF_CORNER"], "seed": os.environ.get("SIGNOFF_SEED") or None,
              "channels": {name: asdict(channels[name]) for name in "ab"}, "figures": figures,
              "dc_codes": [list(row) for row in rows]}
    (run_dir / "model_parameters.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    print(f"dc_error_lsb = {error}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(dac_main() if sys.argv[1:] == ["--dac"] else main())
    except (SimulationError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
