import argparse
import csv
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from . import compression, envelope, noise_figure, sparams  # noqa: E402
from .spice import load_columns  # noqa: E402

HEADER = ["row", "where", "value", "unit", "netlist"]
NETLIST_WORDS = ("schematic", "configured", "layout")
WHERE = re.compile(r"^(\w+)(?: sample (\d+))?((?: \w+=\S+)*)$")
COMMIT = re.compile(r"[0-9a-f]{7,40}(-dirty)?")
EXTRACTED = re.compile(r"^\* (\S+), extracted by ", re.MULTILINE)
MODEL_BENCH = "model"
PORTS = ["vdd", "vss", "en", "rfin", "rfout"]
F0 = 2.44e9
BAND = (2.40e9, 2.48e9)
SIZE_IN = (7.5, 5.0)
DPI = 80
DESENSE_OFFSET_UNIT = "MHz"

RECORD_KEYS = ("av_db_model", "av_db_transistors", "av_error_db", "nf_db_model", "nf_db_transistors",
               "p1db_dbm_model", "p1db_dbm_transistors", "wake_ns_model", "wake_ns_transistors")
ENVELOPE_KEYS = ("t_ns", "model_db", "transistors_db")
DESENSE_OFFSETS = ("3", "5", "10")

DESIGN = (
    "ledrx is a 2.44 GHz low-noise amplifier hard macro for a duty-cycled Bluetooth Low Energy receiver, "
    "on IHP SG13G2 with sg13_lv devices at 1.2 V. It is an inductively degenerated cascode with an "
    "off-chip gate coil, and it drives the gate of a common-source mixer transconductor. The on-chip cell "
    "ledrx_ic holds the constant-gm bias, the replica mirror, the core and the power-down logic, and the "
    "macro adds the lumped source and drain coils (Q = 10 at 2.44 GHz). A rising edge on en wakes it from "
    "power-down, with the bias and replica run ten times faster until the gate has reached its bias."
)

PINS = (
    ("vdd", "supply", "1.2 V, from 1.08 to 1.32 V"),
    ("vss", "supply", "Ground"),
    ("en", "input", "Enable, high to run, from logic at 1.08 to 1.32 V"),
    ("rfin", "input", "RF input from the 50 ohm source through the off-chip gate coil Lg. The match assumes an "
     "estimated 100 fF pad and no ESD device at rfin. With the kit's diodevdd_2kv and diodevss_2kv on rfin, "
     "the heavy view's S11 (README, Results) fails -8 dB at ss_cold"),
    ("rfout", "output", "Cascode drain, to the mixer transconductor's gate through its coupling capacitor"),
)

# What a row's figure assumes that its limit's wording leaves out
ROW_NOTES = {
    "wake": "with a -40 dBm tone at the source. With a -10 dBm tone present before en rises, the wake-up "
            "fails 150 ns at ss_cold",
}


class DatasheetError(Exception):
    pass


# CONFIGURATION

def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"no configuration at {path}")
    try:
        with path.open("rb") as stream:
            return tomllib.load(stream)
    except tomllib.TOMLDecodeError as failure:
        raise DatasheetError(f"{path} is not readable TOML: {failure}") from failure


def read_tables(path, root):
    """Lists of tables from a file and its includes, added up as signoff does, included ones first."""
    data = read_toml(path)
    include = data.get("include", [])
    merged = {"corner": [], "bench": [], "spec": []}
    for name in [include] if isinstance(include, str) else include:
        for table, entries in read_tables(Path(root) / name, root).items():
            merged[table] += entries
    for table in merged:
        merged[table] += data.get(table, [])
    return merged


def read_config(path, root):
    merged = read_tables(Path(path), root)
    corners = {corner["name"]: corner for corner in merged["corner"]}
    benches = {bench["name"]: bench for bench in merged["bench"]}
    specs = {spec["name"]: spec for spec in merged["spec"]}
    if not corners or not specs:
        raise DatasheetError(f"{path} and its includes hold no corners or no rows")
    return corners, benches, specs


def post_options(bench):
    """The --name value pairs of a bench's post command."""
    words = shlex.split(bench.get("post", ""))
    return {word: words[index + 1] for index, word in enumerate(words[:-1]) if word.startswith("--")}


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"≥ {low:g}"
    elif high is not None:
        text = f"≤ {high:g}"
    else:
        text = ""
    if spec.get("corners"):
        text += " at " + ", ".join(spec["corners"])
    return text + " (stretch)" * bool(spec.get("stretch"))


