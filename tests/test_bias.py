import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bias  # noqa: E402
from jalousie import ngspice, plant  # noqa: E402
from jalousie.measure import MeasurementError  # noqa: E402

HEADER = ".temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n.param cwire=0.15f\n"
BLOCK = """.subckt bias ref en icp iamp iline vpre vdd vss
NM1a ngate ngate vss vss nmos_rvt l=42n nfin=6
NM1b ngate ngate vss vss nmos_rvt l=42n nfin=6
NPCa icp pmirror vdd vdd pmos_slvt l=84n nfin=1
Rtop vdd vpre {6k *rscale}
Rbot vpre vss {8k *rscale}
.ends
"""

# a plant whose bands meet 4.5, 4.0 and 3.5 GHz exactly at vpre, each 50 GHz/V steep
SLOPE = 50e9
ICP = 40e-6
C_INT = 7.8e-12
BANDS = [5.2e9, 4.9e9, 4.5e9, 4.25e9, 4.0e9, 3.75e9, 3.5e9, 3.3e9, 3.1e9, 2.9e9, 2.75e9, 2.6e9, 2.45e9, 2.3e9,
         2.2e9, 2.1e9]
LEVELS = [0.38, 0.39, 0.40, 0.41, 0.42]


def table():
    frequency = [[band + SLOPE * (level - 0.40) for level in LEVELS] for band in BANDS]
    return plant.Parameters(vctrl=LEVELS, frequency=frequency, icp=ICP, c_int=C_INT, vpre=0.40)


def gain(n, scale=1.0):
    """G at code 1 by hand: N·(SLOPE/f²)·Icp/C_int at f = N·f_ref."""
    return n * SLOPE / (n * 250e6) ** 2 * ICP * scale / C_INT


def offsets(text):
    return dict(re.findall(r"(?m)^(N\w+) .* delvtrand=(\S+)$", text))


def test_deck_offsets_the_bias_block_alone():
    text = bias.deck(HEADER, BLOCK, seed=3)
    assert set(offsets(text)) == {"NM1a", "NM1b", "NPCa"}
    assert text.count("delvtrand") == 3
    assert "seed 3" in text.splitlines()[0]
    assert "delvtrand" not in bias.deck(HEADER, BLOCK)


def test_a_die_keeps_its_offsets():
    first = offsets(bias.mismatched(BLOCK, 3))
    assert first == offsets(bias.mismatched(BLOCK, 3))
    assert first["NM1a"] != first["NM1b"]
    assert all(first[name] != value for name, value in offsets(bias.mismatched(BLOCK, 4)).items())

    split = BLOCK.replace("NPCa icp", "NM1c ngate ngate vss vss nmos_rvt l=42n nfin=6\nNPCa icp")
    assert {name: offsets(bias.mismatched(split, 3))[name] for name in first} == first


def test_offsets_have_the_sigma():
    block = "\n".join(f"N{index} d g s b nmos_rvt l=21n nfin=1" for index in range(4000))
    values = np.array([float(value) for value in offsets(bias.mismatched(block, 1)).values()])
    assert len(values) == 4000
    assert values.std() == pytest.approx(0.015, rel=0.05)
    assert abs(values.mean()) < 0.001


def test_design_current():
    assert bias.design_current(HEADER) == pytest.approx(5e-6)
    hot = HEADER.replace(".temp 25", ".temp 125").replace("cscale=1.0", "cscale=1.2")
    assert bias.design_current(hot) == pytest.approx(5e-6 * 398.15 / 298.15 * 1.2)
    with pytest.raises(ngspice.SimulationError):
        bias.design_current(HEADER.replace(".param cscale=1.0\n", ""))


def rising(time, begin=20e-9, end=30e-9, final=5e-6, before=0.0):
    return np.interp(time, [begin, end], [before, final])


def test_start_up_from_half_the_final_current():
    time = np.linspace(0, 100e-9, 2001)
    assert bias.start_up(time, rising(time), 10e-9, 0.5e-6) == pytest.approx(15e-9, abs=1e-12)
    assert bias.start_up(time, rising(time, 40e-9, 60e-9), 10e-9, 0.5e-6) == pytest.approx(40e-9, abs=1e-12)

    # ripple after the start does not count as a second start
    ripple = rising(time) * (1 + 0.05 * np.sin(2 * np.pi * time / 4e-9))
    assert bias.start_up(time, ripple, 10e-9, 0.5e-6) == pytest.approx(15e-9, abs=0.3e-9)


def test_no_start_fails():
    time = np.linspace(0, 100e-9, 2001)
    with pytest.raises(MeasurementError, match="no start"):
        bias.start_up(time, np.full(time.size, 1e-9), 10e-9, 0.5e-6)
    with pytest.raises(MeasurementError, match="no start"):
        bias.start_up(time, rising(time, final=0.4e-6), 10e-9, 0.5e-6)
    with pytest.raises(MeasurementError, match="no start"):
        bias.start_up(time, np.full(time.size, 5e-6), 10e-9, 0.5e-6)


def test_start_up_rejects_garbled_input():
    time = np.linspace(0, 100e-9, 2001)
    current = rising(time)
    current[1500] = np.nan
    with pytest.raises(MeasurementError):
        bias.start_up(time, current, 10e-9, 0.5e-6)
    with pytest.raises(MeasurementError):
        bias.start_up(time, rising(time), 200e-9, 0.5e-6)


