"""python3 -m ciwirefit.kitcorners: why our path-cell libraries meet or miss the kit's tables."""

import argparse
import json
import sys
import time
from pathlib import Path

from .cells import pathcell_library, pathcells
from .cells.kitcorners import (OUT, StudyError, currents, currents_text, libraries, libraries_text, spread,
                               spread_text)
from .kits import kit
from .run import jobs

DESCRIPTION = (f"Why our path-cell libraries meet or miss the kit's {kit.KIT.library('sc_hd')['name']} tables, corner "
               "by corner.")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ciwirefit.kitcorners", description=DESCRIPTION)
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("spread", "buf_8's corner ratios at the kit's table points, the kit's and ngspice's"),
                       ("current", "on-current of nfet_01v8 and pfet_01v8_hvt at tt, ss and ff in both model sets"),
                       ("libraries", "inv_1 and buf_8 at every kit corner, and signoff's median against its tables")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--netlists", help=f"folder of the extracted cells (default {pathcell_library.NETLISTS})")
        command.add_argument("--out", help=f"folder of the decks and libraries (default {OUT})")
        command.add_argument("--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)
    netlists = Path(arguments.netlists) if arguments.netlists else kit.ROOT / pathcell_library.NETLISTS
    out = Path(arguments.out) if arguments.out else kit.ROOT / OUT
    started = time.monotonic()
    try:
        if arguments.command == "spread":
            rows, dropped, seconds = spread(netlists, out, arguments.jobs)
            text = spread_text(rows) + "".join(f"\n{kind} at {slew / pathcells.PS:.4g} ps and {load / pathcells.FF:.4g} fF "
                                               "is left out, since a delay there is zero or less"
                                               for kind, slew, load in dropped)
        elif arguments.command == "current":
            rows, seconds = currents(out, arguments.jobs)
            text = currents_text(rows)
        else:
            rows, files, seconds = libraries(netlists, out, arguments.jobs)
            repeated = sum(len(row["repeats"]) for row in rows)
            text = (libraries_text(rows) + f"\n\n{files} files, {len(rows)} corners ({repeated} _ccsnoise files "
                    "repeat a corner)")
    except (StudyError, pathcells.PathcellError, kit.KitError, jobs.JobError) as error:
        print(f"kitcorners {arguments.command}: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{arguments.command}.json").write_text(json.dumps(rows, indent=1) + "\n")
    print(text)
    print(f"\n{seconds / 60:.2f} ngspice core-minutes, {time.monotonic() - started:.0f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
