"""The pending list: print it, and fail if an accuracy gate stands on it."""

import fnmatch
import re
import sys
import tomllib
from pathlib import Path

from .run.folders import ROOT

PENDING = ROOT / "signoff" / "pending"
CONFIGS = ("ciwirefit", "pathcells")
# checks that judge a model's numbers; none of them may be waived by the list
ACCURACY_CHECKS = {"spec", "arcs", "reference", "goals", "faults"}
KEY = re.compile(r"^([A-Za-z0-9_.*-]+):([A-Za-z0-9_.*-]+)(?::(\S+))?$")


class PendingError(RuntimeError):
    pass


def read(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list missing: {path}")
    rows = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: cannot read row: {raw}")
        rows.append((parts[0], parts[1].strip(), number))
    return rows


def spec_rows(config_dir):
    """Names of the [[spec]] rows of every configuration, with their included files."""
    names = set()
    for path in sorted(Path(config_dir).glob("*.toml")):
        with open(path, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise PendingError(f"{path}: {error}") from None
        names.update(row["name"] for row in data.get("spec", []))
    return names


def accuracy_rows(rows, config_dir):
    specs = spec_rows(config_dir)
    found = []
    for key, reason, number in rows:
        name, check, item = KEY.match(key).groups()
        ours = any(fnmatch.fnmatch(config, name) or name.startswith(config + "-") for config in CONFIGS)
        if ours and check in ACCURACY_CHECKS:
            found.append((key, reason, number))
            continue
        if any(fnmatch.fnmatch(row, pattern) for row in specs for pattern in (key, item or "", check)):
            found.append((key, reason, number))
    return found


def main(path=PENDING, config_dir=None):
    config_dir = Path(config_dir) if config_dir else Path(path).parent
    try:
        rows = read(path)
        bad = accuracy_rows(rows, config_dir)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    print(f"signoff/pending, {len(rows)} rows:")
    for key, reason, _ in rows:
        print(f"  {key:34s} {reason}")
    if bad:
        for key, _, number in bad:
            print(f"pending: line {number}: {key} is an accuracy gate, which may never stand on the list",
                  file=sys.stderr)
        return 1
    print("pending: no accuracy gate stands on the list")
    return 0
