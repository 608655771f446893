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


def synthetic(sigma_v=0.0, offset=0.0, jitter_s=0.0):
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
        "idle_input_v": [[1.98] * 13 for _ in range(16)], "idle_supply_v": 1.98,
        "vdd": 1.8, "temp": 25.0, "pfet_threshold_v": 0.75, "pfet_oxide_nm": 4.23,
        "stage_jitter_s": jitter_s,
        "residual_scale": {aro_puf.grid_key(p): 1.0 for p in aro_puf.EXTREMES},
    }


def test_no_mismatch_gives_no_flips_and_one_response():
    print("population without mismatch, ring A 0.1% fast")
    model = synthetic(offset=0.001)
    figures = aro_puf.population(model, chips=200, margins=(9,))
    assert max(figures["flip_pct"].values()) == 0.0
    assert figures["inter_hd_pct"] == 0.0
    # 0.1% apart is under the margin of 9, which marks every bit weak
    assert figures["masked_pct"][9] == 100.0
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


def drifting(scale):
    """Stage nfets of 10 mV sigma that move a ring by 1% each everywhere, and stage pfets of
    10 mV sigma that move it by 0.3% at the four extremes only."""
    model = synthetic(sigma_v=0.01)
    model["device_sigma"]["inv_p"] = [0.01]
    for point in aro_puf.EXTREMES:
        model["linear"][aro_puf.grid_key(point)]["inv_p"] = 3e-9
    model["residual_scale"] = {aro_puf.grid_key(point): scale for point in aro_puf.EXTREMES}
    return model


def test_gaussian_drift_gives_the_arctangent_share():
    print("population with a 1.41% pair sigma and a 0.42% residual drift at the extremes")
    shares = aro_puf.population(drifting(1.0), chips=2000, seed=5)["flip_pct"]
    expected = aro_puf.gaussian_flip_share(0.3 * math.sqrt(2), math.sqrt(2))
    extremes = [shares[aro_puf.grid_key(p)] for p in aro_puf.EXTREMES]
    # 16,000 bits give a sampling error near 0.3% at each point
    assert abs(np.mean(extremes) - expected) < 0.6
    # a re-read at enrollment flips only pairs within a count or so
    assert shares[aro_puf.grid_key((1.8, 25.0))] < 0.5
    print("the same with the residual scaled by 2")
    shares = aro_puf.population(drifting(2.0), chips=2000, seed=5)["flip_pct"]
    doubled = aro_puf.gaussian_flip_share(0.6 * math.sqrt(2), math.sqrt(2))
    assert abs(np.mean([shares[aro_puf.grid_key(p)] for p in aro_puf.EXTREMES]) - doubled) < 0.8


def test_scaled_residual_keeps_the_slope_and_the_pair_mean():
    enrolled = np.array([[101.0, 99.0, 99.0, 101.0]])
    # differences of +2% and -2% at enrollment, +2.4% and -1.2% at the point
    point = np.array([[101.2, 98.8, 99.4, 100.6]])
    scaled = aro_puf.scale_residual(point, enrolled, 2.0)
    # slope through the origin 0.9, residual +0.6 and +0.6, doubled
    assert aro_puf.pair_differences(scaled) == pytest.approx(np.array([[3.0, -0.6]]))
    assert scaled[0, 0] + scaled[0, 1] == pytest.approx(200.0)
    assert scaled[0, 2] + scaled[0, 3] == pytest.approx(200.0)
    assert aro_puf.scale_residual(point, enrolled, 1.0) is point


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


def test_window_codes_shorten_by_octaves():
    assert [aro_puf.window_clocks(code) for code in (0, 1, 2, 3)] == [4096, 2048, 1024, 1024]
    for code in (-1, 4):
        with pytest.raises(ValueError):
            aro_puf.window_clocks(code)


def test_counts_take_the_code_window():
    rng = np.random.default_rng(3)
    f = np.array([1e8, 2e8])
    for code, expected in ((1, 2048), (2, 1024)):
        result = aro_puf.counts(rng, f, 0.0, aro_puf.window_clocks(code))
        assert abs(result[0] - 1e8 * expected / aro_puf.CLOCK_HZ) <= 1
        assert abs(result[1] - 2e8 * expected / aro_puf.CLOCK_HZ) <= 1


