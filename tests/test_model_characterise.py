import importlib.util
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import simulation  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

NS = 1e-9
STEP = 0.05 * NS


def pwl(corners, stop=91 * NS):
    """A piecewise-linear waveform from (time, value) corners, sampled every 50 ps."""
    times = [k * STEP for k in range(round(stop / STEP) + 1)]
    values = []
    for t in times:
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= t <= t1:
                values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1)
                break
        else:
            values.append(corners[-1][1])
    return times, values


def flat(level):
    return pwl([(0, level), (91 * NS, level)])[1]


def pulse(level, rise, fall, edge=0.2 * NS):
    return pwl([(0, 0), (rise, 0), (rise + edge, level), (fall, level), (fall + edge, 0), (91 * NS, 0)])[1]


TIME = pwl([(0, 0), (91 * NS, 0)])[0]


# waveform extraction

def test_crossing_known_answer():
    time, ramp = pwl([(0, 0), (10 * NS, 1.0)], stop=10 * NS)
    assert simulation.crossing(time, ramp, 0.25, True, 0) == pytest.approx(2.5 * NS)


def test_crossing_in_the_wrong_direction_is_none():
    time, ramp = pwl([(0, 0), (10 * NS, 1.0)], stop=10 * NS)
    assert simulation.crossing(time, ramp, 0.25, False, 0) is None


def test_crossing_takes_the_first_after_start_and_respects_stop():
    time, wave = pwl([(0, 0), (2 * NS, 1), (4 * NS, 0), (6 * NS, 1)], stop=6 * NS)
    assert simulation.crossing(time, wave, 0.5, True, 0) == pytest.approx(1 * NS)
    assert simulation.crossing(time, wave, 0.5, True, 1.5 * NS) == pytest.approx(5 * NS)
    assert simulation.crossing(time, wave, 0.5, False, 0) == pytest.approx(3 * NS)
    assert simulation.crossing(time, wave, 0.5, True, 1.5 * NS, stop=4.5 * NS) is None


def test_value_outside_the_run_fails():
    time, ramp = pwl([(0, 0), (10 * NS, 1.0)], stop=10 * NS)
    assert simulation.value_at(time, ramp, 4 * NS) == pytest.approx(0.4)
    with pytest.raises(simulation.SimulationError):
        simulation.value_at(time, ramp, 11 * NS)


def test_charge_known_answer_and_sign():
    # a supply delivering 1 mA shows -1 mA on its branch
    time, current = pwl([(0, -1e-3), (20 * NS, -1e-3)], stop=20 * NS)
    assert simulation.charge(time, current, 5 * NS, 15 * NS) == pytest.approx(10e-12)
    time, current = pwl([(0, 1e-3), (20 * NS, 1e-3)], stop=20 * NS)
    assert simulation.charge(time, current, 5 * NS, 15 * NS) == pytest.approx(-10e-12)


def test_charge_window_beyond_the_run_fails():
    time, current = pwl([(0, -1e-3), (20 * NS, -1e-3)], stop=20 * NS)
    with pytest.raises(simulation.SimulationError, match="beyond the run"):
        simulation.charge(time, current, 10 * NS, 25 * NS)


GOOD_TABLE = """ time v(a) i(vs)
 0.0e+00 0.0e+00 1.0e-06
 1.0e-09 5.0e-01 2.0e-06
 2.0e-09 1.0e+00 3.0e-06
"""


def test_table_is_read():
    table = simulation.read_table(GOOD_TABLE, ["a", "vs#branch"])
    assert table["a"] == [0.0, 0.5, 1.0]
    assert table["time"][-1] == pytest.approx(2e-9)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (GOOD_TABLE.replace("5.0e-01", "5.0e-0l"), "not numeric"),
    (GOOD_TABLE.replace(" 2.0e-06", ""), "fields"),
    (GOOD_TABLE.replace("5.0e-01", "nan"), "not finite"),
    (GOOD_TABLE.replace("2.0e-09", "0.5e-09"), "backwards"),
    (" time v(a) i(vs)\n 0.0 0.0 0.0\n", "fewer than two"),
])
def test_garbled_table_fails(text, message):
    with pytest.raises(simulation.SimulationError, match=message):
        simulation.read_table(text, ["a", "vs#branch"])


def test_table_with_a_missing_signal_fails():
    with pytest.raises(simulation.SimulationError, match="signals"):
        simulation.read_table(GOOD_TABLE, ["a", "vs#branch", "b"])


