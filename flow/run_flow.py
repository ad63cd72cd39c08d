#!/usr/bin/env python3
"""Self-test through the stock OpenROAD flow, then the final database timed at each corner alone."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "self_test.sdc"
CHECK = ROOT / "flow" / "final_check.tcl"

CORNERS = ("slow", "fast")
CHECK_FIGURES = ("setup_slack_ns", "hold_slack_ns", "drc_violations", "antenna_violations")
FLOW_HOME_MESSAGE = "FLOW_HOME must name the OpenROAD flow folder that holds platforms/sky130hd"


class FlowError(Exception):
    pass


def flow_home():
    """The OpenROAD flow folder from FLOW_HOME, which must be set."""
    folder = os.environ.get("FLOW_HOME")
    if not folder:
        raise FlowError(FLOW_HOME_MESSAGE)
    return Path(folder)


def parse_variables(text, names):
    """Values of make's print-NAME lines ('NAME: value'), each present and not empty."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow gives no {name}")
    return values


def read_figures(text, names):
    """The numbers printed as 'name = value', each exactly once."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S*)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"{name} is printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise FlowError(f"unreadable {name}: {value!r}")
        if not math.isfinite(figures[name]):
            raise FlowError(f"{name} is {value}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError("no " + ", ".join(missing))
    return figures


def worst(by_corner):
    """Least setup and hold slack over the corners, and the violations that any corner saw."""
    if not by_corner:
        raise FlowError("no corner was timed")
    drc = max(figures["drc_violations"] for figures in by_corner.values())
    antenna = max(figures["antenna_violations"] for figures in by_corner.values())
    return {
        "violations": int(drc + antenna),
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in by_corner.values()),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in by_corner.values()),
    }


def run(command, log, env=None, cwd=None):
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                    env=env, cwd=cwd)
    except FileNotFoundError:
        raise FlowError(f"{command[0]} is not installed")
    text = Path(log).read_text()
    if result.returncode != 0:
        sys.stderr.write("\n".join(text.splitlines()[-30:]) + "\n")
        raise FlowError(f"{' '.join(command[:3])} exited with {result.returncode}, see {log}")
    return text


def main():
    home = flow_home()
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    work = (base / "flow").resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    make = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}"]
    run(make, work / "make.log", cwd=work)

    names = ["RESULTS_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = parse_variables(
        run(make + ["-s"] + [f"print-{name}" for name in names], work / "variables.log", cwd=work),
        names)
    results = Path(variables["RESULTS_DIR"])
    for built in ("6_final.odb", "6_final.spef"):
        if not (results / built).is_file():
            raise FlowError(f"the flow wrote no {built}")

    by_corner = {}
    for corner in CORNERS:
        env = dict(os.environ, FINAL_ODB=str(results / "6_final.odb"),
                   FINAL_SPEF=str(results / "6_final.spef"), FINAL_SDC=str(SDC),
                   FINAL_LIB=variables[f"{corner.upper()}_LIB_FILES"])
        folder = work / f"check_{corner}"
        folder.mkdir()
        threads = os.environ.get("NUM_CORES") or str(os.cpu_count())
        output = run(["openroad", "-no_init", "-threads", threads, "-exit", str(CHECK)],
                     folder / "check.log",
                     env=env, cwd=folder)
        by_corner[corner] = read_figures(output, CHECK_FIGURES)

    for corner, figures in by_corner.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
        print(f"drc_violations_{corner} = {figures['drc_violations']:.0f}")
        print(f"antenna_violations_{corner} = {figures['antenna_violations']:.0f}")
    final = worst(by_corner)
    print(f"violations = {final['violations']}")
    print(f"setup_slack_ns = {final['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {final['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
