import argparse
import json
import sys

from . import SwbusError
from .kit import load_kit, place
from .target import EXTRACTED, PLAIN, VIEWS, target_of


def cells_of(kit, args):
    if args.cells:
        groups = {"drivers": kit.tristate, "latch": [kit.latch], "receiver": [kit.receiver]}
        chosen = [cell for name in args.cells.split(",") for cell in groups.get(name, [name])]
        unknown = [c for c in chosen if c not in kit.cells]
        if unknown:
            raise SwbusError(f"kit {kit.name} describes no cell {', '.join(unknown)}")
        return chosen
    if not args.sample:
        return kit.cells
    if getattr(args, "view", None) == EXTRACTED:
        # CI characterises the extracted view's sample driver alone and takes the latch and the
        # receiver from their committed cell files, to keep within its time (design review DR-43)
        return [cell for cell in kit.ci_sample if cell in kit.tristate]
    return list(kit.ci_sample)


def target_from(kit, args):
    """The target of a command: its kit, --corner (the kit's typical corner unless named) and --view."""
    return target_of(kit, args.corner, args.view)


def command_characterise(args):
    from .characterise import characterise
    kit = load_kit(args.kit)
    _, failed = characterise(target_from(kit, args), cells_of(kit, args), refine=args.refine, jobs=args.jobs)
    if failed:
        raise SwbusError(f"{len(failed)} cell(s) have no record: " + "; ".join(failed))


def command_extract(args):
    from .extract import extract
    kit = load_kit(args.kit)
    extract(kit, cells_of(kit, args), jobs=args.jobs)


def command_liberty(args):
    from .liberty import write_library
    write_library(target_from(load_kit(args.kit), args), committed=args.committed)


def library_of(target):
    """The written library of a target under build/lib, read once for the command."""
    path = target.merged(place("build") / "lib")
    if not path.is_file():
        raise SwbusError(f"{target.name}: the written library {path} does not exist; "
                         f"run swbus characterise and swbus liberty for it first")
    return target.liberty(path)


def cases_of(args):
    """The target and the cases named on the command line: every case of a kit, or one case file."""
    from .bus import kit_cases, read_case

    if args.target.endswith(".toml"):
        case = read_case(args.target)
        return target_from(load_kit(case.kit), args), [case]
    from .bus import ci_cases

    kit = load_kit(args.target)
    cases = []
    for case in kit_cases(kit):
        if case.driver in kit.path_misses:
            print(f"case {case.name} is left out: {case.driver} is left out of the written library, its bus "
                  f"paths miss 10% ({kit.path_misses[case.driver]})")
        else:
            cases.append(case)
    if getattr(args, "sample", False):
        cases = [case for case in cases if case.driver in kit.ci_sample]
    target = target_from(kit, args)
    if getattr(args, "ci", False):
        # the plain view also builds every case of the sample driver, which the study and the
        # tests take; the extracted view only those that its paths bench compares
        chosen = {case.name for case in ci_cases(kit, target.view)}
        sample = kit.ci_sample if target.view == PLAIN else ()
        cases = [case for case in cases if case.driver in sample or case.name in chosen]
    return target, cases


def command_bus(args):
    from .bus import write_case

    target, cases = cases_of(args)
    library = library_of(target)
    left_out = []
    for case in cases:
        try:
            folder, _ = write_case(case, target, library)
        except SwbusError as error:
            if "is left out" not in str(error):
                raise
            left_out.append(str(error))
            print(error)
            continue
        print(f"{folder}: path.v, path.sdc, bus.spef")
    if left_out and len(left_out) == len(cases):
        raise SwbusError(f"every case of {args.target} is left out")


