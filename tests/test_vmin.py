import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vmin  # noqa: E402


GOOD = """
deck_done = 1
t_clock_ns = 40.05
t_wordline_ns = 40.6
t_sense_ns = 43.1
t_output_ns = 43.4
q_complement_ok = 1
q_final_ok = 1
"""


def values(**changes):
    result = vmin.read_result(GOOD)
    result.update(changes)
    return result


# bisection

def test_vmin_between_grid_points_rounds_up():
    assert vmin.bisect_vmin(lambda v: v >= 0.873) == (0.88, 0.87)


def test_vmin_on_a_grid_point():
    assert vmin.bisect_vmin(lambda v: v >= 1.02) == (1.02, 1.01)


def test_vmin_one_step_above_the_bottom():
    assert vmin.bisect_vmin(lambda v: v > 0.6) == (0.61, 0.6)


def test_search_never_samples_off_grid():
    seen = []
    vmin.bisect_vmin(lambda v: seen.append(v) or v >= 1.234)
    assert all(abs(v * 100 - round(v * 100)) < 1e-6 for v in seen)
    assert len(seen) <= 2 + 7


def test_always_passing_is_not_bracketed():
    with pytest.raises(vmin.BracketError, match="no fail at the bottom"):
        vmin.bisect_vmin(lambda v: True)


def test_never_passing_is_not_bracketed():
    with pytest.raises(vmin.BracketError, match="no pass at the top"):
        vmin.bisect_vmin(lambda v: False)


def test_uneven_bounds_are_refused():
    with pytest.raises(ValueError):
        vmin.bisect_vmin(lambda v: v > 1.0, low=0.6, high=1.805)


# results of one run

def test_result_is_read():
    result = vmin.read_result(GOOD)
    assert result["t_sense_ns"] == pytest.approx(43.1)
    assert vmin.judge(result) == (True, None)


def test_missing_result_fails():
    with pytest.raises(vmin.ResultError, match="deck_done"):
        vmin.read_result(GOOD.replace("deck_done = 1", ""))


def test_empty_output_fails():
    with pytest.raises(vmin.ResultError):
        vmin.read_result("")


def test_garbled_result_fails():
    with pytest.raises(vmin.ResultError, match="q_final_ok"):
        vmin.read_result(GOOD.replace("q_final_ok = 1", "q_final_ok = 1.0.0"))


def test_figure_printed_twice_fails():
    with pytest.raises(vmin.ResultError):
        vmin.read_result(GOOD + "t_sense_ns = 41.0\n")


def test_flag_out_of_range_fails():
    with pytest.raises(vmin.ResultError, match="q_complement_ok"):
        vmin.read_result(GOOD.replace("q_complement_ok = 1", "q_complement_ok = 0.5"))


def test_measure_that_found_nothing_is_a_failing_step():
    result = vmin.read_result(GOOD.replace("t_sense_ns = 43.1", "t_sense_ns = "))
    assert vmin.judge(result) == (False, "bitline")


def test_late_wordline_is_named_before_a_late_bitline():
    assert vmin.judge(values(t_wordline_ns=46.2)) == (False, "wordline")
    assert vmin.judge(values(t_sense_ns=46.2, t_output_ns=46.5)) == (False, "bitline")
    assert vmin.judge(values(t_output_ns=46.1)) == (False, "output")


def test_edge_of_the_access_window():
    assert vmin.judge(values(t_output_ns=46.05))[0] is True
    assert vmin.judge(values(t_output_ns=46.06))[0] is False


def test_wrong_complement_read_fails_even_when_fast():
    assert vmin.judge(values(q_complement_ok=0)) == (False, "output")


def test_periphery_known_answer():
    assert vmin.periphery_ns(values()) == pytest.approx(0.55 + 0.3)
    assert vmin.periphery_ns(values(t_output_ns=None)) is None


def test_gain_sign_in_both_orders():
    assert vmin.gain_mv(0.95, 1.06) == 110
    assert vmin.gain_mv(1.06, 0.95) == -110


# the command around it

def test_command_without_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert vmin.main() == 2


def fake_simulation(boost_vmin, off_vmin, dead_wordline=False):
    def simulate(workdir, header, netlist, read_v, boost_off):
        edge = 40.0
        threshold = off_vmin if boost_off else boost_vmin
        slow = read_v < threshold - 1e-9
        discharge = 7.0 if slow else 3.0 + (1.8 - read_v)
        text = GOOD.replace("t_clock_ns = 40.05", f"t_clock_ns = {edge}")
        text = text.replace("t_wordline_ns = 40.6",
                            "t_wordline_ns = " if dead_wordline else f"t_wordline_ns = {edge + 0.5}")
        text = text.replace("t_sense_ns = 43.1", f"t_sense_ns = {edge + 0.5 + discharge}")
        text = text.replace("t_output_ns = 43.4", f"t_output_ns = {edge + 0.8 + discharge}")
        return vmin.read_result(text)
    return simulate


def run_command(monkeypatch, tmp_path, capsys, simulation):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(vmin, "simulate", simulation)
    code = vmin.main()
    return code, capsys.readouterr()


def test_command_prints_both_vmins_and_gain(monkeypatch, tmp_path, capsys):
    code, printed = run_command(monkeypatch, tmp_path, capsys, fake_simulation(1.004, 1.117))
    assert code == 0
    assert "vmin_boost_v = 1.010" in printed.out
    assert "vmin_off_v = 1.120" in printed.out
    assert "gain_mv = 110" in printed.out
    assert "the bitline stage missed" in printed.out


def test_command_fails_when_the_wordline_never_rises(monkeypatch, tmp_path, capsys):
    code, printed = run_command(monkeypatch, tmp_path, capsys, fake_simulation(1.0, 1.1, dead_wordline=True))
    assert code == 1
    assert "no pass at the top" in printed.err
    assert "gain_mv" not in printed.out
