import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import gen_benches  # noqa: E402

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def run_ngspice(tmp_path, netlist, control, stop=40):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(["* measurement check", *netlist, f".tran 10p {stop}n",
                               ".control", "run", *control, ".endc", ".end", ""]))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    figures = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = match.group(2)
    return figures


# Rails of 1.35 V and 1.5 V behind 1 ohm, loaded by currents that step up at 20 ns:
# 1 mA then 2 mA from VCC, 0.5 mA then 1.5 mA from VBOOST.
RAILS = [
    "Vvcc vcc_src 0 1.35",
    "Rvcc vcc_src vcc 1",
    "Vvboost vboost_src 0 1.5",
    "Rvboost vboost_src vboost 1",
    "Ivcc vcc 0 pwl(0 1m 20n 1m 20.001n 2m)",
    "Ivboost vboost 0 pwl(0 0.5m 20n 0.5m 20.001n 1.5m)",
]


def test_energy_known_answer(tmp_path):
    control = gen_benches.energy_lines("early", 5, 15) + gen_benches.energy_lines("late", 25, 35)
    figures = run_ngspice(tmp_path, RAILS, control)
    assert figures["early_pj"] == pytest.approx(1.35 * 1e-3 * 10e-9 * 1e12 + 1.5 * 0.5e-3 * 10e-9 * 1e12, rel=2e-3)
    assert figures["late_pj"] == pytest.approx(1.35 * 2e-3 * 10e-9 * 1e12 + 1.5 * 1.5e-3 * 10e-9 * 1e12, rel=2e-3)


def test_energy_window_must_run_forwards():
    with pytest.raises(ValueError):
        gen_benches.energy_lines("backwards", 15, 5)


def test_current_known_answer(tmp_path):
    control = gen_benches.current_lines("late", 25, 35)
    figures = run_ngspice(tmp_path, RAILS, control)
    assert figures["late_vcc_ua"] == pytest.approx(2000, rel=2e-3)
    assert figures["late_vboost_ua"] == pytest.approx(1500, rel=2e-3)
    assert figures["late_ua"] == pytest.approx(3500, rel=2e-3)


def test_missing_energy_window_gives_no_figure(tmp_path):
    figures = run_ngspice(tmp_path, RAILS, gen_benches.energy_lines("outside", 50, 60))
    assert figures["outside_pj"] == "window_beyond_run"
    figures = run_ngspice(tmp_path, RAILS, gen_benches.current_lines("outside", 30, 45))
    assert figures["outside_ua"] == "window_beyond_run"


def test_output_check_counts_each_mismatch(tmp_path):
    cycles = [gen_benches.write(3, 0x00F1), gen_benches.read(3)]
    control = gen_benches.check_lines(cycles)
    # Q0 and Q4 high, every other output low: the word reads 0x0011 against 0x00F1
    netlist = ["Vvcc vcc 0 1.35"] + [
        f"Vq{bit} q{bit} 0 {1.35 if bit in (0, 4) else 0}" for bit in range(16)]
    figures = run_ngspice(tmp_path, netlist, control, stop=60)
    assert figures["correct_bits"] == 13


def test_read_before_write_is_refused():
    with pytest.raises(ValueError):
        gen_benches.check_lines([gen_benches.read(2)])


def test_checkerboard_words():
    assert [gen_benches.checker_word(row) for row in range(3)] == [0x5555, 0xAAAA, 0x5555]
    assert gen_benches.checker_word(1, inverse=True) == 0x5555


def test_setup_window_of_the_array_stimulus():
    points = gen_benches.pwl_points([0, 1, 1], launch=0.0, garbage=True)
    # value of cycle 1 valid from 4 ns before its edge (40 ns) to 1 ns after it
    assert (gen_benches.edge_time(1) - 4.0, 1) in points
    assert (gen_benches.edge_time(1) + 1.0, 0) in points


def test_committed_decks_match_the_generator(tmp_path):
    gen_benches.main(["gen_benches.py", str(tmp_path)])
    for name in gen_benches.DECKS:
        assert (tmp_path / name).read_text() == (BENCHES / name).read_text(), name


def test_latest_picks_the_largest_in_both_orders(tmp_path):
    control = ["let first = 2.5", "let second = 7.25", "let third = 4"]
    control += gen_benches.latest_lines("forward", ["first", "second", "third"])
    control += gen_benches.latest_lines("backward", ["third", "second", "first"])
    control += ['echo "forward = $&forward"', 'echo "backward = $&backward"']
    figures = run_ngspice(tmp_path, RAILS, control)
    assert figures["forward"] == 7.25
    assert figures["backward"] == 7.25


def test_crossing_that_never_comes_is_the_latest(tmp_path):
    control = gen_benches.crossing_lines("early", "v(vcc)=1 fall=1")
    control += gen_benches.crossing_lines("never", "v(vcc)=5 rise=1")
    control += gen_benches.latest_lines("worst", ["early", "never"])
    control += ['echo "worst = $&worst"']
    figures = run_ngspice(tmp_path, ["Vvcc vcc 0 pwl(0 1.35 10n 1.35 11n 0)"], control)
    assert figures["worst"] == gen_benches.MISSING_S


def test_read_energy_windows_are_one_clock_period():
    text = gen_benches.energy_deck()
    windows = dict(re.findall(r"meas tran (\w+)_qvcc integ i\(vvcc\) from=(\S+) to=", text))
    ends = dict(re.findall(r"meas tran (\w+)_qvcc integ i\(vvcc\) from=\S+ to=(\S+)", text))
    candidates = re.findall(r"let read_pj = (\w+)_pj|if (\w+)_pj gt read_pj", text)
    names = {first or second for first, second in candidates}
    assert names == {"discharge_read", "hold_read", "read_after_write", "read_after_write_from_fall"}
    for name in names:
        length = float(ends[name].rstrip("n")) - float(windows[name].rstrip("n"))
        assert length == gen_benches.PERIOD, name
