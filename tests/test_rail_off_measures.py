import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import gen_rail_off  # noqa: E402
from test_bench_measures import run_ngspice  # noqa: E402

BENCHES = Path(__file__).resolve().parent.parent / "benches"


# settling

# An error of 0.3 V that falls linearly to 0 between 10 ns and 40 ns, so it crosses
# 50 mV at 35 ns; a second that rises again from 60 ns to 0.2 V at 70 ns.
SETTLING = ["Verr err 0 pwl(0 0.3 10n 0.3 40n 0)", "Rerr err 0 1k",
            "Vbad bad 0 pwl(0 0.3 10n 0.3 40n 0 60n 0 70n 0.2)", "Rbad bad 0 1k",
            "Vquiet quiet 0 0.01", "Rquiet quiet 0 1k",
            "Vtwice twice 0 pwl(0 0 20n 0 25n 0.2 30n 0)", "Rtwice twice 0 1k"]


def settle_figures(tmp_path, name, vector, start, end):
    control = [f"let {vector}_e = v({vector})"]
    control += gen_rail_off.settle_lines(name, f"{vector}_e", start, end)
    control += gen_rail_off.guarded(end, [f"{name}_ns"], [(f"{name}_inside", "not_settled"),
                                                          (f"{name}_entered", "never_inside")])
    return run_ngspice(tmp_path, SETTLING, control, stop=80)


def test_settling_known_answer(tmp_path):
    figures = settle_figures(tmp_path, "fall", "err", 5, 50)
    assert figures["fall_ns"] == pytest.approx(30.0, abs=0.05)
    # the same signal measured from 20 ns settles 15 ns later than that start
    figures = settle_figures(tmp_path, "later", "err", 20, 50)
    assert figures["later_ns"] == pytest.approx(15.0, abs=0.05)


def test_settling_counts_the_last_excursion(tmp_path):
    figures = settle_figures(tmp_path, "twice", "twice", 5, 50)
    # inside at first, out from 21.25 ns to 28.75 ns, so it settles at 28.75 ns
    assert figures["twice_ns"] == pytest.approx(23.75, abs=0.05)


def test_settling_inside_throughout_is_zero(tmp_path):
    figures = settle_figures(tmp_path, "quiet", "quiet", 5, 50)
    assert figures["quiet_ns"] == pytest.approx(0.0, abs=1e-6)


def test_settling_outside_at_the_end_is_no_figure(tmp_path):
    figures = settle_figures(tmp_path, "bad", "bad", 5, 75)
    assert figures["bad_ns"] == "not_settled"
    figures = settle_figures(tmp_path, "early", "err", 5, 20)
    assert figures["early_ns"] == "not_settled"


def test_worst_settling_in_both_orders(tmp_path):
    control = ["let err_e = v(err)", "let twice_e = v(twice)"]
    control += gen_rail_off.settle_lines("first", "err_e", 5, 50)
    control += gen_rail_off.settle_lines("second", "twice_e", 5, 50)
    for name, order in (("forward", ["first", "second"]), ("backward", ["second", "first"])):
        lines, checks = gen_rail_off.worst_settle_lines(name, order)
        control += lines + gen_rail_off.guarded(50, [name], checks)
    figures = run_ngspice(tmp_path, SETTLING, control, stop=80)
    assert figures["forward"] == pytest.approx(30.0, abs=0.05)
    assert figures["backward"] == pytest.approx(30.0, abs=0.05)


def test_worst_settling_voided_by_one_unsettled(tmp_path):
    control = ["let err_e = v(err)", "let bad_e = v(bad)"]
    control += gen_rail_off.settle_lines("good", "err_e", 5, 75)
    control += gen_rail_off.settle_lines("bad", "bad_e", 5, 75)
    lines, checks = gen_rail_off.worst_settle_lines("worst", ["good", "bad"])
    control += lines + gen_rail_off.guarded(75, ["worst"], checks)
    figures = run_ngspice(tmp_path, SETTLING, control, stop=80)
    assert figures["worst"] == "not_settled"


def test_settling_window_must_run_forwards():
    with pytest.raises(ValueError):
        gen_rail_off.settle_lines("backwards", "err", 50, 5)


# droop, highest level, reads

# VCC at 1.35 V; VCS dips to 1.30 V around 15 ns and to 1.33 V around 35 ns
DROOP = ["Vvcc vcc 0 1.35", "Rvcc vcc 0 1k",
         "Vvcs vcs 0 pwl(0 1.35 14n 1.35 15n 1.30 16n 1.35 34n 1.35 35n 1.33 36n 1.35)", "Rvcs vcs 0 1k"]


