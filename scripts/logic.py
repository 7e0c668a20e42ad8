#!/usr/bin/env python3
# Controller logic bench and reset test

import os
import re
import subprocess
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
CELL_MODELS = [
    os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "verilog", "sg13g2_udp.v"),
    os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "verilog", "sg13g2_stdcell.v"),
]
PLANT = ["model/triode_plant.sv", "model/window_relay.sv"]
RTL = "rtl/controller.sv"
NETLIST = "build/synth/controller.v"
BENCH = "benches/logic/controller_bench.sv"
RESET_BENCH = "benches/logic/reset_bench.sv"

# Icarus skips the specify blocks of the kit's cell models with this note.
SKIPPED_SPECIFY = "sorry: ifnone with an edge-sensitive path"

CASE_LINE = re.compile(r"CASE name=(\w+) cycle=(\d+)")
FAIL_LINE = re.compile(r"FAIL case=(\w+) cycle=(\d+) signal=(\S+) expected=(\S+) seen=(\S+)")
BENCH_END = re.compile(r"END controller_bench view=(\w+) checks=(\d+) failures=(\d+)")
UNKNOWN_LINE = re.compile(r"UNKNOWN view=(\w+) phase=(\w+) cycle=(\d+) output=(\S+) value=([01xzXZ]+)")
RESET_END = re.compile(r"END reset_bench view=(\w+) checks=(\d+) unknown=(\d+)")


class LogicError(Exception):
    pass


def read_lines(path):
    if not os.path.isfile(path):
        raise LogicError(f"no log {path}")
    with open(path) as handle:
        return [line.rstrip("\n") for line in handle]


def read_bench_log(path, view):
    """Check count and failed checks of the self-checking bench on one view."""
    cases = set()
    failures = []
    end = None
    for number, line in enumerate(read_lines(path), start=1):
        if end is not None:
            raise LogicError(f"{path}:{number}: line after the end line: {line}")
        if match := CASE_LINE.fullmatch(line):
            cases.add(match.group(1))
        elif match := FAIL_LINE.fullmatch(line):
            if match.group(1) not in cases:
                raise LogicError(f"{path}:{number}: failure in a case never started: {line}")
            failures.append((view,) + match.groups())
        elif match := BENCH_END.fullmatch(line):
            if match.group(1) != view:
                raise LogicError(f"{path}:{number}: end line of view {match.group(1)} in the run of {view}")
            end = (int(match.group(2)), int(match.group(3)))
        else:
            raise LogicError(f"{path}:{number}: unparsed line: {line}")
    if end is None:
        raise LogicError(f"{path}: no end line, the bench did not finish")
    checks, counted = end
    if checks == 0:
        raise LogicError(f"{path}: the bench made no checks")
    if counted != len(failures):
        raise LogicError(f"{path}: end line counts {counted} failures, the log has {len(failures)}")
    if len(failures) > checks:
        raise LogicError(f"{path}: {len(failures)} failures in {checks} checks")
    return checks, failures


def read_reset_log(path, view):
    """Check count and unknown outputs of the reset test on one view."""
    unknown = []
    end = None
    for number, line in enumerate(read_lines(path), start=1):
        if end is not None:
            raise LogicError(f"{path}:{number}: line after the end line: {line}")
        if match := UNKNOWN_LINE.fullmatch(line):
            if match.group(1) != view:
                raise LogicError(f"{path}:{number}: view {match.group(1)} in the run of {view}")
            unknown.append(match.groups())
        elif match := RESET_END.fullmatch(line):
            if match.group(1) != view:
                raise LogicError(f"{path}:{number}: end line of view {match.group(1)} in the run of {view}")
            end = (int(match.group(2)), int(match.group(3)))
        else:
            raise LogicError(f"{path}:{number}: unparsed line: {line}")
    if end is None:
        raise LogicError(f"{path}: no end line, the reset test did not finish")
    checks, counted = end
    if checks == 0:
        raise LogicError(f"{path}: the reset test made no checks")
    if counted != len(unknown):
        raise LogicError(f"{path}: end line counts {counted} unknown outputs, the log has {len(unknown)}")
    return checks, unknown


def summarize(bench_logs, reset_logs):
    """Figures of the bench and reset logs, each given as (view, path)."""
    checks = 0
    failures = []
    for view, path in bench_logs:
        view_checks, view_failures = read_bench_log(path, view)
        checks += view_checks
        failures += view_failures
    reset_checks = 0
    unknown = []
    for view, path in reset_logs:
        view_checks, view_unknown = read_reset_log(path, view)
        reset_checks += view_checks
        unknown += view_unknown
    return {
        "failures": len(failures),
        "unknown_outputs": len(unknown),
        "checks": checks,
        "reset_checks": reset_checks,
        "first_failures": failures[:10],
        "first_unknown": unknown[:10],
    }


def compile_bench(sources, output):
    for source in sources:
        if not os.path.isfile(source):
            raise LogicError(f"no source {source}")
    command = ["iverilog", "-g2012", "-o", output] + sources
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise LogicError(f"cannot run iverilog: {error}")
    notes = [line for line in result.stdout.splitlines() if SKIPPED_SPECIFY not in line]
    for line in notes:
        print(f"iverilog: {line}", flush=True)
    if result.returncode != 0 or not os.path.isfile(output):
        raise LogicError(f"iverilog failed on {sources[0]} with exit status {result.returncode}")


def simulate(compiled, log, arguments=()):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["vvp", "-n", compiled] + list(arguments),
                                    stdout=handle, stderr=subprocess.STDOUT)
    except OSError as error:
        raise LogicError(f"cannot run vvp: {error}")
    if result.returncode != 0:
        raise LogicError(f"vvp failed on {compiled} with exit status {result.returncode}, log {log}")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")
    os.makedirs(folder, exist_ok=True)

    try:
        # run both benches on the RTL and on the synthesized netlist
        bench_logs = []
        reset_logs = []
        for view, design in (("rtl", RTL), ("netlist", NETLIST)):
            print(f"logic: controller bench on the {view}", flush=True)
            compiled = os.path.join(folder, f"controller_bench_{view}.vvp")
            compile_bench([BENCH] + PLANT + [design] + CELL_MODELS, compiled)
            log = os.path.join(folder, f"controller_bench_{view}.log")
            simulate(compiled, log, [f"+view={view}"])
            bench_logs.append((view, log))

            print(f"logic: reset test on the {view}", flush=True)
            compiled = os.path.join(folder, f"reset_{view}.vvp")
            compile_bench([RESET_BENCH, design] + CELL_MODELS, compiled)
            log = os.path.join(folder, f"reset_{view}.log")
            simulate(compiled, log, [f"+view={view}"])
            reset_logs.append((view, log))

        figures = summarize(bench_logs, reset_logs)
    except LogicError as error:
        print(f"error: {error}")
        return 1

    for view, case, cycle, signal, expected, seen in figures["first_failures"]:
        print(f"logic: failed check on the {view} in {case} at cycle {cycle}: "
              f"{signal} expected {expected}, seen {seen}")
    for view, phase, cycle, output, value in figures["first_unknown"]:
        print(f"logic: unknown {output} ({value}) on the {view} in {phase} at cycle {cycle}")
    print(f"failures = {figures['failures']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    print(f"checks = {figures['checks']}")
    print(f"reset_checks = {figures['reset_checks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
