#!/usr/bin/env python3
"""Read VMIN of the critical column with and without boost, by 10 mV bisection."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK_BODY = ROOT / "benches" / "read_path.cir"
# The column comes from $SIGNOFF_NETLIST, extracted once drawn, and never from its SPICE level.
LEVELS = [ROOT / "spice" / "control.spice", ROOT / "benches" / "column_loads.cir"]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

LOW_V = 0.6
HIGH_V = 1.8
STEP_V = 0.010
NOMINAL_V = 1.35
ACCESS_NS = 6.0

STAGES = ("wordline", "bitline", "output")


class BracketError(Exception):
    pass


class ResultError(Exception):
    pass


# bisection

def grid(low, high, step):
    count = round((high - low) / step)
    if count < 1 or abs(low + count * step - high) > step * 1e-6:
        raise ValueError(f"{low} to {high} is not a whole number of {step} steps")
    return [round(low + k * step, 6) for k in range(count + 1)]


def bisect_vmin(passes, low=LOW_V, high=HIGH_V, step=STEP_V):
    """Lowest grid voltage at which passes() holds, assuming one pass/fail boundary."""
    points = grid(low, high, step)
    if not passes(points[-1]):
        raise BracketError(f"no pass at the top of the search, {points[-1]:.3f} V")
    if passes(points[0]):
        raise BracketError(f"no fail at the bottom of the search, {points[0]:.3f} V")

    failing, passing = 0, len(points) - 1
    while passing - failing > 1:
        middle = (failing + passing) // 2
        if passes(points[middle]):
            passing = middle
        else:
            failing = middle
    return points[passing], points[failing]


# simulation results

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
REQUIRED = ("deck_done", "t_clock_ns", "q_complement_ok", "q_final_ok")
TIMES = ("t_wordline_ns", "t_sense_ns", "t_output_ns")


def read_result(text):
    """Figures of one read deck run; a missing or garbled required figure raises."""
    return deck_figures(text, REQUIRED, ("q_complement_ok", "q_final_ok"), TIMES)


def deck_figures(text, required, flags, times):
    """Figures of one deck run: every required one present, flags 0 or 1, times None when not found."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in values:
            raise ResultError(f"the simulation printed {name} twice")
        values[name] = float(value) if NUMBER.match(value) else None

    for name in required:
        if values.get(name) is None:
            raise ResultError(f"the simulation gave no {name}")
    if values["deck_done"] != 1:
        raise ResultError("the deck did not finish")
    for name in flags:
        if values[name] not in (0, 1):
            raise ResultError(f"{name} is {values[name]}, not 0 or 1")
    for name in times:
        values.setdefault(name, None)
    return values


def judge(values, limit_ns=ACCESS_NS):
    """Pass flag and the first stage that missed the access time (None on a pass)."""
    start = values["t_clock_ns"]
    for stage, name in zip(STAGES, TIMES):
        when = values[name]
        if when is None or when - start > limit_ns:
            return False, stage
    if not (values["q_complement_ok"] == 1 and values["q_final_ok"] == 1):
        return False, "output"
    return True, None


def gain_mv(boost_vmin, off_vmin):
    """VMIN gained by the boost; negative when the boost makes things worse."""
    return round((off_vmin - boost_vmin) * 1000)


def periphery_ns(values):
    """Clock to wordline plus sense to output, the part of the access outside the cell."""
    start = values["t_clock_ns"]
    wordline, sense, output = (values[name] for name in TIMES)
    if None in (wordline, sense, output):
        return None
    return (wordline - start) + (output - sense)


# one ngspice run

def kit_cells():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / KIT_CELLS).is_file():
        raise ResultError("PDK_ROOT does not hold the kit's standard cells")
    return Path(pdk_root) / KIT_CELLS


def deck_text(header, netlist, read_v, boost_off, body=DECK_BODY, supply="vread"):
    return "\n".join([
        "* critical column at one supply",
        f".include {header}",
        f".include {netlist}",
        f".include {kit_cells()}",
        *[f".include {level}" for level in LEVELS],
        f".param {supply}={read_v:.4f}",
        f".param boost_off={1 if boost_off else 0}",
        f".include {body}",
        ".end",
        "",
    ])


def simulate(workdir, header, netlist, read_v, boost_off, body=DECK_BODY, supply="vread", parse=read_result):
    tag = f"{'off' if boost_off else 'boost'}_{round(read_v * 1000):04d}mV"
    if body != DECK_BODY:
        tag = f"{Path(body).stem}_{tag}"
    deck = Path(workdir) / f"{tag}.sp"
    deck.write_text(deck_text(header, netlist, read_v, boost_off, body, supply))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                         capture_output=True, text=True, timeout=1800)
    (Path(workdir) / f"{tag}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ResultError(f"ngspice failed on {deck.name}, exit {run.returncode}")
    return parse(run.stdout)


class Search:
    """One bisection, boosted or with BOOST_OFF, keeping every step's figures."""

    def __init__(self, workdir, header, netlist, boost_off, simulate=None, judge=None):
        self.workdir, self.header, self.netlist = workdir, header, netlist
        self.boost_off = boost_off

        # the read's own functions, looked up when the search is made
        self.simulate = simulate or globals()["simulate"]
        self.judge = judge or globals()["judge"]
        self.results = {}

    def passes(self, supply_v):
        values = self.simulate(self.workdir, self.header, self.netlist, supply_v, self.boost_off)
        self.results[supply_v] = values
        ok, _ = self.judge(values)
        return ok

    def run(self):
        vmin, below = bisect_vmin(self.passes)
        return vmin, below


def report(label, search, vmin, below):
    _, missed = judge(search.results[below])
    print(f"{label}: VMIN {vmin:.3f} V, at {below:.3f} V the {missed} stage missed {ACCESS_NS:g} ns")


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("vmin: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and cells", file=sys.stderr)
        return 2

    searches = [Search(workdir, header, netlist, boost_off) for boost_off in (False, True)]
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            found = list(pool.map(lambda search: search.run(), searches))
        nominal = simulate(workdir, header, netlist, NOMINAL_V, False)
    except (BracketError, ResultError, subprocess.TimeoutExpired) as error:
        print(f"vmin: {error}", file=sys.stderr)
        return 1

    (boost_vmin, boost_below), (off_vmin, off_below) = found
    report("boost", searches[0], boost_vmin, boost_below)
    report("boost off", searches[1], off_vmin, off_below)

    at_vmin = searches[0].results[boost_vmin]
    periphery = periphery_ns(at_vmin)
    access = at_vmin["t_output_ns"] - at_vmin["t_clock_ns"]
    nominal_ok, _ = judge(nominal)
    if periphery is None or not nominal_ok:
        print("vmin: no complete read at the boosted VMIN or at 1.35 V", file=sys.stderr)
        return 1

    print(f"vmin_boost_v = {boost_vmin:.3f}")
    print(f"vmin_off_v = {off_vmin:.3f}")
    print(f"gain_mv = {gain_mv(boost_vmin, off_vmin)}")
    print(f"periphery_ns = {periphery:.3f}")
    print(f"periphery_share_pct = {100 * periphery / access:.1f}")
    print(f"delay_1v35_ns = {nominal['t_output_ns'] - nominal['t_clock_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
