import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import model
from .compression import open_circuit_amplitude
from .corners import configuration
from .envelope import read
from .model_records import commit

AC_BENCH = model.ROOT / "benches" / "ac.sp"
SOURCE_LINE = re.compile(r"^vsrc\s+vsrc\s+0\s+dc\s+0\s+ac\s+1\s*$", re.I | re.M)

# TONES
WANTED = 2.440e9
SECOND = 2.441e9
PRODUCTS = (2 * WANTED - SECOND, 2 * SECOND - WANTED)
TWO_TONE_DBM = (-30.0, -25.0, -20.0)
OFFSETS_MHZ = (3, 5, 10)
WANTED_DBM = -60.0
BLOCKER_DBM = tuple(float(power) for power in np.arange(-20.0, 0.5, 2.0))
DESENSE_DB = 1.0

# TIME AXIS
# At 20 ps ngspice's error control varied the step and the model's products moved by 2.5 dB, so
# every run that gives a figure must hold the step at MAX_STEP. Strong blockers make ngspice cut
# the step, and those sweep points are only recorded.
MAX_STEP = 5e-12
SETTLE = 0.5e-6
SHORTEST_WINDOW = 100e-9
SAMPLES_PER_PERIOD = 32
STEADY_FRACTION = 0.99

# LIMITS OF A GOOD READING
SLOPE_TOLERANCE = 0.3
FUNDAMENTAL_SLOPE_TOLERANCE = 0.1
DRIFT_DB = 0.1
KNOWN_IIP3_DB = 0.1
KNOWN_LEVEL_DB = 0.2
KNOWN_DESENSE_DB = 0.2

# KNOWN-ANSWER CHAIN
# A tank, a cubic transconductor and a second tank, both tuned to WANTED
CHAIN_IN = (2e-9, 200.0)                        # L, parallel R
CHAIN_OUT = (3e-9, 300.0)
CHAIN_G1 = 20e-3
CHAIN_G3 = -0.2                                 # A/V^3

# TRANSISTOR CHECK
PIECE = 20e-9
BUDGET_S = 300.0
CHECK_DBM = -25.0


class LinearityError(RuntimeError):
    pass


# READING A RECORD

def window_length(frequencies):
    """A whole number of periods of every tone, the common period repeated to SHORTEST_WINDOW at least."""
    hertz = [round(frequency) for frequency in frequencies]
    if not hertz or any(value <= 0 or abs(value - frequency) > 1e-3 for value, frequency in zip(hertz, frequencies)):
        raise ValueError(f"the tones {frequencies} are not whole positive hertz")
    period = 1.0 / math.gcd(*hertz)
    return period * math.ceil(SHORTEST_WINDOW / period - 1e-9)


def levels(time, value, frequencies, start, length):
    """Peak amplitude of each frequency over [start, start + length), from a spline on a uniform grid."""
    if start < time[0] or start + length > time[-1] * (1 + 1e-12):
        raise ValueError(f"the window {start:g} to {start + length:g} s lies outside the record")
    count = math.ceil(length * SAMPLES_PER_PERIOD * max(frequencies))
    grid = start + length * np.arange(count) / count
    near = (time >= start - 1e-9) & (time <= start + length + 1e-9)
    near[1:] &= np.diff(time) > 0
    signal = CubicSpline(time[near], value[near])(grid)
    return np.array([2 * abs(np.mean(signal * np.exp(-2j * np.pi * frequency * grid)))
                     for frequency in frequencies])


def steady_fraction(time, start, step=MAX_STEP):
    """Share of the simulator's steps after start that are the full step."""
    steps = np.diff(time[time >= start])
    if len(steps) == 0:
        raise ValueError("the record has no steps in its window")
    return float(np.mean(np.abs(steps - step) <= 0.01 * step))


