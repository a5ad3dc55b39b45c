import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from kapri.pcells import rules, template

TOP = "kapri_abut"
KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
RUN_DRC = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
DEFAULT_CELLS = "kapri_c2_1,kapri_mc2_1,kapri_isinv_1"
DEFAULT_KIT_CELLS = "sg13g2_nand2_1,sg13g2_dfrbpq_1,sg13g2_fill_1"

ROW_HEIGHT = template.MIDDLE
GAP = 5000                 # between groups, far beyond any spacing rule
SHOWN_LOCATIONS = 3

# A report that lacks these rules comes from a run that did not finish.
EXPECTED_RULES = ("Act.b", "M1.b")

ORIENTATIONS = {"R0": db.Trans.R0, "MY": db.Trans.M90, "MX": db.Trans.M0, "R180": db.Trans.R180}
LOWER_ORIENTATIONS = ("R0", "MY")
UPPER_ORIENTATIONS = ("MX", "R180")


class AbutError(Exception):
    pass


@dataclass
class Group:
    cell: str
    orientation: str
    kit: str
    lower: str             # kit cell orientation in the lower row
    upper: str             # and in the upper row
    box: db.Box            # the whole group with half a gap around it
    centre: int            # x of our cell's centre

    def describe(self, x):
        side = "left" if x < self.centre else "right"
        return f"{self.cell} {self.orientation} | {self.kit} {self.lower}/{self.upper} | {side}"


# READING CELLS

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise AbutError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AbutError(f"{path} cannot be read: {str(error).split(' in Layout.read')[0]}") from None
    return layout


def find_cell(layout, name, path, top=False):
    if not layout.has_cell(name):
        raise AbutError(f"{path} has no cell {name}")
    cell = layout.cell(name)
    if top:
        tops = [each.name for each in layout.top_cells()]
        if tops != [name]:
            raise AbutError(f"{path} must hold the single top cell {name}, it holds {', '.join(tops) or 'none'}")
    return cell


def boundary(layout, cell, height):
    shapes = db.Region(cell.begin_shapes_rec(layout.layer(*rules.PR_BOUNDARY)))
    if shapes.is_empty():
        raise AbutError(f"cell {cell.name} has no prBoundary on {rules.PR_BOUNDARY[0]}/{rules.PR_BOUNDARY[1]}")
    box = shapes.bbox().to_dtype(layout.dbu).to_itype(rules.DBU)
    if box.height() != height:
        raise AbutError(f"cell {cell.name} is {box.height() / 1000:g} um high, expected {height / 1000:g} um")
    return box


# BUILDING THE ARRAY

def placement(box, orientation, x, y):
    """Transformation that puts the boundary box in the given orientation with its lower left at x, y."""
    turned = orientation * box
    return db.Trans(db.Vector(x - turned.left, y - turned.bottom)) * orientation


