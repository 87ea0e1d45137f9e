import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .spice import load_columns

T0 = 290.0


def read(path):
    """Frequency, total output noise and the source resistor's share, all in V/sqrt(Hz)."""
    data = load_columns(path, "noise data", 4)
    if not np.allclose(data[:, 0], data[:, 2]):
        raise ValueError(f"{path} has mismatched frequency columns")
    return data[:, 0], data[:, 1], data[:, 3]


def noise_figure_db(total, source, temp_c):
    """NF with the source at T0, from a run that had it at the circuit temperature."""
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    total2 = np.asarray(total) ** 2
    source2 = np.asarray(source) ** 2
    if np.any(source2 <= 0) or np.any(total2 < source2):
        raise ValueError("the source's noise is zero or exceeds the total")
    source_at_t0 = source2 * T0 / kelvin
    return 10 * np.log10((total2 - source2 + source_at_t0) / source_at_t0)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Noise figure from the per-source output noise of an ngspice .noise run.")
    parser.add_argument("data", nargs="?",
                        default=str(Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise.txt"))
    parser.add_argument("--temp", type=float, default=None, help="circuit temperature in C")
    args = parser.parse_args(argv)
    temp = args.temp
    if temp is None:
        if "SIGNOFF_TEMP" not in os.environ:
            print("noise_figure: no temperature given (--temp or SIGNOFF_TEMP)", file=sys.stderr)
            return 1
        temp = float(os.environ["SIGNOFF_TEMP"])
    try:
        frequency, total, source = read(args.data)
        nf = noise_figure_db(total, source, temp)
    except (FileNotFoundError, ValueError) as failure:
        print(f"noise_figure: {failure}", file=sys.stderr)
        return 1
    worst = int(np.argmax(nf))
    print(f"nf_db = {nf[worst]:.3f}")
    print(f"nf_worst_ghz = {frequency[worst] / 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
