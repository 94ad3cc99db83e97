import pytest

from swbus import SwbusError
from swbus.spice import RunFailed, parse_log, render

GOOD = """
delay               =  1.000000e-10 targ=  2.0e-10 trig=  1.0e-10
transition          =  5.000000e-11 targ=  3.0e-10 trig=  2.5e-10
swbus_point 0
delay               =  2.000000e-10 targ=  3.0e-10 trig=  1.0e-10
transition          =  6.000000e-11 targ=  3.0e-10 trig=  2.4e-10
swbus_point 1
"""


def test_parse_good_log():
    values = parse_log(GOOD, 2, ("delay", "transition"), "case")
    assert values[1] == {"delay": 2e-10, "transition": 6e-11}


def test_failed_measure_fails():
    text = GOOD.replace("delay               =  2.000000e-10 targ=  3.0e-10 trig=  1.0e-10",
                        "Error: measure  delay  trig(TARG) : out of interval\n"
                        " meas tran delay trig v(a) val=0.9 rise=1 targ v(z) val=0.9 rise=1 failed!")
    with pytest.raises(RunFailed, match="out of interval"):
        parse_log(text, 2, ("delay", "transition"), "case")


def test_short_run_fails():
    with pytest.raises(RunFailed, match="1 of 2"):
        parse_log(GOOD.split("swbus_point 1")[0].rsplit("delay", 1)[0], 2, ("delay", "transition"), "case")


def test_point_without_value_fails():
    text = GOOD.replace("transition          =  6.000000e-11 targ=  3.0e-10 trig=  2.4e-10\n", "")
    with pytest.raises(RunFailed, match="no value for transition"):
        parse_log(text, 2, ("delay", "transition"), "case")


def test_aborted_run_fails():
    with pytest.raises(RunFailed, match="aborted"):
        parse_log(GOOD + "tran simulation(s) aborted\n", 2, ("delay", "transition"), "case")


def test_empty_log_fails():
    with pytest.raises(RunFailed, match="0 of 1"):
        parse_log("", 1, ("delay",), "case")


def test_render_needs_every_value():
    with pytest.raises(SwbusError, match="no value for <<"):
        render("arc.sp", {"cell": "x"}, [])


def test_partial_log_names_the_failed_point_and_keeps_the_rest():
    log = ("delay = 1e-10\ntransition = 2e-11\nswbus_point 0\n"
           "doAnalyses: TRAN:  Timestep too small; time = 5e-09, timestep = 1e-24\n"
           "tran simulation(s) aborted\nswbus_end 5E-09 8e-09\nswbus_point 1\n"
           "delay = 3e-10\ntransition = 4e-11\nswbus_point 2\n")
    values, failed = parse_log(log, 3, ("delay", "transition"), "case", partial=True)
    assert values[0] == {"delay": 1e-10, "transition": 2e-11} and values[1] is None and values[2]["delay"] == 3e-10
    assert list(failed) == [1] and "stopped short" in failed[1]
    with pytest.raises(RunFailed, match="point 1 stopped short"):
        parse_log(log, 3, ("delay", "transition"), "case")
