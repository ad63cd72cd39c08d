import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "model" / "subdra_model.sv"
PROBE = ROOT / "model" / "probe_tb.sv"
ACCESS = CASES / "model_access_tb.sv"

WORD = 0xC35A


def simulate(tmp_path, header, bench, *plusargs):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    include = tmp_path / "include"
    include.mkdir(exist_ok=True)
    shutil.copy(CASES / header, include / "subdra_params.svh")
    binary = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(include), "-o", str(binary), str(MODEL), str(bench)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary), *plusargs], check=True, capture_output=True, text=True,
                         timeout=120)
    values = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    assert values.get("done", values.get("probe_done")) == "1", run.stdout
    return values


def word(values, name):
    return int(values[name], 16)


# review finding 7: an 8 ns read

def test_8ns_read_passes_at_even_duty(tmp_path):
    values = simulate(tmp_path, "model_params_8ns.svh", ACCESS, "+duty", "+high_ns=10")
    assert word(values, "complement") == WORD ^ 0xFFFF
    assert word(values, "word") == WORD


def test_8ns_read_is_corrupted_with_a_6ns_high_phase(tmp_path):
    values = simulate(tmp_path, "model_params_8ns.svh", ACCESS, "+duty", "+high_ns=6")
    assert word(values, "complement") == WORD
    assert word(values, "word") == WORD ^ 0xFFFF


def test_read_arrives_at_its_delay(tmp_path):
    values = simulate(tmp_path, "model_params_8ns.svh", ACCESS, "+timing")
    assert word(values, "before") == WORD ^ 0xFFFF
    assert word(values, "after") == WORD


# storage and output behaviour

def test_forced_cell_stays_stuck(tmp_path):
    values = simulate(tmp_path, "model_params_8ns.svh", ACCESS, "+stuck")
    assert word(values, "word") == 0xFFFD


def test_q_holds_through_writes_and_idle_cycles(tmp_path):
    values = simulate(tmp_path, "model_params_8ns.svh", ACCESS, "+hold")
    assert word(values, "read") == WORD
    assert word(values, "after_write") == WORD
    assert word(values, "after_idle") == WORD


def test_write_slower_than_the_high_phase_is_lost(tmp_path):
    # write settle is 0.5 ns + 2.5 ns in this header
    kept = simulate(tmp_path, "model_params_8ns.svh", ACCESS, "+short_write", "+high_ns=2.9")
    assert word(kept, "word") == WORD
    landed = simulate(tmp_path, "model_params_8ns.svh", ACCESS, "+short_write", "+high_ns=3.1")
    assert word(landed, "word") == 0x0F0F


def test_short_boost_rail_fails_only_boosted_reads(tmp_path):
    values = simulate(tmp_path, "model_params_8ns.svh", ACCESS, "+low_boost")
    assert word(values, "boost_short") == WORD ^ 0xFFFF
    assert word(values, "boost_off") == WORD ^ 0xFFFF


# the probe on a header with known answers

@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("probe"), "model_params_sloped.svh", PROBE, "+corner_vdd=1.4625")


def test_delay_is_the_sum_of_its_stages(probe):
    assert float(probe["delay_boost_1350mv_ns"]) == pytest.approx(0.6 + 3.0 + 0.4, abs=1e-3)
    assert float(probe["delay_off_1800mv_ns"]) == pytest.approx(0.6 + 2.0 + 0.3, abs=1e-3)


def test_delay_halfway_between_points(probe):
    # Each stage is interpolated in its speed: halfway between 1.35 V and 1.575 V the
    # stages of 0.6/0.5, 3.0/2.0 and 0.4/0.3 ns give 0.5455, 2.4 and 0.3429 ns, where a
    # linear interpolation would give 3.4 ns in all.
    assert float(probe["read_delay_ns"]) == pytest.approx(3.2883, abs=1e-3)
    assert float(probe["read_delay_1v35_ns"]) == pytest.approx(4.0, abs=1e-3)


def test_point_without_a_read_never_reads(probe):
    assert probe["delay_off_1350mv_ns"] == "no_read"
    assert probe["shmoo_off_1350mv"] == "0"


def test_vmin_of_each_mode(probe):
    # boost: the bisected 1.25 V; off: the extrapolated delay is still above 6 ns at 1.545 V
    assert probe["model_vmin_boost_v"] == "1.250"
    assert probe["model_vmin_off_v"] == "1.550"
    assert probe["shmoo_boost_1200mv"] == "0"
    assert probe["shmoo_boost_1250mv"] == "1"
    assert probe["shmoo_off_1500mv"] == "0"
    assert probe["shmoo_off_1550mv"] == "1"


def test_energy_is_charge_times_rail(probe):
    # halfway charges 2.5 pC and 1.5 pC, rails 1.4625 V and 1.6125 V
    assert float(probe["read_energy_vcc_pj"]) == pytest.approx(2.5 * 1.4625, abs=1e-3)
    assert float(probe["read_energy_vboost_pj"]) == pytest.approx(1.5 * 1.6125, abs=1e-3)
    assert float(probe["write_energy_vcc_pj"]) == pytest.approx(2.0 * 1.4625, abs=1e-3)
    assert float(probe["write_settle_ns"]) == pytest.approx(2.8444, abs=1e-3)


def test_missing_header_fails_to_compile(tmp_path):
    binary = tmp_path / "sim.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(binary), str(MODEL), str(PROBE)],
                         capture_output=True, text=True)
    assert run.returncode != 0
