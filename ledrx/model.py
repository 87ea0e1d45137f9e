import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .noise_figure import noise_figure_db, read as read_noise
from .spice import load_columns

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "ledrx_ic.va"
BOLTZMANN = 1.380649e-23
F0 = 2.44e9
BAND = np.linspace(2.2e9, 2.68e9, 7)
LOW = 1e6
SWEEP = 0.3                                     # source sweep, each way, in V
MISFIT = 0.03                                   # rms relative misfit of a fit that is accepted

# ports and inner nodes of the small-signal network
RFIN, S, D, G, GI, X = range(6)
PORTS = [RFIN, S, D]
INNER = [G, GI, X]

# fitted from the admittance matrix, in this order
SMALL_SIGNAL = ["cb", "cg", "rb", "rg", "ct", "cs", "gm", "gmb", "cx", "cd", "gd"]
# entries the model can represent: no path back from d
ENTRIES = [(0, 0), (0, 1), (1, 0), (1, 1), (2, 0), (2, 1), (2, 2)]


class FitError(RuntimeError):
    pass


# SMALL-SIGNAL NETWORK

def admittance(params, frequency):
    """Nodal admittance matrix of the model at one frequency, vdd and vss at ground."""
    omega = 2 * np.pi * frequency
    matrix = np.zeros((6, 6), complex)

    def branch(a, b, y):
        matrix[a, a] += y
        if b is not None:
            matrix[b, b] += y
            matrix[a, b] -= y
            matrix[b, a] -= y

    branch(RFIN, G, 1j * omega * params["cb"])
    branch(G, None, 1j * omega * params["cg"])
    branch(G, S, 1 / params["rb"])
    branch(G, GI, 1 / params["rg"])
    branch(GI, S, 1j * omega * params["ct"])
    branch(S, None, 1j * omega * params["cs"])
    branch(D, None, 1j * omega * params["cd"] + params["gd"])

    # M1: gm v(gi, s) + gmb v(vss, s) from x to s
    gm, gmb = params["gm"], params["gmb"]
    matrix[X, GI] += gm
    matrix[X, S] -= gm + gmb
    matrix[S, GI] -= gm
    matrix[S, S] += gm + gmb

    # cascode: x's capacitance, and M2 (M1's size, so gm) passing -gm v(x) from d to x
    branch(X, None, 1j * omega * params["cx"])
    matrix[D, X] -= gm
    matrix[X, X] += gm
    return matrix


def port_admittance(params, frequency):
    """The 3 x 3 Y matrix at the ports rfin, s and d."""
    matrix = admittance(params, frequency)
    outer = matrix[np.ix_(PORTS, PORTS)]
    across = matrix[np.ix_(PORTS, INNER)]
    inner = matrix[np.ix_(INNER, INNER)]
    back = matrix[np.ix_(INNER, PORTS)]
    return outer - across @ np.linalg.solve(inner, back)


def drain_noise(params, frequency, temp_c, gamma):
    """Noise current into a short at d, all ports shorted, in A^2/Hz."""
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    matrix = admittance(params, frequency)
    inner = matrix[np.ix_(INNER, INNER)]
    across = matrix[np.ix_([D], INNER)]
    sources = [(X, S, kt4 * gamma * params["gm"]), (D, None, kt4 * params["gd"]),
               (G, GI, kt4 / params["rg"]), (G, S, kt4 / params["rb"])]
    total = 0.0
    for a, b, density in sources:
        inject = np.zeros(6)
        inject[a] -= 1
        if b is not None:
            inject[b] += 1
        voltage = np.linalg.solve(inner, inject[INNER])
        into_short = (across @ voltage)[0] - inject[D]
        total += density * abs(into_short) ** 2
    return total


# FITS

