"""DTC code budget: how long after a code-127 fb edge the code may change and still apply to the next reference edge"""

import argparse
import os
import sys
from pathlib import Path

import veera_measure as measure

# Code 127 delays the reference by one 400 MHz period, the largest delay in lock at
# slow; code 0 is the other end of the swing.
HIGH = 127
LOW = 0
# Each code change comes this long after its reference edge at the source (ns), once
# from 127 to 0 and once back; 1.3 ns is about 6 ns after a code-127 fb edge at slow.
OFFSETS_NS = (0.4, 0.6, 0.7, 0.8, 1.3)
PERIOD_NS = 10
# edges held at 127 before the first change; the last of them gives the steady delay
FIRST = 3
RAMP_NS = 0.05
LINES = ("sel7", "sel6", "sel5", "sel4", "fine3", "fine2", "fine1", "fine0")
WAVEFORM = "dtc_code_budget.txt"


class BudgetError(Exception):
    """A run whose edges, changes or codes can't be measured"""


def log(message):
    print(f"dtc_code_budget: {message}", flush=True)


def schedule(offsets=OFFSETS_NS):
    """Each reference edge as (old, new, offset): the code held before it, the code set
    at offset ns after it (the same code and None where nothing changes)."""
    edges = [(HIGH, HIGH, None)] * FIRST
    for offset in offsets:
        edges += [(HIGH, LOW, offset), (LOW, LOW, None), (LOW, HIGH, offset), (HIGH, HIGH, None)]
    return edges


def code_sources(offsets=OFFSETS_NS):
    """Deck lines of the PWL source and kit buffers that drive the code pins."""
    level = {HIGH: "{vdd}", LOW: "0"}
    points = [f"0 {level[HIGH]}"]
    for index, (old, new, offset) in enumerate(schedule(offsets)):
        if offset is not None:
            change = index * PERIOD_NS + offset
            points.append(f"{change:g}n {level[old]} {change + RAMP_NS:g}n {level[new]}")
    lines = []
    text = f"vpattern pattern 0 pwl({' '.join(points)})"
    while len(text) > 110:
        cut = text.rindex(" ", 0, 110)
        lines.append(text[:cut])
        text = "+ " + text[cut + 1:]
    lines.append(text)
    lines.append("vlow low 0 0")
    lines.append("xc7 code7 low vdd 0 sg13g2_buf_1")
    for bit in range(6, -1, -1):
        lines.append(f"xc{bit} code{bit} pattern vdd 0 sg13g2_buf_1")
    return lines


def judge(ref_edges, delays, changes, latched, offsets=OFFSETS_NS):
    """Each change with the edge it came after, and whether that edge took it.

    changes are the times where the code pins cross half the supply, latched the code
    that the latch held as each edge left the converter. A change is placed after a
    code-127 fb edge: its time less the previous reference edge and code 127's steady
    delay.
    """
    edges = schedule(offsets)
    if len(ref_edges) != len(edges) or len(delays) != len(edges) or len(latched) != len(edges):
        raise BudgetError(f"{len(ref_edges)} reference edges, {len(delays)} delays and "
                          f"{len(latched)} codes for {len(edges)} edges")
    moving = [index for index, (_, _, offset) in enumerate(edges) if offset is not None]
    if len(changes) != len(moving):
        raise BudgetError(f"{len(changes)} code changes for {len(moving)}")
    for index, (old, new, offset) in enumerate(edges):
        if offset is None and latched[index] != new:
            raise BudgetError(f"edge {index} latched {latched[index]} while {new} was held")
    delay_high = delays[FIRST - 1]
    delay_low = delays[FIRST + 1]

    results = []
    for index, change in zip(moving, sorted(changes)):
        old, new, _ = edges[index]
        after_ref = change - ref_edges[index]
        if not 0 < after_ref < ref_edges[index] - ref_edges[index - 1]:
            raise BudgetError(f"the change at {change * 1e9:.3f} ns is not within the period after edge {index}")
        after_fb = change - ref_edges[index - 1] - delay_high
        status = "applied" if latched[index] == new else "late" if latched[index] == old else "mixed"
        results.append({"edge": index, "old": old, "new": new, "after_ref": after_ref,
                        "after_fb": after_fb, "status": status, "latched": latched[index]})
    return delay_high, delay_low, results