def test_jitter_grows_as_the_root_of_the_window():
    model = synthetic(jitter_s=1e-12)
    long = aro_puf.count_sigma(model, 1e8, 4096)
    assert aro_puf.count_sigma(model, 1e8, 1024) == pytest.approx(long / 2, rel=1e-12)
    # 26 stage jitters a period, 4096 periods at 100 MHz and 50 MHz
    assert long == pytest.approx(1e8 * math.sqrt(26) * 1e-12 * math.sqrt(8192), rel=1e-12)


def test_shorter_window_flips_more_on_the_same_chips():
    model = synthetic(sigma_v=0.005, jitter_s=5e-12)
    long = aro_puf.population(model, chips=400, window=0)
    short = aro_puf.population(model, chips=400, window=2)
    assert max(short["flip_pct"].values()) > max(long["flip_pct"].values())
    assert aro_puf.population(model, chips=400, window=3) == short
    with pytest.raises(ValueError):
        aro_puf.population(model, chips=10, window=5)


def test_residual_scale_between_the_extremes_known_answers():
    model = synthetic()
    model["residual_scale"] = {"1.62/-40": 1.4, "1.62/125": 1.0, "1.98/-40": 0.8, "1.98/125": 1.1}
    assert aro_puf.residual_scale(model, (1.8, 25.0)) == 1.0
    assert aro_puf.residual_scale(model, (1.62, -40.0)) == pytest.approx(1.4)
    assert aro_puf.residual_scale(model, (1.98, -40.0)) == pytest.approx(0.8)
    # on an axis the larger of the two neighbouring extremes
    assert aro_puf.residual_scale(model, (1.8, -40.0)) == pytest.approx(1.4)
    assert aro_puf.residual_scale(model, (1.98, 25.0)) == pytest.approx(1.1)
    assert aro_puf.residual_scale(model, (1.8, 85.0)) == pytest.approx(1 + 0.1 * 0.6)
    assert aro_puf.residual_scale(model, (1.98, 0.0)) == pytest.approx(0.8)
    assert aro_puf.residual_scale(model, (1.62, 0.0)) == pytest.approx(1.4)
    with pytest.raises(KeyError):
        aro_puf.residual_scale({"residual_scale": {}}, (1.62, -40.0))


def test_weak_bits_follow_the_sequencer_rule():
    # 1024 >> 9 = 2: a difference of 2 is kept, 1 is weak, in either ring's favour; under
    # 512 counts the threshold is 0, so even a tie is kept
    result = np.array([[1024, 1022, 1023, 1024, 1022, 1024, 1024, 1023,
                        4096, 4000, 100, 100, 0, 0, 70, 69]], dtype=float)
    weak = aro_puf.weak_bits(result, 9)
    assert weak.tolist() == [[False, True, False, True, False, False, False, False]]
    assert not aro_puf.weak_bits(result, 0).any()
    # 15 shifts every count here to 0, so no difference is under it
    assert not aro_puf.weak_bits(result, 15).any()


def test_flip_share_gap_known_answers_both_orders():
    assert aro_puf.flip_share_gap(1.3, 1.0) == pytest.approx(1.0)
    assert aro_puf.flip_share_gap(0.7, 1.0) == pytest.approx(1.0)
    assert aro_puf.flip_share_gap(2.0, 1.0) == pytest.approx(1 / 0.3)
    # the two orders are not alike: the allowance follows the transistors
    assert aro_puf.flip_share_gap(1.0, 2.0) == pytest.approx(1 / 0.6)
    assert aro_puf.flip_share_gap(0.25, 0.05) == pytest.approx(2.0)
    assert aro_puf.flip_share_gap(0.05, 0.25) == pytest.approx(2.0)
    assert aro_puf.flip_share_gap(0.5, 0.0) == math.inf
    for bad in (float("nan"), -0.1):
        with pytest.raises(ValueError):
            aro_puf.flip_share_gap(bad, 1.0)
        with pytest.raises(ValueError):
            aro_puf.flip_share_gap(1.0, bad)


def test_key_error_is_the_binomial_tail():
    table = aro_puf.key_error(1.0)
    assert len(table) == 17
    assert table[0] == pytest.approx(1 - 0.99 ** 128)
    assert table[1] == pytest.approx(1 - 0.99 ** 128 - 128 * 0.01 * 0.99 ** 127)
    assert all(a > b for a, b in zip(table, table[1:]))
    # four fair bits: more than one flips in 11 of 16 cases
    assert aro_puf.key_error(50.0, bits=4, most=3) == pytest.approx([15 / 16, 11 / 16, 5 / 16, 1 / 16])
    assert aro_puf.key_error(0.0)[0] == 0.0
    with pytest.raises(ValueError):
        aro_puf.key_error(101.0)


