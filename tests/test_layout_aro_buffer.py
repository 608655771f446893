"""Layout script of the ARO clock buffer"""

import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "aro_buffer.py"
SCHEMATIC = ROOT / "spice" / "aro_buffer.spice"
METALS = {68, 69, 70, 71}
PIN, LABEL = 16, 5
MET1, MET2 = 68, 69
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LENGTH = 0.15


def schematic_ports():
    """Port names of the aro_buffer subcircuit, in order."""
    match = re.search(r"^\.subckt aro_buffer(.*)$", SCHEMATIC.read_text(), re.M)
    assert match, "no .subckt aro_buffer in spice/aro_buffer.spice"
    return match.group(1).split()


def schematic_widths():
    """Total gate width of each device type in the schematic, in um."""
    widths = {"n": 0.0, "p": 0.0}
    for kind, width in re.findall(r"sky130_fd_pr__([np])fet_01v8 +w=([\d.]+)", SCHEMATIC.read_text()):
        widths[kind] += float(width)
    return widths


@pytest.fixture(scope="module")
def top(tmp_path_factory):
    output = tmp_path_factory.mktemp("layout") / "aro_buffer.gds"
    print(f"running {SCRIPT.name} into {output}")
    subprocess.run([sys.executable, str(SCRIPT), "--out", str(output)], check=True, cwd=ROOT)
    library = gdstk.read_gds(str(output))
    assert [cell.name for cell in library.top_level()] == ["aro_buffer"]
    return library.top_level()[0]


def shapes(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def labels(cell):
    return {label.text: label for label in cell.labels if label.texttype == LABEL}


def test_one_flat_cell(top):
    # drawn once, with no subcells to place apart for clock A and clock B
    assert top.name == "aro_buffer"
    assert not top.references


def test_port_labels(top):
    found = labels(top)
    assert sorted(found) == sorted(schematic_ports())

    # each label on metal, over a pin shape of its own layer
    for label in found.values():
        assert label.layer in METALS, label.text
        pins = [polygon for polygon in top.polygons if polygon.layer == label.layer and polygon.datatype == PIN]
        assert any(polygon.contain(label.origin) for polygon in pins), f"{label.text} has no pin under it"


def test_ports_at_their_edges(top):
    (left, bottom), (right, upper) = top.bounding_box()
    found = labels(top)
    print(f"cell {right - left:.2f} x {upper - bottom:.2f} um")

    # IN enters at the top edge and OUT leaves at the bottom edge, both on met2
    assert found["IN"].layer == MET2 and upper - found["IN"].origin[1] < 0.5
    assert found["OUT"].layer == MET2 and found["OUT"].origin[1] - bottom < 0.5

    # VDD and VSS on met1 straps that run the full width along the top and bottom edges
    for name, edge in (("VDD", upper), ("VSS", bottom)):
        label = found[name]
        assert label.layer == MET1, name
        straps = [polygon for polygon in shapes(top, (MET1, 20)) if polygon.contain(label.origin)]
        assert straps, f"{name} has no strap under it"
        (x0, y0), (x1, y1) = straps[0].bounding_box()
        assert x0 <= left + 1e-6 and x1 >= right - 1e-6, name
        assert min(abs(y0 - edge), abs(y1 - edge)) < 1e-6, name
        assert y1 - y0 >= 0.48, name


def test_taps_under_both_straps(top):
    wells = shapes(top, NWELL)
    taps = shapes(top, TAP)
    inside = gdstk.boolean(taps, wells, "and")
    outside = gdstk.boolean(taps, wells, "not")
    print(f"{len(inside)} well taps, {len(outside)} substrate taps")
    assert inside and outside


def test_gate_widths_match_schematic(top):
    gates = gdstk.boolean(shapes(top, POLY), shapes(top, DIFF), "and")
    wells = shapes(top, NWELL)
    drawn = {"n": 0.0, "p": 0.0}
    for gate in gates:
        (x0, y0), (x1, y1) = gate.bounding_box()
        length, width = sorted((x1 - x0, y1 - y0))
        assert length == pytest.approx(LENGTH, abs=1e-6)
        kind = "p" if any(well.contain(((x0 + x1) / 2, (y0 + y1) / 2)) for well in wells) else "n"
        drawn[kind] += width
    print(f"{len(gates)} gates, drawn widths {drawn}")
    expected = schematic_widths()
    for kind in ("n", "p"):
        assert drawn[kind] == pytest.approx(expected[kind], rel=0.01), kind
