#!/usr/bin/env python3
# Controller flow and timing

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN_DIR = os.path.join(ROOT, "flow", "controller")
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# REGCLK is the register's gated clock, which also leaves the controller for
# the benches to count. Its output pin drives nothing in the macro, so it is
# the one endpoint left without a timing check.
FREE_ENDPOINTS = {"REGCLK"}

# Clock tree synthesis adds dummy loads whose outputs drive no net.
FREE_DRIVER = re.compile(r"^clkload\d+/\w+$")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def listed_after(text, header_pattern, what):
    # a count line followed by one indented name per line
    match = re.search(header_pattern, text, re.MULTILINE)
    if not match:
        return None
    count = int(match.group(1))
    names = []
    for line in text[match.end():].lstrip("\n").splitlines():
        if not line.startswith(" ") or not line.strip():
            break
        names.append(line.strip())
    if len(names) != count:
        raise FlowError(f"{what}: {count} announced, {len(names)} listed")
    return names


def read_clock_period(text):
    # the table of report_clock_properties
    match = re.search(r"^Clock\s+Period\s+Waveform\s*\n-+\s*\n", text, re.MULTILINE)
    if not match:
        raise FlowError("clock table missing")
    rows = []
    for line in text[match.end():].splitlines():
        fields = line.split()
        if len(fields) != 4:
            break
        try:
            rows.append([float(value) for value in fields[1:]])
        except ValueError:
            raise FlowError(f"clock table row not understood: {line!r}")
    if len(rows) != 1:
        raise FlowError(f"expected one clock, found {len(rows)}")
    period = rows[0][0]
    if period <= 0:
        raise FlowError(f"clock period {period} is not positive")
    return period


def read_derate_pct(sdc_text):
    # set_timing_derate lines of the applied SDC, as write_sdc gives them
    factors = {}
    lines = [line for line in sdc_text.splitlines() if line.startswith("set_timing_derate")]
    if not lines:
        raise FlowError("no set_timing_derate in the applied constraints")
    for line in lines:
        words = line.split()[1:]
        if len(words) < 2:
            raise FlowError(f"derate not understood: {line!r}")
        try:
            factor = float(words[-1])
        except ValueError:
            raise FlowError(f"derate not understood: {line!r}")
        options = set(words[:-1])
        known = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-data", "-clock"}
        if options - known or len(options & {"-early", "-late"}) != 1:
            raise FlowError(f"derate not understood: {line!r}")
        if "-cell_check" in options:
            continue
        side = "early" if "-early" in options else "late"
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in options]
        paths = [path for path in ("data", "clock") if f"-{path}" in options]
        for kind in kinds or ["cell_delay", "net_delay"]:
            for path in paths or ["data", "clock"]:
                factors[(side, kind, path)] = factor
    margins = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            for path in ("data", "clock"):
                if (side, kind, path) not in factors:
                    raise FlowError(f"no {side} derate on {kind} of {path} paths")
                factor = factors[(side, kind, path)]
                margins.append(1.0 - factor if side == "early" else factor - 1.0)
    return 100.0 * min(margins)


def read_timing_log(text):
    if not re.search(r"^timing report complete$", text, re.MULTILINE):
        raise FlowError("timing report incomplete")
    result = {
        "setup_slack_ns": float(single(rf"^worst slack max ({NUMBER})$", text, "setup slack")),
        "hold_slack_ns": float(single(rf"^worst slack min ({NUMBER})$", text, "hold slack")),
        "clock_period_ns": read_clock_period(text),
    }
    for name in ("max_slew", "max_capacitance", "max_fanout"):
        result[name] = int(single(rf"^{name}_violations = (\d+)$", text, name))
    result["antenna_nets"] = int(single(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$",
                                        text, "antenna check"))

    # every driver annotated from the SPEF
    unannotated = listed_after(text, r"^Found (\d+) unannotated drivers\.$", "unannotated drivers")
    if unannotated is None:
        raise FlowError("parasitic annotation report missing")
    stray = [name for name in unannotated if not FREE_DRIVER.match(name)]
    if stray:
        raise FlowError(f"drivers without parasitics: {' '.join(stray)}")
    partial = int(single(r"^Found (\d+) partially unannotated drivers\.$", text, "partial annotation"))
    if partial:
        raise FlowError(f"{partial} drivers partly without parasitics")

    # every endpoint timed but the free ones
    if re.search(r"unclocked register", text):
        raise FlowError("registers without a clock")
    free = listed_after(text, r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.$",
                        "unconstrained endpoints") or []
    untimed = [name for name in free if name not in FREE_ENDPOINTS]
    if untimed:
        raise FlowError(f"endpoints without a timing check: {' '.join(untimed)}")
    return result


def read_route_drc(text):
    # the last count of the detailed router, after its final pass
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.$", text, re.MULTILINE):
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", text, re.MULTILINE)
    if not counts:
        raise FlowError("detailed routing gave no violation count")
    return int(counts[-1])


