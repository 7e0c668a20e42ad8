# load step and model measure tests

import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

import numpy

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(here)
sys.path.insert(0, os.path.join(root, "scripts"))
import load_step  # noqa: E402
from bench_control import ngspice_output  # noqa: E402


def case(name):
    with open(os.path.join(here, "cases", name)) as handle:
        return handle.read()


def icarus(top, sources, parameters=()):
    """Compile and run a test bench in Icarus, returning its printed lines."""
    with tempfile.TemporaryDirectory() as folder:
        binary = os.path.join(folder, "bench.vvp")
        command = ["iverilog", "-g2012", "-s", top, "-o", binary]
        for parameter in parameters:
            command += ["-P", f"{top}.{parameter}"]
        subprocess.run(command + sources, check=True, capture_output=True, text=True, timeout=120)
        result = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True,
                                timeout=120)
    return result.stdout.splitlines()


def write_record(time_ns, vout):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write("time_ns vout units below above regclk\n")
    for instant, level in zip(time_ns, vout):
        handle.write(f"{instant:.3f} {level:.6f} 3 0 0 x\n")
    handle.close()
    return handle.name


def step_record(dips):
    """VOUT at 0.9 V, then a dip after the step at 400 ns for each (depth, centre)."""
    time_ns = numpy.arange(0.0, 800.05, 0.1)
    vout = numpy.full(time_ns.shape, 0.9)
    for depth, centre in dips:
        vout -= depth * numpy.exp(-((time_ns - centre) / 10.0) ** 2)
    return time_ns, vout


class PlantCharge(unittest.TestCase):
    sources = [os.path.join(here, "cases", "model_plant_rc.sv"), os.path.join(root, "model", "triode_plant.sv")]

    @staticmethod
    def expected(units, load):
        conductance = units * 500e-6 / (1 + units * 500e-6 * 0.5)
        total = conductance + 1e-6
        return (conductance * 1.2 - load) / total, 1e-9 / total * 1e9

    def charge(self, units, load):
        lines = icarus("plant_rc", self.sources, [f"UNITS={units}", f"LOAD={load!r}"])
        data = numpy.array([[float(field) for field in line.split()] for line in lines
                            if line[:1].isdigit()])
        return data[:, 0], data[:, 1]

    def test_time_constant_of_eight_units(self):
        # 8 units of 500 uS behind 0.5 Ohm into 1 nF: tau 250.4 ns, 1.1997 V
        time_ns, vout = self.charge(8, 0.0)
        final, tau = self.expected(8, 0.0)
        print(f"  plant: 8 units, expected tau {tau:.1f} ns and {final:.4f} V", flush=True)
        crossing = numpy.interp(final * (1 - math.exp(-1)), vout, time_ns) - 10.5
        self.assertAlmostEqual(crossing, tau, delta=0.02 * tau)
        self.assertAlmostEqual(vout[-1], final * (1 - math.exp(-(time_ns[-1] - 10.5) / tau)), delta=2e-3)

    def test_load_lowers_the_settled_level(self):
        # 16 units with 3 mA drawn: tau 125.5 ns, settled 0.448 V
        time_ns, vout = self.charge(16, 3e-3)
        final, tau = self.expected(16, 3e-3)
        expected = final * (1 - numpy.exp(-(time_ns - 10.5) / tau))
        late = time_ns > 200
        self.assertLess(numpy.max(numpy.abs(vout[late] - expected[late])), 0.02 * final)

    def test_no_unit_stays_at_start(self):
        _, vout = self.charge(0, 0.0)
        self.assertEqual(numpy.max(numpy.abs(vout)), 0.0)


