import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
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
flip_one_v = 1.1
t_wwl_one_ns = 18.5
flip_zero_v = 0.9
t_wwl_zero_ns = 38.5
"""


def values(**changes):
    result = write_vmin.write_result(GOOD)
    result.update(changes)
    return result


def test_settle_is_the_later_node_from_its_own_edge():
    result = values()
    assert write_vmin.settle_ns(result, "one") == pytest.approx(3.5)
    assert write_vmin.settle_ns(result, "zero") == pytest.approx(2.3)


# the 6 ns high phase

def test_both_writes_inside_the_high_phase_pass():
    assert write_vmin.judge_high_phase(values()) == (True, None)


def test_edge_of_the_high_phase():
    assert write_vmin.judge_high_phase(values(t_one_up_ns=16.05))[0]
    assert not write_vmin.judge_high_phase(values(t_one_up_ns=16.2))[0]


@pytest.mark.parametrize("late, value", [
    (dict(t_one_up_ns=17.0, t_zero_up_ns=36.5), "one"),
    (dict(t_one_up_ns=16.5, t_zero_up_ns=37.0), "zero"),
])
def test_slower_write_is_named_in_either_order(late, value):
    assert write_vmin.judge_high_phase(values(**late)) == (False, (value, "settle"))


def test_write_not_kept_fails_even_when_fast():
    assert write_vmin.judge_high_phase(values(kept_zero_ok=0)) == (False, ("zero", "kept"))


def test_node_that_never_crossed_is_a_failing_step():
    result = write_vmin.write_result(GOOD.replace("t_one_down_ns = 12.2", "t_one_down_ns = "))
    assert result["t_one_down_ns"] is None
    assert write_vmin.judge_high_phase(result) == (False, ("one", "settle"))
    assert write_vmin.judge(result) == (False, ("one", "settle"))


def test_high_phase_does_not_look_at_the_wordline():
    assert write_vmin.judge_high_phase(values(flip_one_v=None, flip_zero_v=-0.3)) == (True, None)


# flipped as the wordline fell, settled within 10 ns

def test_both_writes_flipped_and_settled_pass():
    assert write_vmin.judge(values()) == (True, None)


def test_settling_after_the_high_phase_passes_only_the_wordline_criterion():
    late = values(t_one_up_ns=19.9)
    assert write_vmin.judge(late) == (True, None)
    assert write_vmin.judge_high_phase(late) == (False, ("one", "settle"))


def test_edge_of_the_settling_limit():
    assert write_vmin.judge(values(t_zero_up_ns=40.05))[0]
    assert write_vmin.judge(values(t_zero_up_ns=40.2)) == (False, ("zero", "settle"))


@pytest.mark.parametrize("margin", [-0.4, 0.0])
def test_write_that_had_not_flipped_fails_even_when_settled(margin):
    assert write_vmin.judge(values(flip_one_v=margin)) == (False, ("one", "flip"))
    assert write_vmin.judge(values(flip_zero_v=margin)) == (False, ("zero", "flip"))


def test_flipped_but_not_kept_fails():
    assert write_vmin.judge(values(kept_one_ok=0)) == (False, ("one", "kept"))


@pytest.mark.parametrize("changes, missed", [
    (dict(flip_one_v=-0.2, t_zero_up_ns=41.0), ("one", "flip")),
    (dict(flip_zero_v=-0.2, t_one_up_ns=21.0), ("zero", "flip")),
    (dict(t_one_up_ns=21.0, t_zero_up_ns=40.5), ("one", "settle")),
    (dict(t_one_up_ns=20.5, t_zero_up_ns=41.0), ("zero", "settle")),
])
def test_worse_write_is_named_in_either_order(changes, missed):
    assert write_vmin.judge(values(**changes)) == (False, missed)


@pytest.mark.parametrize("line", ["", "flip_one_v = ", "flip_one_v = 0.9.1"])
def test_missing_or_garbled_flip_margin_is_a_failing_step(line):
    result = write_vmin.write_result(GOOD.replace("flip_one_v = 1.1", line))
    assert result["flip_one_v"] is None
    assert write_vmin.judge(result) == (False, ("one", "flip"))


# both criteria from one set of runs

def synthetic_run(counts, flip_v, settle_v):
    """Runs that flip from flip_v and settle within 6 ns from settle_v, counted by supply."""
    def simulate(workdir, header, netlist, write_v, boost_off):
        counts[write_v] = counts.get(write_v, 0) + 1
        return values(flip_one_v=0.5 if write_v >= flip_v else -0.5,
                      t_one_up_ns=15.0 if write_v >= settle_v else 18.0)
    return simulate


@pytest.mark.parametrize("flip_v, settle_v", [(1.18, 1.27), (1.27, 1.18)])
def test_both_criteria_bisect_on_shared_runs(flip_v, settle_v):
    counts = {}
    run = write_vmin.cached(synthetic_run(counts, flip_v, settle_v))
    found = write_vmin.search_mode("work", "header", "netlist", False, run)
    assert found["wordline"] == (flip_v, round(flip_v - 0.01, 2))
    assert found["high_phase"] == (settle_v, round(settle_v - 0.01, 2))
    assert set(counts.values()) == {1}


def test_cache_keeps_the_modes_apart():
    calls = []
    run = write_vmin.cached(lambda *arguments: calls.append(arguments[3:]) or values())
    run("work", "header", "netlist", 1.2, False)
    run("work", "header", "netlist", 1.2, True)
    run("work", "header", "netlist", 1.2, False)
    assert calls == [(1.2, False), (1.2, True)]


# the deck's own measures on a stand-in column of straight ramps

def run_deck(tmp_path, wwl_top=1.4, q_top=1.2):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(ROOT / "benches" / "write_path.cir", tmp_path / "write_path.cir")
    shutil.copy(ROOT / "tests" / "cases" / "write_path_column.cir", tmp_path / "critical_column.cir")
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([
        "* write path on a stand-in column",
        f".param vwrite=1.2 boost_off=0 boost=0.15 wwl_top={wwl_top} q_top={q_top}",
        f".include {tmp_path / 'write_path.cir'}",
        ".end", ""]))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    return write_vmin.write_result(run.stdout)


def test_deck_known_answer(tmp_path):
    result = run_deck(tmp_path)

    # Q0 reaches 90 % of the rail (behind its 1 ohm) 9.9 ns after the clock edge
    assert result["t_clock_one_ns"] == pytest.approx(10.1, abs=0.01)
    assert result["t_one_up_ns"] == pytest.approx(11 + 10 * 0.9 * 1000 / 1001, abs=0.02)
    assert result["t_one_down_ns"] == pytest.approx(12.8, abs=0.02)
    assert result["t_zero_down_ns"] == pytest.approx(32.8, abs=0.02)
    assert result["t_zero_up_ns"] == pytest.approx(34.6, abs=0.02)

    # at the wordline's fall Q0 is 8 ns into its 10 ns ramp, QB1 is up and Q1 down
    assert result["t_wwl_one_ns"] == pytest.approx(19.0, abs=0.01)
    assert result["flip_one_v"] == pytest.approx(0.96, abs=0.005)
    assert result["t_wwl_zero_ns"] == pytest.approx(39.0, abs=0.01)
    assert result["flip_zero_v"] == pytest.approx(1.2, abs=0.005)

    assert write_vmin.judge(result) == (True, None)
    assert write_vmin.judge_high_phase(result) == (False, ("one", "settle"))


def test_deck_wordline_that_never_rose_gives_no_flip(tmp_path):
    result = run_deck(tmp_path, wwl_top=0.3)
    assert result["flip_one_v"] is None and result["flip_zero_v"] is None
    assert write_vmin.judge(result)[0] is False


def test_deck_node_short_of_90_percent_gives_no_crossing(tmp_path):
    result = run_deck(tmp_path, q_top=1.0)
    assert result["t_one_up_ns"] is None
    assert write_vmin.judge(result) == (False, ("one", "settle"))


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
