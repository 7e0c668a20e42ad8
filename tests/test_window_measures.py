# window bench measure tests
#
# Each test runs the .control block of the window bench on known decisions in
# place of the block: VOUT ramps from 879 to 921 mV and back at 0.5 mV per
# 10 ns clock cycle (the bench's own ramp moves 1 mV a cycle), and BELOW and
# ABOVE flip after chosen clock edges. The bench reads VOUT half a clock period
# before the edge that made each flip, so every crossing below lies a quarter of
# a millivolt before VOUT at that edge: lower on the way up, higher on the way
# down.

import os
import unittest

from bench_control import control_block, here, run_deck


def run(case):
    with open(os.path.join(here, "cases", "window_" + case + ".cir")) as handle:
        circuit = handle.read()
    deck = f"window measure test\n{circuit}\n{control_block('window')}\n.end\n"
    return run_deck(deck, f"window on {case}")


class Crossings(unittest.TestCase):
    def check(self, figures, expected):
        for name, value in expected.items():
            with self.subTest(figure=name):
                self.assertAlmostEqual(figures[name], value, delta=0.02)

    def test_lower_edge_worst(self):
        figures, errors = run("low_worst")
        self.assertEqual(errors, [])
        self.check(figures, {"edge_low_up_mv": 1.75, "edge_low_down_mv": -1.25, "edge_high_up_mv": 0.75,
                             "edge_high_down_mv": -0.25, "hysteresis_low_mv": 3.0,
                             "hysteresis_high_mv": 1.0, "hysteresis_mv": 3.0, "edge_error_mv": 1.75,
                             "decision_ns": 1.2, "idd_ua": 20.0, "iref_ua": 12.5})

    def test_upper_edge_worst(self):
        figures, errors = run("high_worst")
        self.assertEqual(errors, [])
        self.check(figures, {"edge_low_up_mv": 0.25, "edge_low_down_mv": -0.75, "edge_high_up_mv": 2.25,
                             "edge_high_down_mv": -2.75, "hysteresis_low_mv": 1.0,
                             "hysteresis_high_mv": 5.0, "hysteresis_mv": 5.0, "edge_error_mv": 2.75,
                             "decision_ns": 0.9, "idd_ua": 35.0, "iref_ua": 10.0})

    def test_lower_edge_falling_worst(self):
        figures, errors = run("low_down_worst")
        self.assertEqual(errors, [])
        self.check(figures, {"edge_low_down_mv": -3.75, "hysteresis_mv": 4.5, "edge_error_mv": 3.75,
                             "decision_ns": 1.5})

    def test_upper_edge_rising_worst_and_negative_hysteresis(self):
        figures, errors = run("high_up_worst")
        self.assertEqual(errors, [])
        self.check(figures, {"edge_low_up_mv": -1.25, "edge_low_down_mv": 2.25, "edge_high_up_mv": 5.75,
                             "edge_high_down_mv": 3.75, "hysteresis_low_mv": -3.5,
                             "hysteresis_high_mv": 2.0, "hysteresis_mv": -3.5, "edge_error_mv": 5.75,
                             "decision_ns": 0.8})

    def test_the_benchs_own_ramp(self):
        figures, errors = run("fast_ramp")
        self.assertEqual(errors, [])
        self.check(figures, {"edge_low_up_mv": 1.5, "edge_low_down_mv": -1.5, "edge_high_up_mv": 0.5,
                             "edge_high_down_mv": -0.5, "hysteresis_low_mv": 3.0,
                             "hysteresis_high_mv": 1.0, "hysteresis_mv": 3.0, "edge_error_mv": 1.5,
                             "decision_ns": 0.6, "idd_ua": 20.0, "iref_ua": 12.5})


class NoFigure(unittest.TestCase):
    def check_no_figure(self, case):
        figures, errors = run(case)
        self.assertNotIn("edge_error_mv", figures)
        self.assertNotIn("hysteresis_mv", figures)
        self.assertTrue(errors, "no error line")

    def test_lower_edge_not_found_on_the_way_down(self):
        self.check_no_figure("lower_never_set")

    def test_upper_edge_not_found(self):
        self.check_no_figure("upper_never_set")

    def test_flip_long_after_the_clock_edge(self):
        self.check_no_figure("late_flip")

    def test_swapped_decisions(self):
        self.check_no_figure("swapped")

    def test_no_vout(self):
        self.check_no_figure("no_vout")

    def test_no_above_source(self):
        self.check_no_figure("no_above")

    def test_no_clock_period(self):
        self.check_no_figure("no_clock_period")


if __name__ == "__main__":
    unittest.main()
