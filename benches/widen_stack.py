#!/usr/bin/env python3
"""Scales the width of the bitcell's read stack in a copy of the tree, schematic and layout."""

import re
import sys
from pathlib import Path

SCHEMATIC = "xschem/bitcell.sch"
LAYOUT = "layout/bitcell.tcl"
LAYOUT_WIDTHS = ("access_w", "driver_w")


def scaled(value, factor):
    return f"{float(value) * factor:g}"


def widen(text, factor):
    lines = text.splitlines(keepends=True)
    changed = 0
    for index, line in enumerate(lines):
        if not line.startswith("C {sky130_fd_pr/nfet") or "name=MR" not in line:
            continue
        width = re.search(r"\bW=([0-9.]+)", line)
        lines[index] = line[:width.start(1)] + scaled(width.group(1), factor) + line[width.end(1):]
        changed += 1
    if changed != 2:
        raise ValueError(f"expected the two read-stack devices (names MR...), found {changed}")
    return "".join(lines)


def widen_layout(text, factor):
    for name in LAYOUT_WIDTHS:
        pattern = re.compile(rf"^(set {name} )([0-9.]+)[ \t]*$", re.MULTILINE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise ValueError(f"expected one line 'set {name} WIDTH', found {len(found)}")
        text = pattern.sub(lambda match: match.group(1) + scaled(match.group(2), factor), text)
    return text


def widen_tree(tree, factor):
    schematic, layout = Path(tree) / SCHEMATIC, Path(tree) / LAYOUT
    wide_schematic = widen(schematic.read_text(), factor)
    wide_layout = widen_layout(layout.read_text(), factor)
    schematic.write_text(wide_schematic)
    layout.write_text(wide_layout)


if __name__ == "__main__":
    widen_tree(sys.argv[1], float(sys.argv[2]))
