"""Run times of a `signoff run`, from the rusage line that every ngspice run of its benches prints."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# `rusage totalcputime` of this ngspice prints the run's elapsed time
RUSAGE = re.compile(r"(?m)^Total elapsed time \(seconds\) = *(\S+)")
RUN_LOGS = ("run.log", "command.log")

# benches that run no ngspice, so they print no rusage line
NOT_NGSPICE = ("logic", "flow")

# The budget a run in seconds, on the reference machine, where the converter
# at typical runs alone in about 430 s. The power-up bench is not in the plan:
# its run is half as long as the wake bench's, so it gets half the budget, and
# its six runs add 6 minutes to the plan's 122.
REFERENCE_CONVERTER_S = 430.0
TOTAL_BUDGET_MINUTES = 128
BUDGETS = {
    "converter": 600,
    "track_hold": 300,
    "wake": 120,
    "powerup": 60,
    "model": 150,
    "skew": 45,
    "sleep": 15,
    "comparator_offset": 6,
}


@dataclass(frozen=True)
class Run:
    bench: str
    name: str
    fault: str
    seconds: float


def run_seconds(folder):
    """Seconds of every ngspice run that a run folder's logs report, added up."""
    folder = Path(folder)
    total = 0.0
    found = 0
    for log in sorted(folder.glob("*.log")):
        for value in RUSAGE.findall(log.read_text(errors="replace")):
            try:
                seconds = float(value)
            except ValueError as error:
                raise ValueError(f"{log}: unreadable rusage time '{value}'") from error
            if not seconds >= 0.0:
                raise ValueError(f"{log}: rusage time {value} is not a time")
            total += seconds
            found += 1
    if not found:
        raise ValueError(f"{folder}: no log prints ngspice's rusage time")
    return total


def runs(root):
    """Every run folder of a signoff run folder, with its bench, its fault if any, and its seconds."""
    root = Path(root)
    if not (root / "spec").is_dir():
        raise ValueError(f"{root} holds no spec folder of a signoff run")
    found = []
    for folder in sorted({log.parent for name in RUN_LOGS for log in root.rglob(name)}):
        parts = folder.relative_to(root).parts
        if "spec" not in parts or folder.name == "spec":
            continue
        bench = parts[parts.index("spec") + 1]
        fault = parts[parts.index("faults") + 1] if "faults" in parts else ""
        seconds = float("nan") if bench in NOT_NGSPICE else run_seconds(folder)
        found.append(Run(bench, folder.name, fault, seconds))
    if not found:
        raise ValueError(f"{root} holds no run folder")
    return found


def machine_speed(found):
    """This machine's converter run at typical over the reference machine's, from the rows' own run."""
    typical = [run.seconds for run in found if run.bench == "converter" and run.name == "typical" and not run.fault]
    if len(typical) != 1:
        raise ValueError("need exactly one converter run at typical to state the machine's speed")
    return typical[0] / REFERENCE_CONVERTER_S


def table(found):
    """Markdown table of the runs of each bench, and the total of the ngspice runs."""
    speed = machine_speed(found)
    lines = [
        f"The converter at typical took {speed * REFERENCE_CONVERTER_S:.0f} s here against about "
        f"{REFERENCE_CONVERTER_S:.0f} s on the reference machine, so this machine ran at "
        f"{1.0 / speed:.2f} times the reference machine's speed, and each budget below is scaled by {speed:.2f}.",
        "",
        "| Bench | Runs | Seconds a run (least to most) | Mean | Budget a run here | Total seconds |",
        "|---|---|---|---|---|---|",
    ]
    total = 0.0
    benches = sorted({run.bench for run in found}, key=lambda bench: (-sum(
        run.seconds for run in found if run.bench == bench and not math.isnan(run.seconds)), bench))
    for bench in benches:
        for fault in sorted({run.fault for run in found if run.bench == bench}):
            mine = [run.seconds for run in found if run.bench == bench and run.fault == fault]
            label = f"{bench} (fault {fault})" if fault else bench
            if bench in NOT_NGSPICE:
                lines.append(f"| {label} | {len(mine)} | not an ngspice run | | | |")
                continue
            budget = BUDGETS.get(bench)
            budget_text = f"{budget * speed:.0f}" if budget else ""
            lines.append(f"| {label} | {len(mine)} | {min(mine):.0f} to {max(mine):.0f} | {sum(mine) / len(mine):.0f} "
                         f"| {budget_text} | {sum(mine):.0f} |")
            total += sum(mine)
    budget = TOTAL_BUDGET_MINUTES * speed
    two_cores = total / 2 / 60
    landing = ", beyond the 120 minutes within which a CI run must finish to land" if two_cores > 120 else ""
    lines += ["", f"All ngspice runs together took {total:.0f} s ({total / 60:.0f} minutes), against the budgets' "
                  f"{TOTAL_BUDGET_MINUTES} minutes for CI's runs on the reference machine, {budget:.0f} minutes here. "
                  f"On 8 cores they need at least {total / 8 / 60:.0f} minutes of wall time, and on 2 cores of "
                  f"this speed at least {two_cores:.0f}{landing}."]
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m model.bench_times SIGNOFF_RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(runs(arguments[0])))
    except (ValueError, OSError) as error:
        print(f"bench times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
