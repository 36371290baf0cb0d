import json
import math
from dataclasses import asdict

import numpy as np
import pytest

from jalousie.plant import Cycle, ParameterError, Parameters, Plant, nearest_code, trim_scale

T_REF = 4e-9
ICP = 40e-6
C_INT = 3e-12
SLOPE = 2e10
LEVELS = [0.30, 0.35, 0.40, 0.45, 0.50]
N = 18
BAND = 8
PS = 1e-12


def table(band, scale=1.0):
    centre = 4.5e9 * 1.03 ** (BAND - band) * scale
    return [centre + SLOPE * (v - 0.40) for v in LEVELS]


def parameters(**changes):
    values = dict(vctrl=LEVELS, frequency=[table(band) for band in range(16)], icp=ICP, c_int=C_INT, vpre=0.39)
    values.update(changes)
    return Parameters(**values)


def idle(**changes):
    controls = dict(n=N, band=BAND, bias_en=True, preset=False, acq_up=False, acq_dn=False, inj_en=False,
                    pfd_en=False)
    controls.update(changes)
    return controls


def locked_plant(offset=0.0, **changes):
    """Plant at the lock point plus offset, after the hand-over edge, PFD on from the next edge."""
    plant = Plant(parameters(**changes), vctrl=0.40 + offset)
    plant.cycle(**idle())
    first = plant.cycle(**idle(inj_en=True))
    assert first.injected and first.error is None
    return plant


# parameters

def test_ring_frequency_interpolates_and_clamps():
    p = parameters()
    assert p.ring_frequency(BAND, 0.40) == pytest.approx(4.5e9)
    assert p.ring_frequency(BAND, 0.425) == pytest.approx(4.5e9 + 0.025 * SLOPE)
    assert p.ring_frequency(BAND, 0.10) == pytest.approx(4.5e9 - 0.10 * SLOPE)
    assert p.ring_frequency(BAND, 0.65) == pytest.approx(4.5e9 + 0.10 * SLOPE)
    assert p.ring_frequency(0, 0.40) > p.ring_frequency(15, 0.40)


def test_kd_and_gain_from_the_slope():
    p = parameters()
    for v in (0.32, 0.40, 0.47):
        frequency = 4.5e9 + SLOPE * (v - 0.40)
        assert p.kd(BAND, v) == pytest.approx(-SLOPE / frequency**2, rel=1e-12)
    assert p.kd(BAND, 0.40) == pytest.approx(-9.877e-10, rel=1e-3)
    assert p.gain(N, BAND, 0.40) == pytest.approx(N * 9.877e-10 * ICP / C_INT, rel=1e-3)


def test_kd_follows_the_parabola_through_three_levels():
    # f = 4.2 GHz + 1.5 GHz/V (v - 0.4) - 5 GHz/V^2 (v - 0.4)^2
    frequency = [[4.0e9, 4.2e9, 4.3e9]]
    p = parameters(vctrl=[0.3, 0.4, 0.5], frequency=frequency)
    assert p.ring_frequency(0, 0.35) == pytest.approx(4.1125e9)
    assert p.kd(0, 0.35) == pytest.approx(-2e9 / 4.1125e9**2)
    assert p.kd(0, 0.45) == pytest.approx(-1e9 / 4.2875e9**2)
    assert p.kd(0, 0.60) == pytest.approx(-0.5e9 / 4.3e9**2)
    assert p.ring_frequency(0, 0.60) == pytest.approx(4.3e9)


def test_load_dump_round_trip(tmp_path):
    p = parameters(leakage=-5e-9, capture=35e-12)
    p.dump(tmp_path / "plant.json")
    assert Parameters.load(tmp_path / "plant.json") == p


def test_load_skips_the_generator_note(tmp_path):
    p = parameters(leakage=-5e-9)
    p.dump(tmp_path / "plant.json", generator="made by a bench")
    assert json.loads((tmp_path / "plant.json").read_text())["generator"] == "made by a bench"
    assert Parameters.load(tmp_path / "plant.json") == p
    table = json.loads((tmp_path / "plant.json").read_text()) | {"generator": 3}
    (tmp_path / "number.json").write_text(json.dumps(table))
    with pytest.raises(ParameterError, match="generator"):
        Parameters.load(tmp_path / "number.json")


@pytest.mark.parametrize("text", ["", "{", '{"icp": 4e-5}', "[1, 2]", "not json"])
def test_load_rejects_garbled_file(tmp_path, text):
    (tmp_path / "plant.json").write_text(text)
    with pytest.raises(ParameterError):
        Parameters.load(tmp_path / "plant.json")


