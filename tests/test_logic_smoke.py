"""Sequencer smoke tests in Icarus and in ngspice d_cosim."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "logic"
CASES = ROOT / "tests" / "cases"
SOURCES = [LOGIC / "aro_counter.sv", LOGIC / "aro_seq.sv"]
COSIM_SOURCES = SOURCES + [LOGIC / "aro_seq_cosim.sv"]
TB_CHECKS = 19
TIMEOUT_S = 300

FIGURE = re.compile(r"^(smoke\.\w+)\s*=\s*(\S+)\s*$")
SMOKE_NAMES = [
    "reset_sum", "count_a", "count_b", "edges_a", "edges_b", "bit", "invalid", "weak",
    "pair", "busy_end", "done_end", "window_a_ns", "window_b_ns", "en_ns",
]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def iverilog():
    path = tool("iverilog")
    version = subprocess.run([path, "-V"], capture_output=True, text=True).stdout
    if "version 13." not in version:
        pytest.fail(f"{path} is not Icarus 13: {version.splitlines()[:1]}")
    return path


def run(command, cwd):
    print("running", " ".join(str(part) for part in command))
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"time-out after {TIMEOUT_S} s: {command[0]}")
    if result.returncode != 0:
        pytest.fail(f"{command[0]} exited with {result.returncode}\n"
                    f"{result.stdout}\n{result.stderr}")
    return result.stdout


def build_cosim(window_log2, folder):
    target = folder / f"aro_seq_w{window_log2}"
    run([iverilog(), "-g2012", "-s", "aro_seq_cosim",
         f"-Paro_seq_cosim.WINDOW_LOG2={window_log2}", "-o", str(target),
         *map(str, COSIM_SOURCES)], folder)
    if not target.is_file():
        pytest.fail(f"iverilog wrote no {target}")
    return target


def parse_figures(text, names):
    """Return the smoke.NAME figures of an ngspice log as floats."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if f"smoke.{name}" not in figures]
    if missing:
        raise ValueError(f"figures missing from the log: {missing}")
    return {name: figures[f"smoke.{name}"] for name in names}


# check the log reader
def test_parse_figures_reads_values():
    text = "noise\nsmoke.count_a = 47\n  smoke.bit = 1.000000e+00\n"
    assert parse_figures(text, ["count_a", "bit"]) == {"count_a": 47.0, "bit": 1.0}


def test_parse_figures_rejects_missing_and_garbled():
    with pytest.raises(ValueError):
        parse_figures("smoke.count_a = 47\n", ["count_a", "count_b"])
    with pytest.raises(ValueError):
        parse_figures("smoke.count_a = $&count_a\n", ["count_a"])


# run the Icarus smoke testbench
def test_icarus_smoke(tmp_path):
    binary = tmp_path / "aro_seq_smoke_tb"
    run([iverilog(), "-g2012", "-s", "aro_seq_smoke_tb", "-o", str(binary),
         *map(str, SOURCES), str(CASES / "aro_seq_smoke_tb.sv")], tmp_path)
    output = run([tool("vvp"), "-n", str(binary)], tmp_path)
    print(output)

    summary = re.search(r"aro_seq_smoke_tb: (\d+) checks, (\d+) failures", output)
    assert summary, "testbench printed no summary"
    assert int(summary.group(1)) == TB_CHECKS
    assert int(summary.group(2)) == 0
    assert "FAIL" not in output


# build both d_cosim binaries
def test_cosim_builds(tmp_path):
    for window_log2 in (4, 5):
        target = build_cosim(window_log2, tmp_path)
        print("built", target)


# run one pair through ngspice and d_cosim
def test_cosim_smoke(tmp_path):
    build = tmp_path / "build" / "logic"
    build.mkdir(parents=True)
    build_cosim(4, build)

    deck = (CASES / "cosim_smoke.sp").read_text()
    assert "$ROOT/build/logic/aro_seq_w4" in deck
    (tmp_path / "cosim_smoke.sp").write_text(deck.replace("$ROOT", str(tmp_path)))
    log = run([tool("ngspice"), "-b", "cosim_smoke.sp"], tmp_path)
    figures = parse_figures(log, SMOKE_NAMES)
    print(figures)

    # Windows of 16 clocks at 50 MHz hold about 47.0 edges of ring A at
    # 147 MHz and 44.8 of ring B at 140 MHz.
    assert figures["reset_sum"] == 0
    assert abs(figures["edges_a"] - 47.04) <= 2
    assert abs(figures["edges_b"] - 44.8) <= 2
    assert abs(figures["count_a"] - figures["edges_a"]) <= 1
    assert abs(figures["count_b"] - figures["edges_b"]) <= 1
    assert figures["count_a"] > figures["count_b"]
    assert figures["bit"] == 1
    assert figures["invalid"] == 0
    assert figures["weak"] == 1
    assert figures["pair"] == 6
    assert figures["busy_end"] == 0
    assert figures["done_end"] == 1
