"""Model parameters from the block simulations' recorded outputs."""

import numpy as np

from . import equations


class FitError(ValueError):
    pass


def rational(frequency, response, zeros, poles, iterations=50):
    """Gain, zeros and poles in Hz of a response, gain * prod(1 + s/wz) / prod(1 + s/wp).

    Sanathanan-Koerner iterations on the linearised form N - H D = 0, with
    every point weighted by 1/|H D| so that each decade counts alike. They run
    until the coefficients settle, because a response with a notch can sit
    on a poor fit for the first ten or so.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) < zeros + poles + 2:
        raise FitError(f"{len(frequency)} points for {zeros} zeros and {poles} poles")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise FitError("response not finite or zero")
    scale = 2 * np.pi * np.sqrt(frequency[0] * frequency[-1])
    s = 1j * 2 * np.pi * frequency / scale
    weight = 1 / np.abs(response)
    previous = None
    for _ in range(iterations):
        # unknowns: n0..n_zeros, d1..d_poles, with d0 = 1
        columns = [s ** order for order in range(zeros + 1)]
        columns += [-response * s ** order for order in range(1, poles + 1)]
        matrix = np.array(columns).T * weight[:, None]
        target = response * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        settled = previous is not None and np.allclose(solution, previous, rtol=1e-9, atol=0)
        previous = solution
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        if settled:
            break
        weight = 1 / np.abs(response * np.polyval(denominator[::-1], s))
    gain = numerator[0]
    if gain == 0:
        raise FitError("fitted gain is zero")
    return float(gain), _corners(numerator, scale), _corners(denominator, scale)


def _corners(coefficients, scale):
    # roots of sum c_n (s/scale)^n, as frequencies w/(2 pi) with 1 + s/w factors
    if len(coefficients) < 2:
        return ()
    roots = np.roots(coefficients[::-1]) * scale
    corners = []
    for root in roots:
        corner = -root / (2 * np.pi)
        corners.append(float(corner.real) if abs(corner.imag) < 1e-9 * abs(corner) else complex(corner))
    return tuple(sorted(corners, key=abs))


def fit_error_db(frequency, response, gain, zeros_hz, poles_hz):
    """Largest magnitude error of a fit against its data, in dB."""
    fitted = equations.pole_zero(equations.laplace(frequency), gain, zeros_hz, poles_hz)
    return float(np.max(np.abs(20 * np.log10(np.abs(fitted / response)))))


def low_frequency(frequency, response, below):
    """Real part of a transfer, averaged over the points under a frequency."""
    frequency = np.asarray(frequency)
    chosen = frequency < below
    if not np.any(chosen):
        raise FitError(f"no point below {below:g} Hz")
    return float(np.mean(np.real(np.asarray(response)[chosen])))


def on_line(scale, values, point, tolerance=1e-9):
    """Value of a swept curve at a point inside the sweep, interpolated linearly."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(scale) < 2 or len(scale) != len(values) or not np.all(np.isfinite(values)):
        raise FitError("swept curve is short, uneven or not finite")
    order = np.argsort(scale)
    scale, values = scale[order], values[order]
    if np.any(np.diff(scale) <= 0):
        raise FitError("swept curve repeats a point")
    if not scale[0] - tolerance <= point <= scale[-1] + tolerance:
        raise FitError(f"{point:g} is outside the sweep, {scale[0]:g} to {scale[-1]:g}")
    return float(np.interp(point, scale, values))


def pass_conductances(frequency, drain_per_gate, drain_per_well, drain_per_drain, below=1e3):
    """gm, gmb and gds of the pass device from its drain current per volt on each terminal.

    The drain current is taken into VOUT, so each transfer is negative for a
    PMOS whose source is VIN.
    """
    return {
        "gm": -low_frequency(frequency, drain_per_gate, below),
        "gmb": -low_frequency(frequency, drain_per_well, below),
        "gds": -low_frequency(frequency, drain_per_drain, below),
    }


def doublet(zeros_hz, poles_hz, separation=1.2):
    """The lowest pole and the zero nearest it, both real and in the left half plane,
    as (zero, pole) in Hz; None when the pair is complex, right-half-plane or too
    close to shape the gain."""
    real_poles = [pole for pole in poles_hz if not isinstance(pole, complex) and pole > 0]
    real_zeros = [zero for zero in zeros_hz if not isinstance(zero, complex) and zero > 0]
    if not real_poles or not real_zeros or min(real_poles) != min(poles_hz, key=abs):
        return None
    pole = min(real_poles)
    zero = min(real_zeros, key=lambda value: abs(np.log(value / pole)))
    ratio = max(zero / pole, pole / zero)
    if ratio < separation:
        return None
    return zero, pole


def shaped_stage(frequency, response, zeros, poles, gain_db=0.5):
    """Fit of a stage whose gain may be shaped by a low-frequency doublet.

    The response is fitted with zeros and poles, and again with one more of
    each. The larger fit is kept only where it finds a real doublet and is
    better by gain_db, so a flat stage falls back to the plain fit. Returns
    gain, zeros, poles, the error in dB and the doublet or None.
    """
    plain = rational(frequency, response, zeros, poles)
    plain_error = fit_error_db(frequency, response, *plain)
    try:
        shaped = rational(frequency, response, zeros + 1, poles + 1)
        shaped_error = fit_error_db(frequency, response, *shaped)
    except (FitError, np.linalg.LinAlgError, FloatingPointError):
        return (*plain, plain_error, None)
    pair = doublet(shaped[1], shaped[2])
    if pair is None or not np.isfinite(shaped_error) or shaped_error > plain_error - gain_db:
        return (*plain, plain_error, None)
    return (*shaped, shaped_error, pair)


def best_rational(frequency, response, zeros, poles, good_db=0.05):
    """Fit with zeros and poles, or with one spare pole, or a spare zero and pole,
    where that is better; and its error in dB.

    The iterations can settle on a poor fit at the least order (k with its dip
    and hump at slow, or V1's supply path at 3.3 V), and a spare frees them.
    The least order is kept whenever it is within good_db. That is tight,
    because the well path carries k - 1, so 0.5 dB on k near 1.3 is 8 % on
    the path that cancels the others.
    """
    plain = rational(frequency, response, zeros, poles)
    best = (fit_error_db(frequency, response, *plain), plain)
    if best[0] <= good_db:
        return plain, best[0]
    for spare_zeros in (0, 1):
        try:
            fitted = rational(frequency, response, zeros + spare_zeros, poles + 1)
        except (np.linalg.LinAlgError, FloatingPointError):
            continue
        error = fit_error_db(frequency, response, *fitted)
        if error < best[0]:
            best = (error, fitted)
    return best[1], best[0]


def block_response(params, name, frequency, response, zeros, poles):
    """Fit one transfer and store it in params under name, name_zeros_hz and name_poles_hz."""
    (gain, zeros_hz, poles_hz), error = best_rational(frequency, response, zeros, poles)
    params[name] = gain
    params[f"{name}_zeros_hz"] = zeros_hz
    params[f"{name}_poles_hz"] = poles_hz
    return error


def shaped_response(params, name, frequency, response, zeros, poles):
    """block_response with a doublet allowed; returns the error and the doublet."""
    gain, zeros_hz, poles_hz, error, pair = shaped_stage(frequency, response, zeros, poles)
    params[name] = gain
    params[f"{name}_zeros_hz"] = zeros_hz
    params[f"{name}_poles_hz"] = poles_hz
    return error, pair
