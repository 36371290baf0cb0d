import argparse
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pump  # noqa: E402
from jalousie import ngspice  # noqa: E402
from jalousie.measure import MeasurementError  # noqa: E402

HEADER = ".temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n.param cwire=0.15f\n"


def pulses(widths, height, period=4e-9, first=1e-9, step=0.5e-12):
    """A current that is height for each width from first + k * period, zero elsewhere."""
    time = np.arange(0.0, first + len(widths) * period, step)
    current = np.zeros_like(time)
    for cycle, width in enumerate(widths):
        start = first + cycle * period
        current[(time >= start) & (time < start + width)] = height
    return time, current


# charge of a cycle

def test_cycle_charges_of_known_pulses():
    time, current = pulses([25e-12, 10e-12, 40e-12], 40e-6)
    starts = [0.5e-9 + cycle * 4e-9 for cycle in range(3)]
    charges = pump.cycle_charges(time, current, starts, 4e-9)
    assert charges == pytest.approx([1000e-18, 400e-18, 1600e-18], rel=0.03)


def test_cycle_charges_keep_the_sign():
    time, current = pulses([25e-12, 25e-12], -40e-6)
    charges = pump.cycle_charges(time, current, [0.5e-9, 4.5e-9], 4e-9)
    assert charges == pytest.approx([-1000e-18, -1000e-18], rel=0.03)


def test_cycle_charges_reject_a_window_outside_the_record():
    time, current = pulses([25e-12], 40e-6)
    with pytest.raises(MeasurementError, match="outside"):
        pump.cycle_charges(time, current, [2e-9], 4e-9)


@pytest.mark.parametrize("garble", ["short", "nan", "backwards", "none"])
def test_cycle_charges_reject_garbled_records(garble):
    time, current = pulses([25e-12], 40e-6)
    starts = [0.5e-9]
    if garble == "short":
        current = current[:-1]
    elif garble == "nan":
        current[10] = np.nan
    elif garble == "backwards":
        time = time.copy()
        time[20] = time[19]
    else:
        starts = []
    with pytest.raises(MeasurementError):
        pump.cycle_charges(time, current, starts, 4e-9)


# slope and ratio

def test_charge_slope_of_a_line_in_the_bench_order():
    offsets = list(pump.OFFSETS)
    charges = [30e-18 + 40e-6 * offset for offset in offsets]
    slope, intercept = pump.charge_slope(offsets, charges)
    assert slope == pytest.approx(40e-6, rel=1e-6)
    assert intercept == pytest.approx(30e-18, rel=1e-6)


def test_charge_slope_sees_a_falling_charge():
    offsets = [-10e-12, -5e-12, 0.0, 5e-12, 10e-12]
    slope, _ = pump.charge_slope(offsets, [-40e-6 * offset for offset in offsets])
    assert slope == pytest.approx(-40e-6, rel=1e-6)


@pytest.mark.parametrize("offsets, charges", [
    ([0.0, 5e-12], [0.0, 200e-18]),
    ([0.0, 0.0, 5e-12], [0.0, 0.0, 200e-18]),
    ([0.0, 5e-12, 10e-12], [0.0, 200e-18]),
    ([0.0, 5e-12, 10e-12], [0.0, float("nan"), 400e-18]),
])
def test_charge_slope_rejects_too_few_or_garbled_points(offsets, charges):
    with pytest.raises(MeasurementError):
        pump.charge_slope(offsets, charges)


def test_segment_slopes_follow_the_offsets_in_either_order():
    offsets = [-10e-12, 0.0, 10e-12]
    charges = [-600e-18, 0.0, 400e-18]
    assert pump.segment_slopes(offsets, charges) == pytest.approx([60e-6, 40e-6])
    assert pump.segment_slopes(offsets[::-1], charges[::-1]) == pytest.approx([60e-6, 40e-6])


def test_dc_current_is_the_mean_of_both_sides():
    assert pump.dc_current(40e-6, -38e-6) == pytest.approx(39e-6)
    assert pump.dc_current(38e-6, -40e-6) == pytest.approx(39e-6)


@pytest.mark.parametrize("up, down", [(-40e-6, 38e-6), (40e-6, 38e-6), (float("nan"), -38e-6), (0.0, -38e-6)])
def test_dc_current_rejects_a_swapped_or_missing_side(up, down):
    with pytest.raises(MeasurementError):
        pump.dc_current(up, down)


