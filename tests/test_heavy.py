import pytest

from ledrx import heavy

CELL = """* ledrx_ic, extracted by Magic
.subckt ledrx_ic vdd vss en rfin s d
X1 s g x vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X2 vdd vss xbias_sense vdd sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=8u pre_layout=0
X3 g s cap_cmim l=7.2u w=7.2u
C1 g vss 52.1f
.ends
"""


def test_every_mos_gets_pre_layout_1_and_nothing_else_changes(tmp_path):
    source = tmp_path / "ledrx_ic.spice"
    source.write_text(CELL)
    copy, count = heavy.heavy_netlist(source, tmp_path)
    assert count == 2
    text = copy.read_text()
    assert "pre_layout=0" not in text and text.count("pre_layout=1") == 2
    assert text.replace("pre_layout=1", "pre_layout=0") == CELL
    assert source.read_text() == CELL


def test_a_mos_without_pre_layout_0_fails(tmp_path):
    source = tmp_path / "ledrx_ic.spice"
    source.write_text(CELL.replace(" pre_layout=0 rfmode=1", " rfmode=1"))
    with pytest.raises(ValueError, match="1 of 2 MOS"):
        heavy.heavy_netlist(source, tmp_path)


@pytest.mark.parametrize("text", ["", "* ledrx_ic\n.subckt ledrx_ic a b\nX3 g s cap_cmim l=7.2u w=7.2u\n.ends\n"])
def test_a_netlist_with_no_mos_fails(tmp_path, text):
    source = tmp_path / "ledrx_ic.spice"
    source.write_text(text)
    with pytest.raises(ValueError, match="no MOS"):
        heavy.heavy_netlist(source, tmp_path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        heavy.heavy_netlist(tmp_path / "absent.spice", tmp_path)


def test_the_bench_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert heavy.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
