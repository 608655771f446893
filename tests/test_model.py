"""Model equations, statistics and the bench's readers"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import aro_puf  # noqa: E402
import devices  # noqa: E402
import simulate  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
GRID = [(v, t) for v in (1.62, 1.8, 1.98) for t in (-40.0, 0.0, 25.0, 85.0, 125.0)]
ROLES = list(devices.ROLES)


def synthetic(sigma_v=0.0, drift_pct=0.0, offset=0.0, jitter_s=0.0):
    """A model with 100 MHz rings, one device that moves its ring's period by 1% per 10 mV,
    and no ageing stress."""
    linear = {role: 0.0 for role in ROLES}
    linear["inv_n"] = 1e-8
    quadratic = {role: 0.0 for role in ROLES}
    return {
        "roles": ROLES, "points": [list(p) for p in GRID],
        "fit": [math.log(1e8)] + [0.0] * 7,
        "systematic": [offset if ring % 2 == 0 else 0.0 for ring in range(16)],
        "linear": {aro_puf.grid_key(p): dict(linear) for p in GRID},
        "quadratic": {aro_puf.grid_key(p): dict(quadratic) for p in GRID},
        "device_sigma": {role: [sigma_v if role == "inv_n" else 0.0] for role in ROLES},
        "device_area": {role: [0.063] * 13 for role in ROLES},
        "device_stage": {role: list(range(13)) for role in ROLES},
        "idle_input_v": [[1.8] * 13 for _ in range(16)], "vdd": 1.8, "temp": 25.0,
        "pfet_threshold_v": 0.75, "pfet_oxide_nm": 4.23,
        "stage_jitter_s": jitter_s, "drift_error_pct": drift_pct,
    }


def test_no_mismatch_gives_no_flips_and_one_response():
    print("population without mismatch, ring A 0.1% fast")
    model = synthetic(offset=0.001)
    shares, distance = aro_puf.population(model, chips=200)
    assert max(shares.values()) == 0.0
    assert distance == 0.0
    rng = np.random.default_rng(3)
    zero = np.zeros((5, 16, len(ROLES)))
    f = aro_puf.ring_frequencies(model, (1.8, 25.0), zero, zero)
    bits = aro_puf.responses(rng, f, 0.0)
    assert (bits == 1).all()


def test_swapped_offset_gives_the_other_response():
    model = synthetic(offset=-0.001)
    zero = np.zeros((2, 16, len(ROLES)))
    f = aro_puf.ring_frequencies(model, (1.8, 25.0), zero, zero)
    assert (aro_puf.responses(np.random.default_rng(1), f, 0.0) == 0).all()


def test_gaussian_drift_gives_the_arctangent_share():
    print("population with 1% pair sigma and a 0.3% Gaussian drift")
    # one device of 10 mV sigma moves a ring by 1%, so the pair difference has a sigma of 1.41%
    model = synthetic(sigma_v=0.01, drift_pct=0.3)
    shares, distance = aro_puf.population(model, chips=2000, seed=5)
    pair_sigma = math.sqrt(2) * 1.0
    drift_sigma = 0.3
    expected = aro_puf.gaussian_flip_share(drift_sigma, pair_sigma)
    # 16,000 bits give a sampling error near 0.2% at each point
    others = [v for k, v in shares.items() if k != aro_puf.grid_key((1.8, 25.0))]
    assert abs(np.mean(others) - expected) < 0.5
    assert abs(max(others) - expected) < 1.0
    assert 48 < distance < 52


def test_period_terms_known_answer():
    model = synthetic()
    model["quadratic"][aro_puf.grid_key((1.8, 25.0))]["inv_n"] = 1e-6
    first = np.zeros((16, len(ROLES)))
    second = np.zeros_like(first)
    column = ROLES.index("inv_n")
    first[0, column] = 0.01
    second[0, column] = 0.01 ** 2
    f = aro_puf.ring_frequencies(model, (1.8, 25.0), first, second)
    # 10 ns + 0.1 ns + 0.1 ns
    assert f[0] == pytest.approx(1 / 10.2e-9)
    assert f[1] == pytest.approx(1e8)
    first[0, column] = -0.01
    f = aro_puf.ring_frequencies(model, (1.8, 25.0), first, second)
    assert f[0] == pytest.approx(1e8)


def test_arctangent_share_known_values():
    assert aro_puf.gaussian_flip_share(1.0, 1.0) == pytest.approx(25.0)
    assert aro_puf.gaussian_flip_share(0.0, 1.0) == 0.0
    assert aro_puf.gaussian_flip_share(0.1, 2.0) == pytest.approx(100 * math.atan(0.05) / math.pi)


def test_inter_chip_distance_known_answer():
    bits = np.array([[0] * 8, [1] * 8, [1] * 8, [0] * 8], dtype=np.int8)
    # 4 of 6 chip pairs differ in every bit
    assert aro_puf.inter_chip_distance(bits) == pytest.approx(100 * 4 / 6)
    bits = np.array([[0, 0, 0, 0, 0, 0, 0, 1], [0] * 8], dtype=np.int8)
    assert aro_puf.inter_chip_distance(bits) == pytest.approx(12.5)


def test_frequency_fit_recovers_a_surface_and_leaves_out_the_held_point():
    def surface(v, t):
        return 1e8 * math.exp(0.9 * (v - 1.8) - 0.1 * (v - 1.8) ** 2 - 0.2 * (t - 25) / 100)

    points = [(v, t, surface(v, t)) for v, t in GRID]
    fit = aro_puf.fit_frequency(points, held_out=(1.62, -40.0))
    assert aro_puf.nominal_frequency(fit, 1.62, -40.0) == pytest.approx(surface(1.62, -40.0), rel=1e-9)
    bent = [(v, t, f * (1.05 if (v, t) == (1.62, -40.0) else 1.0)) for v, t, f in points]
    held = aro_puf.fit_frequency(bent, held_out=(1.62, -40.0))
    assert aro_puf.nominal_frequency(held, 1.62, -40.0) == pytest.approx(surface(1.62, -40.0), rel=1e-9)
    with pytest.raises(ValueError):
        aro_puf.fit_frequency(points[:5])


def test_counts_follow_frequency_and_window():
    rng = np.random.default_rng(2)
    f = np.array([1e8, 2e8])
    result = aro_puf.counts(rng, f, 0.0)
    window = aro_puf.WINDOW_CLOCKS / aro_puf.CLOCK_HZ
    assert abs(result[0] - 1e8 * window) <= 1
    assert abs(result[1] - 2e8 * window) <= 1


def test_nbti_calibration_and_power_law():
    supply, temperature, seconds, fraction = aro_puf.NBTI_REFERENCE
    threshold = 0.75
    shift = aro_puf.nbti_shift([(supply, temperature, seconds)], threshold, 4.23)
    assert shift == pytest.approx(fraction * threshold)
    ten = aro_puf.nbti_shift([(supply, temperature, 10 * seconds)], threshold, 4.23)
    assert ten / shift == pytest.approx(10 ** (1 / 6))
    assert aro_puf.nbti_shift([(0.5, temperature, seconds)], threshold, 4.23) == 0.0
    hot = aro_puf.nbti_shift([(supply, 125.0, seconds)], threshold, 4.23)
    cold = aro_puf.nbti_shift([(supply, -40.0, seconds)], threshold, 4.23)
    assert cold < hot


def test_aged_shift_slows_pmos_side_only():
    model = synthetic()
    sums = aro_puf.aged_role_sums(np.random.default_rng(4), model, 3, 1.98, 125.0)
    p = ROLES.index("inv_p")
    assert (sums[..., p] < 0).all()
    others = [ROLES.index(r) for r in ROLES if r not in ("inv_p", "tg_p")]
    assert (sums[..., others] == 0).all()


def test_read_runs_and_failures():
    good = (CASES / "grid_good.log").read_text()
    runs = simulate.read_runs(good)
    assert runs[0] == ("p_n", 1.62, -40.0, [6.5e7, 6.6e7])
    assert len(runs) == 2
    with pytest.raises(ValueError):
        simulate.read_runs((CASES / "grid_garbled.log").read_text())
    with pytest.raises(ValueError):
        simulate.check_log((CASES / "grid_failed_meas.log").read_text(), "grid")
    simulate.check_log(good, "grid")


def test_read_idle_needs_every_stage():
    text = ["idle supply 1.8"]
    text += [f"idle v(xarray.xring{r}_in{s}) 1.30 1.35" for r in range(16) for s in range(13)]
    supply, levels = simulate.read_idle("\n".join(text), 16, 13)
    assert supply == 1.8 and levels[(15, 12)] == (1.30, 1.35)
    with pytest.raises(ValueError):
        simulate.read_idle("\n".join(text[:-1]), 16, 13)
    with pytest.raises(ValueError):
        simulate.read_idle("\n".join(text[:-1] + ["idle v(xarray.xring15_in12) 1.3 nan"]), 16, 13)


def test_roles_and_ring_check():
    text = (CASES / "two_stage_ring.spice").read_text()
    found = devices.read_devices(text)
    roles = sorted((d.ring, d.role) for d in found)
    assert roles.count((0, "inv_p")) == 2
    assert roles.count((0, "inv_n")) == 1 and (0, "inv_n0") in roles
    stages = sorted(devices.stage_of(d) for d in found if d.ring == 0 and d.role == "inv_p")
    assert stages == [0, 1]
    assert (0, "footer") in roles and (0, "tap") in roles
    assert devices.threshold_sigma("pfet", 0.84, 0.15) == pytest.approx(5.856e-3 / math.sqrt(0.126))
    assert devices.threshold_sigma("nfet", 0.42, 0.15) == pytest.approx(0.0554, abs=0.001)
    with pytest.raises(ValueError):
        devices.check_rings(found)


def test_pair_subcircuit_grounds_other_rings():
    text = (CASES / "two_stage_ring.spice").read_text()
    lines, kept = devices.pair_subcircuit(text, 0)
    body = "\n".join(lines)
    assert kept > 0
    assert "xring2_out0" not in body
    assert "C9 xring0_out0 VSS" in body


# delay_slopes

def slope_case(step_of):
    """Grid and corner runs of a pair whose ring periods follow a known polynomial in each
    role's total threshold shift, made with the shift that `step_of` gives each role."""
    import bench
    import decks
    line = {role: (index + 1) * 1e-12 for index, role in enumerate(ROLES)}
    square = {role: 0.0 for role in ROLES}
    square["inv_n"] = 4e-10
    count = {role: 13 for role in ROLES}
    count["footer"], count["inv_n"], count["inv_n0"] = 2, 12, 1
    found = [devices.Device(f"x{role}{i}", "nfet", "d", "g", "s", 0.42, 0.15, ring, role)
             for ring in (6, 7) for role in ROLES for i in range(count[role])]
    nominal_period = 1e-8

    def frequencies(shifts):
        periods = []
        for shift in shifts:
            period = nominal_period
            if shift:
                role, sign = shift
                dv = sign * step_of(role)
                period += count[role] * (line[role] * dv + square[role] * dv * dv)
            periods.append(1 / period)
        return tuple(periods)

    point = (1.8, 25.0)
    runs = {label: frequencies(shifts) for label, shifts in decks.GRID_RUNS.items()}
    corner = {label: frequencies(shifts) for label, shifts in decks.CORNER_RUNS.items()}
    linear, quadratic = bench.delay_slopes(found, 7, {point: runs}, point, corner)
    return line, square, linear[point], quadratic[point]


def test_delay_slopes_recover_each_role_at_its_own_shift():
    import decks
    line, square, linear, quadratic = slope_case(decks.shift_v)
    print(f"slopes: stage nfets shifted by {decks.shift_v('inv_n') * 1e3:.0f} mV, the rest by "
          f"{decks.SHIFT_V * 1e3:.0f} mV; inv_n {linear['inv_n']:.3e} s/V, {quadratic['inv_n']:.3e} s/V2")
    assert decks.shift_v("inv_n") != decks.SHIFT_V
    for role in ROLES:
        assert linear[role] == pytest.approx(line[role], rel=1e-6)
    assert quadratic["inv_n"] == pytest.approx(square["inv_n"], rel=1e-6)


def test_delay_slopes_fail_with_the_wrong_shift():
    import decks
    line, square, linear, quadratic = slope_case(lambda role: decks.SHIFT_V)
    print(f"slopes: runs made at 30 mV but read at {decks.shift_v('inv_n') * 1e3:.0f} mV for inv_n give "
          f"{quadratic['inv_n']:.3e} against {square['inv_n']:.3e} s/V2")
    assert quadratic["inv_n"] != pytest.approx(square["inv_n"], rel=0.1)
