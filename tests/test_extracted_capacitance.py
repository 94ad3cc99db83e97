import math

from swbus.bench import Bench, pin_capacitances
from swbus.extract import read_subcircuit, spice_value
from swbus.jobs import run_all
from swbus.kit import load_kit
from swbus.liberty import COMMITTED
from swbus.target import EXTRACTED, PLAIN, Target

CELL = "sky130_fd_sc_hd__ebufn_1"
# nodes that stay at one level while Z is ramped with the driver off (TE_B high, A low or high)
HELD = {"VPWR", "VGND", "VPB", "VNB", "A", "TE_B", "a_27_47#", "a_193_369#"}


def pin_capacitance(target, netlist, folder):
    library = target.library
    kit_cell = library.kit_cell(CELL)
    header = target.header
    bench = Bench(target, header, CELL, kit_cell, netlist=netlist)
    slew = math.sqrt(kit_cell.slew_range[0] * kit_cell.slew_range[1]) * header.scale["time_unit"]
    # the Z pin's run alone, from the characterisation's own capacitance runs
    runs, plans = bench.capacitance_runs(slew, folder)
    chosen = [index for index, (pin, _) in enumerate(plans) if pin == "Z"]
    assert len(chosen) == 1
    runs, plans = [runs[chosen[0]]], [plans[chosen[0]]]
    return pin_capacitances(plans, run_all(runs, 1), bench.vdd)["Z"]


def test_z_capacitance_of_the_extraction_by_hand(tools, tmp_path):
    kit = load_kit("sky130hd")
    extracted = Target(kit, kit.typical, EXTRACTED)
    netlist = extracted.netlist(CELL)
    circuit = read_subcircuit(netlist.read_text(), CELL, netlist)

    # the netlist's capacitors on Z, summed here
    on_z = {(a if b == "Z" else b): spice_value(value) for a, b, value in circuit.capacitors if "Z" in (a, b)}
    wiring = sum(on_z.values())
    held = sum(value for node, value in on_z.items() if node in HELD)
    assert math.isclose(wiring, 0.75285e-15, rel_tol=1e-4)

    # the same netlist with and without its capacitors, through the characterisation's own bench
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(line for line in netlist.read_text().splitlines() if not line.startswith("C")) + "\n")
    full = pin_capacitance(extracted, netlist, tmp_path / "full")
    without = pin_capacitance(extracted, bare, tmp_path / "bare")
    plain = pin_capacitance(Target(kit, kit.typical, PLAIN), kit.spice, tmp_path / "plain")

    # every capacitor from Z to a held node adds its value; the one to the node between the two
    # pull-up transistors adds less, since that node follows Z through the output transistor
    for edge in ("rise", "fall"):
        added = full[edge] - without[edge]
        assert held * 0.98 < added < wiring * 1.02, (edge, added, held, wiring)

    # the diffusion areas that the schematic lacks: the rest of the difference to the plain view
    for edge in ("rise", "fall"):
        assert without[edge] > plain[edge] + 0.5e-15, (edge, without[edge], plain[edge])

    # the committed extracted library holds the larger edge of the full netlist, within its rounding
    library = extracted.liberty(extracted.merged(COMMITTED))
    assert math.isclose(library.pin_capacitance(CELL, "Z"), max(full.values()), rel_tol=1e-3)
