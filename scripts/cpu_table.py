#!/usr/bin/env python3
"""CPU time of each bench in a sign-off run"""

import argparse
import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$")
BUDGET_MINUTES = 150


class TableError(Exception):
    """A run folder that can't be accounted"""


def run_cpu(log):
    """The last cpu_s figure of one run log, or None where the run printed none."""
    seconds = None
    for line in log.read_text(errors="replace").splitlines():
        found = CPU_LINE.match(line.strip())
        if not found:
            continue
        try:
            seconds = float(found.group(1))
        except ValueError:
            raise TableError(f"{log}: garbled CPU line '{line.strip()}'") from None
        if not seconds >= 0:
            raise TableError(f"{log}: CPU time {seconds} is not a time")
    return seconds


def bench_of(parts):
    """Name a run by its bench, and by the fault copy it ran in, if any."""
    if "spec" not in parts:
        return None
    index = len(parts) - 1 - parts[::-1].index("spec")
    if index + 1 >= len(parts) - 1:
        return None
    prefix = [part for part in parts[:index] if part not in ("build", "signoff")]
    return "/".join(prefix + [parts[index + 1]])


def collect(folder):
    """Sum the CPU time of every run log below folder, by bench.

    A deck's log is run.log and a command bench's is command.log. A command
    bench prints its own and its children's time, so a log in a folder below
    one that already gave a time is not counted again.
    """
    if not folder.is_dir():
        raise TableError(f"{folder}: no such run folder")
    logs = sorted([*folder.rglob("run.log"), *folder.rglob("command.log")], key=lambda path: len(path.parts))
    if not logs:
        raise TableError(f"{folder}: no run logs")
    counted = []
    benches = {}
    for log in logs:
        if any(parent in log.parents for parent in counted):
            continue
        name = bench_of(log.relative_to(folder).parts)
        if name is None:
            continue
        entry = benches.setdefault(name, {"runs": 0, "seconds": 0.0, "missing": 0})
        seconds = run_cpu(log)
        entry["runs"] += 1
        if seconds is None:
            entry["missing"] += 1
            continue
        entry["seconds"] += seconds
        counted.append(log.parent)
    if not benches:
        raise TableError(f"{folder}: no bench runs found")
    return benches


def table(benches):
    lines = [f"{'bench':<40} {'runs':>5} {'no time':>8} {'CPU min':>9}"]
    total = 0.0
    for name in sorted(benches):
        entry = benches[name]
        total += entry["seconds"]
        lines.append(f"{name:<40} {entry['runs']:>5} {entry['missing']:>8} {entry['seconds'] / 60:>9.2f}")
    missing = sum(entry["missing"] for entry in benches.values())
    lines.append(f"{'total':<40} {sum(e['runs'] for e in benches.values()):>5} {missing:>8} {total / 60:>9.2f}")
    if missing:
        lines.append(f"{missing} runs printed no CPU time (a run that stopped early, or a deck without the CPU line)")
    return "\n".join(lines), total


def verdict(seconds, folders):
    """The one line that holds the sum over every configuration against the budget."""
    judged = "within" if seconds / 60 <= BUDGET_MINUTES else "over"
    return (f"simulation CPU {seconds / 60:.1f} core-minutes over {folders} configurations, "
            f"{judged} the budget of {BUDGET_MINUTES}")


def main():
    parser = argparse.ArgumentParser(description="CPU time of each bench in a sign-off run")
    parser.add_argument("folders", nargs="+", type=Path,
                        help="sign-off run folders, one for each configuration, e.g. build/signoff/veera")
    arguments = parser.parse_args()
    try:
        overall = 0.0
        for folder in arguments.folders:
            print(f"cpu_table: {folder}")
            text, total = table(collect(folder))
            print(text)
            overall += total
        print(verdict(overall, len(arguments.folders)))
    except TableError as error:
        print(f"cpu_table: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
