"""One batch ngspice session on one thread, with its log kept beside the deck."""

import os
import re
import time
from pathlib import Path

from .tools import ToolError, run_tool

# messages that void a run even when ngspice exits 0
FAULTS = ("Timestep too small", "simulation(s) aborted", "could not find a valid modelname", "Unknown parameter",
          "no such device", "Error on line", "unknown subckt", "singular matrix")


class SpiceError(RuntimeError):
    pass


def run(deck_path, log_path=None, raw_path=None, limit_s=1800, error_lines=False, init=None):
    """Output and wall seconds of `ngspice -b` on a deck; raises SpiceError on any failure it can see.

    With error_lines, any output line that starts with 'error' fails the run too. Timing decks
    leave that off, because a measure that never crosses prints such a line and is a result.
    With init, those lines become the session's .spiceinit, written beside the deck.
    """
    deck_path = Path(deck_path)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if init is not None:
        (deck_path.parent / ".spiceinit").write_text("\n".join(init) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(deck_path.parent.resolve())
    log_path = Path(log_path) if log_path else deck_path.with_suffix(".log")
    command = ["ngspice", "-b"]
    if raw_path:
        # a raw file left from an earlier run must never be read as this one's
        Path(raw_path).unlink(missing_ok=True)
        command += ["-r", str(Path(raw_path).resolve())]
    command.append(str(deck_path.resolve()))

    started = time.perf_counter()
    try:
        code, output = run_tool(command, deck_path.parent, limit_s, env=environment, log=log_path, replace=True,
                                late=f"ngspice did not finish {deck_path} within {limit_s} s")
    except ToolError as error:
        raise SpiceError(str(error)) from None
    seconds = time.perf_counter() - started

    found = [pattern for pattern in FAULTS if pattern.lower() in output.lower()]
    if error_lines:
        found += [line.strip() for line in output.splitlines() if re.match(r"\s*error", line, re.I)]
    if code != 0 or found:
        detail = "; ".join(found[:3]) or (output.strip().splitlines() or ["no output"])[-1]
        raise SpiceError(f"ngspice failed on {deck_path} (exit {code}): {detail}; log in {log_path}")
    return output, seconds
