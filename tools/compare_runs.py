#!/usr/bin/env python3
"""Dense-path delay and slew of two held-out runs, line by line, as an RST table per driver.

Reads the bench tables (heldout_*/CORNER/*.csv) that two signoff runs of the held-out benches
left under build/signoff/ciwirefit/spec, pairs each corner, driver, load pin, line and edge,
and prints the range of the change from the first run to the second, in percent, per driver
and corner, with the worst model error of each run as a share of its bound. Every path of
one run must be in the other, and a row that can't be read fails.

    python3 tools/compare_runs.py FIRST_SPEC_FOLDER SECOND_SPEC_FOLDER
"""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ciwirefit.kits.pins import short_name as short  # noqa: E402

FIELDS = ("driver", "load", "pin", "line", "edge", "dense_delay_ps", "dense_slew_ps",
          "model_delay_of_bound", "model_slew_of_bound")


class CompareError(RuntimeError):
    pass


def read(folder):
    rows = {}
    files = sorted(Path(folder).glob("heldout_*/*/*.csv"))
    if not files:
        raise CompareError(f"{folder}: no held-out bench tables")
    for path in files:
        corner = path.parent.name
        with open(path, newline="") as handle:
            for number, row in enumerate(csv.DictReader(handle), start=2):
                try:
                    key = (corner, *(row[name] for name in FIELDS[:5]))
                    values = {name: float(row[name]) for name in FIELDS[5:]}
                except (KeyError, TypeError, ValueError):
                    raise CompareError(f"{path} line {number}: cannot read the row") from None
                if key in rows:
                    raise CompareError(f"{path} line {number}: path {key} twice")
                rows[key] = values
    return rows


def compare(first, second):
    if first.keys() != second.keys():
        missing = sorted(first.keys() ^ second.keys())
        raise CompareError(f"the runs hold different paths, for example {missing[0]}")
    groups = {}
    for key, old in first.items():
        new = second[key]
        group = groups.setdefault((key[0], key[1]), {"delay": [], "slew": [], "first": 0.0, "second": 0.0})
        for what in ("delay", "slew"):
            group[what].append(100.0 * (new[f"dense_{what}_ps"] / old[f"dense_{what}_ps"] - 1.0))
            group["first"] = max(group["first"], old[f"model_{what}_of_bound"])
            group["second"] = max(group["second"], new[f"model_{what}_of_bound"])
    return groups


def table(groups):
    out = [".. list-table::", "   :header-rows: 1", "",
           "   * - corner", "     - driver", "     - paths", "     - dense delay change (%)",
           "     - dense slew change (%)", "     - worst model error, first run (share of bound)",
           "     - worst model error, second run (share of bound)"]
    for (corner, driver), group in sorted(groups.items()):
        out += [f"   * - {corner}", f"     - {short(driver)}", f"     - {len(group['delay'])}",
                f"     - {min(group['delay']):+.1f} to {max(group['delay']):+.1f}",
                f"     - {min(group['slew']):+.1f} to {max(group['slew']):+.1f}",
                f"     - {group['first']:.4f}", f"     - {group['second']:.4f}"]
    return "\n".join(out)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        print(table(compare(read(argv[0]), read(argv[1]))))
    except CompareError as error:
        print(f"compare_runs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
