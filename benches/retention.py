#!/usr/bin/env python3
"""Data retention voltage of the whole macro: the lowest VCC at which every cell keeps a
checkerboard, and then its inverse, through 10 us in retention with the wordlines low."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gen_benches as gen  # noqa: E402
import vmin  # noqa: E402

# VCC steps down from TOP_V in coarse steps, then again in fine steps below the last
# coarse level that held. Each level is one dip: ramp down, hold, ramp up, recover.
TOP_V = 0.60
BOTTOM_V = 0.00
COARSE_STEP_V = 0.05
FINE_STEP_V = 0.01
SETTLE_NS = 2000.0
RAMP_NS = 200.0
HOLD_NS = 10000.0
RECOVER_NS = 1000.0
CURRENT_NS = 2000.0
PRINT_STEP_NS = 50.0

PATTERNS = (("checkerboard", False), ("inverse", True))

# column 0's cell supply, which the VCC switch leaves a threshold above a low VCC
VCS_PROBE = "xdut.xcol0.vcs"


class BracketError(Exception):
    pass


# the staircase and what it shows

def descending(top, bottom, step):
    """Levels from top down to bottom in whole steps, top first."""
    return list(reversed(vmin.grid(bottom, top, step)))


def staircase(levels, nominal):
    """PWL points (ns, V) of VCC and each level's (level, dip start, hold start, hold end,
    recovery end) in ns. VCC starts at nominal and returns to it after every dip."""
    if not levels or any(level >= nominal for level in levels):
        raise ValueError(f"every level must lie below the nominal {nominal} V")
    points = [(0.0, nominal)]
    windows = []
    time = SETTLE_NS
    for level in levels:
        start = time
        hold = start + RAMP_NS
        end = hold + HOLD_NS
        recovered = end + RAMP_NS + RECOVER_NS
        points += [(start, nominal), (hold, level), (end, level), (end + RAMP_NS, nominal)]
        windows.append((level, start, hold, end, recovered))
        time = recovered
    points.append((time, nominal))
    return points, windows


def first_failure(flips, windows):
    """Index of the first dip in which a cell lost its value, or None when every cell held.

    flips holds each cell's first crossing of its two storage nodes in ns, or None. A
    crossing before the first dip means the pattern never held at the nominal supply,
    and one after the last recovery cannot be placed; both raise.
    """
    times = [time for time in flips if time is not None]
    if not times:
        return None
    first = min(times)
    for index, (_, start, _, _, recovered) in enumerate(windows):
        if first < start:
            raise vmin.ResultError(f"a cell flipped at {first:.0f} ns, before the dip to {windows[index][0]:.3f} V")
        if first <= recovered:
            return index
    raise vmin.ResultError(f"a cell flipped at {first:.0f} ns, after the last recovery")


def lowest_held(levels, failed):
    """The lowest level held before the first failure, and the level that failed, which
    is None when every cell held down to the bottom of the search."""
    if failed is None:
        return levels[-1], None
    if failed == 0:
        raise BracketError(f"cells lost their value at {levels[0]:.3f} V, the top of the search")
    return levels[failed - 1], levels[failed]


def fine_levels(held, failed, step=FINE_STEP_V):
    """The fine levels strictly between a coarse level that held and one that failed."""
    if not held > failed:
        raise ValueError(f"the level that held, {held} V, must lie above the one that failed, {failed} V")
    levels = descending(held, failed, step)
    return levels[1:-1]


def combine(coarse_held, coarse_failed, fine, fine_failed):
    """The retention voltage from a coarse and a fine staircase."""
    if fine_failed is None:
        return fine[-1] if fine else coarse_held
    return fine[fine_failed - 1] if fine_failed > 0 else coarse_held


def worse(found):
    """The pattern result with the higher retention voltage, as (voltage, currents)."""
    if not found:
        raise ValueError("no pattern was searched")
    return max(found, key=lambda result: result[0])


# one ngspice run

def cells():
    return [(row, column) for row in range(gen.WORDS) for column in range(gen.BITS)]


def flip_name(row, column):
    return f"flip_r{row}_c{column}"


def deck_text(header, netlist, nominal, levels, inverse):
    points, windows = staircase(levels, nominal)
    stop = windows[-1][4] + 10.0
    vcc = "pwl(" + " ".join(f"{time:g}n {volts:.4f}" for time, volts in points) + ")"

    # inputs low, clock stopped after two idle cycles, BOOST_OFF high with VCC
    stimulus = gen.stimulus([gen.idle(), gen.idle()], boost_off=1)
    stimulus = [line for line in stimulus if not line.startswith(("Vvcc ", "Vboost_off "))]
    stimulus += [gen.wrap(f"Vvcc vcc_src 0 {vcc}"), gen.wrap(f"Vboost_off boost_off_src 0 {vcc}")]

    levels_text = [line.replace("$ROOT", str(vmin.ROOT)) for line in gen.MACRO_LEVELS if "column" not in line]
    words = {row: gen.checker_word(row, inverse) for row in range(gen.WORDS)}

    control = [".control", "set num_threads=1",
               gen.wrap("save " + " ".join(list(gen.RAIL_SAVES) + [VCS_PROBE] + [
                   f"{gen.cell_node(row, node, column)}" for row, column in cells() for node in ("q", "qb")])),
               "run"]
    for row, column in cells():
        name = flip_name(row, column)
        # meas prints its own line under its name, so the figure is echoed under another
        control += [f"let t_{name} = -1",
                    f"meas tran t_{name} when v({gen.cell_node(row, 'q', column)})=v({gen.cell_node(row, 'qb', column)}) cross=1",
                    f'echo "{name} = $&t_{name}"']
    for index, (_, _, _, end, _) in enumerate(windows):
        control += gen.rail_current_lines(f"level{index}", end - CURRENT_NS, end)
        control += [f"meas tran level{index}_vcs_min min v({VCS_PROBE}) from={end - CURRENT_NS:g}n to={end:g}n",
                    f'echo "level{index}_vcc_ua = $&level{index}_vcc_ua"',
                    f'echo "level{index}_vboost_ua = $&level{index}_vboost_ua"',
                    f'echo "level{index}_vcs_v = $&level{index}_vcs_min"']
    control += ["let deck_done = time[length(time) - 1] ge " + f"{stop - 10.0:g}e-9",
                'echo "deck_done = $&deck_done"', ".endc"]

    return "\n".join([
        "* Subdra retention: VCC dipped level by level with every cell preset",
        f".include {header}",
        f".include {netlist}",
        f".include {vmin.kit_cells()}",
        *levels_text,
        "",
        *stimulus,
        "",
        *gen.macro_lines(),
        "",
        *gen.preset_lines(words),
        *gen.well_nodeset(),
        "",
        f".tran {PRINT_STEP_NS:g}n {stop:g}n",
        *control,
        ".end",
        "",
    ]), windows


def parse(text, windows):
    """Each cell's first flip in ns (None if it never crossed) and each level's currents."""
    required = ["deck_done"] + [flip_name(row, column) for row, column in cells()]
    for index in range(len(windows)):
        required += [f"level{index}_vcc_ua", f"level{index}_vboost_ua", f"level{index}_vcs_v"]
    values = vmin.deck_figures(text, required, (), ())
    flips = [values[flip_name(row, column)] for row, column in cells()]
    flips = [None if time == -1 else time * 1e9 for time in flips]
    currents = [tuple(values[f"level{index}_{name}"] for name in ("vcc_ua", "vboost_ua", "vcs_v"))
                for index in range(len(windows))]
    return flips, currents


def simulate(workdir, header, netlist, nominal, levels, inverse, tag):
    text, windows = deck_text(header, netlist, nominal, levels, inverse)
    deck = Path(workdir) / f"{tag}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True, timeout=7200)
    (Path(workdir) / f"{tag}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise vmin.ResultError(f"ngspice failed on {deck.name}, exit {run.returncode}")
    flips, currents = parse(run.stdout, windows)
    return first_failure(flips, windows), currents


def search(workdir, header, netlist, nominal, name, inverse):
    """Retention voltage of one pattern, with the rail currents at it."""
    coarse = descending(TOP_V, BOTTOM_V, COARSE_STEP_V)
    failed, coarse_currents = simulate(workdir, header, netlist, nominal, coarse, inverse, f"{name}_coarse")
    held, lost = lowest_held(coarse, failed)
    if lost is None:
        return held, coarse_currents[-1]
    fine = fine_levels(held, lost)
    fine_failed, fine_currents = simulate(workdir, header, netlist, nominal, fine, inverse, f"{name}_fine")
    drv = combine(held, lost, fine, fine_failed)
    currents = fine_currents[fine.index(drv)] if drv in fine else coarse_currents[coarse.index(drv)]
    return drv, currents


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    supply = os.environ.get("SIGNOFF_VDD")
    if not header or not netlist or not supply:
        print("retention: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    nominal = float(supply)

    try:
        with ThreadPoolExecutor(max_workers=len(PATTERNS)) as pool:
            found = list(pool.map(lambda pattern: search(workdir, header, netlist, nominal, *pattern), PATTERNS))
    except (BracketError, vmin.ResultError, subprocess.TimeoutExpired) as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1

    for (name, _), (drv, (vcc_ua, vboost_ua, vcs_v)) in zip(PATTERNS, found):
        print(f"{name}: held down to {drv:.3f} V with VCS at {vcs_v:.3f} V, drawing {vcc_ua:.4f} uA from VCC "
              f"and {vboost_ua:.4f} uA from VBOOST")
    if all(drv == BOTTOM_V for drv, _ in found):
        print(f"every cell held at the bottom of the search, {BOTTOM_V:.3f} V")
    drv, (vcc_ua, vboost_ua, vcs_v) = worse(found)
    print(f"drv_v = {drv:.3f}")
    print(f"drv_vcs_v = {vcs_v:.4f}")
    print(f"drv_vcc_ua = {vcc_ua:.4f}")
    print(f"drv_vboost_ua = {vboost_ua:.4f}")
    print(f"drv_ua = {vcc_ua + vboost_ua:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