# block figures from synthetic runs

def clock():
    return pwl([(0, 0), (10 * NS, 0), (10.2 * NS, 1.2), (20 * NS, 1.2), (20.2 * NS, 0),
                (30 * NS, 0), (30.2 * NS, 1.2), (40 * NS, 1.2), (40.2 * NS, 0),
                (50 * NS, 0), (50.2 * NS, 1.2), (60 * NS, 1.2), (60.2 * NS, 0),
                (70 * NS, 0), (70.2 * NS, 1.2), (80 * NS, 1.2), (80.2 * NS, 0)])[1]


def row_wave(write_delays=(0.5, 0.7)):
    # clock crosses 0.6 V at 0.1 ns after each source edge
    wwl = pwl([(0, 0), (50.1 * NS + write_delays[0] * NS - 0.1 * NS, 0),
               (50.1 * NS + write_delays[0] * NS + 0.1 * NS, 1.5), (60.5 * NS, 1.5), (60.7 * NS, 0),
               (70.1 * NS + write_delays[1] * NS - 0.1 * NS, 0),
               (70.1 * NS + write_delays[1] * NS + 0.1 * NS, 1.5), (80.5 * NS, 1.5), (80.7 * NS, 0)])[1]
    return {"time": TIME, "clk": clock(), "rwl0": pulse(1.5, 30.5 * NS, 40.5 * NS), "wwl1": wwl,
            "vcc": flat(1.2), "vwl": flat(1.5), "i_vcc": flat(-1e-5), "i_vboost": flat(-2e-5)}


def test_row_path_known_answer():
    figures = characterise.row_figures(row_wave())
    # RWL0 at 0.75 V at 30.6 ns, clock at 0.6 V at 30.1 ns
    assert figures.read_ns == pytest.approx(0.5, abs=1e-6)
    assert figures.write_ns == pytest.approx(0.7, abs=1e-6)


def test_row_path_keeps_the_slower_write_in_both_orders():
    assert characterise.row_figures(row_wave((0.5, 0.7))).write_ns == pytest.approx(0.7, abs=1e-6)
    assert characterise.row_figures(row_wave((0.7, 0.5))).write_ns == pytest.approx(0.7, abs=1e-6)


def test_row_path_without_a_clock_fails():
    wave = row_wave()
    wave["clk"] = flat(0.0)
    with pytest.raises(characterise.CharacteriseError, match="no edge"):
        characterise.row_figures(wave)


def column_wave(sense_at=33.6 * NS, hold_glitch=False, settles=(1.5, 2.0)):
    vcc = 1.2
    so_corners = [(0, 0)]
    if hold_glitch:
        so_corners += [(14 * NS, 0), (14.2 * NS, vcc), (21 * NS, vcc), (21.2 * NS, 0)]
    if sense_at is not None:
        so_corners += [(sense_at - 0.4 * NS, 0), (sense_at + 0.4 * NS, vcc), (41.5 * NS, vcc), (41.7 * NS, 0)]
    so_corners.append((91 * NS, 0))
    # RBL falls at 0.2 V/ns through the sense trip
    rbl = pwl([(0, vcc), (30.5 * NS, vcc), (36.5 * NS, 0), (41.5 * NS, 0), (42 * NS, vcc), (91 * NS, vcc)])[1]
    # row 1: written to 1 (Q up) in the third cycle, to 0 in the fourth
    up, down = settles
    q1 = pwl([(0, 0), (50.5 * NS, 0), (50.5 * NS + up * NS / 0.9, vcc), (70.5 * NS, vcc),
              (70.5 * NS + down * NS / 0.9, 0), (91 * NS, 0)])[1]
    qb1 = pwl([(0, vcc), (50.5 * NS, vcc), (50.5 * NS + 1 * NS, 0), (70.5 * NS, 0),
               (70.5 * NS + 1 * NS, vcc), (91 * NS, vcc)])[1]
    return {"time": TIME, "rwl0": pulse(1.5, 30.35 * NS, 41 * NS, edge=0.3 * NS),
            "wwl1": pwl([(0, 0), (50.35 * NS, 0), (50.65 * NS, 1.5), (61 * NS, 1.5), (61.2 * NS, 0),
                         (70.35 * NS, 0), (70.65 * NS, 1.5), (81 * NS, 1.5), (81.2 * NS, 0)])[1],
            "so": pwl(so_corners)[1], "rbl": rbl, "vcc": flat(vcc), "vwl": flat(1.5),
            "q1": q1, "qb1": qb1, "i_vcc": flat(-1e-6), "i_vboost": flat(-1e-7)}


