"""Process kit facts"""

import os
from pathlib import Path

NAME = "sky130"
DEFAULT_PDK_ROOT = "/opt/pdk"

# kit name to its folder under $PDK_ROOT
FOLDERS = {"sky130": "sky130A"}

# model library relative to the kit folder
MODEL_LIBRARY = "libs.tech/combined/sky130.lib.spice"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}

MIN_LENGTH_UM = 0.5
MIN_WIDTH_UM = 0.42


class KitError(LookupError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


def kit_root(name=NAME):
    if name not in FOLDERS:
        raise KitError(f"kit {name!r} is not known to this tool (known: {', '.join(sorted(FOLDERS))})")
    root = pdk_root() / FOLDERS[name]
    if not root.is_dir():
        raise KitError(f"kit {name!r} is not installed: {root} does not exist")
    return root


def model_library(name=NAME):
    path = kit_root(name) / MODEL_LIBRARY
    if not path.is_file():
        raise KitError(f"model library of kit {name!r} is missing: {path}")
    return path
