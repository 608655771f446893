"""Results table of make"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "results_table.py"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def run(*paths):
    print("running results_table.py on", len(paths), "tables")
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def test_two_tables_give_one(tmp_path):
    first = tmp_path / "a.md"
    second = tmp_path / "b.md"
    first.write_text("text\n" + HEADER + "| power-down | at most 0.85 | 0.62 | V | ss_cold | 0.26 | 0.62 | met |\n")
    second.write_text(HEADER + "| idle | at most 20 | 1.85 | uA | ff_hot | 1.85 | 1.85 | met |\n")
    result = run(first, second)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert len(lines) == 4
    assert lines[2].startswith("| power-down") and lines[3].startswith("| idle")


def test_missing_or_garbled_table_fails(tmp_path):
    good = tmp_path / "a.md"
    good.write_text(HEADER + "| idle | at most 20 | 1.85 | uA | ff_hot | 1.85 | 1.85 | met |\n")
    assert run(good, tmp_path / "none.md").returncode != 0
    garbled = tmp_path / "c.md"
    garbled.write_text("no table here\n")
    assert run(good, garbled).returncode != 0
    other = tmp_path / "d.md"
    other.write_text("| Row | Value |\n|---|---|\n| x | 1 |\n")
    assert run(good, other).returncode != 0
    assert run().returncode != 0
