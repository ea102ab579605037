"""Layout command"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(globals().get("__file__", "currentmode/layout/__main__.py")).resolve().parents[2]))

from currentmode import kit  # noqa: E402
from currentmode import records as cellrecords  # noqa: E402
from currentmode.layout.helpers import LayoutError, pcell_library_loaded, write_gds  # noqa: E402
from currentmode.layout.comparator import ComparatorLayout  # noqa: E402
from currentmode.layout.gates import GateLayout  # noqa: E402
from currentmode.layout.mirror import MirrorLayout  # noqa: E402
from currentmode.layout.pair import PairLayout  # noqa: E402
from currentmode.layout.switch import SwitchLayout  # noqa: E402

# One drawing class a cell family, each planned on construction
FAMILIES = {cellrecords.Mirror: MirrorLayout, cellrecords.Pair: PairLayout, cellrecords.Switch: SwitchLayout,
            cellrecords.Gate: GateLayout, cellrecords.Comparator: ComparatorLayout, cellrecords.Replica: ComparatorLayout}


# KLayout passes the options as variables, -rd out=FOLDER (default build/gds),
# -rd cell=NAME[,NAME] for some cells only and -rd records=FILE for a JSON
# records file in place of the library's records.
def main():
    started = time.monotonic()
    out_folder = Path(globals().get("out", "build/gds"))
    chosen = globals().get("cell")
    records_file = globals().get("records")

    # Records
    try:
        chosen_records = cellrecords.load_records(records_file) if records_file else cellrecords.library_records()
    except (OSError, ValueError, TypeError) as error:
        print(f"layout: ERROR {error}", flush=True)
        return 1
    if chosen:
        names = set(chosen.split(","))
        chosen_records = [record for record in chosen_records if record.name in names]
        if not chosen_records:
            print(f"layout: ERROR no record named {chosen}", flush=True)
            return 1

    # Check and plan every record before anything is written
    drawings = {}
    try:
        for record in chosen_records:
            try:
                cellrecords.validate(record)
            except TypeError as error:
                raise cellrecords.RecordError(record.name, f"unreadable values ({error})") from None
            drawings[record.name] = FAMILIES[type(record)](record)
    except (cellrecords.RecordError, LayoutError) as error:
        print(f"layout: ERROR {error}", flush=True)
        return 1

    # Stop before writing when the kit's PCells are not loaded
    if not pcell_library_loaded():
        print(f"layout: ERROR the kit's PCell library {kit.PCELL_LIBRARY} is not loaded; set KLAYOUT_PATH to "
              f"$PDK_ROOT/{kit.KIT}/libs.tech/klayout", flush=True)
        return 1

    # Cells
    out_folder.mkdir(parents=True, exist_ok=True)
    for record in chosen_records:
        drawing = drawings[record.name]
        path = write_gds(drawing.draw(), out_folder / f"{record.name}.gds")
        print(f"layout: wrote {path}, {drawing.summary()}", flush=True)
    print(f"layout: wrote {len(chosen_records)} layouts in {time.monotonic() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
