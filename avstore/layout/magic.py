"""Device GDS from the kit's Magic generators."""

import shutil
import subprocess
from pathlib import Path

from avstore import rules as kit_rules

MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
RUN_LIMIT = 300

DRAW = {"n": "sg13g2::sg13_lv_nmos", "p": "sg13g2::sg13_lv_pmos"}


def script(devices, folder):
    lines = ["# device generation, one GDS per distinct device"]
    for device in devices:
        name = device.cell_name()
        generator = DRAW[device.kind]
        overrides = (f"w {device.w} l {device.l} nf {device.fingers} m 1 guard 0 doports 0 "
                     f"viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 full_metal 1 diffcov {device.coverage}")
        lines += [
            "",
            f"load {name} -quiet",
            "box 0 0 0 0",
            f"set parameters [dict merge [{generator}_defaults] {{{overrides}}}]",
            f"{generator}_draw $parameters",
            f"save {name}",
            f"gds write {Path(folder) / (name + '.gds')}",
        ]
    lines += ["", "quit -noprompt", ""]
    return "\n".join(lines)


def generate(devices, folder):
    """Write one GDS per distinct device into folder; return {key: path}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    unique = {}
    for device in devices:
        unique.setdefault(device.key(), device)
    if not unique:
        return {}
    magic = shutil.which("magic")
    if magic is None:
        raise kit_rules.KitError("magic is not on PATH")
    rcfile = kit_rules.kit_path(MAGICRC)
    deck = folder / "devices.tcl"
    deck.write_text(script(unique.values(), folder.resolve()))
    for device in unique.values():
        (folder / (device.cell_name() + ".gds")).unlink(missing_ok=True)
    result = subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(deck.resolve())],
        cwd=folder, env=kit_rules.tool_env(), capture_output=True, text=True,
        timeout=RUN_LIMIT, stdin=subprocess.DEVNULL)
    (folder / "magic.out").write_text(result.stdout + result.stderr)
    paths = {}
    for key, device in unique.items():
        path = folder / (device.cell_name() + ".gds")
        if result.returncode != 0 or not path.is_file():
            raise RuntimeError(f"Magic did not write {path} (exit {result.returncode}); "
                               f"see {folder / 'magic.out'}")
        paths[key] = path
    return paths
