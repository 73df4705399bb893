#!/usr/bin/env python3
"""Record waveform plot."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record_measure  # noqa: E402
import record_schedule as schedule  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot ENV and OUT of a record run.")
    parser.add_argument("record", help="record.dat written by the record bench")
    parser.add_argument("png", help="output picture")
    parser.add_argument("--title", default="2 us record")
    args = parser.parse_args()

    # Read the waveforms
    try:
        data = record_measure.read_record(args.record)
    except (OSError, ValueError, record_measure.RecordError) as error:
        sys.exit(f"plot_record: {error}")

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw the envelope with its thresholds
    time_ns = data["time"] * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    top.plot(time_ns, data["env"], color="tab:blue", linewidth=1)
    for level in schedule.THRESHOLDS_V:
        top.axhline(level, color="grey", linewidth=0.5, linestyle="--")
    top.set_ylabel("ENV (V)")
    top.set_title(args.title)

    # Draw the output and the n-wells
    for index in range(1, 5):
        bottom.plot(time_ns, data[f"vmax{index}"], linewidth=0.5, label=f"VMAX{index}")
    bottom.plot(time_ns, data["out"], color="black", linewidth=1, label="OUT")
    bottom.axvspan(0, schedule.WINDOW_START_NS, color="0.92")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("V")
    bottom.legend(loc="lower right", fontsize=7, ncol=5)

    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"plot_record: wrote {args.png} from {len(time_ns)} points")


if __name__ == "__main__":
    main()
