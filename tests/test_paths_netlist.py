from swbus.paths_bench import circuit_lines

CONVERTED = """.SUBCKT inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
XMMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28
.ENDS inv_1
"""

# the same cell as the sign-off writes it from the CDL
SIGNED = """* inv_1
.subckt inv_1 A VGND VNB VPB VPWR Y
XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1
+ sa=0.265 sb=0.265 sd=0.28
XMMIP1 Y A VPWR  VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28
.ends inv_1
"""


def test_comments_case_and_continuations_do_not_differ():
    assert circuit_lines(CONVERTED, "inv_1") == circuit_lines(SIGNED, "inv_1")
    assert len(circuit_lines(SIGNED, "inv_1")) == 4


def test_a_device_that_differs_is_seen_either_way():
    wider = SIGNED.replace("w=1.0 l=0.18", "w=1.1 l=0.18")
    assert circuit_lines(CONVERTED, "inv_1") != circuit_lines(wider, "inv_1")
    assert circuit_lines(wider, "inv_1") != circuit_lines(CONVERTED, "inv_1")


def test_a_missing_cell_is_none():
    assert circuit_lines(CONVERTED, "inv_2") is None
    assert circuit_lines("", "inv_1") is None
