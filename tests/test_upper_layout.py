"""Upper metal layout tests"""

import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from currentmode import kit  # noqa: E402
from currentmode.layout import upper  # noqa: E402
from currentmode.layout.helpers import Drawing, LayoutError, box, write_gds  # noqa: E402

try:
    import pytest
    module_fixture = pytest.fixture(scope="module")
except ModuleNotFoundError:
    # KLayout's own Python runs this file only to draw the test cells, and has no pytest
    pytest = None

    def module_fixture(function):
        return function

# The kit's main deck and its maximal deck, which holds the area, endcap and most MIM rules.
# The density deck judges a finished chip, which a test cell is not, and runs here in neither test.
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit.KIT / "libs.tech" / "klayout"
DRC_FOLDER = KIT_KLAYOUT / "tech" / "drc"
MAIN_DECK = DRC_FOLDER / "ihp-sg13g2.drc"
MAXIMAL_DECK = DRC_FOLDER / "rule_decks" / "sg13g2_maximal.drc"
CELL = "upper_check"
FAULTY_CELL = "upper_faulty"

# MIM of the test cell, um
MIM_SIDE_UM = 14.0


# Test cells, drawn under KLayout with the kit's PCells loaded

def draw_test_cell():
    """A stack from Metal1 to TopMetal1, Metal4 and Metal5 wires with jogs, and a MIM taken down to Metal2"""
    drawing = Drawing(CELL)

    # Full stack with a Metal4 and a Metal5 wire leaving it
    upper.via_stack(drawing, -4000, 3000, 1, upper.TOPMETAL1)
    upper.wire(drawing, 4, [(-4000, 3000), (-4000, -3000), (-2000, -3000), (-2000, -4500)])
    upper.via_stack(drawing, -2000, -4500, 2, 4)
    upper.wire(drawing, 5, [(-4000, 3000), (-4000, 9000), (-2500, 9000), (-2500, 11000)])
    upper.via_stack(drawing, -2500, 11000, 4, 5)

    # MIM with its bottom plate taken down on the plate's rim
    plates = upper.place_mim(drawing, 0, 0, MIM_SIDE_UM, MIM_SIDE_UM)
    middle = (plates.bottom.bottom + plates.bottom.top) // 2
    rim_x = plates.bottom.left + kit.MIM_METAL5 // 2
    pads = upper.via_stack(drawing, rim_x, middle, 2, 5)
    drawing.pin(kit.METAL2_PIN, kit.METAL2_TEXT, "MINUS", pads[2])

    # Top plate out on TopMetal1 to a stack beyond the bottom plate and the MIM
    stack_half = upper.pad_side(upper.TOPMETAL1, 2, upper.TOPMETAL1) // 2
    stack_x = plates.bottom.right + kit.MIM_TOPMETAL1_SPACE + stack_half
    upper.wire(drawing, upper.TOPMETAL1, [(plates.top.center().x, middle), (stack_x, middle)])
    pads = upper.via_stack(drawing, stack_x, middle, 2, upper.TOPMETAL1)
    drawing.pin(kit.METAL2_PIN, kit.METAL2_TEXT, "PLUS", pads[2])
    return drawing


def draw_faulty_cell():
    """The test cell with one Metal4 box too narrow (M4.a) and too small (M4.d)"""
    drawing = draw_test_cell()
    drawing.name = FAULTY_CELL
    drawing.top.name = FAULTY_CELL
    drawing.shape(kit.METAL4, box(-8000, 0, -8000 + kit.METAL4_WIDTH - 10, 500))
    return drawing


def main():
    """Draw both test cells into the folder given as -rd out=FOLDER, or write none"""
    out = Path(globals().get("out", "."))
    try:
        drawings = [draw_test_cell(), draw_faulty_cell()]
    except LayoutError as error:
        print(f"upper: ERROR {error}", flush=True)
        return 1
    for drawing in drawings:
        path = write_gds(drawing.layout, out / f"{drawing.name}.gds")
        print(f"upper: wrote {path}", flush=True)
    return 0


# Runs of KLayout

def klayout_command():
    found = shutil.which("klayout")
    assert found, "klayout is not on the PATH, so the upper metal cells can be neither drawn nor checked"
    return found


def draw_cells(out, environment=None):
    """Draw both test cells under KLayout and return the finished process"""
    if environment is None:
        environment = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT))
    command = [klayout_command(), "-zz", "-r", str(Path(__file__).resolve()), "-rd", f"out={out}"]
    return subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT, timeout=300)


