#!/usr/bin/env python3
"""Records of the loop model too long for CI."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import load_step  # noqa: E402

PERIOD_NS = 10.0
SETTLED_NS = 1000.0
RUN_NS = 3000.0
CYCLE_RUN_NS = 6000.0
CYCLE_SETTLED_NS = 4000.0
WINDOWS_MV = (10, 15, 20, 25, 30, 40)
RIPPLE_CONDITIONS = ((4e-3, 1.1), (1e-3, 1.2))
GAINS = (1, 4)
TAP_LAG_NS = 40.0
CAPACITANCES = (0.05e-9, 0.1e-9, 0.2e-9, 0.5e-9, 1e-9, 2e-9, 5e-9, 10e-9)

# undershoot against the drift phase
PHASE_CORNERS = ("tt", "fast_hot", "slow_cold", "slow_hot")
# The phase record sweeps from the step instant of its parameter runs
# (undershoot-parameters, t_step_ns = 400), not from the rows' matched phase.
RECORD_STEP_NS = 400.0
PHASES_PER_CYCLE = 4
DRIFT_CYCLES = 600
DRIFT_TAIL_CYCLES = 300
DRIFT_REPEAT_V = 0.5e-3
STEP_LOW = 0.5e-3
STEP_HIGH = 2e-3
STEP_GAIN = 4


def read_parameters(path):
    """Model parameters by supply, from the table that make model-parameters writes."""
    table = {}
    with open(path) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            table.setdefault(float(row["vdd"]), {})[row["figure"]] = float(row["value"])
    if not table:
        raise load_step.MeasureError(f"{path} holds no parameters")
    return table


def collect_parameters(folder, path, supplies_needed=()):
    """Model figures of the first load step run at each supply under folder."""
    rows = []
    supplies = set()
    for run in sorted(os.listdir(folder)):
        log = os.path.join(folder, run, "command.log")
        header = os.path.join(folder, run, "header.spice")
        if not os.path.isfile(log) or not os.path.isfile(header):
            continue
        with open(header) as handle:
            supply = [line.split("=")[1] for line in handle if line.startswith(".param vdd=")]
        if len(supply) != 1:
            raise load_step.MeasureError(f"{header}: no single supply")
        with open(log) as handle:
            text = handle.read()
        names = sorted(set(re.findall(r"^(model_\w+) = ", text, re.M)))
        if not names or float(supply[0]) in supplies:
            continue
        supplies.add(float(supply[0]))
        figures = load_step.read_figures(text, names + ["undershoot_mv"])
        for name in names + ["undershoot_mv"]:
            rows.append((float(supply[0]), name, figures[name]))
    if not rows:
        raise load_step.MeasureError(f"no load step run with model figures under {folder}")
    missing = [supply for supply in supplies_needed if supply not in supplies]
    if missing:
        raise load_step.MeasureError(f"no model figures at {missing} V under {folder}")
    write_table(path, ["vdd", "figure", "value"], rows,
                f"make model-parameters, the load step bench at tt and 1.2 and 1.1 V, runs in {folder}")


def model_parameters(figures, vdd, window_mv):
    """Model parameters at a window width, from the figures of a 20 mV run.

    Each crossing keeps its offset from the nominal edge of the 20 mV window.
    """
    shift = (window_mv - 20) / 2000
    return {
        "VDD": vdd,
        "LOW_DOWN": figures["model_low_down_mv"] / 1000 - shift,
        "LOW_UP": figures["model_low_up_mv"] / 1000 - shift,
        "HIGH_UP": figures["model_high_up_mv"] / 1000 + shift,
        "HIGH_DOWN": figures["model_high_down_mv"] / 1000 + shift,
        "DECISION_NS": figures["model_decision_ns"],
        "INPUT_LAG_NS": figures["model_input_lag_ns"],
        "UNIT_CONDUCTANCE": figures["model_unit_conductance_us"] * 1e-6,
        "CMPCLK_DELAY_NS": figures["model_cmpclk_delay_ns"],
        "CORECLK_DELAY_NS": figures["model_coreclk_delay_ns"],
        "CONTROLLER_DELAY_NS": figures["model_controller_delay_ns"],
        "DRIVER_DELAY_NS": figures["model_driver_delay_ns"],
    }


def settled_code(load, vdd, conductance):
    """Units that carry the load at 0.9 V, for the start in TM."""
    return int(min(max(round(load / (conductance * (vdd - 0.9))), 1), 64))


def run(folder, name, parameters):
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    record = os.path.join(path, "model.txt")
    load_step.run_model(os.getcwd(), path, os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2",
                        parameters, record)
    return read_full_record(record)


def read_full_record(path):
    data = numpy.genfromtxt(path, skip_header=1, usecols=(0, 1, 2, 3, 4))
    if data.ndim != 2 or numpy.isnan(data[:, :2]).any():
        raise load_step.MeasureError(f"{path}: unreadable record")
    return data


def ripple(data, start_ns):
    """Peak-to-peak VOUT and mean VOUT in V after start_ns."""
    late = data[:, 0] >= start_ns
    if not numpy.any(late):
        raise load_step.MeasureError("no samples in the settled part")
    vout = data[late, 1]
    return float(vout.max() - vout.min()), float(vout.mean())


def decisions(data, period_ns, start_ns):
    """Decision at each clock period after start_ns: +1 below, -1 above, 0 inside."""
    instants = numpy.arange(start_ns, data[-1, 0], period_ns)
    index = numpy.searchsorted(data[:, 0], instants)
    index = index[index < len(data)]
    return (data[index, 3] - data[index, 4]).astype(int)


def limit_cycle_mode(pattern):
    """Mode of a periodic decision pattern: half its period in clock cycles.

    The period is the shortest shift under which the pattern repeats, and an
    odd period gives a half mode. A pattern that does not repeat within half
    its length gives 0.
    """
    pattern = numpy.asarray(pattern)
    count = len(pattern)
    for period in range(2, count // 2 + 1):
        if numpy.array_equal(pattern[period:], pattern[:-period]):
            return period / 2
    return 0


def describing_function_range(mode, delay_ratio):
    """Range of tau/T in which mode n meets the phase condition.

    The relay's describing function at omega_s/2n leads by 180/2n degrees
    less phi (0 < phi < 180/n), the integrator lags 90 degrees, the loop
    delay D lags omega D, and the plant lags atan(omega tau). The reference
    paper (Section III) takes D as one whole cycle; here D is the loop's own
    latency, delay_ratio = D/T.
    """
    upper = 90 + (90 - 180 * delay_ratio) / mode
    lower = upper - 180 / mode
    upper = min(upper, 89.999)
    lower = max(lower, 0.0)
    if upper <= lower:
        return None
    scale = mode / math.pi
    return scale * math.tan(math.radians(lower)), scale * math.tan(math.radians(upper))


def limit_cycles(table, folder, out):
    figures = table[1.2]
    latency = figures["model_latency_ns"] / PERIOD_NS
    rows = []
    for gain in GAINS:
        for capacitance in CAPACITANCES:
            parameters = model_parameters(figures, 1.2, 20)
            for name in ("LOW_DOWN", "LOW_UP", "HIGH_UP", "HIGH_DOWN"):
                parameters[name] = 0.9
            load = 1e-3
            code = settled_code(load, 1.2, parameters["UNIT_CONDUCTANCE"])
            conductance = code * parameters["UNIT_CONDUCTANCE"]
            tau = capacitance / conductance * 1e9
            parameters.update(LOAD_LOW=load, LOAD_HIGH=load, CAPACITANCE=capacitance, GAIN=gain,
                              TCODE_START=code, STOP_NS=CYCLE_RUN_NS, SAMPLE_NS=0.5)
            print(f"records: limit cycle, gain {gain}, {capacitance * 1e9:g} nF", flush=True)
            data = run(folder, f"cycle_g{gain}_c{capacitance * 1e12:g}p", parameters)
            mode = limit_cycle_mode(decisions(data, PERIOD_NS, CYCLE_RUN_NS - CYCLE_SETTLED_NS + 2.0))
            swing, _ = ripple(data, CYCLE_RUN_NS - CYCLE_SETTLED_NS)
            rows.append((gain, capacitance * 1e9, tau / PERIOD_NS, mode, swing * 1000))
    predicted = []
    for mode in range(1, 41):
        for name, ratio in (("model", latency), ("paper", 1.0)):
            bounds = describing_function_range(mode, ratio)
            if bounds:
                predicted.append((name, mode, bounds[0], bounds[1]))
    write_table(os.path.join(out, "limit_cycles.csv"),
                ["gain", "capacitance_nf", "tau_over_t", "mode", "ripple_mv"], rows,
                "model runs, window closed at 0.9 V, 1 mA, tt parameters, last 4 us of 6 us")
    write_table(os.path.join(out, "limit_cycles_df.csv"), ["delay", "mode", "tau_over_t_min", "tau_over_t_max"],
                predicted, f"describing-function range, loop delay {latency:.3f} T (model) and 1 T (paper)")
    plot_limit_cycles(rows, predicted, os.path.join(out, "limit_cycles.png"))


def ripple_record(table, folder, out):
    rows = []
    for load, vdd in RIPPLE_CONDITIONS:
        if vdd not in table:
            raise load_step.MeasureError(f"no parameters at {vdd} V")
        for gain in GAINS:
            for window in WINDOWS_MV:
                parameters = model_parameters(table[vdd], vdd, window)
                code = settled_code(load, vdd, parameters["UNIT_CONDUCTANCE"])
                parameters.update(LOAD_LOW=load, LOAD_HIGH=load, GAIN=gain, TCODE_START=code,
                                  STOP_NS=RUN_NS, SAMPLE_NS=0.5)
                print(f"records: ripple, {load * 1e3:g} mA, {vdd} V, gain {gain}, {window} mV", flush=True)
                data = run(folder, f"ripple_{load * 1e3:g}ma_{vdd}v_g{gain}_w{window}", parameters)
                swing, mean = ripple(data, RUN_NS - SETTLED_NS)
                rows.append((load * 1e3, vdd, gain, window, swing * 1000, mean * 1000))
    write_table(os.path.join(out, "ripple.csv"),
                ["load_ma", "vdd_v", "gain", "window_mv", "ripple_mv", "mean_mv"], rows,
                "model runs, last 1 us of 3 us, tt parameters")
    plot_ripple(rows, os.path.join(out, "ripple.png"))


# undershoot against the drift phase

def collect_corner_parameters(folders, path, source):
    """Model and transistor figures of the 0.5 to 2 mA load step at each corner.

    folders maps each corner to the load step folder of its run, and the
    first run there that printed model figures counts.
    """
    rows = []
    for corner, folder in folders.items():
        if not os.path.isdir(folder):
            raise load_step.MeasureError(f"no load step runs at {corner} in {folder}")
        found = False
        for run in sorted(os.listdir(folder)):
            log = os.path.join(folder, run, "command.log")
            header = os.path.join(folder, run, "header.spice")
            if not os.path.isfile(log) or not os.path.isfile(header):
                continue
            with open(header) as handle:
                supply = [line.split("=")[1] for line in handle if line.startswith(".param vdd=")]
            if len(supply) != 1:
                raise load_step.MeasureError(f"{header}: no single supply")
            with open(log) as handle:
                text = handle.read()
            names = sorted(set(re.findall(r"^(model_\w+) = ", text, re.M)))
            if not names:
                continue
            names += ["undershoot_mv", "prestep_mv", "start_code"]
            figures = load_step.read_figures(text, names)
            for name in names:
                rows.append((corner, float(supply[0]), name, figures[name]))
            found = True
            break
        if not found:
            raise load_step.MeasureError(f"no load step run with model figures at {corner} in {folder}")
    write_table(path, ["corner", "vdd", "figure", "value"], rows, source)


def read_corner_parameters(path, corners=PHASE_CORNERS):
    """Figures and supply of each corner, from the table of collect_corner_parameters."""
    table = {}
    with open(path) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            try:
                figures = table.setdefault(row["corner"], {"vdd": float(row["vdd"])})
                figures[row["figure"]] = float(row["value"])
            except (KeyError, TypeError, ValueError):
                raise load_step.MeasureError(f"{path}: unreadable row {row}")
    missing = [corner for corner in corners if corner not in table]
    if missing:
        raise load_step.MeasureError(f"{path} holds no parameters at {', '.join(missing)}")
    return table


def step_parameters(figures):
    """Model parameters of the load step bench's 0.5 to 2 mA step at one corner."""
    vdd = figures["vdd"]
    code = load_step.start_code(vdd, STEP_LOW)
    if code != figures["start_code"]:
        raise load_step.MeasureError(f"start code {code} differs from the bench's {figures['start_code']:g}")
    parameters = model_parameters(figures, vdd, 20)
    parameters.update(LOAD_LOW=STEP_LOW, LOAD_HIGH=STEP_HIGH, GAIN=STEP_GAIN, TCODE_START=code,
                      PD_END_NS=-1.0, TM_END_NS=load_step.T_TM_NS, STEP_EDGE_NS=load_step.STEP_EDGE_NS,
                      START_VOLTAGE=load_step.START_VOLTAGE, SUPPLY_RESISTANCE=load_step.SUPPLY_RESISTANCE,
                      CAPACITANCE=load_step.CAPACITANCE, SHUNT=load_step.SHUNT, SAMPLE_NS=0.1)
    return parameters


