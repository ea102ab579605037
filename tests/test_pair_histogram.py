"""Pair histogram tests"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pair_histogram  # noqa: E402

CASES = ROOT / "tests" / "cases" / "pair_histogram"
SAMPLE = CASES / "run_sample.txt"


def write_runs(folder, samples=3, value=None, replace=None):
    """Write a run folder a corner and sample, each log a copy of the sample log

    value sets p_error_na of every log; replace maps (corner, sample) to a case file.
    """
    for corner in pair_histogram.CORNER_NAMES:
        for sample in range(1, samples + 1):
            run = folder / f"{corner}_sample_{sample}"
            run.mkdir(parents=True)
            source = (replace or {}).get((corner, sample), SAMPLE)
            text = source.read_text()
            if value is not None:
                text = text.replace("p_error_na = -1.145100000e-01", f"p_error_na = {value(corner, sample)}")
            (run / "run.log").write_text(text)
    return folder


def test_sample_log_reads(tmp_path):
    values = pair_histogram.read_runs(write_runs(tmp_path), samples=3)
    print(values["fast"])
    assert values["fast"]["p_error_na"] == [-0.11451] * 3
    assert values["typ"]["n_error_na"] == [-0.41449] * 3


def test_summary_by_hand():
    # Three samples 0.2 apart have a mean of the middle one and a sigma of 0.2
    mean, sigma = pair_histogram.summary([0.6, 0.8, 1.0])
    assert mean == pytest.approx(0.8) and sigma == pytest.approx(0.2)


@pytest.mark.parametrize("numbers", [[1.0], [0.1, float("nan")]], ids=["one sample", "nan"])
def test_summary_needs_two_finite_samples(numbers):
    with pytest.raises(pair_histogram.HistogramError):
        pair_histogram.summary(numbers)


def test_table_gives_both_sides():
    values = {corner: {"p_error_na": [-1.0, -0.8, -0.6], "n_error_na": [0.6, 0.8, 1.0]}
              for corner in pair_histogram.CORNER_NAMES}
    lines = pair_histogram.table(values)
    print("\n".join(lines))
    assert lines[0] == "| Pair | Corner | Mean (nA) | Sigma (nA) | Mean - 3 sigma (nA) | Mean + 3 sigma (nA) |"
    assert lines[2] == "| pair_p | typ | -0.800 | 0.200 | -1.400 | -0.200 |"
    assert lines[7] == "| pair_n | fast | +0.800 | 0.200 | +0.200 | +1.400 |"


def test_large_errors_are_listed_not_judged(tmp_path, capsys):
    # Errors past any limit still give a table and exit 0; signoff judges the rows
    write_runs(tmp_path, value=lambda corner, sample: 3.2 + 0.01 * sample)
    assert pair_histogram.main([str(tmp_path), "--samples", "3", "--plot", str(tmp_path / "plot" / "pair.svg")]) == 0
    output = capsys.readouterr().out
    print(output)
    assert "| pair_p | typ | +3.220 | 0.010 | +3.190 | +3.250 |" in output
    assert "PASS" not in output and "FAIL" not in output
    assert (tmp_path / "plot" / "pair.svg").read_text().startswith("<?xml")


@pytest.mark.parametrize("case", ["run_garbled.txt", "run_missing_figure.txt", "run_error.txt"])
def test_bad_log_fails(tmp_path, case, capsys):
    write_runs(tmp_path, replace={("slow", 2): CASES / case})
    assert pair_histogram.main([str(tmp_path), "--samples", "3"]) == 1
    print(capsys.readouterr().err)


def test_missing_sample_fails(tmp_path):
    write_runs(tmp_path)
    shutil.rmtree(tmp_path / "typ_sample_2")
    with pytest.raises(pair_histogram.HistogramError, match="samples"):
        pair_histogram.read_runs(tmp_path, samples=3)


def test_missing_log_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "fast_sample_3" / "run.log").unlink()
    with pytest.raises(pair_histogram.HistogramError, match="no log"):
        pair_histogram.read_runs(tmp_path, samples=3)


def test_missing_folder_fails(tmp_path, capsys):
    assert pair_histogram.main([str(tmp_path / "none")]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_missing_sample_fails_the_run(tmp_path):
    write_runs(tmp_path)
    shutil.rmtree(tmp_path / "slow_sample_1")
    assert pair_histogram.main([str(tmp_path), "--samples", "3"]) == 1
