"""Upper metal wiring"""

import math
from typing import NamedTuple

import klayout.db as db

from currentmode import kit
from currentmode.layout.helpers import LayoutError, box, um

# Metal levels, 1 to 5 for Metal1 to Metal5 and 6 for TopMetal1
TOPMETAL1 = 6


class Metal(NamedTuple):
    """One metal level with its least width and area, nm and nm2"""

    name: str
    layer: tuple
    width: int
    area: int


class Via(NamedTuple):
    """The via from one metal level to the next, its width and the metal it needs around it, nm"""

    name: str
    layer: tuple
    width: int
    below: int
    above: int


class Plates(NamedTuple):
    """The two plates of a placed MIM capacitor in the drawing's coordinates"""

    bottom: db.Box   # Metal5
    top: db.Box      # TopMetal1


# Metal levels. Metal1 takes no wire here, so its width is left at zero, and TopMetal1 has no area rule.
METALS = {
    1: Metal("Metal1", kit.METAL1, 0, kit.METAL1_MIN_AREA),
    2: Metal("Metal2", kit.METAL2, kit.METAL2_WIDTH, kit.METAL2_WIDTH * kit.METAL2_MIN_LENGTH),
    3: Metal("Metal3", kit.METAL3, kit.METAL3_WIDTH, kit.METAL3_WIDTH * kit.METAL3_MIN_LENGTH),
    4: Metal("Metal4", kit.METAL4, kit.METAL4_WIDTH, kit.METAL4_MIN_AREA),
    5: Metal("Metal5", kit.METAL5, kit.METAL5_WIDTH, kit.METAL5_MIN_AREA),
    TOPMETAL1: Metal("TopMetal1", kit.TOPMETAL1, kit.TOPMETAL1_WIDTH, 0),
}

# Vias by the level below them. Every side of a stacked via counts as an endcap.
VIAS = {
    1: Via("Via1", kit.VIA1, kit.VIA, kit.VIA_ENDCAP, kit.VIA_ENDCAP),
    2: Via("Via2", kit.VIA2, kit.VIA, kit.VIA_ENDCAP, kit.VIA_ENDCAP),
    3: Via("Via3", kit.VIA3, kit.VIA3_WIDTH, kit.VIA3_ENDCAP, kit.VIA3_ENDCAP),
    4: Via("Via4", kit.VIA4, kit.VIA4_WIDTH, kit.VIA4_ENDCAP, kit.VIA4_ENDCAP),
    5: Via("TopVia1", kit.TOPVIA1, kit.TOPVIA1_WIDTH, kit.TOPVIA1_METAL5, kit.TOPVIA1_TOPMETAL1),
}

# Grid, nm. Pad sides and wire widths are whole multiples of twice the grid, so that
# a pad centred on the grid has its edges on it.
GRID = round(kit.GRID_UM / kit.DBU_UM)
PAD_STEP = 2 * GRID


def check_on_grid(drawing, what, *values):
    for value in values:
        if value % GRID:
            raise LayoutError(f"{drawing.name}: {what} {value} nm is off the {GRID} nm grid")


