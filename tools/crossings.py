#!/usr/bin/env python3
"""Writes build/crossings.toml, the project's rows at the corner crossings."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = [
    ("ss_hot", "ss", 1.6, 125, "wcs", 1.08),
    ("ff_cold", "ff", 3.3, -40, "bcs", 1.32),
    ("ff_hot_low", "ff", 1.6, 125, "bcs", 1.32),
    ("ss_passive_low", "ss", 1.6, -40, "bcs", 1.08),
    ("ff_passive_high", "ff", 3.3, 125, "wcs", 1.32),
]
SKIPPED = re.compile(r'figure = "(logic|reset|flow|model)\.')


def main():
    head = ['kind = "models"', 'kit = "ihp-sg13g2"', "[models]", 'no_liberty = "the corner crossings, run by hand"']
    for name, process, vdd, temp, passives, dvdd in CROSSINGS:
        head += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
                 f'res = "{passives}"', f'cap = "{passives}"', f"params = {{dvdd = {dvdd}}}"]

    own = (ROOT / "signoff/ldo.toml").read_text().split('include = "signoff/ldo.limits.toml"', 1)[1]
    own = own.split("# planted faults")[0]
    own = re.sub(r'(?ms)^\[\[bench\]\]\nname = "(logic|reset|flow)".*?(?=^\[\[|^#|\Z)', "", own)
    own = re.sub(r"(?m)^(samples|corners) = .*\n", "", own)

    # every transistor row at every crossing, without mismatch samples
    locked = []
    for row in re.findall(r"(?ms)^\[\[spec\]\]\n.*?(?=^\[\[|\Z)", (ROOT / "signoff/ldo.limits.toml").read_text()):
        if not SKIPPED.search(row):
            locked.append(re.sub(r"(?m)^(samples|corners|reason) = .*\n", "", row))

    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build/crossings.toml").write_text("\n".join(head) + "\n" + own + "\n" + "".join(locked))


if __name__ == "__main__":
    main()
