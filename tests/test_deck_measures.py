# bench measure tests
#
# Each test runs the .control block of a bench deck on a known waveform in
# place of the macro, and checks the figures that the block prints.

import os
import unittest

from bench_control import control_block, here, run_deck


def run(bench, case, stop="2u"):
    circuit = open(os.path.join(here, "cases", case + ".cir")).read()
    deck = (f"{bench} measure test\n.param vdd = 1.2\n.csparam tstop = {stop}\n{circuit}\n"
            f"{control_block(bench)}\n.end\n")
    return run_deck(deck, f"{bench} on {case}")


class Regulation(unittest.TestCase):
    def test_high_excursion_is_the_error(self):
        figures, _ = run("regulation", "regulation_high")
        self.assertAlmostEqual(figures["vout_error_mv"], 20.0, delta=0.2)
        self.assertAlmostEqual(figures["ripple_mv"], 30.0, delta=0.3)

    def test_low_excursion_is_the_error(self):
        figures, _ = run("regulation", "regulation_low")
        self.assertAlmostEqual(figures["vout_error_mv"], 20.0, delta=0.2)
        self.assertAlmostEqual(figures["ripple_mv"], 30.0, delta=0.3)

    def test_start_up_is_left_out(self):
        figures, _ = run("regulation", "regulation_flat")
        self.assertLess(figures["vout_error_mv"], 0.1)
        self.assertAlmostEqual(figures["vout_mean_mv"], 900.0, delta=0.1)

    def test_mean_is_the_time_average_of_the_last_microsecond(self):
        # trapezoids of the case from 1 to 2 us: 902 mV, against 920 mV at the peak
        figures, _ = run("regulation", "regulation_high")
        self.assertAlmostEqual(figures["vout_mean_mv"], 902.0, delta=0.2)

    def test_longer_run_measures_its_last_microsecond(self):
        figures, _ = run("regulation", "regulation_high", stop="3u")
        self.assertLess(figures["vout_error_mv"], 0.1)

    def test_register_clock_rate_counts_rising_edges(self):
        # 25 rising edges and 26 falling edges in the last 1 us
        figures, errors = run("regulation", "regulation_clocked")
        self.assertAlmostEqual(figures["clock_rate_per_us"], 25.0, delta=0.01)
        self.assertEqual(errors, [])

    def test_register_at_rest_has_no_clock(self):
        figures, _ = run("regulation", "regulation_clock_tm_only")
        self.assertAlmostEqual(figures["clock_rate_per_us"], 0.0, delta=0.01)

    def test_undefined_register_clock_gives_no_rate(self):
        figures, errors = run("regulation", "regulation_clock_undefined")
        self.assertNotIn("clock_rate_per_us", figures)
        self.assertTrue(any("REGCLK" in error for error in errors))


class LoadStep(unittest.TestCase):
    def test_dip_below_the_pre_step_level(self):
        figures, _ = run("load_step", "load_step_dip")
        self.assertAlmostEqual(figures["undershoot_mv"], 60.0, delta=0.5)
        self.assertAlmostEqual(figures["prestep_mv"], 910.0, delta=0.1)

    def test_rise_is_no_undershoot(self):
        figures, _ = run("load_step", "load_step_rise")
        self.assertAlmostEqual(figures["undershoot_mv"], 0.0, delta=0.1)

    def test_settled_error_is_the_high_excursion(self):
        figures, _ = run("load_step", "load_step_ring_high", stop="3.2u")
        self.assertAlmostEqual(figures["settled_error_mv"], 25.0, delta=0.2)
        self.assertAlmostEqual(figures["undershoot_mv"], 50.0, delta=0.5)

    def test_settled_error_is_the_low_excursion(self):
        figures, _ = run("load_step", "load_step_ring_low", stop="3.2u")
        self.assertAlmostEqual(figures["settled_error_mv"], 30.0, delta=0.2)

    def test_long_step_that_never_turns_gives_its_settled_error_alone(self):
        figures, errors = run("load_step", "load_step_sag", stop="3.2u")
        self.assertAlmostEqual(figures["settled_error_mv"], 250.0, delta=0.5)
        self.assertNotIn("undershoot_mv", figures)
        self.assertTrue(any("had not turned" in error for error in errors))

    def test_short_run_prints_no_settled_error(self):
        figures, _ = run("load_step", "load_step_dip")
        self.assertIn("undershoot_mv", figures)
        self.assertNotIn("settled_error_mv", figures)


class Wakeup(unittest.TestCase):
    def test_last_exit_counts(self):
        figures, _ = run("wakeup", "wakeup_late_exit", stop="1.5u")
        # VOUT leaves the band at 707 ns and returns at 713 ns, PD falls at 50.1 ns
        self.assertAlmostEqual(figures["settle_ns"], 662.9, delta=2.0)

    def test_early_overshoot_counts_when_last(self):
        figures, _ = run("wakeup", "wakeup_early_exit", stop="1.5u")
        # VOUT returns inside the band at 541.7 ns
        self.assertAlmostEqual(figures["settle_ns"], 491.6, delta=2.0)

    def test_never_inside_runs_to_the_end(self):
        figures, _ = run("wakeup", "wakeup_never", stop="1.5u")
        self.assertGreater(figures["settle_ns"], 1440)

    def test_peak_is_the_highest_vout_after_the_release(self):
        figures, _ = run("wakeup", "wakeup_early_exit", stop="1.5u")
        self.assertAlmostEqual(figures["wake_peak_mv"], 960.0, delta=0.5)

    def test_peak_before_the_release_is_left_out(self):
        figures, _ = run("wakeup", "wakeup_peak_before_release", stop="1.5u")
        self.assertAlmostEqual(figures["wake_peak_mv"], 920.0, delta=0.5)

    def test_exit_near_the_end_misses(self):
        figures, _ = run("wakeup", "wakeup_exit_near_end", stop="1.5u")
        # VOUT returns inside the band at 1413 ns
        self.assertAlmostEqual(figures["settle_ns"], 1362.9, delta=2.0)


class PowerDown(unittest.TestCase):
    def test_supply_and_reference_add(self):
        figures, _ = run("power_down", "power_down_3ua")
        self.assertAlmostEqual(figures["ipd_ua"], 3.0, delta=0.01)

    def test_current_into_the_supply_is_negative(self):
        figures, _ = run("power_down", "power_down_reversed")
        self.assertAlmostEqual(figures["ipd_ua"], -1.0, delta=0.01)


class MissingInput(unittest.TestCase):
    def test_no_figure_without_the_measured_node(self):
        # the case has neither VOUT nor the supply sources
        for bench, figure in [("regulation", "vout_error_mv"), ("regulation", "vout_mean_mv"),
                              ("regulation", "clock_rate_per_us"),
                              ("load_step", "undershoot_mv"),
                              ("wakeup", "settle_ns"), ("wakeup", "wake_peak_mv"),
                              ("power_down", "ipd_ua")]:
            with self.subTest(bench=bench):
                figures, _ = run(bench, "regulation_no_vout")
                self.assertNotIn(figure, figures)


if __name__ == "__main__":
    unittest.main()
