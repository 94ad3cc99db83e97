import argparse
import sys

from . import SwbusError
from .kit import load_kit


def cells_of(kit, args):
    if args.cells:
        groups = {"drivers": kit.tristate, "latch": [kit.latch], "receiver": [kit.receiver]}
        chosen = [cell for name in args.cells.split(",") for cell in groups.get(name, [name])]
        unknown = [c for c in chosen if c not in kit.cells]
        if unknown:
            raise SwbusError(f"kit {kit.name} describes no cell {', '.join(unknown)}")
        return chosen
    return list(kit.ci_sample) if args.sample else kit.cells


def command_characterise(args):
    from .characterise import characterise
    kit = load_kit(args.kit)
    failed = []
    for corner in args.corner or kit.signed_corners:
        cells = cells_of(kit, args)
        _, failures = characterise(kit, corner, cells, refine=args.refine, jobs=args.jobs)
        failed += failures
    if failed:
        raise SwbusError(f"{len(failed)} cell(s) have no record: " + "; ".join(failed))


def command_liberty(args):
    from .liberty import write_library
    kit = load_kit(args.kit)
    for corner in args.corner or kit.signed_corners:
        write_library(kit, corner, committed=args.committed)


def command_report(args):
    from .report import characterisation_report
    print(characterisation_report())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="swbus")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("characterise", help="simulate the cells of a kit and write their records")
    step.add_argument("kit")
    step.add_argument("--corner", action="append")
    step.add_argument("--cells")
    step.add_argument("--sample", action="store_true", help="only the kit's ci_sample")
    step.add_argument("--refine", action="store_true", help="search the grid again and write grids/")
    step.add_argument("--jobs", type=int)
    step.set_defaults(run=command_characterise)

    step = commands.add_parser("liberty", help="write Liberty from the records")
    step.add_argument("kit")
    step.add_argument("--corner", action="append")
    step.add_argument("--committed", action="store_true",
                      help="take cells without a fresh record from the committed lib/")
    step.set_defaults(run=command_liberty)

    step = commands.add_parser("report", help="write reports/ from the grids and the last sign-off runs")
    step.set_defaults(run=command_report)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except SwbusError as error:
        print(f"swbus {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
