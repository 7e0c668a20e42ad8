#!/usr/bin/env python3
"""Datasheet table and curves from the bench folders of a sign-off run.

Usage: datasheet_figures.py SPEC_FOLDER DATASHEET RUN_NAME

SPEC_FOLDER is build/signoff/picoregulator/spec of a finished run. The
characteristics table is written into DATASHEET between its two table
markers, and the curves go beside it in doc/datasheet/.
"""

import os
import re
import sys

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
BEGIN = "<!-- characteristics table: begin -->"
END = "<!-- characteristics table: end -->"
LOGS = ["run.log", "command.log"]


class FigureError(Exception):
    pass


def read_figures(path):
    """Every "name = number" line of a bench log, in a dict."""
    if not os.path.isfile(path):
        raise FigureError(f"no bench log at {path}")
    figures = {}
    for line in open(path, errors="replace"):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise FigureError(f"{path}: figure {name} is not a number: {value}")
        figures[name] = float(value)
    if not figures:
        raise FigureError(f"{path}: no figure printed")
    return figures


def run_conditions(name):
    """Corner and conditions of a run folder such as slow_cold_gain_4_iload_0.001."""
    corner = next((c for c in sorted(CORNERS, key=len, reverse=True)
                   if name == c or name.startswith(c + "_")), None)
    if corner is None:
        raise FigureError(f"run folder {name} starts with no known corner")
    conditions = {}
    key = []
    for token in name[len(corner):].split("_")[1:] if name != corner else []:
        if NUMBER.match(token) and key:
            conditions["_".join(key)] = float(token)
            key = []
        else:
            key.append(token)
    if key:
        raise FigureError(f"run folder {name}: condition {'_'.join(key)} has no value")
    return corner, conditions


def bench_runs(spec, bench):
    """(corner, conditions, figures, folder) of each run of a bench."""
    top = os.path.join(spec, bench)
    if not os.path.isdir(top):
        raise FigureError(f"no runs of bench {bench} under {spec}")
    runs = []
    for name in sorted(os.listdir(top)):
        folder = os.path.join(top, name)
        log = next((os.path.join(folder, log) for log in LOGS
                    if os.path.isfile(os.path.join(folder, log))), os.path.join(folder, LOGS[0]))
        corner, conditions = run_conditions(name)
        runs.append((corner, conditions, read_figures(log), folder))
    if not runs:
        raise FigureError(f"bench {bench} has no run")
    return runs


def select(runs, figure, **conditions):
    """Values of a figure by corner (lists, for mismatch samples) where conditions match.

    A run with a condition that is not asked for (other than its mismatch
    sample) is left out, so a 1.1 V run never stands for the default supply.
    """
    values = {}
    for corner, have, figures, _ in runs:
        if any(key not in have or abs(have[key] - value) > 1e-12 for key, value in conditions.items()):
            continue
        if any(key not in conditions and key != "sample" for key in have):
            continue
        if figure not in figures:
            raise FigureError(f"run at {corner} {have} printed no {figure}")
        values.setdefault(corner, []).append(figures[figure])
    if not values:
        raise FigureError(f"no run printed {figure} at {conditions}")
    return values


def spread(values):
    """Least, typical (tt, mean of its samples) and greatest over every corner."""
    every = [value for corner in values for value in values[corner]]
    typical = values.get("tt")
    return (min(every), sum(typical) / len(typical) if typical else None, max(every))


