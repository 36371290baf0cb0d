import math
from pathlib import Path

import numpy as np
import pytest

from jalousie.measure import (MeasurementError, average_power, crossings, cycles_per_reference, feedthrough,
                              final_values, first_correction, step_model,
                              injection_step, injected_errors, lock, pulses_before, read_waveforms, spur_dbc,
                              static_error, step_agreement)

CASES = Path(__file__).parent / "cases"
PS = 1e-12
T_REF = 4e-9


def sawtooth(step, n=18, cycles=8, f_out=4.5e9, start=1e-6):
    periods = np.full(n * cycles, 1 / f_out + step / n)
    periods[::n] -= step
    return start + np.concatenate(([0.0], np.cumsum(periods)))


def settling(cycles=56, first=30 * PS, gain=0.234, final=1 * PS):
    return final + (first - final) * (1 - gain) ** np.arange(cycles)


# read_waveforms

def test_read_waveforms_columns():
    waves = read_waveforms(CASES / "wave.txt", ["v(ref)", "i(vdd)"])
    assert sorted(waves) == ["i(vdd)", "time", "v(ref)"]
    assert waves["time"] == pytest.approx([0, 1e-12, 3e-12, 4e-12, 8e-12, 10e-12], abs=1e-20)
    assert waves["v(ref)"] == pytest.approx([0, 0.07, 0.21, 0.28, 0.56, 0.7])
    assert waves["i(vdd)"][2] == pytest.approx(-8.25e-5)


def test_read_waveforms_names_ignore_case():
    waves = read_waveforms(CASES / "wave.txt", ["V(out)"])
    assert waves["V(out)"][-1] == pytest.approx(0.14)


@pytest.mark.parametrize("name", ["missing.txt", "wave_empty.txt", "wave_garbled.txt",
                                  "wave_short_row.txt", "wave_truncated.txt",
                                  "wave_backwards.txt", "wave_repeated.txt", "wave_nan.txt"])
def test_read_waveforms_rejects_bad_file(name):
    with pytest.raises(MeasurementError):
        read_waveforms(CASES / name, ["v(ref)"])


def test_read_waveforms_rejects_missing_vector():
    with pytest.raises(MeasurementError, match="v\\(fb\\)"):
        read_waveforms(CASES / "wave.txt", ["v(ref)", "v(fb)"])


# final_values

def test_final_values_last_row():
    assert final_values(CASES / "state.txt") == {"a": 0.3, "xdut.rep": 0.4, "v1#branch": -2e-6}


@pytest.mark.parametrize("name", ["missing.txt", "wave_empty.txt", "state_short.txt", "state_nan.txt", "state_twice.txt"])
def test_final_values_rejects_bad_file(name):
    with pytest.raises(MeasurementError):
        final_values(CASES / name)


# crossings

def test_crossings_on_ramp():
    time = np.array([0, 1, 2, 4, 5]) * 1e-9
    ramp = np.array([0, 0.1, 0.2, 0.4, 0.5])
    assert crossings(time, ramp, 0.35, "rise") == pytest.approx([3.5e-9])
    assert len(crossings(time, ramp, 0.35, "fall")) == 0
    assert crossings(time, ramp[::-1], 0.35, "fall") == pytest.approx([1.25e-9])
    assert len(crossings(time, ramp[::-1], 0.35, "rise")) == 0


def test_crossings_on_sine():
    f = 1e9
    time = np.arange(0, 3e-9, 1e-12)
    wave = 0.35 + 0.35 * np.sin(2 * np.pi * f * time)
    rises = crossings(time, wave, 0.525, "rise")
    falls = crossings(time, wave, 0.525, "fall")
    assert rises == pytest.approx((np.arange(3) + 1 / 12) / f, abs=0.05 * PS)
    assert falls == pytest.approx((np.arange(3) + 5 / 12) / f, abs=0.05 * PS)


