#!/usr/bin/env python3
"""Datasheet plots from the figures that a sign-off run's benches printed."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
MODES = ("boost", "off")

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")
DELAY = re.compile(r"^delay_(boost|off)_(\d+)mv_ns$")
SHMOO = re.compile(r"^shmoo_(boost|off)_(\d+)mv$")
# the word the model bench prints for a point where no read resolved
NO_READ = "no_read"


class FigureError(Exception):
    pass


# printed figures

def read_figures(path):
    """Every `name = number` line of one bench log, None for no_read; a garbled number raises."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no log at {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if text == NO_READ:
            figures[name] = None
            continue
        try:
            figures[name] = float(text)
        except ValueError:
            raise FigureError(f"{path}: {name} is '{text}', not a number") from None
    return figures


def curves(figures, pattern):
    """Points of one family of figures, by mode, sorted by VCC in volts."""
    found = {mode: [] for mode in MODES}
    for name, value in figures.items():
        match = pattern.match(name)
        if match and value is not None:
            mode, millivolts = match.groups()
            found[mode].append((int(millivolts) / 1000, value))
    for mode in MODES:
        found[mode].sort()
    return found


def corner_log(report, bench, corner):
    """The log of a command bench at one corner, without mismatch."""
    folder = Path(report) / "spec" / bench
    logs = [log for log in sorted(folder.glob(f"{corner}*/command.log"))
            if "sample" not in log.parent.name]
    if not logs:
        raise FigureError(f"no {bench} run at {corner} under {folder}")
    return logs[0]


def sample_logs(report, bench, corner):
    folder = Path(report) / "spec" / bench
    logs = sorted(folder.glob(f"{corner}_sample_*/command.log"),
                  key=lambda log: int(log.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise FigureError(f"no {bench} samples at {corner} under {folder}")
    return logs


def require(figures, name, where):
    if name not in figures:
        raise FigureError(f"{where} printed no {name}")
    return figures[name]


# plots

def plot_shmoo(report, output, pyplot):
    log = corner_log(report, "model", "ss_cold")
    figures = read_figures(log)
    points = curves(figures, SHMOO)
    if not all(points[mode] for mode in MODES):
        raise FigureError(f"{log} holds no shmoo for both modes")
    vmin = {mode: require(figures, f"vmin_{mode}_v", log) for mode in MODES}

    figure, axes = pyplot.subplots(figsize=(6, 2.2))
    for row, mode in enumerate(MODES):
        for vcc, passed in points[mode]:
            axes.scatter(vcc, row, marker="s", s=90,
                         color="tab:green" if passed == 1 else "tab:red")
        axes.plot([vmin[mode]] * 2, [row - 0.4, row + 0.4], color="black")
    axes.set_yticks([0, 1], ["boost", "boost off"])
    axes.set_ylim(-0.7, 1.7)
    axes.set_xlabel("VCC (V)")
    axes.set_title("Read at a 6 ns high phase, ss_cold: pass (green), fail (red), "
                   "VMIN on transistors (bar)", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    pyplot.close(figure)


def plot_delay(report, output, pyplot):
    figure, axes = pyplot.subplots(figsize=(6, 3.6))
    for index, corner in enumerate(CORNERS):
        log = corner_log(report, "model", corner)
        figures = read_figures(log)
        boost = curves(figures, DELAY)["boost"]
        if len(boost) < 2:
            raise FigureError(f"{log} holds fewer than two boosted delay points")
        color = f"C{index}"
        axes.plot(*zip(*boost), color=color, marker=".", label=f"{corner}, model")
        transistor = [(1.35, require(figures, "transistor_delay_1v35_ns", log))]
        if "transistor_delay_ns" in figures and "supply_v" in figures:
            transistor.append((figures["supply_v"], figures["transistor_delay_ns"]))
        axes.scatter(*zip(*transistor), color=color, marker="x")
    axes.axhline(6, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("VCC (V)")
    axes.set_ylabel("CLK to Q (ns)")
    axes.set_title("Read delay with boost: model (lines), transistors (crosses)", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    pyplot.close(figure)


def plot_vmin(report, output, pyplot):
    samples = []
    for log in sample_logs(report, "vmin", "ss_cold"):
        figures = read_figures(log)
        samples.append(tuple(require(figures, f"vmin_{mode}_v", log) for mode in MODES))

    figure, axes = pyplot.subplots(figsize=(6, 2.8))
    numbers = range(1, len(samples) + 1)
    axes.plot(numbers, [boost for boost, _ in samples], "o", label="boost")
    axes.plot(numbers, [off for _, off in samples], "s", label="boost off")
    axes.set_xticks(list(numbers))
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("read VMIN (V)")
    axes.set_title("Read VMIN at ss_cold, 10 mV bisection, extracted column", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", help="a sign-off run's folder, build/signoff/subdra")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent))
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = Path(arguments.out)
    try:
        plot_shmoo(arguments.report, out / "shmoo_ss_cold.png", pyplot)
        plot_delay(arguments.report, out / "read_delay_vcc.png", pyplot)
        plot_vmin(arguments.report, out / "vmin_samples.png", pyplot)
    except FigureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
