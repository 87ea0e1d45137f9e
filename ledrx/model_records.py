import argparse
import contextlib
import io
import json
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import compression, envelope, model
from .corners import configuration
from .runs import run_logged, sim_results

TONE_V = 6.325e-3                       # the wake bench's -40 dBm source, open-circuit peak

WAKE_CONTROL = """
.control
set num_threads=1
optran 1 1 1 1n 3u 1u
tran 10p 300n 0 10p
wrdata wake.txt v(en) v(mg)
.endc
.end
"""


def signoff_sim(config, benches, corners, cores, out, reuse=False):
    """Run benches through signoff sim, or read the log of an earlier run; figures by (bench, corner)."""
    log = Path(out).with_suffix(".log")
    if reuse:
        if not log.is_file():
            raise RuntimeError(f"no earlier run at {log}")
        text, code = log.read_text(), 0
    else:
        command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners),
                   "--samples", "0", "-j", str(cores), "--out", str(out)]
        done = run_logged(command, log)
        text, code = done.text, done.returncode
    results = sim_results(text, benches)
    missing = [f"{bench} at {corner}" for bench in benches for corner in corners
               if not isinstance(results.get((bench, corner)), dict)]
    if code != 0 or missing:
        raise RuntimeError(f"signoff sim failed ({', '.join(missing) or 'exit ' + str(code)})")
    return results


def post_arguments(config, bench):
    """The arguments of a bench's post step in the configuration, after the module's name."""
    for entry in tomllib.loads(Path(config).read_text())["bench"]:
        if entry["name"] == bench:
            words = shlex.split(entry["post"])
            return words[words.index("-m") + 2:]
    raise RuntimeError(f"{config} has no bench {bench}")


def wake_figures(path, columns):
    """Wake-up time after the en edge, tone gain, and the envelope in dB of gain against time."""
    time, signal = envelope.read(path, columns)
    start = envelope.edge_time(time, signal["en"])
    centre, level = envelope.envelope(time, signal["out"], model.F0)
    final, wake = envelope.settling(centre, level, start)
    gain = 20 * np.log10(np.maximum(level, 1e-12) / (TONE_V / 2))
    return wake * 1e9, 20 * np.log10(final / (TONE_V / 2)), (centre - start) * 1e9, gain


def compression_p1db(path, arguments):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        code = compression.main([*arguments, str(path)])
    figures = dict(line.split(" = ") for line in printed.getvalue().splitlines())
    if code != 0 or "ip1db_dbm" not in figures:
        raise RuntimeError(f"no P1dB from {path}")
    return float(figures["ip1db_dbm"])


def model_runs(fit_folder, folder, config):
    """The model's compression and wake runs at one corner, with the parameters fitted there."""
    folder.mkdir(parents=True, exist_ok=True)
    params = json.loads((fit_folder / "params.json").read_text())
    init = model.spice_init(folder, model.compile_model(folder))
    macro = model.ROOT / "circuits" / "ledrx.spice"
    include = folder / "macro_model.spice"
    include.write_text(model.model_cell(params) + model.coils_only(macro))
    head = f"ledrx model\n.include {fit_folder / 'header.spice'}\n"

    deck = (model.ROOT / "benches" / "compression.sp").read_text()
    control = deck[deck.index(".control"):]
    model.simulate(head + model.macro_netlist(model.ROOT / "benches" / "compression.sp", include) + "\n" + control,
                   folder, "compression", init)
    p1db = compression_p1db(folder / "compression.txt", post_arguments(config, "compression"))

    model.simulate(head + model.macro_netlist(model.ROOT / "benches" / "wake.sp", include) + WAKE_CONTROL,
                   folder, "wake", init)
    return p1db, wake_figures(folder / "wake.txt", ("en", "out"))


