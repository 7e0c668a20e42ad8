# quiescent measure tests

import contextlib
import io
import os
import re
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


class ClockRate(unittest.TestCase):
    # step clock: 5 TM pulses from 5 ns, one pulse across the start of the
    # interval at 1 us, then 25 pulses every 40 ns from 1010 ns
    @staticmethod
    def clock(high=1.2, tm_pulses=5):
        rises = [5e-9 + 10e-9 * k for k in range(tm_pulses)] + [0.998e-6]
        rises += [1.010e-6 + 40e-9 * k for k in range(25)]
        time, value = [0.0], [0.0]
        for rise in rises:
            time += [rise, rise + 50e-12, rise + 4e-9, rise + 4.05e-9]
            value += [0.0, high, high, 0.0]
        time += [2.1e-6]
        value += [0.0]
        return numpy.array(time), numpy.array(value)

    def test_rising_edges_in_the_interval(self):
        time, value = self.clock()
        rate = quiescent.clock_rate(time, value, 1.2, 1e-6, 2e-6, 50e-9)
        self.assertAlmostEqual(rate, 25.0)

    def test_rate_is_per_microsecond(self):
        time, value = self.clock()
        rate = quiescent.clock_rate(time, value, 1.2, 1e-6, 1.5e-6, 50e-9)
        # rises at 1010 to 1490 ns: 13 in 0.5 us
        self.assertAlmostEqual(rate, 26.0)

    def test_stuck_at_half_rail_fails(self):
        time = numpy.array([0.0, 2.1e-6])
        with self.assertRaises(quiescent.MeasureError):
            quiescent.clock_rate(time, numpy.array([0.6, 0.6]), 1.2, 1e-6, 2e-6, 50e-9)

    def test_low_swing_fails(self):
        time, value = self.clock(high=0.6)
        with self.assertRaises(quiescent.MeasureError):
            quiescent.clock_rate(time, value, 1.2, 1e-6, 2e-6, 50e-9)

    def test_no_tm_pulses_fails(self):
        time, value = self.clock(tm_pulses=0)
        with self.assertRaises(quiescent.MeasureError):
            quiescent.clock_rate(time, value, 1.2, 1e-6, 2e-6, 50e-9)

    def test_interval_outside_record_fails(self):
        time, value = self.clock()
        with self.assertRaises(quiescent.MeasureError):
            quiescent.clock_rate(time, value, 1.2, 1e-6, 3e-6, 50e-9)