def measure(path, frequencies, window, stop, step=MAX_STEP):
    """Levels in dBV over the last window of a record, and the share of its steps that are the full step.

    The levels are checked against a window that starts SETTLE / 2 sooner, so a tone still moving
    after the settling time shows as drift.
    """
    time, signal = read(path, ("out",))
    start = stop - window
    if not np.isclose(time[-1], stop, rtol=1e-6):
        raise ValueError(f"{path} ends at {time[-1]:g} s, not at {stop:g} s")
    fraction = steady_fraction(time, start - SETTLE / 2, step)
    late = 20 * np.log10(np.maximum(levels(time, signal["out"], frequencies, start, window), 1e-30))
    early = 20 * np.log10(np.maximum(levels(time, signal["out"], frequencies, start - SETTLE / 2, window), 1e-30))
    drift = np.abs(late - early)
    if np.any(drift > DRIFT_DB):
        worst = int(np.argmax(drift))
        raise ValueError(f"{path}: the tone at {frequencies[worst] / 1e9:.4f} GHz moved {drift[worst]:.2f} dB "
                         "between windows, so it has not settled")
    return {"levels": late, "steady": fraction}


def held(reading, name):
    """The levels of a run whose figure needs the full step throughout."""
    if reading["steady"] < STEADY_FRACTION:
        raise ValueError(f"{name}: only {100 * reading['steady']:.1f}% of the steps are the full step")
    return reading["levels"]


# FIGURES

def slope(power_dbm, level_db):
    return float(np.polyfit(power_dbm, level_db, 1)[0])


def intercept(power_dbm, fundamental_db, lower_db, upper_db):
    """Input IP3 in dBm of available power a tone, the worse of the two products.

    Lines of slope 1 and 3 are fitted to the fundamental and to each product; their crossing is the
    intercept. The fitted slopes of the products must be within SLOPE_TOLERANCE of 3.
    """
    power_dbm, fundamental_db, lower_db, upper_db = (np.asarray(values, float) for values in
                                                     (power_dbm, fundamental_db, lower_db, upper_db))
    if not (power_dbm.shape == fundamental_db.shape == lower_db.shape == upper_db.shape) or len(power_dbm) < 2:
        raise ValueError("the two-tone record needs the same two or more powers in every column")
    if not np.all(np.isfinite(np.concatenate([power_dbm, fundamental_db, lower_db, upper_db]))):
        raise ValueError("the two-tone record holds a value that is not finite")
    if np.any(np.diff(power_dbm) <= 0):
        raise ValueError("the two-tone powers must rise")
    gain = slope(power_dbm, fundamental_db)
    if abs(gain - 1) > FUNDAMENTAL_SLOPE_TOLERANCE:
        raise ValueError(f"the fundamental rises {gain:.2f} dB per dB, so the tones are not small")
    result = {"fundamental_slope": gain}
    line = np.mean(fundamental_db - power_dbm)
    for side, product_db in (("lower", lower_db), ("upper", upper_db)):
        rise = slope(power_dbm, product_db)
        if abs(rise - 3) > SLOPE_TOLERANCE:
            raise ValueError(f"the {side} product rises {rise:.2f} dB per dB, not 3")
        result[f"{side}_slope"] = rise
        result[f"{side}_iip3_dbm"] = float((line - np.mean(product_db - 3 * power_dbm)) / 2)
    result["worst"] = min(("lower", "upper"), key=lambda side: result[f"{side}_iip3_dbm"])
    result["iip3_dbm"] = result[f"{result['worst']}_iip3_dbm"]
    return result


def gain_db(level_dbv, source_dbm):
    """Gain from half the source's open-circuit amplitude to the output, as the ac bench reads it."""
    return level_dbv - 20 * np.log10(open_circuit_amplitude(source_dbm) / 2)


