"""Stand-in for the sign-off's enable-rise items of sg13g2 listed with a 'tool:' reason in signoff/pending.

The sign-off starts an enable arc from an operating point in which the output floats (at 1.08 V for
sg13g2_ebufn_8 with A=1) and then holds it at the other rail for a few nanoseconds. The node between
the two series pull-up transistors keeps that history through the edge, so its figure is faster than
a run whose output has sat at the rail since the operating point. Here the committed table is held
to the arc bound against a deck written here, with the output held at 0 V from the operating point.
"""
import re
import subprocess

import pytest

from swbus.grid import arc_bound
from swbus.kit import ROOT, load_kit
from swbus.liberty import read_table
from swbus.table import bilinear

LIBRARY = ROOT / "lib" / "sg13g2" / "swbus_sg13g2_typ_1p20V_25C.lib"

# cell, data level, slew (ns), load (pF), the sign-off's ngspice figures (ps)
ITEMS = [
    ("sg13g2_ebufn_8", 1, 2.15738, 0.018552, {"delay": -49.89, "transition": 298.5}),
    ("sg13g2_einvn_2", 0, 1.28233, 0.00803862, {"delay": 114.3}),
]


def simulate(tmp_path, cell, data, slew, load, floating_start):
    kit = load_kit("sg13g2")
    corner = kit.corner(kit.signed_corners[0])
    vdd = corner.vdd
    full = slew * 1e-9 / 0.6
    edge = 3e-9
    control = f"pwl(0 {0 if floating_start else 1} 0.1n 0 0.2n 1 {edge - 0.2e-9:.6e} 1 {edge - 0.1e-9:.6e} 0)"
    deck = "\n".join([
        f"* enable rise of {cell} with the output held at 0 V", *corner.models,
        f'.include "{kit.spice}"', ".temp 25",
        f"xdut z a te_b vdd 0 {cell}", f"vdd vdd 0 {vdd}", f"va a 0 {data * vdd}",
        f"vte te_b 0 pwl(0 {vdd} {edge:.6e} {vdd} {edge + full:.6e} 0)",
        f"vctl ctl 0 {control}", "shold z 0 ctl 0 hold", ".model hold sw vt=0.5 ron=100 roff=1e12",
        f"cl z 0 {load * 1e-12:.6e}", ".option method=gear reltol=1e-5",
        ".control", f"tran 0.5p {edge + full + 3e-9:.6e} 0 1p",
        f"meas tran delay trig v(te_b) val={vdd / 2} fall=1 targ v(z) val={vdd / 2} rise=1",
        f"meas tran transition trig v(z) val={0.2 * vdd} rise=1 targ v(z) val={0.8 * vdd} rise=1",
        ".endc", ".end", ""])
    folder = tmp_path / ("floating" if floating_start else "held")
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("".join(f"osdi '{p}'\n" for p in kit.osdi))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:]
    found = dict(re.findall(r"^(delay|transition)\s*=\s*(\S+)", run.stdout, re.M))
    assert set(found) == {"delay", "transition"}, run.stdout[-2000:]
    return {name: float(value) * 1e12 for name, value in found.items()}


@pytest.mark.parametrize("cell, data, slew, load, signoff", ITEMS)
def test_table_against_a_run_held_at_the_rail(tools, tmp_path, cell, data, slew, load, signoff):
    bound = arc_bound("sg13g2")
    held = simulate(tmp_path, cell, data, slew, load, floating_start=False)
    floating = simulate(tmp_path, cell, data, slew, load, floating_start=True)
    for quantity, table_name in (("delay", "cell_rise"), ("transition", "rise_transition")):
        slews, loads, values = read_table(LIBRARY, cell, "Z", "TE_B", "three_state_enable", table_name)
        table = bilinear(slews, loads, values, slew, load) * 1e3
        assert abs(table - held[quantity]) <= bound.of(held[quantity] * 1e-12) * 1e12, (quantity, table, held)
        if quantity in signoff:
            # the sign-off's figure lies on the side of a floating start
            assert (signoff[quantity] - held[quantity]) * (floating[quantity] - held[quantity]) > 0
