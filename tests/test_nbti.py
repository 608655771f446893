"""NBTI law and mission profile"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import nbti  # noqa: E402

ROLES = ["inv_p", "inv_n", "inv_n0", "tg_n", "tg_p", "pullup", "footer", "tap"]
YEAR = 365.25 * 24 * 3600
EA = 0.49
E0 = 0.335
K = 8.617e-5
OXIDE = 4.23
THRESHOLD = 0.45
TIGHT = 1e-9


def hand_shift(gate, celsius, seconds, threshold=THRESHOLD, exponent=1 / 3, arrhenius=-1.0,
               field=2.0, scale=1.0):
    """dVth = 0.1 |Vth| (Kv/Kv_cal)^(1/3) (t/1 year)^(1/6), Kv written out in full;
    the keyword arguments make the wrong laws."""
    def kv(overdrive, kelvin):
        return overdrive * math.exp(arrhenius * EA / (2 * K * kelvin)) * \
            math.exp(field * overdrive / (OXIDE * E0))
    ratio = kv(gate - threshold, celsius + 273.15) / kv(1.8 - threshold, 125.0 + 273.15)
    return scale * 0.1 * threshold * ratio ** exponent * (seconds / YEAR) ** (1 / 6)


# Two temperatures and two overdrives, three years each, away from the calibration
POINTS = [(THRESHOLD + overdrive, celsius, 3 * YEAR)
          for celsius in (25.0, 125.0) for overdrive in (0.9, 1.5)]


def model_shifts():
    return [nbti.static_shift([point], THRESHOLD, OXIDE) for point in POINTS]


def agrees(shifts, **law):
    return all(abs(shift / hand_shift(*point, **law) - 1) < TIGHT
               for shift, point in zip(shifts, POINTS))


def small_model(idle_gate_v=THRESHOLD, supply=1.98):
    """Sixteen rings of thirteen stages, every inverter input idling idle_gate_v under VDD."""
    return {
        "roles": ROLES,
        "device_area": {role: [3.78 * 0.15] * 13 for role in ROLES},
        "device_stage": {role: list(range(13)) for role in ROLES},
        "idle_input_v": [[supply - idle_gate_v] * 13 for _ in range(16)],
        "idle_supply_v": supply,
        "pfet_threshold_v": THRESHOLD,
        "pfet_oxide_nm": OXIDE,
    }


def test_calibration_point_gives_ten_percent():
    for threshold in (0.45, 0.75):
        print(f"calibration at |Vth| {threshold} V")
        shift = nbti.static_shift([(1.8, 125.0, YEAR)], threshold, OXIDE)
        assert shift == pytest.approx(0.1 * threshold, rel=1e-12)


def test_overdrive_and_temperature_ratios_follow_the_cube_root():
    shifts = model_shifts()
    for (gate, celsius, _), shift in zip(POINTS, shifts):
        print(f"|Vgs| {gate:.2f} V, {celsius:.0f} C: {shift * 1e3:.3f} mV")
    # write each ratio in closed form, (Kv ratio)^(1/3) with exp(-Ea/(6kT))
    base_gate, base_celsius, _ = POINTS[0]
    base_overdrive, base_kelvin = base_gate - THRESHOLD, base_celsius + 273.15
    for (gate, celsius, _), shift in zip(POINTS[1:], shifts[1:]):
        overdrive, kelvin = gate - THRESHOLD, celsius + 273.15
        expected = ((overdrive / base_overdrive) ** (1 / 3)
                    * math.exp(2 * (overdrive - base_overdrive) / (3 * OXIDE * E0))
                    * math.exp(-EA / (6 * K) * (1 / kelvin - 1 / base_kelvin)))
        assert shift / shifts[0] == pytest.approx(expected, rel=TIGHT)
    assert agrees(shifts)


def test_wrong_laws_fail_the_hand_values():
    shifts = model_shifts()
    wrong = {
        "linear in Kv": {"exponent": 1.0},
        "Kv squared": {"exponent": 2 / 3},
        "Arrhenius sign swapped": {"arrhenius": 1.0},
        "field sign swapped": {"field": -2.0},
        "field factor 1": {"field": 1.0},
        "full Arrhenius factor": {"arrhenius": -2.0},
        "twice the shift": {"scale": 2.0},
        "half the shift": {"scale": 0.5},
    }
    for name, law in wrong.items():
        print(f"wrong law: {name}")
        assert not agrees(shifts, **law), name


def test_sixth_root_of_time():
    one = nbti.static_shift([(1.5, 85.0, YEAR)], THRESHOLD, OXIDE)
    many = nbti.static_shift([(1.5, 85.0, 64 * YEAR)], THRESHOLD, OXIDE)
    assert many / one == pytest.approx(2.0, rel=1e-12)


def test_zero_overdrive_gives_zero_shift():
    assert nbti.kv_factor(0.0, OXIDE, 398.15) == 0.0
    assert nbti.kv_factor(-0.2, OXIDE, 398.15) == 0.0
    assert nbti.static_shift([(THRESHOLD, 125.0, 10 * YEAR)], THRESHOLD, OXIDE) == 0.0
    assert nbti.static_shift([(0.2, 125.0, 10 * YEAR)], THRESHOLD, OXIDE) == 0.0
    assert nbti.static_shift([], THRESHOLD, OXIDE) == 0.0


def test_segments_add_as_equivalent_time():
    split = nbti.static_shift([(1.5, 85.0, YEAR), (1.5, 85.0, 2 * YEAR)], THRESHOLD, OXIDE)
    whole = nbti.static_shift([(1.5, 85.0, 3 * YEAR)], THRESHOLD, OXIDE)
    assert split == pytest.approx(whole, rel=1e-12)
    # sum Kv^2 t over the two segments by hand
    hot, cold = hand_shift(1.9, 125.0, YEAR), hand_shift(1.2, 25.0, 2 * YEAR)
    mixed = nbti.static_shift([(1.9, 125.0, YEAR), (1.2, 25.0, 2 * YEAR)], THRESHOLD, OXIDE)
    assert mixed == pytest.approx((hot ** 6 + cold ** 6) ** (1 / 6), rel=TIGHT)


def test_aro_idle_at_threshold_leaves_only_the_running_stress():
    means = nbti.mission_mean_shifts(small_model(), "aro")
    running = 10 * YEAR * 0.23 / 8
    expected = hand_shift(1.98, 125.0, running * 0.5)
    print(f"aro idle, inv_p {means[('inv_p', 0, 0)] * 1e3:.2f} mV, hand {expected * 1e3:.2f} mV")
    for (role, ring, stage), mean in means.items():
        assert mean == pytest.approx(expected, rel=TIGHT)
    assert len(means) == 2 * 16 * 13


def test_conventional_idle_ages_more():
    model = small_model()
    aro = nbti.mission_mean_shifts(model, "aro")
    conventional = nbti.mission_mean_shifts(model, "conventional")
    idle = 10 * YEAR * (1 - 0.23 / 8)
    running = 10 * YEAR * 0.23 / 8
    stressed = hand_shift(1.98, 125.0, running * 0.5 + idle)
    print(f"conventional idle, stressed pfet {stressed * 1e3:.2f} mV")

    # count the pfets of ring 0 that rest under stress
    for role, count in (("inv_p", 6), ("tg_p", 7)):
        worse = [stage for stage in range(13) if conventional[(role, 0, stage)] > aro[(role, 0, stage)]]
        assert len(worse) == count, role
        for stage in worse:
            assert conventional[(role, 0, stage)] == pytest.approx(stressed, rel=TIGHT)
    assert [s for s in range(13) if conventional[("inv_p", 0, s)] > aro[("inv_p", 0, s)]] == \
        [2, 4, 6, 8, 10, 12]

    # compare the summed role shifts of a few chips
    rng = np.random.default_rng(7)
    aro_sums = nbti.mission_role_sums(rng, model, 50, "aro")
    conventional_sums = nbti.mission_role_sums(rng, model, 50, "conventional")
    assert aro_sums.shape == (50, 16, len(ROLES))
    for role in ("inv_p", "tg_p"):
        column = ROLES.index(role)
        assert (conventional_sums[..., column] < aro_sums[..., column]).all()
    others = [ROLES.index(r) for r in ROLES if r not in ("inv_p", "tg_p")]
    assert (aro_sums[..., others] == 0).all() and (conventional_sums[..., others] == 0).all()


def test_random_part_has_twice_the_step_times_the_mean():
    model = small_model()
    means = nbti.mission_mean_shifts(model, "conventional")
    sums = nbti.mission_role_sums(np.random.default_rng(11), model, 20000, "conventional")
    column = ROLES.index("inv_p")
    step = 0.5e-3 * 0.1 / (3.78 * 0.15)
    mean = sum(means[("inv_p", 3, stage)] for stage in range(13))
    variance = sum(2 * step * means[("inv_p", 3, stage)] for stage in range(13))
    print(f"ring 3 inv_p sum {mean * 1e3:.2f} mV, sigma {math.sqrt(variance) * 1e3:.2f} mV")
    # 20,000 chips give a sampling error near 1% on the sigma
    assert float(np.mean(sums[:, 3, column])) == pytest.approx(-mean, rel=1e-3)
    assert float(np.std(sums[:, 3, column])) == pytest.approx(math.sqrt(variance), rel=0.04)


def test_wrong_idle_supply_raises():
    model = small_model(supply=1.8)
    for idle in ("aro", "conventional"):
        with pytest.raises(ValueError):
            nbti.mission_role_sums(np.random.default_rng(1), model, 2, idle)
    model["idle_supply_v"] = 1.9812
    with pytest.raises(ValueError):
        nbti.mission_mean_shifts(model, "aro")
    model["idle_supply_v"] = 1.9792
    nbti.mission_mean_shifts(model, "aro")


def test_unknown_idle_state_raises():
    with pytest.raises(ValueError):
        nbti.mission_mean_shifts(small_model(), "stopped")


def test_missing_model_key_raises():
    keys = ("roles", "device_area", "device_stage", "idle_input_v", "idle_supply_v",
            "pfet_threshold_v", "pfet_oxide_nm")
    for key in keys:
        print(f"without {key}")
        model = small_model()
        del model[key]
        with pytest.raises(KeyError):
            nbti.mission_role_sums(np.random.default_rng(1), model, 2, "aro")
