#!/usr/bin/env python3
"""Flow bench: mdll_ctrl through the stock OpenROAD flow on asap7, timed at the slow and fast corners."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jalousie import flow  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "sta.tcl"
SETTINGS = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "PLATFORM_DIR", "RESULTS_DIR", "LOG_DIR")


class BenchError(RuntimeError):
    pass


def cpu():
    return time.process_time() + sum(os.times()[2:4])


def make(folder, *targets, log):
    # one thread: CI counts CPU, and the router's threads cost more CPU than they save
    home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not (Path(home) / "Makefile").is_file():
        raise BenchError(f"no OpenROAD-flow-scripts flow at {home}")
    command = ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"PROJECT_ROOT={ROOT}", f"WORK_HOME={folder}",
               "NUM_CORES=1", *targets]
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, text=True,
                                env={**os.environ, "TMPDIR": "/tmp"})
    if result.returncode != 0:
        raise BenchError(f"the flow stopped ({' '.join(targets) or 'whole'}), see {log}")
    return log.read_text()


def settings(folder):
    text = make(folder, *(f"print-{name}" for name in SETTINGS), log=folder / "settings.log")
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in SETTINGS:
            values[name] = value.strip()
    missing = [name for name in SETTINGS if not values.get(name)]
    if missing:
        raise BenchError(f"the flow does not give {' '.join(missing)}")
    return values


def timing(folder, values, odb, spef=None):
    log = folder / "timing.log"
    environment = {**os.environ, **values, "FLOW_ODB": str(odb), "FLOW_SDC": str(SDC), "FLOW_SPEF": str(spef or "")}
    with open(log, "w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)], stdout=stream,
                                stderr=subprocess.STDOUT, text=True, env=environment)
    if result.returncode != 0:
        raise BenchError(f"the timing run failed, see {log}")
    return log.read_text()


def check_clocks(report):
    missing = flow.unclocked(report)
    if missing:
        raise BenchError(f"{missing} register clock pins have no clock, see the timing log")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--synthesis", action="store_true",
                        help="synthesise and check the clocking only, without placing and routing")
    parser.add_argument("--folder", help="work folder, in place of SIGNOFF_DIR")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        values = settings(folder)
        results = Path(values["RESULTS_DIR"])
        if arguments.synthesis:
            make(folder, "synth", log=folder / "flow.log")
            report = timing(folder, values, results / "1_synth.odb")
            check_clocks(report)
            print("clocks: every register clocked after synthesis")
            print(f"cpu_s = {cpu():.1f}")
            return

        make(folder, log=folder / "flow.log")
        report = timing(folder, values, results / "6_final.odb", results / "6_final.spef")
        check_clocks(report)
        worst = flow.slacks(report)
        violations = flow.route_violations((Path(values["LOG_DIR"]) / "5_2_route.log").read_text())
        power = flow.clock_power_w(report)
    except (flow.ReportError, OSError) as error:
        raise BenchError(str(error)) from None

    for (corner, check), slack in sorted(worst.items()):
        print(f"{'setup' if check == 'max' else 'hold'} slack at {corner}: {slack:+.3f} ns")
    print(f"setup_slack_ns = {min(worst[corner, 'max'] for corner in flow.CORNERS):.3f}")
    print(f"hold_slack_ns = {min(worst[corner, 'min'] for corner in flow.CORNERS):.3f}")
    print(f"violations = {violations}")
    print(f"power of the clock tree and the flops' clock pins at the fast corner: {power * 1e3:.3f} mW")
    print(f"cpu_s = {cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"flow: {error}")
