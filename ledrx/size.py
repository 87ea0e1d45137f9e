import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import tables

# DESIGN CHOICES
SOURCE_OHM = 50.0
Q_IN = 2.5
UNITS = 32                 # M1 and M2 instances; sets Rg near 3 ohm
DRAIN_CURRENT = 4.0e-3
Q_GATE_COIL = 30.0
Q_CHIP_COIL = 10.0
LD = 3.0e-9
RDQ = 150.0
CB = 3.0e-12
RB = 40e3
C_PAD = 100e-15
C_GATE_EXTRA = 30e-15      # clamp, transmission gate and wire at g (estimate)
C_DRAIN_WIRE = 20e-15      # wire at d (estimate)
C_MIXER_COUPLING = 1e-12
BAND = (2.40e9, 2.48e9)


def device(table_file):
    data = tables.load(table_file)
    low, high = data["vds300"], data["vds800"]
    per_unit = DRAIN_CURRENT / UNITS
    vgs = tables.interpolate(low, "vgs", "id", per_unit)
    pick = lambda table, column: UNITS * tables.interpolate(table, column, "vgs", vgs)
    rg_unit = tables.interpolate(low, "rg", "vgs", vgs)
    return {
        "vgs": vgs,
        "gm": pick(low, "gm"),
        "cgg": pick(low, "cgg"),
        "cgd": pick(low, "cgd"),
        "cdd_cascode": pick(high, "cdd"),
        "gm_cascode": pick(high, "gm"),
        "rg": rg_unit / UNITS,
        "mixer_cgg": float(data["mixer_cgg"]),
    }


def gate_impedance(omega, gm, ct, ls, rg):
    """Impedance into M1's gate with Ct from gate to source and Ls (with its loss) to ground."""
    zs = 1j * omega * ls + omega * ls / Q_CHIP_COIL
    zc = 1.0 / (1j * omega * ct)
    return rg + zc + zs * (1.0 + gm * zc)


def port_impedance(omega, dev, ct, ls, lg, c_shunt_gate):
    zgate = gate_impedance(omega, dev["gm"], ct, ls, dev["rg"])
    ygate = 1.0 / zgate + 1j * omega * c_shunt_gate + 1.0 / RB
    zpin = 1.0 / ygate + 1.0 / (1j * omega * CB)
    zpin = 1.0 / (1.0 / zpin + 1j * omega * C_PAD)
    return zpin + 1j * omega * lg + omega * lg / Q_GATE_COIL


def gate_voltage_gain(omega, dev, ct, ls, lg, c_shunt_gate):
    """vgs over V1, where V1 is half the source's open-circuit voltage."""
    zport = port_impedance(omega, dev, ct, ls, lg, c_shunt_gate)
    current = 2.0 / (SOURCE_OHM + zport)                       # per volt of V1
    vpin = 2.0 - current * (SOURCE_OHM + 1j * omega * lg + omega * lg / Q_GATE_COIL)
    zgate = gate_impedance(omega, dev["gm"], ct, ls, dev["rg"])
    ygate = 1.0 / zgate + 1j * omega * c_shunt_gate + 1.0 / RB
    vg = vpin * (1.0 / ygate) / (1.0 / ygate + 1.0 / (1j * omega * CB))
    ig = vg / zgate
    return ig / (1j * omega * ct)


def match(f0, dev, ct, c_shunt_gate):
    """Ls and Lg that give SOURCE_OHM + j0 at the source plane."""
    omega = 2 * math.pi * f0

    def gate_coil(ls):
        zport = port_impedance(omega, dev, ct, ls, 0.0, c_shunt_gate)
        return -zport.imag / omega

    def real_error(ls):
        lg = gate_coil(ls)
        return port_impedance(omega, dev, ct, ls, lg, c_shunt_gate).real - SOURCE_OHM

    ls = brentq(real_error, 0.05e-9, 5e-9, xtol=1e-15)
    return ls, gate_coil(ls)


