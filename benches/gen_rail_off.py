#!/usr/bin/env python3
"""Writes the boost rail off deck: the mode, its transitions, a lost boost rail and
power-up in three orders of the rails, on the critical column with its row path."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_benches import guarded, latest_lines, wrap  # noqa: E402

BENCHES = Path(__file__).resolve().parent
DECK = "boost_rail_off.sp"

# times in ns
RAMP = 2000.0
HOLD = 20000.0
PERIOD = 20.0
HIGH = 10.0
EDGE = 0.2
PIN_EDGE = 10.0
SOURCE_OHMS = 100
LAUNCH = 0.5
FIRST_LAUNCH = 100.0
WAKE_UP = 1000.0
STEP = 10.0

# VNW counts as settled within this of the higher rail, VCS and VWL as held within this of VCC
SETTLE_BAND_V = 0.050
HELD_BAND_MV = 20.0


@dataclass
class Case:
    """One case of the bench: the rails' and RAIL_OFF's corner points, and the accesses
    that end it. Each point is (time, level) with level 0 (off) or 1 (at the corner's
    level) and the ramp starting at that time. Holds are windows with VCC up and steady;
    offsets are further windows where only VNW is judged; settles are windows at whose
    start VNW must begin to settle on the higher rail, after a power-up or a mode exit."""
    name: str
    start: float
    vcc: list = field(default_factory=list)
    vboost: list = field(default_factory=list)
    rail_off: list = field(default_factory=list)
    writes: bool = False
    access_at: float = 0.0
    retained: bool = True
    holds: list = field(default_factory=list)
    offsets: list = field(default_factory=list)
    settles: list = field(default_factory=list)
    exit: bool = False

    @property
    def end(self):
        return self.access_at + (4 if self.writes else 2) * PERIOD

    @property
    def quiet_end(self):
        """Where the inputs of the first access start to move."""
        return self.access_at - FIRST_LAUNCH


def cases():
    """The six cases in order. Each ends with reads of row 1 (holding 0) and row 0
    (holding 1), after writing them where the case started from power-up."""
    return [
        Case("vcc_first", 0.0, vcc=[(1000.0, 1)], vboost=[(23000.0, 1)], writes=True, access_at=27000.0,
             retained=False, holds=[(3500.0, 23000.0)], offsets=[(25500.0, 27000.0)],
             settles=[(3000.0, 23000.0), (25000.0, 27000.0)]),
        Case("mode", 28000.0, vboost=[(29000.0, 0), (51000.0, 1)], rail_off=[(28000.0, 1), (54000.0, 0)],
             access_at=55000.0, holds=[(31000.0, 51000.0)], settles=[(54000.0, 55000.0)], exit=True),
        Case("transition", 56000.0, rail_off=[(56000.0, 1), (76000.0, 0)], access_at=77000.0,
             holds=[(56500.0, 76000.0)], settles=[(76000.0, 77000.0)], exit=True),
        Case("lost_boost", 78000.0, vboost=[(78000.0, 0), (100000.0, 1)], access_at=103000.0,
             holds=[(80000.0, 100000.0)], settles=[(102000.0, 103000.0)]),
        Case("boost_first", 104000.0, vcc=[(104000.0, 0), (120000.0, 1)], vboost=[(104000.0, 0), (108000.0, 1)],
             writes=True, access_at=124000.0, retained=False, offsets=[(110500.0, 120000.0)],
             settles=[(110000.0, 120000.0), (122000.0, 124000.0)]),
        Case("together", 126000.0, vcc=[(126000.0, 0), (130000.0, 1)], vboost=[(126000.0, 0), (130000.0, 1)],
             writes=True, access_at=134000.0, retained=False, settles=[(132000.0, 134000.0)]),
    ]


# stimulus

def ns(time, unit="n"):
    """A time in ns as SPICE text, exact to 1 ps however late in the run."""
    return f"{time:.3f}".rstrip("0").rstrip(".") + unit



def ramp_pwl(points, level_name, ramp=RAMP, start=0):
    """A PWL that starts at start (0 or 1) and ramps to each (time, level) over ramp ns."""
    words = [f"0 '{start}*{level_name}'"]
    level = start
    for time, target in sorted(points):
        if target == level:
            continue
        words.append(f"{ns(time)} '{level}*{level_name}' {ns(time + ramp)} '{target}*{level_name}'")
        level = target
    return "pwl(" + " ".join(words) + ")"


def rail_points(all_cases, rail):
    return [point for case in all_cases for point in getattr(case, rail)]


@dataclass
class Cycle:
    edge: float
    ce: int
    we: int
    row: int
    data: int


def access_cycles(case):
    """Writes of 1 to row 0 and 0 to row 1 where the case needs them, then reads of row 1 and row 0."""
    rows = [(1, 0, 1), (1, 1, 0)] if case.writes else []
    rows += [(0, 1, 0), (0, 0, 1)]
    return [Cycle(case.access_at + index * PERIOD, 1, we, row, data)
            for index, (we, row, data) in enumerate(rows)]


def read_checks(all_cases):
    """(case, time, expected Q) for each read, sampled just before the next rising edge."""
    checks = []
    for case in all_cases:
        for cycle in access_cycles(case):
            if not cycle.we:
                checks.append((case.name, cycle.edge + PERIOD - 1.0, 1 - cycle.row))
    return checks


def pin_pwl(cycles, value):
    """Input PWL from 0: each cycle's value launched LAUNCH ns after the previous falling
    edge, or FIRST_LAUNCH ns ahead of a group's first edge, and back to 0 after the group."""
    words = ["0 0"]
    level = 0
    previous = None
    for cycle in cycles:
        launch = (previous.edge + HIGH + LAUNCH) if previous and cycle.edge - previous.edge == PERIOD \
            else cycle.edge - FIRST_LAUNCH
        if previous and cycle.edge - previous.edge != PERIOD:
            end = previous.edge + HIGH + LAUNCH
            if level != 0:
                words.append(f"{ns(end)} '{level}*{{vdd}}' {ns(end + EDGE)} 0")
                level = 0
        target = value(cycle)
        if target != level:
            words.append(f"{ns(launch)} '{level}*{{vdd}}' {ns(launch + EDGE)} '{target}*{{vdd}}'")
            level = target
        previous = cycle
    if previous and level != 0:
        end = previous.edge + HIGH + LAUNCH
        words.append(f"{ns(end)} '{level}*{{vdd}}' {ns(end + EDGE)} 0")
    return "pwl(" + " ".join(words) + ")"


