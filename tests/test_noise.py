import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import noise  # noqa: E402
from jalousie.measure import MeasurementError  # noqa: E402

PERIOD = 222e-12


def ring_edges(count, kicks, shifts, recovery=30e-12):
    """Edges every half period; each kick adds its shift, reached through a decay that ends within a period."""
    base = np.arange(count) * PERIOD / 2
    kicked = base.copy()
    for moment, shift in zip(kicks, shifts):
        after = base > moment
        kicked[after] += shift * (1 - np.exp(-(base[after] - moment) / recovery))
    return base, kicked


def test_persistent_shifts_recover_known_kicks():
    kicks = [5 * PERIOD + 40e-12, 7 * PERIOD + 100e-12, 9 * PERIOD + 10e-12]
    shifts = [0.4e-12, -0.25e-12, 0.1e-12]
    base, kicked = ring_edges(24, kicks, shifts, recovery=5e-12)
    found, offsets, spread = noise.persistent_shifts(base, kicked, kicks, PERIOD)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert offsets == pytest.approx([0, 0.4e-12, 0.15e-12], abs=1e-16)
    assert np.all(spread < 1e-16)


def test_persistent_shifts_refuse_a_lost_edge():
    kicks = [5 * PERIOD, 7 * PERIOD]
    base, kicked = ring_edges(24, kicks, [0.1e-12, 0.1e-12])
    with pytest.raises(MeasurementError):
        noise.persistent_shifts(base, kicked[:-3], kicks, PERIOD)
    with pytest.raises(MeasurementError):
        noise.persistent_shifts(base, kicked + PERIOD / 2, kicks, PERIOD)


def test_persistent_shifts_need_edges_after_the_last_kick():
    base, kicked = ring_edges(12, [5.8 * PERIOD], [0.1e-12])
    with pytest.raises(MeasurementError):
        noise.persistent_shifts(base, kicked, [5.8 * PERIOD], PERIOD)


def test_edge_shifts_pick_the_next_edge_and_its_polarity():
    period = 400e-12
    rise = np.arange(1, 6) * period + 150e-12
    fall = np.arange(1, 6) * period + 350e-12
    kicked_rise, kicked_fall = rise.copy(), fall.copy()
    kicked_rise[2] += 0.3e-12
    kicked_fall[3] -= 0.2e-12
    kicks = [3 * period + 100e-12, 4 * period + 300e-12]
    shifts, rising, moments = noise.edge_shifts(rise, fall, kicked_rise, kicked_fall, kicks, period)
    assert shifts == pytest.approx([0.3e-12, -0.2e-12], abs=1e-18)
    assert list(rising) == [True, False]
    assert moments == pytest.approx([rise[2], fall[3]])


def test_white_variance_of_a_constant_sensitivity():
    tau = np.linspace(0, PERIOD, 20, endpoint=False)
    instants = np.linspace(0, PERIOD, 7, endpoint=False)
    h, level = 3e3, 2e-23
    found = noise.white_variance(tau, np.full(20, h), instants, np.full(7, level), 0.0, PERIOD)
    assert found == pytest.approx(h * h * level / 2 * PERIOD, rel=1e-9)


def test_white_variance_matches_a_seeded_white_current():
    """A white current of one-sided level S through a known h gives var = ∫ h² S/2 dτ, not twice it."""
    steps = 400
    step = PERIOD / steps
    grid = (np.arange(steps) + 0.5) * step
    h = 4e3 * np.sin(2 * np.pi * grid / PERIOD) ** 2
    level = 5e-23 * (1 + np.cos(2 * np.pi * grid / PERIOD)) / 2

    # samples of a white current of two-sided density S/2 have variance S/(2·step)
    generator = np.random.default_rng(7)
    current = generator.standard_normal((4000, steps)) * np.sqrt(level / (2 * step))
    shifts = current @ (h * step)
    expected = noise.white_variance(grid, h, grid, level, 0.0, PERIOD)
    assert np.var(shifts) == pytest.approx(expected, rel=0.06)
    assert expected == pytest.approx(np.sum(h * h * level / 2) * step, rel=1e-3)


def test_flicker_halves_add_in_power():
    tau = (np.arange(40) + 0.5) * PERIOD / 40
    h = np.where(tau < PERIOD / 2, 2e3, -2e3)
    instants = np.linspace(0, PERIOD, 10, endpoint=False)
    flicker = np.full(10, 1e-17)
    found = noise.flicker_coefficient(tau, h, instants, flicker, 0.0, PERIOD, [PERIOD / 4, 3 * PERIOD / 4])

    # each half alone gives (h·√F·T/2)², and the opposite signs must not cancel
    half = (2e3 * math.sqrt(1e-17) * PERIOD / 2) ** 2
    assert found == pytest.approx(2 * half, rel=0.02)


def test_harmonic_variance_of_white_noise_is_the_direct_integral():
    grid = noise.cyclic_grid(0.0, PERIOD)
    values = 1e-9 * (np.sin(2 * np.pi * grid / PERIOD) + 0.3)
    frequency = np.logspace(4, 13, 50)
    level = 4e-17
    found = noise.harmonic_variance(values, PERIOD, frequency, np.full(50, math.sqrt(level)), level)
    direct = np.sum(values ** 2 * level / 2) * PERIOD / len(grid)
    assert found == pytest.approx(direct, rel=1e-3)


