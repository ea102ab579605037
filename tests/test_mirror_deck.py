"""Mirror deck and rows tests"""

import shutil
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mirror_deck  # noqa: E402
from currentmode import spice  # noqa: E402
from mirror_deck import DeckError  # noqa: E402

RECORDS = mirror_deck.mirror_records()
CONFIGURATION = ROOT / "signoff" / "primitives.toml"


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def judged_rows():
    """Return every row of the sign-off configuration and of the files it includes"""
    configuration = load(CONFIGURATION)
    include = configuration["include"]
    paths = [include] if isinstance(include, str) else include
    rows = [row for path in paths for row in load(ROOT / path).get("spec", [])]
    return rows + configuration.get("spec", [])


def printed_figures(text):
    """Return the names that the deck's control section prints, in order"""
    inside, names = False, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".control":
            inside = True
        elif words and words[0] == ".endc":
            inside = False
        elif inside and words and words[0] == "print":
            names += words[1:]
    return names


# Committed files

def test_committed_deck_is_the_generated_one():
    assert mirror_deck.DECK.read_text() == mirror_deck.deck_text(RECORDS)


def test_committed_rows_are_the_generated_ones():
    assert mirror_deck.ROWS.read_text() == mirror_deck.rows_text(RECORDS, mirror_deck.locked_limits())


def test_command_writes_both_files(tmp_path, capsys):
    deck, rows = tmp_path / "mirror_mc.sp", tmp_path / "mirror_copies.toml"
    assert mirror_deck.main(["--deck", str(deck), "--rows", str(rows)]) == 0
    print(capsys.readouterr().out)
    assert deck.read_text() == mirror_deck.DECK.read_text()
    assert rows.read_text() == mirror_deck.ROWS.read_text()


def test_configuration_includes_the_rows():
    include = load(CONFIGURATION)["include"]
    assert include == ["signoff/primitives.limits.toml", "signoff/mirror_copies.toml"]


def test_deck_says_how_it_is_written():
    lines = mirror_deck.DECK.read_text().splitlines()
    print("\n".join(lines[:3]))
    assert lines[0] == "Mirror copy errors at 25 nA"
    assert lines[1].startswith("* Written by .venv/bin/python benches/mirror_deck.py")
    assert "not to be edited" in lines[1]


# Judged figures

def test_every_copy_has_one_judged_figure():
    rows = judged_rows()
    for record in RECORDS:
        for copy in mirror_deck.copies_of(record):
            figure = f"mirror_mc.{mirror_deck.figure_name(record, copy)}"
            judging = [row["name"] for row in rows if row.get("figure") == figure]
            assert judging == [mirror_deck.row_name(record, copy)], f"{record.name} OUT{copy}: {figure} is judged by {judging}"


def test_every_printed_figure_is_judged_and_every_judged_one_printed():
    printed = printed_figures(mirror_deck.DECK.read_text())
    judged = [row["figure"].split(".", 1)[1] for row in judged_rows() if row.get("figure", "").startswith("mirror_mc.")]
    print(f"{len(printed)} printed, {len(judged)} judged")
    assert len(printed) == len(set(printed)) == sum(record.copies for record in RECORDS) == 110
    assert sorted(printed) == sorted(judged)


def test_locked_names_stay_on_the_10_copy_banks():
    by_name = {record.name: record for record in RECORDS}
    assert mirror_deck.figure_name(by_name["mirror_p10"], 4) == "p_copy4_na"
    assert mirror_deck.figure_name(by_name["mirror_n10"], 10) == "n_copy10_na"
    assert mirror_deck.figure_name(by_name["mirror_p9"], 9) == "p9_copy9_na"
    assert mirror_deck.figure_name(by_name["mirror_n1"], 1) == "n1_copy1_na"


def test_project_rows_hold_the_locked_limits():
    locked = {row["name"]: row for row in load(mirror_deck.LIMITS_FILE)["spec"]}
    project = load(mirror_deck.ROWS)["spec"]
    assert len(project) == 90
    for row in project:
        polarity = row["name"][0]
        for key in mirror_deck.LIMIT_KEYS:
            assert row[key] == locked[f"{polarity}_copy1"][key], f"{row['name']} {key}"
    assert project[0]["min"] == -3.0 and project[0]["max"] == 3.0 and project[0]["statistic"] == "3sigma"


# Generator inputs

def write_limits(path, text):
    path.write_text(text)
    return path


def test_limits_without_a_copy_row_fail(tmp_path):
    path = write_limits(tmp_path / "limits.toml", '[[spec]]\nname = "p_copy1"\nmin = -3.0\nmax = 3.0\nunit = "nA"\n'
                        'samples = 40\nstatistic = "3sigma"\ncorners = ["typ"]\n')
    with pytest.raises(DeckError, match="holds no row n_copy1"):
        mirror_deck.locked_limits(path)


def test_limits_row_without_a_key_fails(tmp_path):
    rows = "".join(f'[[spec]]\nname = "{polarity}_copy1"\nmin = -3.0\nmax = 3.0\nunit = "nA"\nstatistic = "3sigma"\n'
                   'corners = ["typ"]\n' for polarity in "pn")
    with pytest.raises(DeckError, match="row p_copy1 has no samples"):
        mirror_deck.locked_limits(write_limits(tmp_path / "limits.toml", rows))


@pytest.mark.parametrize("text", [None, "[[spec]\n"], ids=["missing", "garbled"])
def test_unreadable_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DeckError, match="cannot read"):
        mirror_deck.locked_limits(path)


def test_cell_with_other_ports_fails():
    # A gate line adds the pin G, which the bench does not drive
    with_gate_line = replace(RECORDS[9], gate_line=True)
    with pytest.raises(DeckError, match="has ports IN G OUT1"):
        mirror_deck.deck_text([with_gate_line])


# ngspice run

def write_netlists(folder):
    """Write plain netlists of every mirror cell with the records' ports and sizes"""
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for record in RECORDS:
        lines = [f".subckt {record.name} {' '.join(record.ports)}"]
        for device in record.devices:
            size = record.size(device)

            # Write each parallel chain of series units with its own inner nodes
            for chain in range(size.parallel):
                nodes = [device] + [f"{device}_{chain}_{unit}" for unit in range(1, size.series)] + [record.supply]
                for unit in range(size.series):
                    lines.append(f"X{device}_{chain}_{unit} {nodes[unit]} IN {nodes[unit + 1]} {record.supply} "
                                 f"{record.model} w={size.unit_width_um}u l={size.unit_length_um}u ng=1")
        lines.append(".ends")
        path = folder / f"{record.name}.spice"
        path.write_text("\n".join(lines) + "\n")
        paths.append(path)
    return paths


def test_deck_runs_every_cell(tmp_path):
    # Run the deck at the typical corner without mismatch, on netlists drawn from the records
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    text = mirror_deck.deck_text(RECORDS).splitlines()
    header = [text[0], f".lib {spice.MODELS} mos_tt"] + [f".include {path}" for path in write_netlists(tmp_path / "spice")]
    figures = printed_figures("\n".join(text))
    print(f"running {len(figures)} figures of {len(RECORDS)} cells")
    values = spice.run_deck(tmp_path / "run", "\n".join(header + text[1:]) + "\n", figures)

    # Without mismatch each copy carries the reference but for its drain voltage, and never the wrong way
    print({name: round(value, 4) for name, value in list(values.items())[:4]})
    assert len(values) == 110
    assert all(abs(value) < 1.0 for value in values.values())