def clock_pwl(cycles):
    words = ["0 0"]
    for cycle in cycles:
        words.append(f"{ns(cycle.edge)} 0 {ns(cycle.edge + EDGE)} {{vdd}}")
        words.append(f"{ns(cycle.edge + HIGH)} {{vdd}} {ns(cycle.edge + HIGH + EDGE)} 0")
    return "pwl(" + " ".join(words) + ")"


def stimulus(all_cases):
    cycles = [cycle for case in all_cases for cycle in access_cycles(case)]
    lines = [
        "* rails through their source resistance, both off at the start",
        wrap(f"Vvcc vcc_src 0 {ramp_pwl(rail_points(all_cases, 'vcc'), '{vdd}')}"),
        "Rvcc vcc_src vcc 1",
        wrap(f"Vvboost vboost_src 0 {ramp_pwl(rail_points(all_cases, 'vboost'), '{vbr}')}"),
        "Rvboost vboost_src vboost 1",
        "",
        "* RAIL_OFF, a static pin moved with 10 ns edges",
        wrap(f"Vrail_off rail_off_src 0 {ramp_pwl(rail_points(all_cases, 'rail_off'), '{vdd}', ramp=PIN_EDGE)}"),
        f"Rrail_off rail_off_src rail_off {SOURCE_OHMS}",
        "",
        "* accesses through the source impedance, inputs low while the rails move",
        wrap(f"Vclk clk_src 0 {clock_pwl(cycles)}"),
        f"Rclk clk_src clk {SOURCE_OHMS}",
    ]
    pins = {"ce": lambda cycle: cycle.ce, "we": lambda cycle: cycle.we,
            "a0": lambda cycle: cycle.row, "d": lambda cycle: cycle.data}
    for pin, value in pins.items():
        lines.append(wrap(f"V{pin} {pin}_src 0 {pin_pwl(cycles, value)}"))
        lines.append(f"R{pin} {pin}_src {pin} {SOURCE_OHMS}")
    lines += [f"R{pin} {pin} 0 {SOURCE_OHMS}" for pin in ("boost_off", "a1", "a2", "a3")]
    return lines


# measurements

def bits_lines(checks):
    """For each case, the reads whose Q sits on the expected side of VCC/2."""
    lines, names = [], []
    for name in dict.fromkeys(case for case, _, _ in checks):
        lines.append(f"let {name}_bits = 0")
        names.append(f"{name}_bits")
    for index, (name, at, expected) in enumerate(checks):
        compare = "gt" if expected else "lt"
        lines += [f"meas tran q_at{index} find v(q) at={ns(at)}",
                  f"meas tran vcc_at{index} find v(vcc) at={ns(at)}",
                  f"let {name}_bits = {name}_bits + (q_at{index} {compare} vcc_at{index} / 2)"]
    return lines, names


