#!/usr/bin/env python3
"""Pump current against the loop-gain trim code: ratio to code 1, up against down, acquisition and replica."""

import argparse
import os
import re
import resource
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.append(str(Path(__file__).resolve().parent))

from jalousie import ngspice  # noqa: E402

import pump  # noqa: E402

CODES = tuple(range(1 << pump.TRIM_BITS))
POINTS = (0.34, 0.40, 0.46)
BIAS = 5e-6
REFERENCE = 1
ACQUISITION_CODES = (0, CODES[-1])

# gray order, so that each step of the sweep switches one group
SWEEP_ORDER = tuple(code ^ (code >> 1) for code in CODES)


def nominal(code):
    return (3 + code) / 4


def bias_current(header):
    """The bias generator's output, which follows T times cscale from 5 uA at 25 C."""
    temperature = float(re.search(r"(?m)^\.temp (\S+)", header)[1])
    cscale = float(re.search(r"(?m)^\.param cscale=(\S+)", header)[1])
    return BIAS * (temperature + 273.15) / 298.15 * cscale


def by_case(cases, found):
    """Currents and offsets keyed by (code, point): up and down positive, acquisition net of idle."""
    rows = {}
    for k, case in enumerate(cases):
        if case in rows:
            raise ValueError(f"case {case} appears twice")
        rows[case] = {"up": found["up"][k], "dn": -found["dn"][k], "idle": found["idle"][k], "replica": found["vrep"][k] - case[1]}
        if found["acq_up"][k] is not None and found["acq_dn"][k] is not None:
            rows[case] |= {"acq_up": found["acq_up"][k] - found["idle"][k], "acq_dn": -(found["acq_dn"][k] - found["idle"][k])}
    return rows


def figures(rows, codes=CODES, points=POINTS, reference=REFERENCE, acquisition=ACQUISITION_CODES):
    """The worst of each check over codes, points and both sides. A missing case or a current that is not
    positive raises, so that a sweep cut short can never pass."""
    missing = [(code, point) for code in codes for point in points if (code, point) not in rows]
    if missing:
        raise ValueError(f"no result for code and point {missing[0]}")
    for case in acquisition:
        for point in points:
            if "acq_up" not in rows[(case, point)] or "acq_dn" not in rows[(case, point)]:
                raise ValueError(f"no acquisition current at code {case}, {point} V")
    for case, row in rows.items():
        for side in ("up", "dn", "acq_up", "acq_dn"):
            if side in row and not row[side] > 0:
                raise ValueError(f"{side} current {row[side]:g} A at code {case[0]}, {case[1]} V is not positive")

    ratio = 0.0
    for code in codes:
        for point in points:
            for side in ("up", "dn"):
                error = rows[(code, point)][side] / rows[(reference, point)][side] / (nominal(code) / nominal(reference)) - 1
                ratio = max(ratio, abs(error))

    match = max(abs(row["up"] - row["dn"]) / (0.5 * (row["up"] + row["dn"]))
                for case, row in rows.items() if case[0] in codes and case[1] in points)
    first, last = acquisition
    change = max(abs(rows[(last, point)][side] / rows[(first, point)][side] - 1)
                 for point in points for side in ("acq_up", "acq_dn"))
    replica = max(abs(row["replica"]) for case, row in rows.items() if case[0] in codes and case[1] in points)
    idle = max(abs(row["idle"]) for case, row in rows.items() if case[0] in codes and case[1] in points)
    middle = min(points, key=lambda point: abs(point - 0.40))
    icp = 0.5 * (rows[(reference, middle)]["up"] + rows[(reference, middle)]["dn"])
    span = (rows[(codes[-1], middle)]["up"] + rows[(codes[-1], middle)]["dn"]) / (rows[(codes[0], middle)]["up"] + rows[(codes[0], middle)]["dn"])
    return {"ratio_error_pct": ratio * 100, "match_pct": match * 100, "acquisition_change_pct": change * 100,
            "replica_mv": replica * 1e3, "idle_na": idle * 1e9, "icp_code1_ua": icp * 1e6, "span": span}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner of the limits file, in place of SIGNOFF_HEADER")
    parser.add_argument("--temp", type=float, help="temperature in C, in place of SIGNOFF_TEMP")
    parser.add_argument("--folder", help="run folder when SIGNOFF_DIR is unset")
    args = parser.parse_args()

    temp = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
    header = ngspice.header(args.corner, temp=temp)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder or tempfile.mkdtemp(prefix="trim_"))
    bias = bias_current(header)
    try:
        cases, found = pump.sweep(header, folder, f"{bias:.4g}", SWEEP_ORDER, POINTS, ACQUISITION_CODES)
        rows = by_case(cases, found)
        results = figures(rows)
    except (ngspice.SimulationError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    temperature = float(re.search(r"(?m)^\.temp (\S+)", header)[1])
    print(f"pump current by trim code, {args.corner or 'signoff'} {temperature:g} C, icp {bias * 1e6:.2f} uA (schematic)")
    print(" code   nominal" + "".join(f"   up {point:.2f} V   dn {point:.2f} V" for point in POINTS) + "   ratio at 0.40 V")
    middle = POINTS.index(0.40)
    for code in CODES:
        cells = "".join(f"   {rows[(code, point)]['up'] * 1e6:9.3f}   {rows[(code, point)]['dn'] * 1e6:9.3f}" for point in POINTS)
        ratio = rows[(code, POINTS[middle])]["up"] / rows[(REFERENCE, POINTS[middle])]["up"]
        print(f"  {code:3d}   {nominal(code) / nominal(REFERENCE):7.3f}{cells}   {ratio:15.4f}")
    print(" code   vctrl (V)   match (%)   vrep-vctrl (mV)   idle (nA)   acq_up (nA)   acq_dn (nA)")
    for code in (0, REFERENCE, CODES[-1]):
        for point in POINTS:
            row = rows[(code, point)]
            acquisition = (f"   {row['acq_up'] * 1e9:11.1f}   {row['acq_dn'] * 1e9:11.1f}" if "acq_up" in row else "")
            print(f"  {code:3d}   {point:9.2f}   {(row['up'] - row['dn']) / (0.5 * (row['up'] + row['dn'])) * 100:9.3f}"
                  f"   {row['replica'] * 1e3:15.2f}   {row['idle'] * 1e9:9.2f}{acquisition}")
    print(f"ngspice cpu time: {usage.ru_utime + usage.ru_stime:.1f} s, runs in {folder}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