def agreement_case():
    """A pair with one stage nfet and one stage pfet per ring, the transistors given by the
    true model, and one sample's draws."""
    import bench
    model = synthetic()
    for key in model["linear"]:
        model["linear"][key]["inv_p"] = 3e-8
    found = [devices.Device(f"x{role}{ring}", "nfet" if role == "inv_n" else "pfet", "d", "g", "s",
                            0.42, 0.15, ring, role) for ring in (0, 1) for role in ("inv_n", "inv_p")]
    draws = {"xinv_n0": 0.02, "xinv_p0": -0.01, "xinv_n1": -0.01, "xinv_p1": 0.005}
    point = (1.8, 25.0)
    f = bench.predicted_rings(model, point, draws, found)
    measured = {0: {point: (f[0], f[1])}}
    return bench, model, found, [(0, 0, draws)], measured, point


def test_ring_agreement_catches_a_wrong_systematic_term_or_swapped_role():
    bench, model, found, samples, measured, point = agreement_case()
    def agreement(candidate):
        return bench.ring_agreement(measured, bench.predicted_samples(candidate, samples, found), samples, point)

    error, worst = agreement(model)
    assert error == pytest.approx(0.0, abs=1e-9)
    wrong = dict(model, systematic=[0.03] + [0.0] * 15)
    error, worst = agreement(wrong)
    print(f"agreement with ring 0's systematic term 3% off: {error:.3f}% on ring {worst[1]}")
    assert error > 2 and worst == (0, 0)
    swapped = dict(model, linear={key: dict(slopes, inv_n=slopes["inv_p"], inv_p=slopes["inv_n"])
                                  for key, slopes in model["linear"].items()})
    error, worst = agreement(swapped)
    print(f"agreement with the stage nfet and pfet slopes swapped: {error:.3f}%")
    assert error > 2


def test_ring_agreement_needs_every_measurement():
    bench, model, found, samples, measured, point = agreement_case()
    predicted = bench.predicted_samples(model, samples, found)
    with pytest.raises(KeyError):
        bench.ring_agreement({0: {}}, predicted, samples, point)
    with pytest.raises(ValueError):
        bench.ring_agreement({0: {point: (float("nan"), 1e8)}}, predicted, samples, point)


def test_sample_runs_must_be_complete():
    import bench
    import decks
    runs = [("sample4", v, t, [1e8, 1.01e8]) for v, t in (decks.ENROLLMENT,) + decks.EXTREMES]
    measured = bench.measured_samples(runs, [(4, 4, {})])
    assert measured[4][decks.ENROLLMENT] == [1e8, 1.01e8]
    with pytest.raises(ValueError):
        bench.measured_samples(runs[:-1], [(4, 4, {})])
    with pytest.raises(ValueError):
        bench.measured_samples(runs + runs[-1:], [(4, 4, {})])
    with pytest.raises(ValueError):
        bench.measured_samples(runs[:-1] + [("sample4", 1.98, 125.0, [1e8])], [(4, 4, {})])


def test_draws_follow_the_stage_not_the_device_name():
    import bench

    def ring(names):
        return [devices.Device(name, "nfet", f"xring0_out{stage}", f"xring0_in{stage}", "VSS",
                               0.42, 0.15, 0, "inv_n") for stage, name in enumerate(names)]

    first = bench.draw_samples(ring(["x9", "x2", "x5"]))[0][2]
    again = bench.draw_samples(ring(["x1", "x7", "x3"]))[0][2]
    assert [first[name] for name in ("x9", "x2", "x5")] == [again[name] for name in ("x1", "x7", "x3")]
    assert len(set(first.values())) == 3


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


def test_corner_roles_keep_their_share_of_the_period_over_the_grid():
    import bench
    import decks
    count = {role: 13 for role in ROLES}
    found = [devices.Device(f"x{role}{i}", "nfet", "d", "g", "s", 0.42, 0.15, ring, role)
             for ring in (6, 7) for role in ROLES for i in range(count[role])]

    def runs(period, inv_n_slope):
        def frequency(shift):
            if not shift:
                return 1 / period
            role, sign = shift
            slope = inv_n_slope if role == "inv_n" else 1e-12
            return 1 / (period + 13 * slope * sign * decks.shift_v(role))
        return {label: tuple(frequency(shift) for shift in shifts) for label, shifts in decks.GRID_RUNS.items()}

    corner, cold = (1.8, 25.0), (1.62, -40.0)
    by_point = {corner: runs(1e-8, 1e-10), cold: runs(1.5e-8, 3e-10)}
    corner_runs = {"other": (1 / (1e-8 + 13 * 2e-12 * 0.03), 1 / (1e-8 + 13 * 4e-12 * 0.03)),
                   "stage0": (1 / (1e-8 + 13 * 5e-12 * 0.03), 1e8)}
    linear, quadratic = bench.delay_slopes(found, 7, by_point, corner, corner_runs)
    assert linear[corner]["pullup"] == pytest.approx(2e-12)
    assert linear[cold]["pullup"] == pytest.approx(3e-12)
    assert linear[cold]["tap"] == pytest.approx(6e-12)
    # the stage 0 nfet triples with the other stage nfets
    assert linear[corner]["inv_n0"] == pytest.approx(5e-12)
    assert linear[cold]["inv_n0"] == pytest.approx(15e-12)
    assert quadratic[cold]["tap"] == 0.0


