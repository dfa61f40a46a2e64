"""The reed-match command."""

import argparse
import sys

from . import design, emit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reed-match")
    commands = parser.add_subparsers(dest="command", required=True)
    helps = {"layout-sizes": "write the Tcl sizes that the layout script reads",
             "bench-params": "write the SPICE parameters of the termination_cell bench"}
    for view, text in helps.items():
        command = commands.add_parser(view, help=text)
        command.add_argument("design")
        command.add_argument("output")
    args = parser.parse_args(argv)

    try:
        emit.write(args.command, args.design, args.output)
    except design.DesignError as error:
        print(f"reed-match: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