class Relay(unittest.TestCase):
    def test_crossings_and_decision_delay(self):
        sources = [os.path.join(here, "cases", "model_relay_ramp.sv"),
                   os.path.join(root, "model", "window_relay.sv")]
        flips = [line.split() for line in icarus("relay_ramp", sources) if line.startswith("flip")]
        print(f"  relay: {len(flips)} flips", flush=True)
        # each flip: decision time, below, above, sampled VOUT, sample time
        events = [(float(f[1]), int(f[3]), int(f[5]), float(f[7]), float(f[9])) for f in flips]
        self.assertEqual([(below, above) for _, below, above, _, _ in events],
                         [(1, 0), (0, 0), (0, 1), (0, 0), (1, 0)])
        for expected, event in zip([0.891, 0.912, 0.908, 0.889], events[1:]):
            with self.subTest(edge=expected):
                self.assertAlmostEqual(event[3], expected, delta=0.15e-3)
                self.assertAlmostEqual(event[0] - event[4], 1.5, delta=0.01)


class Figures(unittest.TestCase):
    names = ["edge_low_up_mv", "edge_low_down_mv", "edge_high_up_mv", "edge_high_down_mv", "decision_ns"]

    def test_window_figures(self):
        figures = load_step.read_figures(case("model_window.log"), self.names)
        self.assertEqual(figures["edge_low_down_mv"], -2.5)
        self.assertEqual(figures["decision_ns"], 1.75)

    def test_garbled_figure_fails(self):
        with self.assertRaises(load_step.MeasureError):
            load_step.read_figures(case("model_window_garbled.log"), self.names)

    def test_missing_figure_fails(self):
        with self.assertRaises(load_step.MeasureError):
            load_step.read_figures(case("model_window_missing.log"), self.names)

    def test_figure_printed_twice_fails(self):
        with self.assertRaises(load_step.MeasureError):
            load_step.read_figures("decision_ns = 1\ndecision_ns = 2\n", ["decision_ns"])


class Edges(unittest.TestCase):
    def test_crossings_taken_as_the_bench_prints_them(self):
        figures = load_step.read_figures(case("model_window.log"), Figures.names)
        edges = load_step.relay_edges(figures, 1.0, 20)
        # nominal 890 and 910 mV; the bench's crossings are already midway between samples
        self.assertAlmostEqual(edges["LOW_UP"] * 1000, 890 + 1.5, places=6)
        self.assertAlmostEqual(edges["LOW_DOWN"] * 1000, 890 - 2.5, places=6)
        self.assertAlmostEqual(edges["HIGH_UP"] * 1000, 910 + 0.5, places=6)
        self.assertAlmostEqual(edges["HIGH_DOWN"] * 1000, 910 - 1.0, places=6)

    def test_lag_on_the_bench_ramp_comes_off_each_crossing(self):
        figures = load_step.read_figures(case("model_window.log"), Figures.names)
        edges = load_step.relay_edges(figures, 1.0, 20, 0.25)
        # rising crossings 0.25 mV lower, falling ones 0.25 mV higher
        self.assertAlmostEqual(edges["LOW_UP"] * 1000, 890 + 1.5 - 0.25, places=6)
        self.assertAlmostEqual(edges["LOW_DOWN"] * 1000, 890 - 2.5 + 0.25, places=6)
        self.assertAlmostEqual(edges["HIGH_UP"] * 1000, 910 + 0.5 - 0.25, places=6)
        self.assertAlmostEqual(edges["HIGH_DOWN"] * 1000, 910 - 1.0 + 0.25, places=6)

    def test_window_width_and_reference_scale_the_nominal_edges(self):
        figures = dict.fromkeys(Figures.names, 0.0)
        edges = load_step.relay_edges(figures, 1.1, 40)
        self.assertAlmostEqual(edges["LOW_DOWN"], 0.99 - 0.02, places=9)
        self.assertAlmostEqual(edges["HIGH_UP"], 0.99 + 0.02, places=9)


