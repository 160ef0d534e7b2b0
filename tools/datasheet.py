#!/usr/bin/env python3
"""Types the results table of the last sign-off run into README.md and doc/datasheet.rst."""

import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.ngspice import SimulationError, one, printed  # noqa: E402

REPORT = ROOT / "build/signoff/ldo/report.json"
CONFIGS = [ROOT / "signoff/ldo.limits.toml", ROOT / "signoff/ldo.toml"]
RUN = "signoff run signoff/ldo.toml"
DRAWN = ["ldo_ea", "ldo_bff", "ldo_pass"]
ITEM = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^(\s]+))? \((?P<bound>at (?:least|most) [^)]+|no limit)\) at (?P<where>[^;]+)")


# What each run reads; a report older than any of these describes another design.
REGULATOR_SOURCES = ["cells/*.sch", "cells/src/*.py", "model/**/*.py", "model/**/*.sp", "layout/*.tcl", "layout/lib/*.tcl", "spice/*.spice", "benches/*.sp",
                     "benches/include/*.sp", "signoff/ldo.toml", "signoff/ldo.limits.toml", "rtl/*.sv"]


def cell_sources(cell):
    return [f"cells/{cell}.sch", f"layout/{cell}.tcl", "layout/lib/*.tcl", "benches/*.sp",
            f"signoff/{cell}.toml", f"signoff/{cell}.limits.toml"]


def newer_sources(report, patterns, root=None):
    """Sources changed after the report was written, so its figures are stale."""
    root = root or ROOT
    written = report.stat().st_mtime
    return sorted(str(path.relative_to(root)) for pattern in patterns for path in root.glob(pattern)
                  if path.stat().st_mtime > written)


def fresh(report, patterns, run):
    newer = newer_sources(report, patterns)
    if newer:
        raise SystemExit(f"datasheet: {report.relative_to(ROOT)} is older than {', '.join(newer[:3])}; "
                         f"run `{run}` again")


def rows():
    found = {}
    for path in CONFIGS:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            found[row["name"]] = row
    return found


STRETCH = re.compile(r"^stretch row (?P<name>\S+), (?P<status>met|missed|measured)(?: on the \w+)?: (?P<text>.+)$")


def stretch_items(report, specs):
    """Stretch rows, which the report prints as notes, in the form of its items."""
    found = {}
    for note in report["checks"]["spec"].get("notes", []):
        match = STRETCH.match(note)
        if match:
            found[match["name"]] = {"name": match["name"], "text": match["text"],
                                    "status": {"met": "pass", "missed": "fail"}.get(match["status"], "printed")}
    missing = [name for name, row in specs.items() if row.get("stretch") and name not in found]
    if missing:
        raise SystemExit(f"datasheet: the report prints no figure for stretch row {', '.join(missing)}")
    return list(found.values())


def table_rows(report, specs):
    items = report["checks"]["spec"]["items"]
    if not items:
        raise SystemExit("datasheet: the report has no spec items")
    items = items + stretch_items(report, specs)
    lines = []
    for item in items:
        row = specs.get(item["name"])
        if row is None:
            raise SystemExit(f"datasheet: row {item['name']} is in the report but not in the configuration")
        match = ITEM.match(item["text"])
        if match:
            today = f"{float(match['value']):.4g} {match['unit'] or ''}".strip()
            where = match["where"].strip()
        else:
            today, where = item["text"], ""
        limit = " and ".join(f"{word} {row[key]:g} {row.get('unit', '')}".strip()
                             for key, word in (("min", "at least"), ("max", "at most")) if key in row) or "none"
        status = {"pass": "met", "fail": "open" if item.get("pending") else "missed"}.get(item["status"], item["status"])
        if row.get("stretch"):
            status = "printed" if item["status"] == "printed" else "stretch, " + ("met" if item["status"] == "pass" else "not met")
        bench = row["figure"].split(".")[0]
        lines.append((item["name"], row.get("about", ""), limit, today, where, SOURCES.get(bench, "extracted core"),
                      bench, status))
    return lines


# where a bench's figures come from; every other bench simulates the whole
# regulator with the drawn cells extracted
SOURCES = {"model": "model", "logic": "RTL", "reset": "RTL", "flow": "flow",
           "sink": "schematic", "window": "schematic"}
HEADINGS = ("row", "what", "limit", "worst today", "where", "source", "bench", "status")
CELL_HEADINGS = ("cell", "area", "wiring", "drc", "lvs", "its row", "verdict")


def drawn_cells():
    """Area, wiring capacitance, DRC, LVS and row figure of each drawn cell's own run."""
    lines = []
    for cell in DRAWN:
        path = ROOT / f"build/signoff/{cell}/report.json"
        if not path.exists():
            raise SystemExit(f"datasheet: no {path.relative_to(ROOT)}; run `signoff run signoff/{cell}.toml` first")
        fresh(path, cell_sources(cell), f"signoff run signoff/{cell}.toml")
        report = json.loads(path.read_text())
        figures, checks = report["figures"], report["checks"]
        rows = [f"{item['name']}: {item['text'].split(' (')[0]}" for item in checks["spec"]["items"]
                if item["name"] != "corners"]
        lines.append((cell, f"{figures[cell + '.area_um2']:.0f} um2", f"{figures[cell + '.wiring_fF']:.0f} fF",
                      checks["drc"]["status"], checks["lvs"]["status"], "; ".join(rows), report["verdict"]))
    total = sum(float(line[1].split()[0]) for line in lines)
    lines.append(("total", f"{total:.0f} um2", "", "", "", "", ""))
    return lines


