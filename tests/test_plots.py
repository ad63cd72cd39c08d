import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plots  # noqa: E402

REPORT = Path(__file__).resolve().parent / "cases" / "plots_report"


def test_figures_of_a_log():
    figures = plots.read_figures(REPORT / "spec" / "model" / "ss_cold" / "command.log")
    assert figures["delay_boost_1350mv_ns"] == 5.0
    assert figures["vmin_off_v"] == 1.38
    assert len(figures) == 11
    assert figures["delay_off_1575mv_ns"] is None


def test_curves_split_by_mode_and_sorted_by_supply():
    figures = plots.read_figures(REPORT / "spec" / "model" / "ss_cold" / "command.log")
    delay = plots.curves(figures, plots.DELAY)
    assert delay["boost"] == [(1.35, 5.0), (1.8, 3.1)]
    assert delay["off"] == [(1.35, 6.9)]
    shmoo = plots.curves(figures, plots.SHMOO)
    assert shmoo["boost"] == [(1.25, 0.0), (1.3, 1.0)]
    assert shmoo["off"] == [(1.35, 0.0), (1.4, 1.0)]


def test_samples_in_numeric_order():
    logs = plots.sample_logs(REPORT, "vmin", "ss_cold")
    assert [log.parent.name for log in logs] == ["ss_cold_sample_2", "ss_cold_sample_10"]


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("vmin_boost_v = 1.2.7\n")
    with pytest.raises(plots.FigureError):
        plots.read_figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.FigureError):
        plots.read_figures(tmp_path / "command.log")
    with pytest.raises(plots.FigureError):
        plots.corner_log(tmp_path, "model", "tt")


def test_missing_figure_fails():
    with pytest.raises(plots.FigureError):
        plots.require({"vmin_boost_v": 1.27}, "vmin_off_v", "a log")