def test_gain_ratio():
    assert pump.gain_ratio(52.8e-6, 39.3e-6) == pytest.approx(1.3435, abs=1e-4)
    with pytest.raises(MeasurementError):
        pump.gain_ratio(52.8e-6, 0.0)
    with pytest.raises(MeasurementError):
        pump.gain_ratio(float("nan"), 39.3e-6)


@pytest.mark.parametrize("ratios, worst", [([1.05, 0.8], 0.8), ([0.8, 1.05], 0.8), ([1.3, 0.85], 1.3), ([0.85, 1.3], 1.3)])
def test_worst_ratio_in_either_order(ratios, worst):
    assert pump.worst_ratio(ratios) == worst


def test_worst_ratio_of_nothing_fails():
    with pytest.raises(MeasurementError):
        pump.worst_ratio([])


def test_pulse_widths_at_half_supply():
    time = np.arange(0.0, 8e-9, 1e-12)
    wave = np.zeros_like(time)
    wave[(time >= 1.02e-9) & (time < 1.045e-9)] = 0.7
    wave[(time >= 5.02e-9) & (time < 5.035e-9)] = 0.7
    widths = pump.pulse_widths(time, wave, 0.35, [0.5e-9, 4.5e-9], 4e-9)
    assert widths == pytest.approx([25e-12, 15e-12], abs=1.5e-12)
    assert pump.pulse_widths(time, np.zeros_like(time), 0.35, [0.5e-9], 4e-9) == [None]


def test_edge_times_move_fb_alone():
    ref, fb = pump.edge_times([-10e-12, 5e-12], settle=1)
    assert np.diff(ref) == pytest.approx([pump.PERIOD] * 2)
    assert np.subtract(fb, ref) == pytest.approx([0.0, -10e-12, 5e-12])


# a case that can't run

def test_pulsed_run_fails_on_a_garbled_record(tmp_path, monkeypatch):
    def fake(deck, folder, name, stop=None):
        (Path(folder) / f"{name}.txt").write_text("time i(vhold) i(vcint) v(up) v(dn)\n0 1 2 3\n")
        return ""
    monkeypatch.setattr(ngspice, "run", fake)
    monkeypatch.setattr(ngspice, "netlist", lambda: "")
    with pytest.raises(MeasurementError):
        pump.pulsed_run(HEADER, tmp_path, "5u", 0.40, 1)


def test_pulsed_case_exits_one_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    def fail(deck, folder, name, stop=None):
        raise ngspice.SimulationError(f"{name}: ngspice failed")
    monkeypatch.setattr(ngspice, "run", fail)
    monkeypatch.setattr(ngspice, "netlist", lambda: "")
    args = argparse.Namespace(corner="tt", codes=[1], vctrl=None, icp="5e-06")
    assert pump.pulsed(HEADER, tmp_path, args, 25.0) == 1
    assert "FAILED" in capsys.readouterr().out


def test_pulsed_gain_takes_the_dc_current_at_its_own_point(monkeypatch):
    offsets = list(pump.OFFSETS)
    charges = [20e-18 + 44e-6 * offset for offset in offsets]
    widths = [40e-12 + max(offset, 0.0) for offset in offsets], [40e-12 - min(offset, 0.0) for offset in offsets]
    monkeypatch.setattr(pump, "pulsed_run", lambda *args, **kwargs: (charges, *widths))

    def sweep(header, folder, icp, codes, points, acquisition=None):
        assert 0.38 in points and acquisition == ()
        up = [30e-6 if point == 0.38 else 1e-6 for point in points]
        down = [-50e-6 if point == 0.38 else -1e-6 for point in points]
        return [], dict(up=up, dn=down)
    monkeypatch.setattr(pump, "sweep", sweep)

    row = pump.pulsed_gain(HEADER, "unused", "5u", 0.38, 1)
    assert row["slope"] == pytest.approx(44e-6, rel=1e-6)
    assert row["current"] == pytest.approx(40e-6)
    assert row["ratio"] == pytest.approx(1.1, rel=1e-6)
    assert row["overlap"] == pytest.approx(40e-12)
    assert row["match"] == pytest.approx(-0.5)


# charge against the amplifier's offset

