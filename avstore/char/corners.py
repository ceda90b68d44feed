"""Process corners of the specification."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from avstore.char import CharError

ROOT = Path(__file__).resolve().parents[2]
SPECIFICATION = ROOT / "signoff" / "avstore.limits.toml"
MODEL_LIBRARY = "libs.tech/ngspice/models/cornerMOSlv.lib"
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return SECTIONS[self.process]


def load(path=SPECIFICATION):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CharError(f"specification {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"specification {path} is not readable: {error}") from None
    corners = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CharError(f"corner entry {entry!r} in {path} is incomplete: {error}") from None
        if corner.process not in SECTIONS:
            raise CharError(f"corner {corner.name} in {path} has unknown process {corner.process!r}")
        corners[corner.name] = corner
    if not corners:
        raise CharError(f"specification {path} names no corner")
    return corners


def get(name, path=SPECIFICATION):
    corners = load(path)
    if name not in corners:
        raise CharError(f"corner {name} is not in {path}; known: {', '.join(corners)}")
    return corners[name]
