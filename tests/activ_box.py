#!/usr/bin/env python3
import sys

import klayout.db as db

ACTIV = db.LayerInfo(1, 0)


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: activ_box.py GDS CELL X Y")
    path, name = sys.argv[1], sys.argv[2]
    x, y = float(sys.argv[3]), float(sys.argv[4])

    layout = db.Layout()
    layout.read(path)
    top = layout.cell(name)
    if top is None:
        sys.exit(f"activ_box: {path} has no cell {name}")
    layer = layout.find_layer(ACTIV)
    if layer is None:
        sys.exit(f"activ_box: {path} has no Activ")

    # a device instance sits with its own origin on the point that the cell script gives
    boxes = []
    for instance in top.each_inst():
        trans = instance.dcplx_trans
        if abs(trans.disp.x - x) < 1e-4 and abs(trans.disp.y - y) < 1e-4:
            boxes.append(instance.cell.dbbox_per_layer(layer).transformed(trans))
    if len(boxes) != 1:
        sys.exit(f"activ_box: {len(boxes)} instances at {x} {y} in {name}")
    print(f"{boxes[0].width():.3f} {boxes[0].height():.3f}")


if __name__ == "__main__":
    main()
