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


class FormatValue(unittest.TestCase):
    def test_row_without_a_typical_gets_a_dash(self):
        table = datasheet.characteristics_table([("Power-down", "uA", (1.368, None, 1.368), "x")], "run 1")
        self.assertIn("| Power-down | 1.368 | – | 1.368 | uA | x |", table)


WAKE_FOLDERS = {"0.2 mA": "gain_4_iload_0.0002_window_mv_20",
                "1 mA": "gain_4_iload_0.001",
                "4 mA, 1.1 V": "gain_4_iload_0.004_vdd_1.1_window_mv_20"}
WAKE_SETTLE = {"0.2 mA": {"tt": 230.0, "slow_cold": 310.0, "slow_hot": 300.0, "fast_hot": 220.0},
               "1 mA": {"tt": 260.0, "slow_cold": 308.0, "slow_hot": 255.0, "fast_hot": 250.0},
               "4 mA, 1.1 V": {"tt": 560.0, "slow_cold": 590.0, "slow_hot": 586.0, "fast_hot": 605.0}}


def wake_spec(peaks=None, leave_out=None, text=None):
    """Wake-up runs of every row at every corner, and a 4 mA run at the corner's own supply."""
    runs = [("wakeup", "fast_hot_gain_4_iload_0.004_window_mv_20",
             "settle_ns = 999\nfinal_mv = 897\nwake_peak_mv = 905\n")]
    for load, folder in WAKE_FOLDERS.items():
        for corner, settle in WAKE_SETTLE[load].items():
            if (corner, load) == leave_out:
                continue
            peak = (peaks or {}).get((corner, load), 910.0)
            log = (text or {}).get((corner, load), f"settle_ns = {settle}\nfinal_mv = 899.5\nwake_peak_mv = {peak}\n")
            runs.append(("wakeup", f"{corner}_{folder}", log))
    return spec_folder(runs)


class WakeRows(unittest.TestCase):
    def rows(self, **options):
        return datasheet.wake_rows(datasheet.bench_runs(wake_spec(**options), "wakeup"))

    def test_each_load_from_its_own_runs(self):
        rows = self.rows()
        self.assertEqual([row[2] for row in rows[:3]],
                         [(220.0, 230.0, 310.0), (250.0, 260.0, 308.0), (560.0, 560.0, 605.0)])
        self.assertIn("4 mA, 1.1 V", rows[2][0])

    def test_greatest_peak_in_both_orders(self):
        for corner, load, other in (("slow_hot", "4 mA, 1.1 V", ("tt", "0.2 mA")),
                                    ("tt", "0.2 mA", ("slow_hot", "4 mA, 1.1 V"))):
            peak = self.rows(peaks={(corner, load): 925.3, other: 915.1})[3]
            self.assertEqual(peak[2], (None, None, 925.3))
            where = "slow_hot, 4 mA, 1.1 V" if corner == "slow_hot" else "tt, 0.2 mA"
            self.assertTrue(peak[3].endswith(f"at {where}"), peak[3])

    def test_missing_corner_fails(self):
        with self.assertRaises(datasheet.FigureError):
            self.rows(leave_out=("slow_cold", "0.2 mA"))

    def test_missing_peak_fails(self):
        with self.assertRaises(datasheet.FigureError):
            self.rows(text={("tt", "1 mA"): "settle_ns = 260\nfinal_mv = 899.5\n"})

    def test_peak_below_final_fails(self):
        with self.assertRaises(datasheet.FigureError):
            self.rows(text={("tt", "1 mA"): "settle_ns = 260\nfinal_mv = 899.5\nwake_peak_mv = 0\n"})

    def test_settle_before_release_fails(self):
        with self.assertRaises(datasheet.FigureError):
            self.rows(text={("tt", "1 mA"): "settle_ns = -50.1\nfinal_mv = 899.5\nwake_peak_mv = 910\n"})

    def test_curves_of_every_corner_at_each_load(self):
        top = wake_spec()
        runs = datasheet.bench_runs(top, "wakeup")
        for _, _, _, folder in runs:
            with open(os.path.join(folder, "vout_wave.txt"), "w") as handle:
                handle.write(" 0.0 0.0\n 1e-6 0.9\n")
        curves = datasheet.wake_curves(runs)
        self.assertEqual([label for label, _ in curves], list(WAKE_FOLDERS))
        self.assertEqual([sorted(wave[0] for wave in waves) for _, waves in curves], [sorted(datasheet.CORNERS)] * 3)

    def test_curve_without_a_corner_fails(self):
        top = wake_spec(leave_out=("fast_hot", "1 mA"))
        runs = datasheet.bench_runs(top, "wakeup")
        for _, _, _, folder in runs:
            with open(os.path.join(folder, "vout_wave.txt"), "w") as handle:
                handle.write(" 0.0 0.0\n 1e-6 0.9\n")
        with self.assertRaises(datasheet.FigureError):
            datasheet.wake_curves(runs)


