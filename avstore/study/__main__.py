"""Study commands."""

import argparse
import os
import sys
from pathlib import Path

from avstore import rules as kit_rules
from avstore.char import CharError, corners
from avstore.study import grids, session

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("AVSTORE_BUILD", ROOT / "build"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avstore.study")
    parser.add_argument("step", choices=("run", "summary"))
    parser.add_argument("--grid", default="coarse", help="grid of study/grids.toml (default: coarse)")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the specification)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.step == "summary":
            for corner_name in arguments.corner or list(corners.load()):
                rows = session.read(BUILD / "study" / corner_name / "points.csv")
                for entry in session.summary(rows, corner_name):
                    print(" | ".join(entry), flush=True)
            return 0
        topologies, found = grids.load()
        planned = grids.points(topologies, found, arguments.grid)
        print(f"study: grid {arguments.grid}, {len(planned)} points a corner", flush=True)
        session.sessions(planned, arguments.corner or list(corners.load()), BUILD, stage=f"study_{arguments.grid}")
    except (CharError, kit_rules.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
