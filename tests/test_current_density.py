import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import parts  # noqa: E402


def sample():
    """A 0.29 um strap with five Via1, a 0.16 um strap with three, and a 3 um line on Metal2 and TopMetal1."""
    cell = gdstk.Cell("sample")
    parts.rect(cell, "Metal1", 0.0, 0.0, 0.29, 2.0)
    parts.rect(cell, "Metal1", 1.0, 0.0, 1.16, 2.0)
    for k in range(5):
        parts.rect(cell, "Via1", 0.05, 0.05 + 0.41 * k, 0.24, 0.24 + 0.41 * k)
    for k in range(3):
        parts.rect(cell, "Via1", 0.985, 0.05 + 0.41 * k, 1.175, 0.24 + 0.41 * k)
    for layer in ("Metal2", "TopMetal1"):
        parts.rect(cell, layer, 0.0, 5.0, 10.0, 8.0)
    return cell


def polygons(cell, layer):
    number, datatype = parts.LAYERS[layer]
    return cell.get_polygons(layer=number, datatype=datatype)


STRAP = ((-0.1, 1.0), (0.39, 1.0))
NARROW = ((0.9, 1.0), (1.26, 1.0))
LINE = ((5.0, 4.8), (5.0, 8.2))


def test_cut_measures_the_shape_it_crosses():
    cell = sample()
    assert parts.cut_width(polygons(cell, "Metal1"), *STRAP) == pytest.approx(0.29)
    assert parts.cut_width(polygons(cell, "Metal1"), *NARROW) == pytest.approx(0.16)
    assert parts.cut_width(polygons(cell, "Metal2"), *LINE) == pytest.approx(3.0)
    assert parts.cut_width(polygons(cell, "Metal2"), LINE[1], LINE[0]) == pytest.approx(3.0)


@pytest.mark.parametrize("start, end", [
    ((0.05, 1.0), (0.39, 1.0)),      # starts inside the strap
    ((2.0, 1.0), (3.0, 1.0)),        # crosses nothing
    ((-0.1, 0.5), (0.39, 1.5)),      # oblique
    ((-0.1, 1.0), (1.26, 1.0)),      # middle falls between the straps
])
def test_a_cut_that_cannot_measure_a_width_fails(start, end):
    with pytest.raises(ValueError):
        parts.cut_width(polygons(sample(), "Metal1"), start, end)


def test_vias_are_counted_in_their_box_only():
    cell = sample()
    assert parts.cut_count(polygons(cell, "Via1"), (0.0, 0.0, 0.29, 2.0)) == 5
    assert parts.cut_count(polygons(cell, "Via1"), (1.0, 0.0, 1.16, 2.0)) == 3
    with pytest.raises(ValueError):
        parts.cut_count(polygons(cell, "Via1"), (3.0, 0.0, 4.0, 2.0))


@pytest.mark.parametrize("order", [1, -1])
def test_the_narrowest_strap_and_the_fewest_vias_are_taken(order):
    wires = [("straps", 0.2, False, [("Metal1", [STRAP, NARROW][::order]),
                                     ("Via1", [(0.0, 0.0, 0.29, 2.0), (1.0, 0.0, 1.16, 2.0)][::order])])]
    (_, _, width, current, allowed), (_, _, count, _, via_allowed) = parts.current_rows(sample(), wires)
    assert width == pytest.approx(0.16) and allowed == pytest.approx(0.16)
    assert current == pytest.approx(0.2)
    assert count == 3 and via_allowed == pytest.approx(1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_a_parallel_line_shares_its_current_by_conductance(order):
    layers = [("Metal2", [LINE], 0.5), ("TopMetal1", [LINE])][::order]
    rows = {layer: row for _, layer, *row in parts.current_rows(sample(), [("line", 6.0, True, layers)])}
    metal2 = (3.0 / 0.103) / (3.0 / 0.103 + 3.0 / 0.021)
    assert rows["Metal2"][1] == pytest.approx(6.0 * metal2 + 0.5)
    assert rows["TopMetal1"][1] == pytest.approx(6.0 * (1 - metal2))
    assert rows["Metal2"][2] == pytest.approx(6.0) and rows["TopMetal1"][2] == pytest.approx(45.0)


def test_a_series_wire_gives_every_layer_the_whole_current():
    rows = parts.current_rows(sample(), [("line", 6.0, False, [("Metal2", [LINE]), ("TopMetal1", [LINE])])])
    assert [row[3] for row in rows] == pytest.approx([6.0, 6.0])


@pytest.mark.parametrize("layers", [
    [("Metal9", [LINE])],            # no limit known
    [("Metal2", [])],                # no probe
])
def test_a_wire_without_a_limit_or_a_probe_fails(layers):
    with pytest.raises(ValueError):
        parts.current_rows(sample(), [("line", 1.0, False, layers)])


def test_the_table_prints_current_over_limit(capsys):
    parts.print_current(sample(), 6.38, [("strap", 6.38 / 32, False, [("Metal1", [STRAP])])])
    line = capsys.readouterr().out.splitlines()[-1]
    assert "0.290 um" in line and line.endswith("68.8%")