def test_droop_known_answer_in_both_orders(tmp_path):
    control = gen_rail_off.droop_lines("forward", "vcs", "vcc", [(10, 20), (30, 40)])
    control += gen_rail_off.droop_lines("backward", "vcs", "vcc", [(30, 40), (10, 20)])
    control += gen_rail_off.droop_lines("second", "vcs", "vcc", [(30, 40)])
    control += ['echo "forward = $&forward_mv"', 'echo "backward = $&backward_mv"', 'echo "second = $&second_mv"']
    figures = run_ngspice(tmp_path, DROOP, control)
    assert figures["forward"] == pytest.approx(50.0, abs=0.5)
    assert figures["backward"] == pytest.approx(50.0, abs=0.5)
    assert figures["second"] == pytest.approx(20.0, abs=0.5)


def test_droop_of_a_node_above_its_reference_is_negative(tmp_path):
    control = gen_rail_off.droop_lines("above", "vcc", "vcs", [(10, 20)])
    control += ['echo "above = $&above_mv"']
    figures = run_ngspice(tmp_path, DROOP, control)
    assert figures["above"] == pytest.approx(0.0, abs=0.5)
    control = gen_rail_off.droop_lines("under", "vcs", "vcc", [(0, 10)])
    control += ['echo "under = $&under_mv"']
    assert run_ngspice(tmp_path, DROOP, control)["under"] == pytest.approx(0.0, abs=0.5)


def test_highest_of_several_nodes(tmp_path):
    netlist = ["Va a 0 pwl(0 0 10n 0 11n 0.08 12n 0)", "Ra a 0 1k",
               "Vb b 0 pwl(0 0 30n 0 31n 0.03 32n 0)", "Rb b 0 1k"]
    control = gen_rail_off.highest_lines("both", ["v(a)", "v(b)"], [(0, 20), (25, 40)])
    control += gen_rail_off.highest_lines("late", ["v(a)", "v(b)"], [(25, 40)])
    control += ['echo "both = $&both"', 'echo "late = $&late"']
    figures = run_ngspice(tmp_path, netlist, control)
    assert figures["both"] == pytest.approx(0.08, abs=1e-4)
    assert figures["late"] == pytest.approx(0.03, abs=1e-4)


def test_windows_must_run_forwards():
    with pytest.raises(ValueError):
        gen_rail_off.highest_lines("backwards", ["v(a)"], [(20, 10)])
    with pytest.raises(ValueError):
        gen_rail_off.highest_lines("none", ["v(a)"], [])
    with pytest.raises(ValueError):
        gen_rail_off.charge_lines("backwards", 20, 10)
    with pytest.raises(ValueError):
        gen_rail_off.mean_current_lines("backwards", 20, 10)


def test_reads_counted_per_case(tmp_path):
    # Q high until 25 ns, then low
    netlist = ["Vvcc vcc 0 1.35", "Rvcc vcc 0 1k", "Vq q 0 pwl(0 1.35 25n 1.35 26n 0)", "Rq q 0 1k"]
    checks = [("early", 10, 1), ("early", 20, 0), ("late", 30, 0), ("late", 35, 0)]
    lines, names = gen_rail_off.bits_lines(checks)
    control = lines + [f'echo "{name} = $&{name}"' for name in names]
    figures = run_ngspice(tmp_path, netlist, control)
    assert names == ["early_bits", "late_bits"]
    assert figures["early_bits"] == 1
    assert figures["late_bits"] == 2


# charge and current

# VCC delivers 1 mA from 10 ns to 30 ns with a 3 mA spike at 20 ns; VBOOST takes back 0.5 mA
RAILS = ["Vvcc vcc_src 0 1.35", "Rvcc vcc_src vcc 1", "Vvboost vboost_src 0 1.5", "Rvboost vboost_src vboost 1",
         "Ivcc vcc 0 pwl(0 0 10n 0 10.01n 1m 19.9n 1m 20n 3m 20.1n 1m 30n 1m 30.01n 0)",
         "Ivboost vboost 0 -0.5m"]


def test_charge_and_peak_known_answer(tmp_path):
    control = gen_rail_off.charge_lines("case", 5, 35)
    control += gen_rail_off.guarded(35, ["case_vcc_nc", "case_vcc_peak_ma", "case_vboost_nc"])
    figures = run_ngspice(tmp_path, RAILS, control)
    # 20 ns at 1 mA and the spike's triangle of 0.2 ns by 2 mA
    assert figures["case_vcc_nc"] == pytest.approx(0.0202, rel=0.01)
    assert figures["case_vcc_peak_ma"] == pytest.approx(3.0, rel=0.01)
    assert figures["case_vboost_nc"] == pytest.approx(-0.015, rel=0.01)


