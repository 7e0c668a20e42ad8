#!/usr/bin/env python3
"""OpenROAD's power figure of the routed controller under the loop's own activity.

The decisions of a quiescent loop record are played into the routed netlist
in Icarus, from the same PD release and TM load, and every pin's activity
over the bench's averaging interval is dumped to a VCD file. OpenROAD then
reports the power of the routed design with its OpenRCX parasitics at the
typical corner under that activity.
"""

import argparse
import os
import re
import subprocess
import sys

import numpy

import quiescent

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
CELL_MODELS = [
    os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "verilog", "sg13g2_udp.v"),
    os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "verilog", "sg13g2_stdcell.v"),
]
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
SCOPE = "power_bench/dut"

# the loop deck's pin drive
PD_RELEASE = 1.1
GAIN_PINS = 3
CLOCK_RISE = 5.05
CHECK_OFFSET = 3.0

GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PowerError(Exception):
    pass


# loop record

def crossings(time, value, threshold):
    """Instants and new levels where a waveform crosses threshold, linear between samples."""
    high = value > threshold
    events = []
    for index in numpy.nonzero(high[1:] != high[:-1])[0]:
        span = value[index + 1] - value[index]
        instant = time[index] + (threshold - value[index]) / span * (time[index + 1] - time[index])
        events.append((float(instant), int(high[index + 1])))
    return bool(high[0]), events


def loaded_code(loop, vdd):
    """Units on at the end of the TM load, when CODE is the register alone."""
    instant = quiescent.TM_RELEASE - 1e-9
    return int(sum(quiescent.sample(loop["time"], loop[node], instant) > vdd / 2
                   for node in quiescent.code_nodes()))


def code_checks(loop, vdd, start, stop):
    """Units on in the loop's CODE in the middle of each cycle of the interval."""
    instants = numpy.arange(CLOCK_RISE * 1e-9 + CHECK_OFFSET * 1e-9, stop, quiescent.CLOCK_PERIOD)
    instants = instants[instants >= start]
    units = [int(sum(quiescent.sample(loop["time"], loop[node], instant) > vdd / 2
                     for node in quiescent.code_nodes())) for instant in instants]
    return list(zip(instants, units))


# gate-level run

def bench_text(code, below, above, checks, start, stop, vcd):
    """Icarus testbench that plays the decisions into the routed netlist."""
    def schedule(name, events):
        lines = []
        now = 0.0
        for instant, level in events:
            lines.append(f"        #{instant * 1e9 - now:.4f} {name} = 1'b{level};")
            now = instant * 1e9
        return "\n".join(lines)

    first_below, below_events = below
    first_above, above_events = above
    check_lines = []
    now = 0.0
    for instant, units in checks:
        check_lines.append(f"        #{instant * 1e9 - now:.4f} "
                           f"$display(\"CODE t=%0.3f units=%0d expected={units}\", $realtime, $countones(CODE));")
        now = instant * 1e9
    return f"""`timescale 1ns / 1ps
module power_bench;
    reg CLK = 1'b0;
    reg PD = 1'b1;
    reg TM = 1'b1;
    reg BELOW = 1'b{int(first_below)};
    reg ABOVE = 1'b{int(first_above)};
    wire [63:0] CODE;
    wire BELOW_PIN, ABOVE_PIN, REGCLK;

    controller dut (
        .CLK(CLK & ~PD), .PD(PD), .BELOW(BELOW), .ABOVE(ABOVE), .GAIN(2'd{GAIN_PINS}),
        .TM(TM), .TCODE(7'd{code}), .CODE(CODE), .BELOW_PIN(BELOW_PIN),
        .ABOVE_PIN(ABOVE_PIN), .REGCLK(REGCLK));

    initial begin
        #{CLOCK_RISE:.4f};
        forever begin
            CLK = 1'b1;
            #{quiescent.CLOCK_PERIOD * 0.5e9:.4f} CLK = 1'b0;
            #{quiescent.CLOCK_PERIOD * 0.5e9:.4f};
        end
    end

    initial begin
        #{PD_RELEASE:.4f} PD = 1'b0;
        #{quiescent.TM_RELEASE * 1e9 - PD_RELEASE:.4f} TM = 1'b0;
    end

    initial begin
{schedule("BELOW", below_events)}
    end

    initial begin
{schedule("ABOVE", above_events)}
    end

    initial begin
{chr(10).join(check_lines)}
    end

    initial begin
        #{start * 1e9:.4f};
        $dumpfile("{vcd}");
        $dumpvars(0, dut);
        #{(stop - start) * 1e9:.4f};
        $display("END power_bench");
        $finish;
    end
endmodule
"""


def read_bench_log(text):
    """CODE checks of the gate-level run: count, and the first mismatch if any."""
    if not re.search(r"^END power_bench$", text, re.MULTILINE):
        raise PowerError("the gate-level run did not finish")
    checks = re.findall(r"^CODE t=(\S+) units=(\d+) expected=(\d+)$", text, re.MULTILINE)
    if not checks:
        raise PowerError("the gate-level run made no CODE check")
    for instant, units, expected in checks:
        if units != expected:
            raise PowerError(f"routed netlist CODE has {units} units at {instant} ns, the loop {expected}")
    return len(checks)


