import os
import subprocess

import numpy as np
import pytest

from ledrx import model

# Typed in from a fit of the extracted ledrx_ic at tt, rounded.
KNOWN = {"cb": 3.0e-12, "cg": 145e-15, "rb": 40e3, "rg": 6.6, "ct": 286e-15, "cs": 62e-15,
         "gm": 33.9e-3, "gmb": 6.2e-3, "cx": 209e-15, "cd": 1.26e-12, "gd": 6.8e-3}


def write_record(folder, params):
    """The block runs' admittance files, as wrdata writes them, made by the model itself."""
    for port in range(3):
        rows = []
        for frequency in model.BAND:
            current = -model.port_admittance(params, frequency)[:, port]
            rows.append([value for row in range(3)
                         for value in (frequency, current[row].real, current[row].imag)])
        np.savetxt(folder / f"y{port + 1}.txt", rows)
    low = -model.port_admittance(params, model.LOW)[0, 0]
    np.savetxt(folder / "ylow.txt", [[model.LOW, low.real, low.imag]])


def test_fit_recovers_known_parameters(tmp_path):
    write_record(tmp_path, KNOWN)
    params, misfit = model.fit_small_signal(model.BAND, *model.read_admittance(tmp_path))
    assert misfit < 1e-4
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=0.01), name


@pytest.mark.parametrize("name", ["gm", "ct", "cg", "rg", "cd", "cx"])
def test_fit_follows_a_parameter_moved_by_two(tmp_path, name):
    moved = dict(KNOWN, **{name: 2 * KNOWN[name]})
    write_record(tmp_path, moved)
    params, _ = model.fit_small_signal(model.BAND, *model.read_admittance(tmp_path))
    assert params[name] == pytest.approx(2 * KNOWN[name], rel=0.02)


def test_missing_record_fails(tmp_path):
    write_record(tmp_path, KNOWN)
    (tmp_path / "y2.txt").unlink()
    with pytest.raises(model.FitError, match="no record"):
        model.read_admittance(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path, KNOWN)
    lines = (tmp_path / "y3.txt").read_text().split("\n")
    lines[2] = lines[2].replace("e", "x", 1)
    (tmp_path / "y3.txt").write_text("\n".join(lines))
    with pytest.raises(model.FitError, match="garbled"):
        model.read_admittance(tmp_path)


def test_record_at_other_frequencies_fails(tmp_path):
    write_record(tmp_path, KNOWN)
    data = np.loadtxt(tmp_path / "y1.txt")
    data[:, [0, 3, 6]] *= 1.1
    np.savetxt(tmp_path / "y1.txt", data)
    with pytest.raises(model.FitError, match="frequencies"):
        model.read_admittance(tmp_path)


def test_gamma_recovered_from_drain_noise():
    for gamma in (0.6, 1.2):
        measured = model.drain_noise(KNOWN, model.F0, 27.0, gamma)
        assert model.fit_gamma(KNOWN, model.F0, 27.0, measured) == pytest.approx(gamma, rel=1e-6)


def test_drain_noise_of_the_tank_alone():
    # With gm and the gate resistors' noise negligible, the short sees 4kT gd.
    quiet = dict(KNOWN, gm=1e-12, gmb=1e-12, rg=1e12, rb=1e12)
    expected = 4 * model.BOLTZMANN * 300.15 * KNOWN["gd"]
    assert model.drain_noise(quiet, model.F0, 27.0, 1.0) == pytest.approx(expected, rel=1e-6)


def test_noise_below_the_resistors_fails():
    floor = model.drain_noise(KNOWN, model.F0, 27.0, 0.0)
    with pytest.raises(model.FitError, match="gamma"):
        model.fit_gamma(KNOWN, model.F0, 27.0, 0.5 * floor)


def sweep(isat, slope, quiescent, even=0.0):
    source = np.round(np.arange(-0.3, 0.3001, 0.01), 6)
    return source, quiescent + isat * np.tanh(-slope * source / isat) + even * source ** 2


def test_saturation_recovered_with_an_even_part():
    source, drain = sweep(8e-3, 40e-3, 4e-3, even=0.05)
    quiescent, isat = model.fit_saturation(source, drain)
    assert quiescent == pytest.approx(4e-3)
    assert isat == pytest.approx(8e-3, rel=1e-3)
    _, doubled = model.fit_saturation(*sweep(16e-3, 40e-3, 4e-3))
    assert doubled == pytest.approx(16e-3, rel=1e-3)


def test_saturation_sweep_must_rise_and_fall_the_right_way():
    source, drain = sweep(8e-3, 40e-3, 4e-3)
    with pytest.raises(model.FitError, match="rise"):
        model.fit_saturation(source[::-1], drain[::-1])
    with pytest.raises(model.FitError, match="does not fall"):
        model.fit_saturation(source, 8e-3 - drain)


