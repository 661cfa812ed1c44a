"""Put the 81/4 standard-cell marker over the 235/4 outline of a cell GDS."""
import sys

import klayout.db as db


def mark(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    outline = layout.find_layer(235, 4)
    if outline is None or top.shapes(outline).is_empty():
        raise SystemExit(f"stdcell_marker: {path} has no 235/4 outline")
    box = top.bbox_per_layer(outline)

    # Magic writes 81/4 only for cells with standard-cell devices, so a
    # tap or filler would lack it. Replace whatever is there by one box.
    marker = layout.layer(81, 4)
    top.shapes(marker).clear()
    top.shapes(marker).insert(box)
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: stdcell_marker.py CELL.gds ...")
    for path in sys.argv[1:]:
        mark(path)