def fit_small_signal(band, measured, low):
    """Fit the input, gain and drain elements to the measured Y matrices.

    band: frequencies (n); measured: Y at those frequencies (n x 3 x 3); low: Y11 at LOW.
    """
    band = np.asarray(band, float)
    measured = np.asarray(measured, complex)
    if measured.shape != (len(band), 3, 3) or not np.all(np.isfinite(measured)):
        raise FitError("the admittance record is not a finite 3 x 3 matrix at each frequency")
    scale = {entry: np.sqrt(np.mean(abs(measured[:, entry[0], entry[1]]) ** 2)) for entry in ENTRIES}
    if min(scale.values()) <= 0:
        raise FitError("an admittance entry of the record is zero")

    guess = first_guess(band, measured, low)

    def residual(logs):
        params = dict(zip(SMALL_SIGNAL, np.exp(logs)))
        errors = []
        for frequency, target in zip(band, measured):
            model = port_admittance(params, frequency)
            for entry in ENTRIES:
                difference = (model[entry] - target[entry]) / scale[entry]
                errors += [difference.real, difference.imag]
        difference = (port_admittance(params, LOW)[0, 0] - low) / abs(low)
        errors += [difference.real, difference.imag]
        return np.array(errors)

    # Bounds keep the fit off unphysical minima: a gate resistance of micro-ohms with no source
    # capacitance fitted a record within 5 % from a start three times off the guess.
    lower, upper = bounds(guess)
    start = np.clip(np.log([guess[name] for name in SMALL_SIGNAL]), lower + 1e-6, upper - 1e-6)
    result = least_squares(residual, start, bounds=(lower, upper), method="trf",
                           xtol=1e-12, ftol=1e-12, max_nfev=20000)
    params = dict(zip(SMALL_SIGNAL, np.exp(result.x)))
    misfit = float(np.sqrt(np.mean(result.fun ** 2)))
    if not result.success or misfit > MISFIT:
        raise FitError(f"the small-signal fit missed the record by {misfit:.3f} (rms, relative)")
    pinned = [name for name, value, low, high in zip(SMALL_SIGNAL, result.x, lower, upper)
              if min(value - low, high - value) < 1e-4]
    if pinned:
        raise FitError(f"the small-signal fit ends on the bound of {', '.join(pinned)}")
    return params, misfit


def bounds(guess):
    """Logarithmic bounds of the small-signal fit around the hand estimates."""
    floor = {"rg": 0.5, "cs": 10e-15}
    lower, upper = [], []
    for name in SMALL_SIGNAL:
        if name == "rb":
            low, high = 0.8 * guess[name], 1.2 * guess[name]
        else:
            low, high = max(guess[name] / 30, floor.get(name, 0)), guess[name] * 30
        lower.append(np.log(low))
        upper.append(np.log(high))
    return np.array(lower), np.array(upper)


def first_guess(band, measured, low):
    """Hand estimates from the record: Rb and Cb at LOW, the drain at the middle of the band."""
    middle = len(band) // 2
    omega = 2 * np.pi * band[middle]
    y = measured[middle]
    z_low = 1 / low
    cb = -1 / (2 * np.pi * LOW * z_low.imag)
    rb = z_low.real
    gm = abs(y[2, 0]) * 1.1
    ct = max(gm * (-y[1, 0] / y[2, 0]).imag / omega, 50e-15)
    guess = {"cb": cb, "cg": 0.3 * ct, "rb": rb, "rg": 5.0, "ct": ct, "cs": 0.3 * ct, "gm": gm, "gmb": 0.2 * gm, "cx": 0.1 * ct,
             "cd": y[2, 2].imag / omega, "gd": y[2, 2].real}
    if not all(np.isfinite(value) and value > 0 for value in guess.values()):
        raise FitError(f"the record gives no usable first guess: {guess}")
    return guess


def fit_gamma(params, frequency, temp_c, measured):
    """The channel noise factor that makes the model's drain noise equal the record's (A^2/Hz)."""
    if not np.isfinite(measured) or measured <= 0:
        raise FitError(f"the drain noise record {measured} is not a positive number")
    rest = drain_noise(params, frequency, temp_c, 0.0)
    unit = drain_noise(params, frequency, temp_c, 1.0) - rest
    gamma = (measured - rest) / unit
    if gamma <= 0:
        raise FitError(f"the drain noise record is below the resistors' own noise (gamma {gamma:.3f})")
    return gamma


