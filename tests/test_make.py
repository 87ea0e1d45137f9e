import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def dry_run(target, *variables):
    done = subprocess.run(["make", "--no-print-directory", "-n", target, *variables], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return [line.split() for line in done.stdout.splitlines() if line.strip()]


def test_mc_runs_fixed_samples_at_tt_on_two_cores():
    *drawing, simulate, summarize = dry_run("mc")
    assert simulate[:3] == ["signoff", "sim", "signoff/ledrx.toml"]
    assert {"ac", "sparams"} <= set(simulate)
    for option, value in (("--corner", "tt"), ("--samples", "200"), ("-j", "2"), ("--out", "build/mc")):
        assert simulate[simulate.index(option) + 1] == value
    assert summarize[1:] == ["-m", "ledrx.mismatch", "build/mc/spec", "--samples", "200"]


def test_mc_sample_count_reaches_both_steps():
    *drawing, simulate, summarize = dry_run("mc", "MC_SAMPLES=7")
    assert simulate[simulate.index("--samples") + 1] == "7" and summarize[-1] == "7"


@pytest.mark.parametrize("target, module, option", [
    ("corners", "ledrx.corners", "--cores"),
    ("crossings", "ledrx.crossings", "--workers"),
])
def test_corner_targets_use_two_cores(target, module, option):
    command = dry_run(target)[-1]
    assert command[1:3] == ["-m", module]
    assert command[command.index(option) + 1] == "2"


@pytest.mark.parametrize("target", ["typ", "sparams", "mc", "corners", "crossings", "model", "check"])
def test_macro_targets_draw_the_cell_first(target):
    commands = dry_run(target)
    drawn = [index for index, words in enumerate(commands) if "layout/ledrx_ic.py" in words]
    simulated = [index for index, words in enumerate(commands) if "signoff" in words or "-m" in words]
    assert drawn, f"make {target} does not draw ledrx_ic"
    assert simulated and drawn[0] < simulated[0], f"make {target} simulates before it draws ledrx_ic"
