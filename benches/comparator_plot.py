"""Comparator decision plot and hand check"""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from currentmode import spice  # noqa: E402
from currentmode.spice import MODELS, read_corners  # noqa: E402

# Bench conditions, as comparator_tr's first case
NODE_FF = 30.0
OUT_FF = 10.0
BIAS_NA = 25.0
SINK_NA = 25.0
SOURCE_BEFORE_NA = 15.0
SOURCE_AFTER_NA = 35.0
STEP_US = 1.0
STOP_US = 4.0
HAND_TOLERANCE = 0.3
HAND_CORNER = "typ"
VALUES = ("decision_us", "node_before", "node_decision")


class PlotError(RuntimeError):
    """A run, a waveform or a figure that the plot cannot use"""


def deck_text(corner, netlist, waveform):
    """One decision, MAX high, the source stepping from 15 to 35 nA against 25 nA"""
    half = corner.vdd / 2
    return "\n".join([
        f"Comparator decision at {corner.name}", "",
        f".lib {MODELS} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".include {netlist}", "",
        f"vsupply vdd 0 {corner.vdd:g}",
        "xdut node out vdd bias vdd vdd 0 comparator",
        f"ibias 0 bias {BIAS_NA:g}n",
        f"cnode node 0 {NODE_FF:g}f",
        f"cout out 0 {OUT_FF:g}f",
        f"isource 0 node dc {SOURCE_BEFORE_NA:g}n pulse({SOURCE_BEFORE_NA:g}n {SOURCE_AFTER_NA:g}n {STEP_US:g}u 10n 10n 1 2)",
        f"isink node 0 {SINK_NA:g}n", "",
        ".control",
        f"tran 2n {STOP_US:g}u 0 5n",
        f"meas tran decision trig at={STEP_US:g}u targ v(out) val={half:g} rise=1",
        f"meas tran node_before find v(node) at={STEP_US - 0.01:g}u",
        f"meas tran node_decision find v(node) when v(out)={half:g} rise=1",
        "let decision_us = decision * 1e6",
        "print decision_us",
        f"wrdata {waveform} v(node) v(out)",
        ".endc", "", ".end", ""])


def read_waveform(path):
    """Return (times, node, out) from wrdata's columns of time and value pairs"""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no waveform {path}")
    times, node, out = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path} line {number} is not numbers: {line!r}") from None
        if len(values) != 4 or values[0] != values[2] or not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path} line {number} is not a time with node and out: {line!r}")
        if times and values[0] <= times[-1]:
            raise PlotError(f"{path} line {number}: time does not rise")
        times.append(values[0])
        node.append(values[1])
        out.append(values[3])
    if len(times) < 10:
        raise PlotError(f"{path} holds {len(times)} points, too few for a waveform")
    return times, node, out


def wiring_ff(text, net="NODE"):
    """Return the extracted wiring capacitance on one net of the comparator, in fF

    A schematic netlist holds no capacitors and gives 0. A capacitor line that
    names the net but does not read as two nets and a value raises PlotError.
    """
    total = 0.0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC" or net not in (word.upper() for word in words[1:3]):
            continue
        if len(words) != 4:
            raise PlotError(f"capacitor line {number} does not read as two nets and a value: {line!r}")
        try:
            value = float(words[3])
        except ValueError:
            raise PlotError(f"capacitor line {number} has no value in farads: {line!r}") from None
        if not math.isfinite(value) or value < 0:
            raise PlotError(f"capacitor line {number} holds {value} F")
        total += value * 1e15
    return total


def hand_estimate(node_before, node_decision, node_ff=NODE_FF, difference_na=SOURCE_AFTER_NA - SINK_NA):
    """Return the decision time in us as node capacitance times swing over difference current"""
    swing = node_decision - node_before
    if swing <= 0:
        raise PlotError(f"the node moved {swing:+.4f} V up to the decision, not up")
    return node_ff * 1e-15 * swing / (difference_na * 1e-9) * 1e6


