import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import duty  # noqa: E402
from jalousie.measure import MeasurementError  # noqa: E402

VDD = 0.7
PERIOD = 250e-12
STEPS = 200


def clock(duty_share, cycles=6, period=PERIOD, delay=0.3, drift=0.0, ramp=20e-12):
    """A sampled clock with linear edges whose high share of cycle k is duty_share + k * drift, first rising
    delay periods in."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = (delay + cycle) * period
        fall = rise + (duty_share + drift * cycle) * period
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, VDD), (fall - ramp / 2, VDD), (fall + ramp / 2, 0.0)]
    time = np.arange(cycles * STEPS) * period / STEPS
    corners, levels = zip(*points)
    return time, np.interp(time, corners, levels)


# duty_cycles

@pytest.mark.parametrize("share", [0.5, 0.47, 0.53, 0.25])
def test_duty_of_known_clock(share):
    time, wave = clock(share)
    duties = duty.duty_cycles(time, wave, VDD / 2, 0.0, 4)
    assert duties == pytest.approx([100 * share] * 4, abs=0.01)


def test_inverted_clock_reads_the_other_share():
    time, wave = clock(0.3)
    assert duty.duty_cycles(time, VDD - wave, VDD / 2, 0.0, 3) == pytest.approx([70] * 3, abs=0.01)


def test_period_comes_from_rising_edges():
    slow_time, slow = clock(0.4, period=2 * PERIOD)
    assert duty.duty_cycles(slow_time, slow, VDD / 2, 0.0, 3) == pytest.approx([40] * 3, abs=0.01)


def test_cycles_begin_after_start():
    time, wave = clock(0.5, drift=0.02)
    first = duty.duty_cycles(time, wave, VDD / 2, 0.0, 2)
    later = duty.duty_cycles(time, wave, VDD / 2, 2.5 * PERIOD, 2)
    assert first == pytest.approx([50, 52], abs=0.01)
    assert later == pytest.approx([56, 58], abs=0.01)


def test_too_few_cycles_fail():
    time, wave = clock(0.5, cycles=3)
    with pytest.raises(MeasurementError, match="rising edges"):
        duty.duty_cycles(time, wave, VDD / 2, 0.0, 3)


def test_flat_wave_fails():
    time, wave = clock(0.5)
    with pytest.raises(MeasurementError):
        duty.duty_cycles(time, np.zeros_like(wave), VDD / 2, 0.0, 1)


def test_glitch_in_a_cycle_fails():
    time, wave = clock(0.5)
    middle = np.searchsorted(time, 2.55 * PERIOD)
    wave[middle:middle + 3] = 0.0
    with pytest.raises(MeasurementError, match="not settled"):
        duty.settled_duty(time, wave, VDD / 2, cycles=4)


# settled_duty

def test_settled_duty_is_the_mean():
    time, wave = clock(0.48, drift=0.0002)
    assert duty.settled_duty(time, wave, VDD / 2, cycles=3, limit=0.1) == pytest.approx(48.02, abs=0.01)


def test_drifting_duty_fails():
    time, wave = clock(0.48, drift=0.001)
    with pytest.raises(MeasurementError, match="not settled"):
        duty.settled_duty(time, wave, VDD / 2, cycles=3, limit=0.1)


# frequency trim

def test_ring_frequency_of_known_clock():
    time, wave = clock(0.4, cycles=5)
    assert duty.ring_frequency(time, wave, VDD / 2) == pytest.approx(1 / PERIOD, rel=1e-4)
    slow_time, slow = clock(0.4, cycles=5, period=1.3 * PERIOD)
    assert duty.ring_frequency(slow_time, slow, VDD / 2) == pytest.approx(1 / (1.3 * PERIOD), rel=1e-4)


def test_ring_frequency_needs_two_rises():
    time, wave = clock(0.4, cycles=1)
    with pytest.raises(MeasurementError, match="two needed"):
        duty.ring_frequency(time, wave, VDD / 2)


def test_first_trim_step_uses_the_nominal_gain():
    # 10 per volt in log frequency: e^0.5 up needs 50 mV down
    assert duty.next_level([(0.38, 3.0e9)], 3.0e9 * np.exp(0.5), -10) == pytest.approx(0.33)
    assert duty.next_level([(0.38, 3.0e9)], 3.0e9 / np.exp(0.5), -10) == pytest.approx(0.43)


def test_trim_takes_a_secant_through_the_last_two_runs():
    # the first run is far off and would give another slope
    points = [(0.50, 1.0e9), (0.38, 3.0e9), (0.33, 3.0e9 * np.exp(0.4))]
    assert duty.next_level(points, 3.0e9 * np.exp(0.6), -10) == pytest.approx(0.305)
    assert duty.next_level(points[1:], 3.0e9 * np.exp(0.6), 50) == pytest.approx(0.305)


def test_trim_reaches_a_curved_target():
    def ring(level):
        return 6e9 * np.exp(-4 * level - 3 * level ** 2)

    points = [(0.38, ring(0.38))]
    for _ in range(5):
        level = duty.next_level(points, 4.0e9, -10)
        points.append((level, ring(level)))
    assert points[-1][1] == pytest.approx(4.0e9, rel=1e-6)


@pytest.mark.parametrize("points, gain", [([], -10), ([(0.38, 3e9)], 0.0), ([(0.38, 3e9)], float("nan")),
                                          ([(0.38, 3e9), (0.40, 3e9)], -10), ([(0.38, 0.0)], -10)])
def test_trim_fails_without_a_slope(points, gain):
    with pytest.raises(MeasurementError):
        duty.next_level(points, 3.5e9, gain)


def test_trim_stays_inside_the_compliance():
    assert duty.trim_level([(0.40, 3.0e9)], 3.0e9 * np.exp(2), -10, (0.30, 0.50)) == 0.30
    assert duty.trim_level([(0.40, 3.0e9)], 3.0e9 / np.exp(2), -10, (0.30, 0.50)) == 0.50
    assert duty.trim_level([(0.40, 3.0e9)], 3.0e9 * np.exp(0.5), -10, (0.30, 0.50)) == pytest.approx(0.35)


def test_seed_at_the_compliance_end_is_unreachable():
    points = [(0.40, 1.5e9), (0.50, 2.0e9)]
    with pytest.raises(duty.Unreachable, match="0.50 V"):
        duty.trim_level(points, 3.5e9, -10, (0.30, 0.50))
    with pytest.raises(duty.Unreachable, match="0.30 V"):
        duty.trim_level([(0.40, 5.0e9), (0.30, 4.5e9)], 3.5e9, -10, (0.30, 0.50))


# extremes

def test_extremes_in_both_orders():
    assert duty.extremes([50.1, 46.8, 53.4, 49.0]) == (46.8, 53.4)
    assert duty.extremes([53.4, 49.0, 50.1, 46.8]) == (46.8, 53.4)


@pytest.mark.parametrize("values", [[], [50.0, float("nan")], [float("inf")]])
def test_extremes_reject_missing_runs(values):
    with pytest.raises(MeasurementError):
        duty.extremes(values)


# band search

def test_nearest_band_by_ratio():
    # 3.58 GHz is nearer 4 GHz in hertz, 4.45 GHz in ratio; the search compares ratios
    assert duty.nearest_band({3: 4.45e9, 4: 3.58e9}, 4e9) == 3
    assert duty.nearest_band({4: 3.58e9, 3: 4.45e9}, 4e9) == 3
    assert duty.nearest_band({3: 4.60e9, 4: 3.70e9}, 4e9) == 4
    assert duty.nearest_band({4: 3.70e9, 3: 4.60e9}, 4e9) == 4


def test_nearest_band_needs_frequencies():
    with pytest.raises(MeasurementError):
        duty.nearest_band({}, 4e9)


SWEEP = {band: 6.1e9 / (1 + 0.075 * band + 0.0015 * band * band) for band in range(16)}
TARGETS = [3.5e9, 4.0e9, 4.5e9]


def searched(table, coarse=duty.COARSE_BANDS):
    measured = {band: table[band] for band in coarse}
    for _ in range(16):
        wanted = duty.next_bands(measured, TARGETS)
        if not wanted:
            return measured
        measured |= {band: table[band] for band in wanted}
    raise AssertionError("no end")


@pytest.mark.parametrize("scale", [0.7, 0.85, 1.0, 1.2, 1.45])
def test_search_picks_the_full_sweep_band(scale):
    table = {band: value * scale for band, value in SWEEP.items()}
    measured = searched(table)
    assert len(measured) < 16
    for target in TARGETS:
        assert duty.nearest_band(measured, target) == duty.nearest_band(table, target)


def test_bracketed_targets_need_nothing():
    measured = {band: SWEEP[band] for band in range(16)}
    assert duty.next_bands(measured, TARGETS) == set()


def test_gap_asks_for_the_pair_around_the_crossing():
    measured = {0: 6.0e9, 10: 3.0e9}
    crossing = 10 * np.log(6.0 / 4.0) / np.log(6.0 / 3.0)
    assert duty.next_bands(measured, [4.0e9]) == {int(crossing), int(crossing) + 1}


def test_slow_target_extrapolates_past_the_slowest_band():
    assert duty.next_bands({0: 6.0e9, 5: 5.0e9}, [3.5e9]) == {14, 15}
    assert duty.next_bands({0: 6.0e9, 15: 5.0e9}, [3.5e9]) == set()


def test_fast_target_wants_band_zero():
    assert duty.next_bands({4: 4.0e9, 5: 3.8e9}, [4.5e9]) == {0}
    assert duty.next_bands({0: 4.0e9, 5: 3.8e9}, [4.5e9]) == set()


def test_band_order_must_hold():
    with pytest.raises(MeasurementError, match="not slower"):
        duty.next_bands({0: 5.0e9, 5: 5.5e9, 10: 3.0e9}, [4.0e9])


# nominal state

def write_state(path, share=0.35, cycles=3, period=PERIOD, far_share=0.45):
    time, wave = clock(share, cycles=cycles, period=period, delay=0.1)
    _, far = clock(far_share, cycles=cycles, period=period, delay=0.15)
    columns = {"clk_out": wave, "clk_far": far, "x": VDD - wave, "xbuf.s1": 0.5 * wave, "vctrl": 0.4 + 0 * wave,
               "xline.vn": 0.33 + 0.004 * wave / VDD, "n.xbuf.np1#di": wave}
    names = ["time", *columns, "time"]
    rows = [" ".join(f"{value:.12e}" for value in [instant, *(column[index] for column in columns.values()), instant])
            for index, instant in enumerate(time)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return time


def test_start_state_before_the_last_rising_edge(tmp_path):
    time = write_state(tmp_path / "state.txt")
    state, guess, period, nominal = duty.start_state(tmp_path / "state.txt", VDD, lead=0.6)
    assert sorted(state) == ["clk_far", "clk_out", "x", "xbuf.s1"]
    assert sorted(guess) == ["vctrl", "xline.vn"]
    assert period == pytest.approx(PERIOD, rel=1e-3)

    # the duty is the far end's, not clk_out's
    assert nominal == pytest.approx(45, abs=0.05)

    # 0.6 periods before the rise at 2.1 periods the clock has fallen
    assert state["clk_out"] == 0.0
    assert state["x"] == VDD
    row = np.searchsorted(time, (2.1 - 0.6) * PERIOD)
    assert time[row] == pytest.approx(1.5 * PERIOD, abs=PERIOD / STEPS)


def test_start_state_leaves_still_nodes_to_the_seed(tmp_path):
    write_state(tmp_path / "state.txt")
    state, guess, _, _ = duty.start_state(tmp_path / "state.txt", VDD)
    assert "xline.vn" not in state and "vctrl" not in state
    assert guess["xline.vn"] == pytest.approx(0.33, abs=0.005) and guess["vctrl"] == pytest.approx(0.4)

    # a node that swings by 0.57 % of the supply is held when the limit is lower
    state, guess, _, _ = duty.start_state(tmp_path / "state.txt", VDD, still=0.005)
    assert state["xline.vn"] == pytest.approx(0.33, abs=0.005)
    assert list(guess) == ["vctrl"]


def test_start_state_needs_the_far_end(tmp_path):
    write_state(tmp_path / "state.txt")
    text = (tmp_path / "state.txt").read_text().replace("clk_far", "clk_mid", 1)
    (tmp_path / "state.txt").write_text(text)
    with pytest.raises(MeasurementError, match="clk_far"):
        duty.start_state(tmp_path / "state.txt", VDD)


def test_start_state_follows_lead(tmp_path):
    write_state(tmp_path / "state.txt")
    state, _, _, _ = duty.start_state(tmp_path / "state.txt", VDD, lead=0.8)
    assert state["clk_out"] == VDD


def test_start_state_fails_without_two_rising_edges(tmp_path):
    write_state(tmp_path / "state.txt", cycles=1)
    with pytest.raises(MeasurementError):
        duty.start_state(tmp_path / "state.txt", VDD)


def test_start_state_fails_on_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        duty.start_state(tmp_path / "state.txt", VDD)
    write_state(tmp_path / "state.txt")
    text = (tmp_path / "state.txt").read_text().splitlines()
    text[40] = text[40][:30]
    (tmp_path / "state.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError):
        duty.start_state(tmp_path / "state.txt", VDD)


def test_start_state_needs_the_output(tmp_path):
    (tmp_path / "state.txt").write_text("time x\n0 0\n1e-12 0.1\n")
    with pytest.raises(MeasurementError, match="clk_out"):
        duty.start_state(tmp_path / "state.txt", VDD)


# decks

HEADER = ".temp 25\n.param vdd=0.7\n"


@pytest.fixture(autouse=True)
def bias(monkeypatch):
    monkeypatch.setattr(duty, "BIAS", duty.line.Bias(0.4, 7.5e-6))
CELLS = """.subckt dline x line t1 t2 t3 vctrl vpre itail preset band0 band1 band2 band3 vdd vss
Nn1a sn1 vctrl vss vss nmos_slvt l=42n nfin=3
Nn1b sn1 vctrl vss vss nmos_slvt l=42n nfin=3
Ni1n t1 x sn1 vss nmos_lvt l=21n nfin=24
.ends
.subckt injmux line ref sel selb x vdd vss
Nml1 pl line vdd vdd pmos_lvt l=21n nfin=16
Nml4 nl line vss vss nmos_lvt l=21n nfin=12
.ends
.subckt outbuf x clk_out vdd vss
Np1 s1 x vdd vdd pmos_lvt l=21n nfin=4
Nn1 s1 x vss vss nmos_lvt l=21n nfin=3
.ends
"""


def block(text, cell):
    return re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", text)[0]


def test_seed_offsets_every_instance_of_line_mux_and_buffer():
    text = duty.testbench(HEADER, CELLS, 5, 0.39, 7, 1e-9, "5p", start={"x": 0.1, "vctrl": 0.39, "sel_in": 0.7})
    offsets = []
    for cell, count in (("dline", 3), ("injmux", 2), ("outbuf", 2)):
        devices = [row for row in block(text, cell).splitlines() if row.startswith("N")]
        assert len(devices) == count
        offsets += [float(re.search(r"delvtrand=(\S+)", row)[1]) for row in devices]
    assert len(set(offsets)) == 7 and all(abs(value) < 0.1 for value in offsets)
    assert " m=" not in text

    # the start holds the nodes that no source drives
    assert ".ic v(x)=0.1" in text
    assert "v(vctrl)=" not in text and "v(sel_in)=" not in text
    assert ".nodeset" not in text


def test_still_nodes_are_only_a_guess():
    text = duty.testbench(HEADER, CELLS, 5, 0.39, 7, 1e-9, "5p", start={"x": 0.1},
                          guess={"xline.vn": 0.33, "vctrl": 0.39})
    assert re.search(r"(?m)^\.ic v\(x\)=0\.1$", text)
    assert re.search(r"(?m)^\.nodeset v\(xline\.vn\)=0\.33$", text)
    assert " uic" not in text


def test_seed_gives_the_same_die():
    first = duty.testbench(HEADER, CELLS, 5, 0.39, 3, 1e-9, "5p")
    again = duty.testbench(HEADER, CELLS, 5, 0.39, 3, 1e-9, "5p")
    other = duty.testbench(HEADER, CELLS, 5, 0.39, 4, 1e-9, "5p")
    assert first == again
    assert re.findall(r"delvtrand=\S+", first) != re.findall(r"delvtrand=\S+", other)


def test_nominal_ring_starts_cold_and_writes_its_state():
    text = duty.testbench(HEADER, CELLS, 5, 0.39, None, 1e-9, "5p", tail=0.5e-9)
    assert "delvtrand" not in text and "m=2" in block(text, "dline")
    levels = dict(re.findall(r"(?m)^Vband(\d) band\d 0 (\S+)$", text))
    assert levels == {"0": "0.7", "1": "0", "2": "0.7", "3": "0"}
    assert "Vctrl vctrl 0 0.390000" in text
    assert "Xline x line t1 t2 t3 vctrl vpre itail preset band0 band1 band2 band3 vdd 0 dline" in text
    assert "Vpre vpre 0 0.4" in text and "Itail vdd itail 7.5e-06" in text
    assert "Xmux line ref sel selb x vdd 0 injmux" in text and "Xbuf x clk_out vdd 0 outbuf" in text
    assert re.search(r"(?m)^rlink clk_out clk_far \{100\*rscale\}$", text)
    assert "tran 1p 1.000000e-09 5.000000e-10 5p" in text and "wrdata state.txt all" in text
    assert " uic" not in text


def test_seed_run_writes_the_far_end():
    text = duty.testbench(HEADER, CELLS, 5, 0.39, 2, 1e-9, "5p", start={"x": 0.1})
    assert "wrdata waves.txt v(clk_far) v(x)" in text


def test_select_inputs_hold_the_ring_on_line():
    text = duty.testbench(HEADER, CELLS, 5, 0.39, None, 1e-9, "5p")
    assert "Vsel sel_in 0 0.7" in text and "Vselb selb_in 0 0" in text
    assert "Nselp0 sel sel_in vdd vdd" in text and "Nselbn0 selb selb_in 0 0" in text
