import pytest

from swbus import SwbusError
from swbus.report import bench_figures


def bench_log(build, text):
    log = build / "signoff" / "sg13g2" / "spec" / "disable" / "typ_1p20V_25C" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_bench_figures_from_the_log(build):
    bench_log(build, "sg13g2_ebufn_2 TE_B-Z... 0.41 of the bound\nworst_ratio = 0.52\nsg13g2_ebufn_2 = 0.41\n")
    assert bench_figures("sg13g2", "disable") == {"worst_ratio": 0.52, "sg13g2_ebufn_2": 0.41}


def test_bench_figures_garbled_or_missing_fail(build):
    with pytest.raises(SwbusError, match="no log of bench disable"):
        bench_figures("sg13g2", "disable")
    bench_log(build, "worst_ratio = nan-ish\n")
    with pytest.raises(SwbusError, match="garbled"):
        bench_figures("sg13g2", "disable")


def test_empty_bins_merge_into_one_row():
    from swbus.report import merged_empty

    rows = [(-5.0, 0.0, 2), (0.0, 5.0, 0), (5.0, 10.0, 0), (10.0, 15.0, 1), (15.0, 20.0, 0), (20.0, 25.0, 3)]
    assert merged_empty(rows) == [(-5.0, 0.0, 2), (0.0, 10.0, 0), (10.0, 15.0, 1), (15.0, 20.0, 0), (20.0, 25.0, 3)]
