import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT


def write_real(path, scale, vectors):
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")


def write_complex(path, frequency, vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")


def synthetic(kind, path):
    if kind == "line":
        vin = np.linspace(0, 3.3, 331)
        vout = np.minimum(1.2, np.maximum(vin - 0.15, 0))
        write_real(path, vin, [vin, vout])
    elif kind == "psrr":
        frequency = np.logspace(1, 8, 141)
        vout = 1e-3 * (1 + 1j * frequency / 1e5) / (1 + 1j * frequency / 1e7)
        write_complex(path, frequency, [np.ones_like(vout), vout])
    else:
        time = np.linspace(0, 200e-6, 2001)
        load = np.where(time < 50e-6, 0.1e-3, 10e-3)
        vout = 1.2 - np.where(time < 50e-6, 0, 30e-3 * np.exp(-(time - 50e-6) / 5e-6))
        write_real(path, time, [vout, load])


def plot(*arguments):
    return subprocess.run([sys.executable, "-m", "ldo_tools.plot", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("kind", ["line", "psrr", "step"])
def test_plot_writes_a_small_png(kind, tmp_path):
    data = tmp_path / f"{kind}.txt"
    synthetic(kind, data)
    out = tmp_path / f"{kind}.png"
    result = plot(kind, data, out)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 100_000


@pytest.mark.parametrize("arguments", [
    ("line", "missing.txt", "out.png"),
    ("step", CASES / "psrr_tone_garbled.txt", "out.png"),
    ("psrr", CASES / "psrr_tone_truncated.txt", "out.png"),
    ("bode", CASES / "psrr_tone_truncated.txt", "out.png"),
])
def test_plot_fails_on_bad_input(arguments, tmp_path):
    kind, data, name = arguments
    out = tmp_path / name
    result = plot(kind, data, out)
    assert result.returncode != 0
    assert not out.exists()