def hand_agrees(hand_us, simulated_us, tolerance=HAND_TOLERANCE):
    """Return the ratio of simulation to hand figure, raising when it lies outside the tolerance"""
    if hand_us <= 0 or simulated_us <= 0:
        raise PlotError(f"a decision time must be positive, not {hand_us} and {simulated_us} us")
    ratio = simulated_us / hand_us
    if abs(ratio - 1) > tolerance:
        raise PlotError(f"simulation {simulated_us:.3f} us against hand {hand_us:.3f} us, ratio {ratio:.2f}, "
                        f"outside {tolerance:.0%}")
    return ratio


def plot(runs, path):
    """Write node and output against time, one colour a corner"""
    import matplotlib
    matplotlib.use("svg")

    # Keep text as text and the ids fixed, so the file is small and repeatable
    matplotlib.rcParams["svg.fonttype"] = "none"
    matplotlib.rcParams["svg.hashsalt"] = "comparator_plot"
    import matplotlib.pyplot as pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(7, 5), sharex=True)
    for name, (times, node, out), decision in runs:
        microseconds = [time * 1e6 for time in times]
        top.plot(microseconds, node, label=f"{name}, {decision:.2f} us")
        bottom.plot(microseconds, out, label=name)
    top.set_ylabel("NODE (V)")
    bottom.set_ylabel("OUT (V)")
    bottom.set_xlabel("Time (us), source 15 to 35 nA at 1 us against 25 nA, MAX high")
    top.set_xlim(STEP_US - 0.2, STEP_US + 1.0)
    top.legend(fontsize=8, title="decision", title_fontsize=8)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, format="svg", metadata={"Date": None})
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/comparator_plot.py",
                                     description="Plot one comparator decision at each corner and compare it with a hand calculation.")
    parser.add_argument("--netlist", default="build/spice/comparator.spice", help="comparator netlist")
    parser.add_argument("--out", default="build/comparator_plot", help="folder for the runs")
    parser.add_argument("--plot", default="build/comparator_plot/comparator_decision.svg", help="SVG file to write")
    arguments = parser.parse_args(argv)
    netlist = Path(arguments.netlist).resolve()
    work = Path(arguments.out)

    try:
        if not netlist.is_file():
            raise PlotError(f"no netlist {netlist}")
        runs = []
        hand = None
        for corner in read_corners():
            # Run one decision and read its waveform
            folder = work / corner.name
            print(f"comparator_plot: running {corner.label}", flush=True)
            values = spice.run_deck(folder, deck_text(corner, netlist, "waveform.txt"), VALUES, PlotError)
            waveform = read_waveform(folder / "waveform.txt")
            decision_us = values["decision_us"]
            runs.append((corner.name, waveform, decision_us))
            print(f"comparator_plot: {corner.name} decision {decision_us:.3f} us, node from "
                  f"{values['node_before']:.3f} to {values['node_decision']:.3f} V at the decision", flush=True)

            # Compare with the hand calculation at one corner
            if corner.name == HAND_CORNER:
                capacitance = NODE_FF + wiring_ff(netlist.read_text())
                estimate = hand_estimate(values["node_before"], values["node_decision"], capacitance)
                hand = (corner.name, capacitance, estimate, decision_us, hand_agrees(estimate, decision_us))

        # Plot
        Path(arguments.plot).parent.mkdir(parents=True, exist_ok=True)
        plot(runs, arguments.plot)
    except (PlotError, spice.SpiceError) as error:
        print(f"comparator_plot: ERROR {error}", file=sys.stderr)
        return 2
    print(f"comparator_plot: wrote {arguments.plot}")
    name, capacitance, estimate, simulated, ratio = hand
    print(f"comparator_plot: hand check at {name}: {capacitance:.1f} fF x swing / {SOURCE_AFTER_NA - SINK_NA:g} nA = "
          f"{estimate:.3f} us, simulation {simulated:.3f} us, ratio {ratio:.2f}, within {HAND_TOLERANCE:.0%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
