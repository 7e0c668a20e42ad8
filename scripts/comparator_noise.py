#!/usr/bin/env python3
"""Comparator noise estimate from ngspice's .noise."""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy

import load_step
from load_step import MeasureError

CORNERS = ("tt", "fast_hot", "slow_hot")
PATHS = (("lower", 0), ("upper", 1))
BAND_HZ = (1e3, 10e9)
FAST_BAND_FROM_HZ = 100e3
SIGMAS = 3
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# device groups by instance path within the window block
GROUPS = (
    ("ladder and tap_mux", re.compile(r"xdut\.x(ladder|muxlo|muxhi)\.")),
    ("bias", re.compile(r"xdut\.xbias\.")),
    ("preamp pair", re.compile(r"xdut\.xpre(lo|hi)\.xm[12]\b")),
    ("preamp tail", re.compile(r"xdut\.xpre(lo|hi)\.xmt\b")),
    ("preamp loads", re.compile(r"xdut\.xpre(lo|hi)\.xrl")),
    ("strongarm", re.compile(r"xdut\.xcmp(lo|hi)\.")),
)
RPPD = re.compile(r"xdut\.(xladder\.xr\d+|xbias\.xr\d|xpre(lo|hi)\.xrl\d[ab])\.")
# noise lines of the kit's compiled MOS and rppd models, by their inner instance names
CONTRIBUTION = re.compile(r"^onoise_total_(n\.\S+?\.(?:nsg13_lv_nmos|nsg13_lv_pmos|nr1))(?:_(\S.*?))? = (\S+)$")


# corner header

def corner_header(limits, corner, kit):
    """Model sections, temperature and supply of a corner in the limits file, as ngspice lines."""
    with open(limits, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle).get("corner", [])}
    if corner not in corners:
        raise MeasureError(f"{limits} has no corner {corner}")
    entry = corners[corner]
    process = entry["process"]
    models = os.path.join(kit, "libs.tech", "ngspice", "models")
    passive = {"res": "res_", "cap": "cap_", "hbt": "hbt_"}
    lines = [f"* {corner}",
             f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}"]
    for key, prefix in passive.items():
        lines.append(f".lib {models}/corner{key.upper()}.lib {prefix}{entry.get(key, 'typ')}")
    lines += [f".lib {models}/cornerDIO.lib dio_{process}",
              ".option seed=1 method=gear reltol=1e-4",
              f".temp {entry['temp']}",
              f".param vdd={entry['vdd']}"]
    for name, value in entry.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def spiceinit(kit):
    """Start-up lines of a run: one thread and the kit's compiled models."""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(kit, 'libs.tech', 'ngspice', 'osdi', name)}" for name in OSDI]
    return "\n".join(lines) + "\n"


# reading a run

def read_spectrum(path):
    """Frequency in Hz and output noise density in V/sqrt(Hz) from wrdata."""
    if not os.path.isfile(path):
        raise MeasureError(f"no noise spectrum {path}")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError:
        raise MeasureError(f"{path}: unreadable spectrum")
    if data.shape[0] < 2 or data.shape[1] < 2 or not numpy.all(numpy.isfinite(data[:, :2])):
        raise MeasureError(f"{path}: too few or unmeasured points")
    frequency, density = data[:, 0], data[:, 1]
    if numpy.any(numpy.diff(frequency) <= 0) or numpy.any(density < 0):
        raise MeasureError(f"{path}: frequency does not rise or a density is negative")
    return frequency, density


def band_rms(frequency, density, low, high):
    """RMS of a noise density over low to high Hz, trapezoidal in the power density."""
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or not low < high:
        raise MeasureError(f"the band {low:g} to {high:g} Hz lies outside the spectrum")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    power = density[inside] ** 2
    return math.sqrt(float(numpy.sum(numpy.diff(frequency[inside]) * (power[1:] + power[:-1]) / 2)))


def contributions(text):
    """Integrated output noise in V of each device, from print all of the noise2 plot.

    A device's noise is the root sum of squares of its sources. The device
    totals are not used, because the rppd model prints its own in other units.
    A device line of any other model fails, so that no device goes missing.
    """
    devices = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("onoise_total_n."):
            continue
        match = CONTRIBUTION.match(line)
        if not match:
            raise MeasureError(f"unreadable noise line: {line}")
        device, source, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"unreadable noise line: {line}")
        if number < 0 or math.isnan(number):
            raise MeasureError(f"negative or unmeasured noise: {line}")
        devices.setdefault(device, 0.0)
        if source:
            devices[device] += number ** 2
    if not devices:
        raise MeasureError("no device noise was printed")
    return {device: math.sqrt(power) for device, power in devices.items()}


def group_shares(devices):
    """Share of the output noise power of each device group, and of the rest."""
    total = sum(value ** 2 for value in devices.values())
    if not total > 0:
        raise MeasureError("the devices make no noise")
    shares = {name: 0.0 for name, _ in GROUPS}
    shares["other"] = 0.0
    for device, value in devices.items():
        name = next((name for name, pattern in GROUPS if pattern.search(device)), "other")
        shares[name] += value ** 2 / total
    return shares


