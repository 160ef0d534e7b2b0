import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import schgen  # noqa: E402

SOURCES = sorted((ROOT / "cells" / "src").glob("*.py"))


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


# committed schematics are the generator's output

@pytest.mark.parametrize("source", SOURCES, ids=lambda path: path.stem)
def test_schematic_matches_its_description(source, tmp_path):
    output = tmp_path / f"{source.stem}.sch"
    subprocess.run([sys.executable, str(ROOT / "tools" / "schgen.py"), str(source), str(output)], check=True)
    committed = ROOT / "cells" / f"{source.stem}.sch"
    assert committed.read_text() == output.read_text(), f"run make schematics for {source.stem}"


def test_every_device_has_a_size_reason():
    for source in SOURCES:
        description = schgen.load(source)
        for device in description["DEVICES"]:
            if device["symbol"].endswith("cap_cpara.sym") or source.stem == "ldo_divider":
                continue
            assert device.get("note"), f"{source.stem}: {device['name']} has no size reason"


def test_unknown_symbol_fails():
    with pytest.raises(SystemExit):
        schgen.symbol_pins("sg13g2_pr/nokit_device.sym")
