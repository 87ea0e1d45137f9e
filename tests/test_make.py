import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def dry_run(target, *variables):
    done = subprocess.run(["make", "--no-print-directory", "-n", target, *variables], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return [line.split() for line in done.stdout.splitlines() if line.strip()]


def test_mc_runs_fixed_samples_at_tt_on_two_cores():
    simulate, summarize = dry_run("mc")
    assert simulate[:3] == ["signoff", "sim", "signoff/ledrx.toml"]
    assert {"ac", "sparams"} <= set(simulate)
    for option, value in (("--corner", "tt"), ("--samples", "200"), ("-j", "2"), ("--out", "build/mc")):
        assert simulate[simulate.index(option) + 1] == value
    assert summarize[1:] == ["-m", "ledrx.mismatch", "build/mc/spec", "--samples", "200"]


def test_mc_sample_count_reaches_both_steps():
    simulate, summarize = dry_run("mc", "MC_SAMPLES=7")
    assert simulate[simulate.index("--samples") + 1] == "7" and summarize[-1] == "7"


@pytest.mark.parametrize("target, module, option", [
    ("corners", "ledrx.corners", "--cores"),
    ("crossings", "ledrx.crossings", "--workers"),
])
def test_corner_targets_use_two_cores(target, module, option):
    (command,) = dry_run(target)
    assert command[1:3] == ["-m", module]
    assert command[command.index(option) + 1] == "2"
