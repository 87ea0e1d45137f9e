import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import parts  # noqa: E402

BAR = (0.0, 0.0, 4.0, 0.33)
CONTACTS = [0.5, 1.5, 2.5, 3.5]


def gate_bar(joined=(0, 1), label=True):
    """A GatPoly bar with four contacts under their own Metal1 pads, the pads of joined taken up to a
    Metal2 line labelled g."""
    cell = gdstk.Cell("bar")
    parts.rect(cell, "GatPoly", *BAR)
    for x in CONTACTS:
        parts.rect(cell, "Cont", x, 0.085, x + 0.16, 0.245)
        parts.rect(cell, "Metal1", x - 0.1, 0.0, x + 0.26, 0.33)
    for index in joined:
        x = CONTACTS[index]
        parts.rect(cell, "Via1", x - 0.015, 0.07, x + 0.175, 0.26)
        parts.rect(cell, "Metal2", x - 0.1, 0.0, x + 0.26, 1.0)
    parts.rect(cell, "Metal2", 0.0, 0.7, 4.0, 1.0)
    if label:
        parts.label(cell, "Metal2", "g", 2.0, 0.85)
    return cell


def bridge(layer):
    """Four bar contacts on Metal1 pads of their own, and g labelled on a pad whose contact reaches the
    bar through layer only."""
    cell = gate_bar(joined=(), label=False)
    parts.rect(cell, layer, 1.0, -2.0, 1.7, 0.33)
    parts.rect(cell, "Cont", 1.12, -1.8, 1.28, -1.64)
    parts.rect(cell, "Metal1", 1.0, -1.9, 1.4, -1.54)
    parts.label(cell, "Metal1", "g", 1.2, -1.72)
    return cell


def test_only_contacts_joined_on_metal_count():
    assert parts.Wiring(gate_bar()).joined_contacts(BAR, "g") == (2, 4)
    assert parts.Wiring(gate_bar(joined=(3,))).joined_contacts(BAR, "g") == (1, 4)
    assert parts.Wiring(gate_bar(joined=(0, 1, 2, 3))).joined_contacts(BAR, "g") == (4, 4)


@pytest.mark.parametrize("layer", ["GatPoly", "Activ"])
def test_a_join_through_poly_or_diffusion_does_not_count(layer):
    assert parts.Wiring(bridge(layer)).joined_contacts(BAR, "g") == (0, 4)


def test_contacts_outside_the_bar_are_not_counted():
    assert parts.Wiring(gate_bar()).joined_contacts((0.0, 0.0, 2.0, 0.33), "g") == (2, 2)


@pytest.mark.parametrize("cell, bar, net", [
    (gate_bar(label=False), BAR, "g"),                # no label
    (gate_bar(), BAR, "vcas"),                        # another net's name
    (gate_bar(), (0.0, 2.0, 4.0, 2.33), "g"),         # no contact in the box
])
def test_a_bar_without_contacts_or_a_net_without_a_label_fails(cell, bar, net):
    with pytest.raises(ValueError):
        parts.Wiring(cell).joined_contacts(bar, net)


def test_a_label_on_no_metal_or_on_two_nets_fails():
    cell = gate_bar()
    parts.label(cell, "Metal3", "g", 2.0, 0.85)
    with pytest.raises(ValueError, match="lies on no Metal3"):
        parts.Wiring(cell).joined_contacts(BAR, "g")
    cell = gate_bar()
    parts.label(cell, "Metal1", "g", CONTACTS[3], 0.2)
    with pytest.raises(ValueError, match="2 separate"):
        parts.Wiring(cell).joined_contacts(BAR, "g")


WEST, EAST = (0.0, -1.0, 0.62, 5.0), (9.38, -1.0, 10.0, 5.0)


def rail(*bands):
    """A vss rail on Metal1 over a ptap, and ptap bands with Metal1 over them."""
    cell = gdstk.Cell("rail")
    parts.rect(cell, "Activ", 0.0, -2.0, 10.0, -1.0)
    parts.rect(cell, "Metal1", 0.0, -2.0, 10.0, 0.0)
    parts.label(cell, "Metal1", "vss", 5.0, -1.0)
    for band in bands:
        parts.rect(cell, "Activ", *band)
        parts.rect(cell, "Metal1", *band)
    return cell


