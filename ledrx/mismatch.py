import argparse
import sys
from pathlib import Path

import numpy as np

from .runs import folder_figures, single

# FIGURES AND THEIR WORST SIDE
FIGURES = (
    ("ac", "av_db", "low"),
    ("sparams", "s11_db", "high"),
    ("headroom", "ratio", "spread"),    # core-to-replica current ratio, worst farthest from the mean
)


def sample_values(spec, bench, name, corner, samples):
    """One value per sample from the run folders that signoff sim leaves, samples 1 to samples."""
    values = []
    for sample in range(1, samples + 1):
        folder = Path(spec) / bench / f"{corner}_sample_{sample}"
        values.append(single(folder_figures(folder), name, folder))
    return np.array(values)


def summary(values, worst):
    """Mean, sigma (n - 1) and the worst value with its sample number, counted from 1."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a summary needs two finite values at least")
    mean = float(np.mean(values))
    if worst == "low":
        index = int(np.argmin(values))
    elif worst == "high":
        index = int(np.argmax(values))
    elif worst == "spread":
        index = int(np.argmax(np.abs(values - mean)))
    else:
        raise ValueError(f"no worst side called {worst}")
    return mean, float(np.std(values, ddof=1)), float(values[index]), index + 1


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Mean, sigma and worst of the mismatch samples that signoff sim left.")
    parser.add_argument("spec", help="the spec folder of the run, such as build/mc/spec")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, required=True)
    args = parser.parse_args(argv)
    rows = []
    try:
        for bench, name, worst in FIGURES:
            values = sample_values(args.spec, bench, name, args.corner, args.samples)
            rows.append((name, worst, *summary(values, worst)))
    except (FileNotFoundError, ValueError) as failure:
        print(f"mismatch: {failure}", file=sys.stderr)
        return 1
    print(f"{args.samples} mismatch samples at {args.corner}")
    print("| Figure | Mean | Sigma | Worst | Worst side | Sample |")
    print("|---|---|---|---|---|---|")
    for name, worst, mean, sigma, value, sample in rows:
        print(f"| {name} | {mean:.4g} | {sigma:.3g} | {value:.4g} | {worst} | {sample} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
