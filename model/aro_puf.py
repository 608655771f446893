#!/usr/bin/env python3
"""ARO-PUF response model"""

import argparse
import json
import math
import sys

import numpy as np

STAGES = 13
PAIRS = 8
RINGS = 16
WINDOW_CLOCKS = 4096
CLOCK_HZ = 50e6
ENROLLMENT = (1.8, 25.0)
BOLTZMANN_EV = 8.617e-5

# Ten-year NBTI, reaction-diffusion power law
YEAR_S = 365.25 * 24 * 3600
LIFETIME_S = 10 * YEAR_S
NBTI_EXPONENT = 1 / 6
NBTI_E0_V_PER_NM = 0.335
NBTI_EA_EV = 0.49
NBTI_REFERENCE = (1.8, 125.0, YEAR_S, 0.10)
NBTI_DEFECT_STEP_V = 0.5e-3
NBTI_DEFECT_AREA_UM2 = 0.1
ACTIVATION = 0.23
AC_DUTY = 0.5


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


# Counter result with jitter and phase
def counts(rng, frequencies, count_sigma):
    window = WINDOW_CLOCKS / CLOCK_HZ
    phase = rng.random(frequencies.shape)
    noise = rng.standard_normal(frequencies.shape) * count_sigma
    return np.floor(frequencies * window + phase + noise)


def responses(rng, frequencies, count_sigma):
    """Bits of the eight pairs, 1 where ring A counts more than ring B; a tie gives 0."""
    result = counts(rng, frequencies, count_sigma)
    return (result[..., 0::2] > result[..., 1::2]).astype(np.int8)


def count_sigma(model, frequency):
    """Accumulated jitter over the window in counts, from the .noise estimate of a stage."""
    periods = frequency * WINDOW_CLOCKS / CLOCK_HZ
    period_sigma = math.sqrt(2 * STAGES) * model["stage_jitter_s"]
    return frequency * period_sigma * math.sqrt(periods)


# NBTI
def nbti_rate(gate_volts, threshold_volts, temperature, oxide_nm):
    """Power-law prefactor K of one stress condition, in units of the calibration's."""
    overdrive = max(gate_volts - threshold_volts, 0.0)
    field = gate_volts / (oxide_nm * NBTI_E0_V_PER_NM)
    kelvin = temperature + 273.15
    return overdrive * math.exp(field) * math.exp(-NBTI_EA_EV / (BOLTZMANN_EV * kelvin))


def nbti_shift(stresses, threshold_volts, oxide_nm):
    """Ten-year threshold increase from [(gate volts, temperature, seconds)], summed in
    equivalent stress time, calibrated to NBTI_REFERENCE."""
    supply, temperature, seconds, fraction = NBTI_REFERENCE
    reference = nbti_rate(supply, threshold_volts, temperature, oxide_nm)
    scale = fraction * threshold_volts / (reference * seconds ** NBTI_EXPONENT)
    total = sum((nbti_rate(v, threshold_volts, t, oxide_nm)) ** (1 / NBTI_EXPONENT) * s
                for v, t, s in stresses)
    return scale * total ** NBTI_EXPONENT


def aged_role_sums(rng, model, chips, supply, temperature):
    """Threshold shifts of the ring PMOS after ten years, as role sums (delvto sign)."""
    roles = model["roles"]
    sums = np.zeros((chips, RINGS, len(roles)))
    threshold = model["pfet_threshold_v"]
    oxide = model["pfet_oxide_nm"]
    running = LIFETIME_S * ACTIVATION / PAIRS
    idle = LIFETIME_S - running
    for role, gate_of in (("inv_p", lambda ring, stage: supply - model["idle_input_v"][ring][stage]),
                          ("tg_p", lambda ring, stage: 0.0)):
        column = roles.index(role)
        areas = model["device_area"][role]
        stages = model["device_stage"][role]
        for ring in range(RINGS):
            for area, stage in zip(areas, stages):
                stresses = [(supply, temperature, running * AC_DUTY),
                            (gate_of(ring, stage), temperature, idle)]
                mean = nbti_shift(stresses, threshold, oxide)
                step = NBTI_DEFECT_STEP_V * NBTI_DEFECT_AREA_UM2 / area
                spread = math.sqrt(2 * step * mean)
                shift = np.maximum(mean + spread * rng.standard_normal(chips), 0.0)
                sums[:, ring, column] -= shift
    return sums


# Population figures
def population(model, chips=1000, seed=1, aged=False):
    """Flip share against enrollment at every grid point, and the inter-chip distance."""
    rng = np.random.default_rng(seed)
    first, second = draw_shifts(rng, model, chips)
    enroll_f = ring_frequencies(model, ENROLLMENT, first, second)
    sigma = count_sigma(model, float(np.mean(enroll_f)))
    enrolled = responses(rng, enroll_f, sigma)
    if aged:
        first = first + aged_role_sums(rng, model, chips, model["vdd"], model["temp"])
    drift_error = model["drift_error_pct"] / 100
    shares = {}
    for point in model["points"]:
        f = ring_frequencies(model, point, first, second)
        if tuple(point) != ENROLLMENT or aged:
            scale = drift_error * np.mean(f) / math.sqrt(2)
            f = f + rng.standard_normal(f.shape) * scale
        bits = responses(rng, f, count_sigma(model, float(np.mean(f))))
        shares[grid_key(point)] = 100 * float(np.mean(bits != enrolled))
    return shares, inter_chip_distance(enrolled)


def inter_chip_distance(bits):
    """Mean Hamming distance over every pair of chips, in % of the response length."""
    chips = bits.shape[0]
    ones = bits.sum(axis=0).astype(float)
    pairs_differing = ones * (chips - ones)
    return 100 * float(pairs_differing.sum() / (chips * (chips - 1) / 2) / bits.shape[1])


def gaussian_flip_share(drift_sigma, pair_sigma):
    """Share of bits flipped by a Gaussian drift acting on a Gaussian pair difference."""
    return 100 * math.atan(drift_sigma / pair_sigma) / math.pi


def main():
    parser = argparse.ArgumentParser(description="ARO-PUF population figures from bench parameters")
    parser.add_argument("parameters", help="parameter file written by the model bench")
    parser.add_argument("--chips", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    with open(args.parameters) as handle:
        model = json.load(handle)
    shares, distance = population(model, args.chips, args.seed)
    aged, _ = population(model, args.chips, args.seed, aged=True)
    for key in shares:
        print(f"{key}: {shares[key]:.2f}% flipped, {aged[key]:.2f}% after ten years")
    print(f"inter-chip distance {distance:.2f}%")


if __name__ == "__main__":
    sys.exit(main())
