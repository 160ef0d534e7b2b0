import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def write(path, shapes):
    """GDS with one top cell; shapes are (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for spec, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def count(path):
    violations, _ = rules.measure(path)
    return violations


def n_active_at(distance):
    # substrate tie ending at x = 0, N+ active whose far edge is at x = distance
    return [(ACTIV, -1, 0, 0, 1), (PSD, -1.2, -0.2, 0.2, 1.2), (ACTIV, distance - 0.5, 0, distance, 1)]


@pytest.mark.parametrize("distance, expected", [(19.9, 0), (20.1, 1)])
def test_lu_b_reach(tmp_path, distance, expected):
    assert count(write(tmp_path / "lu.gds", n_active_at(distance)))["lu_b"] == expected


def test_lu_b_every_part(tmp_path):
    # a strip that starts near the tie and runs past 20 um is flagged
    shapes = [(ACTIV, -1, 0, 0, 1), (PSD, -1.2, -0.2, 0.2, 1.2), (ACTIV, 5, 0, 25, 1)]
    assert count(write(tmp_path / "lu.gds", shapes))["lu_b"] == 1


def test_lu_b_inside_well(tmp_path):
    shapes = n_active_at(30) + [(NWELL, 28, -2, 32, 3)]
    assert count(write(tmp_path / "lu.gds", shapes))["lu_b"] == 0


def test_lu_b_p_active_is_no_tie_inside_well(tmp_path):
    shapes = n_active_at(10) + [(NWELL, -3, -2, 1, 3)]
    assert count(write(tmp_path / "lu.gds", shapes))["lu_b"] == 1


def pair(layer, wide, space, run):
    # a wide line and a thin one below it, overlapping over run um
    return [(layer, 0, 0, 20, wide), (layer, 20 - run, -space - 0.2, 30, -space)]


@pytest.mark.parametrize("layer, space, wide, flagged", [
    (METAL1, 0.21, 0.31, 1), (METAL1, 0.22, 0.31, 0), (METAL1, 0.21, 0.29, 0),
    (METAL2, 0.23, 0.40, 1), (METAL2, 0.24, 0.40, 0), (METAL2, 0.23, 0.38, 0),
])
def test_wide_line_space(tmp_path, layer, space, wide, flagged):
    assert count(write(tmp_path / "m.gds", pair(layer, wide, space, 2.0)))["spacing"] == flagged


@pytest.mark.parametrize("run, flagged", [(0.9, 0), (1.1, 1)])
def test_wide_line_run(tmp_path, run, flagged):
    assert count(write(tmp_path / "m.gds", pair(METAL1, 0.5, 0.21, run)))["spacing"] == flagged


@pytest.mark.parametrize("space, flagged", [(0.59, 1), (0.61, 0)])
def test_very_wide_lines(tmp_path, space, flagged):
    shapes = [(METAL2, 0, 0, 12, 11), (METAL2, 0, 11 + space, 12, 22 + space)]
    assert count(write(tmp_path / "m.gds", shapes))["spacing"] == flagged


@pytest.mark.parametrize("space, run, flagged", [(4.9, 60, 1), (5.1, 60, 0), (4.9, 49, 0)])
def test_top_metal_two(tmp_path, space, run, flagged):
    shapes = [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 60 - run, 6 + space, 70, 12 + space)]
    assert count(write(tmp_path / "m.gds", shapes))["spacing"] == flagged


def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "rules.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_command_clean_and_dirty(tmp_path):
    clean = run_script(write(tmp_path / "clean.gds", n_active_at(10)))
    assert clean.returncode == 0
    assert "lu_b_violations = 0" in clean.stdout
    dirty = run_script(write(tmp_path / "dirty.gds", n_active_at(25)))
    assert dirty.returncode == 1
    assert "lu_b_violations = 1" in dirty.stdout


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "violations" not in result.stdout


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    result = run_script(garbled)
    assert result.returncode == 2


def test_empty_layout_fails(tmp_path):
    result = run_script(write(tmp_path / "empty.gds", [((63, 0), 0, 0, 1, 1)]))
    assert result.returncode == 2
