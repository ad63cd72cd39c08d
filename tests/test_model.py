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


def header_text(name, **changes):
    """A test header with some of its values replaced, given as NAME=value."""
    text = (CASES / name).read_text()
    for parameter, value in changes.items():
        text, count = re.subn(rf"(localparam \w+ {parameter} = )[^;]+;", rf"\g<1>{value};", text)
        assert count == 1, parameter
    return text


def halved_read_stages(name):
    """Every read stage of a header at half its delay."""
    text = (CASES / name).read_text()
    return re.sub(r"(localparam real (?:CLOCK_TO_RWL|RWL_TO_SO|SO_TO_Q)_\w+ = )([0-9.]+);",
                  lambda match: f"{match.group(1)}{float(match.group(2)) / 2};", text)


def simulate(tmp_path, header, bench, *plusargs):
    """Runs bench on the model with a header from tests/cases, or with the text of one."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    include = tmp_path / "include"
    include.mkdir(exist_ok=True)
    if header.endswith(".svh"):
        shutil.copy(CASES / header, include / "subdra_params.svh")
    else:
        (include / "subdra_params.svh").write_text(header)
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
    # the boost-off read takes the same word, so Q must change from the failed read's
    values = simulate(tmp_path, "model_params_8ns.svh", ACCESS, "+low_boost")
    assert word(values, "boost_short") == WORD ^ 0xFFFF
    assert word(values, "boost_off") == WORD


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


def test_read_between_6ns_and_the_high_phase_prints_its_delay(tmp_path):
    # the probe reads with a 10 ns high phase, so an 8 ns read is a figure that a 6 ns
    # limit can judge, where a refused read would leave it without one
    values = simulate(tmp_path, "model_params_8ns.svh", PROBE, "+corner_vdd=1.35")
    assert float(values["read_delay_ns"]) == pytest.approx(8.0, abs=1e-3)
    assert float(values["read_delay_1v35_ns"]) == pytest.approx(8.0, abs=1e-3)


def test_point_without_a_read_never_reads(probe):
    assert probe["delay_off_1350mv_ns"] == "no_read"
    assert probe["shmoo_off_1350mv"] == "0"


def test_vmin_of_each_mode_comes_from_timing_alone(probe):
    # Boost: the speeds extrapolated below 1.35 V give 5.88 ns at 1.19 V and 6.06 ns at
    # 1.18 V, whatever the header's bisected 1.25 V. Off: above 6 ns at 1.545 V.
    assert probe["model_vmin_boost_v"] == "1.190"
    assert probe["model_vmin_off_v"] == "1.550"


def test_shmoo_still_refuses_reads_below_the_bisected_vmin(probe):
    assert probe["shmoo_boost_1200mv"] == "0"
    assert probe["shmoo_boost_1250mv"] == "1"
    assert probe["shmoo_off_1500mv"] == "0"
    assert probe["shmoo_off_1550mv"] == "1"


def test_model_twice_too_fast_moves_its_vmin(tmp_path):
    # halved stages reach 6 ns only at 1.02 V, 220 mV below the header's bisected 1.25 V
    values = simulate(tmp_path, halved_read_stages("model_params_sloped.svh"), PROBE, "+corner_vdd=1.35")
    assert values["model_vmin_boost_v"] == "1.030"
    assert float(values["read_delay_1v35_ns"]) == pytest.approx(2.0, abs=1e-3)


def test_point_without_a_read_gives_no_vmin_above_it(tmp_path):
    header = header_text("model_params_sloped.svh", READS_BOOST_0=0)
    values = simulate(tmp_path, header, PROBE, "+corner_vdd=1.35")
    assert values["model_vmin_boost_v"] == "1.360"


def test_refused_read_prints_no_read(tmp_path):
    # the 1.35 V point did not read, so the model refuses there and prints no delay
    header = header_text("model_params_sloped.svh", READS_BOOST_0=0)
    values = simulate(tmp_path, header, PROBE, "+corner_vdd=1.35")
    assert values["read_delay_ns"] == "no_read"
    assert values["read_delay_1v35_ns"] == "no_read"
    assert values["delay_boost_1350mv_ns"] == "no_read"


def test_read_below_the_bisected_vmin_prints_no_read(tmp_path):
    header = header_text("model_params_sloped.svh", VMIN_BOOST_V=1.40)
    values = simulate(tmp_path, header, PROBE, "+corner_vdd=1.35")
    assert values["read_delay_1v35_ns"] == "no_read"
    assert values["model_vmin_boost_v"] == "1.190"


def test_vmin_search_that_never_fails_is_not_a_figure(tmp_path):
    # a 0.1 ns read at every point never misses 6 ns above 0.6 V
    header = header_text("model_params_sloped.svh", **{f"RWL_TO_SO_BOOST_{k}_NS": 0.1 for k in range(3)},
                         **{f"CLOCK_TO_RWL_BOOST_{k}_NS": 0.01 for k in range(3)},
                         **{f"SO_TO_Q_BOOST_{k}_NS": 0.01 for k in range(3)})
    values = simulate(tmp_path, header, PROBE, "+corner_vdd=1.35")
    assert values["model_vmin_boost_v"] == "no_fail_in_range"


def test_write_settle_at_the_corner(probe):
    assert float(probe["write_settle_ns"]) == pytest.approx(2.8444, abs=1e-3)


def test_missing_header_fails_to_compile(tmp_path):
    binary = tmp_path / "sim.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(binary), str(MODEL), str(PROBE)],
                         capture_output=True, text=True)
    assert run.returncode != 0


# boost rail off mode

RAIL_OFF = CASES / "model_rail_off_tb.sv"


def test_data_kept_through_the_mode_with_vboost_at_zero(tmp_path):
    values = simulate(tmp_path, "model_params_8ns.svh", RAIL_OFF, "+kept")
    assert word(values, "word") == WORD
    assert word(values, "complement") == WORD ^ 0xFFFF
    assert values["violations"] == "0"


def test_accesses_in_the_mode_are_refused(tmp_path):
    values = simulate(tmp_path, "model_params_8ns.svh", RAIL_OFF, "+in_mode")
    assert word(values, "before") == WORD
    # a refused read gives the complement of the stored word, boosted or not
    assert word(values, "boosted") == WORD ^ 0xFFFF
    assert word(values, "boost_off") == WORD
    # the write in the mode is lost, and the stored word survives
    assert word(values, "written") == 0x0000
    assert word(values, "word") == WORD
    assert values["violations"] == "3"
    assert values["writes"] == "3"


def test_read_inside_the_wake_up_time_is_refused(tmp_path):
    values = simulate(tmp_path, "model_params_8ns.svh", RAIL_OFF, "+wake_up")
    assert word(values, "before") == WORD ^ 0xFFFF
    assert word(values, "early") == WORD ^ 0xFFFF
    assert word(values, "late") == WORD
    assert values["violations"] == "1"


def test_vboost_lost_with_rail_off_low_keeps_the_data(tmp_path):
    # VCC is 1.35 V, so VBOOST is absent below 1.15 V
    values = simulate(tmp_path, "model_params_8ns.svh", RAIL_OFF, "+vboost_lost")
    assert word(values, "absent") == WORD ^ 0xFFFF
    assert word(values, "below") == WORD
    assert word(values, "above") == WORD
    assert word(values, "complement") == WORD ^ 0xFFFF
    assert word(values, "word") == WORD
    assert values["violations"] == "2"


def test_rail_off_moving_with_ce_high_is_counted(tmp_path):
    values = simulate(tmp_path, "model_params_8ns.svh", RAIL_OFF, "+ce_high")
    assert values["violations"] == "2"
    assert word(values, "word") == WORD

