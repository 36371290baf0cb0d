#!/usr/bin/env python3
"""Block benches at the crossings outside the corners, judged against the rows of the limits file."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mdll.limits.toml"

# each crossing starts from a corner of the limits file and moves only what it names
CROSSINGS = {
    "ss_cold": ("ss", {"temp": -40}),
    "ff_hot_low": ("ff", {"temp": 125, "vdd": 0.665}),
    "ss_fast_rc": ("ss", {"rscale": 0.8, "cscale": 0.8}),
    "ff_slow_rc": ("ff", {"rscale": 1.2, "cscale": 1.2}),
}

# every one of these takes SIGNOFF_HEADER when no corner is given; pump_gain runs at tt only
BENCHES = {
    "duty": "benches/duty.py",
    "line": "benches/line.py",
    "prescaler": "benches/prescaler.py",
    "pfd": "benches/pfd_check.py",
    "pump": "benches/pump.py",
    "bias": "benches/bias.py",
    "refdet": "benches/refdet_check.py",
}

# the crossing sets header, folder and wire load itself, so nothing of an outer run leaks in
CLEARED = ("SIGNOFF_", "JALOUSIE_WIRE", "SPICE_USERINIT_DIR")

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")

Row = namedtuple("Row", "name figure low high")
Result = namedtuple("Result", "crossing bench code cpu figures garbled error")
Verdict = namedtuple("Verdict", "crossing bench figure value limit status")


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}


def header(corner, changes, pdk="/opt/pdk"):
    """A corner header in the form of jalousie.ngspice.header, with the crossing's changes applied."""
    values = {"temp": corner["temp"], "vdd": corner["vdd"], **corner.get("params", {})}
    unknown = set(changes) - set(values)
    if unknown:
        raise ValueError(f"corner {corner['name']} has no {', '.join(sorted(unknown))}")
    values.update(changes)
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             f".temp {values.pop('temp')}", f".param vdd={values.pop('vdd')}"]
    lines += [f".param {key}={value}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def rows(path=LIMITS):
    """Rows by figure, as Row tuples. Stretch rows are goals, not limits, and are left out."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for spec in table.get("spec", []):
        if spec.get("stretch"):
            continue
        found.setdefault(spec["figure"], []).append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max")))
    return found


def parse(bench, text):
    """The `name = number` lines of a bench's output as {bench.name: value}, and the lines whose value is no
    finite number as {bench.name: text}."""
    figures, garbled = {}, {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name = match[1] if match[1].startswith(f"{bench}.") else f"{bench}.{match[1]}"
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if math.isfinite(value):
            figures[name] = value
            garbled.pop(name, None)
        else:
            garbled[name] = match[2]
            figures.pop(name, None)
    return figures, garbled


def limit(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    return f">= {row.low:g}" if row.low is not None else f"<= {row.high:g}"


def judge(value, row):
    low = row.low is None or value >= row.low
    high = row.high is None or value <= row.high
    return "met" if low and high else "missed"


def verdicts(result, limits):
    """One Verdict for every row on the bench's figures and for every printed figure that no row names."""
    judged = []
    named = {figure: found for figure, found in limits.items() if figure.startswith(f"{result.bench}.")}
    for figure, found in sorted(named.items()):
        for row in found:
            if result.code != 0:
                value, status = "", "failed"
            elif figure in result.garbled:
                value, status = result.garbled[figure], "garbled"
            elif figure not in result.figures:
                value, status = "", "missing"
            else:
                value, status = f"{result.figures[figure]:g}", judge(result.figures[figure], row)
            judged.append(Verdict(result.crossing, result.bench, f"{figure} ({row.name})", value, limit(row), status))
    if result.code != 0 and not named:
        judged.append(Verdict(result.crossing, result.bench, "(bench run)", "", "", "failed"))
    if result.code == 0:
        for figure in sorted(set(result.figures) - set(named)):
            judged.append(Verdict(result.crossing, result.bench, figure, f"{result.figures[figure]:g}", "", "no row"))
        for figure in sorted(set(result.garbled) - set(named)):
            judged.append(Verdict(result.crossing, result.bench, figure, result.garbled[figure], "", "garbled"))
    return judged


def error(code, stdout, stderr):
    """The last line that the bench wrote to stderr, or to stdout, as the reason for a non-zero exit."""
    for text in (stderr, stdout):
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        if lines:
            return f"exit {code}: {lines[-1]}"
    return f"exit {code}, no output"


def run(crossing, bench, command, header_path, folder):
    """Run one bench under the crossing's header and return its Result with the CPU of it and its ngspice runs."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith(CLEARED)}
    environment.update(SIGNOFF_HEADER=str(header_path), SIGNOFF_DIR=str(folder / bench))
    (folder / bench).mkdir(parents=True, exist_ok=True)
    out, err = folder / f"{bench}.out", folder / f"{bench}.err"
    with open(out, "w") as stdout, open(err, "w") as stderr:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=stdout, stderr=stderr)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = code = os.waitstatus_to_exitcode(status)
    text = out.read_text()
    figures, garbled = parse(bench, text)
    reason = error(code, text, err.read_text()) if code != 0 else ""
    return Result(crossing, bench, code, usage.ru_utime + usage.ru_stime, figures, garbled, reason)


def table(verdicts):
    heads = Verdict("crossing", "bench", "figure (row)", "value", "limit", "status")
    widths = [max(len(str(line[k])) for line in [heads, *verdicts]) for k in range(len(heads))]
    return "\n".join("  ".join(str(field).ljust(width) for field, width in zip(line, widths)).rstrip()
                     for line in [heads, *verdicts])


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="/tmp/runs/crossings", help="run folder")
    parser.add_argument("--jobs", type=int, default=2, help="benches at once, each running one ngspice at a time")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS), help="only these crossings")
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES), help="only these benches")
    args = parser.parse_args()

    root = Path(args.folder).resolve()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    known = corners()
    limits = rows()
    started = time.time()

    # headers
    jobs = []
    for crossing in args.crossing or CROSSINGS:
        base, changes = CROSSINGS[crossing]
        folder = root / crossing
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "header.spice"
        text = header(known[base], changes, pdk)
        path.write_text(text)
        print(f"{crossing}: " + ", ".join(text.splitlines()), flush=True)
        for bench in args.bench or BENCHES:
            jobs.append((crossing, bench, [sys.executable, str(ROOT / BENCHES[bench])], path, folder))

    # benches
    def one(job):
        result = run(*job)
        state = "ran" if result.code == 0 else f"FAILED ({result.error})"
        print(f"{result.crossing} {result.bench}: {state}, {result.cpu:.1f} CPU-s", flush=True)
        return result

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, jobs))

    # table
    judged = [verdict for result in results for verdict in verdicts(result, limits)]
    print(f"\ncrossings on {commit()}, schematic, run folder {root}\n")
    print(table(judged))
    print("\nbench runs:")
    for result in results:
        print(f"  {result.crossing:11} {result.bench:10} exit {result.code:3}  {result.cpu:8.1f} CPU-s")
    failed = [result for result in results if result.code != 0]
    for result in failed:
        print(f"FAILED {result.crossing} {result.bench}: {result.error}")
    spent = sum(result.cpu for result in results)
    print(f"cpu_s = {spent:.1f} ({spent / 60:.1f} CPU-minutes, {(time.time() - started) / 60:.1f} minutes)")

    short = [verdict for verdict in judged if verdict.status not in ("met", "no row")]
    print(f"{len(short)} rows not met, {len(failed)} bench runs failed")
    return 1 if short or failed else 0


if __name__ == "__main__":
    sys.exit(main())
