#!/usr/bin/env python3
# 16-QAM OFDM envelope records

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record_schedule as schedule  # noqa: E402
from record_measure import NS, expected_steps  # noqa: E402

SEED = 1750
SUBCARRIERS = 300
SPACING_HZ = 15e3
FFT_RATE_HZ = 7.68e6
OVERSAMPLING = 8
SAMPLE_RATE_HZ = FFT_RATE_HZ * OVERSAMPLING
FFT_SIZE = round(SAMPLE_RATE_HZ / SPACING_HZ)
CLIP_FILTER_PASSES = 8
CLIP_LEVEL_PASSES = 50


class EnvelopeError(Exception):
    pass


def papr_db(samples):
    """Peak-to-average power ratio of a 1-D sample array, in dB."""
    try:
        x = np.asarray(samples)
    except Exception as error:
        raise EnvelopeError(f"cannot read samples: {error}") from None
    if x.dtype == object or not (np.issubdtype(x.dtype, np.number)) or x.dtype == bool:
        raise EnvelopeError(f"samples must be numeric, got {x.dtype}")
    if x.ndim != 1:
        raise EnvelopeError(f"samples must be one-dimensional, got shape {x.shape}")
    if x.size == 0:
        raise EnvelopeError("no samples")
    if not np.all(np.isfinite(x)):
        raise EnvelopeError("samples hold NaN or infinite values")
    power = np.abs(x.astype(complex)) ** 2
    mean = power.mean()
    if mean <= 0:
        raise EnvelopeError("samples have zero power")
    return 10 * math.log10(power.max() / mean)


def occupied_bins():
    half = SUBCARRIERS // 2
    return np.concatenate((np.arange(1, half + 1), np.arange(FFT_SIZE - half, FFT_SIZE)))


def ofdm_symbol(rng):
    """One OFDM symbol of random 16-QAM on the occupied subcarriers."""
    levels = np.array([-3, -1, 1, 3]) / math.sqrt(10)
    spectrum = np.zeros(FFT_SIZE, dtype=complex)
    bins = occupied_bins()
    spectrum[bins] = rng.choice(levels, bins.size) + 1j * rng.choice(levels, bins.size)
    return np.fft.ifft(spectrum) * math.sqrt(FFT_SIZE)


def clip(x, level):
    magnitude = np.abs(x)
    scale = np.minimum(1.0, level / np.maximum(magnitude, 1e-300))
    return x * scale


def clip_level(x, papr):
    """Clip level that sits exactly papr dB above the clipped signal's mean power."""
    ratio = 10 ** (papr / 10)
    level = math.sqrt(np.mean(np.abs(x) ** 2) * ratio)
    for _ in range(CLIP_LEVEL_PASSES):
        level = math.sqrt(np.mean(np.abs(clip(x, level)) ** 2) * ratio)
    return level


def clip_and_filter(x, papr, log):
    """Clip to a PAPR, removing the out-of-band regrowth after every pass."""
    mask = np.zeros(FFT_SIZE, dtype=bool)
    mask[occupied_bins()] = True
    for index in range(CLIP_FILTER_PASSES):
        x = clip(x, clip_level(x, papr))
        spectrum = np.fft.fft(x)
        spectrum[~mask] = 0
        x = np.fft.ifft(spectrum)
        log(f"pass {index + 1}: PAPR after filter {papr_db(x):.3f} dB")

    # Finish with a plain clip so the PAPR is exact
    level = clip_level(x, papr)
    return clip(x, level), level


def deck_points(signal_time, volts, start, window):
    """PWL points of the holds, the lead-in and the window, in deck time."""
    points = [(0.0, schedule.HOLD_LEVELS_V[0])]
    for band, value in enumerate(schedule.HOLD_LEVELS_V):
        if band:
            points.append((band * schedule.HOLD_NS * NS + schedule.EDGE_NS * NS, value))
        points.append(((band + 1) * schedule.HOLD_NS * NS, value))

    # Map the record so that the window starts at its deck time
    offset = schedule.WINDOW_START_NS * NS - start
    first = start - (schedule.LEAD_IN_NS - schedule.EDGE_NS) * NS
    last = start + window
    points.append((first + offset, float(np.interp(first, signal_time, volts))))
    inside = (signal_time > first) & (signal_time < last)
    points += [(t + offset, v) for t, v in zip(signal_time[inside], volts[inside])]
    points.append((last + offset, float(np.interp(last, signal_time, volts))))
    return np.array(points)


