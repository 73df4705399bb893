# Synthetic record builder

import numpy as np

import record_schedule as schedule
from record_measure import COLUMNS

NS = 1e-9
LEVELS = (1.7, 2.0, 2.4, 3.2)
STEP_NS = 0.1


def hold_points():
    """Envelope points of the band holds, ending at the lead-in start."""
    points = [(0.0, schedule.HOLD_LEVELS_V[0])]
    for band, value in enumerate(schedule.HOLD_LEVELS_V):
        if band:
            points.append((band * schedule.HOLD_NS + schedule.EDGE_NS, value))
        points.append(((band + 1) * schedule.HOLD_NS, value))
    return points


def staircase(values, start=400.0, period=150.0, edge=2.0):
    """Envelope points that jump between band values every period."""
    points = []
    previous = schedule.HOLD_LEVELS_V[-1]
    for index, value in enumerate(values):
        t = start + index * period
        points += [(t, previous), (t + edge, value)]
        previous = value
    return points


def crossing(t0, v0, t1, v1, trip):
    return t0 + (trip - v0) / (v1 - v0) * (t1 - t0)


class Output:
    """Piecewise linear output made of moves between levels."""

    def __init__(self, level=0):
        self.points = [(0.0, LEVELS[level])]
        self.level = level

    def move(self, start, level, ramp=5.0, dip=0.0):
        old = LEVELS[self.level]
        self.points.append((start, old))
        low = old
        if dip:
            low = old - dip
            self.points.append((start + 1.0, low))
            start += 1.0
        self.points.append((start + ramp, LEVELS[level]))
        self.level = level
        return start + ramp * (1 - schedule.LEVEL_BAND_V / abs(LEVELS[level] - low))

    def sample(self, time_ns):
        t, v = zip(*self.points)
        return np.interp(time_ns, t, v)


def record(env_points, output, end=2500.0, grid=None):
    """Columns of a record with the given envelope and output."""
    time_ns = np.arange(0.0, end + STEP_NS / 2, STEP_NS) if grid is None else grid
    t, v = zip(*env_points)
    env = np.interp(time_ns, t, v)
    out = output.sample(time_ns)
    columns = {name: np.zeros_like(time_ns) for name in COLUMNS}
    columns["time"] = time_ns * NS
    columns["env"] = env
    columns["out"] = out
    columns["p_load"] = out ** 2 / 25.0
    columns["p_in"] = columns["p_load"] / 0.9
    for n, rail in enumerate((3.2, 2.4, 2.0, 1.7), start=1):
        columns[f"vr{n}"] = np.full_like(time_ns, rail)
        columns[f"vmax{n}"] = np.maximum(rail, out)
    return columns


def write(path, columns):
    header = " ".join(COLUMNS)
    data = np.column_stack([columns[name] for name in COLUMNS])
    np.savetxt(path, data, header=header, comments="", fmt="%.9e")


def overshoot(start, before, peak, after, low_ns=35.0, edge=4.0, back=15.0):
    """Envelope points of one fast edge that overshoots and settles back after low_ns."""
    return [(start, before), (start + edge, peak), (start + edge + low_ns, peak),
            (start + edge + low_ns + back, after)]
