import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import gen_benches  # noqa: E402
from test_bench_measures import run_ngspice  # noqa: E402

WORDS, BITS = gen_benches.WORDS, gen_benches.BITS


# presets

def test_preset_holds_each_bit_through_its_low_node():
    words = {row: 0 for row in range(WORDS)}
    words[3] = 0x0005
    line = " ".join(gen_benches.preset_lines(words)).replace("\n+", "")
    assert "v(xdut.xcol0.xcell3_qb)=0" in line
    assert "v(xdut.xcol1.xcell3_q)=0" in line
    assert "v(xdut.xcol2.xcell3_qb)=0" in line
    assert "v(xdut.xcol15.xcell0_q)=0" in line
    assert line.count("=0") == WORDS * BITS


def test_column_preset_uses_the_column_bench_names():
    words = {row: row % 2 for row in range(WORDS)}
    line = " ".join(gen_benches.preset_lines(words, macro=False))
    assert "v(xcolumn.xcell0_q)=0" in line
    assert "v(xcolumn.xcell1_qb)=0" in line
    assert line.count("=0") == WORDS


def test_preset_must_cover_every_row():
    with pytest.raises(ValueError):
        gen_benches.preset_lines({row: 0 for row in range(WORDS - 1)})


def test_written_rows_start_from_the_complement_of_their_first_write():
    cycles = [gen_benches.write(2, 0x00F0), gen_benches.write(2, 0xFFFF), gen_benches.read(2)]
    line = " ".join(gen_benches.complement_presets(cycles, fill=0xFFFF))
    # row 2 starts at 0xFF0F, so bit 4 holds 0 and bit 0 holds 1; row 5 holds the fill
    assert "v(xdut.xcol4.xcell2_q)=0" in line
    assert "v(xdut.xcol0.xcell2_qb)=0" in line
    assert "v(xdut.xcol4.xcell5_qb)=0" in line


def test_rows_never_written_need_a_fill():
    with pytest.raises(ValueError):
        gen_benches.complement_presets([gen_benches.write(0, 1)])


# retention split, on a stand-in macro with the same hierarchy

# Switch stand-ins under the kit device's name and of the kit's BSIM4 level, so that the
# probes read the same vectors, with [id] unsigned as the kit's devices give it.
TOY_DEVICES = [
    ".model toyp pmos level=54 version=4.5",
    ".subckt sky130_fd_pr__pfet_01v8 d g s b w=100u l=1u",
    "msky130_fd_pr__pfet_01v8 d g s b toyp w={w} l={l}",
    ".ends",
    ".subckt sky130_fd_pr__pfet_01v8_hvt d g s b w=100u l=1u",
    "msky130_fd_pr__pfet_01v8_hvt d g s b toyp w={w} l={l}",
    ".ends",
]


def toy_macro(stuck_cell=None, rest_ua="100*(1+ones)", finger_w="2u", mode_ua=300, vnw_gap=0.02, back_ua=0):
    """Rails of 1.35 V and 1.5 V. VWL draws 100 uA from VBOOST, each VCS 10 uA, the rest of
    VBOOST 50 uA and the rest of VCC rest_ua. Both switches of every column are on, so
    VBOOST feeds VCS and some of it flows back into VCC. Cells hold ones. Each column is
    flat, with its switch fingers and storage nodes named as in the extracted column. VNW
    sits vnw_gap below VBOOST. In the mode VBOOST is at 0 V (or open), its loads are off
    and VCC draws mode_ua more."""
    lines = ["Vvcc vcc_src 0 1.35", "Rvcc vcc_src vcc 1", "Vvboost vboost_src 0 {(1-unboosted)*1.5}",
             "Rvboost vboost_src vboost {1+open*1e12}", "Rkeep vboost 0 1e9", "Rclk clk 0 1k"]
    lines += [f"Rq{bit} q{bit} 0 1k" for bit in range(BITS)]
    lines += TOY_DEVICES
    lines += [".subckt toyrail vwl vcc vboost",
              "Vgate gate 0 {mode*1.6}",
              "xmpb vwl gate vboost vboost sky130_fd_pr__pfet_01v8_hvt",
              "xmpc vwl vcc vcc vcc sky130_fd_pr__pfet_01v8",
              "Iload vwl 0 {100u*(1-mode)}",
              ".ends",
              ]
    fingers = gen_benches.SUPPLY_SWITCH_FINGERS
    for column in range(BITS):
        lines += [f".subckt toycol{column} vcc vboost", "Icells vcs 0 {10u*(1-mode)}", "Vgate gate 0 {mode*1.6}"]
        lines += [f"{finger} vcs 0 vcc vcc sky130_fd_pr__pfet_01v8 w={finger_w} l=0.15u" for finger in fingers["vcc"]]
        lines += [f"{finger} vcs gate vboost vcs sky130_fd_pr__pfet_01v8_hvt w=2u l=0.15u" for finger in fingers["vboost"]]
        for row in range(WORDS):
            if (row, column) == stuck_cell:
                lines.append(f"Vq{row} xcell{row}_q 0 0")
            else:
                lines.append(f"Bq{row} xcell{row}_q 0 v=ones*1.35")
        lines.append(".ends")
    lines += [".subckt toymacro vcc vboost", "xrail vwl vcc vboost toyrail"]
    lines += [f"xcol{column} vcc vboost toycol{column}" for column in range(BITS)]
    lines += [f"Irest vcc 0 {{({rest_ua} + {mode_ua}*mode)*1u}}", "Iboost vboost 0 {50u*(1-unboosted)}",
              f"Bvnw vnw 0 v=v(vboost)-{vnw_gap}", f"Iback vcc vboost {{{back_ua}u*mode}}", ".ends",
              ".param ones=1 mode=0 unboosted=0 open=0", "xdut vcc vboost toymacro"]
    return lines


