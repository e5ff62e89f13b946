#!/usr/bin/env python3
"""Oscillator tuning plot"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POINT = re.compile(r"^band (\d+) at ([-+0-9.eE]+) V: ([-+0-9.eE]+) MHz\s*$")


def read_points(path):
    """Frequency against VCTRL for every band, from the run log of benches/vco_bands.sp."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no run log")
    curves = {}
    for line in path.read_text().splitlines():
        found = POINT.match(line.strip())
        if found:
            curves.setdefault(int(found.group(1)), []).append((float(found.group(2)), float(found.group(3))))
    if sorted(curves) != list(range(32)):
        raise ValueError(f"{path}: points for {len(curves)} bands, expected 32")
    for band, points in curves.items():
        if len(points) < 2 or any(frequency <= 0 for _, frequency in points):
            raise ValueError(f"{path}: band {band} has a missing or zero point")
        points.sort()
    return curves


def main():
    parser = argparse.ArgumentParser(description="Plot f against VCTRL for every band of the oscillator")
    parser.add_argument("log", help="run.log of the vco bench")
    parser.add_argument("png")
    parser.add_argument("--title", default="VEERA oscillator bands, schematic, tt")
    arguments = parser.parse_args()

    # read the sweep
    try:
        curves = read_points(arguments.log)
    except ValueError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    print(f"plot_tuning: {len(curves)} bands, {len(curves[0])} points each")

    # draw one curve a band with the output range
    figure, axis = plt.subplots(figsize=(6, 4.5), dpi=90)
    colours = plt.cm.viridis
    for band, points in curves.items():
        axis.plot([vctrl for vctrl, _ in points], [frequency for _, frequency in points], ".-",
                  color=colours(band / 31), linewidth=0.8, markersize=3)
        vctrl, frequency = points[-1]
        if band % 4 == 0 or band == 31:
            axis.annotate(str(band), (vctrl, frequency), xytext=(3, -2), textcoords="offset points", fontsize=7)
    for limit in (400, 800):
        axis.axhline(limit, color="red", linewidth=0.8, linestyle="--")
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(arguments.title, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"plot_tuning: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