def test_harmonic_variance_of_slow_noise_uses_the_average_only():
    grid = noise.cyclic_grid(0.0, PERIOD)
    values = 1e-9 * (np.sin(2 * np.pi * grid / PERIOD) + 0.3)
    frequency = np.logspace(4, 8, 20)
    level = 4e-17
    found = noise.harmonic_variance(values, PERIOD, frequency, np.full(20, math.sqrt(level)), level)
    assert found == pytest.approx((0.3e-9 * PERIOD) ** 2 * level / (2 * PERIOD), rel=1e-6)


def test_window_charge():
    assert noise.window_charge(2e-23, 18e-12) == pytest.approx(math.sqrt(1e-23 * 18e-12))
    with pytest.raises(MeasurementError):
        noise.window_charge(2e-23, 0)


def test_spectrum_levels_solve_white_and_flicker():
    frequency = np.logspace(4, 10, 25)
    white, flicker = 2e-23, 3e-17
    found = noise.spectrum_levels(frequency, np.sqrt(white + flicker / frequency))
    assert found == pytest.approx((white, flicker), rel=1e-6)


def test_spectrum_levels_refuse_garbled_spectra():
    frequency = np.logspace(4, 10, 25)
    with pytest.raises(MeasurementError):
        noise.spectrum_levels(frequency, np.full(25, np.nan))
    with pytest.raises(MeasurementError):
        noise.spectrum_levels(frequency, -np.ones(25))
    with pytest.raises(MeasurementError):
        noise.spectrum_levels(frequency[:10], np.ones(10))


def test_read_spectrum_needs_its_file(tmp_path):
    with pytest.raises(MeasurementError):
        noise.read_spectrum(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency onoise_spectrum\n 1e4 2e-12\n 1e5 oops\n")
    with pytest.raises(MeasurementError):
        noise.read_spectrum(garbled)


def test_kick_wave_carries_the_charge():
    text = noise.kick_wave([100e-12, 300e-12], 0.1e-15)
    values = [float(value) for value in re.findall(r"\S+", text[4:-1])]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(times)) == pytest.approx(0.2e-15, rel=1e-6)
    assert np.all(np.diff(times) >= 0)


CELL = """.subckt inv a z vdd vss
*.PININFO a:I z:O
Np1 z a vdd vdd pmos_lvt l=21n nfin=2 m=2
Nn1 z a mid vss nmos_lvt l=21n nfin=2
CW1 mid vss {cwire*cscale}
.ends
"""


def test_flatten_maps_ports_and_prefixes_inner_nets():
    lines = noise.flatten(CELL, "inv", "xinv", dict(a="in", z="out", vdd="vdd", vss="0"))
    assert lines == ["Np1_xinv out in vdd vdd pmos_lvt l=21n nfin=2 m=2",
                     "Nn1_xinv out in xinv_mid 0 nmos_lvt l=21n nfin=2",
                     "CW1_xinv xinv_mid 0 {cwire*cscale}"]
    assert noise.inner_nets(lines, ["xinv"]) == ["xinv_mid"]


def test_flatten_refuses_what_it_cannot_map():
    with pytest.raises(noise.ngspice.SimulationError):
        noise.flatten(CELL, "inv", "xinv", dict(a="in", z="out"))
    with pytest.raises(noise.ngspice.SimulationError):
        noise.flatten(CELL.replace("CW1", "XU1"), "inv", "xinv", dict(a="in", z="out", vdd="vdd", vss="0"))


def test_ring_sensitivity_keeps_sign_phase_and_charge():
    """Late edges after a positive kick give a positive h, at the kick's phase on the kick-free cycle."""
    period = 200e-12
    time = np.arange(0, 30 * period, 0.5e-12)
    kicks = [("t2", 8 * period + 50e-12, 0.1e-15), ("t2", 12 * period + 150e-12, 0.1e-15),
             ("t2", 16 * period + 50e-12, 0.2e-15)]
    shifts = [0.4e-12, -0.3e-12, 0.8e-12]
    offset = sum(np.where(time > moment, shift, 0.0) for (_, moment, _), shift in zip(kicks, shifts))
    runs = {"base": {"time": time, "v(line)": 0.35 + 0.35 * np.sin(2 * np.pi * time / period)},
            "kicked": {"time": time, "v(line)": 0.35 + 0.35 * np.sin(2 * np.pi * (time - offset) / period)}}
    circuit = noise.Circuit("ring", [], [], [], [], ["t2"], "line", period, True)
    layout = {"kicks": kicks, "period": period}
    tau, sensitivity, spread, linear = noise.ring_sensitivity(circuit, runs, layout, 0.7)
    assert sensitivity == pytest.approx([4e3, -3e3, 4e3], rel=1e-3)
    assert tau == pytest.approx([50e-12, 150e-12 - 0.4e-12, 50e-12 - 0.1e-12], abs=0.05e-12)
    assert linear == pytest.approx(1.0, rel=5e-3)
    assert np.all(spread < 1e-15)