# SIGN-OFF RUNS

@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    corner: str
    sample: int | None
    conditions: str


@dataclass
class Run:
    folder: Path
    values: list
    commit: str
    report: dict | None = None

    @property
    def spec(self):
        return self.folder / "spec"

    @property
    def made_by(self):
        return f"{'signoff run' if self.report is not None else 'signoff sim'} on commit {self.commit}"


def read_values(path, corners, specs):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values.csv at {path}")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path} does not begin with the header {','.join(HEADER)}")
    values, seen = [], set()
    for number, fields in enumerate(lines[1:], start=2):
        place = f"{path}, line {number}"
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{place} has {len(fields)} fields, not {len(HEADER)}")
        row, where, text, unit, netlist = fields
        if row not in specs:
            raise DatasheetError(f"{place} names row '{row}', which the configuration does not hold")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{place} holds '{text}', which is no number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{place} holds a value that is not finite")
        match = WHERE.match(where)
        if not match or match.group(1) not in corners:
            raise DatasheetError(f"{place} names the place '{where}', which is no corner of the configuration")
        if unit != specs[row].get("unit", ""):
            raise DatasheetError(f"{place} gives row {row} the unit '{unit}', not '{specs[row].get('unit', '')}'")
        if netlist not in NETLIST_WORDS:
            raise DatasheetError(f"{place} names the netlist '{netlist}', not one of {', '.join(NETLIST_WORDS)}")
        if (row, where) in seen:
            raise DatasheetError(f"{place} repeats row {row} at {where}")
        seen.add((row, where))
        sample = int(match.group(2)) if match.group(2) else None
        values.append(Value(row, where, value, unit, netlist, match.group(1), sample, match.group(3).strip()))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except json.JSONDecodeError as failure:
        raise DatasheetError(f"{path} is not readable JSON: {failure}") from failure
    if not isinstance(report, dict) or "verdict" not in report or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path} has no verdict or no checks")
    return report


def read_commit(folder):
    """The commit that a run simulated, which `make check` writes beside signoff's report."""
    path = Path(folder) / "commit.txt"
    if not path.is_file():
        raise DatasheetError(f"no commit.txt in {folder}: write the simulated commit there "
                             "(git describe --always --dirty), as make check does")
    text = path.read_text().strip()
    if not COMMIT.fullmatch(text):
        raise DatasheetError(f"{path} holds '{text}', which is no commit")
    return text


def read_run(folder, corners, specs):
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv", corners, specs)
    report_path = folder / "report.json"
    report = read_report(report_path) if report_path.is_file() else None
    return Run(folder, values, read_commit(folder), report)


def run_folder(spec_folder, bench, where):
    return Path(spec_folder) / bench / re.sub(r"[^\w.+-]", "_", where)


def netlist_of(folder):
    """The netlist that signoff gave a run, read from its cells.spice."""
    cells = folder / "cells.spice"
    if not (folder / "run.log").is_file() or not cells.is_file():
        raise DatasheetError(f"no run.log or cells.spice in {folder}")
    extracted = sorted(set(EXTRACTED.findall(cells.read_text(errors="replace"))))
    return "extracted " + ", ".join(extracted) if extracted else "schematic"


def bench_of(spec):
    bench, dot, _ = spec.get("figure", "").partition(".")
    if not dot:
        raise DatasheetError(f"row {spec['name']} names no bench in its figure")
    return bench


def row_netlist(spec_folder, spec, values):
    bench = bench_of(spec)
    if bench == MODEL_BENCH:
        return "model"
    found = {netlist_of(run_folder(spec_folder, bench, value.where)) for value in values}
    if len(found) != 1:
        raise DatasheetError(f"row {spec['name']} ran on different netlists: {', '.join(sorted(found))}")
    return found.pop()


def report_status(report, row):
    if report is None:
        return None
    items = report["checks"].get("spec", {}).get("items", [])
    statuses = [item.get("status") for item in items if item.get("name") == row]
    return statuses[0] if statuses else "not judged"


# ELECTRICAL TABLE

@dataclass
class Line:
    spec: dict
    run: Run
    low: float
    typical: float | None
    high: float
    where: str
    netlist: str
    status: str | None = None


