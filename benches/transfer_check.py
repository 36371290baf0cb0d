#!/usr/bin/env python3
"""The model's agreement with a closed loop's phase steps, without and with the open-loop transfer of a
reference step (review R40), from the printed logs of a loop run and a feedthrough run at one corner."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from jalousie import measure  # noqa: E402
import loop  # noqa: E402

CYCLE = re.compile(r"^cycle +\d+ error +([-+0-9.]+) ps$", re.M)
GAIN = re.compile(r"^model_gain = ([-+0-9.e]+)$", re.M)


def errors(path):
    values = [float(value) * 1e-12 for value in CYCLE.findall(Path(path).read_text())]
    if not values:
        raise measure.MeasurementError(f"{path}: no compared errors")
    return values


def transfer(path):
    """The open-loop error after the first (positive) step, per unit of the error that the step left."""
    values = errors(path)
    cycle, _ = loop.FEED_STEPS[0]
    step = values[cycle] - values[cycle - 1]
    if step == 0:
        raise measure.MeasurementError(f"{path}: the step left no error")
    return [value / step for value in measure.feedthrough(values, cycle, loop.FEED_COUNT)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("closed", help="log of the loop bench at N = 18, with model_gain")
    parser.add_argument("open", help="log of the loop bench's --feedthrough run at the same corner")
    args = parser.parse_args()
    found = GAIN.search(Path(args.closed).read_text())
    if not found:
        print(f"{args.closed}: no model_gain", file=sys.stderr)
        return 1
    gain = float(found.group(1))
    closed = errors(args.closed)
    fed = transfer(args.open)
    print("transfer per unit of the step's error: " + " ".join(f"{value:+.3f}" for value in fed))
    for name, (segment, cycle) in loop.step_segments(closed).items():
        bare = measure.step_agreement(segment, cycle, gain)
        carried = measure.step_agreement(segment, cycle, gain, transfer=fed)
        print(f"{name} step: agreement {bare:.1f} % without the transfer, {carried:.1f} % with it")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasurementError, OSError) as error:
        print(f"transfer check failed: {error}", file=sys.stderr)
        sys.exit(1)