def highest_lines(name, expressions, windows):
    """Highest value of any of the expressions (vectors) over the windows."""
    if not windows:
        raise ValueError(f"{name} has no window")
    lines, candidates = [], []
    for index, (start, end) in enumerate(windows):
        if not end > start:
            raise ValueError(f"window {index} of {name} ends at {end} ns, not after its start at {start} ns")
        for number, expression in enumerate(expressions):
            candidate = f"{name}_{index}_{number}"
            lines.append(f"meas tran {candidate} max {expression} from={ns(start)} to={ns(end)}")
            candidates.append(candidate)
    return lines + latest_lines(name, candidates)


def droop_lines(name, node, reference, windows):
    """Largest drop of node below reference over the windows, in mV; negative when it
    stays above."""
    lines = [f"let {name}_gap = v({reference}) - v({node})"]
    lines += highest_lines(f"{name}_v", [f"{name}_gap"], windows)
    return lines + [f"let {name}_mv = 1000 * {name}_v"]


def settle_lines(name, error, start, end, band=SETTLE_BAND_V):
    """Time from start until the vector error last crosses the band, in ns, with the
    checks that it is inside at end and that it entered the band in the window or was
    inside from its start."""
    if not end > start:
        raise ValueError(f"settling window {name} ends at {end} ns, not after its start at {start} ns")
    return [
        f"meas tran {name}_error_end find {error} at={ns(end)}",
        f"meas tran {name}_error_start find {error} at={ns(start)}",
        f"let {name}_last = {ns(start, 'e-9')}",
        f"meas tran {name}_last when {error}={band:g} cross=last from={ns(start)} to={ns(end)}",
        f"let {name}_ns = ({name}_last - {ns(start, 'e-9')}) * 1e9",
        f"let {name}_inside = {name}_error_end lt {band:g}",
        f"let {name}_entered = ({name}_error_start lt {band:g}) + ({name}_last gt {ns(start, 'e-9')})",
    ]


def worst_settle_lines(name, settles):
    """The latest of several settling times, with every one's checks."""
    lines = latest_lines(name, [f"{settle}_ns" for settle in settles])
    checks = []
    for settle in settles:
        checks += [(f"{settle}_inside", "not_settled"), (f"{settle}_entered", "never_inside")]
    return lines, checks


def charge_lines(name, start, end):
    """Charge drawn from each rail (nC) and its peak current (mA) over the window."""
    if not end > start:
        raise ValueError(f"charge window {name} ends at {end} ns, not after its start at {start} ns")
    lines = []
    for rail in ("vcc", "vboost"):
        lines += [f"meas tran {name}_q{rail} integ i(v{rail}) from={ns(start)} to={ns(end)}",
                  f"let {name}_{rail}_nc = -1e9 * {name}_q{rail}",
                  f"meas tran {name}_i{rail} min i(v{rail}) from={ns(start)} to={ns(end)}",
                  f"let {name}_{rail}_peak_ma = -1e3 * {name}_i{rail}"]
    return lines


def mean_current_lines(name, start, end):
    """Mean current drawn from each rail over the window, in uA."""
    if not end > start:
        raise ValueError(f"current window {name} ends at {end} ns, not after its start at {start} ns")
    lines = []
    for rail in ("vcc", "vboost"):
        lines += [f"meas tran {name}_avg{rail} avg i(v{rail}) from={ns(start)} to={ns(end)}",
                  f"let {name}_{rail}_ua = -1e6 * {name}_avg{rail}"]
    return lines


