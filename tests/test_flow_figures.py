import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402

NAMES = run_flow.CHECK_FIGURES

CHECK_OUTPUT = """[INFO ORD-0030] Using 2 thread(s).
[INFO ANT-0002] Found 0 net violations.
setup_slack_ns = 1.7661
hold_slack_ns = -0.0416
drc_violations = 3
antenna_violations = 0
"""


def corner(setup, hold, drc=0, antenna=0):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold,
            "drc_violations": drc, "antenna_violations": antenna}


# final check output

def test_check_figures():
    assert run_flow.read_figures(CHECK_OUTPUT, NAMES) == corner(1.7661, -0.0416, drc=3)


def test_missing_check_figure_fails():
    text = CHECK_OUTPUT.replace("hold_slack_ns = -0.0416\n", "")
    with pytest.raises(run_flow.FlowError):
        run_flow.read_figures(text, NAMES)


@pytest.mark.parametrize("value", ["", "INF", "1.2.3", "-"])
def test_garbled_check_figure_fails(value):
    text = CHECK_OUTPUT.replace("= 1.7661", f"= {value}")
    with pytest.raises(run_flow.FlowError):
        run_flow.read_figures(text, NAMES)


def test_repeated_check_figure_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.read_figures(CHECK_OUTPUT + "drc_violations = 0\n", NAMES)


def test_empty_check_output_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.read_figures("", NAMES)


# worst corner

def test_worst_setup_and_hold_in_either_order():
    slow = corner(0.5, 1.0)
    fast = corner(3.0, 0.2)
    for by_corner in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        final = run_flow.worst(by_corner)
        assert final["setup_slack_ns"] == 0.5
        assert final["hold_slack_ns"] == 0.2


def test_negative_slack_is_the_worst():
    final = run_flow.worst({"slow": corner(-0.3, 0.4), "fast": corner(0.3, -0.1)})
    assert final["setup_slack_ns"] == -0.3
    assert final["hold_slack_ns"] == -0.1


def test_violations_add_drc_and_antennas_of_the_worse_corner():
    for first, second in ((corner(1, 1, drc=2, antenna=1), corner(1, 1, drc=0, antenna=4)),
                          (corner(1, 1, drc=0, antenna=4), corner(1, 1, drc=2, antenna=1))):
        assert run_flow.worst({"slow": first, "fast": second})["violations"] == 6


def test_no_corner_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst({})


# flow variables

def test_flow_variables():
    text = ("make: Entering directory\n"
            "RESULTS_DIR: /flow/results/sky130hd/self_test/base\n"
            "SLOW_LIB_FILES: /kit/slow.lib\n")
    assert run_flow.parse_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"]) == {
        "RESULTS_DIR": "/flow/results/sky130hd/self_test/base",
        "SLOW_LIB_FILES": "/kit/slow.lib"}


@pytest.mark.parametrize("text", ["RESULTS_DIR: /r\n", "RESULTS_DIR: /r\nFAST_LIB_FILES: \n"])
def test_missing_flow_variable_fails(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_variables(text, ["RESULTS_DIR", "FAST_LIB_FILES"])


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(run_flow.FlowError, match="FLOW_HOME must name"):
        run_flow.main()
