#!/usr/bin/env python3
"""Quiescent current of the macro at a settled load, in two simulations.

The loop runs first with the d_cosim controller. Its supply, reference and
VOUT pin currents are recorded with the comparator decisions and the code.
The routed controller, with the wire capacitance of its layout, then runs on
transistors, loaded by the power array, under the same clock and the
recorded decisions of the first whole drift periods of the settled part.
CORECLK comes from the macro's own gate on a measured rail. The replay
starts from the register code that the loop had there, loaded in TM. The
loop is averaged over every whole drift period of its settled part, the
replay over the periods that it replays.
"""

import concurrent.futures
import os
import subprocess
import sys

import numpy

from loop_start import start_code
from routed_to_spice import ConvertError, recorded_digest, source_digest

CLOCK_PERIOD = 10e-9
CLOCK_DELAY = 5e-9
TM_RELEASE = 100e-9
SETTLE_START = 0.3e-6
STOP = 1.2e-6
BOOST = 8
UNITS = 64
REPLAY_PERIODS = 1
REPLAY_HELD_CYCLES = 10
REPLAY_TM = 10e-9
REPLAY_MARGIN = 2
REPLAY_STEP = 0.5e-9
REPLAY_MAX_STEP = 2e-9
EDGE_TOLERANCE = 0.02
ROUTED_NETLIST = "cells/controller_routed.spice"


class MeasureError(Exception):
    pass


# reading ngspice output

