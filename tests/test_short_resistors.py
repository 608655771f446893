"""Netlist copy with chosen nets' wire resistance shorted"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import short_resistors  # noqa: E402

NETLIST = """.subckt aro_array VDD VSS
Rw0 VDD__label1xn0 VDD__label1xt1 12.5
Rw1 xring3_in5__a_1_2n0 xring3_in5 40
Rw2 xring3_in5__a_1_2n0 xring3_in50__a_3_4t1 7
Rw3 VSS__label2xn0 VSS.t1 3
X0 xring3_out5 xring3_in5 VDD__label1xt1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""


def values(text):
    return {line.split()[0]: line.split()[3] for line in text.splitlines() if line.startswith("R")}


def test_short_one_net():
    text, count = short_resistors.short(NETLIST, "VDD")
    print(f"short resistors: {count} shorted, {values(text)}")
    assert count == 1
    assert values(text) == {"Rw0": "1m", "Rw1": "40", "Rw2": "7", "Rw3": "3"}


def test_short_pattern_needs_both_ends():
    text, count = short_resistors.short(NETLIST, r"xring\d+_in5")
    print(f"short resistors: {count} shorted, {values(text)}")
    assert count == 1
    assert values(text)["Rw1"] == "1m"
    assert values(text)["Rw2"] == "7"


@pytest.mark.parametrize("text, pattern", [
    (NETLIST, "TAP\\d+"),
    (NETLIST.replace("VDD__label1xt1 12.5", "VDD__label1xt1"), "VDD"),
])
def test_short_fails(text, pattern):
    print(f"short resistors: pattern {pattern!r} must raise")
    with pytest.raises(ValueError):
        short_resistors.short(text, pattern)