def test_column_known_answer():
    figures = characterise.column_figures(column_wave())
    # RWL0 at 0.75 V at 30.5 ns, SO at 0.6 V at 33.6 ns
    assert figures.read_ns == pytest.approx(3.1, abs=1e-3)
    # RBL at 0.2 V/ns gives a 6 ns whole swing of 1.2 V
    assert figures.rbl_fall_ns == pytest.approx(6.0, rel=1e-3)
    # write 1: Q reaches 90 % 1.5 ns after WWL at 50.5 ns; write 0: QB rises in 0.9 ns,
    # Q falls to 10 % in 2.0 ns
    assert figures.write_ns == pytest.approx(2.0, abs=1e-3)


def test_column_keeps_the_slower_write_in_both_orders():
    assert characterise.column_figures(column_wave(settles=(1.5, 2.0))).write_ns == pytest.approx(2.0, abs=1e-3)
    assert characterise.column_figures(column_wave(settles=(2.0, 1.5))).write_ns == pytest.approx(2.0, abs=1e-3)


def test_column_without_a_sense_edge_is_no_read():
    figures = characterise.column_figures(column_wave(sense_at=None))
    assert figures.read_ns is None
    assert figures.rbl_fall_ns is None


def test_column_that_loses_the_held_zero_is_no_read():
    assert characterise.column_figures(column_wave(hold_glitch=True)).read_ns is None


def test_worst_in_both_orders_and_with_a_missing_delay():
    assert characterise.worst(1.0, 2.0) == 2.0
    assert characterise.worst(2.0, 1.0) == 2.0
    assert characterise.worst(2.0, None) is None


def test_combine_takes_each_stage_from_its_block():
    row = characterise.RowFigures(0.5, 0.6)
    col = characterise.ColumnFigures(read_ns=3.0, rbl_fall_ns=5.0, write_ns=1.5)
    point = characterise.combine(row, col, characterise.OutputFigures(0.3))
    assert point.reads and point.writes
    assert (point.clock_to_rwl_ns, point.rwl_to_so_ns, point.so_to_q_ns) == (0.5, 3.0, 0.3)
    assert (point.clock_to_wwl_ns, point.wwl_to_settled_ns) == (0.6, 1.5)


def test_combine_marks_a_block_that_did_not_read():
    row = characterise.RowFigures(0.5, 0.6)
    col = characterise.ColumnFigures(read_ns=None, rbl_fall_ns=None, write_ns=1.5)
    point = characterise.combine(row, col, characterise.OutputFigures(None))
    assert not point.reads and point.writes
    assert point.rwl_to_so_ns == 0.0


# one block run

def fake_ngspice(monkeypatch, stdout, returncode=0, data=None):
    def run(command, cwd, **_):
        if data is not None:
            (Path(cwd) / command[-1].replace(".sp", "_data.txt")).write_text(data)
        return SimpleNamespace(returncode=returncode, stdout=stdout, stderr="")
    monkeypatch.setattr(simulation.subprocess, "run", run)
    monkeypatch.setattr(simulation, "kit_cells", lambda: "kit.spice")


def run_fake(tmp_path):
    return simulation.run_block(tmp_path, "block", "test", "body.cir", "header.spice", "cells.spice", [],
                                  {"vread": 1.35}, [("v(a)", "a"), ("i(vs)", "vs#branch")])


def test_block_run_is_read(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "deck_done = 1\n", data=GOOD_TABLE)
    assert run_fake(tmp_path)["a"] == [0.0, 0.5, 1.0]


def test_block_run_that_did_not_finish_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "Error: singular matrix\n", data=GOOD_TABLE)
    with pytest.raises(simulation.SimulationError, match="did not finish"):
        run_fake(tmp_path)


def test_block_run_that_crashed_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "deck_done = 1\n", returncode=1, data=GOOD_TABLE)
    with pytest.raises(simulation.SimulationError, match="exit 1"):
        run_fake(tmp_path)


def test_block_run_without_waveforms_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "deck_done = 1\n")
    with pytest.raises(simulation.SimulationError, match="no waveforms"):
        run_fake(tmp_path)


