import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vmin  # noqa: E402
import write_vmin  # noqa: E402


GOOD = """
deck_done = 1
t_clock_one_ns = 10.1
t_clock_zero_ns = 30.1
kept_one_ok = 1
kept_zero_ok = 1
t_one_up_ns = 13.6
t_one_down_ns = 12.2
t_zero_down_ns = 31.0
t_zero_up_ns = 32.4
"""


def values(**changes):
    result = write_vmin.write_result(GOOD)
    result.update(changes)
    return result


def test_settle_is_the_later_node_from_its_own_edge():
    result = values()
    assert write_vmin.settle_ns(result, "one") == pytest.approx(3.5)
    assert write_vmin.settle_ns(result, "zero") == pytest.approx(2.3)


def test_both_writes_inside_the_high_phase_pass():
    assert write_vmin.judge(values()) == (True, None)


def test_edge_of_the_high_phase():
    assert write_vmin.judge(values(t_one_up_ns=16.05))[0]
    assert not write_vmin.judge(values(t_one_up_ns=16.2))[0]


@pytest.mark.parametrize("late, value", [
    (dict(t_one_up_ns=17.0, t_zero_up_ns=36.5), "one"),
    (dict(t_one_up_ns=16.5, t_zero_up_ns=37.0), "zero"),
])
def test_slower_write_is_named_in_either_order(late, value):
    assert write_vmin.judge(values(**late)) == (False, value)


def test_write_not_kept_fails_even_when_fast():
    assert write_vmin.judge(values(kept_zero_ok=0)) == (False, "zero")


def test_node_that_never_crossed_is_a_failing_step():
    result = write_vmin.write_result(GOOD.replace("t_one_down_ns = 12.2", "t_one_down_ns = "))
    assert result["t_one_down_ns"] is None
    assert write_vmin.judge(result) == (False, "one")


def test_missing_result_fails():
    with pytest.raises(vmin.ResultError):
        write_vmin.write_result(GOOD.replace("kept_one_ok = 1", ""))


def test_garbled_flag_fails():
    with pytest.raises(vmin.ResultError):
        write_vmin.write_result(GOOD.replace("kept_zero_ok = 1", "kept_zero_ok = 2"))


def test_empty_output_fails():
    with pytest.raises(vmin.ResultError):
        write_vmin.write_result("")


def test_command_without_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert write_vmin.main() == 2
