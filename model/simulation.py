"""Block runs in ngspice and the waveform arithmetic that the model's characterisation shares."""

import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import vmin  # noqa: E402


class SimulationError(Exception):
    pass


# waveform data

def read_table(text, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SimulationError("the waveform file is empty")
    heading, rows = lines[0], lines[1:]
    if len(heading) != len(names) + 1:
        raise SimulationError(f"the waveform file has {len(heading) - 1} signals, not {len(names)}")
    if len(rows) < 2:
        raise SimulationError("the waveform file holds fewer than two time points")
    columns = [[] for _ in heading]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(heading):
            raise SimulationError(f"line {number} of the waveform file has {len(row)} fields")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise SimulationError(f"line {number} of the waveform file is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"line {number} of the waveform file is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    time = columns[0]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise SimulationError("the waveform file's time runs backwards")
    return {"time": time, **dict(zip(names, columns[1:]))}


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise SimulationError(f"{at:.4g} s lies outside the run, {time[0]:.4g} s to {time[-1]:.4g} s")
    for k in range(1, len(time)):
        if time[k] >= at:
            span = time[k] - time[k - 1]
            if span == 0:
                return values[k]
            return values[k - 1] + (values[k] - values[k - 1]) * (at - time[k - 1]) / span
    return values[-1]


def crossing(time, values, level, rising, start, stop=None):
    """First crossing of level in the given direction between start and stop, or None."""
    for k in range(1, len(time)):
        before, after = values[k - 1], values[k]
        if rising and not before < level <= after:
            continue
        if not rising and not before > level >= after:
            continue
        when = time[k - 1] + (level - before) * (time[k] - time[k - 1]) / (after - before)
        if when < start:
            continue
        if stop is not None and when > stop:
            return None
        return when
    return None


def charge(time, current, start, stop):
    """Charge delivered by a source between start and stop, from its branch current."""
    if stop <= start:
        raise SimulationError("a charge window must end after it starts")
    if start < time[0] or stop > time[-1]:
        raise SimulationError(f"the charge window {start:.4g} s to {stop:.4g} s is beyond the run")
    points = [(start, value_at(time, current, start))]
    points += [(t, i) for t, i in zip(time, current) if start < t < stop]
    points.append((stop, value_at(time, current, stop)))
    total = 0.0
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        total += 0.5 * (i0 + i1) * (t1 - t0)
    return -total


# one block run

def kit_cells():
    return vmin.kit_cells()


def deck_text(title, body, header, netlist, levels, params, signals, data_file):
    saves = " ".join(save for _, save in signals)
    vectors = " ".join(vector for vector, _ in signals)
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {kit_cells()}",
        *[f".include {level}" for level in levels],
        *[f".param {name}={value:.6g}" for name, value in params.items()],
        f".include {body}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saves}",
        "run",
        f"wrdata {data_file} {vectors}",
        'echo "deck_done = 1"',
        ".endc",
        ".end",
        "",
    ])


def run_block(workdir, tag, title, body, header, netlist, levels, params, signals):
    workdir = Path(workdir)
    deck = workdir / f"{tag}.sp"
    data = workdir / f"{tag}_data.txt"
    if data.exists():
        data.unlink()
    deck.write_text(deck_text(title, body, header, netlist, levels, params, signals, data.name))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True,
                         timeout=1800)
    (workdir / f"{tag}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimulationError(f"ngspice failed on {deck.name}, exit {run.returncode}")
    if "deck_done = 1" not in run.stdout:
        raise SimulationError(f"{deck.name} did not finish")
    if not data.is_file():
        raise SimulationError(f"{deck.name} wrote no waveforms")
    return read_table(data.read_text(), [save for _, save in signals])


def renamed(wave, signals, names):
    return {"time": wave["time"], **{name: wave[save] for (_, save), name in zip(signals, names)}}
