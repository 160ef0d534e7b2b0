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


# the model bench's figures, one column a corner

MODEL_LOG = ROOT / "tests" / "cases" / "datasheet_model_tt.log"


def test_model_table_reads_each_corner_in_order(tmp_path):
    other = tmp_path / "other.log"
    other.write_text(MODEL_LOG.read_text().replace("psrr_100k_db = 49.2785", "psrr_100k_db = 47.5"))
    lines = datasheet.model_figures([MODEL_LOG, other])
    first = dict((line[0], line[1:]) for line in lines)
    assert first["PSRR at 100 kHz, model (dB)"] == ("49.3", "47.5")
    assert first["share of the body feedforward (dB)"] == ("-0.005", "-0.005")
    assert first["output noise, 10 Hz to 100 kHz (uVrms)"][0] == "31.2"


def test_model_table_needs_every_figure(tmp_path):
    short = tmp_path / "short.log"
    short.write_text("".join(line + "\n" for line in MODEL_LOG.read_text().splitlines()
                             if not line.startswith("noise_uvrms")))
    with pytest.raises(SystemExit, match="noise_uvrms"):
        datasheet.model_figures([short])


def test_model_table_refuses_a_garbled_figure(tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text(MODEL_LOG.read_text().replace("agreement_db = 0.110675", "agreement_db = 0.11x"))
    with pytest.raises(SystemExit, match="agreement_db"):
        datasheet.model_figures([garbled])


def test_model_table_refuses_a_missing_run(tmp_path):
    with pytest.raises(SystemExit, match="did not run"):
        datasheet.model_figures([MODEL_LOG, tmp_path / "absent.log"])


# stretch rows come as notes in the report

SPECS = {"gain": {"figure": "ac.gain_db", "min": 50, "unit": "dB", "about": "gain"},
         "noise": {"figure": "model.noise_uvrms", "max": 60, "unit": "uVrms", "stretch": True, "about": "noise"},
         "psrr": {"figure": "model.psrr_db", "min": 50, "unit": "dB", "stretch": True, "about": "psrr"}}
TIMED = dict(SPECS, settle={"figure": "startup.settle_2pct_us", "unit": "us", "stretch": True, "about": "settle"})


def report_with(notes):
    return {"checks": {"spec": {"items": [{"name": "gain", "status": "pass", "text": "55 dB (at least 50) at tt"}],
                                "notes": notes}}}


def test_stretch_rows_join_the_table_with_their_status():
    report = report_with([
        "stretch row psrr, missed on the schematic: 47.7 dB (at least 50) at slow; 3 values from 47.7 to 49.3",
        "stretch row noise, met on the schematic: 37.1 uVrms (at most 60) at fast; 3 values from 27 to 37.1",
        "note that is no row"])
    lines = {line[0]: line for line in datasheet.table_rows(report, SPECS)}
    assert lines["psrr"][3:5] == ("47.7 dB", "slow")
    assert lines["psrr"][-1] == "stretch, not met"
    assert lines["noise"][-1] == "stretch, met"
    assert lines["noise"][5:7] == ("model", "model")
    assert lines["gain"][-1] == "met"


def test_printed_row_joins_the_table_with_no_limit():
    report = report_with([
        "stretch row psrr, missed on the schematic: 47.7 dB (at least 50) at slow",
        "stretch row noise, met on the schematic: 37.1 uVrms (at most 60) at fast",
        "stretch row settle, measured on the schematic: 99.33 us (no limit) at tt iload=0.01; 2 values from 88.7 to 99.33"])
    lines = {line[0]: line for line in datasheet.table_rows(report, TIMED)}
    assert lines["settle"][2:5] == ("none", "99.33 us", "tt iload=0.01")
    assert lines["settle"][-1] == "printed"


def test_printed_row_without_a_figure_stops_the_table():
    report = report_with(["stretch row psrr, missed on the schematic: 47.7 dB (at least 50) at slow",
                          "stretch row noise, met on the schematic: 37.1 uVrms (at most 60) at fast",
                          "stretch row settle, not measured: the bench printed no settle_2pct_us"])
    with pytest.raises(SystemExit, match="settle"):
        datasheet.table_rows(report, TIMED)


def test_stretch_row_without_a_figure_stops_the_table():
    report = report_with(["stretch row noise, met on the schematic: 37.1 uVrms (at most 60) at fast"])
    with pytest.raises(SystemExit, match="psrr"):
        datasheet.table_rows(report, SPECS)
