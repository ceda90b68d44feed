"""Layout source API."""

import importlib.util
from dataclasses import dataclass, field
from pathlib import Path

from avstore import template as row_template

LENGTH = 0.13


class SourceError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    x: float
    w: float
    l: float
    fingers: int
    y_bottom: float
    template: row_template.Template
    coverage: int = 100

    @property
    def y_top(self):
        return round(self.y_bottom + self.w, 4)

    @property
    def y_centre(self):
        return round(self.y_bottom + self.w / 2, 4)

    @property
    def flared(self):
        """A channel narrower than a contact with its enclosure, drawn with flared diffusion ends."""
        return self.w < self.template.flare_width - 1e-6

    @property
    def activ_height(self):
        return self.template.flare_width if self.flared else self.w

    @property
    def pitch(self):
        t = self.template
        if self.flared:
            return round(self.l + 2 * t.flare_gap + t.flare_width, 4)
        return round(self.l + 2 * t.contact_gap + t.contact, 4)

    @property
    def half_span(self):
        """Half the device's Activ length, gate centre to Activ edge, for one finger."""
        if self.flared:
            return round(self.l / 2 + self.template.flare_gap + self.template.flare_width, 4)
        return self.template.half_span(self.l)

    def gates(self):
        """Gate centres, left to right."""
        first = self.x - (self.fingers - 1) * self.pitch / 2
        return [round(first + i * self.pitch, 4) for i in range(self.fingers)]

    def diffusions(self):
        """Centres of the contacted diffusion columns, left to right."""
        gates = self.gates()
        offset = self.pitch / 2
        return [round(gates[0] - offset, 4)] + [round(g + offset, 4) for g in gates]

    def activ(self):
        gates = self.gates()
        half = self.activ_height / 2
        return (round(gates[0] - self.half_span, 4), round(self.y_centre - half, 4),
                round(gates[-1] + self.half_span, 4), round(self.y_centre + half, 4))

    def key(self):
        return (self.kind, self.w, self.l, self.fingers, self.coverage)

    def cell_name(self):
        w = f"{self.w:.3f}".rstrip("0").rstrip(".").replace(".", "p")
        l = f"{self.l:.3f}".rstrip("0").rstrip(".").replace(".", "p")
        coverage = "" if self.coverage == 100 else f"_cov{self.coverage}"
        return f"{self.kind}mos_w{w}_l{l}_nf{self.fingers}{coverage}"


@dataclass
class Pin:
    name: str
    box: tuple


