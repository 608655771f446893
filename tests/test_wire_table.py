"""Wire capacitance table of the analog core"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import wire_table  # noqa: E402

LEAVES = ("aro_array", "aro_mux", "aro_buffer", "aro_ctrl")


def netlist(lines):
    return "* test\n.subckt test a b VSS\n" + "\n".join(lines) + "\n.ends test\n"


def test_known_net_capacitance():
    capacitors = wire_table.read_capacitors(netlist(["C0 a b 1e-15", "C1 a VSS 2e-15", "Cw2 b VSS 3.5e-15"]))
    print(f"read {len(capacitors)} capacitors")
    assert wire_table.net_capacitance(capacitors, "a") == pytest.approx(3.0)
    assert wire_table.net_capacitance(capacitors, "B") == pytest.approx(4.5)
    assert wire_table.net_capacitance(capacitors, "vss") == pytest.approx(5.5)


def test_garbled_or_missing_input_fails():
    with pytest.raises(ValueError):
        wire_table.read_capacitors(netlist(["C0 a b"]))
    with pytest.raises(ValueError):
        wire_table.read_capacitors(netlist(["C0 a b 1e-15x"]))
    with pytest.raises(ValueError):
        wire_table.read_capacitors(netlist(["X0 a b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"]))
    capacitors = wire_table.read_capacitors(netlist(["C0 a VSS 1e-15"]))
    with pytest.raises(ValueError):
        wire_table.net_capacitance(capacitors, "b")


def synthetic(core_ff, leaf_ff):
    """Core and leaf netlists with one capacitor to VSS on every net between blocks."""
    ports = {cell: set() for cell in LEAVES}
    for net, where in wire_table.nets().items():
        for cell, port in where:
            ports[cell].add(port)
    core = netlist([f"C{index} {net.lower()} VSS {core_ff(net) * 1e-15}"
                    for index, net in enumerate(wire_table.nets())])
    leaves = {cell: netlist([f"C{index} {port} VSS {leaf_ff(cell, port) * 1e-15}"
                             for index, port in enumerate(sorted(names))])
              for cell, names in ports.items()}
    return wire_table.read_capacitors(core), {cell: wire_table.read_capacitors(text) for cell, text in leaves.items()}


def test_wire_is_core_less_leaves():
    core, leaves = synthetic(lambda net: 10.0 if net != "CLK_B" else 4.0,
                             lambda cell, port: {"aro_buffer": 1.0, "aro_mux": 2.0}.get(cell, 3.0))
    rows = {net: (whole, parts, wire) for net, whole, parts, wire in wire_table.rows_of(core, leaves)}
    print(f"{len(rows)} nets between blocks")
    assert len(rows) == 32 + 16 + 16 + 1 + 2 + 2 + 4

    # an enable joins controller and array, a tap array and multiplexer
    assert rows["CHAIN_EN_B3"] == pytest.approx((10.0, 6.0, 4.0))
    assert rows["TAP11"] == pytest.approx((10.0, 5.0, 5.0))

    # the multiplexer outputs take the buffer inputs, the clocks the buffer outputs alone
    assert rows["OUT_B"] == pytest.approx((10.0, 3.0, 7.0))
    assert rows["CLK_B"] == pytest.approx((4.0, 1.0, 3.0))
    assert rows["EN"] == pytest.approx((10.0, 3.0, 7.0))


def test_missing_leaf_port_fails():
    core, leaves = synthetic(lambda net: 10.0, lambda cell, port: 1.0)
    leaves["aro_mux"] = wire_table.read_capacitors(netlist(["C0 TAP0 VSS 1e-15"]))
    with pytest.raises(ValueError):
        wire_table.rows_of(core, leaves)
