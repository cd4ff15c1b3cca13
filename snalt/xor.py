"""Layer XOR of two GDS folders"""

import sys
from pathlib import Path

import klayout.db as db

from snalt.layout_check import InputError, read_gds

USAGE = "usage: python3 -m snalt.xor OLD_DIR NEW_DIR [CELL ...]"


class UsageError(ValueError):
    pass


def top_cell(path, layout):
    """The one top cell of a layout, flattened in place."""
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise InputError(f"{path}: {len(tops)} top cells ({names}), expected one")
    cell = tops[0]
    cell.flatten(True)
    return cell


def shapes(layout, cell):
    """Merged shapes of every layer that holds any, keyed by (layer, datatype); labels are left out."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if region.is_empty():
            continue
        key = (info.layer, info.datatype)
        found[key] = found.get(key, db.Region()) + region
    return found


def place(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
            f"{box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def compare(old_path, new_path):
    """Differences between two GDS files, one text a layer; returns the top cell's name and the texts."""
    old_layout, new_layout = read_gds(old_path), read_gds(new_path)
    old_cell, new_cell = top_cell(old_path, old_layout), top_cell(new_path, new_layout)
    if old_cell.name != new_cell.name:
        raise InputError(f"top cell {old_cell.name} in {old_path}, {new_cell.name} in {new_path}")

    # refuse a change of database unit, which would scale every coordinate
    dbu = old_layout.dbu
    if abs(new_layout.dbu - dbu) > 1e-12:
        raise InputError(f"database unit {dbu:g} um in {old_path}, {new_layout.dbu:g} um in {new_path}")

    # XOR each layer present on either side
    old, new = shapes(old_layout, old_cell), shapes(new_layout, new_cell)
    differences = []
    for key in sorted(set(old) | set(new)):
        change = (old.get(key, db.Region()) ^ new.get(key, db.Region())).merged()
        if change.is_empty():
            continue
        if key not in old:
            note = ", only in new"
        elif key not in new:
            note = ", only in old"
        else:
            note = ""
        area = change.area() * dbu * dbu
        differences.append(f"{key[0]}/{key[1]} {area:.6g} um2 in {change.count()} piece(s) "
                           f"at {place(change.bbox(), dbu)}{note}")
    return old_cell.name, differences


def cell_names(old_dir, new_dir, cells):
    """The file stems to compare, with the texts of files missing on either side."""
    if cells:
        names = [Path(cell).name.removesuffix(".gds") for cell in cells]
        return list(dict.fromkeys(names)), []
    old = {path.stem for path in old_dir.glob("*.gds")}
    new = {path.stem for path in new_dir.glob("*.gds")}
    if not old:
        raise UsageError(f"no GDS file in {old_dir}")
    missing = [f"{name}: missing in {old_dir}" for name in sorted(new - old)]
    return sorted(old), missing


def run(old_dir, new_dir, cells=()):
    """Compare the cells of two folders; returns one line a cell and the number that failed."""
    old_dir, new_dir = Path(old_dir), Path(new_dir)
    for folder in (old_dir, new_dir):
        if not folder.is_dir():
            raise UsageError(f"{folder} is not a folder")
    names, lines = cell_names(old_dir, new_dir, cells)
    failed = len(lines)
    for name in names:
        old_path, new_path = old_dir / f"{name}.gds", new_dir / f"{name}.gds"
        try:
            _, differences = compare(old_path, new_path)
        except InputError as error:
            lines.append(f"{name}: error: {error}")
            failed += 1
            continue
        if differences:
            lines.append(f"{name}: differs on {len(differences)} layer(s): " + "; ".join(differences))
            failed += 1
        else:
            lines.append(f"{name}: same")
    return lines, failed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if any(item in ("-h", "--help") for item in argv):
        print(USAGE)
        return 0
    try:
        if len(argv) < 2 or any(item.startswith("-") for item in argv):
            raise UsageError("give two folders and, optionally, cell names")
        lines, failed = run(argv[0], argv[1], argv[2:])
    except UsageError as error:
        print(f"error: {error}\n{USAGE}", file=sys.stderr)
        return 2

    for line in lines:
        print(line)
    if failed:
        print(f"xor: {failed} of {len(lines)} cell(s) differ or could not be compared", file=sys.stderr)
        return 1
    print(f"xor: {len(lines)} cell(s) same")
    return 0


if __name__ == "__main__":
    sys.exit(main())