def command_sta(args):
    from .bus import CLOCK_TRANSITION, bus_cells, case_folder
    from .sta import time_case

    target, cases = cases_of(args)
    library = library_of(target)
    failed = []
    for case in cases:
        folder = case_folder(case, target)
        if not (folder / "path.v").is_file():
            print(f"{case.name}: left out, no bus files (see swbus bus)")
            continue
        try:
            result = time_case(folder, library, bus_cells(target, case, library), (1, 2), CLOCK_TRANSITION)
        except SwbusError as error:
            failed.append(f"{case.name}: {error}")
            print(f"FAIL {case.name}: {error}")
            continue
        (folder / "sta.json").write_text(json.dumps({"case": case.name, "factors": result}, indent=1) + "\n")
        print(f"{case.name}: " + ", ".join(f"factor {factor} {edge} {values['delay'] * 1e9:.4f} ns"
                                           for factor, edges in result.items() for edge, values in edges.items()))
    if failed:
        raise SwbusError(f"{len(failed)} case(s) failed: " + "; ".join(failed))


def command_playback(args):
    from .bus import ci_cases
    from .playback import (play_cases, played_record, read_record, record_differences, record_path,
                           write_record)

    target, cases = cases_of(args)
    kit = target.kit
    if args.check and args.target.endswith(".toml"):
        raise SwbusError(f"--check picks the kit's own sample cases, so it takes a kit, not the case file "
                         f"{args.target}")
    if args.ci or args.check:
        cases = ci_cases(kit, target.view)
    if args.check:
        cases = [case for case in cases if case.driver in kit.ci_sample]
        stored = {case.name: read_record(case, target) for case in cases}
    library = library_of(target)
    played = play_cases(cases, target, library, args.jobs, fresh=args.check)
    rows = [result for _, _, result in played]
    summary = target.case_folder(place("build") / "playback") / "playback.csv"
    summary.parent.mkdir(parents=True, exist_ok=True)
    lines = ["case,kind,edge,delay_ns,bus_delay_ns,crossings,step_ps"]
    lines += [f"{r['case']},{r['kind']},{r['edge']},{r['delay'] * 1e9:.6f},{r['bus_delay'] * 1e9:.6f},"
              f"{r['crossings']},{r['step'] * 1e12:.3f}" for r in rows]
    summary.write_text("\n".join(lines) + "\n")
    for r in rows:
        print(f"{r['case']} {r['kind']} {r['edge']}: {r['delay'] * 1e9:.4f} ns"
              + (" (more than one crossing)" if r["crossings"] > 1 else ""))

    if not args.check:
        # records only of the cases that the paths bench compares
        compared = {case.name for case in ci_cases(kit, target.view)}
        for case in cases:
            if case.name in compared:
                print(f"{case.name}: {write_record(played_record(case, target, played), record_path(case, target))}")
        return
    differences = []
    for case in cases:
        found = record_differences(played_record(case, target, played), stored[case.name])
        print(f"{case.name}: " + (f"{len(found)} difference(s) from its record" if found else "as its record"))
        differences += found
    if differences:
        raise SwbusError(f"{len(differences)} difference(s) between the fresh playback and its records: "
                         + "; ".join(differences))


def studied_cases(args):
    """The cases of the study: those named, or with --ci the sample driver's case at N = 4."""
    from .bus import ci_cases

    target, cases = cases_of(args)
    kit = target.kit
    if args.ci and args.target.endswith(".toml"):
        raise SwbusError(f"--ci picks the kit's own sample case, so it takes a kit, not the case file {args.target}")
    if args.ci:
        # one case a kit fits CI's hour: 9 offsets of a sky130 case take about 10 CPU minutes
        cases = [case for case in ci_cases(kit, target.view) if case.driver in kit.ci_sample and case.segments == 4]
    return target, cases


def command_study(args):
    from .study import OFFSETS_CI, OFFSETS_MAKE, check_count, run_study

    count = args.offsets if args.offsets is not None else (OFFSETS_CI if args.ci else OFFSETS_MAKE)
    check_count(count)
    target, cases = studied_cases(args)
    library = library_of(target)
    found = run_study(target, cases, library, count, args.jobs)
    failed = [f"{case} {edge}" for case, edges in found.items() for edge, figure in edges.items()
              if "failure" in figure]
    if failed:
        raise SwbusError(f"{len(failed)} case edge(s) have no maximum inside their window: " + ", ".join(failed))


def command_model(args):
    from .model import run_model

    target, cases = studied_cases(args)
    run_model(target, cases, library_of(target))


