"""Command line of cocoa-drive"""

import argparse
import sys

from . import flow
from .spec import SpecError


def main(argv=None):
    # Send each progress line on as it is printed, also into a pipe or a CI log.
    if hasattr(sys.stdout, "reconfigure"):
        sys.stdout.reconfigure(line_buffering=True)

    parser = argparse.ArgumentParser(prog="cocoa-drive")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("size", "size, write the netlist and lay out"),
                       ("check", "read and check the specification"),
                       ("characterise", "sweep the unit devices"),
                       ("views", "write the netlist and layout from the saved sizes")):
        command = commands.add_parser(name, help=text)
        command.add_argument("spec")
        command.add_argument("--out", default="build/outbuf")
        command.add_argument("--workers", type=int, default=None)
    compare = commands.add_parser("compare", help="compare signoff figures with the hand values")
    compare.add_argument("out")
    compare.add_argument("report")
    commands.add_parser("rating", add_help=False,
                        help="terminal voltages of every device against the kit's ratings")
    commands.add_parser("sense", add_help=False,
                        help="check that every leg gate waits for every gate of the other side")
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["rating"]:
        from .rating import main as rating_main
        return rating_main(argv[1:])
    if argv[:1] == ["sense"]:
        from .sense import main as sense_main
        return sense_main(argv[1:])
    args = parser.parse_args(argv)

    try:
        if args.command == "compare":
            from .compare import CompareError, compare_crowbar
            try:
                return compare_crowbar(args.out, args.report)
            except CompareError as error:
                print(f"cocoa-drive: {error}", file=sys.stderr)
                return 2
        run = flow.Flow(args.spec, args.out, workers=args.workers)
        steps = {"size": flow.STEPS, "check": ["check"], "characterise": ["check", "characterise"],
                 "views": ["check", "views"]}[args.command]
        run.run(steps)
    except SpecError as error:
        print(f"cocoa-drive: {error}", file=sys.stderr)
        return 2
    return 0
