from datetime import datetime, timezone
from pathlib import Path

import pytest

from conftest import CASES
from ledrx import crossings, spice
from ledrx.runs import Output

DECK = (CASES / "crossing_deck.sp").read_text()
BY_NAME = {crossing.name: crossing for crossing in crossings.CROSSINGS}


def test_the_six_crossings():
    expected = {
        "ss_cold_1v32": ("ss", -40, 1.32, 1.08, "wcs", "ss_cold"),
        "ff_hot_1v08": ("ff", 85, 1.08, 1.32, "bcs", "ff_hot"),
        "ff_cold_wcs": ("ff", -40, 1.32, 1.08, "wcs", ""),
        "ff_hot_wcs": ("ff", 85, 1.32, 1.08, "wcs", ""),
        "ss_cold_bcs": ("ss", -40, 1.08, 1.32, "bcs", ""),
        "ss_hot_bcs": ("ss", 85, 1.08, 1.32, "bcs", ""),
    }
    found = {c.name: (c.process, c.temp, c.vdd, c.vdig, c.passives, c.corner) for c in crossings.CROSSINGS}
    assert found == expected


@pytest.mark.parametrize("name, mos, passives, temp, vdd, vdig", [
    ("ff_cold_wcs", "mos_ff", "wcs", "-40", "1.32", "1.08"),
    ("ss_hot_bcs", "mos_ss", "bcs", "85", "1.08", "1.32"),
])
def test_deck_takes_the_crossing(name, mos, passives, temp, vdd, vdig):
    lines = crossings.crossing_deck(DECK, BY_NAME[name], root=Path("/project")).splitlines()
    assert lines[0] == "ledrx deck for the crossing edits"
    assert f".lib cornerMOSlv.lib {mos}" in lines
    assert f".lib cornerRES.lib res_{passives}" in lines
    assert f".lib cornerCAP.lib cap_{passives}" in lines
    assert f".lib cornerHBT.lib hbt_{passives}" in lines
    assert f".temp {temp}" in lines
    assert f".param vdd={vdd}" in lines and f".param vdig={vdig}" in lines
    assert ".param vdd=1.2" not in lines and ".lib cornerMOSlv.lib mos_tt" not in lines
    assert ".include /project/circuits/ledrx.spice" in lines
    assert ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" in lines


def test_deck_without_vdig_gets_one():
    deck = DECK.replace(".param vdig=1.2\n", "")
    lines = crossings.crossing_deck(deck, BY_NAME["ss_cold_bcs"]).splitlines()
    assert lines.count(".param vdig=1.32") == 1


def test_unknown_corner_library_or_none_fails():
    with pytest.raises(ValueError):
        crossings.crossing_deck(DECK + ".lib cornerDIO.lib dio_tt\n", BY_NAME["ff_hot_wcs"])
    with pytest.raises(ValueError):
        crossings.crossing_deck(DECK.replace(".lib cornerMOSlv.lib mos_tt\n", ""), BY_NAME["ff_hot_wcs"])


def test_missing_deck_is_a_failure(tmp_path):
    result = crossings.measure(BY_NAME["ff_cold_wcs"], "nodeck", tmp_path, "signoff/ledrx.toml", "")
    assert result == "no deck benches/nodeck.sp"


def test_failed_or_silent_own_run_is_a_failure(tmp_path, monkeypatch):
    def broken(*arguments):
        raise spice.SpiceError("ngspice failed in run, see run.log")
    monkeypatch.setattr(crossings, "own_run", broken)
    assert "ngspice failed" in crossings.measure(BY_NAME["ff_cold_wcs"], "ac", tmp_path, "x", "")
    monkeypatch.setattr(crossings, "own_run", lambda *arguments: {})
    assert crossings.measure(BY_NAME["ff_cold_wcs"], "ac", tmp_path, "x", "") == "printed no figure"


def test_supply_crossing_reads_signoff_sim(tmp_path, monkeypatch):
    commands = []

    def fake(text, code=0):
        def run_logged(command, log, **options):
            commands.append(command)
            return Output(text, code)
        return run_logged

    monkeypatch.setattr(crossings, "run_logged", fake("pd ss_cold vdd=1.32 vdig=1.08: tp_ns=52.73, ipd_ua=0.00016\n"
                                                      "Not a sign-off.\n"))
    figures = crossings.measure(BY_NAME["ss_cold_1v32"], "pd", tmp_path, "signoff/ledrx.toml", "")
    assert figures == {"tp_ns": [52.73], "ipd_ua": [0.00016]}
    assert commands[-1][commands[-1].index("--corner") + 1] == "ss_cold"
    assert "vdd=1.32" in commands[-1] and "vdig=1.08" in commands[-1]

    crossings.measure(BY_NAME["ff_hot_1v08"], "bias", tmp_path, "signoff/ledrx.toml", "")
    assert "vdd=1.08" in commands[-1] and not any("vdig" in word for word in commands[-1])

    monkeypatch.setattr(crossings, "run_logged", fake("ac ss_cold vdd=1.32: no operating point\n"))
    assert "no operating point" in crossings.measure(BY_NAME["ss_cold_1v32"], "ac", tmp_path, "x", "")
    monkeypatch.setattr(crossings, "run_logged", fake("SIGNOFF ERROR: no bench headroom\n", 2))
    assert "SIGNOFF ERROR" in crossings.measure(BY_NAME["ss_cold_1v32"], "ac", tmp_path, "x", "")