def fit_saturation(source_v, drain_a):
    """Quiescent current and I_sat from a sweep of the source under the tank's load.

    The odd part of the drain current against v_gs = -v_source is fitted to I_sat tanh(g v / I_sat),
    since only the odd part sets the fundamental's compression.
    """
    source_v = np.asarray(source_v, float)
    drain_a = np.asarray(drain_a, float)
    if source_v.shape != drain_a.shape or len(source_v) < 9 or not np.all(np.isfinite(drain_a)):
        raise FitError("the source sweep record is garbled")
    if np.any(np.diff(source_v) <= 0) or not np.allclose(source_v, -source_v[::-1], atol=1e-9):
        raise FitError("the source sweep must rise and be symmetric about 0 V")
    middle = len(source_v) // 2
    quiescent = drain_a[middle]
    swing = source_v[middle + 1:]
    odd = (drain_a[middle - 1::-1] - drain_a[middle + 1:]) / 2
    if quiescent <= 0 or odd[0] <= 0:
        raise FitError("the drain current does not fall as the source rises")

    def residual(logs):
        isat, slope = np.exp(logs)
        return (isat * np.tanh(slope * swing / isat) - odd) / odd[-1]

    slope = odd[0] / swing[0]
    result = least_squares(residual, np.log([odd[-1], slope]), method="lm")
    isat, slope = np.exp(result.x)
    if not result.success or np.sqrt(np.mean(result.fun ** 2)) > 0.1:
        raise FitError("the odd part of the drain current is not tanh-like")
    return quiescent, isat


def fit_enable(time, en, drain_a, supply_a, vdd):
    """Delay and ring-up of the enable state from a transient with an en edge and no tone.

    The delay runs from en crossing vdd/2 to the end of the boost, where the current drawn beside
    the drain falls through halfway from its boosted level to its final one. The tone comes up as
    the boost ends, so the ring-up is that fall's 10-90 % time over 2.2, and no less than 0.1 ns.
    """
    time, en, drain_a, supply_a = (np.asarray(x, float) for x in (time, en, drain_a, supply_a))
    if not (len(time) == len(en) == len(drain_a) == len(supply_a)) or len(time) < 10:
        raise FitError("the enable record is garbled")
    rising = np.nonzero((en[:-1] < vdd / 2) & (en[1:] >= vdd / 2))[0]
    if len(rising) != 1:
        raise FitError(f"the enable record has {len(rising)} rising edges of en, not one")
    start = crossing(time, en, vdd / 2, rising[0])

    tail = time >= time[-1] - 10e-9
    drain_final = np.mean(drain_a[tail])
    if drain_final <= 0:
        raise FitError("the enable record ends with no drain current")
    after = time >= first_above(time, drain_a, 0.9 * drain_final)
    aux = supply_a - drain_a
    final = np.mean(aux[tail])
    boosted = np.percentile(aux[after], 90)
    if boosted < 2 * final:
        raise FitError("the enable record shows no boost after the drain current has risen")

    def fall(fraction):
        level = final + fraction * (boosted - final)
        falls = np.nonzero(after[1:] & (aux[:-1] >= level) & (aux[1:] < level))[0]
        if len(falls) == 0 or time[falls[-1]] > time[-1] - 10e-9:
            raise FitError("the boost does not end in the enable record")
        return crossing(time, aux, level, falls[-1])

    return fall(0.5) - start, max((fall(0.1) - fall(0.9)) / 2.2, 0.1e-9)


def crossing(time, value, level, index):
    """Time where value passes level between samples index and index + 1."""
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_above(time, value, level):
    index = np.nonzero(value >= level)[0]
    if len(index) == 0 or index[0] == 0:
        raise FitError(f"the record never rises through {level:g}")
    return crossing(time, value, level, index[0] - 1)


# RECORDS

def load_sweep(path, columns):
    """A wrdata table: pairs of (scale, value) columns, or triples for complex vectors."""
    try:
        return load_columns(path, "record", columns)
    except (FileNotFoundError, ValueError) as failure:
        raise FitError(str(failure)) from failure


