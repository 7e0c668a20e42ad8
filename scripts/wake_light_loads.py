#!/usr/bin/env python3
"""Wake-up record at light loads, fast_hot."""

import argparse
import csv
import os
import subprocess
import sys

from datasheet_figures import (LIGHT_COLUMNS, LIGHT_SOURCE, FigureError, in_band, least_load, light_loads,
                               read_figures, run_conditions)

CORNER = "fast_hot"
CONDITIONS = {"gain": 4.0, "window_mv": 20.0}
FIGURES = ("settle_ns", "wake_peak_mv", "final_mv")


def check_figures(where, figures):
    for name in FIGURES:
        if name not in figures:
            raise FigureError(f"{where}: no {name} printed")
    if figures["settle_ns"] <= 0:
        raise FigureError(f"{where}: settle_ns {figures['settle_ns']} is not after the release")
    if figures["wake_peak_mv"] < figures["final_mv"]:
        raise FigureError(f"{where}: wake_peak_mv {figures['wake_peak_mv']} is below final_mv {figures['final_mv']}")


def collect(runs, loads):
    """One row for each load, from the run folders of the wake-up bench."""
    if not os.path.isdir(runs):
        raise FigureError(f"no wake-up runs under {runs}")
    found = {}
    for name in sorted(os.listdir(runs)):
        corner, conditions = run_conditions(name)
        if corner == CORNER and "vdd" in conditions:
            # The 4 mA row sets vdd = 1.1, so signoff sim runs every load at 1.1 V as well.
            print(f"wake-light-loads: {name} is at {conditions['vdd']:g} V, left out", flush=True)
            continue
        if corner != CORNER or set(conditions) != set(CONDITIONS) | {"iload"}:
            raise FigureError(f"run {name} is not a {CORNER} run at the corner's own supply")
        if any(abs(conditions[key] - value) > 1e-12 for key, value in CONDITIONS.items()):
            raise FigureError(f"run {name} is not at gain 4 and the 20 mV window")
        load = next((load for load in loads if abs(conditions["iload"] - load) <= 1e-12), None)
        if load is None:
            raise FigureError(f"run {name} is at a load that was not asked for")
        if load in found:
            raise FigureError(f"two runs at {load * 1e3:g} mA")
        figures = read_figures(os.path.join(runs, name, "run.log"))
        check_figures(name, figures)
        found[load] = {key: float(f"{figures[key]:.6g}") for key in FIGURES}
        print(f"wake-light-loads: {load * 1e3:g} mA settles at {figures['settle_ns']:.1f} ns, "
              f"peak {figures['wake_peak_mv']:.1f} mV, ends at {figures['final_mv']:.1f} mV", flush=True)
    missing = [load for load in loads if load not in found]
    if missing:
        raise FigureError(f"no run at {', '.join(f'{load * 1e3:g} mA' for load in missing)}")
    return [(load * 1e3, found[load]["settle_ns"], found[load]["wake_peak_mv"], found[load]["final_mv"],
             "yes" if in_band(found[load]["settle_ns"], found[load]["final_mv"]) else "no")
            for load in sorted(loads)]


def write_record(path, rows, source):
    with open(path, "w") as handle:
        handle.write(LIGHT_SOURCE + source + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(LIGHT_COLUMNS)
        for row in rows:
            writer.writerow([f"{value:g}" for value in row[:4]] + [row[4]])


def commit_name():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise FigureError("git cannot name the commit of this run")
    return result.stdout.strip()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", required=True, help="spec/wakeup folder of the signoff sim run")
    parser.add_argument("--loads", required=True, help="load currents in A, comma-separated")
    parser.add_argument("--command", required=True, help="the signoff sim command that made the runs")
    parser.add_argument("--out", default="doc/records/wake_light_loads.csv")
    arguments = parser.parse_args()
    try:
        loads = [float(load) for load in arguments.loads.split(",")]
        rows = collect(arguments.runs, loads)
        source = (f"make wake-light-loads at {commit_name()}, {arguments.command}, wake-up bench on transistors "
                  f"with the extracted window and the schematic power array, {CORNER} at its own 1.3 V")
        write_record(arguments.out, rows, source)
        light_loads(arguments.out)
        print(f"wake-light-loads: record written to {arguments.out}", flush=True)
        if any(row[4] == "yes" for row in rows):
            print(f"wake-light-loads: least load back in the band {least_load(rows):g} mA", flush=True)
        else:
            print("wake-light-loads: no load of the record is back in the band within 1 us", flush=True)
    except (FigureError, ValueError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
