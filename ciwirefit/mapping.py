"""python3 -m ciwirefit.mapping: a small design mapped, proved and timed on each corner's path-cell library."""

import argparse
import sys

from .cells import pathcell_library
from .kits import kit
from .run import folders
from .sta.mapping import OUT, MappingError, check

DESCRIPTION = ("Yosys maps a small design on each corner's path-cell library, the mapping is proved equal to its "
               "source,")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ciwirefit.mapping", description=DESCRIPTION)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--libraries", help=f"folder of the path-cell libraries (default {pathcell_library.OUT})")
    parser.add_argument("--out", help=f"folder of the mapping runs (default {OUT})")
    arguments = parser.parse_args(argv)
    try:
        check(arguments.corners, arguments.libraries, arguments.out)
    except (MappingError, kit.KitError, folders.OutputError) as error:
        print(f"mapping: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