def read_admittance(folder):
    """Y at BAND from y1..y3.txt, one port driven each, and Y11 at LOW from ylow.txt."""
    folder = Path(folder)
    measured = np.zeros((len(BAND), 3, 3), complex)
    for port in range(3):
        data = load_sweep(folder / f"y{port + 1}.txt", 9)
        if len(data) != len(BAND) or not np.allclose(data[:, 0], BAND, rtol=1e-6):
            raise FitError(f"y{port + 1}.txt is not at the fit's frequencies")
        for row in range(3):
            measured[:, row, port] = -(data[:, 3 * row + 1] + 1j * data[:, 3 * row + 2])
    low = load_sweep(folder / "ylow.txt", 3)
    if len(low) != 1 or not np.isclose(low[0, 0], LOW):
        raise FitError("ylow.txt is not one point at the low frequency")
    return measured, -(low[0, 1] + 1j * low[0, 2])


def fit_all(folder, temp_c, vdd):
    """Every parameter of the model from the block records in folder."""
    folder = Path(folder)
    measured, low = read_admittance(folder)
    params, misfit = fit_small_signal(BAND, measured, low)

    noise = load_sweep(folder / "drain_noise.txt", 2)
    if len(noise) != 1 or not np.isclose(noise[0, 0], F0):
        raise FitError("drain_noise.txt is not one point at f0")
    params["gamma"] = fit_gamma(params, F0, temp_c, noise[0, 1] ** 2)

    sweep = load_sweep(folder / "source_sweep.txt", 6)
    source_v, external_a, drain_v, supply_a = sweep[:, 0], -sweep[:, 1], sweep[:, 3], -sweep[:, 5]
    # the device's current is the load's plus what the cell's own tank conductance passes
    device_a = external_a + params["gd"] * (vdd - drain_v)
    params["idq"], params["isat"] = fit_saturation(source_v, device_a)
    middle = len(source_v) // 2
    params["iaux"] = supply_a[middle] - external_a[middle]
    if params["iaux"] < 0:
        raise FitError("the supply current is less than the drain current")

    wake = load_sweep(folder / "enable.txt", 6)
    params["tdelay"], params["trise"] = fit_enable(wake[:, 0], wake[:, 1], -wake[:, 3], -wake[:, 5], vdd)
    return params, misfit


# DECKS

def tank_load(macro):
    """Parallel resistance of the macro's drain coil at f0, from its inductance and series loss."""
    text = Path(macro).read_text()
    coil = re.search(r"^ld\s+\S+\s+\S+\s+(\S+)", text, re.M)
    loss = re.search(r"^rld\s+\S+\s+\S+\s+(\S+)", text, re.M)
    if not coil or not loss:
        raise FitError(f"no drain coil ld and rld in {macro}")
    reactance = 2 * np.pi * F0 * spice_number(coil[1])
    series = spice_number(loss[1])
    return series + reactance ** 2 / series


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise FitError(f"cannot read the number {word}")
    return float(match[1]) * scale.get(match[2], 1.0)


def block_deck(header, netlist, load_ohm):
    band = f"ac lin {len(BAND)} {BAND[0]:.6g} {BAND[-1]:.6g}"
    return f"""ledrx_ic block runs for the model
.include {header}
.include {netlist}

* SUPPLY, ENABLE AND PORTS
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
xcell vdd 0 en rfin s d ledrx_ic
vrfin rfin 0 dc 0 ac 1
vs s 0 dc 0 ac 0
rload d dload 1m
vd dload vdd dc 0 ac 0
hsense nout 0 vd 1

.options method=gear reltol=1e-4 rshunt=1e10 klu
.control
set num_threads=1
optran 1 1 1 1n 3u 1u
op

* SOURCE SWEEP UNDER THE COIL'S LOSS
* The load's supply rises by the quiescent drop, so d sits at vdd at the quiescent point.
alter rload = {load_ohm:.6g}
let lift = -i(vd) * {load_ohm:.6g}
alter @vd[dc] = lift
dc vs -{SWEEP} {SWEEP} 0.01
wrdata source_sweep.txt i(vd) v(d) i(vdd)
alter rload = 1m
alter @vd[dc] = 0

* ADMITTANCE, ONE PORT DRIVEN AT A TIME
{band}
wrdata y1.txt i(vrfin) i(vs) i(vd)
alter @vrfin[acmag]=0
alter @vs[acmag]=1
{band}
wrdata y2.txt i(vrfin) i(vs) i(vd)
alter @vs[acmag]=0
alter @vd[acmag]=1
{band}
wrdata y3.txt i(vrfin) i(vs) i(vd)
alter @vd[acmag]=0
alter @vrfin[acmag]=1
ac lin 1 {LOW:g} {LOW:g}
wrdata ylow.txt i(vrfin)

* DRAIN NOISE INTO A SHORT
* KLU does not run .noise.
option sparse
noise v(nout) vrfin lin 1 {F0:g} {F0:g}
wrdata drain_noise.txt onoise_spectrum
.endc
.end
"""


