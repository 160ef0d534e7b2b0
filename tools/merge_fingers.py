#!/usr/bin/env python3
"""Merges the parallel fingers of a capacitance-only extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SUMMED = ("w", "as", "ad", "ps", "pd")


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match[1])
    return value * SUFFIXES[match[2].lower()] if match[2] else value


def parse_device(line):
    """name, [d, g, s, b], model, {parameter: text} of one X or M line."""
    fields = line.split()
    if len(fields) < 6 or any("=" in field for field in fields[:6]):
        raise NetlistError(f"not a four-terminal device: {line!r}")
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not value:
            raise NetlistError(f"not a parameter: {field!r} in {line!r}")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"device without {key}: {line!r}")
    return fields[0], fields[1:5], fields[5], parameters


def joined(lines):
    """Lines with SPICE continuations folded into the line they continue."""
    out = []
    for line in lines:
        if line.startswith("+"):
            if not out:
                raise NetlistError("continuation before any line")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def merge(lines):
    """The netlist with every group of devices that share model, gate, bulk, l and
    the two channel nets written as one device with its widths, fingers and
    junctions summed. Source and drain keep the orientation of the group's first
    device; a finger drawn the other way round gives its as to ad and ps to pd."""
    out, groups, order = [], {}, []
    inside = False
    for line in joined(lines):
        text = line.strip()
        lower = text.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise NetlistError("nested .subckt")
            inside = True
            out.append(line.rstrip("\n"))
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            out.extend(write_group(groups[key]) for key in order)
            groups, order, inside = {}, [], False
            out.append(line.rstrip("\n"))
            continue
        if inside and text[:1].lower() in ("x", "m") and "sg13_" in lower:
            name, (drain, gate, source, bulk), model, parameters = parse_device(text)
            key = (model, gate, bulk, number(parameters["l"]), frozenset((drain, source)))
            others = {k: v for k, v in parameters.items() if k not in SUMMED + ("l", "ng")}
            if key not in groups:
                groups[key] = {"name": name, "nets": [drain, gate, source, bulk], "model": model,
                               "l": parameters["l"], "ng": 0, "others": others, **{p: 0.0 for p in SUMMED}}
                order.append(key)
            group = groups[key]
            if others != group["others"]:
                raise NetlistError(f"{name} differs from {group['name']} in {sorted(set(others.items()) ^ set(group['others'].items()))}")
            flipped = drain != group["nets"][0]
            for p in SUMMED:
                source_key = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(p, p) if flipped else p
                group[p] += number(parameters.get(source_key, "0"))
            group["ng"] += int(number(parameters.get("ng", "1")))
            continue
        out.append(line.rstrip("\n"))
    if inside:
        raise NetlistError("missing .ends")
    return out


def write_group(group):
    drain, gate, source, bulk = group["nets"]
    others = "".join(f" {key}={value}" for key, value in group["others"].items())
    return (f"{group['name']} {drain} {gate} {source} {bulk} {group['model']} w={group['w']:.6g} l={group['l']} "
            f"ng={group['ng']} as={group['as']:.6g} ad={group['ad']:.6g} ps={group['ps']:.6g} pd={group['pd']:.6g}"
            f"{others}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args()
    try:
        lines = args.extracted.read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError("no .subckt")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {args.extracted}: {error}")
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text("\n".join(merged) + "\n")


if __name__ == "__main__":
    main()
