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


# Power-up record

US = 1e-6
RAILS = (3.2, 2.4, 2.0, 1.7)

# Rail ramps of every run in us, up then down, as the power-up deck drives them
RAIL_RAMPS_US = {
    1: ((35, 45, 65, 75), (115, 125, 205, 215), (255, 265, 285, 295)),
    2: ((25, 35, 75, 85), (125, 135, 195, 205), (245, 255, 295, 305)),
    3: ((15, 25, 85, 95), (135, 145, 185, 195), (235, 245, 305, 315)),
    4: ((5, 15, 95, 105), (145, 155, 175, 185), (225, 235, 315, 325)),
}

# Switch on spans in us: PG high in each run, with the reset in run 3
ON_SPANS_US = ((3, 44.2, 66.4), (3, 154.2, 176.4), (1, 264.2, 270.0), (1, 274.0, 286.4))
PG_SPANS_US = ((44.2, 66.4), (154.2, 176.4), (264.2, 286.4))


def pulse(time, spans, rise, fall, delay=0.0):
    """Unit pulses that start rise ns and end fall ns after each span's edges."""
    value = np.zeros_like(time)
    for start, end in spans:
        t0, t1 = start * US + delay * NS, end * US + delay * NS
        points = ([t0, t0 + rise * NS, t1, t1 + fall * NS], [0.0, 1.0, 1.0, 0.0])
        value = np.maximum(value, np.interp(time, *points, left=0.0, right=0.0))
    return value


def powerup_grid(end_us=330.0, extra_us=()):
    """10 ns grid with 0.1 ns around every switch edge and every extra time."""
    edges = [t for _, a, b in ON_SPANS_US for t in (a, b)] + list(extra_us)
    fine = [np.arange(t * US - 20 * NS, t * US + 100 * NS, 0.1 * NS) for t in edges]
    grid = np.unique(np.concatenate([np.arange(0.0, end_us * US, 10 * NS), [end_us * US]] + fine))
    return grid[grid <= end_us * US + 1e-15]


def powerup_record(end_us=330.0, extra_us=()):
    """Columns of a healthy power-up record that the power-up measurement reads."""
    time = powerup_grid(end_us, extra_us)
    columns = {"time": time, "pg": 1.2 * pulse(time, PG_SPANS_US, 1.0, 1.0)}
    for n, rail in enumerate(RAILS, start=1):
        points = [(0.0, 0.0)]
        for up, top, down, bottom in RAIL_RAMPS_US[n]:
            points += [(up, 0.0), (top, rail), (down, rail), (bottom, 0.0)]
        t, v = zip(*points)
        columns[f"rail{n}"] = np.interp(time, np.array(t) * US, v)

    # Select, then gate 5 ns later, output 2 ns after the gate
    out = np.zeros_like(time)
    for n in range(1, 5):
        spans = [(a, b) for switch, a, b in ON_SPANS_US if switch == n]
        columns[f"sel{n}"] = 1.2 * pulse(time, spans, 1.0, 1.0)
        columns[f"on{n}"] = pulse(time, spans, 2.0, 2.0, delay=5.0)
        columns[f"conducts{n}"] = pulse(time, spans, 2.0, 1.5, delay=5.0)
        out = np.maximum(out, columns[f"rail{n}"] * pulse(time, spans, 10.0, 50.0, delay=7.0))
    for n in range(1, 5):
        columns[f"out{n}"] = out
        columns[f"well{n}"] = np.maximum(columns[f"rail{n}"], out)
        columns[f"gate{n}"] = columns[f"well{n}"] * (1.0 - columns.pop(f"on{n}"))
        columns[f"ids{n}"] = -out / 25.0 * columns.pop(f"conducts{n}")
    return columns


def write_powerup(path, columns, names):
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")


# Bench start state

START_WELLS = {1: 3.2, 2: 2.4, 3: 2.0, 4: 1.7}
ENV_OF_BAND = {0: 0.60, 1: 0.75, 2: 0.85, 3: 0.97}


def start_state(band, whole=True, vdd=1.2):
    """Start values of a clean start in a band, as a deck prints them."""
    selected = 4 - band
    values = {"vdd": vdd}
    for n, well in START_WELLS.items():
        values[f"vmax{n}"] = well
        bit = int(n == selected)
        values[f"sel{n}"] = vdd * bit
        values[f"selh{n}"] = well * bit
        values[f"selb{n}"] = well * (1 - bit)
    for n in (2, 3, 4):
        bit = int(band >= 5 - n)
        values[f"above{n}"] = vdd * bit
        values[f"aboveh{n}"] = START_WELLS[n] * bit
        values[f"aboveb{n}"] = START_WELLS[n] * (1 - bit)
    if whole:
        values["env"] = ENV_OF_BAND[band]
        values["pg"] = vdd
    return values


def start_log(values):
    lines = ["Circuit: ortdss record bench", "No. of Data Rows : 1000"]
    lines += [f"start_{name}_v = {value:.6g}" for name, value in values.items()]
    lines.append("drop_mv = 53.2")
    return "\n".join(lines) + "\n"
