"""Small PNG plots from the benches' data files for the datasheet.

    python3 -m ldo_tools.plot line DATA OUT.png          wrdata of v(vin) v(vout), DC sweep or ramp
    python3 -m ldo_tools.plot psrr DATA OUT.png          wrdata of v(vin) v(vout), AC with the source on VIN
    python3 -m ldo_tools.plot step DATA OUT.png          wrdata of v(vout) and the load current, transient
    python3 -m ldo_tools.plot line_well DATA OUT.png     wrdata of v(vin) v(vout) v(nw), transient
    python3 -m ldo_tools.plot startup_well DATA OUT.png  wrdata of v(vin) v(vout) v(nw) i(vvin), transient
    python3 -m ldo_tools.plot psrr_model DATA OUT.png    psrr_model.txt of the model bench
    python3 -m ldo_tools.plot noise DATA OUT.png         noise_model.txt of the model bench
    python3 -m ldo_tools.plot psrr_injection DATA OUT.png  psrr_injection.txt of make psrr-injection

Plots that derive a figure print it as `name = value`.
"""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .measure import MeasureError  # noqa: E402
from .wrdata import numeric_rows, read_complex, read_real  # noqa: E402

FIGURE_SIZE = (4.0, 3.0)
DPI = 100

PSRR_MODEL_HEADER = ("frequency_hz", "psrr_db", "psrr_no_feedforward_db", "transistor_db")
NOISE_HEADER = ("frequency_hz", "density_nv_rthz")
INJECTION_HEADER = ("frequency_hz", "with_injection_db", "without_injection_db")
PSRR_BAND_HZ = (10.0, 10e6)
INJECTION_BAND_HZ = (100.0, 10e6)
NOISE_BAND_HZ = (10.0, 100e3)

# three stacked panels need a smaller font to fit 300 pixels
STACKED_STYLE = {"font.size": 7, "legend.fontsize": 6, "lines.linewidth": 1.0}


def _save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# model tables