def desense_bracket(blocker_dbm, gains_db, reference_db):
    """Index of the first blocker that takes DESENSE_DB or more from the gain, after one that does not."""
    blocker_dbm = np.asarray(blocker_dbm, float)
    gains_db = np.asarray(gains_db, float)
    if blocker_dbm.shape != gains_db.shape or len(blocker_dbm) < 3:
        raise ValueError("the blocker sweep needs a gain at each of three or more powers")
    if not np.all(np.isfinite(np.concatenate([blocker_dbm, gains_db, [reference_db]]))):
        raise ValueError("the blocker sweep holds a value that is not finite")
    if np.any(np.diff(blocker_dbm) <= 0):
        raise ValueError("the blocker powers must rise")
    drop = reference_db - gains_db
    beyond = np.nonzero(drop >= DESENSE_DB)[0]
    if len(beyond) == 0:
        raise ValueError(f"the gain fell only {drop.max():.2f} dB up to a blocker of {blocker_dbm[-1]:g} dBm")
    index = beyond[0]
    if index == 0:
        raise ValueError(f"the weakest blocker, {blocker_dbm[0]:g} dBm, already takes {drop[0]:.2f} dB")
    return index


def desense_point(blocker_dbm, gains_db, reference_db):
    """Blocker power where the wanted tone's gain first lies DESENSE_DB below reference_db.

    The drop is interpolated against the blocker's power in mW, against which a small drop is linear.
    """
    blocker_dbm = np.asarray(blocker_dbm, float)
    index = desense_bracket(blocker_dbm, gains_db, reference_db)
    drop = reference_db - np.asarray(gains_db, float)
    milliwatt = 10 ** (blocker_dbm[index - 1:index + 1] / 10)
    fraction = (DESENSE_DB - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(10 * np.log10(milliwatt[0] + fraction * (milliwatt[1] - milliwatt[0])))


# DECKS

def source_lines(tones):
    """Sines in series from vsrc to ground, one a tone, each of the given available power behind 50 ohm."""
    lines = []
    for index, (frequency, dbm) in enumerate(tones):
        start = "vsrc" if index == 0 else f"tone{index}"
        end = "0" if index == len(tones) - 1 else f"tone{index + 1}"
        amplitude = open_circuit_amplitude(dbm)
        lines.append(f"vtone{index} {start} {end} dc 0 sin(0 {amplitude:.7g} {frequency:.10g})")
    return "\n".join(lines)


def transient(stop, outputs="v(mg)"):
    return f"""
.control
set num_threads=1
optran 1 1 1 1n 3u 1u
save {outputs}
tran {MAX_STEP:g} {stop:.9g} 0 {MAX_STEP:g}
wrdata record.txt {outputs}
.endc
.end
"""


def macro_deck(header, cells, include, tones, stop):
    """The ac bench's netlist with its source made a sum of sines, and a transient to stop."""
    netlist = model.macro_netlist(AC_BENCH, include)
    if len(SOURCE_LINE.findall(netlist)) != 1:
        raise LinearityError(f"{AC_BENCH} no longer has one source line 'vsrc vsrc 0 dc 0 ac 1'")
    netlist = SOURCE_LINE.sub(lambda match: source_lines(tones), netlist)
    return f"ledrx tones\n.include {header}\n{cells}" + netlist + transient(stop)


def tank(inductance, resistance):
    """Parallel L, C and R tuned to WANTED, as element values and as an impedance."""
    capacitance = 1 / ((2 * np.pi * WANTED) ** 2 * inductance)

    def impedance(frequency):
        omega = 2 * np.pi * frequency
        return 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))
    return capacitance, impedance


def known_deck(tones, stop):
    c_in, _ = tank(*CHAIN_IN)
    c_out, _ = tank(*CHAIN_OUT)
    return f"""known cubic chain
{source_lines(tones)}
rsrc vsrc in 50
lin in 0 {CHAIN_IN[0]:g}
cin in 0 {c_in:.7g}
rin in 0 {CHAIN_IN[1]:g}
bgm 0 mg i = {CHAIN_G1:g}*v(in) + {CHAIN_G3:g}*v(in)*v(in)*v(in)
lout mg 0 {CHAIN_OUT[0]:g}
cout mg 0 {c_out:.7g}
rout mg 0 {CHAIN_OUT[1]:g}
.options method=gear reltol=1e-4 rshunt=1e10 klu
""" + transient(stop)


