import math

import numpy as np
import pytest

from conftest import CASES
from ledrx import envelope

F0 = 2.44e9
TAU = 20e-9
EDGE = 50e-9
FINAL = 0.1


def record(tmp_path, amplitude):
    time = np.arange(0, 600e-9, 1 / (F0 * 40))
    en = np.clip((time - EDGE) / 100e-12 + 0.5, 0, 1) * 1.2
    out = 0.45 + amplitude(time) * np.sin(2 * np.pi * F0 * time)
    gate = np.full_like(time, 0.66)
    fast = np.where((time > EDGE) & (time < EDGE + 40e-9), 1.2, 0.0)
    columns = []
    for signal in (en, out, gate, fast):
        columns += [time, signal]
    path = tmp_path / "wake.txt"
    np.savetxt(path, np.column_stack(columns))
    return path


def measure(path):
    time, signal = envelope.read(path, ("en", "out", "gate", "fast"))
    start = envelope.edge_time(time, signal["en"])
    centre, env = envelope.envelope(time, signal["out"], F0)
    return start, envelope.settling(centre, env, start)


def test_rising_envelope_settles_at_known_time(tmp_path):
    ramp = lambda t: FINAL * np.where(t > EDGE, 1 - np.exp(-(t - EDGE) / TAU), 0.0)
    start, (final, wake) = measure(record(tmp_path, ramp))
    assert start == pytest.approx(EDGE, abs=20e-12)
    assert final == pytest.approx(FINAL, rel=1e-3)
    expected = -TAU * math.log(1 - 10 ** (-1 / 20))
    assert wake == pytest.approx(expected, abs=1e-9)


def test_falling_envelope_settles_at_known_time(tmp_path):
    overshoot = lambda t: FINAL * np.where(t > EDGE, 1 + np.exp(-(t - EDGE) / TAU), 0.0)
    start, (final, wake) = measure(record(tmp_path, overshoot))
    expected = -TAU * math.log(10 ** (1 / 20) - 1)
    assert wake == pytest.approx(expected, abs=1e-9)


def test_main_prints_gain_against_half_the_source(tmp_path, capsys):
    ramp = lambda t: FINAL * np.where(t > EDGE, 1 - np.exp(-(t - EDGE) / TAU), 0.0)
    path = record(tmp_path, ramp)
    assert envelope.main([str(path), "--tone", "0.01"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(20 * math.log10(FINAL / 0.005), abs=0.01)
    assert float(printed["fast_width_ns"]) == pytest.approx(40.0, abs=0.1)


def test_envelope_still_moving_fails(tmp_path):
    slow = lambda t: FINAL * np.where(t > EDGE, 1 - np.exp(-(t - EDGE) / 200e-9), 0.0)
    with pytest.raises(ValueError):
        measure(record(tmp_path, slow))


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        envelope.read(tmp_path / "absent.txt", ("en",))
    with pytest.raises(ValueError):
        envelope.read(CASES / "garbled_wave.txt", ("en", "out"))
    assert envelope.main([str(tmp_path / "absent.txt"), "--tone", "0.01"]) == 1
