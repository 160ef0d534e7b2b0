import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402


def make(root, name, mtime):
    path = root / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (mtime, mtime))
    return path


def test_report_newer_than_sources_is_fresh(tmp_path):
    make(tmp_path, "cells/ldo_ea.sch", 1000)
    report = make(tmp_path, "build/report.json", 2000)
    assert datasheet.newer_sources(report, ["cells/*.sch"], root=tmp_path) == []


def test_source_changed_after_report_is_named(tmp_path):
    make(tmp_path, "cells/ldo_ea.sch", 1000)
    make(tmp_path, "layout/ldo_ea.tcl", 3000)
    report = make(tmp_path, "build/report.json", 2000)
    assert datasheet.newer_sources(report, ["cells/*.sch", "layout/*.tcl"], root=tmp_path) == ["layout/ldo_ea.tcl"]


def test_stale_report_stops_the_datasheet(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    make(tmp_path, "benches/iq.sp", 3000)
    report = make(tmp_path, "build/report.json", 2000)
    with pytest.raises(SystemExit, match="older than benches/iq.sp"):
        datasheet.fresh(report, ["benches/*.sp"], "signoff run signoff/ldo.toml")
