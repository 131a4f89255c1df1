"""The report's tables and the sign-off run that its sections read."""

from .kits.pins import short_name
from .run import folders

SIGNOFF = "ciwirefit"


class ReportError(RuntimeError):
    pass


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def percent(value):
    return f"{100.0 * value:.3g}%"


def short(name):
    return short_name(name)


def signoff_report():
    return folders.build_root() / "signoff" / SIGNOFF / "report.json"
