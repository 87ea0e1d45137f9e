import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from ledrx import compression

F0 = 2.44e9
GAIN = 10.0
LIMIT = 0.5                                    # tanh output swing, V
STEPS, STEP_DB, START_DBM, DWELL = 21, 1.0, -35.0, 12e-9
LAG = 1e-9                                     # envelope time constant of the lagging amplifier
SOURCE_AT_MINUS_40_DBM = 6.325e-3              # V peak open-circuit, sqrt(8 R P) with R = 50 ohm


def source_amplitude(dbm):
    return SOURCE_AT_MINUS_40_DBM * 10 ** ((np.asarray(dbm) + 40) / 20)


def tanh_fundamental(amplitude):
    """Fundamental of LIMIT tanh(GAIN x / LIMIT) for x = amplitude sin, by quadrature."""
    integrand = lambda theta: LIMIT * np.tanh(GAIN * amplitude * np.sin(theta) / LIMIT) * np.sin(theta)
    return quad(integrand, 0, 2 * np.pi, limit=200)[0] / np.pi


def gain_db(dbm):
    amplitude = source_amplitude(dbm) / 2
    return 20 * np.log10(tanh_fundamental(amplitude) / amplitude)


def expected_p1db():
    """Available power where the gain is 1 dB below its value at the first step."""
    reference = gain_db(START_DBM)
    return brentq(lambda dbm: gain_db(dbm) - reference + 1.0, START_DBM, START_DBM + 30)


def stepped_record(tmp_path, lag=0.0):
    """Stepped tone through the tanh stage; with lag, the drive amplitude follows each step as 1 - exp(-t/lag)."""
    time = np.arange(0, STEPS * DWELL, 1 / (F0 * 50))
    step = np.minimum(np.floor(time / DWELL), STEPS - 1)
    half_source = source_amplitude(START_DBM + STEP_DB * step) / 2
    if lag > 0:
        previous = np.concatenate(([0.0], half_source[:-1]))
        starts = np.nonzero(half_source != previous)[0]
        drive = np.empty_like(half_source)
        level = 0.0
        for index, start in enumerate(starts):
            stop = starts[index + 1] if index + 1 < len(starts) else len(time)
            target = half_source[start]
            settle = np.exp(-(time[start:stop] - time[start]) / lag)
            drive[start:stop] = target + (level - target) * settle
            level = drive[stop - 1]
        half_source = drive
    out = 0.45 + LIMIT * np.tanh(GAIN * half_source * np.sin(2 * np.pi * F0 * time) / LIMIT)
    path = tmp_path / "compression.txt"
    np.savetxt(path, np.column_stack([time, out]))
    return path


def run(path, capsys):
    arguments = [str(path), "--start-dbm", str(START_DBM), "--step-db", str(STEP_DB),
                 "--dwell", str(DWELL), "--steps", str(STEPS)]
    assert compression.main(arguments) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_source_amplitude_at_minus_40_dbm():
    assert compression.open_circuit_amplitude(-40.0) == pytest.approx(SOURCE_AT_MINUS_40_DBM, rel=1e-3)
    assert compression.open_circuit_amplitude(-20.0) == pytest.approx(10 * SOURCE_AT_MINUS_40_DBM, rel=1e-3)


def test_tanh_amplifier_compresses_at_known_power(tmp_path, capsys):
    printed = run(stepped_record(tmp_path), capsys)
    assert printed["small_signal_gain_db"] == pytest.approx(gain_db(START_DBM), abs=0.01)
    assert printed["ip1db_dbm"] == pytest.approx(expected_p1db(), abs=0.1)


def test_lagging_amplifier_is_measured_after_it_settles(tmp_path, capsys):
    printed = run(stepped_record(tmp_path, lag=LAG), capsys)
    assert printed["small_signal_gain_db"] == pytest.approx(gain_db(START_DBM), abs=0.01)
    assert printed["ip1db_dbm"] == pytest.approx(expected_p1db(), abs=0.1)


def test_window_lies_at_the_end_of_each_step():
    time = np.arange(0, 3 * DWELL, 1 / (F0 * 50))
    late = (time % DWELL) > 0.6 * DWELL
    for step in range(3):
        end = DWELL * (step + 1) - 0.5 / F0
        tone = lambda keep: 0.3 * keep * np.sin(2 * np.pi * F0 * time)
        assert compression.fundamental(time, tone(late), F0, end) == pytest.approx(0.3, rel=1e-3)
        assert compression.fundamental(time, tone(~late), F0, end) == pytest.approx(0.0, abs=1e-3)


def test_repeated_time_points_are_taken(tmp_path):
    time = np.arange(0, 4e-9, 1 / (F0 * 50))
    time = np.sort(np.concatenate((time, time[100:103])))
    value = 0.2 * np.sin(2 * np.pi * F0 * time)
    assert compression.fundamental(time, value, F0, 3.5e-9) == pytest.approx(0.2, rel=1e-3)


def test_p1db_interpolates_between_steps():
    power = np.array([-30.0, -25.0, -20.0, -15.0])
    gain = np.array([20.0, 19.9, 19.5, 18.5])
    assert compression.input_p1db(power, gain) == pytest.approx(-17.5)


def test_no_compression_or_bad_steps_fail():
    with pytest.raises(ValueError):
        compression.input_p1db([-30, -20, -10], [20.0, 19.8, 19.5])
    with pytest.raises(ValueError):
        compression.input_p1db([-10, -20, -30], [20.0, 19.0, 18.0])


def test_window_outside_the_record_fails():
    time = np.arange(0, 4e-9, 1 / (F0 * 50))
    with pytest.raises(ValueError):
        compression.fundamental(time, np.sin(2 * np.pi * F0 * time), F0, 5e-9)


def test_missing_waveform_fails(tmp_path):
    arguments = [str(tmp_path / "absent.txt"), "--start-dbm", "-40", "--step-db", "2",
                 "--dwell", "1e-8", "--steps", "5"]
    assert compression.main(arguments) == 1