def known_levels(tones, frequencies):
    """Exact amplitudes at frequencies of the chain's output, from its phasors to third order."""
    _, z_in = tank(*CHAIN_IN)
    _, z_out = tank(*CHAIN_OUT)
    spectrum = {}
    for frequency, dbm in tones:
        key = round(frequency)
        phasor = open_circuit_amplitude(dbm) / 2 * z_in(frequency) / (50 + z_in(frequency))
        spectrum[key] = spectrum.get(key, 0) + phasor
        spectrum[-key] = spectrum.get(-key, 0) + np.conj(phasor)
    cube = {}
    for first, a in spectrum.items():
        for second, b in spectrum.items():
            for third, c in spectrum.items():
                cube[first + second + third] = cube.get(first + second + third, 0) + a * b * c
    return np.array([2 * abs(z_out(frequency) * (CHAIN_G1 * spectrum.get(round(frequency), 0)
                                                 + CHAIN_G3 * cube.get(round(frequency), 0)))
                     for frequency in frequencies])


# RUNS

class Job:
    """One transient: its deck, the tones it reads, and where."""

    def __init__(self, name, tones, read, make_deck):
        self.name = name
        self.tones = tones
        self.read = read
        self.window = window_length([frequency for frequency, _ in tones])
        self.stop = SETTLE + self.window
        self.make_deck = make_deck

    def run(self, folder, init):
        folder = folder / self.name
        folder.mkdir(parents=True, exist_ok=True)
        model.simulate(self.make_deck(self.tones, self.stop), folder, "run", init)
        return measure(folder / "record.txt", self.read, self.window, self.stop)


def two_tone_jobs(make_deck):
    return [Job(f"two_tone_{-dbm:g}", [(WANTED, dbm), (SECOND, dbm)], [WANTED, SECOND, *PRODUCTS], make_deck)
            for dbm in TWO_TONE_DBM]


def desense_jobs(make_deck, offsets=OFFSETS_MHZ):
    jobs = [Job("wanted_alone", [(WANTED, WANTED_DBM)], [WANTED], make_deck)]
    for offset in offsets:
        for dbm in BLOCKER_DBM:
            tones = [(WANTED, WANTED_DBM), (WANTED + offset * 1e6, dbm)]
            jobs.append(Job(f"blocker_{offset}mhz_{dbm:+g}", tones, [WANTED], make_deck))
    return jobs


def run_all(jobs, folder, init, cores):
    """Levels read by each job, at most cores runs at once; the first failure cancels the rest."""
    pool = ThreadPoolExecutor(max_workers=cores)
    futures = {job.name: pool.submit(job.run, folder, init) for job in jobs}
    try:
        return {name: future.result() for name, future in futures.items()}
    finally:
        pool.shutdown(cancel_futures=True)


def figures(read, offsets=OFFSETS_MHZ):
    """IIP3 and the desensitisation sweeps from the levels each job read."""
    two_tone = np.array([held(read[f"two_tone_{-dbm:g}"], f"two_tone_{-dbm:g}") for dbm in TWO_TONE_DBM])
    fundamental = (two_tone[:, 0] + two_tone[:, 1]) / 2
    products = intercept(TWO_TONE_DBM, fundamental, two_tone[:, 2], two_tone[:, 3])
    reference = float(gain_db(held(read["wanted_alone"], "wanted_alone")[0], WANTED_DBM))
    result = {"iip3_dbm": round(products["iip3_dbm"], 3), "desense": {}, "b1db_dbm": {},
              "detail": {"two_tone_dbm": list(TWO_TONE_DBM), "levels_dbv": two_tone.round(4).tolist(),
                         "slopes": [round(products[f"{side}_slope"], 3) for side in ("lower", "upper")],
                         "worst": products["worst"], "gain_db": round(reference, 3), "step_cut": {}}}
    for offset in offsets:
        names = [f"blocker_{offset}mhz_{dbm:+g}" for dbm in BLOCKER_DBM]
        gains = [float(gain_db(read[name]["levels"][0], WANTED_DBM)) for name in names]
        index = desense_bracket(BLOCKER_DBM, gains, reference)
        for name in names[index - 1:index + 1]:
            held(read[name], name)
        result["desense"][str(offset)] = {"blocker_dbm": list(BLOCKER_DBM), "gain_db": [round(g, 4) for g in gains]}
        result["b1db_dbm"][str(offset)] = round(desense_point(BLOCKER_DBM, gains, reference), 3)
        result["detail"]["step_cut"][str(offset)] = [dbm for dbm, name in zip(BLOCKER_DBM, names)
                                                     if read[name]["steady"] < STEADY_FRACTION]
    return result


