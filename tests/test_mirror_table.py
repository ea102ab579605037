"""Mirror table tests"""

import csv
import json
import re
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mirror_table  # noqa: E402
from mirror_table import Statistics, TableError  # noqa: E402

SCRIPT = ROOT / "benches" / "mirror_table.py"
CASES = ROOT / "tests" / "cases" / "mirror_table"
RECORDS = mirror_table.mirror_records()
ROWS = mirror_table.expected_rows(RECORDS)
CORNERS = ("typ", "slow", "fast")


def bounds(row, corner):
    """Made-up mean and sigma of one row at one corner, each row and corner its own"""
    index = list(ROWS).index(row)
    mean = (index % 7 - 3) * 0.05 + CORNERS.index(corner) * 0.01
    sigma = 0.2 + (index % 5) * 0.01
    return mean - 3 * sigma, mean + 3 * sigma


def write_values(path, lines=None, change=None):
    """Write a values.csv in signoff's form, two values a row and corner, with other rows among them

    change maps (row, corner) to the list of value texts to write in place of the two bounds.
    """
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(mirror_table.HEADER)
        writer.writerow(["decision", "typ", "0.4515708", "us", "layout"])
        for row in ROWS:
            for corner in CORNERS:
                texts = [repr(value) for value in bounds(row, corner)]
                texts = (change or {}).get((row, corner), texts)
                for text in texts:
                    writer.writerow([row, f"{corner}, 3sigma of 40 samples", text, "nA", "layout"])
        writer.writerow(["replica_tracking", "typ, 3sigma of 40 samples", "-4.1", "mV", "layout"])
        for line in lines or []:
            handle.write(line + "\n")
    return path


def write_report(path, version="1.6c"):
    path.write_text(json.dumps({"version": version, "name": "primitives", "verdict": "OPEN"}))
    return path


def run_main(tmp_path, values=None, report=None):
    values = values or write_values(tmp_path / "values.csv")
    report = report or write_report(tmp_path / "report.json")
    return mirror_table.main(["--values", str(values), "--report", str(report), "--out", str(tmp_path / "table.md")])


# signoff's bounds against its own sample logs

def test_bounds_are_mean_and_3_sigma_of_the_sample_logs():
    # The 40 typ samples of p_copy1 from one signoff run, and that run's two typ values of the row
    samples = [float(line.split("=")[1]) for line in (CASES / "p_copy1_typ_logs.txt").read_text().splitlines()]
    print(f"{len(samples)} samples, from {min(samples):.4f} to {max(samples):.4f} nA")
    assert len(samples) == 40
    with open(CASES / "p_copy1_typ_values.csv", newline="") as handle:
        low, high = [float(fields[2]) for fields in list(csv.reader(handle))[1:]]

    # Expect the sample standard deviation, not the population one
    mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
    assert low == pytest.approx(mean - 3 * sigma, rel=1e-12, abs=1e-12)
    assert high == pytest.approx(mean + 3 * sigma, rel=1e-12, abs=1e-12)
    assert high != pytest.approx(mean + 3 * statistics.pstdev(samples), rel=1e-6)

    # Expect the table to recover the mean and sigma
    result = mirror_table.from_bounds(low, high)
    assert result.mean == pytest.approx(mean, rel=1e-12)
    assert result.sigma == pytest.approx(sigma, rel=1e-12)


def test_real_excerpt_reads(tmp_path):
    # The excerpt holds one corner of one row, so the reader must name the next missing corner
    with pytest.raises(TableError, match="row p_copy1 has no values at corner slow"):
        mirror_table.read_values(CASES / "p_copy1_typ_values.csv", {"p_copy1": ("mirror_p10", 1)})


@pytest.mark.parametrize("reverse", [False, True])
def test_bounds_in_either_order(reverse):
    values = [-0.9, 0.3]
    if reverse:
        values.reverse()
    result = mirror_table.from_bounds(*values)
    assert result.mean == pytest.approx(-0.3)
    assert result.sigma == pytest.approx(0.2)
    assert result.reach == pytest.approx(0.9)


def test_negative_mean_counts_by_magnitude():
    assert Statistics(-2.5, 0.2).reach == pytest.approx(3.1)
    assert Statistics(2.5, 0.2).reach == pytest.approx(3.1)


# Largest pick

@pytest.mark.parametrize("reverse", [False, True])
def test_largest_in_either_order(reverse):
    # A wide spread outweighs a larger mean here
    entries = [("narrow", Statistics(-2.5, 0.05)), ("wide", Statistics(0.5, 0.8))]
    if reverse:
        entries.reverse()
    label, largest = mirror_table.largest_of(entries)
    assert label == "wide"
    assert largest.reach == pytest.approx(2.9)


