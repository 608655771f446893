"""Layout script of the ARO controller"""

import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "aro_ctrl.py"
METALS = {68, 69, 70, 71}
POLY = 66
PIN, LABEL = 16, 5
PAIRS = 8
sys.path.insert(0, str(ROOT / "layout"))
from aro_array import Plan as ArrayPlan  # noqa: E402

PAIR_PITCH = 2 * ArrayPlan().width
OUTPUTS = ("CHAIN_EN", "CHAIN_EN_B", "CLOSE_EN", "CLOSE_EN_B", "SEL", "SEL_B")


def schematic_ports():
    """Port names of the aro_ctrl subcircuit, in order."""
    text = (ROOT / "spice" / "aro_ctrl.spice").read_text()
    match = re.search(r"^\.subckt aro_ctrl(.*?)^\*", text, re.M | re.S)
    assert match, "no .subckt aro_ctrl in spice/aro_ctrl.spice"
    return match.group(1).replace("+", " ").split()


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    output = tmp_path_factory.mktemp("layout") / "aro_ctrl.gds"
    print(f"running {SCRIPT.name} into {output}")
    subprocess.run([sys.executable, str(SCRIPT), "--out", str(output)], check=True, cwd=ROOT)
    return gdstk.read_gds(str(output))


def cells(library):
    return {cell.name: cell for cell in library.cells}


def test_cell_names(library):
    assert set(cells(library)) == {"aro_ctrl", "aro_ctrl_pair", "aro_ctrl_common"}
    assert [cell.name for cell in library.top_level()] == ["aro_ctrl"]


def test_port_labels(library):
    top = cells(library)["aro_ctrl"]
    labels = [label for label in top.labels if label.texttype == LABEL]
    assert sorted(label.text for label in labels) == sorted(schematic_ports())

    # each label on metal, over a pin shape of its own layer
    for label in labels:
        assert label.layer in METALS, label.text
        pins = [polygon for polygon in top.polygons if polygon.layer == label.layer and polygon.datatype == PIN]
        assert any(polygon.contain(label.origin) for polygon in pins), f"{label.text} has no pin under it"


def test_pairs_stepped_alike(library):
    top = cells(library)["aro_ctrl"]
    pairs = [reference for reference in top.references if reference.cell.name == "aro_ctrl_pair"]
    assert len(pairs) == PAIRS

    # one orientation, at the pair pitch of the array, all at the same height
    print(f"checking {len(pairs)} pair slices at {PAIR_PITCH:.2f} um")
    assert all(reference.rotation == 0 and not reference.x_reflection for reference in pairs)
    origins = sorted(reference.origin for reference in pairs)
    assert all(abs(b[0] - a[0] - PAIR_PITCH) < 1e-3 for a, b in zip(origins, origins[1:]))
    assert len({origin[1] for origin in origins}) == 1

    # every pair's outputs leave its slice at the same place on the bottom edge
    where = {label.text: label.origin for label in top.labels if label.texttype == LABEL}
    for name in OUTPUTS:
        offsets = {round(where[f"{name}{pair}"][0] - pair * PAIR_PITCH, 3) for pair in range(PAIRS)}
        assert len(offsets) == 1, name
        assert {round(where[f"{name}{pair}"][1], 3) for pair in range(PAIRS)} == {0.15}, name


def schematic_long_gates(prefixes):
    """Lengths of the schematic's devices over 1 um whose names start with one of the prefixes."""
    text = (ROOT / "spice" / "aro_ctrl.spice").read_text()
    found = re.findall(r"^(x\w+) .* l=([\d.]+)", text, re.M)
    return sorted(float(length) for name, length in found if name.startswith(prefixes) and float(length) > 1.0)


def long_gates(cell):
    """Bounding boxes of poly shapes longer than 1 um along x."""
    boxes = [polygon.bounding_box() for polygon in cell.polygons if polygon.layer == POLY]
    return [box for box in boxes if box[1][0] - box[0][0] > 1.0]


def test_wake_delay_in_one_row(library):
    common = long_gates(cells(library)["aro_ctrl_common"])
    print(f"found {len(common)} long gates in the shared row")

    # the three nfet and three pfet gates of the wake delay, each kind at one height
    lengths = sorted(round(x1 - x0, 3) for (x0, _), (x1, _) in common)
    assert lengths == schematic_long_gates(("xndly", "xpdly"))
    assert len({round(y0, 3) for (_, y0), _ in common}) == 2

    # two long gates in a pair slice, the slow CHAIN_EN_B pull-up in series
    pair = long_gates(cells(library)["aro_ctrl_pair"])
    assert [round(x1 - x0, 3) for (x0, _), (x1, _) in pair] == schematic_long_gates(("xpceb0",))
