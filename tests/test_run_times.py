import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import run_times  # noqa: E402


def run(folder, name, start, end):
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text("* deck\n")
    log.write_text("log\n")
    os.utime(deck, (start, start))
    os.utime(log, (end, end))


def test_runs_add_up_per_bench(tmp_path):
    run(tmp_path / "spec/read/tt", "run", 1000, 1030)
    run(tmp_path / "spec/read/ss_cold", "run", 1000, 1090)
    run(tmp_path / "spec/vmin/ss_cold", "boost_1270mV", 2000, 2012)
    run(tmp_path / "spec/vmin/ss_cold", "off_1380mV", 2000, 2006)

    times = run_times.bench_times(tmp_path)

    assert times == {"spec/read": (120.0, 2), "spec/vmin": (18.0, 2)}


def test_printed_minutes(tmp_path, capsys):
    run(tmp_path / "subdra/spec/energy/tt", "run", 0, 600)
    assert run_times.main([str(tmp_path / "subdra")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "| subdra | spec/energy | 1 | 10.0 |" in lines
    assert lines[-1] == "| all | | 1 | 10.0 |"


def test_deck_without_its_log_fails(tmp_path):
    run(tmp_path / "spec/read/tt", "run", 0, 10)
    (tmp_path / "spec/read/tt/run.log").unlink()
    with pytest.raises(run_times.RunTimeError, match="no log"):
        run_times.bench_times(tmp_path)


def test_log_older_than_its_deck_fails(tmp_path):
    run(tmp_path / "spec/read/tt", "run", 100, 50)
    with pytest.raises(run_times.RunTimeError, match="older"):
        run_times.bench_times(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path, capsys):
    with pytest.raises(run_times.RunTimeError):
        run_times.bench_times(tmp_path / "nothing")
    with pytest.raises(run_times.RunTimeError):
        run_times.bench_times(tmp_path)
    assert run_times.main([str(tmp_path / "nothing")]) == 1