def enable_deck(header, netlist, stdcell, fixture):
    return f"""ledrx_ic enable transient for the model
.include {header}
.include {netlist}
.include {fixture}
.include {stdcell}

* SUPPLIES, ENABLE AND PORTS
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdig}}
venin enin 0 pulse(0 {{vdig}} 10n 100p 100p 1 2)
xdriver enin en vdig 0 ledrx_enable_driver
xcell vdd 0 en 0 s d ledrx_ic
vs s 0 dc 0
vd d vdd dc 0

.options method=gear reltol=1e-4 rshunt=1e12 klu
.control
set num_threads=1
optran 1 1 1 1n 3u 1u
tran 0.2n 150n 0 0.2n
wrdata enable.txt v(en) i(vd) i(vdd)
.endc
.end
"""


def macro_netlist(bench, include, control=False):
    """The netlist of a bench deck, with its models, parameters and macro replaced.

    The deck's own .control section is kept only when control is set."""
    lines = []
    for line in Path(bench).read_text().split("\n")[1:]:
        word = line.strip().lower()
        if word.startswith(".control") and not control:
            break
        if word.startswith(".lib") or word.startswith(".param"):
            continue
        if word.startswith(".include circuits/ledrx.spice"):
            line = f".include {include}"
        elif word.startswith(".include ") and "$" not in word:
            line = f".include {ROOT / line.split()[1]}"
        lines.append(line)
    if not any(line == f".include {include}" for line in lines):
        raise FitError(f"{bench} does not include circuits/ledrx.spice")
    return "\n".join(lines)


def coils_only(macro):
    """circuits/ledrx.spice without its include of ledrx_ic, so another ledrx_ic can stand in."""
    text = Path(macro).read_text()
    if ".include ledrx_ic.spice" not in text:
        raise FitError(f"{macro} no longer includes ledrx_ic.spice")
    return text.replace(".include ledrx_ic.spice", "")


def model_cell(params):
    values = " ".join(f"{name}={params[name]:.6g}" for name in sorted(params))
    return f""".subckt ledrx_ic vdd vss en rfin s d
nmodel vdd vss en rfin s d ledrx_ic_va_fit
.ends ledrx_ic
.model ledrx_ic_va_fit ledrx_ic_va {values}
"""


AC_CONTROL = f"""
.control
set num_threads=1
optran 1 1 1 1n 3u 1u
op
ac lin 1 {F0:g} {F0:g}
let av_db = db(v(mg)/0.5)
print av_db
.endc
.end
"""

NOISE_CONTROL = """
.control
set num_threads=1
optran 1 1 1 1n 3u 1u
noise v(mg) vsrc lin 9 2.40e9 2.48e9 1
setplot noise1
wrdata noise.txt onoise_spectrum onoise_rsrc
.endc
.end
"""


# RUNS

FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such command|couldn't be loaded|unable to open|"
                     r"is not a valid .* line|^too (few|many) parameters|singular matrix.*aborted",
                     re.I | re.M)


