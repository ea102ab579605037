"""Guard ring fault words"""

import tomllib
from pathlib import Path

from test_guardring import run_check, write_layout

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATION = ROOT / "signoff" / "primitives.toml"
FAULT = "no_guard_ring_mirror"


def fault_words():
    """Return what the fault's command must print, from the sign-off configuration"""
    with open(CONFIGURATION, "rb") as handle:
        faults = [entry for entry in tomllib.load(handle).get("fault", []) if entry.get("name") == FAULT]
    assert len(faults) == 1, f"{CONFIGURATION} holds {len(faults)} faults named {FAULT}"
    return faults[0]["says"]


def test_words_name_a_cell_and_the_ring_finding():
    words = fault_words()
    print(f"{FAULT} says: {words}")
    assert words.startswith("guardring FAIL mirror_p1: ")
    assert "ring" in words.split(": ", 1)[1]


def test_run_without_a_file_does_not_print_the_words():
    code, output = run_check()
    assert code != 0, output
    assert fault_words() not in output


def test_missing_file_does_not_print_the_words(tmp_path):
    code, output = run_check(tmp_path / "mirror_p1.gds")
    assert code != 0, output
    assert "no such file" in output
    assert fault_words() not in output


def test_ring_closed_or_opened_elsewhere_does_not_print_the_words(tmp_path):
    clean = write_layout(tmp_path / "mirror_p1.gds", "PMOS", "ntap")
    code, output = run_check(clean)
    assert code == 0, output
    assert fault_words() not in output


def test_mirror_without_its_ring_prints_the_words(tmp_path):
    bare = write_layout(tmp_path / "mirror_p1.gds", "PMOS", "ntap", bars=())
    code, output = run_check(bare)
    assert code != 0, output
    assert fault_words() in output
