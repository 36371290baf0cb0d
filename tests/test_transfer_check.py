import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import transfer_check  # noqa: E402
from jalousie.measure import MeasurementError, step_model  # noqa: E402

PS = 1e-12
FED = [-0.08, -0.02, -0.04, -0.05, -0.06, -0.065, -0.07, -0.07, -0.07, -0.07]


def log(path, values, gain=None):
    lines = [f"cycle {k:2d} error {value / PS:+8.2f} ps" for k, value in enumerate(values)]
    if gain is not None:
        lines.append(f"model_gain = {gain}")
    path.write_text("\n".join(lines) + "\n")
    return path


def open_run():
    # +10 ps at the first step: -10 ps at its cycle, then the transfer times that
    cycle, _ = loop.FEED_STEPS[0]
    values = np.full(loop.FEED_STEPS[-1][0] + loop.FEED_COUNT + 1, 0.3 * PS)
    values[cycle] = 0.3 * PS - 10 * PS
    values[cycle + 1:cycle + 1 + len(FED)] = 0.3 * PS + np.array(FED) * -10 * PS
    return values


def closed_run(gain, fed):
    values = np.full(loop.COMPARED, 0.5 * PS)
    for step, start in ((30 * PS, loop.STEP_CYCLE), (5 * PS, loop.SMALL_STEP_CYCLE)):
        values[start] = 0.5 * PS - step
        count = loop.SMALL_STEP_CYCLE - start - 1 if start == loop.STEP_CYCLE else loop.COMPARED - start - 1
        values[start + 1:start + 1 + count] = 0.5 * PS + step * step_model(gain, count, fed)
    return values


def test_transfer_reads_the_open_loop_error_per_unit_of_the_step(tmp_path):
    assert transfer_check.transfer(log(tmp_path / "open.log", open_run())) == pytest.approx(FED, abs=2e-3)


def test_a_loop_with_the_transfer_agrees_only_when_it_is_carried(tmp_path, capsys, monkeypatch):
    closed = log(tmp_path / "closed.log", closed_run(0.22, FED), gain=0.22)
    opened = log(tmp_path / "open.log", open_run())
    monkeypatch.setattr(sys, "argv", ["transfer_check", str(closed), str(opened)])
    assert transfer_check.main() == 0
    pairs = re.findall(r"agreement ([\d.]+) % without the transfer, ([\d.]+) % with it", capsys.readouterr().out)
    assert len(pairs) == 2
    assert all(float(without) > 5 and float(carried) < 2 for without, carried in pairs)


def test_missing_or_garbled_logs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        transfer_check.errors(log(tmp_path / "empty.log", []))
    with pytest.raises(OSError):
        transfer_check.errors(tmp_path / "none.log")
    flat = np.zeros(30)
    with pytest.raises(MeasurementError):
        transfer_check.transfer(log(tmp_path / "flat.log", flat))