def describe_where(values, corners):
    names = list(dict.fromkeys(value.corner for value in values))
    if set(names) == set(corners):
        text = "every corner"
    else:
        text = ", ".join(name for name in corners if name in names)
    conditions = sorted({value.conditions for value in values if value.conditions})
    if conditions:
        text += ", " + " ".join(conditions)
    samples = [value for value in values if value.sample is not None]
    if samples:
        text += f", {len(samples)} samples"
    return text


def table_lines(runs, corners, specs):
    by_row = {}
    for run in runs:
        for value in run.values:
            owner = by_row.setdefault(value.row, (run, []))
            if owner[0] is not run:
                raise DatasheetError(f"row {value.row} is in both {owner[0].folder} and {run.folder}")
            owner[1].append(value)
    lines = []
    for name, spec in specs.items():
        if name not in by_row:
            continue
        run, values = by_row[name]
        numbers = [value.value for value in values]
        typical = [value.value for value in values if value.where == "tt"]
        lines.append(Line(spec, run, min(numbers), typical[0] if typical else None, max(numbers),
                          describe_where(values, corners), row_netlist(run.spec, spec, values),
                          report_status(run.report, name)))
    missing = [name for name in specs if name not in by_row]
    return lines, missing


def number(value):
    return "" if value is None else f"{value:.4g}"


def electrical_table(lines, judged):
    head = ["Figure", "Limit", "Min", "Typ (tt)", "Max", "Unit", "Where", "Run", "Netlist"]
    head += ["Sign-off"] * judged
    text = ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for line in lines:
        about = line.spec.get("about", line.spec["name"])
        if line.spec["name"] in ROW_NOTES:
            about += ", " + ROW_NOTES[line.spec["name"]]
        cells = [about.replace("|", "/"), limit_text(line.spec),
                 number(line.low), number(line.typical), number(line.high), line.spec.get("unit", ""),
                 line.where, f"`{line.run.folder}`", line.netlist]
        if judged:
            cells.append(line.status or "")
        text.append("| " + " | ".join(cells) + " |")
    return text


# BENCH OUTPUTS

def bench_folders(runs, bench, corners, data_file):
    """Run folders of a bench at the plain corners, from the first run that holds the bench."""
    for run in runs:
        if (run.spec / bench).is_dir():
            found = {name: run.spec / bench / name for name in corners if (run.spec / bench / name).is_dir()}
            if "tt" not in found:
                raise DatasheetError(f"{run.spec / bench} holds no run at tt")
            for folder in found.values():
                if not (folder / data_file).is_file():
                    raise DatasheetError(f"no {data_file} in {folder}")
            return run, found
    raise DatasheetError(f"no run of bench {bench} in {', '.join(str(run.folder) for run in runs)}")


def checked(loader, *arguments):
    try:
        return loader(*arguments)
    except (FileNotFoundError, ValueError) as failure:
        raise DatasheetError(str(failure)) from failure


def read_gain_sweeps(runs, corners):
    run, folders = bench_folders(runs, "ac", corners, "ac.txt")
    curves = {}
    for name, folder in folders.items():
        data = checked(load_columns, folder / "ac.txt", "gain sweep", 2)
        curves[name] = (data[:, 0], data[:, 1])
    return run, folders, curves


def read_reflections(runs, corners):
    run, folders = bench_folders(runs, "sparams", corners, "ledrx.s2p")
    curves = {}
    for name, folder in folders.items():
        network = checked(sparams.read, folder / "ledrx.s2p")
        curves[name] = (network.f, 20 * np.log10(np.abs(network.s[:, 0, 0])))
    return run, folders, curves


def read_noise(runs, corners):
    run, folders = bench_folders(runs, "noise", corners, "noise.txt")
    curves = {}
    for name, folder in folders.items():
        frequency, total, source = checked(noise_figure.read, folder / "noise.txt")
        nf = checked(noise_figure.noise_figure_db, total, source, float(corners[name]["temp"]))
        curves[name] = (frequency, nf)
    return run, folders, curves


def read_wake(runs, corners, benches):
    run, folders = bench_folders(runs, "wake", corners, "wake.txt")
    f0 = float(post_options(benches["wake"]).get("--f0", F0))
    curves = {}
    for name, folder in folders.items():
        time, signal = checked(envelope.read, folder / "wake.txt", ("en", "out", "gate", "fast", "vcas"))
        start = checked(envelope.edge_time, time, signal["en"])
        centre, env = checked(envelope.envelope, time, signal["out"], f0)
        final, wake = checked(envelope.settling, centre, env, start)
        curves[name] = ((centre - start) * 1e9, 20 * np.log10(np.maximum(env, 1e-30) / final), wake * 1e9)
    return run, folders, curves