def known_answer(folder, init, cores):
    """The two-tone and one blocker sweep on the cubic chain, against their exact figures."""
    jobs = two_tone_jobs(known_deck) + desense_jobs(known_deck, offsets=OFFSETS_MHZ[:1])
    read = run_all(jobs, folder, init, cores)
    for job in jobs:
        exact = 20 * np.log10(known_levels(job.tones, job.read))
        error = np.max(np.abs(held(read[job.name], job.name) - exact))
        if error > KNOWN_LEVEL_DB:
            raise LinearityError(f"the known chain's {job.name} was read {error:.3f} dB off its exact levels")
    exact = figures({job.name: {"levels": 20 * np.log10(known_levels(job.tones, job.read)), "steady": 1.0}
                     for job in jobs}, offsets=OFFSETS_MHZ[:1])
    found = figures(read, offsets=OFFSETS_MHZ[:1])
    offset = str(OFFSETS_MHZ[0])
    iip3_error = abs(found["iip3_dbm"] - exact["iip3_dbm"])
    desense_error = abs(found["b1db_dbm"][offset] - exact["b1db_dbm"][offset])
    if iip3_error > KNOWN_IIP3_DB or desense_error > KNOWN_DESENSE_DB:
        raise LinearityError(f"the known chain gave IIP3 {found['iip3_dbm']:.2f} dBm against "
                             f"{exact['iip3_dbm']:.2f} dBm, and 1 dB desensitisation at "
                             f"{found['b1db_dbm'][offset]:.2f} dBm against {exact['b1db_dbm'][offset]:.2f} dBm")
    return {"iip3_dbm": found["iip3_dbm"], "iip3_exact_dbm": exact["iip3_dbm"],
            "b1db_dbm": found["b1db_dbm"][offset], "b1db_exact_dbm": exact["b1db_dbm"][offset]}


# TRANSISTOR CHECK

ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


def piece_control(stop):
    return f"""
.control
set num_threads=1
optran 1 1 1 1n 3u 1u
save v(mg)
op
rusage time
tran {MAX_STEP:g} {stop:.9g} 0 {MAX_STEP:g}
rusage time
.endc
.end
"""


def estimate(log, piece, full):
    """Seconds of a full run from a piece's log: its operating point, and its transient scaled up."""
    times = [float(value) for value in ANALYSIS_TIME.findall(log)]
    if len(times) != 2 or times[1] < times[0]:
        raise LinearityError("the piece's log does not give its analysis times")
    operating_point, transient_s = times[0], times[1] - times[0]
    return operating_point, transient_s, operating_point + transient_s * full / piece