def test_crossings_sample_on_level_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.5, 1.0, 0.0])
    assert crossings(time, wave, 0.5, "rise") == pytest.approx([1.0])
    assert crossings(time, wave, 0.5, "fall") == pytest.approx([2.5])


def test_crossings_rejects_unknown_edge():
    with pytest.raises(MeasurementError):
        crossings([0, 1], [0, 1], 0.5, "rising")


# injected_errors

REF = np.arange(5) * T_REF + 10e-9


def test_injected_errors_late_is_positive():
    assert injected_errors(REF, REF + 3 * PS, T_REF) == pytest.approx(np.full(5, 3 * PS))


def test_injected_errors_early_is_negative():
    assert injected_errors(REF, REF - 3 * PS, T_REF) == pytest.approx(np.full(5, -3 * PS))


@pytest.mark.parametrize("offsets", [[2, -5, 0, 7, -1], [-1, 7, 0, -5, 2]])
def test_injected_errors_per_cycle(offsets):
    offsets = np.array(offsets) * PS
    assert injected_errors(REF, REF + offsets, T_REF) == pytest.approx(offsets)


@pytest.mark.parametrize("before, after, nearest", [(-4, 6, -4), (-6, 4, 4)])
def test_injected_errors_takes_nearest(before, after, nearest):
    fb = np.sort(np.concatenate((REF + before * PS, REF + after * PS)))
    assert injected_errors(REF, fb, T_REF) == pytest.approx(np.full(5, nearest * PS))


def test_injected_errors_nan_without_edge():
    fb = np.array([REF[0] + 1 * PS, REF[2] + 0.6 * T_REF, REF[3] - 2 * PS])
    errors = injected_errors(REF, fb, T_REF)
    assert errors[[0, 3]] == pytest.approx([1 * PS, -2 * PS])
    assert np.isnan(errors[[1, 2, 4]]).all()


# cycles_per_reference

def test_cycles_per_reference_counts():
    ref = np.arange(4) * 72.0
    out = np.arange(0, 288, 4.0) + 1
    assert list(cycles_per_reference(ref, out, 0)) == [18, 18, 18]
    assert list(cycles_per_reference(ref, np.delete(out, 20), 0)) == [18, 17, 18]
    assert list(cycles_per_reference(ref, np.sort(np.append(out, 100.5)), 0)) == [18, 19, 18]


def test_cycles_per_reference_window_is_half_open():
    ref = np.array([0.0, 10.0, 20.0])
    out = np.array([2.0, 5.0, 12.0])
    assert list(cycles_per_reference(ref, out, 2.0)) == [2, 1]
    assert list(cycles_per_reference(ref, out, 0.0)) == [2, 1]
    assert list(cycles_per_reference(ref, out, -8.0)) == [0, 2]


# static_error

def test_static_error_mean_of_last():
    errors = np.array([10, 9, 1, 2, 3, 4, 5, 6, 7, 8]) * PS
    assert static_error(errors) == pytest.approx(4.5 * PS)
    assert static_error(errors, last=4) == pytest.approx(6.5 * PS)
    assert static_error(-errors, last=4) == pytest.approx(-6.5 * PS)


def test_static_error_ignores_nan_before_tail():
    errors = np.array([np.nan] + [2] * 8) * PS
    assert static_error(errors) == pytest.approx(2 * PS)


def test_static_error_rejects_nan_and_short():
    with pytest.raises(MeasurementError):
        static_error(np.array([1] * 7 + [np.nan]) * PS)
    with pytest.raises(MeasurementError):
        static_error(np.ones(7) * PS)


# spur_dbc

@pytest.mark.parametrize("cycles, skip", [(8, 0), (3, 0), (8, 5), (20, 1)])
def test_spur_design_relation(cycles, skip):
    assert round(spur_dbc(sawtooth(3.95 * PS, cycles=cycles)[skip:], 18), 1) == -35.0


def test_spur_sign_of_step_does_not_matter():
    assert spur_dbc(sawtooth(-3.95 * PS), 18) == pytest.approx(spur_dbc(sawtooth(3.95 * PS), 18))