def pad_side(level, low, high):
    """Side of the square pad on one level of a stack from low to high, nm"""
    metal = METALS[level]
    needs = [metal.width]

    # Enclose the vias below and above
    if level > low:
        via = VIAS[level - 1]
        needs.append(via.width + 2 * via.above)
    if level < high:
        via = VIAS[level]
        needs.append(via.width + 2 * via.below)

    # Meet the least area, rounded up to the pad step
    needs.append(math.isqrt(metal.area - 1) + 1 if metal.area else 0)
    return -(-max(needs) // PAD_STEP) * PAD_STEP


def via_stack(drawing, x, y, low, high):
    """Draw vias and square landing pads from metal level low to high, centred at (x, y)

    Every pad meets its level's least width, its vias' endcap enclosure and
    its level's least area. Returns the pads as a dictionary by level.
    """
    if low not in METALS or high not in METALS or low >= high:
        raise LayoutError(f"{drawing.name}: no via stack from level {low} to level {high} "
                          f"(levels 1 to 5 are Metal1 to Metal5, {TOPMETAL1} is TopMetal1)")
    check_on_grid(drawing, "via stack centre", x, y)

    # Pads
    pads = {}
    for level in range(low, high + 1):
        half = pad_side(level, low, high) // 2
        pads[level] = box(x - half, y - half, x + half, y + half)
        drawing.shape(METALS[level].layer, pads[level])

    # Vias
    for level in range(low, high):
        via = VIAS[level]
        half = via.width // 2
        drawing.shape(via.layer, box(x - half, y - half, x + half, y + half))
    return pads


def wire(drawing, metal, points, width=None):
    """Draw a Manhattan path of boxes on one metal level, Metal2 to TopMetal1

    Each segment runs half the width past both of its points, so that the
    boxes of a bend overlap. The width defaults to the level's least width.
    Returns the boxes.
    """
    if metal not in METALS or metal < 2:
        raise LayoutError(f"{drawing.name}: no wire on level {metal} (levels 2 to 5 are Metal2 to Metal5, "
                          f"{TOPMETAL1} is TopMetal1)")
    least = METALS[metal].width
    width = least if width is None else width
    if width < least:
        raise LayoutError(f"{drawing.name}: a {METALS[metal].name} wire {width} nm wide is under the least "
                          f"width of {least} nm")
    if width % PAD_STEP:
        raise LayoutError(f"{drawing.name}: a wire width of {width} nm puts its edges off the grid; "
                          f"use a multiple of {PAD_STEP} nm")
    if len(points) < 2:
        raise LayoutError(f"{drawing.name}: a wire needs two points at least, not {len(points)}")
    for x, y in points:
        check_on_grid(drawing, "wire point", x, y)

    # Segments
    half = width // 2
    boxes = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if (x1 == x2) == (y1 == y2):
            raise LayoutError(f"{drawing.name}: the wire segment from ({x1}, {y1}) to ({x2}, {y2}) is "
                              "not horizontal or vertical")
        segment = box(x1, y1, x2, y2).enlarged(half, half)
        drawing.shape(METALS[metal].layer, segment)
        boxes.append(segment)
    return boxes


def mim_size(drawing, width_um, length_um):
    """Check a MIM's width and length against the MIM rules and return them in nm"""
    width, length = um(width_um), um(length_um)
    if abs(width_um * 1000 - width) > 1e-6 or abs(length_um * 1000 - length) > 1e-6:
        raise LayoutError(f"{drawing.name}: a MIM of {width_um} x {length_um} um is not in whole nm")
    check_on_grid(drawing, "MIM side", width, length)
    if min(width, length) < kit.MIM_WIDTH:
        raise LayoutError(f"{drawing.name}: a MIM of {width_um} x {length_um} um is under the least side of "
                          f"{kit.MIM_WIDTH / 1000} um")
    if not kit.MIM_MIN_AREA <= width * length <= kit.MIM_MAX_AREA:
        raise LayoutError(f"{drawing.name}: a MIM of {width_um} x {length_um} um is outside the area from "
                          f"{kit.MIM_MIN_AREA / 1e6} to {kit.MIM_MAX_AREA / 1e6} um2")
    return width, length


def place_mim(drawing, x, y, width_um, length_um):
    """Place the kit's MIM capacitor PCell with its MIM's lower left corner at (x, y)

    Returns its plates in the drawing's coordinates. The bottom plate on
    Metal5 reaches past the MIM on every side, so a stack from below can land
    on that rim. The top plate on TopMetal1 lies over the bottom plate, so it
    leaves on a TopMetal1 wire to a stack beyond the bottom plate, and that
    stack's TopMetal1 pad keeps its distance from the MIM (MIM.e).
    """
    width, length = mim_size(drawing, width_um, length_um)
    check_on_grid(drawing, "MIM corner", x, y)

    # PCell
    params = {"w": f"{width / 1000:.3f}u", "l": f"{length / 1000:.3f}u"}
    cell = drawing.layout.create_cell(kit.MIM_PCELL, kit.PCELL_LIBRARY, params)
    if cell is None:
        raise LayoutError(f"{drawing.name}: the kit's PCell library {kit.PCELL_LIBRARY} is not loaded "
                          "(set KLAYOUT_PATH to the kit's klayout folder)")

    # Compare the PCell's MIM and plates with what the rules make of them
    def found(layer):
        return cell.bbox_per_layer(drawing.layout.layer(*layer))

    mim = db.Box(0, 0, width, length)
    bottom, top = found(kit.METAL5), found(kit.TOPMETAL1)
    if found(kit.MIM) != mim:
        raise LayoutError(f"{drawing.name}: the {kit.MIM_PCELL} PCell W {params['w']} L {params['l']} draws its "
                          f"MIM at {found(kit.MIM)}, not at {mim}")
    if bottom != mim.enlarged(kit.MIM_METAL5, kit.MIM_METAL5):
        raise LayoutError(f"{drawing.name}: the {kit.MIM_PCELL} PCell draws its bottom plate at {bottom}, "
                          f"not {kit.MIM_METAL5} nm around its MIM {mim}")
    if top.empty() or not mim.contains(top.p1) or not mim.contains(top.p2):
        raise LayoutError(f"{drawing.name}: the {kit.MIM_PCELL} PCell draws its top plate at {top}, "
                          f"not inside its MIM {mim}")
    drawing.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
    return Plates(bottom.moved(x, y), top.moved(x, y))
