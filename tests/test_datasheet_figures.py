# datasheet table tests

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_figures as datasheet  # noqa: E402


def spec_folder(runs):
    """A spec folder with one log for each (bench, run, text)."""
    top = tempfile.mkdtemp()
    for bench, run, text in runs:
        folder = os.path.join(top, bench, run)
        os.makedirs(folder)
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(text)
    return top


class ReadFigures(unittest.TestCase):
    def test_figures_among_other_lines(self):
        top = spec_folder([("regulation", "tt_gain_4", "vmax = 9.1e-01 at= 6e-07\n"
                            "vout_error_mv = 10.7083\nripple_mv = 2.5e1\nNote: done\n")])
        figures = datasheet.read_figures(os.path.join(top, "regulation", "tt_gain_4", "run.log"))
        self.assertEqual(figures, {"vout_error_mv": 10.7083, "ripple_mv": 25.0})

    def test_garbled_value_fails(self):
        top = spec_folder([("regulation", "tt_gain_4", "vout_error_mv = 10.7.1\n")])
        with self.assertRaises(datasheet.FigureError):
            datasheet.read_figures(os.path.join(top, "regulation", "tt_gain_4", "run.log"))

    def test_log_without_figures_fails(self):
        top = spec_folder([("regulation", "tt_gain_4", "error: the transient stopped\n")])
        with self.assertRaises(datasheet.FigureError):
            datasheet.read_figures(os.path.join(top, "regulation", "tt_gain_4", "run.log"))

    def test_missing_log_fails(self):
        with self.assertRaises(datasheet.FigureError):
            datasheet.read_figures(os.path.join(tempfile.mkdtemp(), "run.log"))


class RunConditions(unittest.TestCase):
    def test_corner_with_underscore_and_conditions(self):
        corner, conditions = datasheet.run_conditions("slow_cold_gain_4_iload_0.0002_window_mv_20")
        self.assertEqual(corner, "slow_cold")
        self.assertEqual(conditions, {"gain": 4.0, "iload": 0.0002, "window_mv": 20.0})

    def test_corner_alone(self):
        self.assertEqual(datasheet.run_conditions("fast_hot"), ("fast_hot", {}))

    def test_unknown_corner_fails(self):
        with self.assertRaises(datasheet.FigureError):
            datasheet.run_conditions("nokit_gain_4")

    def test_condition_without_value_fails(self):
        with self.assertRaises(datasheet.FigureError):
            datasheet.run_conditions("tt_gain_4_window_mv")


class Spread(unittest.TestCase):
    def runs(self, first, second):
        return datasheet.bench_runs(spec_folder([
            ("regulation", "tt_gain_4_iload_0.001", f"vout_mean_mv = {first}\n"),
            ("regulation", "slow_hot_gain_4_iload_0.001", f"vout_mean_mv = {second}\n"),
            ("regulation", "fast_hot_gain_4_iload_0.004", "vout_mean_mv = 950\n"),
            ("regulation", "tt_gain_1_iload_0.001_vdd_1.1", "vout_mean_mv = 800\n")]), "regulation")

    def test_least_typical_greatest_in_both_orders(self):
        for first, second in ((896.0, 880.5), (880.5, 896.0)):
            values = datasheet.select(self.runs(first, second), "vout_mean_mv", iload=0.001, gain=4)
            least, typical, greatest = datasheet.spread(values)
            self.assertEqual((least, greatest), (880.5, 896.0))
            self.assertEqual(typical, first)

    def test_samples_of_a_corner_average_as_typical(self):
        least, typical, greatest = datasheet.spread({"tt": [1.0, 3.0], "slow_hot": [-4.0]})
        self.assertEqual((least, typical, greatest), (-4.0, 2.0, 3.0))

    def test_run_with_a_further_condition_is_left_out(self):
        with self.assertRaises(datasheet.FigureError):
            datasheet.select(self.runs(896.0, 880.5), "vout_mean_mv", iload=0.001)

    def test_run_without_a_condition_asked_for_is_left_out(self):
        with self.assertRaises(datasheet.FigureError):
            datasheet.select(self.runs(896.0, 880.5), "vout_mean_mv", iload=0.001, gain=4, window_mv=20)

    def test_supply_run_found_when_asked_for(self):
        values = datasheet.select(self.runs(896.0, 880.5), "vout_mean_mv", iload=0.001, gain=1, vdd=1.1)
        self.assertEqual(values, {"tt": [800.0]})

    def test_figure_not_printed_fails(self):
        with self.assertRaises(datasheet.FigureError):
            datasheet.select(self.runs(896.0, 880.5), "ripple_mv", iload=0.001)

    def test_no_matching_run_fails(self):
        with self.assertRaises(datasheet.FigureError):
            datasheet.select(self.runs(896.0, 880.5), "vout_mean_mv", iload=0.002)

    def test_missing_bench_fails(self):
        with self.assertRaises(datasheet.FigureError):
            datasheet.bench_runs(tempfile.mkdtemp(), "regulation")


class WriteTable(unittest.TestCase):
    def test_table_replaces_the_marked_block_only(self):
        path = os.path.join(tempfile.mkdtemp(), "datasheet.md")
        with open(path, "w") as handle:
            handle.write(f"# Title\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nAfter.\n")
        rows = [("VOUT", "mV", (880.5, 896.0, 899.0), "model")]
        datasheet.write_table(path, datasheet.characteristics_table(rows, "run 1"))
        text = open(path).read()
        self.assertNotIn("old", text)
        self.assertIn("| VOUT | 880.5 | 896 | 899 | mV | model |", text)
        self.assertTrue(text.startswith("# Title") and text.endswith("After.\n"))

    def test_missing_markers_fail(self):
        path = os.path.join(tempfile.mkdtemp(), "datasheet.md")
        with open(path, "w") as handle:
            handle.write("# Title\n")
        with self.assertRaises(datasheet.FigureError):
            datasheet.write_table(path, "table")


class ReadWave(unittest.TestCase):
    def test_two_columns(self):
        path = os.path.join(tempfile.mkdtemp(), "wave.txt")
        with open(path, "w") as handle:
            handle.write(" 0.0 0.1\n 1e-9 0.9\n")
        self.assertEqual(datasheet.read_wave(path), ([0.0, 1e-9], [0.1, 0.9]))

    def test_model_record_in_nanoseconds_with_header(self):
        path = os.path.join(tempfile.mkdtemp(), "model.txt")
        with open(path, "w") as handle:
            handle.write("time_ns vout units\n0.0 0.9 3\n2.5 0.85 4\n")
        time, value = datasheet.read_wave(path, header=True, time_scale=1e-9)
        self.assertEqual(value, [0.9, 0.85])
        self.assertAlmostEqual(time[1], 2.5e-9)

    def test_header_read_as_data_fails(self):
        path = os.path.join(tempfile.mkdtemp(), "model.txt")
        with open(path, "w") as handle:
            handle.write("time_ns vout units\n0.0 0.9 3\n")
        with self.assertRaises(datasheet.FigureError):
            datasheet.read_wave(path)

    def test_garbled_wave_fails(self):
        path = os.path.join(tempfile.mkdtemp(), "wave.txt")
        with open(path, "w") as handle:
            handle.write(" 0.0 0.1\n 1e-9 x\n")
        with self.assertRaises(datasheet.FigureError):
            datasheet.read_wave(path)

    def test_missing_wave_fails(self):
        with self.assertRaises(datasheet.FigureError):
            datasheet.read_wave(os.path.join(tempfile.mkdtemp(), "wave.txt"))


if __name__ == "__main__":
    unittest.main()