def solve(f0, table_file):
    if not (1e8 <= f0 <= 2e10):
        raise ValueError(f"F0 = {f0:g} Hz is outside 0.1 to 20 GHz")
    omega = 2 * math.pi * f0
    dev = device(table_file)
    cgs = dev["cgg"] - dev["cgd"]
    ct = 1.0 / (2 * omega * SOURCE_OHM * Q_IN)
    cex = ct - cgs
    if cex < 0:
        raise ValueError(f"Cgs of M1 ({cgs * 1e15:.0f} fF) exceeds Ct ({ct * 1e15:.0f} fF)")
    miller = 1.0 + dev["gm"] / dev["gm_cascode"]
    c_shunt_gate = miller * dev["cgd"] + C_GATE_EXTRA
    ls, lg = match(f0, dev, ct, c_shunt_gate)

    c_mixer = 1.0 / (1.0 / C_MIXER_COUPLING + 1.0 / dev["mixer_cgg"])
    c_node = dev["cdd_cascode"] + c_mixer + C_DRAIN_WIRE
    ld_parallel = LD * (1 + 1 / Q_CHIP_COIL ** 2)
    cd = 1.0 / (omega ** 2 * ld_parallel) - c_node
    rp = 1.0 / (1.0 / RDQ + 1.0 / (omega * LD * Q_CHIP_COIL * (1 + 1 / Q_CHIP_COIL ** 2)))

    gain_gate = abs(gate_voltage_gain(omega, dev, ct, ls, lg, c_shunt_gate))
    av_ideal = 2 * Q_IN * dev["gm"] * rp
    av_network = gain_gate * dev["gm"] * rp
    s11 = []
    for f in np.linspace(*BAND, 9):
        z = port_impedance(2 * math.pi * f, dev, ct, ls, lg, c_shunt_gate)
        s11.append(20 * math.log10(abs((z - SOURCE_OHM) / (z + SOURCE_OHM))))
    return {
        "f0": f0, "units": UNITS, "drain_current": DRAIN_CURRENT, **dev,
        "cgs": cgs, "ct": ct, "cex": cex, "miller": miller, "c_shunt_gate": c_shunt_gate,
        "ls": ls, "lg": lg, "q_in": Q_IN, "q_in_network": gain_gate / 2,
        "c_node": c_node, "cd": cd, "rp": rp,
        "av_ideal_db": 20 * math.log10(av_ideal), "av_network_db": 20 * math.log10(av_network),
        "s11_worst_db": max(s11),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Input match, output tank and device sizes of the ledrx core at F0.")
    parser.add_argument("--f0", required=True)
    parser.add_argument("--table", default="build/tables/nmos_tt.npz")
    parser.add_argument("--out", default="build/size.json")
    args = parser.parse_args(argv)
    try:
        f0 = float(args.f0)
        result = solve(f0, args.table)
    except (ValueError, FileNotFoundError) as failure:
        print(f"size: {failure}", file=sys.stderr)
        return 2
    rows = [
        ("M1, M2", f"{UNITS} x ({tables.UNIT})"),
        ("ID1", f"{result['drain_current'] * 1e3:.2f} mA at VGS {result['vgs']:.3f} V"),
        ("gm1", f"{result['gm'] * 1e3:.1f} mS"),
        ("Cgs1, Cgd1", f"{result['cgs'] * 1e15:.0f} fF, {result['cgd'] * 1e15:.1f} fF"),
        ("Rg", f"{result['rg']:.2f} ohm"),
        ("Ct, Cex", f"{result['ct'] * 1e15:.0f} fF, {result['cex'] * 1e15:.0f} fF"),
        ("shunt at g", f"{result['c_shunt_gate'] * 1e15:.0f} fF (Miller {result['miller']:.2f})"),
        ("Ls, Lg", f"{result['ls'] * 1e9:.3f} nH, {result['lg'] * 1e9:.2f} nH"),
        ("Q_in", f"{result['q_in']:.2f} (network {result['q_in_network']:.2f})"),
        ("Ld, Cd", f"{LD * 1e9:.1f} nH, {result['cd'] * 1e15:.0f} fF (node {result['c_node'] * 1e15:.0f} fF)"),
        ("Rp", f"{result['rp']:.1f} ohm"),
        ("Av = 2 Q_in gm Rp", f"{result['av_ideal_db']:.1f} dB"),
        ("Av of the network", f"{result['av_network_db']:.1f} dB"),
        ("S11 worst in band", f"{result['s11_worst_db']:.1f} dB"),
    ]
    width = max(len(name) for name, _ in rows)
    print(f"F0 = {f0 / 1e9:.3f} GHz")
    for name, value in rows:
        print(f"{name:<{width}}  {value}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(result, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
