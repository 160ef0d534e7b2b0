import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, figures, run_post
from ldo_tools.measure import phase_margin
from test_measure import probe_runs

PROBE_FREQUENCY = np.logspace(1, 9, 161)


def write_tone(path, vout_amplitude):
    t = np.linspace(0, 100e-6, 2001)
    vin = 2.5 + 20e-3 * np.sin(2 * np.pi * 100e3 * t)
    vout = 1.2 + vout_amplitude * np.sin(2 * np.pi * 100e3 * t - 1.0)
    with path.open("w") as handle:
        for row in zip(t, vin, t, vout):
            handle.write(" " + "  ".join(f"{value:.8e}" for value in row) + " \n")


def write_probe(path):
    runs, _ = probe_runs(PROBE_FREQUENCY)
    with path.open("w") as handle:
        for k, f in enumerate(PROBE_FREQUENCY):
            fields = []
            for vector in runs:
                fields += [f, vector[k].real, vector[k].imag]
            handle.write(" " + "  ".join(f"{value:.8e}" for value in fields) + " \n")


# good input

def test_post_psrr_prints_the_rejection(tmp_path):
    write_tone(tmp_path / "psrr_tone.txt", 0.2e-3)
    result = run_post("ldo_tools.post_psrr", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["tone_100k_db"] == pytest.approx(40.0, abs=0.05)


def test_post_loop_prints_margin_and_crossover(tmp_path):
    write_probe(tmp_path / "loop_tian.txt")
    result = run_post("ldo_tools.post_loop", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"pm_deg", "ugf_hz"}
    _, loop_gain = probe_runs(PROBE_FREQUENCY)
    crossover, margin = phase_margin(PROBE_FREQUENCY, loop_gain)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.01)
    assert values["ugf_hz"] == pytest.approx(crossover, rel=1e-4)


# missing or bad input

@pytest.mark.parametrize("module", ["ldo_tools.post_psrr", "ldo_tools.post_loop"])
def test_missing_file_fails(module, tmp_path):
    result = run_post(module, tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("module, case, target, message", [
    ("ldo_tools.post_psrr", "psrr_tone_truncated.txt", "psrr_tone.txt", "columns"),
    ("ldo_tools.post_psrr", "psrr_tone_garbled.txt", "psrr_tone.txt", "not a number"),
    ("ldo_tools.post_psrr", "psrr_tone_header.txt", "psrr_tone.txt", "columns"),
    ("ldo_tools.post_loop", "loop_tian_truncated.txt", "loop_tian.txt", "columns"),
    ("ldo_tools.post_loop", "loop_tian_garbled.txt", "loop_tian.txt", "not finite"),
])
def test_bad_file_fails(module, case, target, message, tmp_path):
    shutil.copy(CASES / case, tmp_path / target)
    result = run_post(module, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_empty_file_fails(tmp_path):
    (tmp_path / "loop_tian.txt").write_text("")
    result = run_post("ldo_tools.post_loop", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_swapped_columns_read_negative(tmp_path):
    write_tone(tmp_path / "psrr_tone.txt", 0.2e-3)
    table = np.loadtxt(tmp_path / "psrr_tone.txt")[:, [0, 3, 2, 1]]
    np.savetxt(tmp_path / "psrr_tone.txt", table, fmt="%.8e")
    result = run_post("ldo_tools.post_psrr", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["tone_100k_db"] == pytest.approx(-40.0, abs=0.05)


def test_no_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "ldo_tools.post_psrr"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
