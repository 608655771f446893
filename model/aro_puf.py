#!/usr/bin/env python3
"""ARO-PUF response model"""

import argparse
import json
import math
import sys

import numpy as np

import nbti

STAGES = 13
PAIRS = 8
RINGS = 16
WINDOW_LOG2 = 12
WINDOW_CODES = (0, 1, 2, 3)
WINDOW_CLOCKS = 2 ** WINDOW_LOG2
CLOCK_HZ = 50e6
ENROLLMENT = (1.8, 25.0)
EXTREMES = ((1.62, -40.0), (1.62, 125.0), (1.98, -40.0), (1.98, 125.0))
KEY_BITS = 128

# Nominal frequency over supply and temperature
def frequency_terms(supply, temperature):
    v = np.asarray(supply, dtype=float) - 1.8
    t = (np.asarray(temperature, dtype=float) - 25.0) / 100.0
    return np.stack([np.ones_like(v), v, v * v, t, t * t, v * t, v * v * t, v * t * t], axis=-1)


def fit_frequency(points, held_out=None):
    """Least-squares fit of log frequency, leaving out the held-out supply and temperature."""
    used = [p for p in points if held_out is None or
            not (math.isclose(p[0], held_out[0]) and math.isclose(p[1], held_out[1]))]
    if len(used) < frequency_terms(0, 0).shape[-1] + 2:
        raise ValueError(f"{len(used)} grid points are too few for the frequency fit")
    terms = frequency_terms([p[0] for p in used], [p[1] for p in used])
    target = np.log([p[2] for p in used])
    coefficients, *_ = np.linalg.lstsq(terms, target, rcond=None)
    return coefficients


def nominal_frequency(coefficients, supply, temperature):
    return np.exp(frequency_terms(supply, temperature) @ coefficients)


# Ring period: nominal, systematic and threshold terms
def ring_frequencies(model, point, first, second):
    """Frequencies of every ring at one grid point.

    The period is the nominal ring's, scaled by the ring's systematic term, plus every
    device's delay change, linear[role] x shift + quadratic[role] x shift^2. first and
    second hold the sums of the shifts and of their squares over each ring's devices in
    each role, indexed [..., ring, role], in volts and volts squared."""
    supply, temperature = point
    key = grid_key(point)
    nominal = 1 / nominal_frequency(model["fit"], supply, temperature)
    systematic = 1 + np.asarray(model["systematic"])
    linear = np.array([model["linear"][key][role] for role in model["roles"]])
    quadratic = np.array([model["quadratic"][key][role] for role in model["roles"]])
    period = nominal / systematic + first @ linear + second @ quadratic
    return 1 / period


def grid_key(point):
    return f"{point[0]:.2f}/{point[1]:.0f}"


# Mismatch, drawn per device with the kit's coefficients
def draw_shifts(rng, model, chips):
    """Sums of the threshold draws and of their squares, per chip, ring and role."""
    roles = model["roles"]
    first = np.zeros((chips, RINGS, len(roles)))
    second = np.zeros_like(first)
    for column, role in enumerate(roles):
        sigmas = np.asarray(model["device_sigma"][role])
        draws = rng.standard_normal((chips, RINGS, len(sigmas))) * sigmas
        first[..., column] = draws.sum(axis=-1)
        second[..., column] = np.square(draws).sum(axis=-1)
    return first, second


# Window codes, as the sequencer shortens its window
def window_clocks(code):
    """System clocks of the window: the longest window shortened by the code in octaves, code 3
    acting as code 2."""
    if code not in WINDOW_CODES:
        raise ValueError(f"window code {code!r} is not one of {WINDOW_CODES}")
    return 2 ** (WINDOW_LOG2 - min(code, 2))


# Counter result with jitter and phase
def counts(rng, frequencies, count_sigma, clocks=WINDOW_CLOCKS):
    window = clocks / CLOCK_HZ
    phase = rng.random(frequencies.shape)
    noise = rng.standard_normal(frequencies.shape) * count_sigma
    return np.floor(frequencies * window + phase + noise)


def responses(rng, frequencies, count_sigma, clocks=WINDOW_CLOCKS):
    """Bits of the eight pairs, 1 where ring A counts more than ring B; a tie gives 0."""
    return bits_of(counts(rng, frequencies, count_sigma, clocks))