def transistor_check(fit, netlist, folder, init, model_read):
    """One two-tone point at tt on the extracted cell, run only if a short piece says it fits BUDGET_S."""
    folder.mkdir(parents=True, exist_ok=True)
    include = folder / "macro_transistors.spice"
    include.write_text(model.coils_only(model.ROOT / "circuits" / "ledrx.spice"))
    cells = f".include {netlist}\n"
    job = Job(f"two_tone_{-CHECK_DBM:g}", [(WANTED, CHECK_DBM), (SECOND, CHECK_DBM)], [WANTED, SECOND, *PRODUCTS],
              lambda tones, stop: macro_deck(fit / "header.spice", cells, include, tones, stop))
    deck = job.make_deck(job.tones, PIECE)
    deck = deck[:deck.index("\n.control")] + piece_control(PIECE)
    piece_folder = folder / "piece"
    piece_folder.mkdir(exist_ok=True)
    log = model.simulate(deck, piece_folder, "run", init)
    operating_point, transient_s, full = estimate(log, PIECE, job.stop)
    cost = (f"A {PIECE * 1e9:g} ns piece of the two-tone run at {CHECK_DBM:g} dBm a tone on the extracted ledrx_ic "
            f"at tt took {operating_point:.0f} s for its operating point and {transient_s:.0f} s of transient, so "
            f"one point ({job.stop * 1e6:g} us) would take about {full / 60:.0f} min")
    if full > BUDGET_S:
        return f"{cost}, beyond the {BUDGET_S / 60:g} min budget. The transistor run was not made."
    levels_db = held(job.run(folder, init), "the transistor run")
    single = {}
    for name, read in (("transistors", levels_db), ("model", model_read)):
        fundamental = (read[0] + read[1]) / 2
        single[name] = min(CHECK_DBM + (fundamental - product) / 2 for product in read[2:])
    return (f"{cost}, so it was run. The intercept from that one point (worse product) is "
            f"{single['transistors']:.2f} dBm on the transistors and {single['model']:.2f} dBm on the model.")


# RECORD

def corner_inputs(fit_root, corners):
    """Each corner's fitted parameters and header; any that is missing stops the run."""
    inputs = {}
    for corner in corners:
        folder = (fit_root / corner).resolve()
        for name in ("params.json", "header.spice"):
            if not (folder / name).is_file():
                raise LinearityError(f"no {name} for {corner} in {folder}: run make model first")
        try:
            params = json.loads((folder / "params.json").read_text())
        except json.JSONDecodeError as failure:
            raise LinearityError(f"{folder / 'params.json'} is garbled: {failure}") from failure
        if not isinstance(params, dict):
            raise LinearityError(f"{folder / 'params.json'} holds no parameters")
        inputs[corner] = (folder, params)
    return inputs


def record(args):
    _, corners = configuration(args.config)
    inputs = corner_inputs(Path(args.fit), corners)
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        raise LinearityError(f"no extracted netlist at {netlist}: run signoff extract first")
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    init = model.spice_init(out, model.compile_model(out))

    known = known_answer(out / "known", init, args.cores)
    print(f"known chain: IIP3 {known['iip3_dbm']:.3f} dBm (exact {known['iip3_exact_dbm']:.3f}), "
          f"1 dB desensitisation at {known['b1db_dbm']:.3f} dBm (exact {known['b1db_exact_dbm']:.3f})")

    results = {}
    for corner in corners:
        fit, params = inputs[corner]
        folder = out / corner
        folder.mkdir(exist_ok=True)
        include = folder / "macro_model.spice"
        include.write_text(model.model_cell(params) + model.coils_only(model.ROOT / "circuits" / "ledrx.spice"))

        def make_deck(tones, stop, fit=fit, include=include):
            return macro_deck(fit / "header.spice", "", include, tones, stop)
        read = run_all(two_tone_jobs(make_deck) + desense_jobs(make_deck), folder, init, args.cores)
        results[corner] = figures(read)
        results[corner]["detail"]["model_read"] = read[f"two_tone_{-CHECK_DBM:g}"]["levels"].tolist()
        print(f"{corner}: iip3_dbm = {results[corner]['iip3_dbm']:.2f}, b1db_dbm = {results[corner]['b1db_dbm']}")

    if "tt" not in results:
        raise LinearityError(f"{args.config} has no corner tt for the transistor check")
    model_read = np.array(results["tt"]["detail"]["model_read"])
    check = transistor_check(inputs["tt"][0], netlist, out / "transistors", init, model_read)
    return results, known, check


