# logic runner tests

import os
import subprocess
import sys
import tempfile
import unittest

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(here)
sys.path.insert(0, os.path.join(root, "scripts"))
import logic  # noqa: E402


def case(name):
    return os.path.join(here, "cases", name)


class BenchLog(unittest.TestCase):
    def test_passing_log_counts_its_checks(self):
        checks, failures = logic.read_bench_log(case("logic_bench_pass.log"), "rtl")
        self.assertEqual(checks, 120)
        self.assertEqual(failures, [])

    def test_failures_are_counted_once_each(self):
        checks, failures = logic.read_bench_log(case("logic_bench_three_failures.log"), "netlist")
        self.assertEqual(checks, 500)
        self.assertEqual(len(failures), 3)

    def test_failure_fields_keep_their_places(self):
        _, failures = logic.read_bench_log(case("logic_bench_three_failures.log"), "netlist")
        self.assertEqual(failures[0], ("netlist", "test_mode_inside", "168", "CODE", "0", "10"))
        self.assertEqual(failures[1], ("netlist", "take_back_gain_3", "372", "CODE", "36", "35"))

    def test_end_count_that_differs_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_bench_log(case("logic_bench_count_differs.log"), "rtl")

    def test_swapped_fields_fail(self):
        with self.assertRaises(logic.LogicError):
            logic.read_bench_log(case("logic_bench_swapped_fields.log"), "rtl")

    def test_line_after_the_end_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_bench_log(case("logic_bench_end_first.log"), "rtl")

    def test_garbled_cycle_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_bench_log(case("logic_bench_garbled_cycle.log"), "rtl")

    def test_missing_end_line_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_bench_log(case("logic_bench_no_end.log"), "rtl")

    def test_zero_checks_fail(self):
        with self.assertRaises(logic.LogicError):
            logic.read_bench_log(case("logic_bench_no_checks.log"), "rtl")

    def test_failure_outside_a_case_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_bench_log(case("logic_bench_case_not_started.log"), "rtl")

    def test_stray_line_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_bench_log(case("logic_bench_stray_line.log"), "rtl")

    def test_log_of_another_view_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_bench_log(case("logic_bench_pass.log"), "netlist")

    def test_missing_file_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_bench_log(case("logic_bench_absent.log"), "rtl")


class ResetLog(unittest.TestCase):
    def test_clean_log(self):
        self.assertEqual(logic.read_reset_log(case("logic_reset_rtl_clean.log"), "rtl"), (1206, []))

    def test_unknown_outputs_are_counted(self):
        checks, unknown = logic.read_reset_log(case("logic_reset_netlist_two_unknown.log"), "netlist")
        self.assertEqual(checks, 1206)
        self.assertEqual([entry[3] for entry in unknown], ["CODE[24]", "REGCLK"])
        self.assertEqual([entry[4] for entry in unknown], ["x", "z"])

    def test_garbled_value_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_reset_log(case("logic_reset_garbled.log"), "rtl")

    def test_missing_end_line_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_reset_log(case("logic_reset_no_end.log"), "rtl")

    def test_log_of_another_view_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_reset_log(case("logic_reset_other_view.log"), "rtl")

    def test_missing_file_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_reset_log(case("logic_reset_absent.log"), "rtl")


class Summary(unittest.TestCase):
    benches = [("rtl", case("logic_bench_pass.log")), ("netlist", case("logic_bench_three_failures.log"))]
    resets = [("rtl", case("logic_reset_rtl_clean.log")), ("netlist", case("logic_reset_netlist_two_unknown.log"))]

    def check(self, figures):
        self.assertEqual(figures["failures"], 3)
        self.assertEqual(figures["unknown_outputs"], 2)
        self.assertEqual(figures["checks"], 620)
        self.assertEqual(figures["reset_checks"], 2412)

    def test_views_add_up(self):
        self.check(logic.summarize(self.benches, self.resets))

    def test_views_add_up_in_the_other_order(self):
        self.check(logic.summarize(self.benches[::-1], self.resets[::-1]))

    def test_one_bad_view_fails_the_whole(self):
        with self.assertRaises(logic.LogicError):
            logic.summarize(self.benches + [("rtl", case("logic_bench_no_end.log"))], self.resets)


class Runner(unittest.TestCase):
    def test_missing_source_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(logic.LogicError):
                logic.compile_bench([os.path.join(folder, "absent.sv")], os.path.join(folder, "absent.vvp"))

    def test_compile_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "broken.sv")
            with open(source, "w") as handle:
                handle.write("module broken; initial begin $display(\"x\") end endmodule\n")
            with self.assertRaises(logic.LogicError):
                logic.compile_bench([source], os.path.join(folder, "broken.vvp"))

    def test_simulation_that_cannot_start_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(logic.LogicError):
                logic.simulate(os.path.join(folder, "absent.vvp"), os.path.join(folder, "absent.log"))

    def test_missing_simulator_prints_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, PATH=folder, SIGNOFF_DIR=folder)
            result = subprocess.run([sys.executable, os.path.join("scripts", "logic.py")], cwd=root,
                                    env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                    text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)
        self.assertNotIn("unknown_outputs =", result.stdout)


if __name__ == "__main__":
    unittest.main()
