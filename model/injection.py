"""The regulator's PSRR as drawn and with the well injection disabled, at one corner.

The injection is disabled on a copy of the psrr bench's run: in the ldo_bff
subcircuit that the run simulates, the coupling capacitors' driven plate is
moved onto VIN, so NW sees the same capacitance but no injected current.
"""

import re
import shutil
import sys
from pathlib import Path

import numpy as np

from ldo_tools.measure import MeasureError
from ldo_tools.wrdata import read_complex

from . import ngspice
from .ngspice import SimulationError

COUPLING_PREFIX = "XCC"
WELL = "NW"
INPUT = "VIN"
AT_FREQUENCY = 100e3
AC_FILE = "psrr_ac.txt"
SIZE = re.compile(r"^(-?[0-9.]+(?:e-?[0-9]+)?)(u|n|p|m)?$", re.IGNORECASE)
SCALE = {None: 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def number(text):
    match = SIZE.match(text)
    if not match:
        raise SimulationError(f"unreadable size {text!r}")
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def capacitor(line):
    """Instance, its two plates and its area in m2, or None for any other line."""
    fields = line.split()
    if len(fields) < 4 or not fields[0].upper().startswith("X") or fields[3].lower() != "cap_cmim":
        return None
    sizes = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
    if "w" not in sizes or "l" not in sizes:
        raise SimulationError(f"cap_cmim without w and l: {line.strip()!r}")
    multiplier = number(sizes.get("m", "1"))
    return fields[0], fields[1], fields[2], number(sizes["w"]) * number(sizes["l"]) * multiplier


def subcircuit(lines, name):
    """First and last line index of .subckt name ... .ends."""
    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name.lower()]), None)
    if start is None:
        raise SimulationError(f"no .subckt {name}")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise SimulationError(f".subckt {name} has no .ends")
    return start, end


def driven_plate(schematic):
    """The coupling capacitors' plate away from the well, and their total area, from the
    schematic's netlist of ldo_bff."""
    found = [capacitor(line) for line in schematic.splitlines()]
    coupling = [part for part in found if part and part[0].upper().startswith(COUPLING_PREFIX)]
    if not coupling:
        raise SimulationError(f"ldo_bff has no {COUPLING_PREFIX}* cap_cmim, so the injection cannot be found")
    plates = set()
    for name, plus, minus, _ in coupling:
        if WELL not in (plus.upper(), minus.upper()):
            raise SimulationError(f"{name} does not reach {WELL}")
        plates.add(minus.upper() if plus.upper() == WELL else plus.upper())
    if len(plates) != 1 or INPUT in plates:
        raise SimulationError(f"coupling capacitors driven from {sorted(plates)}, expected one node other than {INPUT}")
    return plates.pop(), sum(part[3] for part in coupling)


def disable_injection(cells, plate, area):
    """cells with every cap_cmim of ldo_bff between plate and NW moved onto VIN.

    The moved area must match the schematic's coupling capacitors within 1 %,
    so a layout that splits or renames them differently fails here.
    """
    lines = cells.splitlines()
    start, end = subcircuit(lines, "ldo_bff")
    moved = 0.0
    for index in range(start + 1, end):
        part = capacitor(lines[index])
        if not part:
            continue
        name, plus, minus, size = part
        if {plus.upper(), minus.upper()} != {plate, WELL}:
            continue
        fields = lines[index].split()
        fields[1 if plus.upper() == plate else 2] = INPUT
        lines[index] = " ".join(fields)
        moved += size
    if not abs(moved - area) <= 0.01 * area:
        raise SimulationError(f"moved {moved * 1e12:.1f} um2 of coupling capacitance onto {INPUT}, "
                              f"the schematic has {area * 1e12:.1f} um2")
    return "\n".join(lines) + "\n"


def rejection(folder):
    frequency, (vin, vout) = read_complex(Path(folder) / AC_FILE, 2)
    return frequency, 20 * np.log10(np.abs(vin / vout))


def check_run(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise SimulationError(f"{log}: no such file")
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines() if ngspice.FAILED.search(line)]
    if failures:
        raise SimulationError(f"{log}: {failures[0]}")


def at(frequency, values, point):
    if not frequency[0] <= point <= frequency[-1]:
        raise SimulationError(f"{point:g} Hz is outside the AC run")
    return float(np.interp(np.log(point), np.log(frequency), values))


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m model.injection PSRR_RUN BFF_SCHEMATIC_NETLIST OUT", file=sys.stderr)
        return 2
    run, schematic, out = (Path(argument) for argument in arguments)
    out.mkdir(parents=True, exist_ok=True)

    # as drawn: the psrr bench's own run
    check_run(run)
    frequency, drawn = rejection(run)

    # the same deck on a copy with the injection disabled
    copy = out / "no_injection"
    if copy.exists():
        shutil.rmtree(copy)
    copy.mkdir()
    plate, area = driven_plate(schematic.read_text())
    (copy / "cells.spice").write_text(disable_injection((run / "cells.spice").read_text(), plate, area))
    ngspice.prepare(copy)
    ngspice.run(copy, "run", (run / "run.sp").read_text(), transient_op=True)
    frequency_copy, plain = rejection(copy)
    # signoff's runs write more digits than a plain ngspice run
    if len(frequency) != len(frequency_copy) or not np.allclose(frequency, frequency_copy, rtol=1e-6, atol=0):
        raise SimulationError("the two AC runs differ in frequency")

    rows = ["# frequency_hz with_injection_db without_injection_db"]
    rows += [f"{f:.6e} {a:.4f} {b:.4f}" for f, a, b in zip(frequency, drawn, plain)]
    (out / "psrr_injection.txt").write_text("\n".join(rows) + "\n")
    figures = {"psrr_100k_db": at(frequency, drawn, AT_FREQUENCY),
               "psrr_100k_no_injection_db": at(frequency, plain, AT_FREQUENCY)}
    figures["injection_share_db"] = figures["psrr_100k_db"] - figures["psrr_100k_no_injection_db"]
    print(f"driven plate {plate}, {area * 1e12:.0f} um2 moved onto {INPUT}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SimulationError, MeasureError, OSError) as error:
        print(f"injection: {error}", file=sys.stderr)
        sys.exit(1)
