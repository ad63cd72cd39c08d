#!/usr/bin/env python3
"""Write VMIN of the critical column with the write wordline boosted and with BOOST_OFF."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vmin  # noqa: E402

DECK_BODY = vmin.ROOT / "benches" / "write_path.cir"
HIGH_PHASE_NS = 6.0

REQUIRED = ("deck_done", "t_clock_one_ns", "t_clock_zero_ns", "kept_one_ok", "kept_zero_ok")
FLAGS = ("kept_one_ok", "kept_zero_ok")
VALUES = {
    "one": ("t_clock_one_ns", "kept_one_ok", ("t_one_up_ns", "t_one_down_ns")),
    "zero": ("t_clock_zero_ns", "kept_zero_ok", ("t_zero_down_ns", "t_zero_up_ns")),
}
TIMES = tuple(name for _, _, times in VALUES.values() for name in times)


def write_result(text):
    return vmin.deck_figures(text, REQUIRED, FLAGS, TIMES)


def settle_ns(values, value):
    """Clock edge to the later of the two storage nodes of one write, or None."""
    clock, _, times = VALUES[value]
    crossings = [values[name] for name in times]
    if None in crossings:
        return None
    return max(crossings) - values[clock]


def judge(values, limit_ns=HIGH_PHASE_NS):
    """Pass flag and the value whose write missed (None on a pass), slower write first."""
    missed = []
    for value, (_, kept, _) in VALUES.items():
        settle = settle_ns(values, value)
        if settle is None or settle > limit_ns or values[kept] != 1:
            missed.append((float("inf") if settle is None else settle, value))
    if not missed:
        return True, None
    return False, max(missed)[1]


def simulate(workdir, header, netlist, write_v, boost_off):
    return vmin.simulate(workdir, header, netlist, write_v, boost_off, DECK_BODY, "vwrite", write_result)


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("write_vmin: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and cells", file=sys.stderr)
        return 2

    searches = [vmin.Search(workdir, header, netlist, boost_off, simulate, judge) for boost_off in (False, True)]
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            found = list(pool.map(lambda search: search.run(), searches))
        nominal = simulate(workdir, header, netlist, vmin.NOMINAL_V, False)
    except (vmin.BracketError, vmin.ResultError, subprocess.TimeoutExpired) as error:
        print(f"write_vmin: {error}", file=sys.stderr)
        return 1

    for label, search, (found_v, below_v) in zip(("boost", "boost off"), searches, found):
        _, missed = judge(search.results[below_v])
        print(f"{label}: write VMIN {found_v:.3f} V, at {below_v:.3f} V the write of {missed} missed "
              f"the {HIGH_PHASE_NS:g} ns high phase")

    settles = {value: settle_ns(nominal, value) for value in VALUES}
    if not judge(nominal)[0]:
        print("write_vmin: no complete write at 1.35 V", file=sys.stderr)
        return 1

    (boost_v, _), (off_v, _) = found
    print(f"write_vmin_boost_v = {boost_v:.3f}")
    print(f"write_vmin_off_v = {off_v:.3f}")
    print(f"write_gain_mv = {vmin.gain_mv(boost_v, off_v)}")
    print(f"settle_one_1v35_ns = {settles['one']:.4f}")
    print(f"settle_zero_1v35_ns = {settles['zero']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