def read_compression(runs, corners, benches):
    run, folders = bench_folders(runs, "compression", corners, "compression.txt")
    options = post_options(benches["compression"])
    try:
        start, step = float(options["--start-dbm"]), float(options["--step-db"])
        dwell, steps = float(options["--dwell"]), int(options["--steps"])
    except (KeyError, ValueError) as failure:
        raise DatasheetError(f"the compression bench's post command lacks its steps: {failure}") from None
    f0 = float(options.get("--f0", F0))
    power = start + step * np.arange(steps)
    curves = {}
    for name, folder in folders.items():
        time, signal = checked(envelope.read, folder / "compression.txt", ("out",))
        gain = checked(compression.step_gains, time, signal["out"], f0, power, dwell)
        curves[name] = (power, gain, checked(compression.input_p1db, power, gain))
    return run, folders, curves


def read_mismatch(path, corners, specs):
    path = Path(path)
    values = read_values(path, corners, specs)
    samples = [value for value in values if value.sample is not None and specs[value.row].get("figure") == "ac.av_db"]
    if len(samples) < 2:
        raise DatasheetError(f"{path} holds fewer than two mismatch samples of ac.av_db")
    if any(value.corner != "tt" for value in samples):
        raise DatasheetError(f"{path} holds mismatch samples of ac.av_db at corners other than tt")
    rows = {value.row for value in samples}
    netlist = row_netlist(path.parent, specs[samples[0].row], samples)
    return samples, netlist, rows


# MODEL RECORDS

def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where} is not a finite number")
    return float(value)


def series(value, where):
    if not isinstance(value, list) or len(value) < 2:
        raise DatasheetError(f"{where} is not a list of two numbers or more")
    return np.array([finite(item, f"{where}[{index}]") for index, item in enumerate(value)])


def key(mapping, name, where):
    if not isinstance(mapping, dict) or name not in mapping:
        raise DatasheetError(f"{where} has no key '{name}'")
    return mapping[name]


def corner_table(data, path, corners):
    table = key(data, "corners", path)
    if not isinstance(table, dict) or set(table) != set(corners):
        raise DatasheetError(f"{path} must hold exactly the corners {', '.join(corners)}")
    return table


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no model records at {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as failure:
        raise DatasheetError(f"{path} is not readable JSON: {failure}") from failure


def check_records(data, path, corners):
    run = key(data, "run", path)
    table = corner_table(data, path, corners)
    records = {name: {item: finite(key(table[name], item, f"{path} corner {name}"), f"{path} {name}.{item}")
                      for item in RECORD_KEYS} for name in corners}
    shape = key(data, "envelope", path)
    trace = {name: series(key(shape, name, f"{path} envelope"), f"{path} envelope.{name}") for name in ENVELOPE_KEYS}
    if len({len(values) for values in trace.values()}) != 1:
        raise DatasheetError(f"{path} envelope lists differ in length")
    return {"run": str(run), "corners": records, "envelope": trace}


def check_linearity(data, path, corners):
    run = key(data, "run", path)
    table = corner_table(data, path, corners)
    records = {}
    for name in corners:
        where = f"{path} corner {name}"
        entry = table[name]
        desense = key(entry, "desense", where)
        curves = {}
        for offset in DESENSE_OFFSETS:
            curve = key(desense, offset, f"{where} desense")
            blocker = series(key(curve, "blocker_dbm", f"{where} desense {offset}"), f"{where} desense {offset} blocker_dbm")
            gain = series(key(curve, "gain_db", f"{where} desense {offset}"), f"{where} desense {offset} gain_db")
            if len(blocker) != len(gain):
                raise DatasheetError(f"{where} desense {offset} has {len(blocker)} blocker levels and {len(gain)} gains")
            curves[offset] = (blocker, gain)
        b1db = key(entry, "b1db_dbm", where)
        records[name] = {"iip3_dbm": finite(key(entry, "iip3_dbm", where), f"{where} iip3_dbm"),
                         "desense": curves,
                         "b1db_dbm": {offset: finite(key(b1db, offset, f"{where} b1db_dbm"), f"{where} b1db_dbm {offset}")
                                      for offset in DESENSE_OFFSETS}}
    check = key(data, "transistor_check", path)
    return {"run": str(run), "corners": records, "transistor_check": str(check)}


# PLOTS

def corner_styles(corners):
    colours = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    return {name: {"color": "black" if name == "tt" else colours[index % len(colours)],
                   "linewidth": 2.0 if name == "tt" else 1.2}
            for index, name in enumerate(corners)}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)


