import argparse
import os
import sys
from pathlib import Path

import numpy as np

from scipy.interpolate import CubicSpline

from .envelope import read

SOURCE_OHM = 50.0
MEASURE_PERIODS = 8


def open_circuit_amplitude(dbm):
    """Peak open-circuit voltage of a source of SOURCE_OHM whose available power is dbm."""
    return np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def fundamental(time, value, f0, end, periods=MEASURE_PERIODS):
    """Amplitude at f0 over a whole number of periods ending at end."""
    start = end - periods / f0
    if start < time[0] or end > time[-1]:
        raise ValueError(f"the window {start:g} to {end:g} s lies outside the record")
    grid = np.linspace(start, end, 64 * periods, endpoint=False)
    near = (time >= start - 2 / f0) & (time <= end + 2 / f0)
    near[1:] &= np.diff(time) > 0                     # the spline refuses a repeated time point
    signal = CubicSpline(time[near], value[near])(grid)
    phasor = np.mean(signal * np.exp(-2j * np.pi * f0 * grid))
    return 2 * abs(phasor)


def step_gains(time, value, f0, power_dbm, dwell):
    """Gain in dB at each step, taken over the last periods before the step ends."""
    ends = dwell * (np.arange(len(power_dbm)) + 1) - 0.5 / f0
    output = np.array([fundamental(time, value, f0, end) for end in ends])
    return 20 * np.log10(output / (open_circuit_amplitude(power_dbm) / 2))


def input_p1db(power_dbm, gain_db):
    """Input power where the gain first falls 1 dB below the small-signal gain (lowest power)."""
    power_dbm = np.asarray(power_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if len(power_dbm) < 3 or np.any(np.diff(power_dbm) <= 0):
        raise ValueError("the power steps must rise, three at least")
    drop = gain_db[0] - gain_db
    beyond = np.nonzero(drop >= 1.0)[0]
    if len(beyond) == 0:
        raise ValueError(f"the gain fell only {drop.max():.2f} dB up to {power_dbm[-1]:g} dBm")
    i = beyond[0]
    if i == 0:
        raise ValueError("the first step is already compressed")
    fraction = (1.0 - drop[i - 1]) / (drop[i] - drop[i - 1])
    return float(power_dbm[i - 1] + fraction * (power_dbm[i] - power_dbm[i - 1]))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Input 1 dB compression point from a transient with a stepped tone.")
    parser.add_argument("data", nargs="?",
                        default=str(Path(os.environ.get("SIGNOFF_DIR", ".")) / "compression.txt"))
    parser.add_argument("--f0", type=float, default=2.44e9)
    parser.add_argument("--start-dbm", type=float, required=True)
    parser.add_argument("--step-db", type=float, required=True)
    parser.add_argument("--dwell", type=float, required=True, help="seconds a step")
    parser.add_argument("--steps", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        time, signal = read(args.data, ("out",))
        power = args.start_dbm + args.step_db * np.arange(args.steps)
        gain = step_gains(time, signal["out"], args.f0, power, args.dwell)
        p1db = input_p1db(power, gain)
    except (FileNotFoundError, ValueError) as failure:
        print(f"compression: {failure}", file=sys.stderr)
        return 1
    print(f"small_signal_gain_db = {gain[0]:.3f}")
    print(f"ip1db_dbm = {p1db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