def window_quality(points, window):
    """Required steps in the window, or None if a crossing sits near an edge."""
    start = schedule.WINDOW_START_NS * NS
    end = start + window
    expected = expected_steps(points[:, 0], points[:, 1], schedule.hold_window_ns(0)[0] * NS)
    guard = (schedule.CLUSTER_GAP_NS + schedule.MIN_DWELL_NS) * NS
    for crossing in expected.crossings:
        if abs(crossing.time - start) < guard or abs(crossing.time - end) < guard:
            return None, expected
    return expected.required_count(start, end), expected


def choose_start(signal_time, volts, log):
    """First sample-aligned window start whose both records are usable."""
    period = 1 / SAMPLE_RATE_HZ
    first = math.ceil(schedule.LEAD_IN_NS * NS / period)
    last_allowed = signal_time[-1] - schedule.MODEL_WINDOW_NS * NS
    for index in range(first, len(signal_time)):
        start = signal_time[index]
        if start > last_allowed:
            break
        short, _ = window_quality(deck_points(signal_time, volts, start, schedule.WINDOW_NS * NS),
                                  schedule.WINDOW_NS * NS)
        if short is None or short < schedule.MIN_REQUIRED_STEPS:
            continue
        long, _ = window_quality(deck_points(signal_time, volts, start, schedule.MODEL_WINDOW_NS * NS),
                                 schedule.MODEL_WINDOW_NS * NS)
        if long is None:
            continue
        log(f"window start at sample {index} ({start / NS:.3f} ns): {short} required steps in 2 us, {long} in 20 us")
        return index
    raise EnvelopeError("no window start gives enough required steps")


def write_pwl(path, points, title):
    lines = [title, "Venv ENV_SRC 0 PWL("]
    for row in range(0, len(points), 4):
        pairs = " ".join(f"{t:.6e} {v:.6f}" for t, v in points[row:row + 4])
        lines.append(f"+ {pairs}")
    lines.append("+ )")
    path.write_text("\n".join(lines) + "\n")


def envelope(seed, log):
    """Sample times and volts of one clipped 16-QAM OFDM symbol, scaled to the envelope range."""
    rng = np.random.default_rng(seed)
    log(f"seed {seed}, {SUBCARRIERS} subcarriers, FFT size {FFT_SIZE} at {SAMPLE_RATE_HZ / 1e6:.2f} MS/s")
    symbol = ofdm_symbol(rng)
    log(f"raw PAPR {papr_db(symbol):.3f} dB")
    clipped, level = clip_and_filter(symbol, schedule.PAPR_DB, log)
    log(f"final PAPR {papr_db(clipped):.3f} dB")

    # Scale the magnitude to the envelope range
    volts = schedule.ENV_ZERO_V + (schedule.ENV_CLIP_V - schedule.ENV_ZERO_V) * np.abs(clipped) / level
    signal_time = np.arange(FFT_SIZE) / SAMPLE_RATE_HZ
    log(f"envelope {volts.min():.4f} to {volts.max():.4f} V, mean {volts.mean():.4f} V")
    return signal_time, volts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the 16-QAM OFDM envelope records.")
    parser.add_argument("--out", required=True, help="output folder")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--only-2us", metavar="NAME", help="write the 2 us record alone, as NAME")
    args = parser.parse_args(argv)

    def log(text):
        print(f"envelope: {text}", flush=True)

    signal_time, volts = envelope(args.seed, log)

    # Place the windows
    index = choose_start(signal_time, volts, log)
    start = signal_time[index]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    command = "python3 scripts/envelope.py " + " ".join(argv if argv is not None else sys.argv[1:])
    records = (("record_2us.inc", schedule.WINDOW_NS), ("record_20us.inc", schedule.MODEL_WINDOW_NS))
    if args.only_2us:
        records = ((args.only_2us, schedule.WINDOW_NS),)
    for name, window in records:
        points = deck_points(signal_time, volts, start, window * NS)
        required, expected = window_quality(points, window * NS)
        window_start = schedule.WINDOW_START_NS * NS
        optional = expected.optional_count(window_start, window_start + window * NS)
        title = (f"* Generated by `{command}` (seed {args.seed}); record sample {index} "
                 f"({start / NS:.3f} ns) starts the {window / 1e3:g} us window at "
                 f"{schedule.WINDOW_START_NS:g} ns")
        write_pwl(out / name, points, title)
        log(f"wrote {out / name}: {len(points)} points, {required} required and {optional} optional steps")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except EnvelopeError as error:
        print(f"envelope: error: {error}", file=sys.stderr)
        sys.exit(1)