# OpenROAD report

def read_power_report(text):
    """Internal, switching, leakage and total power of each group of report_power, in W."""
    if not re.search(r"^power report complete$", text, re.MULTILINE):
        raise PowerError("power report incomplete")
    groups = {}
    for name in GROUPS:
        rows = re.findall(rf"^{name}\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+\S+%\s*$",
                          text, re.MULTILINE)
        if len(rows) != 1:
            raise PowerError(f"power report: expected one {name} row, found {len(rows)}")
        groups[name] = tuple(float(value) for value in rows[0])
    internal, switching, leakage, total = groups["Total"]
    if abs(internal + switching + leakage - total) > 1e-3 * max(abs(total), 1e-12):
        raise PowerError("power report: the total is not the sum of its parts")
    parts = sum(groups[name][3] for name in GROUPS if name != "Total")
    if abs(parts - total) > 1e-3 * max(abs(total), 1e-12):
        raise PowerError("power report: the total is not the sum of its groups")
    annotated = re.search(r"^Annotated (\d+) pin activities\.$", text, re.MULTILINE)
    if not annotated or int(annotated.group(1)) == 0:
        raise PowerError("no pin activity was read from the VCD")
    return groups


def run(command, log, **options):
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **options).returncode
    if status:
        raise PowerError(f"{command[0]} failed (exit {status}), see {log}")
    with open(log) as handle:
        return handle.read()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="run folder of the quiescent bench, holding loop.txt")
    parser.add_argument("--flow", default=os.path.join(ROOT, "build", "flow"),
                        help="work folder of the flow that routed the controller")
    parser.add_argument("--out", help="folder for the gate-level run and the report (default RUN/power)")
    parser.add_argument("--vdd", type=float, default=1.2)
    arguments = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("error: FLOW_HOME is not set to the ORFS flow folder", file=sys.stderr)
        return 1
    results = os.path.join(arguments.flow, "results", "ihp-sg13g2", "controller", "base")
    folder = os.path.abspath(arguments.out or os.path.join(arguments.run, "power"))
    os.makedirs(folder, exist_ok=True)
    vdd = arguments.vdd

    try:
        for name in ("6_final.v", "6_final.odb", "6_final.spef"):
            path = os.path.join(results, name)
            if not os.path.isfile(path) or not os.path.getsize(path):
                raise PowerError(f"routed result missing or empty: {path}")

        # the loop record and its averaging interval
        names = (["time", "v(xdut.dbelow)", "v(xdut.dabove)"] + quiescent.code_nodes())
        loop = quiescent.read_table(os.path.join(arguments.run, "loop.txt"), names)
        _, (start, stop, periods) = quiescent.drift_record(loop, vdd)
        code = loaded_code(loop, vdd)
        print(f"routed_power: loop record from {start * 1e9:.1f} to {stop * 1e9:.1f} ns over "
              f"{periods} drift periods, register loaded with {code} units", flush=True)

        # play the decisions into the routed netlist
        below = crossings(loop["time"], loop["v(xdut.dbelow)"], vdd / 2)
        above = crossings(loop["time"], loop["v(xdut.dabove)"], vdd / 2)
        checks = code_checks(loop, vdd, start, stop)
        vcd = os.path.join(folder, "activity.vcd")
        bench = os.path.join(folder, "power_bench.v")
        with open(bench, "w") as handle:
            handle.write(bench_text(code, below, above, checks, start, stop, vcd))
        program = os.path.join(folder, "power_bench.vvp")
        print("routed_power: gate-level run of the routed netlist in Icarus", flush=True)
        run(["iverilog", "-g2012", "-o", program, bench, os.path.join(results, "6_final.v")] + CELL_MODELS,
            os.path.join(folder, "iverilog.log"))
        checked = read_bench_log(run(["vvp", "-n", program], os.path.join(folder, "vvp.log"), cwd=folder))
        print(f"routed_power: CODE matched the loop in {checked} cycles", flush=True)

        # report the power
        environment = dict(os.environ)
        environment.update({
            "POWER_LIBERTY": os.path.join(flow_home, "platforms", "ihp-sg13g2", "lib", LIBERTY),
            "POWER_ODB": os.path.join(results, "6_final.odb"),
            "POWER_SPEF": os.path.join(results, "6_final.spef"),
            "POWER_SDC": os.path.join(ROOT, "flow", "controller", "constraint.sdc"),
            "POWER_VCD": vcd,
            "POWER_SCOPE": SCOPE,
        })
        print("routed_power: OpenROAD power report", flush=True)
        report = run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                      os.path.join(ROOT, "flow", "controller", "power.tcl")],
                     os.path.join(folder, "power.log"), env=environment)
        groups = read_power_report(report)
    except (PowerError, quiescent.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in GROUPS:
        print(f"routed_power: {name:14s} {groups[name][3] * 1e6:9.3f} uW")
    print(f"power_uw = {groups['Total'][3] * 1e6:.4g}")
    print(f"current_ua = {groups['Total'][3] / vdd * 1e6:.4g}")
    print(f"clock_current_ua = {groups['Clock'][3] / vdd * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
