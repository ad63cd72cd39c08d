#!/usr/bin/env python3
"""Copies the project with every wire estimate and the wordline-rail decoupling scaled.

Usage: crossings.py FACTOR TARGET. The copy in TARGET is a whole project, so that
`signoff sim signoff/subdra.toml BENCH` run there simulates the scaled passives.
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCALED = ["spice/*.spice", "benches/*.sp", "benches/*.cir"]
DECOUPLING = "xschem/rail_switch.sch"

CAPACITOR = re.compile(r"^(C\S*\s+\S+\s+\S+\s+)([0-9.]+)(f)(\b.*)$", re.I)
DECOUPLING_WIDTH = re.compile(r"(\{name=MCD\s+L=[0-9.]+\s+W=)([0-9.]+)")


def scale_capacitors(text, factor):
    """Every capacitor given in fF, times factor; nothing else changes."""
    lines = []
    for line in text.split("\n"):
        match = CAPACITOR.match(line)
        if match:
            value = float(match.group(2)) * factor
            line = f"{match.group(1)}{value:.4g}{match.group(3)}{match.group(4)}"
        lines.append(line)
    return "\n".join(lines)


def scale_decoupling(text, factor):
    """The width of the kit MOS decoupling on VWL, times factor."""
    scaled, count = DECOUPLING_WIDTH.subn(lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.4g}", text)
    if count != 1:
        raise ValueError(f"expected one decoupling device, found {count}")
    return scaled


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    factor, target = float(argv[1]), Path(argv[2])
    if not 0.1 < factor < 10:
        raise ValueError(f"factor {factor} is not a plausible spread")

    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        source, copy = ROOT / name, target / name
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_bytes(source.read_bytes())

    for pattern in SCALED:
        for path in target.glob(pattern):
            path.write_text(scale_capacitors(path.read_text(), factor))
    decoupling = target / DECOUPLING
    decoupling.write_text(scale_decoupling(decoupling.read_text(), factor))

    subprocess.run(["make", "-C", str(target), "netlists"], check=True, capture_output=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
