"""Corner headers and cell netlists for runs outside signoff."""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/klavo.limits.toml")
CONFIG = Path("signoff/klavo.toml")


class CornerError(ValueError):
    """A corner that is not defined, or can't be written."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def load(path=LIMITS):
    """{name: Corner} in the order of the limits file."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path} does not exist")
    with path.open("rb") as stream:
        entries = tomllib.load(stream).get("corner", [])
    if not entries:
        raise CornerError(f"{path} defines no [[corner]]")
    corners = {}
    for entry in entries:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CornerError(f"a corner in {path} lacks {', '.join(missing)}")
        corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                        entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
    return corners


def find(name, path=LIMITS):
    corners = load(path)
    if name not in corners:
        raise CornerError(f"no corner {name!r} in {path}; there are {', '.join(corners)}")
    return corners[name]


def header_lines(corner, pdk_root=None):
    """The model, temperature and supply lines that signoff puts in its header."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    folder = f"{root}/ihp-sg13g2/libs.tech/ngspice/models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": f"res_{corner.res}",
                "CAP": f"cap_{corner.cap}", "HBT": f"hbt_{corner.hbt}", "DIO": f"dio_{diode}"}
    lines = [f".lib {folder}/corner{part}.lib {section}" for part, section in sections.items()]
    options = spice_options()
    lines += [f".include {folder}/sg13g2_bondpad.lib", f".option seed=1 {options}".rstrip(),
              f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return lines


def spice_options(config=CONFIG):
    """The [spice] options of the signoff configuration, which signoff adds to its header."""
    if not Path(config).is_file():
        return ""
    with Path(config).open("rb") as stream:
        return tomllib.load(stream).get("spice", {}).get("options", "")


def write_header(corner, path, pdk_root=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {corner.name}\n" + "\n".join(header_lines(corner, pdk_root)) + "\n")
    return path


def leaf_cells(config=CONFIG):
    """The leaf blocks' files, as signoff's [library] lists them; the decks include the parents."""
    with Path(config).open("rb") as stream:
        library = tomllib.load(stream).get("library", {})
    cells = library.get("cells", [])
    if not cells:
        raise CornerError(f"{config} lists no cells in [library]")
    pattern = library.get("schematic", "cells/{cell}.spice")
    paths = [Path(pattern.format(cell=cell)) for cell in cells]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise CornerError(f"{', '.join(missing)} listed in {config} does not exist")
    return paths


def write_netlist(path, config=CONFIG):
    """The leaf cells in one netlist, as signoff's $SIGNOFF_NETLIST holds them."""
    sources = leaf_cells(config)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"* {source}\n{source.read_text().rstrip()}\n\n" for source in sources))
    return path
