import argparse
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .spice import load_columns

SAMPLES_PER_PERIOD = 32
AVERAGE_PERIODS = 2
FINAL_WINDOW = 100e-9
TOLERANCE_DB = 1.0
DRIFT_DB = 0.2


def read(path, columns):
    """wrdata output: a time column before each signal; returns time and the named signals."""
    data = load_columns(path, "waveform", 2 * len(columns))
    if data.shape[0] < 10 or np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path} has too few rows or time running backwards")
    if not np.allclose(data[:, 2::2], data[:, :1], rtol=1e-9, atol=0):
        raise ValueError(f"{path} has time columns that disagree")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


def uniform(time, value, step):
    grid = np.arange(time[0], time[-1], step)
    keep = np.concatenate(([True], np.diff(time) > 0))
    return grid, CubicSpline(time[keep], value[keep])(grid)


def envelope(time, value, f0):
    """Amplitude of the f0 component, averaged over whole periods (DC and 2 f0 cancel)."""
    step = 1.0 / (f0 * SAMPLES_PER_PERIOD)
    grid, signal = uniform(time, value, step)
    mixed = signal * np.exp(-2j * np.pi * f0 * grid)
    width = SAMPLES_PER_PERIOD * AVERAGE_PERIODS
    averaged = np.convolve(mixed, np.ones(width) / width, mode="valid")
    centre = grid[width // 2: width // 2 + len(averaged)]
    return centre, 2 * np.abs(averaged)


def edge_time(time, value, rising=True):
    """First crossing of the midpoint between the signal's extremes, interpolated."""
    middle = 0.5 * (value.min() + value.max())
    above = value > middle
    if not rising:
        above = ~above
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    if value.max() - value.min() <= 0 or len(crossings) == 0:
        raise ValueError("the signal has no such edge")
    i = crossings[0]
    return float(time[i] + (middle - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i]))


def last_edge_time(time, value, rising=True):
    reversed_time = time[-1] - time[::-1]
    return float(time[-1] - edge_time(reversed_time, value[::-1], rising=not rising))


def settling(time, env, start, window=FINAL_WINDOW, tolerance_db=TOLERANCE_DB):
    """Final level over the last window, and the time after start when env last left the band."""
    final_part = time >= time[-1] - window
    final = float(np.mean(env[final_part]))
    if final <= 0:
        raise ValueError("the final envelope is zero")
    error = np.abs(20 * np.log10(np.maximum(env, 1e-30) / final))
    tenth = window / 10
    head = np.mean(env[final_part & (time < time[-1] - window + tenth)])
    tail = np.mean(env[time >= time[-1] - tenth])
    if np.any(error[final_part] > tolerance_db) or abs(20 * np.log10(tail / head)) > DRIFT_DB:
        raise ValueError("the envelope is still moving in the final window")
    outside = np.nonzero((error > tolerance_db) & (time >= start))[0]
    if len(outside) == 0:
        return final, 0.0
    return final, float(time[outside[-1]] - start)


def error_at(time, value, at, f0, window=FINAL_WINDOW):
    """A node's mean over the period that ends at at, less its mean over the last window.

    Both means are taken over time, not over samples: ngspice crowds sub-picosecond steps around
    a switching edge, and a plain sample mean there reads the glitch instead of the level.
    """
    before = (time >= at - 1.0 / f0) & (time <= at)
    if before.sum() < 2:
        raise ValueError(f"fewer than two samples in the period before {at:g} s")
    return time_mean(time, value, at - 1.0 / f0, at) - time_mean(time, value, time[-1] - window, time[-1])


def time_mean(time, value, start, end):
    """Mean of a piecewise-linear record from start to end, weighted by time."""
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    level = np.interp(grid, time, value)
    return float(np.trapezoid(level, grid) / (end - start))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Tone envelope, wake-up time and tone gain from a transient record.")
    parser.add_argument("data", nargs="?",
                        default=str(Path(os.environ.get("SIGNOFF_DIR", ".")) / "wake.txt"))
    parser.add_argument("--f0", type=float, default=2.44e9)
    parser.add_argument("--tone", type=float, required=True, help="open-circuit source amplitude, V")
    args = parser.parse_args(argv)
    try:
        time, signal = read(args.data, ("en", "out", "gate", "fast", "vcas"))
        start = edge_time(time, signal["en"])
        centre, env = envelope(time, signal["out"], args.f0)
        final, wake = settling(centre, env, start)
        fast_fall = last_edge_time(time, signal["fast"], rising=False)
        gate_error = error_at(time, signal["gate"], fast_fall, args.f0)
        vcas_error = error_at(time, signal["vcas"], fast_fall, args.f0)
    except (FileNotFoundError, ValueError) as failure:
        print(f"envelope: {failure}", file=sys.stderr)
        return 1
    print(f"wake_ns = {wake * 1e9:.2f}")
    print(f"gain_db = {20 * np.log10(final / (args.tone / 2)):.3f}")
    print(f"fast_width_ns = {(fast_fall - start) * 1e9:.2f}")
    print(f"gate_error_mv = {gate_error * 1e3:.2f}")
    print(f"vcas_error_mv = {vcas_error * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
