import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from . import spice
from .runs import SPICE_ERROR, folder_figures, run_logged, sim_results

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ("bias", "replica", "pd", "ac", "wake", "headroom")
LOW, HIGH = 1.08, 1.32


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: float
    vdd: float
    passives: str
    corner: str = ""            # locked corner that signoff sim moves with --at; empty for own runs

    @property
    def vdig(self):
        """The enable driver's supply sits at the other end of its range, as in the limits' corners."""
        return HIGH if self.vdd == LOW else LOW


CROSSINGS = (
    Crossing("ss_cold_1v32", "ss", -40, HIGH, "wcs", corner="ss_cold"),
    Crossing("ff_hot_1v08", "ff", 85, LOW, "bcs", corner="ff_hot"),
    Crossing("ff_cold_wcs", "ff", -40, HIGH, "wcs"),
    Crossing("ff_hot_wcs", "ff", 85, HIGH, "wcs"),
    Crossing("ss_cold_bcs", "ss", -40, LOW, "bcs"),
    Crossing("ss_hot_bcs", "ss", 85, LOW, "bcs"),
)

# DECK EDITS FOR OWN RUNS
CORNER_LIBS = {"cornerMOSlv.lib": "mos_{process}", "cornerRES.lib": "res_{passives}",
               "cornerCAP.lib": "cap_{passives}"}
LIB = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\.param\s+(vdd|vdig)\s*=\s*\S+\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^(\.include\s+)([^$/\s]\S*)\s*$", re.IGNORECASE)


def crossing_deck(text, crossing, root=ROOT):
    """The deck at a crossing: corner libraries, temperature, vdd and vdig replaced, project includes rooted."""
    lines = text.splitlines()
    title, body = lines[0], lines[1:]
    out = [title, f".temp {crossing.temp:g}"]
    found = set()
    for line in body:
        lib, param, include = LIB.match(line), PARAM.match(line), INCLUDE.match(line)
        if lib:
            library = Path(lib.group(1)).name
            if library not in CORNER_LIBS:
                raise ValueError(f"the deck uses {library}, which no crossing sets")
            section = CORNER_LIBS[library].format(process=crossing.process, passives=crossing.passives)
            out.append(f".lib {library} {section}")
            if library == "cornerCAP.lib":
                out.append(f".lib cornerHBT.lib hbt_{crossing.passives}")
        elif param:
            name = param.group(1).lower()
            found.add(name)
            out.append(f".param {name}={getattr(crossing, name):g}")
        elif include:
            out.append(f"{include.group(1)}{root / include.group(2)}")
        elif re.match(r"^\.temp\b", line, re.IGNORECASE):
            continue
        else:
            out.append(line)
    if "cornerMOSlv.lib" not in text:
        raise ValueError("the deck names no MOS corner library")
    for name in ("vdd", "vdig"):
        if name not in found:
            out.insert(2, f".param {name}={getattr(crossing, name):g}")
    return "\n".join(out) + "\n"


def posts(config):
    settings = tomllib.loads(Path(config).read_text())
    return {bench["name"]: bench.get("post", "") for bench in settings.get("bench", [])}


def own_run(crossing, bench, folder, post):
    """ngspice on the edited deck in its own folder, then the bench's post step as signoff runs it."""
    deck = crossing_deck((ROOT / "benches" / f"{bench}.sp").read_text(), crossing)
    try:
        spice.run(deck, folder, timeout_s=None)
    except spice.SpiceError:
        log = folder / "run.log"
        errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
                  if SPICE_ERROR.match(line)] if log.is_file() else []
        raise ValueError(f"ngspice: {'; '.join(errors[:2]) or 'failed'}; see {log}") from None
    if post:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=crossing.name,
                           SIGNOFF_PROCESS=crossing.process, SIGNOFF_TEMP=f"{crossing.temp:g}",
                           SIGNOFF_VDD=f"{crossing.vdd:g}", SIGNOFF_VDIG=f"{crossing.vdig:g}")
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise ValueError(f"the post step exited with {done.returncode}, see {folder / 'post.log'}")
    return folder_figures(folder)


