import math

import numpy as np
import pytest

from conftest import CASES
from ledrx import noise_figure


def test_equal_shares_at_290_kelvin_give_3_db():
    nf = noise_figure.noise_figure_db(np.array([math.sqrt(2.0)]), np.array([1.0]), 290 - 273.15)
    assert nf[0] == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_hot_source_is_rescaled_to_290_kelvin():
    hot = 85.0
    source2 = (hot + 273.15) / 290.0          # the source's share at 85 C, if it is 1 at 290 K
    total = np.array([math.sqrt(1.0 + source2)])
    nf = noise_figure.noise_figure_db(total, np.array([math.sqrt(source2)]), hot)
    assert nf[0] == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_worst_frequency_found_in_either_order(tmp_path, capsys):
    frequency = np.array([2.40e9, 2.44e9, 2.48e9])
    source = np.ones(3)
    for total in (np.array([1.2, 1.5, 2.0]), np.array([2.0, 1.5, 1.2])):
        path = tmp_path / "noise.txt"
        np.savetxt(path, np.column_stack([frequency, total, frequency, source]))
        assert noise_figure.main([str(path), "--temp", str(290 - 273.15)]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["nf_db"]) == pytest.approx(20 * math.log10(2.0), abs=1e-3)


def test_missing_garbled_or_undated_input_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert noise_figure.main([str(tmp_path / "absent.txt"), "--temp", "27"]) == 1
    assert noise_figure.main([str(CASES / "garbled_wave.txt"), "--temp", "27"]) == 1
    path = tmp_path / "noise.txt"
    np.savetxt(path, np.array([[2.44e9, 2.0, 2.44e9, 1.0]]))
    assert noise_figure.main([str(path)]) == 1
    with pytest.raises(ValueError):
        noise_figure.noise_figure_db(np.array([0.5]), np.array([1.0]), 27)
