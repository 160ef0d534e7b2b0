import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, figures
from ldo_tools.measure import MeasureError
from ldo_tools.plot import (integrated_noise_uvrms, peak_forward_mv, read_noise, read_psrr_model,
                            well_forward)

PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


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
    assert out.read_bytes()[:8] == PNG_MAGIC
    assert out.stat().st_size < 60_000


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


# transients with the well

def ramp_with_well(path, well_offset, load=True):
    # VIN ramps up and down; VOUT follows at 1.2 V and stays up as VIN falls
    time = np.linspace(0, 300e-6, 601)
    vin = np.interp(time, [0, 100e-6, 200e-6, 300e-6], [0, 2.5, 2.5, 0])
    vout = np.minimum(1.2, np.maximum(vin - 0.2, 0))
    vout = np.where(time > 200e-6, np.maximum(vout, 0.8), vout)
    nw = np.maximum(vin, vout) + well_offset(time)
    source = -np.where(vout > 0, 10e-3, 0)
    vectors = [vin, vout, nw, source] if load else [vin, vout, nw]
    write_real(path, time, vectors)


@pytest.mark.parametrize("kind, load", [("line_well", False), ("startup_well", True)])
def test_well_above_the_supplies_reads_no_forward_bias(kind, load, tmp_path):
    data = tmp_path / "well.txt"
    ramp_with_well(data, lambda time: 0.05 + 0 * time, load)
    out = tmp_path / "well.png"
    result = plot(kind, data, out)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"well_forward_mv": 0.0}
    assert out.read_bytes()[:8] == PNG_MAGIC
    assert out.stat().st_size < 60_000


def below_at(moment, depth):
    return lambda time: np.where(np.abs(time - moment) < 1e-9, -depth, 0.01)


@pytest.mark.parametrize("kind, load", [("line_well", False), ("startup_well", True)])
@pytest.mark.parametrize("offset, forward_mv", [
    (below_at(50e-6, 0.037), 37.0),
    (below_at(280e-6, 0.012), 12.0),
], ids=["under_vin", "under_vout"])
def test_well_below_the_supplies_reads_its_forward_bias(kind, load, offset, forward_mv, tmp_path):
    data = tmp_path / "well.txt"
    ramp_with_well(data, offset, load)
    out = tmp_path / "well.png"
    result = plot(kind, data, out)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["well_forward_mv"] == pytest.approx(forward_mv, abs=1e-3)
    assert out.stat().st_size < 60_000


def test_forward_bias_is_taken_from_the_higher_supply():
    vin = np.array([2.5, 1.0, 0.5])
    vout = np.array([1.2, 1.2, 1.2])
    nw = np.array([2.49, 1.0, 1.19])
    assert well_forward(vin, vout, nw) == pytest.approx([10.0, 200.0, 10.0])
    assert peak_forward_mv(well_forward(vin, vout, nw)) == pytest.approx(200.0)
    assert peak_forward_mv(well_forward(vin, vout, np.maximum(vin, vout) + 0.3)) == 0.0


@pytest.mark.parametrize("kind, vectors", [("line_well", 2), ("startup_well", 3), ("line_well", 4)])
def test_well_plots_need_their_vectors(kind, vectors, tmp_path):
    data = tmp_path / "well.txt"
    time = np.linspace(0, 1e-6, 11)
    write_real(data, time, [np.full_like(time, 1.2)] * vectors)
    out = tmp_path / "well.png"
    result = plot(kind, data, out)
    assert result.returncode == 1
    assert "columns" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("kind", ["line_well", "startup_well"])
@pytest.mark.parametrize("content", ["", "0 1.6 0 1.2 0 1.6\n1e-9 1.6 1e-9 x 1e-9 1.6\n"])
def test_well_plots_refuse_garbled_data(kind, content, tmp_path):
    data = tmp_path / "well.txt"
    data.write_text(content)
    out = tmp_path / "well.png"
    result = plot(kind, data, out)
    assert result.returncode == 1
    assert not out.exists()


