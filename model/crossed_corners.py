"""Plan and record of the crossed-corner runs against the specification's limits."""

import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass

CONFIG = "benches/crossed_corners.toml"
LIMITS = "signoff/drytwin.limits.toml"

FIGURES = {
    "comparator": ("t_decision_ns",),
    "skew": ("skew_ps",),
    "track_hold": ("sfdr_db",),
    "wake": ("first_code_ns", "code_error_lsb"),
    "sleep": ("idle_current_ua",),
}
EVERY_BENCH = ("comparator", "skew", "track_hold", "wake", "sleep")

# sf and fs get the benches of the blocks that balance N against P: the
# comparator latch, the boosters and phase drivers (skew, track_hold) and
# the DAC drivers and logic inputs (wake).
BALANCED = ("comparator", "skew", "track_hold", "wake")

PLAN = {
    "ss_hot": EVERY_BENCH,
    "ff_cold": EVERY_BENCH,
    "tt_wcs": EVERY_BENCH,
    "tt_bcs": EVERY_BENCH,
    "sf": BALANCED,
    "fs": BALANCED,
}

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (.*?)\s*$")


class PlanError(Exception):
    pass


@dataclass
class Entry:
    crossing: str
    bench: str
    figure: str
    value: float = None
    limit: str = ""
    result: str = ""
    failed: bool = False


# plan

def narrowed(corners=None, benches=None):
    """PLAN narrowed to the named crossings and benches, in its own order."""
    for name, wanted in (("crossing", corners), ("bench", benches)):
        known = PLAN if name == "crossing" else FIGURES
        for item in wanted or ():
            if item not in known:
                raise PlanError(f"unknown {name} {item}")
    plan = {}
    for crossing, crossing_benches in PLAN.items():
        if corners and crossing not in corners:
            continue
        chosen = tuple(bench for bench in crossing_benches if not benches or bench in benches)
        if chosen:
            plan[crossing] = chosen
    if not plan:
        raise PlanError("the narrowing leaves no run")
    return plan


def groups(plan):
    """One signoff invocation for each set of benches: (folder name, crossings, benches)."""
    by_benches = {}
    for crossing, benches in plan.items():
        by_benches.setdefault(benches, []).append(crossing)
    return [("-".join(crossings), crossings, benches) for benches, crossings in by_benches.items()]


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlanError(f"can't read {path}: {error}")


def crossing_corners(config_path):
    """The [[corner]] entries that the crossed configuration itself adds, by name."""
    corners = {corner["name"]: corner for corner in read_toml(config_path).get("corner", [])}
    missing = [crossing for crossing in PLAN if crossing not in corners]
    if missing:
        raise PlanError(f"{config_path} lacks the corners {', '.join(missing)}")
    return corners


def figure_limits(limits_path):
    """Rows of the limits by figure (BENCH.NAME)."""
    rows = {}
    for row in read_toml(limits_path).get("spec", []):
        rows.setdefault(row["figure"], []).append(row)
    return rows


# runs

def run_folder(runs_dir, crossing, bench):
    """The folder of one run under any invocation's output; at-sweeps add a suffix."""
    pattern = re.compile(re.escape(crossing) + r"(_(temp|vdd)_[-0-9.p]+)*")
    found = []
    if os.path.isdir(runs_dir):
        for output in sorted(os.listdir(runs_dir)):
            bench_dir = os.path.join(runs_dir, output, "spec", bench)
            if not os.path.isdir(bench_dir):
                continue
            found += [os.path.join(bench_dir, name) for name in sorted(os.listdir(bench_dir))
                      if pattern.fullmatch(name)]
    return found


def read_figures(folder):
    """Every 'name = value' line of the run's deck and post script, the post script last."""
    figures = {}
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE_LINE.match(line)
                if match:
                    figures[match.group(1)] = match.group(2)
    return figures