def record(text):
    path = os.path.join(tempfile.mkdtemp(), "record.csv")
    with open(path, "w") as handle:
        handle.write(text)
    return path


PHASE_HEAD = ("# generated by model/records.py: make undershoot-phase at b0fb45d, model sweep\n"
              "corner,source,period_cycles,phase_index,phase,step_ns,undershoot_mv,prestep_mv,turned\n")


def phase_record(tt_worst, fast_worst, transistors=True, garble=False):
    lines = [f"tt,model,2,0,0,400,17.4,890.2,1", f"tt,model,2,1,0.125,402.5,{tt_worst},890.1,1",
             "tt,model,2,2,0.25,405,10.1,890.1,1",
             f"fast_hot,model,1,0,0,400,{fast_worst},907.3,1", "fast_hot,model,1,1,0.25,402.5,41.2,907.3,1",
             "slow_cold,model,1,0,0,1250,40.15,904.1,1", "slow_cold,model,1,1,0.25,1252.5,46.14,904.1,1",
             "slow_hot,model,1,0,0,1080,28.36,890.4,1", "slow_hot,model,1,1,0.25,1082.5,31.48,890.4,1",
             "tt,transistors,2,0,0,400,17.1,889.9,1", "tt,bench_model,2,0,0,400,17.4,890.2,1",
             "fast_hot,transistors,1,0,0,400,44.6,908.6,1"]
    if transistors:
        lines += ["tt,transistors,2,1,0.125,402.5,35.96,903.5,1", "tt,bench_model,2,1,0.125,402.5,53.44,nan,1"]
    if garble:
        lines[1] = "tt,model,2,1,0.125,402.5,5x.4,890.1,1"
    return record(PHASE_HEAD + "\n".join(lines) + "\n")


class UndershootPhase(unittest.TestCase):
    def test_worst_model_instant_and_transistors_there(self):
        model, transistors = datasheet.undershoot_rows(phase_record(53.44, 47.59))
        self.assertEqual(model[2], (31.48, 53.44, 53.44))
        self.assertIn("worst at tt with the step at 402.5 ns (phase 1 of 3)", model[3])
        self.assertIn("at b0fb45d", model[3])
        self.assertEqual(transistors[2], (35.96, 35.96, 44.6))
        self.assertIn("tt at 402.5 ns, fast_hot at 400 ns", transistors[3])

    def test_worst_at_the_other_corner(self):
        path = phase_record(23.44, 57.59)
        record = datasheet.undershoot_phase(path)
        self.assertEqual(record["worst_corner"], "fast_hot")
        self.assertEqual(record["worst"]["fast_hot"], (57.59, 400.0, 0, 2))
        self.assertEqual(record["worst"]["tt"], (23.44, 402.5, 1, 3))
        self.assertEqual(record["checked"]["fast_hot"], (400.0, 44.6))
        model, _ = datasheet.undershoot_rows(path)
        self.assertEqual(model[2], (23.44, 23.44, 57.59))

    def test_no_transistors_at_the_worst_instant_fails(self):
        with self.assertRaises(datasheet.FigureError):
            datasheet.undershoot_phase(phase_record(53.44, 47.59, transistors=False))

    def test_garbled_undershoot_fails(self):
        with self.assertRaises(datasheet.FigureError):
            datasheet.undershoot_phase(phase_record(53.44, 47.59, garble=True))

    def test_missing_corner_fails(self):
        text = open(phase_record(53.44, 47.59)).read()
        path = record("\n".join(line for line in text.splitlines() if not line.startswith("slow_hot")) + "\n")
        with self.assertRaises(datasheet.FigureError):
            datasheet.undershoot_phase(path)

    def test_record_without_source_line_fails(self):
        text = open(phase_record(53.44, 47.59)).read()
        with self.assertRaises(datasheet.FigureError):
            datasheet.undershoot_phase(record(text.split("\n", 1)[1]))

    def test_missing_record_fails(self):
        with self.assertRaises(datasheet.FigureError):
            datasheet.undershoot_phase(os.path.join(tempfile.mkdtemp(), "undershoot_phase.csv"))