def test_stale_waveforms_are_not_reused(monkeypatch, tmp_path):
    (tmp_path / "block_data.txt").write_text(GOOD_TABLE)
    fake_ngspice(monkeypatch, "deck_done = 1\n")
    with pytest.raises(simulation.SimulationError, match="no waveforms"):
        run_fake(tmp_path)


def test_characterisation_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(characterise.CharacteriseError):
        characterise.from_environment()


# the generated header in the model

def known_characterisation():
    def point(scale, reads=True):
        return characterise.ModePoint(reads, 0.5 * scale, 3.0 * scale if reads else 0.0, 0.3 * scale, True,
                                      0.6 * scale, 2.0 * scale)
    modes = {}
    for index, scale in enumerate((1.0, 0.8, 0.6)):
        modes[index, False] = point(scale)
        modes[index, True] = point(scale * 1.5, reads=index > 0)
    return characterise.Characterisation(corner="test", boost_v=0.15, points_v=(1.35, 1.575, 1.8), modes=modes,
                                         vmin_boost_v=1.22, vmin_off_v=1.45, searches={})


def test_generated_header_drives_the_model(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    characterise.write_header(known_characterisation(), tmp_path)
    figures = bench.run_probe(tmp_path, 1.35, (1.35, 1.575, 1.8))
    assert figures["delay_boost_1350mv_ns"] == pytest.approx(3.8, abs=1e-3)
    assert figures["delay_boost_1800mv_ns"] == pytest.approx(3.8 * 0.6, abs=1e-3)
    assert figures["delay_off_1575mv_ns"] == pytest.approx(3.8 * 1.2, abs=1e-3)
    assert figures["delay_off_1350mv_ns"] is None
    # from the timing alone, not the bisected 1.22 V and 1.45 V of the header
    assert figures["model_vmin_boost_v"] == pytest.approx(1.02)
    assert figures["model_vmin_off_v"] == pytest.approx(1.42)


def test_header_needs_three_points():
    result = known_characterisation()
    result.points_v = (1.35, 1.8)
    with pytest.raises(characterise.CharacteriseError):
        characterise.header_text(result)


# the bench's own figures

def probe_text(energy_cycles=0, **changes):
    names = bench.probe_names((1.35, 1.575, 1.8), energy_cycles)
    values = {name: ("1" if name.startswith("shmoo_") else "2.5") for name in names}
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items() if value is not None) + "\nprobe_done = 1\n"


def test_probe_is_read():
    figures = bench.read_probe(probe_text(delay_off_1350mv_ns="no_read"), (1.35, 1.575, 1.8))
    assert figures["read_delay_ns"] == 2.5
    assert figures["delay_off_1350mv_ns"] is None
    assert figures["shmoo_boost_1250mv"] == 1


@pytest.mark.parametrize("changes, message", [
    ({"read_delay_ns": None}, "no read_delay_ns"),
    ({"write_settle_ns": "2.5.1"}, "write_settle_ns"),
    ({"shmoo_off_1300mv": "2"}, "not 0 or 1"),
])
def test_garbled_probe_fails(changes, message):
    with pytest.raises(bench.ProbeError, match=message):
        bench.read_probe(probe_text(**changes), (1.35, 1.575, 1.8))


def test_energy_replay_is_read():
    figures = bench.read_probe(probe_text(2, energy_30ns_pj="1.25"), (1.35, 1.575, 1.8), 2)
    assert [name for name in figures if name.startswith("energy_")] == \
        [f"energy_{time}ns_pj" for time in (0, 10, 20, 30, 40, 50, 60)]
    assert figures["energy_30ns_pj"] == 1.25


@pytest.mark.parametrize("changes, message", [
    ({"energy_60ns_pj": None}, "no energy_60ns_pj"),
    ({"energy_20ns_pj": "no_read"}, "energy_20ns_pj"),
])
def test_garbled_energy_replay_fails(changes, message):
    with pytest.raises(bench.ProbeError, match=message):
        bench.read_probe(probe_text(2, **changes), (1.35, 1.575, 1.8), 2)


def test_unfinished_or_repeated_probe_fails():
    with pytest.raises(bench.ProbeError, match="did not finish"):
        bench.read_probe(probe_text().replace("probe_done = 1", ""), (1.35, 1.575, 1.8))
    with pytest.raises(bench.ProbeError, match="twice"):
        bench.read_probe(probe_text() + "read_delay_ns = 3.0\n", (1.35, 1.575, 1.8))


