import fnmatch
import re

from conftest import ROOT

# the rows that the lock lets the project's list hold
ALLOWED = ["sky130hd:liberty:*/present", "sg13g2:liberty:*/present", "sky130hd-extracted:liberty:*/present",
           "sg13g2-extracted:liberty:*/present", "sky130hdll:liberty:*/present",
           "sky130hdll-extracted:liberty:*/present", "swbus:*"]
ACCURACY = {"arcs", "reference", "spec", "goals"}


def rows(text=None):
    text = (ROOT / "signoff" / "pending").read_text() if text is None else text
    found = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        found.append((key, reason.strip()))
    return found


def stood_in(reason):
    """A 'tool:' row names the test of this project that stands in for the item, and that test exists."""
    test = re.search(r"(?:\(|; )(tests/test_\w+\.py) stands in\)?$", reason)
    return reason.startswith("tool: ") and test is not None and (ROOT / test.group(1)).is_file()


def accuracy_rows(found):
    bad = []
    for key, reason in found:
        parts = key.split(":")
        if len(parts) > 1 and parts[1] in ACCURACY:
            if not stood_in(reason):
                bad.append(key)
        elif not any(fnmatch.fnmatchcase(key, pattern) for pattern in ALLOWED):
            bad.append(key)
        elif key.startswith("swbus:") and not re.match(r"(not built yet|next release):", reason) \
                and not re.match(r"left out: .*\d\.\d+ of the arc bound", reason):
            bad.append(key)
        elif ":liberty:" in key and not key.endswith("/present"):
            bad.append(key)
    return bad


def test_no_row_stands_for_an_accuracy_check():
    found = rows()
    assert found and all(reason for _, reason in found)
    assert accuracy_rows(found) == []


def test_accuracy_rows_are_caught():
    case = ("sky130hd:arcs:sky130_fd_sc_hd__ebufn_1/*  misses by 6%\n"
            "sg13g2:reference  median 30%\n"
            "swbus:paths  misses 10% on ebufn_8\n"
            "swbus:miss:sg13g2_dlhq_1/D-GATE.setup_falling.fall  left out: 1.125 of the arc bound at 0.358 0.578 ns\n"
            "swbus:miss:sg13g2_dlhq_1/x  left out: no measured error\n"
            "nokit:liberty:x/present  left out\n"
            "sg13g2:liberty:sg13g2_ebufn_8/typ_1p20V_25C/present  TE_B rise misses by 1.3 of the bound\n"
            "sg13g2:arcs:a/delay  tool: no stand-in named\n"
            "sg13g2:arcs:b/delay  tool: a stand-in that is not there (tests/test_nokit.py stands in)\n"
            "sg13g2:arcs:c/delay  tool: a stand-in (tests/test_enable_history.py stands in)\n"
            "sg13g2:arcs:d/delay  tool: the lock's form; tests/test_enable_history.py stands in\n"
            "sg13g2:arcs:e/delay  tool: no separator tests/test_enable_history.py stands in\n")
    assert accuracy_rows(rows(case)) == ["sky130hd:arcs:sky130_fd_sc_hd__ebufn_1/*", "sg13g2:reference",
                                         "swbus:paths", "swbus:miss:sg13g2_dlhq_1/x", "nokit:liberty:x/present", "sg13g2:arcs:a/delay",
                                         "sg13g2:arcs:b/delay", "sg13g2:arcs:e/delay"]
