"""Layout, abstract and view commands."""

import argparse
import os
import shutil
import sys
from pathlib import Path

from avstore import rules as kit_rules
from avstore import template as row_template
from avstore.layout import abstract, assemble, magic, source

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("AVSTORE_BUILD", ROOT / "build"))


def all_cells():
    return sorted(path.name for path in (ROOT / "cells").iterdir()
                  if (path / f"{path.name}.py").is_file())


def cell_paths(name):
    folder = ROOT / "cells" / name
    return folder / f"{name}.py", folder / f"{name}.cdl"


def build_gds(name, template):
    layout_source, _ = cell_paths(name)
    cell = source.load(layout_source, template)
    print(f"gds: {name}: {len(cell.devices)} devices, {cell.width:g} um wide", flush=True)
    paths = magic.generate(cell.devices, BUILD / "devices" / name)
    return assemble.assemble(cell, paths, BUILD / "gds" / f"{name}.gds")


def build_lef(names, template):
    views = BUILD / "views"
    views.mkdir(parents=True, exist_ok=True)
    macros = []
    for name in names:
        _, cdl = cell_paths(name)
        gds = BUILD / "gds" / f"{name}.gds"
        if not gds.is_file():
            raise abstract.AbstractError(f"{gds} not built; run make gds CELL={name}")
        text = abstract.macro(name, gds, cdl)
        abstract.check_access(template, name, gds, cdl)
        macros.append(text)
        (views / f"{name}.lef").write_text(abstract.library(template, [text]))
        print(f"lef: {name}", flush=True)
    return macros


def build_library(template):
    macros = build_lef(all_cells(), template)
    (BUILD / "views" / "avstore.lef").write_text(abstract.library(template, macros))
    print("lef: avstore.lef", flush=True)


def copy_views():
    views = BUILD / "views"
    pairs = [(views / f"{name}.lef", ROOT / "cells" / name / f"{name}.lef") for name in all_cells()]
    pairs.append((views / "avstore.lef", ROOT / "lef" / "avstore.lef"))
    for built, committed in pairs:
        if not built.is_file():
            raise FileNotFoundError(f"{built} not built; run make lef")
        committed.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(built, committed)
        print(f"views: {committed.relative_to(ROOT)}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avstore.layout")
    parser.add_argument("step", choices=["gds", "lef", "views", "cells"])
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        names = args.cells or all_cells()
        unknown = [name for name in names if name not in all_cells()]
        if unknown:
            raise source.SourceError(f"no layout source for {', '.join(unknown)}")
        if args.step == "cells":
            print(" ".join(all_cells()))
            return 0
        if args.step == "views":
            copy_views()
            return 0
        template = row_template.get()
        if args.step == "gds":
            for name in names:
                build_gds(name, template)
        elif args.cells:
            build_lef(names, template)
        else:
            build_library(template)
    except (source.SourceError, abstract.AbstractError, kit_rules.KitError,
            FileNotFoundError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