def signoff_run(crossing, bench, folder, config):
    """signoff sim at the locked corner with vdd (and vdig, where the deck uses it) moved."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    at = ["--at", f"vdd={crossing.vdd:g}"]
    if re.search(r"\{[^}]*\bvdig\b", deck):
        at += ["--at", f"vdig={crossing.vdig:g}"]
    command = ["signoff", "sim", config, bench, "--corner", crossing.corner, *at,
               "--samples", "0", "-j", "1", "--out", str(folder)]
    output = run_logged(command, folder.with_suffix(".log"), echo=False, cwd=ROOT)
    results = [result for (name, _), result in sim_results(output.text, {bench}).items() if name == bench]
    if output.returncode != 0 or len(results) != 1 or isinstance(results[0], str):
        last = (output.text.strip().splitlines() or [f"exit {output.returncode}"])[-1]
        raise ValueError(f"signoff sim: {results[0] if len(results) == 1 else last}")
    return results[0]


def measure(crossing, bench, out, config, post):
    """Figures of one bench at one crossing, or the reason it gave none."""
    folder = out / crossing.name / bench
    if not (ROOT / "benches" / f"{bench}.sp").is_file():
        return f"no deck benches/{bench}.sp"
    try:
        if crossing.corner:
            figures = signoff_run(crossing, bench, folder, config)
        else:
            figures = own_run(crossing, bench, folder, post)
    except (OSError, ValueError, spice.SpiceError) as failure:
        return str(failure)
    if not figures:
        return "printed no figure"
    return figures


def circuits_state():
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", "circuits"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits"], cwd=ROOT,
                             capture_output=True, text=True).stdout.rstrip()
    return commit or "unknown", changed


def record(results, benches, command, started, state, extracted):
    commit, changed = state
    names = [crossing.name for crossing in CROSSINGS]
    failures = [f"- {bench} at {crossing}: {result}" for (crossing, bench), result in results.items()
                if isinstance(result, str)]
    lines = ["# Crossings", "",
             "The corners of the limits pair slow MOS with a low supply and wcs passives, and fast MOS "
             "with a high supply and bcs passives. The crossings below are the other ends of the "
             "specification's ranges. We run each block's shortest bench (bias, replica, pd), the macro's "
             "ac and wake benches and the headroom bench there once, outside CI. The block benches and "
             "the headroom bench instantiate the leaves' schematics. The ac and wake benches use "
             "ledrx_ic's schematic at the crossings run in their own folders, and at the two run by "
             "signoff sim they use "
             + ("its extracted netlist, build/extracted/ledrx_ic.spice, which existed for this run."
                if extracted else "its schematic too, because build/extracted/ledrx_ic.spice did not "
                "exist for this run."), "",
             "| Crossing | MOS | Temperature | vdd | vdig | res, cap, hbt | Run by |",
             "|---|---|---|---|---|---|---|"]
    for crossing in CROSSINGS:
        runner = f"signoff sim, {crossing.corner} with --at" if crossing.corner else "ngspice, own folder"
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.temp:g} C | {crossing.vdd:g} V "
                     f"| {crossing.vdig:g} V | {crossing.passives} | {runner} |")
    lines += ["", "signoff cannot express a passive corner apart from its MOS corner, so those crossings "
              "run the decks with ngspice in build/crossings/, with the corner libraries, the temperature, "
              "vdd and vdig replaced and the kit's .spiceinit copied into each folder. The bench's post step "
              "then runs on its output. No deck holds an HBT, so the hbt library is named but acts on "
              "nothing.", ""]
    lines += ["## Failures", ""]
    lines += failures or ["Every bench printed its figures at every crossing."]
    lines += ["", "## Figures", "",
              "| Bench | Figure | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for bench in benches:
        figure_names = []
        for crossing in names:
            result = results[(crossing, bench)]
            if not isinstance(result, str):
                figure_names += [name for name in result if name not in figure_names]
        for name in figure_names or ["(none)"]:
            cells = []
            for crossing in names:
                result = results[(crossing, bench)]
                if isinstance(result, str):
                    cells.append("failed")
                else:
                    cells.append(" / ".join(f"{value:.5g}" for value in result.get(name, [])) or "not printed")
            lines.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    paths = [line[3:] for line in changed.splitlines()]
    state_words = f"with uncommitted changes in {', '.join(paths)}" if paths else "with no uncommitted changes"
    lines += ["", "## Run", "",
              f"Made by `{command}` on {started:%Y-%m-%d} (started {started:%H:%M} UTC), on circuits/ at "
              f"commit {commit}, {state_words}. The folders of each run are in build/crossings/.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block, ac, wake and headroom benches at the crossings.")
    parser.add_argument("--config", default="signoff/ledrx.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    started = datetime.now(timezone.utc)
    state = circuits_state()
    extracted = (ROOT / "build/extracted/ledrx_ic.spice").is_file()
    out = (ROOT / args.out).resolve()
    try:
        post = posts(ROOT / args.config)
    except (OSError, tomllib.TOMLDecodeError) as failure:
        print(f"crossings: {failure}", file=sys.stderr)
        return 1

    # longest benches first, so two workers finish together
    jobs = sorted(((crossing, bench) for crossing in CROSSINGS for bench in BENCHES),
                  key=lambda job: job[1] != "wake")
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = {(crossing.name, bench): pool.submit(measure, crossing, bench, out, args.config,
                                                       post.get(bench, ""))
                   for crossing, bench in jobs}
        results = {}
        for crossing in CROSSINGS:
            for bench in BENCHES:
                result = futures[(crossing.name, bench)].result()
                results[(crossing.name, bench)] = result
                print(f"{bench} at {crossing.name}: {'failed, ' + result if isinstance(result, str) else 'done'}",
                      flush=True)

    command = "make crossings"
    text = record(results, BENCHES, command, started, state, extracted)
    (ROOT / args.doc).write_text(text)
    print(text)
    return 1 if any(isinstance(result, str) for result in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