NOISE_HEAD = ("# generated by scripts/comparator_noise.py: make comparator-noise at 08ac9a0, schematic netlist "
              "build/spice/window.spice\ncorner,path,gain,input_rms_mv\n")
NOISE_ROWS = ["tt,lower,6.091,0.2848", "tt,upper,6.078,0.2850", "fast_hot,lower,5.078,0.3413",
              "fast_hot,upper,4.601,0.3470", "slow_hot,lower,5.147,0.3551", "slow_hot,upper,5.137,0.7104"]


class ComparatorNoise(unittest.TestCase):
    def test_least_typical_greatest_in_both_orders(self):
        for rows in (NOISE_ROWS, NOISE_ROWS[::-1]):
            (row,) = datasheet.noise_rows(record(NOISE_HEAD + "\n".join(rows) + "\n"))
            self.assertEqual(row[2][0], 0.2848)
            self.assertAlmostEqual(row[2][1], 0.2849)
            self.assertEqual(row[2][2], 0.7104)
            self.assertTrue(row[0].endswith("tt, slow_hot, fast_hot"), row[0])
            self.assertIn("schematic window", row[3])
            self.assertIn("no periodic noise analysis", row[3])

    def test_zero_noise_fails(self):
        with self.assertRaises(datasheet.FigureError):
            datasheet.comparator_noise(record(NOISE_HEAD + "\n".join(NOISE_ROWS[:-1] + ["slow_hot,upper,5.1,0"])))

    def test_missing_path_fails(self):
        with self.assertRaises(datasheet.FigureError):
            datasheet.comparator_noise(record(NOISE_HEAD + "\n".join(NOISE_ROWS[:-1])))

    def test_garbled_noise_fails(self):
        with self.assertRaises(datasheet.FigureError):
            datasheet.comparator_noise(record(NOISE_HEAD + "\n".join(NOISE_ROWS[:-1] + ["slow_hot,upper,5.1,0.35.5"])))

    def test_missing_record_fails(self):
        with self.assertRaises(datasheet.FigureError):
            datasheet.comparator_noise(os.path.join(tempfile.mkdtemp(), "comparator_noise.csv"))


LIGHT_HEAD = ("# generated by scripts/wake_light_loads.py: make wake-light-loads at 1fe028b, signoff sim\n"
              "load_ma,settle_ns,wake_peak_mv,final_mv,in_band\n")
LIGHT_ROWS = ["0.01,1180.2,1065.0,1053.0,no", "0.05,412.5,931.0,905.0,yes", "0.2,230.3,912.4,899.5,yes"]


class LightLoads(unittest.TestCase):
    def test_least_load_in_band_in_both_orders(self):
        for rows in (LIGHT_ROWS, LIGHT_ROWS[::-1]):
            (row,) = datasheet.light_load_rows(record(LIGHT_HEAD + "\n".join(rows) + "\n"))
            self.assertEqual(row[2], (0.05, None, None))
            self.assertIn("0.01, 0.05, 0.2 mA", row[3])
            self.assertIn("at 1fe028b", row[3])

    def test_settled_but_outside_the_band_is_not_in_band(self):
        self.assertFalse(datasheet.in_band(400.0, 936.0))
        self.assertFalse(datasheet.in_band(1000.5, 900.0))
        self.assertTrue(datasheet.in_band(999.5, 865.5))

    def test_in_band_that_does_not_follow_fails(self):
        with self.assertRaises(datasheet.FigureError):
            datasheet.light_loads(record(LIGHT_HEAD + "0.01,1180.2,1065.0,1053.0,yes\n"))

    def test_no_load_in_band_fails(self):
        with self.assertRaises(datasheet.FigureError):
            datasheet.light_load_rows(record(LIGHT_HEAD + LIGHT_ROWS[0] + "\n"))

    def test_garbled_row_fails(self):
        with self.assertRaises(datasheet.FigureError):
            datasheet.light_loads(record(LIGHT_HEAD + "0.05,412.5,,905.0,yes\n"))

    def test_missing_record_fails(self):
        with self.assertRaises(datasheet.FigureError):
            datasheet.light_loads(os.path.join(tempfile.mkdtemp(), "wake_light_loads.csv"))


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
