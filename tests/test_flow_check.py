import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402

TYPICAL_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CROSSING = "      + ROUTED met2 ( 140 10200 ) ( 170060 10200 ) ;\n"

# Two buffers whose inputs each carry 150 um of met1 and no diode, about twice the side
# area that the kit allows on their gates.
BUFFERS = """COMPONENTS 2 ;
    - u1 sky130_fd_sc_hd__buf_1 + PLACED ( 10120 10880 ) N ;
    - u2 sky130_fd_sc_hd__buf_1 + PLACED ( 10120 21760 ) N ;
END COMPONENTS
"""
ANTENNAS = """    - n1 ( u1 A ) + USE SIGNAL
      + ROUTED li1 ( 10280 12050 ) L1M1_PR
      NEW met1 ( 10280 12050 ) ( 160000 12050 ) ;
    - n2 ( u2 A ) + USE SIGNAL
      + ROUTED li1 ( 10280 22930 ) L1M1_PR
      NEW met1 ( 10280 22930 ) ( 160000 22930 ) ;
"""


def lef_folder():
    """The flow's sky130hd LEF, or a failed test that says what FLOW_HOME must be."""
    if not os.environ.get("FLOW_HOME"):
        pytest.fail(run_flow.FLOW_HOME_MESSAGE, pytrace=False)
    return run_flow.flow_home() / "platforms" / "sky130hd" / "lef"


def build(folder, def_text):
    lef = lef_folder()
    (folder / "case.def").write_text(def_text)
    (folder / "build.tcl").write_text(
        f"read_lef {lef / 'sky130_fd_sc_hd.tlef'}\n"
        f"read_lef {lef / 'sky130_fd_sc_hd_merged.lef'}\n"
        "read_def case.def\n"
        "write_db case.odb\n")
    subprocess.run(["openroad", "-no_init", "-exit", "build.tcl"], cwd=folder, check=True,
                   capture_output=True)
    return folder / "case.odb"


def check(folder, odb, sdc=CASES / "flow_feedthrough.sdc"):
    env = dict(os.environ, FINAL_ODB=str(odb), FINAL_SDC=str(sdc), FINAL_SPEF="",
               FINAL_LIB=str(Path(os.environ["PDK_ROOT"]) / TYPICAL_LIB))
    return subprocess.run(["openroad", "-no_init", "-exit", str(run_flow.CHECK)], cwd=folder,
                          env=env, capture_output=True, text=True)


@pytest.fixture
def clean(tmp_path):
    return build(tmp_path, (CASES / "flow_feedthrough.def").read_text())


@pytest.fixture
def shorted(tmp_path):
    text = (CASES / "flow_feedthrough.def").read_text()
    text = text.replace("- b ( PIN b ) ( PIN z ) + USE SIGNAL ;",
                        "- b ( PIN b ) ( PIN z ) + USE SIGNAL\n" + CROSSING)
    return build(tmp_path, text)


@pytest.fixture
def antennas(tmp_path):
    text = (CASES / "flow_feedthrough.def").read_text()
    text = text.replace("END PINS\n", "END PINS\n" + BUFFERS)
    text = text.replace("NETS 3 ;", "NETS 5 ;").replace("END NETS", ANTENNAS + "END NETS")
    return build(tmp_path, text)


def test_port_delays_set_the_slack(clean):
    result = check(clean.parent, clean)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = run_flow.read_figures(result.stdout, run_flow.CHECK_FIGURES)
    assert figures["setup_slack_ns"] == pytest.approx(2.0, abs=1e-3)
    assert figures["hold_slack_ns"] == pytest.approx(0.5, abs=1e-3)
    assert figures["drc_violations"] == 0
    assert figures["antenna_violations"] == 0


def test_one_crossing_is_one_short(shorted):
    result = check(shorted.parent, shorted)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = run_flow.read_figures(result.stdout, run_flow.CHECK_FIGURES)
    assert figures["drc_violations"] == 1
    assert figures["setup_slack_ns"] == pytest.approx(2.0, abs=1e-3)


def test_two_long_gate_wires_are_two_antennas(antennas):
    result = check(antennas.parent, antennas)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = run_flow.read_figures(result.stdout, run_flow.CHECK_FIGURES)
    assert figures["antenna_violations"] == 2
    assert figures["drc_violations"] == 0


def test_untimed_design_fails(clean):
    assert check(clean.parent, clean, CASES / "flow_unconstrained.sdc").returncode != 0


def test_missing_sdc_fails(clean):
    assert check(clean.parent, clean, CASES / "flow_absent.sdc").returncode != 0


def test_missing_database_fails(tmp_path):
    assert check(tmp_path, tmp_path / "absent.odb").returncode != 0
