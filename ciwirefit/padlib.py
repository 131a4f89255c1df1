"""python3 -m ciwirefit.padlib: the pad's own Liberty at each corner."""

import argparse
import sys
from pathlib import Path

from .cells.gpiov2 import Gpiov2Error
from .cells.padlib import PadlibError, build, grid_report, sample_path
from .cells.pathcell_library import SAMPLE_CORNER
from .kits import kit
from .run import folders, jobs

DESCRIPTION = f"The pad's own Liberty: {kit.KIT['pad']['cell']} with the three pins that the paths use, per corner."


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ciwirefit.padlib", description=DESCRIPTION)
    parser.add_argument("action", choices=("build", "grid"))
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--out", type=Path, default=None)
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--install", action="store_true", help="also copy the tt library to models/")
    options = parser.parse_args(argv)
    if options.action == "grid" and options.install:
        parser.error("--install takes a built library, not the grid")
    command = "python3 -m ciwirefit.padlib build --corners " + " ".join(options.corners)
    try:
        if options.action == "grid":
            return grid_report(options.corners, options.out, options.jobs)
        paths = build(options.corners, options.out, options.jobs, command)
    except (PadlibError, kit.KitError, Gpiov2Error, jobs.JobError, folders.OutputError) as error:
        print(f"ciwirefit.padlib: {error}", file=sys.stderr)
        return 1
    if options.install:
        for path in paths:
            if path.parent.name == SAMPLE_CORNER:
                sample_path().write_text(path.read_text())
                print(f"installed {sample_path()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