class Compression(unittest.TestCase):
    def test_idle_cycles_far_from_activity_are_left_out(self):
        active = [False] * 20
        active[5] = True
        kept, reference = quiescent.compress_cycles(active, 3)
        self.assertEqual(kept, [2, 3, 4, 5, 6, 7, 8])
        self.assertEqual(reference, [2, 3, 7, 8])

    def test_held_code_replays_every_cycle(self):
        kept, reference = quiescent.compress_cycles([False] * 10, 3)
        self.assertEqual(kept, list(range(10)))
        self.assertEqual(reference, list(range(10)))

    def test_no_idle_reference_fails(self):
        active = [True, False, False, False, False, True] + [False] * 6
        with self.assertRaises(quiescent.MeasureError):
            quiescent.compress_cycles(active, 1)

    def test_activity_is_seen_anywhere_in_a_cycle(self):
        # a decision from 27 to 29 ns lies in the cycle from 20 to 30 ns only
        time = numpy.array([0.0, 27e-9, 27.01e-9, 29e-9, 29.01e-9, 60e-9])
        value = numpy.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
        active = quiescent.active_cycles(time, [value], 0.6, 0.0, 5)
        self.assertEqual(active, [False, False, True, False, False])

    def test_left_out_cycles_take_the_idle_charge(self):
        # three replayed cycles: 10 uA, 10 uA, 70 uA; 7 cycles left out at the
        # 10 uA of the idle reference: mean (10*9 + 70)/10 = 16 uA
        period = quiescent.CLOCK_PERIOD
        time = numpy.array([0.0, 20e-9, 20e-9 + 1e-15, 31e-9])
        current = numpy.array([10e-6, 10e-6, 70e-6, 70e-6])
        mean = quiescent.mean_over_cycles(
            quiescent.cycle_charges(time, current, [0.0, period, 2 * period]), [0, 1], 10)
        self.assertAlmostEqual(mean * 1e6, 16.0, places=3)

    def test_all_replayed_is_the_plain_average(self):
        period = quiescent.CLOCK_PERIOD
        time = numpy.array([0.0, 31e-9])
        current = numpy.array([0.0, 31e-6])
        mean = quiescent.mean_over_cycles(
            quiescent.cycle_charges(time, current, [0.0, period, 2 * period]), [], 3)
        self.assertAlmostEqual(mean * 1e6, 15.0, places=3)

    def test_runs_of_consecutive_cycles(self):
        clusters = quiescent.replay_clusters([0, 1, 2, 5, 6, 9])
        self.assertEqual(clusters, [[0, 1, 2], [5, 6], [9]])

    def test_one_run_when_every_cycle_is_kept(self):
        self.assertEqual(quiescent.replay_clusters([0, 1, 2, 3]), [[0, 1, 2, 3]])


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
        points = quiescent.pwl_from_samples(time, value)
        levels = [level for _, level in points]
        self.assertEqual(points[-1][0], time[-1])
        self.assertIn(1.2, levels)
        edge = [instant for instant, level in points if level == 1.2][0]
        self.assertLess(abs(edge - 5.1e-9), 0.11e-9)

    def test_flat_stretches_hold_no_breakpoint(self):
        # A decision that wanders by microvolts gives a point only at each end
        # and around its one edge: the start, the last low sample, the first
        # high sample and the end.
        time = numpy.linspace(0, 100e-9, 1001)
        value = numpy.where(time > 50e-9, 1.2, 0.0) + 5e-6 * numpy.sin(time / 1e-9)
        points = quiescent.pwl_from_samples(time, value)
        self.assertEqual([instant for instant, _ in points], [time[0], time[500], time[501], time[-1]])

    def test_edge_starts_where_it_started(self):
        # ramp from 0 to 1.2 V over 1 ns from 20 ns: the PWL keeps within the
        # tolerance of the record everywhere, before the edge too
        time = numpy.linspace(0, 40e-9, 4001)
        value = numpy.clip((time - 20e-9) / 1e-9, 0, 1) * 1.2
        points = quiescent.pwl_from_samples(time, value)
        pwl_time = numpy.array([instant for instant, _ in points])
        pwl_value = numpy.array([level for _, level in points])
        error = numpy.max(numpy.abs(numpy.interp(time, pwl_time, pwl_value) - value))
        self.assertLessEqual(error, quiescent.EDGE_TOLERANCE)
        self.assertLess(numpy.interp(19.9e-9, pwl_time, pwl_value), quiescent.EDGE_TOLERANCE)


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


class RoutedNetlist(unittest.TestCase):
    def fake_root(self, folder, digest=None):
        for path in ["rtl/controller.sv", "scripts/flow.py", "scripts/routed_to_spice.py",
                     "flow/controller/config.mk"]:
            os.makedirs(os.path.join(folder, os.path.dirname(path)), exist_ok=True)
            with open(os.path.join(folder, path), "w") as handle:
                handle.write(f"{path}\n")
        if digest is not None:
            os.makedirs(os.path.join(folder, "cells"))
            with open(os.path.join(folder, quiescent.ROUTED_NETLIST), "w") as handle:
                handle.write(f"* controller\n* sources sha256 {digest}\n.subckt controller\n.ends\n")

    def test_current_netlist_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            self.fake_root(folder)
            self.fake_root(folder, quiescent.source_digest(folder))
            quiescent.check_routed_netlist(folder)

    def test_stale_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.fake_root(folder, "0" * 64)
            with self.assertRaises(quiescent.MeasureError):
                quiescent.check_routed_netlist(folder)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.fake_root(folder)
            with self.assertRaises(quiescent.MeasureError):
                quiescent.check_routed_netlist(folder)

    def test_netlist_without_digest_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.fake_root(folder, "not a digest")
            with self.assertRaises(quiescent.MeasureError):
                quiescent.check_routed_netlist(folder)


