#!/usr/bin/env python3
"""Logic bench: mdll_ctrl in Icarus closed around the phase-domain plant, and its synthesis check."""

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jalousie.plant import Parameters, ParameterError  # noqa: E402

TOP = "mdll_ctrl"
PARAMETERS = ROOT / "tests" / "cases" / "plant_tt.json"
SYNTHESIS = ("read_slang rtl/*.sv --top mdll_ctrl; synth -top mdll_ctrl; check -assert; "
             "select -assert-none t:$dlatch t:$_DLATCH_*")
CASES = ["reset", "cold_start_14", "cold_start_16", "cold_start_18", "cold_start_ss_14", "cold_start_ss_16",
         "cold_start_ss_18", "cold_start_ff_14", "cold_start_ff_16", "cold_start_ff_18",
         *[f"cold_start_hot_{corner}_{supply}_{mult}" for corner in ("tt", "ss", "ff") for supply in ("0v665", "0v735")
           for mult in (14, 16, 18)], "unreachable_fast",
         "unreachable_slow", "lock_timeout", "search_errors", "reference_held", "locked_writes", "missing_pulse",
         "hot_leakage", "hot_leakage_ss", "monitor"]
STRESS = "stress "


class BenchError(RuntimeError):
    pass


def cpu():
    return time.process_time() + sum(os.times()[2:4])


def synthesise(folder, root=ROOT):
    log = folder / "yosys.log"
    with open(log, "w") as stream:
        result = subprocess.run(["yosys", "-p", SYNTHESIS], cwd=root, stdout=stream, stderr=subprocess.STDOUT,
                                env={**os.environ, "TMPDIR": "/tmp"})
    if result.returncode != 0:
        raise BenchError(f"synthesis failed or inferred a latch, see {log}")


def simulate(folder, environment, testcase=None):
    from cocotb_tools.runner import get_runner

    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel=TOP, build_dir=folder / "sim",
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    python_path = os.pathsep.join([str(ROOT / "benches"), str(ROOT), os.environ.get("PYTHONPATH", "")])
    try:
        runner.test(test_module="logic_cases", hdl_toplevel=TOP, build_dir=folder / "sim", test_dir=folder,
                    testcase=testcase, log_file=folder / "sim.log",
                    extra_env={**environment, "LOGIC_RESULTS": str(results), "PYTHONPATH": python_path})
    except SystemExit as error:
        raise BenchError(f"the simulation stopped with {error.code}, see {folder / 'sim.log'}") from None
    if not results.exists():
        raise BenchError(f"the simulation wrote no results, see {folder / 'sim.log'}")
    records = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    return {record["case"]: record for record in records}


def report_failures(records):
    for record in records.values():
        for check in record["checks"]:
            if not check["passed"]:
                print(f"failed: {check['name']} ({check['detail']})")


def cold_start(folder, parameters, mult, band=None):
    try:
        Parameters.load(parameters)
    except ParameterError as error:
        raise BenchError(str(error)) from None
    environment = {"LOGIC_COLD_PARAMETERS": str(Path(parameters).resolve()), "LOGIC_COLD_MULT": str(mult)}
    if band is not None:
        environment["LOGIC_COLD_BAND"] = str(band)
    records = simulate(folder, environment, testcase="cold_start_single")
    record = records.get("cold_start_single")
    if record is None:
        raise BenchError("the cold start did not finish")
    report_failures(records)
    return record["figures"], sum(not check["passed"] for check in record["checks"])


def full(folder, parameters):
    try:
        Parameters.load(parameters)
    except ParameterError as error:
        raise BenchError(str(error)) from None
    synthesise(folder)
    records = simulate(folder, {"LOGIC_PARAMETERS": str(Path(parameters).resolve())})
    missing = [case for case in CASES if case not in records]
    if missing:
        raise BenchError(f"cases that never finished: {', '.join(missing)}")
    report_failures(records)
    for case, name in (("reset", "unknown_outputs"), ("monitor", "monitor_missed"), ("monitor", "monitor_false")):
        if name not in records[case]["figures"]:
            raise BenchError(f"the {case} case gave no {name}")
    crashed = [case for case, record in records.items()
               if any(check["name"].endswith("ran to the end") for check in record["checks"])]
    # stress cases go beyond the plan's conditions; their misses are listed apart, not counted as failures
    counted = [check for record in records.values() for check in record["checks"]
               if record["case"] != "monitor" or "monitor_" not in check["name"]]
    figures = {
        "failures": sum(not check["passed"] for check in counted if not check["name"].startswith(STRESS)),
        "stress_misses": sum(not check["passed"] for check in counted if check["name"].startswith(STRESS)),
        "unknown_outputs": records["reset"]["figures"]["unknown_outputs"],
        "monitor_missed": records["monitor"]["figures"]["monitor_missed"],
        "monitor_false": records["monitor"]["figures"]["monitor_false"],
    }
    return figures, crashed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", default=str(PARAMETERS), help="plant parameters at tt (JSON)")
    parser.add_argument("--cold-start", metavar="PARAMETERS", help="one cold start around these plant parameters")
    parser.add_argument("--mult", type=int, choices=(14, 16, 18), default=18)
    parser.add_argument("--band", type=int, choices=range(16), help="the cold start with this band forced")
    parser.add_argument("--folder", help="build and run folder")
    arguments = parser.parse_args()

    folder = Path(arguments.folder or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "logic").resolve()
    if arguments.cold_start:
        folder = folder / f"cold_{arguments.mult}_{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)

    started = cpu()
    try:
        if arguments.cold_start:
            # a cold start that runs to its end without lock is a result, not a failed run
            figures, failed = cold_start(folder, arguments.cold_start, arguments.mult, arguments.band)
            lock_us = figures.get("lock_us")
            print(f"lock_us = {lock_us:.3f}" if lock_us is not None else f"no lock at N = {arguments.mult}")
            for name in ("icp_trim", "band", "gain", "gain_untrimmed", "vctrl_from_vpre_mv"):
                if name in figures:
                    print(f"{name} = {figures[name]:.6g}")
            print(f"cold_start_failures = {failed}")
        else:
            figures, crashed = full(folder, arguments.parameters)
            for name, value in figures.items():
                print(f"{name} = {value}")
            if crashed:
                raise BenchError(f"cases that stopped on an error: {', '.join(crashed)}")
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {cpu() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
