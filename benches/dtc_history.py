"""DTC code history"""

import argparse
import os
import sys
from pathlib import Path

import veera_measure as measure

# one code a reference edge, in the order the deck drives them
CODES = ((192,) * 10 + (128, 192, 0, 0, 0, 192) + (128,) * 4
         + (127, 128, 128, 143, 128, 128, 255, 255, 255, 128))
SETTLE = 10
DEPTH = 3
PERIOD_NS = 10
LEAD_NS = 2
LINES = ("sel7", "sel6", "sel5", "sel4", "fine3", "fine2", "fine1", "fine0")
WAVEFORM = "dtc_history.txt"


class HistoryError(Exception):
    """A run whose edges or codes can't be measured"""


def log(message):
    print(f"dtc_history: {message}", flush=True)


def code_sources(codes=CODES):
    """Deck lines of the PWL sources and kit buffers that drive the codes."""
    lines = []
    for bit in range(7, -1, -1):
        def level(code):
            return "{vdd}" if (code >> bit) & 1 else "0"
        points = [f"0 {level(codes[0])}"]
        for index in range(1, len(codes)):
            if (codes[index] ^ codes[index - 1]) >> bit & 1:
                change = index * PERIOD_NS - LEAD_NS
                points.append(f"{change}n {level(codes[index - 1])} {change + 0.05:.2f}n {level(codes[index])}")
        text = f"vc{bit} code{bit}_src 0 pwl({' '.join(points)})"
        while len(text) > 110:
            cut = text.rindex(" ", 0, 110)
            lines.append(text[:cut])
            text = "+ " + text[cut + 1:]
        lines.append(text)
        lines.append(f"xc{bit} code{bit} code{bit}_src vdd 0 sg13g2_buf_1")
    return lines


def steady_references(codes, settle=SETTLE, depth=DEPTH):
    """Index of the last edge of each code held over the edges before it, counting from the settled edges."""
    references = {}
    for index in range(max(depth, settle - 1), len(codes)):
        if all(code == codes[index] for code in codes[index - depth:index]):
            references[codes[index]] = index
    if not references:
        raise HistoryError("no code is held long enough to give a steady reference")
    return references


def history_shifts(codes, delays, settle=SETTLE, depth=DEPTH):
    """Shift of each settled edge from the steady delay of its code, with the codes before it."""
    if len(codes) != len(delays):
        raise HistoryError(f"{len(delays)} delays for {len(codes)} codes")
    references = steady_references(codes, settle, depth)
    reference_edges = set(references.values())
    shifts = []
    for index in range(settle, len(codes)):
        code = codes[index]
        if code not in references or index in reference_edges:
            continue
        steady = delays[references[code]]
        shifts.append((index, code, tuple(codes[index - depth:index]), delays[index] - steady))
    if not shifts:
        raise HistoryError("no edge carries a code with a steady reference")
    return references, shifts


def worst_shift(shifts):
    """The sample with the largest absolute shift; the first of equal ones."""
    return max(shifts, key=lambda sample: abs(sample[3]))


def read_run(path, vdd):
    """Delays and latched codes of every reference edge of a run."""
    names = ["v(ref_buf)", "v(refd)"] + [f"v(xdtc.{line})" for line in LINES]
    data = measure.read_wrdata(path, names)
    times = data["time"]
    half = vdd / 2
    ref_edges = measure.rising_edges(times, data["v(ref_buf)"], half, 0.1 * vdd)
    refd_edges = measure.rising_edges(times, data["v(refd)"], half, 0.1 * vdd)
    delays = measure.edge_delays(ref_edges, refd_edges)

    # read the latch outputs as each edge leaves the converter
    bits = [data[f"v(xdtc.{line})"] for line in LINES]
    codes = [measure.bus_value(times, bits, half, start + delay) for start, delay in zip(ref_edges, delays)]
    return delays, codes


def check_codes(read, expected=CODES):
    """Fail on a run whose edges did not latch exactly the listed codes."""
    if len(read) != len(expected):
        raise HistoryError(f"{len(read)} reference edges for {len(expected)} codes")
    wrong = [f"edge {index} latched {got} for {want}"
             for index, (got, want) in enumerate(zip(read, expected)) if got != want]
    if wrong:
        raise HistoryError("; ".join(wrong))


def report(codes, delays):
    references, shifts = history_shifts(codes, delays)
    for code, index in sorted(references.items()):
        print(f"steady_{code}_ns = {delays[index] * 1e9:.4f}", flush=True)
    for index, code, history, shift in shifts:
        before = " ".join(str(value) for value in history)
        log(f"edge {index}: code {code} after {before}, shift {shift * 1e12:+.2f} ps")
        print(f"shift_edge{index}_ps = {shift * 1e12:.2f}", flush=True)
    index, code, history, shift = worst_shift(shifts)
    print(f"history_ps = {abs(shift) * 1e12:.2f}", flush=True)
    print(f"history_edge = {index}", flush=True)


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
        delays, codes = read_run(folder / WAVEFORM, vdd)
        check_codes(codes)
        log(f"{len(codes)} edges latched the listed codes")
        report(codes, delays)
    except (HistoryError, measure.MeasureError) as error:
        log(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
