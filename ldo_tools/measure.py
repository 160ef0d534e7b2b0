"""Tone, supply rejection and loop-gain measurements on ngspice results."""

import numpy as np


class MeasureError(Exception):
    pass


def _finite_array(name, values, dtype=float):
    array = np.asarray(values, dtype=dtype)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def worst(values, kind):
    """Lowest of values for kind "min", highest for kind "max"."""
    array = _finite_array("values", values)
    if kind == "min":
        return float(np.min(array))
    if kind == "max":
        return float(np.max(array))
    raise MeasureError(f"unknown kind {kind!r}, expected 'min' or 'max'")


def tone_amplitude(t, v, frequency, periods, points_per_period=256):
    """Peak amplitude of one tone over the last whole periods of a transient."""
    t = _finite_array("t", t)
    v = _finite_array("v", v)
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} points and v has {v.size}")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time does not increase strictly")
    if frequency <= 0 or periods < 1 or int(periods) != periods:
        raise MeasureError("frequency must be positive and periods a whole number")
    periods = int(periods)

    # window of whole periods
    window = periods / frequency
    start = t[-1] - window
    if start < t[0] - 1e-12 * window:
        raise MeasureError(
            f"transient spans {t[-1] - t[0]:.4g} s, less than {periods} periods of {frequency:.4g} Hz")
    raw_points = np.count_nonzero(t >= start)
    if raw_points < 8 * periods:
        raise MeasureError(f"only {raw_points} time points in {periods} periods")

    # ngspice steps are not uniform, so resample first
    count = periods * points_per_period
    grid = start + window * np.arange(count) / count
    sampled = np.interp(grid, t, v)

    # single-bin Fourier
    phasor = 2.0 / count * np.sum(sampled * np.exp(-2j * np.pi * frequency * grid))
    return float(np.abs(phasor))


def psrr_db(t, vin, vout, frequency, periods):
    """Supply rejection in dB, input over output tone amplitude."""
    amplitude_in = tone_amplitude(t, vin, frequency, periods)
    amplitude_out = tone_amplitude(t, vout, frequency, periods)

    # wrdata prints nine digits, so a tone below 1e-7 of the level is noise
    # and would read as a huge rejection
    for name, amplitude, v in (("vin", amplitude_in, vin), ("vout", amplitude_out, vout)):
        floor = 1e-7 * np.max(np.abs(v))
        if amplitude <= floor:
            raise MeasureError(f"{name} tone of {amplitude:.3g} V is below the data's resolution ({floor:.3g} V)")
    return float(20 * np.log10(amplitude_in / amplitude_out))


def loop_gain_tian(v_voltage, i_voltage, v_current, i_current):
    """Loop gain T(f) from the two AC runs of Tian's probe.

    The probe is a series voltage source from the driver side (A, its
    negative node) to the load side (B, its positive node) and a current
    source into B. Run one has the voltage source at AC 1 and the current
    source at 0, run two the reverse. Each run gives v(B) and the current
    through the voltage source as ngspice reports it (from B to A). T is
    positive at low frequency for negative feedback.
    """
    arrays = [_finite_array(name, values, complex) for name, values in (
        ("v_voltage", v_voltage), ("i_voltage", i_voltage),
        ("v_current", v_current), ("i_current", i_current))]
    if len({array.size for array in arrays}) != 1:
        raise MeasureError("the four probe vectors differ in length")
    v1, i1, v2, i2 = arrays

    # Tian et al., "Striving for small-signal stability", IEEE Circuits and
    # Devices, 2001, written with B as the probed node
    cross = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return -1 / (1 - 1 / cross)


def phase_margin(frequency, loop_gain):
    """Crossover frequency and phase margin where |T| falls through 1.

    Interpolates in log frequency. With more than one falling crossing the
    lowest margin is returned with its own crossover.
    """
    frequency = _finite_array("frequency", frequency)
    loop_gain = _finite_array("loop_gain", loop_gain, complex)
    if frequency.size != loop_gain.size:
        raise MeasureError("frequency and loop gain differ in length")
    if frequency.size < 2 or frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise MeasureError("frequency must be positive and increase strictly")
    if np.any(loop_gain == 0):
        raise MeasureError("loop gain is exactly zero at some frequency")

    # Refuse a sweep that starts with more than 90 deg of lag, because the
    # unwrapped phase would then hide a probe turned round (positive feedback).
    start_phase = np.degrees(np.angle(loop_gain[0]))
    if abs(start_phase) >= 90:
        raise MeasureError(
            f"loop gain phase is {start_phase:.1f} deg at {frequency[0]:.4g} Hz, "
            "not negative feedback: check the probe orientation or start lower")

    log_frequency = np.log10(frequency)
    log_gain = np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # falling crossings of |T| = 1
    results = []
    for k in np.nonzero((log_gain[:-1] >= 0) & (log_gain[1:] < 0))[0]:
        fraction = log_gain[k] / (log_gain[k] - log_gain[k + 1])
        crossover = 10 ** (log_frequency[k] + fraction * (log_frequency[k + 1] - log_frequency[k]))
        crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
        results.append((180.0 + crossing_phase, crossover))
    if not results:
        raise MeasureError(
            f"|T| does not fall through 1 between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz "
            f"(|T| runs from {abs(loop_gain[0]):.4g} to {abs(loop_gain[-1]):.4g})")

    lowest = worst([margin for margin, _ in results], "min")
    for margin, crossover in results:
        if margin == lowest:
            return float(crossover), float(margin)
