"""Pair error histogram"""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from currentmode import spice  # noqa: E402

# Bench conditions
FIGURES = {"p": "p_error_na", "n": "n_error_na"}
CORNER_NAMES = ("typ", "slow", "fast")
SAMPLES = 40
RUN_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")


class HistogramError(RuntimeError):
    """A run folder or a log that the histogram cannot use"""


def read_runs(folder, samples=SAMPLES):
    """Return {corner: {figure: [values in sample order]}} from signoff's run folders of pair_mc

    Every corner must hold the samples 1 to N, and every log both figures.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise HistogramError(f"no run folder {folder}")
    logs = {}
    for path in sorted(folder.iterdir()):
        match = RUN_FOLDER.match(path.name)
        if path.is_dir() and match:
            logs.setdefault(match[1], {})[int(match[2])] = path / "run.log"

    values = {}
    for corner in CORNER_NAMES:
        runs = logs.get(corner, {})
        if sorted(runs) != list(range(1, samples + 1)):
            raise HistogramError(f"{folder}: corner {corner} holds samples {sorted(runs)}, not 1 to {samples}")
        values[corner] = {figure: [] for figure in FIGURES.values()}
        for sample in range(1, samples + 1):
            path = runs[sample]
            if not path.is_file():
                raise HistogramError(f"no log {path}")
            found = spice.read_values(path.read_text(errors="replace"), list(FIGURES.values()), error=HistogramError)
            for figure in FIGURES.values():
                values[corner][figure].append(found[figure])
    return values


def summary(numbers):
    """Return (mean, sample sigma) of one set"""
    numbers = list(numbers)
    if len(numbers) < 2:
        raise HistogramError(f"a sigma needs 2 or more samples, not {len(numbers)}")
    if not all(math.isfinite(number) for number in numbers):
        raise HistogramError("a sample is not a finite number")
    return statistics.fmean(numbers), statistics.stdev(numbers)


def table(values):
    """Return the Markdown lines of every polarity and corner"""
    lines = ["| Pair | Corner | Mean (nA) | Sigma (nA) | Mean - 3 sigma (nA) | Mean + 3 sigma (nA) |",
             "|---|---|---|---|---|---|"]
    for polarity, figure in FIGURES.items():
        for corner in CORNER_NAMES:
            mean, sigma = summary(values[corner][figure])
            lines.append(f"| pair_{polarity} | {corner} | {mean:+.3f} | {sigma:.3f} | {mean - 3 * sigma:+.3f} | "
                         f"{mean + 3 * sigma:+.3f} |")
    return lines


def plot(values, path):
    """Write one histogram a polarity, the three corners overlaid"""
    import matplotlib
    matplotlib.use("svg")

    # Keep text as text and the ids fixed, so the file is small and repeatable
    matplotlib.rcParams["svg.fonttype"] = "none"
    matplotlib.rcParams["svg.hashsalt"] = "pair_histogram"
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    bins = [-1.5 + 0.1 * step for step in range(31)]
    for axis, (polarity, name) in zip(axes, FIGURES.items()):
        for corner in CORNER_NAMES:
            mean, sigma = summary(values[corner][name])
            label = f"{corner}, mean {mean:+.3f}, sigma {sigma:.3f}"
            drawn = axis.hist(values[corner][name], bins=bins, histtype="step", label=label)[2][0]

            # Mark the mean and both 3 sigma bounds in the histogram's colour
            colour = drawn.get_edgecolor()
            axis.axvline(mean, color=colour, linewidth=1)
            for side in (-3, 3):
                axis.axvline(mean + side * sigma, color=colour, linewidth=1, linestyle="--")
        axis.set_title(f"pair_{polarity}")
        axis.set_xlabel("I(DB) - I(DA) at 25 nA (nA)")
        axis.legend(fontsize="x-small", loc="upper left")

    # Leave room above the bars for the legends
    axes[0].set_ylim(0, axes[0].get_ylim()[1] * 1.5)
    axes[0].set_ylabel(f"samples of {len(values[CORNER_NAMES[0]][FIGURES['p']])}")
    figure.text(0.5, 0.01, "solid line mean, dashed lines mean - 3 sigma and mean + 3 sigma", ha="center", fontsize="small")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, format="svg", metadata={"Date": None})
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/pair_histogram.py",
                                     description="Tabulate and plot the pair errors of one pair_mc run of signoff.")
    parser.add_argument("runs", help="signoff's folder of pair_mc runs, one CORNER_sample_N folder a run")
    parser.add_argument("--plot", help="SVG file for the histogram")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"samples a corner (default {SAMPLES})")
    arguments = parser.parse_args(argv)

    # Read and tabulate
    try:
        values = read_runs(arguments.runs, arguments.samples)
        lines = table(values)
    except HistogramError as error:
        print(f"pair_histogram: ERROR {error}", file=sys.stderr)
        return 1
    print(f"pair_histogram: read {arguments.samples} samples at {len(CORNER_NAMES)} corners from {arguments.runs}")
    print("\n".join(lines))

    # Plot
    if arguments.plot:
        Path(arguments.plot).parent.mkdir(parents=True, exist_ok=True)
        plot(values, arguments.plot)
        print(f"pair_histogram: wrote {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
