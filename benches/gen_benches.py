#!/usr/bin/env python3
"""Writes the whole-macro decks (array, energy, leakage, write-after-write) from cycle lists."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
PERIOD = 20.0
FIRST_EDGE = 20.0
EDGE = 0.2
SOURCE_OHMS = 100
BITS = 16
WORDS = 16
CHECKER = 0x5555

# Rows that a deck never writes hold all ones, so each of their read drivers is on and
# leaks from its read bitline.
UNWRITTEN_FILL = 0xFFFF

# bitcell gate sizes on the wordlines, for the lumped loads of the other columns
READ_STACK_W = 0.42
READ_STACK_L = 1.0
PASS_GATE_W = 0.42
PASS_GATE_L = 0.15

# wordline wire inside one drawn column, from its extraction (fF)
COLUMN_RWL_FF = 1.47
COLUMN_WWL_FF = 1.92


@dataclass
class Cycle:
    ce: int = 0
    we: int = 0
    address: int = 0
    data: int = 0
    high: float = 10.0
    we_toggle: tuple = ()


def read(address, high=10.0):
    return Cycle(1, 0, address, 0, high)


def write(address, data, high=10.0):
    return Cycle(1, 1, address, data, high)


def idle(high=10.0):
    return Cycle(0, 0, 0, 0, high)


def checker_word(row, inverse=False):
    word = CHECKER if row % 2 == 0 else CHECKER ^ 0xFFFF
    return word ^ 0xFFFF if inverse else word


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


# stimulus

def pin_levels(cycles, pin):
    levels = []
    for cycle in cycles:
        if pin == "CE":
            levels.append(cycle.ce)
        elif pin == "WE":
            levels.append(cycle.we)
        elif pin.startswith("A"):
            levels.append((cycle.address >> int(pin[1:])) & 1)
        else:
            levels.append((cycle.data >> int(pin[1:])) & 1)
    return levels


def pwl_points(levels, launch, garbage):
    """Times (ns) and levels (0/1) of one input pin.

    Cycle k's value is launched at launch ns after the falling edge of cycle k-1. With
    garbage set, the pin carries the complement from 1 ns after each rising edge until
    4 ns before the next one, so only the specified setup and hold window is valid.
    """
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        edge = edge_time(index)
        if garbage:
            wrong_from = edge_time(index - 1) + 1.0
            points.append((wrong_from, 1 - levels[index]))
            points.append((edge - 4.0, levels[index]))
        else:
            points.append((edge - PERIOD / 2 + launch, levels[index]))
    return points


def toggle_points(points, cycles, launch=0.0):
    """Adds the WE pulses of each cycle's we_toggle to that pin's points.

    Each pulse is a (start, end) pair in ns after the cycle's value is launched, during
    which WE carries the complement. A pulse must end before the setup window opens 4 ns
    ahead of the cycle's edge.
    """
    points = list(points)
    levels = pin_levels(cycles, "WE")
    for index, cycle in enumerate(cycles):
        if cycle.we_toggle and index == 0:
            raise ValueError("the first cycle has no low phase to toggle WE in")
        launched = edge_time(index) - PERIOD / 2 + launch
        for start, end in cycle.we_toggle:
            if not 0 < start < end or launched + end > edge_time(index) - 4.0:
                raise ValueError(f"WE pulse {start} ns to {end} ns of cycle {index} is outside its low phase")
            points += [(launched + start, 1 - levels[index]), (launched + end, levels[index])]
    return sorted(points)


def pwl_text(points, level_name):
    words = []
    last = None
    for time, level in points:
        value = f"'{level}*{level_name}'"
        if last is None:
            words.append(f"0 {value}")
        elif level != last:
            words.append(f"{time:g}n '{last}*{level_name}' {time + EDGE:g}n {value}")
        last = level
    return "pwl(" + " ".join(words) + ")"


def clock_points(cycles):
    words = ["0 0"]
    for index, cycle in enumerate(cycles):
        edge = edge_time(index)
        words.append(f"{edge:g}n 0 {edge + EDGE:g}n {{vdd}}")
        words.append(f"{edge + cycle.high:g}n {{vdd}} {edge + cycle.high + EDGE:g}n 0")
    return "pwl(" + " ".join(words) + ")"


def wrap(text, width=100):
    lines, current = [], ""
    for word in text.split(" "):
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+"
        current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


RAIL_LINES = [
    "* rails through their source resistance, already up at the operating point so that",
    "* the preset cells hold",
    "Vvcc vcc_src 0 {vdd}",
    "Rvcc vcc_src vcc 1",
    "Vvboost vboost_src 0 {min(vdd+boost, 1.95)}",
    "Rvboost vboost_src vboost 1",
]


def stimulus(cycles, launch=0.0, garbage=False, boost_off=0, bits=BITS, rail_off="0", rails=RAIL_LINES):
    pins = ["CE", "WE"] + [f"A{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(bits)]
    lines = [
        *rails,
        "",
        "* inputs through the source impedance",
        wrap(f"Vclk clk_src 0 {clock_points(cycles)}"),
        f"Rclk clk_src clk {SOURCE_OHMS}",
        f"Vboost_off boost_off_src 0 pwl(0 0 2n {{{boost_off}*vdd}})",
        f"Rboost_off boost_off_src boost_off {SOURCE_OHMS}",
        f"Vrail_off rail_off_src 0 {rail_off}",
        f"Rrail_off rail_off_src rail_off {SOURCE_OHMS}",
    ]
    for pin in pins:
        points = pwl_points(pin_levels(cycles, pin), launch, garbage)
        if pin == "WE" and any(cycle.we_toggle for cycle in cycles):
            if garbage:
                raise ValueError("WE pulses go on a clean stimulus only")
            points = toggle_points(points, cycles, launch)
        name = pin.lower()
        lines.append(wrap(f"V{name} {name}_src 0 {pwl_text(points, 'vdd')}"))
        lines.append(f"R{name} {name}_src {name} {SOURCE_OHMS}")
    return lines


MACRO_LEVELS = [f".include $ROOT/spice/{level}.spice" for level in ("control", "rowdec", "column", "bit_io", "subdra")]


def macro_lines():
    data = " ".join(f"d{bit}" for bit in range(BITS))
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    lines = [
        "* the macro, each output loaded by a kit inverter and its wire",
        wrap(f"xdut clk ce we boost_off rail_off a0 a1 a2 a3 {data} {outputs} vcc vboost 0 subdra"),
    ]
    for bit in range(BITS):
        lines.append(f"xqload{bit} q{bit} 0 0 vcc vcc q{bit}_load sky130_fd_sc_hd__inv_1")
        lines.append(f"Cqwire{bit} q{bit} 0 10f")
    return lines


# presets

def cell_node(row, node, column=None):
    """Storage node q or qb of one bitcell, in the macro (column given) or in a column bench.

    The column is simulated from its flat extraction, where xcell3/q becomes xcell3_q.
    """
    owner = "xcolumn" if column is None else f"xdut.xcol{column}"
    return f"{owner}.xcell{row}_{node}"


def preset_lines(words, macro=True):
    """An .ic line that holds each row's word (16 bits in the macro, bit 0 in a column bench).

    Each cell is preset through the node that holds 0, so the preset does not depend on
    the supply, and the other node resolves at the operating point.
    """
    if sorted(words) != list(range(WORDS)):
        raise ValueError(f"presets cover rows {sorted(words)}, not all {WORDS}")
    columns = range(BITS) if macro else [None]
    terms = []
    for row in range(WORDS):
        for column in columns:
            bit = (words[row] >> (column or 0)) & 1
            terms.append(f"v({cell_node(row, 'qb' if bit else 'q', column)})=0")
    return [wrap(".ic " + " ".join(terms))]


def first_writes(cycles):
    """The first word written to each row."""
    words = {}
    for cycle in cycles:
        if cycle.ce and cycle.we:
            words.setdefault(cycle.address, cycle.data)
    return words


def complement_presets(cycles, fill=None, macro=True):
    """Each written row starts from the complement of its first write, so that write flips
    every cell, and the rows never written hold fill."""
    mask = (1 << BITS) - 1 if macro else 1
    written = first_writes(cycles)
    words = {row: (written[row] ^ mask) if row in written else fill for row in range(WORDS)}
    if None in words.values():
        raise ValueError("rows that are never written need a fill word")
    return preset_lines(words, macro)


# measurements

def guarded(end, figures, checks=()):
    """Echo lines that print the figures only when the run reached the window's end and
    every further (condition, word) check holds; otherwise the failed check's word.

    ngspice measures a window beyond the last time point as zero, which would pass for a
    quiet circuit, so such a figure is printed as a word that no reader takes for a number.
    """
    checks = [(f"time[length(time) - 1] ge {end:g}e-9", "window_beyond_run"), *checks]
    lines = []
    for depth, (condition, _) in enumerate(checks):
        lines.append("  " * depth + f"if {condition}")
    lines += ["  " * len(checks) + f'echo "{figure} = $&{figure}"' for figure in figures]
    for depth, (_, word) in reversed(list(enumerate(checks))):
        lines.append("  " * depth + "else")
        lines += ["  " * (depth + 1) + f'echo "{figure} = {word}"' for figure in figures]
        lines.append("  " * depth + "end")
    return lines


def energy_lines(name, start, end):
    """Energy drawn from both rails between start and end (ns), printed in pJ.

    The source currents are negative while a rail delivers charge, so the drawn charge is
    minus their integral, and each charge is weighted by its own rail's source voltage.
    """
    if not end > start:
        raise ValueError(f"energy window {name} ends at {end} ns, not after its start at {start} ns")
    return [
        f"meas tran {name}_qvcc integ i(vvcc) from={start:g}n to={end:g}n",
        f"meas tran {name}_qvboost integ i(vvboost) from={start:g}n to={end:g}n",
        f"meas tran {name}_vvcc avg v(vcc_src) from={start:g}n to={end:g}n",
        f"meas tran {name}_vvboost avg v(vboost_src) from={start:g}n to={end:g}n",
        f"let {name}_pj = -1e12 * ({name}_qvcc * {name}_vvcc + {name}_qvboost * {name}_vvboost)",
    ] + guarded(end, [f"{name}_pj"])


def rail_current_lines(name, start, end):
    """Mean current drawn from each rail and from both, between start and end (ns), in uA."""
    if not end > start:
        raise ValueError(f"current window {name} ends at {end} ns, not after its start at {start} ns")
    return [
        f"meas tran {name}_ivcc avg i(vvcc) from={start:g}n to={end:g}n",
        f"meas tran {name}_ivboost avg i(vvboost) from={start:g}n to={end:g}n",
        f"let {name}_vcc_ua = -1e6 * {name}_ivcc",
        f"let {name}_vboost_ua = -1e6 * {name}_ivboost",
        f"let {name}_ua = {name}_vcc_ua + {name}_vboost_ua",
    ]


def current_lines(name, start, end):
    """The rail currents of rail_current_lines, printed."""
    return rail_current_lines(name, start, end) + guarded(end, [f"{name}_vcc_ua", f"{name}_vboost_ua", f"{name}_ua"])


def check_lines(cycles, sample_after=19.0):
    """Counts the output bits that match the word last written at each read address."""
    memory = {}
    lines = [
        "meas tran vcc_level find v(vcc) at=10n",
        "let half = vcc_level / 2",
        "let correct_bits = 0",
    ]
    for index, cycle in enumerate(cycles):
        if not cycle.ce:
            continue
        if cycle.we:
            memory[cycle.address] = cycle.data
            continue
        if cycle.address not in memory:
            raise ValueError(f"cycle {index} reads address {cycle.address} before any write")
        at = edge_time(index) + sample_after
        for bit in range(BITS):
            expected = (memory[cycle.address] >> bit) & 1
            sample = f"s{index}_{bit}"
            compare = "gt" if expected else "lt"
            lines.append(f"meas tran {sample} find v(q{bit}) at={at:g}n")
            lines.append(f"let correct_bits = correct_bits + ({sample} {compare} half)")
    lines.append('echo "correct_bits = $&correct_bits"')
    return lines


def wordline_count_lines():
    names = [f"xdut.rwl{row}" for row in range(WORDS)] + [f"xdut.wwl{row}" for row in range(WORDS)]
    terms = " + ".join(f"(v({name}) gt wl_half)" for name in names)
    return [
        "let wl_half = vcc_level / 2",
        wrap(f"let wl_count = {terms}"),
        "let wordlines_high_max = vecmax(wl_count)",
        'echo "wordlines_high_max = $&wordlines_high_max"',
    ]


RAIL_SAVES = ("vcc_src", "vboost_src", "vvcc#branch", "vvboost#branch")


def saves(extra=(), outputs=BITS):
    nodes = ["clk", "vcc"] + [f"q{bit}" for bit in range(outputs)] + list(extra)
    return [wrap("save " + " ".join(nodes))]


# decks

# The well rail is fed by a switch whose gate comes from gates on that rail, which took
# the operating point five times the Newton iterations, so it gets its level: VBOOST,
# or VCC with RAIL_OFF high, where mode is the leakage deck's parameter for it.
BOOST_LEVEL = "min(vdd+boost, 1.95)"


def well_nodeset(prefix="xdut.", mode=False):
    if mode:
        level = f"mode*vdd+(1-mode)*{BOOST_LEVEL}"
        roff, roff_n = "mode*vdd", f"(1-mode)*{BOOST_LEVEL}"
    else:
        level, roff, roff_n = BOOST_LEVEL, "0", BOOST_LEVEL
    return [f".nodeset v({prefix}vnw)={{{level}}} v({prefix}roff)={{{roff}}} v({prefix}roff_n)={{{roff_n}}}"]


# ngspice never steps further than the print step, which set the run time of the long
# decks; edges are still resolved by its own error control.
def deck(title, cycles, control, launch=0.0, garbage=False, boost_off=0, extra_saves=(), stop=None,
         circuit=None, bits=BITS, outputs=BITS, initial=(), step=0.5, rail_off="0", rails=RAIL_LINES,
         nodeset=None):
    stop = stop if stop is not None else edge_time(len(cycles))
    circuit = circuit if circuit is not None else MACRO_LEVELS + [""] + macro_lines()
    lines = [
        f"* {title}",
        "* Generated by benches/gen_benches.py; edit the generator, not this file.",
        "",
    ]
    lines += stimulus(cycles, launch, garbage, boost_off, bits, rail_off, rails)
    nodeset = nodeset if nodeset is not None else well_nodeset()
    lines += [""] + circuit + [""] + list(initial) + nodeset
    lines += ["", f".tran {step:g}n {stop:g}n", "", ".control", "set num_threads=1"]
    lines += saves(extra_saves, outputs)
    lines += ["run", ""] + control + [".endc", ".end", ""]
    return "\n".join(lines)


def array_cycles(rows=range(WORDS)):
    cycles = [idle(), idle()]
    for inverse, high in ((False, 6.0), (True, 10.0)):
        cycles += [write(row, checker_word(row, inverse), high) for row in rows]
        cycles += [read(row, high) for row in rows]
    return cycles


def array_deck():
    cycles = array_cycles()
    wordlines = [f"xdut.rwl{row}" for row in range(WORDS)] + [f"xdut.wwl{row}" for row in range(WORDS)]
    control = check_lines(cycles) + wordline_count_lines()
    return deck("Subdra array bench: checkerboard and its inverse written and read on the whole macro",
                cycles, control, garbage=True, extra_saves=wordlines, initial=complement_presets(cycles))


# The two rows at each end of the column: row 0 next to the periphery, row 15 at the
# far end of the bitlines, each beside its neighbour with the opposite word.
SHORT_ROWS = (0, 1, 14, 15)


def array_short_deck():
    cycles = array_cycles(SHORT_ROWS)
    control = check_lines(cycles)
    return deck("Subdra short array bench: both checkerboards on four words of the whole macro",
                cycles, control, garbage=True,
                initial=complement_presets(cycles, fill=UNWRITTEN_FILL))


def energy_cycles():
    return [idle(), idle(),
            write(0, 0xFFFF), write(1, 0x0000),
            read(0), read(1), read(0), read(1),
            write(2, 0xFFFF), read(0), read(1),
            write(2, 0xFFFF), Cycle(1, 0, 0, 0, we_toggle=(WE_TOGGLE_NS,))]


# WE back high from 3 ns to 5 ns after the read is launched: after the latches open and
# before the setup window, so the cell supplies can fall and rise again.
WE_TOGGLE_NS = (3.0, 5.0)

MACRO_FILE = BENCHES.parent / "spice" / "subdra.spice"

# Blocks of the macro whose supply pins the energy bench meters apart, by instance name
SUPPLY_GROUPS = (
    ("control", r"xcontrol"),
    ("rowdec", r"xrowdec"),
    ("rail", r"xrailshift|xrail"),
    ("well", r"xwell"),
    ("columns", r"xcol\d+"),
    ("slices", r"xio\d+"),
)
RAILS = ("vcc", "vboost")


def spice_cards(text):
    """The lines of a SPICE text with continuations joined and comments dropped."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not cards:
                raise ValueError("continuation before any card")
            cards[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            cards.append(line.strip())
    return cards


def supply_group(instance):
    matches = [name for name, pattern in SUPPLY_GROUPS if re.fullmatch(pattern, instance, re.IGNORECASE)]
    if len(matches) != 1:
        raise ValueError(f"instance {instance} belongs to {len(matches)} supply groups")
    return matches[0]


def rail_pin(rail, group):
    return f"{rail}_{group}"


def metered_macro(text, name="subdra", metered="subdra_metered"):
    """The macro subcircuit of text renamed metered, with the VCC and VBOOST pins of each
    supply group apart.

    Returns the subcircuit's lines and the (rail, group) pins in port order. Every
    instance must belong to exactly one group, and every device that is not an instance
    must stay off the rails.
    """
    cards = spice_cards(text)
    heads = [index for index, card in enumerate(cards) if card.lower().split()[:2] == [".subckt", name]]
    if len(heads) != 1:
        raise ValueError(f"{len(heads)} definitions of {name}")
    body = []
    for card in cards[heads[0] + 1:]:
        if card.lower().startswith(".ends"):
            break
        body.append(card)
    else:
        raise ValueError(f"{name} has no .ends")

    ports = cards[heads[0]].split()[2:]
    if [port.upper() for port in ports[-3:]] != ["VCC", "VBOOST", "VSS"]:
        raise ValueError(f"{name} does not end its ports with VCC VBOOST VSS")
    used, lines = [], []
    for card in body:
        words = card.split()
        if words[0].lower().startswith("x"):
            group = supply_group(words[0])
            renamed = []
            for word in words[1:-1]:
                rail = word.lower()
                if rail in RAILS:
                    if (rail, group) not in used:
                        used.append((rail, group))
                    word = rail_pin(rail, group)
                renamed.append(word)
            lines.append(wrap(" ".join([words[0], *renamed, words[-1]])))
        elif any(word.lower() in RAILS for word in words[1:3]):
            raise ValueError(f"{words[0]} sits on a rail outside every supply group")
        else:
            lines.append(wrap(card))
    pins = [(rail, group) for group, _ in SUPPLY_GROUPS for rail in RAILS if (rail, group) in used]
    header = ports[:-3] + [rail_pin(rail, group) for rail, group in pins] + ports[-1:]
    return [wrap(f".subckt {metered} " + " ".join(header)), *lines, f".ends {metered}"], pins


def meter_name(rail, group):
    return f"vm_{rail}_{group}"


def metered_macro_lines():
    """The macro from spice/subdra.spice with a meter on each supply group, and its loads."""
    data = " ".join(f"d{bit}" for bit in range(BITS))
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    subcircuit, pins = metered_macro(MACRO_FILE.read_text())
    rails = " ".join(rail_pin(rail, group) for rail, group in pins)
    lines = [
        "* The macro of spice/subdra.spice, written out by the generator with the supply pins",
        "* of each block group apart, since ngspice meters no pin below the top level.",
        *subcircuit,
        "",
        "* a meter on each group's supply",
    ]
    lines += [f"{meter_name(rail, group)} {rail} {rail_pin(rail, group)} 0" for rail, group in pins]
    lines += [f"{meter_name('vcc', 'loads')} vcc vcc_loads 0"]
    lines += [
        "",
        "* the macro, each output loaded by a kit inverter and its wire",
        wrap(f"xdut clk ce we boost_off rail_off a0 a1 a2 a3 {data} {outputs} {rails} 0 subdra_metered"),
    ]
    for bit in range(BITS):
        lines.append(f"xqload{bit} q{bit} 0 0 vcc_loads vcc_loads q{bit}_load sky130_fd_sc_hd__inv_1")
        lines.append(f"Cqwire{bit} q{bit} 0 10f")
    return lines, pins + [("vcc", "loads")]


def device_probe(path, model):
    return f"@m.{path}.m{model}[id]"


# Pull-ups whose current the split moves from one group to another, as (device, model,
# its rail, the node it drives): REN's driver. The read wordline pull-ups are in the
# drawn row decoder, whose extraction renumbers them, so the wordline rail's part holds
# the read wordlines too.
REN_PULLUP = (("xdut.xcontrol.xread.xmdrvp", "sky130_fd_pr__pfet_01v8", "vcc", "xdut.ren"),)

# Parts of the split, each as its metered groups and the pull-ups moved in (+1) or out
# (-1). The cell supply switches on VCC sit in the columns' VCC group.
SPLIT_PARTS = (
    ("cell_supplies", [("vboost", "columns")], [("vcs_vcc", 1)]),
    ("well_selector", [("vcc", "well"), ("vboost", "well")], []),
    ("wordline_rail", [("vcc", "rail"), ("vboost", "rail")], []),
    ("sense_bitlines", [("vcc", "columns")], [("vcs_vcc", -1)]),
    ("control", [("vcc", "control")], [("ren", -1)]),
    ("ren_driver", [], [("ren", 1)]),
    ("row_decoder", [("vcc", "rowdec")], []),
    ("bit_slices", [("vcc", "slices"), ("vboost", "slices")], []),
    ("output_loads", [("vcc", "loads")], []),
)

# The parts of the split must add up to the rail total within this, or they are voided
SPLIT_TOLERANCE_PJ = 0.01


def moved_probes():
    """Each moved current as (name, its rail's source, the pull-ups or switches that carry it)."""
    switches = [(path, SWITCH_MODELS["vcc"], rail, fed) for path, rail, fed in VCS_SWITCHES["vcc"]]
    return (("vcs_vcc", "vcc_src", switches),
            ("ren", "vcc_src", REN_PULLUP))


def pullup_current(device):
    path, model, rail, fed = device
    return f"({device_probe(path, model)} * ((v({rail}) gt v({fed})) - (v({rail}) lt v({fed}))))"


def split_saves(pins):
    probes = [f"{meter_name(rail, group)}#branch" for rail, group in pins]
    for _, _, devices in moved_probes():
        for path, model, rail, fed in devices:
            probes += [device_probe(path, model), rail, fed]
    return tuple(dict.fromkeys(probes))


def split_lines(name, start, end, pins, moved=None, tolerance=SPLIT_TOLERANCE_PJ):
    """Energy of each part of SPLIT_PARTS between start and end (ns), in pJ, with the
    rail totals, their sum and its gap to the total of energy_lines under the same name.

    Metered groups are weighted by their rail's source voltage, like the rail totals, so
    the metered parts add up to the total exactly but for the integration; a gap beyond
    tolerance voids every part.
    """
    if not end > start:
        raise ValueError(f"energy window {name} ends at {end} ns, not after its start at {start} ns")
    metered = set(pins)
    lines = []
    for rail, group in pins:
        lines.append(f"meas tran {name}_q_{rail}_{group} integ i({meter_name(rail, group)}) "
                     f"from={start:g}n to={end:g}n")
    default_probes = moved is None
    moved = moved_probes() if default_probes else moved
    for part, _, moves in SPLIT_PARTS:
        unknown = [current for current, _ in moves if current not in [entry[0] for entry in moved]]
        if unknown:
            raise ValueError(f"part {part} moves the unprobed {unknown}")
    for current, source, devices in moved:
        terms = [pullup_current(device) for device in devices]
        # a few terms a line, since ngspice drops a long let without a word
        lines.append(f"let {name}_i_{current} = 0")
        for first in range(0, len(terms), 4):
            lines.append(wrap(f"let {name}_i_{current} = {name}_i_{current} + " + " + ".join(terms[first:first + 4])))
        lines.append(f"meas tran {name}_q_{current} integ {name}_i_{current} from={start:g}n to={end:g}n")
        lines.append(f"let {name}_{current}_pj = 1e12 * {name}_q_{current} * {name}_v{source.split('_')[0]}")

    figures = []
    for part, groups, moves in SPLIT_PARTS:
        missing = [group for group in groups if group not in metered]
        if missing:
            raise ValueError(f"part {part} needs the unmetered {missing}")
        terms = [f"{name}_q_{rail}_{group} * {name}_v{rail}" for rail, group in groups]
        expression = "1e12 * (" + " + ".join(terms) + ")" if terms else "0"
        expression += "".join(f" {'+' if sign > 0 else '-'} {name}_{current}_pj" for current, sign in moves)
        lines.append(f"let {name}_{part}_pj = {expression}")
        figures.append(f"{name}_{part}_pj")
    for rail in RAILS:
        terms = [f"{name}_q_{rail_}_{group}" for rail_, group in pins if rail_ == rail]
        lines.append(wrap(f"let {name}_{rail}_pj = 1e12 * {name}_v{rail} * (" + " + ".join(terms) + ")"))
    lines.append(wrap(f"let {name}_split_sum_pj = " + " + ".join(figures)))
    lines.append(f"let {name}_split_gap_pj = {name}_pj - {name}_split_sum_pj")
    lines.append(f"let {name}_split_tolerance_pj = {tolerance:g}")
    figures = [f"{name}_{rail}_pj" for rail in RAILS] + figures + [f"{name}_split_sum_pj"]
    checks = [(f"abs({name}_split_gap_pj) le {name}_split_tolerance_pj", "split_gap_too_large")]

    # The switch fingers are probed by their extracted names, which move with the layout.
    if default_probes:
        lines += switch_shape_lines(name)
        switches = len(VCS_SWITCHES["vboost"]) + len(VCS_SWITCHES["vcc"])
        checks.append((f"{name}_switches_found eq {switches}", "probe_not_supply_switch"))
    lines += guarded(end, [f"{name}_split_gap_pj", f"{name}_split_tolerance_pj"])
    lines += guarded(end, figures, checks)
    return lines


def energy_deck():
    """Energy of one 20 ns clock period of a read, the worst of four placements.

    Reads after a read are taken from rising edge to rising edge (all bits discharging,
    then all holding). A read after a write is taken both from its rising edge and from
    the write's falling edge, so that the cell supplies rising to VBOOST for it count.
    The last read after a write repeats that window with WE toggled in its low phase.
    """
    cycles = energy_cycles()
    circuit, pins = metered_macro_lines()
    control = ["meas tran vcc_level find v(vcc) at=10n"]
    control += energy_lines("discharge_read", edge_time(6), edge_time(7))
    control += energy_lines("hold_read", edge_time(7), edge_time(8))
    control += energy_lines("read_after_write", edge_time(9), edge_time(10))
    control += energy_lines("read_after_write_from_fall", edge_time(8) + 10.0, edge_time(9) + 10.0)
    control += energy_lines("write_low_phase_and_read", edge_time(8) + 10.0, edge_time(10))
    control += latest_lines("read_pj", ["discharge_read_pj", "hold_read_pj", "read_after_write_pj",
                                        "read_after_write_from_fall_pj"])
    control += guarded(edge_time(10), ["read_pj"])
    control += ["", "* split of the read after a write, from the write's falling edge"]
    control += split_lines("read_after_write_from_fall", edge_time(8) + 10.0, edge_time(9) + 10.0, pins)
    control += ["", "* the same read with WE toggled in its low phase"]
    control += energy_lines("read_we_toggle", edge_time(11) + 10.0, edge_time(12) + 10.0)
    control += split_lines("read_we_toggle", edge_time(11) + 10.0, edge_time(12) + 10.0, pins)
    levels = [line for line in MACRO_LEVELS if "subdra" not in line]
    return deck("Subdra energy bench: reads of all-discharge and all-hold words on the whole macro",
                cycles, control, extra_saves=RAIL_SAVES + split_saves(pins), step=0.1,
                circuit=levels + [""] + circuit,
                initial=complement_presets(cycles, fill=UNWRITTEN_FILL))


# Switches that feed the wordline rail and each column's cell supply, as (switch, its rail,
# the fed node), the VBOOST side first. The column's are inside it, so they need new names
# once it is extracted.
VWL_SWITCHES = (("xdut.xrail.xmpb", "vboost", "xdut.vwl"), ("xdut.xrail.xmpc", "vcc", "xdut.vwl"))
# Each rail's switches are of one kind: the VBOOST ones at high threshold, so that they
# hold off all of VCC with the boost rail off.
SWITCH_MODELS = {"vboost": "sky130_fd_pr__pfet_01v8_hvt", "vcc": "sky130_fd_pr__pfet_01v8"}
# The cell supply switches of one drawn column, by their names in its flat extraction:
# two 2 um fingers of each PMOS. Magic numbers the extracted devices, so a change of the
# layout can rename them. The deck checks that every probe is a 2 um by 0.15 um PMOS and
# voids the split if one is not.
SUPPLY_SWITCH_FINGERS = {"vboost": ("x7", "x59"), "vcc": ("x42", "x134")}
SUPPLY_SWITCH_W = 2e-6
SUPPLY_SWITCH_L = 0.15e-6
VCS_SWITCHES = {rail: [(f"xdut.xcol{column}.{finger}", rail, f"xdut.xcol{column}.vcs")
                       for column in range(BITS) for finger in fingers]
                for rail, fingers in SUPPLY_SWITCH_FINGERS.items()}


def switch_probe(path, rail):
    model = SWITCH_MODELS[rail]
    return f"@m.{path}.m{model}[id]"


def switch_current(switch):
    """Current that a kit PMOS switch passes from its rail into the node it feeds.

    The kit's BSIM4 devices report [id] with the same sign in either direction of
    conduction, so the direction is taken from the voltage across the switch.
    """
    path, rail, fed = switch
    return f"({switch_probe(path, rail)} * ((v({rail}) gt v({fed})) - (v({rail}) lt v({fed}))))"


def block_current_lines(name, start, end):
    """Mean current into the wordline rail and the cell supplies, and the rest of each rail, in uA.

    Needs the rail totals of rail_current_lines under the same name.
    """
    sums = {
        "vwl_vboost": [switch_current(VWL_SWITCHES[0])],
        "vwl_vcc": [switch_current(VWL_SWITCHES[1])],
        "vcs_vboost": [switch_current(switch) for switch in VCS_SWITCHES["vboost"]],
        "vcs_vcc": [switch_current(switch) for switch in VCS_SWITCHES["vcc"]],
    }
    lines = []
    for part, terms in sums.items():
        # a few terms a line, since ngspice drops a long let without a word
        lines.append(f"let {name}_{part} = 0")
        for first in range(0, len(terms), 4):
            lines.append(wrap(f"let {name}_{part} = {name}_{part} + " + " + ".join(terms[first:first + 4])))
        lines.append(f"meas tran {name}_i{part} avg {name}_{part} from={start:g}n to={end:g}n")
    lines += [
        f"let {name}_vwl_ua = 1e6 * ({name}_ivwl_vboost + {name}_ivwl_vcc)",
        f"let {name}_vcs_ua = 1e6 * ({name}_ivcs_vboost + {name}_ivcs_vcc)",
        f"let {name}_vboost_rest_ua = {name}_vboost_ua - 1e6 * ({name}_ivwl_vboost + {name}_ivcs_vboost)",
        f"let {name}_vcc_rest_ua = {name}_vcc_ua - 1e6 * ({name}_ivwl_vcc + {name}_ivcs_vcc)",
    ]
    return lines


def switch_shape_lines(name):
    """Counts the cell supply probes that are 2 um by 0.15 um devices, as the switches are."""
    lines = [f"let {name}_switches_found = 0"]
    paths = [(path, SWITCH_MODELS[rail]) for rail in ("vboost", "vcc") for path, _, _ in VCS_SWITCHES[rail]]
    for first in range(0, len(paths), 4):
        terms = [f"(abs(@m.{path}.m{model}[w] - {SUPPLY_SWITCH_W:g}) lt {SUPPLY_SWITCH_W / 100:g})"
                 f" * (abs(@m.{path}.m{model}[l] - {SUPPLY_SWITCH_L:g}) lt {SUPPLY_SWITCH_L / 100:g})"
                 for path, model in paths[first:first + 4]]
        lines.append(wrap(f"let {name}_switches_found = {name}_switches_found + " + " + ".join(terms)))
    return lines


def held_lines(name, value):
    """Counts the cells whose q node sits on the side of VCC/2 that value (0 or 1) puts it."""
    compare = "gt" if value else "lt"
    lines = ["let last = length(time) - 1",
             "meas tran vcc_level find v(vcc) at=10n",
             "let half = vcc_level / 2",
             f"let {name}_cells_held = 0"]
    # one column a line, since ngspice drops a long let without a word
    for column in range(BITS):
        terms = [f"(v({cell_node(row, 'q', column)})[last] {compare} half)" for row in range(WORDS)]
        lines.append(wrap(f"let {name}_cells_held = {name}_cells_held + " + " + ".join(terms)))
    return lines


LEAKAGE_PATTERNS = (("ones", 1), ("zeros", 0))

# Retention states, each as its figures' prefix, the name of its worse pattern's total
# and the parameters mode (RAIL_OFF high), unboosted (VBOOST at 0 V) and open (VBOOST
# left open): BOOST_OFF high, RAIL_OFF high with VBOOST still up (the transition into and
# out of the mode), and the boost rail off mode with VBOOST at 0 V and with VBOOST open.
LEAKAGE_STATES = (("", "retention_ua", 0, 0, 0), ("transition_", "transition_ua", 1, 0, 0),
                  ("mode_", "mode_retention_ua", 1, 1, 0), ("open_", "open_retention_ua", 1, 1, 1))

LEAKAGE_RAILS = [
    "* rails through their source resistance, already up at the operating point so that",
    "* the preset cells hold; VBOOST at 0 V in the mode, or open behind 1 Tohm",
    "Vvcc vcc_src 0 {vdd}",
    "Rvcc vcc_src vcc 1",
    "Vvboost vboost_src 0 {(1-unboosted)*min(vdd+boost, 1.95)}",
    "Rvboost vboost_src vboost {1+open*1e12}",
]


def leakage_probes():
    switches = list(VWL_SWITCHES) + VCS_SWITCHES["vboost"] + VCS_SWITCHES["vcc"]
    probes = ["vboost", "xdut.vnw"] + [switch_probe(path, rail) for path, rail, _ in switches]
    probes += sorted({fed for _, _, fed in switches})
    probes += [cell_node(row, "q", column) for row in range(WORDS) for column in range(BITS)]
    return RAIL_SAVES + tuple(probes)


def leakage_runs(states=LEAKAGE_STATES):
    """(prefix, mode, unboosted, open, pattern name, pattern value) of each transient, in run order."""
    return [(prefix, mode, unboosted, opened, name, value) for prefix, _, mode, unboosted, opened in states
            for name, value in LEAKAGE_PATTERNS]


def leakage_control(start, stop, states=LEAKAGE_STATES):
    """Each state's and pattern's currents over start to stop (ns), and each state's worse
    total under the state's name.

    The runs after the first are further transients of the same run, in which alterparam
    sets the parameters ones, mode, unboosted and open and reset loads the circuit again
    with the preset re-evaluated. A figure whose cells did not hold the pattern is printed as a word.
    With BOOST_OFF high the state also prints how far VNW sits below VBOOST.
    """
    cells = WORDS * BITS
    switches = len(VCS_SWITCHES["vboost"]) + len(VCS_SWITCHES["vcc"])
    control = []
    for index, (prefix, mode, unboosted, opened, pattern, value) in enumerate(leakage_runs(states)):
        name = prefix + pattern
        if index:
            # reset forgets the save list, and saving every node would double the memory
            control += ["", f"alterparam ones={value}", f"alterparam mode={mode}",
                        f"alterparam unboosted={unboosted}", f"alterparam open={opened}",
                        "reset"] + saves(leakage_probes()) + ["run"]
        figures = [f"{name}_vcc_ua", f"{name}_vboost_ua", f"{name}_ua"]
        checks = [(f"{name}_cells_held eq {cells}", "pattern_not_held")]
        control += rail_current_lines(name, start, stop)
        control += held_lines(name, value)
        control += [f'echo "{name}_cells_held = $&{name}_cells_held"']
        if mode:
            # Current that VBOOST takes back at 0 V is sunk by the rail and supplies nothing,
            # so the state's total is what VCC draws and what VBOOST draws, if anything.
            control += [f"let {name}_ua = {name}_vcc_ua + ({name}_vboost_ua gt 0) * {name}_vboost_ua",
                        f"meas tran {name}_vboost_v avg v(vboost) from={start:g}n to={stop:g}n",
                        f"meas tran {name}_vnw_v avg v(xdut.vnw) from={start:g}n to={stop:g}n"]
            figures += [f"{name}_vboost_v", f"{name}_vnw_v"]
        else:
            figures += [f"{name}_vwl_ua", f"{name}_vcs_ua", f"{name}_vboost_rest_ua", f"{name}_vcc_rest_ua",
                        f"{name}_vnw_offset_mv"]
            checks.append((f"{name}_switches_found eq {switches}", "probe_not_supply_switch"))
            control += block_current_lines(name, start, stop)
            control += switch_shape_lines(name)
            control += [f"let {name}_vnw_gap = v(vboost) - v(xdut.vnw)",
                        f"meas tran {name}_vnw_gap_max max {name}_vnw_gap from={start:g}n to={stop:g}n",
                        f"let {name}_vnw_offset_mv = 1000 * {name}_vnw_gap_max"]
        control += guarded(stop, figures, checks)
        control += [f"set {name}_plot = $curplot"]

    # each state's worse pattern, each from its own run's plot
    for prefix, total, _, _, _ in states:
        checks = []
        names = [prefix + pattern for pattern, _ in LEAKAGE_PATTERNS]
        for name in names:
            control += [f"let {name}_total = {{${name}_plot}}.{name}_ua",
                        f"let {name}_held = {{${name}_plot}}.{name}_cells_held",
                        f"let {name}_last = {{${name}_plot}}.time[length({{${name}_plot}}.time) - 1]"]
            checks.append((f"{name}_last ge {stop:g}e-9", "window_beyond_run"))
            checks.append((f"{name}_held eq {cells}", "pattern_not_held"))
        control += latest_lines(total, [f"{name}_total" for name in names])
        control += guarded(stop, [total], checks)
        if not prefix:
            control += [f"let {name}_offset = {{${name}_plot}}.{name}_vnw_offset_mv" for name in names]
            control += latest_lines("vnw_offset_mv", [f"{name}_offset" for name in names])
            control += guarded(stop, ["vnw_offset_mv"], checks)
    return control


def leakage_deck():
    """Retention current with every cell holding 1 and then 0, split by rail and block, with
    BOOST_OFF high and then in the boost rail off mode with VBOOST at 0 V and open."""
    cycles = [idle(), idle()]
    stop = edge_time(len(cycles)) + 60.0
    terms = []
    for row in range(WORDS):
        for column in range(BITS):
            terms.append(f"v({cell_node(row, 'q', column)})={{ones*vdd}}")
            terms.append(f"v({cell_node(row, 'qb', column)})={{vdd-ones*vdd}}")
    _, mode, unboosted, opened, _, ones = leakage_runs()[0]
    initial = [f".param ones={ones} mode={mode} unboosted={unboosted} open={opened}", wrap(".ic " + " ".join(terms))]
    return deck("Subdra leakage bench: retention with CE low, BOOST_OFF high and the clock stopped, and in and into the boost rail off mode",
                cycles, leakage_control(stop - 20.0, stop), boost_off=1, extra_saves=leakage_probes(),
                stop=stop, initial=initial, rail_off="{mode*vdd}", rails=LEAKAGE_RAILS,
                nodeset=well_nodeset(mode=True))


def write_after_write_deck():
    cycles = [idle(), idle(),
              write(4, 0x5555), write(5, 0xAAAA), write(6, 0x0F0F),
              read(4), read(5), read(6)]
    control = check_lines(cycles) + wordline_count_lines()
    wordlines = [f"xdut.rwl{row}" for row in range(WORDS)] + [f"xdut.wwl{row}" for row in range(WORDS)]
    return deck("Subdra write-after-write bench: address and data move right after the falling edge",
                cycles, control, launch=0.0, extra_saves=wordlines,
                initial=complement_presets(cycles, fill=UNWRITTEN_FILL))


MISSING_S = 1.0


def crossing_lines(name, condition):
    """A crossing-time measure preset to 1 s, so a crossing that never comes reads as 1 s late."""
    return [f"let {name} = {MISSING_S:g}", f"meas tran {name} when {condition}"]


def latest_lines(name, candidates):
    """Sets name to the largest of the candidate figures; a candidate that is missing voids it."""
    lines = [f"let {name} = {candidates[0]}"]
    for candidate in candidates[1:]:
        lines += [f"if {candidate} gt {name}", f"  let {name} = {candidate}", "end"]
    return lines


def column_circuit():
    """One column with the whole row path and control; the other 15 columns as their gate loads."""
    rwl = " ".join(f"rwl{row}" for row in range(WORDS))
    wwl = " ".join(f"wwl{row}" for row in range(WORDS))
    lines = [
        ".include $ROOT/spice/control.spice",
        ".include $ROOT/spice/rowdec.spice",
        ".include $ROOT/spice/column.spice",
        "",
        "* periphery and row path",
        "xcontrol clk ce we boost_off a0 a1 a2 a3 la0 la1 la2 la3 ren wen pre_n lopen vcs_boost vwl_boost vcc 0 control",
        wrap(f"xrowdec la0 la1 la2 la3 ren wen {rwl} {wwl} vcc vwl 0 rowdec"),
        "xwell rail_off roff roff_n vcc vboost vnw 0 well_selector",
        "xrailshift vwl_boost roff roff_n gccw gbstw vcc vboost vnw 0 split_shifter",
        "xrail gccw gbstw vwl vcc vboost vnw 0 rail_switch",
        "",
        "* the column under test",
        "xdlatch d0 lopen ld vcc 0 input_latch",
        "xshift vcs_boost roff roff_n gcc gbst vcc vboost vnw 0 split_shifter",
        wrap(f"xcolumn {rwl} {wwl} pre_n ld wen gcc gbst so vcc vboost vnw 0 column"),
        "xout so ren q0 vcc 0 output_latch",
        "xqload q0 0 0 vcc vcc q0_load sky130_fd_sc_hd__inv_1",
        "Cqwire q0 0 10f",
        "",
        ".include $ROOT/benches/column_loads.cir",
        "",
        "* the other 15 columns on each wordline, as their gates and their extracted wire",
    ]
    for row in range(WORDS):
        lines.append(f"XMload_rwl{row} 0 rwl{row} 0 0 sky130_fd_pr__nfet_01v8 L={READ_STACK_L} W={15 * READ_STACK_W:g} nf=1"
                     f" ad=0 as=0 pd=0 ps=0")
        lines.append(f"XMload_wwl{row} 0 wwl{row} 0 0 sky130_fd_pr__nfet_01v8 L={PASS_GATE_L} W={30 * PASS_GATE_W:g} nf=1"
                     f" ad=0 as=0 pd=0 ps=0")
        lines.append(f"Crwl_wire{row} rwl{row} 0 {15 * COLUMN_RWL_FF:.2f}f")
        lines.append(f"Cwwl_wire{row} wwl{row} 0 {15 * COLUMN_WWL_FF:.2f}f")
    return lines


def write_cycles():
    cycles = [idle(), idle()]
    cycles += [write(row, 1, 6.0) for row in range(WORDS)]
    cycles += [write(row, 0, 10.0) for row in range(WORDS)]
    return cycles


def write_deck():
    cycles = write_cycles()
    control = ["meas tran vcc_level find v(vcc) at=10n",
               "let half = vcc_level / 2",
               "let high_mark = 0.9 * vcc_level",
               "let low_mark = 0.1 * vcc_level"]
    names = {6.0: [], 10.0: []}
    edges = {"rise": [], "fall": []}
    for index, cycle in enumerate(cycles):
        if not (cycle.ce and cycle.we):
            continue
        row, edge = cycle.address, edge_time(index)
        rising, falling = ("q", "qb") if cycle.data else ("qb", "q")
        name = f"settle{index}"
        control += [f"meas tran edge{index} when v(clk)=half rise=1 from={edge - 1:g}n"]
        control += crossing_lines(f"up{index}", f"v({cell_node(row, rising)})=high_mark rise=1 from={edge:g}n")
        control += crossing_lines(f"down{index}", f"v({cell_node(row, falling)})=low_mark fall=1 from={edge:g}n")
        control += latest_lines(f"{name}_s", [f"up{index}", f"down{index}"])
        control += [f"let {name} = ({name}_s - edge{index}) * 1e9",
                    f"let rise{index} = (up{index} - edge{index}) * 1e9",
                    f"let fall{index} = (down{index} - edge{index}) * 1e9"]
        names[cycle.high].append(name)
        edges["rise"].append(f"rise{index}")
        edges["fall"].append(f"fall{index}")
    control += latest_lines("settle_6ns_high_ns", names[6.0])
    control += latest_lines("settle_10ns_high_ns", names[10.0])
    control += latest_lines("settle_ns", ["settle_6ns_high_ns", "settle_10ns_high_ns"])

    # the rising node, which climbs the last part through the cell's own pull-up
    control += latest_lines("rise_90_ns", edges["rise"])
    control += latest_lines("fall_10_ns", edges["fall"])
    figures = ("settle_6ns_high_ns", "settle_10ns_high_ns", "settle_ns", "rise_90_ns", "fall_10_ns")
    control += [f'echo "{figure} = $&{figure}"' for figure in figures]
    nodes = [cell_node(row, node) for row in range(WORDS) for node in ("q", "qb")]
    return deck("Subdra write bench: one column writes 1 and then 0 into all 16 cells",
                cycles, control, garbage=True, extra_saves=nodes, circuit=column_circuit(),
                bits=1, outputs=1, initial=complement_presets(cycles, macro=False), step=0.25,
                nodeset=well_nodeset(prefix=""))


# March C- self-test on the whole macro, the self-test's RTL co-simulated in Icarus

SEGMENT_IMAGE = "$ROOT/build/cosim/segment_top.vvp"
SEGMENT_EDGES = 45
SEGMENT_HIGH = 6.0
RESET_LOW = (2.0, 12.0)
START_HIGH = (14.0, 34.0)
BIST_DELAY_NS = 0.3
SAMPLE_DELAY_NS = 0.1


# The self-test's ports in the order of tb/segment_top.sv, since d_cosim connects them by
# position, each with its width and the analog node it meets. Outputs to the macro's
# pins go through the source impedance, and the others are the status that the deck reads.
SELF_TEST_INPUTS = (("clk", 1, "clk"), ("rst_n", 1, "rst_n"), ("start", 1, "start"), ("segment", 1, "segment"),
                    ("boost_off", 1, "boost_off_request"), ("mem_q", BITS, "q"))
SELF_TEST_OUTPUTS = (("mem_ce", 1, "ce"), ("mem_we", 1, "we"), ("mem_addr", 4, "a"), ("mem_data", BITS, "d"),
                     ("mem_boost_off", 1, "boost_off"), ("done", 1, "done"), ("fail", 1, "fail"),
                     ("fail_addr", 4, "fail_addr"))
MACRO_DRIVEN = ("mem_ce", "mem_we", "mem_addr", "mem_data", "mem_boost_off")


def port_bits(ports, prefix=""):
    """(digital node, analog node) of each bit, a vector's most significant bit first as
    d_cosim maps it."""
    bits = []
    for name, width, node in ports:
        if width == 1:
            bits.append((f"{prefix}{name}", node))
        else:
            bits += [(f"{prefix}{name}{bit}", f"{node}{bit}") for bit in reversed(range(width))]
    return bits


def pulse_text(start, end, rests_high):
    """A PWL that rests at one level and holds the other from start to end (ns)."""
    rest, other = ("{vdd}", "0") if rests_high else ("0", "{vdd}")
    return f"pwl(0 {rest} {start:g}n {rest} {start + EDGE:g}n {other} {end:g}n {other} {end + EDGE:g}n {rest})"


def segment_circuit(edges):
    """Bench sources, bridges and the self-test around the macro."""
    inputs = port_bits(SELF_TEST_INPUTS, "bist_")
    outputs = port_bits(SELF_TEST_OUTPUTS, "bist_")
    driven = port_bits([port for port in SELF_TEST_OUTPUTS if port[0] in MACRO_DRIVEN], "bist_")
    status = port_bits([port for port in SELF_TEST_OUTPUTS if port[0] not in MACRO_DRIVEN], "bist_")

    def nodes(bits, index, suffix=""):
        return "[" + " ".join(bit[index] + suffix for bit in bits) + "]"

    lines = [
        *RAIL_LINES,
        "",
        "* clock through the source impedance into the macro, the self-test clocked from that pin",
        wrap(f"Vclk clk_src 0 {clock_points([idle(SEGMENT_HIGH)] * edges)}"),
        f"Rclk clk_src clk {SOURCE_OHMS}",
        "",
        "* Icarus sets every input to 0 before the always blocks wait, so reset is pulsed",
        "* after time 0 to give the self-test's asynchronous reset its edge.",
        f"Vrst_n rst_n 0 {pulse_text(*RESET_LOW, rests_high=True)}",
        f"Vstart start 0 {pulse_text(*START_HIGH, rests_high=False)}",
        "Vsegment segment 0 {vdd}",
        "Vboost_off_request boost_off_request 0 0",
        f"Rrail_off rail_off 0 {SOURCE_OHMS}",
        "",
        "* the self-test",
        f".model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} "
        f"rise_delay={SAMPLE_DELAY_NS:g}n fall_delay={SAMPLE_DELAY_NS:g}n",
        f".model to_pins dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
        f"t_rise={EDGE:g}n t_fall={EDGE:g}n",
        f'.model march d_cosim simulation="ivlng" sim_args=["{SEGMENT_IMAGE}"] delay={BIST_DELAY_NS:g}n',
        wrap(f"abist_in {nodes(inputs, 1)} {nodes(inputs, 0)} to_logic"),
        wrap(f"abist {nodes(inputs, 0)} {nodes(outputs, 0)} march"),
        "",
        "* self-test outputs through the source impedance into the macro, and its status",
        wrap(f"abist_pins {nodes(driven, 0)} {nodes(driven, 1, '_drv')} to_pins"),
    ]
    lines += [f"R{pin} {pin}_drv {pin} {SOURCE_OHMS}" for _, pin in driven]
    lines.append(wrap(f"abist_status {nodes(status, 0)} {nodes(status, 1)} to_pins"))
    return lines


def segment_control(start, end):
    """passed, cycles and fail_addr of a self-test run that reaches end (ns).

    cycles counts the rising clock edges after start (ns), through the one on which done
    rises. passed is 1 when done is high and fail low at the end of the run.
    """
    lines = [
        "meas tran vcc_level find v(vcc) at=10n",
        "let half = vcc_level / 2",
        "let last = length(time) - 1",
        "let done_end = v(done)[last] gt half",
        "let fail_end = v(fail)[last] gt half",
        "let passed = done_end * (1 - fail_end)",
        "",
        "* rising edges, each found between two time points",
        "let clk_high = v(clk) gt half",
        f"let counted = (time[1,last] gt {start:g}e-9) * (v(done)[1,last] lt half)",
        "let edges = clk_high[1,last] * (1 - clk_high[0,last - 1]) * counted",
        "let cycles = floor(mean(edges) * length(edges) + 0.5)",
        "",
        "let fail_addr = 0",
    ]
    for bit in range(4):
        lines.append(f"let fail_addr = fail_addr + {1 << bit} * (v(fail_addr{bit})[last] gt half)")
    return lines + guarded(end, ["passed", "cycles", "fail_addr"])


def segment_deck():
    """March C- of the self-test over words 0 to 3, driving the whole macro at 50 MHz."""
    end = edge_time(SEGMENT_EDGES - 1) + SEGMENT_HIGH
    stop = end + 4.0
    circuit = segment_circuit(SEGMENT_EDGES) + [""] + MACRO_LEVELS + [""] + macro_lines()
    initial = preset_lines({row: UNWRITTEN_FILL for row in range(WORDS)})
    status = ["done", "fail"] + [f"fail_addr{bit}" for bit in range(4)]
    lines = [
        "* Subdra segment bench: the self-test's March C- over words 0 to 3 on the whole macro",
        "* Generated by benches/gen_benches.py; edit the generator, not this file.",
        "",
        *circuit,
        "",
        *initial,
        *well_nodeset(),
        "",
        f".tran 0.5n {stop:g}n",
        "",
        ".control",
        "set num_threads=1",
        "* Any XSPICE device makes ngspice drop trtol from 7 to 1 for the whole circuit,",
        "* which slows the run, so it is set back to the value of the other macro decks.",
        "set xtrtol=7",
        wrap("save " + " ".join(["clk", "vcc"] + status)),
        "run",
        "",
        *segment_control(START_HIGH[0], end),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


DECKS = {
    "array.sp": array_deck,
    "array_short.sp": array_short_deck,
    "energy.sp": energy_deck,
    "leakage.sp": leakage_deck,
    "write_after_write.sp": write_after_write_deck,
    "write.sp": write_deck,
    "segment.sp": segment_deck,
}


def main(argv):
    target = Path(argv[1]) if len(argv) > 1 else BENCHES
    for name, make in DECKS.items():
        (target / name).write_text(make())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