def run_leakage(tmp_path, netlist):
    control = gen_benches.saves(gen_benches.leakage_probes()) + ["run"]
    control += gen_benches.leakage_control(25, 35)
    return run_ngspice(tmp_path, netlist, control)


def test_split_known_answer(tmp_path):
    figures = run_leakage(tmp_path, toy_macro())
    # ones: the rest of VCC is 200 uA
    assert figures["ones_vwl_ua"] == pytest.approx(100, rel=0.01)
    assert figures["ones_vcs_ua"] == pytest.approx(160, rel=0.01)
    assert figures["ones_vboost_rest_ua"] == pytest.approx(50, rel=0.01)
    assert figures["ones_vcc_rest_ua"] == pytest.approx(200, rel=0.01)
    assert figures["ones_ua"] == pytest.approx(510, rel=0.01)
    # VBOOST feeds the cell supplies harder than VCC, so part of it returns into VCC
    assert figures["ones_vboost_ua"] > 150 + 80
    # zeros, from the second transient: the rest of VCC is 100 uA
    assert figures["zeros_vcc_rest_ua"] == pytest.approx(100, rel=0.01)
    assert figures["zeros_ua"] == pytest.approx(410, rel=0.01)
    assert figures["ones_cells_held"] == 256
    assert figures["zeros_cells_held"] == 256


def test_worse_pattern_is_kept_in_both_orders(tmp_path):
    first_worse = run_leakage(tmp_path, toy_macro(rest_ua="100*(1+ones)"))
    assert first_worse["ones_ua"] > first_worse["zeros_ua"]
    assert first_worse["retention_ua"] == pytest.approx(first_worse["ones_ua"], rel=1e-6)

    second_worse = run_leakage(tmp_path, toy_macro(rest_ua="100*(2-ones)"))
    assert second_worse["zeros_ua"] > second_worse["ones_ua"]
    assert second_worse["retention_ua"] == pytest.approx(second_worse["zeros_ua"], rel=1e-6)


def test_a_cell_off_its_pattern_voids_the_figure(tmp_path):
    figures = run_leakage(tmp_path, toy_macro(stuck_cell=(7, 11)))
    # the stuck cell holds 0, which the second pattern wants
    assert figures["ones_cells_held"] == 255
    assert figures["ones_ua"] == "pattern_not_held"
    assert figures["zeros_cells_held"] == 256
    assert isinstance(figures["zeros_ua"], float)
    assert figures["retention_ua"] == "pattern_not_held"


def test_a_probe_that_is_no_supply_switch_voids_the_split(tmp_path):
    figures = run_leakage(tmp_path, toy_macro(finger_w="4u"))
    assert figures["ones_vcs_ua"] == "probe_not_supply_switch"
    assert figures["zeros_vwl_ua"] == "probe_not_supply_switch"
    assert isinstance(figures["retention_ua"], float)


def test_window_beyond_the_run_voids_the_figure(tmp_path):
    control = gen_benches.saves(gen_benches.leakage_probes()) + ["run"]
    control += gen_benches.leakage_control(35, 45)
    figures = run_ngspice(tmp_path, toy_macro(), control)
    assert figures["ones_ua"] == "window_beyond_run"
    assert figures["retention_ua"] == "window_beyond_run"


def test_guard_checks_print_the_word_of_the_check_that_failed(tmp_path):
    control = ["let level = 3", "let figure = 7"]
    control += gen_benches.guarded(30, ["figure"], [("level eq 3", "level_wrong")])
    control += ["let other = 5"]
    control += gen_benches.guarded(30, ["other"], [("level eq 4", "level_wrong")])
    figures = run_ngspice(tmp_path, ["Vvcc vcc 0 1.35", "Rvcc vcc 0 1k"], control)
    assert figures["figure"] == 7
    assert figures["other"] == "level_wrong"


