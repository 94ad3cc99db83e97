import gzip
import re
from pathlib import Path

import pytest

from swbus import SwbusError
from swbus.bus import rc_file
from swbus.cdl import convert
from swbus.kit import ROOT, expand, load_kit
from swbus.kitlib import Liberty

from conftest import CASES

PAIR = CASES / "cdl" / "pair.cdl"
SPICE_LINE = re.compile(r"^spice = .*\n", re.M)
CDL_LINES = f'cdl = "{PAIR}"\ncdl_prefix = "sky130_fd_pr__"\n'
NARROW = '\n[cdl_narrow]\nnfet_01v8 = {{ least_w = {least}, model = "special_nfet_01v8" }}\n'


def nokit(tmp_path, monkeypatch, edit=None):
    """sky130hd's kit file under the name nokit, edited, in a kits folder of the test's own."""
    text = (ROOT / "kits" / "sky130hd.toml").read_text()
    text = re.sub(r'^name = "sky130hd"$', 'name = "nokit"', text, count=1, flags=re.M)
    if edit:
        edited = edit(text)
        assert edited != text, "the edit of the kit file matched nothing"
        text = edited
    folder = tmp_path / "kits"
    folder.mkdir()
    (folder / "nokit.toml").write_text(text)
    monkeypatch.setenv("SWBUS_KITS", str(folder))
    return folder / "nokit.toml"


def as_cdl(text):
    return SPICE_LINE.sub(CDL_LINES, text, count=1)


@pytest.mark.parametrize("edit, message", [
    (lambda text: SPICE_LINE.sub(lambda match: match.group(0) + CDL_LINES, text, count=1), "both spice and cdl"),
    (lambda text: SPICE_LINE.sub("", text, count=1), "neither spice nor cdl"),
    (lambda text: SPICE_LINE.sub(f'cdl = "{PAIR}"\n', text, count=1), "cdl schematic without the cdl_prefix"),
    (lambda text: re.sub(r"^rc_platform = .*\n", "", text, count=1, flags=re.M), "lacks 'rc_platform'"),
    (lambda text: SPICE_LINE.sub(lambda match: match.group(0) + 'cdl_prefix = "sky130_fd_pr__"\n', text, count=1),
     "gives cdl_prefix for a schematic that is not CDL"),
    (lambda text: text + NARROW.format(least=0.42), "gives cdl_narrow for a schematic that is not CDL"),
])
def test_kit_file_without_exactly_one_schematic_or_its_keys_fails(tmp_path, monkeypatch, tools, edit, message):
    nokit(tmp_path, monkeypatch, edit)
    with pytest.raises(SwbusError, match=message):
        load_kit("nokit")


def test_spice_kit_schematic_is_its_own_netlist(tmp_path, monkeypatch, build, tools):
    nokit(tmp_path, monkeypatch)
    kit = load_kit("nokit")
    assert kit.cdl_prefix is None and kit.cdl_narrow == {}
    assert kit.schematic() == Path(expand("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    assert not build.exists()


@pytest.mark.parametrize("least", ["0.42", "1"])
def test_cdl_kit_reads_its_narrow_models_and_converts_under_build(tmp_path, monkeypatch, build, tools, least):
    nokit(tmp_path, monkeypatch, lambda text: as_cdl(text) + NARROW.format(least=least))
    kit = load_kit("nokit")
    assert kit.spice == PAIR and kit.cdl_prefix == "sky130_fd_pr__"
    assert kit.cdl_narrow == {"nfet_01v8": (float(least), "special_nfet_01v8")}
    least_w, model = kit.cdl_narrow["nfet_01v8"]
    assert type(least_w) is float and type(model) is str

    path = kit.schematic()
    assert path == build / "cdl" / "nokit" / "pair.spice"
    assert path.read_text() == convert(PAIR.read_text(), "sky130_fd_pr__", "pair.cdl", kit.cdl_narrow)


def test_cdl_kit_without_narrow_models_reads_an_empty_table(tmp_path, monkeypatch, tools):
    nokit(tmp_path, monkeypatch, as_cdl)
    assert load_kit("nokit").cdl_narrow == {}


@pytest.mark.parametrize("name", sorted(path.stem for path in (ROOT / "kits").glob("*.toml")))
def test_every_kit_names_an_rc_platform_of_the_flow(tools, name):
    kit = load_kit(name)
    assert rc_file(kit).is_file(), f"kit {name}: {rc_file(kit)} does not exist"


def test_sky130hdll_takes_the_sky130hd_platform(tools):
    assert load_kit("sky130hdll").rc_platform == "sky130hd"


def test_liberty_reads_a_gzip_file(tmp_path):
    text = "library (nokit) {\n  time_unit : \"1ns\" ;\n}\n"
    path = tmp_path / "nokit.lib.gz"
    with gzip.open(path, "wt") as stream:
        stream.write(text)
    assert Liberty(path).text == text


@pytest.mark.parametrize("content", [
    b"library (nokit) {\n}\n",
    gzip.compress(b"library (nokit) {\n  time_unit : \"1ns\" ;\n}\n")[:-12],
], ids=["plain", "truncated"])
def test_garbled_gzip_liberty_fails(tmp_path, content):
    path = tmp_path / "x.lib.gz"
    path.write_bytes(content)
    with pytest.raises(SwbusError, match="x.lib.gz is not readable gzip"):
        Liberty(path)
