import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tb"))
import run_tb  # noqa: E402


# figure lines

def test_figure_among_other_lines():
    text = "VCD info: dumpfile\nfailures = 7\ntb.sv:10: $finish called at 100 (1ps)\n"
    assert run_tb.read_figure(text, "failures") == 7


def test_negative_figure_keeps_its_sign():
    assert run_tb.read_figure("unknown_outputs = -2\n", "unknown_outputs") == -2


def test_other_names_are_not_taken():
    with pytest.raises(run_tb.BenchError):
        run_tb.read_figure("stuck_failures = 0\n", "failures")


def test_missing_figure_fails():
    with pytest.raises(run_tb.BenchError):
        run_tb.read_figure("failures: 0\n", "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = 2x", "failures = 0.5", "failures = x"])
def test_garbled_figure_fails(line):
    with pytest.raises(run_tb.BenchError):
        run_tb.read_figure(line + "\n", "failures")


def test_repeated_figure_fails():
    with pytest.raises(run_tb.BenchError):
        run_tb.read_figure("failures = 0\nfailures = 4\n", "failures")


def test_error_message_fails_a_clean_figure():
    with pytest.raises(run_tb.BenchError):
        run_tb.read_figure("ERROR: tb.sv:3: q unknown\nfailures = 0\n", "failures")


# compile and run

def test_bench_figure(tmp_path):
    assert run_tb.simulate([CASES / "self_test_figure.sv"], "failures", tmp_path) == 3


@pytest.mark.parametrize("case", ["self_test_no_figure.sv", "self_test_fatal.sv",
                                  "self_test_syntax.sv"])
def test_broken_bench_fails(tmp_path, case):
    with pytest.raises(run_tb.BenchError):
        run_tb.simulate([CASES / case], "failures", tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(run_tb.BenchError):
        run_tb.simulate([CASES / "self_test_absent.sv"], "failures", tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(run_tb.BenchError):
        run_tb.simulate([CASES / "self_test_figure.sv"], "failures", tmp_path)


def test_stale_image_is_not_run(tmp_path):
    run_tb.simulate([CASES / "self_test_figure.sv"], "failures", tmp_path)
    with pytest.raises(run_tb.BenchError):
        run_tb.simulate([CASES / "self_test_syntax.sv"], "failures", tmp_path)


def test_bist_needs_its_parameter_folder(tmp_path):
    with pytest.raises(SystemExit) as stop:
        run_tb.main(["bist", str(tmp_path)])
    assert stop.value.code != 0


def test_bist_header_under_another_name_is_copied(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    header = tmp_path / "other_name.svh"
    header.write_text("localparam real VCC_0_V = 1.35;\n")
    calls = []

    def simulate(sources, figure, work, includes):
        calls.append(includes)
        (work / "icarus.log").write_text("failures = 0\n")
        return 0

    monkeypatch.setattr(run_tb, "simulate", simulate)
    assert run_tb.main(["bist", str(header)]) == 0
    copied = Path(calls[0][0]) / "subdra_params.svh"
    assert copied.read_text() == header.read_text()