def enable_record(delay, boost=1.4e-3):
    """en at 10 ns, drain current from 14 to 18 ns, and a boost that falls over 4 ns, centred on the delay."""
    time = np.arange(0, 150e-9, 0.2e-9)
    en = np.where(time > 10e-9, 1.2, 0.0)
    drain = 4e-3 * np.clip((time - 14e-9) / 4e-9, 0, 1)
    end = 10.1e-9 + delay
    boosted = np.where(time > 11e-9, boost * np.clip((end + 2e-9 - time) / 4e-9, 0, 1), 0.0)
    return time, en, drain, drain + np.where(time > 11e-9, 0.33e-3, 0.0) + boosted


def test_enable_delay_and_rise():
    for delay in (30e-9, 60e-9):
        found, rise = model.fit_enable(*enable_record(delay), 1.2)
        assert found == pytest.approx(delay, abs=0.3e-9)
        assert rise == pytest.approx(3.2e-9 / 2.2, rel=0.05)


def test_enable_without_boost_fails():
    with pytest.raises(model.FitError, match="no boost"):
        model.fit_enable(*enable_record(60e-9, boost=0.0), 1.2)


def test_tank_load_of_the_macro_coil():
    # 3 nH with 4.6 ohm at 2.44 GHz: 4.6 + (46.0 ohm)^2 / 4.6
    assert model.tank_load(model.ROOT / "circuits" / "ledrx.spice") == pytest.approx(464.46, abs=0.05)


def run_model_deck(folder, deck):
    """Compile the model into folder and run deck there with ngspice."""
    osdi = model.compile_model(folder)
    (folder / ".spiceinit").write_text(f"osdi '{osdi}'\n")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_compiled_model_matches_its_equations(tmp_path):
    # The Verilog-A model, run by ngspice, against the network the fit uses.
    params = dict(KNOWN, gamma=1.0, idq=4e-3, isat=8e-3, iaux=0.3e-3, tdelay=40e-9, trise=2e-9)
    deck = f"""model admittance
vdd vdd 0 1.2
ven en 0 1.2
{model.model_cell(params)}
xcell vdd 0 en rfin s d ledrx_ic
vrfin rfin 0 dc 0 ac 1
vs s 0 dc 0 ac 0
vd d vdd dc 0 ac 0
.control
ac lin 1 {model.F0:g} {model.F0:g}
wrdata y1.txt i(vrfin) i(vs) i(vd)
alter @vrfin[acmag]=0
alter @vs[acmag]=1
ac lin 1 {model.F0:g} {model.F0:g}
wrdata y2.txt i(vrfin) i(vs) i(vd)
alter @vs[acmag]=0
alter @vd[acmag]=1
ac lin 1 {model.F0:g} {model.F0:g}
wrdata y3.txt i(vrfin) i(vs) i(vd)
.endc
.end
"""
    run_model_deck(tmp_path, deck)
    expected = model.port_admittance(params, model.F0)
    for port in range(3):
        data = np.loadtxt(tmp_path / f"y{port + 1}.txt", ndmin=2)[0]
        measured = -(data[1::3] + 1j * data[2::3])
        assert np.allclose(measured, expected[:, port], rtol=1e-3, atol=1e-7), port


def test_enable_state_restarts_at_every_edge(tmp_path):
    # en high at 10 ns, low at 110 ns, high again at 140 ns; the drain current follows e.
    params = dict(KNOWN, gamma=1.0, idq=4e-3, isat=8e-3, iaux=0.0, tdelay=40e-9, trise=0.5e-9)
    deck = f"""model enable
vdd vdd 0 1.2
ven en 0 pwl(0 0 10n 0 10.1n 1.2 110n 1.2 110.1n 0 140n 0 140.1n 1.2)
{model.model_cell(params)}
xcell vdd 0 en 0 0 d ledrx_ic
vd d vdd 0
.control
tran 0.05n 220n 0 0.05n
wrdata enable.txt i(vd)
.endc
.end
"""
    run_model_deck(tmp_path, deck)
    data = np.loadtxt(tmp_path / "enable.txt")
    time, current = data[:, 0], -data[:, 1] / 4e-3
    rises = time[1:][(current[:-1] < 0.5) & (current[1:] >= 0.5)]
    falls = time[1:][(current[:-1] >= 0.5) & (current[1:] < 0.5)]
    assert rises == pytest.approx([50.05e-9, 180.05e-9], abs=1e-9)
    assert falls == pytest.approx([110.1e-9], abs=1.5e-9)


def test_fit_stays_off_a_vanishing_gate_resistance(tmp_path):
    # A record with micro-ohms of gate resistance and no source capacitance drives the fit onto its bounds.
    write_record(tmp_path, dict(KNOWN, rg=1.6e-6, cs=2.5e-20))
    with pytest.raises(model.FitError, match="bound of rg, cs"):
        model.fit_small_signal(model.BAND, *model.read_admittance(tmp_path))
