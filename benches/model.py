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
import vmin  # noqa: E402

MODEL = ROOT / "model" / "subdra_model.sv"
PROBE = ROOT / "model" / "probe_tb.sv"
NOMINAL_V = 1.35
NO_READ = "no_read"

PROBE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
SHMOO_MV = range(1200, 1801, 50)


class ProbeError(Exception):
    pass


def probe_names(points_v):
    names = ["read_delay_ns", "read_delay_1v35_ns", "model_vmin_boost_v", "model_vmin_off_v",
             "read_energy_vcc_pj", "read_energy_vboost_pj", "write_energy_vcc_pj",
             "write_energy_vboost_pj", "write_settle_ns"]
    for vcc in points_v:
        names += [f"delay_{mode}_{round(vcc * 1000)}mv_ns" for mode in ("boost", "off")]
    names += [f"shmoo_{mode}_{mv}mv" for mode in ("boost", "off") for mv in SHMOO_MV]
    return names


# figures a probe may give as no_read; every other one must be a number
MAY_NOT_READ = re.compile(r"^(read_delay_ns|read_delay_1v35_ns|model_vmin_\w+|delay_\w+)$")


def read_probe(text, points_v):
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
    for name in probe_names(points_v):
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


def run_probe(workdir, corner_vdd, points_v):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ProbeError(f"{tool} is not installed")
    binary = Path(workdir) / "probe.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(workdir), "-o", str(binary), str(MODEL), str(PROBE)],
                           capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise ProbeError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+corner_vdd={corner_vdd}"], capture_output=True,
                         text=True, timeout=300)
    (Path(workdir) / "probe.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ProbeError(f"vvp failed, exit {run.returncode}")
    return read_probe(run.stdout, points_v)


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
        result, _ = characterise.from_environment()
        probe = run_probe(workdir, corner_vdd, result.points_v)
        at_corner = read_path_run(result, workdir, header, netlist, round(corner_vdd, 6))
        at_nominal = at_corner if abs(corner_vdd - NOMINAL_V) < 1e-9 else \
            read_path_run(result, workdir, header, netlist, NOMINAL_V)
    except (characterise.CharacteriseError, vmin.BracketError, vmin.ResultError, ProbeError,
            subprocess.TimeoutExpired) as error:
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
    differences = [None if model is None else round(abs(model - transistors) * 1000)
                   for model, transistors in ((probe["model_vmin_boost_v"], result.vmin_boost_v),
                                              (probe["model_vmin_off_v"], result.vmin_off_v))]
    show("vmin_agreement_mv", larger(*differences))

    for name in ("read_energy_vcc_pj", "read_energy_vboost_pj", "write_energy_vcc_pj",
                 "write_energy_vboost_pj", "write_settle_ns"):
        show(name, probe[name])
    show("read_energy_pj", probe["read_energy_vcc_pj"] + probe["read_energy_vboost_pj"])
    show("write_energy_pj", probe["write_energy_vcc_pj"] + probe["write_energy_vboost_pj"])

    for name in probe_names(result.points_v):
        if name.startswith("delay_"):
            show(name, probe[name])
    for name in probe_names(result.points_v):
        if name.startswith("shmoo_"):
            show(name, int(probe[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
