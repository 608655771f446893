"""Power-down measurement of the whole-core bench"""

import re
from pathlib import Path

import pytest

import deck_check

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "powerdown.sp"
RINGS, STAGES = 16, 13
VDD = 1.8


def run(tmp_path, levels, skip=()):
    """Run the bench's measurement on sources in place of the core.

    levels maps (ring, stage) to a source; other inputs sit at 1.5 V. EN falls at 95 ns, so
    the probe time is 295 ns, and both clocks make five rising edges from 20 ns.
    """
    sources = [f"vsupply vdd 0 {VDD}", f"venable en 0 pwl(0 {VDD} 95n {VDD} 95.2n 0)"]
    sources += [f"v{clock} {clock} 0 pulse(0 {VDD} 20n 100p 100p 4.9n 10n 5)" for clock in ("clk_a", "clk_b")]
    return deck_check.run(tmp_path, DECK, sources + deck_check.stage_sources(levels, skip, RINGS, STAGES))


figure = deck_check.figure


def test_worst_input_at_probe_time(tmp_path):
    # a ramp from 0 V at 0 ns to 1.8 V at 400 ns reads 1.3275 V at 295 ns
    output = run(tmp_path, {(3, 5): "pwl(0 0 400n 1.8)"})
    assert figure(output, "deficit_v") == pytest.approx(VDD - 1.3275, abs=3e-3)
    assert figure(output, "disable_ns") == pytest.approx(95.1, abs=0.1)


@pytest.mark.parametrize("first, last", [(1.2, 1.1), (1.1, 1.2)])
def test_worst_of_first_and_last(tmp_path, first, last):
    output = run(tmp_path, {(0, 0): f"dc {first}", (RINGS - 1, STAGES - 1): f"dc {last}"})
    assert figure(output, "deficit_v") == pytest.approx(VDD - min(first, last), abs=1e-3)


def test_input_below_vss_is_measured(tmp_path):
    output = run(tmp_path, {(3, 4): "dc -0.045"})
    assert "stage inputs were not measured" not in output
    assert figure(output, "deficit_v") == pytest.approx(VDD + 0.045, abs=1e-3)


def test_missing_input_gives_no_figure(tmp_path):
    output = run(tmp_path, {}, skip={(7, 3)})
    assert figure(output, "deficit_v") is None
    assert "stage inputs were not measured" in output


@pytest.mark.parametrize("first, last", [(1.95, 1.85), (1.85, 1.95)])
def test_highest_of_first_and_last(tmp_path, first, last):
    output = run(tmp_path, {(0, 0): f"dc {first}", (RINGS - 1, STAGES - 1): f"dc {last}"})
    assert figure(output, "over_v") == pytest.approx(max(first, last) - VDD, abs=1e-3)
    assert figure(output, "over_peak_v") == pytest.approx(max(first, last) - VDD, abs=1e-3)


def test_run_check_events(tmp_path):
    output = run(tmp_path, {})
    events = dict(re.findall(r"^event (\w+) (\S+)$", output, re.M))
    print(f"run check events: {events}")
    assert float(events["ran_a"]) == pytest.approx(40.0, abs=0.1)
    assert float(events["ran_b"]) == pytest.approx(40.0, abs=0.1)
    assert float(events["disable"]) == pytest.approx(95.1, abs=0.1)
