"""Logic bench log parsing and runs."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case_text(name):
    return (CASES / name).read_text()


# read a good log with two failing cases among sixty-two passes
def test_bench_log_counts_failures():
    assert logic.parse_bench(case_text("logic_bench_good.log")) == 2


# reject a final line that disagrees with the case lines, in both directions
def test_bench_log_rejects_unequal_counts():
    with pytest.raises(logic.BenchError, match="final line gives 1"):
        logic.parse_bench(case_text("logic_bench_unequal.log"))
    text = case_text("logic_bench_good.log").replace("failures = 2", "failures = 3")
    with pytest.raises(logic.BenchError, match="final line gives 3"):
        logic.parse_bench(text)


def test_bench_log_rejects_missing_final_line():
    with pytest.raises(logic.BenchError, match="did not reach its final line"):
        logic.parse_bench(case_text("logic_bench_truncated.log"))


def test_bench_log_rejects_garbled_lines():
    with pytest.raises(logic.BenchError, match="garbled figure"):
        logic.parse_bench(case_text("logic_bench_garbled.log"))
    text = case_text("logic_bench_good.log").replace("case tie pass", "case tie pas")
    with pytest.raises(logic.BenchError, match="unparsed case line"):
        logic.parse_bench(text)


# reject a log that lost one case or repeats one
def test_bench_log_rejects_missing_and_repeated_cases():
    lines = case_text("logic_bench_good.log").splitlines()
    without = [line for line in lines if not line.startswith("case tie ")]
    with pytest.raises(logic.BenchError, match="missing from the log: tie"):
        logic.parse_bench("\n".join(without))
    repeated = [line for line in lines if line.startswith("case tie ")] + lines
    with pytest.raises(logic.BenchError, match="reported twice"):
        logic.parse_bench("\n".join(repeated))


# add the unknown bits of both checks, 3 in reset and 1 after release
def test_reset_log_sums_checks():
    assert logic.parse_reset(case_text("logic_reset_good.log")) == 4


def test_reset_log_rejects_unequal_missing_and_garbled():
    good = case_text("logic_reset_good.log")
    for figure in ("reset_unknowns = 3", "reset_unknowns = 5"):
        with pytest.raises(logic.BenchError, match="final line gives"):
            logic.parse_reset(good.replace("reset_unknowns = 4", figure))
    with pytest.raises(logic.BenchError, match="did not reach its final line"):
        logic.parse_reset(good.replace("reset_unknowns = 4\n", ""))
    with pytest.raises(logic.BenchError, match="checks missing"):
        logic.parse_reset(good.replace("check after_release unknowns 1 of 62 bits\n", "")
                          .replace("reset_unknowns = 4", "reset_unknowns = 3"))
    with pytest.raises(logic.BenchError, match="garbled figure"):
        logic.parse_reset(good.replace("reset_unknowns = 4", "reset_unknowns = 4 bits"))


# give no figure when Icarus is missing or is another version
def test_missing_tool_gives_no_figure(tmp_path, monkeypatch, capsys):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["--out", str(tmp_path / "run")]) != 0
    captured = capsys.readouterr()
    print(captured.err)
    assert "iverilog is not on PATH" in captured.err
    assert "failures =" not in captured.out

    fake = empty / "iverilog"
    fake.write_text("#!/bin/sh\necho 'Icarus Verilog version 12.0 (stable) ()'\n")
    fake.chmod(0o755)
    assert logic.main(["--out", str(tmp_path / "run")]) != 0
    captured = capsys.readouterr()
    assert "is not Icarus 13" in captured.err
    assert "failures =" not in captured.out


def test_compile_error_gives_no_figure(tmp_path):
    broken = tmp_path / "aro_seq.sv"
    text = (ROOT / "logic" / "aro_seq.sv").read_text()
    broken.write_text(text[: len(text) // 2])
    with pytest.raises(logic.BenchError, match="iverilog exited"):
        logic.run_bench(tmp_path, [ROOT / "logic" / "aro_counter.sv", broken])


# Drop the reset of count_a in a copy of the sequencer, which must leave its 16 bits
# unknown in reset and after release.
def test_reset_test_counts_unreset_output(tmp_path):
    text = (ROOT / "logic" / "aro_seq.sv").read_text()
    line = "      count_a      <= 16'd0;\n"
    assert text.count(line) == 1
    copy = tmp_path / "aro_seq.sv"
    copy.write_text(text.replace(line, ""))
    assert logic.run_reset(tmp_path, [ROOT / "logic" / "aro_counter.sv", copy]) == 32


# run both testbenches on the sources
def test_logic_bench_passes(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["--out", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    print(output)
    assert output.splitlines()[-2:] == ["failures = 0", "reset_unknowns = 0"]
    assert (tmp_path / "aro_seq_tb.log").is_file()
