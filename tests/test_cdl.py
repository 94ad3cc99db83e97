import os
import re
import subprocess

import pytest

from swbus import SwbusError
from swbus.cdl import convert, converted, logical_lines, transistor
from swbus.kit import load_kit
from swbus.spice import spiceinit

from conftest import CASES

PREFIX = "sky130_fd_pr__"
NARROW = {"nfet_01v8": (0.42, "special_nfet_01v8")}
PAIR = CASES / "cdl" / "pair.cdl"


def test_hand_written_pair_converts_to_the_expected_text():
    text = convert(PAIR.read_text(), PREFIX, PAIR.name, NARROW)
    assert text == (CASES / "cdl" / "pair.spice").read_text()


def test_continuation_lines_join_at_the_first_line_number():
    lines = logical_lines(PAIR.read_text())
    assert [number for number, _ in lines] == [1, 2, 3, 5, 8, 9]
    assert lines[3][1].endswith("sb=0.265 sd=0.28 topography=normal perim=1.14")


@pytest.mark.parametrize("width, model", [
    ("0.4199", "special_nfet_01v8"),
    ("0.42", "nfet_01v8"),
])
def test_narrow_nfet_takes_the_narrower_model_only_below_the_least_width(width, model):
    line = transistor(f"MI19 d g s b nfet_01v8 m=1 w={width} l=0.15", PREFIX, "test", NARROW)
    assert line == f"XMI19 d g s b {PREFIX}{model} m=1 w={width} l=0.15"


def test_narrow_leaves_other_models_alone():
    line = transistor("MP d g s b pfet_01v8_hvt w=0.36 l=0.15", PREFIX, "test", NARROW)
    assert line == f"XMP d g s b {PREFIX}pfet_01v8_hvt w=0.36 l=0.15"


@pytest.mark.parametrize("line, message", [
    ("MX d g s b nfet_01v8 w=0.65 l=0.15 nrd=0.1", "parameters nrd that the conversion does not know"),
    ("MX d g s b nfet_01v8 l=0.15", "MX has no w"),
    ("MX d g s b nfet_01v8 w=0.65 l=0.15 W=0.65", "MX gives w twice"),
    ("MX d g s b nfet_01v8 m=0 w=0.65 l=0.15", "m=0 of MX is not a whole number"),
    ("MX d g s b nfet_01v8 m=1.5 w=0.65 l=0.15", "m=1.5 of MX is not a whole number"),
    ("MX d g s b nfet_01v8 w=wide l=0.15", "w=wide of MX is not a number"),
    ("MX d g s b nfet_01v8 w=0.65 l=0.15 normal", "'normal' of MX is not a key=value"),
    ("MX d g s nfet_01v8", "does not give drain, gate, source, bulk and model"),
    ("MX d g s b w=0.65 l=0.15", "does not give drain, gate, source, bulk and model"),
])
def test_bad_transistor_line_fails_with_its_line_number(line, message):
    text = f".SUBCKT cell d g s b\n{line}\n.ENDS cell\n"
    with pytest.raises(SwbusError, match=rf"cell\.cdl line 2: .*{re.escape(message)}"):
        convert(text, PREFIX, "cell.cdl", NARROW)


def test_bad_parameter_on_a_continuation_names_the_first_line():
    text = ".SUBCKT cell d g s b\nMX d g s b nfet_01v8 w=0.65\n+ l=0.15\n+ nrd=0.1\n.ENDS cell\n"
    with pytest.raises(SwbusError, match=r"cell\.cdl line 2: MX has parameters nrd"):
        convert(text, PREFIX, "cell.cdl", NARROW)


def test_continuation_after_a_blank_line_joins_its_transistor_or_fails():
    text = ("MMN Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265\n\n"
            "+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14\n")
    try:
        result = convert(text, PREFIX)
    except SwbusError:
        return
    assert not [line for line in result.splitlines() if "topography" in line and not line.startswith("*")]
    assert f"XMMN Y A VGND VNB {PREFIX}nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28" in result


def test_converted_writes_once_and_rewrites_only_a_differing_file(tmp_path):
    cdl = tmp_path / "pair.cdl"
    cdl.write_text(PAIR.read_text())
    folder = tmp_path / "out"
    path = converted(cdl, PREFIX, folder, NARROW)
    expected = convert(cdl.read_text(), PREFIX, "pair.cdl", NARROW)
    assert path == folder / "pair.spice"
    assert path.read_text() == expected

    # equal file kept
    os.utime(path, (1_000_000, 1_000_000))
    assert converted(cdl, PREFIX, folder, NARROW) == path
    assert path.stat().st_mtime == 1_000_000

    # stale file written again
    path.write_text(expected.replace("m=2", "m=3"))
    os.utime(path, (1_000_000, 1_000_000))
    converted(cdl, PREFIX, folder, NARROW)
    assert path.read_text() == expected
    assert path.stat().st_mtime != 1_000_000
    assert sorted(p.name for p in folder.iterdir()) == ["pair.spice"]


def test_missing_cdl_fails_and_writes_nothing(tmp_path):
    with pytest.raises(SwbusError, match="none.cdl does not exist"):
        converted(tmp_path / "none.cdl", PREFIX, tmp_path / "out")
    assert not (tmp_path / "out").exists()


DECK = """{title}
{models}
.include {netlist}
vpwr vpwr 0 {vdd}
va a 0 pulse(0 {vdd} 100p 50p 50p 400p 1n)
x1 a 0 0 vpwr vpwr y sky130_fd_sc_hdll__inv_1
c1 y 0 5f
.tran 10p 500p
.control
run
meas tran high find v(y) at=90p
meas tran low find v(y) at=450p
.endc
.end
"""


def run_ngspice(folder, title, netlist, corner):
    folder.mkdir()
    (folder / ".spiceinit").write_text(spiceinit([]))
    (folder / "deck.sp").write_text(DECK.format(title=title, models="\n".join(corner.models), netlist=netlist,
                                                vdd=corner.vdd))
    return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})


def measure(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    assert match, f"no {name} in the ngspice log:\n{log[-2000:]}"
    return float(match.group(1))


def test_converted_inverter_simulates_and_the_raw_cdl_does_not(tools, build, tmp_path):
    kit = load_kit("sky130hdll")
    corner = kit.corner(kit.typical)
    cell = "sky130_fd_sc_hdll__inv_1"
    raw = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS {cell}$", kit.spice.read_text(), re.M | re.S)
    assert raw, f"no {cell} in {kit.spice}"
    (tmp_path / "raw.cdl").write_text(raw.group(0) + "\n")

    # both decks at once: each spends most of its time reading the models
    runs = {"converted": run_ngspice(tmp_path / "converted", f"{cell} converted", kit.schematic(), corner),
            "raw": run_ngspice(tmp_path / "raw", f"{cell} as CDL", tmp_path / "raw.cdl", corner)}
    logs, codes = {}, {}
    for name, process in runs.items():
        logs[name], _ = process.communicate(timeout=60)
        codes[name] = process.returncode

    assert codes["converted"] == 0, logs["converted"][-2000:]
    assert not re.search(r"error|can't find model", logs["converted"], re.I), logs["converted"][-2000:]
    assert measure(logs["converted"], "high") > 0.95 * corner.vdd
    assert measure(logs["converted"], "low") < 0.05 * corner.vdd

    assert codes["raw"] != 0
    assert "can't find model 'nfet_01v8'" in logs["raw"]
    assert "Undefined parameter [normal]" in logs["raw"]