def test_spur_double_step_is_6db_higher():
    rise = spur_dbc(sawtooth(7.9 * PS), 18) - spur_dbc(sawtooth(3.95 * PS), 18)
    assert rise == pytest.approx(20 * math.log10(2), abs=0.01)


def test_spur_other_n():
    relation = 20 * math.log10(3.5e9 * 3 * PS)
    assert spur_dbc(sawtooth(3 * PS, n=14, f_out=3.5e9), 14) == pytest.approx(relation, abs=0.1)


def test_spur_clean_grid_is_low():
    assert spur_dbc(sawtooth(0.0), 18) < -150


def test_spur_needs_two_reference_cycles():
    with pytest.raises(MeasurementError):
        spur_dbc(sawtooth(3.95 * PS)[:35], 18)
    spur_dbc(sawtooth(3.95 * PS)[:36], 18)


# lock

COUNTS = np.full(32, 18)
STEP = 12


def stepped(cycles=32, step=STEP, gain=0.234, first=30 * PS, jump=-30 * PS, final=1 * PS):
    errors = settling(cycles, first, gain, final)
    after = np.arange(cycles - step)
    errors[step:] += np.where(after == 0, jump, -gain * jump * (1 - gain) ** (after - 1.0))
    return errors


def test_lock_stepped_run():
    assert lock(stepped(), COUNTS, 18, STEP) == {"locked": 1, "capture_cycle": 3, "recapture_cycles": 1}


def test_lock_negative_start_and_step():
    assert lock(-stepped(), COUNTS, 18, STEP) == {"locked": 1, "capture_cycle": 3, "recapture_cycles": 1}


def test_lock_without_step():
    assert lock(settling(24), COUNTS[:24], 18) == {"locked": 1, "capture_cycle": 3, "recapture_cycles": 0}


@pytest.mark.parametrize("count", [17, 19])
def test_lock_missed_count_after_capture(count):
    counts = COUNTS.copy()
    counts[20] = count
    assert lock(stepped(), counts, 18, STEP)["locked"] == 0


def test_lock_ignores_counts_before_capture():
    counts = COUNTS.copy()
    counts[1] = 17
    assert lock(stepped(), counts, 18, STEP)["locked"] == 1


def test_lock_wrong_multiplication():
    assert lock(stepped(), COUNTS, 16, STEP)["locked"] == 0


@pytest.mark.parametrize("rate, locked", [(0.6, 0), (-0.6, 0), (0.4, 1), (-0.4, 1)])
def test_lock_drift(rate, locked):
    errors = stepped()
    errors[-8:] += rate * PS * np.arange(8)
    assert lock(errors, COUNTS, 18, STEP)["locked"] == locked


def test_lock_tail_outside_window():
    errors = stepped()
    errors[-8:] = 16 * PS
    assert lock(errors, COUNTS, 18, STEP) == {"locked": 0, "capture_cycle": 3, "recapture_cycles": None}


@pytest.mark.parametrize("first, second", [(20, -16), (-16, 20)])
def test_lock_capture_after_last_outlier(first, second):
    errors = stepped()
    errors[4] = first * PS
    errors[6] = second * PS
    assert lock(errors, COUNTS, 18, STEP) == {"locked": 1, "capture_cycle": 7, "recapture_cycles": 1}


@pytest.mark.parametrize("last_outside, locked", [(11, 1), (12, 0)])
def test_lock_capture_within_twelve_cycles(last_outside, locked):
    errors = stepped(step=16)
    errors[last_outside] = 20 * PS
    result = lock(errors, COUNTS, 18, 16)
    assert result["capture_cycle"] == last_outside + 1
    assert result["locked"] == locked


@pytest.mark.parametrize("last_outside, locked", [(STEP + 7, 1), (STEP + 8, 0)])
def test_lock_recapture_within_eight_cycles(last_outside, locked):
    errors = stepped()
    errors[last_outside] = -20 * PS
    result = lock(errors, COUNTS, 18, STEP)
    assert result["recapture_cycles"] == last_outside - STEP + 1
    assert result["locked"] == locked