def simulate(deck, folder, name, init):
    """Run one deck with ngspice in folder; any error in its log fails the bench."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK="ihp-sg13g2")
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = FAILURE.search(log)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise FitError(f"ngspice failed in {path}: {reason}")
    return log


def printed(log, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise FitError(f"the log printed {name} {len(found)} times, not once")
    return float(found[0])


def spice_init(folder, osdi=None):
    """A start-up file that loads the kit's compiled models and the fitted one, if any."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = [f"osdi '{path}'" for path in sorted((kit / "osdi").glob("*.osdi"))]
    if not lines:
        raise FitError(f"no compiled kit models in {kit / 'osdi'}")
    if osdi is not None:
        lines.append(f"osdi '{osdi}'")
    lines += ["set ng_nomodcheck", "set num_threads=1",
              f"setcs sourcepath = ( $sourcepath '{kit / 'models'}' '{ROOT}' )"]
    init = folder / "spice"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(lines) + "\n")
    return init


def compile_model(folder):
    osdi = folder / "ledrx_ic.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        raise FitError(f"openvaf failed on {SOURCE}: {done.stdout}{done.stderr}")
    return osdi


def corner_from_environment():
    try:
        return {"folder": Path(os.environ["SIGNOFF_DIR"]), "header": Path(os.environ["SIGNOFF_HEADER"]),
                "netlist": Path(os.environ["SIGNOFF_NETLIST"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
                "vdd": float(os.environ["SIGNOFF_VDD"])}
    except KeyError as missing:
        raise FitError(f"{missing} is not set: the model bench runs under signoff") from None


def bench(corner):
    """Block runs, the fit, and the ac and noise benches on the transistors and on the model."""
    folder = corner["folder"]
    macro = ROOT / "circuits" / "ledrx.spice"
    osdi = compile_model(folder)
    init = spice_init(folder, osdi)
    stdcell = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    load_ohm = tank_load(macro)

    simulate(block_deck(corner["header"], corner["netlist"], load_ohm), folder, "block", init)
    simulate(enable_deck(corner["header"], corner["netlist"], stdcell, ROOT / "benches" / "fixture.spice"),
             folder, "enable", init)
    params, misfit = fit_all(folder, corner["temp"], corner["vdd"])
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    (folder / "macro_transistors.spice").write_text(coils_only(macro))
    (folder / "macro_model.spice").write_text(model_cell(params) + coils_only(macro))
    figures = {}
    for kind, cells in (("transistors", f".include {corner['netlist']}\n"), ("model", "")):
        include = folder / f"macro_{kind}.spice"
        head = f"ledrx {kind}\n.include {corner['header']}\n{cells}"
        log = simulate(head + macro_netlist(ROOT / "benches" / "ac.sp", include) + AC_CONTROL,
                       folder, f"ac_{kind}", init)
        figures[f"av_db_{kind}"] = printed(log, "av_db")
        run = folder / f"noise_{kind}"
        run.mkdir(exist_ok=True)
        simulate(head + macro_netlist(ROOT / "benches" / "noise.sp", include) + NOISE_CONTROL,
                 run, "noise", init)
        frequency, total, source = read_noise(run / "noise.txt")
        figures[f"nf_db_{kind}"] = float(np.max(noise_figure_db(total, source, corner["temp"])))
    figures["av_error_db"] = abs(figures["av_db_model"] - figures["av_db_transistors"])
    return params, misfit, figures


UNITS = {"cb": ("pf", 1e12), "cg": ("ff", 1e15), "rb": ("kohm", 1e-3), "rg": ("ohm", 1), "ct": ("ff", 1e15),
         "cs": ("ff", 1e15), "gm": ("ms", 1e3), "gmb": ("ms", 1e3), "cx": ("ff", 1e15), "cd": ("ff", 1e15), "gd": ("ms", 1e3), "gamma": ("", 1),
         "idq": ("ma", 1e3), "isat": ("ma", 1e3), "iaux": ("ma", 1e3), "tdelay": ("ns", 1e9),
         "trise": ("ns", 1e9)}


def main(argv=None):
    argparse.ArgumentParser(description="Fit the Verilog-A model of ledrx_ic at one corner and "
                            "compare its Av and NF with the transistors'.").parse_args(argv)
    try:
        params, misfit, figures = bench(corner_from_environment())
    except (FitError, ValueError, FileNotFoundError, KeyError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    for name, value in params.items():
        unit, scale = UNITS[name]
        print(f"fit_{name}{'_' + unit if unit else ''} = {value * scale:.5g}")
    print(f"fit_misfit = {misfit:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