def number(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def limit_text(rows, unit):
    parts = []
    for row in rows:
        bounds = []
        if "min" in row:
            bounds.append(f"at least {row['min']:g}")
        if "max" in row:
            bounds.append(f"at most {row['max']:g}")
        text = " and ".join(bounds) + f" {unit}".rstrip()
        parts.append(text + (" (stretch)" if row.get("stretch") else ""))
    return "; ".join(parts)


def judge(value, rows):
    """pass or fail against the binding rows; a stretch row alone is printed only."""
    binding = [row for row in rows if not row.get("stretch")]
    held = all(("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
               for row in (binding or rows))
    if binding:
        return ("pass" if held else "fail"), not held
    return ("printed, met" if held else "printed, missed"), False


def entries(plan, runs_dir, limits):
    table = []
    for crossing, benches in plan.items():
        for bench in benches:
            folders = run_folder(runs_dir, crossing, bench)
            for figure in FIGURES[bench]:
                entry = Entry(crossing, bench, figure)
                rows = limits.get(f"{bench}.{figure}")
                if not rows:
                    entry.result, entry.failed = "fail (no limit in the specification)", True
                    table.append(entry)
                    continue
                entry.limit = limit_text(rows, rows[0].get("unit", ""))
                if len(folders) != 1:
                    entry.result = "fail (no run)" if not folders else f"fail ({len(folders)} runs)"
                    entry.failed = True
                    table.append(entry)
                    continue
                printed = read_figures(folders[0]).get(figure)
                entry.value = number(printed)
                if printed is None:
                    entry.result, entry.failed = "fail (printed nothing)", True
                elif entry.value is None:
                    entry.result, entry.failed = f"fail (garbled figure '{printed}')", True
                else:
                    entry.result, entry.failed = judge(entry.value, rows)
                table.append(entry)
    return table


# record

def corner_table(plan, corners):
    lines = ["| Crossing | Process | Supply (V) | Temperature (C) | res, cap, hbt | Benches |",
             "|---|---|---|---|---|---|"]
    for crossing, benches in plan.items():
        corner = corners[crossing]
        passives = {corner.get(kind, "typ") for kind in ("res", "cap", "hbt")}
        passive_text = passives.pop() if len(passives) == 1 else ", ".join(
            corner.get(kind, "typ") for kind in ("res", "cap", "hbt"))
        lines.append(f"| {crossing} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} "
                     f"| {passive_text} | {', '.join(benches)} |")
    return lines


def result_table(table):
    lines = ["| Crossing | Bench | Figure | Value | Limit | Result |", "|---|---|---|---|---|---|"]
    for entry in table:
        value = "" if entry.value is None else f"{entry.value:.4g}"
        lines.append(f"| {entry.crossing} | {entry.bench} | {entry.figure} | {value} "
                     f"| {entry.limit} | {entry.result} |")
    return lines


def record(plan, runs_dir, config_path=CONFIG, limits_path=LIMITS):
    """Markdown of the crossings, the results and the failures, and whether any failed."""
    corners = crossing_corners(config_path)
    table = entries(plan, runs_dir, figure_limits(limits_path))
    failures = [entry for entry in table if entry.failed]

    lines = ["## Crossings", ""] + corner_table(plan, corners)
    lines += ["", "## Results", ""] + result_table(table)
    lines += ["", "## Failures", ""]
    if failures:
        lines += [f"- {entry.crossing}, {entry.bench}.{entry.figure}: {entry.result}" for entry in failures]
    else:
        lines.append("No run failed, and every binding figure met its limit.")
    return "\n".join(lines) + "\n", bool(failures)


def split(text):
    return [item for item in (text or "").replace(",", " ").split() if item]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.crossed_corners")
    parser.add_argument("command", choices=("plan", "record"))
    parser.add_argument("--corners", default="", help="crossings to keep, all when empty")
    parser.add_argument("--benches", default="", help="benches to keep, all when empty")
    parser.add_argument("--runs", default="build/crossed", help="folder of the invocations' outputs")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--limits", default=LIMITS)
    arguments = parser.parse_args(argv)
    try:
        plan = narrowed(split(arguments.corners), split(arguments.benches))
        if arguments.command == "plan":
            for name, crossings, benches in groups(plan):
                print(name, ",".join(crossings), " ".join(benches))
            return 0
        text, failed = record(plan, arguments.runs, arguments.config, arguments.limits)
    except PlanError as error:
        print(f"crossed corners: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
