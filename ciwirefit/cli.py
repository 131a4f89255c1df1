"""Command line: one command per stage, and 'run' for the sample."""

import sys
import time

from .options import chosen_set, parser
from .run import folders


def main(argv=None):
    arguments = parser().parse_args(argv)
    command = arguments.command
    try:
        if command == "model":
            from .line.emit import main_model
            return main_model(arguments)
        if command == "spef":
            from .sta import spef
            folders.write_out(spef.main_spef(arguments, lambda message: print(message, file=sys.stderr)))
            return 0
        if command == "time":
            from .bench import timing
            kind = "long" if arguments.long else "heldout"
            layers, chosen = chosen_set(arguments, kind)
            setup = timing.setup_from_environment(arguments.corner, arguments.header, arguments.netlist,
                                                  arguments.workdir)
            _, _, text = timing.bench(arguments.driver, layers, chosen, setup, dc=arguments.dc, kind=kind,
                                      part=arguments.part)
            print(text)
            return 0
        if command == "pending":
            from . import pending
            return pending.main()
        if command == "report":
            from . import report
            folders.write_out(f"{report.write(arguments.layers, arguments.corners, path=arguments.output)}\n")
            return 0
        if command == "compare":
            from .line import pipeline
            return pipeline.compare_installed(arguments.layers, arguments.corners)

        from .line import pipeline
        if command == "run":
            stages = pipeline.STAGES[pipeline.STAGES.index(arguments.start):]
        else:
            stages = (command,)
        arguments.layers, chosen = chosen_set(arguments)
        started = time.monotonic()
        pipeline.run(stages, arguments.layers, arguments.corners, chosen,
                     install=getattr(arguments, "install", False), count=arguments.jobs,
                     command=" ".join(["ciwirefit", *(sys.argv[1:] if argv is None else argv)]))
        if command == "run" and not arguments.no_report:
            from . import report
            print(report.write(arguments.layers, arguments.corners))
        print(f"ciwirefit {command}: {time.monotonic() - started:.1f} s", file=sys.stderr)
        return 0
    except Exception as error:
        if type(error).__module__.startswith("ciwirefit."):
            print(f"ciwirefit {command}: {error}", file=sys.stderr)
            return 1
        raise