class Conductance(unittest.TestCase):
    def test_unit_conductance_from_both_sweeps(self):
        levels, off, on = load_step.read_sweep(case("model_array.log"))
        self.assertEqual(len(levels), 7)
        conductance = load_step.fit_conductance(levels, off, on, 1.2)
        self.assertAlmostEqual(conductance * 1e6, 500.0, places=3)

    def test_fit_against_the_supply_given(self):
        # the same currents against 1.3 V give a lower conductance
        levels, off, on = load_step.read_sweep(case("model_array.log"))
        conductance = load_step.fit_conductance(levels, off, on, 1.3)
        self.assertLess(conductance * 1e6, 400.0)

    def test_swapped_sweeps_fail(self):
        levels, off, on = load_step.read_sweep(case("model_array.log"))
        with self.assertRaises(load_step.MeasureError):
            load_step.fit_conductance(levels, on, off, 1.2)

    def test_missing_level_fails(self):
        levels, off, on = load_step.read_sweep(case("model_array.log"))
        with self.assertRaises(load_step.MeasureError):
            load_step.fit_conductance(levels[1:], off[1:], on[1:], 1.2, fit_levels=(0.85, 0.9))

    def test_garbled_sweep_fails(self):
        with self.assertRaises(load_step.MeasureError):
            load_step.read_sweep(case("model_array_garbled.log"))

    def test_unit_conductance_of_the_array_log(self):
        # the case prints its supply as 1.2 V, as in test_unit_conductance_from_both_sweeps
        array, conductance = load_step.unit_conductance(case("model_array.log"))
        self.assertAlmostEqual(array["supply_v"], 1.2)
        self.assertAlmostEqual(conductance * 1e6, 500.0, places=3)

    def test_unit_conductance_of_a_garbled_log_fails(self):
        with self.assertRaises(load_step.MeasureError):
            load_step.unit_conductance(case("model_array_garbled.log"))


class PreampLag(unittest.TestCase):
    def samples(self):
        return load_step.read_samples(case("model_window_dynamics.log"))

    def test_first_order_lag_of_six_nanoseconds(self):
        lag = load_step.preamp_lag(self.samples(), 251e-9, -0.5e6)
        self.assertAlmostEqual(lag * 1e9, 6.0, delta=0.05)

    def test_ramp_rate_scales_the_lag(self):
        # the same outputs read against half the rate need a longer lag
        lag = load_step.preamp_lag(self.samples(), 251e-9, -0.25e6)
        self.assertGreater(lag * 1e9, 12.0)

    def test_swapped_outputs_give_the_same_lag(self):
        swapped = [(t, n, p, level, tap) for t, p, n, level, tap in self.samples()]
        lag = load_step.preamp_lag(swapped, 251e-9, -0.5e6)
        self.assertAlmostEqual(lag * 1e9, 6.0, delta=0.05)

    def test_output_ahead_of_vout_fails(self):
        with self.assertRaises(load_step.MeasureError):
            load_step.preamp_lag(self.samples(), 251e-9, 0.5e6)

    def test_single_level_before_the_ramp_fails(self):
        samples = [sample for sample in self.samples() if sample[0] > 150e-9]
        with self.assertRaises(load_step.MeasureError):
            load_step.preamp_lag(samples, 251e-9, -0.5e6)

    def test_failed_sample_measure_fails(self):
        with self.assertRaises(load_step.MeasureError):
            load_step.read_samples("sample -1 s: -1 -1 -1 -1 V\n")

    def test_garbled_sample_fails(self):
        with self.assertRaises(load_step.MeasureError):
            load_step.read_samples(case("model_window_dynamics_garbled.log"))

    def test_lag_behind_a_ramp(self):
        # 0.5 mV/ns for 20 ns behind a 5 ns lag: 0.5 * 5 * (1 - exp(-4)) mV
        shift = 0.5e6 * 5e-9 * (1 - math.exp(-4))
        self.assertAlmostEqual(load_step.lag_of(shift, -0.5e6, 20e-9) * 1e9, 5.0, places=4)


