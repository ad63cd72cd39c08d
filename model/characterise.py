"""Characterises the macro's blocks at one corner and writes the model's parameter header."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import energy  # noqa: E402
import vmin  # noqa: E402
from simulation import SimulationError, crossing, renamed, run_block, value_at  # noqa: E402

MODEL = ROOT / "model"
ROW_PATH = MODEL / "row_path.cir"
COLUMN = MODEL / "column.cir"
OUTPUT_STAGE = MODEL / "output_stage.cir"
ROW_LEVELS = [ROOT / "spice" / "control.spice", ROOT / "benches" / "column_loads.cir"]

POINTS_V = (1.35, 1.575, 1.8)
HEADER_NAME = "subdra_params.svh"
VBOOST_LIMIT_V = 1.95
WORKERS = 2


class CharacteriseError(SimulationError):
    pass


def tag_of(block, vcc, boost_off=None):
    mode = "" if boost_off is None else ("_off" if boost_off else "_boost")
    return f"model_{block}{mode}_{round(vcc * 1000):04d}mV"


# blocks

NS = 1e-9
PERIOD = 20 * NS
HIGH = 10 * NS

# RBL slope where SO crosses VCC/2, taken over 0.2 ns and given to the output stage as
# the time of a whole swing, kept between a 0.2 ns edge and the 16 ns that the output
# deck's second cycle can hold.
SLOPE_STEP = 0.1 * NS
RBL_FALL_MIN_NS = 0.2
RBL_FALL_MAX_NS = 16.0

# output deck: the first read's latch closes at 20.4 ns, the ramp passes VCC/2 at 33 ns,
# and RBL returns high at 41.5 ns, after the second read's latch has closed
RBL_FIRST_CLOSE_NS = 20.4
RBL_TRIP_NS = 33.0
RBL_RETURN_NS = 41.5


@dataclass
class RowFigures:
    read_ns: float | None
    write_ns: float | None


@dataclass
class ColumnFigures:
    read_ns: float | None
    rbl_fall_ns: float | None
    write_ns: float | None


@dataclass
class OutputFigures:
    delay_ns: float | None


def delay_ns(start, end):
    if start is None or end is None:
        return None
    return (end - start) / NS


def worst(*delays):
    """Largest delay, or None when any of them did not resolve."""
    if any(delay is None for delay in delays):
        return None
    return max(delays)


def row_figures(wave):
    time = wave["time"]
    vcc = value_at(time, wave["vcc"], 28 * NS)

    def clock_edge(start):
        edge = crossing(time, wave["clk"], vcc / 2, True, start, start + 2 * NS)
        if edge is None:
            raise CharacteriseError(f"the row path's clock has no edge after {start / NS:g} ns")
        return edge

    read_edge = clock_edge(29 * NS)
    vwl = value_at(time, wave["vwl"], 28 * NS)
    rwl = crossing(time, wave["rwl0"], vwl / 2, True, read_edge, read_edge + HIGH)

    write_delays = []
    for start in (49 * NS, 69 * NS):
        edge = clock_edge(start)
        level = value_at(time, wave["vwl"], start - NS)
        wwl = crossing(time, wave["wwl1"], level / 2, True, edge, edge + HIGH)
        write_delays.append(delay_ns(edge, wwl))

    return RowFigures(read_ns=delay_ns(read_edge, rwl), write_ns=worst(*write_delays))


def column_figures(wave):
    time = wave["time"]
    vcc = value_at(time, wave["vcc"], 28 * NS)
    vwl = value_at(time, wave["vwl"], 28 * NS)

    # the held 0 of row 1 must keep SO low, and row 0's 1 must raise it while RWL is high
    held = crossing(time, wave["so"], vcc / 2, True, 10 * NS, 30 * NS) is None
    rwl_up = crossing(time, wave["rwl0"], vwl / 2, True, 30 * NS, 30 * NS + HIGH)
    read_ns = None
    if held and rwl_up is not None:
        rwl_down = crossing(time, wave["rwl0"], vwl / 2, False, rwl_up)
        sense = crossing(time, wave["so"], vcc / 2, True, rwl_up, rwl_down)
        read_ns = delay_ns(rwl_up, sense)
    rbl_fall_ns = None
    if read_ns is not None:
        slope = (value_at(time, wave["rbl"], sense + SLOPE_STEP) - value_at(time, wave["rbl"], sense - SLOPE_STEP)) \
            / (2 * SLOPE_STEP)
        if slope >= 0:
            raise CharacteriseError("RBL is not falling where SO crosses VCC/2")
        rbl_fall_ns = vcc / -slope / NS

    # row 1 written to 1 and back to 0, each settled before the next cycle
    settles = []
    for start, rising_node, falling_node in ((50 * NS, "q1", "qb1"), (70 * NS, "qb1", "q1")):
        wwl_up = crossing(time, wave["wwl1"], vwl / 2, True, start, start + HIGH)
        if wwl_up is None:
            settles.append(None)
            continue
        risen = crossing(time, wave[rising_node], 0.9 * vcc, True, wwl_up, start + PERIOD)
        fallen = crossing(time, wave[falling_node], 0.1 * vcc, False, wwl_up, start + PERIOD)
        settles.append(worst(delay_ns(wwl_up, risen), delay_ns(wwl_up, fallen)))

    return ColumnFigures(read_ns=read_ns, rbl_fall_ns=rbl_fall_ns, write_ns=worst(*settles))


def output_figures(wave):
    time = wave["time"]
    vcc = value_at(time, wave["vcc"], 28 * NS)
    complement_ok = value_at(time, wave["q"], 29 * NS) < vcc / 2
    sense = crossing(time, wave["so"], vcc / 2, True, 30 * NS, 30 * NS + HIGH)
    output = None
    if complement_ok and sense is not None:
        output = crossing(time, wave["q"], vcc / 2, True, sense, 30 * NS + HIGH)
    return OutputFigures(delay_ns=delay_ns(sense, output))


ROW_SIGNALS = [("v(clk)", "clk"), ("v(rwl0)", "rwl0"), ("v(wwl1)", "wwl1"), ("v(vcc)", "vcc"),
               ("v(vwl)", "vwl")]
COLUMN_SIGNALS = [("v(rwl0)", "rwl0"), ("v(wwl1)", "wwl1"), ("v(so)", "so"), ("v(xcolumn.rbl)", "xcolumn.rbl"),
                  ("v(vcc)", "vcc"), ("v(vwl)", "vwl"), ("v(xcolumn.xcell1_q)", "xcolumn.xcell1_q"),
                  ("v(xcolumn.xcell1_qb)", "xcolumn.xcell1_qb")]
OUTPUT_SIGNALS = [("v(so)", "so"), ("v(q)", "q"), ("v(vcc)", "vcc")]

# names of the columns in each waveform file, in signal order
ROW_NAMES = ["clk", "rwl0", "wwl1", "vcc", "vwl"]
COLUMN_NAMES = ["rwl0", "wwl1", "so", "rbl", "vcc", "vwl", "q1", "qb1"]
OUTPUT_NAMES = ["so", "q", "vcc"]


# The decks take boost from the corner's .param in the header, as read_path.cir does.

def row_path(workdir, header, netlist, vcc, boost_off):
    params = {"vread": vcc, "boost_off": 1 if boost_off else 0}
    wave = run_block(workdir, tag_of("row", vcc, boost_off), "row path alone", ROW_PATH, header,
                     netlist, ROW_LEVELS, params, ROW_SIGNALS)
    return row_figures(renamed(wave, ROW_SIGNALS, ROW_NAMES))


def column(workdir, header, netlist, vcc, boost_off):
    params = {"vread": vcc, "boost_off": 1 if boost_off else 0}
    wave = run_block(workdir, tag_of("column", vcc, boost_off), "extracted column alone", COLUMN,
                     header, netlist, [], params, COLUMN_SIGNALS)
    return column_figures(renamed(wave, COLUMN_SIGNALS, COLUMN_NAMES))


def rbl_ramp_ns(fall_ns):
    """Start and end of the output deck's RBL ramp for a whole swing of fall_ns.

    The swing is clamped to its range first. The points must stay in time order, since
    ngspice only warns about a PWL source whose times go backwards and runs it anyway.
    """
    fall_ns = min(max(fall_ns, RBL_FALL_MIN_NS), RBL_FALL_MAX_NS)
    start, end = RBL_TRIP_NS - fall_ns / 2, RBL_TRIP_NS + fall_ns / 2
    if not RBL_FIRST_CLOSE_NS < start < end < RBL_RETURN_NS:
        raise CharacteriseError(f"the RBL ramp from {start:g} ns to {end:g} ns is out of order")
    return start, end


def output_stage(workdir, header, netlist, vcc, boost_off, rbl_fall_ns):
    start, end = rbl_ramp_ns(rbl_fall_ns)
    params = {"vread": vcc, "rbl_start": start * NS, "rbl_end": end * NS, "rbl_return": RBL_RETURN_NS * NS}
    wave = run_block(workdir, tag_of("output", vcc, boost_off), "output latch alone", OUTPUT_STAGE,
                     header, netlist, [], params, OUTPUT_SIGNALS)
    return output_figures(renamed(wave, OUTPUT_SIGNALS, OUTPUT_NAMES))


def column_and_output(workdir, header, netlist, vcc, boost_off):
    """The column, then the output stage fed at the column's own RBL slope.

    A point where the column does not read has no slope to give and stays without a read.
    """
    col = column(workdir, header, netlist, vcc, boost_off)
    if col.rbl_fall_ns is None:
        return col, OutputFigures(delay_ns=None)
    return col, output_stage(workdir, header, netlist, vcc, boost_off, col.rbl_fall_ns)


# the whole characterisation

@dataclass
class ModePoint:
    reads: bool
    clock_to_rwl_ns: float
    rwl_to_so_ns: float
    so_to_q_ns: float
    writes: bool
    clock_to_wwl_ns: float
    wwl_to_settled_ns: float


def combine(row, col, out):
    """One mode at one VCC point of the macro, from its three blocks."""
    reads = None not in (row.read_ns, col.read_ns, out.delay_ns)
    writes = None not in (row.write_ns, col.write_ns)
    delays = [row.read_ns, col.read_ns, out.delay_ns] if reads else []
    delays += [row.write_ns, col.write_ns] if writes else []
    if any(delay <= 0 for delay in delays):
        raise CharacteriseError("a block resolved with a delay that is not positive")
    return ModePoint(
        reads=reads,
        clock_to_rwl_ns=row.read_ns if reads else 0.0,
        rwl_to_so_ns=col.read_ns if reads else 0.0,
        so_to_q_ns=out.delay_ns if reads else 0.0,
        writes=writes,
        clock_to_wwl_ns=row.write_ns if writes else 0.0,
        wwl_to_settled_ns=col.write_ns if writes else 0.0,
    )


@dataclass
class Characterisation:
    corner: str
    boost_v: float
    points_v: tuple
    modes: dict  # (point index, boost_off) -> ModePoint
    vmin_boost_v: float
    vmin_off_v: float
    searches: dict  # boost_off -> vmin.Search, whose results hold every read path run
    energy: object = None  # energy.EnergyCharacterisation, where it was asked for


def characterise(workdir, header, netlist, corner, boost, points=POINTS_V, workers=WORKERS, energy_at=None):
    """Block runs at each point and mode, and both VMIN bisections, at most `workers` at once.

    With energy_at (VCC in volts), the whole-macro energy run goes first, since it is the
    longest.
    """
    searches = {boost_off: vmin.Search(workdir, header, netlist, boost_off) for boost_off in (False, True)}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        energy_run = None
        if energy_at is not None:
            energy_run = pool.submit(energy.run, workdir, header, netlist, energy_at,
                                     min(energy_at + boost, VBOOST_LIMIT_V))
        found = {boost_off: pool.submit(search.run) for boost_off, search in searches.items()}
        rows, columns = {}, {}
        for index, vcc in enumerate(points):
            for boost_off in (False, True):
                rows[index, boost_off] = pool.submit(row_path, workdir, header, netlist, vcc, boost_off)
                columns[index, boost_off] = pool.submit(column_and_output, workdir, header, netlist, vcc,
                                                        boost_off)

        modes = {key: combine(rows[key].result(), *columns[key].result()) for key in rows}
        vmin_boost, _ = found[False].result()
        vmin_off, _ = found[True].result()
        energy_result = None if energy_run is None else energy_run.result()

    return Characterisation(corner=corner, boost_v=boost, points_v=tuple(points), modes=modes,
                            vmin_boost_v=vmin_boost, vmin_off_v=vmin_off, searches=searches,
                            energy=energy_result)


# parameter header

def header_text(result):
    if len(result.points_v) != 3:
        raise CharacteriseError("the model takes exactly three VCC points")
    lines = [f"// Subdra model parameters at {result.corner}, from model/characterise.py", ""]
    lines += [f"localparam real VCC_{index}_V = {vcc:.4f};" for index, vcc in enumerate(result.points_v)]
    lines += [
        f"localparam real BOOST_V = {result.boost_v:.4f};",
        f"localparam real VBOOST_LIMIT_V = {VBOOST_LIMIT_V:.4f};",
        f"localparam real VMIN_BOOST_V = {result.vmin_boost_v:.4f};",
        f"localparam real VMIN_OFF_V = {result.vmin_off_v:.4f};",
    ]
    for boost_off, mode in ((False, "BOOST"), (True, "OFF")):
        lines += ["", f"// {mode.lower()} mode"]
        for index in range(len(result.points_v)):
            point = result.modes[index, boost_off]
            lines += [
                f"localparam integer READS_{mode}_{index} = {int(point.reads)};",
                f"localparam real CLOCK_TO_RWL_{mode}_{index}_NS = {point.clock_to_rwl_ns:.5f};",
                f"localparam real RWL_TO_SO_{mode}_{index}_NS = {point.rwl_to_so_ns:.5f};",
                f"localparam real SO_TO_Q_{mode}_{index}_NS = {point.so_to_q_ns:.5f};",
                f"localparam integer WRITES_{mode}_{index} = {int(point.writes)};",
                f"localparam real CLOCK_TO_WWL_{mode}_{index}_NS = {point.clock_to_wwl_ns:.5f};",
                f"localparam real WWL_TO_SETTLED_{mode}_{index}_NS = {point.wwl_to_settled_ns:.5f};",
            ]
    if result.energy is not None:
        lines += energy.header_lines(result.energy)
    return "\n".join(lines) + "\n"


def write_header(result, folder):
    path = Path(folder) / HEADER_NAME
    path.write_text(header_text(result))
    return path


def from_environment(energy=False):
    """Characterises at the corner that signoff names, in its run folder; returns the result and header.

    With energy, the whole-macro energy run is made too, at the corner's supply.
    """
    workdir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not (workdir and header and netlist and corner):
        raise CharacteriseError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set")
    try:
        boost = float(os.environ["SIGNOFF_BOOST"])
    except (KeyError, ValueError):
        raise CharacteriseError("SIGNOFF_BOOST must give the corner's boost in volts") from None
    energy_at = None
    if energy:
        try:
            energy_at = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise CharacteriseError("SIGNOFF_VDD must give the corner's supply in volts") from None
    result = characterise(workdir, header, netlist, corner, boost=boost, energy_at=energy_at)
    return result, write_header(result, workdir)
