import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402

EXTRACTED = """* cell, extracted by Magic
.subckt cell A G B W VSS
X0 A G B W sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X1 B G A W sg13_hv_pmos ad=1.9p pd=10.38u as=1.5p ps=9.0u w=10u l=0.4u pre_layout=0
X2 A G G A sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=3u l=0.4u pre_layout=0
X3 A G B W sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=10u l=0.5u pre_layout=0
Cw0 A B 1.5e-13
.ends cell
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def parameters(fields):
    return dict(field.split("=") for field in fields[6:])


def test_parallel_fingers_merge():
    merged = devices(merge_fingers.merge(EXTRACTED.splitlines()))
    assert len(merged) == 3
    first = merged[0]
    assert first[1:5] == ["A", "G", "B", "W"]
    values = parameters(first)
    assert float(values["w"]) == pytest.approx(20e-6)
    assert values["ng"] == "2"
    # the second finger is drawn the other way round, so its as counts as ad
    assert float(values["ad"]) == pytest.approx(3.4e-12 + 1.5e-12)
    assert float(values["as"]) == pytest.approx(1.9e-12 + 1.9e-12)
    assert float(values["pd"]) == pytest.approx(20.68e-6 + 9.0e-6)
    assert values["pre_layout"] == "0"


def test_other_length_and_nets_stay_apart():
    merged = devices(merge_fingers.merge(EXTRACTED.splitlines()))
    assert [fields[1:4] for fields in merged[1:]] == [["A", "G", "G"], ["A", "G", "B"]]
    assert parameters(merged[2])["l"] == "0.5u"


def test_capacitors_kept():
    assert "Cw0 A B 1.5e-13" in merge_fingers.merge(EXTRACTED.splitlines())


def test_continuation_lines():
    folded = EXTRACTED.replace(" w=10u l=0.4u pre_layout=0\nX1", "\n+ w=10u l=0.4u pre_layout=0\nX1")
    assert devices(merge_fingers.merge(folded.splitlines())) == devices(merge_fingers.merge(EXTRACTED.splitlines()))


@pytest.mark.parametrize("broken", [
    EXTRACTED.replace("w=10u l=0.4u pre_layout=0\nX1", "l=0.4u pre_layout=0\nX1"),
    EXTRACTED.replace("ad=3.4p", "ad=3.4q"),
    EXTRACTED.replace(".ends cell\n", ""),
    EXTRACTED.replace("X1 B G A W sg13_hv_pmos ad=1.9p", "X1 B G A W sg13_hv_pmos ad"),
    EXTRACTED.replace("pre_layout=0\nX1", "pre_layout=1\nX1"),
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(broken.splitlines())


def test_command_fails_on_missing_input(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(tmp_path / "absent.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