def test_load_rejects_missing_and_unknown_fields(tmp_path):
    parameters().dump(tmp_path / "plant.json")
    text = (tmp_path / "plant.json").read_text()
    (tmp_path / "short.json").write_text(text.replace('"vpre"', '"v_pre"'))
    with pytest.raises(ParameterError, match="vpre"):
        Parameters.load(tmp_path / "short.json")
    with pytest.raises(ParameterError):
        Parameters.load(tmp_path / "missing.json")


def test_load_takes_the_dc_current_for_a_plant_without_the_pulsed_one(tmp_path):
    table = json.loads(json.dumps(asdict(parameters(icp_pulsed=2 * ICP))))
    del table["icp_pulsed"]
    (tmp_path / "old.json").write_text(json.dumps(table))
    assert Parameters.load(tmp_path / "old.json").icp_pulsed == ICP
    del table["icp"]
    (tmp_path / "no_icp.json").write_text(json.dumps(table))
    with pytest.raises(ParameterError, match="icp"):
        Parameters.load(tmp_path / "no_icp.json")


@pytest.mark.parametrize("changes", [dict(vctrl=[0.4, 0.3, 0.5, 0.45, 0.5]), dict(frequency=[[4e9, 4e9]]),
                                     dict(icp=0.0), dict(c_int=-1e-12), dict(icp="forty"), dict(icp_pulsed=0.0),
                                     dict(icp_pulsed="forty")])
def test_parameters_reject_bad_values(changes):
    with pytest.raises(ParameterError):
        parameters(**changes)


def test_unknown_band_raises():
    with pytest.raises(ParameterError):
        parameters().ring_frequency(16, 0.4)


# control node

def test_preset_converges_with_its_time_constant():
    plant = Plant(parameters(), vctrl=0.30)
    first = plant.cycle(**idle(preset=True))
    assert first.vctrl == pytest.approx(0.39 - 0.09 * math.exp(-T_REF / 6e-9))
    for _ in range(47):
        last = plant.cycle(**idle(preset=True))
    assert last.vctrl == pytest.approx(0.39 - 0.09 * math.exp(-48 * T_REF / 6e-9), abs=1e-12)


def test_acquisition_step():
    step = ICP / 128 * T_REF / C_INT
    plant = Plant(parameters(), vctrl=0.40)
    assert plant.cycle(**idle(acq_up=True)).vctrl == pytest.approx(0.40 + step, abs=1e-12)
    assert plant.cycle(**idle(acq_dn=True)).vctrl == pytest.approx(0.40, abs=1e-12)
    assert plant.cycle(**idle(acq_dn=True)).vctrl == pytest.approx(0.40 - step, abs=1e-12)
    assert step == pytest.approx(0.4167e-3, rel=1e-3)


@pytest.mark.parametrize("code", [0, 15])
def test_acquisition_step_ignores_the_pump_code(code):
    step = ICP / 128 * T_REF / C_INT
    plant = Plant(parameters(), vctrl=0.40)
    assert plant.cycle(**idle(acq_up=True), icp_trim=code).vctrl == pytest.approx(0.40 + step, abs=1e-12)


def test_pump_code_scales_icp_and_gain():
    assert [trim_scale(code) for code in (0, 1, 5, 15)] == pytest.approx([0.75, 1.0, 2.0, 4.5])
    p = parameters()
    assert p.gain(N, BAND, 0.40, 15) == pytest.approx(4.5 * p.gain(N, BAND, 0.40), rel=1e-12)
    assert p.gain(N, BAND, 0.40, 0) == pytest.approx(0.75 * p.gain(N, BAND, 0.40), rel=1e-12)
    for code in (-1, 16):
        with pytest.raises(ValueError):
            trim_scale(code)


def test_nearest_code_centres_g():
    assert nearest_code(0.234) == 1
    assert nearest_code(0.078) == 9
    assert nearest_code(0.331) == 0
    assert nearest_code(0.02) == 15
    assert nearest_code(0.118) == 5
    assert nearest_code(0.106) == 6
    for bad in (0.0, -0.1, float("nan")):
        with pytest.raises(ValueError):
            nearest_code(bad)


