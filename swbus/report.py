import csv
import json
import tomllib
from pathlib import Path

from . import SwbusError
from .kit import ROOT, load_kit, place
from .table import bilinear
from .target import EXTRACTED, PLAIN, target_of

KITS = ("sky130hd", "sg13g2", "sky130hdll")
# the hdll twins of the sky130hd cells, whose delays the report sets side by side
TWINS = ("sky130hdll", "sky130hd")


def reference(name):
    """The target whose figures reports/ gives: the plain view at the kit's typical corner."""
    return target_of(load_kit(name))


def signoff_figures(name):
    """report.json of the last run of the sign-off configuration signoff/NAME.toml."""
    path = place("build") / "signoff" / name / "report.json"
    if not path.is_file():
        raise SwbusError(f"{path} does not exist; run signoff run signoff/{name}.toml first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SwbusError(f"{path} is garbled: {error}") from None
    if not isinstance(report, dict):
        raise SwbusError(f"{path} is garbled: it holds no object")
    return report, path


def bench_figures(kit, bench):
    """Figures that a bench of the last sign-off run printed, from its command log."""
    logs = sorted((place("build") / "signoff" / kit / "spec" / bench).glob("*/command.log"))
    if not logs:
        raise SwbusError(f"no log of bench {bench} under build/signoff/{kit}; run signoff run signoff/{kit}.toml first")
    figures = {}
    for log in logs:
        for line in log.read_text().splitlines():
            name, equals, value = line.partition(" = ")
            if equals and name.isidentifier():
                try:
                    figures[name] = float(value)
                except ValueError:
                    raise SwbusError(f"{log}: figure line {line!r} is garbled") from None
    return figures


DELAY_TABLES = {"cell_rise": "rise", "cell_fall": "fall"}
SLEW_TABLES = ("rise_transition", "fall_transition")


def shown(path):
    """A path as the report names it, from the project's root where it lies inside."""
    try:
        return str(Path(path).resolve().relative_to(Path(ROOT).resolve()))
    except ValueError:
        return str(path)


def configuration(target):
    """The name of the sign-off configuration of a target's view: KIT, or KIT-VIEW for a view other than plain."""
    return target.kit.name if target.view == PLAIN else f"{target.kit.name}-{target.view}"


def checks_run(report, path):
    """How much of its configuration a run checked: whole, or the --only that it took."""
    try:
        ran, left = list(report["checks"]), list(report["not_run"])
    except (KeyError, TypeError):
        raise SwbusError(f"{path} is garbled: it lacks checks or not_run") from None
    return "whole" if not left else "--only " + (",".join(ran) or "nothing")


def reference_entries(path):
    """The delay and slew entries of a reference check, as (own, kit) pairs in ps by cell."""
    if not path.is_file():
        raise SwbusError(f"{path} does not exist; the reference check of that run wrote no entries")
    entries = {}
    with path.open(newline="") as handle:
        rows = csv.DictReader(handle)
        if not {"cell", "table", "own_ps", "kit_ps"} <= set(rows.fieldnames or ()):
            raise SwbusError(f"{path} is garbled: its header is {rows.fieldnames}")
        for number, row in enumerate(rows, 2):
            if None in row or None in row.values():
                raise SwbusError(f"{path}: line {number} is garbled")
            if row["table"] not in DELAY_TABLES and row["table"] not in SLEW_TABLES:
                continue
            try:
                entries.setdefault(row["cell"], []).append((float(row["own_ps"]), float(row["kit_ps"])))
            except ValueError:
                raise SwbusError(f"{path}: line {number} is garbled") from None
    if not entries:
        raise SwbusError(f"{path} holds no delay or slew entry")
    return entries


def signoff_median(target):
    """The kit median of a target's view from the last sign-off run of its configuration, with the run's
    verdict and checks, the reference check's own items and its entries."""
    name = configuration(target)
    report, path = signoff_figures(name)
    run = checks_run(report, path)
    check = report["checks"].get("reference") if isinstance(report["checks"], dict) else None
    if not isinstance(check, dict):
        raise SwbusError(f"{path}: the reference check did not run ({run}); run signoff run signoff/{name}.toml "
                         "whole or with --only reference")
    figure = f"kit_median_error_{target.corner}_{target.view}_pct"
    try:
        median = float(report["figures"][figure])
        items = [(str(item["name"]), str(item["text"])) for item in check["items"]
                 if str(item["name"]).startswith(f"{target.corner}/")]
        verdict, status = str(report["verdict"]), str(check["status"])
    except KeyError as error:
        raise SwbusError(f"{path} has no {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise SwbusError(f"{path} is garbled: {error}") from None
    if not items:
        raise SwbusError(f"{path}: the reference check has no item of corner {target.corner}")
    return {"configuration": name, "path": path, "run": run, "verdict": verdict, "status": status,
            "median": median, "items": items,
            "entries": reference_entries(path.parent / "models" / f"reference.{target.corner}.csv")}


def written_library(target):
    """The merged library of a target, the committed one under lib/ where there is one, else build/lib's."""
    committed, built = target.merged(place("lib")), target.merged(place("build") / "lib")
    for path in (committed, built):
        if path.is_file():
            return target.liberty(path)
    raise SwbusError(f"{target.name} has no library: neither {committed} nor {built} exists")


def written_median(figures, library, kit):
    """The kit median of the cells that a written library holds, in percent, over the sign-off run's own
    entries of those cells, with the cells; the run's figure itself where its entries hold the same cells."""
    from .model import summary

    written = [cell for cell in kit.cells if library.has_cell(cell)]
    entries = figures["entries"]
    unseen = [cell for cell in written if cell not in entries]
    if unseen:
        raise SwbusError(f"the reference check of {figures['path']} has no entry of {', '.join(unseen)}, which "
                         f"{library.path} holds, so that run read another library")
    if not written:
        raise SwbusError(f"{library.path} holds no cell of kit {kit.name}")
    if set(written) == set(entries):
        return figures["median"], written
    errors = []
    for cell in written:
        for own, table in entries[cell]:
            if table == 0:
                raise SwbusError(f"the reference check of {figures['path']} has a kit entry of 0 ps for {cell}")
            errors.append(100.0 * (own - table) / table)
    return summary(errors)[0], written


def first_delay_table(library, cell):
    """Pin, related pin, timing type and name of the first delay table of a cell with two indices."""
    from .kitlib import unquoted

    for pin in library.cell(cell).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for table in timing.groups:
                if table.group_name in DELAY_TABLES and "index_2" in {a.name for a in table.attributes}:
                    return (unquoted(pin.args[0]), unquoted(timing["related_pin"]), unquoted(timing["timing_type"]),
                            table.group_name)
    raise SwbusError(f"{library.path}: cell {cell} has no delay table with two indices")


def delay_at(library, cell, arc, slew, load):
    """One delay table of a cell looked up as a timer would at a slew and load in s and F; in s."""
    time, capacitance = library.header.scale["time_unit"], library.header.scale["capacitive_load_unit"]
    slews, loads, values = library.table(cell, *arc)
    if loads is None:
        raise SwbusError(f"{library.path}: the {arc[3]} table of {cell} from {arc[1]} to {arc[0]} has one index")
    try:
        found = bilinear([s * time for s in slews], [c * capacitance for c in loads], values, slew, load)
    except SwbusError as error:
        raise SwbusError(f"{library.path}: {cell} {arc[1]}-{arc[0]} {arc[3]}: {error}") from None
    return found * time


def delay_comparison(plain, extracted, cell):
    """The first delay table of a cell in the plain library at the middle index of each axis, against the
    same arc and edge in the extracted library at that slew and load."""
    arc = first_delay_table(plain, cell)
    slews, loads, _ = plain.table(cell, *arc)
    scale = plain.header.scale
    slew = slews[len(slews) // 2] * scale["time_unit"]
    load = loads[len(loads) // 2] * scale["capacitive_load_unit"]
    found = {view: delay_at(library, cell, arc, slew, load) for view, library in
             ((PLAIN, plain), (EXTRACTED, extracted))}
    if found[PLAIN] <= 0:
        raise SwbusError(f"{plain.path}: {cell} has a delay of {found[PLAIN]:g} s at the middle of its first table")
    pin, related, timing_type, table = arc
    return {"arc": f"{related}-{pin}.{timing_type}", "edge": DELAY_TABLES[table], "slew": slew, "load": load,
            PLAIN: found[PLAIN], EXTRACTED: found[EXTRACTED],
            "difference_pct": 100.0 * (found[EXTRACTED] - found[PLAIN]) / found[PLAIN]}


def grid_effort(path):
    """Transients and CPU seconds of a cell's grid search."""
    try:
        data = tomllib.loads(path.read_text())
        return int(data["transients"]), float(data["cpu_seconds"])
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SwbusError(f"{path} is garbled: {error!r}") from None


def extracted_lines(kit):
    """A kit's extracted-view part: the kit median of both views, one delay of each cell in both and the
    effort of the extracted grid search."""
    views = {view: target_of(kit, view=view) for view in (PLAIN, EXTRACTED)}
    libraries = {view: written_library(target) for view, target in views.items()}
    lines = ["### Extracted view", "",
             "| view | sign-off configuration | checks run | verdict | reference check | kit median, sign-off "
             "(%) | cells of its entries | written library | kit median, written library (%) | "
             "characterised cells not in it |", "|---|---|---|---|---|---|---|---|---|---|"]
    items = []
    for view, target in views.items():
        figures = signoff_median(target)
        median, written = written_median(figures, libraries[view], kit)
        unseen = [cell for cell in kit.cells if cell not in figures["entries"]]
        covered = "every characterised cell" if not unseen else f"all but {', '.join(unseen)}"
        left = [cell for cell in kit.cells if cell not in written]
        lines.append(f"| {view} | `signoff/{figures['configuration']}.toml` | {figures['run']} | "
                     f"{figures['verdict']} | {figures['status']} | {figures['median']:.2f} | {covered} | "
                     f"`{shown(libraries[view].path)}` | {median:.2f} | {', '.join(left) or 'none'} |")
        items += [f"- {view}, `{shown(figures['path'])}`, {name}: {text}" for name, text in figures["items"]]
    lines += ["", "The reference check's own words:", ""] + items

    lines += ["", "| cell | arc | edge | slew (ns) | load (fF) | plain delay (ps) | extracted delay (ps) | "
              "extracted - plain | plain library | extracted library |", "|---|---|---|---|---|---|---|---|---|---|"]
    for cell in kit.cells:
        files = f"`{shown(libraries[PLAIN].path)}` | `{shown(libraries[EXTRACTED].path)}`"
        absent = [view for view, library in libraries.items() if not library.has_cell(cell)]
        if absent:
            lines.append(f"| {cell} | not compared, not in the {' or '.join(absent)} library | | | | | | | {files} |")
            continue
        row = delay_comparison(libraries[PLAIN], libraries[EXTRACTED], cell)
        lines.append(f"| {cell} | {row['arc']} | {row['edge']} | {row['slew'] * 1e9:.4g} | {row['load'] * 1e15:.4g} "
                     f"| {row[PLAIN] * 1e12:.2f} | {row[EXTRACTED] * 1e12:.2f} | {row['difference_pct']:+.1f}% "
                     f"| {files} |")

    grids = views[EXTRACTED].cell_folder(place("grids"))
    lines += ["", "| cell | extracted grid search, transients (with probes and capacitance) | CPU seconds |",
              "|---|---|---|"]
    for cell in kit.cells:
        path = grids / f"{cell}.toml"
        if not path.is_file():
            lines.append(f"| {cell} | no grid, `{shown(path)}` does not exist | |")
            continue
        count, cpu = grid_effort(path)
        lines.append(f"| {cell} | {count} | {cpu:.0f} |")
    return lines + [""]


def twin_of(cell, kit, other):
    """The cell of `other` in the same role as `cell` of `kit`: the same place in the driver list, the
    latch or the receiver."""
    if cell in kit.tristate:
        return other.tristate[kit.tristate.index(cell)]
    return other.latch if cell == kit.latch else other.receiver


def twin_lines(kit, other):
    """Each cell of `kit` against its twin of `other`, both plain: the first two-index delay table of the
    twin at the middle index of each axis, and the same arc and edge of the cell at that slew and load."""
    libraries = {name: written_library(target_of(found)) for name, found in ((kit.name, kit), (other.name, other))}
    lines = [f"## {kit.name} against {other.name}", "",
             f"Each {kit.name} cell against its {other.name} twin in the plain view: the twin's first delay "
             f"table with two indices at the middle index of each axis, and the same arc and edge of the "
             f"{kit.name} cell at that slew and load by bilinear lookup. The latches differ in their clear "
             f"pin, which the {kit.name} bus ties off.", "",
             f"| {kit.name} cell | {other.name} twin | arc | edge | slew (ns) | load (fF) | {other.name} delay (ps) "
             f"| {kit.name} delay (ps) | difference |", "|---|---|---|---|---|---|---|---|---|"]
    for cell in kit.cells:
        twin = twin_of(cell, kit, other)
        absent = [name for name, library, wanted in ((kit.name, libraries[kit.name], cell),
                                                     (other.name, libraries[other.name], twin))
                  if not library.has_cell(wanted)]
        if absent:
            lines.append(f"| {cell} | {twin} | not compared, not in the {' or '.join(absent)} library | | | | | | |")
            continue
        arc = first_delay_table(libraries[other.name], twin)
        slews, loads, _ = libraries[other.name].table(twin, *arc)
        scale = libraries[other.name].header.scale
        slew = slews[len(slews) // 2] * scale["time_unit"]
        load = loads[len(loads) // 2] * scale["capacitive_load_unit"]
        theirs = delay_at(libraries[other.name], twin, arc, slew, load)
        ours = delay_at(libraries[kit.name], cell, arc, slew, load)
        pin, related, timing_type, table = arc
        lines.append(f"| {cell} | {twin} | {related}-{pin}.{timing_type} | {DELAY_TABLES[table]} | "
                     f"{slew * 1e9:.4g} | {load * 1e15:.4g} | {theirs * 1e12:.2f} | {ours * 1e12:.2f} | "
                     f"{100.0 * (ours - theirs) / theirs:+.1f}% |")
    files = ", ".join(f"`{shown(library.path)}`" for library in libraries.values())
    return lines + ["", f"Libraries: {files}.", ""]


def characterisation_report(kits=KITS):
    """reports/characterisation.md from the committed grids and the last sign-off run of each kit."""
    lines = [
        "# Characterisation",
        "",
        "Generated by `swbus report` (swbus/report.py) from the committed `grids/` files, which "
        "`swbus characterise --refine` wrote, and from `build/signoff/KIT/report.json` of the last "
        "`signoff run` of each kit. Transients and CPU seconds are those of the grid search, summed "
        "over the ngspice processes of each cell. The kit median is the sign-off's median error of "
        "delays and slews against the kit's own tables, in percent. The disable bench of the same run "
        "gives each cell's worst error of its disable tables over the arc bound, at the quarters of every "
        "slew interval, which the grid search never simulated. A jump held is a discontinuity of a "
        "disable table that the grid search located and placed mid-interval, with its size.",
        "",
        "The extracted-view part of each kit reads the last sign-off run of both of its configurations, "
        "`build/signoff/KIT/report.json` and `build/signoff/KIT-extracted/report.json`, with the entries "
        "of their reference checks in `models/reference.CORNER.csv` beside each. A run is whole when it left "
        "no check out. A kit whose extracted median misses is run with `--only reference`, and its extracted "
        "library stays under `build/lib`. The sign-off's median covers every cell that its run read. The "
        "written library's median is the median size of (own - kit) / kit over the delay and slew entries of "
        "the same run whose cells that library holds, and it is the sign-off's figure where the two hold the "
        "same cells. Each library is taken from the committed `lib/`, or from `build/lib` where `lib/` lacks it, "
        "and every row names its file. The delay comparison takes the first two-index delay table of each "
        "cell in the plain library at the middle index of each axis, and the same arc and edge of the "
        "extracted library at that slew and load by bilinear lookup, since the grids of the views differ. A "
        "cell missing from either library is not compared. Transients and CPU seconds of the extracted view "
        "are those of its own grid search, from `grids/KIT/extracted/CORNER/CELL.toml`. A cell without such a "
        "grid file is named, and nothing of it is read.",
        "",
    ]
    for name in kits:
        kit = load_kit(name)
        report, path = signoff_figures(name)
        lines += [f"## {name}", "", f"The last sign-off run ended in {report['verdict']}.", "",
                  "| sign-off figure | value |", "|---|---|"]
        for figure, value in sorted(report.get("figures", {}).items()):
            lines.append(f"| `{figure}` | {value:.3g} |")
        bench = bench_figures(name, "disable")
        lines += ["", "| cell | disable bench, worst error / bound |", "|---|---|"]
        lines += [f"| {cell} | {bench[cell]:.2f} |" for cell in kit.tristate if cell in bench]
        lines += ["", "| cell | table | slew points | load points | transients | worst validation error / bound |",
                  "|---|---|---|---|---|---|"]
        totals, jumps = [], []
        grids = reference(name).cell_folder(place("grids"))
        for cell in kit.cells:
            grid_file = grids / f"{cell}.toml"
            if not grid_file.is_file():
                lines.append(f"| {cell} | no grid | | | | |")
                continue
            data = tomllib.loads(grid_file.read_text())
            totals.append((cell, data["transients"], data["cpu_seconds"]))
            for table in data["table"]:
                lines.append(f"| {cell} | {table['arc']} | {len(table['slew_ns'])} | {len(table.get('load_pf', [])) or '-'} "
                             f"| {table['transients']} | {table['worst_ratio']:.2f} |")
                for jump in table.get("jump", []):
                    low, high = jump["slew_ns"]
                    jumps.append(f"| {cell} | {table['arc']} | {low * 1e3:.3f} to {high * 1e3:.3f} | "
                                 f"{jump['delay_ps']:.2f} | {jump['transition_ps']:.2f} |")
        constraint_lines = []
        grid_file = grids / f"{kit.latch}.toml"
        if grid_file.is_file():
            data = tomllib.loads(grid_file.read_text())
            for table in data.get("constraint", []):
                size = " by ".join(str(len(table[k])) for k in ("data_ns", "gate_ns") if k in table)
                spent = table.get("transients", "not recorded")
                constraint_lines.append(f"| {kit.latch} | {table['name']} | {size} | {spent} "
                                        f"| {table['worst_ratio']:.2f} |")
            if "recovery_transients" in data:
                constraint_lines.append(f"| {kit.latch} | setup, hold and pulse width tables | | "
                                        f"{data['constraint_transients']} of {data['constraint_transient_limit']} | |")
                constraint_lines.append(f"| {kit.latch} | recovery and removal tables | | "
                                        f"{data['recovery_transients']} of {data['recovery_transient_limit']} | |")
            elif "constraint_transients" in data:
                constraint_lines.append(f"| {kit.latch} | all constraint tables | | {data['constraint_transients']} "
                                        f"of {data['constraint_transient_limit']} | |")
        if constraint_lines:
            lines += ["", "| latch | constraint table | points | transients | worst check error / bound |",
                      "|---|---|---|---|---|"]
            lines += constraint_lines
        constraints = bench_figures(name, "constraints")
        lines += ["", "| constraints bench figure | value |", "|---|---|"]
        lines += [f"| `{figure}` | {value:.4g} |" for figure, value in constraints.items()]
        if jumps:
            lines += ["", "| cell | table | jump held between slews (ps) | delay step (ps) | transition step (ps) |",
                      "|---|---|---|---|---|"] + jumps
        lines += ["", "| cell | transients (with probes and capacitance) | CPU seconds |", "|---|---|---|"]
        lines += [f"| {cell} | {count} | {cpu:.0f} |" for cell, count, cpu in totals]
        lines.append("")
        lines += extracted_lines(kit)
    if all(name in kits for name in TWINS):
        lines += twin_lines(*(load_kit(name) for name in TWINS))
    target = ROOT / "reports" / "characterisation.md"
    target.parent.mkdir(exist_ok=True)
    target.write_text("\n".join(lines))
    return target


def timed_stages(edge):
    """Latch, driver, wire and receiver delays of a timed path, ending at the nodes where the playback
    measures them: the net from Q to the driver input counts with the latch, and the receiver's output
    port with the receiver."""
    found = {"latch": 0.0, "driver": 0.0, "wire": 0.0, "receiver": 0.0}
    names = ["latch", "latch", "driver", "wire", "receiver", "receiver"]
    cells = [stage for stage in edge["stages"]]
    if len(cells) != len(names):
        raise SwbusError(f"a timed path has {len(cells)} stages, not {len(names)}")
    for name, stage in zip(names, cells):
        found[name] += stage["delay"]
    return found


def paths_report(kits=KITS):
    """reports/paths.md from the sta.json of every case that swbus sta timed."""
    lines = [
        "# Timed paths in OpenSTA",
        "",
        "Generated by `swbus report` (swbus/report.py) from `build/bus/KIT/CASE/sta.json`, which `swbus sta` "
        "wrote. Each path runs from the victim latch's GATE to its receiver output, for a rising and a "
        "falling output, at coupling factor 1 (quiet) and 2 (opposite switching). The stage columns are the "
        "latch (GATE to the driver input, with the net from Q, which OpenSTA times at zero), the driver (A to "
        "Z), the wire to the receiver's input and the receiver (to the output port). The bus "
        "delay is the driver stage plus the wire, the quiet bus delay at factor 1. The Z share is the part of "
        "the driver stage that OpenSTA's adding of the driver's own Z pin capacitance makes, estimated from "
        "the driver's table at the total load.",
        "",
    ]
    for name in kits:
        target = reference(name)
        folders = sorted(target.case_folder(place("build") / "bus").glob("*/sta.json"))
        lines += [f"## {name}", ""]
        if not folders:
            lines += ["No case was timed.", ""]
            continue
        lines += ["| case | edge | factor | path (ns) | latch | driver | wire | receiver | bus delay (ns) | "
                  "driver load (fF) | Z share |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for path in folders:
            data = json.loads(path.read_text())
            for factor, edges in sorted(data["factors"].items()):
                for edge, values in edges.items():
                    delays = timed_stages(values)
                    lines.append(
                        f"| {data['case']} | {edge} | {factor} | {values['delay'] * 1e9:.4f} | "
                        + " | ".join(f"{delays[k] * 1e9:.4f}" for k in ("latch", "driver", "wire", "receiver"))
                        + f" | {values['bus_delay'] * 1e9:.4f} | {values['driver_load'] * 1e15:.1f} | "
                          f"{values['z_share'] * 100:.1f}% |")
        lines.append("")
        lines += playback_lines(target, folders)
    target = ROOT / "reports" / "paths.md"
    target.write_text("\n".join(lines))
    return target


def playback_lines(target, folders):
    """The playback of each timed case beside OpenSTA, kind by kind and edge by edge, whole and stage by stage."""
    from .playback import KINDS, STAGES

    lines = ["Playback in ngspice (`swbus playback`, results under `build/playback/`), against OpenSTA at "
             "the factor of its kind. Each playback is the victim line alone, with its neighbours removed and its "
             "coupling grounded at that factor (once for quiet, twice for opposite), which is the circuit that "
             "OpenSTA times. The real bus with held or switching neighbours is in `reports/study.md`. Each stage "
             "is given as OpenSTA / ngspice in ns, between the crossings of the stage ends at their thresholds (the "
             "ngspice crossing is the last one). A case without a playback of a kind and edge is marked so.", "",
             "| case | kind | edge | OpenSTA (ns) | ngspice (ns) | error | "
             + " | ".join(STAGES) + " | crossings | step (ps) |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for path in folders:
        data = json.loads(path.read_text())
        results = {}
        for result_file in sorted((target.case_folder(place("build") / "playback") / data["case"]).glob("*/result.json")):
            result = json.loads(result_file.read_text())
            key = (result["kind"], result["edge"])
            if key in results:
                raise SwbusError(f"{result_file.parent.parent} holds two playbacks of {key[0]} {key[1]}")
            results[key] = result
        for kind, factor in KINDS.items():
            for edge in ("rise", "fall"):
                timed = data["factors"][f"{factor:g}"][edge]
                sta = timed["delay"]
                result = results.get((kind, edge))
                if result is None:
                    lines.append(f"| {data['case']} | {kind} | {edge} | {sta * 1e9:.4f} | not played back |"
                                 + " |" * 7)
                    continue
                if set(result.get("stages", {})) != set(STAGES):
                    raise SwbusError(f"the playback of {data['case']} {kind} {edge} lacks some of its stages; "
                                     f"run swbus playback afresh")
                error = 100.0 * (sta - result["delay"]) / result["delay"]
                sta_stages = timed_stages(timed)
                stages = " | ".join(f"{sta_stages[name] * 1e9:.4f} / {result['stages'][name] * 1e9:.4f}"
                                    for name in STAGES)
                lines.append(f"| {data['case']} | {kind} | {edge} | {sta * 1e9:.4f} | {result['delay'] * 1e9:.4f} | "
                             f"{error:+.2f}% | {stages} | {result['crossings']} | {result['step'] * 1e12:.2f} |")
    return lines + [""]


def study_plot(case, edge, figure, target):
    """One PNG: the delay against offset of both sweeps, OpenSTA's levels and the held references."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    fig, axis = pyplot.subplots(figsize=(7, 4.2))
    for mode, style in (("opposite", "o-"), ("same", "s-")):
        points = figure["curves"][mode]
        axis.plot([a * 1e9 for a, _ in points], [d * 1e9 for _, d in points], style, label=f"{mode} switching")
    if figure.get("refined"):
        axis.plot([a * 1e9 for a, _ in figure["refined"]], [d * 1e9 for _, d in figure["refined"]], "x",
                  color="black", label="refining runs (opposite)")
    for factor, style in (("0", ":"), ("1", "--"), ("2", "-.")):
        axis.axhline(figure["sta"][factor] * 1e9, linestyle=style, color="grey", label=f"OpenSTA factor {factor}")
    for name, value in sorted(figure["held"].items()):
        axis.axhline(value * 1e9, linestyle="-", linewidth=0.6, color="black", alpha=0.5)
        axis.annotate(name.replace("held", "held at "), (axis.get_xlim()[0], value * 1e9), fontsize=7)
    axis.set_xlabel("offset, aggressor minus victim driver input (ns)")
    axis.set_ylabel("path delay, last crossing (ns)")
    axis.set_title(f"{case} {edge}")
    axis.legend(fontsize=7)
    fig.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(target, dpi=90)
    pyplot.close(fig)


def study_row(case, offsets, edge, figure):
    """One row of the study table: an edge of a case, its grid and refined maxima and its factors."""
    from .study import describe_factor

    sta = " / ".join(f"{figure['sta'][f] * 1e9:.4f}" for f in ("0", "1", "2"))
    held = [f"{figure['held'][f'held{m}'] * 1e9:.4f}" for m in (0, 1)]
    note = figure.get("failure", "")
    if figure.get("multiple_crossings"):
        note = (note + "; " if note else "") + f"{figure['multiple_crossings']} runs crossed more than once"
    if "sta_table_end" in figure:
        note = (note + "; " if note else "") + f"OpenSTA scan ends: {figure['sta_table_end']}"
    if "maximum" in figure:
        moved = (figure["maximum"] - figure["grid_maximum"]) * 1e12
        return (f"| {case} | {edge} | {offsets} | {held[0]} | {held[1]} | "
                f"{figure['grid_maximum'] * 1e9:.4f} at {figure['grid_maximum_offset'] * 1e9:+.3f} | "
                f"{figure['maximum'] * 1e9:.4f} at {figure['maximum_offset'] * 1e9:+.3f} | "
                f"{moved:+.1f} | {figure['refine_runs']} | {sta} | "
                f"{figure['sta2_error_pct']:+.1f}% | {describe_factor(figure['factor_sta'])} | "
                f"{describe_factor(figure['factor_spice'])} | {note} |")
    return f"| {case} | {edge} | {offsets} | {held[0]} | {held[1]} | | | | | {sta} | | | | {note} |"


def study_report(kits=KITS):
    """reports/study.md from build/study/KIT/*.json, and a plot a case and edge under build/report/."""
    lines = [
        "# Correlation study",
        "",
        "Generated by `swbus report` (swbus/report.py) from `build/study/KIT/CASE.json`, which `swbus study` "
        "wrote. Each case is played back with all three signal lines, each driven by its own latch: the "
        "neighbours held at 0 and at 1, and switching the other way (opposite) or the same way, swept over "
        "the measured offset between the victim's and the aggressors' driver inputs. The maximum is that of "
        "the opposite sweep. The largest point of the grid is refined by a golden-section search over the "
        "aggressors' offset until the bracket of the largest delay is within 1% of the quiet bus delay; the "
        "table gives the grid's maximum, the refined one, how far it moved and the refining runs it took. "
        "The factor-2 error is OpenSTA's factor-2 delay against the refined maximum. The effective factor is the "
        "coupling factor at which the grounded circuit meets the refined maximum, from OpenSTA (factors 0 to 4, "
        "up to the last factor whose loads and slews lie inside the tables, \"table end\") and "
        "from transistor-level runs grounded at factors 1 (the quiet run), 2, 3 and 4.",
        "",
        "The OpenSTA columns, the factor-2 errors and the effective factors in OpenSTA were timed on the "
        "libraries before the Z pin capacitance of design review DR-55. The written libraries time the paths at "
        "factors 1 and 2 0.2% to 4.0% shorter, so each factor-2 error is lower by up to that much "
        "(Characterisation method, Correlation study).",
        "",
    ]
    for name in kits:
        files = sorted(reference(name).case_folder(place("build") / "study").glob("*.json"))
        lines += [f"## {name}", ""]
        if not files:
            lines += ["No case was studied.", ""]
            continue
        lines += ["| case | edge | offsets | held 0 (ns) | held 1 (ns) | grid maximum (ns) at offset (ns) | "
                  "refined maximum (ns) at offset (ns) | moved (ps) | refining runs | "
                  "OpenSTA 0 / 1 / 2 (ns) | factor-2 error | factor, OpenSTA | factor, grounded runs | note |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for path in files:
            data = json.loads(path.read_text())
            for edge, figure in data["edges"].items():
                lines.append(study_row(data["case"], data["offsets"], edge, figure))
                study_plot(data["case"], edge, figure,
                           place("build") / "report" / name / f"{data['case']}-{edge}.png")
        lines.append("")
    target = ROOT / "reports" / "study.md"
    target.write_text("\n".join(lines))
    return target


OFFSET_BIN_PCT = 20.0
MODELS = (("single-pole", "error_pct", "offset_error_pct"), ("linear", "linear_error_pct", "linear_offset_error_pct"))
BOUNDS = (("simultaneous", "simultaneous"), ("offset_early", "offset, early side"), ("offset_late", "offset, late side"))


def histogram_columns(columns, width):
    """Counts of several error lists in one set of bins, as (low, high, counts) rows.

    The bins are those of histogram() over all the lists together, so an error on an edge counts
    in the bin above it.
    """
    from .model import histogram

    frame = histogram([value for values in columns for value in values], width)
    return [(low, high, tuple(sum(1 for value in values if low <= value < high) for values in columns))
            for low, high, _ in frame]


def merged_empty(rows):
    """Histogram rows with each run of empty bins as one row."""
    merged = []
    for low, high, count in rows:
        if not any(_counts(count)) and merged and not any(_counts(merged[-1][2])):
            merged[-1] = (merged[-1][0], high, count)
        else:
            merged.append((low, high, count))
    return merged


def _counts(count):
    return count if isinstance(count, tuple) else (count,)


def error_plot(panels, title, target):
    """One PNG of histograms side by side; each panel is (axis label, series names, histogram_columns rows)."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    fig, axes = pyplot.subplots(1, len(panels), figsize=(5.5 * len(panels), 3.6), squeeze=False)
    for axis, (label, names, rows) in zip(axes[0], panels):
        edges = [rows[0][0]] + [high for _, high, _ in rows]
        for k, name in enumerate(names):
            axis.stairs([counts[k] for _, _, counts in rows], edges, label=name, fill=k == 0, alpha=0.5 if k == 0 else 1)
        axis.set_xlabel(label)
        axis.set_ylabel("offset points")
        axis.legend(fontsize=7)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(target, dpi=80, metadata={"Software": None})
    pyplot.close(fig)


def _ns(value):
    return f"{value * 1e9:+.3f}"


def threshold_cells(value):
    """Model, simulated and model minus simulated of a threshold, in ns."""
    if value["simulated"] is None:
        return _ns(value["model"]), "undecided", ""
    return _ns(value["model"]), _ns(value["simulated"]), _ns(value["model"] - value["simulated"])


def bound_cell(bound):
    if bound["status"] in ("held", "failed"):
        return f"{bound['status']} ({bound['largest'] * 1e9:.4f} / {bound['bound'] * 1e9:.4f}, {bound['points']} points)"
    return f"{bound['status']} ({bound['bound'] * 1e9:.4f})"


def _size_cells(values, scale=1.0, unit="%", digits=1):
    from .model import summary

    if not values:
        return "none", "none"
    typical, worst = summary(values)
    return f"{typical * scale:.{digits}f}{unit}", f"{worst * scale:+.{digits}f}{unit}"


def model_record(path):
    """A model.json with every figure that the report reads; an older or garbled record fails."""
    from .model import SWEEPS

    try:
        data = json.loads(path.read_text())
        for case in data["cases"]:
            for figure in case["edges"].values():
                for mode in SWEEPS:
                    sweep = figure["sweeps"][mode]
                    missing = [kind for kind, _ in BOUNDS if "status" not in sweep["bounds"].get(kind, {})]
                    missing += [key for _, key, offset_key in MODELS for key in (key, offset_key)
                                if any(key not in point for point in sweep["points"])]
                    missing += [side for side in ("early", "late") if "band" not in sweep["thresholds"][side]]
                    if "eq17" not in sweep["thresholds"]["early"]:
                        missing.append("eq17")
                    if missing or not sweep["points"]:
                        raise SwbusError(f"{path}: {case['case']} {mode} has no {', '.join(missing) or 'points'}; "
                                         "run swbus model again")
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise SwbusError(f"{path} is garbled: {error!r}; run swbus model again") from None
    return data


def model_intro():
    """The opening of reports/model.md: where its figures come from and how they are defined."""
    from .model import NLIM, OFFSET_GRID

    return [
        "# Crosstalk model against the study",
        "",
        "Generated by `swbus report` (swbus/report.py) from `build/model/KIT/model.json`, which `swbus model` "
        "wrote from the study's runs (`build/study/KIT/CASE.json`) and the quiet playback run of each edge. "
        "Two models are set against the simulated bus delay at every offset of every sweep: the single-pole "
        "model of the paper on skew-dependent delay in multi-segment bit-lines and the staggered latch bus, "
        "Section III (eq. 15), and the exact response of the same lumped linear circuit, two poles with the "
        "victim's step zero at the aggressors' time constant. Both are derived in doc/crosstalk.rst. The delay "
        "is the bus part of each run, from the victim driver's input crossing half the supply to the last "
        "crossing of the receiver's input. The driver resistance of each bus edge is fitted to the quiet run "
        "of that edge alone, so no offset point and no held run enters the fit, and the noise of each sweep "
        "takes the aggressors' edge.",
        "",
        "The delay error of a point is (model - simulated) / simulated. Its offset error is the distance along "
        f"the offset axis from the point to the nearest offset at which the model's curve, found at {OFFSET_GRID} "
        "offsets across the sweep and the sweep's own and taken as linear between them, meets the simulated "
        "delay, in percent of the victim edge's quiet bus delay; a positive figure means the model meets it "
        "later. A point whose delay the curve never meets within the sweep has no offset error and is counted "
        "as unmet.",
        "",
        f"Nlim = {NLIM:g} of the swing becomes a delay band on each side. For the simulated curve it is Nlim over "
        "the slope at the last half-swing crossing of the held run that is the side's reference (the neighbours "
        "held at their final value on the early side, at their first value on the late side). For the model it "
        "is Nlim over its quiet slope at half swing, 2 Nlim G0 tau. A simulated threshold is the offset nearest "
        "the centre beyond which every point of the side lies within the band of its reference, to the sweep's "
        "step, and is undecided when the outermost point lies outside. The model threshold of each side is the "
        "offset beyond which the single-pole delay stays within its band, from a scan of eq. 15 closed by "
        "bisection. Eq. 17's offset is given beside the early one as the paper's own figure. The simultaneous "
        "bound of eq. 19 is held against every point of the opposite sweeps and is not applied to same-direction "
        "sweeps. The offset bound is held on each side against the points beyond the model threshold of that "
        "side and is not tested where the side has none. Bound cells give the largest simulated bus delay and "
        "the bound in ns.",
        "",
    ]


def model_errors(points):
    """The table of both models' delay and offset errors, sweep by sweep."""
    from .model import SWEEPS

    lines = ["| switching | model | points | delay error, median size | worst | offset error, median size | "
             "worst | points never met |", "|---|---|---|---|---|---|---|---|"]
    for mode in SWEEPS:
        for model_name, key, offset_key in MODELS:
            delay_cells = _size_cells([point[key] for point in points[mode]])
            offsets = [point[offset_key] for point in points[mode] if point[offset_key] is not None]
            offset_cells = _size_cells(offsets)
            lines.append(f"| {mode} | {model_name} | {len(points[mode])} | {' | '.join(delay_cells)} | "
                         f"{' | '.join(offset_cells)} | {len(points[mode]) - len(offsets)} |")
    return lines + [""]


def model_histograms(name, points):
    """The error histograms of each sweep, as tables and as reports/model-KIT-SWEEP.png."""
    from .model import BIN_PCT, SWEEPS

    lines = []
    for mode in SWEEPS:
        names = [model_name for model_name, _, _ in MODELS]
        delay_rows = histogram_columns([[point[key] for point in points[mode]] for _, key, _ in MODELS], BIN_PCT)
        offset_rows = histogram_columns([[point[key] for point in points[mode] if point[key] is not None]
                                         for _, _, key in MODELS], OFFSET_BIN_PCT)
        image = f"model-{name}-{mode}.png"
        error_plot([("delay error against the playback (%)", names, delay_rows),
                    ("offset error (% of the quiet bus delay)", names, offset_rows)],
                   f"{name}, {mode} switching: {len(points[mode])} offset points", ROOT / "reports" / image)
        lines += [f"### {mode} switching, error histograms", "", f"![{name} {mode}]({image})", "",
                  "| delay error from (%) | to (%) | single-pole | linear |", "|---|---|---|---|"]
        lines += [f"| {low:+.0f} | {high:+.0f} | {counts[0]} | {counts[1]} |"
                  for low, high, counts in merged_empty(delay_rows)]
        lines += ["", "| offset error from (%) | to (%) | single-pole | linear |", "|---|---|---|---|"]
        lines += [f"| {low:+.0f} | {high:+.0f} | {counts[0]} | {counts[1]} |"
                  for low, high, counts in merged_empty(offset_rows)]
        lines.append("")
    return lines


class ModelTally:
    """The thresholds and bounds of every sweep, counted as the case table is written."""

    def __init__(self):
        self.decided, self.total = {"early": 0, "late": 0}, {"early": 0, "late": 0}
        self.gaps, self.beyond = {"early": [], "late": []}, []
        self.statuses = {kind: {} for kind, _ in BOUNDS}
        self.failed = []

    def take(self, case, edge, mode, sweep):
        thresholds = sweep["thresholds"]
        for side in ("early", "late"):
            self.total[side] += 1
            if thresholds[side]["simulated"] is not None:
                self.decided[side] += 1
                self.gaps[side].append(thresholds[side]["model"] - thresholds[side]["simulated"])
        eq17 = thresholds["early"]["eq17"]
        if eq17 is not None:
            self.beyond.append(eq17 - thresholds["early"]["model"])
        for kind, label in BOUNDS:
            bound = sweep["bounds"][kind]
            self.statuses[kind][bound["status"]] = self.statuses[kind].get(bound["status"], 0) + 1
            if bound["status"] == "failed":
                self.failed.append(f"{case['case']} {edge} {mode} ({label}, {bound['largest'] * 1e9:.4f} ns "
                                   f"against {bound['bound'] * 1e9:.4f} ns)")

    def lines(self):
        lines = ["", "| side | simulated thresholds decided | model minus simulated, median size (ns) | "
                 "largest size, with its sign (ns) |", "|---|---|---|---|"]
        for side in ("early", "late"):
            typical, worst = _size_cells(self.gaps[side], 1e9, "", 3)
            lines.append(f"| {side} | {self.decided[side]} of {self.total[side]} | {typical} | {worst} |")
        typical, worst = _size_cells(self.beyond, 1e9, "", 3)
        lines += ["", f"Eq. 17 against the early scan of the same model (eq. 17 minus scan): median size {typical} ns, "
                  f"largest {worst} ns over {len(self.beyond)} sweeps.", ""]
        lines += ["| bound | sweeps | tested | held | failed | not tested | not applied |", "|---|---|---|---|---|---|---|"]
        for kind, label in BOUNDS:
            count = self.statuses[kind]
            held, lost = count.get("held", 0), count.get("failed", 0)
            lines.append(f"| {label} | {sum(count.values())} | {held + lost} | {held} | {lost} | "
                         f"{count.get('not tested', 0)} | {count.get('not applied', 0)} |")
        return lines + ["", "Bounds that fail: " + ("; ".join(self.failed) if self.failed else "none") + ".", ""]


def model_cases(data):
    """The thresholds and bounds of each case, edge and sweep, then their counts over the kit."""
    from .model import summary

    lines = ["### Cases", "",
             "| case | edge | switching | driver (ohm), victim / aggressor | delay error median / worst, "
             "single-pole | linear | early threshold model / simulated / difference (ns) | eq. 17 (ns) | "
             "late threshold model / simulated / difference (ns) | simultaneous bound | offset bound, early | "
             "offset bound, late |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    tally = ModelTally()
    for case in data["cases"]:
        for edge, figure in case["edges"].items():
            victim = case["fits"][edge]["driver_ohm"]
            for mode, sweep in figure["sweeps"].items():
                aggressor = next(fit["driver_ohm"] for fit in case["fits"].values()
                                 if fit["bus_edge"] == sweep["aggressor_edge"])
                thresholds = sweep["thresholds"]
                tally.take(case, edge, mode, sweep)
                eq17 = thresholds["early"]["eq17"]
                errors = []
                for _, key, _ in MODELS:
                    typical, worst = summary(point[key] for point in sweep["points"])
                    errors.append(f"{typical:.1f}% / {worst:+.1f}%")
                lines.append(f"| {case['case']} | {edge} | {mode} | {victim:.0f} / {aggressor:.0f} | "
                             f"{' | '.join(errors)} | {' / '.join(threshold_cells(thresholds['early']))} | "
                             f"{'none' if eq17 is None else _ns(eq17)} | "
                             f"{' / '.join(threshold_cells(thresholds['late']))} | "
                             + " | ".join(bound_cell(sweep["bounds"][kind]) for kind, _ in BOUNDS) + " |")
    return lines + tally.lines()


def model_report(kits=KITS):
    """reports/model.md and reports/model-KIT-SWEEP.png from build/model/KIT/model.json."""
    from .model import SWEEPS

    lines = model_intro()
    for name in kits:
        path = reference(name).case_folder(place("build") / "model") / "model.json"
        lines += [f"## {name}", ""]
        if not path.is_file():
            lines += ["The model was not run on this kit.", ""]
            continue
        data = model_record(path)
        lines += [f"Cases: {', '.join(case['case'] + ' (' + str(case['offsets']) + ' offsets)' for case in data['cases'])}.",
                  ""]
        points = {mode: [point for case in data["cases"] for figure in case["edges"].values()
                         for point in figure["sweeps"][mode]["points"]] for mode in SWEEPS}
        lines += model_errors(points) + model_histograms(name, points) + model_cases(data)
    target = ROOT / "reports" / "model.md"
    target.write_text("\n".join(lines))
    return target
