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


def test_worst_side_both_orders():
    # A negative mean makes the low side worse, a positive one the high side
    mean, sigma, worst = pair_histogram.summary([-1.0, -0.8, -0.6])
    assert worst == pytest.approx(mean - 3 * sigma) and worst < 0
    mean, sigma, worst = pair_histogram.summary([0.6, 0.8, 1.0])
    assert worst == pytest.approx(mean + 3 * sigma) and worst > 0


@pytest.mark.parametrize("shift,within", [(2.999, True), (3.001, False), (-3.001, False)])
def test_limit(shift, within):
    # Sigma 0.1 about a mean of shift - 0.3, so mean and 3 sigma reach shift on one side
    sign = 1 if shift > 0 else -1
    centre = shift - sign * 0.3
    numbers = [centre - 0.1, centre, centre + 0.1]
    values = {corner: {"p_error_na": numbers, "n_error_na": [0.0, 0.01, -0.01]} for corner in pair_histogram.CORNER_NAMES}
    _, result = pair_histogram.table(values)
    assert result is within


def test_over_limit_fails_the_run(tmp_path):
    write_runs(tmp_path, value=lambda corner, sample: 3.2 + 0.01 * sample)
    assert pair_histogram.main([str(tmp_path), "--samples", "3"]) == 1


@pytest.mark.parametrize("case", ["run_garbled.txt", "run_missing_figure.txt", "run_error.txt"])
def test_bad_log_fails(tmp_path, case, capsys):
    write_runs(tmp_path, replace={("slow", 2): CASES / case})
    assert pair_histogram.main([str(tmp_path), "--samples", "3"]) == 2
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


def test_missing_folder_fails(tmp_path):
    assert pair_histogram.main([str(tmp_path / "none")]) == 2