def table_rows(spec):
    regulation = bench_runs(spec, "regulation")
    window = bench_runs(spec, "window")
    load_step = bench_runs(spec, "load_step")
    wakeup = bench_runs(spec, "wakeup")
    quiescent = bench_runs(spec, "quiescent")
    power_down = bench_runs(spec, "power_down")
    logic = bench_runs(spec, "logic")
    flow = bench_runs(spec, "flow")
    loop = "transistors, extracted window"
    rows = []
    for iload in (0.0002, 0.001, 0.004):
        rows.append((f"VOUT, mean over 1 us, {iload * 1e3:g} mA, gain 4", "mV",
                     spread(select(regulation, "vout_mean_mv", iload=iload, gain=4, window_mv=20)), loop))
    for iload in (0.0002, 0.001, 0.004):
        rows.append((f"VOUT error against 0.9 V, {iload * 1e3:g} mA, gain 4", "mV",
                     spread(select(regulation, "vout_error_mv", iload=iload, gain=4, window_mv=20)), loop))
    rows.append(("Ripple, 4 mA, 1.1 V, gain 1", "mV p-p",
                 spread(select(regulation, "ripple_mv", iload=0.004, gain=1, vdd=1.1, window_mv=20)), loop))
    for name, label in (("edge_low_down_mv", "Lower edge, VOUT falling"),
                        ("edge_low_up_mv", "Lower edge, VOUT rising"),
                        ("edge_high_up_mv", "Upper edge, VOUT rising"),
                        ("edge_high_down_mv", "Upper edge, VOUT falling")):
        rows.append((f"{label}, from nominal, 16 samples", "mV",
                     spread(select(window, name, window_mv=20)), "extracted window"))
    rows.append(("Comparator decision after the CMPCLK edge", "ns",
                 spread(select(window, "decision_ns", window_mv=20)), "extracted window"))
    rows.append(("VREF current", "uA", spread(select(window, "iref_ua", window_mv=20)), "extracted window"))
    rows.append(("Undershoot, 0.5 to 2 mA in 1 ns, gain 4", "mV",
                 spread(select(load_step, "undershoot_mv", gain=4)), loop))
    rows.append(("Model undershoot, same step", "mV",
                 spread(select(load_step, "model_undershoot_mv", gain=4)), "model"))
    rows.append(("Model against transistors, undershoot", "%",
                 spread(select(load_step, "model_error_pct", gain=4)), "model and transistors"))
    rows.append(("Settled error, 1 to 4 mA step, last 1 us", "mV",
                 spread(select(load_step, "settled_error_mv", gain=4, ilow=0.001, ihigh=0.004, window_mv=20)), loop))
    rows.append(("Wake time, PD release to the 35 mV band, 1 mA", "ns",
                 spread(select(wakeup, "settle_ns", iload=0.001, gain=4)), loop))
    rows.append(("Quiescent current, 1 mA, tt", "uA", spread(select(quiescent, "iq_ua", iload=0.001)),
                 "transistors, extracted window, controller replayed on transistors"))
    rows.append(("Power-down current, fast_hot, clock running", "uA",
                 spread(select(power_down, "ipd_ua")), loop))
    rows.append(("Controller bench failures", "", spread(select(logic, "failures")), "controller RTL and netlist in Icarus"))
    rows.append(("Controller outputs unknown after reset", "", spread(select(logic, "unknown_outputs")),
                 "controller RTL and netlist in Icarus"))
    for name, label in (("setup_slack_ns", "Controller setup slack, 100 MHz, 5 % derate"),
                        ("hold_slack_ns", "Controller hold slack, 5 % derate")):
        rows.append((f"{label}, worst of slow and fast", "ns", spread(select(flow, name)),
                     "routed controller, OpenROAD"))
    rows.append(("Routing and DRC violations of the routed controller", "", spread(select(flow, "violations")),
                 "routed controller, OpenROAD"))
    return rows


def format_value(value):
    if value is None:
        return ""
    return f"{value:.4g}"


def characteristics_table(rows, run_name):
    lines = [BEGIN,
             f"<!-- generated by scripts/datasheet_figures.py from {run_name}; do not edit by hand -->",
             "",
             "| Parameter | Min | Typ (tt) | Max | Unit | Source |",
             "|---|---|---|---|---|---|"]
    for label, unit, (least, typical, greatest), source in rows:
        lines.append(f"| {label} | {format_value(least)} | {format_value(typical)} | "
                     f"{format_value(greatest)} | {unit} | {source} |")
    lines += ["", END]
    return "\n".join(lines)