def test_lock_nan_counts_as_outside():
    errors = stepped()
    errors[5] = np.nan
    assert lock(errors, COUNTS, 18, STEP)["capture_cycle"] == 6
    errors[-1] = np.nan
    assert lock(errors, COUNTS, 18, STEP)["locked"] == 0


@pytest.mark.parametrize("step", [0, 25, 32, 40])
def test_lock_rejects_step_without_settled_tail(step):
    with pytest.raises(MeasurementError):
        lock(stepped(), COUNTS, 18, step)


# average_power

def nonuniform(stop, steps=400, seed=3):
    inner = np.sort(np.random.default_rng(seed).uniform(0, stop, steps))
    return np.concatenate(([0.0], inner, [stop]))


def test_average_power_constant():
    time = nonuniform(10e-9)
    current = np.full_like(time, -1e-3)
    assert average_power(time, current, 0.7, 1.3e-9, 8.9e-9) == pytest.approx(0.7e-3)
    assert average_power(time, -current, 0.7, 1.3e-9, 8.9e-9) == pytest.approx(-0.7e-3)


def test_average_power_ramp_between_samples():
    time = nonuniform(10e-9)
    current = -1e-3 * time / 10e-9
    assert average_power(time, current, 0.7, 2.5e-9, 7.3e-9) == pytest.approx(0.7 * 0.49e-3)


@pytest.mark.parametrize("on", [-2e-3, 0.0])
def test_average_power_square_wave(on):
    off = -2e-3 - on
    corners = [0.0, 0.1, 0.37, 0.5, 0.501, 0.8, 0.999]
    levels = [on, on, on, on, off, off, off]
    time = np.concatenate([np.array(corners) + cycle for cycle in range(10)] + [[10.0]]) * 1e-9
    current = np.array(levels * 10 + [on])
    average = on * 0.501 + off * 0.499
    assert average_power(time, current, 0.7, 0, 10e-9) == pytest.approx(-0.7 * average)


def test_average_power_rejects_window_outside_data():
    time = np.linspace(0, 1e-9, 11)
    current = np.full_like(time, -1e-3)
    for start, stop in [(-1e-12, 1e-9), (0, 1.1e-9), (0.5e-9, 0.5e-9), (0.6e-9, 0.4e-9)]:
        with pytest.raises(MeasurementError):
            average_power(time, current, 0.7, start, stop)


def stepped_edges(step, n=18, f_out=4.5e9, cycles=12, ref_delay=5e-12):
    """Output edges whose injected edge sits step away from the ring's own timing, and the reference edges."""
    period = (1 / 250e6 - step) / n
    out, ref, start = [], [], 0.0
    for cycle in range(cycles):
        injected = start
        ref.append(injected - ref_delay)
        out += [injected + k * period for k in range(n)]
        start = injected + n * period + step
    return np.array(ref), np.array(out)


@pytest.mark.parametrize("step", [2e-12, -2e-12, 4.5e-12])
def test_injection_step_known(step):
    ref, out = stepped_edges(step)
    assert injection_step(ref, out, 18) == pytest.approx(step, abs=1e-15)


def test_injection_step_factor_and_sign():
    ref, out = stepped_edges(3e-12)
    value = injection_step(ref, out, 18)
    assert abs(value - 6e-12) > 1e-12 and abs(value + 3e-12) > 1e-12


def test_injection_step_clean_grid():
    ref, out = stepped_edges(0.0)
    assert abs(injection_step(ref, out, 18)) < 1e-16


def test_injection_step_too_few():
    ref, out = stepped_edges(2e-12, cycles=6)
    with pytest.raises(MeasurementError):
        injection_step(ref, out, 18)


