#!/usr/bin/env python3
"""Writes the held-out benches of signoff/ciwirefit.toml and the rows of signoff/ciwirefit.limits.toml.

Both are written between their BEGIN and END marker lines from the driver and load tables in
ciwirefit/timing.py, so every pair has its bench and its four rows. Run with --check to compare.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ciwirefit import timing  # noqa: E402

LAYERS = ("met4", "met5")
DC_BENCH = ("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__mux2_1", "A0")
BEGIN = "# BEGIN held-out {what}, written by tools/signoff_tables.py from the tables in ciwirefit/timing.py"
END = "# END held-out {what}"


def pairs():
    for driver in timing.DRIVERS:
        for load, pin in timing.LOADS:
            yield driver, load, pin


def benches():
    out = []
    for driver, load, pin in pairs():
        name = timing.Path_(driver, load, pin).bench
        dc = " --dc" if (driver, load, pin) == DC_BENCH else ""
        cells = [driver] if driver == load else [driver, load]
        # a bench with the pad at either end took 2 to 5 minutes a corner on a loaded core
        minutes = 15 if timing.PAD in (driver, load) else 5
        out += ["[[bench]]",
                f'name = "{name}"',
                f'command = "python3 -m ciwirefit time --driver {driver} --load {load} --pin {pin} '
                f'--layers {" ".join(LAYERS)} --heldout $heldout{dc}"',
                "cell = [" + ", ".join(f'"{cell}"' for cell in cells) + "]",
                f"minutes = {minutes}",
                ""]
    return out


def rows():
    out = []
    for driver, load, pin in pairs():
        bench = timing.Path_(driver, load, pin).bench
        for what in ("delay", "slew"):
            for edge in timing.EDGES:
                out += ["[[spec]]",
                        f'name = "{bench}_{what}_{edge}"',
                        f'figure = "{bench}.{what}_{edge}_of_bound"',
                        "max = 1.0",
                        f'about = "worst {edge} {what} error of the two-Pi against the bare line\'s dense net, met4 and met5, '
                        f'as a share of 5% or 2 ps"',
                        ""]
    bench = timing.Path_(*DC_BENCH).bench
    for layer in LAYERS:
        for what, model in (("resistance", "2 Rs"), ("capacitance", "4 Cox and two Cend")):
            out += ["[[spec]]",
                    f'name = "dc_{layer}_{what}"',
                    f'figure = "{bench}.{layer}_dc_{what}_err_abs_pct"',
                    "max = 5",
                    'unit = "%"',
                    f'about = "worst {what} error of the two-Pi ({model}) against the bare line\'s dense net, '
                    f'CI-sample and minimum-width {layer} lines"',
                    ""]
    return out


def splice(path, what, lines):
    text = path.read_text().splitlines()
    begin, end = BEGIN.format(what=what), END.format(what=what)
    if begin not in text or end not in text:
        raise SystemExit(f"{path}: marker lines for {what} are missing")
    start, stop = text.index(begin), text.index(end)
    return "\n".join(text[:start + 1] + lines + text[stop:]) + "\n"


def main(check=False):
    targets = {ROOT / "signoff" / "ciwirefit.toml": ("benches", benches()),
               ROOT / "signoff" / "ciwirefit.limits.toml": ("rows", rows())}
    stale = []
    for path, (what, lines) in targets.items():
        text = splice(path, what, lines)
        if check:
            if text != path.read_text():
                stale.append(str(path.relative_to(ROOT)))
        else:
            path.write_text(text)
    if stale:
        print(f"not as tools/signoff_tables.py writes them: {', '.join(stale)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main("--check" in sys.argv[1:]))
