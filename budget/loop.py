"""Linear loop of the charge-pump PLL"""

import math

import numpy as np

# Plan values of the loop, used where a caller gives none
DESIGN_LOOP = {
    "icp_a": 50e-6,
    "r_ohm": 9e3,
    "c1_f": 36e-12,
    "c2_f": 2.4e-12,
    "kvco_hz_per_v": 240e6,
    "n": 8.0,
}

LOOP_KEYS = ("icp_a", "r_ohm", "c1_f", "c2_f", "kvco_hz_per_v", "n")


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name}: must be positive and finite, got {value!r}")
    return number


def _frequencies(frequency_hz):
    values = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("frequencies must be positive and finite")
    return values


def check_loop(loop):
    """Return the loop parameters as floats, or raise on a missing or bad one."""
    if loop is None:
        raise ValueError("no loop parameters")
    missing = [key for key in LOOP_KEYS if key not in loop]
    if missing:
        raise ValueError(f"loop parameters missing: {missing}")
    checked = {key: _positive(key, loop[key]) for key in LOOP_KEYS}
    checked["delay_s"] = float(loop.get("delay_s", 0.0))
    if not math.isfinite(checked["delay_s"]) or checked["delay_s"] < 0:
        raise ValueError(f"delay_s: must be zero or positive, got {loop.get('delay_s')!r}")
    return checked


def filter_impedance(frequency_hz, r_ohm, c1_f, c2_f):
    """Impedance of R in series with C1, with C2 across both."""
    r_ohm, c1_f, c2_f = (_positive(name, value) for name, value in
                         (("r_ohm", r_ohm), ("c1_f", c1_f), ("c2_f", c2_f)))
    s = 2j * math.pi * _frequencies(frequency_hz)
    series = r_ohm + 1 / (s * c1_f)
    shunt = 1 / (s * c2_f)
    return series * shunt / (series + shunt)


def open_loop_gain(frequency_hz, icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, n, delay_s=0.0):
    """G(s) = Icp/(2 pi) Z(s) 2 pi Kvco/(N s) exp(-s delay), divider included."""
    loop = check_loop(dict(icp_a=icp_a, r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f, kvco_hz_per_v=kvco_hz_per_v,
                           n=n, delay_s=delay_s))
    s = 2j * math.pi * _frequencies(frequency_hz)
    impedance = filter_impedance(frequency_hz, loop["r_ohm"], loop["c1_f"], loop["c2_f"])
    return (loop["icp_a"] / (2 * math.pi) * impedance * 2 * math.pi * loop["kvco_hz_per_v"] / (loop["n"] * s)
            * np.exp(-s * loop["delay_s"]))


def phase_margin(icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, n, delay_s=0.0):
    """Unity-gain crossover of the open loop and the phase margin there, as (degrees, Hz)."""
    loop = check_loop(dict(icp_a=icp_a, r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f, kvco_hz_per_v=kvco_hz_per_v,
                           n=n, delay_s=delay_s))

    def magnitude(frequency):
        return abs(open_loop_gain(frequency, **loop)[0])

    # bracket the crossover; the magnitude falls with frequency everywhere
    low, high = 1.0, 1e12
    if magnitude(low) <= 1 or magnitude(high) >= 1:
        raise ValueError("open loop has no unity-gain crossover between 1 Hz and 1 THz")

    # bisect in log frequency
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-12:
            break
    crossover = math.sqrt(low * high)

    # take the phase from its terms so that it never wraps
    omega = 2 * math.pi * crossover
    capacitance = loop["c1_f"] + loop["c2_f"]
    zero = loop["r_ohm"] * loop["c1_f"]
    pole = loop["r_ohm"] * loop["c1_f"] * loop["c2_f"] / capacitance
    phase = -math.pi + math.atan(omega * zero) - math.atan(omega * pole) - omega * loop["delay_s"]
    return math.degrees(math.pi + phase), crossover


def closed_loop(frequency_hz, icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, n, delay_s=0.0):
    """Transfer functions from each noise source to the output phase.

    reference: rad of output per rad of reference phase at the PFD, N G/(1+G)
    vco: output phase per VCO phase, 1/(1+G)
    cp: output phase per A of pump current, 2 pi/Icp N G/(1+G)
    filter: output phase per V of noise in series with R
    """
    loop = check_loop(dict(icp_a=icp_a, r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f, kvco_hz_per_v=kvco_hz_per_v,
                           n=n, delay_s=delay_s))
    frequencies = _frequencies(frequency_hz)
    s = 2j * math.pi * frequencies
    gain = open_loop_gain(frequencies, **loop)
    tracking = gain / (1 + gain)

    # R's noise reaches vctrl through C1 and C2 in series
    divider = loop["c1_f"] / (loop["c1_f"] + loop["c2_f"] + s * loop["r_ohm"] * loop["c1_f"] * loop["c2_f"])
    return {
        "reference": loop["n"] * tracking,
        "vco": 1 / (1 + gain),
        "cp": 2 * math.pi / loop["icp_a"] * loop["n"] * tracking,
        "filter": 2 * math.pi * loop["kvco_hz_per_v"] / s * divider / (1 + gain),
    }
