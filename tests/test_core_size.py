"""MOSFET budget of the flattened analog core"""

import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


def read_subcircuits(folder):
    """Return {name: [instance master, ...]} for every .subckt in the folder's files."""
    subcircuits = {}
    for path in sorted(folder.glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword[0] == "x":
                master = [word for word in words[1:] if "=" not in word][-1]
                subcircuits[current].append(master.lower())
    return subcircuits


def count_mosfets(subcircuits, name):
    total = 0
    for master in subcircuits[name]:
        if MOSFET.match(master):
            total += 1
        elif master in subcircuits:
            total += count_mosfets(subcircuits, master)
        elif not master.startswith("sky130_fd_pr__"):
            raise KeyError(f"{name} instantiates unknown {master}")
    return total


@pytest.fixture(scope="module")
def subcircuits():
    return read_subcircuits(SPICE)


@pytest.mark.parametrize("block, budget", [
    ("aro_array", 1150),
    ("aro_ctrl", 250),
])
def test_mosfet_budget(subcircuits, block, budget):
    count = count_mosfets(subcircuits, block)
    print(f"{block}: {count} MOSFETs (budget {budget})")
    assert 0 < count <= budget


def test_core_budget(subcircuits):
    # the testbenches' core places the array beside its periphery
    count = count_mosfets(subcircuits, "aro_array") + count_mosfets(subcircuits, "aro_periphery")
    print(f"core: {count} MOSFETs (budget 1450)")
    assert count <= 1450
    assert count_mosfets(subcircuits, "aro_periphery") > 0


def test_ring_has_thirteen_stages(subcircuits):
    # five devices a stage, a footer and a four-transistor tap gate
    assert count_mosfets(subcircuits, "aro_ring") == 13 * 5 + 1 + 4


def test_counter_sees_unknown_master():
    with pytest.raises(KeyError):
        count_mosfets({"top": ["missing_block"]}, "top")


def test_counter_counts_hierarchy():
    tree = {"top": ["leaf", "leaf", "sky130_fd_pr__pfet_01v8"],
            "leaf": ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__cap_mim_m3_1"]}
    assert count_mosfets(tree, "top") == 3
