#!/usr/bin/env python3
"""Loop logic co-simulation smoke test."""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "cosim"
DECK = ROOT / "tests" / "cosim" / "smoke.sp"

# expected figures: (low, high) inclusive
WITH_PLUSARGS = {
    "band": (9, 9),
    "trim": (20, 20),
    "mod_min": (6, 6),
    "mod_max": (7, 7),
    "mod_mean": (6.49, 6.51),
    "code_min": (50, 50),
    "code_max": (100, 102),
    "lock_first_ns": (300, 800),
    "lock_before_misses": (1, 1),
    "lock_after_misses": (0, 0),
    "lock_end": (1, 1),
    "freq_lock_end": (1, 1),
    "gain_start_half_codes": (49, 49),
    "gain_end_half_codes": (50, 50),
}

DEFAULTS = {
    "band": (7, 7),
    "trim": (16, 16),
    "mod_min": (7, 7),
    "mod_max": (8, 8),
    "mod_mean": (7.955, 7.99),
    "code_min": (0, 3),
    "code_max": (88, 93),
    "lock_before_misses": (1, 1),
    "lock_after_misses": (0, 0),
    "lock_end": (1, 1),
    "freq_lock_end": (1, 1),
}


def run_deck(deck):
    print(f"run {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=BUILD,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    banner = [line for line in result.stdout.splitlines() if line.startswith("veera_cosim:")]
    return result.returncode, figures, banner


def check_figures(label, figures, expected):
    passed = failed = 0
    for name, (low, high) in expected.items():
        value = figures.get(name)
        ok = value is not None and low <= value <= high
        print(f"{'PASS' if ok else 'FAIL'} {label} {name} = {value} (expected {low} to {high})", flush=True)
        passed += ok
        failed += not ok
    return passed, failed


def main():
    print("build the co-simulation library", flush=True)
    build = subprocess.run(["make", "-C", str(ROOT / "cosim")], capture_output=True, text=True)
    if build.returncode != 0:
        print(build.stdout + build.stderr)
        print("0 passed, 1 failed")
        return 1

    passed = failed = 0

    # run with presets passed through sim_args
    code, figures, banner = run_deck(DECK)
    ok = code == 0 and banner == ["veera_cosim: band 9 n_int 6 frac 32768 gain 6380 trim 20 fine 256 lms 1 offset 1"]
    print(f"{'PASS' if ok else 'FAIL'} plusargs reached the model: {banner}", flush=True)
    passed += ok
    failed += not ok
    result = check_figures("plusargs", figures, WITH_PLUSARGS)
    passed += result[0]
    failed += result[1]

    # run the same deck with the built-in 797.3 MHz presets
    text = DECK.read_text()
    defaults_text = re.sub(r"\n\+ sim_args=\[[^\]]*\]", "", text)
    if defaults_text == text:
        print("FAIL could not strip sim_args from the deck", flush=True)
        failed += 1
    defaults_deck = BUILD / "smoke_defaults.sp"
    defaults_deck.write_text(defaults_text)
    code, figures, banner = run_deck(defaults_deck)
    ok = code == 0 and banner == ["veera_cosim: band 7 n_int 7 frac 63766 gain 5955 trim 16 fine 200 lms 1 offset 1"]
    print(f"{'PASS' if ok else 'FAIL'} default presets: {banner}", flush=True)
    passed += ok
    failed += not ok
    result = check_figures("defaults", figures, DEFAULTS)
    passed += result[0]
    failed += result[1]

    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