def markdown(lines, headings=HEADINGS):
    out = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    out += ["| " + " | ".join(cells) + " |" for cells in lines]
    return "\n".join(out)


def rst(lines, headings=HEADINGS):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [headings, *lines]:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out)


def sources():
    """Which cells the regulator run simulates extracted, which on the schematic."""
    config = tomllib.loads((ROOT / "signoff/ldo.toml").read_text())
    cells = config["library"]["cells"]
    extracted = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    schematic = [cell for cell in cells if cell not in extracted]
    if not extracted:
        return "Every figure is from the schematic."
    return (f"{', '.join(extracted)} are simulated from their layouts' extraction (capacitance only, parallel "
            f"fingers merged) and {', '.join(schematic)} from the schematic. The model takes its parameters from "
            f"the same cells at the same corner.")


# the model bench's own figures, beyond those that rows judge
MODEL_CORNERS = ("tt", "slow", "fast")
MODEL_FIGURES = [
    ("PSRR at 100 kHz, model", "psrr_100k_db", "dB", 1),
    ("PSRR at 100 kHz, transistors", "transistor_psrr_100k_db", "dB", 1),
    ("model against transistors", "agreement_db", "dB", 2),
    ("share of the body feedforward", "feedforward_share_db", "dB", 3),
    ("well per volt on VIN at 100 kHz (k)", "well_k_100k", "", 4),
    ("path: VIN into VREF_SS", "share_reference_db", "dB", 1),
    ("path: VIN into FB", "share_feedback_db", "dB", 1),
    ("path: gate against VIN through the mirror", "share_mirror_db", "dB", 1),
    ("path: amplifier's own supply", "share_amplifier_db", "dB", 1),
    ("path: gds", "share_gds_db", "dB", 1),
    ("path: gmb with the injection", "share_well_db", "dB", 1),
    ("output noise, 10 Hz to 100 kHz", "noise_uvrms", "uVrms", 1),
    ("of it, the soft start", "noise_softstart_uvrms", "uVrms", 1),
    ("of it, the amplifier", "noise_amplifier_uvrms", "uVrms", 1),
    ("of it, the divider", "noise_divider_uvrms", "uVrms", 1),
    ("of it, the well", "noise_well_uvrms", "uVrms", 2),
    ("nominal output", "vout_v", "V", 4),
    ("output spread from offset and divider mismatch, sigma", "vout_sigma_mv", "mV", 2),
    ("line regulation, 1.6 to 3.3 V", "line_reg_mv", "mV", 2),
    ("load regulation, 0.1 to 10 mA", "load_reg_mv", "mV", 2),
    ("phase margin, ESR 10 mOhm", "phase_margin_esr_10m_deg", "deg", 1),
    ("phase margin, ESR 100 mOhm", "phase_margin_esr_100m_deg", "deg", 1),
]
MODEL_HEADINGS = ("figure", *MODEL_CORNERS)


def model_figures(logs):
    """One column of MODEL_FIGURES for each corner's command.log of the model bench."""
    columns = []
    for log in logs:
        if not log.exists():
            raise SystemExit(f"datasheet: no {log}; the model bench did not run at this corner")
        try:
            values = printed(log.read_text(errors="replace").splitlines(), log.name)
            columns.append([one(values, name, str(log)) for _, name, _, _ in MODEL_FIGURES])
        except SimulationError as error:
            raise SystemExit(f"datasheet: {error}") from None
    lines = []
    for index, (label, _, unit, digits) in enumerate(MODEL_FIGURES):
        lines.append((f"{label} ({unit})" if unit else label, *(f"{column[index]:.{digits}f}" for column in columns)))
    return lines


def replace(path, begin, end, body):
    text = path.read_text()
    if begin not in text or end not in text:
        raise SystemExit(f"datasheet: {path.name} has no {begin!r} ... {end!r} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + begin + "\n" + body + "\n" + end + tail)


def main():
    if not REPORT.exists():
        raise SystemExit(f"datasheet: no {REPORT.relative_to(ROOT)}; run `{RUN}` first")
    fresh(REPORT, REGULATOR_SOURCES, RUN)
    report = json.loads(REPORT.read_text())
    lines = table_rows(report, rows())
    cells = drawn_cells()
    logs = [REPORT.parent / "spec" / "model" / corner / "command.log" for corner in MODEL_CORNERS]
    model_lines = model_figures(logs)
    note = f"Typed out by tools/datasheet.py from `{RUN}` (verdict {report['verdict']}). {sources()}"
    cell_note = ("The drawn cells, each from its own `signoff run signoff/CELL.toml` on the layout "
                 "(DRC, LVS, extraction and its one row):")
    replace(ROOT / "README.md", "<!-- results begin -->", "<!-- results end -->",
            note + "\n\n" + markdown(lines) + "\n\n" + cell_note + "\n\n" + markdown(cells, CELL_HEADINGS))
    replace(ROOT / "doc/datasheet.rst", ".. results begin", ".. results end",
            "\n" + note.replace("`", "``") + "\n\n" + rst(lines) + "\n\n" + cell_note.replace("`", "``") + "\n\n"
            + rst(cells, CELL_HEADINGS) + "\n")
    model_note = (f"Typed out by tools/datasheet.py from the model bench's runs in ``{RUN}``, at each corner's "
                  "own input with 10 mA and 10 mOhm of ESR. A path's share is its current into VOUT against the "
                  "sum of all paths, before the loop.")
    replace(ROOT / "doc/datasheet.rst", ".. model begin", ".. model end",
            "\n" + model_note + "\n\n" + rst(model_lines, MODEL_HEADINGS) + "\n")


if __name__ == "__main__":
    sys.exit(main())
