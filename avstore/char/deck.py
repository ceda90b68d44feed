"""ngspice deck parts."""

from pathlib import Path

from avstore import rules as kit_rules
from avstore.char import corners as kit_corners

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
RESULT = "avstore"


def spiceinit():
    """Start-up file for a run folder: the kit's compiled models, by absolute path."""
    lines = ["* ngspice start-up for one avstore run"]
    for name in OSDI:
        lines.append(f"osdi '{kit_rules.kit_path('libs.tech/ngspice/osdi/' + name)}'")
    return "\n".join(lines) + "\n"


def header(title, corner, netlists):
    """Title line, corner models, netlists and solver options."""
    models = kit_rules.kit_path(kit_corners.MODEL_LIBRARY)
    lines = [title, f".lib {models} {corner.section}"]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    lines += [f".temp {corner.temp:g}", ".options noinit"]
    return lines


def control_end():
    """Last lines of a control loop: ngspice reports its peak size, which the runner records."""
    return ["rusage space", ".endc", ".end"]


def number(value):
    """A value in SI units as ngspice reads it."""
    return f"{value:.6g}"


def vector(name, values):
    # compose reads "-1 -2" as one difference, so negative values go in brackets
    texts = [number(value) for value in values]
    return f"compose {name} values " + " ".join(f"({text})" if text.startswith("-") else text for text in texts)


def result_line(fields):
    """The echo line that returns one point's figures."""
    return "echo \"" + " ".join([RESULT] + [f"{key}=$&{key}" for key in fields]) + "\""


class Deck:
    """One ngspice run: a deck text and the number of analyses it makes."""

    def __init__(self, name, folder, text, analyses, fields):
        self.name = name
        self.folder = Path(folder)
        self.text = text
        self.analyses = analyses
        self.fields = fields
        self.label = name

    @property
    def path(self):
        return self.folder / f"{self.name}.sp"

    def write(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit())
        self.path.write_text(self.text)
        return self.path
