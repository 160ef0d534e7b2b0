#!/usr/bin/env python3
"""Types out the schematic of a regular array, the divider, from its description in cells/src/."""

import argparse
import importlib.util
import os
import re
import sys
from pathlib import Path

PDK_SYMBOLS = "sg13g2_pr"
SHARE = Path(os.environ.get("XSCHEM_SHAREDIR", "/usr/local/share/xschem"))
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem"

# junction geometry of one finger, from the kit's own defaults (z1 end, z2 shared)
END_UM = 0.34
SHARED_UM = 0.38


def junctions(width_um, fingers):
    """as, ad, ps, pd for a fingered MOS with the source on the outer strips, as every drawn MOS carries them."""
    finger = width_um / fingers
    sources = fingers // 2 + 1
    drains = (fingers + 1) // 2
    outer = 2 if fingers % 2 == 0 else 1
    source_len = outer * END_UM + (sources - outer) * SHARED_UM
    drain_len = drains * SHARED_UM if fingers > 1 else END_UM
    if fingers % 2 == 1 and fingers > 1:
        source_len = END_UM + (sources - 1) * SHARED_UM
        drain_len = END_UM + (drains - 1) * SHARED_UM
    area_s = finger * source_len
    area_d = finger * drain_len
    perim_s = 2 * (sources * finger + source_len)
    perim_d = 2 * (drains * finger + drain_len)
    return area_s * 1e-12, area_d * 1e-12, perim_s * 1e-6, perim_d * 1e-6


def rppd(name, a, b, w, l, note="", body="VSS"):
    return {"symbol": f"{PDK_SYMBOLS}/rppd.sym", "name": name, "pins": {"P": a, "M": b},
            "attrs": {"model": "rppd", "w": f"{w:g}e-6", "l": f"{l:g}e-6", "b": "0", "m": "1", "body": body, "spiceprefix": "X"},
            "note": note}


def wire(name, a, b, farads, note="wire estimate"):
    """Estimated wire load, the kit's corner-following parasitic capacitor."""
    return {"symbol": f"{PDK_SYMBOLS}/cap_cpara.sym", "name": name, "pins": {"c0": a, "c1": b},
            "attrs": {"model": "cparasitic", "C": farads, "spiceprefix": "X"}, "note": note}


def symbol_pins(symbol):
    """{pin name: (x, y)} from the symbol's pin boxes, in file order."""
    for folder in (KIT, SHARE / "xschem_library"):
        path = folder / symbol
        if path.exists():
            break
    else:
        raise SystemExit(f"schgen: no symbol {symbol}")
    pins = {}
    for match in re.finditer(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", path.read_text()):
        x1, y1, x2, y2 = map(float, match.groups()[:4])
        name = re.search(r"name=(\S+)", match[5])[1]
        pins[name] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def quote(value):
    return f'"{value}"' if re.search(r"[\s=]", value) else value


def render(description):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    source = description.get("SOURCE", "")
    if source:
        lines.append(f"T {{typed out by tools/schgen.py from {source}}} -400 -200 0 0 0.3 0.3 {{}}")
    for index, (port, direction) in enumerate(description["PORTS"]):
        symbol = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
        y = index * 40
        lines.append(f"C {{devices/{symbol}.sym}} -400 {y} 0 0 {{name=p{index + 1} lab={port}}}")
        lines.append(f"N -400 {y} -360 {y} {{lab={port}}}")
        lines.append(f"C {{devices/lab_pin.sym}} -360 {y} 2 0 {{name=l_p{index + 1} sig_type=std_logic lab={port}}}")
    label = 0
    for index, device in enumerate(description["DEVICES"]):
        column, row = index % 6, index // 6
        x, y = column * 420, row * 300
        attrs = " ".join(f"{key}={quote(value)}" for key, value in {"name": device["name"], **device["attrs"]}.items())
        lines.append(f"C {{{device['symbol']}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, (px, py) in symbol_pins(device["symbol"]).items():
            net = device["pins"][pin]
            ax, ay = x + px, y + py
            dx = -40 if px < 0 else 40
            dy = 0
            if abs(px) < 5:
                dx, dy = 0, (-40 if py < 0 else 40)
            bx, by = ax + dx, ay + dy
            label += 1
            lines.append(f"N {ax:g} {ay:g} {bx:g} {by:g} {{lab={net}}}")
            rotation = 2 if dx < 0 else (3 if dy < 0 else (1 if dy > 0 else 0))
            lines.append(f"C {{devices/lab_pin.sym}} {bx:g} {by:g} {rotation} 0 {{name=l{label} sig_type=std_logic lab={net}}}")
        if device.get("note"):
            lines.append(f"T {{{device['note']}}} {x - 40} {y + 90} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(Path(__file__).parent))
    spec.loader.exec_module(module)
    return {"PORTS": module.PORTS, "DEVICES": module.DEVICES, "SOURCE": f"cells/src/{path.name}"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("description", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    args.output.write_text(render(load(args.description)))


if __name__ == "__main__":
    main()
