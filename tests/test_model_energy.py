import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import energy  # noqa: E402
import gen_benches  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

NS = 1e-9
STEP_NS = 0.05
VCC = 1.35
VBOOST = 1.5
POINTS = (1.35, 1.575, 1.8)

# unequal parts, one sign negative, so that a swapped part or rail shows
PARTS = {
    "vcc": {"read": 1.1, "discharge_bit": 0.031, "recharge": 0.42, "recharge_bit": 0.047, "write": 0.83,
            "write_low": 0.29, "lift": 0.21, "lift_one": 0.0011, "drop": -0.55, "drop_one": -0.0043,
            "address_bit": 0.061, "data_bit": 0.026},
    "vboost": {"read": 0.23, "discharge_bit": 0.002, "recharge": 0.05, "recharge_bit": 0.0007, "write": 0.17,
               "write_low": 0.04, "lift": 0.19, "lift_one": 0.0046, "drop": 0.26, "drop_one": 0.0002,
               "address_bit": -0.003, "data_bit": 0.0019},
}


# solver

def test_solve_known_answer():
    rows = [{"a": 1, "b": 4}, {"a": 1, "b": 12}, {"a": 1, "b": 12}, {"c": 1}]
    values = [1.0 + 4 * 0.5, 1.0 + 12 * 0.5, 1.0 + 12 * 0.5, -2.0]
    assert energy.solve(rows, values, ("a", "b", "c")) == pytest.approx({"a": 1.0, "b": 0.5, "c": -2.0})


def test_solve_without_a_part_fails():
    with pytest.raises(energy.EnergyError, match="part c"):
        energy.solve([{"a": 1, "b": 4}, {"a": 1, "b": 12}], [1.0, 2.0], ("a", "b", "c"))


def test_solve_with_parts_that_always_come_together_fails():
    with pytest.raises(energy.EnergyError):
        energy.solve([{"a": 1, "b": 1}, {"a": 2, "b": 2}], [1.0, 2.0], ("a", "b"))


# half cycles of the run

def phase_at(phases, start_ns):
    found = [phase for phase in phases if phase.start_ns == start_ns]
    assert len(found) == 1
    return found[0]


@pytest.fixture(scope="module")
def run_phases():
    return energy.phases(energy.run_cycles(), energy.preset_words(energy.bench_cycles()))


def test_bench_presets_are_the_energy_decks():
    words = energy.preset_words(energy.bench_cycles())
    assert words[:4] == [0x0000, 0xFFFF, 0x0000, 0xFFFF]
    assert energy.bench.complement_presets(energy.bench_cycles(), fill=0xFFFF) == \
        energy.bench.preset_lines(dict(enumerate(words)))


def test_read_after_write_lifts_the_stored_ones(run_phases):
    # row 2 is written to all ones at 180 ns, so 15 rows hold ones when the read comes,
    # and the inputs move from row 2 and all ones to row 0 and all zeros
    low = phase_at(run_phases, 190.0)
    assert low.terms == {"write_low": 1, "lift": 1, "lift_one": 240, "address_bit": 1}
    assert phase_at(run_phases, 200.0).terms == {"read": 1, "discharge_bit": 16}


def test_data_pins_book_only_when_their_latches_take_them():
    cycles = [energy.bench.write(0, 0x00FF), energy.bench.read(0), energy.bench.write(1, 0x0001)]
    found = energy.phases(cycles, [0] * energy.bench.WORDS)

    # shut ahead of the read, so the pins falling to 0 cost nothing; ahead of the write
    # the latches go from the 0x00FF they still hold to 0x0001
    assert "data_bit" not in phase_at(found, 30.0).terms
    assert phase_at(found, 50.0).terms["data_bit"] == 7


def test_read_before_a_write_drops_the_supplies(run_phases):
    assert phase_at(run_phases, 170.0).terms == {"recharge": 1, "recharge_bit": 0, "drop": 1, "drop_one": 224,
                                                 "address_bit": 2, "data_bit": 16}
    assert phase_at(run_phases, 150.0).terms == {"recharge": 1, "recharge_bit": 16, "address_bit": 1}


def test_read_without_every_output_toggling_is_not_fitted(run_phases):
    # the first characterisation read follows a read of all zeros with four ones
    assert not phase_at(run_phases, 300.0).usable
    assert phase_at(run_phases, 320.0).usable
    assert not phase_at(run_phases, 20.0).usable


