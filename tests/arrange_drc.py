#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

ROW = 3.78
HEIGHT = 7.56
GAP = 30.0
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_decap_4"]
FILL = "sg13g2_fill_1"
BOUNDARY = db.LayerInfo(189, 4)


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("arrange_drc: PDK_ROOT is not set")
    return Path(root, "ihp-sg13g2", *parts)


def top_cell(layout, path):
    tops = list(layout.top_cells())
    if len(tops) == 1:
        return tops[0]
    named = [cell for cell in tops if cell.name == path.stem]
    if len(named) != 1:
        sys.exit(f"arrange_drc: {path} has no single top cell")
    return named[0]


class Library:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cells = {}
        self.widths = {}

    def add(self, source, name, path):
        if source.cell(name) is None:
            sys.exit(f"arrange_drc: {path} has no cell {name}")
        if name in self.cells:
            sys.exit(f"arrange_drc: cell {name} is given twice")
        target = self.layout.create_cell(name)
        target.copy_tree(source.cell(name))
        boundary = self.layout.find_layer(BOUNDARY)
        if boundary is None or target.bbox_per_layer(boundary).empty():
            sys.exit(f"arrange_drc: {name} has no prBoundary (189/4)")
        box = target.dbbox_per_layer(boundary)
        if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
            sys.exit(f"arrange_drc: {name} boundary does not start at the origin")
        self.cells[name] = target
        self.widths[name] = box.width()
        return box


def transform(orientation, x, y, width, height):
    if orientation == "R0":
        return db.DCplxTrans(1, 0, False, x, y)
    if orientation == "MY":
        return db.DCplxTrans(1, 180, True, x + width, y)
    if orientation == "MX":
        return db.DCplxTrans(1, 0, True, x, y + height)
    if orientation == "R180":
        return db.DCplxTrans(1, 180, False, x + width, y + height)
    raise ValueError(orientation)


def kit_row(library, glean, orientation, neighbour):
    width = library.widths[glean]
    side = library.widths[neighbour]
    fill = library.widths[FILL]
    places = [(glean, orientation, 0.0, 0.0, HEIGHT)]

    # neighbours in the shared pair of rows
    for x in (-side, width):
        places.append((neighbour, "R0", x, 0.0, ROW))
        places.append((neighbour, "MX", x, ROW, ROW))

    # full rows below and above across the vss rails
    for orientation_row, y in (("MX", -ROW), ("R0", HEIGHT)):
        x = -side
        end = width + side
        while x + side <= end + 1e-6:
            places.append((neighbour, orientation_row, x, y, ROW))
            x += side
        while x + fill <= end + 1e-6:
            places.append((FILL, orientation_row, x, y, ROW))
            x += fill
    return places


def arrangements(library, glean_cells, kit_cells):
    result = []
    for cell in glean_cells:
        result.append((f"{cell} alone", [(cell, "R0", 0.0, 0.0, HEIGHT)]))

    for left in glean_cells:
        for right in glean_cells:
            for left_orientation in ("R0", "MY"):
                for right_orientation in ("R0", "MY", "MX", "R180"):
                    name = f"{left} {left_orientation} beside {right} {right_orientation}"
                    result.append((name, [
                        (left, left_orientation, 0.0, 0.0, HEIGHT),
                        (right, right_orientation, library.widths[left], 0.0, HEIGHT),
                    ]))

    for cell in glean_cells:
        for orientation in ("R0", "MY", "MX", "R180"):
            for neighbour in kit_cells:
                name = f"{cell} {orientation} in kit rows with {neighbour}"
                result.append((name, kit_row(library, cell, orientation, neighbour)))

    for lower in glean_cells:
        for upper in glean_cells:
            for orientation in ("MX", "R0", "MY", "R180"):
                name = f"{lower} R0 under {upper} {orientation}"
                result.append((name, [
                    (lower, "R0", 0.0, 0.0, HEIGHT),
                    (upper, orientation, 0.0, HEIGHT, HEIGHT),
                ]))
    return result


def build(library, plan, path):
    layout = library.layout
    top = layout.create_cell("arrangements")
    regions = []
    y = 0.0
    for index, (name, places) in enumerate(plan):
        holder = layout.create_cell(f"arrangement_{index}")
        for cell, orientation, x0, y0, height in places:
            trans = transform(orientation, x0, y0, library.widths[cell], height)
            holder.insert(db.DCellInstArray(library.cells[cell].cell_index(), trans))
        box = holder.dbbox()
        offset = db.DVector(-box.left, y - box.bottom)
        top.insert(db.DCellInstArray(holder.cell_index(), db.DCplxTrans(offset)))
        regions.append((name, box.moved(offset).enlarged(db.DVector(GAP / 3, GAP / 3))))
        y += box.height() + GAP
    layout.write(str(path))
    return regions


