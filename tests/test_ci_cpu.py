"""CPU time of each bench from a sign-off run's ngspice logs"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import ci_cpu  # noqa: E402


def rusage(loading, analysis):
    return (f"Netlist loading time = {loading}\nSubckt and Param expansion time = 0.5\n"
            f"Netlist parsing time = 0.5\nTotal analysis time (seconds) = {analysis}\nAccepted timepoints = 100\n")


def run(folder, path, text):
    deck = folder / path
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text("* deck\n")
    deck.with_suffix(".log").write_text(text)


def test_bench_cpu(tmp_path):
    run(tmp_path, "spec/wakeup/tt/run.sp", rusage(1, 98))
    run(tmp_path, "spec/wakeup/ss_cold/run.sp", rusage(2, 37))
    run(tmp_path, "spec/model/tt/grid.sp", rusage(0, 9))
    run(tmp_path, "faults/swap/spec/swap/tt/run.sp", rusage(0, 59))
    found = ci_cpu.bench_cpu(tmp_path)
    rows, total = ci_cpu.table(found)
    print("ci cpu:", found, total)
    assert found[(".", "wakeup")] == pytest.approx([40, 100])
    assert found[(".", "model")] == pytest.approx([10])
    assert found[("faults/swap", "swap")] == pytest.approx([60])
    assert total == pytest.approx(210)


def test_bench_cpu_missing_report(tmp_path):
    run(tmp_path, "spec/wakeup/tt/run.sp", rusage(1, 98))
    run(tmp_path, "spec/wakeup/ss_cold/run.sp", "Note: Simulation executed\n")
    print("ci cpu: an ngspice log without its rusage report must raise")
    with pytest.raises(ValueError, match="ss_cold"):
        ci_cpu.bench_cpu(tmp_path)


def test_bench_cpu_garbled_report(tmp_path):
    run(tmp_path, "spec/wakeup/tt/run.sp", rusage(1, "nan?"))
    print("ci cpu: an unreadable rusage report must raise")
    with pytest.raises(ValueError):
        ci_cpu.bench_cpu(tmp_path)


def test_bench_cpu_empty(tmp_path):
    print("ci cpu: a folder without ngspice logs must raise")
    with pytest.raises(ValueError):
        ci_cpu.bench_cpu(tmp_path)
    with pytest.raises(ValueError):
        ci_cpu.bench_cpu(tmp_path / "absent")
