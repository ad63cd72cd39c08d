#!/usr/bin/env python3
"""Scales the width of the bitcell's read stack in a copy of its schematic."""

import re
import sys
from pathlib import Path



def widen(text, factor):
    lines = text.splitlines(keepends=True)
    changed = 0
    for index, line in enumerate(lines):
        if not line.startswith("C {sky130_fd_pr/nfet") or "name=MR" not in line:
            continue
        width = re.search(r"\bW=([0-9.]+)", line)
        lines[index] = line[:width.start(1)] + f"{float(width.group(1)) * factor:g}" + line[width.end(1):]
        changed += 1
    if changed != 2:
        raise ValueError(f"expected the two read-stack devices (names MR...), found {changed}")
    return "".join(lines)


if __name__ == "__main__":
    path, factor = Path(sys.argv[1]), float(sys.argv[2])
    path.write_text(widen(path.read_text(), factor))
