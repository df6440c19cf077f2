import pathlib

import pytest

from spice_log import SpiceLogError, fallbacks

CASES = pathlib.Path(__file__).parent / "cases"


def lines(name):
    return (CASES / name).read_text().splitlines()


def test_direct_operating_points_count_none():
    assert fallbacks(["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
                      "Initial Transient Solution", "vvdd                                       1.8"]) == 0


def test_steppings_count_once_per_operating_point():
    # one by dynamic gmin, one by true gmin after dynamic gmin failed: two, not three
    assert fallbacks(lines("spice_log_fallbacks.txt")) == 2


def test_a_failed_operating_point_fails():
    with pytest.raises(SpiceLogError, match="source stepping failed"):
        fallbacks(lines("spice_log_failed_op.txt"))


@pytest.mark.parametrize("text", [
    ["run simulation(s) aborted"],
    ["Error: measure  tcross  when(WHEN) : out of interval"],
    [" .meas tran tcross when v(a)=2 rise=1 failed!"],
    ["doAnalyses: iteration limit reached"],
    ["ngspice 12 -> Error: no such vector rbl_a"],
])
def test_failure_lines_fail(text):
    with pytest.raises(SpiceLogError):
        fallbacks(["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"] + text)


def test_a_stepping_cut_off_fails():
    with pytest.raises(SpiceLogError, match="never completed"):
        fallbacks(["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                   "Note: Starting true gmin stepping"])


@pytest.mark.parametrize("text", [["Note: Dynamic gmin stepping completed"],
                                  ["Warning: True gmin stepping failed"]])
def test_a_stepping_that_no_line_started_fails(text):
    with pytest.raises(SpiceLogError, match="no line started"):
        fallbacks(text)
