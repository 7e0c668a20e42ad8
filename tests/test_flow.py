# flow report tests

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return flow.read_file(os.path.join(CASES, name), "test case")


def corner(setup, hold, period=10.0, slew=0, capacitance=0, fanout=0, antenna=0):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "clock_period_ns": period,
            "max_slew": slew, "max_capacitance": capacitance, "max_fanout": fanout,
            "antenna_nets": antenna}


class TimingLog(unittest.TestCase):
    def test_slack_and_period_of_one_corner(self):
        result = flow.read_timing_log(case("flow_timing_slow.log"))
        self.assertAlmostEqual(result["setup_slack_ns"], 0.192)
        self.assertAlmostEqual(result["hold_slack_ns"], 0.271)
        self.assertAlmostEqual(result["clock_period_ns"], 10.0)
        self.assertEqual((result["max_slew"], result["max_capacitance"], result["max_fanout"],
                          result["antenna_nets"]), (0, 0, 0, 0))

    def test_negative_slack_and_counts(self):
        result = flow.read_timing_log(case("flow_timing_fast.log"))
        self.assertAlmostEqual(result["setup_slack_ns"], -0.045)
        self.assertAlmostEqual(result["hold_slack_ns"], 0.114)
        self.assertEqual((result["max_slew"], result["max_capacitance"], result["max_fanout"],
                          result["antenna_nets"]), (3, 0, 1, 2))

    def test_garbled_slack_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_timing_log(case("flow_timing_garbled.log"))

    def test_truncated_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_timing_log(case("flow_timing_truncated.log"))

    def test_missing_count_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_timing_log(case("flow_timing_no_fanout.log"))

    def test_net_without_parasitics_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_timing_log(case("flow_timing_unannotated.log"))

    def test_untimed_output_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_timing_log(case("flow_timing_untimed.log"))

    def test_second_clock_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_timing_log(case("flow_timing_two_clocks.log"))

    def test_missing_log_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_file(os.path.join(CASES, "flow_timing_none.log"), "timing log")

    def test_empty_log_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_timing_log("")


class Derate(unittest.TestCase):
    def test_five_percent_both_ways(self):
        self.assertAlmostEqual(flow.read_derate_pct(case("flow_applied.sdc")), 5.0)

    def test_weakest_derate_counts(self):
        # cell delays early at 0.97 against 0.95 on nets
        self.assertAlmostEqual(flow.read_derate_pct(case("flow_applied_split.sdc")), 3.0)

    def test_derate_the_wrong_way_is_negative(self):
        self.assertAlmostEqual(flow.read_derate_pct(case("flow_applied_swapped.sdc")), -5.0)

    def test_missing_late_derate_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_derate_pct(case("flow_applied_no_late.sdc"))

    def test_late_derate_on_cells_alone_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_derate_pct(case("flow_applied_cell_only.sdc"))

    def test_garbled_factor_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_derate_pct("set_timing_derate -early 0.95x\nset_timing_derate -late 1.05\n")


class RouteLog(unittest.TestCase):
    def test_clean_route(self):
        self.assertEqual(flow.read_route_drc(case("flow_route.log")), 0)

    def test_last_pass_counts(self):
        self.assertEqual(flow.read_route_drc(case("flow_route_left.log")), 2)

    def test_unfinished_route_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_route_drc(case("flow_route_unfinished.log"))


class Combine(unittest.TestCase):
    def test_worst_setup_and_hold_in_both_orders(self):
        figures = flow.combine({"slow": corner(0.2, 0.5), "fast": corner(1.4, 0.1)}, 0)
        self.assertAlmostEqual(figures["setup_slack_ns"], 0.2)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.1)
        figures = flow.combine({"slow": corner(1.4, 0.1), "fast": corner(0.2, 0.5)}, 0)
        self.assertAlmostEqual(figures["setup_slack_ns"], 0.2)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.1)

    def test_negative_slack_is_the_worst(self):
        figures = flow.combine({"slow": corner(-0.3, 0.2), "fast": corner(0.1, -0.05)}, 0)
        self.assertAlmostEqual(figures["setup_slack_ns"], -0.3)
        self.assertAlmostEqual(figures["hold_slack_ns"], -0.05)

    def test_violations_add_up(self):
        # route 4, antenna 2, slew 3 at slow, capacitance 1 and fanout 5 at fast
        slow = corner(1.0, 1.0, slew=3, antenna=2)
        fast = corner(1.0, 1.0, capacitance=1, fanout=5, antenna=2)
        self.assertEqual(flow.combine({"slow": slow, "fast": fast}, 4)["violations"], 15)
        self.assertEqual(flow.combine({"slow": fast, "fast": slow}, 4)["violations"], 15)

    def test_period_of_the_timing_run(self):
        figures = flow.combine({"slow": corner(1.0, 1.0), "fast": corner(1.0, 1.0)}, 0)
        self.assertAlmostEqual(figures["clock_period_ns"], 10.0)

    def test_different_periods_fail(self):
        with self.assertRaises(flow.FlowError):
            flow.combine({"slow": corner(1.0, 1.0), "fast": corner(1.0, 1.0, period=20.0)}, 0)

    def test_missing_corner_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.combine({"slow": corner(1.0, 1.0)}, 0)


if __name__ == "__main__":
    unittest.main()
