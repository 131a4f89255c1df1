"""python3 -m ciwirefit.pathcells: the path-cell Liberty's build and its checks."""

import argparse
import shutil
import sys
from pathlib import Path

from . import pending
from .cells.covers import BENCHES, SLEW_INDEX_ROW, bench_lookups, bench_slews, covered
from .cells.pathcell_library import NETLISTS, OUT, SAMPLE_CORNER, SIGNED, build, grid_report, same_netlists, sample_path
from .cells.pathcells import CELLS, PathcellError
from .kits import kit
from .run import folders, jobs
from .sta.sides import sides_report

DESCRIPTION = (f"Path-cell Liberty: the extracted {kit.KIT.library('sc_hd')['name']} path cells characterised in "
               "ngspice, one library per corner.")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ciwirefit.pathcells", description=DESCRIPTION)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="characterise the path cells and write one Liberty per corner")
    command.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    command.add_argument("--netlists", help=f"folder of the extracted cells (default {NETLISTS})")
    command.add_argument("--out", help=f"folder of the libraries (default {OUT})")
    command.add_argument("--cells", nargs="+", default=list(CELLS))
    command.add_argument("--jobs", type=int, default=None)
    command.add_argument("--install", action="store_true",
                         help=f"also copy the {SAMPLE_CORNER} library to models/ as the committed sample")
    command = commands.add_parser("sides", help="OpenSTA on each side state's group with its side inputs tied")
    command.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    command.add_argument("--out", help=f"folder of the libraries (default {OUT})")
    command = commands.add_parser("netlists", help="the characterised netlists against those signoff simulated")
    command.add_argument("--netlists", help=f"folder of the extracted cells (default {NETLISTS})")
    command.add_argument("--signed", help=f"folder of signoff's netlists (default {SIGNED})")
    command = commands.add_parser("covers", help="every slew the benches give at a path-cell load pin, and every "
                                                 "lookup of OpenSTA on a path-cell or pad table, lies inside the "
                                                 "index of its corner")
    command.add_argument("--benches", help=f"folder of the benches' results (default {BENCHES})")
    command = commands.add_parser("grid", help="simulate every midpoint of the grids and print the worst "
                                               "interpolation misses")
    command.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    command.add_argument("--cells", nargs="+", default=list(CELLS))
    command.add_argument("--netlists", help=f"folder of the extracted cells (default {NETLISTS})")
    command.add_argument("--out", default=str(Path("build") / "lib" / "grid"))
    command.add_argument("--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)
    if arguments.command == "build" and arguments.install and sorted(arguments.cells) != sorted(CELLS):
        parser.error("--install takes the library of every path cell, so --cells must be left out")
    try:
        if arguments.command == "build":
            command = " ".join(["python3 -m ciwirefit.pathcells", *(sys.argv[1:] if argv is None else argv)])
            for path in build(arguments.corners, arguments.netlists, arguments.out, arguments.jobs, arguments.cells,
                              command):
                print(path)
                if arguments.install and path.name == sample_path().name:
                    shutil.copyfile(path, sample_path())
                    print(sample_path())
        elif arguments.command == "sides":
            return sides_report(arguments.corners, arguments.out)
        elif arguments.command == "netlists":
            same_netlists(arguments.netlists, arguments.signed)
            print("pathcells netlists: the characterised cells are the ones signoff simulated")
        elif arguments.command == "covers":
            lookups, ends = bench_lookups(arguments.benches)
            covered(bench_slews(arguments.benches), lookups, ends,
                    any(row[0] == SLEW_INDEX_ROW for row in pending.read()))
        elif arguments.command == "grid":
            return grid_report(arguments.cells, arguments.corners, arguments.netlists, arguments.out, arguments.jobs)
        return 0
    except (PathcellError, kit.KitError, jobs.JobError, pending.PendingError, folders.OutputError) as error:
        print(f"pathcells {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