class Delays(unittest.TestCase):
    names = ["supply_v", "clock_on_s", "clock_off_s", "clock_fall_s", "coreclk_on_s", "coreclk_off_s",
             "cmpclk_s", "code_on_s", "code_off_s", "unit_on_s", "unit_off_s"]

    def test_delays_of_each_stage(self):
        delays = load_step.array_delays(load_step.read_figures(case("model_array.log"), self.names))
        self.assertAlmostEqual(delays["CORECLK_DELAY_NS"], 0.10, places=6)
        self.assertAlmostEqual(delays["CMPCLK_DELAY_NS"], 0.07, places=6)
        self.assertAlmostEqual(delays["CONTROLLER_DELAY_NS"], 0.21, places=6)
        self.assertAlmostEqual(delays["DRIVER_DELAY_NS"], 0.12, places=6)

    def test_failed_measure_fails(self):
        figures = load_step.read_figures(case("model_array.log"), self.names)
        figures["unit_off_s"] = -1
        with self.assertRaises(load_step.MeasureError):
            load_step.array_delays(figures)

    def test_swapped_edges_fail(self):
        figures = load_step.read_figures(case("model_array.log"), self.names)
        figures["code_on_s"], figures["unit_on_s"] = figures["unit_on_s"], figures["code_on_s"]
        with self.assertRaises(load_step.MeasureError):
            load_step.array_delays(figures)


class Undershoot(unittest.TestCase):
    def measure(self, dips):
        time_ns, vout = step_record(dips)
        time, level = load_step.read_record(write_record(time_ns, vout))
        return load_step.undershoot(time, level, 400e-9, 800e-9)

    def test_dip_depth(self):
        drop, level = self.measure([(0.040, 430.0)])
        self.assertAlmostEqual(drop * 1000, 40.0, delta=0.01)
        self.assertAlmostEqual(level * 1000, 900.0, delta=0.01)

    def test_deeper_dip_counts_in_either_order(self):
        first, _ = self.measure([(0.030, 430.0), (0.050, 550.0)])
        second, _ = self.measure([(0.050, 430.0), (0.030, 550.0)])
        self.assertAlmostEqual(first * 1000, 50.0, delta=0.01)
        self.assertAlmostEqual(second * 1000, 50.0, delta=0.01)

    def test_overshoot_is_not_undershoot(self):
        drop, _ = self.measure([(-0.020, 430.0), (0.010, 550.0)])
        self.assertAlmostEqual(drop * 1000, 10.0, delta=0.01)

    def test_unsettled_start_fails(self):
        with self.assertRaises(load_step.MeasureError):
            self.measure([(0.050, 350.0)])

    def test_minimum_at_the_end_fails(self):
        with self.assertRaises(load_step.MeasureError):
            self.measure([(0.040, 800.0)])

    def test_minimum_at_the_end_counts_where_no_turn_is_required(self):
        time_ns, vout = step_record([(0.040, 800.0)])
        time, level = load_step.read_record(write_record(time_ns, vout))
        drop, _ = load_step.undershoot(time, level, 400e-9, 800e-9, require_turn=False)
        self.assertAlmostEqual(drop * 1000, 40.0, delta=0.01)

    def test_short_record_fails(self):
        time_ns, vout = step_record([(0.040, 430.0)])
        time, level = load_step.read_record(write_record(time_ns[:6000], vout[:6000]))
        with self.assertRaises(load_step.MeasureError):
            load_step.undershoot(time, level, 400e-9, 800e-9)

    def test_garbled_record_fails(self):
        path = write_record([0.0, 0.1, 0.2], [0.9, 0.9, 0.9])
        with open(path, "a") as handle:
            handle.write("0.300 x 3 0 0 0\n")
        with self.assertRaises(load_step.MeasureError):
            load_step.read_record(path)

    def test_missing_record_fails(self):
        with self.assertRaises(load_step.MeasureError):
            load_step.read_record(os.path.join(here, "cases", "model_none.txt"))