def test_leakage_deck_measures_every_switch_and_cell():
    text = gen_benches.leakage_deck()
    fingers = "|".join(finger for pair in gen_benches.SUPPLY_SWITCH_FINGERS.values() for finger in pair)
    control = text.split(".control")[1]
    probes = set(re.findall(rf"xcol\d+\.(?:{fingers})\.msky130_fd_pr__pfet_01v8(?:_hvt)?\[id\]", control))
    assert len(probes) == 4 * BITS
    for rail, pair in gen_benches.SUPPLY_SWITCH_FINGERS.items():
        model = gen_benches.SWITCH_MODELS[rail]
        assert f"xdut.xcol3.{pair[0]}.m{model}[id]" in control
    # two patterns in each of the four states, the first set by the deck's parameters
    assert text.count("alterparam ones=0") == 4
    assert text.count("alterparam mode=1") == 6
    assert text.count("alterparam unboosted=1") == 4
    assert text.count("alterparam open=1") == 2
    assert ".param ones=1 mode=0 unboosted=0 open=0" in text


# the boost rail off mode

def test_mode_states_known_answer(tmp_path):
    figures = run_leakage(tmp_path, toy_macro())
    # VCC draws the rest (200 uA with ones, 100 uA with zeros) and 300 uA more
    assert figures["mode_ones_vcc_ua"] == pytest.approx(500, rel=0.01)
    assert figures["mode_zeros_vcc_ua"] == pytest.approx(400, rel=0.01)
    assert abs(figures["mode_ones_vboost_ua"]) < 0.5
    assert figures["mode_retention_ua"] == pytest.approx(500, rel=0.01)
    assert figures["open_retention_ua"] == pytest.approx(500, rel=0.01)
    # RAIL_OFF high with VBOOST still up: VBOOST keeps its 50 uA
    assert figures["transition_ones_vboost_ua"] == pytest.approx(50, rel=0.01)
    assert figures["transition_ua"] == pytest.approx(550, rel=0.01)
    assert abs(figures["open_ones_vboost_ua"]) < 0.5
    assert abs(figures["mode_ones_vboost_v"]) < 0.01
    # the normal state keeps its figures
    assert figures["retention_ua"] == pytest.approx(510, rel=0.01)


def test_worse_mode_pattern_in_both_orders(tmp_path):
    figures = run_leakage(tmp_path, toy_macro(rest_ua="100*(2-ones)"))
    assert figures["mode_zeros_ua"] > figures["mode_ones_ua"]
    assert figures["mode_retention_ua"] == pytest.approx(figures["mode_zeros_ua"], rel=1e-6)
    assert figures["open_retention_ua"] == pytest.approx(figures["open_zeros_ua"], rel=1e-6)


def test_vnw_below_vboost_known_answer(tmp_path):
    figures = run_leakage(tmp_path, toy_macro(vnw_gap=0.035))
    assert figures["ones_vnw_offset_mv"] == pytest.approx(35, abs=0.5)
    assert figures["vnw_offset_mv"] == pytest.approx(35, abs=0.5)


def test_a_cell_off_its_pattern_voids_the_mode_figure(tmp_path):
    figures = run_leakage(tmp_path, toy_macro(stuck_cell=(2, 5)))
    assert figures["mode_ones_ua"] == "pattern_not_held"
    assert figures["mode_retention_ua"] == "pattern_not_held"
    assert figures["open_retention_ua"] == "pattern_not_held"


def test_current_into_a_dead_boost_rail_is_not_retention(tmp_path):
    """In the mode 50 uA more leaves VCC and flows into VBOOST at 0 V: VCC draws it, and
    the total counts it once, from VCC."""
    states = (("mode_", "mode_retention_ua", 1, 1, 0),)
    control = gen_benches.saves(gen_benches.leakage_probes()) + ["run"]
    control += gen_benches.leakage_control(25, 35, states)
    lines = toy_macro(back_ua=50)
    lines[lines.index(".param ones=1 mode=0 unboosted=0 open=0")] = ".param ones=1 mode=1 unboosted=1 open=0"
    figures = run_ngspice(tmp_path, lines, control)
    assert figures["mode_ones_vcc_ua"] == pytest.approx(550, rel=0.01)
    assert figures["mode_ones_vboost_ua"] == pytest.approx(-50, rel=0.02)
    assert figures["mode_ones_ua"] == pytest.approx(550, rel=0.01)
    assert figures["mode_retention_ua"] == pytest.approx(550, rel=0.01)
