import math

import numpy as np
import pytest

from ledrx import size, tables


def test_gate_impedance_closed_form():
    omega, gm, ct, ls = 2 * math.pi * 2.44e9, 0.04, 260e-15, 1e-9
    z = size.gate_impedance(omega, gm, ct, ls, 0.0)
    assert z.real == pytest.approx(gm * ls / ct + omega * ls / size.Q_CHIP_COIL)
    loss = omega * ls / size.Q_CHIP_COIL
    assert z.imag == pytest.approx(omega * ls - 1 / (omega * ct) - loss * gm / (omega * ct))


def test_missing_table_and_bad_f0_stop(tmp_path, capsys):
    assert size.main(["--f0", "2.44e9", "--table", str(tmp_path / "absent.npz")]) == 2
    assert "make tables" in capsys.readouterr().err
    assert size.main(["--f0", "fast", "--table", str(tmp_path / "absent.npz")]) == 2
    assert size.main(["--f0", "-1", "--table", str(tmp_path / "absent.npz")]) == 2


def test_interpolation_outside_the_table_fails():
    table = np.array([[0.5, 1e-5, 1e-4, 1e-6, 5e-15, 1e-15, 2e-15, 90.0],
                      [0.7, 1e-4, 1e-3, 1e-5, 6e-15, 1e-15, 2e-15, 80.0]])
    assert tables.interpolate(table, "id", "vgs", 0.6) == pytest.approx(5.5e-5)
    with pytest.raises(ValueError):
        tables.interpolate(table, "id", "vgs", 0.9)
