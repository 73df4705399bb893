#!/usr/bin/env python3
# Bench start check

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record_schedule as schedule  # noqa: E402

SWITCHES = (1, 2, 3, 4)
ABOVE = (2, 3, 4)
LOGIC_LOW = 0.1
LOGIC_HIGH = 0.9
ENV_CLEARANCE_V = 0.02
WELL_UP_V = 1.0

LINE = re.compile(r"^start_(\w+)_v\s*=\s*(\S+)\s*$")
REQUIRED = (("vdd",) + tuple(f"sel{n}" for n in SWITCHES) + tuple(f"above{n}" for n in ABOVE)
            + tuple(f"vmax{n}" for n in SWITCHES) + tuple(f"selh{n}" for n in SWITCHES)
            + tuple(f"selb{n}" for n in SWITCHES) + tuple(f"aboveh{n}" for n in ABOVE)
            + tuple(f"aboveb{n}" for n in ABOVE))


class StartError(Exception):
    pass


def read_start(text):
    """Node voltages from the start_NAME_v lines of a run log, one set a measured run.

    A deck that runs several transients prints one set before each, and a name seen again
    opens the next set.
    """
    starts = [{}]
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("start_"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise StartError(f"line {number} is not 'start_NAME_v = VALUE': {line.strip()!r}")
        name, value = match.groups()
        try:
            voltage = float(value)
        except ValueError:
            raise StartError(f"line {number}: {value!r} is not a number") from None
        if voltage != voltage or voltage in (float("inf"), float("-inf")):
            raise StartError(f"line {number}: start_{name}_v is not finite")
        if name in starts[-1]:
            starts.append({})
        starts[-1][name] = voltage
    if not starts[0]:
        raise StartError("the log holds no start_NAME_v line")
    for index, values in enumerate(starts, 1):
        missing = [name for name in REQUIRED if name not in values]
        if "env" in values and "pg" not in values:
            missing.append("pg")
        if missing:
            raise StartError(f"start {index} misses " + ", ".join(missing))
    return starts


def level(value, supply, name):
    """Logic level of a node against its supply, or an error for a node between the rails."""
    if value <= LOGIC_LOW * supply:
        return 0
    if value >= LOGIC_HIGH * supply:
        return 1
    raise StartError(f"{name} sits at {value:.3f} V, between the levels of its {supply:.3f} V supply")


def env_band(env):
    """Band of ENV against the designed thresholds, refused too close to one."""
    for threshold in schedule.THRESHOLDS_V:
        if abs(env - threshold) < ENV_CLEARANCE_V:
            raise StartError(f"ENV at {env:.3f} V is within {ENV_CLEARANCE_V * 1000:.0f} mV of the "
                             f"{threshold:.2f} V threshold")
    return sum(env > threshold for threshold in schedule.THRESHOLDS_V)


def check(values):
    """Check the decoder outputs and every shifter latch; return the band."""
    vdd = values["vdd"]
    if vdd <= 0:
        raise StartError(f"VDD is {vdd:.3f} V")
    sel = {n: level(values[f"sel{n}"], vdd, f"sel{n}") for n in SWITCHES}
    above = {n: level(values[f"above{n}"], vdd, f"above{n}") for n in ABOVE}

    # Decode the band from the one-hot select
    selected = [n for n in SWITCHES if sel[n]]
    if len(selected) != 1:
        raise StartError(f"select is not one-hot: {''.join(str(sel[n]) for n in SWITCHES)} (sel1 to sel4)")
    band = 4 - selected[0]
    for n in ABOVE:
        expected = int(band >= 5 - n)
        if above[n] != expected:
            raise StartError(f"above{n} is {above[n]} with switch {selected[0]} selected")

    # Compare with ENV and power good
    if "env" in values:
        if level(values["pg"], vdd, "pg") != 1:
            raise StartError("pg is low")
        expected_band = env_band(values["env"])
        if expected_band != band:
            raise StartError(f"ENV at {values['env']:.3f} V is in band {expected_band}, the decoder selects band {band}")

    # Check each latch against its input
    for kind, inputs in (("sel", sel), ("above", above)):
        for n, bit in inputs.items():
            well = values[f"vmax{n}"]
            if well < WELL_UP_V:
                raise StartError(f"well {n} is at {well:.3f} V")
            out = level(values[f"{kind}h{n}"], well, f"{kind}h{n}")
            outb = level(values[f"{kind}b{n}"], well, f"{kind}b{n}")
            if out != bit or outb == bit:
                raise StartError(f"shifter {kind}{n} holds {out}{outb} (out, outb) for an input of {bit}")
    return band


def check_all(starts):
    """Check every start of a run; return their bands."""
    bands = []
    for index, values in enumerate(starts, 1):
        try:
            bands.append(check(values))
        except StartError as error:
            raise StartError(f"start {index}: {error}") from None
    return bands


def check_folder(folder):
    """Check the start states printed in the run log of a run folder; return their bands."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise StartError(f"{path} is missing")
    return check_all(read_start(path.read_text(errors="replace")))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("start_check: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        bands = check_folder(folder)
    except StartError as error:
        print(f"start_check: error: {error}", file=sys.stderr)
        return 1
    for index, band in enumerate(bands, 1):
        print(f"start_check: start {index} in band {band}, codes and {len(SWITCHES) + len(ABOVE)} shifter latches "
              "at clean levels", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
