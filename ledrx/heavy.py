import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import sparams
from .model import FitError, ROOT, coils_only, macro_netlist, printed, simulate, spice_init
from .noise_figure import noise_figure_db, read as read_noise

# Magic supplies almost none of the device's own contact and metal capacitance that
# pre_layout=0 removes, so this view restores the kit's estimate on every MOS.
LIGHT = re.compile(r"\bpre_layout=0\b")
DECKS = ("ac", "sparams", "noise")


def heavy_netlist(netlist, folder):
    """A copy of the extracted netlist with pre_layout=1 on every MOS."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"no extracted netlist at {netlist}")
    text = netlist.read_text()
    devices = [line for line in text.splitlines() if re.match(r"\s*x\S*\s.*\bsg13_(lv|hv)_[np]mos\b", line, re.I)]
    if not devices:
        raise ValueError(f"{netlist} holds no MOS")
    light = [line for line in devices if LIGHT.search(line)]
    if len(light) != len(devices):
        raise ValueError(f"{len(devices) - len(light)} of {len(devices)} MOS in {netlist} lack pre_layout=0")
    heavy = Path(folder) / "heavy.spice"
    heavy.write_text(LIGHT.sub("pre_layout=1", text))
    return heavy, len(devices)


def run_decks(header, netlist, folder):
    """The ac, sparams and noise decks on the given ledrx_ic, each in a folder of its own."""
    folder = Path(folder)
    init = spice_init(folder)
    macro = folder / "macro.spice"
    macro.write_text(f".include {netlist}\n" + coils_only(ROOT / "circuits" / "ledrx.spice"))
    runs = {}
    for name in DECKS:
        run = folder / name
        run.mkdir(exist_ok=True)
        deck = f"ledrx {name}, heavy view\n.include {header}\n" + macro_netlist(ROOT / "benches" / f"{name}.sp", macro,
                                                                                   control=True)
        runs[name] = (run, simulate(deck, run, name, init))
    return runs


def figures(runs, temp_c):
    run, log = runs["ac"]
    result = {"av_db": printed(log, "av_db"), "f_peak_ghz": printed(log, "f_peak_ghz")}
    result.update({name: value for name, value in sparams.figures(sparams.read(runs["sparams"][0] / "ledrx.s2p")).items()
                   if name in ("s11_db", "k_min", "delta_max")})
    frequency, total, source = read_noise(runs["noise"][0] / "noise.txt")
    nf = noise_figure_db(total, source, temp_c)
    result["nf_db"] = float(np.max(nf))
    return result


def main(argv=None):
    argparse.ArgumentParser(description="The ac, sparams and noise benches on the extracted ledrx_ic "
                            "with pre_layout=1 restored on every MOS.").parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"heavy: {missing} is not set: the bench runs under signoff", file=sys.stderr)
        return 1
    try:
        heavy, count = heavy_netlist(netlist, folder)
        result = figures(run_decks(header, heavy, folder), temp_c)
    except (FitError, ValueError, FileNotFoundError) as failure:
        print(f"heavy: {failure}", file=sys.stderr)
        return 1
    print(f"heavy_mos = {count}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
