"""The model's energy parameters from one whole-macro run that also holds the energy bench's cycles."""

import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import gen_benches as bench  # noqa: E402
import simulation  # noqa: E402

NS = 1e-9
HIGH_NS = 10.0
MASK = 0xFFFF
MACRO_LEVELS = [ROOT / "spice" / f"{level}.spice" for level in ("control", "rowdec", "bit_io", "subdra")]

# The energy bench's cycles come first, exactly as it runs them, and its windows are
# measured here in the same run. The characterisation follows on words with 4 and 12
# discharging bits, which no compared read holds, and every read there but the first
# toggles all 16 outputs, as the compared reads do. Reads move between rows 3 and 2 (one
# address bit) and between rows 3 and 4 (three), so that the address part stands apart.
LOW_WORD = 0x000F
HIGH_WORD = 0xFFF0
CHARACTERISATION = [
    bench.write(3, LOW_WORD), bench.write(2, HIGH_WORD), bench.write(4, HIGH_WORD),
    bench.read(3), bench.read(2), bench.read(3), bench.read(4), bench.read(3),
    bench.write(5, 0x0000), bench.read(2),
]

# windows of benches/energy.sp, by the index of the cycle that each starts in
BENCH_WINDOWS = {
    "discharge_read": (bench.edge_time(6), bench.edge_time(7)),
    "hold_read": (bench.edge_time(7), bench.edge_time(8)),
    "read_after_write": (bench.edge_time(9), bench.edge_time(10)),
    "read_after_write_from_fall": (bench.edge_time(8) + HIGH_NS, bench.edge_time(9) + HIGH_NS),
}

# parts of the model's energy, each per rail; see model/README.rst
PARTS = ("read", "discharge_bit", "recharge", "recharge_bit", "write", "write_low",
         "lift", "lift_one", "drop", "drop_one", "address_bit", "data_bit")


class EnergyError(Exception):
    pass


def bench_cycles():
    """The energy bench's cycles up to its last compared window. The WE-toggled read that
    follows has a pulse inside its low phase, which the model does not book."""
    last = max(end for _, end in BENCH_WINDOWS.values())
    cycles = bench.energy_cycles()
    return [cycle for index, cycle in enumerate(cycles) if bench.edge_time(index) <= last]


def run_cycles():
    return bench_cycles() + CHARACTERISATION


def preset_words(cycles, fill=bench.UNWRITTEN_FILL):
    """Row words before the first cycle, as complement_presets sets them."""
    written = bench.first_writes(cycles)
    return [(written[row] ^ MASK) if row in written else fill for row in range(bench.WORDS)]


def ones(word):
    return bin(word & MASK).count("1")


@dataclass
class Phase:
    start_ns: float
    end_ns: float
    terms: dict      # part -> count
    usable: bool


def phases(cycles, presets):
    """Each half cycle's window and the parts of the model that it holds.

    A read's high phase is usable only when every output toggles, since the parts were
    taken that way. A half cycle with an idle access is not modelled.
    """
    words = list(presets)
    boosted = False
    output = None
    latched = cycles[0].data if cycles else 0
    found = []
    for index, cycle in enumerate(cycles):
        edge = bench.edge_time(index)
        reading = cycle.ce and not cycle.we
        writing = cycle.ce and cycle.we
        discharging = ones(words[cycle.address]) if reading else 0

        if reading:
            word = words[cycle.address]
            toggles = output is not None and output ^ word == MASK
            found.append(Phase(edge, edge + HIGH_NS, {"read": 1, "discharge_bit": discharging}, toggles))
            output = word
        elif writing:
            found.append(Phase(edge, edge + HIGH_NS, {"write": 1}, True))
        else:
            found.append(Phase(edge, edge + HIGH_NS, {}, False))

        terms = {}
        if reading:
            terms = {"recharge": 1, "recharge_bit": discharging}
        elif writing:
            terms = {"write_low": 1}
            words[cycle.address] = cycle.data
        # Inputs move on the falling edge and hold their last levels after the last cycle.
        # The data latches stay shut in a low phase ahead of a read, so a data pin costs
        # its part only when an open latch takes a new value.
        following = cycles[index + 1] if index + 1 < len(cycles) else cycle
        read_coming = bool(following.ce and not following.we)
        address_toggles = ones(cycle.address ^ following.address)
        data_toggles = 0 if read_coming else ones(latched ^ following.data)
        if not read_coming:
            latched = following.data
        if address_toggles:
            terms["address_bit"] = address_toggles
        if data_toggles:
            terms["data_bit"] = data_toggles
        if read_coming != boosted:
            stored = sum(ones(word) for word in words)
            terms.update({"lift": 1, "lift_one": stored} if read_coming else {"drop": 1, "drop_one": stored})
            boosted = read_coming
        found.append(Phase(edge + HIGH_NS, edge + bench.PERIOD, terms, bool(cycle.ce)))
    return found


