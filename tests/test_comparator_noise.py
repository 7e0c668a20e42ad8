# comparator noise measure tests

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(here)
sys.path.insert(0, os.path.join(root, "scripts"))
import comparator_noise  # noqa: E402
from load_step import MeasureError  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
BOLTZMANN = 1.380649e-23


def spectrum_file(frequency, density):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    for point, value in zip(frequency, density):
        handle.write(f" {point:.9e}\t{value:.9e}\n")
    handle.close()
    return handle.name


def single_pole(corner_hz, low_density):
    frequency = numpy.logspace(3, 10, 351)
    return frequency, low_density / numpy.sqrt(1 + (frequency / corner_hz) ** 2)


LOG = """preamp_offset_mv = 0.35
nbias_v = 0.61
gain = 5.0
bandwidth_hz = 2.0e7
onoise_total_v = {total}
onoise_total = {total}
onoise_total_n.xdut.xprelo.xm1.nsg13_lv_nmos = {pair}
onoise_total_n.xdut.xprelo.xm1.nsg13_lv_nmos_idid = {pair}
onoise_total_n.xdut.xprelo.xm1.nsg13_lv_nmos_flicker = 0.0
onoise_total_n.xdut.xprelo.xrl1a.nr1 = 4.0e+05
onoise_total_n.xdut.xprelo.xrl1a.nr1_body thermal noise = {load}
onoise_total_n.xdut.xladder.xr100.nr1_body thermal noise = {load}
"""


class Band(unittest.TestCase):
    def test_white_noise_over_a_band(self):
        frequency = numpy.logspace(3, 9, 301)
        rms = comparator_noise.band_rms(frequency, numpy.full(frequency.shape, 10e-9), 1e3, 1e9)
        self.assertAlmostEqual(rms, 10e-9 * math.sqrt(1e9 - 1e3), delta=1e-3 * rms)

    def test_single_pole_gives_its_noise_bandwidth(self):
        # a pole at 20 MHz integrates to pi/2 times 20 MHz
        frequency, density = single_pole(20e6, 100e-9)
        rms = comparator_noise.band_rms(frequency, density, 1e3, 1e10)
        self.assertAlmostEqual(rms, 100e-9 * math.sqrt(math.pi / 2 * 20e6), delta=0.01 * rms)

    def test_band_outside_the_spectrum_fails(self):
        frequency, density = single_pole(20e6, 100e-9)
        with self.assertRaises(MeasureError):
            comparator_noise.band_rms(frequency, density, 1e2, 1e9)
        with self.assertRaises(MeasureError):
            comparator_noise.band_rms(frequency, density, 1e9, 1e6)


class Spectrum(unittest.TestCase):
    def test_spectrum_as_written(self):
        frequency, density = comparator_noise.read_spectrum(spectrum_file([1e3, 1e4], [2e-8, 1e-8]))
        self.assertEqual(list(frequency), [1e3, 1e4])
        self.assertEqual(list(density), [2e-8, 1e-8])

    def test_missing_spectrum_fails(self):
        with self.assertRaises(MeasureError):
            comparator_noise.read_spectrum(os.path.join(here, "cases", "no_spectrum.txt"))

    def test_garbled_spectrum_fails(self):
        path = spectrum_file([1e3, 1e4], [2e-8, 1e-8])
        with open(path, "a") as handle:
            handle.write(" 1e5\tnan\n")
        with self.assertRaises(MeasureError):
            comparator_noise.read_spectrum(path)

    def test_falling_frequency_fails(self):
        with self.assertRaises(MeasureError):
            comparator_noise.read_spectrum(spectrum_file([1e4, 1e3], [2e-8, 1e-8]))


class Devices(unittest.TestCase):
    def test_sources_add_as_power_and_device_totals_are_ignored(self):
        devices = comparator_noise.contributions(LOG.format(total=1e-4, pair=3e-5, load=4e-5))
        self.assertAlmostEqual(devices["n.xdut.xprelo.xm1.nsg13_lv_nmos"], 3e-5)
        self.assertAlmostEqual(devices["n.xdut.xprelo.xrl1a.nr1"], 4e-5)
        self.assertEqual(len(devices), 3)

    def test_unknown_device_line_fails(self):
        text = LOG.format(total=1e-4, pair=3e-5, load=4e-5) + "onoise_total_n.xdut.xc1.ncap = 1e-6\n"
        with self.assertRaises(MeasureError):
            comparator_noise.contributions(text)

    def test_groups_share_the_power(self):
        shares = comparator_noise.group_shares({"n.xdut.xprelo.xm1.nsg13_lv_nmos": 3e-5,
                                                "n.xdut.xprelo.xrl1a.nr1": 4e-5})
        self.assertAlmostEqual(shares["preamp pair"], 0.36)
        self.assertAlmostEqual(shares["preamp loads"], 0.64)
        self.assertAlmostEqual(shares["strongarm"], 0.0)

    def test_rppd_noise_of_ladder_and_loads(self):
        devices = comparator_noise.contributions(LOG.format(total=1e-4, pair=3e-5, load=4e-5))
        self.assertAlmostEqual(comparator_noise.rppd_noise(devices), 4e-5 * math.sqrt(2))

    def test_silent_rppd_fails(self):
        devices = comparator_noise.contributions(LOG.format(total=1e-4, pair=3e-5, load=0.0))
        with self.assertRaises(MeasureError):
            comparator_noise.rppd_noise(devices)

    def test_garbled_source_fails(self):
        with self.assertRaises(MeasureError):
            comparator_noise.contributions(LOG.format(total=1e-4, pair="3e-5x", load=4e-5))