def build_array(cells, kit_cells, path):
    """cells and kit_cells map a name to (layout, cell). Returns the groups."""
    array = db.Layout()
    array.dbu = rules.DBU
    top = array.create_cell(TOP)

    copies = {}
    for name, (layout, cell) in {**kit_cells, **cells}.items():
        copy = array.create_cell(name)
        copy.copy_tree(cell)
        height = template.HEIGHT if name in cells else ROW_HEIGHT
        copies[name] = (copy, boundary(array, copy, height))

    columns = list(product(kit_cells, LOWER_ORIENTATIONS, UPPER_ORIENTATIONS))
    widest = max(box.width() for name, (copy, box) in copies.items() if name in cells)
    groups = []
    x = 0
    for kit, lower, upper in columns:
        kit_copy, kit_box = copies[kit]
        y = 0
        for name, orientation in product(cells, ORIENTATIONS):
            copy, box = copies[name]
            left = x
            middle = left + kit_box.width()
            right = middle + box.width()
            for kit_x in (left, right):
                top.insert(db.CellInstArray(kit_copy.cell_index(), placement(kit_box, ORIENTATIONS[lower], kit_x, y)))
                top.insert(db.CellInstArray(kit_copy.cell_index(),
                                            placement(kit_box, ORIENTATIONS[upper], kit_x, y + ROW_HEIGHT)))
            top.insert(db.CellInstArray(copy.cell_index(), placement(box, ORIENTATIONS[orientation], middle, y)))
            outline = db.Box(left, y, right + kit_box.width(), y + template.HEIGHT).enlarged(GAP // 2, GAP // 2)
            groups.append(Group(name, orientation, kit, lower, upper, outline, middle + box.width() // 2))
            y += template.HEIGHT + GAP
        x += 2 * kit_box.width() + widest + GAP

    # The deck then reports every marker in the top cell, where groups can find it.
    top.flatten(True)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    array.write(str(path))
    return groups


# RUNNING THE DECK

def run_drc(script, array, run_dir, jobs):
    if shutil.which("klayout") is None:
        raise AbutError("klayout is not on PATH, the DRC deck cannot run")
    if not Path(script).is_file():
        raise AbutError(f"DRC script {script} does not exist")
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in run_dir.glob("*.lyrdb"):
        stale.unlink()

    log = run_dir / "run_drc.log"
    command = [sys.executable, str(script), f"--path={array}", f"--topcell={TOP}", f"--run_dir={run_dir}",
               "--no_density", f"--mp={jobs}"]
    with log.open("w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode

    text = log.read_text(errors="replace")
    # With --mp above 1 a crashed table is only logged and left out of the merged report.
    if "generated an exception" in text or "Traceback" in text:
        raise AbutError(f"the DRC run crashed, see {log}")
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise AbutError(f"the DRC run exited {status} without a report, see {log}")
    if len(reports) > 1:
        raise AbutError(f"the DRC run left {len(reports)} reports in {run_dir}, expected the merged one")
    return status, reports[0], log


# READING THE REPORT

def all_categories(categories):
    for category in categories:
        yield category
        yield from all_categories(category.each_sub_category())


def rule_name(category):
    return category.name() if category.parent() is None else category.path()


def value_box(value):
    if value.is_box():
        return value.box()
    if value.is_polygon():
        return value.polygon().bbox()
    if value.is_edge_pair():
        return value.edge_pair().bbox()
    if value.is_edge():
        return value.edge().bbox()
    if value.is_path():
        return value.path().bbox()
    return None


def read_report(path):
    """Returns {rule: (description, [(cell name, DBox or None)])} for every rule in the report."""
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise AbutError(f"report {path} cannot be read: {str(error).split(' in ReportDatabase.load')[0]}") from None

    rules_found = {}
    for category in all_categories(database.each_category()):
        rules_found.setdefault(rule_name(category), (category.description, []))
    for item in database.each_item():
        category = database.category_by_id(item.category_id())
        cell = database.cell_by_id(item.cell_id())
        boxes = [box for box in map(value_box, item.each_value()) if box is not None]
        where = boxes[0] if boxes else None
        for box in boxes[1:]:
            where += box
        rules_found[rule_name(category)][1].append((cell.name() if cell else "?", where))
    if not rules_found:
        raise AbutError(f"report {path} has no rule categories")
    missing = [name for name in EXPECTED_RULES if name not in rules_found]
    if missing:
        raise AbutError(f"report {path} lacks rules {', '.join(missing)}, the deck did not run in full")
    return rules_found


def locate(groups, cell, box):
    if box is None:
        return "no location"
    centre = box.center()
    where = f"({centre.x:.3f}, {centre.y:.3f})"
    if cell != TOP:
        return f"{where} in {cell}"
    point = db.Point(round(centre.x * 1000), round(centre.y * 1000))
    for group in groups:
        if group.box.contains(point):
            return f"{where} {group.describe(point.x)}"
    return f"{where} outside every group"


# MAIN

def names(text):
    return [name for name in re.split(r"[,\s]+", text) if name]


def load_cells(folder, cells):
    loaded = {}
    for name in cells:
        path = Path(folder) / f"{name}.gds"
        layout = read_layout(path)
        loaded[name] = (layout, find_cell(layout, name, path, top=True))
    return loaded


def load_kit(path, cells):
    layout = read_layout(path)
    return {name: (layout, find_cell(layout, name, path)) for name in cells}


def check(args):
    pdk = args.pdk_root or os.environ.get("PDK_ROOT")
    if not pdk and not (args.kit_gds and args.drc_script):
        raise AbutError("PDK_ROOT is not set, give --pdk-root")
    kit_path = Path(args.kit_gds or Path(pdk) / KIT_GDS)
    script = Path(args.drc_script or Path(pdk) / RUN_DRC)
    cells = names(args.cells)
    kit_names = names(args.kit_cells)
    if not cells or not kit_names:
        raise AbutError("no cells to check, give --cells and --kit-cells")
    clashes = sorted(set(cells) & set(kit_names))
    if clashes:
        raise AbutError(f"{', '.join(clashes)} given both as our cell and as kit cell")

    ours = load_cells(args.gds, cells)
    kit = load_kit(kit_path, kit_names)
    run_dir = Path(args.run_dir)
    array = run_dir / f"{TOP}.gds"
    groups = build_array(ours, kit, array)
    print(f"array {array}: {len(groups)} groups of {len(cells)} cells x {len(ORIENTATIONS)} orientations "
          f"x {len(kit_names)} kit cells x {len(LOWER_ORIENTATIONS) * len(UPPER_ORIENTATIONS)} kit orientations")
    print("density rules are left out (--no_density), a small array has no meaningful density")

    start = time.monotonic()
    status, report, log = run_drc(script, array, run_dir / "drc", args.jobs)
    found = read_report(report)
    print(f"report {report}: {len(found)} rules, DRC took {time.monotonic() - start:.0f} s")

    total = 0
    for rule, (description, markers) in sorted(found.items()):
        if not markers:
            continue
        total += len(markers)
        shown = "; ".join(locate(groups, cell, box) for cell, box in markers[:SHOWN_LOCATIONS])
        more = f"; {len(markers) - SHOWN_LOCATIONS} more" if len(markers) > SHOWN_LOCATIONS else ""
        about = f" ({description})" if description else ""
        print(f"{rule}: {len(markers)}{about} at {shown}{more}")

    print(f"abutment beside kit cells: {len(groups)} groups, {total} violations")
    if total == 0 and status != 0:
        raise AbutError(f"the DRC run exited {status} but its report has no violations, see {log}")
    return 1 if total else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kapri.abut",
                                     description="DRC of our double-height cells abutting kit cells on both sides.")
    parser.add_argument("--gds", default="build/gds", help="folder of our CELL.gds files (default: build/gds)")
    parser.add_argument("--cells", default=DEFAULT_CELLS, help=f"our cells, separated by commas or spaces (default: {DEFAULT_CELLS})")
    parser.add_argument("--kit-cells", default=DEFAULT_KIT_CELLS,
                        help=f"sg13g2_stdcell cells, likewise (default: {DEFAULT_KIT_CELLS})")
    parser.add_argument("--run-dir", default="build/abut", help="array, DRC report and log (default: build/abut)")
    parser.add_argument("--jobs", default=os.environ.get("JOBS") or "1",
                        help="DRC processes, --mp of run_drc.py (default: $JOBS or 1)")
    parser.add_argument("--pdk-root", help="PDK folder holding ihp-sg13g2 (default: $PDK_ROOT)")
    parser.add_argument("--kit-gds", help=f"kit GDS (default: PDK_ROOT/{KIT_GDS})")
    parser.add_argument("--drc-script", help=f"DRC runner (default: PDK_ROOT/{RUN_DRC})")
    args = parser.parse_args(argv)
    if not args.jobs.isdigit() or int(args.jobs) < 1:
        parser.error(f"--jobs or JOBS must be a whole number of 1 or more, not {args.jobs!r}")
    try:
        return check(args)
    except AbutError as error:
        print(f"kapri.abut: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
