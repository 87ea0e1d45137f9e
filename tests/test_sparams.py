import numpy as np
import pytest
import skrf

from conftest import CASES
from ledrx import sparams

Z0 = 50.0


def write(path, frequency, s):
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0)
    network.write_touchstone(str(path.with_suffix("")))
    return path


def series_rc(frequency, resistance, capacitance):
    """Series R-C between the two ports: S11 = Z / (Z + 2 Z0), S21 = 2 Z0 / (Z + 2 Z0)."""
    z = resistance + 1 / (2j * np.pi * frequency * capacitance)
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 0, 0] = s[:, 1, 1] = z / (z + 2 * Z0)
    s[:, 0, 1] = s[:, 1, 0] = 2 * Z0 / (z + 2 * Z0)
    return s


def l_pad(frequency, series, shunt):
    """Series resistor at port 1, then a shunt resistor at port 2: passive and unequal."""
    a, b, c, d = 1 + series / shunt, series, 1 / shunt, 1.0
    denominator = a + b / Z0 + c * Z0 + d
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 0, 0] = (a + b / Z0 - c * Z0 - d) / denominator
    s[:, 0, 1] = 2 * (a * d - b * c) / denominator
    s[:, 1, 0] = 2 / denominator
    s[:, 1, 1] = (-a + b / Z0 - c * Z0 + d) / denominator
    return s


def test_s11_of_series_rc(tmp_path):
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    s = series_rc(frequency, 20.0, 1e-12)
    network = sparams.read(write(tmp_path / "rc.s2p", frequency, s))
    in_band = (frequency >= 2.40e9 - 1) & (frequency <= 2.48e9 + 1)
    z = 20.0 + 1 / (2j * np.pi * frequency[in_band] * 1e-12)
    expected = 20 * np.log10(np.abs(z / (z + 2 * Z0))).max()
    assert sparams.figures(network, span=(2.3e9, 2.6e9))["s11_db"] == pytest.approx(expected, abs=1e-6)


def test_worst_s11_taken_at_either_end_of_band(tmp_path):
    frequency = np.linspace(2.40e9, 2.48e9, 9)
    rising = np.zeros((9, 2, 2), complex)
    rising[:, 0, 0] = np.linspace(0.1, 0.3, 9)
    rising[:, 0, 1] = rising[:, 1, 0] = 0.5
    falling = rising.copy()
    falling[:, 0, 0] = rising[::-1, 0, 0]
    for s in (rising, falling):
        network = sparams.read(write(tmp_path / "edge.s2p", frequency, s))
        assert sparams.figures(network, span=(2.40e9, 2.48e9))["s11_db"] == pytest.approx(20 * np.log10(0.3))


def test_k_and_delta_of_l_pad_in_both_port_orders(tmp_path):
    frequency = np.linspace(1e7, 2e10, 5)
    s = l_pad(frequency, 30.0, 100.0)
    s11, s12, s21, s22 = s[0, 0, 0], s[0, 0, 1], s[0, 1, 0], s[0, 1, 1]
    assert abs(s11) != pytest.approx(abs(s22))
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    forward = sparams.figures(sparams.read(write(tmp_path / "f.s2p", frequency, s)), band=(1e7, 2e10))
    swapped_s = s[:, ::-1, ::-1]
    swapped = sparams.figures(sparams.read(write(tmp_path / "r.s2p", frequency, swapped_s)), band=(1e7, 2e10))
    for result in (forward, swapped):
        assert result["k_min"] == pytest.approx(k)
        assert result["delta_max"] == pytest.approx(abs(delta))
        assert result["k_min"] > 1 and result["delta_max"] < 1
    assert forward["s11_db"] == pytest.approx(20 * np.log10(abs(s11)))
    assert swapped["s11_db"] == pytest.approx(20 * np.log10(abs(s22)))


def test_least_k_found_wherever_it_lies(tmp_path):
    frequency = np.linspace(1e7, 2e10, 6)
    gains = np.array([0.2, 0.3, 0.4, 0.5, 0.6, 0.7])
    for order in (gains, gains[::-1]):
        s = np.zeros((6, 2, 2), complex)
        s[:, 0, 1] = s[:, 1, 0] = order
        k_expected = (1 + order ** 4) / (2 * order ** 2)
        result = sparams.figures(sparams.read(write(tmp_path / "k.s2p", frequency, s)), band=(1e7, 2e10))
        assert result["k_min"] == pytest.approx(k_expected.min())
        assert result["delta_max"] == pytest.approx(0.49)


def constant(frequency, matrix):
    return np.tile(np.array(matrix, complex), (len(frequency), 1, 1))