def test_record_puts_failures_first_and_marks_them():
    results = {}
    for crossing in crossings.CROSSINGS:
        results[(crossing.name, "ac")] = {"av_db": [15.0]}
        results[(crossing.name, "wake")] = {"wake_ns": [60.0], "gain_db": [14.0]}
    results[("ss_cold_bcs", "ac")] = "no operating point"
    results[("ff_hot_wcs", "wake")] = {"wake_ns": [55.0]}
    text = crossings.record(results, ("ac", "wake"), "make crossings",
                            datetime(2026, 1, 2, tzinfo=timezone.utc), ("abc1234", ""), False)
    assert text.index("## Failures") < text.index("## Figures")
    assert "- ac at ss_cold_bcs: no operating point" in text
    row = next(line for line in text.splitlines() if line.startswith("| ac | av_db |"))
    assert row.split(" | ")[2:] == ["15", "15", "15", "15", "failed", "15 |"]
    row = next(line for line in text.splitlines() if line.startswith("| wake | gain_db |"))
    assert "not printed" in row
    assert "commit abc1234, with no uncommitted changes" in text


def test_own_run_failure_names_the_spice_error(tmp_path, monkeypatch):
    def failing(deck, folder, timeout_s=None):
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("Warning: source stepping failed\n"
                                        "Error: Transient op failed, timestep too small\n")
        raise spice.SpiceError(f"ngspice failed in {folder}, see run.log")
    monkeypatch.setattr(crossings.spice, "run", failing)
    result = crossings.measure(BY_NAME["ss_cold_bcs"], "bias", tmp_path, "signoff/ledrx.toml", "")
    assert result.startswith("ngspice: Error: Transient op failed, timestep too small")


def test_own_run_takes_the_post_step(tmp_path, monkeypatch):
    def passing(deck, folder, timeout_s=None):
        folder.mkdir(parents=True)
        assert ".lib cornerRES.lib res_bcs" in deck.splitlines()
        (folder / "run.log").write_text("icore_ma = 2.9\n")
        (folder / "signal.txt").write_text("ok\n")
    monkeypatch.setattr(crossings.spice, "run", passing)
    post = 'test "$SIGNOFF_TEMP" = 85 && cat "$SIGNOFF_DIR/signal.txt" >/dev/null && echo "gain_db = 15.0"'
    result = crossings.measure(BY_NAME["ss_hot_bcs"], "ac", tmp_path, "signoff/ledrx.toml", post)
    assert result == {"icore_ma": [2.9], "gain_db": [15.0]}
    failed = crossings.measure(BY_NAME["ss_hot_bcs"], "ac", tmp_path / "again", "signoff/ledrx.toml", "exit 3")
    assert "post step exited with 3" in failed


def test_record_names_the_changed_circuits():
    results = {(crossing.name, "ac"): {"av_db": [15.0]} for crossing in crossings.CROSSINGS}
    state = ("04d6b28", " M circuits/ledrx_core.spice\n M circuits/ledrx_ic.spice")
    text = crossings.record(results, ("ac",), "make crossings", datetime(2026, 1, 2, tzinfo=timezone.utc), state, True)
    assert ("commit 04d6b28, with uncommitted changes in circuits/ledrx_core.spice, "
            "circuits/ledrx_ic.spice.") in text


def test_record_says_which_netlist_signoff_gave():
    results = {(crossing.name, "ac"): {"av_db": [15.0]} for crossing in crossings.CROSSINGS}
    when = datetime(2026, 1, 2, tzinfo=timezone.utc)
    drawn = crossings.record(results, ("ac",), "make crossings", when, ("abc1234", ""), True)
    plain = crossings.record(results, ("ac",), "make crossings", when, ("abc1234", ""), False)
    assert "its extracted netlist, build/extracted/ledrx_ic.spice, which existed" in drawn
    assert "extracted netlist" not in plain and "did not exist for this run" in plain
