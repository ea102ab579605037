"""Comparator plot and hand check tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import comparator_plot  # noqa: E402

CASES = ROOT / "tests" / "cases" / "comparator_plot"


def test_good_waveform_reads():
    times, node, out = comparator_plot.read_waveform(CASES / "waveform_good.txt")
    print(f"{len(times)} points, node {node[0]} to {node[-1]} V")
    assert len(times) == 12 and out[-1] == pytest.approx(1.2)


@pytest.mark.parametrize("case, message", [
    ("waveform_garbled.txt", "line 5 is not numbers"),
    ("waveform_short.txt", "holds 5 points, too few for a waveform"),
    ("waveform_time_back.txt", "line 8: time does not rise"),
    ("waveform_nan.txt", "line 4 is not a time with node and out"),
    ("waveform_columns.txt", "line 1 is not a time with node and out"),
    ("waveform_missing.txt", "no waveform"),
])
def test_bad_waveform_fails(case, message):
    with pytest.raises(comparator_plot.PlotError, match=message):
        comparator_plot.read_waveform(CASES / case)


def test_hand_estimate_by_hand():
    # 30 fF over 0.1 V at 10 nA takes 0.3 us
    assert comparator_plot.hand_estimate(0.8, 0.9) == pytest.approx(0.3)


def test_swing_the_wrong_way_fails():
    with pytest.raises(comparator_plot.PlotError, match="not up"):
        comparator_plot.hand_estimate(0.9, 0.8)


@pytest.mark.parametrize("simulated,agrees", [(1.29, True), (1.31, False), (0.71, True), (0.69, False), (2.0, False), (0.5, False)])
def test_tolerance_both_sides(simulated, agrees):
    if agrees:
        assert comparator_plot.hand_agrees(1.0, simulated) == pytest.approx(simulated)
    else:
        with pytest.raises(comparator_plot.PlotError, match="outside"):
            comparator_plot.hand_agrees(1.0, simulated)


def test_zero_time_fails():
    with pytest.raises(comparator_plot.PlotError, match="positive"):
        comparator_plot.hand_agrees(0.0, 0.3)


def test_missing_netlist_fails(tmp_path):
    code = comparator_plot.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "runs"),
                                 "--plot", str(tmp_path / "plot.svg")])
    assert code == 2
    assert not (tmp_path / "plot.svg").exists()


def test_wiring_capacitance_by_hand():
    # 0.04965 + 0.95 + 0.57 fF touch NODE, the BIAS to VDD capacitor does not
    text = (CASES / "extracted_caps.txt").read_text()
    assert comparator_plot.wiring_ff(text) == pytest.approx(0.04965 + 0.95 + 0.57)


def test_schematic_has_no_wiring():
    assert comparator_plot.wiring_ff(".subckt comparator NODE OUT\nX0 a NODE b VSS sg13_lv_nmos w=0.3u l=0.5u\n.ends\n") == 0


@pytest.mark.parametrize("case", ["extracted_caps_garbled.txt", "extracted_caps_extra.txt"])
def test_garbled_capacitor_fails(case):
    with pytest.raises(comparator_plot.PlotError, match="capacitor line"):
        comparator_plot.wiring_ff((CASES / case).read_text())
