# model record measure tests

import os
import sys
import tempfile
import unittest

import numpy

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "model"))
import records  # noqa: E402
import load_step  # noqa: E402  (records puts scripts/ on the path)


def record(rows):
    """Model record lines: time_ns, vout, units, below, above."""
    return numpy.array(rows, dtype=float)


class Mode(unittest.TestCase):
    def test_three_up_three_down_is_mode_three(self):
        pattern = [1, 1, 1, -1, -1, -1] * 8
        self.assertEqual(records.limit_cycle_mode(pattern), 3)

    def test_shift_of_the_pattern_does_not_matter(self):
        pattern = ([1, 1, 1, -1, -1, -1] * 8)[2:]
        self.assertEqual(records.limit_cycle_mode(pattern), 3)

    def test_unequal_halves_give_the_whole_period(self):
        # two up, one inside, three down: period 6
        pattern = [1, 1, 0, -1, -1, -1] * 8
        self.assertEqual(records.limit_cycle_mode(pattern), 3)

    def test_alternating_decisions_are_mode_one(self):
        self.assertEqual(records.limit_cycle_mode([1, -1] * 20), 1)

    def test_no_repetition_gives_zero(self):
        generator = numpy.random.default_rng(7)
        self.assertEqual(records.limit_cycle_mode(generator.choice([-1, 1], 60)), 0)

    def test_odd_period_gives_a_half_mode(self):
        self.assertEqual(records.limit_cycle_mode([1, 1, -1] * 10), 1.5)


class DescribingFunction(unittest.TestCase):
    def test_paper_mode_three_bound(self):
        # Section III, equation (12): 0 < Fs/Fl < 1.65 for mode 3 with a one-cycle delay
        low, high = records.describing_function_range(3, 1.0)
        self.assertAlmostEqual(low, 0.0, places=6)
        self.assertAlmostEqual(high, 1.654, delta=0.002)

    def test_shorter_delay_widens_the_range(self):
        _, paper = records.describing_function_range(3, 1.0)
        _, half = records.describing_function_range(3, 0.5)
        self.assertGreater(half, 10 * paper)

    def test_mode_without_range(self):
        # one-cycle delay, mode 1: upper phase 0 degrees, so no range
        self.assertIsNone(records.describing_function_range(1, 1.0))


class Ripple(unittest.TestCase):
    def test_peak_to_peak_and_mean_after_start(self):
        time_ns = numpy.arange(0.0, 3000.0, 0.5)
        vout = 0.9 + 0.004 * numpy.sin(2 * numpy.pi * time_ns / 100.0)
        vout[time_ns < 1000] += 0.05
        data = numpy.column_stack([time_ns, vout, 0 * time_ns, 0 * time_ns, 0 * time_ns])
        swing, mean = records.ripple(data, 2000.0)
        self.assertAlmostEqual(swing * 1000, 8.0, delta=0.01)
        self.assertAlmostEqual(mean * 1000, 900.0, delta=0.01)

    def test_no_settled_samples_fails(self):
        data = record([[0.0, 0.9, 0, 0, 0], [1.0, 0.9, 0, 0, 0]])
        with self.assertRaises(load_step.MeasureError):
            records.ripple(data, 5.0)


class Decisions(unittest.TestCase):
    def test_sign_of_each_decision(self):
        data = record([[0.0, 0.9, 3, 1, 0], [10.0, 0.9, 3, 0, 1], [20.0, 0.9, 3, 0, 0],
                       [30.0, 0.9, 3, 1, 0]])
        self.assertEqual(list(records.decisions(data, 10.0, 0.0)), [1, -1, 0])


class Parameters(unittest.TestCase):
    def test_window_width_moves_each_crossing_outward(self):
        figures = {"model_low_down_mv": 889.0, "model_low_up_mv": 890.0, "model_high_up_mv": 910.5,
                   "model_high_down_mv": 909.0, "model_decision_ns": 1.5, "model_input_lag_ns": 7.0,
                   "model_unit_conductance_us": 500.0, "model_cmpclk_delay_ns": 0.1,
                   "model_coreclk_delay_ns": 0.1, "model_controller_delay_ns": 0.15,
                   "model_driver_delay_ns": 0.1}
        parameters = records.model_parameters(figures, 1.2, 40)
        self.assertAlmostEqual(parameters["LOW_DOWN"], 0.879, places=9)
        self.assertAlmostEqual(parameters["HIGH_UP"], 0.9205, places=9)
        self.assertAlmostEqual(parameters["UNIT_CONDUCTANCE"], 500e-6, places=12)

    def test_table_by_supply(self):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        handle.write("# generated\nvdd,figure,value\n1.2,model_decision_ns,1.5\n1.1,model_decision_ns,1.9\n")
        handle.close()
        table = records.read_parameters(handle.name)
        self.assertEqual(table[1.1]["model_decision_ns"], 1.9)
        self.assertEqual(table[1.2]["model_decision_ns"], 1.5)

    def runs(self, logs):
        folder = tempfile.mkdtemp()
        for name, supply, text in logs:
            os.makedirs(os.path.join(folder, name))
            with open(os.path.join(folder, name, "header.spice"), "w") as handle:
                handle.write(f"* corner\n.param vdd={supply}\n.param vref=1.0\n")
            with open(os.path.join(folder, name, "command.log"), "w") as handle:
                handle.write(text)
        return folder

    def test_first_run_at_each_supply_is_kept(self):
        model = "undershoot_mv = 30\nmodel_input_lag_ns = {}\n"
        folder = self.runs([("a", 1.2, model.format(7.5)), ("b", 1.2, model.format(9.0)),
                            ("c", 1.1, model.format(8.0)), ("d", 1.1, "undershoot_mv = 50\n")])
        path = os.path.join(folder, "table.csv")
        records.collect_parameters(folder, path)
        table = records.read_parameters(path)
        self.assertEqual(table[1.2]["model_input_lag_ns"], 7.5)
        self.assertEqual(table[1.1]["model_input_lag_ns"], 8.0)
        self.assertEqual(table[1.1]["undershoot_mv"], 30.0)

    def test_missing_supply_fails(self):
        folder = self.runs([("a", 1.2, "undershoot_mv = 30\nmodel_input_lag_ns = 7.5\n")])
        with self.assertRaises(load_step.MeasureError):
            records.collect_parameters(folder, os.path.join(folder, "table.csv"), [1.2, 1.1])

    def test_garbled_figure_in_a_run_fails(self):
        folder = self.runs([("a", 1.2, "undershoot_mv = 30\nmodel_input_lag_ns = 7.x\n")])
        with self.assertRaises(load_step.MeasureError):
            records.collect_parameters(folder, os.path.join(folder, "table.csv"))

    def test_no_run_with_model_figures_fails(self):
        folder = self.runs([("a", 1.2, "undershoot_mv = 30\n")])
        with self.assertRaises(load_step.MeasureError):
            records.collect_parameters(folder, os.path.join(folder, "table.csv"))

    def test_empty_table_fails(self):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        handle.write("vdd,figure,value\n")
        handle.close()
        with self.assertRaises(load_step.MeasureError):
            records.read_parameters(handle.name)