def deck_start_code(lines, vdd, load):
    """tcode_start of the given .param lines, as ngspice evaluates it."""
    deck = (f"start code\n.param vdd = {vdd} iload = {load}\n" + "\n".join(lines)
            + "\nVcode code 0 {tcode_start}\nRcode code 0 1\n.control\nop\nprint v(code)\n.endc\n.end\n")
    result = ngspice_output(deck)
    match = re.search(r"^v\(code\) = (\S+)$", result.stdout, re.M)
    if not match:
        raise AssertionError(f"ngspice printed no start code:\n{result.stdout}{result.stderr}")
    return int(round(float(match.group(1))))


class StartCode(unittest.TestCase):
    def test_code_for_the_load_at_each_supply(self):
        # 0.5 mA over 155, 95 and 250 uA per unit
        self.assertEqual(load_step.start_code(1.2, 0.5e-3), 3)
        self.assertEqual(load_step.start_code(1.1, 0.5e-3), 5)
        self.assertEqual(load_step.start_code(1.3, 0.5e-3), 2)

    def test_code_stays_within_the_array(self):
        self.assertEqual(load_step.start_code(1.1, 20e-3), 64)
        self.assertEqual(load_step.start_code(1.3, 0.0), 1)

    def test_regulation_bench_starts_on_the_same_code(self):
        with open(os.path.join(root, "benches", "regulation.sp")) as handle:
            deck = handle.read()
        lines = re.findall(r"^\.param (?:unit_ma|tcode_start) = .*$", deck, re.M)
        self.assertEqual(len(lines), 2, "regulation.sp: unit_ma or tcode_start missing")
        cases = [(1.1, 0.2e-3), (1.15, 1e-3), (1.2, 4e-3), (1.25, 1e-3), (1.3, 0.2e-3), (1.3, 4e-3), (1.1, 6e-3)]
        for vdd, load in cases:
            with self.subTest(vdd=vdd, load=load):
                self.assertEqual(deck_start_code(lines, vdd, load), load_step.start_code(vdd, load))


class Agreement(unittest.TestCase):
    def test_error_is_against_the_transistors(self):
        self.assertAlmostEqual(load_step.error_pct(30.0, 40.0), 25.0)
        self.assertAlmostEqual(load_step.error_pct(40.0, 30.0), 100 / 3)

    def test_model_above_and_below_count_alike(self):
        self.assertAlmostEqual(load_step.error_pct(44.0, 40.0), load_step.error_pct(36.0, 40.0))

    def test_no_transistor_figure_fails(self):
        with self.assertRaises(load_step.MeasureError):
            load_step.error_pct(30.0, 0.0)


class MatchedStep(unittest.TestCase):
    # a sawtooth of the fast_hot sweep's shape: 0.72 mV less per ns, jumps after 103 and 105 ns
    STEPS = [100.0 + k for k in range(11)]
    FAST_HOT = [30.3, 28.9, 27.4, 26.0, 41.2, 40.5, 36.0, 34.6, 33.2, 31.7, 30.3]

    def test_middle_of_the_longest_stretch(self):
        drops = [value * 1e-3 for value in self.FAST_HOT]
        self.assertEqual(load_step.matched_step(self.STEPS, drops), 108.0)

    def test_sweep_without_a_jump_takes_its_middle(self):
        drops = [(32.1 - 0.72 * k) * 1e-3 for k in range(11)]
        self.assertEqual(load_step.matched_step(self.STEPS, drops), 105.0)

    def test_longer_stretch_wins_in_either_order(self):
        # jump after 102 ns: the later stretch is longer
        early = [(20.0 - 0.7 * k + (15.0 if k >= 3 else 0.0)) * 1e-3 for k in range(11)]
        self.assertEqual(load_step.matched_step(self.STEPS, early), 106.0)
        # jump after 107 ns: the earlier stretch is longer
        late = [(20.0 - 0.7 * k + (15.0 if k >= 8 else 0.0)) * 1e-3 for k in range(11)]
        self.assertEqual(load_step.matched_step(self.STEPS, late), 103.0)

    def test_a_drop_of_a_jump_counts_too(self):
        drops = [(30.0 - 0.7 * k - (8.0 if k >= 8 else 0.0)) * 1e-3 for k in range(11)]
        self.assertEqual(load_step.matched_step(self.STEPS, drops), 103.0)

    def test_missing_figure_fails(self):
        with self.assertRaises(load_step.MeasureError):
            load_step.matched_step(self.STEPS, [30e-3] * 10)

    def test_garbled_figure_fails(self):
        drops = [value * 1e-3 for value in self.FAST_HOT]
        drops[4] = float("nan")
        with self.assertRaises(load_step.MeasureError):
            load_step.matched_step(self.STEPS, drops)

    def test_uneven_steps_fail(self):
        steps = list(self.STEPS)
        steps[5] = 105.5
        with self.assertRaises(load_step.MeasureError):
            load_step.matched_step(steps, [value * 1e-3 for value in self.FAST_HOT])