def command_report(args):
    from .report import characterisation_report, model_report, paths_report, study_report

    writers = {"characterisation": characterisation_report, "paths": paths_report, "study": study_report,
               "model": model_report}
    unknown = [part for part in args.parts if part not in writers]
    if unknown:
        raise SwbusError(f"no report {', '.join(unknown)} (reports: {', '.join(writers)})")
    for part in args.parts or list(writers):
        print(writers[part]())


def corner_and_view(step):
    step.add_argument("--corner", help="a corner of the kit description; the kit's typical corner by default")
    step.add_argument("--view", choices=VIEWS, help="the netlist view; plain by default")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="swbus")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("extract", help="extract each cell's layout with Magic into netlists/")
    step.add_argument("kit")
    step.add_argument("--cells")
    step.add_argument("--jobs", type=int)
    step.set_defaults(run=command_extract, sample=False)

    step = commands.add_parser("characterise", help="simulate the cells of a kit and write their records")
    step.add_argument("kit")
    corner_and_view(step)
    step.add_argument("--cells")
    step.add_argument("--sample", action="store_true", help="only the kit's ci_sample")
    step.add_argument("--refine", action="store_true", help="search the grid again and write grids/")
    step.add_argument("--jobs", type=int)
    step.set_defaults(run=command_characterise)

    step = commands.add_parser("liberty", help="write Liberty from the records")
    step.add_argument("kit")
    corner_and_view(step)
    step.add_argument("--committed", action="store_true",
                      help="take cells without a fresh record from the committed lib/")
    step.set_defaults(run=command_liberty)

    step = commands.add_parser("bus", help="write the Verilog, SDC and SPEF of bus cases under build/bus")
    step.add_argument("target", help="a kit, or a case file (.toml)")
    corner_and_view(step)
    step.add_argument("--sample", action="store_true", help="only the cases of the kit's ci_sample driver")
    step.add_argument("--ci", action="store_true",
                      help="the cases of the ci_sample driver and those that CI plays back")
    step.set_defaults(run=command_bus)

    step = commands.add_parser("sta", help="time the bus cases with OpenSTA at coupling factors 1 and 2")
    step.add_argument("target", help="a kit, or a case file (.toml)")
    corner_and_view(step)
    step.add_argument("--sample", action="store_true", help="only the cases of the kit's ci_sample driver")
    step.add_argument("--ci", action="store_true",
                      help="the cases of the ci_sample driver and those that CI plays back")
    step.set_defaults(run=command_sta)

    step = commands.add_parser("playback", help="play the timed bus cases back in ngspice")
    step.add_argument("target", help="a kit, or a case file (.toml)")
    corner_and_view(step)
    step.add_argument("--sample", action="store_true", help="only the cases of the kit's ci_sample driver")
    step.add_argument("--ci", action="store_true", help="only the cases that the paths bench compares")
    step.add_argument("--check", action="store_true",
                      help="play the ci_sample driver's compared cases back afresh and hold them to their records")
    step.add_argument("--jobs", type=int)
    step.set_defaults(run=command_playback)

    step = commands.add_parser("study", help="sweep the neighbours of each bus case over offset in ngspice")
    step.add_argument("target", help="a kit, or a case file (.toml)")
    corner_and_view(step)
    step.add_argument("--ci", action="store_true", help="only the ci_sample driver's case at N = 4, with 9 offsets")
    step.add_argument("--offsets", type=int, help="offsets a sweep (odd, 3 or more); 41, or 9 with --ci")
    step.add_argument("--jobs", type=int)
    step.set_defaults(run=command_study)

    step = commands.add_parser("model", help="play the single-pole crosstalk model back against the study's curves")
    step.add_argument("target", help="a kit, or a case file (.toml)")
    corner_and_view(step)
    step.add_argument("--ci", action="store_true", help="only the case that CI studies")
    step.set_defaults(run=command_model)

    step = commands.add_parser("report", help="write reports/ from the grids and the last sign-off runs")
    # no choices here: argparse refuses an empty list against them, which is the default of all parts
    step.add_argument("parts", nargs="*", help="the reports to write (characterisation, paths, study, "
                                               "model); all of them when none is named")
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