def test_a_band_strapped_to_the_rail_reaches_vss():
    assert parts.Wiring(rail(WEST, EAST)).strapped([WEST, EAST], "vss")


def test_a_band_joined_only_through_the_substrate_does_not():
    cell, band = rail(), (0.0, 0.5, 0.62, 5.0)
    parts.rect(cell, "Activ", 0.0, -1.0, 0.62, 5.0)
    parts.rect(cell, "Metal1", *band)
    assert not parts.Wiring(cell).strapped([band], "vss")


@pytest.mark.parametrize("metal", [
    [(0.0, -1.0, 0.62, 2.0), (0.0, 2.5, 0.62, 5.0)],     # the top of the band floats
    [],                                                 # a tie with no Metal1
])
def test_a_band_with_missing_metal_is_not_strapped(metal):
    cell = rail()
    parts.rect(cell, "Activ", *WEST)
    for box in metal:
        parts.rect(cell, "Metal1", *box)
    assert not parts.Wiring(cell).strapped([WEST], "vss")


@pytest.mark.parametrize("order", [1, -1])
def test_one_floating_band_makes_the_ring_unstrapped(order):
    floating = (3.0, 4.38, 7.0, 5.0)
    cell = rail(WEST, EAST, floating)
    assert not parts.Wiring(cell).strapped([WEST, floating, EAST][::order], "vss")
    assert parts.Wiring(cell).strapped([WEST, EAST][::order], "vss")


@pytest.mark.parametrize("bands, net", [
    ([(3.0, 2.0, 4.0, 3.0)], "vss"),            # no substrate tie in the band
    ([WEST], "gnd"),                            # no label of the net
])
def test_a_ring_that_cannot_be_judged_fails(bands, net):
    with pytest.raises(ValueError):
        parts.Wiring(rail(WEST)).strapped(bands, net)


def test_the_figures_print_joined_contacts_and_strapped_rings(capsys):
    cell = gate_bar()
    for polygon in rail(WEST).polygons:
        cell.add(polygon.translate(20.0, 0.0))
    parts.label(cell, "Metal1", "vss", 25.0, -1.0)
    ring = (20.0, -1.0, 20.62, 5.0)
    parts.print_connections(cell, [("M1", BAR, "g")], [("M1/M2", [ring], "vss")])
    lines = capsys.readouterr().out.splitlines()
    assert re.fullmatch(r"  M1 far gate contacts joined to g on metal +2 of 4", lines[1])
    assert re.fullmatch(r"  ring around M1/M2 on Metal1 to vss +yes", lines[2])


# PLANTED FAULT

def far_gate_figure(folder):
    done = subprocess.run(["make", "--no-print-directory", "layout"], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    found = re.findall(r"M1 far gate contacts joined to g on metal +(\d+) of (\d+)", done.stdout)
    assert len(found) == 1, done.stdout[-2000:]
    return tuple(int(number) for number in found[0])


def test_the_jumper_fault_drops_the_joined_contacts(tmp_path):
    copies = {}
    for name in ("clean", "patched"):
        folder = tmp_path / name
        folder.mkdir()
        shutil.copy(ROOT / "Makefile", folder)
        shutil.copytree(ROOT / "layout", folder / "layout", ignore=shutil.ignore_patterns("__pycache__"))
        copies[name] = folder
    patch = ROOT / "tests" / "faults" / "far_gate_jumpers.patch"
    done = subprocess.run(["git", "apply", str(patch)], cwd=copies["patched"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (copies["patched"] / "layout" / "core.py").read_text() != (ROOT / "layout" / "core.py").read_text()

    joined, total = far_gate_figure(copies["clean"])
    assert total == 64 and joined == total
    assert far_gate_figure(copies["patched"]) == (0, 64)