class NgspiceErrors(unittest.TestCase):
    DECK = ("error line test\nV1 a 0 1\nR1 a 0 1\n.control\nop\n{lines}.endc\n.end\n")
    UNTURNED = 'echo "error: VOUT was still at its minimum, so the undershoot had not turned"\n'

    def run_deck(self, lines, tolerated):
        with tempfile.TemporaryDirectory() as folder:
            deck = os.path.join(folder, "deck.sp")
            with open(deck, "w") as handle:
                handle.write(self.DECK.format(lines=lines))
            return load_step.run_ngspice(deck, os.path.join(folder, "deck.log"), tolerated)

    def test_tolerated_error_passes(self):
        text = self.run_deck(self.UNTURNED + 'echo "settled_error_mv = 250"\n', ("had not turned",))
        self.assertEqual(load_step.read_figures(text, ["settled_error_mv"])["settled_error_mv"], 250.0)

    def test_error_fails_where_not_tolerated(self):
        with self.assertRaises(load_step.MeasureError):
            self.run_deck(self.UNTURNED, ())

    def test_unturned_only_from_an_error_line(self):
        self.assertTrue(load_step.unturned("x = 1\nerror: VOUT was still at its minimum, so the "
                                           "undershoot had not turned\n"))
        self.assertFalse(load_step.unturned('echo "the undershoot had not turned"\nsettled_error_mv = 3\n'))
        self.assertFalse(load_step.unturned(""))

    def test_other_error_fails_beside_a_tolerated_one(self):
        with self.assertRaises(load_step.MeasureError):
            self.run_deck(self.UNTURNED + 'echo "error: the transient stopped at 1e-6 s"\n',
                          ("had not turned",))


class Deck(unittest.TestCase):
    def test_corner_and_cells_come_first_and_parameters_last(self):
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "cosim"))
            with open(os.path.join(folder, "cosim", "controller_cosim.spice"), "w") as handle:
                handle.write("* view\nAlogic x y m sim_args=[\"$ROOT/build/c.vvp\"]\n")
            text = ("title\n.param gain = 4\n.include sg13g2_stdcell.spice\n"
                    ".include $ROOT/cosim/controller_cosim.spice\n.include $ROOT/cells/top.spice\n"
                    ".control\nrun\n.endc\n.end\n")
            deck = load_step.localize(text, folder, "/h.spice", "/n.spice", "/k/cells.spice",
                                      [".param gain=1"]).splitlines()
        self.assertEqual(deck[:3], ["title", ".include /h.spice", ".include /n.spice"])
        self.assertIn(".include /k/cells.spice", deck)
        self.assertIn(f"Alogic x y m sim_args=[\"{folder}/build/c.vvp\"]", deck)
        self.assertIn(f".include {folder}/cells/top.spice", deck)
        self.assertLess(deck.index(".param gain = 4"), deck.index(".param gain=1"))
        self.assertEqual(deck.index(".param gain=1") + 1, deck.index(".control"))

    def test_deck_without_control_fails(self):
        with self.assertRaises(load_step.MeasureError):
            load_step.localize("title\n.end\n", root, "/h", "/n", "/c", [])


if __name__ == "__main__":
    unittest.main()