def step_note(details):
    cut = [f"{offset} MHz at {corner} ({', '.join(f'{dbm:g}' for dbm in powers)} dBm)"
           for corner, detail in details.items() for offset, powers in detail["step_cut"].items() if powers]
    if not cut:
        return "Every sweep point held the full step."
    return (f"ngspice cut the step in more than {100 - 100 * STEADY_FRACTION:g}% of the steps for these blockers, "
            "whose gains are recorded without the step check: " + "; ".join(cut) + ".")


def markdown(records, known, details):
    corners = list(records["corners"])
    table = ["| Figure (model) | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    table.append("| Input IP3 (dBm) | " + " | ".join(f"{records['corners'][c]['iip3_dbm']:.2f}" for c in corners) + " |")
    for offset in OFFSETS_MHZ:
        table.append(f"| Blocker at +{offset} MHz for 1 dB desensitisation (dBm) | " + " | ".join(
            f"{records['corners'][c]['b1db_dbm'][str(offset)]:.2f}" for c in corners) + " |")
    table.append("| Wanted tone's gain without a blocker (dB) | " + " | ".join(
        f"{details[c]['gain_db']:.2f}" for c in corners) + " |")
    table.append("| Slope of the lower and upper products (dB/dB) | " + " | ".join(
        " / ".join(f"{value:.2f}" for value in details[c]["slopes"]) for c in corners) + " |")
    table.append("| Worse product | " + " | ".join(
        f"{PRODUCTS[details[c]['worst'] == 'upper'] / 1e9:.3f} GHz" for c in corners) + " |")

    levels_table = ["| Corner | Tone (dBm) | Fundamental (dBV) | "
                    + " | ".join(f"{frequency / 1e9:.3f} GHz (dBV)" for frequency in PRODUCTS) + " |", "|---|---|---|---|---|"]
    for corner in corners:
        for dbm, row in zip(details[corner]["two_tone_dbm"], details[corner]["levels_dbv"]):
            levels_table.append(f"| {corner} | {dbm:g} | {(row[0] + row[1]) / 2:.2f} | {row[2]:.2f} | {row[3]:.2f} |")

    sweep = ["| Blocker (dBm) | " + " | ".join(f"{offset} MHz, {c}" for offset in OFFSETS_MHZ for c in corners) + " |",
             "|---|" + "---|" * (len(OFFSETS_MHZ) * len(corners))]
    for index, dbm in enumerate(BLOCKER_DBM):
        sweep.append(f"| {dbm:g} | " + " | ".join(
            f"{records['corners'][c]['desense'][str(offset)]['gain_db'][index]:.2f}"
            for offset in OFFSETS_MHZ for c in corners) + " |")

    lines = [
        "# Linearity of ledrx", "",
        f"This file is generated by ledrx/linearity.py, and this copy was written by {records['run']}. Every figure "
        "of ledrx in it comes from the Verilog-A model of ledrx_ic, fitted at each corner by `make model` "
        "(build/model/fit/spec/model/CORNER), in the ac bench's netlist with the lumped coils, the gate coil, the "
        "50 ohm source and the mixer around it. The mixer and the enable buffer stay transistors of the kit. "
        "The record is build/model/linearity.json.", "",
        "## Method", "",
        f"The two-tone test drives {WANTED / 1e9:.3f} and {SECOND / 1e9:.3f} GHz of equal available power at "
        + ", ".join(f"{dbm:g}" for dbm in TWO_TONE_DBM) + " dBm a tone, and reads the fundamentals and the products "
        f"at {PRODUCTS[0] / 1e9:.3f} and {PRODUCTS[1] / 1e9:.3f} GHz at the mixer gate v(mg). Lines of slope 1 and 3 "
        "are fitted to the fundamental and to each product, and the input IP3 is the lower of the two crossings. "
        f"A product whose fitted slope is more than {SLOPE_TOLERANCE:g} from 3 fails the run.", "",
        f"The desensitisation test drives a wanted tone of {WANTED_DBM:g} dBm at {WANTED / 1e9:.3f} GHz with a blocker "
        f"3, 5 or 10 MHz above it, from {BLOCKER_DBM[0]:g} to {BLOCKER_DBM[-1]:g} dBm in 2 dB steps. The wanted "
        "tone's gain is its level at v(mg) over half the source's open-circuit amplitude, as in the ac bench, and "
        "the drop is taken from the wanted tone alone. The 1 dB point is interpolated against the blocker's power "
        "in mW.", "",
        f"Every run settles for {SETTLE * 1e6:g} us and is read over the following window, a whole number of periods "
        "of every tone in it (1 us for the two tones and the 3 MHz blocker, 200 ns at 5 MHz, 100 ns at 10 MHz and "
        f"alone). The step is held at {MAX_STEP * 1e12:g} ps. At 20 ps ngspice's error control varied the step "
        "and the model's products at tt moved by 2.5 dB, so a run that gives a figure fails unless "
        f"{100 * STEADY_FRACTION:g}% of its steps are the full step. These are the two-tone runs, the wanted tone "
        "alone, and the two blocker powers on either side of the 1 dB point. Stronger blockers make ngspice cut "
        "the step, and those points are only recorded in the sweep below. Every tone must also read within "
        f"{DRIFT_DB:g} dB over a window that starts {SETTLE / 2 * 1e6:g} us earlier.", "",
        "## Known answer", "",
        "The same sources, time step and windows drive a chain of known response first: a 50 ohm source into a "
        "parallel tank (2 nH, 200 ohm), a transconductor of 20 mA/V - 0.2 A/V^3 times v^3, and a second tank "
        "(3 nH, 300 ohm), both tuned to 2.44 GHz. Its levels follow exactly from its phasors. Every level read "
        f"lies within {KNOWN_LEVEL_DB:g} dB of them, and the figures agree:", "",
        "| Figure (known chain) | Read | Exact |", "|---|---|---|",
        f"| Input IP3 (dBm) | {known['iip3_dbm']:.3f} | {known['iip3_exact_dbm']:.3f} |",
        f"| Blocker at +3 MHz for 1 dB desensitisation (dBm) | {known['b1db_dbm']:.3f} | {known['b1db_exact_dbm']:.3f} |",
        "",
        "## Results", "", *table, "",
        "Levels of the two-tone runs at v(mg), model:", "", *levels_table, "",
        "Gain of the wanted tone at v(mg) (dB) against the blocker, model:", "", *sweep, "",
        step_note(details), "",
        "## Transistor check", "", records["transistor_check"], "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input IP3 and blocker desensitisation of ledrx with the model, "
                                     "at every corner.")
    parser.add_argument("--config", default="signoff/ledrx.toml")
    parser.add_argument("--fit", default="build/model/fit/spec/model", help="the fitted corners of make model")
    parser.add_argument("--netlist", default="build/extracted/ledrx_ic.spice")
    parser.add_argument("--out", default="build/model/linearity")
    parser.add_argument("--json", default="build/model/linearity.json")
    parser.add_argument("--doc", default="doc/linearity.md")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        if args.cores < 1:
            raise LinearityError("--cores must be 1 or more")
        results, known, check = record(args)
    except (RuntimeError, ValueError, OSError, KeyError) as failure:
        print(f"linearity: {failure}", file=sys.stderr)
        return 1
    details = {corner: result.pop("detail") for corner, result in results.items()}
    records = {"run": f"`make linearity` on commit {commit()}", "corners": results, "transistor_check": check}
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.json).write_text(json.dumps(records, indent=1) + "\n")
    Path(args.doc).write_text(markdown(records, known, details))
    (Path(args.out) / "details.json").write_text(json.dumps({"known": known, "corners": details}, indent=1) + "\n")
    print(f"transistor_check: {check}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