def budget(results):
    """Latest change after a code-127 fb edge that applied in both directions, and earliest that did not.

    Returns (window, window_late, budget, budget_late) in seconds: the first two after the
    reference edge, the last two after the fb edge.
    """
    directions = sorted({(result["old"], result["new"]) for result in results})
    applied_ref, late_ref, applied_fb, late_fb = [], [], [], []
    for direction in directions:
        taken = [result for result in results if (result["old"], result["new"]) == direction]
        applied = [result for result in taken if result["status"] == "applied"]
        missed = [result for result in taken if result["status"] != "applied"]
        if not applied or not missed:
            raise BudgetError(f"code {direction[0]} to {direction[1]}: {len(applied)} changes applied and "
                              f"{len(missed)} not, so no budget is bracketed")
        if max(result["after_ref"] for result in applied) >= min(result["after_ref"] for result in missed):
            raise BudgetError(f"code {direction[0]} to {direction[1]}: a later change applied where an earlier one did not")
        applied_ref.append(max(result["after_ref"] for result in applied))
        late_ref.append(min(result["after_ref"] for result in missed))
        applied_fb.append(max(result["after_fb"] for result in applied))
        late_fb.append(min(result["after_fb"] for result in missed))
    return min(applied_ref), min(late_ref), min(applied_fb), min(late_fb)


def falling_edges(times, values, threshold, hysteresis):
    return measure.rising_edges(times, [-value for value in values], -threshold, hysteresis)


def read_run(path, vdd):
    """Reference edges, delays, code changes and latched codes of a run."""
    names = ["v(ref_buf)", "v(refd)", "v(code0)"] + [f"v(xdtc.{line})" for line in LINES]
    data = measure.read_wrdata(path, names)
    times = data["time"]
    half = vdd / 2
    ref_edges = measure.rising_edges(times, data["v(ref_buf)"], half, 0.1 * vdd)
    refd_edges = measure.rising_edges(times, data["v(refd)"], half, 0.1 * vdd)
    delays = measure.edge_delays(ref_edges, refd_edges)
    changes = (measure.rising_edges(times, data["v(code0)"], half, 0.1 * vdd)
               + falling_edges(times, data["v(code0)"], half, 0.1 * vdd))

    # read the latch outputs as each edge leaves the converter
    bits = [data[f"v(xdtc.{line})"] for line in LINES]
    latched = [measure.bus_value(times, bits, half, start + delay) for start, delay in zip(ref_edges, delays)]
    return ref_edges, delays, changes, latched


def report(delay_high, delay_low, results):
    for result in results:
        log(f"edge {result['edge']}: code {result['old']} to {result['new']}, changed "
            f"{result['after_ref'] * 1e9:.3f} ns after the reference edge and {result['after_fb'] * 1e9:.3f} ns "
            f"after a code-{HIGH} fb edge: {result['status']} (latched {result['latched']})")
    window, window_late, after, after_late = budget(results)
    print(f"delay_{HIGH}_ns = {delay_high * 1e9:.4f}", flush=True)
    print(f"delay_{LOW}_ns = {delay_low * 1e9:.4f}", flush=True)
    print(f"window_ns = {window * 1e9:.4f}", flush=True)
    print(f"window_late_ns = {window_late * 1e9:.4f}", flush=True)
    print(f"budget_ns = {after * 1e9:.4f}", flush=True)
    print(f"budget_late_ns = {after_late * 1e9:.4f}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["measure", "sources"], nargs="?", default="measure")
    arguments = parser.parse_args(argv)
    if arguments.action == "sources":
        print("\n".join(code_sources()))
        return 0

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        log(f"no run folder or supply in the environment ({error})")
        return 1
    try:
        ref_edges, delays, changes, latched = read_run(folder / WAVEFORM, vdd)
        report(*judge(ref_edges, delays, changes, latched))
    except (BudgetError, measure.MeasureError) as error:
        log(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
