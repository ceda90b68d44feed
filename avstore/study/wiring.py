"""Wiring capacitance of the study topologies."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOPOLOGIES = ROOT / "study" / "topologies"
EXTRACTED = ROOT / "build" / "extracted"
CELLS = {"tgms": "DFF_TGMS_1", "ipp": "DFF_IPP_1"}
SUPPLIES = ("VDD", "VSS")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
DIGITS = 5

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
PARAMETER = re.compile(rf"\.param\s+(\w+)\s*=\s*({NUMBER})", re.IGNORECASE)
CONDITION = re.compile(rf"\.if\s*\(\s*(\w+)\s*==\s*({NUMBER})\s*\)", re.IGNORECASE)
DEVICE = re.compile(r"(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)((?:\s+\w+=(?:\{[^{}]*\}|[^\s{}]+))*)",
                    re.IGNORECASE)
SETTING = re.compile(r"(\w+)=(\{[^{}]*\}|[^\s{}]+)")
WIDTH = re.compile(r"\{\s*(\w+)\s*\*\s*1u\s*\}")
VALUE = re.compile(rf"({NUMBER})([afpnum]?)", re.IGNORECASE)


class WiringError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source)


def _lines(path, kind):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{kind} {path} not found")
    return list(enumerate(path.read_text().splitlines(), 1))


def parameters(path):
    """The .param values of a topology file."""
    values = {}
    for number, line in _lines(path, "topology"):
        text = line.strip()
        if text.lower().startswith(".param"):
            match = PARAMETER.fullmatch(text)
            if not match:
                raise WiringError(f"{path}:{number}: parameter line not understood: {text}")
            values[match[1]] = float(match[2])
    return values


def _device(text, values, where):
    match = DEVICE.fullmatch(text)
    if not match or match[6] not in MODELS:
        raise WiringError(f"{where}: device line not understood: {text}")
    settings = dict(SETTING.findall(match[7]))
    width = WIDTH.fullmatch(settings.get("w", ""))
    if not width:
        raise WiringError(f"{where}: device width is not of the form w={{NAME * 1u}}: {text}")
    if width[1] not in values:
        raise WiringError(f"{where}: width parameter {width[1]} has no .param line")
    try:
        multiplier = float(settings.get("m", "1"))
    except ValueError:
        raise WiringError(f"{where}: multiplier not understood: {text}") from None
    return Device(*match.group(1, 2, 3, 4, 5, 6), values[width[1]] * multiplier)


def devices(path, overrides=None):
    """Devices of the file's one subcircuit on the .if branches that the parameters select."""
    # apply overrides
    values = parameters(path)
    for name, value in (overrides or {}).items():
        if name not in values:
            raise WiringError(f"{path} has no parameter {name}")
        values[name] = float(value)

    # read every line, keep the active devices
    found = []
    branches = []
    subcircuits = 0
    for number, line in _lines(path, "topology"):
        text = line.strip()
        lower = text.lower()
        where = f"{path}:{number}"
        active = all(taken != in_else for taken, in_else in branches)
        if not text or text.startswith("*") or lower.startswith(".param"):
            continue
        if lower.startswith(".if"):
            match = CONDITION.fullmatch(text)
            if not match or match[1] not in values:
                raise WiringError(f"{where}: condition not understood: {text}")
            branches.append([values[match[1]] == float(match[2]), False])
        elif lower == ".else":
            if not branches or branches[-1][1]:
                raise WiringError(f"{where}: .else without .if")
            branches[-1][1] = True
        elif lower == ".endif":
            if not branches:
                raise WiringError(f"{where}: .endif without .if")
            branches.pop()
        elif lower.startswith(".subckt"):
            subcircuits += 1
        elif lower.startswith(".ends"):
            continue
        elif lower.startswith("x"):
            device = _device(text, values, where)
            if active:
                found.append(device)
        elif not lower.startswith("c"):
            raise WiringError(f"{where}: line not understood: {text}")

    # check the structure
    if branches:
        raise WiringError(f"{path}: .if without .endif")
    if subcircuits != 1:
        raise WiringError(f"{path} holds {subcircuits} subcircuits, one expected")
    if not found:
        raise WiringError(f"{path} holds no device")
    return found


def net_widths(path, overrides=None):
    """Width in um of the device terminals on each net other than the supplies."""
    widths = {}
    for device in devices(path, overrides):
        for net in device.terminals:
            if net not in SUPPLIES:
                widths[net] = widths.get(net, 0.0) + device.width
    return widths


def extracted_total(path):
    """Wiring that the signal nets of an extracted netlist see, in fF.

    Each capacitor counts once for every net other than a supply that it touches, so a coupling
    capacitor between two signal nets loads both. signoff's CELL.wiring_fF counts it once, and with
    that total the topologies read CLK-to-Q up to 19 % faster than the extracted cells.
    """
    total = 0.0
    count = 0
    for number, line in _lines(path, "extracted netlist"):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        match = VALUE.fullmatch(fields[3]) if len(fields) >= 4 else None
        if not match:
            raise WiringError(f"{path}:{number}: capacitor value not understood: {line.strip()}")
        loaded = sum(net not in SUPPLIES for net in fields[1:3])
        total += float(match[1]) * SCALES[match[2].lower()] * loaded
        count += 1
    if not count:
        raise WiringError(f"{path} holds no capacitor")
    return total * 1e15


def coefficient(topology_path, extracted_path):
    """Wiring in fF per um of terminal width that gives the extracted cell's total."""
    width = sum(net_widths(topology_path).values())
    return extracted_total(extracted_path) / width


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m avstore.study.wiring",
                                     description="Print each topology's wiring coefficient.")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="folder of extracted netlists")
    options = parser.parse_args(arguments)
    try:
        for name, cell in CELLS.items():
            topology = TOPOLOGIES / f"{name}.cir"
            extracted = options.extracted / f"{cell}.spice"
            total = extracted_total(extracted)
            width = sum(net_widths(topology).values())
            print(f"* {cell} {total:.5f} fF over {width:.2f} um of device terminals")
            print(f".param {name}_wiring = {total / width:.{DIGITS}g}")
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
