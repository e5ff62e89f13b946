#!/usr/bin/env python3
"""Phase noise plot by source"""

import argparse
import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {
    "vco_white": "VCO stages, white",
    "vco_device": "VCO stages, flicker",
    "vco_tuning": "VCO tuning mirrors and bias",
    "cp": "charge pump and bias",
    "filter": "filter resistor",
    "dtc": "DTC",
    "refbuf": "reference buffer",
    "divider_pfd": "divider and PFD",
}


def main():
    parser = argparse.ArgumentParser(description="Plot the output phase noise of each source")
    parser.add_argument("csv", help="phase_noise.csv written by benches/veera_noise.py")
    parser.add_argument("png")
    parser.add_argument("--title", default="VEERA phase noise at 797.3 MHz, tt\n"
                                            "estimate from .noise and the impulse sensitivity function, schematic")
    arguments = parser.parse_args()

    # read the spectra
    print(f"plot_phase_noise: reading {arguments.csv}", flush=True)
    with open(arguments.csv) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        print(f"plot_phase_noise: {arguments.csv} holds no rows", file=sys.stderr)
        return 1
    offsets = [float(row["offset_hz"]) for row in rows]
    sources = [name for name in rows[0] if name != "offset_hz"]
    spectra = {name: [float(row[name]) for row in rows] for name in sources}
    total = [sum(spectra[name][index] for name in sources) for index in range(len(rows))]

    # draw L(f) = S_phi/2 of each source and the sum
    def dbc(values):
        return [10 * math.log10(max(value / 2, 1e-30)) for value in values]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name in sources:
        axes.semilogx(offsets, dbc(spectra[name]), linewidth=1, label=LABELS.get(name, name))
    axes.semilogx(offsets, dbc(total), color="black", linewidth=1.5, linestyle="--", label="sum")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(min(dbc(total)) - 40, -180), max(dbc(total)) + 10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"plot_phase_noise: wrote {arguments.png}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