def write_table(datasheet, table):
    text = open(datasheet).read()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise FigureError(f"{datasheet} needs one pair of table markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    with open(datasheet, "w") as handle:
        handle.write(head + table + tail)


def read_wave(path, header=False, time_scale=1.0):
    """The first two columns of a waveform file (ngspice wrdata, or the model's record).

    With header, the first line names the columns and is skipped. Times are
    multiplied by time_scale to give seconds.
    """
    if not os.path.isfile(path):
        raise FigureError(f"no waveform at {path}")
    time, value = [], []
    lines = open(path).readlines()
    for line in lines[1:] if header else lines:
        parts = line.split()
        if len(parts) < 2:
            continue
        try:
            time.append(float(parts[0]) * time_scale)
            value.append(float(parts[1]))
        except ValueError:
            raise FigureError(f"{path}: garbled line: {line.strip()}")
    if len(time) < 2:
        raise FigureError(f"{path}: no waveform")
    return time, value


def plot_curves(spec, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    colours = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_hot": "tab:orange"}

    # draw VOUT against load current
    regulation = bench_runs(spec, "regulation")
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        loads, means, lows, highs = [], [], [], []
        for current, conditions, figures, _ in regulation:
            if current != corner or conditions.get("gain") != 4 or conditions.get("window_mv") != 20:
                continue
            if "vdd" in conditions:
                continue
            loads.append(conditions["iload"] * 1e3)
            means.append(figures["vout_mean_mv"])
            lows.append(figures["vout_mean_mv"] - (figures.get("vout_min_mv", figures["vout_mean_mv"])))
            highs.append(figures.get("vout_max_mv", figures["vout_mean_mv"]) - figures["vout_mean_mv"])
        order = sorted(range(len(loads)), key=loads.__getitem__)
        axes.errorbar([loads[i] for i in order], [means[i] for i in order],
                      yerr=[[lows[i] for i in order], [highs[i] for i in order]],
                      marker="o", capsize=3, color=colours[corner], label=corner)
    for level in (865, 935):
        axes.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xticks([0.2, 1, 4])
    axes.set_xticklabels(["0.2", "1", "4"])
    axes.minorticks_off()
    axes.set_xlabel("load current (mA)")
    axes.set_ylabel("VOUT (mV)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "vout_load.png"))
    pyplot.close(figure)

    # draw the window edges of every mismatch sample
    window = bench_runs(spec, "window")
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    names = ["edge_low_down_mv", "edge_low_up_mv", "edge_high_up_mv", "edge_high_down_mv"]
    for position, name in enumerate(names):
        for offset, corner in enumerate(CORNERS):
            values = select(window, name, window_mv=20).get(corner, [])
            axes.plot([position + 0.15 * (offset - 1.5)] * len(values), values, "o", markersize=3,
                      color=colours[corner], label=corner if position == 0 else None)
    for level in (-8, 8):
        axes.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(len(names)))
    axes.set_xticklabels(["low, falling", "low, rising", "high, rising", "high, falling"], fontsize=8)
    axes.set_ylabel("edge from nominal (mV)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "window_edges.png"))
    pyplot.close(figure)

    # draw the wake-up at each corner
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for corner, _, _, run in bench_runs(spec, "wakeup"):
        time, value = read_wave(os.path.join(run, "vout_wave.txt"))
        axes.plot([t * 1e9 for t in time], [v * 1e3 for v in value], color=colours[corner],
                  linewidth=0.8, label=corner)
    for level in (865, 935):
        axes.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("time (ns), PD released at 50 ns")
    axes.set_ylabel("VOUT (mV)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "wakeup.png"))
    pyplot.close(figure)

    # draw the load step of transistors and model
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for corner, conditions, _, run in bench_runs(spec, "load_step"):
        if "ihigh" in conditions:
            continue
        for name, style, header, scale in (("vout_wave.txt", "-", False, 1.0),
                                           ("model.txt", ":", True, 1e-9)):
            time, value = read_wave(os.path.join(run, name), header, scale)
            axes.plot([t * 1e9 for t in time], [v * 1e3 for v in value], style, color=colours[corner],
                      linewidth=0.8, label=f"{corner}, {'model' if 'model' in name else 'transistors'}")
    axes.set_xlim(350, 600)
    axes.set_xlabel("time (ns), 0.5 to 2 mA at 400 ns")
    axes.set_ylabel("VOUT (mV)")
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "load_step.png"))
    pyplot.close(figure)


def main(arguments):
    if len(arguments) != 3:
        print(__doc__)
        return 2
    spec, datasheet, run_name = arguments
    try:
        print(f"datasheet: reading the bench runs under {spec}", flush=True)
        table = characteristics_table(table_rows(spec), run_name)
        write_table(datasheet, table)
        print(f"datasheet: table written into {datasheet}", flush=True)
        folder = os.path.join(os.path.dirname(datasheet), "datasheet")
        os.makedirs(folder, exist_ok=True)
        plot_curves(spec, folder)
        print(f"datasheet: curves written to {folder}", flush=True)
    except FigureError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
