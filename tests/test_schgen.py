import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import schgen  # noqa: E402

TYPED = sorted((ROOT / "cells" / "src").glob("*.py"))


# junction areas from the finger layout

def test_single_finger_takes_end_strips_both_sides():
    area_s, area_d, perim_s, perim_d = schgen.junctions(10, 1)
    assert area_s == pytest.approx(10 * 0.34e-12)
    assert area_d == pytest.approx(10 * 0.34e-12)
    assert perim_s == pytest.approx(2 * (10 + 0.34) * 1e-6)


def test_even_fingers_put_sources_outside():
    area_s, area_d, _, _ = schgen.junctions(10, 2)
    # two outer source strips, one shared drain strip, 5 um fingers
    assert area_s == pytest.approx(5 * 2 * 0.34e-12)
    assert area_d == pytest.approx(5 * 0.38e-12)
    assert area_s > area_d


def test_many_fingers_share_strips():
    area_s, area_d, _, _ = schgen.junctions(1500, 150)
    # 76 source strips (2 ends, 74 shared) and 75 shared drain strips of 10 um
    assert area_s == pytest.approx(10 * (2 * 0.34 + 74 * 0.38) * 1e-12)
    assert area_d == pytest.approx(10 * 75 * 0.38e-12)


# the divider is the only typed-out schematic

def test_only_the_divider_is_typed_out():
    assert [path.stem for path in TYPED] == ["ldo_divider"]


@pytest.mark.parametrize("source", TYPED, ids=lambda path: path.stem)
def test_schematic_matches_its_description(source, tmp_path):
    output = tmp_path / f"{source.stem}.sch"
    subprocess.run([sys.executable, str(ROOT / "tools" / "schgen.py"), str(source), str(output)], check=True)
    committed = ROOT / "cells" / f"{source.stem}.sch"
    assert committed.read_text() == output.read_text(), f"run make schematics for {source.stem}"


def test_divider_units_are_separate_instances():
    description = schgen.load(ROOT / "cells" / "src" / "ldo_divider.py")
    units = [device for device in description["DEVICES"] if device["symbol"].endswith("rppd.sym")]
    assert len(units) == 182
    assert all(device["attrs"]["m"] == "1" for device in units)


def test_unknown_symbol_fails():
    with pytest.raises(SystemExit):
        schgen.symbol_pins("sg13g2_pr/nokit_device.sym")
