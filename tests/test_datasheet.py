import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from conftest import CASES
from ledrx import datasheet

ROOT = CASES.parents[1]
RUN_COMMIT = "0a1b2c3-dirty"                # unlike any commit of this tree
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
F0 = 2.44e9
EXTRACTED_CELLS = "* The cells of bench {bench}\n* ledrx_ic, extracted by Magic\n"

# datasheet_records.json and datasheet_linearity.json hold made-up numbers in the shape of the
# model's records, because the model does not exist yet. No simulation stands behind them.
RECORDS = CASES / "datasheet_records.json"
LINEARITY = CASES / "datasheet_linearity.json"


# SYNTHETIC BENCH OUTPUTS

def gain_sweep(path):
    frequency = np.linspace(1.6e9, 4.0e9, 241)
    np.savetxt(path, np.column_stack([frequency, 17 - 10 * ((frequency - F0) / 1e9) ** 2]))


def touchstone(path):
    frequency = skrf.Frequency(0.01, 20, 201, unit="GHz")
    s = np.tile(np.array([[0.1, 0.01], [2.0, 0.3]], dtype=complex), (201, 1, 1))
    skrf.Network(frequency=frequency, s=s, z0=50).write_touchstone(str(path.with_suffix("")))


def noise_record(path):
    frequency = np.linspace(2.40e9, 2.48e9, 9)
    np.savetxt(path, np.column_stack([frequency, np.full(9, 2e-9), frequency, np.full(9, 1.5e-9)]))


def wake_record(path):
    time = np.arange(0, 300e-9, 1 / (F0 * 32))
    en = np.where(time > 20e-9, 1.2, 0.0)
    amplitude = 0.04 * np.where(time > 20e-9, 1 - np.exp(-(time - 20e-9) / 10e-9), 0.0)
    out = 0.45 + amplitude * np.sin(2 * np.pi * F0 * time)
    fast = np.where((time > 20e-9) & (time < 60e-9), 1.2, 0.0)
    columns = [time, en, time, out, time, np.full_like(time, 0.5), time, fast, time, np.full_like(time, 1.2)]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def compression_record(path):
    time = np.arange(0, 252e-9, 1 / (F0 * 32))
    step = np.minimum(np.floor(time / 12e-9), 20)
    half_source = 0.63246 * 10 ** ((-40 + 2 * step) / 20) / 2
    out = 0.45 + 0.5 * np.tanh(7 * half_source * np.sin(2 * np.pi * F0 * time) / 0.5)
    np.savetxt(path, np.column_stack([time, out]), fmt="%.9e")


def run_folder(folder, bench, text=EXTRACTED_CELLS):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("made by the test\n")
    (folder / "cells.spice").write_text(text.format(bench=bench))
    return folder


def lay_out_run(run, values=CASES / "datasheet_values.csv"):
    spec = run / "spec"
    spec.mkdir(parents=True)
    (run / "commit.txt").write_text(RUN_COMMIT + "\n")
    shutil.copy(values, spec / "values.csv")
    for corner in CORNERS:
        gain_sweep(run_folder(spec / "ac" / corner, "ac") / "ac.txt")
        touchstone(run_folder(spec / "sparams" / corner, "sparams") / "ledrx.s2p")
    noise_record(run_folder(spec / "noise" / "tt", "noise") / "noise.txt")
    wake_record(run_folder(spec / "wake" / "tt", "wake") / "wake.txt")
    compression_record(run_folder(spec / "compression" / "tt", "compression") / "compression.txt")
    return run


def lay_out_mc(mc, gains=(17.1, 16.8, 17.6, 17.3)):
    spec = mc / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for sample, gain in enumerate(gains, start=1):
        lines.append(f"av_mismatch,tt sample {sample},{gain},dB,schematic")
        run_folder(spec / "ac" / f"tt_sample_{sample}", "ac")
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return spec / "values.csv"


def arguments(tmp_path, run, mc, records=RECORDS, linearity=LINEARITY):
    return ["--root", str(ROOT), "--config", str(ROOT / "signoff" / "ledrx.toml"), "--run", str(run),
            "--mc", str(mc), "--records", str(records), "--linearity", str(linearity),
            "--picture", str(ROOT / "doc" / "ledrx_ic.png"), "--macro", str(ROOT / "circuits" / "ledrx.spice"),
            "--out", str(tmp_path / "doc" / "datasheet.md"), "--plots", str(tmp_path / "doc" / "datasheet")]


def table_rows(text):
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 9:
            rows[cells[0]] = cells
    return rows


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("datasheet")
    run = lay_out_run(tmp_path / "run")
    mc = lay_out_mc(tmp_path / "mc")
    assert datasheet.main(arguments(tmp_path, run, mc)) == 0
    return tmp_path


