import subprocess
from pathlib import Path

import numpy as np
import pytest

from ledrx import linearity, model

ROOT = Path(__file__).resolve().parents[1]
TWO_TONE = [linearity.WANTED, linearity.SECOND, *linearity.PRODUCTS]
GAIN_DB = 17.0                                  # output dBV over input dBm, both tones
IIP3_DBM = 2.0


def write_record(path, tones, stop, step=linearity.MAX_STEP):
    """A wrdata record of sines (frequency, amplitude, phase) on the simulator's full step."""
    time = np.arange(round(stop / step) + 1) * step
    value = 0.45 + sum(amplitude * np.sin(2 * np.pi * frequency * time + phase)
                       for frequency, amplitude, phase in tones)
    np.savetxt(path, np.column_stack([time, value]))
    return path


def two_tone_levels(dbm, lower_iip3=IIP3_DBM, upper_iip3=IIP3_DBM):
    """Fundamental and product amplitudes (V) whose lines cross at the given intercepts."""
    fundamental = 10 ** ((GAIN_DB + dbm) / 20)
    products = [10 ** ((GAIN_DB + dbm - 2 * (iip3 - dbm)) / 20) for iip3 in (lower_iip3, upper_iip3)]
    return [fundamental, fundamental, *products]


def measured_two_tone(tmp_path, lower_iip3=IIP3_DBM, upper_iip3=IIP3_DBM):
    window = linearity.window_length([linearity.WANTED, linearity.SECOND])
    stop = linearity.SETTLE + window
    read = []
    for index, dbm in enumerate(linearity.TWO_TONE_DBM):
        amplitudes = two_tone_levels(dbm, lower_iip3, upper_iip3)
        tones = [(frequency, amplitude, 0.3 * number + index)
                 for number, (frequency, amplitude) in enumerate(zip(TWO_TONE, amplitudes))]
        path = write_record(tmp_path / f"two_tone_{index}.txt", tones, stop)
        read.append(linearity.held(linearity.measure(path, TWO_TONE, window, stop), path.name))
    read = np.array(read)
    return linearity.intercept(linearity.TWO_TONE_DBM, (read[:, 0] + read[:, 1]) / 2, read[:, 2], read[:, 3])


# WINDOWS

def test_windows_hold_whole_periods_of_every_tone():
    assert linearity.window_length([2.440e9, 2.441e9]) == pytest.approx(1e-6)
    assert linearity.window_length([2.440e9, 2.445e9]) == pytest.approx(200e-9)
    assert linearity.window_length([2.440e9, 2.450e9]) == pytest.approx(100e-9)
    assert linearity.window_length([2.440e9]) == pytest.approx(100e-9)
    with pytest.raises(ValueError, match="whole positive hertz"):
        linearity.window_length([2.4405e9 + 0.25])


# TWO-TONE INTERCEPT

