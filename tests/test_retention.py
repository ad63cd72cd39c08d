import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import retention  # noqa: E402
import vmin  # noqa: E402


def test_staircase_timing():
    points, windows = retention.staircase([1.0, 0.9], 1.35)
    assert windows[0] == (1.0, 2000.0, 2200.0, 12200.0, 13400.0)
    assert windows[1] == (0.9, 13400.0, 13600.0, 23600.0, 24800.0)
    assert points[0] == (0.0, 1.35)
    assert (2200.0, 1.0) in points and (12400.0, 1.35) in points
    assert points[-1] == (24800.0, 1.35)


def test_staircase_refuses_a_level_at_or_above_nominal():
    with pytest.raises(ValueError):
        retention.staircase([1.35], 1.35)
    with pytest.raises(ValueError):
        retention.staircase([], 1.35)


def test_descending_levels():
    assert retention.descending(1.0, 0.8, 0.05) == [1.0, 0.95, 0.9, 0.85, 0.8]


def test_first_failure_picks_the_earliest_flip_in_either_order():
    _, windows = retention.staircase([1.0, 0.9, 0.8], 1.35)
    # a flip in the third dip and one in the second, in both orders
    assert retention.first_failure([None, 25000.0, 14000.0], windows) == 1
    assert retention.first_failure([14000.0, None, 25000.0], windows) == 1
    assert retention.first_failure([None, None], windows) is None


def test_first_failure_refuses_flips_outside_the_dips():
    _, windows = retention.staircase([1.0, 0.9], 1.35)
    with pytest.raises(vmin.ResultError):
        retention.first_failure([1500.0], windows)
    with pytest.raises(vmin.ResultError):
        retention.first_failure([30000.0], windows)


def test_lowest_held_and_its_bracket():
    levels = [1.0, 0.95, 0.9]
    assert retention.lowest_held(levels, 2) == (0.95, 0.9)
    assert retention.lowest_held(levels, None) == (0.9, None)
    with pytest.raises(retention.BracketError):
        retention.lowest_held(levels, 0)


def test_fine_levels_lie_between():
    assert retention.fine_levels(0.45, 0.40) == [0.44, 0.43, 0.42, 0.41]
    with pytest.raises(ValueError):
        retention.fine_levels(0.40, 0.45)


def test_combine_coarse_and_fine():
    fine = [0.44, 0.43, 0.42, 0.41]
    assert retention.combine(0.45, 0.40, fine, 2) == 0.43
    assert retention.combine(0.45, 0.40, fine, 0) == 0.45
    assert retention.combine(0.45, 0.40, fine, None) == 0.41


def test_worse_pattern_in_both_orders():
    low, high = (0.31, (0.2, 0.01)), (0.42, (0.3, 0.02))
    assert retention.worse([low, high]) == high
    assert retention.worse([high, low]) == high
    with pytest.raises(ValueError):
        retention.worse([])


def printed(windows, flips, drop=None, garble=None):
    lines = ["deck_done = 1"]
    for (row, column), time in zip(retention.cells(), flips):
        lines.append(f"{retention.flip_name(row, column)} = {time}")
    for index in range(len(windows)):
        lines += [f"level{index}_vcc_ua = {0.5 + index}", f"level{index}_vboost_ua = 0.02",
                  f"level{index}_vcs_v = {0.4 - 0.1 * index}"]
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    if garble:
        lines = [f"{garble} = nan(ind)" if line.startswith(garble + " ") else line for line in lines]
    return "\n".join(lines)


def test_parse_reads_flips_in_ns_and_currents():
    _, windows = retention.staircase([1.0, 0.9], 1.35)
    flips = [-1] * len(retention.cells())
    flips[5] = 1.45e-5
    found, currents = retention.parse(printed(windows, flips), windows)
    assert found[5] == pytest.approx(14500.0)
    assert found[0] is None
    assert currents == [(0.5, 0.02, 0.4), (1.5, 0.02, pytest.approx(0.3))]
    assert retention.first_failure(found, windows) == 1


def test_parse_refuses_a_figure_printed_twice():
    _, windows = retention.staircase([1.0, 0.9], 1.35)
    text = printed(windows, [-1] * len(retention.cells()))
    with pytest.raises(vmin.ResultError):
        retention.parse(text + "\nflip_r0_c0 = 1e-05", windows)


def test_parse_fails_on_a_missing_or_garbled_figure():
    _, windows = retention.staircase([1.0, 0.9], 1.35)
    flips = [-1] * len(retention.cells())
    with pytest.raises(vmin.ResultError):
        retention.parse(printed(windows, flips, drop="flip_r3_c7"), windows)
    with pytest.raises(vmin.ResultError):
        retention.parse(printed(windows, flips, garble="level1_vcc_ua"), windows)
    with pytest.raises(vmin.ResultError):
        retention.parse(printed(windows, flips).replace("deck_done = 1", "deck_done = 0"), windows)