def test_largest_tie_takes_the_first():
    # Both reach 1.0 exactly, one by its mean and one by its sigma
    entries = [("first", Statistics(-0.25, 0.25)), ("second", Statistics(1.0, 0.0))]
    assert entries[0][1].reach == entries[1][1].reach
    assert mirror_table.largest_of(entries)[0] == "first"
    assert mirror_table.largest_of(list(reversed(entries)))[0] == "second"


def test_largest_of_nothing_fails():
    with pytest.raises(TableError):
        mirror_table.largest_of([])


# Values file

def test_every_row_reads(tmp_path):
    values = mirror_table.read_values(write_values(tmp_path / "values.csv"), ROWS)
    assert len(values.statistics) == 3 * len(ROWS) == 3 * 110
    assert values.samples == 40
    assert values.netlists == ("layout",)
    low, high = bounds("p3_copy2", "slow")
    assert values.statistics[("p3_copy2", "slow")].mean == pytest.approx((low + high) / 2)
    assert values.statistics[("p3_copy2", "slow")].sigma == pytest.approx((high - low) / 6)


def test_rows_name_every_copy():
    assert len(ROWS) == 110
    assert ROWS["p_copy10"] == ("mirror_p10", 10)
    assert ROWS["n_copy1"] == ("mirror_n10", 1)
    assert ROWS["p1_copy1"] == ("mirror_p1", 1)
    assert ROWS["n9_copy9"] == ("mirror_n9", 9)


@pytest.mark.parametrize("change,message", [
    ({("n4_copy3", "slow"): ["0.1"]}, "row n4_copy3 has 1 values at corner slow, not 2"),
    ({("n4_copy3", "slow"): ["0.1", "0.2", "0.3"]}, "row n4_copy3 has 3 values at corner slow, not 2"),
    ({("p_copy7", "fast"): []}, "row p_copy7 has no values at corner fast"),
    ({("p2_copy1", "typ"): ["-0.5", "0.4.1"]}, "reads '0.4.1', which is not a number"),
    ({("p2_copy1", "typ"): ["-0.5", "nan"]}, "reads nan, which is not a finite number"),
    ({("p2_copy1", "typ"): ["-0.5", ""]}, "reads '', which is not a number"),
], ids=["one value", "three values", "missing corner", "garbled", "nan", "empty"])
def test_bad_values_fail(tmp_path, change, message):
    path = write_values(tmp_path / "values.csv", change=change)
    with pytest.raises(TableError, match=re.escape(message)):
        mirror_table.read_values(path, ROWS)
    assert run_main(tmp_path, values=path) == 1
    assert not (tmp_path / "table.md").exists()


def test_missing_row_fails(tmp_path):
    change = {("n9_copy9", corner): [] for corner in CORNERS}
    path = write_values(tmp_path / "values.csv", change=change)
    with pytest.raises(TableError, match="holds no row n9_copy9"):
        mirror_table.read_values(path, ROWS)


@pytest.mark.parametrize("line,message", [
    ('p1_copy1,"typ, 3sigma of 40 samples",0.1,nA', "has 4 fields, not 5"),
    ('p1_copy1,"typ, mean of 40 samples",0.1,nA,layout', "not 'CORNER, 3sigma of N samples'"),
    ('p1_copy1,"ss_cold, 3sigma of 40 samples",0.1,nA,layout', "corner ss_cold, not one of typ, slow, fast"),
    ('p1_copy1,"typ, 3sigma of 40 samples",0.1,uA,layout', "is in 'uA', not nA"),
], ids=["short line", "other statistic", "other corner", "other unit"])
def test_garbled_line_fails(tmp_path, line, message):
    path = write_values(tmp_path / "values.csv", lines=[line])
    with pytest.raises(TableError, match=re.escape(message)):
        mirror_table.read_values(path, ROWS)


def test_mixed_sample_counts_fail(tmp_path):
    path = write_values(tmp_path / "values.csv")
    path.write_text(path.read_text().replace('p1_copy1,"typ, 3sigma of 40 samples"', 'p1_copy1,"typ, 3sigma of 3 samples"'))
    with pytest.raises(TableError, match="different sample counts, 3, 40"):
        mirror_table.read_values(path, ROWS)


def test_other_rows_are_not_read(tmp_path):
    # A garbled line of a row that is no mirror copy stays unread
    path = write_values(tmp_path / "values.csv", lines=['decision,typ,0.4.5,us,layout'])
    assert len(mirror_table.read_values(path, ROWS).statistics) == 330


@pytest.mark.parametrize("text", ["", "row,where,value,unit\n", "name,where,value,unit,netlist\n"])
def test_wrong_header_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(TableError, match="not the header"):
        mirror_table.read_values(path, ROWS)


def test_missing_values_file_fails(tmp_path, capsys):
    assert run_main(tmp_path, values=tmp_path / "none.csv") == 1
    error = capsys.readouterr().err
    print(error)
    assert "no values file" in error and "signoff run signoff/primitives.toml" in error


# Report