def test_synthetic_two_tone_gives_its_intercept(tmp_path):
    result = linearity.intercept(*[np.array(column) for column in zip(*[
        (dbm, GAIN_DB + dbm, GAIN_DB + 3 * dbm - 2 * IIP3_DBM, GAIN_DB + 3 * dbm - 2 * IIP3_DBM)
        for dbm in linearity.TWO_TONE_DBM])])
    assert result["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=1e-9)
    measured = measured_two_tone(tmp_path)
    assert measured["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.02)
    assert measured["lower_slope"] == pytest.approx(3, abs=0.01)


def test_negative_intercept_keeps_its_sign(tmp_path):
    assert measured_two_tone(tmp_path, -4.0, -4.0)["iip3_dbm"] == pytest.approx(-4.0, abs=0.02)


@pytest.mark.parametrize("lower, upper, worst", [(-3.0, 1.0, "lower"), (1.0, -3.0, "upper")])
def test_the_worse_product_sets_the_intercept(tmp_path, lower, upper, worst):
    result = measured_two_tone(tmp_path, lower, upper)
    assert result["worst"] == worst
    assert result["iip3_dbm"] == pytest.approx(min(lower, upper), abs=0.02)
    assert result["lower_iip3_dbm"] == pytest.approx(lower, abs=0.02)
    assert result["upper_iip3_dbm"] == pytest.approx(upper, abs=0.02)


def test_product_of_the_wrong_slope_fails():
    power = np.array(linearity.TWO_TONE_DBM)
    with pytest.raises(ValueError, match="lower product rises 2.00 dB per dB"):
        linearity.intercept(power, GAIN_DB + power, 2 * power - 40, 3 * power - 40)


def test_compressed_fundamental_fails():
    power = np.array(linearity.TWO_TONE_DBM)
    with pytest.raises(ValueError, match="not small"):
        linearity.intercept(power, GAIN_DB + 0.5 * power, 3 * power - 40, 3 * power - 40)


@pytest.mark.parametrize("change, message", [
    (lambda columns: columns[:1] + [columns[1][:2]] + columns[2:], "same two or more"),
    (lambda columns: columns[:2] + [np.array([np.nan, 1.0, 2.0])] + columns[3:], "not finite"),
    (lambda columns: [columns[0][::-1]] + columns[1:], "must rise"),
])
def test_garbled_two_tone_figures_fail(change, message):
    power = np.array(linearity.TWO_TONE_DBM)
    columns = [power, GAIN_DB + power, 3 * power - 40, 3 * power - 40]
    with pytest.raises(ValueError, match=message):
        linearity.intercept(*change(columns))


# DESENSITISATION

def falling_gains(blocker_dbm, reference=17.0, strength=2000.0):
    """A small-signal gain divided by 1 + strength P, with P the blocker's power in W."""
    return reference - 20 * np.log10(1 + strength * 1e-3 * 10 ** (np.asarray(blocker_dbm) / 10))


def test_desense_point_of_a_known_fall():
    exact = 10 * np.log10((10 ** (1 / 20) - 1) / 2000.0 * 1e3)
    found = linearity.desense_point(linearity.BLOCKER_DBM, falling_gains(linearity.BLOCKER_DBM), 17.0)
    assert found == pytest.approx(exact, abs=0.03)


def test_desense_is_taken_from_the_reference_gain():
    gains = falling_gains(linearity.BLOCKER_DBM)
    assert linearity.desense_point(linearity.BLOCKER_DBM, gains + 0.5, 17.5) == pytest.approx(
        linearity.desense_point(linearity.BLOCKER_DBM, gains, 17.0), abs=1e-9)


@pytest.mark.parametrize("gains, reference, message", [
    (np.full(11, 17.0), 17.0, "fell only 0.00 dB"),
    (np.full(11, 15.5), 17.0, "already takes 1.50 dB"),
    (np.r_[np.nan, np.full(10, 15.0)], 17.0, "not finite"),
    (np.full(3, 15.0), 17.0, "a gain at each"),
])
def test_bad_blocker_sweeps_fail(gains, reference, message):
    with pytest.raises(ValueError, match=message):
        linearity.desense_point(linearity.BLOCKER_DBM, gains, reference)


def test_gain_reads_as_the_ac_bench():
    source = linearity.open_circuit_amplitude(-60.0) / 2
    assert linearity.gain_db(20 * np.log10(10 * source), -60.0) == pytest.approx(20.0, abs=1e-9)


# RECORDS

def test_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        linearity.measure(tmp_path / "record.txt", TWO_TONE, 1e-6, 1.5e-6)


def test_garbled_record_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", [(linearity.WANTED, 0.1, 0)], 0.6e-6)
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="garbled"):
        linearity.measure(path, [linearity.WANTED], 100e-9, 0.6e-6)


def test_short_record_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", [(linearity.WANTED, 0.1, 0)], 0.5e-6)
    with pytest.raises(ValueError, match="not at"):
        linearity.measure(path, [linearity.WANTED], 100e-9, 0.6e-6)


def test_record_on_a_coarse_step_gives_no_figure(tmp_path):
    path = write_record(tmp_path / "record.txt", [(linearity.WANTED, 0.1, 0)], 0.6e-6, step=10e-12)
    reading = linearity.measure(path, [linearity.WANTED], 100e-9, 0.6e-6)
    assert reading["steady"] == 0
    with pytest.raises(ValueError, match="only 0.0% of the steps"):
        linearity.held(reading, "coarse")


def held_reading(gain, steady=1.0):
    level = gain + 20 * np.log10(linearity.open_circuit_amplitude(linearity.WANTED_DBM) / 2)
    return {"levels": np.array([level]), "steady": steady}


def desense_readings(cut_from_dbm):
    """Readings of a known fall at 3 MHz, with the step cut from a blocker power up."""
    read = {"wanted_alone": held_reading(17.0)}
    for dbm, gain in zip(linearity.BLOCKER_DBM, falling_gains(linearity.BLOCKER_DBM)):
        read[f"blocker_3mhz_{dbm:+g}"] = held_reading(gain, 0.5 if dbm >= cut_from_dbm else 1.0)
    for dbm in linearity.TWO_TONE_DBM:
        levels = [GAIN_DB + dbm, GAIN_DB + dbm, GAIN_DB + 3 * dbm - 2 * IIP3_DBM, GAIN_DB + 3 * dbm - 2 * IIP3_DBM]
        read[f"two_tone_{-dbm:g}"] = {"levels": np.array(levels), "steady": 1.0}
    return read


def test_a_cut_step_beyond_the_one_db_point_is_only_recorded():
    result = linearity.figures(desense_readings(-8.0), offsets=(3,))
    assert result["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=1e-3)
    assert result["detail"]["step_cut"]["3"] == [-8.0, -6.0, -4.0, -2.0, 0.0]


def test_a_cut_step_at_the_one_db_point_fails():
    with pytest.raises(ValueError, match="blocker_3mhz_-12: only 50.0%"):
        linearity.figures(desense_readings(-12.0), offsets=(3,))


def test_unsettled_record_fails(tmp_path):
    stop = 0.6e-6
    time = np.arange(round(stop / linearity.MAX_STEP) + 1) * linearity.MAX_STEP
    value = (1 + 0.5 * np.exp(-time / 200e-9)) * 0.1 * np.sin(2 * np.pi * linearity.WANTED * time)
    path = tmp_path / "record.txt"
    np.savetxt(path, np.column_stack([time, value]))
    with pytest.raises(ValueError, match="has not settled"):
        linearity.measure(path, [linearity.WANTED], 100e-9, stop)


def test_missing_fit_stops_the_run(tmp_path, capsys):
    fit = tmp_path / "fit"
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold"):
        (fit / corner).mkdir(parents=True)
        (fit / corner / "params.json").write_text("{}")
        (fit / corner / "header.spice").write_text("* corner\n")
    arguments = ["--config", str(ROOT / "signoff" / "ledrx.toml"), "--fit", str(fit), "--out", str(tmp_path / "out"),
                 "--json", str(tmp_path / "linearity.json"), "--doc", str(tmp_path / "linearity.md")]
    assert linearity.main(arguments) == 1
    assert "no params.json for ff_hot" in capsys.readouterr().err
    assert not (tmp_path / "linearity.json").exists()


def test_garbled_fit_stops_the_run(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "params.json").write_text('{"gm": 0.03,')
    (tmp_path / "tt" / "header.spice").write_text("* tt\n")
    with pytest.raises(linearity.LinearityError, match="garbled"):
        linearity.corner_inputs(tmp_path, ["tt"])


# DECKS

def test_macro_deck_sums_two_sines_of_equal_power(tmp_path):
    deck = linearity.macro_deck(tmp_path / "header.spice", "", tmp_path / "macro.spice",
                                [(linearity.WANTED, -25.0), (linearity.SECOND, -25.0)], 1.5e-6)
    sources = [line.split() for line in deck.splitlines() if line.startswith("vtone")]
    assert [source[1:3] for source in sources] == [["vsrc", "tone1"], ["tone1", "0"]]
    amplitudes = {source[6] for source in sources}
    assert amplitudes == {f"{linearity.open_circuit_amplitude(-25.0):.7g}"}
    assert "ac 1" not in deck and "rsrc vsrc src 50" in deck and "xcoil src rfin 0 ledrx_gate_coil" in deck
    assert "tran 5e-12 1.5e-06 0 5e-12" in deck


def test_deck_without_the_ac_source_fails(tmp_path, monkeypatch):
    bench = tmp_path / "ac.sp"
    bench.write_text((ROOT / "benches" / "ac.sp").read_text().replace("vsrc vsrc 0 dc 0 ac 1", "vsrc vsrc 0 dc 0"))
    monkeypatch.setattr(linearity, "AC_BENCH", bench)
    with pytest.raises(linearity.LinearityError, match="one source line"):
        linearity.macro_deck(tmp_path / "header.spice", "", tmp_path / "macro.spice", [(linearity.WANTED, -25.0)], 1e-6)


def test_known_chain_levels_at_resonance():
    dbm = -30.0
    amplitude = linearity.open_circuit_amplitude(dbm) * 200 / 250
    expected = 300 * abs(linearity.CHAIN_G1 * amplitude + 0.75 * linearity.CHAIN_G3 * amplitude ** 3)
    assert linearity.known_levels([(linearity.WANTED, dbm)], [linearity.WANTED])[0] == pytest.approx(expected, rel=1e-6)


def test_known_chain_reads_right_in_ngspice(tmp_path):
    init = tmp_path / "spice"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    job = linearity.Job("two_tone", [(linearity.WANTED, -25.0), (linearity.SECOND, -25.0)], TWO_TONE,
                        linearity.known_deck)
    read = linearity.held(job.run(tmp_path, init), job.name)
    exact = 20 * np.log10(linearity.known_levels(job.tones, TWO_TONE))
    assert np.max(np.abs(read - exact)) < linearity.KNOWN_LEVEL_DB


def test_failed_simulation_raises(tmp_path):
    init = tmp_path / "spice"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    job = linearity.Job("broken", [(linearity.WANTED, -25.0)], [linearity.WANTED],
                        lambda tones, stop: linearity.known_deck(tones, stop).replace("rin in 0", "rin in"))
    with pytest.raises(model.FitError, match="ngspice failed"):
        job.run(tmp_path, init)


def test_failure_in_a_run_exits_non_zero(tmp_path, monkeypatch, capsys):
    def fail(args):
        raise model.FitError("ngspice failed in run.sp: timestep too small")
    monkeypatch.setattr(linearity, "record", fail)
    assert linearity.main(["--json", str(tmp_path / "linearity.json"), "--doc", str(tmp_path / "linearity.md")]) == 1
    assert "timestep too small" in capsys.readouterr().err
    assert not (tmp_path / "linearity.json").exists()


# TRANSISTOR CHECK

def test_estimate_scales_the_transient():
    log = "Total analysis time (seconds) = 10\nfoo\nTotal analysis time (seconds) = 40\n"
    assert linearity.estimate(log, 20e-9, 1.5e-6) == pytest.approx((10, 30, 10 + 30 * 75))


def test_estimate_needs_both_times():
    with pytest.raises(linearity.LinearityError, match="analysis times"):
        linearity.estimate("Total analysis time (seconds) = 10\n", 20e-9, 1.5e-6)


# MAKE

def test_make_linearity_runs_the_module_on_two_cores():
    done = subprocess.run(["make", "--no-print-directory", "-n", "linearity"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    (command,) = [line.split() for line in done.stdout.splitlines() if line.strip()]
    assert command[1:3] == ["-m", "ledrx.linearity"]
    assert command[command.index("--cores") + 1] == "2"