class Estimate(unittest.TestCase):
    def test_input_referred_noise_and_spread(self):
        # 100 nV/sqrt(Hz) behind a 20 MHz pole: 560.5 uV at the output, gain 5
        frequency, density = single_pole(20e6, 100e-9)
        output = comparator_noise.band_rms(frequency, density, 1e3, 1e10)
        # sources of 3.0e-4, 3.5e-4 and 3.2e-4 V add up to 560 uV
        text = LOG.format(total=output, pair=3.0e-4, load=3.2e-4).replace(
            "xladder.xr100.nr1_body thermal noise = 0.00032", "xladder.xr100.nr1_body thermal noise = 0.00035")
        result = comparator_noise.estimate(text, spectrum_file(frequency, density))
        self.assertAlmostEqual(result["input_rms_mv"], output / 5 * 1e3, places=6)
        self.assertAlmostEqual(result["input_rms_mv"], 0.1121, delta=0.001)
        self.assertAlmostEqual(result["edge_spread_mv"], 3 * result["input_rms_mv"], places=9)
        self.assertLess(result["input_rms_fast_mv"], result["input_rms_mv"])

    def test_total_unlike_the_spectrum_fails(self):
        frequency, density = single_pole(20e6, 100e-9)
        with self.assertRaises(MeasureError):
            comparator_noise.estimate(LOG.format(total=2e-4, pair=3e-5, load=4e-5),
                                      spectrum_file(frequency, density))

    def test_devices_short_of_the_total_fail(self):
        frequency, density = single_pole(20e6, 100e-9)
        output = comparator_noise.band_rms(frequency, density, 1e3, 1e10)
        with self.assertRaises(MeasureError):
            comparator_noise.estimate(LOG.format(total=output, pair=1e-4, load=1e-4),
                                      spectrum_file(frequency, density))

    def test_missing_figure_fails(self):
        frequency, density = single_pole(20e6, 100e-9)
        text = LOG.format(total=5e-4, pair=3e-5, load=4e-5).replace("gain = 5.0\n", "")
        with self.assertRaises(MeasureError):
            comparator_noise.estimate(text, spectrum_file(frequency, density))


class Corner(unittest.TestCase):
    limits = os.path.join(root, "signoff", "picoregulator.limits.toml")

    def test_fast_hot_sections(self):
        header = comparator_noise.corner_header(self.limits, "fast_hot", "/kit")
        self.assertIn("cornerMOSlv.lib mos_ff", header)
        self.assertIn("cornerRES.lib res_bcs", header)
        self.assertIn(".temp 85", header)
        self.assertIn(".param vdd=1.3", header)
        self.assertNotIn("klu", header)

    def test_typical_passives(self):
        header = comparator_noise.corner_header(self.limits, "tt", "/kit")
        self.assertIn("cornerRES.lib res_typ", header)
        self.assertIn("cornerMOSlv.lib mos_tt", header)

    def test_unknown_corner_fails(self):
        with self.assertRaises(MeasureError):
            comparator_noise.corner_header(self.limits, "typical", "/kit")


class RppdNoise(unittest.TestCase):
    def test_rppd_makes_its_thermal_noise(self):
        # one preamp load segment, its resistance from the operating point
        deck = (f"rppd noise\n.lib {KIT}/libs.tech/ngspice/models/cornerRES.lib res_typ\n.temp 27\n"
                "Vin in 0 dc 0 ac 1\nRbig in out 1e15\nXR out 0 0 rppd w=0.5e-6 l=97e-6 m=1 b=0\n"
                "Vt t 0 dc 0.1\nXT t 0 0 rppd w=0.5e-6 l=97e-6 m=1 b=0\n"
                ".control\nop\nlet r = 0.1/(-i(Vt))\necho \"r_ohm = $&r\"\n"
                "noise v(out) Vin dec 1 1k 10k\nsetplot noise1\nlet density = onoise_spectrum[0]\n"
                "echo \"density = $&density\"\n.endc\n.end\n")
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, ".spiceinit"), "w") as handle:
                handle.write(comparator_noise.spiceinit(KIT))
            with open(os.path.join(folder, "rppd.sp"), "w") as handle:
                handle.write(deck)
            result = subprocess.run(["ngspice", "-b", "rppd.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=120)
        figures = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            if name in ("r_ohm", "density"):
                figures[name] = float(value)
        self.assertEqual(set(figures), {"r_ohm", "density"}, result.stdout[-2000:])
        expected = math.sqrt(4 * BOLTZMANN * 300.15 * figures["r_ohm"])
        print(f"  rppd: {figures['r_ohm']:.0f} Ohm, {figures['density'] * 1e9:.2f} nV/sqrt(Hz), "
              f"4kTR gives {expected * 1e9:.2f}", flush=True)
        self.assertGreater(figures["r_ohm"], 40e3)
        self.assertAlmostEqual(figures["density"], expected, delta=0.02 * expected)


if __name__ == "__main__":
    unittest.main()
