"""Piecewise-linear waveforms for the measurement tests, written as ngspice's wrdata writes them"""

RAMP = 50e-12


def ramp(points, time, level, width=RAMP):
    """Move a breakpoint list to a level with a ramp of the given width centred on a time."""
    if points[-1][1] != level:
        points.append((time - width / 2, points[-1][1]))
        points.append((time + width / 2, level))


def level_at(points, time):
    """Level of a breakpoint list at a time, linear between breakpoints."""
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= time <= stop:
            return low + (high - low) * (time - start) / (stop - start) if stop > start else high
    return points[-1][1]


def write_wrdata(path, waveforms, stop):
    """A wrdata file of the named breakpoint lists, each held to stop, on the union of their breakpoints."""
    for points in waveforms.values():
        points.append((stop, points[-1][1]))
    times = sorted({time for points in waveforms.values() for time, _ in points})
    columns = {"time": times}
    for name, points in waveforms.items():
        columns[name] = [level_at(points, time) for time in times]
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