def fitted_phases(cycles, presets, after_ns):
    """Usable half cycles that start at or after after_ns."""
    return [phase for phase in phases(cycles, presets) if phase.usable and phase.start_ns >= after_ns]


def solve(rows, values, names):
    """Least-squares solution of rows (dicts of name -> coefficient) against values."""
    size = len(names)
    matrix = [[0.0] * size for _ in range(size)]
    vector = [0.0] * size
    for row, value in zip(rows, values):
        coefficients = [float(row.get(name, 0)) for name in names]
        for i in range(size):
            vector[i] += coefficients[i] * value
            for j in range(size):
                matrix[i][j] += coefficients[i] * coefficients[j]
    scale = max((abs(matrix[i][i]) for i in range(size)), default=0.0)
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) <= 1e-9 * scale:
            raise EnergyError(f"the characterisation cycles do not separate the part {names[column]}")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(size):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                for j in range(column, size):
                    matrix[row][j] -= factor * matrix[column][j]
                vector[row] -= factor * vector[column]
    return {name: vector[i] / matrix[i][i] for i, name in enumerate(names)}


def predicted(parts, terms):
    return sum(parts[name] * count for name, count in terms.items())


# the run

@dataclass
class EnergyCharacterisation:
    vcc_v: float
    vboost_v: float
    parts: dict        # rail ("vcc", "vboost") -> part -> pJ
    bench_pj: dict     # energy bench window -> pJ, both rails
    residual_pj: float  # largest misfit of a fitted half cycle, both rails
    cycles: list
    presets: list


def window_energy(wave, rail, rail_v, start_ns, end_ns):
    current = wave["i_vcc"] if rail == "vcc" else wave["i_vboost"]
    return 1e12 * rail_v * simulation.charge(wave["time"], current, start_ns * NS, end_ns * NS)


def check_reads(wave, cycles, presets, vcc_v):
    """Every read must return its word on every output by the end of its cycle."""
    words = list(presets)
    for index, cycle in enumerate(cycles):
        if not cycle.ce:
            continue
        if cycle.we:
            words[cycle.address] = cycle.data
            continue
        at = (bench.edge_time(index) + bench.PERIOD - 1.0) * NS
        seen = sum(1 << bit for bit in range(bench.BITS)
                   if simulation.value_at(wave["time"], wave[f"q{bit}"], at) > vcc_v / 2)
        if seen != words[cycle.address]:
            raise EnergyError(f"cycle {index} read {seen:04x} from row {cycle.address}, "
                              f"which holds {words[cycle.address]:04x}")