def test_error_is_relative_to_the_transistors():
    assert bench.error_pct(4.6, 4.0) == pytest.approx(15.0)
    assert bench.error_pct(3.4, 4.0) == pytest.approx(15.0)
    assert bench.error_pct(None, 4.0) is None


def test_larger_error_in_both_orders():
    assert bench.larger(3.0, 12.0) == 12.0
    assert bench.larger(12.0, 3.0) == 12.0
    assert bench.larger(12.0, None) is None


def test_bench_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 2


def test_missing_iverilog_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.shutil, "which", lambda tool: None)
    with pytest.raises(bench.ProbeError, match="not installed"):
        bench.run_probe(tmp_path, 1.35, (1.35, 1.575, 1.8))


# the output deck's RBL ramp

@pytest.mark.parametrize("fall_ns", [0.05, 0.2, 6.0, 16.0, 20.0, 200.0])
def test_rbl_ramp_stays_in_time_order(fall_ns):
    start, end = characterise.rbl_ramp_ns(fall_ns)
    assert characterise.RBL_FIRST_CLOSE_NS < start < characterise.RBL_TRIP_NS < end < characterise.RBL_RETURN_NS


def test_rbl_ramp_known_answer_and_clamp():
    assert characterise.rbl_ramp_ns(6.0) == pytest.approx((30.0, 36.0))
    assert characterise.rbl_ramp_ns(20.0) == pytest.approx((25.0, 41.0))
    assert characterise.rbl_ramp_ns(0.01) == pytest.approx((32.9, 33.1))


def test_output_deck_gets_its_ramp_in_order(monkeypatch, tmp_path):
    # a 20 ns swing once put the ramp's end at 43 ns, after RBL's return at 41.5 ns
    seen = {}

    def run_block(workdir, tag, title, body, header, netlist, levels, params, signals):
        seen.update(params)
        raise characterise.CharacteriseError("stop")

    monkeypatch.setattr(characterise, "run_block", run_block)
    with pytest.raises(characterise.CharacteriseError, match="stop"):
        characterise.output_stage(tmp_path, "header", "netlist", 1.35, False, 20.0)
    assert seen["rbl_start"] < seen["rbl_end"] < seen["rbl_return"]
    assert seen["rbl_end"] == pytest.approx(41 * NS)


def test_column_that_does_not_read_runs_no_output_stage(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "column",
                        lambda *_: characterise.ColumnFigures(read_ns=None, rbl_fall_ns=None, write_ns=1.5))
    monkeypatch.setattr(characterise, "output_stage", lambda *_: pytest.fail("output stage run"))
    col, out = characterise.column_and_output(tmp_path, "header", "netlist", 1.35, True)
    assert out.delay_ns is None and col.write_ns == 1.5


# VMIN agreement

def bisected(boost_v, off_v):
    return SimpleNamespace(vmin_boost_v=boost_v, vmin_off_v=off_v)


def test_vmin_agreement_takes_the_larger_difference_in_both_orders():
    probe = {"model_vmin_boost_v": 1.25, "model_vmin_off_v": 1.41}
    assert bench.vmin_agreement_mv(probe, bisected(1.28, 1.38)) == 30
    probe = {"model_vmin_boost_v": 1.31, "model_vmin_off_v": 1.37}
    assert bench.vmin_agreement_mv(probe, bisected(1.28, 1.38)) == 30
    probe = {"model_vmin_boost_v": 1.28, "model_vmin_off_v": 1.38}
    assert bench.vmin_agreement_mv(probe, bisected(1.28, 1.38)) == 0


def test_vmin_agreement_without_a_model_vmin_is_none():
    probe = {"model_vmin_boost_v": None, "model_vmin_off_v": 1.38}
    assert bench.vmin_agreement_mv(probe, bisected(1.28, 1.38)) is None


def test_model_twice_too_fast_fails_the_agreement(tmp_path):
    # the generated header's read stages halved: its timing reads down to 0.74 V,
    # far below the bisected 1.22 V that the header still holds
    result = known_characterisation()
    for point in result.modes.values():
        point.clock_to_rwl_ns /= 2
        point.rwl_to_so_ns /= 2
        point.so_to_q_ns /= 2
    characterise.write_header(result, tmp_path)
    figures = bench.run_probe(tmp_path, 1.35, (1.35, 1.575, 1.8))
    assert figures["model_vmin_boost_v"] == pytest.approx(0.74)
    assert bench.vmin_agreement_mv(figures, result) > 10
