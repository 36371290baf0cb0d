import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jalousie import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TIMING = (CASES / "flow_timing.txt").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def test_slack_known():
    worst = flow.slacks(TIMING)
    assert worst["slow", "max"] == pytest.approx(-0.139596)
    assert worst["slow", "min"] == pytest.approx(0.062569)
    assert worst["fast", "max"] == pytest.approx(0.877913)
    assert worst["fast", "min"] == pytest.approx(0.015363)


def test_slack_in_ns_when_the_library_says_ns():
    worst = flow.slacks(TIMING.replace("time 1ps", "time 1ns"))
    assert worst["fast", "min"] == pytest.approx(15.363)


@pytest.mark.parametrize("first, second", [("-139.596", "464.289"), ("464.289", "-139.596")])
def test_worst_group_in_either_order(first, second):
    text = TIMING.replace("mon_clk                               464.289", "mon_clk  FIRST").replace(
        "ref                                   -139.596", "ref  SECOND")
    worst = flow.slacks(text.replace("FIRST", first).replace("SECOND", second))
    assert worst["slow", "max"] == pytest.approx(-0.139596)


def test_setup_and_hold_not_swapped():
    swapped = TIMING.replace("slack slow max", "slack slow held").replace("slack slow min", "slack slow max")
    swapped = swapped.replace("slack slow held", "slack slow min")
    worst = flow.slacks(swapped)
    assert worst["slow", "max"] == pytest.approx(0.062569)
    assert worst["slow", "min"] == pytest.approx(-0.139596)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("slack fast min", "slack fast typ"),
    lambda text: text.replace(" time 1ps\n", ""),
    lambda text: text.replace("62.569", "62.5.69"),
    lambda text: re.sub(r"slack fast max\n(.*\n){2}(.*\n){3}", "slack fast max\n\n", text),
    lambda text: text + "slack slow max\nGroup Slack\n---\nref 1.0\n",
    lambda text: "",
])
def test_damaged_timing_fails(damage):
    with pytest.raises(flow.ReportError):
        flow.slacks(damage(TIMING))


def test_unclocked_counted():
    assert flow.unclocked(TIMING) == 0
    one = TIMING.replace("clocks checked", "Warning: There is 1 unclocked register/latch pin.\nclocks checked")
    many = TIMING.replace("clocks checked", "Warning: There are 25 unclocked register/latch pins.\nclocks checked")
    assert flow.unclocked(one) == 1
    assert flow.unclocked(many) == 25


def test_clock_check_not_run_fails():
    with pytest.raises(flow.ReportError):
        flow.unclocked(TIMING.replace("clocks checked", ""))


def test_route_violations_from_the_last_counts():
    assert flow.route_violations(ROUTE) == 3 + 0 + 4


@pytest.mark.parametrize("drop", ["Number of violations", "net violations", "pin violations"])
def test_route_log_without_a_count_fails(drop):
    text = "\n".join(line for line in ROUTE.splitlines() if drop not in line)
    with pytest.raises(flow.ReportError):
        flow.route_violations(text)


def test_clock_power_known():
    assert flow.clock_power_w(TIMING) == pytest.approx(2.54e-4)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("power fast\n", ""),
    lambda text: text.replace("2.54e-04 100.0%", "2.54e-03 100.0%"),
    lambda text: text.replace("Total                  1.91e-04", "Total                  1.9xe-04"),
])
def test_damaged_power_fails(damage):
    with pytest.raises(flow.ReportError):
        flow.clock_power_w(damage(TIMING))
