import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import prescaler  # noqa: E402
from jalousie.measure import MeasurementError  # noqa: E402

VDD = 0.7
GHZ = 4.5


STEPS = 100


def square(count, periods, duty=0.5, delay=0):
    """A clock of the given period in samples, from integer sample indices so its edges are exact."""
    phase = (np.arange(count) - delay) % (periods * STEPS)
    return np.where(phase < round(duty * periods * STEPS), VDD, 0.0)


def waves(divide, cycles=120, duty=0.5):
    count = cycles * STEPS
    time = np.arange(count) * (1e-9 / GHZ / STEPS)
    clock = square(count, 1, duty)
    return {"time": time, "v(clk_out)": clock, "v(x)": clock, "v(far)": square(count, 1, duty, STEPS // 10),
            "v(mon_clk)": square(count, divide, 0.5, STEPS // 20) if divide else np.zeros(count)}


@pytest.mark.parametrize("divide", [8, 6, 10])
def test_ratio_known(divide):
    ratios = prescaler.divide_ratios(waves(divide), VDD, GHZ)
    assert len(ratios) >= 8
    assert ratios.min() == divide and ratios.max() == divide


def test_stalled_output_fails_upper_row():
    ratios = prescaler.divide_ratios(waves(0), VDD, GHZ)
    assert ratios.max() > 8.01


def test_too_few_input_edges():
    with pytest.raises(MeasurementError):
        prescaler.divide_ratios(waves(8, cycles=40), VDD, GHZ)


@pytest.mark.parametrize("duty", [0.4, 0.5, 0.6])
def test_duty_known(duty):
    measured = prescaler.far_end(waves(8, duty=duty), VDD, GHZ)[0]
    assert measured == pytest.approx(100 * duty, abs=0.2)


def test_far_end_still():
    still = waves(8)
    still["v(far)"] = np.zeros_like(still["time"])
    with pytest.raises(MeasurementError):
        prescaler.far_end(still, VDD, GHZ)


@pytest.mark.parametrize("ghz", prescaler.RATIO_GHZ + (prescaler.FAST_GHZ,))
def test_ratio_step_keeps_fifty_steps_a_cycle(ghz):
    step = prescaler.ratio_step(ghz)
    assert 1e-12 <= step <= 4e-12
    assert 50 * step <= 1e-9 / ghz * (1 + 1e-9)


@pytest.mark.parametrize("step", [1e-12, 3e-12])
def test_deck_takes_step(step):
    text = prescaler.deck(".param vdd=0.7", "", GHZ, 32, 0, "data.txt", step)
    assert re.search(rf"(?m)^\.tran 1p \S+ 0 {step:g}$", text)