def control(all_cases):
    stop = all_cases[-1].end
    by_name = {case.name: case for case in all_cases}
    lines = ["* the higher rail, and the distances of VNW and VWL from their rails",
             "let higher = (v(vcc) + v(vboost) + abs(v(vcc) - v(vboost))) / 2",
             "let vnw_error = abs(v(vnw) - higher)",
             "let vwl_error = abs(v(vwl) - v(vboost))",
             "let vnw_over_vcc = v(vnw) - v(vcc)",
             ""]

    checks = read_checks(all_cases)
    bits, figures = bits_lines(checks)
    lines += ["* each read against the value written", *bits, ""]

    # cell supplies, wordline rail and wordlines while the data must hold
    holds = [window for case in all_cases for window in case.holds]
    retained = [(case.start, case.quiet_end) for case in all_cases if case.retained]
    lines += ["* cell supplies and wordline rail at VCC, wordlines low"]
    lines += droop_lines("vcs_droop", "xcolumn.vcs", "vcc", holds)
    lines += droop_lines("vwl_droop", "vwl", "vcc", holds)
    lines += highest_lines("wordline_max_v", [f"v({node})" for node in
                                              ("rwl0", "rwl1", "wwl0", "wwl1", "rwl_rest", "wwl_rest")], retained)
    figures += ["vcs_droop_mv", "vwl_droop_mv", "wordline_max_v"]
    lines.append("")

    # VNW on the higher rail, apart from the transition, where it sits at VCC by design
    lines += ["* VNW against the higher rail in steady states, and its lowest against VCC"]
    steady = [window for case in all_cases if case.name != "transition" for window in case.holds + case.offsets]
    lines += highest_lines("vnw_offset_v", ["vnw_error"], steady)
    lines += ["let vnw_offset_mv = 1000 * vnw_offset_v",
              f"meas tran vnw_over_vcc_low min vnw_over_vcc from={ns(all_cases[0].settles[0][0])} to={ns(stop)}",
              "let vnw_below_vcc_mv = -1000 * vnw_over_vcc_low"]
    accesses = [(case.quiet_end, case.end) for case in all_cases]
    lines += ["let vnw_gap = v(vboost) - v(vnw)"]
    lines += highest_lines("vnw_access_droop_v", ["vnw_gap"], accesses)
    lines += ["let vnw_access_droop_mv = 1000 * vnw_access_droop_v"]
    figures += ["vnw_offset_mv", "vnw_below_vcc_mv", "vnw_access_droop_mv"]
    lines.append("")

    # selector start-up after each power-up, and the wake-up after each exit of the mode
    lines += ["* VNW settling after power-up, VNW and VWL after RAIL_OFF falls"]
    startup, wake = [], []
    for case in all_cases:
        for index, (start, end) in enumerate(case.settles):
            # a coming read moves the cell supplies, which loads VNW
            end = min(end, case.quiet_end)
            name = f"{case.name}_vnw{index}"
            lines += settle_lines(name, "vnw_error", start, end)
            if case.exit:
                wake.append(name)
                lines += settle_lines(f"{case.name}_vwl", "vwl_error", start, end, band=HELD_BAND_MV / 1000)
                wake.append(f"{case.name}_vwl")
            else:
                startup.append(name)
    startup_lines, startup_checks = worst_settle_lines("startup_settle_ns", startup)
    wake_lines, wake_checks = worst_settle_lines("wake_up_ns", wake)
    lines += startup_lines + wake_lines + [""]

    lines += ["* charge and peak current into each rail, case by case"]
    for case in all_cases:
        lines += charge_lines(case.name, case.start, case.end)
        figures += [f"{case.name}_{rail}_{unit}" for rail in ("vcc", "vboost") for unit in ("nc", "peak_ma")]
    for name in ("mode", "transition"):
        hold_end = by_name[name].holds[0][1]
        lines += mean_current_lines(f"{name}_hold", hold_end - HOLD / 2, hold_end)
        figures += [f"{name}_hold_{rail}_ua" for rail in ("vcc", "vboost")]
    lines.append("")

    lines += guarded(stop, figures)
    lines += guarded(stop, ["startup_settle_ns"], startup_checks)
    lines += guarded(stop, ["wake_up_ns"], wake_checks)
    return lines


def saves():
    nodes = ["clk", "q", "vcc", "vboost", "vnw", "vwl", "xcolumn.vcs", "rwl0", "rwl1", "wwl0", "wwl1",
             "rwl_rest", "wwl_rest", "vvcc#branch", "vvboost#branch"]
    return [wrap("save " + " ".join(nodes))]


def deck():
    all_cases = cases()
    stop = all_cases[-1].end
    lines = [
        "* Subdra boost rail off bench: the mode, its transitions, a lost boost rail and power-up in three orders",
        "* Generated by benches/gen_rail_off.py; edit the generator, not this file.",
        "",
        ".include $ROOT/spice/control.spice",
        ".include $ROOT/spice/column.spice",
        ".include $ROOT/benches/column_loads.cir",
        "",
        ".param vbr={min(vdd+boost, 1.95)}",
        "",
        *stimulus(all_cases),
        "",
        "* control, the well selector, one column with its bit slice and shifter, the rail",
        "* switch and rows 0 and 1 with their drivers, the other rows and columns as loads",
        ".include $ROOT/benches/critical_column.cir",
        "",
        "* The trapezoidal rule let a held cell jump to its other state in one long step as",
        "* RAIL_OFF fell at fs_hot, and rang after it, so this long run integrates by Gear.",
        ".options method=gear",
        f".tran {ns(STEP)} {ns(stop)}",
        "",
        ".control",
        "set num_threads=1",
        *saves(),
        "run",
        "",
        *control(all_cases),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main(argv):
    target = Path(argv[1]) if len(argv) > 1 else BENCHES
    (target / DECK).write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