def test_offset_sensitivity_of_a_known_line():
    slope, means = pump.offset_sensitivity((-3e-3, 3e-3), [[-90e-18, -92e-18], [150e-18, 148e-18]])
    assert slope == pytest.approx(40e-15)
    assert means == pytest.approx([-91e-18, 149e-18])


def test_offset_sensitivity_in_either_order():
    slope, _ = pump.offset_sensitivity((3e-3, -3e-3), [[30e-18], [-30e-18]])
    assert slope == pytest.approx(10e-15)


@pytest.mark.parametrize("amplifier, charges", [((3e-3, 3e-3), [[1e-18], [2e-18]]), ((-3e-3,), [[1e-18]]),
                                                ((-3e-3, 3e-3), [[1e-18], []]), ((-3e-3, 3e-3), [[1e-18], [float("nan")]])])
def test_offset_sensitivity_rejects_too_few_or_garbled(amplifier, charges):
    with pytest.raises(MeasurementError):
        pump.offset_sensitivity(amplifier, charges)


def test_amplifier_offset_sits_in_series_with_the_vctrl_input(tmp_path, monkeypatch):
    decks = {}

    def fake(deck, folder, name, stop=None):
        decks[name] = deck
        raise ngspice.SimulationError(f"{name}: stop here")
    monkeypatch.setattr(ngspice, "run", fake)
    monkeypatch.setattr(ngspice, "netlist", lambda: "")
    for offset in (0.0, 3e-3):
        with pytest.raises(ngspice.SimulationError):
            pump.pulsed_run(HEADER, tmp_path, "5u", 0.40, 1, (0.0,), offset)
    plain, offset = decks["pulsed_1_400"], decks["pulsed_1_400_ampp3mv"]
    assert "xamp vrep vctrl vpg iamp vdd vss opamp" in plain and "vampoffset" not in plain
    assert "xamp vrep vctrlamp vpg iamp vdd vss opamp" in offset
    assert "vampoffset vctrlamp vctrl 0.003" in offset


def test_replica_loop_runs_again_with_a_start_for_the_bias_diode(tmp_path, monkeypatch):
    decks = []

    def fake(deck, folder, name, stop=None):
        decks.append(deck)
        if ".nodeset" not in deck:
            raise ngspice.SimulationError(f"{name}: no operating point")
        rows = "".join(f"{frequency:g} {gain:g} 0 -90 0 30\n" for frequency, gain in ((1e6, 20.0), (1e8, -20.0)))
        (Path(folder) / f"{name}.txt").write_text(rows)
        return ""
    monkeypatch.setattr(ngspice, "run", fake)
    monkeypatch.setattr(ngspice, "netlist", lambda: "")
    rows = pump.replica_loop(HEADER, tmp_path, "5u")
    assert len(rows) == len(pump.POINTS) and len(decks) == 2 * len(pump.POINTS)
    assert all(f".nodeset v(icp)={pump.ICP_START}" in deck for deck in decks[1::2])
    assert rows[0][0] == 20.0 and rows[0][3] == pytest.approx(90.0)


def test_sweep_runs_idle_again_when_vrep_strays(tmp_path, monkeypatch):
    decks = []

    def fake(deck, folder, name, stop=None):
        decks.append((name, deck))
        columns = 3 if name == "idle" else 1
        for turn in range(2):
            rows = ["case " + " ".join(f"c{column}" for column in range(columns))]
            for k, point in enumerate(pump.POINTS):
                case = turn * len(pump.POINTS) + k
                stray = 0.03 if name == "idle" and turn == 1 and ".nodeset" not in deck else 0.0
                values = [1e-12, point + stray, 0.45] if columns == 3 else [(1 if name == "up_alone" else -1) * 5e-5]
                rows.append(f"{case} " + " ".join(f"{value:.9g}" for value in values))
            (Path(folder) / f"{name}_{turn}.txt").write_text("\n".join(rows) + "\n")
        return ""
    monkeypatch.setattr(ngspice, "run", fake)
    monkeypatch.setattr(ngspice, "netlist", lambda: "")
    cases, found = pump.sweep(HEADER, tmp_path, "5u", (9, 10), pump.POINTS, acquisition=())
    idle = [deck for name, deck in decks if name == "idle"]
    assert len(idle) == 2 and ".nodeset" not in idle[0] and f".nodeset v(icp)={pump.ICP_START}" in idle[1]
    assert found["vrep"] == pytest.approx([point for _, point in cases])
