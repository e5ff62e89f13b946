#!/usr/bin/env python3
"""CPU and wall time of each bench in a sign-off run"""

import argparse
import re
import sys
import tomllib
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


def run_span(log):
    """Start and end of one run: sign-off writes LOG.cmd as it starts the run, and the log last as it ends."""
    command = log.with_name(log.name + ".cmd")
    if not command.is_file():
        raise TableError(f"{log}: no {command.name}, so the run's start is not known")
    start, end = command.stat().st_mtime, log.stat().st_mtime
    if end < start:
        raise TableError(f"{log}: ends {start - end:.1f} s before its command was written")
    return start, end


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
    """Sum the CPU time of every run log below folder by bench, with the runs' wall times.

    A deck's log is run.log and a command bench's is command.log. A command
    bench prints its own and its children's time, so a log in a folder below
    one that already gave a time is not counted again.
    """
    if not folder.is_dir():
        raise TableError(f"{folder}: no such run folder")
    logs = sorted([*folder.rglob("run.log"), *folder.rglob("command.log")], key=lambda path: len(path.parts))
    if not logs:
        raise TableError(f"{folder}: no run logs")
    counted, tops = [], []
    benches = {}
    for log in logs:
        if any(parent in log.parents for parent in counted):
            continue
        name = bench_of(log.relative_to(folder).parts)
        if name is None:
            continue
        entry = benches.setdefault(name, {"runs": 0, "seconds": 0.0, "missing": 0, "spans": []})
        seconds = run_cpu(log)
        entry["runs"] += 1

        # a bench's own simulator runs lie within the span of the run that sign-off started
        if not any(parent in log.parents for parent in tops):
            entry["spans"].append(run_span(log))
            tops.append(log.parent)
        if seconds is None:
            entry["missing"] += 1
            continue
        entry["seconds"] += seconds
        counted.append(log.parent)
    if not benches:
        raise TableError(f"{folder}: no bench runs found")
    return benches


def bench_minutes(config):
    """Each bench's time-out in minutes, from a sign-off configuration."""
    if not config.is_file():
        raise TableError(f"{config}: no configuration for the run folder of that name")
    try:
        with config.open("rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config}: {error}") from None
    limits = {}
    for bench in data.get("bench", []):
        if "name" not in bench or not isinstance(bench.get("minutes", 0), (int, float)):
            raise TableError(f"{config}: a bench without a name or with minutes {bench.get('minutes')!r}")
        limits[bench["name"]] = bench.get("minutes")
    return limits


def longest(entry):
    return max(end - start for start, end in entry["spans"])


def table(benches, limits=None):
    """The table's lines, the CPU seconds and the span (first start, last end) of its runs.

    A bench's wall time is its longest run, the one that its time-out in
    minutes must cover, and its span runs from its first start to its last end.
    """
    limits = limits or {}
    lines = [f"{'bench':<40} {'runs':>5} {'no time':>8} {'CPU min':>9} {'wall min':>9} {'span min':>9} "
             f"{'time-out':>9}"]
    total = 0.0
    crowded = []
    for name in sorted(benches):
        entry = benches[name]
        total += entry["seconds"]
        starts, ends = zip(*entry["spans"])
        wall = longest(entry) / 60
        limit = limits.get(name.split("/")[-1])
        lines.append(f"{name:<40} {entry['runs']:>5} {entry['missing']:>8} {entry['seconds'] / 60:>9.2f} "
                     f"{wall:>9.2f} {(max(ends) - min(starts)) / 60:>9.2f} "
                     f"{'' if limit is None else limit:>9}")
        if limit is not None and 2 * wall > limit:
            crowded.append(f"{name} ({wall:.1f} of {limit} minutes)")
    spans = [span for entry in benches.values() for span in entry["spans"]]
    start, end = min(span[0] for span in spans), max(span[1] for span in spans)
    missing = sum(entry["missing"] for entry in benches.values())
    lines.append(f"{'total':<40} {sum(e['runs'] for e in benches.values()):>5} {missing:>8} {total / 60:>9.2f} "
                 f"{'':>9} {(end - start) / 60:>9.2f}")
    if missing:
        lines.append(f"{missing} runs printed no CPU time (a run that stopped early, or a deck without the CPU line)")
    if crowded:
        lines.append("longest run over half its time-out: " + ", ".join(crowded))
    return "\n".join(lines), total, (start, end)


def verdict(seconds, folders):
    """The one line that holds the sum over every configuration against the budget."""
    judged = "within" if seconds / 60 <= BUDGET_MINUTES else "over"
    return (f"simulation CPU {seconds / 60:.1f} core-minutes over {folders} configurations, "
            f"{judged} the budget of {BUDGET_MINUTES}")


def main():
    parser = argparse.ArgumentParser(description="CPU and wall time of each bench in a sign-off run")
    parser.add_argument("folders", nargs="+", type=Path,
                        help="sign-off run folders, one for each configuration, e.g. build/signoff/veera")
    parser.add_argument("--configs", type=Path, default=Path("signoff"),
                        help="folder of the configurations NAME.toml whose benches' time-outs are printed")
    arguments = parser.parse_args()
    try:
        overall = 0.0
        spans = []
        for folder in arguments.folders:
            print(f"cpu_table: {folder}")
            text, total, span = table(collect(folder), bench_minutes(arguments.configs / f"{folder.name}.toml"))
            print(text)
            overall += total
            spans.append(span)
        wall = max(end for _, end in spans) - min(start for start, _ in spans)
        print(f"wall time {wall / 60:.1f} minutes from the first run's start to the last run's end")
        print(verdict(overall, len(arguments.folders)))
    except TableError as error:
        print(f"cpu_table: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
