import math

import numpy as np
import pytest

from conftest import CASES
from ledrx import envelope

F0 = 2.44e9
TAU = 20e-9
EDGE = 50e-9
FINAL = 0.1


GATE_FINAL = 0.66
VCAS_FINAL = 1.2
FAST_WIDTH = 40e-9


def record(tmp_path, amplitude, gate=lambda t: np.full_like(t, GATE_FINAL),
           vcas=lambda t: np.full_like(t, VCAS_FINAL)):
    time = np.arange(0, 600e-9, 1 / (F0 * 40))
    en = np.clip((time - EDGE) / 100e-12 + 0.5, 0, 1) * 1.2
    out = 0.45 + amplitude(time) * np.sin(2 * np.pi * F0 * time)
    fast = np.where((time > EDGE) & (time < EDGE + FAST_WIDTH), 1.2, 0.0)
    columns = []
    for signal in (en, out, gate(time), fast, vcas(time)):
        columns += [time, signal]
    path = tmp_path / "wake.txt"
    np.savetxt(path, np.column_stack(columns))
    return path


def measure(path):
    time, signal = envelope.read(path, ("en", "out", "gate", "fast", "vcas"))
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


def settling_node(final, offset):
    """A node held offset away from its final value until fast falls, then settling with a 20 ns time constant."""
    fall = EDGE + FAST_WIDTH
    return lambda t: final + offset * np.where(t < fall, 1.0, np.exp(-(t - fall) / 20e-9))


@pytest.mark.parametrize("offset_mv", [12.0, -7.0])
def test_gate_error_has_known_size_and_sign(tmp_path, capsys, offset_mv):
    ramp = lambda t: FINAL * np.where(t > EDGE, 1 - np.exp(-(t - EDGE) / TAU), 0.0)
    path = record(tmp_path, ramp, settling_node(GATE_FINAL, offset_mv * 1e-3),
                  settling_node(VCAS_FINAL, -3 * offset_mv * 1e-3))
    assert envelope.main([str(path), "--tone", "0.01"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # half of the averaging period lies after the fall, where the node has moved by under 1%
    assert float(printed["gate_error_mv"]) == pytest.approx(offset_mv, rel=0.01)
    assert float(printed["vcas_error_mv"]) == pytest.approx(-3 * offset_mv, rel=0.01)


def test_gate_error_ignores_a_glitch_in_dense_steps():
    # 10 ps steps, and 0.5 ps steps over the 20 ps after the edge, where the node spikes by 200 mV.
    at = 95e-9
    coarse = np.arange(0, 300e-9, 10e-12)
    dense = np.arange(at - 20e-12, at, 0.5e-12)
    time = np.unique(np.concatenate((coarse, dense)))
    value = np.where(time < at - 50e-12, GATE_FINAL + 4e-3, GATE_FINAL)
    value = np.where((time >= at - 20e-12) & (time < at), GATE_FINAL + 0.2, value)
    # 20 ps of +200 mV in a 410 ps period adds about 9.8 mV to the 4 mV step's 3.5 mV
    expected = (4e-3 * (1 / F0 - 50e-12) + 0.2 * 20e-12) * F0
    assert envelope.error_at(time, value, at, F0) == pytest.approx(expected, rel=0.02)
    for sign in (1, -1):
        flipped = GATE_FINAL + sign * (value - GATE_FINAL)
        assert envelope.error_at(time, flipped, at, F0) == pytest.approx(sign * expected, rel=0.02)


def test_gate_error_needs_samples_near_the_edge():
    time = np.linspace(0, 600e-9, 61)
    with pytest.raises(ValueError):
        envelope.error_at(time, np.full_like(time, GATE_FINAL), 95e-9, F0)


def test_envelope_still_moving_fails(tmp_path):
    slow = lambda t: FINAL * np.where(t > EDGE, 1 - np.exp(-(t - EDGE) / 200e-9), 0.0)
    with pytest.raises(ValueError):
        measure(record(tmp_path, slow))


def write_columns(tmp_path, columns):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack(columns))
    return path


def test_waveform_with_time_running_backwards_fails(tmp_path):
    time = np.linspace(0, 1e-9, 20)
    time[10], time[11] = time[11], time[10]
    with pytest.raises(ValueError, match="backwards"):
        envelope.read(write_columns(tmp_path, [time, time, time, time]), ("en", "out"))


def test_waveform_with_disagreeing_time_columns_fails(tmp_path):
    time = np.linspace(0, 1e-9, 20)
    with pytest.raises(ValueError, match="disagree"):
        envelope.read(write_columns(tmp_path, [time, time, 1.01 * time, time]), ("en", "out"))


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_waveform_with_non_finite_value_fails(tmp_path, bad):
    time = np.linspace(0, 1e-9, 20)
    signal = np.ones(20)
    signal[5] = bad
    with pytest.raises(ValueError, match="finite"):
        envelope.read(write_columns(tmp_path, [time, signal]), ("out",))


def test_short_waveform_fails(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    with pytest.raises(ValueError, match="too few rows"):
        envelope.read(write_columns(tmp_path, [time, time]), ("out",))


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        envelope.read(tmp_path / "absent.txt", ("en",))
    with pytest.raises(ValueError):
        envelope.read(CASES / "garbled_wave.txt", ("en", "out"))
    assert envelope.main([str(tmp_path / "absent.txt"), "--tone", "0.01"]) == 1
