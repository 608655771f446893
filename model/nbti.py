"""NBTI shift of the ring pfets"""

import math

import numpy as np

RINGS = 16
STAGES = 13
PAIRS = 8
YEAR_S = 365.25 * 24 * 3600
BOLTZMANN_EV = 8.617e-5

# Mission profile, one for every corner
MISSION_SUPPLY_V = 1.98
MISSION_TEMPERATURE_C = 125.0
MISSION_S = 10 * YEAR_S
ACTIVATION = 0.23
AC_DUTY = 0.5
SUPPLY_TOLERANCE_V = 1e-3
IDLE_STATES = ("aro", "conventional")
AGEING_ROLES = ("inv_p", "tg_p")

# Reaction-diffusion constants, H2 diffusion
NBTI_EXPONENT = 1 / 6
NBTI_EA_EV = 0.49
NBTI_E0_V_PER_NM = 0.335

# Calibration: |Vgs| 1.8 V DC at 125 C for one year gives 10% of |Vth|
CALIBRATION = (1.8, 125.0, YEAR_S, 0.10)

# Random part of each device
DEFECT_STEP_V = 0.5e-3
DEFECT_AREA_UM2 = 0.1

# Static-stress law of "Predictive Modeling of the NBTI Effect for Reliable Design"
# (Bhardwaj, Wang, Vattikonda, Cao and Vrudhula, IEEE Custom Integrated Circuits
# Conference, 2006), reaction-diffusion form:
#   dVth = (Kv * t^0.5)^(2n),   n = 1/6 (H2 diffusion), so dVth ~ Kv^(1/3) * t^(1/6)
# Kv prefactor:
#   Kv   = (q*tox/eps_ox)^3 * K^2 * Cox * (Vgs - Vth) * sqrt(C) * exp(2*Eox/E0)
#   Eox  = (Vgs - Vth)/tox,   Ea = 0.49 eV,   E0 = 0.335 V/nm
# Diffusion constant:
#   C    = exp(-Ea/(k*T)) / T0


def to_kelvin(celsius):
    return celsius + 273.15


def kv_factor(overdrive_v, oxide_nm, kelvin):
    """Kv of one stress condition without its constant prefactor."""
    if overdrive_v <= 0:
        return 0.0
    # The absolute prefactor (q, K, Cox, T0) is left out, because the magnitude is
    # calibrated at the same oxide and the prefactor cancels there.
    field = overdrive_v / oxide_nm
    diffusion = math.exp(-NBTI_EA_EV / (BOLTZMANN_EV * kelvin))
    return overdrive_v * math.sqrt(diffusion) * math.exp(2 * field / NBTI_E0_V_PER_NM)


def static_shift(stresses, threshold_v, oxide_nm):
    """Threshold shift in volts from [(|Vgs| volts, temperature C, seconds)]."""
    if threshold_v <= 0:
        raise ValueError(f"pfet threshold {threshold_v} V is not a positive magnitude")
    gate, temperature, seconds, fraction = CALIBRATION
    reference = kv_factor(gate - threshold_v, oxide_nm, to_kelvin(temperature))
    if reference <= 0:
        raise ValueError(f"no calibration stress above a threshold of {threshold_v} V")

    # Sum equivalent stress time
    # Segments add under the static law at the reference Kv, t_eq = t * (Kv/Kv_ref)^2.
    # The AC recovery term is not applied, and leaving it out can only overstate the shift.
    equivalent = 0.0
    for gate_v, temperature_c, duration in stresses:
        if duration < 0:
            raise ValueError(f"negative stress time {duration} s")
        kv = kv_factor(gate_v - threshold_v, oxide_nm, to_kelvin(temperature_c))
        equivalent += duration * (kv / reference) ** 2

    # Scale to the calibration point
    return fraction * threshold_v * (equivalent / seconds) ** NBTI_EXPONENT


def conventional_inputs_high():
    """Rest level of each stage input when stage 0's output is forced high."""
    high = [False] * STAGES
    level = True
    for stage in range(1, STAGES):
        high[stage] = level
        level = not level
    high[0] = level
    return high


def mission_stresses(model, idle, role, ring, stage):
    supply = MISSION_SUPPLY_V
    temperature = MISSION_TEMPERATURE_C
    running = MISSION_S * ACTIVATION / PAIRS
    resting = MISSION_S - running
    stresses = [(supply, temperature, running * AC_DUTY)]

    # Add the idle stress
    if idle == "aro":
        if role == "inv_p":
            stresses.append((supply - model["idle_input_v"][ring][stage], temperature, resting))
    else:
        high = conventional_inputs_high()[stage]
        if (role == "inv_p" and not high) or (role == "tg_p" and high):
            stresses.append((supply, temperature, resting))
    return stresses


def mission_mean_shifts(model, idle):
    """Mean ten-year shift in volts, by (role, ring, stage), of every ageing ring pfet."""
    if idle not in IDLE_STATES:
        raise ValueError(f"unknown idle state {idle!r}, expected one of {IDLE_STATES}")
    # Check the idle supply
    # Refuse levels from another supply, because each idle input level sets a pfet's
    # idle gate voltage against the mission supply.
    idle_supply = model["idle_supply_v"]
    if abs(idle_supply - MISSION_SUPPLY_V) > SUPPLY_TOLERANCE_V:
        raise ValueError(f"idle levels taken at {idle_supply} V, "
                         f"not at the mission supply of {MISSION_SUPPLY_V} V")
    threshold = model["pfet_threshold_v"]
    oxide = model["pfet_oxide_nm"]

    means = {}
    for role in AGEING_ROLES:
        for ring in range(RINGS):
            for stage in model["device_stage"][role]:
                stresses = mission_stresses(model, idle, role, ring, stage)
                means[(role, ring, stage)] = static_shift(stresses, threshold, oxide)
    return means


def mission_role_sums(rng, model, chips, idle="aro"):
    """Ten-year threshold changes summed per chip, ring and role, in the delvto sign."""
    roles = model["roles"]
    means = mission_mean_shifts(model, idle)
    sums = np.zeros((chips, RINGS, len(roles)))
    for role in AGEING_ROLES:
        column = roles.index(role)
        areas = model["device_area"][role]
        stages = model["device_stage"][role]
        if len(areas) != len(stages):
            raise ValueError(f"{role} has {len(areas)} areas and {len(stages)} stages")
        for ring in range(RINGS):
            for area, stage in zip(areas, stages):
                mean = means[(role, ring, stage)]
                step = DEFECT_STEP_V * DEFECT_AREA_UM2 / area
                spread = math.sqrt(2 * step * mean)
                shift = np.maximum(mean + spread * rng.standard_normal(chips), 0.0)
                sums[:, ring, column] -= shift
    return sums
