"""The reed-match command."""

import argparse
import sys

from . import design, emit, kits, sizing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reed-match")
    commands = parser.add_subparsers(dest="command", required=True)
    helps = {"layout-sizes": "write the Tcl sizes that the layout script reads",
             "bench-params": "write the SPICE parameters of the termination_cell bench"}
    for view, text in helps.items():
        command = commands.add_parser(view, help=text)
        command.add_argument("design")
        command.add_argument("output")
    command = commands.add_parser("size", help="size the cells at the corners and write design.toml")
    command.add_argument("--kit", required=True)
    command.add_argument("--limits", help="locked limits file (default signoff/output_stage_KIT.limits.toml)")
    command.add_argument("--out", help="design file (default designs/KIT/design.toml)")
    command.add_argument("--record-unmet", action="store_true",
                         help="where a figure of the whole stage misses, write the design with the miss in its "
                              "[unmet] table instead of stopping")
    command = commands.add_parser("emit", help="write the xschem schematics and symbols of a design")
    command.add_argument("design")
    command.add_argument("--xschem", help="folder (default xschem/KIT)")
    args = parser.parse_args(argv)

    try:
        if args.command == "size":
            limits = args.limits or f"signoff/output_stage_{args.kit}.limits.toml"
            out = args.out or f"designs/{args.kit}/design.toml"
            result = sizing.size(args.kit, limits, report=lambda line: print(f"reed-match: {line}"),
                                 keep_going=args.record_unmet)
            flag = " --record-unmet" if args.record_unmet else ""
            text = sizing.design_toml(result, f"reed-match size --kit {args.kit}{flag}")
            with open(out, "w") as file:
                file.write(text)
        elif args.command == "emit":
            loaded = design.load(args.design)
            emit.write_schematics(args.design, args.xschem or f"xschem/{loaded.get('kit', 'sky130')}")
        else:
            emit.write(args.command, args.design, args.output)
    except (design.DesignError, kits.KitError, sizing.SizingError) as error:
        print(f"reed-match: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
