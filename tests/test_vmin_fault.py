"""The vmin command must exit non-zero on a macro whose wordlines never rise."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "wordline_pullup_gate_on_rail.patch"
COPIED = ["Makefile", "xschem", "spice", "benches", "rtl", "tb", "tests/faults"]


def require(tool):
    assert shutil.which(tool), f"{tool} is not installed"


def test_dead_wordline_makes_vmin_exit_nonzero(tmp_path):
    for tool in ("make", "patch", "xschem", "ngspice"):
        require(tool)
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds sky130A"

    copy = tmp_path / "copy"
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name)
        else:
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, copy / name)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)
    subprocess.run(["make", "netlists"], cwd=copy, check=True, capture_output=True)

    # the slow corner at -40 C, as the vmin row runs it, without mismatch
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {library} ss\n.option seed=1 klu\n.temp -40\n.param vdd=1.35\n.param boost=0.15\n")
    netlist = tmp_path / "cells.spice"
    # The column stands as its schematic here, in place of the extraction that signoff
    # supplies; its presets are then ignored, which a dead wordline makes moot.
    leaves = sorted((copy / "build/netlist").glob("*.spice"))
    netlist.write_text("".join(path.read_text() for path in leaves + [copy / "spice/column.spice"]))

    work = tmp_path / "run"
    work.mkdir()
    environment = {**os.environ, "SIGNOFF_DIR": str(work), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SPICE_USERINIT_DIR": str(work)}
    run = subprocess.run(["python3", "benches/vmin.py"], cwd=copy, env=environment,
                         capture_output=True, text=True, timeout=900)

    assert run.returncode == 1, run.stdout + run.stderr
    assert "no pass at the top of the search" in run.stderr
    assert "gain_mv" not in run.stdout
    # both reads at the top of the search ran and found a wordline that never rose
    for mode in ("boost", "off"):
        log = (work / f"{mode}_1800mV.log").read_text()
        assert "deck_done = 1" in log
        assert "t_wordline_ns = \n" in log