def read_table(path, header):
    """Columns of a text table whose first line is '#' and the column names.

    The first column is a frequency and must be positive and rise strictly.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    if not lines:
        raise MeasureError(f"{path}: empty file")
    first = lines[0].strip()
    if not first.startswith("#") or tuple(first[1:].split()) != header:
        raise MeasureError(f"{path}:1: header {first!r}, expected '# {' '.join(header)}'")

    table = numeric_rows(path, enumerate(lines[1:], 2), len(header))
    frequency = table[:, 0]
    if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise MeasureError(f"{path}: frequency is not positive and strictly rising")
    return [table[:, column] for column in range(len(header))]


def _spans(name, frequency, band):
    # a slack of 1 ppm lets the band edges be printed with rounding
    low, high = band
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"{name}: {frequency[0]:g} to {frequency[-1]:g} Hz does not span "
                           f"{low:g} to {high:g} Hz")


def read_psrr_model(path):
    columns = read_table(path, PSRR_MODEL_HEADER)
    _spans(path, columns[0], PSRR_BAND_HZ)
    return columns


def read_noise(path):
    frequency, density = read_table(path, NOISE_HEADER)
    _spans(path, frequency, NOISE_BAND_HZ)
    if np.any(density <= 0):
        raise MeasureError(f"{path}: noise density must be positive")
    return frequency, density


def integrated_noise_uvrms(frequency, density_nv, band=NOISE_BAND_HZ):
    """RMS noise over band, by the trapezoid rule on the density squared."""
    _spans("noise density", frequency, band)
    low, high = band
    power = (np.asarray(density_nv) * 1e-9) ** 2
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    return 1e6 * math.sqrt(np.trapezoid(np.interp(grid, frequency, power), grid))


# well against the higher of VIN and VOUT

def well_forward(vin, vout, nw):
    """Forward bias of the well in mV at each point, negative when reversed."""
    return 1000 * (np.maximum(vin, vout) - nw)


def peak_forward_mv(forward):
    return max(0.0, float(np.max(forward)))


def _forward_panel(axes, time_us, forward):
    peak = peak_forward_mv(forward)
    label = f"max(VIN, VOUT) - NW, peak {peak:.1f} mV" if peak > 0 else "no forward bias"
    axes.plot(time_us, forward, color="tab:red", label=label)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_ylabel("forward (mV)")
    axes.legend(loc="best")
    return peak


# plots

def line_curve(data, out):
    _, (vin, vout) = read_real(data, 2)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(vin, vout, linewidth=1.2)
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("VOUT (V)")
    axes.grid(True, alpha=0.3)
    _save(figure, out)


def psrr_curve(data, out):
    frequency, (vin, vout) = read_complex(data, 2)
    if np.any(vout == 0):
        raise MeasureError(f"{data}: v(vout) is exactly zero at some frequency")
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.semilogx(frequency, 20 * np.log10(np.abs(vin / vout)), linewidth=1.2)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.grid(True, which="both", alpha=0.3)
    _save(figure, out)


def load_step(data, out):
    time, (vout, load) = read_real(data, 2)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    upper.plot(time * 1e6, vout, linewidth=1.0)
    upper.set_ylabel("VOUT (V)")
    lower.plot(time * 1e6, load * 1e3, linewidth=1.0, color="tab:red")
    lower.set_ylabel("load (mA)")
    lower.set_xlabel("time (us)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    _save(figure, out)


def line_well(data, out):
    time, (vin, vout, nw) = read_real(data, 3)
    time_us = time * 1e6
    forward = well_forward(vin, vout, nw)

    # VOUT moves by millivolts, so it is drawn against its starting value
    with plt.rc_context(STACKED_STYLE):
        figure, (supply, output, well) = plt.subplots(3, 1, sharex=True, figsize=FIGURE_SIZE)
        supply.plot(time_us, vin, label="VIN")
        supply.plot(time_us, nw, linestyle="--", label="NW")
        supply.set_ylabel("VIN, NW (V)")
        supply.legend(loc="upper right")
        output.plot(time_us, 1000 * (vout - vout[0]), color="tab:green",
                    label=f"VOUT - {vout[0]:.4f} V")
        output.set_ylabel("VOUT (mV)")
        output.legend(loc="best")
        peak = _forward_panel(well, time_us, forward)
        well.set_xlabel("time (us)")
        for axes in (supply, output, well):
            axes.grid(True, alpha=0.3)
        _save(figure, out)
    return {"well_forward_mv": peak}


def startup_well(data, out):
    time, (vin, vout, nw, source) = read_real(data, 4)
    time_us = time * 1e6
    forward = well_forward(vin, vout, nw)

    with plt.rc_context(STACKED_STYLE):
        figure, (supply, well, current) = plt.subplots(3, 1, sharex=True, figsize=FIGURE_SIZE)
        supply.plot(time_us, vin, label="VIN")
        supply.plot(time_us, nw, linestyle="--", label="NW")
        supply.plot(time_us, vout, color="tab:green", label="VOUT")
        supply.set_ylabel("voltage (V)")
        supply.legend(loc="lower center", ncol=3)
        peak = _forward_panel(well, time_us, forward)
        current.plot(time_us, -1000 * source, color="tab:purple")
        current.set_ylabel("input (mA)")
        current.set_xlabel("time (us)")
        for axes in (supply, well, current):
            axes.grid(True, alpha=0.3)
        _save(figure, out)
    return {"well_forward_mv": peak}


def psrr_model(data, out):
    frequency, feedforward, tied, transistors = read_psrr_model(data)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.semilogx(frequency, transistors, linewidth=1.2, label="transistors, extracted")
    axes.semilogx(frequency, feedforward, linewidth=1.2, linestyle="--", label="model, body feedforward")
    axes.semilogx(frequency, tied, linewidth=1.2, linestyle=":", label="model, NW tied to VIN")
    _psrr_axes(axes, PSRR_BAND_HZ)
    _save(figure, out)


def _psrr_axes(axes, band):
    axes.set_xlim(*band)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="best", fontsize=7)


def noise(data, out):
    frequency, density = read_noise(data)
    total = integrated_noise_uvrms(frequency, density)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.loglog(frequency, density, linewidth=1.2,
                label=f"{total:.2f} uVrms, 10 Hz to 100 kHz")
    axes.set_xlim(*NOISE_BAND_HZ)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VOUT noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    _save(figure, out)
    return {"noise_uvrms": total}


def psrr_injection(data, out):
    frequency, injected, plain = read_table(data, INJECTION_HEADER)
    _spans(data, frequency, INJECTION_BAND_HZ)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.semilogx(frequency, injected, linewidth=1.2, label="as drawn")
    axes.semilogx(frequency, plain, linewidth=1.2, linestyle="--", label="CC driven plate on VIN")
    _psrr_axes(axes, INJECTION_BAND_HZ)
    _save(figure, out)


PLOTS = {"line": line_curve, "psrr": psrr_curve, "step": load_step,
         "line_well": line_well, "startup_well": startup_well,
         "psrr_model": psrr_model, "noise": noise, "psrr_injection": psrr_injection}


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in PLOTS:
        print(f"usage: python3 -m ldo_tools.plot {{{'|'.join(PLOTS)}}} DATA OUT.png", file=sys.stderr)
        return 2
    kind, data, out = arguments
    try:
        figures = PLOTS[kind](data, out) or {}
    except (MeasureError, OSError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
