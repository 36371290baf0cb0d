#!/usr/bin/env python3
"""Pump current against its bias input over the lock window at tt: the mirror of 8 that G is sized on."""

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.append(str(Path(__file__).resolve().parent))

from jalousie import ngspice  # noqa: E402

import pump  # noqa: E402

BIAS = 5e-6
GAIN = (7.2, 8.8)
WINDOW = (0.34, 0.46)


def main():
    header = ngspice.header("tt")
    folder = Path(tempfile.mkdtemp(prefix="pump_gain_"))
    try:
        _, _, _, held, _ = pump.currents(header, folder, f"{BIAS:.4g}")
    except ngspice.SimulationError as error:
        print(f"pump gain: {error}", file=sys.stderr)
        return 1
    worst = None
    for k, point in enumerate(pump.POINTS):
        if not WINDOW[0] <= point <= WINDOW[1]:
            continue
        for name, current in (("up", held["up"][k]), ("dn", -held["dn"][k])):
            gain = current / BIAS
            print(f"vctrl {point:.2f} V  {name} {current * 1e6:.2f} uA  gain {gain:.2f}")
            if worst is None or abs(gain - 8) > abs(worst - 8):
                worst = gain
    if worst is None:
        print("pump gain: no point inside the lock window", file=sys.stderr)
        return 1
    if not GAIN[0] <= worst <= GAIN[1]:
        print(f"pump gain {worst:.2f} outside {GAIN[0]} to {GAIN[1]}")
        return 1
    print(f"pump gain {worst:.2f}, inside {GAIN[0]} to {GAIN[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