@dataclass
class Cell:
    name: str
    sites: int
    template: row_template.Template
    kind: str = "logic"
    devices: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    pins: list = field(default_factory=list)

    @property
    def width(self):
        return self.template.width(self.sites)

    @property
    def height(self):
        return self.template.row_height

    # devices
    def _device(self, name, kind, x, w, l, fingers, coverage):
        if any(device.name == name for device in self.devices):
            raise SourceError(f"{self.name}: device {name} placed twice")
        if w <= 0 or l <= 0 or fingers < 1:
            raise SourceError(f"{self.name}: device {name} has no size")
        if not 20 <= coverage <= 100:
            raise SourceError(f"{self.name}: device {name} asks for {coverage} % contact coverage, "
                              f"outside the generator's 20 to 100 %")
        t = self.template
        # a flared device keeps its whole Activ inside the row
        inset = max(0.0, (t.flare_width - w) / 2)
        if kind == "n":
            y_bottom = round(t.nmos_bottom + inset, 4)
        else:
            y_bottom = round(t.pmos_top - inset - w, 4)
        device = Device(name, kind, x, w, l, fingers, y_bottom, t, coverage)
        self._check_device(device)
        self.devices.append(device)
        return device

    def _check_device(self, device):
        t = self.template
        left, bottom, right, top = device.activ()
        if left < t.activ_keepout - 1e-6 or right > self.width - t.activ_keepout + 1e-6:
            raise SourceError(f"{self.name}: {device.name} Activ enters the side keep-out")
        if device.kind == "n" and top > t.nmos_top + 1e-6:
            raise SourceError(f"{self.name}: {device.name} is wider than the NMOS row")
        if device.kind == "p" and bottom < t.pmos_bottom - 1e-6:
            raise SourceError(f"{self.name}: {device.name} is wider than the PMOS row")

    def nmos(self, name, x, w, l=LENGTH, fingers=1, coverage=100):
        """An NMOS on the bottom row whose contacts span coverage % of its width, which shortens their Metal1."""
        return self._device(name, "n", x, w, l, fingers, coverage)

    def pmos(self, name, x, w, l=LENGTH, fingers=1, coverage=100):
        """A PMOS on the top row, its contacts as for nmos."""
        return self._device(name, "p", x, w, l, fingers, coverage)

    def rail_lane(self, device):
        """Move a device away from its rail far enough for a Metal1 lane between them; return the lane's height.

        The lane is as wide as a contact and keeps M1.b from the rail and from the
        device's contact metal, which ends the contact enclosure short of the Activ.
        """
        t = self.template
        space = 2 * t.metal1_keepout
        lane = t.rail_width / 2 + space + t.contact / 2
        edge = lane + t.contact / 2 + space - t.contact_enclosure
        _, bottom, _, top = device.activ()
        if device.kind == "n":
            device.y_bottom = round(device.y_bottom + max(0.0, edge - bottom), 4)
        else:
            device.y_bottom = round(device.y_bottom - max(0.0, top - (t.row_height - edge)), 4)
            lane = t.row_height - lane
        self._check_device(device)
        return round(lane, 4)

    # drawn shapes
    def rect(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise SourceError(f"{self.name}: empty {layer} rectangle {x1} {y1} {x2} {y2}")
        self.shapes.append((layer, (round(x1, 4), round(y1, 4), round(x2, 4), round(y2, 4))))

    def poly(self, x1, y1, x2, y2):
        self.rect("GatPoly", x1, y1, x2, y2)

    def metal1(self, x1, y1, x2, y2):
        self.rect("Metal1", x1, y1, x2, y2)

    def row(self, x1, x2, y):
        """A Metal1 lane as wide as a contact, centred on y."""
        half = self.template.contact / 2
        self.metal1(min(x1, x2), y - half, max(x1, x2), y + half)

    def strap(self, x, y1, y2, half=None):
        """A vertical Metal1 strap, as wide as a contact column's strap unless half is given."""
        half = self.template.strap / 2 if half is None else half
        self.metal1(x - half, min(y1, y2), x + half, max(y1, y2))

    def gate(self, nmos, pmos):
        """Gate poly joining an NMOS to the PMOS on its column across the well edge."""
        self.poly(nmos.x - nmos.l / 2, nmos.y_top, nmos.x + nmos.l / 2, pmos.y_bottom)

    def channel_row(self, k, below=0.42):
        """Height of Metal1 lane k in the channel between the rows, k = 0 the lowest.

        Lane 0 is the lowest whose poly contact keeps Cnt.e from an NMOS up to below um
        wide, and the lanes are a contact and M1.b apart.
        """
        t = self.template
        lowest = t.nmos_bottom + below + t.poly_contact_gap + t.contact / 2
        return round(lowest + k * (t.contact + 2 * t.metal1_keepout), 4)

    def metal2(self, x1, y1, x2, y2):
        """Metal2 inside the cell; the abstract writer makes it an obstruction."""
        keepout = self.template.metal2_keepout
        if min(y1, y2) < keepout - 1e-6 or max(y1, y2) > self.template.row_height - keepout + 1e-6:
            raise SourceError(f"{self.name}: Metal2 from y = {min(y1, y2):g} to {max(y1, y2):g} um comes within "
                              f"{keepout:g} um of a rail, where the power grid lands its Via1 pads")
        self.rect("Metal2", x1, y1, x2, y2)

    def activ(self, x1, y1, x2, y2):
        self.rect("Activ", x1, y1, x2, y2)

    def implant(self, x1, y1, x2, y2):
        self.rect("pSD", x1, y1, x2, y2)

    def contact(self, x, y):
        half = self.template.contact / 2
        self.rect("Cont", x - half, y - half, x + half, y + half)

    def via1(self, x, y):
        half = self.template.via1 / 2
        self.rect("Via1", x - half, y - half, x + half, y + half)

    def poly_contact(self, x, y):
        """Contact on poly with its poly pad."""
        half = self.template.poly_pad / 2
        self.contact(x, y)
        self.poly(x - half, y - half, x + half, y + half)

    def pin(self, name, x1, y1, x2, y2):
        if any(pin.name == name for pin in self.pins):
            raise SourceError(f"{self.name}: pin {name} drawn twice")
        self.metal1(x1, y1, x2, y2)
        self.pins.append(Pin(name, (round(x1, 4), round(y1, 4), round(x2, 4), round(y2, 4))))

    def pin_on_column(self, name, column, first_track, last_track):
        """Metal1 pin centred on a Metal2 column, from one Metal1 track to another."""
        t = self.template
        x = t.column(column)
        half = t.pad / 2
        self.pin(name, x - half, t.track(first_track) - half, x + half, t.track(last_track) + half)
        return x


def load(path, template=None):
    """Run a layout source file and return its Cell."""
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"layout source {path} not found")
    if template is None:
        template = row_template.get()
    spec = importlib.util.spec_from_file_location(f"avstore_cell_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
        draw = getattr(module, "draw", None)
        if not callable(draw):
            raise SourceError(f"layout source {path} has no draw(template) function")
        cell = draw(template)
    except SourceError:
        raise
    except Exception as error:
        raise SourceError(f"layout source {path} does not run: {error}") from error
    if not isinstance(cell, Cell):
        raise SourceError(f"layout source {path} did not return a Cell")
    if cell.name != path.stem:
        raise SourceError(f"layout source {path} draws {cell.name}, not {path.stem}")
    return cell
