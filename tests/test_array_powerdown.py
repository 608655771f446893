"""Power-down measurement of the array bench"""

import re
from pathlib import Path

import pytest

import deck_check

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "array_powerdown.sp"
RINGS, STAGES = 16, 13
VDD = 1.8


def run(tmp_path, levels, skip=(), taps=f"pulse(0 {VDD} 30n 100p 100p 4.9n 10n 5)"):
    """Run the bench's measurement on sources in place of the array.

    levels maps (ring, stage) to a PWL string; other inputs sit at 1.5 V.
    CHAIN_EN3 falls at 85 ns, so the probe time is 285 ns.
    """
    sources = [f"vsupply vdd 0 {VDD}", f"vchain chain_en3 0 pwl(0 {VDD} 85n {VDD} 85.2n 0)"]
    sources += [f"v{tap} {tap} 0 {taps}" for tap in ("tap6", "tap7")]
    return deck_check.run(tmp_path, DECK, sources + deck_check.stage_sources(levels, skip, RINGS, STAGES))


figure = deck_check.figure


def test_worst_input_at_probe_time(tmp_path):
    # a ramp from 0 V at 0 ns to 1.8 V at 400 ns reads 1.2825 V at 285 ns
    output = run(tmp_path, {(3, 5): "pwl(0 0 400n 1.8)"})
    assert figure(output, "deficit_v") == pytest.approx(VDD - 1.2825, abs=2e-3)
    assert figure(output, "disable_ns") == pytest.approx(85.1, abs=0.1)


@pytest.mark.parametrize("first, last", [(1.2, 1.1), (1.1, 1.2)])
def test_worst_of_first_and_last(tmp_path, first, last):
    output = run(tmp_path, {(0, 0): f"dc {first}", (RINGS - 1, STAGES - 1): f"dc {last}"})
    assert figure(output, "deficit_v") == pytest.approx(VDD - min(first, last), abs=1e-3)


def test_missing_input_gives_no_figure(tmp_path):
    output = run(tmp_path, {}, skip={(7, 3)})
    assert figure(output, "deficit_v") is None
    assert "stage inputs were not measured" in output


def test_highest_input_over_vdd(tmp_path):
    # one input jumps to 2.0 V at the disable and decays to 1.85 V at the probe time
    output = run(tmp_path, {(5, 2): "pwl(0 1.5 85.2n 1.5 86n 2.0 285n 1.85 310n 1.85)"})
    print(f"overshoot: peak {figure(output, 'over_peak_v')}, late {figure(output, 'over_v')}")
    assert figure(output, "over_peak_v") == pytest.approx(0.2, abs=2e-3)
    assert figure(output, "over_v") == pytest.approx(0.05, abs=2e-3)


@pytest.mark.parametrize("first, last", [(1.95, 1.85), (1.85, 1.95)])
def test_highest_of_first_and_last(tmp_path, first, last):
    output = run(tmp_path, {(0, 0): f"dc {first}", (RINGS - 1, STAGES - 1): f"dc {last}"})
    assert figure(output, "over_v") == pytest.approx(max(first, last) - VDD, abs=1e-3)
    assert figure(output, "over_peak_v") == pytest.approx(max(first, last) - VDD, abs=1e-3)


def test_run_check_events(tmp_path):
    output = run(tmp_path, {})
    events = dict(re.findall(r"^event (\w+) (\S+)$", output, re.M))
    print(f"run check events: {events}")
    assert float(events["ran_a"]) == pytest.approx(50.0, abs=0.1)
    assert float(events["ran_b"]) == pytest.approx(50.0, abs=0.1)
    assert float(events["disable"]) == pytest.approx(85.1, abs=0.1)


def test_run_check_after_disable(tmp_path):
    # taps that start after the disable leave the preset -1 ns
    output = run(tmp_path, {}, taps="pulse(0 1.8 90n 100p 100p 4.9n 10n 5)")
    events = dict(re.findall(r"^event (\w+) (\S+)$", output, re.M))
    assert float(events["ran_a"]) < 0 and float(events["ran_b"]) < 0


def test_input_below_vss_is_measured(tmp_path):
    # a stopped ring's input 45 mV under VSS is a level, not a missing probe
    output = run(tmp_path, {(3, 4): "dc -0.045"})
    assert "stage inputs were not measured" not in output
    assert figure(output, "deficit_v") == pytest.approx(VDD + 0.045, abs=1e-3)