def cycle_states(data, start_ns, period_ns):
    """Units, decisions and VOUT once a clock period from start_ns to the end of a model record.

    Each state is one integer: units * 4 + below * 2 + above.
    """
    instants = numpy.arange(start_ns, data[-1, 0] + 1e-9, period_ns)
    if len(instants) < 4 or data[0, 0] > start_ns:
        raise load_step.MeasureError("the record is too short for the drift")
    index = numpy.minimum(numpy.searchsorted(data[:, 0], instants), len(data) - 1)
    states = data[index, 2].astype(int) * 4 + data[index, 3].astype(int) * 2 + data[index, 4].astype(int)
    return states, data[index, 1]


def drift_period(states):
    """Clock cycles in one drift of the loop, as a whole number rounded up.

    The states are cut into runs of equal state. Without the partial first
    and last runs, the shortest repeating sequence of run states is one drift,
    and its mean length in cycles over every whole repeat is the period. A
    loop that holds one state rests, and its period is one cycle.
    """
    states = numpy.asarray(states)
    if states.size < 2:
        raise load_step.MeasureError("too few cycles for a drift period")
    edges = numpy.flatnonzero(states[1:] != states[:-1]) + 1
    if edges.size == 0:
        return 1
    kinds = states[edges[:-1]]
    lengths = numpy.diff(edges)
    for count in range(1, len(kinds) // 2 + 1):
        if numpy.array_equal(kinds[count:], kinds[:-count]):
            repeats = len(kinds) // count
            return int(math.ceil(numpy.sum(lengths[:repeats * count]) / repeats - 1e-9))
    raise load_step.MeasureError(f"the loop's states do not repeat within {len(kinds)} runs")


def settled_start(vout, period, tolerance=DRIFT_REPEAT_V):
    """First cycle from which VOUT stays within the span of its last period.

    The span is that of the last period cycles of the record, widened by
    tolerance on either side.
    """
    vout = numpy.asarray(vout, dtype=float)
    if period < 1 or vout.size < 2 * period or numpy.isnan(vout).any():
        raise load_step.MeasureError("the record is too short or unreadable for its drift period")
    low = vout[-period:].min() - tolerance
    high = vout[-period:].max() + tolerance
    outside = numpy.flatnonzero((vout < low) | (vout > high))
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def phase_instants(period_cycles, first_ns=RECORD_STEP_NS, per_cycle=PHASES_PER_CYCLE):
    """Step instants in ns over one drift period, per_cycle to a clock period."""
    if period_cycles < 1 or per_cycle < 1:
        raise load_step.MeasureError("a drift period and a phase grid need whole cycles")
    count = period_cycles * per_cycle
    return [first_ns + index * PERIOD_NS / per_cycle for index in range(count)]


def turned(time, vout, t_step, t_stop):
    """Whether VOUT rose from its minimum after the step before the last 100 ns."""
    after = (time >= t_step) & (time <= t_stop)
    tail = (time >= t_stop - 100e-9) & (time <= t_stop)
    if not numpy.any(after) or not numpy.any(tail):
        raise load_step.MeasureError("no samples after the step or in the last 100 ns")
    return bool(numpy.min(vout[tail]) >= numpy.min(vout[after]) + 0.1e-3)


def phase_undershoots(traces, after_ns=load_step.AFTER_STEP_NS):
    """Undershoot and pre-step level in V for each (step_ns, time_s, vout) trace, in phase order.

    Each point also says whether VOUT turned before the last 100 ns. Where it
    did not, the loop still swings at the end of the window, and the figure
    is the window's own, which the bench would refuse.
    """
    if not traces:
        raise load_step.MeasureError("no trace to measure")
    points = []
    for step_ns, time, vout in traces:
        start, stop = step_ns * 1e-9, (step_ns + after_ns) * 1e-9
        rose = turned(time, vout, start, stop)
        drop, level = load_step.undershoot(time, vout, start, stop, require_turn=rose)
        points.append((step_ns, drop, level, rose))
    return points


def worst_phase(undershoots):
    """Index of the deepest undershoot, the first one where several are equal."""
    values = numpy.asarray(undershoots, dtype=float)
    if values.size == 0 or numpy.isnan(values).any():
        raise load_step.MeasureError("no undershoot, or one that was not measured")
    return int(numpy.argmax(values))


def run_phase(folder, corner, index, parameters):
    name = f"{corner}_phase{index:04d}"
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    record = os.path.join(path, "model.txt")
    load_step.run_model(os.getcwd(), path, os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2",
                        parameters, record)
    time, vout = load_step.read_record(record)
    return parameters["STEP_AT_NS"], time, vout


def model_sweep(table, folder, out):
    """Model undershoot over one drift period at every corner, written to out."""
    import concurrent.futures

    rows = []
    for corner in PHASE_CORNERS:
        parameters = step_parameters(table[corner])

        # drift period of the loop without a step, and its settled start
        flat = dict(parameters, LOAD_HIGH=STEP_LOW, SAMPLE_NS=0.5,
                    STOP_NS=RECORD_STEP_NS + DRIFT_CYCLES * PERIOD_NS)
        print(f"records: undershoot phase, {corner}, drift without a step", flush=True)
        data = run(folder, f"{corner}_drift", flat)
        states, levels = cycle_states(data, RECORD_STEP_NS, PERIOD_NS)
        period = drift_period(states[-DRIFT_TAIL_CYCLES:])
        first = settled_start(levels, period)
        instants = phase_instants(period, RECORD_STEP_NS + first * PERIOD_NS)
        print(f"records: {corner} drifts over {period} cycles, settled {first} cycles after the 400 ns step, "
              f"{len(instants)} phases", flush=True)

        # one model run for each step instant, two at a time
        runs = []
        for index, instant in enumerate(instants):
            runs.append(dict(parameters, STEP_AT_NS=instant, STOP_NS=instant + load_step.AFTER_STEP_NS))
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            traces = list(pool.map(lambda item: run_phase(folder, corner, *item), enumerate(runs)))
        points = phase_undershoots(traces)
        worst = worst_phase([drop for _, drop, _, _ in points])
        swinging = sum(1 for point in points if not point[3])
        print(f"records: {corner} worst {points[worst][1] * 1000:.2f} mV at phase {worst}/{len(points)}, "
              f"step at {points[worst][0]:.2f} ns, {swinging} phases still swinging at the end", flush=True)
        for index, (instant, drop, level, rose) in enumerate(points):
            rows.append((corner, "model", period, index, index / len(points), instant, drop * 1000,
                         level * 1000, int(rose)))
    write_table(out, PHASE_HEADER, rows, "model sweep of make undershoot-phase")
    return rows


PHASE_HEADER = ["corner", "source", "period_cycles", "phase_index", "phase", "step_ns", "undershoot_mv",
                "prestep_mv", "turned"]


def read_phase_table(path):
    """Rows of an undershoot phase table, as written by model_sweep and phase_record."""
    rows = []
    with open(path) as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        if reader.fieldnames != PHASE_HEADER:
            raise load_step.MeasureError(f"{path}: header {reader.fieldnames} is not a phase table's")
        for row in reader:
            try:
                rows.append((row["corner"], row["source"], int(row["period_cycles"]), int(row["phase_index"]),
                             float(row["phase"]), float(row["step_ns"]), float(row["undershoot_mv"]),
                             float(row["prestep_mv"]), int(row["turned"])))
            except (TypeError, ValueError):
                raise load_step.MeasureError(f"{path}: unreadable row {row}")
    if not rows:
        raise load_step.MeasureError(f"{path} holds no phase")
    return rows


def worst_of_corner(rows, corner, source="model"):
    """Row of the deepest undershoot of one corner and source."""
    chosen = [row for row in rows if row[0] == corner and row[1] == source]
    if not chosen:
        raise load_step.MeasureError(f"no {source} phase at {corner}")
    return chosen[worst_phase([row[6] for row in chosen])]


def transistor_point(folder, step_ns):
    """Undershoot, pre-step level and model undershoot of a load step run whose step is at step_ns."""
    logs = []
    for run in sorted(os.listdir(folder)) if os.path.isdir(folder) else []:
        log = os.path.join(folder, run, "command.log")
        deck = os.path.join(folder, run, "load_step.sp")
        if os.path.isfile(log) and os.path.isfile(deck):
            logs.append((log, deck))
    if len(logs) != 1:
        raise load_step.MeasureError(f"{len(logs)} load step runs in {folder}, not one")
    log, deck = logs[0]
    with open(deck) as handle:
        steps = re.findall(r"^\.param t_step = (\S+)n ", handle.read(), re.M)
    try:
        deck_step = float(steps[-1])
    except (IndexError, ValueError):
        raise load_step.MeasureError(f"{deck}: no step instant")
    if abs(deck_step - step_ns) > 1e-6:
        raise load_step.MeasureError(f"{deck} steps at {deck_step} ns, not at {step_ns} ns")
    with open(log) as handle:
        figures = load_step.read_figures(handle.read(), ["undershoot_mv", "prestep_mv", "model_undershoot_mv"])
    return figures["undershoot_mv"], figures["prestep_mv"], figures["model_undershoot_mv"]


def phase_record(sweep_path, table, folders, out, source):
    """Phase table with the transistor points, and its plot.

    Every corner gets the transistor and model figures of the row's own step
    from the parameter runs, with a negative phase where the sweep starts
    later, and each corner in folders its transistor figure at the model's
    worst phase.
    """
    rows = [row for row in read_phase_table(sweep_path) if row[1] == "model"]
    for corner in PHASE_CORNERS:
        first = [row for row in rows if row[0] == corner and row[3] == 0]
        if len(first) != 1:
            raise load_step.MeasureError(f"no model phase 0 at {corner}")
        period, start = first[0][2], first[0][5]
        index = round((RECORD_STEP_NS - start) * PHASES_PER_CYCLE / PERIOD_NS)
        phase = index / (period * PHASES_PER_CYCLE)
        figures = table[corner]
        rows.append((corner, "transistors", period, index, phase, RECORD_STEP_NS, figures["undershoot_mv"],
                     figures["prestep_mv"], 1))
        rows.append((corner, "bench_model", period, index, phase, RECORD_STEP_NS,
                     figures["model_undershoot_mv"], figures["model_prestep_mv"], 1))
    for corner, folder in folders.items():
        worst = worst_of_corner(rows, corner)
        drop, level, model = transistor_point(folder, worst[5])
        print(f"records: {corner} at phase {worst[3]}, transistors {drop:.2f} mV, the bench's model "
              f"{model:.2f} mV, the sweep {worst[6]:.2f} mV", flush=True)
        rows.append((corner, "transistors", worst[2], worst[3], worst[4], worst[5], drop, level, 1))
        rows.append((corner, "bench_model", worst[2], worst[3], worst[4], worst[5], model, float("nan"), 1))
    write_table(os.path.join(out, "undershoot_phase.csv"), PHASE_HEADER, rows, source)
    plot_phase(rows, os.path.join(out, "undershoot_phase.png"))
    return rows


def write_table(path, header, rows, source):
    with open(path, "w") as handle:
        handle.write(f"# generated by model/records.py: {source}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def plot_limit_cycles(rows, predicted, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, colour in (("model", "tab:blue"), ("paper", "tab:gray")):
        for _, mode, low, high in [row for row in predicted if row[0] == name]:
            axes.plot([max(low, 0.1), high], [mode, mode], color=colour, linewidth=6, alpha=0.35,
                      solid_capstyle="butt")
    for gain, marker in ((1, "o"), (4, "s")):
        points = [row for row in rows if row[0] == gain]
        axes.plot([row[2] for row in points], [row[3] for row in points], marker, label=f"model, gain {gain}")
    axes.plot([], [], color="tab:blue", linewidth=6, alpha=0.35, label="DF range, this loop's delay")
    axes.plot([], [], color="tab:gray", linewidth=6, alpha=0.35, label="DF range, one-cycle delay")
    axes.set_xscale("log")
    axes.set_xlabel("Fs / Fl = tau / T")
    axes.set_ylabel("limit-cycle mode")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def plot_ripple(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    for load, vdd in RIPPLE_CONDITIONS:
        for gain in GAINS:
            points = [row for row in rows if row[0] == load * 1e3 and row[1] == vdd and row[2] == gain]
            axes.plot([row[3] for row in points], [row[4] for row in points], "o-",
                      label=f"{load * 1e3:g} mA, {vdd} V, gain {gain}")
    axes.set_xlabel("window width (mV)")
    axes.set_ylabel("ripple, peak to peak (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


# wake-up from power-down at every corner, both supply ends and loads up to 4 mA

WAKE_LOADS = (10e-6, 0.2e-3, 0.5e-3, 1e-3, 2e-3, 3e-3, 4e-3)
WAKE_SUPPLIES = (1.1, 1.3)
WAKE_RELEASE_NS = 50.0
WAKE_STOP_NS = 1250.0
WAKE_BAND_V = 0.035
LIBRARIES = (("cornerMOSlv.lib", "mos_{process}"), ("cornerRES.lib", "res_{res}"),
             ("cornerCAP.lib", "cap_{cap}"))
KIT_TRIM = {"tt": "typ"}


def read_corners(path):
    """Corners of the limits file: name, process, passives and temperature."""
    corners = []
    current = None
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if line == "[[corner]]":
                current = {}
                corners.append(current)
            elif line.startswith("[") or not line:
                if line.startswith("[") and line != "[[corner]]":
                    current = None
            elif current is not None and "=" in line and not line.startswith("params"):
                key, value = (part.strip() for part in line.split("=", 1))
                current[key] = value.strip('"')
    for corner in corners:
        for key in ("name", "process", "temp"):
            if key not in corner:
                raise load_step.MeasureError(f"{path}: a corner has no {key}")
    return corners


def read_iv(text):
    """VOUT in V and unit current in A from the unit bench's iv lines."""
    levels, currents = [], []
    for line in text.splitlines():
        if not line.startswith("iv "):
            continue
        match = re.match(r"^iv\s+(\S+)\s+mV:\s+(\S+)\s+A\s*$", line)
        if not match:
            raise load_step.MeasureError(f"unreadable iv line: {line}")
        try:
            level, current = float(match.group(1)) / 1000, float(match.group(2))
        except ValueError:
            raise load_step.MeasureError(f"unreadable iv line: {line}")
        if not (math.isfinite(level) and math.isfinite(current)):
            raise load_step.MeasureError(f"iv line is not finite: {line}")
        levels.append(level)
        currents.append(current)
    if len(levels) < 10:
        raise load_step.MeasureError("the unit bench printed fewer than 10 iv lines")
    return numpy.array(levels), numpy.array(currents)


def fit_saturation(levels, currents, vdd):
    """Unit conductance at 0.895 V and the saturation voltage of the plant.

    The plant's unit carries G (VDD - VOUT) (1 + d0 / Vs) / (1 + (VDD - VOUT) / Vs),
    with d0 = VDD - 0.895 V. G is taken at 0.895 V and Vs from the current at 0 V.
    """
    at_fit = float(numpy.interp(0.895, levels, currents))
    at_zero = float(numpy.interp(0.0, levels, currents))
    drop0 = vdd - 0.895
    if at_fit <= 0:
        raise load_step.MeasureError(f"the unit carries {at_fit:.3g} A at 0.895 V")
    conductance = at_fit / drop0
    ratio = at_zero / at_fit
    scale = vdd / drop0
    if not 1.0 < ratio < scale:
        raise load_step.MeasureError(f"unit currents {at_zero:.3g} A at 0 V and {at_fit:.3g} A "
                                     "at 0.895 V do not fit the plant")
    saturation = vdd * drop0 * (ratio - 1.0) / (vdd - ratio * drop0)
    return conductance, saturation


def unit_iv(folder, corner, vdd, kit):
    """Run the unit bench at a corner and supply, return its iv lines."""
    models = os.path.join(kit, "libs.tech", "ngspice", "models")
    osdi = os.path.join(kit, "libs.tech", "ngspice", "osdi")
    values = {"process": corner["process"], "res": corner.get("res", KIT_TRIM["tt"]),
              "cap": corner.get("cap", KIT_TRIM["tt"])}
    lines = [f"osdi '{os.path.join(osdi, name)}'" for name in ("psp103.osdi", "r3_cmc.osdi")]
    path = os.path.join(folder, f"iv_{corner['name']}_{vdd}")
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    deck = open(os.path.join(os.getcwd(), "benches", "unit_iv.sp")).read()
    title, body = deck.split("\n", 1)
    header = [title]
    for library, section in LIBRARIES:
        header.append(f".lib {os.path.join(models, library)} {section.format(**values)}")
    header += [f".temp {corner['temp']}", f".param vdd={vdd}"]
    body = body.replace("$ROOT", os.getcwd())
    with open(os.path.join(path, "run.sp"), "w") as handle:
        handle.write("\n".join(header) + "\n" + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True, cwd=path)
    with open(os.path.join(path, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return read_iv(result.stdout)


def wake_figures(data, release_ns=WAKE_RELEASE_NS):
    """Peak VOUT after the release and the last time outside the band, from a record."""
    time, vout = data[:, 0], data[:, 1]
    after = time > release_ns
    if not after.any():
        raise load_step.MeasureError("the record ends before the release")
    outside = numpy.abs(vout - 0.9) > WAKE_BAND_V
    last = time[outside].max() if outside.any() else release_ns
    return float(vout[after].max()), float(last - release_ns), float(vout[-1])


def wake_record(folder, out, limits="signoff/picoregulator.limits.toml"):
    kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
    table = read_parameters(os.path.join("doc", "records", "model_parameters_tt.csv"))
    rows = []
    for corner in read_corners(limits):
        for vdd in WAKE_SUPPLIES:
            levels, currents = unit_iv(folder, corner, vdd, kit)
            conductance, saturation = fit_saturation(levels, currents, vdd)
            print(f"wake: {corner['name']} {vdd} V: unit {conductance * 1e6:.0f} uS, "
                  f"saturation {saturation:.3f} V", flush=True)
            for load in WAKE_LOADS:
                parameters = model_parameters(table[1.1], vdd, 20)
                parameters.update({"UNIT_CONDUCTANCE": conductance, "SATURATION_V": saturation,
                                   "LOAD_LOW": load, "LOAD_HIGH": load, "RESISTIVE_LOAD": 1,
                                   "START_VOLTAGE": 0.0, "PD_END_NS": WAKE_RELEASE_NS,
                                   "TM_END_NS": 0.0, "STEP_AT_NS": WAKE_STOP_NS * 2,
                                   "STOP_NS": WAKE_STOP_NS, "TAP_LAG_NS": TAP_LAG_NS})
                name = f"{corner['name']}_{vdd}_{load * 1e3:g}mA"
                data = run(folder, name, parameters)
                peak, settle, final = wake_figures(data)
                rows.append((corner["name"], vdd, load * 1e3, round(peak * 1e3, 2),
                             round(settle, 1), round(final * 1e3, 2)))
                print(f"wake: {name}: peak {peak * 1e3:.1f} mV, in the band from {settle:.0f} ns",
                      flush=True)
    write_table(os.path.join(out, "wake.csv"),
                ["corner", "vdd", "load_ma", "peak_mv", "settle_ns", "final_mv"], rows,
                "make wake-model, the loop model from 0 V at every corner, unit currents from the "
                "unit bench at each corner and supply, tt window parameters at 1.1 V")
    plot_wake(rows, os.path.join(out, "wake.png"))
    return rows


def plot_wake(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in sorted({row[0] for row in rows}):
        for vdd, style in zip(WAKE_SUPPLIES, ("-", "--")):
            chosen = [row for row in rows if row[0] == corner and row[1] == vdd]
            loads = [row[2] for row in chosen]
            axes[0].plot(loads, [row[3] for row in chosen], style, marker="o", label=f"{corner} {vdd} V")
            axes[1].plot(loads, [row[4] for row in chosen], style, marker="o")
    axes[0].axhline(935, color="grey", linewidth=0.8)
    axes[1].axhline(1000, color="grey", linewidth=0.8)
    axes[0].set_xlabel("load (mA)")
    axes[0].set_ylabel("peak VOUT (mV)")
    axes[1].set_xlabel("load (mA)")
    axes[1].set_ylabel("in the band from (ns)")
    axes[0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
def plot_phase(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.6), dpi=100)
    for corner, colour in zip(PHASE_CORNERS, ("tab:blue", "tab:red", "tab:green", "tab:orange")):
        model = [row for row in rows if row[0] == corner and row[1] == "model"]
        axes.plot([(row[5] - RECORD_STEP_NS) / PERIOD_NS for row in model], [row[6] for row in model],
                  ".-", color=colour, linewidth=1, markersize=3,
                  label=f"{corner}, model, drift of {model[0][2]} cycles")
        swinging = [row for row in model if not row[8]]
        axes.plot([(row[5] - RECORD_STEP_NS) / PERIOD_NS for row in swinging], [row[6] for row in swinging],
                  "x", color=colour, markersize=4)
        points = [row for row in rows if row[0] == corner and row[1] == "transistors"]
        axes.plot([(row[5] - RECORD_STEP_NS) / PERIOD_NS for row in points], [row[6] for row in points], "o",
                  color=colour, markeredgecolor="black")
    axes.plot([], [], "o", color="white", markeredgecolor="black", label="transistors")
    axes.plot([], [], "x", color="black", label="model, still swinging 400 ns after the step")
    axes.set_xlabel("step instant, clock cycles after the row's step")
    axes.set_ylabel("undershoot (mV)")
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=2)
    figure.tight_layout()
    figure.savefig(path, bbox_inches="tight")


def run_name():
    """Commit of the working tree, marked where it holds changes."""
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if result.returncode != 0:
        raise load_step.MeasureError("git cannot name the commit of this run")
    return result.stdout.strip()


def corner_folders(folder, prefix, corners):
    return {corner: os.path.join(folder, f"{prefix}-{corner}", "spec", "load_step") for corner in corners}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["parameters", "limit_cycles", "ripple", "wake", "corner_parameters",
                                           "undershoot_phase", "worst_step", "phase_table"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--checked", default="tt,fast_hot", help="corners run on transistors at the worst phase")
    parser.add_argument("--corner-parameters", default="doc/records/model_parameters_corners.csv")
    parser.add_argument("--runs", default="build/model-parameters/spec/load_step")
    parser.add_argument("--supplies", default="", help="supplies that must have model figures")
    parser.add_argument("--parameters", default="doc/records/model_parameters_tt.csv")
    parser.add_argument("--folder", default="build/records")
    parser.add_argument("--out", default="doc/records")
    arguments = parser.parse_args()
    os.makedirs(arguments.out, exist_ok=True)
    os.makedirs(arguments.folder, exist_ok=True)
    try:
        if arguments.record == "parameters":
            needed = [float(value) for value in arguments.supplies.split(",") if value]
            collect_parameters(arguments.runs, arguments.parameters, needed)
            return 0
        if arguments.record == "wake":
            wake_record(arguments.folder, arguments.out)
            return 0
        if arguments.record == "corner_parameters":
            folders = corner_folders(arguments.folder, "parameters", PHASE_CORNERS)
            collect_corner_parameters(folders, arguments.corner_parameters,
                                      f"make undershoot-parameters at {run_name()}, the load step bench's "
                                      f"0.5 to 2 mA step at each corner, runs in {arguments.folder}")
            return 0
        sweep = os.path.join(arguments.folder, "model_sweep.csv")
        if arguments.record == "undershoot_phase":
            model_sweep(read_corner_parameters(arguments.corner_parameters), arguments.folder, sweep)
            return 0
        if arguments.record == "worst_step":
            print(f"{worst_of_corner(read_phase_table(sweep), arguments.corner)[5]:.6g}")
            return 0
        if arguments.record == "phase_table":
            checked = arguments.checked.replace(",", " ").split()
            phase_record(sweep, read_corner_parameters(arguments.corner_parameters),
                         corner_folders(arguments.folder, "transistors", checked), arguments.out,
                         f"make undershoot-phase at {run_name()}, model sweep and load step runs in "
                         f"{arguments.folder}, model parameters from model_parameters_corners.csv")
            return 0
        table = read_parameters(arguments.parameters)
        if arguments.record == "limit_cycles":
            limit_cycles(table, arguments.folder, arguments.out)
        else:
            ripple_record(table, arguments.folder, arguments.out)
    except load_step.MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
