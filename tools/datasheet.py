#!/usr/bin/env python3
"""Types the results table of the last sign-off run into README.md and doc/datasheet.rst."""

import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "build/signoff/ldo/report.json"
CONFIGS = [ROOT / "signoff/ldo.limits.toml", ROOT / "signoff/ldo.toml"]
RUN = "signoff run signoff/ldo.toml"
ITEM = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^(\s]+))? \((?P<bound>at (?:least|most) [^)]+)\) at (?P<where>[^;]+)")


def rows():
    found = {}
    for path in CONFIGS:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            found[row["name"]] = row
    return found


def table_rows(report, specs):
    items = report["checks"]["spec"]["items"]
    if not items:
        raise SystemExit("datasheet: the report has no spec items")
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
                             for key, word in (("min", "at least"), ("max", "at most")) if key in row)
        status = {"pass": "met", "fail": "open" if item.get("pending") else "missed"}.get(item["status"], item["status"])
        if row.get("stretch"):
            status = "stretch, " + status
        lines.append((item["name"], row.get("about", ""), limit, today, where, status))
    return lines


def markdown(lines):
    out = ["| row | what | limit | worst today | where | status |", "|---|---|---|---|---|---|"]
    out += ["| " + " | ".join(cells) + " |" for cells in lines]
    return "\n".join(out)


def rst(lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [("row", "what", "limit", "worst today", "where", "status"), *lines]:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out)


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
    report = json.loads(REPORT.read_text())
    lines = table_rows(report, rows())
    note = (f"Typed out by tools/datasheet.py from `{RUN}` (verdict {report['verdict']}). "
            "Every figure is from the schematic: no block is drawn and no model is built yet.")
    replace(ROOT / "README.md", "<!-- results begin -->", "<!-- results end -->", note + "\n\n" + markdown(lines))
    replace(ROOT / "doc/datasheet.rst", ".. results begin", ".. results end", "\n" + note.replace("`", "``") + "\n\n" + rst(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
