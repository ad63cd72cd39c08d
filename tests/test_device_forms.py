"""Every kit MOSFET form used by the design and its benches passes the kit's own model check.

Each distinct (model, L, W, nf) runs once with the check on, at every process corner, in
the HSPICE compatibility mode that the sign-off runs use. That mode picks a bin by the
width of one finger; without it ngspice picks it by the total width and refuses forms
such as 15 fingers of 0.42 um that simulate correctly in the sign-off runs.
"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["build/netlist/*.spice", "spice/*.spice", "benches/*.sp", "benches/*.cir", "model/*.cir"]
DEVICE = re.compile(r"^x\S+\s.*?\bsky130_fd_pr__(\w+)\s+(.*)$", re.I)


def size(text, key):
    match = re.search(rf"\b{key}=([0-9.]+)", text, re.I)
    return match.group(1) if match else "1"


def device_forms():
    forms = {}
    for pattern in SOURCES:
        for path in sorted(ROOT.glob(pattern)):
            text = path.read_text().replace("\n+", " ")
            for line in text.splitlines():
                match = DEVICE.match(line.strip())
                if match:
                    model, rest = match.groups()
                    key = (model, size(rest, "L"), size(rest, "W"), size(rest, "nf"))
                    forms.setdefault(key, set()).add(path.relative_to(ROOT).as_posix())
    return forms


def test_netlists_are_built():
    assert list(ROOT.glob("build/netlist/*.spice")), "run make netlists first"


def failing_forms(tmp_path, library, process, forms, definitions=()):
    """Forms that fail the check. ngspice stops at the first one, so each is dropped and the rest rerun."""
    failing, remaining = [], list(forms)
    while remaining:
        lines = ["* model check of every device form", f".lib {library} {process}", *definitions,
                 "Vgate gate 0 1.35"]
        for index, (model, length, width, fingers) in enumerate(remaining):
            lines.append(f"XMform{index} 0 gate 0 0 sky130_fd_pr__{model} L={length} W={width} nf={fingers}"
                         " ad=0 as=0 pd=0 ps=0")
        lines += [".op", ".end", ""]
        deck = tmp_path / "forms.sp"
        deck.write_text("\n".join(lines))
        (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300,
                             env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
        log = run.stdout + run.stderr
        assert "could not find a valid modelname" not in log, log[-2000:]
        found = re.search(r"instance m\.xmform(\d+)\.", log)
        if not found:
            assert run.returncode == 0, log[-2000:]
            return failing
        failing.append(remaining.pop(int(found.group(1))))
    return failing


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_every_device_form_passes_the_model_check(tmp_path, process):
    forms = device_forms()
    assert forms, "no kit MOSFET found in the design"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds sky130A"
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.is_file(), f"no kit library at {library}"

    failing = failing_forms(tmp_path, library, process, sorted(forms))
    report = [f"{form} in {sorted(forms[form])}" for form in failing]
    assert not report, "forms with invalid model parameters:\n" + "\n".join(report)


# A form wrapped around a card with a negative saturation velocity, which the check refuses
BAD_FORM = [".subckt sky130_fd_pr__badform d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0",
            ".model badn nmos level=54 version=4.5 vsat=-1e5",
            "M1 d g s b badn l={l} w={w}",
            ".ends"]


@pytest.mark.parametrize("order", [1, -1])
def test_a_form_with_invalid_parameters_is_found(tmp_path, order):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    good = [("nfet_01v8", "1", "0.42", "1"), ("pfet_01v8", "0.15", "1.0", "1")]
    bad = ("badform", "1", "1", "1")
    forms = [good[0], bad, good[1]][::order]

    assert failing_forms(tmp_path, library, "tt", forms, BAD_FORM) == [bad]