def plot_s11_av(path, reflections, gains, styles, s11_max, av_min):
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=SIZE_IN)
    low = min(frequency.min() for frequency, _ in gains.values())
    high = max(frequency.max() for frequency, _ in gains.values())
    for name, (frequency, s11) in reflections.items():
        inside = (frequency >= low) & (frequency <= high)
        top.plot(frequency[inside] / 1e9, s11[inside], label=name, **styles[name])
    for name, (frequency, av) in gains.items():
        bottom.plot(frequency / 1e9, av, label=name, **styles[name])
    for axis, limit, label in ((top, s11_max, "S11 (dB)"), (bottom, av_min, "Av (dB)")):
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
        if limit is not None:
            axis.axhline(limit, color="0.3", linestyle="--", linewidth=1)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    top.legend(fontsize=8, ncol=5)
    bottom.set_xlabel("Frequency (GHz)")
    bottom.set_xlim(low / 1e9, high / 1e9)
    save(figure, path)


def plot_nf(path, curves, styles, nf_max):
    figure, axis = pyplot.subplots(figsize=SIZE_IN)
    for name, (frequency, nf) in curves.items():
        axis.plot(frequency / 1e9, nf, marker="o", markersize=3, label=name, **styles[name])
    if nf_max is not None:
        axis.axhline(nf_max, color="0.3", linestyle="--", linewidth=1)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.set_ylim(0, None)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