def test_population_drift_reads_the_model_without_its_factor():
    model = drifting(3.0)
    figures = aro_puf.population_drift(model, [(1.62, -40.0), (1.8, 0.0)], chips=4000, seed=3)
    cold = figures[(1.62, -40.0)]
    print(f"population drift at 1.62 V and -40 C: slope {cold['slope']:.3f}, residual {cold['residual_pct']:.3f}%")
    # the stage pfets give 0.3% a ring, so 0.42% a pair, and the factor of 3 is not applied
    assert cold["residual_pct"] == pytest.approx(0.3 * math.sqrt(2), rel=0.05)
    assert cold["sigma_pct"] == pytest.approx(math.sqrt(2), rel=0.05)
    assert cold["slope"] == pytest.approx(1.0, abs=0.02)
    assert figures[(1.8, 0.0)]["residual_pct"] == pytest.approx(0.0, abs=1e-6)


def test_relative_residual_in_pair_sigmas():
    import bench
    assert bench.relative_residual({"residual_pct": 0.05, "slope": 0.8, "sigma_pct": 2.5}) == pytest.approx(0.025)
    with pytest.raises(KeyError):
        bench.relative_residual({"residual_pct": 0.05, "slope": 0.8})


def test_drift_comparison_known_answer():
    import bench
    import decks
    points = (decks.ENROLLMENT,) + decks.EXTREMES
    predicted = {0: {point: [1.01e8, 0.99e8] for point in points}}
    measured = {0: {point: [1.01e8, 0.99e8] for point in points}}
    rms, at, rows = bench.drift_comparison(measured, predicted, [(2, 0, {})])
    assert rms == pytest.approx(0.0, abs=1e-12)
    # the transistors drift by +0.1% at 1.62 V and -40 C only
    measured[0][(1.62, -40.0)] = [1.0105e8, 0.9895e8]
    rms, at, rows = bench.drift_comparison(measured, predicted, [(2, 0, {})])
    assert at[(1.62, -40.0)] == pytest.approx(0.1, rel=1e-9)
    assert at[(1.98, 125.0)] == pytest.approx(0.0, abs=1e-12)
    assert rms == pytest.approx(0.05, rel=1e-9)
    assert len(rows) == 4 and rows[0][1] == 2


def test_window_figures_take_the_worse_of_fresh_and_aged():
    import bench
    print("window figures from two hand-made populations, in both orders")
    margins = {k: 0.0 for k in bench.MARGINS}
    low = {"flip_pct": {"a": 0.5, "b": 1.0}, "masked_pct": {**margins, 9: 6.0},
           "kept_flip_pct": {k: {"a": 0.0, "b": 0.01} for k in bench.MARGINS}}
    high = {"flip_pct": {"a": 2.0, "b": 0.2}, "masked_pct": {**margins, 9: 6.0},
            "kept_flip_pct": {k: {"a": 0.08, "b": 0.0} for k in bench.MARGINS}}
    for fresh, aged in ((low, high), (high, low)):
        figures = bench.window_figures({"fresh": fresh, "aged": aged}, 1024, 1e8, 0.02)
        assert figures["counts"] == pytest.approx(2048)
        assert figures["count_pct"] == pytest.approx(100 / 2048)
        assert figures["kept_flip_pct"][9] == pytest.approx(0.08)
        assert figures["key_error"][0] == pytest.approx(aro_puf.key_error(2.0)[bench.KEY_T])
        assert figures["key_error"][1] == pytest.approx(aro_puf.key_error(0.94 * 0.08)[bench.KEY_T])
    assert figures["flip_pct"] == 2.0 and figures["aged_flip_pct"] == 1.0
