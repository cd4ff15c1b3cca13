"""Kit root"""

import os
from pathlib import Path

DEFAULT_ROOT = "/opt/pdk"

# Folder of each kit under the root
FOLDERS = {"sky130": "sky130A", "sg13g2": "ihp-sg13g2"}


class PdkError(RuntimeError):
    pass


def root():
    """The kits' root: PDK_ROOT, or /opt/pdk where it is unset or empty."""
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_ROOT)


def kit_folder(kit_name):
    """One kit's folder under the root; a missing folder is an error that names the root and the kit."""
    if kit_name not in FOLDERS:
        raise PdkError(f"no kit folder known for kit '{kit_name}'")
    folder = root() / FOLDERS[kit_name]
    if not folder.is_dir():
        origin = "PDK_ROOT" if os.environ.get("PDK_ROOT") else "the default kit root, as PDK_ROOT is unset"
        raise PdkError(f"{root()} ({origin}) has no {FOLDERS[kit_name]} folder for kit {kit_name}")
    return folder


def kit_file(kit_name, relative):
    """A path inside one kit's folder, after checking that the folder exists."""
    return kit_folder(kit_name) / relative