def step_run(gain, step=30e-12, baseline=1e-12, step_cycle=10, after=18):
    errors = [baseline] * step_cycle + [baseline - step]
    errors += [baseline + gain * step * (1 - gain) ** (k - 1) for k in range(1, after)]
    return np.array(errors)


def test_step_agreement_same_gain_is_zero():
    assert step_agreement(step_run(0.2, baseline=0.0), 10, 0.2) < 0.01
    assert step_agreement(step_run(0.2, baseline=2e-12), 10, 0.2) < 0.01


def test_step_agreement_wrong_gain():
    # response peak G*A; model 0.25 against run 0.2 differs by 0.05*A at the first corrected edge
    errors = step_run(0.2, baseline=0.0, after=60)
    assert step_agreement(errors, 10, 0.25) == pytest.approx(25, abs=0.5)
    assert step_agreement(errors, 10, 0.1) == pytest.approx(50, abs=0.5)


def test_step_agreement_removes_baseline():
    # a baseline left in would read as a gap of baseline over the peak
    shifted = step_agreement(step_run(0.2, baseline=1e-12, after=60), 10, 0.2)
    assert shifted < 1


def test_step_agreement_sign_of_step():
    errors = step_run(0.2, baseline=0.0)
    assert step_agreement(-errors, 10, 0.2) < 0.01
    flipped = errors.copy()
    flipped[11:] = -flipped[11:]
    assert step_agreement(flipped, 10, 0.2) > 150


@pytest.mark.parametrize("errors, cycle, gain", [
    (step_run(0.2)[:15], 10, 0.2),
    (step_run(0.2), 10, 1.2),
    (step_run(0.2), 10, 0.0),
    (np.where(np.arange(28) == 14, np.nan, step_run(0.2)), 10, 0.2),
    (np.zeros(28), 10, 0.2),
])
def test_step_agreement_rejects(errors, cycle, gain):
    with pytest.raises(MeasurementError):
        step_agreement(errors, cycle, gain)


# pulses_before

def pulse_train(starts, width=20 * PS, stop=5e-9, high=0.7, initial=0.0):
    time = np.linspace(0, stop, 5001)
    wave = np.full_like(time, initial)
    for start in starts:
        wave[(time >= start) & (time < start + width)] = high
    return time, wave


def test_pulses_before_counts_the_pulses_that_begin_in_time():
    time, wave = pulse_train([1e-9, 2e-9, 3e-9, 4e-9])
    assert pulses_before(time, wave, 0.35, 3.5e-9) == 3
    assert pulses_before(time, wave, 0.35, 1.5e-9) == 1
    assert pulses_before(time, wave, 0.35, 0.5e-9) == 0


def test_pulses_before_is_a_rising_count_not_a_falling_one():
    time, wave = pulse_train([1e-9], width=1e-9)
    # a pulse that began before the end counts, though it ends after it
    assert pulses_before(time, wave, 0.35, 1.5e-9) == 1
    assert pulses_before(time, 0.7 - wave, 0.35, 1.5e-9) == 1
    assert pulses_before(time, 0.7 - wave, 0.35, 2.5e-9) == 2


def test_pulses_before_ignores_a_runt_below_the_level():
    time, wave = pulse_train([1e-9, 2e-9], high=0.3)
    assert pulses_before(time, wave, 0.35, 4e-9) == 0


def test_pulses_before_rejects_bad_input():
    time, wave = pulse_train([1e-9])
    with pytest.raises(MeasurementError):
        pulses_before(time, wave[:-1], 0.35, 2e-9)
    with pytest.raises(MeasurementError):
        pulses_before(time, wave, 0.35, 6e-9)
    with pytest.raises(MeasurementError):
        pulses_before(time, wave, 0.35, 0.0)
    garbled = wave.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasurementError):
        pulses_before(time, garbled, 0.35, 2e-9)


# first_correction

@pytest.mark.parametrize("gain", [0.5, 0.25])
def test_first_correction_reads_the_gain(gain):
    errors = step_run(gain, baseline=1.5e-12, after=30)
    assert first_correction(errors, 10) == pytest.approx(gain, rel=1e-2)


