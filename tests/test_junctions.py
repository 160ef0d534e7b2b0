import math
import re
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "tools"))
from schgen import junctions  # noqa: E402

SCHEMATICS = sorted((ROOT / "cells").glob("*.sch"))

# xschem writes an instance's attributes on one line or, from the editor, one per line
INSTANCE = re.compile(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{((?:[^{}\\]|\\.)*)\}", re.M)
ATTRIBUTE = re.compile(r'(\w+)=("(?:[^"\\]|\\.)*"|[^\s"]+)')
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip('"').lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1)


def instances(path):
    for match in INSTANCE.finditer(path.read_text()):
        yield match[1], dict(ATTRIBUTE.findall(match[2]))


def junction_problems(path):
    problems = []
    for symbol, attrs in instances(path):
        if not re.search(r"sg13_(hv|lv)_(n|p)mos\.sym$", symbol):
            continue
        name = attrs.get("name", "?")
        missing = [key for key in ("w", "ng", "as", "ad", "ps", "pd") if key not in attrs]
        if missing:
            problems.append(f"{name}: no {', '.join(missing)}")
            continue
        expected = junctions(number(attrs["w"]) * 1e6, int(attrs["ng"]))
        for key, value in zip(("as", "ad", "ps", "pd"), expected):
            # relative only: areas are near 1e-12, and values carry four digits
            if not math.isclose(number(attrs[key]), value, rel_tol=1e-3):
                problems.append(f"{name}: {key}={attrs[key]}, the finger rule gives {value:.4g}")
    return problems


def multiplied(path):
    return [attrs.get("name", "?") for _, attrs in instances(path) if "m" in attrs and number(attrs["m"]) != 1]


@pytest.mark.parametrize("path", SCHEMATICS, ids=lambda path: path.stem)
def test_every_mos_carries_its_junctions(path):
    assert junction_problems(path) == []


@pytest.mark.parametrize("path", SCHEMATICS, ids=lambda path: path.stem)
def test_no_instance_is_multiplied(path):
    assert multiplied(path) == []


@pytest.mark.parametrize("path", SCHEMATICS, ids=lambda path: path.stem)
def test_every_instance_is_read(path):
    text = path.read_text()
    assert len(list(instances(path))) == len(re.findall(r"^C \{", text, re.M))


def test_schematics_hold_transistors():
    total = sum(1 for path in SCHEMATICS for symbol, _ in instances(path) if "mos.sym" in symbol)
    assert total > 100


# our own inputs

def test_right_junctions_pass_in_both_attribute_layouts():
    assert junction_problems(CASES / "schematic_right.sch") == []
    assert multiplied(CASES / "schematic_right.sch") == []


def test_missing_junction_area_fails():
    assert junction_problems(CASES / "schematic_missing_junction.sch") == ["MN1: no pd"]


def test_wrong_junction_area_fails():
    problems = junction_problems(CASES / "schematic_wrong_junction.sch")
    assert len(problems) == 1 and problems[0].startswith("MP1: as=")


def test_multiplied_instance_fails():
    assert multiplied(CASES / "schematic_multiplied.sch") == ["MN2"]
