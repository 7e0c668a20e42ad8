#!/usr/bin/env python3
"""Load step of the macro on transistors and in the real-number model.

The transistor load step runs from benches/load_step.sp. For the 0.5 to 2 mA
step the window block (its edges, and its lag on a ramp) and one unit of the
power array also run alone at the same corner, beside it. Their figures set
the parameters of the model in model/, which then runs the same sequence in
Icarus.
"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys

import numpy

from loop_start import start_code

# sequence of the transistor deck, passed to both
# The step comes 80 ns after TM ends. By then the loop rests inside the window
# on the code near the low load, and the model's VOUT stands within 0.2 mV of
# the transistors' at every corner; later, the two drifts part by up to 1.3 mV
# (fast_hot at 400 ns), as the drift is the small difference of the units'
# current and the load.
T_STEP_NS = 100.0
STEP_EDGE_NS = 1.0
T_TM_NS = 20.0
START_VOLTAGE = 0.9
AFTER_STEP_NS = 400.0
LONG_AFTER_STEP_NS = 2000.0
LONG_STEP_FROM = 3e-3
# t_step_ns places the step exactly, for the undershoot phase record. Without
# it the 0.5 to 2 mA step lands on the matched phase below.
DEFAULTS = {"gain": 4, "ilow": 0.5e-3, "ihigh": 2e-3, "window_mv": 20.0, "t_step_ns": None}

# matched phase of the step
# The undershoot hinges on the clock edge of the first decision after the step,
# so over one clock period it is a sawtooth: it shrinks as the step lands later
# and jumps by about one period's drop where the first decision moves to the
# next edge. Near a jump, a sub-millivolt difference between the model's sensed
# VOUT and the transistors' moves that decision by one edge and the figure by
# some 15 mV. The model is swept over one period from T_STEP_NS, and the step
# lands at the middle of the longest stretch without a jump, a few ns from
# either edge, where both meet the step on the same decisions.
PHASE_SPAN_NS = 10.0
PHASE_SPACING_NS = 1.0
PHASE_JUMP_V = 1e-3

# the load-step deck's error line where VOUT never turned from its minimum
UNTURNED = "had not turned"

# window block run and loop
CLOCK_PERIOD_NS = 10.0
RAMP_RATE = 0.1e6
SUPPLY_RESISTANCE = 0.5
CAPACITANCE = 1e-9
SHUNT = 1e6
PREBAND_V = 0.035
FIT_LEVELS_V = (0.89, 0.90)

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SWEEP = re.compile(r"^sweep\s+(\S+)\s+mV:\s+(\S+)\s+A\s+(\S+)\s+A\s*$")
SAMPLE = re.compile(r"^sample\s+(\S+)\s+s:\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+V\s*$")
LAG_SETTLED = 15e-9
LAG_RANGE = 15e-3


class MeasureError(Exception):
    pass


# reading logs

def read_figures(text, names):
    """Figures printed as "name = number", each of names exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{name} is not a number: {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no figure {', '.join(missing)}")
    return found


def read_sweep(text):
    """Pin currents of the array against VOUT, with unit 0 off and on."""
    levels, off, on = [], [], []
    for line in text.splitlines():
        if not line.startswith("sweep"):
            continue
        match = SWEEP.match(line.strip())
        if not match:
            raise MeasureError(f"unreadable sweep line: {line.strip()}")
        try:
            level, current_off, current_on = (float(field) for field in match.groups())
        except ValueError:
            raise MeasureError(f"unreadable sweep line: {line.strip()}")
        levels.append(level / 1000)
        off.append(current_off)
        on.append(current_on)
    return numpy.array(levels), numpy.array(off), numpy.array(on)


def read_samples(text):
    """Preamp outputs, VOUT and the lower tap at each sampling instant."""
    samples = []
    for line in text.splitlines():
        if not line.startswith("sample"):
            continue
        match = SAMPLE.match(line.strip())
        if not match:
            raise MeasureError(f"unreadable sample line: {line.strip()}")
        try:
            sample = tuple(float(field) for field in match.groups())
        except ValueError:
            raise MeasureError(f"unreadable sample line: {line.strip()}")
        if min(sample) <= 0:
            raise MeasureError(f"a measure failed at a sample: {line.strip()}")
        samples.append(sample)
    return samples


def read_record(path):
    """Time in s and VOUT in V from the model's record."""
    if not os.path.isfile(path):
        raise MeasureError(f"no model record {path}")
    time, vout = [], []
    with open(path) as handle:
        header = handle.readline().split()
        if header[:2] != ["time_ns", "vout"]:
            raise MeasureError(f"{path}: header {' '.join(header)} is not the model's")
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                time.append(float(fields[0]) * 1e-9)
                vout.append(float(fields[1]))
            except (ValueError, IndexError):
                raise MeasureError(f"{path}:{number}: unreadable line {line.strip()}")
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    time = numpy.array(time)
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not run forwards")
    return time, numpy.array(vout)


# model parameters from the block runs

def relay_edges(figures, vref, window_mv, lag_mv=0.0):
    """Window relay crossings in V from the window bench figures.

    The bench takes each crossing midway between the sample that flipped a
    decision and the one before it, so the ramp's step is already out of it.
    The relay adds the input lag itself, so the lag's shift on the bench's
    ramp (lag_mv) comes off each crossing against the direction of its ramp.
    """
    low = 0.9 * vref - window_mv / 2000
    high = 0.9 * vref + window_mv / 2000
    back = lag_mv / 1000
    return {
        "LOW_UP": low + figures["edge_low_up_mv"] / 1000 - back,
        "LOW_DOWN": low + figures["edge_low_down_mv"] / 1000 + back,
        "HIGH_UP": high + figures["edge_high_up_mv"] / 1000 - back,
        "HIGH_DOWN": high + figures["edge_high_down_mv"] / 1000 + back,
    }


def fit_conductance(levels, current_off, current_on, vdd, fit_levels=FIT_LEVELS_V):
    """Unit conductance in S, a fit through the origin of I against VDD - VOUT.

    The unit current is the difference of the two sweeps of the pin current,
    taken at the fit levels of VOUT. The unit's current flows out of the
    array into the VOUT source, so ngspice gives it positive.
    """
    current = current_on - current_off
    chosen = []
    for level in fit_levels:
        near = numpy.nonzero(numpy.abs(levels - level) < 1e-4)[0]
        if len(near) != 1:
            raise MeasureError(f"no sweep point at {level * 1000:.0f} mV")
        chosen.append(near[0])
    drop = vdd - levels[chosen]
    current = current[chosen]
    if numpy.any(drop <= 0):
        raise MeasureError("VOUT lies above VDD in the sweep")
    if numpy.any(current <= 0):
        raise MeasureError("the unit current is not positive at every fit level")
    return float(numpy.sum(current * drop) / numpy.sum(drop * drop))


def lag_of(shift, rate, elapsed):
    """Time constant of a first-order lag behind a ramp that began elapsed ago.

    Behind a ramp of rate V/s the lagging signal trails by
    -rate * tau * (1 - exp(-elapsed / tau)), which grows with tau towards
    -rate * elapsed, so tau is found by bisection.
    """
    target = shift / -rate
    if not 0 < target < elapsed:
        raise MeasureError(f"a lag of {shift * 1000:.3g} mV cannot follow a ramp of "
                           f"{rate * 1e-6:.3g} mV/ns after {elapsed * 1e9:.3g} ns")
    low, high = 0.0, 1e-6
    for _ in range(100):
        middle = (low + high) / 2
        if middle * (1 - math.exp(-elapsed / middle)) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def preamp_lag(samples, ramp_start, rate):
    """Lag of the lower comparator's input behind VOUT, in s.

    The preamp output at the first and last samples before the ramp gives
    its gain and offset against VOUT less the lower tap. On the ramp, that
    line turns each sampled output back into the input that the comparator
    saw, and its distance from VOUT less the tap before the ramp is the lag.
    Only samples at least LAG_SETTLED into the ramp and within LAG_RANGE of
    the tap count, where the preamp is linear and the lag has formed. The
    tap's own dip on the ramp is part of the lag.
    """
    static = [sample for sample in samples if sample[0] < ramp_start]
    if len(static) < 2:
        raise MeasureError("fewer than two samples before the ramp")
    first, last = static[0], static[-1]
    spread = (first[3] - first[4]) - (last[3] - last[4])
    if abs(spread) < 2e-3:
        raise MeasureError("the two levels before the ramp lie too close for a gain")
    gain = ((first[1] - first[2]) - (last[1] - last[2])) / spread
    offset = (last[1] - last[2]) - gain * (last[3] - last[4])
    tap = last[4]
    lags = []
    for instant, out_p, out_n, level, _ in samples:
        elapsed = instant - ramp_start
        if elapsed < LAG_SETTLED or abs(level - tap) > LAG_RANGE:
            continue
        sensed = (out_p - out_n - offset) / gain
        lags.append(lag_of(sensed - (level - tap), rate, elapsed))
    if not lags:
        raise MeasureError("no sample on the ramp lies within the preamp's range")
    return sum(lags) / len(lags)


def array_delays(figures):
    """Clock phase, controller view and driver delays in ns from the array run.

    Each stage is the mean of its delays on a rising and a falling CODE.
    """
    names = ["coreclk_on", "coreclk_off", "cmpclk", "code_on", "code_off", "unit_on", "unit_off"]
    for name in names + ["clock_on", "clock_off", "clock_fall"]:
        if figures[name + "_s"] <= 0:
            raise MeasureError(f"{name} was not measured")
    stages = {
        "CORECLK_DELAY_NS": [("coreclk_on", "clock_on"), ("coreclk_off", "clock_off")],
        "CMPCLK_DELAY_NS": [("cmpclk", "clock_fall")],
        "CONTROLLER_DELAY_NS": [("code_on", "coreclk_on"), ("code_off", "coreclk_off")],
        "DRIVER_DELAY_NS": [("unit_on", "code_on"), ("unit_off", "code_off")],
    }
    delays = {}
    for name, pairs in stages.items():
        values = [figures[late + "_s"] - figures[early + "_s"] for late, early in pairs]
        for value in values:
            if not 0 < value < 2e-9:
                raise MeasureError(f"{name} of {value * 1e9:.3g} ns lies outside 0 to 2 ns")
        delays[name] = sum(values) / len(values)
    return {name: value * 1e9 for name, value in delays.items()}


# waveform measures

def undershoot(time, vout, t_step, t_stop, require_turn=True):
    """Pre-step level minus the minimum after the step, and the pre-step level, in V.

    The loop must have settled in the 35 mV band over the 100 ns before the
    step, and VOUT must have turned from its minimum before the last 100 ns
    unless require_turn is false.
    """
    if t_step - 100e-9 < time[0] or t_stop > time[-1] + 1e-12:
        raise MeasureError(f"the record {time[0]} to {time[-1]} s misses the step or the stop")
    before = (time >= t_step - 100e-9) & (time <= t_step)
    after = (time >= t_step) & (time <= t_stop)
    tail = (time >= t_stop - 100e-9) & (time <= t_stop)
    if not numpy.any(before) or not numpy.any(after) or not numpy.any(tail):
        raise MeasureError("no samples before the step, after it or in the last 100 ns")
    if numpy.max(vout[before]) > 0.9 + PREBAND_V or numpy.min(vout[before]) < 0.9 - PREBAND_V:
        raise MeasureError("VOUT left the 35 mV band in the 100 ns before the step")
    level = float(numpy.interp(t_step, time, vout))
    low = float(numpy.min(vout[after]))
    if require_turn and numpy.min(vout[tail]) < low + 0.1e-3:
        raise MeasureError("VOUT was still at its minimum in the last 100 ns")
    return level - low, level


def matched_step(steps, drops, jump=PHASE_JUMP_V):
    """Step instant at the middle of the longest stretch of a phase sweep without a jump.

    steps are evenly spaced instants and drops the model's undershoot at each.
    Between neighbours inside one stretch the undershoot changes by about the
    same amount, the drop of VOUT over one spacing; a jump is a change that
    differs from the median change by more than jump. Of stretches of equal
    length the earlier counts.
    """
    steps = [float(step) for step in steps]
    drops = [float(drop) for drop in drops]
    if len(steps) != len(drops) or len(steps) < 3:
        raise MeasureError(f"a phase sweep of {len(steps)} steps and {len(drops)} figures")
    if not all(math.isfinite(value) for value in steps + drops):
        raise MeasureError("the phase sweep holds a figure that is not a number")
    spacings = numpy.diff(steps)
    if numpy.any(spacings <= 0) or numpy.ptp(spacings) > 1e-6 * max(abs(spacings[0]), 1e-12):
        raise MeasureError("the phase sweep's steps are not evenly spaced and rising")
    changes = numpy.diff(drops)
    usual = float(numpy.median(changes))
    start, best = 0, (0, 0)
    for index, change in enumerate(changes, start=1):
        if abs(change - usual) > jump:
            start = index
        if index - start > best[1] - best[0]:
            best = (start, index)
    return steps[(best[0] + best[1]) // 2]


def error_pct(model, transistors):
    """Distance of the model's figure from the transistors' in percent of the latter."""
    if not transistors > 0:
        raise MeasureError(f"the transistor figure {transistors} is not positive")
    if not model > 0:
        raise MeasureError(f"the model figure {model} is not positive")
    return 100 * abs(model - transistors) / transistors


# decks

def header_params(header):
    with open(header) as handle:
        return [line.strip() for line in handle if line.lower().startswith(".param")]


def localize(text, root, header, netlist, stdcells, params):
    """A bench deck made to run alone at the corner of the header.

    The header and the block netlist come after the title, the kit's cells
    and the controller view are read from their files, and the parameter
    lines go in front of the .control block, so that they override the
    deck's own defaults, as signoff does for a deck.
    """
    lines = text.splitlines()
    cosim = os.path.join(root, "cosim", "controller_cosim.spice")
    body = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        stripped = line.strip()
        if stripped == ".include sg13g2_stdcell.spice":
            body.append(f".include {stdcells}")
        elif stripped == ".include $ROOT/cosim/controller_cosim.spice":
            with open(cosim) as handle:
                body.append(handle.read().replace("$ROOT", root))
        elif stripped.lower() == ".control":
            body += params + [line]
        else:
            body.append(line.replace("$ROOT", root))
    if ".control" not in [line.strip().lower() for line in lines]:
        raise MeasureError("the deck has no .control block")
    return "\n".join(body) + "\n"


def run_ngspice(deck_path, log_path, tolerated=()):
    """Run a deck; a crash or an error line fails, save those holding a tolerated text."""
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                                cwd=os.path.dirname(deck_path))
    with open(log_path) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if re.match(r"^error", line, re.I)
              and not any(part in line for part in tolerated)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {deck_path}, see {log_path}")
    return text


def simulate(bench, root, folder, header, netlist, stdcells, params, tolerated=()):
    with open(os.path.join(root, "benches", bench + ".sp")) as handle:
        text = handle.read()
    deck = os.path.join(folder, bench + ".sp")
    with open(deck, "w") as handle:
        handle.write(localize(text, root, header, netlist, stdcells, params))
    print(f"load_step: {bench} run started", flush=True)
    log = run_ngspice(deck, os.path.join(folder, bench + ".log"), tolerated)
    print(f"load_step: {bench} run done", flush=True)
    return log


def run_model(root, folder, kit, parameters, record):
    """Compile the loop model with its parameters and run it in Icarus."""
    cells = os.path.join(kit, "libs.ref", "sg13g2_stdcell", "verilog")
    sources = [os.path.join(root, "model", name) for name in
               ("window_relay.sv", "triode_plant.sv", "regulator_model.sv")]
    sources += [os.path.join(root, "rtl", "controller.sv"), os.path.join(cells, "sg13g2_udp.v"),
                os.path.join(cells, "sg13g2_stdcell.v")]
    folder = os.path.abspath(folder)
    record = os.path.abspath(record)
    binary = os.path.join(folder, "model.vvp")
    command = ["iverilog", "-g2012", "-s", "regulator_model", "-o", binary]
    for name, value in parameters.items():
        command += ["-P", f"regulator_model.{name}={value!r}"]
    result = subprocess.run(command + sources, capture_output=True, text=True)
    messages = [line for line in (result.stdout + result.stderr).splitlines()
                if "sorry: ifnone with an edge-sensitive path" not in line]
    if result.returncode != 0 or not os.path.isfile(binary):
        raise MeasureError("the model does not compile: " + " ".join(messages[-3:]))
    result = subprocess.run(["vvp", "-n", binary, f"+record={record}"], capture_output=True,
                            text=True, cwd=folder)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "model: done" not in result.stdout or "error" in result.stdout:
        raise MeasureError("the model run failed, see model.log")


def setting(name):
    value = os.environ.get("SIGNOFF_" + name.upper())
    return DEFAULTS[name] if value is None else float(value)


def unturned(text):
    """Whether the load-step deck printed that VOUT had not turned from its minimum."""
    return any(re.match(r"^error", line, re.I) and UNTURNED in line for line in text.splitlines())


def unit_conductance(array_log):
    """The array unit bench's figures, and the unit conductance in S fitted from its sweeps."""
    array = read_figures(array_log, ["supply_v", "clock_on_s", "clock_off_s", "clock_fall_s",
                                     "coreclk_on_s", "coreclk_off_s", "cmpclk_s", "code_on_s",
                                     "code_off_s", "unit_on_s", "unit_off_s"])
    levels, current_off, current_on = read_sweep(array_log)
    return array, fit_conductance(levels, current_off, current_on, array["supply_v"])


def model_drop(root, folder, kit, parameters, step, after):
    """The model's undershoot and pre-step level in V with the step at step ns."""
    parameters = dict(parameters, STEP_AT_NS=step, STOP_NS=step + after)
    record = os.path.join(folder, "model.txt")
    run_model(root, folder, kit, parameters, record)
    time, vout = read_record(record)
    return undershoot(time, vout, step * 1e-9, (step + after) * 1e-9)


def main():
    root = os.getcwd()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
        gain, ilow, ihigh, window_mv, t_step = (setting(name) for name in
                                                ("gain", "ilow", "ihigh", "window_mv", "t_step_ns"))
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    except (KeyError, ValueError) as missing:
        print(f"error: bench environment incomplete: {missing}")
        return 1
    stdcells = os.path.join(kit, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    corner = header_params(header)
    after = LONG_AFTER_STEP_NS if ihigh > LONG_STEP_FROM else AFTER_STEP_NS
    # Start near the code that carries the low load, so that the path to the
    # step does not hang on single marginal decisions of a large first excursion.
    code = start_code(vdd, ilow)

    def loop_params(step):
        return corner + [f".param gain = {gain:g} window_mv = {window_mv:g} ilow = {ilow!r} "
                         f"ihigh = {ihigh!r}",
                         f".param t_step = {step!r}n tcode_start = {code} t_tm = {T_TM_NS}n "
                         f"pd_start = 0"]

    # The block runs and the model serve the 0.5 to 2 mA step of model_agreement
    # alone, so a larger step runs only the transistors.
    with_model = ihigh <= LONG_STEP_FROM
    try:
        if not with_model:
            # A loop that never came back still has its settled error, the
            # figure of step_band; the undershoot then stays unprinted.
            # The unit conductance is printed here too, so that a fault in the
            # unit that this step catches shows the model's figure that it moved.
            step = T_STEP_NS if t_step is None else t_step
            with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
                array_run = pool.submit(simulate, "array_unit", root, folder, header, netlist,
                                        stdcells, corner)
                loop_log = simulate("load_step", root, folder, header, netlist, stdcells,
                                    loop_params(step),
                                    tolerated=(UNTURNED,) if after > 1500 else ())
                array_log = array_run.result()
            print(f"model_unit_conductance_us = {unit_conductance(array_log)[1] * 1e6:.5g}", flush=True)
            names = ["settled_error_mv"] if after > 1500 else ["undershoot_mv", "prestep_mv"]
            if after > 1500 and not unturned(loop_log):
                names = ["undershoot_mv", "prestep_mv"] + names
            transistors = read_figures(loop_log, names)
            for name in names:
                print(f"{name} = {transistors[name]:.6g}")
            return 0

        # block runs, two at a time
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            window_run = pool.submit(simulate, "window", root, folder, header, netlist, stdcells,
                                     corner + [f".param window_mv = {window_mv:g}",
                                               f".param ramp_rate = {RAMP_RATE:g}"])
            dynamics_log = simulate("window_dynamics", root, folder, header, netlist, stdcells,
                                    corner + [f".param window_mv = {window_mv:g}"])
            array_log = simulate("array_unit", root, folder, header, netlist, stdcells, corner)
            window_log = window_run.result()

        # unit conductance from the array unit bench
        # It is printed first, so a run whose loop fails still shows the
        # figure that the model reads from the block.
        array, conductance = unit_conductance(array_log)
        print(f"model_unit_conductance_us = {conductance * 1e6:.5g}", flush=True)

        # model parameters
        window = read_figures(window_log, ["edge_low_up_mv", "edge_low_down_mv", "edge_high_up_mv",
                                           "edge_high_down_mv", "decision_ns"])
        ramp = read_figures(dynamics_log, ["ramp_start_s", "ramp_rate_v_per_s"])
        lag = preamp_lag(read_samples(dynamics_log), ramp["ramp_start_s"], ramp["ramp_rate_v_per_s"])
        edges = relay_edges(window, vref, window_mv, RAMP_RATE * lag * 1e3)
        delays = array_delays(array)
        parameters = dict(edges, DECISION_NS=window["decision_ns"], INPUT_LAG_NS=lag * 1e9,
                          UNIT_CONDUCTANCE=conductance, **delays)
        parameters.update(VDD=vdd, LOAD_LOW=ilow, LOAD_HIGH=ihigh, STEP_EDGE_NS=STEP_EDGE_NS,
                          START_VOLTAGE=START_VOLTAGE, GAIN=int(gain), TCODE_START=code,
                          PD_END_NS=-1.0, TM_END_NS=T_TM_NS, SUPPLY_RESISTANCE=SUPPLY_RESISTANCE,
                          CAPACITANCE=CAPACITANCE, SHUNT=SHUNT)

        # step instant: as given, or the matched phase from the model's sweep
        if t_step is None:
            sweep = os.path.join(folder, "phase")
            os.makedirs(sweep, exist_ok=True)
            print("load_step: model phase sweep in Icarus", flush=True)
            count = int(round(PHASE_SPAN_NS / PHASE_SPACING_NS)) + 1
            steps = [T_STEP_NS + index * PHASE_SPACING_NS for index in range(count)]
            drops = [model_drop(root, sweep, kit, parameters, step, after)[0] for step in steps]
            for step, drop in zip(steps, drops):
                print(f"phase {step:g} ns: {drop * 1000:.4g} mV")
            step = matched_step(steps, drops)
        else:
            step = t_step
        print(f"step_ns = {step:g}", flush=True)

        # transistors, then the model at the same instant
        loop_log = simulate("load_step", root, folder, header, netlist, stdcells, loop_params(step))
        names = ["undershoot_mv", "prestep_mv"]
        transistors = read_figures(loop_log, names)
        print("load_step: model run in Icarus", flush=True)
        drop, level = model_drop(root, folder, kit, parameters, step, after)
        model_error = error_pct(drop * 1000, transistors["undershoot_mv"])
    except MeasureError as error:
        print(f"error: {error}")
        return 1

    latency = (CLOCK_PERIOD_NS / 2 + parameters["CORECLK_DELAY_NS"] - parameters["CMPCLK_DELAY_NS"]
               + parameters["CONTROLLER_DELAY_NS"] + parameters["DRIVER_DELAY_NS"])
    boost = (parameters["DECISION_NS"] + parameters["CONTROLLER_DELAY_NS"]
             + parameters["DRIVER_DELAY_NS"])
    for name in names:
        print(f"{name} = {transistors[name]:.6g}")
    print(f"start_code = {code}")
    print(f"model_undershoot_mv = {drop * 1000:.6g}")
    print(f"model_prestep_mv = {level * 1000:.6g}")
    print(f"model_error_pct = {model_error:.4g}")
    print(f"model_low_down_mv = {edges['LOW_DOWN'] * 1000:.6g}")
    print(f"model_low_up_mv = {edges['LOW_UP'] * 1000:.6g}")
    print(f"model_high_up_mv = {edges['HIGH_UP'] * 1000:.6g}")
    print(f"model_high_down_mv = {edges['HIGH_DOWN'] * 1000:.6g}")
    print(f"model_hysteresis_low_mv = {(edges['LOW_UP'] - edges['LOW_DOWN']) * 1000:.4g}")
    print(f"model_hysteresis_high_mv = {(edges['HIGH_UP'] - edges['HIGH_DOWN']) * 1000:.4g}")
    print(f"model_decision_ns = {parameters['DECISION_NS']:.4g}")
    print(f"model_input_lag_ns = {parameters['INPUT_LAG_NS']:.4g}")
    print(f"model_cmpclk_delay_ns = {parameters['CMPCLK_DELAY_NS']:.4g}")
    print(f"model_coreclk_delay_ns = {parameters['CORECLK_DELAY_NS']:.4g}")
    print(f"model_controller_delay_ns = {parameters['CONTROLLER_DELAY_NS']:.4g}")
    print(f"model_driver_delay_ns = {parameters['DRIVER_DELAY_NS']:.4g}")
    print(f"model_latency_ns = {latency:.4g}")
    print(f"model_boost_latency_ns = {boost:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
