"""ngspice helper tests"""

import pytest

from currentmode import spice

LIMITS = """
[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.2
temp = 125
res = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.2
temp = -40
"""


class OwnError(RuntimeError):
    """Error class of a calling script"""


# Corners

def test_locked_corners_read():
    corners = spice.read_corners()
    print(corners)
    assert [corner.name for corner in corners] == ["typ", "slow", "fast"]
    assert corners[1] == spice.Corner("slow", "ss", 1.2, 125.0)
    assert corners[2].label == "fast (ff, -40 C)"


def test_corners_keep_the_order_typ_slow_fast(tmp_path):
    path = tmp_path / "limits.toml"
    blocks = LIMITS.strip().split("\n\n")
    path.write_text("\n\n".join(reversed(blocks)) + "\n")
    assert [corner.name for corner in spice.read_corners(path)] == ["typ", "slow", "fast"]


def test_missing_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.replace('name = "slow"', 'name = "slow_hot"'))
    with pytest.raises(OwnError, match="holds no corner slow"):
        spice.read_corners(path, OwnError)


@pytest.mark.parametrize("old,new", [('temp = 125', 'temp = "hot"'), ('process = "ss"\n', '')], ids=["garbled", "missing"])
def test_bad_corner_entry_fails(tmp_path, old, new):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.replace(old, new))
    with pytest.raises(OwnError, match="corner slow has no usable process, vdd and temp"):
        spice.read_corners(path, OwnError)


@pytest.mark.parametrize("text", [None, "[[corner]\n"], ids=["missing file", "garbled file"])
def test_unreadable_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.read_corners(path)


def test_models_are_the_kit_corner_library():
    assert spice.MODELS.name == "cornerMOSlv.lib"
    assert spice.MODELS.is_file()


# Netlists

def test_ports_join_continuation_lines():
    text = "* mirror\n.SUBCKT mirror_p2 IN OUT1\n+ OUT2 VDD w=1u\nX1 OUT1 IN VDD VDD sg13_lv_pmos\n.ends\n"
    assert spice.subcircuit_ports(text, "mirror_p2") == ["IN", "OUT1", "OUT2", "VDD"]


def test_ports_of_the_named_cell_only():
    text = ".subckt mirror_p1 IN OUT1 VDD\n.ends\n.subckt mirror_p10 IN OUT1 OUT2 VDD\n.ends\n"
    assert spice.subcircuit_ports(text, "MIRROR_P10") == ["IN", "OUT1", "OUT2", "VDD"]
    assert spice.subcircuit_ports(text, "mirror_n1") is None
