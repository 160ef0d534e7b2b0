"""Table of the model's PSRR over line and load at each corner, from the model bench's runs.

Usage: python3 -m model.sweep OUT_FOLDER doc/psrr_sweep.rst

OUT_FOLDER holds one folder per corner, each written by
signoff sim signoff/ldo.toml model --corner CORNER --at vdd=... --at iload=... --out OUT_FOLDER/CORNER.
"""

import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "slow", "fast")
INPUTS = (1.6, 2.5, 3.3)
LOADS = (1e-4, 1e-3, 1e-2)
COLUMNS = ("frequency_hz", "psrr_db", "psrr_no_feedforward_db", "transistor_db")
SHOWN_HZ = (1e3, 100e3, 1e6)
COMMAND = "make psrr-sweep"
RUN_NAME = re.compile(r"^(?P<corner>[a-z]+)_iload_(?P<iload>[0-9.e+-]+)_vdd_(?P<vdd>[0-9.]+)$")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


def read_curve(path):
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[1:] != list(COLUMNS):
        raise ValueError(f"{path}: header is not '# {' '.join(COLUMNS)}'")
    table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    if table.ndim != 2 or table.shape[1] != len(COLUMNS) or len(table) < 2 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: rows are not four finite numbers")
    return table


def read_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def failure(folder):
    """The reason a run left no curve, from its command log."""
    log = folder / "command.log"
    if not log.is_file():
        return "no command log"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    reasons = [line for line in lines if line.startswith("model:")]
    return reasons[-1] if reasons else (lines[-1] if lines else "empty command log")


def collect(out):
    rows = []
    for corner in CORNERS:
        runs = {}
        spec = out / corner / "spec" / "model"
        for folder in sorted(spec.glob("*")) if spec.is_dir() else []:
            match = RUN_NAME.match(folder.name)
            if match and match.group("corner") == corner:
                runs[(float(match.group("vdd")), float(match.group("iload")))] = folder
        for vin in INPUTS:
            for load in LOADS:
                row = {"corner": corner, "vin": vin, "load": load}
                folder = runs.get((vin, load))
                if folder is None:
                    row["status"] = "not run"
                elif not (folder / "psrr_model.txt").is_file():
                    row["status"] = f"failed: {failure(folder)}"
                else:
                    try:
                        table = read_curve(folder / "psrr_model.txt")
                        figures = read_figures(folder / "command.log")
                    except ValueError as error:
                        row["status"] = f"failed: {error}"
                    else:
                        row.update(curve_figures(table, figures))
                rows.append(row)
    return rows


def curve_figures(table, figures):
    frequency, model, _, transistor = table.T
    result = {}
    for point in SHOWN_HZ:
        result[point] = (float(np.interp(np.log(point), np.log(frequency), model)),
                         float(np.interp(np.log(point), np.log(frequency), transistor)))
    result["worst"] = float(np.max(np.abs(model - transistor)))
    transient = figures.get("regulator_op_by_transient")
    if transient is None:
        result["status"] = "failed: no regulator_op_by_transient line"
    elif transient:
        result["status"] = "ok, regulator operating point by transient"
    else:
        result["status"] = "ok"
    return result


def table_rst(rows):
    header = ["corner", "VIN (V)", "load (mA)"]
    for point in SHOWN_HZ:
        label = f"{point / 1e3:g} kHz" if point < 1e6 else f"{point / 1e6:g} MHz"
        header += [f"model {label} (dB)", f"transistors {label} (dB)"]
    header += ["worst difference (dB)", "status"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - " + header[0]] + [f"     - {cell}" for cell in header[1:]]
    for row in rows:
        cells = [row["corner"], f"{row['vin']:g}", f"{1e3 * row['load']:g}"]
        for point in SHOWN_HZ:
            if point in row:
                cells += [f"{row[point][0]:.1f}", f"{row[point][1]:.1f}"]
            else:
                cells += ["", ""]
        cells += [f"{row['worst']:.2f}" if "worst" in row else "", row["status"]]
        lines += ["   * - " + cells[0]] + [f"     - {cell}" for cell in cells[1:]]
    return lines


def document(rows, wall):
    failed = [row for row in rows if not row["status"].startswith("ok")]
    transient = [row for row in rows if row["status"].startswith("ok, ")]
    text = [
        f".. Typed out by ``{COMMAND}`` (python3 -m model.sweep); do not edit.",
        "",
        "PSRR over line and load",
        "=======================",
        "",
        "The model bench runs at each corner with the input at 1.6, 2.5 and 3.3 V and",
        "the load at 0.1, 1 and 10 mA, 10 mOhm of ESR, and sets the model's PSRR beside",
        "the whole regulator's AC at the same point, with ldo_ea, ldo_pass and ldo_bff",
        "extracted. The worst difference is taken over 10 Hz to 10 MHz.",
        "",
    ]
    text += table_rst(rows)
    text += [""]
    if failed:
        text += [f"{len(failed)} of {len(rows)} points failed or did not run, as the status column says."]
    else:
        text += [f"Every one of the {len(rows)} points ran."]
    if transient:
        text += [f"At {len(transient)} of them Newton did not converge on the regulator's operating point,",
                 "and the fixture's transient fallback found it, as the status column says."]
    else:
        text += ["The regulator's operating point converged by Newton at every point."]
    if wall:
        text += ["", f"The sweep took {wall} of wall time."]
    return "\n".join(text) + "\n"


def main(arguments):
    if len(arguments) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    out, target = Path(arguments[0]), Path(arguments[1])
    wall = arguments[2] if len(arguments) == 3 else ""
    rows = collect(out)
    target.write_text(document(rows, wall))
    failed = sum(not row["status"].startswith("ok") for row in rows)
    print(f"{target}: {len(rows)} points, {failed} failed or not run")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
