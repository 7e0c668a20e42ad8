# quiescent measure tests

import os
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import quiescent  # noqa: E402


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class Average(unittest.TestCase):
    def test_sine_over_whole_periods_gives_offset(self):
        time = numpy.linspace(0, 4e-6, 4001)
        value = 30e-6 + 20e-6 * numpy.sin(2 * numpy.pi * time / 1e-6)
        self.assertAlmostEqual(quiescent.average(time, value, 1e-6, 3e-6) * 1e6, 30.0, places=3)

    def test_ramp_between_samples(self):
        time = numpy.array([0.0, 1.0, 2.0])
        value = numpy.array([0.0, 2.0, 4.0])
        self.assertAlmostEqual(quiescent.average(time, value, 0.5, 1.5), 2.0)

    def test_pulse_duty_cycle(self):
        time = numpy.array([0.0, 1.0, 1.0, 4.0])
        value = numpy.array([8.0, 8.0, 0.0, 0.0])
        self.assertAlmostEqual(quiescent.average(time, value, 0.0, 4.0), 2.0)

    def test_interval_outside_record_fails(self):
        time = numpy.array([0.0, 1.0])
        with self.assertRaises(quiescent.MeasureError):
            quiescent.average(time, time, 0.5, 2.0)

    def test_empty_interval_fails(self):
        time = numpy.array([0.0, 1.0])
        with self.assertRaises(quiescent.MeasureError):
            quiescent.average(time, time, 0.5, 0.5)


class DriftPeriods(unittest.TestCase):
    def test_starts_of_upward_corrections(self):
        instants = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9]
        below = [0, 1, 1, 0, 0, 0, 1, 0, 0, 1]
        above = [0, 0, 0, 0, 1, 0, 0, 0, 0, 0]
        self.assertEqual(quiescent.drift_starts(instants, below, above), [1, 6, 9])

    def test_both_asserted_is_no_upward_step(self):
        self.assertEqual(quiescent.drift_starts([0, 1, 2], [0, 1, 1], [0, 1, 0]), [2])

    def test_interval_spans_whole_periods(self):
        self.assertEqual(quiescent.averaging_interval([1.0, 2.0, 3.5, 5.0], 1.5, 4.0), (2.0, 3.5, 1))

    def test_held_code_uses_the_settled_part(self):
        self.assertEqual(quiescent.averaging_interval([0.5], 1.5, 4.0), (1.5, 4.0, 0))


class Current(unittest.TestCase):
    def test_signs_of_the_sources(self):
        # 1.08 mA from the supply, 12 uA from the reference, 1 mA out of VOUT, 20 uA into the controller
        total = quiescent.quiescent_current(-1.08e-3, -12e-6, 1e-3, -20e-6)
        self.assertAlmostEqual(total * 1e6, 112.0, places=6)

    def test_pin_current_is_subtracted_not_added(self):
        total = quiescent.quiescent_current(-1.1e-3, 0.0, 1.0e-3, 0.0)
        self.assertAlmostEqual(total * 1e6, 100.0, places=6)


class Table(unittest.TestCase):
    def test_reads_named_columns(self):
        path = write("time v(a) i(b)\n0 1 2\n1e-9 3 4\n")
        table = quiescent.read_table(path, ["time", "i(b)"])
        self.assertEqual(list(table["i(b)"]), [2.0, 4.0])

    def test_missing_file_fails(self):
        with self.assertRaises(quiescent.MeasureError):
            quiescent.read_table("/nonexistent/loop.txt", ["time"])

    def test_missing_column_fails(self):
        path = write("time v(a)\n0 1\n1 2\n")
        with self.assertRaises(quiescent.MeasureError):
            quiescent.read_table(path, ["time", "i(b)"])

    def test_garbled_number_fails(self):
        path = write("time v(a)\n0 1\n1 2x\n")
        with self.assertRaises(quiescent.MeasureError):
            quiescent.read_table(path, ["time", "v(a)"])

    def test_short_row_fails(self):
        path = write("time v(a)\n0 1\n1\n")
        with self.assertRaises(quiescent.MeasureError):
            quiescent.read_table(path, ["time", "v(a)"])

    def test_empty_file_fails(self):
        path = write("time v(a)\n")
        with self.assertRaises(quiescent.MeasureError):
            quiescent.read_table(path, ["time", "v(a)"])


class Replay(unittest.TestCase):
    def test_keeps_edges_and_end(self):
        time = numpy.linspace(0, 10e-9, 101)
        value = numpy.where(time > 5e-9, 1.2, 0.0)
        points = quiescent.pwl_from_samples(time, value, 2e-9)
        levels = [level for _, level in points]
        self.assertEqual(points[-1][0], time[-1])
        self.assertIn(1.2, levels)
        edge = [instant for instant, level in points if level == 1.2][0]
        self.assertLess(abs(edge - 5.1e-9), 0.11e-9)


class ReplaySpan(unittest.TestCase):
    def test_first_whole_periods(self):
        starts = [0.5e-6, 1.1e-6, 1.3e-6, 1.7e-6, 1.9e-6]
        interval = quiescent.averaging_interval(starts, 1e-6, 2e-6)
        self.assertEqual(quiescent.replay_window(starts, interval, 2), (1.1e-6, 1.7e-6))

    def test_fewer_periods_than_asked(self):
        starts = [1.1e-6, 1.3e-6]
        interval = quiescent.averaging_interval(starts, 1e-6, 2e-6)
        self.assertEqual(quiescent.replay_window(starts, interval, 2), (1.1e-6, 1.3e-6))

    def test_held_code_replays_ten_cycles(self):
        interval = quiescent.averaging_interval([], 1e-6, 2e-6)
        start, stop = quiescent.replay_window([], interval, 2)
        self.assertAlmostEqual(start, 1e-6)
        self.assertAlmostEqual(stop - start, 100e-9)

    def test_boost_is_taken_off_below(self):
        self.assertEqual(quiescent.register_code(20, True, False), 12)

    def test_boost_is_given_back_above(self):
        self.assertEqual(quiescent.register_code(20, False, True), 28)

    def test_no_boost_inside_or_with_both(self):
        self.assertEqual(quiescent.register_code(20, False, False), 20)
        self.assertEqual(quiescent.register_code(20, True, True), 20)

    def test_boost_saturates(self):
        self.assertEqual(quiescent.register_code(5, True, False), 0)
        self.assertEqual(quiescent.register_code(60, False, True), 64)

    def test_impossible_code_fails(self):
        with self.assertRaises(quiescent.MeasureError):
            quiescent.register_code(65, False, False)

    def test_shift_keeps_the_clock_phase(self):
        shift = quiescent.clock_shift(1.075e-6, 30e-9)
        self.assertAlmostEqual(shift / 10e-9, round(shift / 10e-9))
        self.assertGreaterEqual(1.075e-6 - shift, 30e-9)
        self.assertLess(1.075e-6 - shift, 40e-9)

    def test_start_before_the_load_fails(self):
        with self.assertRaises(quiescent.MeasureError):
            quiescent.clock_shift(20e-9, 30e-9)


if __name__ == "__main__":
    unittest.main()