def test_lock_decays_by_one_minus_the_trimmed_g():
    plant = locked_plant(-0.02e-3)
    gain = parameters().gain(N, BAND, 0.40, 5)
    errors = [plant.cycle(**idle(inj_en=True, pfd_en=True), icp_trim=5) for _ in range(6)]
    ratios = [b.error / a.error for a, b in zip(errors, errors[1:])]
    assert ratios == pytest.approx([1 - gain] * 5, rel=5e-3)
    assert gain == pytest.approx(2 * parameters().gain(N, BAND, 0.40), rel=1e-12)


def test_pulses_carry_the_pulsed_current_and_acquisition_the_dc_one():
    # unequal currents in both orders: the loop follows icp_pulsed, the acquisition step icp
    for pulsed in (2 * ICP, ICP / 2):
        p = parameters(icp_pulsed=pulsed)
        assert p.gain(N, BAND, 0.40) == pytest.approx(pulsed / ICP * parameters().gain(N, BAND, 0.40), rel=1e-12)
        plant = locked_plant(-0.02e-3, icp_pulsed=pulsed)
        errors = [plant.cycle(**idle(inj_en=True, pfd_en=True)) for _ in range(4)]
        ratios = [b.error / a.error for a, b in zip(errors, errors[1:])]
        assert ratios == pytest.approx([1 - p.gain(N, BAND, 0.40)] * 3, rel=5e-3)
        step = ICP / 128 * T_REF / C_INT
        assert Plant(p, vctrl=0.40).cycle(**idle(acq_up=True)).vctrl == pytest.approx(0.40 + step, abs=1e-12)


def test_pulsed_current_defaults_to_the_dc_one():
    assert parameters().icp_pulsed == ICP


def test_acquisition_both_ways_raises():
    with pytest.raises(ValueError):
        Plant(parameters()).cycle(**idle(acq_up=True, acq_dn=True))


def test_leakage_drifts_the_idle_node():
    plant = Plant(parameters(leakage=-5e-9), vctrl=0.40)
    for _ in range(10):
        last = plant.cycle(**idle())
    assert last.vctrl == pytest.approx(0.40 - 10 * 5e-9 * T_REF / C_INT, abs=1e-12)


def test_bias_off_stops_the_pump():
    plant = Plant(parameters(), vctrl=0.40)
    assert plant.cycle(**idle(bias_en=False, acq_up=True)).vctrl == pytest.approx(0.40)


def test_free_running_output_cycles():
    plant = Plant(parameters(), vctrl=0.45)
    free = plant.cycle(**idle())
    assert free.output_cycles == pytest.approx((4.5e9 + 0.05 * SLOPE) * T_REF)
    assert free.error is None and not free.injected and not (free.early or free.late)


# injected loop

def test_hand_over_restarts_without_comparison():
    plant = Plant(parameters(), vctrl=0.41)
    plant.cycle(**idle())
    first = plant.cycle(**idle(inj_en=True))
    assert first == Cycle(float(N), False, False, None, True, pytest.approx(0.41))


def test_r2_fault_pumps_half_a_ring_period():
    plant = Plant(parameters(), vctrl=0.40)
    plant.cycle(**idle())
    fault = plant.cycle(**idle(inj_en=True, pfd_en=True))
    half = 0.5 / 4.5e9
    assert fault.injected and fault.late and not fault.early
    assert fault.error == pytest.approx(half)
    assert fault.vctrl == pytest.approx(0.40 + ICP * half / C_INT)


def test_lock_from_a_small_error_decays_by_one_minus_g():
    offset = -0.02e-3
    plant = locked_plant(offset)
    frequency = 4.5e9 + SLOPE * offset
    gain = parameters().gain(N, BAND, 0.40)
    errors = [plant.cycle(**idle(inj_en=True, pfd_en=True)) for _ in range(12)]
    assert errors[0].error == pytest.approx(N / frequency - T_REF, rel=1e-9)
    assert errors[0].error == pytest.approx(0.356 * PS, rel=0.01)
    ratios = [b.error / a.error for a, b in zip(errors, errors[1:])]
    assert ratios == pytest.approx([1 - gain] * 11, rel=2e-3)
    assert all(cycle.injected and cycle.output_cycles == N for cycle in errors)


def test_phase_step_matches_the_model():
    from jalousie.model import phase_step

    step = 5 * PS
    plant = locked_plant()
    for _ in range(3):
        plant.cycle(**idle(inj_en=True, pfd_en=True))
    errors = [plant.cycle(**idle(inj_en=True, pfd_en=True), ref_shift=step if k == 0 else 0.0).error
              for k in range(10)]
    expected = phase_step(parameters().gain(N, BAND, 0.40), step, 10)
    assert errors == pytest.approx(expected, abs=0.002 * step)
    assert errors[1] == pytest.approx(0.237 * step, rel=0.01)


