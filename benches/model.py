#!/usr/bin/env python3
"""Characterises the model at the corner, runs it in Icarus and compares it with the transistors."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import energy  # noqa: E402
import simulation  # noqa: E402
import vmin  # noqa: E402

MODEL = ROOT / "model" / "subdra_model.sv"
PROBE = ROOT / "model" / "probe_tb.sv"
NOMINAL_V = 1.35
NO_READ = "no_read"

# The energy row is judged at tt only, so the whole-macro energy run is made there alone.
ENERGY_CORNER = "tt"

# energy bench figures that the model's must meet, the locked read_pj among them
COMPARED_ENERGY = ("discharge_read", "hold_read", "read")

PROBE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
SHMOO_MV = range(1200, 1801, 50)


class ProbeError(Exception):
    pass


def energy_times(cycles):
    """Boundaries (ns) at which the probe's replay prints the model's energy so far."""
    return [10 * k for k in range(2 * cycles + 3)]


def probe_names(points_v, energy_cycles=0):
    names = ["read_delay_ns", "read_delay_1v35_ns", "model_vmin_boost_v", "model_vmin_off_v", "write_settle_ns"]
    for vcc in points_v:
        names += [f"delay_{mode}_{round(vcc * 1000)}mv_ns" for mode in ("boost", "off")]
    names += [f"shmoo_{mode}_{mv}mv" for mode in ("boost", "off") for mv in SHMOO_MV]
    names += [f"energy_{time}ns_pj" for time in (energy_times(energy_cycles) if energy_cycles else [])]
    return names


# figures a probe may give as no_read; every other one must be a number
MAY_NOT_READ = re.compile(r"^(read_delay_ns|read_delay_1v35_ns|model_vmin_\w+|delay_\w+)$")


def read_probe(text, points_v, energy_cycles=0):
    """Figures of one probe run; a missing, repeated or garbled figure raises."""
    values = {}
    for line in text.splitlines():
        match = PROBE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in values:
            raise ProbeError(f"the probe gave {name} twice")
        values[name] = value
    if values.get("probe_done") != "1":
        raise ProbeError("the probe did not finish")

    figures = {}
    for name in probe_names(points_v, energy_cycles):
        if name not in values:
            raise ProbeError(f"the probe gave no {name}")
        value = values[name]
        if value == NO_READ and MAY_NOT_READ.match(name):
            figures[name] = None
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            raise ProbeError(f"the probe gave {name} = {value}") from None
        if name.startswith("shmoo_") and figures[name] not in (0, 1):
            raise ProbeError(f"{name} is {value}, not 0 or 1")
    return figures


def run_probe(workdir, corner_vdd, points_v, replay=None):
    """Figures of the probe on the header in workdir; replay is an energy characterisation."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ProbeError(f"{tool} is not installed")
    binary = Path(workdir) / "probe.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(workdir), "-o", str(binary), str(MODEL), str(PROBE)],
                           capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise ProbeError(f"iverilog failed: {build.stderr.strip()}")
    plusargs = [f"+corner_vdd={corner_vdd}"]
    if replay is not None:
        plusargs += energy.write_replay(replay, workdir)
    run = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, timeout=300)
    (Path(workdir) / "probe.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ProbeError(f"vvp failed, exit {run.returncode}")
    return read_probe(run.stdout, points_v, 0 if replay is None else len(replay.cycles))


# comparison

def transistor_delay(values):
    """Clock to Q of one read path run, or None when the read missed its window."""
    ok, _ = vmin.judge(values, limit_ns=float("inf"))
    if not ok:
        return None
    return values["t_output_ns"] - values["t_clock_ns"]


def error_pct(model_ns, transistor_ns):
    if model_ns is None or transistor_ns is None:
        return None
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


def larger(*values):
    """Larger of the values, or None when any is missing."""
    if any(value is None for value in values):
        return None
    return max(values)


def read_path_run(result, workdir, header, netlist, vcc):
    search = result.searches[False]
    if vcc in search.results:
        return search.results[vcc]
    return vmin.simulate(workdir, header, netlist, vcc, False)


def vmin_agreement_mv(probe, result):
    """Larger difference of the model's VMINs from the bisection's, or None when either is missing."""
    differences = [None if model is None else round(abs(model - transistors) * 1000)
                   for model, transistors in ((probe["model_vmin_boost_v"], result.vmin_boost_v),
                                              (probe["model_vmin_off_v"], result.vmin_off_v))]
    return larger(*differences)


def energy_figures(characterisation, probe):
    """The energy bench's windows, the model's over the same windows, and the larger error.

    As in the energy bench, the read figure is the largest of its four windows.
    """
    times = energy_times(len(characterisation.cycles))
    model = energy.model_windows({time: probe[f"energy_{time}ns_pj"] for time in times})
    measured = dict(characterisation.bench_pj)
    measured["read"] = max(measured.values())
    model["read"] = max(model.values())
    worst_pct = max(energy.error_pct(model[name], measured[name]) for name in COMPARED_ENERGY)
    return measured, model, worst_pct


def show(name, value, digits=4):
    if value is None:
        print(f"{name} = {NO_READ}")
    elif isinstance(value, int):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.{digits}f}")


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        corner_vdd = None
    if not workdir or not header or not netlist or corner_vdd is None:
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2

    try:
        result, _ = characterise.from_environment(energy=os.environ.get("SIGNOFF_CORNER") == ENERGY_CORNER)
        probe = run_probe(workdir, corner_vdd, result.points_v, result.energy)
        at_corner = read_path_run(result, workdir, header, netlist, round(corner_vdd, 6))
        at_nominal = at_corner if abs(corner_vdd - NOMINAL_V) < 1e-9 else \
            read_path_run(result, workdir, header, netlist, NOMINAL_V)
        if result.energy is not None:
            measured, model, energy_error = energy_figures(result.energy, probe)
    except (simulation.SimulationError, energy.EnergyError, vmin.BracketError, vmin.ResultError,
            ProbeError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    transistor_ns = transistor_delay(at_corner)
    transistor_1v35_ns = transistor_delay(at_nominal)
    model_ns = probe["read_delay_ns"]
    model_1v35_ns = probe["read_delay_1v35_ns"]

    show("supply_v", corner_vdd, 2)
    show("read_delay_ns", model_ns)
    show("read_delay_1v35_ns", model_1v35_ns)
    show("transistor_delay_ns", transistor_ns)
    show("transistor_delay_1v35_ns", transistor_1v35_ns)
    show("read_delay_error_pct", larger(error_pct(model_ns, transistor_ns),
                                        error_pct(model_1v35_ns, transistor_1v35_ns)), 2)

    show("vmin_boost_v", result.vmin_boost_v, 3)
    show("vmin_off_v", result.vmin_off_v, 3)
    show("model_vmin_boost_v", probe["model_vmin_boost_v"], 3)
    show("model_vmin_off_v", probe["model_vmin_off_v"], 3)
    show("vmin_agreement_mv", vmin_agreement_mv(probe, result))
    show("write_settle_ns", probe["write_settle_ns"])

    if result.energy is not None:
        for name in measured:
            show(f"bench_{name}_pj", measured[name])
            show(f"model_{name}_pj", model[name])
        show("energy_error_pct", energy_error, 2)
        show("energy_fit_residual_pj", result.energy.residual_pj)
        for rail, parts in result.energy.parts.items():
            for part, value in parts.items():
                show(f"part_{part}_{rail}_pj", value, 5)

    for name in probe_names(result.points_v):
        if name.startswith("delay_"):
            show(name, probe[name])
    for name in probe_names(result.points_v):
        if name.startswith("shmoo_"):
            show(name, int(probe[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
