"""LEF abstract written by Magic"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def buffer_gds(tmp_path_factory):
    output = tmp_path_factory.mktemp("lef") / "aro_buffer.gds"
    print(f"drawing the buffer into {output}")
    subprocess.run([sys.executable, str(ROOT / "layout" / "aro_buffer.py"), "--out", str(output)], check=True, cwd=ROOT)
    return output


def write(gds, lef, *options):
    print(f"writing {lef.name} with {' '.join(options) or 'no directions'}")
    return subprocess.run([sys.executable, str(ROOT / "layout" / "write_lef.py"), "aro_buffer", str(gds), str(lef),
                           *options], cwd=ROOT, capture_output=True, text=True)


def pin(text, name):
    start = text.index(f"  PIN {name}\n")
    return text[start:text.index(f"  END {name}\n", start)]


def test_supplies_and_directions(buffer_gds, tmp_path):
    lef = tmp_path / "aro_buffer.lef"
    result = write(buffer_gds, lef, "--inputs", "IN", "--outputs", "OUT")
    assert result.returncode == 0, result.stdout + result.stderr
    text = lef.read_text()
    assert "USE POWER ;" in pin(text, "VDD") and "USE GROUND ;" in pin(text, "VSS")
    assert "DIRECTION INPUT ;" in pin(text, "IN") and "DIRECTION OUTPUT ;" in pin(text, "OUT")


def test_swapped_directions_are_written_as_asked(buffer_gds, tmp_path):
    lef = tmp_path / "aro_buffer.lef"
    result = write(buffer_gds, lef, "--inputs", "OUT", "--outputs", "IN")
    assert result.returncode == 0, result.stdout + result.stderr
    text = lef.read_text()
    assert "DIRECTION OUTPUT ;" in pin(text, "IN") and "DIRECTION INPUT ;" in pin(text, "OUT")


def test_a_pin_that_is_not_drawn_fails(buffer_gds, tmp_path):
    result = write(buffer_gds, tmp_path / "aro_buffer.lef", "--inputs", "IN", "NOPIN")
    assert result.returncode != 0
    assert "NOPIN" in result.stdout + result.stderr
