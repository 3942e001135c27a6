import dataclasses
import os
import re
from pathlib import Path


class KitError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    liberty: str
    rc: str


CORNERS = {
    "tt": Corner("tt", "tt", "tt_025C_1v80", "nom"),
}

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"


def root():
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    path = Path(base) / KIT
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


def corner(name):
    if name not in CORNERS:
        raise KitError(f"no corner {name!r}; the corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def model_library():
    path = root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.exists():
        raise KitError(f"{path} does not exist")
    return path


def header(corner, vdd, temp):
    """Deck header for a corner: the section of the combined model library, the temperature and vdd.

    It is written line for line as the sign-off command writes its own, so that the reference cache
    serves both.
    """
    library = model_library()
    found = re.search(rf"^\.lib\s+{corner.process}\s*$(.*?)^\.endl", library.read_text(), re.M | re.S)
    if not found:
        raise KitError(f"{library} has no section {corner.process}")
    lines = [f"* {corner.process}"]
    for line in found.group(1).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        include = re.match(r"\.include\s+(\S+)", line)
        lines.append(f".include {library.parent / include.group(1)}" if include else line)
    lines += [".option seed=1 ", f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"
