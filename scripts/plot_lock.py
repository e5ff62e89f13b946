#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot VCTRL and PFD phase error of a loop run")
    parser.add_argument("csv", help="lock_transient.csv written by benches/veera_bench.py loop")
    parser.add_argument("png")
    parser.add_argument("--title", default="VEERA lock at 797.3 MHz")
    arguments = parser.parse_args()

    # read the run
    times, errors, vctrl = [], [], []
    with open(arguments.csv) as handle:
        for row in csv.DictReader(handle):
            times.append(float(row["time_s"]) * 1e6)
            errors.append(float(row["phase_error_s"]) * 1e12)
            vctrl.append(float(row["vctrl_v"]))
    if not times:
        print(f"plot_lock: {arguments.csv} holds no samples", file=sys.stderr)
        return 1

    # draw both traces on one time axis
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    upper.plot(times, vctrl, color="tab:blue")
    upper.set_ylabel("VCTRL (V)")
    upper.set_title(arguments.title, fontsize=10)
    lower.plot(times, errors, ".", markersize=2, color="tab:red")
    lower.axhline(0, color="grey", linewidth=0.5)
    lower.set_ylabel("fb - refd (ps)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"plot_lock: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