# ELECTRICAL TABLE

@pytest.mark.parametrize("about, low, typical, high", [
    ("Voltage gain at 2.44 GHz, available source voltage to mixer gate", "15.5", "17.25", "18.75"),
    ("Input reflection, worst from 2.40 to 2.48 GHz", "-30.25", "-25.5", "-13.75"),
])
def test_table_shows_known_min_typ_max(written, about, low, typical, high):
    rows = table_rows((written / "doc" / "datasheet.md").read_text())
    assert rows[about][2:5] == [low, typical, high]
    assert rows[about][5] == "dB" and rows[about][6] == "every corner"


def test_wake_row_names_its_tone_and_other_rows_keep_their_wording():
    run = datasheet.Run(Path("run"), [], RUN_COMMIT)
    wake = datasheet.Line({"name": "wake", "about": "Wake-up"}, run, 40, 50, 60, "every corner", "extracted")
    av = datasheet.Line({"name": "av", "about": "Gain"}, run, 15, 17, 18, "every corner", "extracted")
    rows = table_rows("\n".join(datasheet.electrical_table([wake, av], False)))
    assert rows["Gain"][1:5] == ["", "15", "17", "18"]
    (about,) = [key for key in rows if key.startswith("Wake-up")]
    assert "-40 dBm tone" in about and "-10 dBm" in about and "fails 150 ns at ss_cold" in about


def test_rfin_pin_names_its_load(written):
    text = (written / "doc" / "datasheet.md").read_text()
    (line,) = [line for line in text.splitlines() if line.startswith("| rfin |")]
    assert "100 fF pad" in line and "no ESD device" in line and "diodevss_2kv" in line


def test_table_takes_the_netlist_from_the_runs_cells(written):
    rows = table_rows((written / "doc" / "datasheet.md").read_text())
    assert rows["Input reflection, worst from 2.40 to 2.48 GHz"][8] == "extracted ledrx_ic"


@pytest.mark.parametrize("spec, text", [
    ({"min": 9, "max": 11}, "9 to 11"),
    ({"max": 10, "corners": ["tt"]}, "≤ 10 at tt"),
    ({"min": -22, "stretch": True, "corners": ["tt"]}, "≥ -22 at tt (stretch)"),
])
def test_limit_text(spec, text):
    assert datasheet.limit_text(spec) == text


def test_schematic_run_is_called_schematic(tmp_path):
    folder = run_folder(tmp_path / "bias" / "tt", "bias", "* The cells of bench bias\n")
    assert datasheet.netlist_of(folder) == "schematic"


def test_document_names_commit_generator_and_model(written):
    text = (written / "doc" / "datasheet.md").read_text()
    head = text.splitlines()[:4]
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip()
    assert any("`make datasheet`" in line and "ledrx/datasheet.py" in line and revision in line for line in head)
    assert "## Model records" in text and "made-up test values, no simulation" in text


def test_document_names_the_commit_of_each_run(written):
    text = (written / "doc" / "datasheet.md").read_text()
    (line,) = [line for line in text.splitlines() if line.startswith("| `") and "/run`" in line]
    assert f"on commit {RUN_COMMIT}" in line


@pytest.mark.parametrize("content", [None, "", "HEAD\n", "12345\n"])
def test_run_without_a_readable_commit_fails(tmp_path, capsys, content):
    run = lay_out_run(tmp_path / "run")
    if content is None:
        (run / "commit.txt").unlink()
    else:
        (run / "commit.txt").write_text(content)
    assert datasheet.main(arguments(tmp_path, run, lay_out_mc(tmp_path / "mc"))) == 1
    assert "commit" in capsys.readouterr().err


def test_plots_are_small_pngs(written):
    plots = sorted((written / "doc" / "datasheet").glob("*.png"))
    assert {plot.stem for plot in plots} == {"s11_av", "nf", "wake", "compression", "mismatch", "desense"}
    for plot in plots:
        assert plot.read_bytes()[:4] == b"\x89PNG" and plot.stat().st_size < 100_000


# FAILURES

def test_missing_values_fail(tmp_path, capsys):
    run = lay_out_run(tmp_path / "run")
    (run / "spec" / "values.csv").unlink()
    assert datasheet.main(arguments(tmp_path, run, lay_out_mc(tmp_path / "mc"))) == 1
    assert "no values.csv at" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.md").exists()