def combine(corners, drc):
    # worst of the corners, and every kind of violation added up
    if set(corners) != set(CORNERS):
        raise FlowError(f"corners timed: {sorted(corners)}, expected {sorted(CORNERS)}")
    periods = {result["clock_period_ns"] for result in corners.values()}
    if len(periods) != 1:
        raise FlowError(f"corners timed at different periods: {sorted(periods)}")
    electrical = sum(max(result[name] for result in corners.values())
                     for name in ("max_slew", "max_capacitance", "max_fanout"))
    antenna = max(result["antenna_nets"] for result in corners.values())
    return {
        "setup_slack_ns": min(result["setup_slack_ns"] for result in corners.values()),
        "hold_slack_ns": min(result["hold_slack_ns"] for result in corners.values()),
        "violations": drc + antenna + electrical,
        "clock_period_ns": periods.pop(),
    }


def require(path, what):
    if not os.path.isfile(path) or not os.path.getsize(path):
        raise FlowError(f"{what} missing or empty: {path}")


def read_file(path, what):
    require(path, what)
    with open(path, errors="replace") as handle:
        return handle.read()


def run_flow(work, flow_home, threads, log_dir):
    tools = {name: shutil.which(tool) for name, tool in
             (("OPENROAD_EXE", "openroad"), ("OPENSTA_EXE", "sta"), ("YOSYS_EXE", "yosys"))}
    missing = [name for name, path in tools.items() if not path]
    if missing:
        raise FlowError(f"tools not found: {' '.join(missing)}")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={DESIGN_DIR}/config.mk",
               f"WORK_HOME={work}", f"NUM_CORES={threads}"]
    command += [f"{name}={path}" for name, path in tools.items()]
    for step in STEPS:
        start = time.monotonic()
        print(f"flow: {step}", flush=True)
        log = os.path.join(log_dir, f"make_{step}.log")
        with open(log, "w") as handle:
            status = subprocess.run(command + [step], stdout=handle, stderr=subprocess.STDOUT).returncode
        if status:
            raise FlowError(f"flow step {step} failed (exit {status}), see {log}")
        print(f"flow: {step} done in {time.monotonic() - start:.0f} s", flush=True)


def run_timing(work, flow_home, corner, timing_dir):
    results = os.path.join(work, "results", "ihp-sg13g2", "controller", "base")
    environment = dict(os.environ)
    environment.update({
        "TIMING_LIBERTY": os.path.join(flow_home, "platforms", "ihp-sg13g2", "lib", CORNERS[corner]),
        "TIMING_ODB": os.path.join(results, "6_final.odb"),
        "TIMING_SPEF": os.path.join(results, "6_final.spef"),
        "TIMING_SDC": os.path.join(DESIGN_DIR, "constraint.sdc"),
        "TIMING_APPLIED_SDC": os.path.join(timing_dir, f"applied_{corner}.sdc"),
    })
    for name in ("TIMING_ODB", "TIMING_SPEF"):
        require(environment[name], "routed result")
    log = os.path.join(timing_dir, f"timing_{corner}.log")
    print(f"timing: {corner} corner", flush=True)
    with open(log, "w") as handle:
        status = subprocess.run(
            ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
             os.path.join(DESIGN_DIR, "timing.tcl")],
            stdout=handle, stderr=subprocess.STDOUT, env=environment).returncode
    if status:
        raise FlowError(f"timing at {corner} failed (exit {status}), see {log}")
    result = read_timing_log(read_file(log, "timing log"))
    applied = read_file(environment["TIMING_APPLIED_SDC"], "applied constraints")
    result["derate_pct"] = read_derate_pct(applied)
    print(f"timing: {corner} setup {result['setup_slack_ns']:.3f} ns, "
          f"hold {result['hold_slack_ns']:.3f} ns", flush=True)
    return result


def main():
    parser = argparse.ArgumentParser(description="run the controller through ORFS and time it")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "flow"))
    parser.add_argument("--threads", type=int, default=1)
    parser.add_argument("--timing-only", action="store_true",
                        help="time the routed result of an earlier run")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        print("error: FLOW_HOME is not set to the ORFS flow folder", file=sys.stderr)
        return 1
    work = os.path.abspath(args.work)
    log_dir = os.path.join(work, "run")
    timing_dir = os.path.join(work, "timing")

    try:
        # route from the RTL in a clean work folder
        start = time.monotonic()
        if not args.timing_only:
            shutil.rmtree(work, ignore_errors=True)
            os.makedirs(log_dir)
            run_flow(work, flow_home, args.threads, log_dir)
        if os.path.isdir(timing_dir):
            shutil.rmtree(timing_dir)
        os.makedirs(timing_dir)

        # time each corner in its own session
        corners = {corner: run_timing(work, flow_home, corner, timing_dir) for corner in CORNERS}
        route_log = os.path.join(work, "logs", "ihp-sg13g2", "controller", "base", "5_2_route.log")
        drc = read_route_drc(read_file(route_log, "detailed route log"))
        figures = combine(corners, drc)
        derates = {result["derate_pct"] for result in corners.values()}
        figures["derate_pct"] = min(derates)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # report the figures
    print(f"flow: route DRC {drc}, antenna nets "
          f"{max(result['antenna_nets'] for result in corners.values())}", flush=True)
    print(f"flow: wall time {time.monotonic() - start:.0f} s with {args.threads} thread(s)")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"violations = {figures['violations']}")
    print(f"derate_pct = {figures['derate_pct']:.2f}")
    print(f"clock_period_ns = {figures['clock_period_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