def run_drc(deck, gds, cell, folder):
    """Run one of the kit's DRC decks on a cell, single-threaded, and return its report and run time"""
    assert deck.is_file(), f"the kit's DRC deck {deck} is missing (PDK_ROOT {os.environ.get('PDK_ROOT')})"
    report = folder / f"{cell}_{deck.stem}.lyrdb"
    log = folder / f"{cell}_{deck.stem}.log"
    command = [klayout_command(), "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"topcell={cell}",
               "-rd", f"report={report}", "-rd", f"log={log}", "-rd", "run_mode=deep", "-rd", "threads=1"]
    print(f"running {deck.name} on {cell}", flush=True)
    started = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=1800)
    seconds = time.monotonic() - started
    print(f"{deck.name} on {cell}: exit {result.returncode} in {seconds:.1f} s", flush=True)
    assert result.returncode == 0, f"{deck.name} failed on {cell}:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}"
    assert "completed in" in result.stdout, f"{deck.name} stopped early on {cell}:\n{result.stdout[-3000:]}"
    assert report.is_file(), f"{deck.name} wrote no report for {cell}:\n{result.stdout[-3000:]}"
    return report, seconds, result.stdout


def read_report(path):
    """Count the items of a KLayout report database by rule, and list the rules it checked

    Raises ValueError for a file that is not such a database.
    """
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ValueError(f"{path}: not a report database ({error})") from None
    categories, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise ValueError(f"{path}: not a report database (no categories or items)")

    # Rules, and the items found under each
    rules = [name.text.strip("'") for name in categories.iter("name") if name.text]
    counts = {}
    for item in items.iter("item"):
        category = item.find("category")
        if category is None or not category.text:
            raise ValueError(f"{path}: an item without a rule")
        rule = category.text.strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    return rules, counts


# Drawn cells and their DRC runs

@module_fixture
def cells(tmp_path_factory):
    out = tmp_path_factory.mktemp("upper")
    print(f"drawing the upper metal test cells into {out}", flush=True)
    result = draw_cells(out)
    assert result.returncode == 0, result.stdout + result.stderr
    print(result.stdout, end="")
    return out


@module_fixture
def drc_main(cells):
    return run_drc(MAIN_DECK, cells / f"{CELL}.gds", CELL, cells)


@module_fixture
def drc_maximal(cells):
    return run_drc(MAXIMAL_DECK, cells / f"{CELL}.gds", CELL, cells)


def test_cell_has_every_upper_layer(cells):
    layout = db.Layout()
    layout.read(str(cells / f"{CELL}.gds"))
    top = layout.top_cell()
    missing = []
    for name in ("VIA1", "VIA2", "VIA3", "METAL4", "VIA4", "METAL5", "TOPVIA1", "TOPMETAL1", "MIM", "VMIM"):
        layer = layout.find_layer(*getattr(kit, name))
        if layer is None or top.bbox_per_layer(layer).empty():
            missing.append(name)
    print(f"top cell {top.name}, {top.bbox().width() / 1000:.2f} x {top.bbox().height() / 1000:.2f} um")
    assert top.name == CELL
    assert not missing, f"the test cell has nothing on {missing}"


def test_main_deck_finds_no_error(drc_main):
    report, seconds, _ = drc_main
    rules, counts = read_report(report)
    print(f"main deck: {len(rules)} rules in {seconds:.1f} s, errors {counts}")
    assert len(rules) > 100, f"the main deck reported only {len(rules)} rules, so it cannot have run whole"
    assert not counts, f"the main deck found errors in {CELL}: {counts}"


def test_maximal_deck_finds_no_error(drc_maximal):
    report, seconds, output = drc_maximal
    rules, counts = read_report(report)
    print(f"maximal deck: {len(rules)} rules in {seconds:.1f} s, errors {counts}")

    # Compare the report with the deck's own count
    total = re.search(r"Number of DRC errors for maximum rule set: (\d+)", output)
    assert total, "the maximal deck printed no error count"
    assert int(total.group(1)) == sum(counts.values())
    assert len(rules) > 100, f"the maximal deck reported only {len(rules)} rules, so it cannot have run whole"
    assert not counts, f"the maximal deck found errors in {CELL}: {counts}"


def test_decks_find_a_narrow_small_metal4(cells):
    # The faulty cell adds one Metal4 box 190 nm wide and 0.095 um2 large
    found = {}
    for deck in (MAIN_DECK, MAXIMAL_DECK):
        report, _, _ = run_drc(deck, cells / f"{FAULTY_CELL}.gds", FAULTY_CELL, cells)
        found[deck.stem] = read_report(report)[1]
    print(f"faulty cell errors: {found}")
    assert set(found[MAIN_DECK.stem]) == {"M4.a"}
    assert set(found[MAXIMAL_DECK.stem]) == {"M4.d"}


def test_drawing_without_klayout_path_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"}
    result = draw_cells(tmp_path, environment)
    print(result.stdout)
    assert result.returncode != 0
    assert "KLAYOUT_PATH" in result.stdout
    assert not list(tmp_path.glob("*.gds"))


