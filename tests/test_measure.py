import numpy as np
import pytest

from ldo_tools.measure import (MeasureError, loop_gain_tian, phase_margin, psrr_db,
                               tone_amplitude, worst)


def jittered_time(stop, step, seed=7):
    # ngspice-like uneven steps
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def two_pole(frequency, gain, f1, f2):
    return gain / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))


def two_pole_margin(gain, f1, f2):
    # |T| = 1 solved as a quadratic in f^2
    a = 1 / (f1 * f1 * f2 * f2)
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    c = 1 - gain ** 2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossover, 180 - np.degrees(np.arctan(crossover / f1) + np.arctan(crossover / f2))


# worst

@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [2.0, 3.0, 1.0]])
def test_worst_picks_lowest_and_highest_in_any_order(values):
    assert worst(values, "min") == 1.0
    assert worst(values, "max") == 3.0


@pytest.mark.parametrize("values, kind", [([], "min"), ([1.0, np.nan], "min"), ([1.0], "mean")])
def test_worst_refuses_bad_input(values, kind):
    with pytest.raises(MeasureError):
        worst(values, kind)


# tone amplitude

def test_tone_amplitude_on_uneven_steps():
    t = jittered_time(100e-6, 40e-9)
    v = 2.5 + 20e-3 * np.sin(2 * np.pi * 100e3 * t + 0.7) + 5e-3 * np.sin(2 * np.pi * 300e3 * t)
    assert tone_amplitude(t, v, 100e3, 5) == pytest.approx(20e-3, rel=2e-3)
    assert tone_amplitude(t, v, 300e3, 15) == pytest.approx(5e-3, rel=2e-3)


def test_tone_amplitude_uses_the_last_periods():
    t = jittered_time(100e-6, 40e-9)
    amplitude = np.where(t < 45e-6, 50e-3, 20e-3)
    v = 1.2 + amplitude * np.cos(2 * np.pi * 100e3 * t)
    assert tone_amplitude(t, v, 100e3, 5) == pytest.approx(20e-3, rel=2e-3)


def test_tone_amplitude_other_frequency_reads_nothing():
    t = jittered_time(100e-6, 40e-9)
    v = 1.2 + 20e-3 * np.sin(2 * np.pi * 100e3 * t)
    assert tone_amplitude(t, v, 200e3, 10) < 1e-5


@pytest.mark.parametrize("case", ["short", "backwards", "fractional", "length", "nan"])
def test_tone_amplitude_refuses_bad_input(case):
    t = jittered_time(100e-6, 40e-9)
    v = 1.2 + 20e-3 * np.sin(2 * np.pi * 100e3 * t)
    frequency, periods = 100e3, 5
    if case == "short":
        periods = 11
    elif case == "backwards":
        t = t.copy()
        t[100], t[101] = t[101], t[100]
    elif case == "fractional":
        periods = 4.5
    elif case == "length":
        v = v[:-1]
    elif case == "nan":
        v = v.copy()
        v[-3] = np.nan
    with pytest.raises(MeasureError):
        tone_amplitude(t, v, frequency, periods)


# supply rejection

def test_psrr_reads_input_over_output():
    t = jittered_time(100e-6, 40e-9)
    vin = 2.5 + 20e-3 * np.sin(2 * np.pi * 100e3 * t)
    vout = 1.2 + 0.2e-3 * np.sin(2 * np.pi * 100e3 * t - 2.0)
    assert psrr_db(t, vin, vout, 100e3, 5) == pytest.approx(40.0, abs=0.05)
    assert psrr_db(t, vout, vin, 100e3, 5) == pytest.approx(-40.0, abs=0.05)


def test_psrr_refuses_a_flat_output():
    t = np.linspace(0, 100e-6, 5001)
    vin = 2.5 + 20e-3 * np.sin(2 * np.pi * 100e3 * t)
    with pytest.raises(MeasureError, match="resolution"):
        psrr_db(t, vin, np.full_like(t, 1.2), 100e3, 5)
    with pytest.raises(MeasureError, match="resolution"):
        psrr_db(t, vin, 1.2 + 1e-8 * np.sin(2 * np.pi * 100e3 * t), 100e3, 5)


# Tian's loop gain

