"""python3 -m ciwirefit.gpiov2: the pad's build copy, its mode checks, its blocks against it, and their bench."""

import argparse
import json
import sys
from pathlib import Path

from .cells.gpiov2 import MODES, READ, build, default_folder
from .cells.gpiov2_runs import EDGES, check_mode, compare, esd_effect, sign_off_bench
from .kits import kit
from .run import folders

DESCRIPTION = f"The {kit.KIT['pad']['cell']} pad: build netlist, operating point and reduced blocks."


def main(argv=None):
    try:
        return run_action(argv)
    except OSError as error:
        print(f"python3 -m ciwirefit.gpiov2: {error.filename or 'output'}: {folders.cause(error)}", file=sys.stderr)
        return 1
    except Exception as error:
        if type(error).__module__.startswith("ciwirefit."):
            print(f"python3 -m ciwirefit.gpiov2: {error}", file=sys.stderr)
            return 1
        raise


def run_action(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ciwirefit.gpiov2", description=DESCRIPTION)
    parser.add_argument("action", choices=("build", "check", "compare", "esd", "bench"))
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("--folder", type=Path, default=None)
    options = parser.parse_args(argv)
    folder = options.folder or default_folder()
    status = 0

    if options.action == "build":
        for name, path in build(folder).items():
            print(f"{name}: {path}")
        return 0

    if options.action == "bench":
        return sign_off_bench()

    for name in options.corners:
        corner = kit.corner(name)
        if options.action == "check":
            for mode in MODES:
                reading = check_mode(mode, corner, folder / "check" / name)
                print(f"{name} {mode}: {READ[mode][0]} {reading['before']:.3g} / {reading['high']:.3g} / "
                      f"{reading['after']:.3g} V ({reading['seconds']:.0f} s)")
        elif options.action == "compare":
            result = compare(corner, folder / "compare" / name)
            (folder / "compare" / name / "compare.json").write_text(json.dumps(result, indent=1, default=str))
            for entry in result["rows"]:
                scale, unit = (1e12, "ps") if entry["figure"] == "delay" else (1e15, "fC")
                print(f"{name} {entry['block']} {entry['figure']} {entry['edge']}: pad {entry['pad'] * scale:.4f} {unit}, "
                      f"block {entry['block_value'] * scale:.4f} {unit}, difference {entry['difference'] * scale:+.4f} "
                      f"(limit {entry['limit'] * scale:.4f}) {'within' if entry['within'] else 'OUTSIDE'}")
                if not entry["within"]:
                    status = 1
            print(f"{name} seconds: " + ", ".join(f"{key} {value:.1f}" for key, value in result["seconds"].items()))
        else:
            result = esd_effect(corner, folder / "esd" / name)
            (folder / "esd" / name / "esd.json").write_text(json.dumps(result, indent=1))
            for edge in EDGES:
                print(f"{name} {edge}: nfet {result['nfet'][edge] * 1e12:.3f} ps, removed "
                      f"{result['removed'][edge] * 1e12:.3f} ps, difference {result['difference'][edge] * 1e12:+.3f} ps")
    return status


if __name__ == "__main__":
    raise SystemExit(main())