def test_fitted_half_cycles_miss_every_compared_window():
    fitted = energy.fitted_phases(energy.run_cycles(), energy.preset_words(energy.bench_cycles()), 230.0)
    assert len(fitted) == 20
    for start, end in energy.BENCH_WINDOWS.values():
        assert all(phase.end_ns <= start or phase.start_ns >= end for phase in fitted)
    discharging = {phase.terms["discharge_bit"] for phase in fitted if "discharge_bit" in phase.terms}
    assert discharging == {4, 12}


def test_bench_windows_are_the_energy_decks():
    text = gen_benches.energy_deck()
    for name, (start, end) in energy.BENCH_WINDOWS.items():
        assert f"meas tran {name}_qvcc integ i(vvcc) from={start:g}n to={end:g}n" in text
    assert "read_pj" in text and len(energy.BENCH_WINDOWS) == 4


# a synthetic run with known parts

def synthetic_wave(parts, cycles=None, presets=None, wrong_read=None):
    """Rail currents that deliver each half cycle's energy evenly, and Q as the reads set it."""
    cycles = cycles or energy.run_cycles()
    presets = presets or energy.preset_words(energy.bench_cycles())
    stop_ns = gen_benches.edge_time(len(cycles))
    time = [k * STEP_NS * NS for k in range(round(stop_ns / STEP_NS) + 1)]
    per_phase = {(phase.start_ns, rail): energy.predicted(parts[rail], phase.terms)
                 for phase in energy.phases(cycles, presets) for rail in ("vcc", "vboost")}
    words, outputs = list(presets), []
    for index, cycle in enumerate(cycles):
        if cycle.ce and cycle.we:
            words[cycle.address] = cycle.data
        elif cycle.ce:
            word = words[cycle.address]
            outputs.append((gen_benches.edge_time(index) + 5.0, word ^ 0x0100 if index == wrong_read else word))
    wave = {"time": time, "i_vcc": [], "i_vboost": [], **{f"q{bit}": [] for bit in range(16)}}
    for t in time:
        # a triangle from 1 ns to 9 ns into each half cycle, whose corners lie on the time grid
        start = 10.0 * int(t / NS / 10.0 + 1e-9)
        shape = max(0.0, 1.0 - abs(t / NS - start - 5.0) / 4.0)
        for rail, level in (("vcc", VCC), ("vboost", VBOOST)):
            pj = per_phase.get((start, rail), 0.0)
            wave[f"i_{rail}"].append(-shape * 2 * pj * 1e-12 / level / (8 * NS))
        word = 0
        for when, value in outputs:
            if when * NS <= t:
                word = value
        for bit in range(16):
            wave[f"q{bit}"].append(VCC if (word >> bit) & 1 else 0.0)
    return wave


@pytest.fixture(scope="module")
def fitted():
    return energy.characterise_energy(synthetic_wave(PARTS), VCC, VBOOST)


def test_parts_are_recovered_on_each_rail(fitted):
    for rail in ("vcc", "vboost"):
        assert fitted.parts[rail] == pytest.approx(PARTS[rail], abs=2e-4)
    assert fitted.residual_pj < 1e-3


def test_bench_windows_are_measured(fitted):
    phases = energy.phases(energy.run_cycles(), energy.preset_words(energy.bench_cycles()))

    def expected(start, end):
        return sum(energy.predicted(PARTS[rail], phase.terms) for phase in phases
                   for rail in ("vcc", "vboost") if start <= phase.start_ns < end)

    for name, (start, end) in energy.BENCH_WINDOWS.items():
        assert fitted.bench_pj[name] == pytest.approx(expected(start, end), abs=2e-3)


def test_window_energy_sign_and_rail_voltage():
    time = [0.0, 10 * NS, 20 * NS]
    wave = {"time": time, "i_vcc": [-1e-4] * 3, "i_vboost": [2e-4] * 3}
    # 1 pC delivered by VCC at 1.35 V, and 2 pC taken back into VBOOST at 1.5 V
    assert energy.window_energy(wave, "vcc", 1.35, 5.0, 15.0) == pytest.approx(1.35)
    assert energy.window_energy(wave, "vboost", 1.5, 5.0, 15.0) == pytest.approx(-3.0)


def test_wrong_read_in_the_run_fails():
    with pytest.raises(energy.EnergyError, match="cycle 14 read"):
        energy.characterise_energy(synthetic_wave(PARTS, wrong_read=14), VCC, VBOOST)


def test_run_shorter_than_its_cycles_fails():
    wave = synthetic_wave(PARTS)
    cut = len(wave["time"]) - 400
    short = {name: values[:cut] for name, values in wave.items()}
    with pytest.raises(Exception, match="outside the run|beyond the run"):
        energy.characterise_energy(short, VCC, VBOOST)


# the model's side