def probe_runs(frequency):
    # The loop of tests/cases/tian_twopole.sp in closed form. The driver
    # injects -G v(B) into A, which sees Ya; the load side B sees Yb. Its
    # return ratio is G / (Ya + Yb).
    s = 2j * np.pi * frequency
    g = 1e-3 * 100e3 / (1 + s / (2 * np.pi * 1e3)) * 10e-3 * 0.5
    ya = 1 / 10e3 + s * 3e-12
    yb = 1 / 20e3 + s * 1e-12
    v_voltage = ya / (g + ya + yb)
    i_voltage = -yb * v_voltage
    v_current = 1 / (g + ya + yb)
    i_current = (g + ya) * v_current
    return (v_voltage, i_voltage, v_current, i_current), g / (ya + yb)


def test_tian_matches_the_return_ratio():
    frequency = np.logspace(1, 9, 161)
    runs, expected = probe_runs(frequency)
    loop_gain = loop_gain_tian(*runs)
    assert np.allclose(loop_gain, expected, rtol=1e-9)
    assert loop_gain[0].real > 1000


def test_tian_swapped_runs_do_not_match():
    frequency = np.logspace(1, 9, 161)
    (v1, i1, v2, i2), expected = probe_runs(frequency)
    assert not np.allclose(loop_gain_tian(v2, i2, v1, i1), expected, rtol=1e-2)


def test_tian_refuses_unequal_lengths():
    frequency = np.logspace(1, 9, 161)
    (v1, i1, v2, i2), _ = probe_runs(frequency)
    with pytest.raises(MeasureError):
        loop_gain_tian(v1, i1, v2, i2[:-1])


# phase margin

@pytest.mark.parametrize("f2, target", [(5e6, 60.0), (2.35e6, 45.0)])
def test_phase_margin_of_two_pole_loops(f2, target):
    frequency = np.logspace(1, 9, 161)
    gain = 1e-3 * 100e3 * 10e-3 * (10e3 * 20e3 / 30e3) * 0.5
    crossover, margin = phase_margin(frequency, two_pole(frequency, gain, 1e3, f2))
    hand_crossover, hand_margin = two_pole_margin(gain, 1e3, f2)
    assert margin == pytest.approx(hand_margin, abs=0.1)
    assert crossover == pytest.approx(hand_crossover, rel=2e-3)
    assert margin == pytest.approx(target, abs=1.0)
    assert (abs(margin - 60.0) <= 1.0) == (target == 60.0)


def test_phase_margin_interpolates_in_log_frequency():
    # one pole: |T| runs exactly as 1/f, so even 5 points a decade must hit 1 MHz
    frequency = np.logspace(0, 9, 46)
    crossover, margin = phase_margin(frequency, 1e6 / (1j * frequency + 1e-3))
    assert crossover == pytest.approx(1e6, rel=1e-6)
    assert margin == pytest.approx(90.0, abs=0.01)


def test_phase_margin_below_minus_180():
    frequency = np.logspace(0, 8, 801)
    loop_gain = 1000 / (1 + 1j * frequency / 1e3) ** 3
    ratio = np.sqrt(1000 ** (2 / 3) - 1)
    _, margin = phase_margin(frequency, loop_gain)
    assert margin == pytest.approx(180 - 3 * np.degrees(np.arctan(ratio)), abs=0.1)
    assert margin < 0


def double_crossing(frequency, first_phase, second_phase):
    # |T| falls through 1 at 10 kHz, climbs back at 30 kHz, falls again at 1 MHz
    log_f = np.log10(frequency)
    magnitude = np.interp(log_f, [0, 4, np.log10(20e3), np.log10(50e3), 6, 9], [1e3, 1, 0.8, 1.25, 1, 1e-3])
    phase = np.interp(log_f, [0, 3, 4, np.log10(20e3), np.log10(50e3), 6, 9],
                      [-10, -30, first_phase, first_phase, second_phase, second_phase, -170])
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second, crossover", [(-150, -100, 1e4), (-100, -150, 1e6)])
def test_phase_margin_reports_the_lowest_of_two_crossings(first, second, crossover):
    frequency = np.logspace(0, 9, 181)
    found, margin = phase_margin(frequency, double_crossing(frequency, first, second))
    assert margin == pytest.approx(30.0, abs=0.5)
    assert found == pytest.approx(crossover, rel=1e-2)


def test_phase_margin_refuses_a_probe_turned_round():
    frequency = np.logspace(1, 9, 161)
    with pytest.raises(MeasureError, match="negative feedback"):
        phase_margin(frequency, -two_pole(frequency, 3333.0, 1e3, 5e6))


@pytest.mark.parametrize("gain", [0.5, 1e12])
def test_phase_margin_refuses_no_crossing(gain):
    frequency = np.logspace(1, 9, 161)
    with pytest.raises(MeasureError, match="does not fall through 1"):
        phase_margin(frequency, gain / (1 + 1j * frequency / 1e12))