class WakeRecord(unittest.TestCase):
    def plant_current(self, vout, vdd, conductance, saturation):
        drop = vdd - vout
        return conductance * drop * (1 + (vdd - 0.895) / saturation) / (1 + drop / saturation)

    def test_saturation_fit_returns_the_plant_it_came_from(self):
        levels = numpy.linspace(0.0, 1.0, 101)
        currents = self.plant_current(levels, 1.3, 660e-6, 0.47)
        conductance, saturation = records.fit_saturation(levels, currents, 1.3)
        self.assertAlmostEqual(conductance * 1e6, 660.0, delta=1.0)
        self.assertAlmostEqual(saturation, 0.47, delta=0.005)

    def test_unit_that_does_not_saturate_fails(self):
        levels = numpy.linspace(0.0, 1.0, 101)
        with self.assertRaises(load_step.MeasureError):
            records.fit_saturation(levels, 500e-6 * (1.3 - levels), 1.3)

    def test_current_of_the_wrong_sign_fails(self):
        levels = numpy.linspace(0.0, 1.0, 101)
        currents = -self.plant_current(levels, 1.3, 660e-6, 0.47)
        with self.assertRaises(load_step.MeasureError):
            records.fit_saturation(levels, currents, 1.3)

    def test_iv_lines_are_read_in_volts(self):
        text = "\n".join(f"iv {10 * index} mV: {1e-6 * index} A" for index in range(20))
        levels, currents = records.read_iv("noise\n" + text)
        self.assertAlmostEqual(levels[5], 0.05)
        self.assertAlmostEqual(currents[5], 5e-6)

    def test_garbled_iv_line_fails(self):
        text = "\n".join(f"iv {10 * index} mV: {1e-6 * index} A" for index in range(20))
        with self.assertRaises(load_step.MeasureError):
            records.read_iv(text + "\niv 200 mV: nan-ish A")

    def test_too_few_iv_lines_fail(self):
        with self.assertRaises(load_step.MeasureError):
            records.read_iv("iv 0 mV: 1e-6 A\n")

    def test_peak_and_return_after_the_release(self):
        # 1.0 V before the release is left out, the peak after it is 0.95 V,
        # and VOUT is back in the band from 400 ns
        time = numpy.arange(0.0, 1000.0, 1.0)
        vout = numpy.where(time < 40, 1.0, numpy.where(time < 50, 0.0,
                           numpy.where(time < 300, 0.95 * (time - 50) / 250,
                                       numpy.where(time < 400, 0.95, 0.9))))
        data = numpy.column_stack([time, vout, numpy.zeros_like(time)])
        peak, settle, final = records.wake_figures(data, release_ns=50.0)
        self.assertAlmostEqual(peak, 0.95, delta=1e-6)
        self.assertAlmostEqual(settle, 349.0, delta=1.0)
        self.assertAlmostEqual(final, 0.9)

    def test_record_that_ends_before_the_release_fails(self):
        data = numpy.column_stack([numpy.arange(0.0, 40.0), numpy.zeros(40), numpy.zeros(40)])
        with self.assertRaises(load_step.MeasureError):
            records.wake_figures(data, release_ns=50.0)

    def test_corner_without_a_process_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False) as handle:
            handle.write('[[corner]]\nname = "tt"\ntemp = 27\n')
        try:
            with self.assertRaises(load_step.MeasureError):
                records.read_corners(handle.name)
        finally:
            os.unlink(handle.name)

    def test_corners_are_read_in_order(self):
        corners = records.read_corners(os.path.join(here, "..", "signoff", "picoregulator.limits.toml"))
        self.assertEqual([corner["name"] for corner in corners], ["tt", "slow_cold", "slow_hot", "fast_hot"])
        self.assertEqual(corners[3]["process"], "ff")


if __name__ == "__main__":
    unittest.main()