def test_statistics():
    summary = bias.statistics([4.0, 1.0, 3.0, 2.0])
    assert summary["mean"] == pytest.approx(2.5)
    assert summary["sigma"] == pytest.approx(np.sqrt(5 / 3))
    assert (summary["least"], summary["most"]) == (1.0, 4.0)
    for values in ([], [2.0], [1.0, np.nan, 3.0]):
        with pytest.raises(MeasurementError):
            bias.statistics(values)


def test_extremes_in_both_orders():
    figures = {1: {"icp_ua": 5.2}, 2: {"icp_ua": 3.9}, 3: {"icp_ua": 6.4}, 4: {"icp_ua": 5.0}}
    assert bias.extremes(figures) == (2, 3)
    assert bias.extremes(dict(reversed(figures.items()))) == (2, 3)
    assert bias.extremes({seed: {"icp_ua": -row["icp_ua"]} for seed, row in figures.items()}) == (3, 2)
    with pytest.raises(MeasurementError):
        bias.extremes({})
    with pytest.raises(MeasurementError):
        bias.extremes({1: {"icp_ua": 5.0}, 2: {"icp_ua": np.nan}})


def rows(scale):
    return [row | bias.trim(row["untrimmed"]) for row in bias.plant_gains(table(), scale)]


def test_plant_gains_known_plant():
    found = rows(1.0)
    assert [(row["n"], row["band"]) for row in found] == [(14, 6), (16, 4), (18, 2)]
    for row in found:
        assert row["vctrl"] == pytest.approx(0.40, abs=1e-6)
        assert row["untrimmed"] == pytest.approx(gain(row["n"]), rel=1e-4)
        assert row["gain"] == pytest.approx(row["untrimmed"] * (3 + row["code"]) / 4)
        assert row["reach"] == pytest.approx((0.182 / (row["untrimmed"] * 4.5), 0.30 / (row["untrimmed"] * 0.75)))
    assert [row["code"] for row in found] == [0, 1, 1]
    assert [round(row["gain"], 4) for row in found] == [0.2198, 0.2564, 0.2279]
    assert all(row["held"] for row in found)


def test_plant_gains_follow_the_current():
    low, high = rows(0.25), rows(2.0)
    assert [row["code"] for row in low] == [10, 12, 13]
    assert all(row["held"] for row in low)
    assert [row["untrimmed"] for row in high] == pytest.approx([gain(n, 2.0) for n in (14, 16, 18)], rel=1e-4)
    assert [row["code"] for row in high] == [0, 0, 0]
    assert not any(row["held"] for row in high)


def test_plant_gains_reject_a_bad_scale():
    for scale in (0.0, -1.0, np.nan):
        with pytest.raises(MeasurementError):
            bias.plant_gains(table(), scale)


def test_trim_at_the_ends_of_the_range():
    centre = bias.trim(0.234)
    assert (centre["code"], centre["held"]) == (1, True)
    assert centre["gain"] == pytest.approx(0.234)
    assert centre["reach"] == pytest.approx((0.182 / (0.234 * 4.5), 0.30 / (0.234 * 0.75)))

    high, low = bias.trim(0.399), bias.trim(0.183 / 4.5)
    assert (high["code"], high["held"]) == (0, True) and high["gain"] == pytest.approx(0.29925)
    assert (low["code"], low["held"]) == (15, True) and low["gain"] == pytest.approx(0.183)
    assert bias.trim(0.401)["held"] is False and bias.trim(0.401)["code"] == 0
    assert bias.trim(0.181 / 4.5)["held"] is False
    with pytest.raises(ValueError):
        bias.trim(0.0)


def test_bands_at_level_feed_the_band_choice():
    import model as model_bench

    bands = bias.BandsAtLevel({band: frequency for band, frequency in reversed(list(enumerate(BANDS)))})
    assert bands.frequency == BANDS
    assert [model_bench.bands_in_use(bands, 0.4, n) for n in (14, 16, 18)] == [[6], [4], [2]]


def test_lock_estimate():
    # 50 GHz/V at 4.0 GHz, so 4.1 GHz lies 2 mV above vpre
    assert bias.lock_estimate(table(), 4, 4.0e9, 0.40, 4.1e9) == pytest.approx(0.402, abs=1e-6)
    assert bias.lock_estimate(table(), 4, 4.0e9, 0.40, 3.9e9) == pytest.approx(0.398, abs=1e-6)
    falling = plant.Parameters(vctrl=LEVELS, frequency=[[4e9 - SLOPE * (level - 0.4) for level in LEVELS]] * 16,
                               icp=ICP, c_int=C_INT, vpre=0.4)
    with pytest.raises(MeasurementError):
        bias.lock_estimate(falling, 4, 4.0e9, 0.40, 4.1e9)


def test_load_plant(tmp_path):
    parameters, path = bias.load_plant("tt")
    assert path.name == "plant_tt.json" and parameters.icp > 0
    with pytest.raises(plant.ParameterError):
        bias.load_plant(None)
    with pytest.raises(plant.ParameterError):
        bias.load_plant("tt", tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"vctrl": [0.38, ')
    with pytest.raises(plant.ParameterError):
        bias.load_plant("tt", garbled)
