import numpy as np
import pytest

from ledrx import mismatch

AV = [15.9, 15.1, 16.3, 15.5]              # mean 15.7, sigma 0.5164, least 15.1 at sample 2
S11 = [-21.0, -18.5, -20.0, -22.5]         # greatest -18.5 at sample 2
RATIO = [30.0, 30.4, 29.2, 30.4]           # mean 30.0, farthest 29.2 at sample 3


def lay_out(spec, av=AV, s11=S11, ratio=RATIO):
    for sample, (gain, reflection, current) in enumerate(zip(av, s11, ratio), start=1):
        ac = spec / "ac" / f"tt_sample_{sample}"
        ac.mkdir(parents=True)
        (ac / "run.log").write_text(f"icore_ma = 3.7\nav_db               =  {gain}\n")
        headroom = spec / "headroom" / f"tt_sample_{sample}"
        headroom.mkdir(parents=True)
        (headroom / "run.log").write_text(f"ratio = {current}\nheadroom_min_mv = 90\n")
        sp = spec / "sparams" / f"tt_sample_{sample}"
        sp.mkdir(parents=True)
        (sp / "run.log").write_text("mixer_gate_v = 0.45\n")
        (sp / "post.log").write_text(f"s11_db = {reflection}\nk_min = 20\n")
    return spec


def table(text):
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 6 and cells[0] in ("av_db", "s11_db", "ratio"):
            rows[cells[0]] = cells
    return rows


def test_known_mean_and_sigma():
    mean, sigma, worst, sample = mismatch.summary([10.0, 12.0, 14.0], "low")
    assert (mean, sigma, worst, sample) == (pytest.approx(12.0), pytest.approx(2.0), 10.0, 1)


@pytest.mark.parametrize("worst, value", [("low", 1.0), ("high", 7.0), ("spread", 7.0)])
def test_worst_found_in_either_order(worst, value):
    values = np.array([1.0, 3.0, 4.0, 7.0])
    for order, sample in ((values, {1.0: 1, 7.0: 4}), (values[::-1], {1.0: 4, 7.0: 1})):
        result = mismatch.summary(order, worst)
        assert result[2] == value and result[3] == sample[value]


def test_spread_takes_the_low_side_when_it_lies_farther():
    assert mismatch.summary([5.0, 5.2, 4.0, 5.1], "spread")[2] == 4.0


def test_summary_of_laid_out_samples(tmp_path, capsys):
    spec = lay_out(tmp_path / "spec")
    assert mismatch.main([str(spec), "--samples", "4"]) == 0
    rows = table(capsys.readouterr().out)
    assert float(rows["av_db"][1]) == pytest.approx(15.7)
    assert float(rows["av_db"][2]) == pytest.approx(0.5164, rel=1e-3)
    assert (float(rows["av_db"][3]), rows["av_db"][5]) == (15.1, "2")
    assert (float(rows["s11_db"][3]), rows["s11_db"][5]) == (-18.5, "2")
    assert (float(rows["ratio"][3]), rows["ratio"][5]) == (29.2, "3")


def test_missing_sample_fails(tmp_path):
    spec = lay_out(tmp_path / "spec")
    assert mismatch.main([str(spec), "--samples", "5"]) == 1


def test_missing_post_figure_fails(tmp_path):
    spec = lay_out(tmp_path / "spec")
    (spec / "sparams" / "tt_sample_3" / "post.log").write_text("Traceback (most recent call last):\n")
    assert mismatch.main([str(spec), "--samples", "4"]) == 1


def test_garbled_figure_fails(tmp_path):
    spec = lay_out(tmp_path / "spec", av=[15.9, "1.5.1", 16.3, 15.5])
    assert mismatch.main([str(spec), "--samples", "4"]) == 1


def test_voided_run_fails(tmp_path):
    spec = lay_out(tmp_path / "spec")
    log = spec / "ac" / "tt_sample_4" / "run.log"
    log.write_text(log.read_text() + "Error: measure av_db failed\n")
    assert mismatch.main([str(spec), "--samples", "4"]) == 1


def test_unknown_worst_side_fails():
    with pytest.raises(ValueError):
        mismatch.summary([1.0, 2.0], "middle")