# model tables

def test_psrr_model_reads_four_columns():
    frequency, feedforward, tied, transistors = read_psrr_model(CASES / "plot_psrr_model.txt")
    assert frequency.size == 61
    assert frequency[0] == 10 and frequency[-1] == 1e7
    assert feedforward[30] == pytest.approx(65.94329)
    assert tied[30] == pytest.approx(39.96588)
    assert transistors[30] == pytest.approx(62.44329)


def test_psrr_model_plot(tmp_path):
    out = tmp_path / "psrr_model.png"
    result = plot("psrr_model", CASES / "plot_psrr_model.txt", out)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes()[:8] == PNG_MAGIC
    assert out.stat().st_size < 60_000


def test_white_noise_integrates_to_its_rms():
    frequency, density = read_noise(CASES / "plot_noise_white.txt")
    assert integrated_noise_uvrms(frequency, density) == pytest.approx(3.1621, abs=1e-3)
    assert integrated_noise_uvrms(frequency, 2 * density) == pytest.approx(6.3242, abs=2e-3)


def test_noise_outside_the_band_is_left_out():
    frequency = np.array([1.0, 5.0, 10.0, 1e3, 1e5, 2e5, 1e6])
    density = np.array([1000.0, 1000.0, 10.0, 10.0, 10.0, 1000.0, 1000.0])
    assert integrated_noise_uvrms(frequency, density) == pytest.approx(3.1621, abs=1e-3)

    # band edges between grid points
    frequency = np.logspace(np.log10(3), np.log10(3e5), 36)
    assert integrated_noise_uvrms(frequency, np.full_like(frequency, 10.0)) == pytest.approx(3.1621, abs=1e-3)


def test_noise_integral_needs_the_whole_band():
    frequency = np.logspace(1, 4, 13)
    with pytest.raises(MeasureError, match="does not span"):
        integrated_noise_uvrms(frequency, np.full_like(frequency, 10.0))


def test_noise_plot_prints_its_integral(tmp_path):
    out = tmp_path / "noise.png"
    result = plot("noise", CASES / "plot_noise_white.txt", out)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["noise_uvrms"] == pytest.approx(3.1621, abs=1e-3)
    assert out.read_bytes()[:8] == PNG_MAGIC
    assert out.stat().st_size < 60_000


@pytest.mark.parametrize("kind, case, says", [
    ("psrr_model", "plot_psrr_model_header.txt", "header"),
    ("psrr_model", "plot_psrr_model_column.txt", "columns"),
    ("psrr_model", "plot_psrr_model_short.txt", "does not span"),
    ("psrr_model", "plot_noise_white.txt", "header"),
    ("noise", "plot_noise_text.txt", "not a number"),
    ("noise", "plot_noise_nan.txt", "not finite"),
    ("noise", "plot_noise_empty.txt", "empty"),
    ("noise", "plot_noise_headerless.txt", "header"),
    ("noise", "plot_psrr_model.txt", "header"),
    ("noise", "plot_noise_missing.txt", "no such file"),
])
def test_model_plots_refuse_bad_tables(kind, case, says, tmp_path):
    out = tmp_path / "model.png"
    result = plot(kind, CASES / case, out)
    assert result.returncode == 1
    assert says in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("rows, says", [
    ([], "0 data rows"),
    (["10 1", "1e5 1"], None),
    (["1e5 1", "10 1"], "strictly rising"),
    (["0 1", "1e5 1"], "strictly rising"),
    (["10 1", "1e5 0"], "positive"),
])
def test_noise_reader_checks_rows(rows, says, tmp_path):
    data = tmp_path / "noise.txt"
    data.write_text("\n".join(["# frequency_hz density_nv_rthz", *rows]) + "\n")
    if says is None:
        frequency, density = read_noise(data)
        assert integrated_noise_uvrms(frequency, density) == pytest.approx(1e-3 * np.sqrt(99990), rel=1e-9)
    else:
        with pytest.raises(MeasureError, match=says):
            read_noise(data)
