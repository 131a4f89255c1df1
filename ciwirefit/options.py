"""The command line's options: one command per stage, and 'run' for the sample."""

import argparse

from .kits import kit
from .kits.pins import DRIVERS, LOADS
from .line import linesets
from .line.pipeline import STAGES


def job_count(text):
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"must be a positive count, not {text!r}")
    return count


def corner_name(text):
    """A corner of the corner table that signoff reads, refused with the known ones named."""
    try:
        return kit.corner(text).name
    except kit.KitError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def driver_name(text):
    if text not in DRIVERS:
        raise argparse.ArgumentTypeError(f"the bench has no driver {text!r}; known: {', '.join(DRIVERS)}")
    return text


def class_arguments(parser):
    parser.add_argument("--layers", nargs="+", default=["met5"], choices=sorted(kit.LAYERS))
    parser.add_argument("--corners", nargs="+", default=["tt"], type=corner_name)


def set_arguments(parser, choices):
    chosen = parser.add_mutually_exclusive_group()
    chosen.add_argument("--heldout", default="ci", choices=choices,
                        help="a built-in set of held-out and long lines")
    chosen.add_argument("--lines", help="a line list, one 'layer length width' in um a row, timed as a set of its "
                                        "own named after the file")


def selection_arguments(parser):
    parser.add_argument("--layers", nargs="+", default=None, choices=sorted(kit.LAYERS),
                        help="default: met5, or the layers that --lines names")
    parser.add_argument("--corners", nargs="+", default=["tt"], type=corner_name)
    set_arguments(parser, ["ci", "all", "none"])
    parser.add_argument("--jobs", type=job_count, default=None,
                        help="worker processes (default: the cores this process may run on)")


def chosen_set(arguments, kind=None):
    """The layers and the line set that the arguments choose: the list's own layers unless --layers names
    others, which must hold every layer of the list."""
    if arguments.lines is None:
        return arguments.layers or ["met5"], arguments.heldout
    lines = linesets.read_lines(arguments.lines)
    named = lines.layers(kind)
    if arguments.layers is None:
        if not named:
            raise linesets.LineListError(f"{arguments.lines}: no line of it is timed on the "
                                         f"{'long-line' if kind == 'long' else 'held-out'} benches")
        return named, lines
    left = [layer for layer in named if layer not in arguments.layers]
    if left:
        raise linesets.LineListError(f"{arguments.lines}: it lists {' and '.join(left)} lines, which --layers "
                                     f"{' '.join(arguments.layers)} leaves out")
    return arguments.layers, lines


def run_arguments(argv):
    """The 'run' command's arguments with the layers and set resolved, as tools/main needs them."""
    arguments = parser().parse_args(["run", *argv])
    arguments.layers, arguments.chosen = chosen_set(arguments)
    return arguments


def parser():
    top = argparse.ArgumentParser(prog="ciwirefit", description="Scalable two-Pi models of sky130 met3, met4 and met5 lines")
    commands = top.add_subparsers(dest="command", required=True)

    for stage in STAGES:
        command = commands.add_parser(stage, help=f"the {stage} stage on the selected lines")
        selection_arguments(command)
        if stage == "scale":
            command.add_argument("--install", action="store_true", help="also write the coefficients under models/")

    command = commands.add_parser("run", help="Draw to Scale and the report on a sample")
    selection_arguments(command)
    command.add_argument("--from", dest="start", default="draw", choices=STAGES)
    command.add_argument("--install", action="store_true", help="write the coefficients under models/")
    command.add_argument("--no-report", action="store_true")

    command = commands.add_parser("model", help="print the two-Pi subcircuit of one line")
    command.add_argument("--layer", required=True, choices=sorted(kit.LAYERS))
    command.add_argument("--length", type=float, required=True, help="um")
    command.add_argument("--width", type=float, required=True, help="um")
    command.add_argument("--corner", default="tt", type=corner_name)

    command = commands.add_parser("spef", help="print the SPEF of one line's RC network from a driver pin to a "
                                               "load pin")
    command.add_argument("--layer", choices=sorted(kit.LAYERS))
    command.add_argument("--length", type=float, help="um")
    command.add_argument("--width", type=float, help="um")
    command.add_argument("--dense", help="a dense net (bare.spice or line.spice) instead of the model")
    command.add_argument("--corner", default="tt", type=corner_name)
    example = next(iter(DRIVERS))
    driver = command.add_mutually_exclusive_group(required=True)
    driver.add_argument("--driver", help=f"CELL:PIN, a bench driver's output, e.g. {example}:{DRIVERS[example].output}")
    driver.add_argument("--driver-port", help="an input port of the design that drives the net")
    load = command.add_mutually_exclusive_group(required=True)
    load.add_argument("--load", help=f"CELL:PIN, a bench load pin, e.g. {':'.join(next(iter(LOADS)))}")
    load.add_argument("--load-port", help="an output port of the design that the net ends at")
    command.add_argument("--driver-instance", default="d")
    command.add_argument("--load-instance", default="l")
    command.add_argument("--net", default="line")
    command.add_argument("--design", default="path")

    command = commands.add_parser("time", help="held-out timing bench of one driver into every load pin "
                                               "(run inside signoff)")
    command.add_argument("--driver", required=True, type=driver_name)
    command.add_argument("--layers", nargs="+", default=None, choices=sorted(kit.LAYERS),
                         help="default: met5, or the layers of the list's lines of the bench's kind")
    set_arguments(command, ["ci", "all"])
    command.add_argument("--dc", action="store_true", help="also compare DC resistance and total capacitance")
    command.add_argument("--long", action="store_true", help="time the long lines, whose models are chains")
    command.add_argument("--part", choices=["mux2_1", "a21oi_2", "pad"],
                         help="time only one load cell's pins: mux2_1's, a21oi_2's or the pad's OUT")
    command.add_argument("--corner", type=corner_name)
    command.add_argument("--header")
    command.add_argument("--netlist")
    command.add_argument("--workdir")

    command = commands.add_parser("report", help="write the report of the build and its sign-off (build/report.md)")
    class_arguments(command)
    command.add_argument("--output", help="report file, for example reports/report.md for the committed one")

    command = commands.add_parser("compare", help="compare the built coefficients with the committed ones")
    class_arguments(command)

    commands.add_parser("pending", help="print signoff/pending and fail if an accuracy gate stands on it")
    return top
