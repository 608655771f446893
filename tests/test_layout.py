"""Layout script of the ARO array"""

import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "aro_array.py"
METALS = {68, 69, 70, 71, 72}
PIN, LABEL = 16, 5
RINGS, STAGES = 16, 13


def schematic_ports():
    """Port names of the aro_array subcircuit, in order."""
    text = (ROOT / "spice" / "aro_array.spice").read_text()
    match = re.search(r"^\.subckt aro_array(.*?)^\*", text, re.M | re.S)
    assert match, "no .subckt aro_array in spice/aro_array.spice"
    return match.group(1).replace("+", " ").split()


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    output = tmp_path_factory.mktemp("layout") / "aro_array.gds"
    print(f"running {SCRIPT.name} into {output}")
    subprocess.run([sys.executable, str(SCRIPT), "--out", str(output)], check=True, cwd=ROOT)
    return gdstk.read_gds(str(output))


def cells(library):
    return {cell.name: cell for cell in library.cells}


def test_cell_names(library):
    assert set(cells(library)) == {"aro_array", "aro_slice", "aro_stage_first", "aro_stage"}
    assert [cell.name for cell in library.top_level()] == ["aro_array"]


def test_slices_and_stages(library):
    named = cells(library)
    slices = named["aro_array"].references
    assert len(slices) == RINGS + 2
    assert all(reference.cell.name == "aro_slice" for reference in slices)

    # one orientation, evenly pitched in x, all at the same height
    assert all(reference.rotation == 0 and not reference.x_reflection for reference in slices)
    origins = sorted(reference.origin for reference in slices)
    pitches = {round(b[0] - a[0], 3) for a, b in zip(origins, origins[1:])}
    assert len(pitches) == 1 and pitches.pop() > 0
    assert len({origin[1] for origin in origins}) == 1

    stages = sorted(named["aro_slice"].references, key=lambda reference: reference.origin[1])
    assert len(stages) == STAGES
    assert stages[0].cell.name == "aro_stage_first"
    assert all(reference.cell.name == "aro_stage" for reference in stages[1:])


def test_port_labels(library):
    top = cells(library)["aro_array"]
    labels = [label for label in top.labels if label.texttype == LABEL]
    names = [label.text for label in labels]
    assert sorted(names) == sorted(schematic_ports())

    # each label on metal, over a pin shape of its own layer
    for label in labels:
        assert label.layer in METALS, label.text
        pins = [polygon for polygon in top.polygons if polygon.layer == label.layer and polygon.datatype == PIN]
        assert any(polygon.contain(label.origin) for polygon in pins), f"{label.text} has no pin under it"


def test_taps_and_enables_alike(library):
    top = cells(library)["aro_array"]
    where = {label.text: label.origin for label in top.labels if label.texttype == LABEL}
    origins = sorted(reference.origin[0] for reference in top.references)
    pitch = origins[1] - origins[0]

    # taps leave every ring at the same place of its slice
    taps = [where[f"TAP{ring}"] for ring in range(RINGS)]
    assert len({round(y, 3) for _, y in taps}) == 1
    assert all(abs(b[0] - a[0] - pitch) < 1e-3 for a, b in zip(taps, taps[1:]))

    # each pair's enables sit alike between its two rings
    for name in ("CHAIN_EN", "CHAIN_EN_B", "CLOSE_EN", "CLOSE_EN_B"):
        offsets = set()
        for pair in range(RINGS // 2):
            middle = (taps[2 * pair][0] + taps[2 * pair + 1][0]) / 2
            offsets.add(round(where[f"{name}{pair}"][0] - middle, 3))
        assert len(offsets) == 1, name
        assert abs(offsets.pop()) < pitch, name


def test_supply_straps(library):
    top = cells(library)["aro_array"]
    where = {label.text: label for label in top.labels if label.texttype == LABEL}
    assert where["VDD"].layer == 72 and where["VSS"].layer == 72

    # every ring slice, and no dummy, takes VDD from each met5 strap through its own vias
    origins = sorted(reference.origin[0] for reference in top.references)
    pitch = origins[1] - origins[0]
    vias = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (71, 44)]
    slices = {}
    for via in vias:
        (x0, _), (x1, _) = via.bounding_box()
        slices.setdefault(int(((x0 + x1) / 2 - origins[0]) // pitch), []).append(via)
    print(f"supply: {len(vias)} via4 in the top cell over slices {sorted(slices)}")
    assert sorted(slices) == list(range(1, RINGS + 1))
    assert len({len(found) for found in slices.values()}) == 1
