"""The one runner of the external tools: ngspice, Magic, OpenSTA, Yosys and signoff."""

import subprocess
from pathlib import Path


class ToolError(RuntimeError):
    pass


def run_tool(command, cwd, limit, what=None, env=None, log=None, merged=False, replace=False, missing=None,
             late=None):
    """Exit code and output of one tool run, with its output kept in log when one is named.

    A tool that is not installed or cannot start, and a run past its limit (seconds, or None for none), are one
    ToolError each; missing and late replace the usual words where a caller has its own. merged reads standard
    error into standard output as the tool writes them, with no standard input, as Magic needs. replace keeps
    output that is not UTF-8 readable.
    """
    what = what or command[0]
    streams = {"stdout": subprocess.PIPE, "stderr": subprocess.STDOUT} if merged else {"capture_output": True}
    try:
        result = subprocess.run(command, cwd=cwd, env=env, text=True, errors="replace" if replace else None,
                                timeout=limit, stdin=subprocess.DEVNULL if merged else None, **streams)
    except FileNotFoundError:
        raise ToolError(missing or f"{command[0]} is not on PATH") from None
    except OSError as error:
        raise ToolError(f"cannot start {command[0]}: {error}") from None
    except subprocess.TimeoutExpired:
        raise ToolError(late or f"{what} did not finish within {limit} s") from None
    output = result.stdout if merged else result.stdout + result.stderr
    if log is not None:
        Path(log).write_text(output)
    return result.returncode, output
