"""Layout script of the ARO multiplexer"""

import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "aro_mux.py"
METALS = {68, 69, 70, 71}
MET1, VIA, MET2 = (68, 20), (68, 44), (69, 20)
PIN, LABEL = 16, 5
PAIRS = 8


def schematic_ports():
    """Port names of the aro_mux subcircuit, in order."""
    text = (ROOT / "spice" / "aro_mux.spice").read_text()
    match = re.search(r"^\.subckt aro_mux(.*?)^\*", text, re.M | re.S)
    assert match, "no .subckt aro_mux in spice/aro_mux.spice"
    return match.group(1).replace("+", " ").split()


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    output = tmp_path_factory.mktemp("layout") / "aro_mux.gds"
    print(f"running {SCRIPT.name} into {output}")
    subprocess.run([sys.executable, str(SCRIPT), "--out", str(output)], check=True, cwd=ROOT)
    return gdstk.read_gds(str(output))


def cells(library):
    return {cell.name: cell for cell in library.cells}


def labels(top):
    return {label.text: label for label in top.labels if label.texttype == LABEL}


def test_cell_names(library):
    assert set(cells(library)) == {"aro_mux", "aro_mux_pair", "aro_mux_switch", "aro_mux_park"}
    assert [cell.name for cell in library.top_level()] == ["aro_mux"]


def test_pairs_stepped(library):
    named = cells(library)
    top = named["aro_mux"]
    pairs = [reference for reference in top.references if reference.cell.name == "aro_mux_pair"]
    parks = [reference for reference in top.references if reference.cell.name == "aro_mux_park"]
    assert len(pairs) == PAIRS and len(parks) == 2

    # one pair cell in one orientation, stepped at twice the column pitch
    switches = sorted(named["aro_mux_pair"].references, key=lambda reference: reference.origin[0])
    assert [reference.cell.name for reference in switches] == ["aro_mux_switch"] * 2
    pitch = switches[1].origin[0] - switches[0].origin[0]
    print(f"column pitch {pitch:.2f} um")
    for group, step in ((pairs, 2 * pitch), (parks, pitch), (switches, pitch)):
        assert all(reference.rotation == 0 and not reference.x_reflection for reference in group)
        origins = sorted(reference.origin for reference in group)
        assert {round(b[0] - a[0], 3) for a, b in zip(origins, origins[1:])} == {round(step, 3)}
        assert len({origin[1] for origin in origins}) == 1


def test_port_labels(library):
    top = cells(library)["aro_mux"]
    found = [label for label in top.labels if label.texttype == LABEL]
    assert sorted(label.text for label in found) == sorted(schematic_ports())

    # each label on metal, over a pin shape of its own layer
    for label in found:
        assert label.layer in METALS, label.text
        pins = [polygon for polygon in top.polygons if polygon.layer == label.layer and polygon.datatype == PIN]
        assert any(polygon.contain(label.origin) for polygon in pins), f"{label.text} has no pin under it"


def test_taps_enter_alike(library):
    named = cells(library)
    where = labels(named["aro_mux"])
    switches = sorted(named["aro_mux_pair"].references, key=lambda reference: reference.origin[0])
    pitch = switches[1].origin[0] - switches[0].origin[0]
    _, (_, top) = named["aro_mux"].bounding_box()

    # taps in ring order along the top edge, each at the same place of its column
    taps = [where[f"TAP{ring}"].origin for ring in range(2 * PAIRS)]
    offsets = {round(x - ring * pitch, 3) for ring, (x, _) in enumerate(taps)}
    print(f"tap offsets in their columns: {offsets}")
    assert len(offsets) == 1
    assert all(abs(y - top) < 0.5 for _, y in taps)


def nets(cell):
    """Merged met1 and met2 shapes of the flattened cell, joined through vias."""
    flat = cell.copy("flat", deep_copy=True).flatten()
    shapes = {}
    for layer in (MET1, MET2):
        polygons = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layer]
        shapes[layer] = gdstk.boolean(polygons, [], "or", layer=layer[0], datatype=layer[1])
    cuts = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == VIA]
    lower = list(range(len(shapes[MET1])))
    upper = list(range(len(shapes[MET1]), len(shapes[MET1]) + len(shapes[MET2])))
    parent = lower + upper

    def find(index):
        while parent[index] != index:
            index = parent[index]
        return index

    for cut in cuts:
        centre = tuple(cut.points.mean(axis=0))
        bottom = [i for i, polygon in zip(lower, shapes[MET1]) if polygon.contain(centre)]
        above = [i for i, polygon in zip(upper, shapes[MET2]) if polygon.contain(centre)]
        for i in bottom[:1]:
            for j in above[:1]:
                parent[find(j)] = find(i)
    every = shapes[MET1] + shapes[MET2]
    return every, [find(index) for index in range(len(every))]


def test_buses_alike(library):
    top = cells(library)["aro_mux"]
    where = labels(top)
    every, roots = nets(top)

    # the same metal in each bus, met1 and met2 apart
    areas = {}
    for name in ("OUT_A", "OUT_B"):
        origin = where[name].origin
        root = next(roots[i] for i, polygon in enumerate(every) if polygon.layer == MET1[0] and polygon.contain(origin))
        areas[name] = {layer: sum(polygon.area() for i, polygon in enumerate(every)
                                  if roots[i] == root and polygon.layer == layer) for layer in (MET1[0], MET2[0])}
        print(f"{name}: met1 {areas[name][MET1[0]]:.3f} um2, met2 {areas[name][MET2[0]]:.3f} um2")
    for layer in (MET1[0], MET2[0]):
        assert areas["OUT_A"][layer] == pytest.approx(areas["OUT_B"][layer], abs=1e-3)
