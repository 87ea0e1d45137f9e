import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from ledrx import compression

F0 = 2.44e9
GAIN = 10.0
LIMIT = 0.5                                    # tanh output swing, V
STEPS, STEP_DB, START_DBM, DWELL = 21, 1.0, -35.0, 4e-9


def tanh_fundamental(amplitude):
    """Fundamental of LIMIT tanh(GAIN x / LIMIT) for x = amplitude sin, by quadrature."""
    integrand = lambda theta: LIMIT * np.tanh(GAIN * amplitude * np.sin(theta) / LIMIT) * np.sin(theta)
    return quad(integrand, 0, 2 * np.pi, limit=200)[0] / np.pi


def gain_db(dbm):
    amplitude = compression.open_circuit_amplitude(dbm) / 2
    return 20 * np.log10(tanh_fundamental(amplitude) / amplitude)


def expected_p1db():
    """Available power where the gain is 1 dB below its value at the first step."""
    reference = gain_db(START_DBM)
    return brentq(lambda dbm: gain_db(dbm) - reference + 1.0, START_DBM, START_DBM + 30)


def test_tanh_amplifier_compresses_at_known_power(tmp_path, capsys):
    time = np.arange(0, STEPS * DWELL, 1 / (F0 * 50))
    power = START_DBM + STEP_DB * np.minimum(np.floor(time / DWELL), STEPS - 1)
    half_source = compression.open_circuit_amplitude(power) / 2
    out = 0.45 + LIMIT * np.tanh(GAIN * half_source * np.sin(2 * np.pi * F0 * time) / LIMIT)
    path = tmp_path / "compression.txt"
    np.savetxt(path, np.column_stack([time, out]))
    arguments = [str(path), "--start-dbm", str(START_DBM), "--step-db", str(STEP_DB),
                 "--dwell", str(DWELL), "--steps", str(STEPS)]
    assert compression.main(arguments) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["small_signal_gain_db"]) == pytest.approx(gain_db(START_DBM), abs=0.01)
    assert float(printed["ip1db_dbm"]) == pytest.approx(expected_p1db(), abs=0.1)


def test_p1db_interpolates_between_steps():
    power = np.array([-30.0, -25.0, -20.0, -15.0])
    gain = np.array([20.0, 19.9, 19.5, 18.5])
    assert compression.input_p1db(power, gain) == pytest.approx(-17.5)


def test_no_compression_or_bad_steps_fail():
    with pytest.raises(ValueError):
        compression.input_p1db([-30, -20, -10], [20.0, 19.8, 19.5])
    with pytest.raises(ValueError):
        compression.input_p1db([-10, -20, -30], [20.0, 19.0, 18.0])


def test_missing_waveform_fails(tmp_path):
    arguments = [str(tmp_path / "absent.txt"), "--start-dbm", "-40", "--step-db", "2",
                 "--dwell", "1e-8", "--steps", "5"]
    assert compression.main(arguments) == 1
