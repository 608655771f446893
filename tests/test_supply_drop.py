"""Supply drop bench"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import supply_drop  # noqa: E402

RINGS = (14, 15)
PFET = "sky130_fd_pr__pfet_01v8 w=3.78 l=0.15"


def netlist(skip=()):
    """Inverter and gate pfets of two rings, each inverter on its own VDD piece."""
    lines = [".subckt aro_array VDD VSS"]
    for ring in RINGS:
        for stage in range(supply_drop.STAGES):
            if (ring, stage) in skip:
                continue
            lines.append(f"X{ring}_{stage}_inverter xring{ring}_out{stage}__a_1t0 xring{ring}_in{stage}__a_2t1 "
                         f"VDD__label48xt{ring * 100 + stage} VDD {PFET}")
            lines.append(f"X{ring}_{stage}_gate xring{ring}_out{stage} CHAIN_EN_B7 xring{ring}_in{stage + 1} VDD {PFET}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_stage_supplies():
    found = supply_drop.stage_supplies(netlist(), RINGS)
    print(f"supply drop: {len(found)} stages found")
    assert len(found) == 2 * supply_drop.STAGES
    assert found[(15, 7)] == "VDD__label48xt1507"
    assert found[(14, 0)] == "VDD__label48xt1400"


def test_stage_supplies_missing():
    print("supply drop: a stage without its inverter pfet must raise")
    with pytest.raises(ValueError, match="1 stages"):
        supply_drop.stage_supplies(netlist(skip={(14, 3)}), RINGS)


def drop_log(values):
    lines = []
    for ring in RINGS:
        for stage in range(supply_drop.STAGES):
            static, switching = values.get((ring, stage), (0.001, 0.002))
            lines.append(f"drop {ring} {stage} {static} {switching}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("values", [
    {(14, 2): (0.004, 0.010), (15, 9): (0.003, 0.020)},
    {(14, 2): (0.003, 0.020), (15, 9): (0.004, 0.010)},
])
def test_read_drops_worst(values):
    static, switching = supply_drop.read_drops(drop_log(values), RINGS)
    print(f"supply drop: worst static {static} V, switching {switching} V")
    assert static == pytest.approx(0.004)
    assert switching == pytest.approx(0.020)


@pytest.mark.parametrize("text", [
    "drop 14 0 0.001\n",
    "drop 14 0 0.001 nan\n",
    "drop 14 0 0.001 zero\n",
])
def test_read_drops_garbled(text):
    print(f"supply drop: {text.strip()!r} must raise")
    with pytest.raises(ValueError):
        supply_drop.read_drops(drop_log({}) + text, RINGS)


def test_read_drops_missing_stage():
    text = "\n".join(line for line in drop_log({}).splitlines() if not line.startswith("drop 15 12 "))
    print("supply drop: a missing stage must raise")
    with pytest.raises(ValueError, match="1 stages"):
        supply_drop.read_drops(text, RINGS)


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_read_frequencies(order):
    lines = {"a": "ring a 3e-08 7e-08", "b": "ring b 2.5e-08 7.5e-08"}
    text = "\n".join(lines[side] for side in order) + "\n"
    ring_a, ring_b = supply_drop.read_frequencies(text)
    print(f"supply drop: ring a {ring_a / 1e6} MHz, ring b {ring_b / 1e6} MHz")
    assert ring_a == pytest.approx(100e6)
    assert ring_b == pytest.approx(80e6)


@pytest.mark.parametrize("text", [
    "ring a 3e-08 7e-08\n",
    "ring a 3e-08 7e-08\nring b -1 -1\n",
    "ring a 3e-08 7e-08\nring b 2.5e-08 -1\n",
    "ring a 7e-08 3e-08\nring b 2.5e-08 7.5e-08\n",
    "ring a 3e-08\nring b 2.5e-08 7.5e-08\n",
    "ring a 3e-08 7e-08\nring b 2.5e-08 first_b\n",
])
def test_read_frequencies_fails(text):
    print(f"supply drop: {text.strip()!r} must raise")
    with pytest.raises(ValueError):
        supply_drop.read_frequencies(text)
