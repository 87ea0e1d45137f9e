import argparse
import os
import sys
from pathlib import Path

import numpy as np
import skrf

BAND = (2.40e9, 2.48e9)
SPAN = (10e6, 20e9)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no Touchstone file at {path}")
    try:
        network = skrf.Network(str(path))
    except Exception as failure:                      # scikit-rf raises many kinds
        raise ValueError(f"{path} is not a readable Touchstone file: {failure}") from failure
    if network.nports != 2 or len(network.f) == 0:
        raise ValueError(f"{path} holds {network.nports} ports, not a two-port")
    if not np.all(np.isfinite(network.s)):
        raise ValueError(f"{path} holds values that are not finite")
    return network


def rollett(s):
    """K and |delta| for an array of 2x2 S-matrices."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def mu_port1(s):
    """Edwards-Sinsky mu seen from port 1 (S11 in the numerator); swapping the ports gives mu'."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    if not np.all(np.isfinite(mu)):
        raise ValueError("mu is not finite where the two-port neither transmits nor reflects at port 2")
    return mu


def within(frequency, span):
    inside = (frequency >= span[0] * (1 - 1e-9)) & (frequency <= span[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise ValueError(f"fewer than two points from {span[0]:g} to {span[1]:g} Hz")
    return inside


def figures(network, band=BAND, span=SPAN):
    frequency = network.f
    in_band = within(frequency, band)
    s11_db = 20 * np.log10(abs(network.s[in_band, 0, 0]))
    in_span = within(frequency, span)
    k, delta = rollett(network.s[in_span])
    mu = mu_port1(network.s[in_span])
    return {"s11_db": float(s11_db.max()), "k_min": float(k.min()), "delta_max": float(delta.max()),
            "mu1_min": float(mu.min())}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Input reflection and Rollett stability from a two-port Touchstone file.")
    parser.add_argument("touchstone", nargs="?",
                        default=str(Path(os.environ.get("SIGNOFF_DIR", ".")) / "ledrx.s2p"))
    args = parser.parse_args(argv)
    try:
        result = figures(read(args.touchstone))
    except (FileNotFoundError, ValueError) as failure:
        print(f"sparams: {failure}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