def count_sigma(model, frequency, clocks=WINDOW_CLOCKS):
    """Accumulated jitter over the window in counts, from the .noise estimate of a stage."""
    periods = frequency * clocks / CLOCK_HZ
    period_sigma = math.sqrt(2 * STAGES) * model["stage_jitter_s"]
    return frequency * period_sigma * math.sqrt(periods)


# Residual drift, a measured parameter
def residual_scale(model, point):
    """Factor on the residual drift that the model's terms give, at one grid point.

    At each extreme the bench sets it to the transistor samples' residual drift over the
    model's residual on the same samples. Between the extremes it moves from 1 at enrollment
    with the point's larger distance from enrollment, in supply or in temperature, towards
    the nearest extreme's factor, the larger one where a point borders two extremes."""
    supply, temperature = point
    x = (supply - ENROLLMENT[0]) / 0.18
    y = (temperature - ENROLLMENT[1]) / (65.0 if temperature < ENROLLMENT[1] else 100.0)
    distance = max(abs(x), abs(y))
    if distance < 1e-9:
        return 1.0
    supplies = [1.62] if x < 0 else [1.98] if x > 0 else [1.62, 1.98]
    temperatures = [-40.0] if y < 0 else [125.0] if y > 0 else [-40.0, 125.0]
    nearest = max(model["residual_scale"][grid_key((v, t))] for v in supplies for t in temperatures)
    return 1 + (nearest - 1) * distance


def pair_differences(frequencies):
    a, b = frequencies[..., 0::2], frequencies[..., 1::2]
    return 200 * (a - b) / (a + b)


def scale_residual(frequencies, enrolled, scale):
    """Ring frequencies whose pair differences keep their slope against enrollment, the
    population's fit through the origin, and have the rest scaled, each pair's mean kept."""
    if scale == 1.0:
        return frequencies
    difference, reference = pair_differences(frequencies), pair_differences(enrolled)
    slope = float(np.sum(difference * reference) / np.sum(reference * reference))
    scaled = slope * reference + scale * (difference - slope * reference)
    mean = (frequencies[..., 0::2] + frequencies[..., 1::2]) / 2
    result = np.empty_like(frequencies)
    result[..., 0::2] = mean * (1 + scaled / 200)
    result[..., 1::2] = mean * (1 - scaled / 200)
    return result


# Margin mode, as the sequencer marks weak bits
def weak_bits(result, margin):
    """Bits whose two counts differ by less than the larger count shifted right by margin."""
    a = result[..., 0::2].astype(np.int64)
    b = result[..., 1::2].astype(np.int64)
    if margin == 0:
        return np.zeros(a.shape, dtype=bool)
    return np.abs(a - b) < (np.maximum(a, b) >> margin)


def bits_of(result):
    return (result[..., 0::2] > result[..., 1::2]).astype(np.int8)


# Population figures
def population(model, chips=1000, seed=1, ageing=None, margins=(), window=0):
    """Flip shares against enrollment at every grid point, the inter-chip distance, and for
    each margin the masked share and the kept bits' flip share.

    ageing is None for fresh chips, or the idle state ("aro" or "conventional") under which
    the same chips are aged by the mission profile. window is the sequencer's window code, used
    at enrollment and at every point."""
    clocks = window_clocks(window)
    rng = np.random.default_rng(seed)
    first, second = draw_shifts(rng, model, chips)
    enroll_f = ring_frequencies(model, ENROLLMENT, first, second)
    enrolled = counts(rng, enroll_f, count_sigma(model, float(np.mean(enroll_f)), clocks), clocks)
    enrolled_bits = bits_of(enrolled)
    aged = None if ageing is None else first + nbti.mission_role_sums(rng, model, chips, ageing)
    weak = {k: weak_bits(enrolled, k) for k in margins}
    figures = {"flip_pct": {}, "masked_pct": {k: 100 * float(np.mean(weak[k])) for k in margins},
               "kept_flip_pct": {k: {} for k in margins}}
    for point in model["points"]:
        key = grid_key(point)
        fresh = ring_frequencies(model, point, first, second)
        f = scale_residual(fresh, enroll_f, residual_scale(model, point))
        if aged is not None:
            f = f + ring_frequencies(model, point, aged, second) - fresh
        flipped = bits_of(counts(rng, f, count_sigma(model, float(np.mean(f)), clocks), clocks)) != enrolled_bits
        figures["flip_pct"][key] = 100 * float(np.mean(flipped))
        for k in margins:
            kept = ~weak[k]
            share = np.count_nonzero(flipped & kept) / max(np.count_nonzero(kept), 1)
            figures["kept_flip_pct"][k][key] = 100 * float(share)
    figures["inter_hd_pct"] = inter_chip_distance(enrolled_bits)
    return figures