def test_version_reads(tmp_path):
    assert mirror_table.read_version(write_report(tmp_path / "report.json", "1.6c")) == "1.6c"


@pytest.mark.parametrize("text,message", [
    ('{"version": "1.6c"', "not a JSON report"),
    ('{"name": "primitives"}', "names no signoff version"),
    ('{"version": ""}', "names no signoff version"),
    ('["1.6c"]', "names no signoff version"),
], ids=["cut", "no version", "empty version", "list"])
def test_bad_report_fails(tmp_path, text, message):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        mirror_table.read_version(path)
    assert run_main(tmp_path, report=path) == 1


def test_missing_report_fails(tmp_path, capsys):
    assert run_main(tmp_path, report=tmp_path / "none.json") == 1
    assert "no report" in capsys.readouterr().err


# Document

def table_rows(text, section):
    """Return the cells of each table line under one heading"""
    part = text.split(f"## {section}\n")[1].split("\n## ")[0]
    return [[cell.strip() for cell in line.strip("|").split(" | ")] for line in part.splitlines()
            if line.startswith("| mirror_")]


def test_document_lists_every_copy(tmp_path):
    assert run_main(tmp_path) == 0
    text = (tmp_path / "table.md").read_text()
    print(text[:1500])

    # Expect the run named and no verdict
    assert "`make mirror-table`" in text and "`signoff run signoff/primitives.toml`" in text
    assert "signoff 1.6c" in text and "layout netlists" in text
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    assert f"commit {commit}" in text
    assert "Within limit" not in text and "3 nA" not in text

    # Expect a summary line a cell and a line a copy, in record order
    summary = table_rows(text, "Summary")
    copies = table_rows(text, "Copies")
    assert [row[0] for row in summary] == [record.name for record in RECORDS]
    assert len(copies) == 110
    assert copies[0][:3] == ["mirror_p1", "OUT1", "p1_copy1"]
    assert copies[-1][:3] == ["mirror_n10", "OUT10", "n_copy10"]
    low, high = bounds("p_copy4", "slow")
    line = next(row for row in copies if row[2] == "p_copy4")
    assert line[5] == f"{(low + high) / 2:+.3f}" and line[6] == f"{(high - low) / 6:.3f}"


def test_summary_takes_the_largest_copy_and_corner(tmp_path):
    # Copy 2 at slow reaches 2.9 by its spread, past copy 3's larger mean at fast
    change = {("p3_copy3", "fast"): ["-2.65", "-2.35"], ("p3_copy2", "slow"): ["-1.9", "2.9"]}
    assert run_main(tmp_path, values=write_values(tmp_path / "values.csv", change=change)) == 0
    line = next(row for row in table_rows((tmp_path / "table.md").read_text(), "Summary") if row[0] == "mirror_p3")
    assert line == ["mirror_p3", "3", "OUT2", "p3_copy2", "slow", "+0.500", "0.800", "2.900"]


def test_summary_tie_takes_the_first_copy(tmp_path):
    # Copies 1 and 2 of mirror_n2 both reach 2.375 at typ exactly, one by its mean and one by its spread
    change = {("n2_copy1", "typ"): ["1.625", "2.375"], ("n2_copy2", "typ"): ["-1.375", "2.375"]}
    first, second = (mirror_table.from_bounds(*map(float, change[key])) for key in change)
    assert first.reach == second.reach == 2.375 and first.mean != second.mean
    assert run_main(tmp_path, values=write_values(tmp_path / "values.csv", change=change)) == 0
    line = next(row for row in table_rows((tmp_path / "table.md").read_text(), "Summary") if row[0] == "mirror_n2")
    assert line[2:5] == ["OUT1", "n2_copy1", "typ"]
    assert line[7] == "2.375"


def test_script_runs_from_the_command_line(tmp_path):
    # Run the command line of make mirror-table on made-up values
    values = write_values(tmp_path / "values.csv")
    report = write_report(tmp_path / "report.json")
    done = subprocess.run([sys.executable, str(SCRIPT), "--values", str(values), "--report", str(report),
                           "--out", str(tmp_path / "doc" / "mirror_copies.md")], cwd=ROOT, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 0
    assert "reading 110 rows of 20 cells" in done.stderr
    assert (tmp_path / "doc" / "mirror_copies.md").read_text().startswith("# Mirror copy errors\n")


def test_script_fails_on_the_old_two_cell_values(tmp_path):
    # Values with only the specification's copy rows miss the rows of the smaller banks
    path = tmp_path / "values.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(mirror_table.HEADER)
        for row in [row for row in ROWS if "_copy" in row and row[1] == "_"]:
            for corner in CORNERS:
                for value in bounds(row, corner):
                    writer.writerow([row, f"{corner}, 3sigma of 40 samples", repr(value), "nA", "layout"])
    with pytest.raises(TableError, match="holds no row p1_copy1"):
        mirror_table.read_values(path, ROWS)