def test_window_flags():
    early = locked_plant(1e-3).cycle(**idle(inj_en=True, pfd_en=True))
    late = locked_plant(-1e-3).cycle(**idle(inj_en=True, pfd_en=True))
    small = locked_plant(-0.5e-3).cycle(**idle(inj_en=True, pfd_en=True))
    assert early.error < -15 * PS and early.early and not early.late
    assert late.error > 15 * PS and late.late and not late.early
    assert not (small.early or small.late)


def test_missing_reference_edge_holds_dn():
    plant = locked_plant(-0.02e-3)
    before = plant.cycle(**idle(inj_en=True, pfd_en=True))
    arrival = before.error * (1 - parameters().gain(N, BAND, 0.40))
    missing = plant.cycle(**idle(inj_en=True, pfd_en=True), ref_edge=False)
    assert missing.error is None and missing.early and not missing.late and not missing.injected
    assert missing.vctrl == pytest.approx(before.vctrl - ICP * (T_REF - arrival) / C_INT, abs=1e-6)
    assert before.vctrl - missing.vctrl == pytest.approx(0.0533, rel=0.01)


def test_missed_injection_keeps_the_ring_phase():
    plant = locked_plant(-2.5e-3)
    miss = plant.cycle(**idle(inj_en=True))
    assert miss.error is None and not miss.injected
    assert miss.output_cycles == pytest.approx(T_REF * (4.5e9 - 2.5e-3 * SLOPE))
    carried = N / (4.5e9 - 2.5e-3 * SLOPE) - T_REF
    assert carried > 40 * PS

    second = plant.cycle(**idle(inj_en=True, pfd_en=True))
    assert second.error == pytest.approx(2 * carried, rel=1e-6)
    assert not second.injected and second.late


def test_carried_phase_wraps_into_half_a_reference_period():
    plant = Plant(parameters(), vctrl=0.30)
    plant.cycle(**idle())
    plant.cycle(**idle(inj_en=True))
    misses = [plant.cycle(**idle(inj_en=True)) for _ in range(3)]
    assert all(cycle.error is None and not cycle.injected for cycle in misses)
    probe = plant.cycle(**idle(inj_en=True, pfd_en=True))
    open_loop = N / (4.5e9 - 0.10 * SLOPE) - T_REF
    carried = (3 * open_loop + T_REF / 2) % T_REF - T_REF / 2
    assert abs(carried) <= T_REF / 2
    assert probe.error == pytest.approx(carried + open_loop, rel=1e-9)


def test_pfd_without_injection_holds_up():
    plant = Plant(parameters(), vctrl=0.40)
    cycle = plant.cycle(**idle(pfd_en=True))
    assert cycle.late and cycle.error is None
    assert cycle.vctrl == pytest.approx(0.40 + ICP * T_REF / C_INT)


def test_leakage_sets_the_static_error():
    plant = locked_plant(leakage=-5e-9)
    errors = [plant.cycle(**idle(inj_en=True, pfd_en=True)).error for _ in range(80)]
    assert errors[-1] == pytest.approx(5e-9 * T_REF / ICP, rel=0.01)
    assert errors[-1] == pytest.approx(0.5 * PS, rel=0.01)


def test_deterministic_for_a_seed():
    runs = []
    for _ in range(2):
        plant = Plant(parameters(), vctrl=0.395, seed=3)
        runs.append([plant.cycle(**idle(inj_en=step > 0, pfd_en=step > 1)) for step in range(20)])
    assert runs[0] == runs[1]
    assert np.isfinite([cycle.vctrl for cycle in runs[0]]).all()


def test_held_ring_follows_reference():
    parameters = Parameters(vctrl=[0.3, 0.5], frequency=[[4.0e9, 5.0e9]], icp=40e-6, c_int=3e-12, vpre=0.4)
    plant = Plant(parameters)
    controls = dict(n=18, band=0, bias_en=True, preset=True, acq_up=False, acq_dn=False, pfd_en=False)
    held = plant.cycle(inj_en=False, free_run=False, **controls)
    free = plant.cycle(inj_en=False, free_run=True, **controls)
    blocked = plant.cycle(inj_en=True, free_run=True, **controls)
    assert held.output_cycles == 1.0
    assert free.output_cycles == pytest.approx(4.5e9 * 4e-9, rel=1e-3)
    assert not blocked.injected and blocked.output_cycles == pytest.approx(free.output_cycles)
