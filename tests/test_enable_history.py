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
# it at the other rail for a few nanoseconds. The node between the two series pull-up transistors
# of the sg13g2 drivers keeps that history through the edge. Its enable-rise items of sg13g2 stand
# in signoff/pending with a 'tool:' reason, and this test stands in for them: every cell centre of
# every sg13g2 enable-rise table, where the sign-off tests between grid points, is held to the arc
# bound against a deck written here with the output held at 0 V from the operating point.

KIT = "sg13g2"
EDGE = 3e-9


def deck_lines(kit, corner, cell, data, points):
    vdd = corner.vdd
    lines = [f"* enable rise of {cell} with the output held at 0 V", *corner.models,
             f'.include "{kit.spice}"', ".temp 25",
             f"xdut z a te_b vdd 0 {cell}", f"vdd vdd 0 {vdd}", f"va a 0 {data * vdd}",
             f"vte te_b 0 pwl(0 {vdd} 1 {vdd})", f"vctl ctl 0 pwl(0 1 {EDGE - 0.2e-9:.6e} 1 {EDGE - 0.1e-9:.6e} 0)",
             "shold z 0 ctl 0 hold", ".model hold sw vt=0.5 ron=100 roff=1e12", "cl z 0 1f",
             ".option method=gear reltol=1e-4", ".control"]
    for index, (slew, load, expected) in enumerate(points):
        full = slew / 0.6
        lines += [f"alter @vte[pwl] = [ 0 {vdd} {EDGE:.6e} {vdd} {EDGE + full:.6e} 0 ]",
                  f"alter cl = {load:.6e}",
                  f"tran {max(expected / 100, 0.2e-12):.4e} {EDGE + full + 3 * expected + 0.3e-9:.6e} 0 "
                  f"{max(expected / 100, 0.2e-12):.4e}",
                  f"meas tran delay trig v(te_b) val={vdd / 2} fall=1 targ v(z) val={vdd / 2} rise=1",
                  f"meas tran transition trig v(z) val={0.2 * vdd} rise=1 targ v(z) val={0.8 * vdd} rise=1",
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
        transitions = tables["rise_transition"][2]
        points = []
        for slew in centres(slews):
            for load in centres(loads):
                table = (bilinear(slews, loads, delays, slew, load), bilinear(slews, loads, transitions, slew, load))
                points.append((slew * 1e-9, load * 1e-12, (abs(table[0]) + table[1]) * 1e-9, table))
        lines = deck_lines(kit, corner, cell, 0 if inverted else 1, [p[:3] for p in points])
        jobs.append((cell, points, tmp_path / cell, lines))

    with ThreadPoolExecutor() as pool:
        outputs = list(pool.map(lambda job: run(job[2], job[3], kit.osdi), jobs))

    misses = []
    for (cell, points, _, _), output in zip(jobs, outputs):
        for (slew, load, _, table), value in zip(points, parse(output, len(points))):
            for quantity, written in zip(("delay", "transition"), table):
                truth = value[quantity]
                if abs(written * 1e-9 - truth) > bound.of(truth):
                    misses.append(f"{cell} {quantity} at {slew * 1e12:.1f} ps, {load * 1e15:.2f} fF: "
                                  f"table {written * 1e3:.2f} ps, held start {truth * 1e12:.2f} ps")
    assert misses == []
