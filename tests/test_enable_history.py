import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from swbus.grid import arc_bound
from swbus.kit import ROOT
from swbus.arcs import literal
from swbus.kitlib import Liberty
from swbus.table import bilinear

from conftest import reference

# The sign-off starts an enable arc from an operating point in which the output floats, then holds
# it at the other rail for a few nanoseconds. The node between the two series transistors of the
# sg13g2 drivers keeps that history through the edge. Its enable-rise items of sg13g2, and in the
# extracted view the enable items of sg13g2_einvn_4, stand in signoff/pending with a 'tool:'
# reason, and these tests stand in for them: every cell centre of those tables, where the sign-off
# tests between grid points, is held to the arc bound against a deck written here with the output
# held at the other rail from the operating point.

KIT = "sg13g2"
EDGE = 3e-9


def deck_lines(kit, corner, cell, data, points, netlist=None, edge="rise"):
    vdd = corner.vdd
    rising = edge == "rise"
    held = "0" if rising else "vdd"
    low, high = (0.2, 0.8) if rising else (0.8, 0.2)
    lines = [f"* enable {edge} of {cell} with the output held at the other rail", *corner.models,
             f'.include "{netlist or kit.spice}"', ".temp 25",
             f"xdut z a te_b vdd 0 {cell}", f"vdd vdd 0 {vdd}", f"va a 0 {data * vdd}",
             f"vte te_b 0 pwl(0 {vdd} 1 {vdd})", f"vctl ctl 0 pwl(0 1 {EDGE - 0.2e-9:.6e} 1 {EDGE - 0.1e-9:.6e} 0)",
             f"shold z {held} ctl 0 hold", ".model hold sw vt=0.5 ron=100 roff=1e12", "cl z 0 1f",
             ".option method=gear reltol=1e-4", ".control"]
    for index, (slew, load, expected) in enumerate(points):
        full = slew / 0.6
        lines += [f"alter @vte[pwl] = [ 0 {vdd} {EDGE:.6e} {vdd} {EDGE + full:.6e} 0 ]",
                  f"alter cl = {load:.6e}",
                  f"tran {max(expected / 100, 0.2e-12):.4e} {EDGE + full + 3 * expected + 0.3e-9:.6e} 0 "
                  f"{max(expected / 100, 0.2e-12):.4e}",
                  f"meas tran delay trig v(te_b) val={vdd / 2} fall=1 targ v(z) val={vdd / 2} {edge}=1",
                  f"meas tran transition trig v(z) val={low * vdd} {edge}=1 targ v(z) val={high * vdd} {edge}=1",
                  f"echo point {index}", "destroy all"]
    return lines + [".endc", ".end", ""]


def run(folder, lines, osdi):
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text("\n".join(lines))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{p}'\n" for p in osdi))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    assert "failed" not in done.stdout and "rror" not in done.stdout, done.stdout[-2000:]
    return done.stdout


def parse(output, count):
    values, current = [], {}
    for line in output.splitlines():
        found = re.match(r"^(delay|transition)\s*=\s*(\S+)", line)
        if found:
            current[found.group(1)] = float(found.group(2))
        elif re.match(r"^point \d+$", line):
            values.append(current)
            current = {}
    assert len(values) == count and all(len(v) == 2 for v in values)
    return values


def centres(axis):
    return [(a + b) / 2 for a, b in zip(axis, axis[1:])]


def centre_points(slews, loads, delays, transitions):
    """Every cell centre of a table pair: slew and load (s, F), a time scale and the written values (ns)."""
    points = []
    for slew in centres(slews):
        for load in centres(loads):
            table = (bilinear(slews, loads, delays, slew, load), bilinear(slews, loads, transitions, slew, load))
            points.append((slew * 1e-9, load * 1e-12, (abs(table[0]) + table[1]) * 1e-9, table))
    return points


def held_start_misses(jobs, bound, osdi):
    """Run each (name, points, folder, deck) job and list every point whose table misses the bound."""
    with ThreadPoolExecutor() as pool:
        outputs = list(pool.map(lambda job: run(job[2], job[3], osdi), jobs))
    misses = []
    for (name, points, _, _), output in zip(jobs, outputs):
        for (slew, load, _, table), value in zip(points, parse(output, len(points))):
            for quantity, written in zip(("delay", "transition"), table):
                truth = value[quantity]
                if abs(written * 1e-9 - truth) > bound.of(truth):
                    misses.append(f"{name} {quantity} at {slew * 1e12:.1f} ps, {load * 1e15:.2f} fF: "
                                  f"table {written * 1e3:.2f} ps, held start {truth * 1e12:.2f} ps")
    return misses


def test_enable_rise_centres_against_a_held_start(tools, tmp_path):
    target = reference(KIT)
    kit, corner = target.kit, target.settings
    library = Liberty(ROOT / "lib" / KIT / f"swbus_{KIT}_{corner.name}.lib")
    bound = arc_bound(KIT)
    jobs = []
    # the drivers of the written library; a driver left out for its bus paths has no table here
    for cell in [c for c in kit.tristate if c not in kit.path_misses]:
        logic = target.library.kit_cell(cell).outputs["Z"]
        _, inverted = literal(logic["function"], cell)
        tables = {name: library.table(cell, "Z", "TE_B", "three_state_enable", name)
                  for name in ("cell_rise", "rise_transition")}
        slews, loads, delays = tables["cell_rise"]
        points = centre_points(slews, loads, delays, tables["rise_transition"][2])
        lines = deck_lines(kit, corner, cell, 0 if inverted else 1, [p[:3] for p in points])
        jobs.append((cell, points, tmp_path / cell, lines))
    assert held_start_misses(jobs, bound, kit.osdi) == []


def test_extracted_einvn_4_enable_centres_against_a_held_start(tools, tmp_path):
    """The extracted view's enable items of sg13g2_einvn_4 that stand in signoff/pending (rise, and
    the fall transition between grid points): every cell centre of both edges' tables against a deck
    with the output held at the other rail from the operating point, on the extracted netlist."""
    from swbus.target import EXTRACTED, Target

    kit = reference(KIT).kit
    target = Target(kit, kit.typical, EXTRACTED)
    corner = target.settings
    cell = "sg13g2_einvn_4"
    library = Liberty(target.merged(ROOT / "lib"))
    bound = arc_bound(KIT)
    jobs = []
    for edge in ("rise", "fall"):
        tables = {name: library.table(cell, "Z", "TE_B", "three_state_enable", name)
                  for name in (f"cell_{edge}", f"{edge}_transition")}
        slews, loads, delays = tables[f"cell_{edge}"]
        points = centre_points(slews, loads, delays, tables[f"{edge}_transition"][2])
        # einvn inverts, so the output falls with the data input high
        lines = deck_lines(kit, corner, cell, 0 if edge == "rise" else 1, [p[:3] for p in points],
                           target.netlist(cell), edge)
        jobs.append((f"{cell} {edge}", points, tmp_path / edge, lines))
    assert held_start_misses(jobs, bound, kit.osdi) == []