def run_drc(gds, run_dir):
    deck = kit_path("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    command = [
        sys.executable, str(deck),
        f"--path={gds}",
        "--topcell=arrangements",
        f"--run_dir={run_dir}",
        "--run_mode=flat",
        "--no_density",
        "--density_thr=2",
    ]
    # flat mode keeps every marker in top-cell coordinates, so each can be given to its arrangement;
    # --density_thr sets the thread count of every deck, not only of the density deck
    stem = f"{gds.stem}_arrangements"
    for stale in run_dir.glob(f"{stem}_*"):
        stale.unlink()

    print("drc:", " ".join(command), flush=True)
    completed = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run_dir / "run_drc.out").write_text(completed.stdout)

    # a broken partial report is skipped when the kit merges them, so each deck's log must show it finished
    checks = [
        (run_dir / f"{stem}_main.log", "completed in"),
        (run_dir / f"{stem}_main.log", "Executing rule NW.b1"),
        (run_dir / f"{stem}_sg13g2_maximal.log", "completed in"),
    ]
    for log, text in checks:
        if not log.is_file() or text not in log.read_text(errors="replace"):
            sys.exit(f"arrange_drc: DRC did not run through ({log.name} lacks '{text}'); see {run_dir}")

    report = run_dir / f"{stem}_full.lyrdb"
    if not report.is_file():
        sys.exit(f"arrange_drc: no DRC report in {run_dir}")
    return completed.returncode, report


def marker_centre(item):
    box = db.DBox()
    for value in item.each_value():
        if value.is_polygon():
            box += value.polygon().bbox()
        elif value.is_box():
            box += value.box()
        elif value.is_edge():
            box += value.edge().bbox()
        elif value.is_edge_pair():
            box += value.edge_pair().bbox()
        elif value.is_path():
            box += value.path().bbox()
    return None if box.empty() else box.center()


def count(report, regions):
    database = rdb.ReportDatabase("")
    try:
        database.load(str(report))
    except Exception as error:
        sys.exit(f"arrange_drc: cannot read {report}: {error}")

    counts = {name: {} for name, _ in regions}
    stray = {}
    top_ids = {cell.rdb_id() for cell in database.each_cell() if cell.name() == "arrangements"}
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        centre = marker_centre(item)
        owner = None
        if centre is not None and item.cell_id() in top_ids:
            for name, box in regions:
                if box.contains(centre):
                    owner = name
                    break
        bucket = counts[owner] if owner else stray
        bucket[rule] = bucket.get(rule, 0) + 1
    return counts, stray


def main():
    parser = argparse.ArgumentParser(description="Kit DRC of GLEAN cells beside, among and stacked on cells.")
    parser.add_argument("gds", nargs="+", type=Path, help="GDS file of a GLEAN cell")
    parser.add_argument("--kit-gds", type=Path,
                        default=kit_path("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"))
    parser.add_argument("--kit-cells", nargs="+", default=KIT_CELLS)
    parser.add_argument("--run-dir", type=Path)
    args = parser.parse_args()

    library = Library()
    glean_cells = []
    for path in args.gds:
        source = db.Layout()
        source.read(str(path))
        name = top_cell(source, path).name
        box = library.add(source, name, path)
        if abs(box.height() - HEIGHT) > 1e-6:
            sys.exit(f"arrange_drc: {name} is {box.height()} um high, not {HEIGHT}")
        glean_cells.append(name)

    kit = db.Layout()
    kit.read(str(args.kit_gds))
    for name in dict.fromkeys(args.kit_cells + [FILL]):
        library.add(kit, name, args.kit_gds)

    run_dir = args.run_dir or Path(tempfile.mkdtemp(prefix="arrange_drc_"))
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = run_dir / "arrangements.gds"
    regions = build(library, arrangements(library, glean_cells, args.kit_cells), gds)
    returncode, report = run_drc(gds, run_dir)
    counts, stray = count(report, regions)

    failed = 0
    for name, _ in regions:
        rules = counts[name]
        total = sum(rules.values())
        detail = "  " + ", ".join(f"{rule} {n}" for rule, n in sorted(rules.items())) if rules else ""
        print(f"{total:5d}  {name}{detail}")
        failed += total > 0
    passed = len(regions) - failed
    if stray:
        print("markers outside every arrangement: " + ", ".join(f"{r} {n}" for r, n in sorted(stray.items())))
        failed += 1
    if returncode != 0 and not failed:
        print(f"run_drc.py exited {returncode} with a clean report; see {run_dir}")
        failed += 1

    print(f"report: {report}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
