# routed power report tests

import os
import sys
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import routed_power  # noqa: E402

# report_power of OpenROAD as it prints it, with a VCD read before
REPORT = """Annotated 4120 pin activities.
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.000000e-06 2.000000e-07 1.000000e-08 1.210000e-06  10.0%
Combinational          3.000000e-06 4.000000e-06 5.000000e-08 7.050000e-06  58.3%
Clock                  2.000000e-06 1.800000e-06 3.000000e-08 3.830000e-06  31.7%
Macro                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                    0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
----------------------------------------------------------------
Total                  6.000000e-06 6.000000e-06 9.000000e-08 1.209000e-05 100.0%
                          49.6%      49.6%       0.7%
power report complete
"""


class Report(unittest.TestCase):
    def test_groups_and_total(self):
        groups = routed_power.read_power_report(REPORT)
        self.assertAlmostEqual(groups["Total"][3] * 1e6, 12.09)
        self.assertAlmostEqual(groups["Clock"][3] * 1e6, 3.83)
        self.assertAlmostEqual(groups["Sequential"][1] * 1e6, 0.2)

    def test_missing_total_fails(self):
        text = "\n".join(line for line in REPORT.splitlines() if not line.startswith("Total"))
        with self.assertRaises(routed_power.PowerError):
            routed_power.read_power_report(text)

    def test_garbled_number_fails(self):
        with self.assertRaises(routed_power.PowerError):
            routed_power.read_power_report(REPORT.replace("3.830000e-06", "3.83O000e-06"))

    def test_total_that_is_not_the_sum_fails(self):
        with self.assertRaises(routed_power.PowerError):
            routed_power.read_power_report(REPORT.replace("1.209000e-05 100.0%", "2.418000e-05 100.0%"))

    def test_unfinished_report_fails(self):
        with self.assertRaises(routed_power.PowerError):
            routed_power.read_power_report(REPORT.replace("power report complete\n", ""))

    def test_report_without_activity_fails(self):
        with self.assertRaises(routed_power.PowerError):
            routed_power.read_power_report(REPORT.replace("Annotated 4120", "Annotated 0"))


class Crossings(unittest.TestCase):
    def test_rising_then_falling_edge(self):
        # 0 to 1.2 V from 10 to 11 ns, back to 0 from 30 to 32 ns
        time = numpy.array([0, 10, 11, 30, 32, 40]) * 1e-9
        value = numpy.array([0, 0, 1.2, 1.2, 0, 0])
        first, events = routed_power.crossings(time, value, 0.6)
        self.assertFalse(first)
        self.assertEqual([level for _, level in events], [1, 0])
        self.assertAlmostEqual(events[0][0] * 1e9, 10.5)
        self.assertAlmostEqual(events[1][0] * 1e9, 31.0)

    def test_starting_high(self):
        time = numpy.array([0, 5, 6]) * 1e-9
        value = numpy.array([1.2, 1.2, 0])
        first, events = routed_power.crossings(time, value, 0.6)
        self.assertTrue(first)
        self.assertEqual(len(events), 1)
        self.assertAlmostEqual(events[0][0] * 1e9, 5.5)


class BenchLog(unittest.TestCase):
    def test_matching_code(self):
        log = "CODE t=108.050 units=20 expected=20\nCODE t=118.050 units=21 expected=21\nEND power_bench\n"
        self.assertEqual(routed_power.read_bench_log(log), 2)

    def test_code_that_differs_fails(self):
        log = "CODE t=108.050 units=20 expected=20\nCODE t=118.050 units=22 expected=21\nEND power_bench\n"
        with self.assertRaises(routed_power.PowerError):
            routed_power.read_bench_log(log)

    def test_unfinished_run_fails(self):
        with self.assertRaises(routed_power.PowerError):
            routed_power.read_bench_log("CODE t=108.050 units=20 expected=20\n")

    def test_run_without_checks_fails(self):
        with self.assertRaises(routed_power.PowerError):
            routed_power.read_bench_log("END power_bench\n")


class Bench(unittest.TestCase):
    def test_events_land_at_their_instants(self):
        # the delays of each schedule add up to the instants of the record
        below = (False, [(212.5e-9, 1), (221.25e-9, 0)])
        above = (True, [(150e-9, 0)])
        text = routed_power.bench_text(24, below, above, [(318.05e-9, 25)], 300e-9, 900e-9, "a.vcd")
        lines = [line.strip() for line in text.splitlines() if "BELOW = 1'b" in line and line.strip().startswith("#")]
        delays = [float(line.split()[0][1:]) for line in lines]
        self.assertAlmostEqual(delays[0], 212.5)
        self.assertAlmostEqual(sum(delays), 221.25)
        self.assertIn("reg ABOVE = 1'b1;", text)
        self.assertIn(".TCODE(7'd24)", text)
        self.assertIn("expected=25", text)


if __name__ == "__main__":
    unittest.main()
