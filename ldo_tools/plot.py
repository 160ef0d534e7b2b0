"""Small PNG plots from wrdata files for the datasheet.

    python3 -m ldo_tools.plot line DATA OUT.png   wrdata of v(vin) v(vout), DC sweep or ramp
    python3 -m ldo_tools.plot psrr DATA OUT.png   wrdata of v(vin) v(vout), AC with the source on VIN
    python3 -m ldo_tools.plot step DATA OUT.png   wrdata of v(vout) and the load current, transient
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .measure import MeasureError  # noqa: E402
from .wrdata import read_complex, read_real  # noqa: E402

FIGURE_SIZE = (4.0, 3.0)
DPI = 100


def _save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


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


PLOTS = {"line": line_curve, "psrr": psrr_curve, "step": load_step}


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in PLOTS:
        print(f"usage: python3 -m ldo_tools.plot {{{'|'.join(PLOTS)}}} DATA OUT.png", file=sys.stderr)
        return 2
    kind, data, out = arguments
    try:
        PLOTS[kind](data, out)
    except (MeasureError, OSError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
