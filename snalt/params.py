"""Parameter files"""

import json
from pathlib import Path

from snalt import kits

FIELDS = {"primitive": str, "size": str, "w": (int, float), "l": (int, float), "fingers": int}
OPTIONAL = {"units": int, "outputs": int, "ring_rows": int, "kind": str, "l_cascode": (int, float),
            "gate_area_um2": (int, float), "body_area_um2": (int, float),
            "model": str}


class ParamError(ValueError):
    pass


def read_json(path, what, error=ParamError):
    """Read a JSON file, raising the given error with a plain message when it is missing or garbled."""
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: {what} is missing") from None
    except OSError as failure:
        raise error(f"{path}: {what} can't be read ({failure.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as failure:
        raise error(f"{path}: not a readable {what} ({failure})") from None


def load(path):
    """Read and check a primitives parameter file."""
    path = Path(path)
    data = read_json(path, "parameter file")
    if not isinstance(data, dict) or not isinstance(data.get("cells"), dict) or not data["cells"]:
        raise ParamError(f"{path}: no 'cells' table")
    if not isinstance(data.get("kit"), str):
        raise ParamError(f"{path}: no 'kit' name")
    kits.load(data["kit"])
    for name, cell in data["cells"].items():
        if not isinstance(cell, dict):
            raise ParamError(f"{path}: cell {name} is not a table")
        for field, kind in FIELDS.items():
            if field not in cell:
                raise ParamError(f"{path}: cell {name} has no '{field}'")
            if not isinstance(cell[field], kind) or isinstance(cell[field], bool):
                raise ParamError(f"{path}: cell {name} has a bad '{field}': {cell[field]!r}")
        for field, kind in OPTIONAL.items():
            if field in cell and (not isinstance(cell[field], kind) or isinstance(cell[field], bool)):
                raise ParamError(f"{path}: cell {name} has a bad '{field}': {cell[field]!r}")
        if name != f"{cell['primitive']}_{cell['size']}":
            raise ParamError(f"{path}: cell {name} does not match its primitive and size")
    return data
