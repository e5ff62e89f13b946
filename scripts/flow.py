#!/usr/bin/env python3
"""Loop logic through the stock OpenROAD flow."""

import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
PLATFORM = "ihp-sg13g2"
DESIGN = "veera_logic"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The flow's `make lvs` is not used. As installed, the platform leaves its
# KLayout LVS deck unset, and the target only writes "LVS not supported".
TARGETS = ("finish", "drc")


class FlowError(RuntimeError):
    pass


def read_routing_drc(text):
    """Count the violations in a detailed router's DRC report (5_route_drc.rpt)."""
    count = 0
    pending = False
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            if pending:
                raise FlowError("DRC report: a violation without its bbox")
            count += 1
            pending = True
        elif stripped.startswith("srcs:"):
            if not pending:
                raise FlowError(f"DRC report: sources outside a violation: {stripped}")
        elif stripped.startswith("bbox"):
            if not pending or not re.search(r"on Layer \S+", stripped):
                raise FlowError(f"DRC report: can't read {stripped}")
            pending = False
        else:
            raise FlowError(f"DRC report: can't read {stripped}")
    if pending:
        raise FlowError("DRC report ends inside a violation")
    return count


def read_antenna_log(text):
    """Net and pin violations of the last check_antennas in a routing log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if not nets or not pins:
        raise FlowError("no antenna check in the routing log")
    return int(nets[-1]), int(pins[-1])


def read_drc_database(text):
    """Count the markers of a KLayout DRC report database (6_drc.lyrdb).

    Returns the markers of local rules and those of the global density and
    fill coverage rules apart, because the latter judge a whole chip after
    its fill.
    """
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC database: {error}") from error
    if root.tag != "report-database":
        raise FlowError(f"DRC database: root element is {root.tag}")
    items = root.find("items")
    categories = root.find("categories")
    if items is None or categories is None:
        raise FlowError("DRC database lacks its items or categories")

    chip_level = set()
    for category in categories.iter("category"):
        name = category.findtext("name", "").strip()
        description = category.findtext("description", "").lower()
        if "density" in description or "coverage" in description:
            chip_level.add(name)

    local = 0
    density = 0
    for item in items.iter("item"):
        rule = item.findtext("category", "").strip().strip("'")
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not rule or not multiplicity.isdigit():
            raise FlowError(f"DRC database: can't read a marker of rule {rule!r}")
        if rule in chip_level:
            density += int(multiplicity)
        else:
            local += int(multiplicity)
    return local, density


def read_corner_slack(text, corners=CORNERS):
    """Worst setup and hold slack of each corner from 6_corner_slack.rpt."""
    slack = {}
    corner = None
    for line in text.splitlines():
        stripped = line.strip()
        match = re.fullmatch(r"corner (\S+)", stripped)
        if match:
            corner = match.group(1)
            if corner in slack:
                raise FlowError(f"corner {corner} reported twice")
            slack[corner] = {}
            continue
        match = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", stripped)
        if match:
            if corner is None:
                raise FlowError(f"slack before any corner: {stripped}")
            check = "setup" if match.group(1) == "max" else "hold"
            if check in slack[corner]:
                raise FlowError(f"{check} slack of {corner} reported twice")
            slack[corner][check] = float(match.group(2))
    for name in corners:
        for check in ("setup", "hold"):
            if check not in slack.get(name, {}):
                raise FlowError(f"no {check} slack for corner {name}")
    return {name: slack[name] for name in corners}


def worst_slack(slack, check):
    """The smallest slack of one check over the corners, with its corner."""
    if not slack:
        raise FlowError("no corners")
    corner = min(slack, key=lambda name: slack[name][check])
    return slack[corner][check], corner


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing flow report {path}")
    return path.read_text()


def run_flow(work, cores, log):
    """Run the stock flow from a clean folder and stop on a failure."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")

    # Yosys's abc stalls with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"VEERA_ROOT={ROOT}",
        f"WORK_HOME={work}",
        f"NUM_CORES={cores}",
        *TARGETS,
    ]
    print("run:", " ".join(command), flush=True)

    # keep the whole output in the log and show each stage as it starts
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   env=environment, text=True)
        for line in process.stdout:
            handle.write(line)
            if line.startswith("Running "):
                print(line.rstrip(), flush=True)
        returncode = process.wait()
    if returncode != 0:
        print("".join(pathlib.Path(log).read_text().splitlines(keepends=True)[-40:]))
        raise FlowError(f"the flow exited with {returncode}, see {log}")


def collect(work):
    """Read violations and slack from the flow's own reports."""
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    figures = {}

    figures["routing_drc"] = read_routing_drc(read_report(reports / "5_route_drc.rpt"))
    nets, pins = read_antenna_log(read_report(logs / "5_2_route.log"))
    figures["antenna_nets"] = nets
    figures["antenna_pins"] = pins
    figures["gds_drc"], figures["gds_density"] = read_drc_database(read_report(reports / "6_drc.lyrdb"))
    figures["violations"] = figures["routing_drc"] + nets + figures["gds_drc"]

    slack = read_corner_slack(read_report(reports / "6_corner_slack.rpt"))
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = slack[corner]["setup"]
        figures[f"hold_slack_{corner}_ns"] = slack[corner]["hold"]
    figures["setup_slack_ns"], setup_corner = worst_slack(slack, "setup")
    figures["hold_slack_ns"], hold_corner = worst_slack(slack, "hold")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}", flush=True)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "flow" / "run")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    arguments = parser.parse_args()
    work = arguments.work.resolve()

    start = time.monotonic()
    try:
        if not arguments.reports_only:
            run_flow(work, arguments.cores, work.parent / "flow.log")
        figures = collect(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_s = {time.monotonic() - start:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