def characterise_energy(wave, vcc_v, vboost_v, cycles=None, presets=None):
    """Model parts per rail and the energy bench's windows from one run's waveforms."""
    cycles = cycles if cycles is not None else run_cycles()
    presets = presets if presets is not None else preset_words(bench_cycles())
    check_reads(wave, cycles, presets, vcc_v)

    compared_end = max(end for _, end in BENCH_WINDOWS.values())
    fitted = fitted_phases(cycles, presets, compared_end + HIGH_NS)
    rails = {"vcc": vcc_v, "vboost": vboost_v}
    parts, residual = {}, [0.0] * len(fitted)
    for rail, rail_v in rails.items():
        values = [window_energy(wave, rail, rail_v, phase.start_ns, phase.end_ns) for phase in fitted]
        parts[rail] = solve([phase.terms for phase in fitted], values, PARTS)
        for k, (phase, value) in enumerate(zip(fitted, values)):
            residual[k] += predicted(parts[rail], phase.terms) - value

    bench_pj = {name: sum(window_energy(wave, rail, rail_v, start, end) for rail, rail_v in rails.items())
                for name, (start, end) in BENCH_WINDOWS.items()}
    return EnergyCharacterisation(vcc_v=vcc_v, vboost_v=vboost_v, parts=parts, bench_pj=bench_pj,
                                  residual_pj=max(abs(value) for value in residual), cycles=cycles,
                                  presets=presets)


SIGNALS = [("v(clk)", "clk")] + [(f"v(q{bit})", f"q{bit}") for bit in range(bench.BITS)] + \
    [("i(vvcc)", "vvcc#branch"), ("i(vvboost)", "vvboost#branch")]
NAMES = ["clk"] + [f"q{bit}" for bit in range(bench.BITS)] + ["i_vcc", "i_vboost"]


def circuit_text(cycles, presets_from):
    lines = ["* the energy bench's cycles, then the model's", *bench.stimulus(cycles), "", *bench.macro_lines(), ""]
    lines += bench.complement_presets(presets_from, fill=bench.UNWRITTEN_FILL)
    lines += ["", f".tran 0.1n {bench.edge_time(len(cycles)):g}n", ""]
    return "\n".join(lines)


def run(workdir, header, netlist, vcc_v, vboost_v):
    """One whole-macro run at the corner, and the parts and bench windows taken from it."""
    body = Path(workdir) / "model_energy.cir"
    body.write_text(circuit_text(run_cycles(), bench_cycles()))
    wave = simulation.run_block(workdir, "model_energy", "whole macro for the model's energy", body, header,
                                  netlist, MACRO_LEVELS, {"vdd": vcc_v}, SIGNALS)
    return characterise_energy(simulation.renamed(wave, SIGNALS, NAMES), vcc_v, vboost_v)


# the model's side

def header_lines(result):
    lines = ["", "// energy, from whole-macro cycles", "`define SUBDRA_ENERGY",
             f"localparam real ENERGY_VCC_V = {result.vcc_v:.4f};",
             f"localparam real ENERGY_VBOOST_V = {result.vboost_v:.4f};"]
    for rail in ("vcc", "vboost"):
        for part in PARTS:
            lines.append(f"localparam real {part.upper()}_{rail.upper()}_PJ = {result.parts[rail][part]:.6f};")
    return lines


def write_replay(result, folder):
    """Cycle and preset files for the probe's replay of the run; returns its plusargs."""
    cycles_file = Path(folder) / "energy_cycles.mem"
    presets_file = Path(folder) / "energy_presets.mem"
    cycles_file.write_text("".join(
        f"{(cycle.ce << 21) | (cycle.we << 20) | (cycle.address << 16) | cycle.data:06x}\n"
        for cycle in result.cycles))
    presets_file.write_text("".join(f"{word:04x}\n" for word in result.presets))
    return [f"+energy_cycles={cycles_file}", f"+energy_presets={presets_file}",
            f"+energy_count={len(result.cycles)}"]


def model_windows(totals):
    """The bench's windows from the probe's running totals, keyed by their time in ns."""
    found = {}
    for name, (start, end) in BENCH_WINDOWS.items():
        if start not in totals or end not in totals:
            raise EnergyError(f"the probe gave no energy at {start:g} ns or {end:g} ns")
        found[name] = totals[end] - totals[start]
    return found


def error_pct(model_pj, bench_pj):
    if bench_pj <= 0:
        raise EnergyError(f"the bench window holds {bench_pj:.4g} pJ")
    return 100 * abs(model_pj - bench_pj) / bench_pj