def test_first_correction_holds_its_sign_and_scale():
    # a late and an early step of unequal size both read the same gain
    assert first_correction(-step_run(0.3, step=5e-12, after=30), 10) == pytest.approx(0.3, rel=1e-3)
    assert first_correction(step_run(0.3, step=-30e-12, after=30), 10) == pytest.approx(0.3, rel=1e-3)
    # a response of the wrong sign reads negative
    errors = step_run(0.3, baseline=0.0, after=30)
    errors[11:] = -errors[11:]
    assert first_correction(errors, 10) == pytest.approx(-0.3, rel=1e-3)


@pytest.mark.parametrize("errors, cycle", [
    (step_run(0.2)[:15], 10),
    (np.where(np.arange(28) == 11, np.nan, step_run(0.2)), 10),
    (np.zeros(28), 10),
    (step_run(0.2), -1),
])
def test_first_correction_rejects(errors, cycle):
    with pytest.raises(MeasurementError):
        first_correction(errors, cycle)


# feedthrough

def test_feedthrough_reads_the_growth_after_each_step():
    # +10 ps at cycle 3, growing by 0.2 ps a cycle, and -10 ps at cycle 10, falling by 0.05 ps a cycle
    errors = np.full(18, 0.4 * PS)
    errors[3] = -10 * PS
    errors[4:10] = 0.4 * PS + 0.2 * PS * np.arange(1, 7)
    errors[10] = errors[9] + 10 * PS
    errors[11:17] = errors[9] - 0.05 * PS * np.arange(1, 7)
    errors[17] = errors[16]
    assert feedthrough(errors, 3) == pytest.approx([0.2 * PS * k for k in range(1, 7)], abs=1e-18)
    assert feedthrough(errors, 10) == pytest.approx([-0.05 * PS * k for k in range(1, 7)], abs=1e-18)
    assert feedthrough(errors, 10, count=2) == pytest.approx([-0.05 * PS, -0.1 * PS], abs=1e-18)


@pytest.mark.parametrize("errors, cycle", [
    (np.zeros(8), 3),
    (np.where(np.arange(12) == 5, np.nan, 0.0), 3),
    (np.where(np.arange(12) == 2, np.inf, 0.0), 3),
    (np.zeros(12), 0),
])
def test_feedthrough_rejects(errors, cycle):
    with pytest.raises(MeasurementError):
        feedthrough(errors, cycle)


# step_model

def test_step_model_without_transfer_is_the_geometric_decay():
    assert step_model(0.25, 5) == pytest.approx([0.25 * 0.75 ** k for k in range(5)], rel=1e-12)


def test_step_model_adds_the_transfer_with_its_sign():
    # by hand: G = 0.2 and an open-loop error of -0.05 of the step's error from the first cycle on
    assert step_model(0.2, 3, [-0.05]) == pytest.approx([0.25, 0.20, 0.16], rel=1e-12)
    assert step_model(0.2, 3, [0.05]) == pytest.approx([0.15, 0.12, 0.096], rel=1e-12)
    # a transfer that ends holds its last value
    assert step_model(0.2, 4, [0.0, -0.05]) == pytest.approx([0.2, 0.21, 0.168, 0.1344], rel=1e-12)


def test_step_agreement_carries_the_transfer():
    transfer = [-0.02, -0.035, -0.045, -0.05]
    errors = np.full(40, 0.7 * PS)
    errors[10] = 0.7 * PS - 30 * PS
    errors[11:] = 0.7 * PS + 30 * PS * step_model(0.22, 29, transfer)
    assert step_agreement(errors, 10, 0.22, transfer=transfer) == pytest.approx(0.0, abs=1e-6)
    assert step_agreement(errors, 10, 0.22) > 5


def test_step_model_rejects_a_garbled_transfer():
    with pytest.raises(MeasurementError):
        step_model(0.2, 3, [0.01, float("nan")])
