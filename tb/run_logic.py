#!/usr/bin/env python3
import json
import logging
import os
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path.cwd()
TB = ROOT / "tb"
RTL = ROOT / "rtl" / "readout_ctrl.sv"
REPORTED = 20

RUNS = {
    "bench": {
        "toplevel": "readout_ctrl",
        "sources": [RTL],
        "module": "test_readout_ctrl",
        "tests": ["test_trigger_phase", "test_double_pulse", "test_pileup_in_latency",
                  "test_pulse_during_hold_and_track", "test_trig_held_across_rearm",
                  "test_reset_in_each_state", "test_startup_sequence"],
    },
    "power_on": {
        "toplevel": "readout_ctrl_power_on",
        "sources": [RTL, TB / "readout_ctrl_power_on.sv"],
        "module": "test_power_on",
        "tests": ["test_power_on"],
    },
}


class BenchError(Exception):
    pass


def tail(path, lines=15):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"(no log at {path})"


def simulate(runner_class, name, run, build):
    folder = build / name
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    checks = folder / "checks.jsonl"
    for stale in (results, checks):
        stale.unlink(missing_ok=True)

    runner = runner_class()
    try:
        runner.build(sources=run["sources"], hdl_toplevel=run["toplevel"], build_dir=folder,
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "compile.log")
    except (RuntimeError, SystemExit, ValueError) as error:
        raise BenchError(f"{name}: compilation failed ({error})\n{tail(folder / 'compile.log')}")

    try:
        runner.test(test_module=run["module"], hdl_toplevel=run["toplevel"], build_dir=folder,
                    test_dir=folder, results_xml=str(results), log_file=folder / "sim.log",
                    extra_env={"LOGIC_CHECKS": str(checks)}, seed=1)
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"{name}: simulation failed ({error})\n{tail(folder / 'sim.log')}")
    return results, checks


def read_results(path):
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        cases = ElementTree.parse(path).getroot().iter("testcase")
        status = {}
        for case in cases:
            failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
            status[case.get("name")] = not failed
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable results file {path}: {error}")
    if not status or None in status:
        raise BenchError(f"results file {path} holds no named test")
    return status


def read_checks(path):
    if not path.is_file():
        return []
    checks = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            checks.append((record["test"], record["check"], bool(record["passed"]), record.get("detail", "")))
        except (ValueError, KeyError, TypeError):
            raise BenchError(f"{path} line {number} is not a check record")
    return checks


def tally(name, run, status, checks):
    """Failing checks, plus one for each test that failed, was left out or checked nothing."""
    failures = []
    for test in sorted(set(run["tests"]) | set(status)):
        records = [record for record in checks if record[0] == test]
        failed = [f"{test}: {check} ({detail})" for _, check, passed, detail in records if not passed]
        if test not in status:
            failed = failed or [f"{test}: did not run"]
        elif not status[test]:
            failed = failed or [f"{test}: ended with an error, see {name}/sim.log"]
        elif not records:
            failed = [f"{test}: made no checks"]
        failures += failed
    return failures


def main():
    if not RTL.is_file():
        print(f"Error: {RTL.relative_to(ROOT)} not found; run from the project's root")
        return 2
    sys.path.insert(0, str(TB))
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        print("Error: cocotb is not installed (python3 -m pip install cocotb==2.1.0)")
        return 2
    logging.getLogger("cocotb_tools").setLevel(logging.WARNING)

    build = Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    failures = []
    checked = 0
    try:
        runner_class = type(get_runner("icarus"))
        for name, run in RUNS.items():
            results, checks_file = simulate(runner_class, name, run, build)
            status = read_results(results)
            checks = read_checks(checks_file)
            checked += len(checks)
            failures += tally(name, run, status, checks)
    except BenchError as error:
        print(f"Error: {error}")
        return 2

    print(f"controller bench: {sum(len(run['tests']) for run in RUNS.values())} tests, {checked} checks, in {build}")
    for line in failures[:REPORTED]:
        print("failed: " + line.replace("=", " is "))
    if len(failures) > REPORTED:
        print(f"and {len(failures) - REPORTED} more failures in the checks.jsonl files")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