def plot_wake(path, curves, styles, wake_max):
    figure, axis = pyplot.subplots(figsize=SIZE_IN)
    for name, (time_ns, level_db, wake_ns) in curves.items():
        axis.plot(time_ns, level_db, label=f"{name}, {wake_ns:.1f} ns", **styles[name])
    for level in (-1, 1):
        axis.axhline(level, color="0.5", linestyle=":", linewidth=1)
    if wake_max is not None:
        axis.axvline(wake_max, color="0.3", linestyle="--", linewidth=1)
    axis.axvline(0, color="0.5", linewidth=1)
    axis.set_ylim(-20, 3)
    axis.set_xlabel("Time after the en edge (ns)")
    axis.set_ylabel("Output tone envelope over its final level (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


def plot_compression(path, curves, styles):
    figure, axis = pyplot.subplots(figsize=SIZE_IN)
    for name, (power, gain, p1db) in curves.items():
        axis.plot(power, gain, marker="o", markersize=3, label=f"{name}, P1dB {p1db:.1f} dBm", **styles[name])
        axis.plot([p1db], [np.interp(p1db, power, gain)], marker="x", markersize=9, color=styles[name]["color"])
    axis.set_xlabel("Available input power (dBm)")
    axis.set_ylabel("Av (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


def plot_histogram(path, values):
    figure, axis = pyplot.subplots(figsize=SIZE_IN)
    axis.hist(values, bins=20, color="0.6", edgecolor="black", linewidth=0.5)
    axis.axvline(np.mean(values), color="black", linewidth=1.5)
    axis.set_xlabel("Av at 2.44 GHz (dB)")
    axis.set_ylabel("Samples")
    axis.grid(True, linewidth=0.3, axis="y")
    save(figure, path)


def plot_desense(path, curves):
    figure, axis = pyplot.subplots(figsize=SIZE_IN)
    for offset, (blocker, gain) in curves.items():
        axis.plot(blocker, gain, marker="o", markersize=3, label=f"blocker {offset} {DESENSE_OFFSET_UNIT} away")
    axis.set_xlabel("Blocker power (dBm)")
    axis.set_ylabel("Av of the wanted tone (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


# DOCUMENT

def commit(root):
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"git rev-parse failed in {root}: {done.stderr.strip()}")
    return done.stdout.strip()


def check_ports(macro):
    path = Path(macro)
    if not path.is_file():
        raise DatasheetError(f"no macro netlist at {path}")
    match = re.search(r"^\.subckt\s+ledrx\s+(.*)$", path.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match or match.group(1).split() != PORTS:
        raise DatasheetError(f"{path} does not define ledrx with the ports {' '.join(PORTS)}")


def check_picture(path):
    path = Path(path)
    if not path.is_file() or path.read_bytes()[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"no PNG picture of the drawn cell at {path}")


def corner_list(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def source(run, folders):
    """Which run made a plot, at which corners and on which netlist."""
    netlists = " and ".join(sorted({netlist_of(folder) for folder in folders.values()}))
    return f"`{run.folder}` ({run.made_by}) at {corner_list(folders)}, on the {netlists}"


def both_from(s11, av):
    if s11 == av:
        return f"Both come from {s11}."
    return f"S11 comes from {s11}, and Av from {av}."


def link(target, document):
    return os.path.relpath(Path(target).resolve(), Path(document).resolve().parent)


def model_sections(records, linearity, corners, desense_png, document):
    text = ["## Model records", "",
            f"Every figure in this section comes from the Verilog-A model of ledrx_ic, with the transistor "
            f"figures beside it where the record holds them. The records name their run as \"{records['run']}\".", ""]
    head = ["Corner", "Av model (dB)", "Av transistors (dB)", "Av error (dB)", "NF model (dB)",
            "NF transistors (dB)", "P1dB model (dBm)", "P1dB transistors (dBm)", "Wake model (ns)",
            "Wake transistors (ns)"]
    text += ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for name in corners:
        entry = records["corners"][name]
        text.append("| " + " | ".join([name] + [number(entry[item]) for item in RECORD_KEYS]) + " |")
    text += ["", f"The linearity records come from the model alone, and name their run as \"{linearity['run']}\".", ""]
    head = ["Corner", "IIP3 (dBm)"] + [f"B1dB at {offset} {DESENSE_OFFSET_UNIT} (dBm)" for offset in DESENSE_OFFSETS]
    text += ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for name in corners:
        entry = linearity["corners"][name]
        cells = [name, number(entry["iip3_dbm"])] + [number(entry["b1db_dbm"][offset]) for offset in DESENSE_OFFSETS]
        text.append("| " + " | ".join(cells) + " |")
    text += ["", f"Their transistor check reads \"{linearity['transistor_check']}\".", "",
             f"![Desensitisation at tt]({link(desense_png, document)})", "",
             "The gain of a small wanted tone against the blocker's power at tt, from the model's linearity records.", ""]
    return text


def write_document(path, sections):
    Path(path).write_text("\n".join(sections).rstrip() + "\n")


def build(args):
    root = Path(args.root)
    corners, benches, specs = read_config(Path(args.config), root)
    check_ports(args.macro)
    check_picture(args.picture)
    runs = [read_run(folder, corners, specs) for folder in args.run]
    lines, missing = table_lines(runs, corners, specs)

    # bench outputs
    ac_run, ac_folders, gains = read_gain_sweeps(runs, corners)
    sp_run, sp_folders, reflections = read_reflections(runs, corners)
    nf_run, nf_folders, noise = read_noise(runs, corners)
    wake_run, wake_folders, wakes = read_wake(runs, corners, benches)
    p1_run, p1_folders, compressions = read_compression(runs, corners, benches)
    samples, mc_netlist, mc_rows = read_mismatch(args.mc, corners, specs)

    # model records
    if args.without_model:
        records = linearity = None
    else:
        records = check_records(read_json(args.records), args.records, corners)
        linearity = check_linearity(read_json(args.linearity), args.linearity, corners)
    revision = commit(root)

    # plots
    plots = Path(args.plots)
    plots.mkdir(parents=True, exist_ok=True)
    styles = corner_styles(corners)
    files = {name: plots / f"{name}.png" for name in ("s11_av", "nf", "wake", "compression", "mismatch", "desense")}
    plot_s11_av(files["s11_av"], reflections, gains, styles, specs.get("s11", {}).get("max"),
                specs.get("av", {}).get("min"))
    plot_nf(files["nf"], noise, styles, specs.get("nf", {}).get("max"))
    plot_wake(files["wake"], wakes, styles, specs.get("wake", {}).get("max"))
    plot_compression(files["compression"], compressions, styles)
    gains_mc = np.array([value.value for value in samples])
    plot_histogram(files["mismatch"], gains_mc)
    if linearity is not None:
        plot_desense(files["desense"], linearity["corners"]["tt"]["desense"])

    # document
    document = Path(args.out)
    judged = any(run.report is not None for run in runs)
    text = ["# ledrx datasheet", "",
            f"Generated by `make datasheet` from ledrx/datasheet.py at commit {revision}.", "",
            DESIGN, "", "## Pins", "", "| Pin | Type | Function |", "|---|---|---|"]
    text += [f"| {pin} | {kind} | {words} |" for pin, kind, words in PINS]
    text += ["", "## Electrical characteristics", "",
             f"Every figure below was simulated by signoff from {args.config}. Min and max are taken over "
             "every value that the run gave the row, and typ is the value at tt (1.2 V, 27 C). "
             f"The file was generated at commit {revision} from the runs in the first table.", "",
             "| Run | Made by | Verdict |", "|---|---|---|"]
    for run in runs:
        verdict = run.report["verdict"] if run.report is not None else "none, as signoff sim judges nothing"
        text.append(f"| `{run.folder}` | {run.made_by} | {verdict} |")
    text += [""] + electrical_table(lines, judged) + [""]
    if missing:
        text += [f"These rows have no value in the runs above: {', '.join(missing)}.", ""]
    text += ["The netlist column is read from each run's cells.spice. values.csv says schematic for the macro "
             "benches even where ledrx_ic is extracted, because the kit's enable buffer in the fixture has "
             "no layout.", "",
             "## Plots", "",
             "### S11 and gain", "", f"![S11 and Av]({link(files['s11_av'], document)})", "",
             "S11 (top) and Av from the source's available voltage to the mixer gate (bottom), with the "
             "2.40 to 2.48 GHz band shaded and the limits dashed. " + both_from(source(sp_run, sp_folders), source(ac_run, ac_folders)),
             "", "### Noise figure", "", f"![NF]({link(files['nf'], document)})", "",
             f"NF with the source at 290 K, from .noise, by {source(nf_run, nf_folders)}.", "",
             "### Wake-up", "", f"![Wake-up envelope]({link(files['wake'], document)})", "",
             "The envelope of a -40 dBm tone at the output after en rises, over its final level, with the "
             f"1 dB band dotted and the limit dashed, from {source(wake_run, wake_folders)}.", "",
             "### Compression", "", f"![Compression]({link(files['compression'], document)})", "",
             "Av against the available power of a tone stepped by the compression bench, with the input "
             f"P1dB marked, from {source(p1_run, p1_folders)}.", "",
             "### Mismatch", "", f"![Mismatch of Av]({link(files['mismatch'], document)})", "",
             f"{len(gains_mc)} mismatch samples of Av at tt (row {', '.join(sorted(mc_rows))}) from `{args.mc}`, "
             f"on the {mc_netlist}. The mean is {np.mean(gains_mc):.2f} dB, sigma "
             f"{np.std(gains_mc, ddof=1):.3f} dB and the least sample {np.min(gains_mc):.2f} dB.", "",
             "### The drawn cell", "", f"![ledrx_ic]({link(args.picture, document)})", "",
             f"The layout of ledrx_ic as drawn by layout/ledrx_ic.py, from `{args.picture}`.", ""]
    if records is None:
        text += ["## Model records", "", "The Verilog-A model and its records are not built yet, so this "
                 "datasheet was generated with --without-model.", ""]
    else:
        text += model_sections(records, linearity, corners, files["desense"], document)
    write_document(document, text)
    return document


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write doc/datasheet.md and its plots from a sign-off run, make mc and the model's records.")
    parser.add_argument("--root", default=".", help="the project's root, where git and the includes are read")
    parser.add_argument("--config", default="signoff/ledrx.toml")
    parser.add_argument("--run", nargs="+", default=["build/signoff/ledrx"],
                        help="output folders of signoff run or signoff sim, each with spec/values.csv")
    parser.add_argument("--mc", default="build/mc/spec/values.csv")
    parser.add_argument("--records", default="build/model/records.json")
    parser.add_argument("--linearity", default="build/model/linearity.json")
    parser.add_argument("--without-model", action="store_true",
                        help="say in the datasheet that the model is not built, in place of its records")
    parser.add_argument("--picture", default="doc/ledrx_ic.png")
    parser.add_argument("--macro", default="circuits/ledrx.spice")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/datasheet")
    args = parser.parse_args(argv)
    try:
        document = build(args)
    except DatasheetError as failure:
        print(f"datasheet: {failure}", file=sys.stderr)
        return 1
    print(f"wrote {document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