def test_mu_of_unequal_network_in_both_port_orders(tmp_path):
    # passive: S11 = 0.5, S22 = 0, S12 = S21 = 0.5, so delta = -0.25
    # port 1: (1 - 0.25) / (|0 + 0.25 * 0.5| + 0.25) = 2; port 2: 1 / (0.5 + 0.25) = 4/3
    frequency = np.linspace(1e7, 2e10, 5)
    forward = constant(frequency, [[0.5, 0.5], [0.5, 0.0]])
    swapped = forward[:, ::-1, ::-1]
    for s, expected in ((forward, 2.0), (swapped, 4 / 3)):
        network = sparams.read(write(tmp_path / "mu.s2p", frequency, s))
        assert sparams.figures(network, band=(1e7, 2e10))["mu1_min"] == pytest.approx(expected)


def test_mu_of_matched_pad_is_one_over_its_loss(tmp_path):
    frequency = np.linspace(1e7, 2e10, 6)
    transmission = np.array([0.2, 0.3, 0.4, 0.5, 0.6, 0.7])
    for order in (transmission, transmission[::-1]):
        s = np.zeros((6, 2, 2), complex)
        s[:, 0, 1] = s[:, 1, 0] = order
        result = sparams.figures(sparams.read(write(tmp_path / "pad.s2p", frequency, s)), band=(1e7, 2e10))
        assert result["mu1_min"] == pytest.approx(1 / 0.7 ** 2)


def test_mu_of_l_pad_takes_port_1(tmp_path):
    frequency = np.linspace(1e7, 2e10, 5)
    s = l_pad(frequency, 30.0, 100.0)
    s11, s12, s21, s22 = s[0, 0, 0], s[0, 0, 1], s[0, 1, 0], s[0, 1, 1]
    delta = s11 * s22 - s12 * s21
    port1 = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    port2 = (1 - abs(s22) ** 2) / (abs(s11 - delta * np.conj(s22)) + abs(s12 * s21))
    assert port1 != pytest.approx(port2, rel=1e-3)
    forward = sparams.figures(sparams.read(write(tmp_path / "f.s2p", frequency, s)), band=(1e7, 2e10))
    swapped = sparams.figures(sparams.read(write(tmp_path / "r.s2p", frequency, s[:, ::-1, ::-1])),
                              band=(1e7, 2e10))
    assert forward["mu1_min"] == pytest.approx(port1)
    assert swapped["mu1_min"] == pytest.approx(port2)
    assert min(port1, port2) > 1


def test_mu_unchanged_by_lossless_lines_at_the_ports(tmp_path):
    frequency = np.linspace(1e7, 2e10, 5)
    s = l_pad(frequency, 30.0, 100.0)
    plain = sparams.mu_port1(s)
    line = np.exp(-1j * np.radians([50.0, 20.0]))        # one-way phase at port 1 and port 2
    shifted = s * np.outer(line, line)
    assert np.all(np.abs(shifted[:, 0, 0] - s[:, 0, 0]) > 0.1)
    network = sparams.read(write(tmp_path / "lines.s2p", frequency, shifted))
    assert sparams.figures(network, band=(1e7, 2e10))["mu1_min"] == pytest.approx(plain.min())


def test_mu_printed_by_main(tmp_path, capsys):
    frequency = np.linspace(1e7, 2e10, 2001)
    s = constant(frequency, [[0.5, 0.5], [0.5, 0.0]])
    assert sparams.main([str(write(tmp_path / "ledrx.s2p", frequency, s))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mu1_min"]) == pytest.approx(2.0, abs=1e-4)


def test_network_that_neither_transmits_nor_reflects_fails(tmp_path):
    frequency = np.linspace(1e7, 2e10, 5)
    s = constant(frequency, [[0.3, 0.0], [0.0, 0.0]])
    with pytest.raises(ValueError):
        sparams.mu_port1(s)


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sparams.read(tmp_path / "absent.s2p")
    assert sparams.main([str(tmp_path / "absent.s2p")]) == 1


def test_garbled_touchstone_fails():
    with pytest.raises(ValueError):
        sparams.read(CASES / "garbled.s2p")
    assert sparams.main([str(CASES / "garbled.s2p")]) == 1


def test_band_without_points_fails(tmp_path):
    frequency = np.array([1e9, 2e9, 3e9])
    s = series_rc(frequency, 10.0, 1e-12)
    network = sparams.read(write(tmp_path / "sparse.s2p", frequency, s))
    with pytest.raises(ValueError):
        sparams.figures(network, span=(1e9, 3e9))


def test_non_finite_s_parameter_fails_on_reading(capsys):
    with pytest.raises(ValueError, match="not finite"):
        sparams.read(CASES / "nonfinite.s2p")
    assert sparams.main([str(CASES / "nonfinite.s2p")]) == 1
    assert "not finite" in capsys.readouterr().err
