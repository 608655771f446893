"""Layout script of the ARO analog core"""

import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout"
BLOCKS = ("aro_array", "aro_mux", "aro_buffer", "aro_ctrl")
PIN, LABEL = 16, 5
MET2, MET4, MET5, CAPM = (69, 20), (71, 20), (72, 20), (89, 44)
SIGNALS = ("EN", "PAIR0", "PAIR1", "PAIR2", "CLK_A", "CLK_B")
RINGS, PAIRS = 16, 8


def schematic_ports():
    """Port names of the aro_core subcircuit, in order."""
    text = (ROOT / "spice" / "aro_core.spice").read_text()
    match = re.search(r"^\.subckt aro_core(.*)$", text, re.M)
    assert match, "no .subckt aro_core in spice/aro_core.spice"
    return match.group(1).split()


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    for name in BLOCKS:
        print(f"running {name}.py into {folder}")
        subprocess.run([sys.executable, str(LAYOUT / f"{name}.py"), "--out", str(folder / f"{name}.gds")],
                       check=True, cwd=ROOT)
    output = folder / "aro_core.gds"
    print(f"running aro_core.py into {output}")
    subprocess.run([sys.executable, str(LAYOUT / "aro_core.py"), "--blocks", str(folder), "--out", str(output)],
                   check=True, cwd=ROOT)
    return gdstk.read_gds(str(output))


def cells(library):
    return {cell.name: cell for cell in library.cells}


def top_cell(library):
    return cells(library)["aro_core"]


def labels(cell):
    return [label for label in cell.labels if label.texttype == LABEL]


def placed_pins(top, block):
    """Port positions of one placed block in the core's coordinates."""
    reference = next(reference for reference in top.references if reference.cell.name == block)
    x, y = reference.origin
    return {label.text: (label.origin[0] + x, label.origin[1] + y) for label in labels(reference.cell)}


def boxes(cell, layer):
    """Bounding boxes of every shape of one layer, the placed blocks flattened."""
    flat = cell.copy(cell.name + "_flat")
    flat.flatten()
    return [polygon.bounding_box() for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layer]


def overlaps(a, b):
    (ax0, ay0), (ax1, ay1) = a
    (bx0, by0), (bx1, by1) = b
    return ax0 < bx1 and bx0 < ax1 and ay0 < by1 and by0 < ay1


def test_one_top_cell_with_the_blocks(library):
    assert [cell.name for cell in library.top_level()] == ["aro_core"]
    names = sorted(reference.cell.name for reference in top_cell(library).references)
    print(f"placed blocks: {names}")
    assert names == sorted(BLOCKS + ("aro_buffer",))

    # both buffers are the one cell in one orientation
    buffers = [reference for reference in top_cell(library).references if reference.cell.name == "aro_buffer"]
    assert all(reference.rotation == 0 and not reference.x_reflection for reference in buffers)


def test_port_labels(library):
    top = top_cell(library)
    assert sorted(set(label.text for label in labels(top))) == sorted(schematic_ports())

    # each label on metal, over a pin shape of its own layer
    for label in labels(top):
        pins = [polygon for polygon in top.polygons if polygon.layer == label.layer and polygon.datatype == PIN]
        assert any(polygon.contain(label.origin) for polygon in pins), f"{label.text} has no pin under it"


def test_signal_pins_on_the_bottom_edge(library):
    top = top_cell(library)
    (_, bottom), _ = top.bounding_box()
    found = {label.text: label for label in labels(top) if label.text in SIGNALS}
    assert sorted(found) == sorted(SIGNALS)
    for name, label in found.items():
        print(f"{name} at ({label.origin[0]:.3f}, {label.origin[1]:.3f})")
        assert label.layer == MET2[0], name
        assert abs(label.origin[1] - bottom) < 0.3, name


def test_supply_bars(library):
    top = top_cell(library)
    (left, bottom), (right, height) = top.bounding_box()
    bars = {"VDD": [], "VSS": []}
    for label in labels(top):
        if label.text in bars:
            assert label.layer == MET4[0], label.text
            pin = next(polygon for polygon in top.polygons
                       if polygon.layer == MET4[0] and polygon.datatype == PIN and polygon.contain(label.origin))
            bars[label.text].append(pin.bounding_box())

    # one bar of each supply near each side edge, over the whole height
    for net, found in bars.items():
        assert len(found) == 2, net
        found.sort()
        print(f"{net} bars at x = {found[0][0][0]:.2f} and {found[1][1][0]:.2f} um")
        assert found[0][0][0] - left < 10 and right - found[1][1][0] < 10, net
        for (_, y0), (_, y1) in found:
            assert y0 == pytest.approx(bottom) and y1 == pytest.approx(height), net

    # no met5 over a bar and no MIM under one
    met5 = boxes(top, MET5)
    capm = boxes(top, CAPM)
    assert met5 and capm
    for found in bars.values():
        for bar in found:
            assert not any(overlaps(bar, shape) for shape in met5)
            assert not any(overlaps(bar, shape) for shape in capm)


def test_array_straps_reach_the_bars(library):
    top = top_cell(library)
    array = next(reference for reference in top.references if reference.cell.name == "aro_array")
    (array_left, _), (array_right, _) = array.bounding_box()

    # the core's own met5 only lengthens the straps beside the array, and met4 takes them on
    own = [polygon.bounding_box() for polygon in top.polygons if (polygon.layer, polygon.datatype) == MET5]
    print(f"{len(own)} met5 strap ends in the top cell")
    assert len(own) == 8
    met4 = [polygon.bounding_box() for polygon in top.polygons if (polygon.layer, polygon.datatype) == MET4]
    for (x0, y0), (x1, y1) in own:
        assert x1 == pytest.approx(array_left) or x0 == pytest.approx(array_right)
        assert any(overlaps(((x0, y0), (x1, y1)), shape) for shape in met4)


def test_taps_and_enables_run_straight(library):
    top = top_cell(library)
    array = placed_pins(top, "aro_array")
    mux = placed_pins(top, "aro_mux")
    ctrl = placed_pins(top, "aro_ctrl")

    # every tap leaves the array over its multiplexer pin, on one met2 track
    # The match cannot see two taps of one pair crossed, since the two rings are alike.
    tracks = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == MET2]
    for ring in range(RINGS):
        assert array[f"TAP{ring}"][0] == pytest.approx(mux[f"TAP{ring}"][0]), ring
        assert any(polygon.contain(array[f"TAP{ring}"]) and polygon.contain(mux[f"TAP{ring}"])
                   for polygon in tracks), ring

    # every enable drops from the controller onto its own pair's strap, at one offset for all pairs
    reference = next(reference for reference in top.references if reference.cell.name == "aro_array")
    x, y = reference.origin
    straps = [polygon for polygon in reference.cell.polygons if (polygon.layer, polygon.datatype) == (68, 20)]
    for name in ("CHAIN_EN", "CHAIN_EN_B", "CLOSE_EN", "CLOSE_EN_B"):
        offsets = {round(ctrl[f"{name}{pair}"][0] - array[f"{name}{pair}"][0], 3) for pair in range(PAIRS)}
        assert len(offsets) == 1, name
        for pair in range(PAIRS):
            drop = (ctrl[f"{name}{pair}"][0] - x, array[f"{name}{pair}"][1] - y)
            label = (array[f"{name}{pair}"][0] - x, drop[1])
            assert any(polygon.contain(drop) and polygon.contain(label) for polygon in straps), f"{name}{pair}"