@pytest.mark.parametrize("line, words", [
    ("av,ss_hot,18.75,dB", "has 4 fields, not 5"),
    ("av,ss_hot,18.7.5,dB,schematic", "which is no number"),
    ("av,ss_hot,nan,dB,schematic", "not finite"),
    ("av,ss_warm,18.75,dB,schematic", "no corner of the configuration"),
    ("av,ss_hot,18.75,mV,schematic", "the unit 'mV'"),
    ("gain,ss_hot,18.75,dB,schematic", "does not hold"),
    ("av,ss_hot,18.75,dB,netlist", "names the netlist"),
    ("av,tt,18.75,dB,schematic", "repeats row av at tt"),
])
def test_garbled_line_fails(tmp_path, capsys, line, words):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()
    lines[3] = line
    garbled = tmp_path / "values.csv"
    garbled.write_text("\n".join(lines) + "\n")
    run = lay_out_run(tmp_path / "run", garbled)
    assert datasheet.main(arguments(tmp_path, run, lay_out_mc(tmp_path / "mc"))) == 1
    error = capsys.readouterr().err
    assert "line 4" in error and words in error


def test_mismatch_samples_away_from_tt_fail(tmp_path, capsys):
    mc = lay_out_mc(tmp_path / "mc")
    mc.write_text(mc.read_text().replace("tt sample 2", "ss_hot sample 2"))
    run = lay_out_run(tmp_path / "run")
    assert datasheet.main(arguments(tmp_path, run, mc)) == 1
    assert "corners other than tt" in capsys.readouterr().err


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\nav,tt,17.25,dB\n")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_values(path, dict.fromkeys(CORNERS), {"av": {"unit": "dB"}})


def test_missing_bench_output_fails(tmp_path, capsys):
    run = lay_out_run(tmp_path / "run")
    (run / "spec" / "ac" / "ss_hot" / "ac.txt").unlink()
    assert datasheet.main(arguments(tmp_path, run, lay_out_mc(tmp_path / "mc"))) == 1
    assert "no ac.txt in" in capsys.readouterr().err


@pytest.mark.parametrize("path", ["corners/ff_cold/nf_db_model", "envelope/transistors_db", "run"])
def test_records_missing_a_key_fail(tmp_path, capsys, path):
    records = json.loads(RECORDS.read_text())
    *parents, name = path.split("/")
    place = records
    for parent in parents:
        place = place[parent]
    del place[name]
    broken = tmp_path / "records.json"
    broken.write_text(json.dumps(records))
    run = lay_out_run(tmp_path / "run")
    assert datasheet.main(arguments(tmp_path, run, lay_out_mc(tmp_path / "mc"), records=broken)) == 1
    assert f"no key '{name}'" in capsys.readouterr().err


@pytest.mark.parametrize("path", ["corners/tt/desense/5/gain_db", "corners/ss_hot/b1db_dbm/10", "transistor_check"])
def test_linearity_missing_a_key_fails(path):
    linearity = json.loads(LINEARITY.read_text())
    *parents, name = path.split("/")
    place = linearity
    for parent in parents:
        place = place[parent]
    del place[name]
    with pytest.raises(datasheet.DatasheetError, match=f"no key '{name}'"):
        datasheet.check_linearity(linearity, "linearity.json", CORNERS)


def test_records_need_every_corner(tmp_path):
    records = json.loads(RECORDS.read_text())
    del records["corners"]["ss_cold"]
    with pytest.raises(datasheet.DatasheetError, match="exactly the corners"):
        datasheet.check_records(records, "records.json", CORNERS)


def test_make_datasheet_runs_the_module():
    done = subprocess.run(["make", "--no-print-directory", "-n", "datasheet"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split()[1:3] == ["-m", "ledrx.datasheet"]


# SIGN-OFF REPORT

def test_report_gives_verdict_and_status(tmp_path):
    run = lay_out_run(tmp_path / "run")
    report = {"verdict": "OPEN", "checks": {"spec": {"items": [{"name": "av", "status": "pass"},
                                                               {"name": "s11", "status": "fail"}]}}}
    (run / "report.json").write_text(json.dumps(report))
    assert datasheet.main(arguments(tmp_path, run, lay_out_mc(tmp_path / "mc"))) == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    rows = table_rows(text)
    assert rows["Voltage gain at 2.44 GHz, available source voltage to mixer gate"][9] == "pass"
    assert rows["Input reflection, worst from 2.40 to 2.48 GHz"][9] == "fail"
    assert f"| `{run}` | signoff run on commit {RUN_COMMIT} | OPEN |" in text


def test_garbled_report_fails(tmp_path, capsys):
    run = lay_out_run(tmp_path / "run")
    (run / "report.json").write_text('{"verdict": "PASS", "checks": ')
    assert datasheet.main(arguments(tmp_path, run, lay_out_mc(tmp_path / "mc"))) == 1
    assert "report.json is not readable JSON" in capsys.readouterr().err
