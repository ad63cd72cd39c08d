import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402


def test_capacitors_scale_and_nothing_else_does():
    text = "\n".join(["* RBL, 48 um at 0.104 fF/um", "crbl RBL VSS 5.0f", "CRWL0 RWL0 VSS 13.6f",
                      "Rrwl rwl_source rwl_in 100", "xcell0 RWL0 WWL0 bitcell", ".tran 0.1n 50n"])
    scaled = crossings.scale_capacitors(text, 1.3).split("\n")
    assert scaled[1] == "crbl RBL VSS 6.5f"
    assert scaled[2] == "CRWL0 RWL0 VSS 17.68f"
    assert scaled[0] == "* RBL, 48 um at 0.104 fF/um"
    assert scaled[3:] == text.split("\n")[3:]
    assert crossings.scale_capacitors(text, 0.7).split("\n")[1] == "crbl RBL VSS 3.5f"


def test_decoupling_width_scales():
    text = "C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCD\nL=4\nW=80\nnf=16\n}"
    assert "W=104\n" in crossings.scale_decoupling(text, 1.3)
    assert "L=4\n" in crossings.scale_decoupling(text, 1.3)


def test_missing_decoupling_fails():
    with pytest.raises(ValueError):
        crossings.scale_decoupling("C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MX\nL=4\nW=80\n}", 1.3)


def test_implausible_factor_fails(tmp_path):
    with pytest.raises(ValueError):
        crossings.main(["crossings.py", "130", str(tmp_path)])