def test_model_windows_and_missing_boundary():
    totals = {time: time / 10.0 for time in range(0, 250, 10)}
    windows = energy.model_windows(totals)
    assert windows["discharge_read"] == pytest.approx(2.0)
    assert windows["read_after_write_from_fall"] == pytest.approx(2.0)
    del totals[190]
    with pytest.raises(energy.EnergyError, match="190 ns"):
        energy.model_windows(totals)


def test_error_is_relative_to_the_bench():
    assert energy.error_pct(4.4, 4.0) == pytest.approx(10.0)
    assert energy.error_pct(3.6, 4.0) == pytest.approx(10.0)
    with pytest.raises(energy.EnergyError):
        energy.error_pct(1.0, 0.0)


def characterisation(parts=PARTS, vcc_v=VCC):
    return energy.EnergyCharacterisation(vcc_v=vcc_v, vboost_v=VBOOST, parts=parts, bench_pj={}, residual_pj=0.0,
                                         cycles=energy.run_cycles(),
                                         presets=energy.preset_words(energy.bench_cycles()))


def probe_with_energy(tmp_path, result, corner_vdd=VCC):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    header = (ROOT / "tests" / "cases" / "model_params_sloped.svh").read_text()
    (tmp_path / "subdra_params.svh").write_text(header + "\n".join(energy.header_lines(result)) + "\n")
    return bench.run_probe(tmp_path, corner_vdd, POINTS, result)


def test_model_books_each_half_cycle_as_the_fit_assumes(tmp_path):
    result = characterisation()
    figures = probe_with_energy(tmp_path, result)
    for phase in energy.phases(result.cycles, result.presets):
        model = figures[f"energy_{phase.end_ns:g}ns_pj"] - figures[f"energy_{phase.start_ns:g}ns_pj"]
        expected = sum(energy.predicted(PARTS[rail], phase.terms) for rail in ("vcc", "vboost"))
        assert model == pytest.approx(expected, abs=1e-3), phase


def test_model_scales_energy_with_the_square_of_the_rail(tmp_path):
    # characterised at VCC 1.5 V and run at 1.35 V: the VCC parts count 0.81 times
    only_vcc = {"vcc": PARTS["vcc"], "vboost": {part: 0.0 for part in energy.PARTS}}
    figures = probe_with_energy(tmp_path, characterisation(only_vcc, vcc_v=1.5))
    read = figures["energy_150ns_pj"] - figures["energy_140ns_pj"]
    assert read == pytest.approx(0.81 * (1.1 + 16 * 0.031), abs=1e-3)


def test_energy_figures_take_the_largest_read_in_both_orders():
    result = characterisation()
    result.bench_pj = {"discharge_read": 3.0, "hold_read": 2.0, "read_after_write": 3.1,
                       "read_after_write_from_fall": 4.8}
    times = bench.energy_times(len(result.cycles))
    probe = {f"energy_{time}ns_pj": 0.0 for time in times}
    for time in times:
        probe[f"energy_{time}ns_pj"] = sum(step for start, step in ((140, 3.0), (160, 2.2), (190, 1.5), (200, 3.0))
                                           if time > start)
    measured, model, worst = bench.energy_figures(result, probe)
    assert measured["read"] == 4.8
    assert model["discharge_read"] == pytest.approx(3.0)
    assert model["hold_read"] == pytest.approx(2.2)
    assert model["read_after_write"] == pytest.approx(3.0)
    assert model["read"] == pytest.approx(4.5)
    assert worst == pytest.approx(10.0)
    result.bench_pj["discharge_read"], result.bench_pj["read_after_write_from_fall"] = 4.8, 3.0
    measured, _, _ = bench.energy_figures(result, probe)
    assert measured["read"] == 4.8


def test_probe_without_its_replay_files_fails(tmp_path):
    result = characterisation()
    header = (ROOT / "tests" / "cases" / "model_params_sloped.svh").read_text()
    (tmp_path / "subdra_params.svh").write_text(header + "\n".join(energy.header_lines(result)) + "\n")
    with pytest.raises(bench.ProbeError):
        bench.run_probe(tmp_path, VCC, POINTS)


def test_probe_with_short_replay_files_fails(tmp_path, monkeypatch):
    result = characterisation()
    real = energy.write_replay

    def short(result, folder):
        args = real(result, folder)
        presets = Path(folder) / "energy_presets.mem"
        presets.write_text("\n".join(presets.read_text().splitlines()[:8]) + "\n")
        return args

    monkeypatch.setattr(bench.energy, "write_replay", short)
    with pytest.raises(bench.ProbeError):
        probe_with_energy(tmp_path, result)
