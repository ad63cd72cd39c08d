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
SETTLE_NS = 10.0

REQUIRED = ("deck_done", "t_clock_one_ns", "t_clock_zero_ns", "kept_one_ok", "kept_zero_ok")
FLAGS = ("kept_one_ok", "kept_zero_ok")
VALUES = {
    "one": ("t_clock_one_ns", "kept_one_ok", "flip_one_v", ("t_one_up_ns", "t_one_down_ns")),
    "zero": ("t_clock_zero_ns", "kept_zero_ok", "flip_zero_v", ("t_zero_down_ns", "t_zero_up_ns")),
}
OPTIONAL = tuple(name for _, _, flip, times in VALUES.values() for name in (flip, *times))

# a failed write ranks by its cause first, then by how late it settled
CAUSES = ("settle", "flip", "kept")
CAUSE_TEXT = {
    "settle": "settled late",
    "flip": "had not flipped when the wordline fell",
    "kept": "was not kept",
}


def write_result(text):
    return vmin.deck_figures(text, REQUIRED, FLAGS, OPTIONAL)


def settle_ns(values, value):
    """Clock edge to the later of the two storage nodes of one write, or None."""
    clock, _, _, times = VALUES[value]
    crossings = [values[name] for name in times]
    if None in crossings:
        return None
    return max(crossings) - values[clock]


def flipped(values, value):
    """True when the written value led by the time the wordline fell; no figure is a miss."""
    margin = values[VALUES[value][2]]
    return margin is not None and margin > 0


def miss(values, value, limit_ns, at_wordline):
    """Rank, lateness, value and cause of one failed write, or None when it passes."""
    kept = VALUES[value][1]
    settle = settle_ns(values, value)
    if values[kept] != 1:
        cause = "kept"
    elif at_wordline and not flipped(values, value):
        cause = "flip"
    elif settle is None or settle > limit_ns:
        cause = "settle"
    else:
        return None
    return CAUSES.index(cause), float("inf") if settle is None else settle, value, cause


def judge_writes(values, limit_ns, at_wordline):
    """Pass flag and the worse failed write as (value, cause), None on a pass."""
    missed = [found for found in (miss(values, value, limit_ns, at_wordline) for value in VALUES) if found]
    if not missed:
        return True, None
    _, _, value, cause = max(missed)
    return False, (value, cause)


def judge(values):
    """Flipped as the wordline fell within the 6 ns high phase, and settled within 10 ns."""
    return judge_writes(values, SETTLE_NS, True)


def judge_high_phase(values):
    """Both nodes settled within the 6 ns high phase."""
    return judge_writes(values, HIGH_PHASE_NS, False)


# each criterion with its wording and printed figures: VMIN boosted, with BOOST_OFF, gain
CRITERIA = {
    "wordline": (judge, f"flipped as the wordline fell, settled within {SETTLE_NS:g} ns",
                 ("write_vmin_boost_v", "write_vmin_off_v", "write_gain_mv")),
    "high_phase": (judge_high_phase, f"settled within the {HIGH_PHASE_NS:g} ns high phase",
                   ("write_vmin_high_phase_boost_v", "write_vmin_high_phase_off_v", "write_gain_high_phase_mv")),
}


def simulate(workdir, header, netlist, write_v, boost_off):
    return vmin.simulate(workdir, header, netlist, write_v, boost_off, DECK_BODY, "vwrite", write_result)


def cached(simulate):
    """The same simulation, run once for each supply and mode however often it is asked for."""
    runs = {}

    def run(workdir, header, netlist, write_v, boost_off):
        key = (round(write_v, 6), boost_off)
        if key not in runs:
            runs[key] = simulate(workdir, header, netlist, write_v, boost_off)
        return runs[key]

    return run


def search_mode(workdir, header, netlist, boost_off, run):
    """Both criteria's VMIN and the supply below it, one after the other on shared runs."""
    found = {}
    for name, (criterion, _, _) in CRITERIA.items():
        search = vmin.Search(workdir, header, netlist, boost_off, run, criterion)
        found[name] = search.run()
    return found


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("write_vmin: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and cells", file=sys.stderr)
        return 2

    modes = {"boost": False, "boost off": True}
    runs = {label: cached(simulate) for label in modes}
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {label: pool.submit(search_mode, workdir, header, netlist, boost_off, runs[label])
                    for label, boost_off in modes.items()}
            found = {label: job.result() for label, job in jobs.items()}
        nominal = runs["boost"](workdir, header, netlist, vmin.NOMINAL_V, False)
    except (vmin.BracketError, vmin.ResultError, subprocess.TimeoutExpired) as error:
        print(f"write_vmin: {error}", file=sys.stderr)
        return 1

    for label, boost_off in modes.items():
        for name, (criterion, text, _) in CRITERIA.items():
            found_v, below_v = found[label][name]
            _, (value, cause) = criterion(runs[label](workdir, header, netlist, below_v, boost_off))
            print(f"{label}: write VMIN {found_v:.3f} V ({text}), at {below_v:.3f} V "
                  f"the write of {value} {CAUSE_TEXT[cause]}")

    if not judge(nominal)[0]:
        print("write_vmin: no complete write at 1.35 V", file=sys.stderr)
        return 1

    for name, (_, _, (boost_figure, off_figure, gain_figure)) in CRITERIA.items():
        boost_v, _ = found["boost"][name]
        off_v, _ = found["boost off"][name]
        print(f"{boost_figure} = {boost_v:.3f}")
        print(f"{off_figure} = {off_v:.3f}")
        print(f"{gain_figure} = {vmin.gain_mv(boost_v, off_v)}")
    print(f"settle_one_1v35_ns = {settle_ns(nominal, 'one'):.4f}")
    print(f"settle_zero_1v35_ns = {settle_ns(nominal, 'zero'):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
