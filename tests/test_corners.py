from pathlib import Path

import pytest

from ledrx import corners
from ledrx.runs import Output

ROOT = Path(__file__).resolve().parents[1]


def test_corners_of_the_limits_in_order():
    benches, names = corners.configuration(ROOT / "signoff" / "ledrx.toml")
    assert names == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert {"ac", "sparams", "noise", "wake", "bias", "replica", "pd"} <= set(benches)


def test_config_without_benches_fails(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text('kind = "models"\n')
    with pytest.raises(ValueError):
        corners.configuration(config)


def test_table_marks_failed_and_missing_runs():
    results = {("ac", "tt"): {"av_db": [15.8], "ratio": [30.1]},
               ("ac", "ss_cold"): {"av_db": [14.8]},
               ("bias", "tt"): "the run was voided"}
    lines, failures = corners.table(results, ["ac", "bias"], ["tt", "ss_cold"])
    assert "| ac | av_db | 15.8 | 14.8 |" in lines
    assert "| ac | ratio | 30.1 | not printed |" in lines
    assert "| bias | (none) | failed | failed |" in lines
    assert failures == ["bias at tt: the run was voided", "bias at ss_cold: printed nothing"]


def test_refused_bench_leaves_the_others(tmp_path, monkeypatch, capsys):
    config = tmp_path / "ledrx.toml"
    config.write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "ss_cold"\n'
                      '[[bench]]\nname = "ac"\n[[bench]]\nname = "rppd_noise"\n')
    printed = {"ac": Output("ac tt: av_db=15.844\nac ss_cold: av_db=14.787\n", 0),
               "rppd_noise": Output("SIGNOFF ERROR: the deck never uses {vdd}\n", 2)}
    monkeypatch.setattr(corners, "run_logged", lambda command, log: printed[command[3]])
    assert corners.main(["--config", str(config), "--out", str(tmp_path / "corners")]) == 1
    out = capsys.readouterr().out
    assert "| ac | av_db | 15.844 | 14.787 |" in out
    assert "- rppd_noise: signoff sim exited with 2: SIGNOFF ERROR: the deck never uses {vdd}" in out
    assert (tmp_path / "corners" / "table.md").read_text() in out
