import importlib.util
from pathlib import Path

import numpy as np
import pytest

# the bench shares its name with the standard select module, so it is loaded from its path
SPEC = importlib.util.spec_from_file_location(
    "select_window_bench", Path(__file__).resolve().parent.parent / "benches" / "select_window.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = 222e-12
MULT = 18
DELAY = 20e-12
PS = 1e-12


def ring(period_shift=None, fb_shift=0.0, delay_shift=0.0, compared_shift=0.0):
    """Edges of an ideal ring with one injection at x fall number MULT, and optional disturbances."""
    falls = np.arange(2 * MULT + 1) * PERIOD
    if period_shift:
        for position, shift in period_shift.items():
            falls[MULT + position:] += shift
    ref = MULT * PERIOD - DELAY
    lines = falls - 20e-12
    lines[MULT] += fb_shift
    falls[MULT] += delay_shift
    replaced = lines[MULT]
    edges = {
        ("x", "fall"): falls, ("x", "rise"): falls + PERIOD / 2,
        ("line", "rise"): lines, ("line", "fall"): lines + PERIOD / 2,
        ("fb", "rise"): np.array([replaced + 30e-12]), ("fb", "fall"): np.array([replaced + 140e-12]),
        ("sel", "rise"): np.array([replaced - 80e-12]), ("sel", "fall"): np.array([replaced + 80e-12]),
        ("xsel.fben", "rise"): np.array([replaced - 80e-12]), ("xsel.fben", "fall"): np.array([replaced + 150e-12]),
        ("ref", "rise"): np.array([ref]), ("ref", "fall"): np.array([ref + 2e-9]),
        ("ref_pfd", "rise"): np.array([replaced + 30e-12 + compared_shift]),
    }
    return edges, ref


def test_ideal_ring_has_no_deviation():
    edges, ref = ring()
    result = bench.check(edges, ref, PERIOD, MULT, DELAY)
    assert result["faults"] == []
    assert len(result["positions"]) == MULT
    assert np.allclose(result["positions"], 0, atol=1e-16)
    assert result["fb_error"] == pytest.approx(0, abs=1e-16)
    assert result["pfd_error"] == pytest.approx(0, abs=1e-16)
    assert result["sel"] == pytest.approx((-80e-12, 80e-12))


def test_positions_keep_their_place_and_sign():
    edges, ref = ring(period_shift={1: 0.5 * PS, 2: -0.25 * PS}, fb_shift=0.4 * PS, delay_shift=0.3 * PS)
    result = bench.check(edges, ref, PERIOD, MULT, DELAY)
    positions = result["positions"] / PS
    assert positions[0] == pytest.approx(0.3)
    assert positions[1] == pytest.approx(0.5 - 0.3)
    assert positions[2] == pytest.approx(-0.25)
    assert np.allclose(positions[3:], 0, atol=1e-4)
    assert result["fb_error"] / PS == pytest.approx(0.4)
    assert result["faults"] == []


@pytest.mark.parametrize("first, second, worst", [(1.2, -1.6, "-1.60"), (1.6, -1.2, "+1.60")])
def test_worst_period_is_named(first, second, worst):
    edges, ref = ring(period_shift={3: first * PS, 5: second * PS})
    result = bench.check(edges, ref, PERIOD, MULT, DELAY)
    assert result["faults"] == [f"period off by {worst} ps"]


@pytest.mark.parametrize("shift", [2.5, -1.5])
def test_pfd_error_is_fb_less_ref_pfd(shift):
    edges, ref = ring(compared_shift=-shift * PS)
    result = bench.check(edges, ref, PERIOD, MULT, DELAY)
    assert result["pfd_error"] / PS == pytest.approx(shift)
    assert result["faults"] == []


def test_late_fb_edge_fails():
    edges, ref = ring(fb_shift=1.5 * PS)
    assert "fb edge off by +1.50 ps" in bench.check(edges, ref, PERIOD, MULT, DELAY)["faults"]
    edges, ref = ring(fb_shift=-1.5 * PS)
    assert "fb edge off by -1.50 ps" in bench.check(edges, ref, PERIOD, MULT, DELAY)["faults"]


def test_missing_edges_fail():
    edges, ref = ring()
    edges["x", "fall"] = np.delete(edges["x", "fall"], MULT)
    result = bench.check(edges, ref, PERIOD, MULT, DELAY)
    assert "0 x falls near ref" in result["faults"]
    assert "positions" not in result

    edges, ref = ring()
    edges["line", "rise"] = edges["line", "rise"][MULT:]
    faults = bench.check(edges, ref, PERIOD, MULT, DELAY)["faults"]
    assert any(fault.startswith("fb edge off by") and "nan" in fault for fault in faults)

    edges, ref = ring()
    edges["ref_pfd", "rise"] = np.array([])
    result = bench.check(edges, ref, PERIOD, MULT, DELAY)
    assert "0 ref_pfd edges" in result["faults"] and np.isnan(result["pfd_error"])

    edges, ref = ring()
    edges["x", "fall"] = edges["x", "fall"][: MULT + 5]
    assert "4 ring periods after the injection" in bench.check(edges, ref, PERIOD, MULT, DELAY)["faults"]


def test_intended_offset_is_taken_out_of_the_injected_period():
    edges, ref = ring(delay_shift=3 * PS)
    result = bench.check(edges, ref, PERIOD, MULT, DELAY, offset=3 * PS)
    assert result["positions"][0] == pytest.approx(0, abs=1e-16)
    assert result["positions"][1] / PS == pytest.approx(-3)
    assert bench.check(edges, ref, PERIOD, MULT, DELAY, offset=-3 * PS)["positions"][0] / PS == pytest.approx(6)


def test_skew_of_an_ideal_ring_is_zero():
    edges, ref = ring()
    skew = bench.check(edges, ref, PERIOD, MULT, DELAY)["skew"]
    assert skew["mux_ref"] / PS == pytest.approx(20)
    assert skew["mux_line"] / PS == pytest.approx(20)
    assert skew["pfd_ref"] / PS == pytest.approx(30)
    assert skew["pfd_line"] / PS == pytest.approx(30)
    assert skew["skew"] == pytest.approx(0, abs=1e-16)


@pytest.mark.parametrize("late, compared, expected", [(2.0, 0.5, 1.5), (0.5, 2.0, -1.5), (-1.0, 0.0, -1.0)])
def test_skew_is_the_mux_lead_less_the_pfd_lead(late, compared, expected):
    edges, ref = ring(delay_shift=late * PS, compared_shift=compared * PS)
    skew = bench.check(edges, ref, PERIOD, MULT, DELAY)["skew"]
    assert skew["skew"] / PS == pytest.approx(expected)
    assert skew["mux_ref"] / PS == pytest.approx(20 + late)
    assert skew["pfd_ref"] / PS == pytest.approx(30 + compared)


def test_skew_follows_a_slow_line_path():
    edges, ref = ring()
    edges["line", "rise"] = edges["line", "rise"] - 3 * PS
    edges["line", "rise"][MULT] += 3 * PS
    skew = bench.check(edges, ref, PERIOD, MULT, DELAY)["skew"]
    assert skew["mux_line"] / PS == pytest.approx(23)
    assert skew["skew"] / PS == pytest.approx(-3)


def test_skew_without_its_edges_fails():
    edges, ref = ring()
    edges["fb", "rise"] = np.array([])
    result = bench.check(edges, ref, PERIOD, MULT, DELAY)
    assert result["skew"] is None and any(fault.startswith("no skew: 0 fb") for fault in result["faults"])

    edges, ref = ring()
    edges["line", "rise"] = edges["line", "rise"][: MULT + 3]
    result = bench.check(edges, ref, PERIOD, MULT, DELAY)
    assert result["skew"] is None and any("0 line edges before the x fall" in fault for fault in result["faults"])

    edges, ref = ring()
    edges["x", "fall"] = edges["x", "fall"][: MULT + 5]
    assert bench.check(edges, ref, PERIOD, MULT, DELAY)["skew"] is None


def test_skew_is_printed_at_zero_offset_only():
    edges, ref = ring(delay_shift=1.25 * PS)
    result = bench.check(edges, ref, PERIOD, MULT, DELAY)
    assert "skew +1.25 ps: mux 21.25 ps from ref and 20.00 ps from line" in bench.report(MULT, 0.0, result, PERIOD)
    assert "skew" not in bench.report(MULT, 55e-12, result, PERIOD)
