"""Flip analysis tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import flips  # noqa: E402


def population(slope, residual, count=4000, sigma=1.8, seed=3):
    generator = np.random.default_rng(seed)
    x = generator.normal(0.0, sigma, count)
    y = slope * x + generator.normal(0.0, residual, count)
    return dict(enumerate(x)), dict(enumerate(y))


def write_logs(folder, values, condition="tt_temp_-40.0_vdd_1.62"):
    for sample, value in values.items():
        run = folder / f"{condition}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"freq_a_mhz = 104.9\npair_diff_pct = {value}\ncpu_s = 20\n")


# drift against a known population

def test_drift_recovers_slope_residual_and_share():
    enrolled, extreme = population(0.9, 0.2)
    figures = flips.drift(enrolled, extreme)
    assert figures["slope"] == pytest.approx(0.9, abs=0.01)
    assert figures["residual_pct"] == pytest.approx(0.2, rel=0.05)
    expected = 100 * math.atan(0.2 / (0.9 * 1.8)) / math.pi
    assert figures["flip_share_pct"] == pytest.approx(expected, rel=0.08)
    assert figures["flips"] / figures["samples"] * 100 == pytest.approx(expected, rel=0.25)


def test_drift_share_doubles_with_residual():
    small = flips.drift(*population(1.0, 0.1))
    large = flips.drift(*population(1.0, 0.2))
    assert large["flip_share_pct"] / small["flip_share_pct"] == pytest.approx(2.0, rel=0.05)


def test_drift_with_no_residual_flips_nothing():
    enrolled, _ = population(1.0, 0.0)
    extreme = {sample: 1.1 * value for sample, value in enrolled.items()}
    figures = flips.drift(enrolled, extreme)
    assert figures["flips"] == 0
    assert figures["residual_pct"] == pytest.approx(0.0, abs=1e-12)
    assert figures["flip_share_pct"] == pytest.approx(0.0, abs=1e-9)


def test_drift_inverted_response_flips_every_pair():
    enrolled, _ = population(1.0, 0.0, count=200)
    extreme = {sample: -value for sample, value in enrolled.items()}
    figures = flips.drift(enrolled, extreme)
    assert figures["slope"] == pytest.approx(-1.0)
    assert figures["flips"] == 200
    assert figures["flip_share_pct"] == pytest.approx(100.0)


def test_drift_is_not_symmetric_in_its_arguments():
    enrolled, extreme = population(0.5, 0.1)
    forward = flips.drift(enrolled, extreme)
    backward = flips.drift(extreme, enrolled)
    assert forward["slope"] == pytest.approx(0.5, abs=0.01)
    assert backward["slope"] == pytest.approx(1.9, abs=0.15)


def test_drift_refuses_unlike_samples():
    enrolled, extreme = population(1.0, 0.1, count=10)
    del extreme[3]
    with pytest.raises(ValueError):
        flips.drift(enrolled, extreme)


# run logs

def test_read_pair_differences(tmp_path):
    write_logs(tmp_path, {120001: 1.25, 120002: -0.5})
    assert flips.read_pair_differences(tmp_path) == {120001: 1.25, 120002: -0.5}


def test_read_pair_differences_missing_figure_fails(tmp_path):
    run = tmp_path / "tt_sample_1"
    run.mkdir()
    (run / "run.log").write_text("freq_a_mhz = 104.9\n")
    with pytest.raises(ValueError):
        flips.read_pair_differences(tmp_path)


def test_read_pair_differences_garbled_figure_fails(tmp_path):
    write_logs(tmp_path, {1: "1.2.3"})
    with pytest.raises(ValueError):
        flips.read_pair_differences(tmp_path)


def test_read_pair_differences_missing_log_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(ValueError):
        flips.read_pair_differences(tmp_path)


def test_read_pair_differences_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        flips.read_pair_differences(tmp_path)
    with pytest.raises(ValueError):
        flips.read_pair_differences(tmp_path / "absent")