class WholeBench(unittest.TestCase):
    # Known loop record: 1.1 mA from the supply, 12 uA from VREF, 1 mA out of
    # VOUT, 6 units on. DBELOW pulses at 400, 700 and 1000 ns, so the
    # average runs over two drift periods from the register edge at 405 ns
    # to the one at 1005 ns. VOUT sits at 880 mV before and swings around
    # 900 mV inside. REGCLK pulses five times in TM and twice at each
    # decision, so four rising edges fall in (405, 1005] ns. The replay
    # gives 17 uA on the controller's rail and 3 uA on its clock gate's.
    GRID = 0.25e-9

    def loop_record(self, path, drop=None):
        time = numpy.arange(0.0, 1.5e-6 + self.GRID / 2, self.GRID)

        def pulses(starts, width):
            value = numpy.zeros_like(time)
            for start in starts:
                value[(time >= start - 1e-13) & (time <= start + width)] = 1.2
            return value

        interval = time >= 405e-9
        columns = {
            "time": time,
            "v(clk)": numpy.zeros_like(time),
            "v(xdut.dbelow)": pulses([400e-9, 700e-9, 1000e-9], 8e-9),
            "v(xdut.dabove)": numpy.zeros_like(time),
            "v(xdut.regclk)": pulses([5.25e-9 + 10e-9 * k for k in range(5)]
                                     + [instant + offset for instant in (405.25e-9, 705.25e-9, 1005.25e-9)
                                        for offset in (0.0, 10e-9)], 4e-9),
            "v(vout)": numpy.where(interval, 0.9 + 0.01 * numpy.sin(2 * numpy.pi * (time - 405e-9) / 200e-9),
                                   0.88),
            "i(vsupply)": numpy.full_like(time, -1.1e-3),
            "i(vreference)": numpy.full_like(time, -12e-6),
            "i(vsense)": numpy.full_like(time, 1e-3),
        }
        for unit in range(quiescent.UNITS):
            columns[f"v(xdut.code{unit})"] = numpy.full_like(time, 1.2 if unit < 6 else 0.0)
        if drop:
            del columns[drop]
        numpy.savetxt(path, numpy.column_stack(list(columns.values())), header=" ".join(columns),
                      comments="", fmt="%.9g")

    def replay_record(self, deck, path):
        with open(deck) as handle:
            stop = float(re.search(r"^tran \S+ (\S+)", handle.read(), re.M).group(1))
        time = numpy.linspace(0.0, stop, 2001)
        columns = {"time": time, "i(vcontroller)": numpy.full_like(time, -17e-6),
                   "i(vcoreclk)": numpy.full_like(time, -3e-6)}
        columns.pop(getattr(self, "replay_drop", None), None)
        numpy.savetxt(path, numpy.column_stack(list(columns.values())), header=" ".join(columns),
                      comments="", fmt="%.9g")

    def measure(self, drop=None):
        def fake_ngspice(deck, log):
            open(log, "w").close()
            data = deck[:-len(".sp")] + ".txt"
            if deck.endswith("loop.sp"):
                self.loop_record(data, drop)
            else:
                self.replay_record(deck, data)

        root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
        saved = (os.getcwd(), dict(os.environ), quiescent.run_ngspice)
        output = io.StringIO()
        with tempfile.TemporaryDirectory() as folder:
            try:
                os.chdir(root)
                os.environ.update(SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice",
                                  SIGNOFF_DIR=folder, SIGNOFF_ILOAD="0.001", SIGNOFF_VDD="1.2")
                quiescent.run_ngspice = fake_ngspice
                with contextlib.redirect_stdout(output):
                    code = quiescent.main()
            finally:
                os.chdir(saved[0])
                os.environ.clear()
                os.environ.update(saved[1])
                quiescent.run_ngspice = saved[2]
        text = output.getvalue()
        print("  " + " ".join(text.split("\n")[-9:]), flush=True)
        figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
        return code, figures, text

    def test_figures_of_a_known_record(self):
        code, figures, _ = self.measure()
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["iq_ua"], 132.0, delta=0.05)
        self.assertAlmostEqual(figures["iq_controller_ua"], 20.0, delta=0.05)
        self.assertAlmostEqual(figures["iq_coreclk_ua"], 3.0, delta=0.05)
        self.assertAlmostEqual(figures["iq_analog_ua"], 112.0, delta=0.05)
        self.assertAlmostEqual(figures["vout_mean_mv"], 900.0, delta=0.05)
        self.assertAlmostEqual(figures["clock_rate_per_us"], 4 / 0.6, delta=0.01)
        self.assertEqual(figures["drift_periods"], 2)

    def test_missing_clock_gate_current_gives_no_figure(self):
        self.replay_drop = "i(vcoreclk)"
        code, figures, text = self.measure()
        self.assertEqual(code, 1)
        self.assertNotIn("iq_ua", figures)
        self.assertIn("no column i(vcoreclk)", text)

    def test_missing_clock_column_gives_no_figure(self):
        code, figures, text = self.measure(drop="v(xdut.regclk)")
        self.assertEqual(code, 1)
        self.assertNotIn("iq_ua", figures)
        self.assertIn("no column v(xdut.regclk)", text)


if __name__ == "__main__":
    unittest.main()