def test_missing_deck_fails(tmp_path):
    deck = Path("/opt/pdk/nokit/libs.tech/klayout/tech/drc/nokit.drc")
    with pytest.raises(AssertionError, match="DRC deck .* is missing"):
        run_drc(deck, tmp_path / "none.gds", CELL, tmp_path)


def test_missing_klayout_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AssertionError, match="klayout is not on the PATH"):
        run_drc(MAIN_DECK, tmp_path / "none.gds", CELL, tmp_path)


# Report reading

REPORT_HEAD = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M4.a</name></category>
  <category><name>M4.d</name></category>
 </categories>
 <cells><cell><name>top</name></cell></cells>
 <items>
"""
REPORT_ITEM = " <item><category>'{}'</category><cell>top</cell></item>\n"


def write_report(path, rules):
    items = "".join(REPORT_ITEM.format(rule) for rule in rules)
    path.write_text(REPORT_HEAD + items + " </items>\n</report-database>\n")
    return path


def test_report_counts_items_by_rule(tmp_path):
    for rules in (["M4.a", "M4.d", "M4.d"], ["M4.d", "M4.a", "M4.d"]):
        checked, counts = read_report(write_report(tmp_path / "report.lyrdb", rules))
        print(f"{rules}: {counts}")
        assert checked == ["M4.a", "M4.d"]
        assert counts == {"M4.a": 1, "M4.d": 2}


def test_report_without_items_is_clean(tmp_path):
    assert read_report(write_report(tmp_path / "report.lyrdb", [])) == (["M4.a", "M4.d"], {})


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.lyrdb"
    path.write_text(REPORT_HEAD)
    with pytest.raises(ValueError, match="not a report database"):
        read_report(path)
    path.write_text("<report-database><categories/></report-database>")
    with pytest.raises(ValueError, match="no categories or items"):
        read_report(path)
    path.write_text(REPORT_HEAD + " <item><cell>top</cell></item>\n </items>\n</report-database>\n")
    with pytest.raises(ValueError, match="an item without a rule"):
        read_report(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_report(tmp_path / "none.lyrdb")


# Via stacks

def shapes(drawing, layer):
    return [shape.box for shape in drawing.top.shapes(drawing.layout.layer(*layer)).each()]


def test_full_stack_pads_and_vias():
    drawing = Drawing("stack")
    pads = upper.via_stack(drawing, 1000, -2000, 1, upper.TOPMETAL1)
    sides = {level: pad.width() for level, pad in pads.items()}
    print(f"pad sides by level: {sides}")
    assert sides == {1: 300, 2: 380, 3: 380, 4: 380, 5: 620, upper.TOPMETAL1: 1640}

    # Every pad is square, centred, on its own layer and meets its level's area
    for level, pad in pads.items():
        metal = upper.METALS[level]
        assert pad.width() == pad.height() and pad.center() == db.Point(1000, -2000)
        assert shapes(drawing, metal.layer) == [pad]
        assert pad.area() >= metal.area

    # Every via sits inside both of its pads with the endcap around it
    for level, via in upper.VIAS.items():
        drawn = shapes(drawing, via.layer)
        assert len(drawn) == 1 and drawn[0].width() == drawn[0].height() == via.width
        assert drawn[0].enlarged(via.below, via.below).inside(pads[level])
        assert drawn[0].enlarged(via.above, via.above).inside(pads[level + 1])


def test_pads_are_the_least_that_meet_the_area():
    # One step less on a Metal2 or Metal1 pad falls under the area rule
    for level in (1, 2, 4):
        side = upper.pad_side(level, 1, 5)
        step = side - upper.PAD_STEP
        print(f"level {level}: {side} nm meets {upper.METALS[level].area} nm2, {step} nm gives {step * step}")
        assert side * side >= upper.METALS[level].area > step * step


def test_metal5_pad_grows_only_under_a_topvia1():
    assert upper.pad_side(5, 2, 5) == 380
    assert upper.pad_side(5, 2, upper.TOPMETAL1) == 620
    assert upper.pad_side(5, 5, upper.TOPMETAL1) == 620


def test_stack_from_metal2_draws_no_metal1():
    drawing = Drawing("stack")
    pads = upper.via_stack(drawing, 0, 0, 2, 4)
    assert sorted(pads) == [2, 3, 4]
    assert not shapes(drawing, kit.METAL1) and not shapes(drawing, kit.VIA1) and not shapes(drawing, kit.VIA4)


def test_bad_stacks_fail():
    drawing = Drawing("stack")
    for low, high in ((3, 3), (4, 2), (0, 2), (2, 7)):
        with pytest.raises(LayoutError, match="no via stack"):
            upper.via_stack(drawing, 0, 0, low, high)
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        upper.via_stack(drawing, 1002, 0, 2, 3)
    assert drawing.top.bbox().empty()


# Wires

def test_wire_with_a_jog():
    drawing = Drawing("wire")
    boxes = upper.wire(drawing, 4, [(0, 0), (2000, 0), (2000, 1000), (4000, 1000)])
    print(f"boxes: {boxes}")
    assert boxes == [db.Box(-100, -100, 2100, 100), db.Box(1900, -100, 2100, 1100), db.Box(1900, 900, 4100, 1100)]

    # The boxes merge into one polygon with the jog's corners filled
    merged = db.Region(shapes(drawing, kit.METAL4)).merged()
    assert merged.count() == 1 and merged.area() == 2200 * 200 + 800 * 200 + 2200 * 200


def test_wire_widths_at_the_limit():
    drawing = Drawing("wire")
    for metal, least in ((2, 200), (5, 200), (upper.TOPMETAL1, 1640)):
        assert upper.wire(drawing, metal, [(0, 0), (0, 5000)], least)[0].width() == least
        with pytest.raises(LayoutError, match="under the least width"):
            upper.wire(drawing, metal, [(0, 0), (0, 5000)], least - upper.PAD_STEP)
    assert upper.wire(drawing, upper.TOPMETAL1, [(0, 0), (5000, 0)])[0].height() == kit.TOPMETAL1_WIDTH


def test_bad_wires_fail():
    drawing = Drawing("wire")
    cases = [(1, [(0, 0), (0, 1000)], None, "no wire on level 1"),
             (7, [(0, 0), (0, 1000)], None, "no wire on level 7"),
             (3, [(0, 0), (1000, 1000)], None, "not horizontal or vertical"),
             (3, [(0, 0), (0, 0)], None, "not horizontal or vertical"),
             (3, [(0, 0)], None, "two points at least"),
             (3, [(0, 0), (0, 1003)], None, "off the 5 nm grid"),
             (3, [(0, 0), (0, 1000)], 205, "edges off the grid")]
    for metal, points, width, message in cases:
        with pytest.raises(LayoutError, match=message):
            upper.wire(drawing, metal, points, width)


# MIM sizes

def test_mim_sizes_at_the_limits():
    drawing = Drawing("mim")
    assert upper.mim_size(drawing, 1.14, 2.0) == (1140, 2000)
    assert upper.mim_size(drawing, 1.14, 1.145) == (1140, 1145)
    assert upper.mim_size(drawing, 75.0, 75.0) == (75000, 75000)
    cases = [(1.135, 2.0, "under the least side"), (2.0, 1.135, "under the least side"),
             (1.14, 1.14, "outside the area"), (75.005, 75.0, "outside the area"), (75.0, 75.005, "outside the area"),
             (14.002, 14.0, "off the 5 nm grid"), (14.0, 14.0005, "not in whole nm")]
    for width, length, message in cases:
        with pytest.raises(LayoutError, match=message):
            upper.mim_size(drawing, width, length)


def test_mim_plates_reach_their_pins(cells):
    # Extract the wiring from Metal2 to TopMetal1, and leave the Vmim out, which joins no metal
    layout = db.Layout()
    layout.read(str(cells / f"{CELL}.gds"))
    top = layout.top_cell()
    mim = top.bbox_per_layer(layout.find_layer(*kit.MIM))
    print(f"MIM {mim}")
    assert mim == db.Box(0, 0, 14000, 14000)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = ("METAL2", "VIA2", "METAL3", "VIA3", "METAL4", "VIA4", "METAL5", "TOPVIA1", "TOPMETAL1")
    chain = {name: l2n.make_layer(layout.layer(*getattr(kit, name)), name.lower()) for name in names}
    for conductor in chain.values():
        l2n.connect(conductor)
    for lower, higher in zip(names, names[1:]):
        l2n.connect(chain[lower], chain[higher])
    l2n.connect(chain["METAL2"], l2n.make_text_layer(layout.layer(*kit.METAL2_TEXT), "metal2_text"))
    l2n.extract_netlist()

    # Probe the bottom plate at a corner of its rim and the top plate at its middle, in um
    bottom = l2n.probe_net(chain["METAL5"], db.DPoint(-0.3, -0.3))
    plate = l2n.probe_net(chain["TOPMETAL1"], db.DPoint(MIM_SIDE_UM / 2, MIM_SIDE_UM / 2))
    assert bottom is not None and plate is not None, "a probe found no plate"
    print(f"bottom plate on {bottom.expanded_name()}, top plate on {plate.expanded_name()}")
    assert bottom.expanded_name() == "MINUS"
    assert plate.expanded_name() == "PLUS"


if __name__ == "__main__":
    sys.exit(main())
