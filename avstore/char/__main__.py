"""Characterisation commands."""

import argparse
import os
import shutil
import sys
from pathlib import Path

from avstore import rules as kit_rules
from avstore.char import CharError, characterise, corners, fo4, liberty, verilog

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("AVSTORE_BUILD", ROOT / "build"))


def all_cells():
    return sorted(path.name for path in (ROOT / "cells").iterdir() if (path / f"{path.name}.toml").is_file())


def corner_names(requested):
    return requested or list(corners.load())


def copy_views():
    """Copy the built Liberty files and Verilog models to their committed places."""
    pairs = [(BUILD / "views" / f"{liberty.LIBRARY}_{corner}.lib", ROOT / "lib" / f"{liberty.LIBRARY}_{corner}.lib")
             for corner in corners.load()]
    pairs += [(BUILD / "views" / f"{name}.v", ROOT / "cells" / name / f"{name}.v") for name in all_cells()]
    for built, committed in pairs:
        if not built.is_file():
            raise CharError(f"{built} not built; run make verilog")
        committed.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(built, committed)
        print(f"views: {committed.relative_to(ROOT)}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avstore.char")
    parser.add_argument("step", choices=("run", "liberty", "verilog", "views"))
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the specification)")
    parser.add_argument("cells", nargs="*", help="cells (default: every cell with a description)")
    # make char passes --corner before the cells, which parse_args would leave over
    arguments = parser.parse_intermixed_args(argv)
    names = arguments.cells or all_cells()
    try:
        if arguments.step == "run":
            # FO4 runs after the cells in the same stage, so its runs are counted here too
            found = corner_names(arguments.corner)
            characterise.characterise(names, found, BUILD, reserved={f"{corner}/fo4": fo4.RUNS for corner in found})
        elif arguments.step == "liberty":
            for corner in corner_names(arguments.corner):
                results = [BUILD / "char" / corner / name / "results.json" for name in all_cells()]
                liberty.write(corner, results, BUILD / "views" / f"{liberty.LIBRARY}_{corner}.lib")
        elif arguments.step == "views":
            copy_views()
        else:
            typical = [name for name, corner in corners.load().items() if corner.process == "tt"]
            if len(typical) != 1:
                raise CharError(f"the specification has {len(typical)} typical corners, one is expected")
            source = BUILD / "views" / f"{liberty.LIBRARY}_{typical[0]}.lib"
            for name in names:
                path = BUILD / "views" / f"{name}.v"
                path.write_text(verilog.render(name, source))
                print(f"verilog: {name} -> {path}", flush=True)
    except (CharError, kit_rules.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
