"""Block decks from the templates in model/decks, run in batch and read back strictly."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

DECKS = Path(__file__).parent / "decks"

# print of a scalar: "name = value", with the plot's name in front after a loop
PRINTED = re.compile(r"^(?:[a-z][a-z0-9]*\.)?([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")
# lines that void a run, whatever ngspice's exit status says
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|no data saved|analysis not run|singular matrix|"
                    r"iteration limit reached",
                    re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def fill(template, values):
    """Template text with every {{KEY}} replaced; a key left over is an error."""
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace("{{" + key + "}}", str(value))
    left = re.findall(r"\{\{(\w+)\}\}", text)
    if left:
        raise SimulationError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def prepare(folder):
    """The kit's .spiceinit beside the decks, since ngspice loads the OSDI models from it."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise SimulationError(f"{kit}: no such file")
    shutil.copy(kit, Path(folder) / ".spiceinit")


def run(folder, name, text, transient_op=False):
    """Runs one deck in folder and returns what it printed, name to a list of values.

    A block deck must find its operating point by Newton; only a deck that sets
    its own transient fallback (the regulator's fixture) may pass with one.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    lines = log.read_text(errors="replace").splitlines()
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    failures = [line.strip() for line in lines if FAILED.search(line)]
    if not transient_op:
        failures += [line.strip() for line in lines if "Transient op started" in line]
    if failures:
        raise SimulationError(f"{deck}: {failures[0]} (see {log})")
    return printed(lines, log)


def printed(lines, source="log"):
    values = {}
    for line in lines:
        match = PRINTED.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{source}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{source}: {name} is not finite: {text!r}")
        values.setdefault(name, []).append(value)
    return values


def one(values, name, source="run"):
    """The single value printed under name."""
    found = values.get(name, [])
    if len(found) != 1:
        raise SimulationError(f"{source}: {name} printed {len(found)} times, expected once")
    return found[0]