def test_mean_current_known_answer(tmp_path):
    control = gen_rail_off.mean_current_lines("hold", 22, 28)
    control += gen_rail_off.guarded(28, ["hold_vcc_ua", "hold_vboost_ua"])
    figures = run_ngspice(tmp_path, RAILS, control)
    assert figures["hold_vcc_ua"] == pytest.approx(1000, rel=0.005)
    assert figures["hold_vboost_ua"] == pytest.approx(-500, rel=0.005)


# stimulus

def test_rail_ramps_from_each_corner_point():
    text = gen_rail_off.ramp_pwl([(100.0, 1), (500.0, 0), (300.0, 1)], "{vdd}")
    assert text == "pwl(0 '0*{vdd}' 100n '0*{vdd}' 2100n '1*{vdd}' 500n '1*{vdd}' 2500n '0*{vdd}')"


def test_times_late_in_the_run_keep_their_picoseconds():
    assert gen_rail_off.ns(103000.2) == "103000.2n"
    assert gen_rail_off.ns(27000.0) == "27000n"


def test_each_case_reads_both_values_and_writes_after_power_up():
    for case in gen_rail_off.cases():
        cycles = gen_rail_off.access_cycles(case)
        reads = [(cycle.row, cycle.data) for cycle in cycles if not cycle.we]
        writes = [(cycle.row, cycle.data) for cycle in cycles if cycle.we]
        assert reads == [(1, 0), (0, 1)], case.name
        assert writes == ([(0, 1), (1, 0)] if not case.retained else []), case.name
    checks = gen_rail_off.read_checks(gen_rail_off.cases())
    assert len(checks) == 12
    assert {expected for _, _, expected in checks} == {0, 1}


def test_data_held_through_each_retained_case():
    """The retained cases read what the first case wrote, with no write in between."""
    cases = gen_rail_off.cases()
    assert not cases[0].retained and cases[0].writes
    first_power_down = next(index for index, case in enumerate(cases[1:], 1) if not case.retained)
    assert all(case.retained for case in cases[1:first_power_down])


def test_inputs_settle_before_each_edge(tmp_path):
    Cycle = gen_rail_off.Cycle
    cycles = [Cycle(100.0, 1, 1, 0, 1), Cycle(120.0, 1, 1, 1, 0), Cycle(140.0, 1, 0, 1, 0),
              Cycle(160.0, 1, 0, 1, 0), Cycle(400.0, 1, 0, 1, 0), Cycle(420.0, 1, 0, 0, 1)]
    netlist = []
    for pin, value in (("a", lambda cycle: cycle.row), ("w", lambda cycle: cycle.we)):
        netlist += [f"V{pin} {pin} 0 {gen_rail_off.pin_pwl(cycles, value)}".replace("{vdd}", "1.35"), f"R{pin} {pin} 0 1k"]
    control = []
    for index, cycle in enumerate(cycles):
        for pin in ("a", "w"):
            control += [f"meas tran {pin}s{index} find v({pin}) at={gen_rail_off.ns(cycle.edge - 4.0)}",
                        f"meas tran {pin}h{index} find v({pin}) at={gen_rail_off.ns(cycle.edge + 1.0)}",
                        f'echo "{pin}s{index} = $&{pin}s{index}"', f'echo "{pin}h{index} = $&{pin}h{index}"']
    control += ["meas tran between find v(a) at=300n", 'echo "between = $&between"']
    figures = run_ngspice(tmp_path, netlist, control, stop=500)
    for index, cycle in enumerate(cycles):
        for pin, level in (("a", cycle.row), ("w", cycle.we)):
            assert figures[f"{pin}s{index}"] == pytest.approx(1.35 * level, abs=1e-3), (pin, index)
            assert figures[f"{pin}h{index}"] == pytest.approx(1.35 * level, abs=1e-3), (pin, index)
    # back to 0 between the groups
    assert figures["between"] == pytest.approx(0, abs=1e-3)


def test_committed_deck_matches_the_generator(tmp_path):
    gen_rail_off.main(["gen_rail_off.py", str(tmp_path)])
    assert (tmp_path / gen_rail_off.DECK).read_text() == (BENCHES / gen_rail_off.DECK).read_text()
