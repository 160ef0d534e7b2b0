"""Small-signal and DC equations of the regulator, in the symbols of its analysis."""

import numpy as np


def laplace(frequency):
    return 2j * np.pi * np.asarray(frequency, dtype=float)


# blocks

def pole_zero(s, gain, zeros_hz=(), poles_hz=()):
    """gain * prod(1 + s/wz) / prod(1 + s/wp), with wz and wp in Hz times 2 pi."""
    response = gain * np.ones_like(s)
    for zero in zeros_hz:
        response = response * (1 + s / (2 * np.pi * zero))
    for pole in poles_hz:
        response = response / (1 + s / (2 * np.pi * pole))
    return response


def stage_one(s, params):
    """V1 per volt on FB (A1): gain, its pole and the R1 zero, and a low-frequency
    zero and pole pair where the stage's gain is shaped."""
    return pole_zero(s, params["a1"], params["a1_zeros_hz"], params["a1_poles_hz"])


def stage_two(s, params):
    """GATE per volt on V1 (A2): M2 into the 1:500 mirror diode and the gate pole."""
    return pole_zero(s, params["a2"], params["a2_zeros_hz"], params["a2_poles_hz"])


def supply_to_stage_one(s, params):
    """V1 per volt on VIN, the amplifier's own supply path (s1)."""
    return pole_zero(s, params["s1"], params["s1_zeros_hz"], params["s1_poles_hz"])


def mirror_following(s, params):
    """GATE per volt on VIN through the mirror diode, without stage one (a)."""
    return pole_zero(s, params["a_mirror"], params["a_mirror_zeros_hz"], params["a_mirror_poles_hz"])


def reference_following(s, params):
    """VREF_SS per volt on VIN (r): the input pair's gate-drain capacitance to
    drains that the cascode holds, but only as still as VCAS, which MPK feeds
    from VIN, against the soft start's 4 MOhm and 10 pF."""
    return pole_zero(s, params["r"], params["r_zeros_hz"], params["r_poles_hz"])


def well_injection(s, params):
    """NW per volt on VIN (k), one when the well is tied to VIN."""
    return pole_zero(s, params["k"], params["k_zeros_hz"], params["k_poles_hz"])


def feedback_ratio(s, params):
    """FB per volt on VOUT (beta), with the amplifier's input as its load."""
    return pole_zero(s, params["beta"], params["beta_zeros_hz"], params["beta_poles_hz"])


def feedback_following(s, params):
    """FB per volt on VIN, the same coupling as r through M1B, and the window
    comparators on the divider's taps, against the divider."""
    return pole_zero(s, params["f_in"], params["f_in_zeros_hz"], params["f_in_poles_hz"])


def output_capacitor(s, capacitance, esr):
    return s * capacitance / (1 + s * capacitance * esr)


def output_admittance(s, params, esr):
    """Y at VOUT: gds, the divider, the load's own conductance and 1 uF with its ESR."""
    return (params["gds"] + 1 / params["r_divider"] + params["g_load"]
            + output_capacitor(s, params["c_out"], esr))


# loop

def loop_gain(s, params, esr):
    """T = beta A1 A2 gm / Y, positive at DC for negative feedback."""
    return (feedback_ratio(s, params) * stage_one(s, params) * stage_two(s, params) * params["gm"]
            / output_admittance(s, params, esr))


def crossover(frequency, gain):
    """Frequency where |T| falls through one, and the phase margin there in degrees."""
    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(below) != 1:
        raise ValueError(f"|T| crosses one {len(below)} times, expected once")
    index = below[0]
    fraction = np.log(magnitude[index]) / np.log(magnitude[index] / magnitude[index + 1])
    log_f = np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index])
    phase = np.unwrap(np.angle(gain))
    phase_at = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(np.exp(log_f)), float(180 + np.degrees(phase_at))


# supply rejection

def path_currents(s, params):
    """Currents into VOUT per volt on VIN, by path, before the loop acts."""
    gm = params["gm"]
    return {
        "mirror": gm * (1 - mirror_following(s, params)),
        "gds": params["gds"] * np.ones_like(s),
        "well": -params["gmb"] * (well_injection(s, params) - 1),
        "amplifier": -gm * stage_two(s, params) * supply_to_stage_one(s, params),
        "reference": -gm * stage_two(s, params) * -stage_one(s, params) * reference_following(s, params),
        "feedback": -gm * stage_two(s, params) * stage_one(s, params) * feedback_following(s, params),
    }


def supply_gain(s, params, esr):
    """VOUT per volt on VIN: the sum of the paths over Y (1 + T)."""
    total = sum(path_currents(s, params).values())
    return total / (output_admittance(s, params, esr) * (1 + loop_gain(s, params, esr)))


def psrr_db(s, params, esr):
    return -20 * np.log10(np.abs(supply_gain(s, params, esr)))


def without_feedforward(params):
    """The same regulator with the well tied to VIN, k = 1."""
    tied = dict(params)
    tied.update(k=1.0, k_zeros_hz=(), k_poles_hz=())
    return tied


def cancelling_k(s, params):
    """The well gain k that makes the well path cancel every other path.

    With the well tied (k = 1) the well path carries nothing, so the other
    paths sum to the tied total I, and -gmb (k - 1) = -I gives k = 1 + I / gmb.
    It is complex, because the other paths are not in phase with VIN.
    """
    tied = sum(path_currents(s, without_feedforward(params)).values())
    if params["gmb"] == 0:
        raise ValueError("gmb is zero, so no well gain cancels anything")
    return 1 + tied / params["gmb"]


def path_shares_db(s, params):
    """Each path's magnitude against the magnitude of their sum, in dB."""
    paths = path_currents(s, params)
    total = np.abs(sum(paths.values()))
    # a path switched off reads as minus infinity
    with np.errstate(divide="ignore"):
        return {name: 20 * np.log10(np.abs(current) / total) for name, current in paths.items()}


# DC accuracy

def nominal_output(vref, offset, beta):
    """VOUT = (VREF + Vos) / beta."""
    return (vref + offset) / beta


def output_sigma(vref, beta, offset_sigma, beta_sigma):
    """Spread of VOUT from the amplifier's offset and the divider ratio, uncorrelated."""
    return np.hypot(offset_sigma / beta, vref * beta_sigma / beta ** 2)


def regulation(vref, beta, offset_a, offset_b):
    """Change of VOUT between two points, each with its own systematic offset."""
    return abs(nominal_output(vref, offset_a, beta) - nominal_output(vref, offset_b, beta))


# noise

def output_noise(s, params, esr, sources):
    """Output noise densities in V/rtHz, one per source, from their own densities.

    Sources at the amplifier's input (its own noise, the divider's at FB and the
    soft start's at VREF_SS) reach VOUT as 1/beta T/(1 + T). The driver's noise
    on NW is a gmb current into Y (1 + T).
    """
    loop = loop_gain(s, params, esr)
    closed = np.abs(loop / (1 + loop)) / params["beta"]
    well = np.abs(params["gmb"] / (output_admittance(s, params, esr) * (1 + loop)))
    density = {}
    for name, source in sources.items():
        gain = well if name == "well" else closed
        density[name] = gain * source
    return density


def integrated_noise(frequency, density, low, high, points_per_decade=200):
    """RMS of a density over low to high, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"density covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g}")
    if np.any(density <= 0):
        raise ValueError("density not positive")
    grid = np.logspace(np.log10(low), np.log10(high), int(points_per_decade * np.log10(high / low)) + 1)
    log_density = np.interp(np.log(grid), np.log(frequency), np.log(density))
    power = np.exp(2 * log_density)
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid))))