def inter_chip_distance(bits):
    """Mean Hamming distance over every pair of chips, in % of the response length."""
    chips = bits.shape[0]
    ones = bits.sum(axis=0).astype(float)
    pairs_differing = ones * (chips - ones)
    return 100 * float(pairs_differing.sum() / (chips * (chips - 1) / 2) / bits.shape[1])


def gaussian_flip_share(drift_sigma, pair_sigma):
    """Share of bits flipped by a Gaussian drift acting on a Gaussian pair difference."""
    return 100 * math.atan(drift_sigma / pair_sigma) / math.pi


def sample_drift(enrolled, extreme):
    """Flips, slope, residual drift and Gaussian flip share of one extreme against enrollment.

    Both arguments map a sample to its pair difference in %."""
    if set(enrolled) != set(extreme):
        raise ValueError("enrollment and extreme hold different samples")
    if len(enrolled) < 3:
        raise ValueError("at least 3 samples are needed")
    samples = sorted(enrolled)
    return drift_figures(np.array([enrolled[sample] for sample in samples], dtype=float),
                         np.array([extreme[sample] for sample in samples], dtype=float))


def drift_figures(x, y):
    """Slope, residual drift and Gaussian flip share of pair differences y against x, in %.

    The slope is the least-squares fit through the origin, because a pair with no mismatch
    has no difference anywhere; a common shift therefore stays in the residual."""
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise ValueError("a pair difference is not a number")
    if not np.any(x):
        raise ValueError("every enrolled pair difference is zero")
    slope = float(np.dot(x, y) / np.dot(x, x))
    residual = float(np.sqrt(np.mean((y - slope * x) ** 2)))
    sigma = float(np.std(x, ddof=1))
    flips = int(np.count_nonzero(np.sign(x) != np.sign(y)))
    share = math.atan2(residual, slope * sigma) / math.pi
    return {"samples": len(x), "flips": flips, "slope": slope, "residual_pct": residual,
            "sigma_pct": sigma, "flip_share_pct": 100 * share}


def population_drift(model, points, chips=8000, seed=2):
    """The project's drift figures of the model's own pair differences, without counters or
    the residual factor, at each point."""
    rng = np.random.default_rng(seed)
    first, second = draw_shifts(rng, model, chips)
    x = pair_differences(ring_frequencies(model, ENROLLMENT, first, second)).ravel()
    return {tuple(point): drift_figures(x, pair_differences(ring_frequencies(model, point, first, second)).ravel())
            for point in points}


def flip_share_gap(model_pct, transistor_pct, relative=0.3, floor_pct=0.3, absolute_pct=0.1):
    """The model's flip share against the transistors', in units of what the project allows:
    30% of the transistors' share, or 0.1% of bits where both shares are under 0.3%."""
    for value in (model_pct, transistor_pct):
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"flip share {value!r} is not a share")
    if model_pct < floor_pct and transistor_pct < floor_pct:
        return abs(model_pct - transistor_pct) / absolute_pct
    if transistor_pct == 0:
        return math.inf
    return abs(model_pct - transistor_pct) / (relative * transistor_pct)


def key_error(flip_pct, bits=KEY_BITS, most=16):
    """Probability that more than t of a key's bits flip, for t = 0 to most, where every bit
    flips on its own with the same probability."""
    p = flip_pct / 100
    if not 0 <= p <= 1:
        raise ValueError(f"flip share {flip_pct!r} is not a share")
    mass = [math.comb(bits, k) * p ** k * (1 - p) ** (bits - k) for k in range(bits + 1)]
    return [math.fsum(mass[t + 1:]) for t in range(most + 1)]


def main():
    parser = argparse.ArgumentParser(description="ARO-PUF population figures from bench parameters")
    parser.add_argument("parameters", help="parameter file written by the model bench")
    parser.add_argument("--chips", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    with open(args.parameters) as handle:
        model = json.load(handle)
    fresh = population(model, args.chips, args.seed)
    aged = population(model, args.chips, args.seed, ageing="aro")
    for key, share in fresh["flip_pct"].items():
        print(f"{key}: {share:.2f}% flipped, {aged['flip_pct'][key]:.2f}% after the mission profile")
    print(f"inter-chip distance {fresh['inter_hd_pct']:.2f}%")


if __name__ == "__main__":
    sys.exit(main())