def record(config, corners, cores, out, reuse=False):
    out = out.resolve()
    fits = signoff_sim(config, ["model"], corners, cores, out / "fit", reuse)
    transistors = signoff_sim(config, ["compression", "wake"], corners, cores, out / "transistors", reuse)
    records = {"corners": {}}
    for corner in corners:
        fitted = fits[("model", corner)]
        p1db, (wake, gain, time_ns, level) = model_runs(out / "fit" / "spec" / "model" / corner,
                                                        out / "model" / corner, config)
        run = out / "transistors" / "spec" / "wake" / corner / "wake.txt"
        wake_t, gain_t, time_t, level_t = wake_figures(run, ("en", "out", "gate", "fast", "vcas"))
        records["corners"][corner] = {
            **{name: fitted[name][0] for name in ("av_db_model", "av_db_transistors", "av_error_db",
                                                   "nf_db_model", "nf_db_transistors")},
            "p1db_dbm_model": p1db, "p1db_dbm_transistors": transistors[("compression", corner)]["ip1db_dbm"][0],
            "wake_ns_model": wake, "wake_ns_transistors": wake_t,
            "gain_db_model": gain, "gain_db_transistors": gain_t}
        if corner == "tt":
            grid = np.arange(-10.0, 200.0, 0.5)
            records["envelope"] = {"t_ns": grid.tolist(), "model_db": np.interp(grid, time_ns, level).tolist(),
                                   "transistors_db": np.interp(grid, time_t, level_t).tolist()}
        records["corners"][corner]["params"] = json.loads(
            (out / "fit" / "spec" / "model" / corner / "params.json").read_text())
    return records


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def markdown(records):
    corners = list(records["corners"])
    lines = ["# Model record", "",
             f"Generated by ledrx/model_records.py in {records['run']}. The transistor "
             "figures come from the extracted ledrx_ic in the same benches, and the model's from the "
             "Verilog-A model fitted at each corner by the model bench.", "",
             "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    rows = [("Av, model (dB)", "av_db_model", 2), ("Av, transistors (dB)", "av_db_transistors", 2),
            ("Av error (dB)", "av_error_db", 3), ("NF, model (dB)", "nf_db_model", 2),
            ("NF, transistors (dB)", "nf_db_transistors", 2), ("P1dB, model (dBm)", "p1db_dbm_model", 1),
            ("P1dB, transistors (dBm)", "p1db_dbm_transistors", 1), ("Wake-up, model (ns)", "wake_ns_model", 1),
            ("Wake-up, transistors (ns)", "wake_ns_transistors", 1), ("Tone gain, model (dB)", "gain_db_model", 2),
            ("Tone gain, transistors (dB)", "gain_db_transistors", 2)]
    for label, key, digits in rows:
        lines.append(f"| {label} | " + " | ".join(f"{records['corners'][c][key]:.{digits}f}" for c in corners) + " |")
    lines += ["", "The fitted parameters:", "", "| Parameter | " + " | ".join(corners) + " |",
              "|---|" + "---|" * len(corners)]
    for name, (unit, scale) in model.UNITS.items():
        label = f"{name} ({unit})" if unit else name
        lines.append(f"| {label} | " + " | ".join(
            f"{records['corners'][c]['params'][name] * scale:.4g}" for c in corners) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the model at every corner and compare its P1dB "
                                     "and wake-up with the transistors'.")
    parser.add_argument("--config", default="signoff/ledrx.toml")
    parser.add_argument("--out", default="build/model")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--doc", default="doc/model.md")
    parser.add_argument("--reuse", action="store_true",
                        help="take the signoff runs already in --out, and rerun only the model")
    args = parser.parse_args(argv)
    try:
        _, corners = configuration(args.config)
        records = record(args.config, corners, args.cores, Path(args.out), args.reuse)
    except (RuntimeError, ValueError, OSError, KeyError, model.FitError) as failure:
        print(f"model_records: {failure}", file=sys.stderr)
        return 1
    records["run"] = f"`make model` on commit {commit()}"
    if args.reuse:
        records["run"] += ", which took the signoff runs that an earlier `make model` left in " + args.out
    Path(args.out, "records.json").write_text(json.dumps(records, indent=1) + "\n")
    Path(args.doc).write_text(markdown(records))
    print(markdown(records))
    return 0


if __name__ == "__main__":
    sys.exit(main())