def rppd_noise(devices):
    """Output noise in V of the rppd resistors; they must make some."""
    found = [value for device, value in devices.items() if RPPD.search(device)]
    if not found:
        raise MeasureError("no rppd resistor is among the noise sources")
    total = math.sqrt(sum(value ** 2 for value in found))
    if not total > 0:
        raise MeasureError("the rppd resistors make no noise")
    return total


def estimate(text, spectrum):
    """Figures of one path at one corner from its log and spectrum file."""
    figures = load_step.read_figures(text, ["preamp_offset_mv", "nbias_v", "gain", "bandwidth_hz",
                                            "onoise_total_v"])
    if not figures["gain"] > 1:
        raise MeasureError(f"the preamp gain {figures['gain']:g} is not above 1")
    if not figures["bandwidth_hz"] > 0:
        raise MeasureError("the preamp bandwidth was not found")
    if abs(figures["preamp_offset_mv"]) > 50:
        raise MeasureError(f"the preamp is {figures['preamp_offset_mv']:g} mV off balance")
    frequency, density = read_spectrum(spectrum)
    output = band_rms(frequency, density, *BAND_HZ)
    if abs(output - figures["onoise_total_v"]) > 0.02 * figures["onoise_total_v"]:
        raise MeasureError(f"the integrated spectrum {output:.4g} V differs from ngspice's "
                           f"{figures['onoise_total_v']:.4g} V")
    fast = band_rms(frequency, density, FAST_BAND_FROM_HZ, BAND_HZ[1])
    devices = contributions(text)
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(summed - figures["onoise_total_v"]) > 0.1 * figures["onoise_total_v"]:
        raise MeasureError(f"the devices add up to {summed:.4g} V, ngspice's total is "
                           f"{figures['onoise_total_v']:.4g} V")
    shares = group_shares(devices)
    return {
        "gain": figures["gain"],
        "bandwidth_mhz": figures["bandwidth_hz"] / 1e6,
        "output_rms_uv": output * 1e6,
        "input_rms_mv": output / figures["gain"] * 1e3,
        "input_rms_fast_mv": fast / figures["gain"] * 1e3,
        "edge_spread_mv": SIGMAS * output / figures["gain"] * 1e3,
        "device_sum_uv": summed * 1e6,
        "rppd_share": (rppd_noise(devices) / summed) ** 2,
        **{f"share {name}": value for name, value in shares.items()},
    }


# runs

def run_path(root, folder, kit, limits, netlist, corner, path, high):
    run = os.path.join(folder, f"{corner}_{path}")
    os.makedirs(run, exist_ok=True)
    header = os.path.join(run, "header.spice")
    with open(header, "w") as handle:
        handle.write(corner_header(limits, corner, kit))
    with open(os.path.join(run, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(kit))
    with open(os.path.join(root, "benches", "comparator_noise.sp")) as handle:
        text = handle.read()
    deck = os.path.join(run, "comparator_noise.sp")
    stdcells = os.path.join(kit, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    with open(deck, "w") as handle:
        handle.write(load_step.localize(text, root, header, netlist, stdcells, [f".param path_hi = {high}"]))
    print(f"comparator_noise: {corner}, {path} path started", flush=True)
    log = load_step.run_ngspice(deck, os.path.join(run, "comparator_noise.log"))
    result = estimate(log, os.path.join(run, "noise_spectrum.txt"))
    print(f"comparator_noise: {corner}, {path} path, {result['input_rms_mv'] * 1000:.1f} uV rms at the input",
          flush=True)
    return corner, path, result


def run_name(root):
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError("git cannot name the commit of this run")
    return result.stdout.strip()


def write_table(path, rows, source):
    names = list(rows[0][2])
    with open(path, "w") as handle:
        handle.write(f"# generated by scripts/comparator_noise.py: {source}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "path"] + [name.replace(" ", "_") for name in names])
        for corner, path, result in rows:
            writer.writerow([corner, path] + [f"{result[name]:.4g}" for name in names])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/comparator-noise")
    parser.add_argument("--out", default="doc/records/comparator_noise.csv")
    parser.add_argument("--netlist", default="build/spice/window.spice")
    parser.add_argument("--limits", default="signoff/picoregulator.limits.toml")
    arguments = parser.parse_args()
    root = os.getcwd()
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    folder = os.path.abspath(arguments.folder)
    netlist = os.path.abspath(arguments.netlist)
    try:
        if not os.path.isfile(netlist):
            raise MeasureError(f"no netlist {netlist}; make netlists first")
        source = (f"make comparator-noise at {run_name(root)}, schematic netlist {arguments.netlist}, "
                  f"band {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz, runs in {arguments.folder}")
        jobs = [(corner, path, high) for corner in CORNERS for path, high in PATHS]

        # two ngspice runs at a time
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            rows = list(pool.map(lambda job: run_path(root, folder, kit, arguments.limits, netlist, *job), jobs))
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    write_table(arguments.out, rows, source)
    for corner, path, result in rows:
        print(f"{corner} {path}: gain {result['gain']:.3g}, bandwidth {result['bandwidth_mhz']:.3g} MHz, "
              f"input {result['input_rms_mv'] * 1000:.1f} uV rms, {SIGMAS} sigma {result['edge_spread_mv']:.3f} mV, "
              f"rppd {100 * result['rppd_share']:.1f} % of the power")
    return 0


if __name__ == "__main__":
    sys.exit(main())
