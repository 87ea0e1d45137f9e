import argparse
import sys
from pathlib import Path

import numpy as np

from . import spice

UNIT = "w=4u l=0.13u ng=2 rfmode=1"          # M1 and M2 unit instance
UNIT_WIDTH = 4e-6
MIXER = "w=40u l=0.13u ng=8"                   # mixer transconductor of the next stage
F_TEST = 1e9
COLUMNS = ("vgs", "id", "gm", "gds", "cgg", "cgd", "cdd", "rg")


def deck(vds_list, vgs_list, corner="tt"):
    lines = ["* unit device sweep",
             f".lib {spice.model_lib('cornerMOSlv.lib')} mos_{corner}",
             "vd d 0 dc 0.3 ac 0",
             "vg g 0 dc 0.5 ac 1",
             f"xunit d g 0 0 sg13_lv_nmos {UNIT}",
             "vmd md 0 dc 0.6",
             "vmg mg 0 dc 0.45 ac 0",
             f"xmixer md mg 0 0 sg13_lv_nmos {MIXER}",
             ".control",
             "set num_threads=1",
             f"let w0 = 2*pi*{F_TEST}"]
    for vds in vds_list:
        for vgs in vgs_list:
            lines += [f"alter vd dc={vds}", f"alter vg dc={vgs}",
                      "alter vg acmag=1", "alter vd acmag=0",
                      f"ac lin 1 {F_TEST} {F_TEST}",
                      "let y11 = -i(vg)",
                      "let y21 = -i(vd)",
                      "let cgg = imag(y11)/(2*pi*frequency)",
                      "let gm = real(y21)",
                      "let rg = real(1/y11)",
                      "alter vg acmag=0", "alter vd acmag=1",
                      f"ac lin 1 {F_TEST} {F_TEST}",
                      "let y12 = -i(vg)",
                      "let y22 = -i(vd)",
                      "let cgd = -imag(y12)/(2*pi*frequency)",
                      "let cdd = imag(y22)/(2*pi*frequency)",
                      "let gds = real(y22)",
                      "op",
                      "let id = -i(vd)",
                      f"echo point {vds} {vgs} $&id $&ac{{n}}.gm $&gds $&ac{{m}}.cgg "
                      "$&cgd $&cdd $&ac{m}.rg"]
    lines += ["alter vmg acmag=1", f"ac lin 1 {F_TEST} {F_TEST}",
              "let cmix = imag(-i(vmg))/(2*pi*frequency)",
              "echo mixer_cgg = $&cmix", ".endc", ".end"]
    return lines


def sweep(folder, corner="tt"):
    vds_list = (0.3, 0.8)
    vgs_list = np.round(np.arange(0.30, 1.001, 0.02), 3)
    text = "\n".join(deck(vds_list, vgs_list, corner))
    # ngspice names ac plots ac1, ac2, ... in order; each point makes two
    count = 0
    out = []
    for line in text.splitlines():
        if line.startswith("echo point"):
            count += 2
            line = line.replace("{n}", str(count - 1)).replace("{m}", str(count - 1))
            line = line.replace("$&gds", f"$&ac{count}.gds").replace("$&cgd", f"$&ac{count}.cgd")
            line = line.replace("$&cdd", f"$&ac{count}.cdd")
        out.append(line)
    log = spice.run("\n".join(out) + "\n", folder)
    rows = {vds: [] for vds in vds_list}
    mixer = None
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["point"]:
            numbers = [float(value) for value in fields[1:]]
            if len(numbers) != 2 + len(COLUMNS) - 1:
                raise spice.SpiceError(f"garbled table line: {line}")
            rows[numbers[0]].append(numbers[1:])
        elif line.startswith("mixer_cgg"):
            mixer = float(line.split("=")[1])
    if mixer is None or any(len(rows[vds]) != len(vgs_list) for vds in vds_list):
        raise spice.SpiceError("the sweep printed fewer points than it ran")
    return {vds: np.array(rows[vds]) for vds in vds_list}, mixer


def save(path, tables, mixer):
    arrays = {f"vds{int(round(vds * 1000))}": table for vds, table in tables.items()}
    np.savez(path, columns=np.array(COLUMNS), unit_width=UNIT_WIDTH, mixer_cgg=mixer, **arrays)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no device table at {path}; run 'make tables' first")
    data = np.load(path)
    if list(data["columns"]) != list(COLUMNS):
        raise ValueError(f"{path} has other columns than {COLUMNS}")
    return data


def interpolate(table, column, at_column, value):
    index = COLUMNS.index
    x = table[:, index(at_column)]
    y = table[:, index(column)]
    order = np.argsort(x)
    if not x.min() <= value <= x.max():
        raise ValueError(f"{at_column} = {value:g} is outside the table ({x.min():g} to {x.max():g})")
    return float(np.interp(value, x[order], y[order]))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="gm/ID, fT and capacitance tables of the RF unit device, swept in ngspice.")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        tables, mixer = sweep(out / f"run_{args.corner}", args.corner)
    except spice.SpiceError as failure:
        print(f"tables: {failure}", file=sys.stderr)
        return 1
    save(out / f"nmos_{args.corner}.npz", tables, mixer)
    table = tables[0.3]
    print(f"unit {UNIT}, VDS 0.3 V, {args.corner}")
    print(f"{'VGS':>6} {'ID uA':>8} {'gm/ID':>7} {'fT GHz':>7} {'Cgg fF':>7} {'Rg ohm':>7}")
    for vgs, current, gm, gds, cgg, cgd, cdd, rg in table[::3]:
        ratio = gm / current if current > 0 else 0.0
        print(f"{vgs:6.2f} {current * 1e6:8.1f} {ratio:7.2f} {gm / (2 * np.pi * cgg) / 1e9:7.1f} "
              f"{cgg * 1e15:7.2f} {rg:7.1f}")
    gate = interpolate(table, "rg", "vgs", 0.65)
    print(f"gate resistance of one rfmode=1 unit at VGS 0.65 V: {gate:.1f} ohm")
    print(f"mixer input capacitance at 0.45 V: {mixer * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