def read_table(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = numpy.array(rows)
    columns = {}
    lowered = [name.lower() for name in header]
    for name in names:
        if name.lower() not in lowered:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = data[:, lowered.index(name.lower())]
    time = columns[names[0]]
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


# waveform measures

def average(time, value, start, stop):
    """Time average of a sampled waveform over [start, stop], linear between samples."""
    if not stop > start:
        raise MeasureError(f"empty interval {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"interval {start} to {stop} outside the record {time[0]} to {time[-1]}")
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.concatenate(([numpy.interp(start, time, value)], value[inside],
                                 [numpy.interp(stop, time, value)]))
    return numpy.trapezoid(samples, grid) / (stop - start)


def rising_edges(time, value, threshold):
    """Instants of the samples where a waveform first lies above threshold."""
    on = value > threshold
    return time[1:][on[1:] & ~on[:-1]]


def clock_rate(time, value, vdd, start, stop, tm_end):
    """Register clock rate in pulses per microsecond over (start, stop].

    value is the step clock REGCLK, which pulses once in each cycle in which
    the register is clocked. It must swing from below a quarter to above
    three quarters of vdd, and must pulse at least three times before tm_end,
    while TM loads the register every cycle; a dead or undefined d_cosim
    output does neither.
    """
    if not stop > start:
        raise MeasureError(f"empty interval {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"interval {start} to {stop} outside the record {time[0]} to {time[-1]}")
    if numpy.max(value) < 0.75 * vdd or numpy.min(value) > 0.25 * vdd:
        raise MeasureError("the register clock never swings between the rails")
    edges = rising_edges(time, value, vdd / 2)
    if numpy.count_nonzero(edges <= tm_end) < 3:
        raise MeasureError("the register clock does not pulse while TM loads the register")
    count = numpy.count_nonzero((edges > start) & (edges <= stop))
    return count / ((stop - start) * 1e6)


def sample(time, value, instants):
    return numpy.interp(instants, time, value)


def drift_starts(instants, below, above):
    """Instants where an upward correction follows a stretch without one.

    A drift period runs from one such start to the next: the code steps up,
    VOUT crosses the window, the code steps down or holds, and VOUT drifts
    back below the lower edge.
    """
    starts = []
    previous = True
    for instant, low, high in zip(instants, below, above):
        stepping_up = bool(low) and not bool(high)
        if stepping_up and not previous:
            starts.append(instant)
        previous = stepping_up
    return starts


def averaging_interval(starts, settle_start, stop):
    """Whole drift periods inside the settled part, or the whole settled part if the code holds."""
    inside = [start for start in starts if settle_start <= start <= stop]
    if len(inside) >= 2:
        return inside[0], inside[-1], len(inside) - 1
    return settle_start, stop, 0


def drift_record(loop, vdd):
    """Drift starts at the register edges of a loop record, and its averaging interval."""
    edges = numpy.arange(CLOCK_DELAY + CLOCK_PERIOD, STOP, CLOCK_PERIOD)
    below = sample(loop["time"], loop["v(xdut.dbelow)"], edges) > vdd / 2
    above = sample(loop["time"], loop["v(xdut.dabove)"], edges) > vdd / 2
    starts = drift_starts(edges, below, above)
    return starts, averaging_interval(starts, SETTLE_START, STOP)


def replay_window(starts, interval, periods):
    """Loop time span to replay: the first whole drift periods of the interval.

    With no drift period the code holds, and a fixed count of cycles from the
    start of the interval stands for all of it.
    """
    start, stop, whole = interval
    if whole == 0:
        return start, min(stop, start + REPLAY_HELD_CYCLES * CLOCK_PERIOD)
    inside = [instant for instant in starts if start <= instant <= stop]
    count = min(periods, whole)
    return inside[0], inside[count]


def active_cycles(time, signals, threshold, start, count):
    """Whether any signal rises above threshold in each clock cycle from start.

    Cycle j runs from start + j periods to the next register edge. The
    signals are the decisions and the step clock: a cycle without any of them
    changes nothing in the controller but its clock gates' latches.
    """
    active = []
    for cycle in range(count):
        begin = start + cycle * CLOCK_PERIOD
        end = begin + CLOCK_PERIOD
        inside = (time >= begin) & (time < end)
        level = max(max(numpy.interp(begin, time, value),
                        numpy.max(value[inside]) if numpy.any(inside) else -numpy.inf)
                    for value in signals)
        active.append(bool(level > threshold))
    return active


def compress_cycles(active, margin):
    """Cycles to replay, and the idle cycles among them that stand for the rest.

    Every cycle within margin cycles of an active one is replayed; the idle
    cycles in between are left out. Replayed cycles at least two cycles from
    any active one are the idle reference, whose mean charge each left-out
    cycle is given. With no active cycle at all, every cycle is replayed.
    """
    count = len(active)
    if not any(active):
        return list(range(count)), list(range(count))
    marks = [index for index, flag in enumerate(active) if flag]
    distance = [min(abs(index - mark) for mark in marks) for index in range(count)]
    kept = [index for index in range(count) if distance[index] <= margin]
    reference = [index for index in kept if distance[index] >= 2]
    if len(kept) < count and not reference:
        raise MeasureError("idle cycles are left out, but none is replayed to stand for them")
    return kept, reference


def cycle_charges(time, current, begins):
    """Charge of each replayed cycle, one clock period from each of begins."""
    return [average(time, current, begin, begin + CLOCK_PERIOD) * CLOCK_PERIOD
            for begin in begins]


def mean_over_cycles(charges, reference, count):
    """Mean current over count cycles from the charges of the replayed ones.

    Each left-out cycle is given the mean charge of the idle reference cycles
    (positions in charges).
    """
    left_out = count - len(charges)
    if left_out < 0:
        raise MeasureError(f"{len(charges)} replayed cycles out of {count}")
    idle = numpy.mean([charges[position] for position in reference]) if left_out else 0.0
    return (sum(charges) + left_out * idle) / (count * CLOCK_PERIOD)


def register_code(code_on, below, above):
    """Register content from the units on in CODE and the decisions standing.

    CODE carries BOOST more units than the register while BELOW alone stands
    and BOOST fewer while ABOVE alone stands.
    """
    if code_on < 0 or code_on > UNITS:
        raise MeasureError(f"{code_on} units on out of {UNITS}")
    if below and not above:
        return max(code_on - BOOST, 0)
    if above and not below:
        return min(code_on + BOOST, UNITS)
    return code_on


def clock_shift(start, tm_end):
    """Whole clock periods by which the replay runs ahead of the loop."""
    periods = numpy.floor((start - tm_end) / CLOCK_PERIOD)
    if periods < 0:
        raise MeasureError(f"replay start {start} lies before the end of its TM load {tm_end}")
    return periods * CLOCK_PERIOD


def quiescent_current(supply, reference, pin, controller):
    """Currents as ngspice reports them through their sources, in A.

    Supply, reference and controller sources deliver current, so ngspice
    gives them negative. The VOUT sense source carries the pin current out
    of the macro, which ngspice gives positive.
    """
    return -supply - reference - pin - controller


def pwl_from_samples(time, value, tolerance=EDGE_TOLERANCE):
    """Decimate a recorded waveform to a PWL list that keeps only its edges.

    A sample is kept where the value has moved by more than tolerance from
    the last one kept, and so is the sample before it, so that each edge
    starts where it started in the record. Between edges the list holds no
    point: every PWL corner is a breakpoint, and each breakpoint costs the
    transient several short steps. A level that wanders by less than the
    tolerance (the decisions' microvolts) is drawn flat.
    """
    points = [(time[0], value[0])]
    for index in range(1, len(time)):
        if abs(value[index] - points[-1][1]) > tolerance:
            if points[-1][0] != time[index - 1]:
                points.append((time[index - 1], value[index - 1]))
            points.append((time[index], value[index]))
    if points[-1][0] != time[-1]:
        points.append((time[-1], value[-1]))
    return points


# decks

def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def code_nodes():
    return [f"v(xdut.code{unit})" for unit in range(UNITS)]


def loop_deck(root, header, netlist, stdcells, vdd, iload, data):
    cosim = open(os.path.join(root, "cosim", "controller_cosim.spice")).read().replace("$ROOT", root)
    codes = " ".join(code_nodes())
    drive = open(os.path.join(root, "benches", "macro_drive.spice")).read()
    return f"""quiescent loop run
.include {header}
.include {netlist}
.include {stdcells}
.include {root}/cells/picoregulator.spice
{cosim}
.param window_mv = 20 gain = 4
* start in test mode near the settled code, as the regulation bench does
.param tcode_start = {start_code(vdd, iload)}
.param tm_start = 1 t_tm = {TM_RELEASE}
.ic v(VOUT)=0.9
.param pd_start = 1 pd_end = 0 t_pd = 1n
{drive}
Rload VOUT 0 {{0.9/{iload}}}
.control
set wr_singlescale
set wr_vecnames
save v(CLK) v(xdut.DBELOW) v(xdut.DABOVE) v(xdut.REGCLK) v(VOUT) i(Vsupply) i(Vreference) i(Vsense) {codes}
tran 0.2n {STOP}
wrdata {data} v(CLK) v(xdut.DBELOW) v(xdut.DABOVE) v(xdut.REGCLK) v(VOUT) i(Vsupply) i(Vreference) i(Vsense) {codes}
.endc
.end
"""


def replay_deck(root, header, netlist, stdcells, below, above, vout, code, stop, data):
    def pwl(points):
        return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)

    codes = " ".join(f"CODE{index}" for index in range(64))
    tcode = bits(code, 7)
    tcode_sources = "\n".join(
        f"Vtcode{bit} TCODE{bit} 0 {{vdd*{tcode[bit]}}}" for bit in range(7))
    return f"""quiescent controller replay
.include {header}
.include {netlist}
.include {stdcells}
.include {root}/{ROUTED_NETLIST}
Vcontroller VDDC 0 {{vdd}}
Vcoreclk VDDK 0 {{vdd}}
Vother VDDO 0 {{vdd}}
Vclock CLKS 0 PULSE(0 {{vdd}} {CLOCK_DELAY} 100p 100p 4.9n {CLOCK_PERIOD})
Rclock CLKS CLK 50
Vpd PD 0 PWL(0 {{vdd}} 1n {{vdd}} 1.2n 0)
* the macro's CORECLK gate, on a rail of its own so that its load is measured
Xcoreclk CORECLK PD CLK VDDK 0 sg13g2_nor2b_1
Vbelow BELOW 0 PWL({pwl(below)})
Vabove ABOVE 0 PWL({pwl(above)})
Vtm TM 0 PWL(0 {{vdd}} {REPLAY_TM} {{vdd}} {REPLAY_TM + 200e-12} 0)
Vgain1 GAIN1 0 {{vdd}}
Vgain0 GAIN0 0 {{vdd}}
{tcode_sources}
Xcontroller VDDC 0 CORECLK PD BELOW ABOVE GAIN1 GAIN0 TM
+ TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0 BELOW_PIN ABOVE_PIN REGCLK APPR
+ {codes} controller
Cbelowpin BELOW_PIN 0 100f
Cabovepin ABOVE_PIN 0 100f
Vpdb PDB 0 PWL(0 0 1n 0 1.2n {{vdd}})
Xarray VDDO 0 VOUT PDB
+ {codes} power_array
Vout VOUT 0 {vout:.6g}
.control
set wr_singlescale
set wr_vecnames
save i(Vcontroller) i(Vcoreclk)
tran {REPLAY_STEP:.6g} {stop:.6g} 0 {REPLAY_MAX_STEP:.6g}
rusage all
wrdata {data} i(Vcontroller) i(Vcoreclk)
.endc
.end
"""


def replay_clusters(kept):
    """Runs of consecutive replayed cycles, each of which can be replayed on its own."""
    clusters = []
    for index in kept:
        if clusters and index == clusters[-1][-1] + 1:
            clusters[-1].append(index)
        else:
            clusters.append([index])
    return clusters


def replay_controller(root, header, netlist, stdcells, folder, loop, vdd, starts, interval, vout):
    """Replay the first whole drift periods of the loop record into the controller on transistors.

    Each run of consecutive replayed cycles is a replay of its own, which
    starts from the register code that the loop had there, loaded in TM.
    The left-out cycles between them hold the code, so the replays run at
    once, each in its own ngspice. Returns the mean currents of the
    controller and of its clock gate over the replayed periods (ngspice's
    sign, negative), the loop span replayed and the replayed cycles.
    """
    time = loop["time"]
    replay_start, replay_stop = replay_window(starts, interval, REPLAY_PERIODS)
    print(f"quiescent: replaying {replay_start * 1e9:.1f} ns to {replay_stop * 1e9:.1f} ns",
          flush=True)

    # leave out the idle cycles of the long drifts
    count = int(round((replay_stop - replay_start) / CLOCK_PERIOD))
    active = active_cycles(time, [loop["v(xdut.dbelow)"], loop["v(xdut.dabove)"],
                                  loop["v(xdut.regclk)"]], vdd / 2, replay_start, count)
    kept, idle_cycles = compress_cycles(active, REPLAY_MARGIN)
    clusters = replay_clusters(kept)
    print(f"quiescent: replaying {len(kept)} of {count} cycles in {len(clusters)} runs, "
          f"{sum(active)} active, {len(idle_cycles)} idle reference cycles", flush=True)

    # write one replay deck for each run of cycles
    jobs = []
    for number, cluster in enumerate(clusters):
        first = replay_start + cluster[0] * CLOCK_PERIOD
        last = replay_start + (cluster[-1] + 1) * CLOCK_PERIOD
        # Start at the falling edge half a cycle before the first register
        # edge, so that no replayed decision changes on a register edge. The
        # TM load ends on the same edge. A decision that already stands there
        # starts at the TM release, and its onset is counted where the loop
        # made it, in the last cycle of the previous drift period.
        replay_from = first - CLOCK_DELAY
        before = replay_from - 1e-9
        code_on = int(sum(sample(time, loop[node], before) > vdd / 2 for node in code_nodes()))
        code = register_code(code_on,
                             sample(time, loop["v(xdut.dbelow)"], before) > vdd / 2,
                             sample(time, loop["v(xdut.dabove)"], before) > vdd / 2)
        shift = clock_shift(replay_from, REPLAY_TM)
        print(f"quiescent: run {number} replays cycles {cluster[0]} to {cluster[-1]} "
              f"from register code {code}, {shift * 1e9:.0f} ns earlier", flush=True)

        def shifted(node):
            inside = (time > replay_from) & (time < last)
            times = [replay_from - shift] + list(time[inside] - shift)
            values = [numpy.interp(replay_from, time, loop[node])] + list(loop[node][inside])
            points = pwl_from_samples(numpy.array(times), numpy.array(values))
            return [(0.0, 0.0), (points[0][0] - 1e-12, 0.0)] + points

        data = os.path.join(folder, f"replay{number}.txt")
        path = os.path.join(folder, f"replay{number}.sp")
        with open(path, "w") as handle:
            handle.write(replay_deck(root, header, netlist, stdcells, shifted("v(xdut.dbelow)"),
                                     shifted("v(xdut.dabove)"), vout, code,
                                     last - shift + 1e-9, data))
        begins = [first - shift + position * CLOCK_PERIOD for position in range(len(cluster))]
        jobs.append((path, os.path.join(folder, f"replay{number}.log"), data, begins))

    # run the replays side by side, one thread each
    print("quiescent: replay with the routed controller on transistors", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        for result in [pool.submit(run_ngspice, path, log) for path, log, _, _ in jobs]:
            result.result()
    core_charges = []
    clock_charges = []
    for _, _, data, begins in jobs:
        replay = read_table(data, ["time", "i(vcontroller)", "i(vcoreclk)"])
        core_charges += cycle_charges(replay["time"], replay["i(vcontroller)"], begins)
        clock_charges += cycle_charges(replay["time"], replay["i(vcoreclk)"], begins)
    reference = [kept.index(index) for index in idle_cycles]
    core = mean_over_cycles(core_charges, reference, count)
    clock = mean_over_cycles(clock_charges, reference, count)
    return core + clock, clock, replay_start, replay_stop, kept


def check_routed_netlist(root):
    """The routed netlist must come from the present RTL and flow settings."""
    path = os.path.join(root, ROUTED_NETLIST)
    if not os.path.isfile(path):
        raise MeasureError(f"no routed netlist {ROUTED_NETLIST}, run make routed")
    try:
        recorded = recorded_digest(open(path).read())
    except ConvertError as error:
        raise MeasureError(f"{ROUTED_NETLIST}: {error}")
    if recorded != source_digest(root):
        raise MeasureError(f"{ROUTED_NETLIST} is older than its sources, run make routed")


def run_ngspice(deck_path, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                                cwd=os.path.dirname(deck_path))
    text = open(log_path).read()
    if result.returncode != 0 or "Error" in text or "error:" in text.lower():
        raise MeasureError(f"ngspice failed on {deck_path}, see {log_path}")


def main():
    root = os.getcwd()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        iload = float(os.environ["SIGNOFF_ILOAD"])
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    except (KeyError, ValueError) as missing:
        print(f"error: bench environment incomplete: {missing}")
        return 1
    stdcells = os.path.join(kit, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

    try:
        check_routed_netlist(root)

        # run the loop
        print("quiescent: loop run with the d_cosim controller", flush=True)
        loop_data = os.path.join(folder, "loop.txt")
        loop_path = os.path.join(folder, "loop.sp")
        with open(loop_path, "w") as handle:
            handle.write(loop_deck(root, header, netlist, stdcells, vdd, iload, loop_data))
        run_ngspice(loop_path, os.path.join(folder, "loop.log"))
        names = (["time", "v(clk)", "v(xdut.dbelow)", "v(xdut.dabove)", "v(xdut.regclk)", "v(vout)",
                  "i(vsupply)", "i(vreference)", "i(vsense)"] + code_nodes())
        loop = read_table(loop_data, names)
        time = loop["time"]

        # find whole drift periods
        starts, interval = drift_record(loop, vdd)
        start, stop, periods = interval
        print(f"quiescent: averaging the loop from {start * 1e9:.1f} ns to {stop * 1e9:.1f} ns "
              f"over {periods} drift periods", flush=True)

        supply = average(time, loop["i(vsupply)"], start, stop)
        reference = average(time, loop["i(vreference)"], start, stop)
        pin = average(time, loop["i(vsense)"], start, stop)
        vout = average(time, loop["v(vout)"], start, stop)
        rate = clock_rate(time, loop["v(xdut.regclk)"], vdd, start, stop, TM_RELEASE)

        controller, coreclk, replay_start, replay_stop, kept = replay_controller(
            root, header, netlist, stdcells, folder, loop, vdd, starts, interval, vout)
    except MeasureError as error:
        print(f"error: {error}")
        return 1

    total = quiescent_current(supply, reference, pin, controller)
    print(f"iq_ua = {total * 1e6:.4g}")
    print(f"iq_analog_ua = {(total + controller) * 1e6:.4g}")
    print(f"iq_controller_ua = {-controller * 1e6:.4g}")
    print(f"iq_coreclk_ua = {-coreclk * 1e6:.4g}")
    print(f"vout_mean_mv = {vout * 1e3:.4g}")
    print(f"clock_rate_per_us = {rate:.4g}")
    print(f"drift_periods = {periods}")
    print(f"replay_ns = {(replay_stop - replay_start) * 1e9:.4g}")
    print(f"replayed_cycles = {len(kept)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
